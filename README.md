# Nahrix

Nahrix is a self-calibrating receiver front end for a short-reach fiber link at 622.08 Mb/s,
1.25 Gb/s or 2.5 Gb/s in SKY130 (sky130A, 1.62 to 1.98 V, 0 to 85 C). The receiver fingers
use nfet_01v8_lvt and pfet_01v8_lvt, and the calibration blocks nfet_01v8 and pfet_01v8.
A resistive-feedback inverter TIA converts the photocurrent and an inverter limiting
amplifier brings it to logic swing. At power-up, with the laser on and unmodulated at its
mean power, a successive-approximation search sets a 6-bit current DAC at the TIA input so
that the decision threshold sits at the mean photocurrent. The search cancels the front
end's own offset and the mean photocurrent together.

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

## Data rates

The receiver has no rate setting. The same circuit, calibrated the same way, receives each
of the three rates below, and each rate has its own testbench and its own PRBS7 stimulus.

| data rate | UI | bench | stimulus | data from | run ends |
|---|---|---|---|---|---|
| 622.08 Mb/s | 1.6075 ns | receiver | build/stim/prbs7.inc | 2.5 us | 3.14 us |
| 1.25 Gb/s | 0.8 ns | receiver_1g25 | build/stim/prbs7_1g25.inc | 2 us | 2.312 us |
| 2.5 Gb/s | 0.4 ns | receiver_2g5 | build/stim/prbs7_2g5.inc | 2 us | 2.156 us |

`make stim` writes every stimulus with nahrix/prbs.py: one PRBS7 period of preamble, then
the 254 scored bits, with 100 ps edges. The three decks share benches/receiver.inc (the
receiver, its logic, the photodiode and the sampler) and differ in their stimulus, the end
of the run and the window of the power figure. Each deck prints its stimulus's UI, start,
length and seed into stimulus.txt beside its record, and the post script takes the bit grid
from that file alone. It fails when the file is missing or garbled, when the stimulus does
not hold exactly the preamble and the scored bits, and when done rises after the data starts.

Calibration ends 1310.7 ns after reset release at every corner, because the search counts
clock cycles. The 1.25 and 2.5 Gb/s patterns therefore start at 2 us rather than 2.5 us,
and their runs end 8 UI after the last bit, which cuts their run time to 70 to 75% of the
622.08 Mb/s run's. The noise bench integrates to 0.7 times each rate (450 MHz, 875 MHz and
1.75 GHz).

## Results

The table comes from `bash .ci/run` in a clean clone of commit 383aadb on 2026-12-25. Both
`signoff run signoff/rx_core.toml` and `signoff run signoff/nahrix.toml` ended in SIGNOFF
PASS, every row was met, all four planted faults were caught, and signoff/pending was empty.
Later commits changed the reporting of the scripts and the documents, and the coupling
bench, whose chain margin is given below the table.
rx_core is simulated from its extraction (capacitance only) in every bench, and the DAC,
comparator and clock buffer from their schematics with estimated wire loads, as are the
nets between blocks in rx_top. The column "source" says which, and marks the figures of the
model and of the logic.

