* receiver core as placed in the receiver

* supplies
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* photodiode, 200 fF to its cathode
iph pd rx_in dc 0 ac 1
cpd rx_in pd 200f

* core with the feedback straps of rx_top
xcore rx_in rx_in tia_out la_mid la_mid rx_out vref vdd 0 rx_core

* wire loads of rx_top, the straps folded onto the nets they join
cw_dac rx_in 0 3f
cw_out rx_out 0 8f
cw_vref vref 0 6f
cw_tia_fb rx_in 0 1f
cw_la_fb la_mid 0 1f

* DAC output at code 32 with the half step on, in kit devices
* Only the cascodes on rx_in and their sinks are written out, with the sizes of cal_dac. The bias
* comes from resistors into diodes at the DAC's tt levels, so it follows the supply where the
* DAC's reference does not. 140 um of res_high_po puts 0.443 uA in a unit at tt, the DAC's step
* there (0.440 uA with the 18-unit bias sink, ngspice op at tt).
xdrn vdd dac_nbias 0 sky130_fd_pr__res_high_po w=0.35 l=140
xddn dac_nbias dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16
xdrc vdd dac_vcasc 0 sky130_fd_pr__res_high_po w=0.35 l=62
xddc dac_vcasc dac_vcasc 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58

* fixed sink, half step and bit 5 on
xdc4 rx_in dac_vcasc dac_x4 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdu4 dac_x4 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7
xdch rx_in dac_vcasc dac_xh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42
xduh1 dac_xh dac_nbias dac_xhm 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xduh2 dac_xhm dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdc5 rx_in dac_vcasc dac_x5 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu5 dac_x5 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32

* bits 0 to 4 off, cascode gates low
xdc0 rx_in 0 dac_x0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdu0 dac_x0 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdc1 rx_in 0 dac_x1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdu1 dac_x1 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2
xdc2 rx_in 0 dac_x2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdu2 dac_x2 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4
xdc3 rx_in 0 dac_x3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu3 dac_x3 dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
xdc4b rx_in 0 dac_x4b 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu4b dac_x4b dac_nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16

* set the mean light to the sinks' current
* The sinks draw about 17.5 uA from rx_in (39.5 units at tt), so the photodiode carries that
* current, found from an operating point, and the core sits at the balance that calibration gives
* it. Two passes take up the small change of the sink current as rx_in returns.
.control
set num_threads=1
op
let isink = @m.xdc4.msky130_fd_pr__nfet_01v8[id] + @m.xdch.msky130_fd_pr__nfet_01v8[id] + @m.xdc5.msky130_fd_pr__nfet_01v8[id]
alter iph dc = isink
op
let isink = @m.xdc4.msky130_fd_pr__nfet_01v8[id] + @m.xdch.msky130_fd_pr__nfet_01v8[id] + @m.xdc5.msky130_fd_pr__nfet_01v8[id]
alter iph dc = isink
echo "dac_load_ua = $&isink"
.endc

* sampler finger (subckt sampler of the benches' loads) and the comparator's input filters in kit devices
xsamp rx_out samp vdd 0 sampler
xrp rx_out filt_p 0 sky130_fd_pr__res_high_po w=0.35 l=52.6
xcp filt_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xrn vref filt_n 0 sky130_fd_pr__res_high_po w=0.35 l=52.6
xcn filt_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
