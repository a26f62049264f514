<!-- Written by make datasheet (python3 tools/datasheet.py); edit the script, not this file. -->

# Nahrix receiver front end

Nahrix is the receive front end of a short-reach fiber link at 622.08 Mb/s, 1.25 Gb/s or 2.5 Gb/s, in SKY130. You connect a photodiode's anode to `rx_in` and its cathode to a quiet bias at the supply voltage, not to the receiver's vdd (see Operating conditions). The receiver gives you data at logic swing on `rx_out` for your own sampler. A resistive-feedback inverter TIA turns the photocurrent into a voltage, and a limiting amplifier of three inverter stages (plain, resistive feedback, plain) brings it to logic swing. An optical one drives `rx_out` high. The receiver fingers are nfet_01v8_lvt and pfet_01v8_lvt devices, and the calibration blocks use nfet_01v8 and pfet_01v8.

The decision threshold is the crossover voltage `vref` of a replica inverter. A 6-bit current DAC at the TIA input sinks part of the photocurrent, and its code is set once after reset by a successive-approximation search in the calibration logic cal_sar. Because that search runs with the light at its mean, it cancels the mean photocurrent and the front end's own offset together.

## Calibration

Hold `rst_n` low while the supply and the clock come up and the self-biased nodes settle (the startup row gives that time). The laser must be on and unmodulated at its mean power from reset release until `done` is asserted. In reset the code is 32. After release, cal_sar tries one bit a time from the most significant, four clock cycles each. It keeps a trial bit while the filtered `rx_out` stays above the filtered `vref`, because more code lowers `rx_out`. A plain search stops one step short of balance, so `done` also switches on a half-step sink that centres the remaining error. The code then holds until the next reset, and you can start sending data. The time from reset release to `done` is the cal_time row in the results.

## Pins

rx_top holds the whole analog receiver.

| pin | direction | function |
|---|---|---|
| `rx_in` | input | photodiode anode (the photocurrent flows in, and the DAC sinks from it) |
| `tia_out` | output | TIA output, for monitoring only |
| `rx_out` | output | limited data for your sampler, high for an optical one |
| `clk` | input | 20 MHz calibration clock, to the comparator through the clock buffer |
| `cmp` | output | comparator decision, to cal_sar |
| `b5..b0` | input | DAC code from cal_sar, b5 the most significant bit |
| `done` | input | switches on the DAC's half-step sink, driven by cal_sar's done |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |

cal_sar is the calibration logic, in SystemVerilog.

| pin | direction | function |
|---|---|---|
| `clk` | input | calibration clock, the same 20 MHz as rx_top's clk |
| `rst_n` | input | asynchronous reset, active low, whose release starts the search |
| `cmp` | input | comparator decision from rx_top's cmp, sampled on the falling clock edge |
| `code[5:0]` | output | DAC code to rx_top's b5..b0, 32 (100000) in reset |
| `done` | output | asserted when the search ends, and held until the next reset; drives rx_top's done |

## Operating conditions

| condition | value |
|---|---|
| supply (vdd) | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| data rate | 622.08 Mb/s (UI 1.6075 ns), 1.25 Gb/s (UI 0.8 ns) or 2.5 Gb/s (UI 0.4 ns) |
| calibration clock | 20 MHz |
| photodiode capacitance | 200 fF |
| mean photocurrent | 15 uA |
| data swing | 20 uA pp (10 uA pp as a stretch goal) |

Every figure is taken with vdd and vss held by ideal sources at rx_top's pins and the photodiode's cathode on its own source at the supply voltage. rx_top holds no decoupling. Connect the photodiode's cathode to a quiet bias, not to the receiver's vdd. With the cathode on vdd and the supply through bond-wire inductance, vdd rings at each clock edge, the photodiode's capacitance carries that ringing into `rx_in`, and data is lost.

Each data rate has its own receiver bench, with its own PRBS7 stimulus, and its own rows. The noise row of each rate is the rms noise of `rx_out` integrated to 0.7 times the rate and referred to the photocurrent by the 1 MHz transimpedance.

