# Corner crossings

This page is written by tools/crossings.py, and is replaced at each of its runs.

The five corners of the specification pair slow transistors with high or low resistors and fast transistors with low resistors. Before the corners count as closed, the short benches of every block are run once at the four crossings below, which pair the other extremes. Each bench runs through `signoff sim` on signoff/crossings.toml, which adds these corners to the project's configuration and repeats no limit. The calibration bench runs one nominal sample, so that the comparator and the logic are covered, and rows that need mismatch samples are left out of every run.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low_r | ff | 1.62 | 85 | low |
| ff_hot_high_r | ff | 1.62 | 85 | high |
| ff_cold_high_r | ff | 1.98 | 0 | high |
| ss_hot_low_r | ss | 1.62 | 85 | low |
| ss_cold_low_r_high_vdd | ss | 1.98 | 0 | low |

The last run, on commit cda1f76 and 2026-12-25, made 40 bench runs, 3 at a time. Of these, 0 failed to run, and 0 row verdicts were other than met. The runs simulated these netlists:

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
| ac | zt_dbohm | 68.778 | transimpedance: met (at least 64) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | zr_1m | 99.536 | no row |
| ac | f3db | 9.8205e+08 | no row |
| ac | zr_max | 99.536 | no row |
| ac | bw_mhz | 982.05 | bandwidth: met (at least 450) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | peaking_db | -0.00017 | no row |
| ac | chain_dbohm | 99.537 | no row |
| stability | trim_code | 23 | no row |
| stability | ph_t | -95.749 | no row |
| stability | gmax_t | 19.997 | no row |
| stability | ph_l | -104.94 | no row |
| stability | gmax_l | 14.159 | no row |
| stability | tia_pm_deg | 84.251 | tia_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| stability | la_pm_deg | 75.064 | la_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | trim_code | 23 | no row |
| startup | landed | 1.2714e-08..6.7711e-08 | no row |
| startup | vin_end | 0.81091 | no row |
| startup | la2_end | 0.0021624 | no row |
| startup | vref_end | 0.811 | no row |
| startup | iref_end | 0.066911 | no row |
| startup | ref_landed | 5.3623e-08..7.6921e-08 | no row |
| startup | isink_end | 1.5231e-05 | no row |
| startup | dac_landed | 5.4145e-08..7.2513e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met (at most 1) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | end_mv | 0 | startup_end_voltage: met (at most 5) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | inverter_ns | 67.711 | no row |
| startup | reference_ns | 76.921 | no row |
| startup | dac_ns | 72.513 | no row |
| startup | settle_ns | 76.921 | startup: met (at most 100) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| dac | code_low | 3.0044 | dac_range_low: met (at least 1) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_high | 43.008 | dac_range_high: met (at most 62) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_low_fe | 8.6164 | no row |
| dac | code_high_fe | 37.408 | no row |
| dac | lsb_max_ua | 0.50856 | dac_step: met (at most 0.75) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | step_ua | 0.49994 | no row |
| dac | half_ua | 0.23761 | no row |
| dac | idd_ua | 227.23 | no row |
| dac | supply_pct | 0.1433 | dac_supply: met (at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | ref_error_mv | 0.11234 | dac_ref_error: met (at least -2, at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac_loops | ph_unity | -118.97..-117.63 | no row |
| dac_loops | f_unity | 1.1149e+07..1.2133e+07 | no row |
| dac_loops | f_180 | 4.1082e+07..4.9738e+07 | no row |
| dac_loops | gain_180 | -13.245..-8.3109 | no row |
| dac_loops | ref_pm_deg | 62.366 | dac_ref_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | ref_gm_db | 13.245 | dac_ref_gain_margin: met (at least 6) on the schematic of cal_dac |
| dac_loops | nbias_pm_deg | 61.029 | dac_bias_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | nbias_gm_db | 8.3109 | dac_bias_gain_margin: met (at least 6) on the schematic of cal_dac |
| noise | trim_code | 23 | no row |
| noise | in_rms_na | 87.193 | noise: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_875m_na | 117.73 | noise_875m: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_1g75_na | 160.22 | noise_1g75: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) on rx_core extracted by Magic |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) on rx_core extracted by Magic |
| coupling | chain_gm_db | 33.449 | chain_margin: met (at least 10) on rx_core extracted by Magic |
| calibration | cross_pre | 9.5771e-07 | no row |
| calibration | cross_post | 3.4591e-06 | no row |
| calibration | pre_err_ua | 4.52 | no row |
| calibration | thr_err_ua | 0.25968 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 23 | no row |