| row | limit | tt | ss_cold | ss_cold_low_r | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| receive_typ, ber: bit errors of 254 scored bits, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter: dj_ui, UI pp | at most 0.2 | 0.0025 | 0.0051 | 0.0179 | 0.0044 | 0.0035 | core extracted |
| cal_time: reset release to done, ns | at most 2000 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | core extracted |
| power: mW while receiving | at most 20 | 5.93 | | | | | core extracted |
| ber_10u (stretch): bit errors at 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| ber_1g25 (project): bit errors at 1.25 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25 (project): dj_ui at 1.25 Gb/s, UI pp | at most 0.2 | 0.0027 | 0.0089 | 0.0325 | 0.0102 | 0.0058 | core extracted |
| ber_1g25_10u (project): bit errors at 1.25 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25_10u (project): dj_ui at 1.25 Gb/s, 10 uA pp | at most 0.2 | 0.0138 | 0.0305 | 0.0430 | 0.0176 | 0.0149 | core extracted |
| ber_2g5 (project): bit errors at 2.5 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5 (project): dj_ui at 2.5 Gb/s, UI pp | at most 0.2 | 0.0129 | 0.0648 | 0.0883 | 0.0563 | 0.0209 | core extracted |
| ber_2g5_10u (project): bit errors at 2.5 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5_10u (project): dj_ui at 2.5 Gb/s, 10 uA pp | at most 0.2 | 0.0374 | 0.0879 | 0.0864 | 0.0646 | 0.0336 | core extracted |
| transimpedance: dBohm at 1 MHz | at least 64 | 70.05 | 71.07 | 68.48 | 71.40 | 68.52 | core extracted |
| bandwidth: -3 dB, MHz | at least 450 | 1009 | 693.5 | 717.8 | 752.5 | 1183 | core extracted |
| core_bandwidth: rx_core alone, -3 dB, MHz | at least 450 | 1021 | 699.8 | 714.8 | 739.1 | 1191 | extracted |
| noise: input-referred to 450 MHz, nA rms | at most 200 | 94.3 | | | 90.4 | | core extracted |
| noise_875m (project): input-referred to 875 MHz, nA rms | at most 200 | 114.5 | | | 113.3 | | core extracted |
| noise_1g75 (project): input-referred to 1.75 GHz, nA rms | at most 200 | 147.2 | | | 141.0 | | core extracted |
| tia_stability: phase margin, deg | at least 45 | 79.9 | 71.5 | 69.5 | 74.1 | 85.2 | core extracted |
| la_stability: phase margin, deg | at least 45 | 70.6 | 72.4 | 75.3 | 71.8 | 72.6 | core extracted |
| startup: settling from either rail, ns | at most 100 | 50.2 | 61.1 | 59.1 | 66.4 | 57.3 | core extracted |
| dac_step: largest step, uA | at most 0.75 | 0.494 | 0.454 | 0.599 | 0.448 | 0.557 | schematic |
| dac_step_mismatch: largest step, 40 samples, uA | at most 0.75 | | | | | 0.683 | schematic |
| threshold_error: share within 1.5 uA, 40 samples | at least 0.975 | | 1 | 1 | 1 | | core extracted |
| model_agreement: code of the model against the transistors, 40 samples, LSB | at most 1 | | 0 | | 0 | | model against core extracted |
| logic_bench: failed runs and checks of the logic bench | 0 | 0 | | | | | logic (Icarus) |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | | logic (Icarus) |
| logic_setup_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 9.30 | | | | | routed logic (OpenROAD) |
| logic_hold_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 0.254 | | | | | routed logic (OpenROAD) |
| logic_route: violations after detailed routing | 0 | 0 | | | | | routed logic (OpenROAD) |
| residual_centring (project): model's largest residual over 5 to 25 uA, LSB | at most 0.75 | 0.521 | 0.517 | 0.513 | 0.527 | 0.518 | model, blocks with core extracted |
| coupling_input (project): C from rx_out to rx_in and tia_fb, fF | at most 0.2 | 0 | 0 | 0 | 0 | 0 | extracted |
| coupling_tia_out (project): C from rx_out to tia_out, fF | at most 0.3 | 0 | 0 | 0 | 0 | 0 | extracted |
| chain_margin (project): loop margin of the chain's coupling to the inputs, dB | at least 10 | 100 | 100 | 100 | 100 | 100 | extracted, at the ceiling that a zero capacitance then printed |
| offset_sigma (project): sigma of pre_cal_error, 40 samples, uA | at most 2.5 | | 1.69 | 2.29 | 1.57 | | core extracted |
| threshold_error_mean (project): mean of thr_err_ua, 40 samples, uA | -0.15 to 0.15 | | 0.075 | 0.001 | 0.012 | | core extracted |
| dac_range_low (project): balance code for 15 uA less 4S, S = 2.5 uA | at least 1 | 6.18 | 7.17 | 4.43 | 7.28 | 4.98 | schematic |
| dac_range_high (project): balance code for 15 uA plus 4S | at most 62 | 46.9 | 51.8 | 38.1 | 52.4 | 40.9 | schematic |
| threshold_error_ua (stretch): range over the 120 samples, uA | | | -0.22 to 0.36 over the three slow corners | | | | core extracted |