| data rate | UI | bench | rows | noise row |
|---|---|---|---|---|
| 622.08 Mb/s | 1.6075 ns | receiver | receive_typ, ber, jitter, cal_time, power, ber_10u | noise |
| 1.25 Gb/s | 0.8 ns | receiver_1g25 | ber_1g25, jitter_1g25, ber_1g25_10u, jitter_1g25_10u | noise_875m |
| 2.5 Gb/s | 0.4 ns | receiver_2g5 | ber_2g5, jitter_2g5, ber_2g5_10u, jitter_2g5_10u | noise_1g75 |

A row is judged at these corners of process, supply, temperature and passives, or at the corners that it names. Whether it holds there is the sign-off run's verdict in the results.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | 0 | high |
| ss_cold_low_r | ss | 1.62 | 0 | low |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | 0 | low |

## Results

The figures below are read from the last sign-off runs, listed here. A run's inputs are compared with the files now in the tree. A built GDS carries the time of its build, so a rebuild differs from the run's copy even where its script is unchanged.

| run | folder | finished | verdict | inputs |
|---|---|---|---|---|
| nahrix | `build/signoff/nahrix` | 2026-12-26 07:32 UTC | SIGNOFF PASS | unchanged |
| rx_core | `build/signoff/rx_core` | 2026-12-26 06:58 UTC | SIGNOFF PASS | unchanged |

The tree was at commit 0797160 when this page was written. The worst figure is the one nearest to its limit, and the column "from" gives the netlists that the run simulated, with the cells that its report names as extracted. The status is the sign-off report's verdict on the row. A row that lacks a value at one of its corners or samples is listed as incomplete, and a row that the runs hold no figure for as not run, with the reason from the pending list.

