* sampler finger on rx_out
* The clock-and-data recovery sampler's input is one receiver finger, written out in kit devices
* so that it stays when rx_core is replaced by its extraction.
.subckt sampler in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.3625 as=0.725 pd=2.79 ps=5.58
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.3625 as=0.725 pd=2.79 ps=5.58
.ends
