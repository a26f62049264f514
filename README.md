# Nahrix

Nahrix is a self-calibrating receiver front end for a 622 Mb/s short-reach fiber link in
SKY130 (sky130A, 1.62 to 1.98 V, 0 to 85 C). The receiver fingers use nfet_01v8_lvt and
pfet_01v8_lvt, and the calibration blocks nfet_01v8 and pfet_01v8. A resistive-feedback
inverter TIA converts the photocurrent and an inverter limiting amplifier brings it to
logic swing. At power-up, with the laser on and unmodulated at its mean power, a
successive-approximation search sets a 6-bit current DAC at the TIA input so that the
decision threshold sits at the mean photocurrent. The search cancels the front end's own
offset and the mean photocurrent together.

```
   vdd
    | photodiode, 200 fF
    v  (anode on rx_in)
  rx_in --> TIA --> LA1 --> LA2 --> LA3 --+--> rx_out --> sampler
    ^      (Rf)    plain   (Rf2)   plain  |
    |                                     +--R--+--> cal_comp (StrongARM) --> cmp
  cal_dac <-- code[5:0], done (half step)       |        ^ clk_buf <-- clk
    ^                                   replica --R--+   |
    +------------------- cal_sar (SystemVerilog) <--- cmp
```

An optical one drives rx_out high. More DAC code lowers rx_out, and the search keeps a
trial bit while the filtered rx_out stays above the replica voltage vref. When the search
ends, done switches on a half-step sink so that the residual error is centred.

## Results

The table comes from `bash .ci/run` in a clean clone of commit 1bcf1d5 on 2026-12-25, whose
`signoff run signoff/nahrix.toml` ended in SIGNOFF OPEN. Every figure is a schematic figure
with estimated wire loads (kind models). Rows that are not met stand in signoff/pending
with their figures, and the design notes give the attempts behind them.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| receive_typ, ber: bit errors of 254 scored bits, 20 uA pp | 0 | 0 | 0 | 0 | 0 | met |
| jitter: dj_ui, UI pp | at most 0.2 | 0.0088 | 0.0533 | 0.0146 | 0.0012 | met |
| cal_time: reset release to done, ns | at most 2000 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | met |
| power: mW while receiving | at most 20 | 2.61 | | | | met |
| ber_10u (stretch): bit errors at 10 uA pp | 0 | 0 | 0 | 0 | 0 | met |
| transimpedance: dBohm at 1 MHz | at least 64 | 67.44 | 67.43 | 68.67 | 65.92 | met |
| bandwidth: -3 dB, MHz | at least 450 | 1575 | 204.3 | 745 | 2267 | missed at ss_cold, pending |
| noise: input-referred to 450 MHz, nA rms | at most 200 | 95.2 | | 94.8 | | met |
| tia_stability: phase margin, deg | at least 45 | 61.0 | 66.6 | 60.2 | 69.5 | met |
| la_stability: phase margin, deg | at least 45 | 73.4 | 87.1 | 78.8 | 75.2 | met |
| startup: settling from either rail, ns | at most 100 | 235.6 | 114.6 | 232.5 | 226.8 | missed, pending |
| dac_step: largest step, uA | at most 0.75 | 0.492 | 0.450 | 0.447 | 0.552 | met |
| dac_step_mismatch: largest step, 40 samples, uA | at most 0.75 | | | | 0.624 | met |
| threshold_error: share within 1.5 uA, 40 samples | at least 0.975 | | 1 | 1 | | met |
| threshold_error_ua (stretch): range over 40 samples, uA | | | -0.17 to 0.55 | -0.28 to 0.58 | | reported |
| pre_cal_error (stretch): range over 40 samples, uA | | | -5.05 to 6.64 | -3.19 to 5.60 | | reported |
| dac_range_low (project): balance code for 5 uA | at least 0 | 6.26 | 7.30 | 7.34 | 5.07 | met |
| dac_range_high (project): balance code for 25 uA | at most 63 | 47.3 | 52.5 | 52.7 | 41.4 | met |
| offset_sigma (project): sigma of pre_cal_error, uA | at most 2.5 | | 3.26 | 1.99 | | missed at ss_cold, pending |
| model_agreement, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route | | | | | | not built, pending |

