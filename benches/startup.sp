self-biased node start-up
.param imean=15u vic=0
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver
xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top

* start every self-biased node at one rail
* The operating point holds each node there, and the transient releases it at time 0. LA2's output
* is named as in the drawn core's flat netlist (xla_n2); a schematic core calls it xla.n2, and
* ngspice stops on an initial condition for a node that does not exist.
.ic v(rx_in)={vic} v(tia_out)={vic} v(xtop.la_mid)={vic} v(xtop.xrx.xcore.xla_n2)={vic} v(xtop.xrx.vref)={vic}
.ic v(xtop.xrx.xdac.pbias)={vic} v(xtop.xrx.xdac.xref.va)={vic} v(xtop.xrx.xdac.xref.vb)={vic} v(xtop.xrx.xdac.xref.ve2)={vic}
.ic v(xtop.xrx.xdac.xref.vbase)={vic} v(xtop.xrx.xdac.xref.ld)={vic} v(xtop.xrx.xdac.xref.tail)={vic} v(xtop.xrx.xdac.xref.nt)={vic}
.ic v(xtop.xrx.xdac.xref.st)={vic} v(xtop.xrx.xdac.nbias)={vic} v(xtop.xrx.xdac.vcasc)={vic} v(xtop.xrx.xdac.xn)={vic}
.ic v(xtop.xrx.xdac.nd)={vic}

* use Gear integration
* Trapezoidal steps of 0.5 ns leave the DAC current 1 to 2% off its operating point for hundreds
* of ns, which is more than the 0.25 uA that the landing is read against.
.option method=gear

.control
set num_threads=1
op
let level = v(vdd)
set vh = "$&level"

set inverters = 0
set reference = 0
set current = 0
foreach rail 0 $vh
  echo "startup: nodes released from $rail V"
  alterparam vic = $rail
  reset

  * hold the reset code, 32, which a reset clears
  alter vb5 dc = $vh

  * keep the drain current of every cascode on the DAC output
  save all @m.xtop.xrx.xdac.xc4.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xch.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc0.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc1.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc2.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc3.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc4b.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc5.msky130_fd_pr__nfet_01v8[id]
  tran 0.5n 800n

  * inverters within 5 mV of where they end
  foreach node rx_in xtop.xrx.xcore.xla_n2 xtop.xrx.vref
    let err = abs(v($node) - v($node)[length(time) - 1])
    meas tran landed when err = 5m fall=last
    if landed gt $inverters
      set inverters = "$&landed"
    end
  end

  * reference current within 1%, read as the voltage across its R0
  let iref = v(xtop.xrx.xdac.xref.vb) - v(xtop.xrx.xdac.xref.ve2)
  meas tran iref_end avg iref from=600n to=800n
  let deviation = abs(iref / iref_end - 1)
  meas tran ref_landed when deviation = 0.01 cross=last
  if ref_landed gt $reference
    set reference = "$&ref_landed"
  end

  * summed sink current within 0.25 uA
  let isink = @m.xtop.xrx.xdac.xc4.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xrx.xdac.xch.msky130_fd_pr__nfet_01v8[id]
  let isink = isink + @m.xtop.xrx.xdac.xc0.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xrx.xdac.xc1.msky130_fd_pr__nfet_01v8[id]
  let isink = isink + @m.xtop.xrx.xdac.xc2.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xrx.xdac.xc3.msky130_fd_pr__nfet_01v8[id]
  let isink = isink + @m.xtop.xrx.xdac.xc4b.msky130_fd_pr__nfet_01v8[id] + @m.xtop.xrx.xdac.xc5.msky130_fd_pr__nfet_01v8[id]
  meas tran isink_end avg isink from=600n to=800n
  let sink_error = abs(isink - isink_end)
  let dac_landed = 0
  meas tran dac_landed when sink_error = 0.25u cross=last
  if dac_landed gt $current
    set current = "$&dac_landed"
  end

  * record for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata startup_{$rail}.dat v(rx_in) v(xtop.xrx.xcore.xla_n2) v(xtop.xrx.vref) iref isink
end
let inverter_ns = $inverters * 1e9
let reference_ns = $reference * 1e9
let dac_ns = $current * 1e9
let settle_ns = max(max(inverter_ns, reference_ns), dac_ns)
echo "inverter_ns = $&inverter_ns"
echo "reference_ns = $&reference_ns"
echo "dac_ns = $&dac_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
