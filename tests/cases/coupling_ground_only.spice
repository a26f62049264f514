* rx_core with wire loads to the rails only, as a schematic with estimated loads
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
X0 tia_out rx_in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X1 rx_out xla_n2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
cw_in rx_in vss 3f
cw_out rx_out 0 8f
cw_rail vdd vss 20f
.ends
