threshold before and after calibration
.param imean=15u err_max=1.5u

* light ramps: start, end and peak current
.param pre_start=400n pre_end=1.4u pre_peak=35u
.param post_start=3.12u post_end=4.12u post_peak=45u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/sar.inc
.include $ROOT/benches/loads.inc

* supplies, with the photodiode bias on its own source
vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* 20 MHz clock through 50 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 50

* reset held high for 2 ns, asserted, released at 1.6 us
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 1.6u 0 1.6001u {vdd})

* light: 0 to 35 uA during reset, the mean for calibration, 0 to 45 uA after done
* The first ramp starts at pre_start, well after the DAC bias has landed from power-up.
iph pd rx_in pwl(0 0 {pre_start} 0 {pre_end} {pre_peak} 1.45u {imean} 3.1u {imean} 3.11u 0 {post_start} 0 {post_end} {post_peak})
cpd rx_in pd 200f

xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top
xsar clk rst_n cmp b5 b4 b3 b2 b1 b0 done cal_sar_cosim
xsamp rx_out samp vdd 0 sampler

* limit as a node for the control section
vlimit limit 0 {err_max}
vmean mean 0 {imean}

* ramps as nodes for the control section
vpre_start pre_start 0 {pre_start}
vpre_end pre_end 0 {pre_end}
vpre_peak pre_peak 0 {pre_peak}
vpost_start post_start 0 {post_start}
vpost_end post_end 0 {post_end}
vpost_peak post_peak 0 {post_peak}

.control
set num_threads=1
save rx_out xtop.xrx.vref done b5 b4 b3 b2 b1 b0 limit mean vdd
save pre_start pre_end pre_peak post_start post_end post_peak
tran 1n 4.15u

* A ramp can miss the threshold. Each crossing has its own measure, which starts from a
* value that no crossing can give and keeps it on a miss.
let cross_pre = -1
let cross_post = -1
let t_pre_start = v(pre_start)[0]
let t_pre_end = v(pre_end)[0]
let t_post_start = v(post_start)[0]
let t_post_end = v(post_end)[0]
let margin = v(rx_out) - v(xtop.xrx.vref)
meas tran cross_pre when margin = 0 rise=1 from=$&t_pre_start to=$&t_pre_end
meas tran cross_post when margin = 0 rise=1 from=$&t_post_start to=$&t_post_end

let limit_ua = v(limit)[0] * 1e6
let mean_ua = v(mean)[0] * 1e6
set found = 0
if cross_pre gt 0
  let pre_err_ua = 1e6 * v(pre_peak)[0] * (cross_pre - t_pre_start) / (t_pre_end - t_pre_start) - mean_ua
  echo "pre_err_ua = $&pre_err_ua"
end
if cross_post gt 0
  let thr_err_ua = 1e6 * v(post_peak)[0] * (cross_post - t_post_start) / (t_post_end - t_post_start) - mean_ua
  echo "thr_err_ua = $&thr_err_ua"
  if abs(thr_err_ua) le limit_ua
    set found = 1
  end
end
echo "thr_ok = $found"

* final code from the DAC inputs
let level = v(vdd)[0] / 2
let last = length(time) - 1
let cal_code = 32 * (v(b5)[last] gt level) + 16 * (v(b4)[last] gt level) + 8 * (v(b3)[last] gt level) + 4 * (v(b2)[last] gt level) + 2 * (v(b1)[last] gt level) + (v(b0)[last] gt level)
echo "cal_code = $&cal_code"
.endc
.end
