# Rows and corners for the datasheet's status tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 450
unit = "MHz"

[[spec]]
name = "dac_step_mismatch"
figure = "dac.lsb_max_ua"
max = 0.75
unit = "uA"
samples = 3
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "offset_sigma"
figure = "calibration.pre_err_ua"
max = 2.5
unit = "uA"
at = {err_max = "1.5u"}
samples = 2
statistic = "sigma"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "runs"
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.in_rms_na"
max = 200
unit = "nA"
corners = ["tt", "ss_cold"]
