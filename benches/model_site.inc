* calibration model: receiver on one sample with its calibration taps open
* The receiver is rx_open in the order of rx_top, then the sampler, as in the calibration deck, so
* that every device draws the same mismatch as in the model's transistor calibration. The deck
* that includes this sets model_code and model_half.

.param imean=15u

* supplies, with the photodiode bias on its own source
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* photodiode
iph pd rx_in dc {imean} ac 1
cpd rx_in pd 200f

* clock through 50 ohm, held low until the comparator runs alter its pulse
vclk clks 0 dc 0 pulse(0 0 5n 0.5n 0.5n 24.5n 50n)
rclk clks clk 50

* code from one swept source, half step from its own
vcode code 0 {model_code}
bb5 b5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
bb4 b4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bb3 b3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bb2 b2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bb1 b1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bb0 b0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
vhalf done 0 {model_half * vdd}

* receiver with the DAC current on a probe and the comparator fed from vref plus a step
xrx rx_in rx_in tia_out la_mid la_mid rx_out dac_out cmp_in clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_open
vprobe rx_in dac_out 0
ecm cmp_ref 0 xrx.vref 0 1
vstep cmp_in cmp_ref dc 0 ac 1
xsamp rx_out samp vdd 0 sampler

* start Newton near the running DAC reference, as in the dac bench
* Without these many operating points fall back to gmin stepping.
.nodeset v(xrx.dac_pbias)={vdd-0.92} v(xrx.xdac.xref.va)=0.9 v(xrx.xdac.xref.vb)=0.9
.nodeset v(xrx.xdac.xref.ve2)=0.85 v(xrx.xdac.xref.vbase)=0.154 v(xrx.xdac.xref.st)=0
.nodeset v(xrx.xdac.xref.ld)={vdd-0.92} v(xrx.xdac.xref.tail)=0.22 v(xrx.xdac.xref.nt)=0.62
.nodeset v(xrx.xdac.nbias)=0.85 v(xrx.xdac.vcasc)=1.25 v(xrx.xdac.xn)=0.42 v(xrx.dac_nd)=0.77
