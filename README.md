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
not hold exactly the preamble and the scored bits, and when done rises before the reset's
release at 300 ns or after the data starts. The datasheet decodes its eye from the same file.

Calibration ends 1310.7 ns after reset release at every corner, because the search counts
clock cycles. The 1.25 and 2.5 Gb/s patterns therefore start at 2 us rather than 2.5 us,
and their runs end 8 UI after the last bit, which cuts their run time to 70 to 75% of the
622.08 Mb/s run's. The noise bench integrates to 0.7 times each rate (450 MHz, 875 MHz and
1.75 GHz).

## Results

The table comes from `bash .ci/run` in a clean clone of commit 0948535 on 2026-12-25, with an
empty HOME. Both `signoff run signoff/rx_core.toml` and `signoff run signoff/nahrix.toml`
ended in SIGNOFF PASS, all 47 spec items of nahrix and both of rx_core passed, all five planted
faults were caught, and signoff/pending was empty. Each cell is the worst figure at that corner;
where a row runs the 40 mismatch samples, the cell is the worst of the 40, and a sigma or a
share is taken over the 40. rx_core is simulated from its extraction (capacitance only) in
every bench, and the DAC, comparator and clock buffer from their schematics with estimated
wire loads, as are the nets between blocks in rx_top. The column "source" says which, and
marks the figures of the model and of the logic.