The coupling bench now refuses a netlist without coupling capacitance, and its chain margin
adds the loops through la_mid, LA2's output and rx_out, each through its own coupling to
rx_in and tia_fb, with no ceiling. `signoff sim signoff/nahrix.toml coupling` on the
extraction reads 29.56, 30.52, 33.07, 30.64 and 30.06 dB at tt, ss_cold, ss_cold_low_r,
ss_hot and ff_cold, almost all of it from the 0.69 fF between la_mid and rx_in.

The rows of 1.25 and 2.5 Gb/s and the two noise rows beside the locked one are newer than
that CI run. Their figures come from `signoff sim signoff/nahrix.toml receiver_1g25 --corner
tt,ss_cold,ss_cold_low_r,ss_hot,ff_cold -j 2`, the same for receiver_2g5, and `signoff sim
signoff/nahrix.toml noise --corner tt` and `--corner ss_hot`, on commit 3665acf. Every one of
them was met.

The logic rows run once, with no analog corner, and stand in the tt column. The model bench
ran 85 times (40 samples at ss_cold and at ss_hot, and the nominal run at each corner), and
its code matched the transistors' in all 85. The four planted faults were caught in the same
run: dac_msb_cascode fails dac_step, rx_out_beside_rx_in fails coupling_input,
half_step_full_unit fails residual_centring and sar_keeps_low fails logic_bench. The short
benches at the four corner crossings are recorded in the crossings document, from a run of
`make crossings` on the design before the model's taps were added to rx_open. The datasheet
and the yield document hold the model's figures and the plots.

## Layout

rx_core is drawn by layout/rx_core.py in two rows, 49.2 um by 12.3 um. The input row
interleaves the ten TIA fingers with the two LA1 fingers inside a grounded guard ring, with
Rf as a straight bar beneath. The output row holds LA2, then LA3 with the replica in its
middle, and Rf2 beneath. Each row ends in five dummy gates at each side, so that every
receiver gate lies at least 3.49 um from the end of its diffusion, because the extraction
carries no SA or SB and the kit's stress model would otherwise move the outer thresholds
unseen. The layout script prints that distance and fails below 3 um. rx_out leaves at the far
end, away from rx_in and tia_out. In the CI run of commit 383aadb the coupling bench found
no capacitor from rx_out to rx_in, tia_fb or tia_out in the extraction.

![rx_core layout](doc/rx_core_layout.png)

## Calibration model

