# Corner crossings

This page is written by tools/crossings.py, and is replaced at each of its runs.

The five corners of the specification pair slow transistors with high or low resistors and fast transistors with low resistors. Before the corners count as closed, the short benches of every block are run once at the four crossings below, which pair the other extremes. Each bench runs through `signoff sim` on signoff/crossings.toml, which adds these corners to the project's configuration and repeats no limit. The calibration bench runs one nominal sample, so that the comparator and the logic are covered, and rows that need mismatch samples are left out of every run.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_r | ff | 1.62 | 85 | low |
| ff_hot_high_r | ff | 1.62 | 85 | high |
| ff_cold_high_r | ff | 1.98 | 0 | high |
| ss_hot_low_r | ss | 1.62 | 85 | low |

The last run, on commit 918d08b and 2026-12-25, made 28 bench runs, 3 at a time. Of these, 0 failed to run, and 0 row verdicts were other than met. The runs simulated these netlists:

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
| ac | zr_1m | 99.545 | no row |
| ac | f3db | 9.8641e+08 | no row |
| ac | zr_max | 99.545 | no row |
| ac | bw_mhz | 986.41 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.00017 | no row |
| ac | chain_dbohm | 99.545 | no row |
| stability | trim_code | 23 | no row |
| stability | ph_t | -95.751 | no row |
| stability | gmax_t | 19.997 | no row |
| stability | ph_l | -104.95 | no row |
| stability | gmax_l | 14.158 | no row |
| stability | tia_pm_deg | 84.249 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 75.053 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.2735e-08..4.981e-08 | no row |
| startup | iref_end | 0.066064 | no row |
| startup | ref_landed | 4.1074e-08..4.9836e-08 | no row |
| startup | isink_end | 1.9984e-05 | no row |
| startup | dac_landed | 5.0451e-08..5.2799e-08 | no row |
| startup | inverter_ns | 49.81 | no row |
| startup | reference_ns | 49.836 | no row |
| startup | dac_ns | 52.799 | no row |
| startup | settle_ns | 52.799 | startup: met on the schematic (at most 100) |
| dac | code_low | 5.0041 | no row |
| dac | code_high | 41.037 | no row |
| dac | lsb_max_ua | 0.55565 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.55509 | no row |
| dac | half_ua | 0.26325 | no row |
| dac | idd_ua | 216.94 | no row |
| dac | code_low (offset_bound=2.5u) | 5.0041 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 41.037 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.55565 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.55509 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.26325 | no row |
| dac | idd_ua (offset_bound=2.5u) | 216.94 | no row |
| noise | trim_code | 23 | no row |
| noise | in_rms_na | 102.97 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 9.7163e-07 | no row |
| calibration | cross_post | 3.4596e-06 | no row |
| calibration | pre_err_ua | 5.0071 | no row |
| calibration | thr_err_ua | 0.28101 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 23 | no row |

## ff_hot_high_r