| row | limit | worst | where | from | status | run |
|---|---|---|---|---|---|---|
| receive_typ | at most 0 | 0 bits | tt | schematic, rx_core extracted | met | nahrix |
| ber | at most 0 | 0 bits | tt | schematic, rx_core extracted | met | nahrix |
| jitter | at most 0.2 | 0.0164 UI | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| cal_time | at most 2000 | 1310.7 ns | ss_hot | schematic, rx_core extracted | met | nahrix |
| power | at most 20 | 5.9348 mW | tt | schematic, rx_core extracted | met | nahrix |
| ber_10u | at most 0 (stretch) | 0 bits | tt ipp=10u | schematic, rx_core extracted | not judged by the run, gates nothing | nahrix |
| transimpedance | at least 64 | 68.479 dBohm | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| bandwidth | at least 450 | 696.35 MHz | ss_cold | schematic, rx_core extracted | met | nahrix |
| noise | at most 200 | 78.682 nA | ss_hot | schematic, rx_core extracted | met | nahrix |
| tia_stability | at least 45 | 69.831 deg | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| la_stability | at least 45 | 70.67 deg | tt | schematic, rx_core extracted | met | nahrix |
| startup | at most 100 | 92.093 ns | ss_cold | schematic, rx_core extracted | met | nahrix |
| dac_step | at most 0.75 | 0.53887 uA | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| dac_step_mismatch | at most 0.75 | 0.63025 uA | ss_cold_low_r sample 9 | schematic, rx_core extracted | met | nahrix |
| threshold_error | at least 0.975 | 1 | ss_cold err_max=1.5u, mean of 40 samples | schematic, rx_core extracted | met | nahrix |
| threshold_error_ua | stretch, reported | -0.33297 to 0.2802 uA | 120 values | schematic, rx_core extracted | reported | nahrix |
| pre_cal_error | stretch, reported | -2.0406 to 11.133 uA | 120 values | schematic, rx_core extracted | reported | nahrix |
| model_agreement | at most 1 | 1 LSB | ss_hot sample 29 | model, from block runs with rx_core extracted | met | nahrix |
| logic_bench | at most 0 | 0 | tt | logic in Icarus | met | nahrix |
| logic_reset | at most 0 | 0 | tt | logic in Icarus | met | nahrix |
| logic_setup_slack | at least 0 | 9.2952 ns | tt | routed logic, OpenROAD | met | nahrix |
| logic_hold_slack | at least 0 | 0.2535 ns | tt | routed logic, OpenROAD | met | nahrix |
| logic_route | at most 0 | 0 | tt | routed logic, OpenROAD | met | nahrix |
| startup_end_current | at most 1 | 0 % | tt | schematic, rx_core extracted | met | nahrix |
| startup_end_voltage | at most 5 | 0 mV | tt | schematic, rx_core extracted | met | nahrix |
| offset_sigma | at most 2.5 | 1.8761 uA | ss_cold_low_r err_max=1.5u, sigma of 40 samples | schematic, rx_core extracted | met | nahrix |
| dac_range_low | at least 1 | 2.4737 code | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| dac_range_high | at most 62 | 55.882 code | ss_cold | schematic, rx_core extracted | met | nahrix |
| dac_supply | at most 2 | 0.16567 % | ss_hot | schematic, rx_core extracted | met | nahrix |
| dac_ref_error | -2 to 2 | 0.15403 mV | ss_hot | schematic, rx_core extracted | met | nahrix |
| dac_step_high_supply | at most 0.675 | 0.63168 uA | ss_cold_low_r vdd=1.98 sample 9 | schematic, rx_core extracted | met | nahrix |
| fe_offset_sigma | at most 1.8 | 1.7057 uA | ss_cold_low_r, sigma of 40 samples | model, from block runs with rx_core extracted | met | nahrix |
| dac_range_low_mismatch | at least 1 | 7.216 code | ss_cold_low_r sample 18 | schematic, rx_core extracted | met | nahrix |
| dac_range_high_mismatch | at most 62 | 50.911 code | ss_cold sample 24 | schematic, rx_core extracted | met | nahrix |
| threshold_error_mean | -0.15 to 0.15 | 0.071753 uA | ss_cold err_max=1.5u, mean of 40 samples | schematic, rx_core extracted | met | nahrix |
| ber_1g25 | at most 0 | 0 bits | tt | schematic, rx_core extracted | met | nahrix |
| jitter_1g25 | at most 0.2 | 0.0299 UI | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| ber_1g25_10u | at most 0 | 0 bits | tt ipp=10u | schematic, rx_core extracted | met | nahrix |
| jitter_1g25_10u | at most 0.2 | 0.0349 UI | ss_cold_low_r ipp=10u | schematic, rx_core extracted | met | nahrix |
| ber_2g5 | at most 0 | 0 bits | tt | schematic, rx_core extracted | met | nahrix |
| jitter_2g5 | at most 0.2 | 0.0822 UI | ss_cold_low_r | schematic, rx_core extracted | met | nahrix |
| ber_2g5_10u | at most 0 | 0 bits | tt ipp=10u | schematic, rx_core extracted | met | nahrix |
| jitter_2g5_10u | at most 0.2 | 0.0823 UI | ss_hot ipp=10u | schematic, rx_core extracted | met | nahrix |
| noise_875m | at most 200 | 106.75 nA | ss_hot | schematic, rx_core extracted | met | nahrix |
| noise_1g75 | at most 200 | 143.02 nA | tt | schematic, rx_core extracted | met | nahrix |
| residual_centring | at most 0.75 | 0.53861 LSB | tt | model, from block runs with rx_core extracted | met | nahrix |
| coupling_input | at most 0.2 | 0 fF | tt | own script, rx_core extracted | met | nahrix |
| coupling_tia_out | at most 0.3 | 0 fF | tt | own script, rx_core extracted | met | nahrix |
| chain_margin | at least 10 | 30.345 dB | tt | own script, rx_core extracted | met | nahrix |
| dac_ref_phase_margin | at least 45 | 59.271 deg | ff_cold | schematic | met | nahrix |
| dac_ref_gain_margin | at least 6 | 13.045 dB | ff_cold | schematic | met | nahrix |
| dac_bias_phase_margin | at least 45 | 58.349 deg | ff_cold | schematic | met | nahrix |
| dac_bias_gain_margin | at least 6 | 7.5813 dB | ff_cold | schematic | met | nahrix |
| core_bandwidth | at least 450 | 689.76 MHz | ss_cold | extracted layout | met | rx_core |

