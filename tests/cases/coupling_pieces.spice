* rx_core extracted with resistance, rx_in and la_mid each in two pieces
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
X0 tia_out rx_in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X1 rx_out xla_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.725 ps=5.58 w=2.5 l=0.35
X2 xla_n2 la_mid__1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
R0 rx_in rx_in__1 12.5
R1 la_mid la_mid__1 8.2
C0 rx_out rx_in__1 0.12f
C1 tia_fb rx_out 8e-17
C2 rx_out tia_out 0.25f
C4 rx_out vss 9.3f
C5 rx_in tia_out 7.5f
C7 la_mid__1 rx_in__1 0.69f
C10 rx_in__1 xla_n2 0.015f
C11 xla_n2 vdd 3f
.ends
