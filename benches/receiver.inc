* receiver with its calibration logic, photodiode and sampler
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/sar.inc
.include $ROOT/benches/loads.inc

* supplies, with the photodiode bias on its own source so that supply power excludes it
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* 20 MHz clock through 50 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 50

* reset held high for 2 ns so that the logic sees it asserted, released at 300 ns
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 300n 0 300.1n {vdd})

* photodiode: the mean light, then the deck's PRBS7 pattern on node pat
bph pd rx_in i = {imean} + {ipp} / 2 * v(pat)
cpd rx_in pd 200f

xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top
xsar clk rst_n cmp b5 b4 b3 b2 b1 b0 done cal_sar_cosim

* sampler input as the load on rx_out
xsamp rx_out samp vdd 0 sampler
