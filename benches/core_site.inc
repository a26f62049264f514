* receiver core as placed in the receiver, photodiode in the dark

* supplies
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* photodiode, dark, 200 fF to its cathode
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

* sampler finger (subckt sampler of the benches' loads) and the comparator's input filters in kit devices
xsamp rx_out samp vdd 0 sampler
xrp rx_out filt_p 0 sky130_fd_pr__res_high_po w=0.35 l=52.6
xcp filt_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xrn vref filt_n 0 sky130_fd_pr__res_high_po w=0.35 l=52.6
xcn filt_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