Conditions: ff, 1.62 V, 85 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 31 | no row |
| ac | zt_dbohm | 71.334 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 104.43 | no row |
| ac | f3db | 8.1651e+08 | no row |
| ac | zr_max | 104.43 | no row |
| ac | bw_mhz | 816.51 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 104.43 | no row |
| stability | trim_code | 31 | no row |
| stability | ph_t | -93.822 | no row |
| stability | gmax_t | 20.005 | no row |
| stability | ph_l | -106.03 | no row |
| stability | gmax_l | 13.533 | no row |
| stability | tia_pm_deg | 86.178 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 73.973 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.5385e-08..6.0845e-08 | no row |
| startup | iref_end | 0.066184 | no row |
| startup | ref_landed | 3.953e-08..5.3006e-08 | no row |
| startup | isink_end | 1.5046e-05 | no row |
| startup | dac_landed | 5.8489e-08..6.2264e-08 | no row |
| startup | inverter_ns | 60.845 | no row |
| startup | reference_ns | 53.006 | no row |
| startup | dac_ns | 62.264 | no row |
| startup | settle_ns | 62.264 | startup: met on the schematic (at most 100) |
| dac | code_low | 7.9644 | no row |
| dac | code_high | 55.822 | no row |
| dac | lsb_max_ua | 0.41867 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.41792 | no row |
| dac | half_ua | 0.19652 | no row |
| dac | idd_ua | 171.92 | no row |
| dac | code_low (offset_bound=2.5u) | 7.9644 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 55.822 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.41867 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.41792 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.19652 | no row |
| dac | idd_ua (offset_bound=2.5u) | 171.92 | no row |
| noise | trim_code | 31 | no row |
| noise | in_rms_na | 93.411 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.3067e-07 | no row |
| calibration | cross_post | 3.4502e-06 | no row |
| calibration | pre_err_ua | 0.073338 | no row |
| calibration | thr_err_ua | -0.14136 | no row |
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
| startup | landed | 1.1275e-08..7.3441e-08 | no row |
| startup | iref_end | 0.051691 | no row |
| startup | ref_landed | 4.7932e-08..4.8493e-08 | no row |
| startup | isink_end | 1.5083e-05 | no row |
| startup | dac_landed | 6.9409e-08..7.1627e-08 | no row |
| startup | inverter_ns | 73.441 | no row |
| startup | reference_ns | 48.493 | no row |
| startup | dac_ns | 71.627 | no row |
| startup | settle_ns | 73.441 | startup: met on the schematic (at most 100) |
| dac | code_low | 7.9354 | no row |
| dac | code_high | 55.679 | no row |
| dac | lsb_max_ua | 0.42005 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.41891 | no row |
| dac | half_ua | 0.20126 | no row |
| dac | idd_ua | 182.29 | no row |
| dac | code_low (offset_bound=2.5u) | 7.9354 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 55.679 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.42005 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.41891 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.20126 | no row |
| dac | idd_ua (offset_bound=2.5u) | 182.29 | no row |
| noise | trim_code | 31 | no row |
| noise | in_rms_na | 91.03 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.3155e-07 | no row |
| calibration | cross_post | 3.4509e-06 | no row |
| calibration | pre_err_ua | 0.10411 | no row |
| calibration | thr_err_ua | -0.10869 | no row |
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
| ac | peaking_db | -0.0004 | no row |
| ac | chain_dbohm | 100.18 | no row |
| stability | trim_code | 21 | no row |
| stability | ph_t | -107.93 | no row |
| stability | gmax_t | 23.779 | no row |
| stability | ph_l | -105.53 | no row |
| stability | gmax_l | 19.148 | no row |
| stability | tia_pm_deg | 72.065 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 74.475 | la_stability: met on the schematic (at least 45) |
| startup | landed | 1.7193e-08..4.7523e-08 | no row |
| startup | iref_end | 0.065864 | no row |
| startup | ref_landed | 5.3373e-08..6.2836e-08 | no row |
| startup | isink_end | 2.1188e-05 | no row |
| startup | dac_landed | 5.815e-08..5.9083e-08 | no row |
| startup | inverter_ns | 47.523 | no row |
| startup | reference_ns | 62.836 | no row |
| startup | dac_ns | 59.083 | no row |
| startup | settle_ns | 62.836 | startup: met on the schematic (at most 100) |
| dac | code_low | 4.4979 | no row |
| dac | code_high | 38.478 | no row |
| dac | lsb_max_ua | 0.59315 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.5885 | no row |
| dac | half_ua | 0.28208 | no row |
| dac | idd_ua | 212.36 | no row |
| dac | code_low (offset_bound=2.5u) | 4.4979 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 38.478 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.59315 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.5885 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.28208 | no row |
| dac | idd_ua (offset_bound=2.5u) | 212.36 | no row |
| noise | trim_code | 21 | no row |
| noise | in_rms_na | 98.392 | noise: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 100 | chain_margin: met (at least 10) |
| calibration | cross_pre | 1.0064e-06 | no row |
| calibration | cross_post | 3.4543e-06 | no row |
| calibration | pre_err_ua | 6.2257 | no row |
| calibration | thr_err_ua | 0.04188 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 21 | no row |
