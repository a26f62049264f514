* calibration model: block runs at the reset code

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames

* Switch off the transient fallback, so that a failed operating point opens no plot
optran 1 1 1 0 10u 0
set failed = 0
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let level = v(vdd)
set vh = "$&level"

* DAC transfer over every code, half step off
* One operating point a code, kept in the const plot, because each op opens a plot of its own.
setplot const
let dac_code = vector(64)
setscale dac_code
let dac_ua = vector(64)
let code = 0
while code lt 64
  alter vcode dc = $&code
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    set failed = 1
  end
  let const.dac_ua[const.code] = i(vprobe) * 1e6
  destroy $curplot
  setplot const
  let code = code + 1
end
wrdata model_dac.dat dac_ua

* half step at the reset code
alter vcode dc = 32
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let dac_off = i(vprobe)
set dac_off = "$&dac_off"
alter vhalf dc = $vh
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let half_ua = (i(vprobe) - $dac_off) * 1e6
echo "half_ua = $&half_ua"
alter vhalf dc = 0

* threshold at the reset code, by bisection on the photocurrent
* Each op opens a new plot, so the running values are kept in variables.
set low = 0
set high = 40e-6
alter iph dc = $low
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let below = v(rx_out) lt v(xrx.vref)
set below = "$&below"
alter iph dc = $high
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  set failed = 1
end
let above = v(rx_out) gt v(xrx.vref)
set above = "$&above"
if $below = 1
  if $above = 1
    repeat 18
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alter iph dc = $middle
      set before = "$curplot"
      op
      strcmp same "$curplot" "$before"
      if $same = 0
        set failed = 1
      end
      if v(rx_out) > v(xrx.vref)
        set high = $middle
      else
        set low = $middle
      end
    end
    let threshold = ($low + $high) / 2
    set threshold = "$&threshold"
    let threshold_reset_ua = $threshold * 1e6
    echo "threshold_reset_ua = $&threshold_reset_ua"

    * chain gain at the threshold, 50 nA either side
    alter iph dc = $threshold - 50e-9
    set before = "$curplot"
    op
    strcmp same "$curplot" "$before"
    if $same = 0
      set failed = 1
    end
    let lower = v(rx_out) - v(xrx.vref)
    set lower = "$&lower"
    alter iph dc = $threshold + 50e-9
    set before = "$curplot"
    op
    strcmp same "$curplot" "$before"
    if $same = 0
      set failed = 1
    end
    let gain_kohm = (v(rx_out) - v(xrx.vref) - $lower) / 100e-9 / 1e3
    echo "gain_kohm = $&gain_kohm"
  else
    echo "model blocks: rx_out stays below vref at 40 uA"
  end
else
  echo "model blocks: rx_out is above vref in the dark"
end

* comparator offset, by bisection on one decision a step
* Each transient starts from the operating point with the clock low, so both latch nodes are
* precharged and the first rising edge makes one decision. The sign of the latch nodes is read,
* because the SR latch can lag behind a decision taken with a small input.
alter @vclk[pulse] = [ 0 $vh 1n 0.5n 0.5n 24.5n 50n ]
set low = -32e-3
set high = 32e-3
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vstep dc = $middle
  tran 50p 5n
  let last = length(time) - 1
  if v(xrx.xcmp.latch_n)[last] > v(xrx.xcmp.latch_p)[last]
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high) / 2
set offset = "$&offset"
let offset_mv = $offset * 1e3
let inside = ($high lt 31.9e-3) * ($low gt -31.9e-3)
if inside
  echo "offset_mv = $&offset_mv"
else
  echo "model blocks: comparator offset outside 32 mV"
end

* comparator noise at its decision point
* The estimate is the noise at the input pair's gates with the clock low, where each
* decision samples it: the input filters' kT/C. The pair's own noise during the short
* integration is left out.
alter @vclk[pulse] = [ 0 0 1n 0.5n 0.5n 24.5n 50n ]
alter vstep dc = $offset
noise v(xrx.xcmp.filt_p, xrx.xcmp.filt_n) vstep dec 10 1e3 1e10
let comparator_noise_uv = onoise_total * 1e6
echo "comparator_noise_uv = $&comparator_noise_uv"
if $failed = 1
  echo "model blocks: an operating point failed"
end
echo "model blocks finished"
.endc
