# Corner crossings

This page is written by tools/crossings.py, and is replaced at each of its runs.

The five corners of the specification pair slow transistors with high or low resistors and fast transistors with low resistors. Before the corners count as closed, the short benches of every block are run once at the four crossings below, which pair the other extremes. Each bench runs through `signoff sim` on signoff/crossings.toml, which adds these corners to the project's configuration and repeats no limit. The calibration bench runs one nominal sample, so that the comparator and the logic are covered, and rows that need mismatch samples are left out of every run.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_r | ff | 1.62 | 85 | low |
| ff_hot_high_r | ff | 1.62 | 85 | high |
| ff_cold_high_r | ff | 1.98 | 0 | high |
| ss_hot_low_r | ss | 1.62 | 85 | low |

The last run made 28 bench runs, 3 at a time. Of these, 0 failed to run, and 0 row verdicts were other than met. The runs simulated these netlists:

| cell | netlist |
|---|---|
| cal_comp | schematic |
| cal_dac | schematic |
| clk_buf | schematic |
| rx_core | extracted by Magic |

You can repeat the run from the project's root with `python3 tools/crossings.py`. Each run's folder is build/crossings/CROSSING_BENCH, with signoff's output beside it in build/crossings/CROSSING_BENCH.log. A bench that fails to run is listed as a failure.

## ff_hot_low_r

Conditions: ff, 1.62 V, 85 C, low resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 23 | no row |
| ac | zt_dbohm | 68.778 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 99.547 | no row |
| ac | f3db | 9.8643e+08 | no row |
| ac | zr_max | 99.547 | no row |
| ac | bw_mhz | 986.43 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.00017 | no row |
| ac | chain_dbohm | 99.547 | no row |
| stability | trim_code | 23 | no row |
| stability | ph_t | -95.751 | no row |
| stability | gmax_t | 19.997 | no row |
| stability | ph_l | -104.94 | no row |
| stability | gmax_l | 14.158 | no row |
| stability | tia_pm_deg | 84.249 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 75.055 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.2702e-08..5.2672e-08 | no row |
| startup | iref_end | 0.066064 | no row |
| startup | ref_landed | 3.9523e-08..5.1667e-08 | no row |
| startup | isink_end | 1.999e-05 | no row |
| startup | dac_landed | 5.5898e-08..5.6477e-08 | no row |
| startup | inverter_ns | 52.672 | no row |
| startup | reference_ns | 51.667 | no row |
| startup | dac_ns | 56.477 | no row |
| startup | settle_ns | 56.477 | startup: met on the schematic (at most 100) |
| dac | code_low | 5.0014 | no row |
| dac | code_high | 41.023 | no row |
| dac | lsb_max_ua | 0.55582 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.55526 | no row |
| dac | half_ua | 0.26333 | no row |
| dac | idd_ua | 202.19 | no row |
| dac | code_low (offset_bound=2.5u) | 5.0014 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 41.023 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.55582 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.55526 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.26333 | no row |
| dac | idd_ua (offset_bound=2.5u) | 202.19 | no row |
| noise | trim_code | 23 | no row |
| noise | in_rms_na | 103.19 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 9.718e-07 | no row |
| calibration | cross_post | 3.4597e-06 | no row |
| calibration | pre_err_ua | 5.013 | no row |
| calibration | thr_err_ua | 0.2856 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 23 | no row |

## ff_hot_high_r

Conditions: ff, 1.62 V, 85 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 31 | no row |
| ac | zt_dbohm | 71.334 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 104.44 | no row |
| ac | f3db | 8.1608e+08 | no row |
| ac | zr_max | 104.44 | no row |
| ac | bw_mhz | 816.08 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 104.44 | no row |
| stability | trim_code | 31 | no row |
| stability | ph_t | -93.822 | no row |
| stability | gmax_t | 20.005 | no row |
| stability | ph_l | -106.01 | no row |
| stability | gmax_l | 13.532 | no row |
| stability | tia_pm_deg | 86.178 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 73.985 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.5101e-08..6.4913e-08 | no row |
| startup | iref_end | 0.066184 | no row |
| startup | ref_landed | 4.207e-08..5.8858e-08 | no row |
| startup | isink_end | 1.5053e-05 | no row |
| startup | dac_landed | 6.2188e-08..6.6269e-08 | no row |
| startup | inverter_ns | 64.913 | no row |
| startup | reference_ns | 58.858 | no row |
| startup | dac_ns | 66.269 | no row |
| startup | settle_ns | 66.269 | startup: met on the schematic (at most 100) |
| dac | code_low | 7.9591 | no row |
| dac | code_high | 55.796 | no row |
| dac | lsb_max_ua | 0.4187 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.4181 | no row |
| dac | half_ua | 0.1966 | no row |
| dac | idd_ua | 153.93 | no row |
| dac | code_low (offset_bound=2.5u) | 7.9591 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 55.796 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.4187 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.4181 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.1966 | no row |
| dac | idd_ua (offset_bound=2.5u) | 153.93 | no row |
| noise | trim_code | 31 | no row |
| noise | in_rms_na | 93.627 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.3085e-07 | no row |
| calibration | cross_post | 3.4503e-06 | no row |
| calibration | pre_err_ua | 0.079852 | no row |
| calibration | thr_err_ua | -0.13492 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 31 | no row |