The model in nahrix/model.py predicts what the calibration does with one sample of the
circuit. Its threshold at code c is the threshold at the reset code plus the DAC's current
at c less its current at 32, plus the half step once done is high. The comparator keeps a
trial bit while the mean photocurrent exceeds that threshold by more than the comparator's
offset referred to rx_in (its offset voltage over the chain's DC gain). The search is the
logic's own: MSB first from code 32, the next lower bit set for its trial, and the half
step switched on by done after the last decision. The model returns the final code, the
residual threshold error with the half step on, and the bit-error rate of NRZ data sliced
at that threshold with the receiver's input-referred noise.

The model bench (`model`, tools/model_bench.py) measures those figures on each sample and
corner with three short decks on the same netlist, in the same device order as the
calibration deck, so that every device draws the same mismatch:

| figure | deck and method |
|---|---|
| DAC transfer, codes 0 to 63 | one operating point a code, the DAC's current read at its output tap into rx_in |
| half step | operating points at code 32 with done low and high |
| threshold at the reset code | bisection of the photocurrent on operating points until rx_out meets vref |
| chain DC gain | rx_out less vref at the threshold plus and minus 50 nA |
| comparator offset | bisection of the step between its signal input and vref, one decision a 5 ns transient |
| comparator noise | .noise at the input pair's gates with the clock low: an estimate that holds the input filters' kT/C and leaves out the pair's own noise during its short integration |
| receiver noise | .noise at the code that the model predicts, half step on, referred to the photocurrent by the 1 MHz gain |
| transistor code | a 1.56 us calibration of the same sample with the logic in d_cosim |

It prints code_error_lsb (the model's code against the transistors'), residual_ua, the
bit-error rates at 20 and 10 uA pp (ber_20u, ber_10u, and their logarithms, since they
underflow), and residual_worst_lsb, the largest residual over mean photocurrents of 5 to
25 uA in steps. `make yield` draws parameter sets from the bench's runs and records the
threshold yield and error rates in doc/yield.md.

## Calibration logic

| port | direction | function |
|---|---|---|
| clk | input | 20 MHz calibration clock |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser |
| cmp | input | comparator decision, sampled on the falling edge |
| code[5:0] | output | DAC code, 32 in reset |
| done | output | high 27 cycles after the release; switches the half step |

The logic bench (`logic`, tools/logic.py) runs cal_sar.sv in Icarus against a behavioural
comparator and DAC on the vectors that the model writes into tests/cases/, and counts every
run whose code, done cycle or half-step switching differs from the model's. It also asserts
reset in mid-search and drives a comparator that toggles every cycle. The reset test starts
from unknown registers and counts the outputs still unknown after reset. The flow bench
(`flow`, tools/flow.py) runs the stock OpenROAD flow in `$FLOW_HOME` on sky130hd at 20 MHz
with the slow and fast Liberty corners, never calls the flow's `make lvs` (it fails as
installed), and times the routed design at both corners with a 5% derate.

## Daily use

| command | does |
|---|---|
| `make tables` | sweeps nfet_01v8, pfet_01v8 and the lvt pair of the receiver fingers at the five corners and writes gm/ID, intrinsic gain, transit frequency and inverter tables into build/tables/ |
| `make typ` | runs the whole receiver at typical: reset, calibration with the light at its mean, then PRBS7 at 622 Mb/s |
| `make layout` | draws rx_core with layout/rx_core.py into build/gds/, redraws the layout plot and runs `signoff run signoff/rx_core.toml` (Magic and KLayout DRC, netgen LVS, extraction and the core bench) |
| `make crossings` | runs the short benches at the four corner crossings, outside CI, and rewrites the crossings document |
| `make yield N=2000` | runs the model bench on the 40 mismatch samples of each slow corner, draws N parameter sets a corner from those runs with a fixed seed, runs the model's calibration and error rate on each, and writes doc/yield.md (about 6 minutes on 8 cores) |
| `make datasheet` | builds doc/datasheet.md and its plots in doc/datasheet/ from the last `make signoff` or `make test` runs, the summary of `make yield` and the layout; it runs the plot benches itself (about 3 minutes) |
| `make logic` | the self-checking logic bench and the Icarus reset test |
| `make flow` | the stock OpenROAD flow on sky130hd for cal_sar, timed at its slow and fast corners with a 5% derate |
| `make vectors` | rewrites the logic bench's vectors in tests/cases/ from the model |
| `make test` | builds the logic, the stimulus and the GDS, runs pytest, `signoff run` on signoff/rx_core.toml and signoff/nahrix.toml, and prints the pending list |

Run `make signoff` (or `make test`) and `make yield` before `make datasheet`, because the
datasheet reads their results.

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
| Icarus Verilog (iverilog, vvp) | the logic bench and the reset test |
| OpenROAD with Yosys and the stock flow in `$FLOW_HOME` | synthesis, place and route and timing of cal_sar on sky130hd |
| Python 3 with numpy, pytest, gdstk and matplotlib | tables, stimulus, extractors, the model, tests, the layout script, the datasheet and its plots |
| signoff | the sign-off command; only a run whose last line is SIGNOFF PASS is signed off |