| row | limit | tt | ss_cold | ss_cold_low_r | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| receive_typ, ber: bit errors of 254 scored bits, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter: dj_ui, UI pp | at most 0.2 | 0.0052 | 0.0064 | 0.0203 | 0.0056 | 0.0080 | core extracted |
| cal_time: reset release to done, ns | at most 2000 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | core extracted |
| power: mW while receiving | at most 20 | 5.91 | | | | | core extracted |
| ber_10u (stretch): bit errors at 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| ber_1g25 (project): bit errors at 1.25 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25 (project): dj_ui at 1.25 Gb/s, UI pp | at most 0.2 | 0.0079 | 0.0120 | 0.0372 | 0.0084 | 0.0129 | core extracted |
| ber_1g25_10u (project): bit errors at 1.25 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25_10u (project): dj_ui at 1.25 Gb/s, 10 uA pp | at most 0.2 | 0.0087 | 0.0369 | 0.0542 | 0.0294 | 0.0266 | core extracted |
| ber_2g5 (project): bit errors at 2.5 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5 (project): dj_ui at 2.5 Gb/s, UI pp | at most 0.2 | 0.0250 | 0.0712 | 0.0985 | 0.0588 | 0.0331 | core extracted |
| ber_2g5_10u (project): bit errors at 2.5 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5_10u (project): dj_ui at 2.5 Gb/s, 10 uA pp | at most 0.2 | 0.0266 | 0.1022 | 0.1101 | 0.0918 | 0.0586 | core extracted |
| transimpedance: dBohm at 1 MHz | at least 64 | 70.05 | 71.07 | 68.48 | 71.40 | 68.52 | core extracted |
| bandwidth: -3 dB, MHz | at least 450 | 1027 | 700.1 | 729.5 | 731.3 | 1182 | core extracted |
| core_bandwidth: rx_core alone, -3 dB, MHz | at least 450 | 1009 | 694.5 | 710.3 | 731.7 | 1176 | extracted, commit e0ba9f0 (below) |
| noise: input-referred to 450 MHz, nA rms | at most 200 | 76.9 | | | 79.0 | | core extracted |
| noise_875m (project): input-referred to 875 MHz, nA rms | at most 200 | 101.1 | | | 104.1 | | core extracted |
| noise_1g75 (project): input-referred to 1.75 GHz, nA rms | at most 200 | 137.8 | | | 132.7 | | core extracted |
| tia_stability: phase margin, deg | at least 45 | 79.9 | 71.6 | 69.5 | 74.0 | 85.1 | core extracted |
| la_stability: phase margin, deg | at least 45 | 70.5 | 72.6 | 75.3 | 71.8 | 72.7 | core extracted |
| startup: settling from either rail, ns | at most 100 | 75.3 | 72.3 | 60.2 | 90.4 | 53.1 | core extracted |
| startup_end_current (project): sink current of the two runs apart, % | at most 1 | 0 | 0 | 0 | 0 | 0 | core extracted |
| startup_end_voltage (project): rx_in, LA2 against vref and vref of the two runs apart, mV | at most 5 | 0 | 0 | 0 | 0 | 0 | core extracted |
| dac_step: largest step, uA | at most 0.75 | 0.445 | 0.387 | 0.505 | 0.403 | 0.500 | DAC schematic |
| dac_step_mismatch: largest step, 40 samples, uA | at most 0.75 | | | 0.640 | | 0.648 | DAC schematic |
| dac_ref_phase_margin (project): reference loop, deg | at least 45 | 60.3 | 81.2 | 90.3 | 73.0 | 55.7 | DAC schematic |
| dac_ref_gain_margin (project): reference loop, dB | at least 6 | 13.9 | 20.7 | 23.0 | 16.0 | 12.8 | DAC schematic |
| dac_bias_phase_margin (project): nbias loop, deg | at least 45 | 67.0 | 69.3 | 64.8 | 70.3 | 63.6 | DAC schematic |
| dac_bias_gain_margin (project): nbias loop, dB | at least 6 | 10.5 | 11.3 | 9.54 | 12.0 | 9.18 | DAC schematic |
| threshold_error: share within 1.5 uA, 40 samples | at least 0.975 | | 1 | 1 | 1 | | core extracted |
| model_agreement: code of the model against the transistors, 40 samples, LSB | at most 1 | | 0 | 0 | 0 | | model against core extracted |
| logic_bench: failed runs and checks of the logic bench | 0 | 0 | | | | | logic (Icarus) |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | | logic (Icarus) |
| logic_setup_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 9.30 | | | | | routed logic (OpenROAD) |
| logic_hold_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 0.254 | | | | | routed logic (OpenROAD) |
| logic_route: violations after detailed routing | 0 | 0 | | | | | routed logic (OpenROAD) |
| residual_centring (project): model's largest residual over 5 to 25 uA, LSB | at most 0.75 | 0.520 | 0.518 | 0.517 | 0.526 | 0.520 | model, blocks with core extracted |
| coupling_input (project): C from rx_out to rx_in and tia_fb, fF | at most 0.2 | 0 | 0 | 0 | 0 | 0 | extracted |
| coupling_tia_out (project): C from rx_out to tia_out, fF | at most 0.3 | 0 | 0 | 0 | 0 | 0 | extracted |
| chain_margin (project): loop margin of la_mid, LA2 and rx_out coupled to the inputs, dB | at least 10 | 30.24 | 31.17 | 33.68 | 31.29 | 30.74 | extracted |
| offset_sigma (project): sigma of pre_cal_error, 40 samples, uA | at most 2.5 | | 1.34 | 1.87 | 1.34 | | core extracted |
| fe_offset_sigma (project): sigma of the front end's own offset, 40 samples, uA | at most 1.8 | | 1.22 | 1.71 | 1.15 | | model bench, core extracted |
| threshold_error_mean (project): mean of thr_err_ua, 40 samples, uA | -0.15 to 0.15 | | 0.069 | 0.068 | 0.064 | | core extracted |
| dac_range_low (project): balance code for 15 uA less 4S, S = 2.5 uA | at least 1 | 4.31 | 6.10 | 3.00 | 5.52 | 3.01 | DAC schematic, core extracted |
| dac_range_high (project): balance code for 15 uA plus 4S | at most 62 | 49.5 | 58.5 | 43.0 | 55.6 | 43.0 | DAC schematic, core extracted |
| dac_range_low_mismatch (project): balance code for 15 uA less 4 S_fe, S_fe = 1.8 uA, 40 samples | at least 1 | | 12.7 | 8.05 | 11.3 | 7.89 | DAC schematic, core extracted |
| dac_range_high_mismatch (project): balance code for 15 uA plus 4 S_fe, 40 samples | at most 62 | | 54.2 | 39.7 | 52.2 | 40.0 | DAC schematic, core extracted |
| threshold_error_ua (stretch): range over the 40 samples, uA | | | -0.14 to 0.26 | -0.29 to 0.34 | -0.14 to 0.27 | | core extracted |

The core bench's copy of the DAC's output on rx_in still held the first cut's fixed sink of
4 units when CI ran. With the present 7 units and their cascode (commit e0ba9f0), `signoff run
signoff/rx_core.toml` ended in SIGNOFF PASS and moved core_bandwidth by at most 0.5 MHz from
the CI run's 1010, 694.6, 710.4, 731.9 and 1176 MHz; the row above holds the new figures. The
coupling bench loads the same copy, and `signoff sim signoff/nahrix.toml coupling` on that
commit read the CI run's chain margins to within 0.01 dB at every corner.

The logic rows run once, with no analog corner, and stand in the tt column. The model bench
ran 125 times (40 samples at ss_cold, ss_cold_low_r and ss_hot, and the nominal run at each
corner), and its code matched the transistors' on all 120 samples. The five planted faults
were caught in the same run: dac_msb_cascode fails dac_step, rx_out_beside_rx_in fails
coupling_input, half_step_full_unit fails residual_centring, sar_keeps_low fails logic_bench
and startup_pulldown_missing fails startup. The coupling bench's chain margin is almost all
the 0.69 fF between la_mid and rx_in. The short benches at the four corner crossings,
dac_loops among them, are recorded in the crossings document, from a run of `make crossings`
on commit c82769d, whose circuits are those of this run. The datasheet and the yield document
hold the model's figures and the plots.