## ff_cold_high_r

Conditions: ff, 1.98 V, 0 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 31 | no row |
| ac | zt_dbohm | 71.062 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 107.76 | no row |
| ac | f3db | 9.3608e+08 | no row |
| ac | zr_max | 107.76 | no row |
| ac | bw_mhz | 936.08 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 107.76 | no row |
| stability | trim_code | 31 | no row |
| stability | ph_t | -92.748 | no row |
| stability | gmax_t | 20.614 | no row |
| stability | ph_l | -107.53 | no row |
| stability | gmax_l | 13.49 | no row |
| stability | tia_pm_deg | 87.252 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 72.469 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.1275e-08..9.1488e-08 | no row |
| startup | iref_end | 0.051691 | no row |
| startup | ref_landed | 8.8416e-08..9.9934e-08 | no row |
| startup | isink_end | 1.5083e-05 | no row |
| startup | dac_landed | 7.8691e-08..9.0883e-08 | no row |
| startup | inverter_ns | 91.488 | no row |
| startup | reference_ns | 99.934 | no row |
| startup | dac_ns | 90.883 | no row |
| startup | settle_ns | 99.934 | startup: met on the schematic (at most 100) |
| dac | code_low | 7.935 | no row |
| dac | code_high | 55.677 | no row |
| dac | lsb_max_ua | 0.41988 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.41893 | no row |
| dac | half_ua | 0.20127 | no row |
| dac | idd_ua | 181.92 | no row |
| dac | code_low (offset_bound=2.5u) | 7.935 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 55.677 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.41988 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.41893 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.20127 | no row |
| dac | idd_ua (offset_bound=2.5u) | 181.92 | no row |
| noise | trim_code | 31 | no row |
| noise | in_rms_na | 94.483 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.3155e-07 | no row |
| calibration | cross_post | 3.4509e-06 | no row |
| calibration | pre_err_ua | 0.10418 | no row |
| calibration | thr_err_ua | -0.1086 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 31 | no row |

## ss_hot_low_r

Conditions: ss, 1.62 V, 85 C, low resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 21 | no row |
| ac | zt_dbohm | 68.815 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 100.18 | no row |
| ac | f3db | 7.7259e+08 | no row |
| ac | zr_max | 100.18 | no row |
| ac | bw_mhz | 772.59 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 100.18 | no row |
| stability | trim_code | 21 | no row |
| stability | ph_t | -107.94 | no row |
| stability | gmax_t | 23.779 | no row |
| stability | ph_l | -105.53 | no row |
| stability | gmax_l | 19.148 | no row |
| stability | tia_pm_deg | 72.065 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 74.475 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.7117e-08..5.7595e-08 | no row |
| startup | iref_end | 0.065864 | no row |
| startup | ref_landed | 5.3067e-08..6.4987e-08 | no row |
| startup | isink_end | 2.1188e-05 | no row |
| startup | dac_landed | 5.8817e-08..6.0872e-08 | no row |
| startup | inverter_ns | 57.596 | no row |
| startup | reference_ns | 64.987 | no row |
| startup | dac_ns | 60.872 | no row |
| startup | settle_ns | 64.987 | startup: met on the schematic (at most 100) |
| dac | code_low | 4.4978 | no row |
| dac | code_high | 38.478 | no row |
| dac | lsb_max_ua | 0.59315 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.5885 | no row |
| dac | half_ua | 0.28208 | no row |
| dac | idd_ua | 212.29 | no row |
| dac | code_low (offset_bound=2.5u) | 4.4978 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 38.478 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.59315 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.5885 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.28208 | no row |
| dac | idd_ua (offset_bound=2.5u) | 212.29 | no row |
| noise | trim_code | 21 | no row |
| noise | in_rms_na | 98.969 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 1.0065e-06 | no row |
| calibration | cross_post | 3.4543e-06 | no row |
| calibration | pre_err_ua | 6.2258 | no row |
| calibration | thr_err_ua | 0.04188 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 21 | no row |