The SKY130 PDK must be under `$PDK_ROOT` (sky130A). A `signoff run` that ends in SIGNOFF
OPEN has every failure on the pending list and is not a sign-off.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: rx_inv, tia, la, replica, rx_core, cal_dac, cal_comp, clk_buf, rx_top |
| rtl/ | cal_sar.sv and the wrapper nahrix_sar.v for d_cosim |
| benches/ | the ngspice decks of the signoff configuration and the receiver's post script |
| nahrix/ | PRBS7 generator, record reader, code, eye and jitter extractors, and the calibration model |
| layout/ | the gdstk script that draws rx_core and the script that plots it |
| tools/ | the device table sweep, the coupling, model, logic and flow benches, the crossings runner, the yield and the datasheet |
| flow/ | the stock flow's configuration and constraints for cal_sar |
| tests/ | pytest cases, their inputs in tests/cases/, the logic testbenches in tests/logic/ and the planted faults in tests/faults/ |
| signoff/ | nahrix.toml, rx_core.toml, crossings.toml, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the yield, the design review table, the design notes, the crossings and the layout plot |

## Run times

Each ngspice run uses one thread. The times below are wall times of the runs in the CI run
of commit 383aadb, eight at a time on an 8-core machine, read from the times of each run's
files. The whole `bash .ci/run` took 16 min 34 s, of which the spec check of `signoff run
signoff/nahrix.toml` took 14 min 45 s, its four planted faults 54 s, and
signoff/rx_core.toml (DRC, LVS, extraction and the core bench) under half a minute.

| bench | runs | mean | longest | budget |
|---|---|---|---|---|
| receiver | 10 | 91.4 s | 106.8 s | 3.5 min |
| calibration | 120 | 32.1 s | 45.8 s | 40 s |
| model | 85 | 19.0 s | 22.5 s | 30 s |
| flow | 1 | 69.4 s | 69.4 s | |
| dac | 50 | 4.7 s | 6.1 s | 10 s |
| startup | 5 | 7.0 s | 7.4 s | 10 s |
| stability | 5 | 2.7 s | 2.9 s | 10 s |
| ac | 5 | 2.1 s | 2.9 s | 10 s |
| noise | 2 | 2.0 s | 2.1 s | 10 s |
| coupling | 5 | 0.6 s | 0.6 s | 10 s |
| logic | 1 | 0.4 s | 0.4 s | 10 s |

Ten of the 120 calibration runs took 40.1 to 45.8 s with eight runs at a time, over the
40 s budget. A lone nominal calibration run at ss_hot on the idle machine took 29.0 s
(`signoff sim signoff/nahrix.toml calibration --corner ss_hot --samples 0 -j 1`).

The 1.25 and 2.5 Gb/s benches are not yet in a CI run. On commit 3665acf, one run at a time
at 20 uA pp (`signoff sim signoff/nahrix.toml BENCH --corner CORNER --at ipp=20u -j 1`) on
the shared 8-core machine, with a load average of 2 to 8 from other work, the three receiver
benches took these wall times:

| bench | tt | ss_cold |
|---|---|---|
| receiver (622.08 Mb/s) | 57.4 s | 53.8 s |
| receiver_1g25 | 42.9 s | 36.5 s |
| receiver_2g5 | 39.5 s | 36.7 s |

In the five-corner runs of the same commit, two at a time, the longest run was 57.5 s for
receiver_1g25 (ss_hot) and 43.8 s for receiver_2g5 (ff_cold), read from the times of each
run's files.

`make test` of commit a2ff097, run in a clean clone under `taskset -c 0,1` so that signoff
and ngspice had two cores, took 51 min 21 s, builds and pytest included, and ended in
SIGNOFF PASS for both configurations. Its spec check took 49 min 3 s and its four faults
95 s.
