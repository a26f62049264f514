* a cell without the receiver's nets
.subckt rx_core a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 y a 0.2f
.ends
