# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. The
figures are schematic figures from `signoff sim` runs of the bench named, unless an entry
says that it read the extraction. The newest entries come first.

## Revision: reference over supply

**Headroom of the error amplifier at 1.62 V.** The closed DAC's reference held only at the
supply of the corner that ran it. At balance at ss_cold_low_r and 1.62 V, pbias sat at 0.330 V
and the amplifier's tail at 0.190 V, so the tail was 70 mV inside triode and xin2 kept 37 mV
beyond saturation. The slew aid then carried 302 nA into the amplifier's output (379 nA at ff,
0 C), and va less vb read 7.39 mV (8.51 mV). The code-32 current rose by 7.6% from 1.62 to
1.98 V at ss_cold_low_r and 8.2% at ff, 0 C. At 1.98 V the error was (ld less pbias) over a
gain of about 125, 1.3 to 2.8 mV, because the resistor-fed tail moved its current by 30% with
the supply while pbias followed the reference. Cause: a pfet_01v8 mirror unit needed 1.29 V of
source-gate voltage and source drop at ss_cold, and the loads had no fixed relation to the
mirror. Fix, in four parts:

- The mirror unit is pfet_01v8_lvt at W/L 20 with a 25 kohm source resistor (0.17 V). Its
  source-gate voltage plus drop is 0.90 V at ss_cold, so pbias sits at 0.70 V or more at
  1.62 V. The lvt device's threshold mismatch is 1.86 times that of pfet_01v8
  (10.9 against 5.9 mV um), and the resistor brings its gm/ID from about 14 to 4.
- The tail is fed by two mirror units into a W/L 48 diode, and each load is one mirror unit.
  ld then sits 3 to 22 mV above pbias at every corner, crossing and supply end, and va less vb
  is at most 0.18 mV.
- The pair is W/L 16 at the same 16 um2, which lifts the tail by about 40 mV, and the base
  resistor grows from 19 to 25 kohm, which lifts vbase and the tail by about 25 mV more.
- About 100 fF from pbias to vdd damps the loop that the doubled tail speeds up.
- The cascode feed xpc has no source resistor, and the cascode diode is W1.5 L10 with every
  cascode twice as wide. See "Cascode feed and sinks" below.

The attempts, each run with `signoff sim` on the schematic (the probe decks were scratch
copies of the dac bench that printed device parameters after `op`):

| attempt | amplifier error, supply change | what failed |
|---|---|---|
| landed design | 8.51 mV, 8.2% | tail inside triode at every corner, slew aid 379 nA |
| lvt unit with a 34 kohm resistor (0.29 V), tail fed by one unit, half-unit loads, W/L 16 pair and tail | 0.26 mV, 0.2% | tail 37 mV at ss_hot; xpc 82 mV inside triode at ss_cold_low_r, 1.62 V; a second equilibrium at low current (below) |
| the same with a 25 kohm unit resistor, W/L 24 tail, cascode diode W1.5 and doubled cascodes | 0.17 mV, 0.18% | start-up 101.2 ns at ff, 1.62 V, 85 C, high resistors and 100.5 ns at ff, 1.98 V, 0 C, high resistors (`make crossings`) |
| tail of two units, full-unit loads, W/L 48 tail | | reference loop 54.4 deg at ff_cold; ringing start from 0 V, 104.4 ns at ff, 1.98 V, 0 C, high resistors; tail 34 mV at ss, 85 C, low resistors |
| with 100 fF from pbias to vdd and a 25 kohm base resistor (the design) | 0.18 mV, 0.17% | start-up at most 99.1 ns at the crossings; nbias loop 58.3 deg and 7.6 dB at ff_cold |