## ff_hot_high_r

Conditions: ff, 1.62 V, 85 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 32 | no row |
| ac | zt_dbohm | 71.334 | transimpedance: met (at least 64) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | zr_1m | 104.46 | no row |
| ac | f3db | 8.0239e+08 | no row |
| ac | zr_max | 104.46 | no row |
| ac | bw_mhz | 802.39 | bandwidth: met (at least 450) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 104.46 | no row |
| stability | trim_code | 32 | no row |
| stability | ph_t | -93.498 | no row |
| stability | gmax_t | 20.004 | no row |
| stability | ph_l | -105.93 | no row |
| stability | gmax_l | 13.531 | no row |
| stability | tia_pm_deg | 86.502 | tia_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| stability | la_pm_deg | 74.068 | la_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | trim_code | 32 | no row |
| startup | landed | 1.523e-08..8.7395e-08 | no row |
| startup | vin_end | 0.81107 | no row |
| startup | la2_end | -0.0026151 | no row |
| startup | vref_end | 0.811 | no row |
| startup | iref_end | 0.066845 | no row |
| startup | ref_landed | 6.7154e-08..9.7553e-08 | no row |
| startup | isink_end | 1.4846e-05 | no row |
| startup | dac_landed | 4.6936e-08..9.0431e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met (at most 1) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | end_mv | 0 | startup_end_voltage: met (at most 5) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | inverter_ns | 87.395 | no row |
| startup | reference_ns | 97.553 | no row |
| startup | dac_ns | 90.43 | no row |
| startup | settle_ns | 97.553 | startup: met (at most 100) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| dac | code_low | 6.3017 | dac_range_low: met (at least 1) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_high | 59.474 | dac_range_high: met (at most 62) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_low_fe | 13.753 | no row |
| dac | code_high_fe | 52.028 | no row |
| dac | lsb_max_ua | 0.38142 | dac_step: met (at most 0.75) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | step_ua | 0.37613 | no row |
| dac | half_ua | 0.17713 | no row |
| dac | idd_ua | 175.67 | no row |
| dac | supply_pct | 0.11206 | dac_supply: met (at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | ref_error_mv | 0.088473 | dac_ref_error: met (at least -2, at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac_loops | ph_unity | -116.51..-112.85 | no row |
| dac_loops | f_unity | 7.7663e+06..9.3864e+06 | no row |
| dac_loops | f_180 | 3.3506e+07..4.4249e+07 | no row |
| dac_loops | gain_180 | -14.205..-10.338 | no row |
| dac_loops | ref_pm_deg | 63.485 | dac_ref_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | ref_gm_db | 14.205 | dac_ref_gain_margin: met (at least 6) on the schematic of cal_dac |
| dac_loops | nbias_pm_deg | 67.15 | dac_bias_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | nbias_gm_db | 10.338 | dac_bias_gain_margin: met (at least 6) on the schematic of cal_dac |
| noise | trim_code | 32 | no row |
| noise | in_rms_na | 84.725 | noise: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_875m_na | 112.14 | noise_875m: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_1g75_na | 142.71 | noise_1g75: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) on rx_core extracted by Magic |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) on rx_core extracted by Magic |
| coupling | chain_gm_db | 31.549 | chain_margin: met (at least 10) on rx_core extracted by Magic |
| calibration | cross_pre | 8.199e-07 | no row |
| calibration | cross_post | 3.4507e-06 | no row |
| calibration | pre_err_ua | -0.30353 | no row |
| calibration | thr_err_ua | -0.11922 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 32 | no row |

