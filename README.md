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
   quiet bias at the supply voltage, not vdd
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
622.08 Mb/s run's. The noise bench integrates the noise of rx_out to 0.7 times each rate
(450 MHz, 875 MHz and 1.75 GHz) and refers it to the photocurrent by the 1 MHz
transimpedance.

## Results

The table comes from `bash .ci/run` in a clean clone of commit 27843d5 on 2026-12-25, with an
empty HOME. Both `signoff run signoff/rx_core.toml` and `signoff run signoff/nahrix.toml`
ended in SIGNOFF PASS, all 50 spec items of nahrix and both of rx_core passed, and all five
planted faults were caught. signoff/pending held only the drawn cal_dac and cal_comp and their
two locked rows, which nothing builds yet (see "Open items" below). Each cell is the worst
figure at that corner; where a row runs the 40 mismatch samples, the cell is the worst of the
40, and a sigma or a share is taken over the 40. rx_core is simulated from its extraction (capacitance only) in
every bench, and the DAC, comparator and clock buffer from their schematics with estimated
wire loads, as are the nets between blocks in rx_top. The column "source" says which, and
marks the figures of the model and of the logic. Every figure is taken with vdd and vss held
by ideal sources at rx_top's pins and the photodiode's cathode on its own source at the
supply voltage. rx_top holds no decoupling. Connect the photodiode's cathode to a quiet bias,
not to the receiver's vdd. With the cathode on vdd and the supply through bond-wire
inductance, vdd rings at each clock edge, the photodiode's capacitance carries that ringing
into rx_in, and data is lost.

