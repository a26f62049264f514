* two gates on one strip and a dummy, written here in the form that Magic writes
.subckt pair in out xpair_n vss
X0 xpair_n in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.345 ps=1.69 w=1 l=0.15
X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.345 ps=1.69 w=1 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.245 pd=1.49 as=0 ps=0 w=1 l=0.15
.ends