## ff_cold_high_r

Conditions: ff, 1.98 V, 0 C, high resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 32 | no row |
| ac | zt_dbohm | 71.062 | transimpedance: met (at least 64) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | zr_1m | 107.74 | no row |
| ac | f3db | 9.2422e+08 | no row |
| ac | zr_max | 107.74 | no row |
| ac | bw_mhz | 924.22 | bandwidth: met (at least 450) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | peaking_db | -0.0002 | no row |
| ac | chain_dbohm | 107.74 | no row |
| stability | trim_code | 32 | no row |
| stability | ph_t | -92.407 | no row |
| stability | gmax_t | 20.614 | no row |
| stability | ph_l | -107.52 | no row |
| stability | gmax_l | 13.49 | no row |
| stability | tia_pm_deg | 87.594 | tia_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| stability | la_pm_deg | 72.476 | la_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | trim_code | 32 | no row |
| startup | landed | 1.1259e-08..9.0208e-08 | no row |
| startup | vin_end | 0.93678 | no row |
| startup | la2_end | -0.0039823 | no row |
| startup | vref_end | 0.93671 | no row |
| startup | iref_end | 0.051658 | no row |
| startup | ref_landed | 7.356e-08..9.9088e-08 | no row |
| startup | isink_end | 1.4827e-05 | no row |
| startup | dac_landed | 6.66e-08..8.906e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met (at most 1) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | end_mv | 0 | startup_end_voltage: met (at most 5) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | inverter_ns | 90.208 | no row |
| startup | reference_ns | 99.088 | no row |
| startup | dac_ns | 89.06 | no row |
| startup | settle_ns | 99.088 | startup: met (at most 100) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| dac | code_low | 6.3244 | dac_range_low: met (at least 1) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_high | 59.585 | dac_range_high: met (at most 62) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_low_fe | 13.789 | no row |
| dac | code_high_fe | 52.124 | no row |
| dac | lsb_max_ua | 0.38355 | dac_step: met (at most 0.75) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | step_ua | 0.37551 | no row |
| dac | half_ua | 0.18058 | no row |
| dac | idd_ua | 159.85 | no row |
| dac | supply_pct | 0.023738 | dac_supply: met (at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | ref_error_mv | 0.072661 | dac_ref_error: met (at least -2, at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac_loops | ph_unity | -119.48..-114.98 | no row |
| dac_loops | f_unity | 9.4974e+06..1.2054e+07 | no row |
| dac_loops | f_180 | 4.007e+07..4.8764e+07 | no row |
| dac_loops | gain_180 | -14.057..-9.743 | no row |
| dac_loops | ref_pm_deg | 60.517 | dac_ref_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | ref_gm_db | 14.057 | dac_ref_gain_margin: met (at least 6) on the schematic of cal_dac |
| dac_loops | nbias_pm_deg | 65.024 | dac_bias_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | nbias_gm_db | 9.743 | dac_bias_gain_margin: met (at least 6) on the schematic of cal_dac |
| noise | trim_code | 32 | no row |
| noise | in_rms_na | 79.308 | noise: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_875m_na | 102.61 | noise_875m: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_1g75_na | 130.3 | noise_1g75: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) on rx_core extracted by Magic |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) on rx_core extracted by Magic |
| coupling | chain_gm_db | 29.096 | chain_margin: met (at least 10) on rx_core extracted by Magic |
| calibration | cross_pre | 8.1907e-07 | no row |
| calibration | cross_post | 3.4501e-06 | no row |
| calibration | pre_err_ua | -0.3327 | no row |
| calibration | thr_err_ua | -0.14653 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 32 | no row |

## ss_hot_low_r