| row | limit | tt | ss_cold | ss_cold_low_r | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| receive_typ, ber: bit errors of 254 scored bits, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter: dj_ui, UI pp | at most 0.2 | 0.006 | 0.0037 | 0.0164 | 0.0048 | 0.0077 | core extracted |
| cal_time: reset release to done, ns | at most 2000 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | 1310.7 | core extracted |
| power: mW while receiving | at most 20 | 5.93 | | | | | core extracted |
| ber_10u (stretch): bit errors at 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| ber_1g25 (project): bit errors at 1.25 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25 (project): dj_ui at 1.25 Gb/s, UI pp | at most 0.2 | 0.0103 | 0.0057 | 0.0299 | 0.0084 | 0.0124 | core extracted |
| ber_1g25_10u (project): bit errors at 1.25 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_1g25_10u (project): dj_ui at 1.25 Gb/s, 10 uA pp | at most 0.2 | 0.0317 | 0.022 | 0.0349 | 0.0258 | 0.0269 | core extracted |
| ber_2g5 (project): bit errors at 2.5 Gb/s, 20 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5 (project): dj_ui at 2.5 Gb/s, UI pp | at most 0.2 | 0.02 | 0.0597 | 0.0822 | 0.0559 | 0.0346 | core extracted |
| ber_2g5_10u (project): bit errors at 2.5 Gb/s, 10 uA pp | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| jitter_2g5_10u (project): dj_ui at 2.5 Gb/s, 10 uA pp | at most 0.2 | 0.0693 | 0.0679 | 0.0692 | 0.0823 | 0.0583 | core extracted |
| transimpedance: dBohm at 1 MHz | at least 64 | 70.05 | 71.07 | 68.48 | 71.4 | 68.52 | core extracted |
| bandwidth: -3 dB, MHz | at least 450 | 1014 | 696.3 | 707.4 | 727.4 | 1166 | core extracted |
| core_bandwidth: rx_core alone, -3 dB, MHz | at least 450 | 999.6 | 689.8 | 706.5 | 725.7 | 1162 | extracted |
| noise: input-referred to 450 MHz, nA rms | at most 200 | 77.57 | | | 78.68 | | core extracted |
| noise_875m (project): input-referred to 875 MHz, nA rms | at most 200 | 105.7 | | | 106.7 | | core extracted |
| noise_1g75 (project): input-referred to 1.75 GHz, nA rms | at most 200 | 143 | | | 136 | | core extracted |
| tia_stability: phase margin, deg | at least 45 | 80.13 | 71.72 | 69.83 | 74.28 | 85.39 | core extracted |
| la_stability: phase margin, deg | at least 45 | 70.67 | 72.48 | 75.24 | 71.83 | 72.73 | core extracted |
| startup: settling from either rail, ns | at most 100 | 85.14 | 92.09 | 80.53 | 76.69 | 74.96 | core extracted |
| startup_end_current (project): sink current of the two runs apart, % | at most 1 | 0 | 0 | 0 | 0 | 0 | core extracted |
| startup_end_voltage (project): rx_in, LA2 against vref and vref of the two runs apart, mV | at most 5 | 0 | 0 | 0 | 0 | 0 | core extracted |
| dac_step: largest step, uA | at most 0.75 | 0.45 | 0.405 | 0.539 | 0.406 | 0.512 | DAC schematic |
| dac_step_mismatch: largest step, 40 samples, uA | at most 0.75 | | | 0.63 | | 0.608 | DAC schematic |
| dac_step_high_supply (project): largest step, 40 samples at 1.98 V, uA | at most 0.675 | | | 0.632 | | | DAC schematic, core extracted |
| dac_supply (project): code-32 current from 1.62 to 1.98 V, % | at most 2 | 0.0993 | 0.105 | 0.158 | 0.166 | 0.0506 | DAC schematic, core extracted |
| dac_ref_error (project): va less vb at code 32, larger of the two supply ends, mV | -2 to 2 | 0.104 | 0.13 | 0.141 | 0.154 | 0.0834 | DAC schematic, core extracted |
| dac_ref_phase_margin (project): reference loop, deg | at least 45 | 61.06 | 61.42 | 60.46 | 63.9 | 59.27 | DAC schematic |
| dac_ref_gain_margin (project): reference loop, dB | at least 6 | 13.77 | 14.41 | 13.43 | 14.36 | 13.05 | DAC schematic |
| dac_bias_phase_margin (project): nbias loop, deg | at least 45 | 64.23 | 68.13 | 62.53 | 68.62 | 58.35 | DAC schematic |
| dac_bias_gain_margin (project): nbias loop, dB | at least 6 | 9.4 | 10.74 | 8.68 | 11.13 | 7.58 | DAC schematic |
| threshold_error: share within 1.5 uA, 40 samples | at least 0.975 | | 1 | 1 | 1 | | core extracted |
| model_agreement: code of the model against the transistors, 40 samples, LSB | at most 1 | | 0 | 0 | 1 | | model against core extracted |
| logic_bench: failed runs and checks of the logic bench | 0 | 0 | | | | | logic (Icarus) |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | | logic (Icarus) |
| logic_setup_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 9.3 | | | | | routed logic (OpenROAD) |
| logic_hold_slack: worst of the slow and fast corners, 5% derate, ns | at least 0 | 0.254 | | | | | routed logic (OpenROAD) |
| logic_route: violations after detailed routing | 0 | 0 | | | | | routed logic (OpenROAD) |
| residual_centring (project): model's largest residual over 5 to 25 uA, LSB | at most 0.75 | 0.539 | 0.52 | 0.516 | 0.527 | 0.525 | model, blocks with core extracted |
| coupling_input (project): C from rx_out to rx_in and tia_fb, fF | at most 0.2 | 0 | 0 | 0 | 0 | 0 | extracted |
| coupling_tia_out (project): C from rx_out to tia_out, fF | at most 0.3 | 0 | 0 | 0 | 0 | 0 | extracted |
| chain_margin (project): loop margin of la_mid, LA2 and rx_out coupled to the inputs, dB | at least 10 | 30.34 | 31.29 | 33.81 | 31.41 | 30.84 | extracted |
| offset_sigma (project): sigma of pre_cal_error, 40 samples, uA | at most 2.5 | | 1.34 | 1.88 | 1.27 | | core extracted |
| fe_offset_sigma (project): sigma of the front end's own offset, 40 samples, uA | at most 1.8 | | 1.22 | 1.71 | 1.15 | | model bench, core extracted |
| threshold_error_mean (project): mean of thr_err_ua, 40 samples, uA | -0.15 to 0.15 | | 0.0718 | 0.0195 | 0.0423 | | core extracted |
| dac_range_low (project): balance code for 15 uA less 4S, S = 2.5 uA | at least 1 | 4.35 | 5.59 | 2.47 | 5.55 | 3.02 | DAC schematic, core extracted |
| dac_range_high (project): balance code for 15 uA plus 4S | at most 62 | 49.72 | 55.88 | 40.34 | 55.72 | 43.07 | DAC schematic, core extracted |
| dac_range_low_mismatch (project): balance code for 15 uA less 4 S_fe, S_fe = 1.8 uA, 40 samples | at least 1 | | 11.87 | 7.22 | 11.85 | 8.05 | DAC schematic, core extracted |
| dac_range_high_mismatch (project): balance code for 15 uA plus 4 S_fe, 40 samples | at most 62 | | 50.91 | 36.61 | 50.8 | 39.06 | DAC schematic, core extracted |
| threshold_error_ua (stretch): range over the 40 samples, uA | | | -0.141 to 0.257 | -0.333 to 0.28 | -0.25 to 0.265 | | core extracted |

