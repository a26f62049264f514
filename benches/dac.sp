calibration DAC transfer into the TIA input
.param imean=15u offset_bound=2.5u fe_bound=1.8u

* supplies and the photodiode at its mean current
vdd vdd 0 {vdd}
vdac vdda 0 {vdd}
vpd pd 0 {vdd}
iph pd rx_in dc {imean}
cpd rx_in pd 200f

* code inputs, altered between operating points
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

* DAC into the TIA input through the sense source
xdac out b5 b4 b3 b2 b1 b0 half pbias pbias nd nd vdda 0 cal_dac

* start Newton near the running reference
.include $ROOT/benches/dac_nodeset.inc

vsense rx_in out 0

* balance targets as nodes for the control section, the mean less and plus four offset bounds
* The bound S holds the whole threshold spread and S_fe the front end's own offset, which a
* mismatch sample's own DAC must span; one run serves both, so nominal and mismatch rows share it.
vlow low 0 {imean - 4 * offset_bound}
vhigh high 0 {imean + 4 * offset_bound}
vlowfe low_fe 0 {imean - 4 * fe_bound}
vhighfe high_fe 0 {imean + 4 * fe_bound}

* core with its feedback straps
xcore rx_in rx_in tia_out la_mid la_mid rx_out vref vdd 0 rx_core

.control
set num_threads=1
* Switch off the transient fallback, so that a failed operating point leaves no plot and stops the figures.
optran 1 1 1 0 10u 0
set failed = 0

* read the logic high
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let level = v(vdd)
set vh = "$&level"
let target_low = v(low)
let target_high = v(high)
set low = "$&target_low"
set high = "$&target_high"
let target_low_fe = v(low_fe)
let target_high_fe = v(high_fe)
set low_fe = "$&target_low_fe"
set high_fe = "$&target_high_fe"

setplot const
let ioff = vector(64)
let ion = vector(64)
let iddc = vector(2)
let iddc[0] = -1

* step through all codes, half off then on
foreach hv 0 1
  if $hv = 1
    alter vhalf dc = $vh
  else
    alter vhalf dc = 0
  end
  let code = 0
  while code < 64
    let bitv = code
    foreach bit 0 1 2 3 4 5
      let lsb = bitv - 2 * floor(bitv / 2)
      if lsb > 0.5
        alter vb$bit dc = $vh
      else
        alter vb$bit dc = 0
      end
      let bitv = floor(bitv / 2)
    end
    set before = "$curplot"
    op
    strcmp same "$curplot" "$before"
    if $same = 0
      set failed = 1
    end
    if $hv = 1
      let const.ion[const.code] = i(vsense)
    else
      let const.ioff[const.code] = i(vsense)
    end
    destroy $curplot
    setplot const
    let code = code + 1
  end
end

* take the idle supply current from a short transient at the reset code
alter vhalf dc = 0
alter vb5 dc = $vh
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
set before = "$curplot"
tran 1n 300n 0 1n
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
linearize i(vdac)
let iddw = -i(vdac)
let const.iddc[0] = mean(iddw[100,300])
setplot const

if iddc[0] < 0
  set failed = 1
end

* code-32 current and reference error at both supply ends
* The inputs follow the supply, so that the input drivers see full logic levels at either end.
let supply_end = vector(2)
let supply_end[0] = 1.62
let supply_end[1] = 1.98
let iend = vector(2)
let errend = vector(2)
let n = 0
while n < 2
  let level = supply_end[n]
  set vs = "$&level"
  alter vdd dc = $vs
  alter vdac dc = $vs
  alter vpd dc = $vs
  alter vb5 dc = $vs
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    set failed = 1
  end
  let const.iend[const.n] = i(vsense)
  let const.errend[const.n] = v(xdac.xref.va) - v(xdac.xref.vb)
  destroy $curplot
  setplot const
  let n = n + 1
end

if $failed = 0
  * derive steps and half step
  let steps = ioff[1,63] - ioff[0,62]
  let lsb_max_ua = 1e6 * vecmax(steps)
  let step_ua = 1e6 * (ioff[63] - ioff[0]) / 63
  let half_ua = 1e6 * mean(ion - ioff)
  let idd_ua = 1e6 * iddc[0]

  * interpolate the balance codes; outside the range, extend the line of the mean step
  let targets = vector(4)
  let targets[0] = $low
  let targets[1] = $high
  let targets[2] = $low_fe
  let targets[3] = $high_fe
  let balance = vector(4)
  let n = 0
  while n < 4
    let it = targets[n]
    if it < ioff[0]
      let bal = (it - ioff[0]) / (step_ua * 1e-6)
    else
      if it >= ioff[63]
        let bal = 63 + (it - ioff[63]) / (step_ua * 1e-6)
      else
        let k = 0
        while ioff[k + 1] <= it
          let k = k + 1
        end
        let bal = k + (it - ioff[k]) / (ioff[k + 1] - ioff[k])
      end
    end
    let balance[n] = bal
    let n = n + 1
  end
  let code_low = balance[0]
  let code_high = balance[1]
  let code_low_fe = balance[2]
  let code_high_fe = balance[3]
  echo "code_low = $&code_low"
  echo "code_high = $&code_high"
  echo "code_low_fe = $&code_low_fe"
  echo "code_high_fe = $&code_high_fe"
  echo "lsb_max_ua = $&lsb_max_ua"
  echo "step_ua = $&step_ua"
  echo "half_ua = $&half_ua"
  echo "idd_ua = $&idd_ua"

  * supply change and the larger reference error of the two ends, with its sign
  let supply_pct = 100 * abs(iend[1] / iend[0] - 1)
  let err_low = 1000 * errend[0]
  let err_high = 1000 * errend[1]
  let ref_error_mv = err_low
  if abs(err_high) > abs(err_low)
    let ref_error_mv = err_high
  end
  let i32_low = 1e6 * iend[0]
  let i32_high = 1e6 * iend[1]
  echo "dac: code 32 draws $&i32_low uA at 1.62 V and $&i32_high uA at 1.98 V, va less vb $&err_low and $&err_high mV"
  echo "supply_pct = $&supply_pct"
  echo "ref_error_mv = $&ref_error_mv"
  let smin = 1e6 * vecmin(steps)
  let i0 = 1e6 * ioff[0]
  let i63 = 1e6 * ioff[63]
  echo "dac: code 0 $&i0 uA, code 63 $&i63 uA, smallest step $&smin uA"

  * transfer for the datasheet
  * The const plot has no scale of its own, and wrdata needs one as long as the currents.
  let dac_code = vector(64)
  setscale dac_code
  set wr_singlescale
  set wr_vecnames
  wrdata dac.dat ioff ion
else
  echo "dac: an operating point or the transient failed, no figures"
end
.endc
.end