Conditions: ss, 1.62 V, 85 C, low resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 21 | no row |
| ac | zt_dbohm | 68.815 | transimpedance: met (at least 64) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | zr_1m | 100.2 | no row |
| ac | f3db | 7.7437e+08 | no row |
| ac | zr_max | 100.2 | no row |
| ac | bw_mhz | 774.37 | bandwidth: met (at least 450) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | peaking_db | -0.0003 | no row |
| ac | chain_dbohm | 100.2 | no row |
| stability | trim_code | 21 | no row |
| stability | ph_t | -107.82 | no row |
| stability | gmax_t | 23.778 | no row |
| stability | ph_l | -105.39 | no row |
| stability | gmax_l | 19.145 | no row |
| stability | tia_pm_deg | 72.176 | tia_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| stability | la_pm_deg | 74.607 | la_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | trim_code | 21 | no row |
| startup | landed | 1.712e-08..5.0753e-08 | no row |
| startup | vin_end | 0.84947 | no row |
| startup | la2_end | 0.00048399 | no row |
| startup | vref_end | 0.84949 | no row |
| startup | iref_end | 0.066899 | no row |
| startup | ref_landed | 5.2705e-08..5.7202e-08 | no row |
| startup | isink_end | 1.5073e-05 | no row |
| startup | dac_landed | 5.5471e-08..6.8548e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met (at most 1) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | end_mv | 0 | startup_end_voltage: met (at most 5) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | inverter_ns | 50.753 | no row |
| startup | reference_ns | 57.202 | no row |
| startup | dac_ns | 68.548 | no row |
| startup | settle_ns | 68.548 | startup: met (at most 100) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| dac | code_low | 2.4509 | dac_range_low: met (at least 1) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_high | 40.217 | dac_range_high: met (at most 62) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_low_fe | 7.7425 | no row |
| dac | code_high_fe | 34.925 | no row |
| dac | lsb_max_ua | 0.54067 | dac_step: met (at most 0.75) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | step_ua | 0.52946 | no row |
| dac | half_ua | 0.25339 | no row |
| dac | idd_ua | 226.83 | no row |
| dac | supply_pct | 0.21782 | dac_supply: met (at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | ref_error_mv | 0.18491 | dac_ref_error: met (at least -2, at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac_loops | ph_unity | -117.02..-116.64 | no row |
| dac_loops | f_unity | 1.0096e+07..1.2459e+07 | no row |
| dac_loops | f_180 | 4.3074e+07..4.9911e+07 | no row |
| dac_loops | gain_180 | -13.358..-9.0514 | no row |
| dac_loops | ref_pm_deg | 62.981 | dac_ref_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | ref_gm_db | 13.358 | dac_ref_gain_margin: met (at least 6) on the schematic of cal_dac |
| dac_loops | nbias_pm_deg | 63.356 | dac_bias_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | nbias_gm_db | 9.0514 | dac_bias_gain_margin: met (at least 6) on the schematic of cal_dac |
| noise | trim_code | 21 | no row |
| noise | in_rms_na | 85.963 | noise: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_875m_na | 116.14 | noise_875m: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_1g75_na | 153.68 | noise_1g75: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) on rx_core extracted by Magic |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) on rx_core extracted by Magic |
| coupling | chain_gm_db | 33.849 | chain_margin: met (at least 10) on rx_core extracted by Magic |
| calibration | cross_pre | 9.911e-07 | no row |
| calibration | cross_post | 3.456e-06 | no row |
| calibration | pre_err_ua | 5.6886 | no row |
| calibration | thr_err_ua | 0.12202 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 21 | no row |

## ss_cold_low_r_high_vdd

Conditions: ss, 1.98 V, 0 C, low resistors and capacitors.

