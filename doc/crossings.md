# Corner crossings

This page is written by tools/crossings.py, and is replaced at each of its runs.

The five corners of the specification pair slow transistors with high or low resistors and fast transistors with low resistors. Before the corners count as closed, the short benches of every block are run once at the four crossings below, which pair the other extremes. Each bench runs through `signoff sim` on signoff/crossings.toml, which adds these corners to the project's configuration and repeats no limit. The calibration bench runs one nominal sample, so that the comparator and the logic are covered, and rows that need mismatch samples are left out of every run.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_r | ff | 1.62 | 85 | low |
| ff_hot_high_r | ff | 1.62 | 85 | high |
| ff_cold_high_r | ff | 1.98 | 0 | high |
| ss_hot_low_r | ss | 1.62 | 85 | low |

The last run, on commit c82769d plus uncommitted changes and 2026-12-25, made 32 bench runs, 3 at a time. Of these, 0 failed to run, and 0 row verdicts were other than met. The runs simulated these netlists:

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
| ac | zr_1m | 99.421 | no row |
| ac | f3db | 9.8749e+08 | no row |
| ac | zr_max | 99.421 | no row |
| ac | bw_mhz | 987.49 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.00017 | no row |
| ac | chain_dbohm | 99.421 | no row |
| stability | trim_code | 23 | no row |
| stability | ph_t | -95.862 | no row |
| stability | gmax_t | 20.002 | no row |
| stability | ph_l | -105.05 | no row |
| stability | gmax_l | 14.168 | no row |
| stability | tia_pm_deg | 84.138 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 74.954 | la_stability: met on the schematic (at least 45) |
| startup | trim_code | 23 | no row |
| startup | landed | 1.2732e-08..5.3122e-08 | no row |
| startup | vin_end | 0.811 | no row |
| startup | la2_end | -0.00016938 | no row |
| startup | vref_end | 0.811 | no row |
| startup | iref_end | 0.060472 | no row |
| startup | ref_landed | 2.959e-08..5.766e-08 | no row |
| startup | isink_end | 1.4982e-05 | no row |
| startup | dac_landed | 5.4649e-08..6.2523e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met on the schematic (at most 1) |
| startup | end_mv | 0 | startup_end_voltage: met on the schematic (at most 5) |
| startup | inverter_ns | 53.122 | no row |
| startup | reference_ns | 57.66 | no row |
| startup | dac_ns | 62.523 | no row |
| startup | settle_ns | 62.523 | startup: met on the schematic (at most 100) |
| dac | code_low | 3.1688 | no row |
| dac | code_high | 43.85 | no row |
| dac | lsb_max_ua | 0.49215 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.49166 | no row |
| dac | half_ua | 0.23217 | no row |
| dac | idd_ua | 212.48 | no row |
| dac | code_low (offset_bound=2.5u) | 3.1688 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 43.85 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.49215 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.49166 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.23217 | no row |
| dac | idd_ua (offset_bound=2.5u) | 212.48 | no row |
| dac_loops | ph_unity | -113.8..-105.01 | no row |
| dac_loops | f_unity | 1.0322e+07..1.3464e+07 | no row |
| dac_loops | f_180 | 6.0939e+07..6.2051e+07 | no row |
| dac_loops | gain_180 | -15.455..-10.038 | no row |
| dac_loops | ref_pm_deg | 74.986 | dac_ref_phase_margin: met on the schematic (at least 45) |
| dac_loops | ref_gm_db | 15.455 | dac_ref_gain_margin: met on the schematic (at least 6) |
| dac_loops | nbias_pm_deg | 66.198 | dac_bias_phase_margin: met on the schematic (at least 45) |
| dac_loops | nbias_gm_db | 10.038 | dac_bias_gain_margin: met on the schematic (at least 6) |
| noise | trim_code | 23 | no row |
| noise | in_rms_na | 86.526 | noise: met on the schematic (at most 200) |
| noise | in_rms_875m_na | 112.56 | noise_875m: met on the schematic (at most 200) |
| noise | in_rms_1g75_na | 153.51 | noise_1g75: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 33.344 | chain_margin: met (at least 10) |
| calibration | cross_pre | 9.4847e-07 | no row |
| calibration | cross_post | 3.4536e-06 | no row |
| calibration | pre_err_ua | 4.1963 | no row |
| calibration | thr_err_ua | 0.010605 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 23 | no row |

## ff_hot_high_r

