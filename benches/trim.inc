* code trim by operating points
* The search copies the calibration logic: each bit is kept while rx_out stays above vref,
* then the half step is switched on as done would. Each op opens a new plot, so the
* running values are kept in variables.
.control
set num_threads=1
op
let level = v(vdd)
set vh = "$&level"
set trim_code = 0
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $vh
  op
  if v(rx_out) > v(xtop.xrx.vref)
    let sum = $trim_code + 2^$bit
    set trim_code = "$&sum"
  else
    alter vb$bit dc = 0
  end
end
alter vdone dc = $vh
op
echo "trim_code = $trim_code"
.endc