| bench | figure | value | row verdict |
|---|---|---|---|
| ac | trim_code | 21 | no row |
| ac | zt_dbohm | 68.547 | transimpedance: met (at least 64) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | zr_1m | 103.51 | no row |
| ac | f3db | 1.0851e+09 | no row |
| ac | zr_max | 103.51 | no row |
| ac | bw_mhz | 1085.1 | bandwidth: met (at least 450) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| ac | peaking_db | -0.0002 | no row |
| ac | chain_dbohm | 103.51 | no row |
| stability | trim_code | 21 | no row |
| stability | ph_t | -104.43 | no row |
| stability | gmax_t | 23.647 | no row |
| stability | ph_l | -109.2 | no row |
| stability | gmax_l | 18.526 | no row |
| stability | tia_pm_deg | 75.57 | tia_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| stability | la_pm_deg | 70.802 | la_stability: met (at least 45) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | trim_code | 21 | no row |
| startup | landed | 1.4587e-08..6.354e-08 | no row |
| startup | vin_end | 0.96287 | no row |
| startup | la2_end | 0.00061725 | no row |
| startup | vref_end | 0.96289 | no row |
| startup | iref_end | 0.051675 | no row |
| startup | ref_landed | 5.083e-08..6.9363e-08 | no row |
| startup | isink_end | 1.5063e-05 | no row |
| startup | dac_landed | 6.3007e-08..6.7637e-08 | no row |
| startup | end_current_pct | 0 | startup_end_current: met (at most 1) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | end_mv | 0 | startup_end_voltage: met (at most 5) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| startup | inverter_ns | 63.539 | no row |
| startup | reference_ns | 69.363 | no row |
| startup | dac_ns | 67.637 | no row |
| startup | settle_ns | 69.363 | startup: met (at most 100) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| dac | code_low | 2.459 | dac_range_low: met (at least 1) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_high | 40.261 | dac_range_high: met (at most 62) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | code_low_fe | 7.7553 | no row |
| dac | code_high_fe | 34.965 | no row |
| dac | lsb_max_ua | 0.54019 | dac_step: met (at most 0.75) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | step_ua | 0.52897 | no row |
| dac | half_ua | 0.25688 | no row |
| dac | idd_ua | 237.52 | no row |
| dac | supply_pct | 0.15824 | dac_supply: met (at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac | ref_error_mv | 0.14078 | dac_ref_error: met (at least -2, at most 2) on rx_core extracted by Magic and the schematic of cal_dac |
| dac_loops | ph_unity | -119.96..-118.25 | no row |
| dac_loops | f_unity | 1.3145e+07..1.6153e+07 | no row |
| dac_loops | f_180 | 5.2125e+07..6.3142e+07 | no row |
| dac_loops | gain_180 | -13.442..-8.3279 | no row |
| dac_loops | ref_pm_deg | 60.038 | dac_ref_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | ref_gm_db | 13.442 | dac_ref_gain_margin: met (at least 6) on the schematic of cal_dac |
| dac_loops | nbias_pm_deg | 61.752 | dac_bias_phase_margin: met (at least 45) on the schematic of cal_dac |
| dac_loops | nbias_gm_db | 8.3279 | dac_bias_gain_margin: met (at least 6) on the schematic of cal_dac |
| noise | trim_code | 21 | no row |
| noise | in_rms_na | 76.717 | noise: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_875m_na | 104.22 | noise_875m: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| noise | in_rms_1g75_na | 143.42 | noise_1g75: met (at most 200) on rx_core extracted by Magic and the schematics of cal_comp, cal_dac and clk_buf |
| coupling | c_in_out_ff | 0 | coupling_input: met (at most 0.2) on rx_core extracted by Magic |
| coupling | c_tia_out_ff | 0 | coupling_tia_out: met (at most 0.3) on rx_core extracted by Magic |
| coupling | chain_gm_db | 30.757 | chain_margin: met (at least 10) on rx_core extracted by Magic |
| calibration | cross_pre | 9.9023e-07 | no row |
| calibration | cross_post | 3.4555e-06 | no row |
| calibration | pre_err_ua | 5.6579 | no row |
| calibration | thr_err_ua | 0.096195 | no row |
| calibration | thr_ok | 1 | no row |
| calibration | cal_code | 21 | no row |
