* front end with the code held by sources

* supplies, with the photodiode bias on its own source so that supply power excludes it
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* photodiode at the mean light, 200 fF to its cathode
iph pd rx_in dc {imean} ac 1
cpd rx_in pd 200f

* clock input held low through the bench's 50 ohm
vclk clks 0 0
rclk clks clk 50

* code and half step from sources, set by the trim
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vdone done 0 0


* sampler input as the load on rx_out
.include $ROOT/benches/loads.inc
xsamp rx_out samp vdd 0 sampler
