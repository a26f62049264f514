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
.ic v(xtop.xrx.dac_pbias)={vic} v(xtop.xrx.xdac.xref.va)={vic} v(xtop.xrx.xdac.xref.vb)={vic} v(xtop.xrx.xdac.xref.ve2)={vic}
.ic v(xtop.xrx.xdac.xref.vbase)={vic} v(xtop.xrx.xdac.xref.ld)={vic} v(xtop.xrx.xdac.xref.tail)={vic} v(xtop.xrx.xdac.xref.nt)={vic}
.ic v(xtop.xrx.xdac.xref.st)={vic} v(xtop.xrx.xdac.nbias)={vic} v(xtop.xrx.xdac.vcasc)={vic} v(xtop.xrx.xdac.xn)={vic}
.ic v(xtop.xrx.dac_nd)={vic}

* use Gear integration
* Trapezoidal steps of 0.5 ns leave the DAC current 1 to 2% off its operating point for hundreds
* of ns, which is more than the 0.25 uA that the landing is read against.
.option method=gear

.include $ROOT/benches/trim.inc

.control
set num_threads=1
let level = v(vdd)
set vh = "$&level"

* balance code from the trim search, kept because a reset clears every alter
set balance = $trim_code
echo "startup: nodes released at the balance code $balance with the half step on"

set inverters = 0
set reference = 0
set current = 0
foreach side low high
  strcmp from_vdd "$side" "high"
  if $from_vdd = 0
    set rail = $vh
  else
    set rail = 0
  end
  echo "startup: nodes released from $rail V"
  alterparam vic = $rail
  reset

  * hold the balance code and the half step
  let bits = $balance
  foreach bit 0 1 2 3 4 5
    let lsb = bits - 2 * floor(bits / 2)
    if lsb gt 0.5
      alter vb$bit dc = $vh
    end
    let bits = floor(bits / 2)
  end
  alter vdone dc = $vh

  * keep the drain current of every cascode on the DAC output
  save all @m.xtop.xrx.xdac.xc4.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xch.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc0.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc1.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc2.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc3.msky130_fd_pr__nfet_01v8[id]
  save @m.xtop.xrx.xdac.xc4b.msky130_fd_pr__nfet_01v8[id] @m.xtop.xrx.xdac.xc5.msky130_fd_pr__nfet_01v8[id]
  tran 0.5n 800n

  * inverters within 5 mV of where they end, LA2 read against vref
  let la2 = v(xtop.xrx.xcore.xla_n2) - v(xtop.xrx.vref)
  let vin = v(rx_in)
  let vref = v(xtop.xrx.vref)
  foreach node vin la2 vref
    let err = abs({$node} - {$node}[length(time) - 1])
    meas tran landed when err = 5m fall=last
    if landed gt $inverters
      set inverters = "$&landed"
    end
  end
  meas tran vin_end avg vin from=790n to=800n
  meas tran la2_end avg la2 from=790n to=800n
  meas tran vref_end avg vref from=790n to=800n
  set vin_{$side} = "$&vin_end"
  set la2_{$side} = "$&la2_end"
  set vref_{$side} = "$&vref_end"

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
  set isink_{$side} = "$&isink_end"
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

* compare the end states of the two runs
let end_current_pct = 200 * abs($isink_high - $isink_low) / ($isink_high + $isink_low)
let vin_apart = 1000 * abs($vin_high - $vin_low)
let la2_apart = 1000 * abs($la2_high - $la2_low)
let vref_apart = 1000 * abs($vref_high - $vref_low)
echo "startup: rx_in, LA2 against vref and vref end $&vin_apart, $&la2_apart and $&vref_apart mV apart"
let end_mv = max(max(vin_apart, la2_apart), vref_apart)
echo "end_current_pct = $&end_current_pct"
echo "end_mv = $&end_mv"

let inverter_ns = $inverters * 1e9
let reference_ns = $reference * 1e9
let dac_ns = $current * 1e9
let settle_ns = max(max(inverter_ns, reference_ns), dac_ns)

* A run that ends in another state has not started up, however soon it stopped moving.
if end_current_pct gt 1
  echo "startup: the runs from the two rails end in different sink currents"
  let settle_ns = 800
end
if end_mv gt 5
  echo "startup: the runs from the two rails end at different node voltages"
  let settle_ns = 800
end
echo "inverter_ns = $&inverter_ns"
echo "reference_ns = $&reference_ns"
echo "dac_ns = $&dac_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
