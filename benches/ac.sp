receiver small-signal response
.param imean=15u
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver
xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top

.include $ROOT/benches/trim.inc

.control
ac dec 40 1e5 1e10

* transimpedance at the TIA output
let zt = vdb(tia_out)
meas ac zt_dbohm find zt at=1e6

* bandwidth and peaking at rx_out
let zr = vdb(rx_out)
meas ac zr_1m find zr at=1e6
let zr_3db = zr_1m - 3
meas ac f3db when zr=zr_3db fall=1
meas ac zr_max max zr from=1e6 to=1e10
let bw_mhz = f3db / 1e6
let peaking_db = zr_max - zr_1m
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "chain_dbohm = $&zr_1m"

* response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.dat zr zt
.endc
.end