**A second equilibrium at low current.** With the tail fed from pbias, `signoff sim
signoff/nahrix.toml dac --samples 40` took 7.5 minutes where 45 s was expected, and 8 of the
40 draws at ss_cold_low_r and 1.98 V read steps of up to 21.7 uA. Those operating points had
settled with va at 0.74 V and a code-32 current of 8.4 uA. The loop was opened at its ports
(pbias forced, the amplifier's output free) and swept with `dc` over all 40 draws: 22 of 80
runs at ss_cold_low_r held three crossings, the working point near pbias 0.63 V and a pair
near 0.86 to 0.88 V. There both pnps are nearly off, va less vb is the branch current times
the mismatch of the R1 strings and mirror units (about plus or minus 10 mV), and the
start-up's node st had not yet risen, so half the draws gave the amplifier the wrong sign
over a window of 20 mV of pbias. In transient each of four such draws left it within 0.6 us,
with or without a 20 nA kick on pbias, so it is not a latch, but the receiver and calibration benches start
from a plain operating point. The old amplifier's fixed tail had held a large offset of the
right sign in that region. Attempts:

| attempt | draws with more than one equilibrium, ss_cold_low_r / ff_cold, 80 runs each | what failed |
|---|---|---|
| equal R1 strings | 22 / | |
| a W0.42 L8 PMOS trickle into the tail diode | 33 / | worse, and some operating points at 1.98 V did not converge |
| start-up sensor W0.42 L2 in place of W1 L0.5 | 0 / 5 | st at 0.85 V at the working point at ss_hot, where xsj conducts into pbias |
| start-up sensor W0.42 L4 | 0 / 0 | st at 0.85 to 0.91 V at the working point at every hot corner |
| R1 on the va side 3% longer | 2 / 3 | |
| R1 on the va side 10% longer (the design) | 0 / 0 | |

The design's 10% (19.5 um of the same resistor) gives va less vb about +15 mV at low current
whatever the draw, so the amplifier keeps pulling pbias down until st takes over. It also
raises the pnps' current ratio slightly, which the step rows absorb. On the final design the sweep
found one equilibrium in every run at tt, ss_cold, ss_cold_low_r, ss_hot, ff_cold and four
crossings, 40 draws at both supply ends each (720 runs).

**Bench nodesets at the old reference.** The dac, dac_loops and model benches started Newton
with pbias and ld at the old levels (vdd less 1.1 and 1.26 V), so their operating points fell
back to gmin stepping and some draws found the low state above. They now start at vdd less
0.92 V for both, with the tail at 0.22 V and vcasc at 1.25 V.

**Cascode feed and sinks.** Without its source resistor, xpc's overdrive is set by pbias and
its saturation voltage stays near 0.25 to 0.30 V whatever its size (W10 L4, W2 L8, W40 L16 and
W5 L1 were read at pbias), so vcasc must sit below about 1.27 V at 1.62 V. The unit sinks need
vcasc above their cascode's Vgs plus their own saturation voltage, and the bias sink's cascode
xcn needs it below nd less its own. With the first cascode widths and a W2.1 cascode diode,
xpc kept 25 mV at ss, 85 C, low resistors and the unit sinks 29 mV at ff, 85 C, low
resistors. Doubling every cascode's width lowers their Vgs by about 40 mV, which opens the
window: with the W1.5 diode the smallest margin of a sink or cascode is 64 mV (ff, 85 C, low
resistors) and xpc keeps 69 mV at ss, 85 C, low resistors. The output node carries about 5 fF
more. xcn, 83 and 115 mV inside triode at ff, 85 C, low resistors in the landed design, keeps
at least 71 mV at every corner and crossing now.

**Start-up at the crossings.** With the tail fed by one unit, `make crossings` read start-up at
101.2 ns at ff, 1.62 V, 85 C, high resistors and 100.5 ns at ff, 1.98 V, 0 C, high resistors,
against 62 to 78 ns for the landed design. From 0 V pbias must now climb to 1.0 to 1.4 V, and on
the last part of the climb the amplifier sources only its tail current into pbias, so the
reference overshoots to about four times its current and creeps back after an undershoot.
`signoff sim signoff/crossings.toml startup` at the five corners and five crossings:

| change | start-up, worst | where |
|---|---|---|
| one-unit tail | 101.2 ns | ff, 1.62 V, 85 C, high resistors |
| cascode feed W2.5 L1, for less gate on pbias | 134.4 ns | ff, 1.98 V, 0 C, high resistors |
| two-unit tail and full-unit loads | 104.4 ns, ringing | ff, 1.98 V, 0 C, high resistors |
| the same with 100 or 200 fF from pbias to vdd, 19 kohm base resistor, three conditions | 96.1 or 92.8 ns, ss_hot 74.6 or 90.5 ns | ff, 1.98 V, 0 C, high resistors, or ff, 1.62 V, 85 C, high resistors |
| 100 or 145 fF, 19 kohm base resistor, all ten | 96.1 or 98.7 ns | ff, 1.98 V, 0 C, high resistors; tail 34 mV at ss, 85 C, low resistors |
| 25 kohm base resistor with 75 or 130 fF | 101.1 or 101.4 ns | ff, 1.62 V, 85 C, high resistors, or ff, 1.98 V, 0 C, high resistors |
| 25 kohm base resistor with 100 fF (the design) | 99.1 ns (92.1 ns at the five corners) | ff, 1.98 V, 0 C, high resistors |

The crossings keep under 1% to the 100 ns row, the thinnest figure of this revision.

**Margins at balance.** Drain-source beyond the saturation voltage of every device of the
amplifier and its mirrors at code 32, in mV, read with `signoff sim signoff/crossings.toml
dac_margins --corner C --at vdd=1.62,1.98 --schematic` at each corner and crossing (the
crossing ss_cold_low_r_high_vdd is ss_cold_low_r at 1.98 V):

| corner, supply | va less vb, mV | pbias, V | slew aid, pA | xin1 | xin2 | tail | tail diode | load, ld | load, drive | tail feed | xpa | xpb | xpn | xpc | xmc | xcn |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V | 0.10 | 0.841 | 0.02 | 538 | 526 | 173 | 528 | 478 | 491 | 727 | 417 | 417 | 567 | 211 | 640 | 284 |
| tt, 1.98 V | 0.05 | 1.206 | 2.8e-08 | 897 | 890 | 175 | 528 | 478 | 485 | 1090 | 780 | 780 | 952 | 581 | 639 | 268 |
| ss_cold, 1.62 V | 0.13 | 0.717 | 0.94 | 401 | 386 | 203 | 564 | 618 | 633 | 716 | 377 | 377 | 482 | 180 | 689 | 379 |
| ss_cold, 1.98 V | 0.07 | 1.083 | 3.8e-07 | 760 | 751 | 205 | 564 | 618 | 627 | 1079 | 740 | 740 | 865 | 551 | 687 | 365 |
| ss_cold_low_r, 1.62 V | 0.14 | 0.697 | 2.1 | 387 | 371 | 186 | 572 | 626 | 642 | 690 | 365 | 366 | 400 | 122 | 697 | 417 |
| ss_cold_low_r, 1.98 V | 0.08 | 1.062 | 8.5e-07 | 746 | 736 | 188 | 572 | 626 | 636 | 1053 | 729 | 729 | 787 | 491 | 696 | 397 |
| ss_hot, 1.62 V | 0.15 | 0.849 | 0.0086 | 628 | 610 | 78 | 492 | 453 | 471 | 738 | 530 | 530 | 569 | 138 | 613 | 190 |
| ss_hot, 1.98 V | 0.10 | 1.215 | 9.8e-08 | 987 | 974 | 80 | 492 | 453 | 465 | 1101 | 893 | 893 | 957 | 506 | 612 | 168 |
| ff_cold, 1.62 V | 0.08 | 0.878 | 0.01 | 532 | 523 | 220 | 540 | 445 | 454 | 721 | 360 | 360 | 587 | 261 | 642 | 315 |
| ff_cold, 1.98 V | 0.04 | 1.243 | 3.9e-09 | 892 | 887 | 221 | 540 | 445 | 449 | 1085 | 723 | 723 | 972 | 632 | 641 | 300 |
| ff_hot_low_r, 1.62 V | 0.11 | 1.006 | 0.00028 | 758 | 746 | 90 | 469 | 281 | 293 | 740 | 513 | 513 | 671 | 209 | 568 | 120 |
| ff_hot_low_r, 1.98 V | 0.06 | 1.371 | 3.1e-09 | 1117 | 1110 | 92 | 469 | 281 | 288 | 1103 | 876 | 876 | 1059 | 579 | 567 | 101 |
| ff_hot_high_r, 1.62 V | 0.09 | 1.032 | 0.00013 | 774 | 764 | 110 | 459 | 272 | 282 | 772 | 528 | 528 | 759 | 277 | 558 | 86 |
| ff_hot_high_r, 1.98 V | 0.04 | 1.397 | 1.4e-09 | 1133 | 1128 | 112 | 459 | 272 | 277 | 1135 | 891 | 891 | 1143 | 647 | 557 | 71 |
| ff_cold_high_r, 1.62 V | 0.07 | 0.899 | 0.0043 | 546 | 538 | 236 | 531 | 437 | 446 | 748 | 373 | 373 | 662 | 316 | 634 | 282 |
| ff_cold_high_r, 1.98 V | 0.03 | 1.264 | 1.7e-09 | 906 | 902 | 238 | 531 | 437 | 440 | 1111 | 736 | 736 | 1044 | 687 | 632 | 269 |
| ss_hot_low_r, 1.62 V | 0.18 | 0.825 | 0.018 | 614 | 592 | 58 | 501 | 461 | 483 | 707 | 516 | 516 | 467 | 68 | 623 | 236 |
| ss_hot_low_r, 1.98 V | 0.13 | 1.190 | 2.1e-07 | 972 | 956 | 60 | 501 | 461 | 478 | 1070 | 879 | 879 | 860 | 432 | 623 | 207 |

**Step over mismatch at both supply ends.** `signoff sim signoff/nahrix.toml dac --corner
ss_cold_low_r --at vdd=1.62,1.98 --schematic --samples 40`:

| supply | largest step over the 40 draws, uA | mean of each draw's largest step | its sigma | mean step's sigma over the draws |
|---|---|---|---|---|
| 1.62 V | 0.630 | 0.572 | 0.023 | 2.0% |
| 1.98 V | 0.632 | 0.573 | 0.023 | 2.0% |

The landed design read 0.640 and 0.687 uA with a 17-unit bias sink. With 18 units the nominal
step is 0.539 uA at ss_cold_low_r and 0.405 uA at ss_cold, and the span reaches 25 uA at code
55.9 at ss_cold (50.9 over mismatch). The mean step's sigma was 2.2% with the pfet_01v8 mirror
and half-unit loads gave 2.4%; the full-unit loads bring it to 2.0%.

**Loops and start-up.** With `signoff sim signoff/nahrix.toml dac_loops startup` at the five
corners, the reference loop reads at least 59.3 deg and 13.0 dB at ff_cold (55.7 deg and
12.8 dB before), and start-up at most 92.1 ns at ss_cold (90.4 ns at ss_hot before), with both
rails ending alike. The
nbias loop read 58.3 deg and 7.6 dB at ff_cold, where the
pfet_01v8 unit gave 63.6 deg and 9.2 dB. The degenerated lvt unit on nd has the higher output
resistance, which raises the loop's gain at nd. `signoff sim signoff/nahrix.toml dac_loops
startup` on scratch copies:

| change | nbias loop at ff_cold | start-up at ss_hot |
|---|---|---|
| the design (650 fF on nd, xcn W4) | 58.3 deg, 7.6 dB | 93.1 ns (one-unit tail) |
| xcn W2, as before | 53.1 deg, 6.4 dB | |
| 880 fF on nd | 66.0 deg, 9.8 dB | 119 ns |
| 1.15 pF on nd | 71.7 deg, 12.1 dB | 162 ns |

The rows (45 deg, 6 dB) hold with 1.6 dB to spare. The plan's 10 dB budget, already missed
at 9.2 dB, is now missed by 2.4 dB, and the start-up row is the limit that it trades against.

## Revision: readers that could pass without their input

Each repair below has a pytest case that feeds the failing input (design review table, R30
to R35). The eye case was also read with the old decoding, which gave 128 errors.

- **Eye decoded with the wrong PRBS start.** The datasheet decoded every eye with the PRBS7
  generator's default state, so a 2.5 Gb/s record sent from seed 0x35 read an opening of
  -910 mV and 128 errors. Fix: the seed, UI and start come from the run's stimulus.txt, and the
  rate table's UI is read from the sign-off runs' stimulus files rather than typed.
- **Plot run that failed, accepted.** The datasheet took a `signoff sim` run that exited 1.
  Fix: any other status than 0 stops it with the log named, and a reused run's log must record
  exit status 0.
- **Calibration code at the record's end.** The caption read the code at 2.5 us whether done
  had risen or not. Fix: the code at done's rising edge, and a record without that edge fails.
- **Every model row on the extracted core.** Fix: each row names the cells that the sign-off
  report gives as extracted, among those that its bench held.
- **Flow warnings passed.** A SPEF net that OpenROAD could not find printed a warning and left
  slack from unloaded wires. Fix: the timing script prints the parasitic annotation report, and
  the flow fails on an unannotated driver with a load and on any warning outside check_setup.
- **Coupling to net pieces.** An extraction with resistance splits a net into NET__n pieces,
  whose capacitors the coupling bench would not read. Fix: it refuses such a netlist.
- **Smaller readers.** `make yield --reuse` named the current commit for older runs (now the
  commit recorded beside the runs), the receiver's post script accepted done before the reset's
  release (now a failure), and the crossings page said "on the schematic" of an extracted core
  and was written from a changed tree (now it names each run's netlists and refuses such a
  tree).

## Revision: calibration DAC over mismatch

**Step spread over mismatch.** The landed DAC read a mean step of 0.593 uA and a largest step
of 0.725 uA over the 40 mismatch samples at ss_cold_low_r, with a step sigma of 5.5%. Every sink
copies one reference current, so the reference's error moves every step together: the PMOS
mirror units carried about 45% of the step's variance, the amplifier's loads 41% and its input
pair 13%. The mirror units and the loads now have source resistors of res_high_po, which lower
their effective gm/ID, the loads are lvt devices so that their resistors fit in the headroom of
ld, and the pair doubles to 16 um2. The attempts, each a `signoff sim signoff/nahrix.toml dac`
run with its 40 samples and the loop and startup benches at the corners named, on the
schematic:

| attempt | step sigma, ss_cold_low_r / ff_cold | largest step, ss_cold_low_r / ff_cold (uA) | what failed |
|---|---|---|---|
| landed design | 5.5% / 5.4% | 0.725 / 0.683 | 0.675 uA budget |
| mirror resistors, lvt loads with 67 kohm, 16 um2 pair, 18-unit bias sink | 1.7% / 2.1% | 0.575 / 0.611 | reference loop 42.8 deg and nbias loop 4.7 dB at ff_cold, start-up 134 ns at ff_cold, 25 uA past code 63 at ss_cold |
| loads at 33 kohm | 2.0% / | 0.573 / | nbias loop 44.5 deg and 4.7 dB at ff_cold |
| the design: 17-unit bias sink, 7 fixed units, resistor-fed tail, 650 fF on nd | 2.2% / 2.6% | 0.638 / 0.648 | |

The lower step comes from the bias sink: with 17 units where there were 16, each sink carries
1/17 of one mirror unit. 18 units read a step of 0.370 uA at ss_cold, which put 25 uA at code
63.6, and 17 units read 0.382 uA there (25 uA at code 58.5 with 7 fixed units). The largest
step over mismatch is now about 1.29 times the mean step, and almost all of that is the binary
carries of the 7.2 um2 units. Sample 25 is the worst at both corners.

**nbias loop margin.** With the mirror resistors in, the nbias loop read 44.5 deg and 4.7 dB
at ff_cold on 390 fF. The loop's phase reaches -180 deg near 70 MHz, where the follower's pole
and the bias sink's gate-to-drain feedthrough meet, so only a lower crossover helps. The
capacitor on nd was swept at ff_cold with `signoff sim ... dac_loops` and `startup` on scratch
copies of the netlist:

| C on nd | nbias loop at ff_cold | start-up, ff_cold / tt |
|---|---|---|
| 390 fF | 44.5 deg, 4.7 dB | 67.6 / 70.9 ns |
| 560 fF | 57.9 deg, 7.5 dB | 58.7 ns / |
| 650 fF (the design) | 62.3 deg, 8.7 dB | 65.4 / 74.9 ns |
| 780 fF | 66.8 deg, 10.2 dB | 73.2 / 88.8 ns |
| 1 pF | 71.9 deg, 12.3 dB | 90.8 / 131.9 ns |
| 1.35 pF | 76.5 deg, 14.8 dB | 141.0 / 197.0 ns |

A smaller follower load (21.5 um in place of 28 um) moved the gain margin by 0.01 dB, so the
follower current stays. The design reads 63.6 deg and 9.2 dB at ff_cold, under the plan's
10 dB budget and above the 6 dB row.

**The nbias loop's 10 dB budget, three attempts.** Three more changes were run on scratch
copies of the final design with `signoff sim ... dac`, `dac_loops` and `startup`; each bought
gain margin with start-up time or gave too little, so none was kept:

| attempt | nbias loop gain margin at ff_cold | what failed |
|---|---|---|
| unit cell W0.42 L17 in place of W0.6 L12 | 8.4 dB | start-up 131 ns at ss_hot; largest step 0.620 / 0.620 uA was better |
| MIM on nd 19 um and 19.7 um wide in place of 18 um | 10.07 dB, 10.66 dB | start-up 102.5 ns and 111.8 ns at ss_hot |
| native follower W80 in place of W40 | 9.31 dB | under the budget; W120 lies outside the native device's model bins |

The loop keeps 9.2 dB at ff_cold and 9.5 dB at ss_cold_low_r, 3.2 dB and more above the 6 dB
row, and 0.8 dB under the plan's budget; the start-up row (100 ns) is the limit that the
budget trades against.

**nd charged from one mirror unit.** With 650 fF on nd, the start from 0 V at ss_cold waited
78 ns for nd to charge from the degenerated mirror unit before the sinks conducted, and
settle_ns read 102 to 116 ns at ss_cold. A kick device now pulls nd up while nbias sits low,
and a sensor turns it off at about 0.5 V of nbias. ss_cold then read 79 ns.

**Reference loop at ff_cold against start-up at ss_hot.** The degenerated loads lower the
mirror pole at ld, and with the first cut's PMOS tail (gate on vss) the reference loop read
48.0 deg at ff_cold. A capacitor from pbias to vdd bought the margin but slowed the reference
at ss_hot, where the tail is weakest: 200 fF read 64.7 deg at ff_cold and a 131 ns start-up at
ss_hot, 100 fF 58.0 deg and 110 ns, 50 fF 53.6 deg and 98 ns. The tail is now fed through a
res_high_po resistor into its diode, whose current moves 2.5 times between ss_hot and ff_cold
(5.9 to 14.8 uA), and pbias has no capacitor. The resistor's length was swept: 93 um read
59.7 deg and 97.2 ns, 70 um (the design) 55.7 deg and 90.4 ns, 55 um 52.6 deg and 85.5 ns.

**Start-up at balance.** The startup bench now holds the corner's balance code from the trim
search, with the half step on, so LA2 lands on vref (0.75 mV from it at tt) and both runs end
in the same state to the digits that ngspice prints. With the reference's start-up pull-down
left out, the runs at ss_cold, ss_cold_low_r and ss_hot end 139 to 299 mV apart at LA2, and
the bench reports them as never landed (800 ns). At tt and ff_cold the reference still starts
without it. That slip is the planted fault startup_pulldown_missing.

**Front-end offset against its bound.** The model bench prints the front end's own offset, the
threshold at the reset code less the DAC's code-32 current at the dac_out tap. Its sigma over
the 40 samples at ss_cold_low_r read 1.71 uA against S_fe = 1.8 uA, on the rx_core layout
with five dummy gates at every row end. That corner keeps 5% to its bound.

## Revision: benches that must be able to fail

**Coupling bench on the schematic.** Given the schematic netlist, the coupling bench found no
capacitor, printed 0 fF for both capacitance rows and 100 dB for chain_margin, and exited 0,
because a zero capacitance went to a 100 dB ceiling. The bench now refuses a netlist whose
rx_core holds no capacitor between two signal nets, since the drawn core holds 7.5 fF from
rx_in to tia_out, and it needs LA2's output under its extracted name xla_n2.
`signoff sim signoff/nahrix.toml coupling --corner tt --schematic` now exits 1 with that
message, and every coupling row reads "not measured".

**Chain margin of rx_out alone.** The margin held only the loop through rx_out, while la_mid
holds 0.69 fF to rx_in. The bench now probes la_mid, LA2's output and rx_out, weights each
node's |Z(f)| from the photocurrent by 2 pi f and by its own coupling to rx_in and tia_fb,
and adds the three as magnitudes. That sum bounds the complex one, so one node's coupling
never cancels another's. ext2spice writes a capacitance under about 1 aF as 0, so a zero
counts as 1 aF and the margin stays finite. On the extraction every corner reads 0 fF from
rx_out to the input nets and to tia_out, 0.693 fF from la_mid and 0.0149 fF from xla_n2 to
the input nets. `signoff sim signoff/nahrix.toml coupling --corner CORNER` reads:

| corner | chain_gm_db | la_mid | LA2 output | rx_out | peak |
|---|---|---|---|---|---|
| tt | 29.56 | 94.4% | 3.4% | 2.2% | 1820 MHz |
| ss_cold | 30.52 | 95.3% | 2.9% | 1.8% | 1479 MHz |
| ss_cold_low_r | 33.07 | 96.2% | 2.5% | 1.4% | 1738 MHz |
| ss_hot | 30.64 | 95.1% | 3.0% | 1.9% | 1413 MHz |
| ff_cold | 30.06 | 94.2% | 3.6% | 2.1% | 2291 MHz |

The percentages are each node's share of the loop at its peak. The bench read 100 dB at
every corner before.

**Datasheet status from the values.** The datasheet marked a row met whenever the values it
found lay inside the limits, so bandwidth read met with 2 of its 5 corners, and the page
stated that the results hold at five corners. A row's status now comes only from the spec
items of the run's report.json. A row whose values.csv lacks one of its corners, or one of
its samples at a corner, reads incomplete, and a run without a report, or one without the
spec check, gives no verdict. Run folders are printed relative to the tree, and a page that
would name the tree's folder or the home folder is refused.

**Statistic rows read incomplete.** The first datasheet built from a CI run (commit 0948535)
marked offset_sigma, fe_offset_sigma, threshold_error and threshold_error_mean incomplete at
all three slow corners, although the report passed them. signoff writes such a row as one
figure over its samples ("ss_cold_low_r err_max=1.5u, sigma of 40 samples"), and the script
looked for one value a sample, while its test case had been written with one value a sample.
A figure "of N samples" now holds samples 1 to N, and a case in that form, complete and one
sample short, is in the datasheet tests.

**Eye opening that could not close.** The datasheet split the mid-eye levels into ones and
zeros by their level against vref, so the opening was never negative. It now aligns the
scored PRBS7 bits as the receiver's post script does and takes the lowest mid-eye level of
the sent ones less the highest of the sent zeros. An inverted record reads minus its swing.

**Flow with unconstrained endpoints.** The flow script read only the worst slacks, and
check_setup prints nothing when it finds nothing, so a log without its checks passed. With
the output delays left out of a scratch copy of the constraints, the slow corner's log
listed 7 unconstrained endpoints and still read 9.2952 ns of setup slack. With the first
leaf clock buffer disabled, it listed 9 unclocked register pins and 12 unconstrained
endpoints and read 46.92 ns. final_timing.tcl now marks the start and end of check_setup
and prints its return value, and the script fails on any warning between the marks, on an
unread line there, on a count that differs from its list, or on a missing mark. The design's
own logs at both corners hold no warning (`signoff sim signoff/nahrix.toml flow`: 9.2952 ns
of setup and 0.2535 ns of hold slack).

**Model bench and yield without known answers.** code_error and the yield's summary are now
functions with known-answer tests. Each slip below was planted in a scratch copy and failed
the tests named:

| slip | failing tests |
|---|---|
| abs dropped from code_error | test_model: test_code_error_is_a_distance (29 against 31, 0 against 63) |
| the 10 uA error rate of the model at 20 uA | test_model: test_error_rates_at_their_own_swing |
| the 10 uA error rate of the yield at 20 uA | test_yield: test_error_rates_at_their_own_swing |
| the worst error rate taken with min | test_yield: test_summary_known_answer, in both orders |
| the threshold yield set to 1.0 | test_yield: test_summary_known_answer, test_worst_residual_keeps_its_sign, test_yield_below_one_from_draws |
| the worst residual taken by value, not magnitude | test_yield: test_summary_known_answer |

The draws with a 4 uA step and a wide spread of the front end's threshold give a yield of
0.752 over 4000 draws, against 0.75 for a residual spread evenly over plus and minus 2 uA.

## Revision: data rates

The receiver at 1.25 and 2.5 Gb/s and the noise to 875 MHz and 1.75 GHz met every project
row at every corner in their first runs (`signoff sim` on commit 3665acf with rx_core
extracted, figures in the README's results), so no design failure is recorded here. The two
entries below are bench hazards, each with the run that checks it.

**Bit grid held as constants.** The post script held the 622.08 Mb/s UI and the data start
as constants, so a deck at another rate would have been scored on the wrong grid without an
error. Each stimulus now carries its UI, start, length and seed as parameters, the deck
prints them beside its record, and the post script reads them from there and fails without
them. In the post script's tests a synthetic 2.5 Gb/s record reads 0 bit errors and 0.100 UI
of jitter with its own stimulus, and more than 50 bit errors with the 1.25 Gb/s one.

**Time step at 2.5 Gb/s.** The receiver decks cap the time step at 100 ps, a quarter of the
2.5 Gb/s UI, and the extractors interpolate the crossings linearly between time points. A
trial of receiver_2g5 at tt and 20 uA pp with the step capped at 20 ps (`tran 100p 2.156u 0
20p`) read dj_ui 0.0099 against 0.0129, no bit error in either, and took 131 s against 43 s.
The coarser step adds about 0.003 UI, on the pessimistic side, so the decks keep 100 ps.

## Model, logic and flow

**Mismatch draws follow the deck's order.** The kit draws each device's mismatch as the
netlist is expanded, so a block deck that puts the DAC ahead of the core gave the replica a
different vref (0.9337 V against 0.9353 V at ff_cold, seed 2). Every deck of the model bench
instantiates rx_open in rx_top's order and then the sampler, as the calibration deck does.
rx_open gained two taps for it (the DAC output and the comparator's signal input), which
rx_top straps to rx_in and rx_out. The model bench's threshold at the reset code then read
13.327 uA at ss_cold sample 3, where the calibration bench's ramp read 13.377 uA (its ramp
delay adds about 0.05 uA), and both calibrations ended on code 35.

**DAC sweep in gmin stepping.** A DC sweep of the code took 13,400 Newton iterations for 64
points (10 s at tt), also with the receiver cut off from the DAC and also in Gray order, so
the DAC's own bias loop caused it. One operating point a code, with the dac bench's node
sets, takes 2.2 s.

**Offset bisection cost.** Nine 5 ns transients of the whole receiver take 2.5 s. A 10 ns
window with the clock edge at 5 ns took 1.1 s a step. The decision is read from the sign of
the StrongARM's latch nodes at 5 ns, because the SR latch lags behind a decision taken
with 0.1 mV.

**Noise at the wrong code.** .noise at the reset code read 108 nA at tt, where the noise
bench at the trimmed code reads 94 nA, because more sinks are on. The model bench measures
the receiver's noise at the code that the model predicts, with the half step on.

**Hidden error line.** ngspice's stderr and stdout shared one log, and a control error
("Option 'singlescale' not possible", from a scale that did not match the currents) landed
in the middle of another line, where a check for lines that begin with "error" missed it.
The bench keeps stderr apart and fails on "error" anywhere, and it deletes the transfer file
before each run, so a stale file cannot stand in.

**Flow hold margin.** With HOLD_SLACK_MARGIN at 0.1 ns the flow repaired nothing and the
worst hold slack was 0.11 ns (a removal check from the reset synchroniser at the fast
corner). At 0.25 ns the flow adds six hold buffers and reads 0.254 ns.

**Tie cell beside the synchroniser.** Synthesis ties the synchroniser's first stage with a
conb_1, which needs one free site on each side (npc.2). The flow configuration pads it
before each legalisation.

**Stray flow output.** The flow's final extraction writes cal_sar.totCap into the folder
that make runs from, which was inside the flow's installation. The flow script runs make
from its own work folder.

**Icarus limits.** In Icarus 13 a `\r` in a string literal is the letter r, `.atoi()` on an
element of a string array and an automatic task with string locals crash vvp, and `inside`,
function output ports and array task ports are refused. The logic bench uses character
codes, a small field parser, static tasks and module-level arrays, and reads its vectors
with $fscanf, which brought the bench from 1.2 s to 0.5 s.

**Yield drawn from independent bit weights.** The first `make yield` drew each bit weight of
the DAC on its own, with the sigma seen over the 40 samples. That gave a threshold yield of
0.978 at ss_cold and a residual sigma of 0.40 uA, against 0.13 uA from the same runs' own
predictions. Every sink copies one reference, so the weights of a sample move together
(7% sigma each, 1.3% and less between them). The fit now draws one LSB and each bit's ratio
to its share of it, and builds the threshold at the reset code from the front end's own
threshold plus the drawn DAC's current at code 32.

**A const plot has no scale.** wrdata from the const plot failed because that plot's scale is
one value long. The dac and model benches give it a code vector as its scale first.

## Revision: receiver core

**Fingers starved at ss_cold.** At ss, 0 C and 1.62 V the thresholds of nfet_01v8 and
pfet_01v8 add up to nearly the whole supply, so the first cut's fingers ran at about 3 uA
per um of nfet and its ac bench read 204 MHz. The fingers now use nfet_01v8_lvt and
pfet_01v8_lvt (P at its shortest length of 0.35 um), which the inverter table puts at
24.6 uA/um at ss_cold and 69.5 uA/um at tt for P/N 2.5. Swapping the devices alone fixed the
bandwidth but left too much gain and too little phase margin. The ac and stability benches
were run at one corner per attempt, on the schematic with the estimated wire loads that the
core then carried inside its sub-blocks:

| attempt | bw_mhz ss_cold / ss_cold_low_r / tt | zt_dbohm tt / ss_cold_low_r | tia_pm_deg ss_cold / tt | la_pm_deg ss_cold / tt |
|---|---|---|---|---|
| lvt devices only, Rf 7 squares w 1, Rf2 6 squares w 1, LA1 of 3 | 1213 / 1153 / 1621 | | 54.6 / 56.0 | |
| Rf 8.5 squares and Rf2 4 squares at the kit's 1.41 um width, LA1 of 3 | 1110 / 1048 / 1539 | 68.8 / 67.2 | 57.6 / 61.7 | at least 70 |
| Rf 10 squares, LA1 of 3 | 1082 / 1038 / 1449 | 70.0 / 68.5 | 57.0 / 61.9 | |
| Rf 10 squares, Rf2 6 squares, LA1 of 2 (the design) | 1087 / 1032 / 1465 | 70.0 / 68.5 | 60.2 / 64.5 | 66.8 / 62.9 |

A longer Rf lowers the TIA's loop gain against the photodiode's pole and buys phase margin,
and the smaller LA1 loads tia_out less. LA1 of two fingers also halves the LA's first gm,
which brings the LA gain back to about 35 dB at tt and 32 dB at ss_cold_low_r, so the chain
loop against rx_out to rx_in coupling keeps its margin. At ff_cold the design reads
1736 MHz, 72.1 deg and 64.9 deg, and the receiver bench at tt draws 5.69 mW and receives
without error.

**Offset with the lvt fingers.** The lvt fingers raise the TIA's gm at the slow corners, so
the same crossover mismatch gives less offset current. A 40-sample calibration run at
ss_cold read an offset sigma (pre_err_ua) of 1.46 uA, against 3.26 uA in the first cut. A
DC probe of the threshold current over 40 samples at ss_cold_low_r read 1.68 uA. The bound
S of the project rows stays at 2.5 uA. In the CI run of commit 918d08b the sigma of
pre_err_ua read 1.69 uA at ss_cold, 1.57 uA at ss_hot and 2.29 uA at ss_cold_low_r, where
the calibration run also carries the DAC's own mismatch at code 32, so that corner keeps
only 0.21 uA to the bound. The mean of thr_err_ua read 0.075, 0.012 and 0.001 uA.

**Mean threshold error after calibration.** The first cut read a mean thr_err_ua of
0.187 uA at ss_cold. The calibration bench reads the threshold where a ramp of 45 uA/us
crosses on rx_out, so the chain's delay from rx_in to rx_out shifts the reading by the ramp
slope times the delay. Two nominal runs at ss_cold with the lvt core, one at 45 uA/us and
one at 15 uA/us, read -0.130 and -0.169 uA, which gives a delay of 1.3 ns and a share of
0.059 uA at the bench's slope. The first cut's chain, about five times slower at ss_cold,
gives most of its 0.187 uA that way. With the lvt core the 40-sample run at ss_cold read a
mean of 0.037 uA. The rest of the spread is the half step's quantisation, uniform over one
step, whose sigma of 0.15 uA matches the 0.144 uA of a 0.5 uA step.

**Ideal capacitors in the drawn core.** LVS refuses ideal elements, so the estimated wire
loads inside tia, la and replica and the 0.2 fF from rx_in to rx_out in rx_core were
removed when the core was drawn. The extraction carries the core's own wiring, and rx_top
keeps the estimates for the nets between blocks.

## Revision: calibration DAC

**Bias that lands in time.** The first cut's 64-unit bias diode settled the 15 pF of sink
gate on nbias with a time constant near 90 ns, and the startup bench read 169 to 263 ns. The
diode was replaced by a loop: a 16-unit cascoded bias sink, fed by one mirror unit on nd,
drives nbias through a native follower, and an lvt pull-down acts only while nbias comes
down from vdd. Each unit shrank from W 1 L 20 to W 0.6 L 12 at the same W/L, so the
overdrive and the compliance stay. The reference amplifier got a wider tail and shorter
loads, its start-up senses vb, and an lvt device pulls pbias up while va is high. The
startup bench run at the five corners read 56.8 to 65.8 ns, the DAC drew 157 to 233 uA,
and the compliance at rx_in (output 1% down) read 0.35 to 0.41 V.

**Second start-up kick at a crossing.** The first `make crossings` run of the new bias read
a settle_ns of 99.9 ns at ff, 0 C, 1.98 V with high resistors, with the reference last. After
the first start-up kick va and vb overshot to 1.5 to 1.85 V, and the amplifier pushed pbias
past its running value. On the way down vb, held through R0 by the eight pnps, stayed above
va, which has little capacitance, so the reference sank until the start-up fired a second
time and rang to about 100 ns. A MIM capacitor of about 50 fF on va keeps va from falling
faster than vb, and the second kick no longer happens. nbias then fell below its running
level from vdd and nd recharged from one mirror unit for about 45 ns, so the pull-down on
nbias was widened from W 4 to W 16. The startup bench at the five corners and the four
crossings then read at most 73.4 ns, and the reference at most 62.8 ns. Rejected trials at
that crossing: 100 or 200 fF on pbias (82 and 93 ns at ss, 85 C with low resistors), a
longer start-up pull-down (112 ns), a weaker or stronger start-up pull-up (103 and 95 ns),
100 fF on vb (it rang for over 750 ns), a pull-up from nbias to nd (88 ns) and a smaller
capacitor on nd (96 ns).

**Ringing of the nbias loop.** The first loop rang at 24 ns with 35 mV on nbias. The bias
sink's drain charge follows its gate (about 25 fF a 12.8 um2 unit), which feeds nbias back
into nd in phase. A series resistor for a zero made it worse. A plain MIM capacitor of
390 fF on nd and the smaller units fixed it, with 48 deg of loop phase margin at ff_cold.

**Cascode bias level.** Fed by a whole mirror unit, the first cut's 0.42 um diode put vcasc
at 1.59 V and lost the compliance, and a 2.1 um diode put the bias sink at the edge of
triode. The diode is W 1.3 L 10.

**Follower load over budget.** A mirror load drew 275 to 345 uA at ss_cold_low_r, over the
300 uA budget, and a short sink raised the noise to 119 nA. The load is a 6.7 kohm resistor.

**Reference amplifier that rang.** A tail of W 6 was 20 ns slower at ss_cold, and a W 8
pair or W 4 L 2 loads rang for over 700 ns at ff_cold. The tail is W 4 with W 2 L 1 loads. A
start-up that preset pbias to a PMOS-diode level held it near 1.43 V for 20 ns longer, so
it was dropped.

**Noise after the change.** The nbias loop has far more bandwidth than the diode, so the
noise bench read 96.1 nA at tt and 91.1 nA at ss_hot, against 75.5 and 79.2 nA in the
first cut and the 200 nA limit.

**Step margin at ss_cold_low_r.** The largest nominal step is at ss_cold_low_r
(0.599 uA). A 40-sample dac run there read 0.565 to 0.741 uA against the 0.75 uA limit,
thinner than at ff_cold (0.529 to 0.699 uA), where the specification's mismatch row runs.
The worst sample has a 7.6 mV amplifier offset that raises the gain by 12%. Units of 9.8
or 12.8 um2 or larger amplifier loads cost 80 to 124 ns of start-up or made the reference
ring, so the units stay at 7.2 um2. After the start-up fix below, the same runs read 0.561
to 0.725 uA at ss_cold_low_r and 0.529 to 0.683 uA at ff_cold.

## Revision: layout and benches

**Row ends of rx_core.** Both rows used to end 0.29 um past a single dummy gate, which left
the outer p gates of the TIA, LA2 and LA3 0.93 um from the end of their diffusion. The kit's
BSIM4 cards move a device's threshold with SA and SB, its distances to the two ends of its
diffusion, and Magic's extraction writes neither, so no bench saw the shift. Every row end
now carries five dummy gates, tied to the rails as before, and the core grew from 39.6 to
49.2 um wide. layout/rx_core.py prints the smallest distance from a receiver gate to its
diffusion edge (3.49 um, at the outer p gates) and exits with an error below 3 um. Rf, Rf2
and the straps keep their places against the fingers. `make layout` then passed with zero
DRC errors in Magic and KLayout and an LVS match of 102 devices, and the extraction still
holds no capacitor from rx_out to rx_in, tia_fb or tia_out. The core bench read as follows
(core_bandwidth in MHz, `signoff run signoff/rx_core.toml`, before the DAC load below).

| layout | tt | ss_cold | ss_cold_low_r | ss_hot | ff_cold |
|---|---|---|---|---|---|
| commit 16a7967, one dummy a row end | 1021.2 | 699.8 | 714.8 | 739.1 | 1191.3 |
| five dummies a row end | 1022.5 | 700.9 | 715.7 | 740.1 | 1193.4 |

**Null shift from the diffusion ends.** The null at rx_in is the DC photocurrent at which
rx_out crosses vref, that is, the input current that balances the core. It is found by
sweeping a current source into rx_in of the extracted core with both feedback straps closed,
in 1 nA steps. tools/stress_null.py runs as a command bench on the extraction that
`signoff sim` makes. It measures SA and SB of every gate in the GDS (poly over diffusion),
pairs each gate with its device in the netlist through the device positions of its own Magic
extraction, writes a copy of the netlist with sa and sb on each of the 100 receiver devices,
and sweeps both netlists. Every device has nf=1, so SD does not apply, and the shorted dummies
are left as they are. The old layout is drawn from the script of commit 16a7967.

| layout | nearest gate to edge | shift at tt | shift at ss_cold_low_r |
|---|---|---|---|
| commit 16a7967, one dummy a row end | 0.93 um | 0.356 uA | 0.511 uA |
| five dummies a row end | 3.49 um | 0.084 uA | 0.124 uA |

Both nulls without sa and sb read 0.000 uA. The run is outside CI. To repeat it, write
build/scratch/stress_new.toml and build/scratch/stress_old.toml as below and run the
commands that follow.

```
# build/scratch/stress_new.toml
include = "signoff/rx_core.toml"

[[bench]]
name = "stress"
command = "python3 tools/stress_null.py --gds build/gds/rx_core.gds"
cell = "rx_core"

# build/scratch/stress_old.toml
include = "signoff/rx_core.limits.toml"

[library]
cells = ["rx_core"]
schematic = "ip/{cell}.sp"
layout = "build/scratch/old/build/gds/{cell}.gds"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "stress"
command = "python3 tools/stress_null.py --gds build/scratch/old/build/gds/rx_core.gds"
cell = "rx_core"

[[cell]]
name = "rx_core"
ports = "rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss"
```

```
make gds
mkdir -p build/scratch/old/layout
git show 16a7967:layout/rx_core.py > build/scratch/old/layout/rx_core.py
python3 build/scratch/old/layout/rx_core.py
signoff sim build/scratch/stress_new.toml stress --corner tt
signoff sim build/scratch/stress_new.toml stress --corner ss_cold_low_r
signoff sim build/scratch/stress_old.toml stress --corner tt
signoff sim build/scratch/stress_old.toml stress --corner ss_cold_low_r
```

**DAC output on the core bench.** The core bench loaded rx_in with the 3 fF DAC wire alone,
while the receiver also hangs the drains of the DAC's output cascodes there.
benches/core_site.inc now writes out the eight cascodes on the DAC output and their sinks in
kit devices, at code 32 with the half step on. The fixed sink, bit 5 and the half step
conduct, and bits 0 to 4 hold their cascode gates low. Two diodes fed by res_high_po from vdd
set nbias and vcasc near the DAC's own levels at tt (0.857 and 1.322 V, against 0.853 and
1.311 V in an operating point of cal_dac at code 32 with rx_in held at 0.85 V). The sinks
then draw 13.1 to 24.0 uA from rx_in, which alone would drive the chain to a rail, so an
operating point first sets the photodiode's mean current to the sinks' current and the core
sits at balance, as it does after calibration. The coupling bench includes the same file, so
the balance is done in the include and not in benches/core.sp. Note that the row's own text
still describes the photodiode as dark. With the load, core_bandwidth read 1009.7, 694.6,
710.4, 731.9 and 1176.2 MHz at tt, ss_cold, ss_cold_low_r, ss_hot and ff_cold (limit 450).
The coupling bench found no capacitor from rx_out to the input nets at any corner, and its
response leaves 10 dB of chain margin up to 0.373 to 0.834 fF of coupling, against 0.370 to
0.827 fF without the load.

**Inductive peaking with the kit's coils.** The kit's coils were tried on the ac bench at
ss_cold, each as a whole coil between its ends with the centre tap open and the substrate
terminal on vss. The bandwidth fell in every case, on the schematic as on the extracted core.

| coil and place | schematic, MHz | extracted core, MHz |
|---|---|---|
| none | 916.1 | 694.6 |
| sky130_fd_pr__ind_05_220 (two halves of 4.96 nH) in series with Rf | 714.1 | 539.6 |
| sky130_fd_pr__ind_03_90 (two halves of 0.76 nH) in series with Rf | 787.0 | 629.2 |
| sky130_fd_pr__ind_05_220 between the photodiode and rx_in | 778.9 | 564.5 |

A coil in series with Rf adds a zero at Rf over L, which for 3.2 kohm and 10 nH lies near
50 GHz, far above the band, while the coil's 54 to 224 fF of substrate capacitance loads
the node that it sits on. Peaking near 1 GHz from Rf would take about 500 nH. The trial ran
on scratch copies under build/scratch/coil that are not kept. ip/rx_top.sp was copied with
the strap from tia_fb to rx_in replaced by the coil (`xcoil tia_fb rx_in coil_ct vss
sky130_fd_pr__ind_05_220`, or ind_03_90), and benches/frontend.inc with the photodiode's
source and 200 fF moved to a node pd_out and the coil from pd_out to rx_in. Copies of
benches/ac.sp include those files. The configuration build/scratch/coil/coil.toml includes
signoff/nahrix.toml, adds
`[spice] include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_05_220.model.spice",
"$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_03_90.model.spice"]`
and lists the three decks as benches ac_rf_ind_05_220, ac_rf_ind_03_90 and ac_pd_ind_05_220.
Each ran as `signoff sim build/scratch/coil/coil.toml BENCH --corner ss_cold`, with and
without `--schematic`, and the plain design as `signoff sim signoff/nahrix.toml ac --corner
ss_cold`.

**Metal enclosure at the rail ends.** Magic and KLayout flagged met1.4 where the last mcon
of each tap row sat at the end of the met1 rail. The rails now run 0.2 um past the rows.

**Resistor heads.** Met1 stopped 0.04 um inside the li of the resistor heads, which left
the outer mcon rows under the 0.06 um enclosure on two adjacent edges (met1.5). The head
met1 runs the whole head.

**Guard crossings.** The grounded ring around the input row and Rf is crossed by the vdd
and vss rails and by la_mid, which leaves over the ring's tap on met2, because LA1 sits
inside the ring with the TIA fingers that it is interdigitated with. No other signal crosses
the ring, and none crosses an rx_in wire.

**la_mid near the input.** The first extraction read 0.26 fF from la_mid to rx_out and
0.74 fF from la_mid to rx_in, both positive loops. la_mid now leaves the ring on its own
track above the p row, which brought them to 0.11 and 0.69 fF. By hand at ff_cold_high_r
their loop peaks are 0.022 and 0.036, about 33 and 29 dB of margin. No row holds them.

**Chain margin of the coupling bench.** The coupling bench reads |Z(f)| from the same
netlist, so the loop is closed while it is measured, and near 10 dB it reads about 1 dB
low, on the safe side. With 0.2 fF added by hand to the schematic, the margin read 8.81 dB
at ff, 0 C, 1.98 V with high resistors, so the 0.2 fF limit alone does not hold the 10 dB
there. In the CI runs of commits 8d394d4 and 918d08b the extracted core holds no
capacitor from rx_out to rx_in, tia_fb or tia_out, and
its response leaves 10 dB at 0.275 fF at that crossing.

**Initial conditions on the extraction.** The startup bench sets LA2's output with .ic,
and the flat extraction names it xla_n2, against xla.n2 in the schematic. ngspice stops on
an initial condition for a node that does not exist, so the bench names the extracted net,
and a run with `--schematic` fails until that line is changed.

**Integration drift in the startup bench.** Trapezoidal steps of 0.5 ns left the DAC
current 1 to 2% off its operating point for hundreds of ns, more than the 0.25 uA that the
landing is read against. The bench uses Gear integration. A `reset` also clears the save
list and every alter, so the saves and the code 32 come after each reset. The first cut's
startup bench held code 0, because the front-end include ties every code source low.

**Slow operating points in the dac bench.** With the first cut's node sets, every
operating point fell back to gmin stepping, and 2 of 40 ff_cold samples landed in a state
with the reference at 43% of its current (lsb_max_ua 0.23). New node sets fit the new
reference, and 40 runs take 1 min 50 s. In the CI run of commit 8d394d4, sample 15 at
ff_cold still fell back at every point and took 17.2 s. The node sets of va and vb moved to
0.9 V and ve2 to 0.85 V, the cold running levels, and no run of the 40 at ff_cold or at
ss_cold_low_r falls back since. The results move within ngspice's default tolerance: the
largest shift, sample 31 at ff_cold, goes from 0.5806 to 0.5607 uA, and a run at reltol
1e-6 reads 0.5608 uA from either node set.

## First cut: receiver core


**Bandwidth at ss_cold.** The ac bench reads 204.3 MHz at ss_cold against the 450 MHz
limit in the CI run, while tt, ss_hot and ff_cold read 1575, 745 and 2267 MHz. The last LA stage is a
plain inverter that drives rx_out. At ss_cold and 1.62 V its devices carry only about 3 uA
per um of nfet at crossover, so its output conductance is small and its pole, gds over the
node capacitance, sits near 200 MHz however wide the stage is made. Attempts, all with the
trim of the ac bench:

| attempt | ss_cold bw_mhz | chain gain at ss_cold |
|---|---|---|
| LA3 of 4 fingers, 50 kohm comparator filter stand-in | 68 | 90.4 dBohm |
| LA3 of 8 fingers, 50 kohm filter (the design) | 202.5, 204.3 after the DAC start-up change | 90.4 dBohm |
| LA3 of 16 fingers | 226 | 90.4 dBohm |
| LA3 with its own 12-square feedback resistor | 857 | 72.4 dBohm |

A feedback output stage reaches the bandwidth but leaves only 5 dB of LA gain at ss_cold,
and the three-stage chain of plain, feedback and plain inverters cannot hold both. The row
stays open. The receiver bench still receives without error at ss_cold (dj_ui 0.058),
because the chain limits and its edges stay fast for large signals.

**Comparator filter loaded rx_out.** With a 5 kohm and 3 pF filter on each comparator
input, the ac bench read 13 MHz at tt, because above the filter corner rx_out saw 5 kohm
to ground against an LA3 output resistance of several kohm. The filter is now 50 kohm and
300 fF (15 ns at tt) and LA3 has 8 fingers. The price is a larger kick at the filter nodes
(11 to 14 mV in common mode, 1.5 to 2.2 mV differential at its peak), which decays over
three time constants before the next decision.

**Start-up of the DAC bias.** The startup bench first read 248 to 365 ns against 100 ns.
The inverters themselves land within about 1 ns, but the TIA input follows the DAC current.
The reference amplifier slewed the PMOS mirror gates with a few uA and rang when it started
from vdd, and the sink bias nbias carries about 15 pF of gate. The amplifier tail was
doubled, its loads were shortened to move the mirror pole above the loop crossover, and the
start-up injector was shortened so that pbias leaves vdd quickly. The reference now lands in
67 to 121 ns, but nbias overshoots to about 1.0 V and decays through the 64-unit diode with
a time constant near 90 ns, so settle_ns reads 115 to 236 ns. The node that lands last is LA2's
output, which amplifies the small error that the settling DAC current leaves at the TIA
input. Three further attempts, all reverted, are recorded here:

| attempt | nbias error at 100 ns, from 0 V and from vdd | why it failed |
|---|---|---|
| boost that lifts nbias from below until a sensor trips | unchanged | the error decays from above |
| loop that regulates the gate line, with class A pull-up and shunt | 0.21 V low, 0.23 V high | neither side can slew 15 pF |
| the same loop with diodes in both directions across its sense node | 39 mV, 0.30 V high | two integrating nodes make the settled loop slow |

A linear buffer fast enough for 15 pF needs about 0.5 mS, which is about 20 uA and more
than the 17 uA left under the 100 uA budget at ff_cold. A push-pull output stage on nbias
remains to be tried, and the row stays open. The pre-cal
ramp of the calibration bench starts at 400 ns for the same reason: when it started at
100 ns, one ss_cold sample crossed while the DAC was still rising and read a pre_err_ua of
-14.3 uA.

**Crossings of the receiver core.** The ac and stability benches were run once outside CI
at three crossings through a scratch configuration with extra corners:

| crossing | zt_dbohm | bw_mhz | tia_pm_deg | la_pm_deg | chain_gm_db |
|---|---|---|---|---|---|
| ss, low resistors, 0 C, 1.62 V | 64.42 | 174.3 | 69.0 | 89.6 | 48.4 |
| ff, high resistors, 85 C, 1.62 V | 68.77 | 1540 | 67.8 | 75.1 | 14.9 |
| ff, low resistors, 85 C, 1.62 V | 66.20 | 1730 | 70.0 | 78.1 | 18.7 |

Slow transistors with low resistors leave the transimpedance only 0.42 dB above its limit.
The low resistance meets the TIA's highest output resistance (its gm is lowest at ss, 0 C),
which subtracts Rout/(1 + A) from Rf. Rf has no more room to shrink.

**Offset at ss_cold.** Over the 40 mismatch samples the threshold error at the reset code
(pre_err_ua) has a sigma of 3.26 uA at ss_cold and 1.99 uA at ss_hot, against the 2 uA of
the plan and the 2.5 uA of the project row offset_sigma. Calibration still brings every
sample within 0.75 uA of the mean photocurrent, and the DAC's span at ss_cold (1.76 to
29.5 uA) still holds 15 uA plus and minus four sigma (1.96 to 28.0 uA), with 0.2 uA to spare
at the low end. Attempts at ss_cold, 40 samples each:

| attempt | offset sigma | side effect |
|---|---|---|
| the design: LA1 of 3 fingers, Rf2 of 6 squares, replica of 1 finger | 3.26 uA | |
| replica of 4 fingers | 3.28 uA | none on the offset, so the replica does not set it |
| LA1 of 6 fingers | 2.27 uA | LA gain 41 dB and peaking 1.4 dB at tt |
| LA1 of 6 fingers, Rf2 of 3 squares | 5.04 uA | LA gain at ss_cold falls to 17 dB, so later stages weigh more |

The row stays open. A larger LA1 needs a smaller LA2 gain to stay within the peaking and
gain budgets, and the last attempt shows that the chain then loses its ss_cold gain.

**Mean threshold error after calibration.** The half step should centre the residual
error, but over 40 samples thr_err_ua has a mean of 0.187 uA at ss_cold and 0.110 uA at
ss_hot. The calibration bench reads the threshold from a ramp of 45 uA/us, so every ns of
delay from the photocurrent to rx_out adds 0.045 uA, and the chain is slowest at ss_cold.
The bias has not been separated from the search itself yet.

## First cut: calibration DAC

**Vgs/R reference at the opposed crossings.** The first reference, a Vgs/R loop, met the
step window at the four corners but not at the crossings: ss transistors with low resistors
at 0 C gave a step of 0.632 uA, and ff transistors with high resistors at 85 C gave
0.359 uA with code_25u at 65.7. It was replaced with a bandgap current reference on
res_high_po and the kit's pnp, which gives steps from 0.410 to 0.587 uA over all twelve
crossings that were run. After the start-up change (see the receiver core), the four opposed crossings
(ss with low resistors at 0 C, ff with high resistors at 85 C, each at 1.62 and 1.98 V)
give steps of 0.414 to 0.588 uA, lsb_max_ua at most 0.596, code_5u at least 4.51 and
code_25u at most 56.44.

**PMOS headroom at 1.62 V.** A long pfet_01v8 needs 1.0 to 1.3 V of Vsg even in weak
inversion, so a PMOS diode stacked on an NMOS Vgs did not fit. The mirror units were
widened to W/L 16 and the mirror gate is driven by the amplifier output.

**False states of the reference.** A start-up device that pulled hard on pbias held the
loop in a wrong state, so it was made long and weak. An amplifier tail mirrored from
pbias latched, so the tail has its own bias. A long nfet with its gate on vdd showed a
model kink at ss and gave a latched state at ss with low resistors, 0 C and 1.62 V, so no
long nfet has its gate on vdd. A sense that compared currents released the start-up in a
state with both pnps off, so the start-up senses va directly.

**Slow operating points.** Without node sets every operating point of the dac bench fell
back to gmin stepping (0.35 s each, 40 s at ss_cold). The bench sets the reference nodes
near their running values, and those lines must follow any change to the reference. Five of
the 40 mismatch samples at ff_cold (4, 9, 15, 19 and 40 in the CI run) still need gmin
stepping at every point and take about 20 s against the 10 s budget. A DC sweep of the code,
which starts each point from the last, did not avoid it. Raising the iteration limits to 500
let Newton land sample 9 in a false state with a step of 22.6 uA, so the limits stay at their
defaults and the gmin-stepped result (0.609 uA) stands.

## First cut: comparator and logic

**Reset code 0 in co-simulation.** The synchronised active-low reset started at 0 in
Verilator, so the falling rst_n made no edge and the code stayed 0. The synchroniser now
drives an active-high internal reset that rst_n sets.

**A comment read as a pragma.** A comment line beginning with the word Verilator raised
BADVLTPRAGMA. The comment was reworded.

**Decision time at ss_cold.** The input pair ran subthreshold at 0.7 V common mode and
took 3.3 ns. It now uses L 0.3 um, where the threshold is lower, and a wider tail. At the
real common mode of ss_cold (0.77 V) the decision takes 1.5 ns.

**Hysteresis from the SR latch.** The latch's input load depends on its state, which gave
a few tenths of a mV of hysteresis and no flip at 0.1 mV at ff_cold. Two minimum inverters
a side now isolate the latch nodes.

**One co-simulation a deck.** The d_cosim shim that ships with ngspice keeps its previous
outputs in a file-scope table, read from its source and not tested, so two instances of
cal_sar_cosim in one deck would corrupt each other. Every deck has one. vlnggen also exits
with 0 when Verilator fails, so the Makefile checks that the library exists.

## First cut: benches and extractors

**Control variables lost between analyses.** Every op in a .control loop opens a new plot,
so vectors set before it vanished. The trim keeps its running values in variables.

**Comparisons read as redirects.** In a `let` line, `>` and `<=` are taken as output
redirection. The decks use gt and le.

**Repeated time rows.** wrdata writes two rows with the same time at some event
breakpoints of the co-simulation, which the record reader rejected. The reader keeps the
last row of a repeated time and still rejects time that goes backwards.

**Run time.** ngspice limits the step to the print step when no maximum is given. The
receiver at 5 ps took 3 min 8 s with a stand-in DAC and the calibration bench at 10 ps
2 min 27 s. The receiver now runs at 100 ps (71 s at tt, dj_ui 0.0093 against 0.0093 at
50 ps) and the calibration bench at 1 ns (31 s at tt, the same figures as at 100 ps).

**Stale device vectors.** In the table sweeps the @m vectors of the kit's devices held a
constant until they were saved explicitly.

**False pfet gm/ID point.** Leakage lifts the pfet's gm/ID to 22 near zero bias. The
summary interpolates only from strong inversion down to the last peak.