## Layout

rx_core is drawn by layout/rx_core.py in two rows, 49.2 um by 12.3 um. The input row
interleaves the ten TIA fingers with the two LA1 fingers inside a grounded guard ring, with
Rf as a straight bar beneath. The output row holds LA2, then LA3 with the replica in its
middle, and Rf2 beneath. Each row ends in five dummy gates at each side, so that every
receiver gate lies at least 3.49 um from the end of its diffusion, because the extraction
carries no SA or SB and the kit's stress model would otherwise move the outer thresholds
unseen. The layout script prints that distance and fails below 3 um. rx_out leaves at the far
end, away from rx_in and tia_out. In the CI run of commit 0948535 the coupling bench found
no capacitor from rx_out to rx_in, tia_fb or tia_out in the extraction.

![rx_core layout](doc/rx_core_layout.png)

## Calibration DAC

cal_dac (ip/cal_dac.sp) sinks the DAC current from rx_in through NMOS cascodes. A bandgap
current reference sets one PMOS mirror unit's current, and an 18-unit bias sink with a native
follower turns that current into nbias for the 63 unit sinks (7.2 um2 of gate each), the
half-step sink and the fixed sink of 7 units. The mirror unit is pfet_01v8_lvt with a
res_high_po source resistor, which lowers its effective gm/ID to about 4 and leaves pbias at
0.70 V or more at 1.62 V, so the reference's error amplifier keeps every device out of triode
at the bottom of the supply range. The amplifier's tail is fed by two mirror units and each
of its loads is one mirror unit, so its load node follows pbias over process, temperature and
supply, and the amplifier holds va and vb within 0.2 mV of each other at every corner and both
supply ends. The DAC's code-32 current then moves by at most 0.2% between 1.62 and 1.98 V. The
R1 string on the va side is 10% longer than the other, so that the reference has a single
equilibrium in every mismatch draw. The sizing comments beside the devices name the figure
each size came from, and the design notes (section "Revision: reference over supply") hold
every attempt and the margins of each amplifier device at every corner and both supply ends.

| port | function |
|---|---|
| out | the DAC current, into rx_in through the output cascodes |
| b5 to b0 | code bits, from the logic |
| half | the half step, switched by done |
| pbias_drv, pbias | the reference amplifier's output and the mirror gates it drives |
| nd_drv, nd | the bias follower's gate node as driven and as used |
| vdd, vss | supply |

Both of the DAC's loops are opened at ports, as rx_core's are: rx_open straps pbias_drv to
pbias and nd_drv to nd, and the dac_loops bench breaks each strap in turn with the
double-injection method of the stability bench and prints the phase and gain margins of the
reference loop and the nbias loop. The startup bench releases the receiver from both rails at
the corner's balance code, found first by the trim search, and fails when the two runs end
more than 1% apart in sink current or more than 5 mV apart at rx_in, LA2's output or vref.

The dac bench also reads the code-32 current and va less vb from two operating points at 1.62
and 1.98 V, with the corner's process and temperature whatever its own supply, and prints
supply_pct (the current's change) and ref_error_mv (the larger error of the two, with its sign).
The rows dac_supply and dac_ref_error hold them at every corner, and dac_step_high_supply holds
the largest step over the 40 mismatch samples at ss_cold_low_r with the supply at 1.98 V to
0.675 uA. The design bench dac_margins (signoff/crossings.toml, outside CI) prints each amplifier
device's drain-source voltage beyond saturation and the slew aid's current, on the schematic
only, with `signoff sim signoff/crossings.toml dac_margins --corner C --at vdd=1.62,1.98
--schematic`.

The dac bench prints the balance codes for 15 uA less and plus four times each bound: S =
2.5 uA for the whole threshold spread (dac_range_low and dac_range_high, nominal) and S_fe =
1.8 uA for the front end's own offset (dac_range_low_mismatch and dac_range_high_mismatch,
each of the 40 mismatch samples). fe_offset_sigma holds S_fe: it is the sigma of the threshold
at the reset code less the DAC's current at code 32 read at rx_open's dac_out tap.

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
installed), and times the routed design at both corners with a 5% derate. The timing script
prints OpenSTA's parasitic annotation report, and the bench fails on every driver with a load
that carries no parasitics and on every warning outside check_setup, so a SPEF net or pin that
OpenROAD cannot find stops the run rather than leaving slack from unloaded wires. The list of
warnings let through (tools/flow.py, with a reason for each) is empty, because neither corner's
log holds one.

