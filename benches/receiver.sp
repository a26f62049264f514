receiver at 622 Mb/s with calibration
.param imean=15u ipp=20u

* one PRBS7 period of preamble and 254 scored bits from 2.5 us
.include $ROOT/build/stim/prbs7.inc

.include $ROOT/benches/receiver.inc

.control
set num_threads=1
save rx_out xtop.xrx.vref done b5 b4 b3 b2 b1 b0 vdd vdd#branch
tran 100p 3.14u

* supply power while receiving
meas tran idd_avg avg vdd#branch from=2.6u to=3.1u
let power_mw = -idd_avg * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

* record and stimulus for the post script
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(rx_out) v(xtop.xrx.vref) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
print prbs_ui prbs_t0 prbs_bits prbs_seed > stimulus.txt
.endc
.end
