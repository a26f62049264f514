receiver at 622 Mb/s with calibration
.param imean=15u ipp=20u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/sar.inc
.include $ROOT/benches/loads.inc
.include $ROOT/build/stim/prbs7.inc

* supplies, with the photodiode bias on its own source so that supply power excludes it
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* 20 MHz clock through 50 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 50

* reset held high for 2 ns so that the logic sees it asserted, released at 300 ns
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 300n 0 300.1n {vdd})

* photodiode: the mean light, then one PRBS7 period of preamble and 254 scored bits from 2.5 us
bph pd rx_in i = {imean} + {ipp} / 2 * v(pat)
cpd rx_in pd 200f

xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top
xsar clk rst_n cmp b5 b4 b3 b2 b1 b0 done cal_sar_cosim

* sampler input as the load on rx_out
xsamp rx_out samp vdd 0 sampler

.control
set num_threads=1
save rx_out xtop.xrx.vref done b5 b4 b3 b2 b1 b0 vdd vdd#branch
tran 100p 3.14u

* supply power while receiving
meas tran idd_avg avg vdd#branch from=2.6u to=3.1u
let power_mw = -idd_avg * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

* record for the post script
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(rx_out) v(xtop.xrx.vref) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