## Daily use

| command | does |
|---|---|
| `make tables` | sweeps nfet_01v8, pfet_01v8 and the lvt pair of the receiver fingers at the five corners and writes gm/ID, intrinsic gain, transit frequency and inverter tables into build/tables/ |
| `make typ` | runs the whole receiver at typical: reset, calibration with the light at its mean, then PRBS7 at 622 Mb/s |
| `make layout` | draws rx_core with layout/rx_core.py into build/gds/, redraws the layout plot and runs `signoff run signoff/rx_core.toml` (Magic and KLayout DRC, netgen LVS, extraction and the core bench) |
| `make crossings` | runs the short benches at the five corner crossings, outside CI, and rewrites the crossings document; it refuses a tree with uncommitted changes, and the page names the commit and the netlists that each run simulated |
| `make yield N=2000` | runs the model bench on the 40 mismatch samples of each slow corner, draws N parameter sets a corner from those runs with a fixed seed, runs the model's calibration and error rate on each, and writes doc/yield.md (about 6 minutes on 8 cores); `--reuse` (tools/yield.py) reads the runs already made and names the commit recorded beside them |
| `make datasheet` | builds doc/datasheet.md and its plots in doc/datasheet/ from the last `make signoff` or `make test` runs, the summary of `make yield` and the layout; it runs the plot benches itself (about 3 minutes) and stops on any plot run that does not exit 0 |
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
| tools/ | the device table sweep, the coupling, model, logic and flow benches, the crossings runner, the yield, and the datasheet (datasheet.py, with its results reader, plot runs, figures and page writer beside it) |
| flow/ | the stock flow's configuration and constraints for cal_sar |
| tests/ | pytest cases, their inputs in tests/cases/, the logic testbenches in tests/logic/ and the planted faults in tests/faults/ |
| signoff/ | nahrix.toml, rx_core.toml, crossings.toml, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the yield, the design review table, the design notes, the crossings and the layout plot |

## Run times

Each ngspice run uses one thread. The times below are wall times of the runs in the CI run
of commit 0948535, eight at a time on an 8-core machine, read from the times of each run's
files. The whole `bash .ci/run` took 22 min 18 s, of which the spec check of `signoff run
signoff/nahrix.toml` took 20 min 23 s, its five planted faults 73 s, pytest 28 s, and
signoff/rx_core.toml (DRC, LVS, extraction and the core bench) under half a minute.

| bench | runs | mean | longest | budget on one core |
|---|---|---|---|---|
| receiver | 10 | 69.4 s | 80.4 s | 3.5 min |
| receiver_1g25 | 10 | 119.8 s | 155.2 s | 3.5 min |
| receiver_2g5 | 10 | 106.9 s | 146.1 s | 3.5 min |
| calibration | 120 | 23.4 s | 30.3 s | 40 s |
| model | 125 | 23.0 s | 52.8 s | 30 s |
| flow | 1 | 78.0 s | 78.0 s | |
| dac | 165 | 5.3 s | 10.4 s | 10 s |
| startup | 5 | 6.4 s | 7.1 s | 10 s |
| stability | 5 | 1.8 s | 2.3 s | 10 s |
| ac | 5 | 1.6 s | 2.0 s | 10 s |
| noise | 2 | 1.8 s | 2.4 s | 10 s |
| dac_loops | 5 | 0.7 s | 0.8 s | 10 s |
| coupling | 5 | 0.7 s | 0.8 s | 10 s |
| logic | 1 | 0.5 s | 0.5 s | 10 s |

The dac bench runs 165 times: the nominal run at each corner and 40 samples at ss_cold,
ss_cold_low_r, ss_hot and ff_cold, which the span rows over mismatch and dac_step_mismatch
share. The budgets are for one run alone on one core. Eight at a time, the runs share the
machine's memory bandwidth, and the rate benches ran beside the model bench's 120 samples. Six
of the 125 model runs and one of the 165 dac runs took longer than their budgets there. Alone
on the machine with `-j 1` (`signoff sim signoff/nahrix.toml BENCH --corner ss_hot --samples
0 -j 1`, on commit 7bfb9c5), the nominal model run at ss_hot took 15.6 s and receiver_1g25 at
10 uA pp 42.2 s, signoff's netlisting included.

`make test` of commit a2ff097, an earlier design with 10 receiver runs and 50 dac runs where CI
now makes 30 and 165, run in a clean clone under `taskset -c 0,1` so that signoff and ngspice
had two cores, took 51 min 21 s, builds and pytest included, and ended in SIGNOFF PASS for both
configurations.
In the present CI run the wall times of the spec check's runs add up to 161 minutes, eight at
a time. The present design has not been run on two cores.