Conditions: ff, 1.62 V, 85 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 33 | no row |
| ac | zt_dbohm | 71.334 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 104.62 | no row |
| ac | f3db | 8.0971e+08 | no row |
| ac | zr_max | 104.62 | no row |
| ac | bw_mhz | 809.71 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0004 | no row |
| ac | chain_dbohm | 104.62 | no row |
| stability | trim_code | 33 | no row |
| stability | ph_t | -93.906 | no row |
| stability | gmax_t | 20.001 | no row |
| stability | ph_l | -105.75 | no row |
| stability | gmax_l | 13.521 | no row |
| stability | tia_pm_deg | 86.094 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 74.253 | la_stability: met on the schematic (at least 45) |
| startup | trim_code | 33 | no row |
| startup | landed | 1.5217e-08..7.5836e-08 | no row |
| startup | vin_end | 0.811 | no row |
| startup | la2_end | -1.5346e-05..-1.5346e-05 | no row |
| startup | vref_end | 0.811 | no row |
| startup | iref_end | 0.060839 | no row |
| startup | ref_landed | 4.7727e-08..5.4609e-08 | no row |
| startup | isink_end | 1.4999e-05 | no row |
| startup | dac_landed | 7.6504e-08..7.6733e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met on the schematic (at most 1) |
| startup | end_mv | 0 | startup_end_voltage: met on the schematic (at most 5) |
| startup | inverter_ns | 75.836 | no row |
| startup | reference_ns | 54.609 | no row |
| startup | dac_ns | 76.733 | no row |
| startup | settle_ns | 76.733 | startup: met on the schematic (at most 100) |
| dac | code_low | 6.488 | no row |
| dac | code_high | 60.456 | no row |
| dac | lsb_max_ua | 0.37135 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.37063 | no row |
| dac | half_ua | 0.17373 | no row |
| dac | idd_ua | 165.78 | no row |
| dac | code_low (offset_bound=2.5u) | 6.488 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 60.456 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.37135 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.37063 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.17373 | no row |
| dac | idd_ua (offset_bound=2.5u) | 165.78 | no row |
| dac_loops | ph_unity | -113.02..-109.32 | no row |
| dac_loops | f_unity | 7.2428e+06..1.4129e+07 | no row |
| dac_loops | f_180 | 5.2503e+07..5.4055e+07 | no row |
| dac_loops | gain_180 | -14.896..-11.829 | no row |
| dac_loops | ref_pm_deg | 66.982 | dac_ref_phase_margin: met on the schematic (at least 45) |
| dac_loops | ref_gm_db | 14.896 | dac_ref_gain_margin: met on the schematic (at least 6) |
| dac_loops | nbias_pm_deg | 70.684 | dac_bias_phase_margin: met on the schematic (at least 45) |
| dac_loops | nbias_gm_db | 11.829 | dac_bias_gain_margin: met on the schematic (at least 6) |
| noise | trim_code | 33 | no row |
| noise | in_rms_na | 81.506 | noise: met on the schematic (at most 200) |
| noise | in_rms_875m_na | 106.41 | noise_875m: met on the schematic (at most 200) |
| noise | in_rms_1g75_na | 138.47 | noise_1g75: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 31.445 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.1376e-07 | no row |
| calibration | cross_post | 3.4541e-06 | no row |
| calibration | pre_err_ua | -0.51857 | no row |
| calibration | thr_err_ua | 0.03342 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 33 | no row |

## ff_cold_high_r

Conditions: ff, 1.98 V, 0 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 32 | no row |
| ac | zt_dbohm | 71.062 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 107.74 | no row |
| ac | f3db | 9.371e+08 | no row |
| ac | zr_max | 107.74 | no row |
| ac | bw_mhz | 937.1 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 107.75 | no row |
| stability | trim_code | 32 | no row |
| stability | ph_t | -92.806 | no row |
| stability | gmax_t | 20.614 | no row |
| stability | ph_l | -107.53 | no row |
| stability | gmax_l | 13.49 | no row |
| stability | tia_pm_deg | 87.195 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 72.472 | la_stability: met on the schematic (at least 45) |
| startup | trim_code | 32 | no row |
| startup | landed | 1.0825e-08..7.3676e-08 | no row |
| startup | vin_end | 0.93678 | no row |
| startup | la2_end | -0.003775 | no row |
| startup | vref_end | 0.93671 | no row |
| startup | iref_end | 0.047699 | no row |
| startup | ref_landed | 4.4169e-08..6.2788e-08 | no row |
| startup | isink_end | 1.4836e-05 | no row |
| startup | dac_landed | 4.991e-08..7.2488e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met on the schematic (at most 1) |
| startup | end_mv | 0 | startup_end_voltage: met on the schematic (at most 5) |
| startup | inverter_ns | 73.676 | no row |
| startup | reference_ns | 62.788 | no row |
| startup | dac_ns | 72.488 | no row |
| startup | settle_ns | 73.676 | startup: met on the schematic (at most 100) |
| dac | code_low | 6.3032 | no row |
| dac | code_high | 59.537 | no row |
| dac | lsb_max_ua | 0.37734 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.37576 | no row |
| dac | half_ua | 0.18012 | no row |
| dac | idd_ua | 159.8 | no row |
| dac | code_low (offset_bound=2.5u) | 6.3032 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 59.537 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.37734 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.37576 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.18012 | no row |
| dac | idd_ua (offset_bound=2.5u) | 159.8 | no row |
| dac_loops | ph_unity | -126.84..-111.76 | no row |
| dac_loops | f_unity | 8.984e+06..2.8095e+07 | no row |
| dac_loops | f_180 | 5.6158e+07..7.9673e+07 | no row |
| dac_loops | gain_180 | -13.221..-11.051 | no row |
| dac_loops | ref_pm_deg | 53.155 | dac_ref_phase_margin: met on the schematic (at least 45) |
| dac_loops | ref_gm_db | 13.221 | dac_ref_gain_margin: met on the schematic (at least 6) |
| dac_loops | nbias_pm_deg | 68.245 | dac_bias_phase_margin: met on the schematic (at least 45) |
| dac_loops | nbias_gm_db | 11.051 | dac_bias_gain_margin: met on the schematic (at least 6) |
| noise | trim_code | 32 | no row |
| noise | in_rms_na | 74.71 | noise: met on the schematic (at most 200) |
| noise | in_rms_875m_na | 98.132 | noise_875m: met on the schematic (at most 200) |
| noise | in_rms_1g75_na | 128.21 | noise_1g75: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 28.996 | chain_margin: met (at least 10) |
| calibration | cross_pre | 8.1933e-07 | no row |
| calibration | cross_post | 3.4503e-06 | no row |
| calibration | pre_err_ua | -0.32334 | no row |
| calibration | thr_err_ua | -0.13762 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 32 | no row |

