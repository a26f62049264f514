* calibration model: short transistor calibration of the same sample
* Light at the mean from the start, reset released once the DAC bias has landed, and the run
* stops one cycle after done. The order of the receiver, the logic and the sampler is the
* calibration deck's, so every device draws the same mismatch.

.param imean=15u release=200n

* supplies, with the photodiode bias on its own source
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* 20 MHz clock through 50 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 50

* reset held high for 2 ns, then asserted until the release
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {release} 0 {release + 0.1n} {vdd})

* photodiode at the mean light
iph pd rx_in dc {imean}
cpd rx_in pd 200f

xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top
xsar clk rst_n cmp b5 b4 b3 b2 b1 b0 done cal_sar_cosim
xsamp rx_out samp vdd 0 sampler

* release as a node for the control section
vrelease release 0 {release}

.control
set num_threads=1
option noinit
save done b5 b4 b3 b2 b1 b0 vdd release
tran 2n 1.56u

* done must have risen; the code is read from the DAC inputs at the end
let level = v(vdd)[0] / 2
let last = length(time) - 1
if v(done)[last] gt level
  meas tran done_at when v(done) = $&level rise=1
  let done_ns = (done_at - v(release)[0]) * 1e9
  echo "done_ns = $&done_ns"
  let cal_code = 32 * (v(b5)[last] gt level) + 16 * (v(b4)[last] gt level) + 8 * (v(b3)[last] gt level) + 4 * (v(b2)[last] gt level) + 2 * (v(b1)[last] gt level) + (v(b0)[last] gt level)
  echo "cal_code = $&cal_code"
else
  echo "model calibration: done never rose"
end
echo "model calibration finished"
.endc
