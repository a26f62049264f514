* Calibration comparator

.subckt cal_comp inp inn clk out vdd vss

* Input filters
* 50 kohm and 300 fF give 15 ns at tt. The resistor must stay well above the output
* resistance of the last LA stage (about 7 kohm at ss_cold) or it loads rx_out and
* puts a shelf into the response near the filter corner. The input pair's kick then
* moves each filter node by 11 to 14 mV in common mode (tt, ff_cold); the differential
* part peaks at 1.5 to 2.2 mV and decays over three time constants before the next decision.
xrp inp filt_p vss sky130_fd_pr__res_high_po w=0.35 l=52.6
xcp filt_p vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xrn inn filt_n vss sky130_fd_pr__res_high_po w=0.35 l=52.6
xcn filt_n vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* Tail
* Pulls the common source down within 100 ps at ss_cold
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pair
* 1.2 um2 of gate a side holds the offset near 5 mV sigma and the channel
* charge low enough for the filter capacitor. L is 0.3 um because the
* threshold rises at shorter L and the pair must still switch at 0.75 V
* common mode at ss_cold.
xinp drain_p filt_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn drain_n filt_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled latch
* L of 0.3 um for matching, 1 um wide to keep the latch nodes light. Node
* latch_p falls when filt_p is above filt_n.
xlnp latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset switches
* Small, since they only recharge the nodes within the 25 ns low phase
xrlp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Latch buffers
* Two minimum inverters a side keep the SR latch's state-dependent input load off the
* latch nodes, which otherwise gives a hysteresis of a few tenths of a mV.
xbp1 set_b1 latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 set_b1 latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3 set_n set_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4 set_n set_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn1 reset_b1 latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2 reset_b1 latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn3 reset_n reset_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn4 reset_n reset_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Hold latch
* Minimum NAND SR latch, set by set_n low and reset by reset_n low
xsa1 set_mid set_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 out out_b set_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa3 out set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa4 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 reset_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb2 out_b out reset_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb3 out_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb4 out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads
* Met1 at about 0.1 fF/um, equal on both sides so that they add no offset
* filter nodes to the input pair, 20 um
cw_filt_p filt_p vss 2f
cw_filt_n filt_n vss 2f
* tail, 10 um
cw_tail tail vss 1f
* pair drains to the latch, 10 um
cw_drain_p drain_p vss 1f
cw_drain_n drain_n vss 1f
* latch nodes to their reset switches and buffers, 15 um
cw_latch_p latch_p vss 1.5f
cw_latch_n latch_n vss 1.5f
* buffer chains, 5 um and 10 um
cw_set_b1 set_b1 vss 0.5f
cw_reset_b1 reset_b1 vss 0.5f
cw_set_n set_n vss 1f
cw_reset_n reset_n vss 1f
* hold latch feedback, 10 um
cw_out_b out_b vss 1f

.ends cal_comp
