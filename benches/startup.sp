self-biased node start-up
.param imean=15u vic=0
.include $ROOT/ip/rx_top.sp
.include $ROOT/benches/frontend.inc

* receiver
xtop rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd 0 rx_top

* start every self-biased node at one rail
* The operating point holds each node there, and the transient releases it at time 0.
.ic v(rx_in)={vic} v(tia_out)={vic} v(xtop.la_mid)={vic} v(xtop.xrx.xcore.xla.n2)={vic} v(xtop.xrx.vref)={vic}
.ic v(xtop.xrx.xdac.pbias)={vic} v(xtop.xrx.xdac.xref.va)={vic} v(xtop.xrx.xdac.xref.vb)={vic} v(xtop.xrx.xdac.xref.ve2)={vic}
.ic v(xtop.xrx.xdac.xref.vbase)={vic} v(xtop.xrx.xdac.xref.ld)={vic} v(xtop.xrx.xdac.xref.tail)={vic} v(xtop.xrx.xdac.xref.nt)={vic}
.ic v(xtop.xrx.xdac.xref.st)={vic} v(xtop.xrx.xdac.nbias)={vic} v(xtop.xrx.xdac.vcasc)={vic} v(xtop.xrx.xdac.xn)={vic}

.control
set num_threads=1
op
let level = v(vdd)
set vh = "$&level"
set inverters = 0
set reference = 0
foreach rail 0 $vh
  alterparam vic = $rail
  reset
  tran 0.5n 800n

  * inverters within 5 mV of where they end
  foreach node rx_in xtop.xrx.xcore.xla.n2 xtop.xrx.vref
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
end
let inverter_ns = $inverters * 1e9
let reference_ns = $reference * 1e9
let settle_ns = max(inverter_ns, reference_ns)
echo "inverter_ns = $&inverter_ns"
echo "reference_ns = $&reference_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
