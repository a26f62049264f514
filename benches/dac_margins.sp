DAC reference operating point at code 32

* supplies and the photodiode at its mean current
vdd vdd 0 {vdd}
vdac vdda 0 {vdd}
vpd pd 0 {vdd}
iph pd rx_in dc 15u
cpd rx_in pd 200f

* code 32, half step off
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

xdac out b5 b4 b3 b2 b1 b0 half pbias pbias nd nd vdda 0 cal_dac
vsense rx_in out 0
xcore rx_in rx_in tia_out la_mid la_mid rx_out vref vdd 0 rx_core

* start Newton near the running reference
.include $ROOT/benches/dac_nodeset.inc

.control
set num_threads=1
optran 1 1 1 0 10u 0
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  echo "dac_margins: the operating point failed, no figures"
  quit 1
end

* node levels and the reference error
let ref_error_mv = 1000 * (v(xdac.xref.va) - v(xdac.xref.vb))
let i32_ua = 1e6 * i(vsense)
let pbias_v = v(pbias)
let ld_v = v(xdac.xref.ld)
let tail_v = v(xdac.xref.tail)
let vcasc_v = v(xdac.vcasc)
let slew_aid_na = 1e9 * @m.xdac.xref.xpu.msky130_fd_pr__nfet_01v8_lvt[id]
echo "ref_error_mv = $&ref_error_mv"
echo "i32_ua = $&i32_ua"
echo "pbias_v = $&pbias_v"
echo "ld_v = $&ld_v"
echo "tail_v = $&tail_v"
echo "vcasc_v = $&vcasc_v"
echo "slew_aid_na = $&slew_aid_na"

* drain-source beyond the saturation voltage, in mV
* Device parameters are read by instance name, so this deck runs on the schematic only.
let margin_in1_mv = 1000 * (abs(@m.xdac.xref.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xref.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_in1_mv = $&margin_in1_mv"
let margin_in2_mv = 1000 * (abs(@m.xdac.xref.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xref.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_in2_mv = $&margin_in2_mv"
let margin_tail_mv = 1000 * (abs(@m.xdac.xref.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xref.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_tail_mv = $&margin_tail_mv"
let margin_tail_diode_mv = 1000 * (abs(@m.xdac.xref.xot.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xref.xot.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_tail_diode_mv = $&margin_tail_diode_mv"
let margin_load1_mv = 1000 * (abs(@m.xdac.xref.xld1.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xref.xld1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_load1_mv = $&margin_load1_mv"
let margin_load2_mv = 1000 * (abs(@m.xdac.xref.xld2.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xref.xld2.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_load2_mv = $&margin_load2_mv"
let margin_tail_feed_mv = 1000 * (abs(@m.xdac.xref.xpt1.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xref.xpt1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_tail_feed_mv = $&margin_tail_feed_mv"
let margin_mirror_a_mv = 1000 * (abs(@m.xdac.xref.xpa.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xref.xpa.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mirror_a_mv = $&margin_mirror_a_mv"
let margin_mirror_b_mv = 1000 * (abs(@m.xdac.xref.xpb.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xref.xpb.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mirror_b_mv = $&margin_mirror_b_mv"
let margin_bias_feed_mv = 1000 * (abs(@m.xdac.xpn.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xpn.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_feed_mv = $&margin_bias_feed_mv"
let margin_cascode_feed_mv = 1000 * (abs(@m.xdac.xpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_cascode_feed_mv = $&margin_cascode_feed_mv"
let margin_cascode_diode_mv = 1000 * (abs(@m.xdac.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xmc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_cascode_diode_mv = $&margin_cascode_diode_mv"
let margin_bias_cascode_mv = 1000 * (abs(@m.xdac.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.xcn.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_bias_cascode_mv = $&margin_bias_cascode_mv"
.endc
.end