## ss_hot_low_r

Conditions: ss, 1.62 V, 85 C, low resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 21 | no row |
| ac | zt_dbohm | 68.815 | transimpedance: met on the schematic (at least 64) |
| ac | zr_1m | 100.21 | no row |
| ac | f3db | 7.8083e+08 | no row |
| ac | zr_max | 100.21 | no row |
| ac | bw_mhz | 780.83 | bandwidth: met on the schematic (at least 450) |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 100.21 | no row |
| stability | trim_code | 21 | no row |
| stability | ph_t | -108.01 | no row |
| stability | gmax_t | 23.778 | no row |
| stability | ph_l | -105.37 | no row |
| stability | gmax_l | 19.145 | no row |
| stability | tia_pm_deg | 71.989 | tia_stability: met on the schematic (at least 45) |
| stability | la_pm_deg | 74.626 | la_stability: met on the schematic (at least 45) |
| startup | trim_code | 21 | no row |
| startup | landed | 1.4793e-09..6.2864e-08 | no row |
| startup | vin_end | 0.84947 | no row |
| startup | la2_end | 0.00060052 | no row |
| startup | vref_end | 0.84949 | no row |
| startup | iref_end | 0.061436 | no row |
| startup | ref_landed | 3.2524e-08..7.0688e-08 | no row |
| startup | isink_end | 1.5091e-05 | no row |
| startup | dac_landed | 6.3432e-08..7.8227e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met on the schematic (at most 1) |
| startup | end_mv | 0 | startup_end_voltage: met on the schematic (at most 5) |
| startup | inverter_ns | 62.864 | no row |
| startup | reference_ns | 70.688 | no row |
| startup | dac_ns | 78.227 | no row |
| startup | settle_ns | 78.227 | startup: met on the schematic (at most 100) |
| dac | code_low | 2.4356 | no row |
| dac | code_high | 40.171 | no row |
| dac | lsb_max_ua | 0.53447 | dac_step: met on the schematic (at most 0.75) |
| dac | step_ua | 0.53 | no row |
| dac | half_ua | 0.25309 | no row |
| dac | idd_ua | 208.74 | no row |
| dac | code_low (offset_bound=2.5u) | 2.4356 | dac_range_low: met on the schematic (at least 1) |
| dac | code_high (offset_bound=2.5u) | 40.171 | dac_range_high: met on the schematic (at most 62) |
| dac | lsb_max_ua (offset_bound=2.5u) | 0.53447 | no row |
| dac | step_ua (offset_bound=2.5u) | 0.53 | no row |
| dac | half_ua (offset_bound=2.5u) | 0.25309 | no row |
| dac | idd_ua (offset_bound=2.5u) | 208.74 | no row |
| dac_loops | ph_unity | -114.22..-100.05 | no row |
| dac_loops | f_unity | 9.5193e+06..1.0301e+07 | no row |
| dac_loops | f_180 | 5.4075e+07..6.189e+07 | no row |
| dac_loops | gain_180 | -17.273..-10.042 | no row |
| dac_loops | ref_pm_deg | 79.946 | dac_ref_phase_margin: met on the schematic (at least 45) |
| dac_loops | ref_gm_db | 17.273 | dac_ref_gain_margin: met on the schematic (at least 6) |
| dac_loops | nbias_pm_deg | 65.776 | dac_bias_phase_margin: met on the schematic (at least 45) |
| dac_loops | nbias_gm_db | 10.042 | dac_bias_gain_margin: met on the schematic (at least 6) |
| noise | trim_code | 21 | no row |
| noise | in_rms_na | 86.291 | noise: met on the schematic (at most 200) |
| noise | in_rms_875m_na | 113.15 | noise_875m: met on the schematic (at most 200) |
| noise | in_rms_1g75_na | 149.53 | noise_1g75: met on the schematic (at most 200) |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) |
| coupling | chain_gm_db | 33.724 | chain_margin: met (at least 10) |
| calibration | cross_pre | 9.9165e-07 | no row |
| calibration | cross_post | 3.4564e-06 | no row |
| calibration | pre_err_ua | 5.7077 | no row |
| calibration | thr_err_ua | 0.13962 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 21 | no row |
