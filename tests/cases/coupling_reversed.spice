* the same capacitor, input first
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
X0 rx_out xla_n2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
c12 rx_in rx_out 1.5e-16
.ends
