calibration DAC loop stability
.include $ROOT/benches/loads.inc

* supply
vdd vdd 0 {vdd}

* crossover level from one receiver finger with its input tied to its output
xlevel level level vdd 0 sampler

* DAC at mid code into a node held at that level
vhold out 0 0.9
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 {vdd}
xdac out b5 b4 b3 b2 b1 b0 half pbias_drv pbias nd_drv nd vdd 0 cal_dac

* loop probes at the DAC's break ports
* Each probe is a series source and a current injection, both zero in the operating point, as
* in the receiver's stability bench: x drives the loop into the probe and y is fed by it.
vr pbias pbias_drv dc 0 ac 0
ir 0 pbias dc 0 ac 0
vnb nd nd_drv dc 0 ac 0
inb 0 nd dc 0 ac 0

* start Newton near the running reference
.include $ROOT/benches/dac_nodeset.inc

.control
set num_threads=1
optran 1 1 1 0 10u 0

* hold the output at the crossover
op
let crossover = v(level)
set crossover = "$&crossover"
alter vhold dc = $crossover
echo "dac_loops: output held at $crossover V"

* loop gain of each loop by voltage and current injection
foreach loop r nb
  alter v$loop acmag = 1
  ac dec 40 1e3 1e10
  strcmp reference "$loop" "r"
  if $reference = 0
    let tv_loop = -v(pbias_drv) / v(pbias)
  else
    let tv_loop = -v(nd_drv) / v(nd)
  end
  set vplot = "$curplot"
  alter v$loop acmag = 0
  alter i$loop acmag = 1
  ac dec 40 1e3 1e10
  alter i$loop acmag = 0
  let ti = i(v$loop) / (1 - i(v$loop))
  let tv = {$vplot}.tv_loop
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain = db(loop_gain)
  let phase = cph(loop_gain) * 180 / pi

  * phase margin at the first unity crossing, gain margin where the phase first reaches -180 deg
  meas ac ph_unity find phase when gain = 0 fall=1
  meas ac f_unity when gain = 0 fall=1
  meas ac f_180 when phase = -180 fall=1
  let pm = 180 + ph_unity
  meas ac gain_180 find gain when phase = -180 fall=1
  let gm = -gain_180
  let f_unity_mhz = f_unity / 1e6
  let f_180_mhz = f_180 / 1e6
  echo "dac_loops: loop $loop crosses unity at $&f_unity_mhz MHz and -180 deg at $&f_180_mhz MHz"
  set pm_$loop = "$&pm"
  set gm_$loop = "$&gm"
end

let ref_pm_deg = $pm_r
let ref_gm_db = $gm_r
let nbias_pm_deg = $pm_nb
let nbias_gm_db = $gm_nb
echo "ref_pm_deg = $&ref_pm_deg"
echo "ref_gm_db = $&ref_gm_db"
echo "nbias_pm_deg = $&nbias_pm_deg"
echo "nbias_gm_db = $&nbias_gm_db"
.endc
.end
