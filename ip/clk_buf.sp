* Comparator clock buffer

.subckt clk_buf in out vdd vss

* First inverter
* Small input load for the 50 ohm clock line
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output inverter
* Three times the first stage for the comparator tail and reset gates
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Wire load
* first inverter to the output inverter, 10 um of met1 at about 0.1 fF/um
cw_mid mid vss 1f

.ends clk_buf
