receiver input-referred noise
.param imean=15u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver
xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top

.include $ROOT/benches/trim.inc

.include $ROOT/benches/noise_control.inc

* The model bench shares noise_control.inc and needs 450 MHz alone, so the integrations to
* 0.7 times 1.25 and 2.5 Gb/s stay here and reuse its 1 MHz gain.
.control
noise v(rx_out) iph dec 20 1e3 875e6
let in_rms_875m_na = onoise_total / $gain * 1e9
echo "in_rms_875m_na = $&in_rms_875m_na"

noise v(rx_out) iph dec 20 1e3 1.75e9
let in_rms_1g75_na = onoise_total / $gain * 1e9
echo "in_rms_1g75_na = $&in_rms_1g75_na"
.endc
.end
