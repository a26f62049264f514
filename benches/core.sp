receiver core alone, small-signal response in the dark
.include $ROOT/ip/rx_core.sp
.include $ROOT/benches/loads.inc
.include $ROOT/benches/core_site.inc

.control
set num_threads=1
ac dec 40 1e5 1e10

* bandwidth at rx_out against its 1 MHz level
let zr = vdb(rx_out)
meas ac zr_1m find zr at=1e6
let zr_3db = zr_1m - 3
meas ac f3db when zr=zr_3db fall=1
let bw_mhz = f3db / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
