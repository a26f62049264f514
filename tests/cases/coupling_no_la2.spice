* rx_core extracted with LA2's output under another name
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
X0 tia_out rx_in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X1 rx_out la2_out vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
C0 rx_in tia_out 7.5f
.ends