The logic rows run once, with no analog corner, and stand in the tt column. The model bench
ran 125 times (40 samples at ss_cold, ss_cold_low_r and ss_hot, and the nominal run at each
corner), and its code matched the transistors' on 119 of the 120 samples; on sample 29 at
ss_hot it was one code apart, at the row's limit. The five planted faults were caught in the
same run: dac_msb_cascode fails dac_step, rx_out_beside_rx_in fails coupling_input,
half_step_full_unit fails residual_centring, sar_keeps_low fails logic_bench and
startup_pulldown_missing fails startup (at ss_cold_low_r only, 108 ns in a design run). The
coupling bench's chain margin is almost all the 0.69 fF between la_mid and rx_in. The short
benches at the five corner crossings, dac and dac_loops among them, are recorded in the
crossings document, from a run of `make crossings` on commit cda1f76, whose circuits are those
of this run. Every row was met there; the thinnest figure is start-up at 99.1 ns at ff, 1.98 V,
0 C, high resistors. The datasheet and the yield document hold the model's figures and the
plots. They were built from the clean-clone CI run of commit b3a2891 (2026-12-26), which
changed only documents, and their figures read the same as from this run.

## Open items

signoff/pending lists every item that is not built yet. `make test` prints it after the
sign-off runs.

| item | state |
|---|---|
| cal_dac | not drawn: no layout script and no signoff/cal_dac.toml, so its benches simulate the schematic |
| dac_alone_step | locked row of the drawn DAC alone; its bench comes with the drawn cal_dac |
| cal_comp | not drawn (with clk_buf inside it): no layout script and no signoff/cal_comp.toml |
| comp_decision | locked row of the drawn comparator alone; its bench comes with the drawn cal_comp |

Every row of the specification and every project row is met. The nbias loop's gain margin
reads 7.58 dB at ff_cold against the design budget of 10 dB, which is not a row (the row's
6 dB is met). Start-up at the crossing ff, 1.98 V, 0 C, high resistors reads 99.1 ns against
its 100 ns row, met with under 1% to spare. The design notes record the attempts at both.

## Layout

rx_core is drawn by layout/rx_core.py in two rows, 49.2 um by 12.3 um. The input row
interleaves the ten TIA fingers with the two LA1 fingers inside a grounded guard ring, with
Rf as a straight bar beneath. The output row holds LA2, then LA3 with the replica in its
middle, and Rf2 beneath. Each row ends in five dummy gates at each side, so that every
receiver gate lies at least 3.49 um from the end of its diffusion, because the extraction
carries no SA or SB and the kit's stress model would otherwise move the outer thresholds
unseen. The layout script prints that distance and fails below 3 um. rx_out leaves at the far
end, away from rx_in and tia_out. In the CI run of commit 27843d5 the coupling bench found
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
of commit 27843d5, eight at a time on an 8-core machine, read from the times of each run's
files. The whole `bash .ci/run` took 21 min 41 s, of which the spec check of `signoff run
signoff/nahrix.toml` took 19 min 12 s, its five planted faults 101 s, pytest 36 s, and
signoff/rx_core.toml (DRC, LVS, extraction and the core bench) under half a minute.

| bench | runs | mean | longest | budget on one core |
|---|---|---|---|---|
| receiver | 10 | 74.2 s | 77.3 s | 3.5 min |
| receiver_1g25 | 10 | 64.0 s | 68.9 s | 3.5 min |
| receiver_2g5 | 10 | 64.4 s | 72.9 s | 3.5 min |
| calibration | 120 | 28.9 s | 36.1 s | 40 s |
| model | 125 | 20.1 s | 25.5 s | 30 s |
| flow | 1 | 67.4 s | 67.4 s | |
| dac | 205 | 4.4 s | 6.0 s | 10 s |
| startup | 5 | 6.7 s | 7.2 s | 10 s |
| stability | 5 | 2.5 s | 3.5 s | 10 s |
| ac | 5 | 1.8 s | 2.5 s | 10 s |
| noise | 2 | 1.9 s | 2.4 s | 10 s |
| dac_loops | 5 | 0.9 s | 1.0 s | 10 s |
| coupling | 5 | 0.8 s | 1.0 s | 10 s |
| logic | 1 | 0.4 s | 0.4 s | 10 s |

The dac bench runs 205 times: the nominal run at each corner, 40 samples at ss_cold,
ss_cold_low_r, ss_hot and ff_cold, which the span rows over mismatch and dac_step_mismatch
share, and 40 samples at ss_cold_low_r with the supply at 1.98 V for dac_step_high_supply. The
budgets are for one run alone on one core. Eight at a time, the runs share the machine's
memory bandwidth; in this run every run stayed within its budget. Alone
on the machine with `-j 1` (`signoff sim signoff/nahrix.toml BENCH --corner ss_hot --samples
0 -j 1`, on commit 7bfb9c5), the nominal model run at ss_hot took 15.6 s and receiver_1g25 at
10 uA pp 42.2 s, signoff's netlisting included.

`make test` of commit a2ff097, an earlier design with 10 receiver runs and 50 dac runs where CI
now makes 30 and 165, run in a clean clone under `taskset -c 0,1` so that signoff and ngspice
had two cores, took 51 min 21 s, builds and pytest included, and ended in SIGNOFF PASS for both
configurations.
In the present CI run the wall times of the spec check's runs add up to 151 minutes, eight at
a time. The present design has not been run on two cores.
