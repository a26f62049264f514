receiver loop stability
.param imean=15u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver with both feedback straps replaced by probes
* Each probe is a series source and a current injection, both zero in the operating point. The
* wrapper keeps the instance path of rx_top, so the trim reads the same vref.
.subckt rx_loops rx_in tia_fb tia_out la_mid la_fb rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd vss
xrx rx_in tia_fb tia_out la_mid la_fb rx_out rx_in rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd vss rx_open
.ends
xtop rx_in tfb tia_out lmid lfb rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_loops
vt rx_in tfb dc 0 ac 0
it 0 rx_in dc 0 ac 0
vl lmid lfb dc 0 ac 0
il 0 lmid dc 0 ac 0

.include $ROOT/benches/trim.inc

.control
* photocurrent source silent in the loop runs
alter iph acmag = 0

* loop gain by voltage and current injection at each probe
* The voltage run gives Tv = -v(x)/v(y) and the current run Ti = i(x)/i(y), where x drives
* the loop into the probe and y is fed by it.
alter vt acmag = 1
ac dec 40 1e5 1e11
let tv_t = -v(tfb) / v(rx_in)
set vplot = "$curplot"
alter vt acmag = 0
alter it acmag = 1
ac dec 40 1e5 1e11
alter it acmag = 0
let ti = i(vt) / (1 - i(vt))
let tv = {$vplot}.tv_t
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac ph_t find phase when gain = 0 fall=1
meas ac gmax_t max gain
set ph_t = "$&ph_t"
set gmax_t = "$&gmax_t"

alter vl acmag = 1
ac dec 40 1e5 1e11
let tv_l = -v(lfb) / v(lmid)
set vplot = "$curplot"
alter vl acmag = 0
alter il acmag = 1
ac dec 40 1e5 1e11
alter il acmag = 0
let ti = i(vl) / (1 - i(vl))
let tv = {$vplot}.tv_l
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac ph_l find phase when gain = 0 fall=1
meas ac gmax_l max gain
set ph_l = "$&ph_l"
set gmax_l = "$&gmax_l"

let tia_pm_deg = 180 + $ph_t
let la_pm_deg = 180 + $ph_l
echo "tia_pm_deg = $&tia_pm_deg"
echo "la_pm_deg = $&la_pm_deg"
.endc
.end