Of the 54 rows, 51 met, 1 without a verdict, 2 reported.

## Model

Every figure in this section comes from the Python model of the calibration, not from a transistor run. The model ran 2000 mismatch draws with seed 20261225 (`make yield N=2000`), and its summary names its source as model bench, 40 samples at ss_cold, ss_cold_low_r, ss_hot, commit b3a2891. The summary was read from build/yield/summary.json, written 2026-12-26 07:43 UTC, on commit 0797160.

The share within 1.5 uA is the fraction of draws whose threshold error after calibration lies within 1.5 uA of the mean photocurrent. The residual is that error in uA. The bit-error rates are the median and the worst that the model predicts over the draws.

| corner | share within 1.5 uA | residual sigma (uA) | worst residual (uA) | BER at 20 uA pp, median | worst | BER at 10 uA pp, median | worst |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 0.12 | -0.291 | 1e-3728 | 1e-2694 | 1e-913 | 1e-658 |
| ss_cold_low_r | 1 | 0.164 | -0.441 | 1e-3204 | 1e-2492 | 1e-780 | 1e-593 |
| ss_hot | 1 | 0.12 | 0.287 | 1e-3087 | 1e-2368 | 1e-758 | 1e-565 |

## Plots

Each plot comes from its own `signoff sim` run, made by the command that wrote this page. These are separate runs from the sign-off runs in the results.

![response](datasheet/response.png)

Response from the photocurrent to rx_out at the five corners, with the trimmed code and the 200 fF photodiode. Run: `signoff sim` in build/datasheet (ac_tt, ac_ss_cold, ac_ss_cold_low_r, ac_ss_hot, ac_ff_cold), 2026-12-26 07:49 UTC, commit 0797160, rx_core extracted and the other blocks from schematics.

![eye_ss_cold](datasheet/eye_ss_cold.png)

Eye of rx_out at ss_cold over the 254 scored PRBS7 bits of the noiseless transient, with the mean vref dashed. The opening at mid-eye is 1495 mV at 20 uA pp and 1280 mV at 10 uA pp, with 0 and 0 of the bits wrong. Run: `signoff sim` in build/datasheet (receiver_ss_cold_20u, receiver_ss_cold_10u), 2026-12-26 07:50 UTC, commit 0797160, rx_core extracted and the other blocks from schematics.

![calibration_tt](datasheet/calibration_tt.png)

Calibration at tt with the light at its mean. The search ends on code 27 when done rises at 1610.7 ns, and done switches on the half step. Run: `signoff sim` in build/datasheet/receiver_tt_20u, 2026-12-26 07:48 UTC, commit 0797160, rx_core extracted and the other blocks from schematics.

![dac_tt](datasheet/dac_tt.png)

DAC sink current at tt against code, with the half step off and on, and the DNL of each step against the mean step of 0.441 uA. The largest DNL is +0.020 LSB, from code 31 to 32. Run: `signoff sim` in build/datasheet/dac_tt, 2026-12-26 07:48 UTC, commit 0797160, rx_core extracted and the other blocks from schematics.

![startup_tt](datasheet/startup_tt.png)

Start-up at tt with every self-biased node released from 0 V (solid) and from vdd (dashed). The DAC reference and sink currents are shown against their final values. Run: `signoff sim` in build/datasheet/startup_tt, 2026-12-26 07:48 UTC, commit 0797160, rx_core extracted and the other blocks from schematics.

## Layout

rx_core (the TIA, the limiting amplifier and the replica) is drawn by a script in two rows. The plot is written by `make layout`.

![rx_core layout](rx_core_layout.png)