## Layout

rx_core is drawn by layout/rx_core.py in two rows, 39.6 um by 12.3 um. The input row
interleaves the ten TIA fingers with the two LA1 fingers inside a grounded guard ring, with
Rf as a straight bar beneath. The output row holds LA2, then LA3 with the replica in its
middle, and Rf2 beneath. Each row ends in a dummy gate at each side. rx_out leaves at the far
end, away from rx_in and tia_out. The extraction holds no capacitor from rx_out to rx_in,
tia_fb or tia_out.

![rx_core layout](doc/rx_core_layout.png)

## Daily use

| command | does |
|---|---|
| `make tables` | sweeps nfet_01v8, pfet_01v8 and the lvt pair of the receiver fingers at the five corners and writes gm/ID, intrinsic gain, transit frequency and inverter tables into build/tables/ |
| `make typ` | runs the whole receiver at typical: reset, calibration with the light at its mean, then PRBS7 at 622 Mb/s |
| `make layout` | draws rx_core with layout/rx_core.py into build/gds/, redraws the layout plot and runs `signoff run signoff/rx_core.toml` (Magic and KLayout DRC, netgen LVS, extraction and the core bench) |
| `make crossings` | runs the short benches at the four corner crossings, outside CI, and rewrites the crossings document |
| `make test` | builds the logic, the stimulus and the GDS, runs pytest, `signoff run` on signoff/rx_core.toml and signoff/nahrix.toml, and prints the pending list |
| `make yield N=2000`, `make datasheet` | not built yet; each stands in signoff/pending and the command fails |

On a fresh Debian machine with the tools below on PATH, these two commands set it up and
run the typical receiver, then the whole test:

```
sudo apt-get install -y make patch && python3 -m pip install numpy pytest gdstk matplotlib && make typ
make test
```

## Tools

| tool | used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator, through `ngspice vlnggen` | the calibration logic inside ngspice |
| Magic, netgen and KLayout | DRC, LVS and extraction of rx_core, run by signoff |
| Python 3 with numpy, pytest, gdstk and matplotlib | tables, stimulus, extractors, tests, the layout script and its plot |
| signoff | the sign-off command; only a run whose last line is SIGNOFF PASS is signed off |

The SKY130 PDK must be under `$PDK_ROOT` (sky130A). A `signoff run` that ends in SIGNOFF
OPEN has every failure on the pending list and is not a sign-off.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: rx_inv, tia, la, replica, rx_core, cal_dac, cal_comp, clk_buf, rx_top |
| rtl/ | cal_sar.sv and the wrapper nahrix_sar.v for d_cosim |
| benches/ | the ngspice decks of the signoff configuration and the receiver's post script |
| nahrix/ | PRBS7 generator, record reader, code, eye and jitter extractors |
| layout/ | the gdstk script that draws rx_core and the script that plots it |
| tools/ | the device table sweep, the coupling bench and the crossings runner |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | nahrix.toml, rx_core.toml, crossings.toml, the locked limits and the pending list |
| doc/ | the design review table, the design notes, the crossings and the layout plot |

## Run times

Each ngspice run uses one thread. The times below are wall times of the runs in that CI
run, eight at a time on an 8-core machine. The whole `bash .ci/run` took 6 min 58 s (49 CPU
minutes).

| bench | runs | mean | longest | budget |
|---|---|---|---|---|
| receiver | 8 | 73 s | 83 s | 3.5 min |
| calibration | 80 | 26 s | 32 s | 40 s |
| dac | 44 | 5.6 s | 19.7 s | 10 s |
| startup | 4 | 6.1 s | 6.4 s | 10 s |
| stability | 4 | 3.1 s | 3.6 s | 10 s |
| ac | 4 | 2.2 s | 2.7 s | 10 s |
| noise | 2 | 2.1 s | 2.2 s | 10 s |

Five of the 40 dac mismatch samples fall back to gmin stepping and take about 20 s, over
the budget. make test has not been timed on two cores.
