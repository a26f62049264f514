receiver input-referred noise
.param imean=15u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver
xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top

.include $ROOT/benches/trim.inc

.include $ROOT/benches/noise_control.inc
.end
