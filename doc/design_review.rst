Design review
=============

The plan of the receiver was reviewed before any design work by readers who had only the
requirements and the plan (R1 to R9). Two further cases came from a second reading of the
plan (S1, S2), four from the review of the revision after the first cut (R10 to R13), nine
from the review of the drawn core (R14 to R22) and four from a reading of the plan's answer
to it (R23 to R26, of which R26 concerns the drawn DAC and is not answered here). Nine
more came from the review of the closed DAC and the tools (R27 to R35) and five from a
reading of the plan's answer to it (R36 to R40, of which R40 concerns the drawn DAC and is
not answered here), and one from a reading of the documents (R41).
Each finding comes with a concrete failing case, and the plan carries every fix. The last
column names the test or run that covers the finding today and says plainly what is not
run yet. "CI" means `signoff run` on signoff/nahrix.toml and signoff/rx_core.toml in
`bash .ci/run`; the README gives the figures of the CI run that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A step window of 0.45 to 0.72 uA with half an LSB of DNL gives a 31-to-32 step of
       1.08 uA at ff_cold. A supply-referred reference moves by 2.1 times between ss_hot and
       ff_cold, and a nominal run never shows DNL.
     - A reference that does not follow the supply, a step of 0.48 uA at tt and 0.40 to
       0.62 uA at every corner, a fixed sink of 4 units (7 units since the step was lowered
       for R23). Each unit has 7.2 um2 of gate
       (W 0.6 L 12), not 12 um2, because the unit's gate area is bounded by the nbias loop.
       The first loop rang with 12.8 um2 units, and later trials of 9.8 and 12.8 um2 units
       took up to 124 ns to start against the 100 ns limit (design notes, section "Revision:
       calibration DAC").
     - The dac bench at every corner in CI (dac_step), the mismatch row at ff_cold
       (40 samples), and the balance codes code_low and code_high at every corner. The dac
       bench at the four crossings of `make crossings`, outside CI (the crossings document).
   * - R2
     - high
     - The gain from rx_in to rx_out is positive and near 60 kohm, so 3 to 4 fF between the
       two nets oscillates at tt.
     - A core laid out in a line from rx_in to rx_out, a grounded guard on rx_in, LA gain
       held near 30 to 36 dB.
     - rx_core is drawn in a line with a grounded guard around the TIA and LA1 row. The
       coupling bench in CI reads the extracted capacitance from rx_out to rx_in and tia_fb
       and to tia_out, and the chain loop's margin, at every corner (see R11). The planted
       fault rx_out_beside_rx_in must fail coupling_input.
   * - R3
     - medium
     - With the cathode on rx_in an optical one reads low at rx_out, and an extractor that
       picks the better polarity hides it.
     - Anode on rx_in, NMOS sinks, an optical one is rx_out high, the search keeps a bit
       while rx_out is above vref.
     - The extractor tests count inverted data as errors, and the receiver bench scores
       one fixed polarity.
   * - R4
     - medium
     - A plain search stops one step short of balance, so the error lies between minus one
       step and zero.
     - A half-step sink switched on by done, the model copying the search exactly, a
       comparator budget at 2.24 sigma, a filter time constant of at most 20 ns at ss_hot.
     - The half step is in cal_dac and driven by done in every transistor run. The project
       row threshold_error_mean holds the mean of thr_err_ua over the 40 calibration runs
       within 0.15 uA at ss_cold, ss_cold_low_r and ss_hot in CI. The first cut's 0.187 uA
       at ss_cold came from the chain's delay on the bench's ramp (see the design notes).
       The model bench copies the search bit for bit and holds its code to the
       transistors' on the 40 calibration samples at ss_cold and at ss_hot (row
       model_agreement: 0 LSB on all 80 in the CI run of commit 383aadb). The logic bench
       runs every vector of the model with done driving the half step of its DAC model, and
       counts a run whose done rises before the last decision or whose residual after done
       differs from the model's (row logic_bench: no failure in the same run). The project
       row residual_centring holds the model's largest residual over 5 to 25 uA within 0.75
       of a step at every corner (0.513 to 0.527 in the same run), and the planted fault
       half_step_full_unit, a half-step sink drawn as a full unit, failed it there.
   * - R5
     - medium
     - The first edge after calibration starts from the threshold and reads 0.19 to
       0.44 UI of jitter that is not data, and the last mid-eye can fall past the run.
     - One PRBS7 period of preamble before 254 scored bits, and a run that ends after the
       last mid-eye.
     - The extractor tests: a record opening from mid level in both polarities gives the
       same DJ, and a record cut before the last mid-eye fails.
   * - R6
     - medium
     - d_cosim starts its outputs at zero and Verilator sees no reset edge at time zero,
       so the reset code appears only at the first clock.
     - rst_n high for 2 ns and then asserted, done bridged to a node, a plain Verilog
       wrapper listed first with one input and one output vector.
     - The logic-only d_cosim test in CI. The Icarus reset test starts from unknown
       registers and counts every output still unknown once rst_n is asserted (row
       logic_reset: none in the CI run of commit 383aadb), and the logic bench checks done
       27 cycles after each release, also after a reset asserted in mid-search (row
       logic_bench, the same run).
   * - R7
     - medium
     - A ramp that misses the threshold voids the run, and a second measure sharing a name
       can keep the first crossing and report a pass after a failed calibration.
     - Ramps of 0 to 35 uA and 0 to 45 uA on unfiltered rx_out against vref, distinct
       measures allowed to fail, thr_ok = 0 on a miss.
     - The calibration bench run at tt on a copy patched to tie the code low, which must
       print thr_ok = 0 with its numbers (CI).
   * - R8
     - medium
     - The CI time left out the 10 uA runs and the fault reruns.
     - Per-run budgets and faults aimed at short benches.
     - Bench times from the CI run and the time of `make test` on two cores
       (`taskset -c 0,1`) are in the README. The planted faults aim at the short dac,
       coupling and logic benches, and the half-step fault at the model bench's five
       nominal runs.
   * - R9
     - low
     - A phase margin of 50 deg gives 18% overshoot, more than the jitter budget assumed.
     - A TIA phase margin budget of at least 60 deg, jitter argued from the receiver run.
     - The ac bench prints peaking_db and the stability bench tia_pm_deg at every corner.
   * - S1
     - medium
     - The DAC step window is worked out only where slow transistors meet high resistors.
       Slow transistors with low resistors raise the largest step, and fast transistors
       with high resistors at 85 C lower full scale.
     - The Vgs/R reference was replaced with a bandgap current reference on res_high_po,
       after the Vgs/R reference gave steps of 0.632 uA and 0.359 uA at the two crossings.
     - The dac bench at twelve crossings, outside CI: steps of 0.410 to 0.587 uA, lsb_max_ua
       at most 0.594, code_5u at least 4.51, code_25u at most 56.98. After the start-up
       change, the four opposed crossings give 0.414 to 0.588 uA.
   * - S2
     - medium
     - No row ties the DAC range to four sigma of the real offset, so a larger offset
       sticks at code 63 with every row met.
     - Project rows on the balance codes at every corner and on the sigma of pre_err_ua over
       the 40 samples, so that 15 uA plus and minus four sigma stays inside the codes. R12
       later moved the codes one step inside the ends and added ss_cold_low_r.
     - The rows dac_range_low, dac_range_high and offset_sigma of the project
       configuration in CI (see R12).
   * - R10
     - high
     - The startup row takes the larger of the inverters' and the DAC reference's landing,
       and the first cut's reference alone reached 1% in 120.9 ns at ss_hot.
     - Budgets from either rail at every corner: the reference within 1% and the summed
       sink current within 0.25 uA by 80 ns, with the DAC at up to 300 uA.
     - The startup bench at all five corners in CI prints inverter_ns, reference_ns and
       dac_ns apart, and settle_ns takes the largest. The noise bench reruns at tt and
       ss_hot after the change.
   * - R11
     - medium
     - On the extracted core the coupling from rx_out to rx_in lies inside rx_core, so a
       probe at the rx_out port reads no loop at all and passes at any coupling.
     - The command bench coupling on rx_core's netlist, with rows of at most 0.2 fF, at most
       0.3 fF and at least 10 dB.
     - The coupling bench at every corner in CI on the extraction, its parser tests in
       pytest, and the crossing ff, 85 C, 1.62 V with high resistors in `make crossings`.
       The clean layout extracts no capacitor between rx_out and the input nets. Since R22
       the margin sums la_mid, LA2's output and rx_out, with no ceiling. The planted layout
       fault must fail coupling_input.
   * - R12
     - medium
     - The offset in current is about 1.4 times larger at ss_cold_low_r than at ss_cold, and
       the 40 runs did not include that corner.
     - offset_sigma and the threshold yield at ss_cold, ss_cold_low_r and ss_hot, with the
       bound S of 2.5 uA, and the balance codes for 15 uA less and plus 4S within 1 to 62.
     - offset_sigma, threshold_error and threshold_error_mean over the 40 calibration runs
       at the three corners, and dac_range_low and dac_range_high at every corner, in CI.
   * - R13
     - low
     - Once drawn, the wire estimates inside rx_core's sub-blocks leave, and no bench
       carries the routes between blocks.
     - Estimated wire loads in rx_top for the nets between blocks and inside cal_dac,
       cal_comp and clk_buf, and the core bench loaded the same way.
     - Every bench of signoff/nahrix.toml runs rx_top's estimates with the extracted core
       in CI, and the core bench of signoff/rx_core.toml uses the same loads.
   * - R14
     - high
     - dac_step_mismatch ran at ff_cold only, while the nominal step is largest at
       ss_cold_low_r (0.599 uA), where 40 samples reached 0.725 uA against 0.75.
     - The row runs at ff_cold and ss_cold_low_r, and the largest step over mismatch is
       held within 0.675 uA at both by a lower step and a smaller gain spread (R23, R25).
     - dac_step_mismatch at ff_cold and ss_cold_low_r (40 samples each) in CI.
   * - R15
     - high
     - model_agreement ran at ss_cold and ss_hot, not at ss_cold_low_r, where the offset
       sigma is largest.
     - The row runs at the three slow corners.
     - model_agreement at ss_cold, ss_cold_low_r and ss_hot (40 samples each) in CI.
   * - R16
     - high
     - cal_dac holds two feedback loops, the reference's error amplifier and the nbias
       follower loop, and no bench showed either one's stability (the nbias loop read
       49.5 deg and 5.6 dB at ff_cold when opened by hand).
     - Both loops open at ports of cal_dac (pbias_drv to pbias, nd_drv to nd), strapped in
       rx_open. The bench dac_loops reads each loop's phase and gain margin by double
       injection. 650 fF on nd and a resistor-fed amplifier tail hold both loops above
       55 deg and 9 dB.
     - The project rows dac_ref_phase_margin, dac_ref_gain_margin, dac_bias_phase_margin and
       dac_bias_gain_margin (at least 45 deg and 6 dB) at every corner in CI, and dac_loops
       at the four crossings of `make crossings`, outside CI.
   * - R17
     - medium
     - The startup bench held code 32, so LA2 ended 12 to 64 mV from vref, and a run stuck
       with the reference off failed only on time.
     - The bench finds the corner's balance code with the trim search first, releases both
       transients there with the half step on, reads LA2 against vref, and reports a run
       that never landed when the two runs end more than 1% apart in sink current or 5 mV
       apart at rx_in, LA2 against vref or vref.
     - startup, startup_end_current and startup_end_voltage at every corner in CI, and the
       planted fault startup_pulldown_missing, which must fail startup.
   * - R18
     - medium
     - Both rows of rx_core ended 0.29 um past one dummy gate, and Magic writes no SA or SB,
       so the stress shift of the null at rx_in (0.36 uA at tt, 0.51 uA at ss_cold_low_r)
       never reached a simulation.
     - Five dummy gates at every row end, so every matched gate is at least 3.49 um from
       its diffusion edge. The layout script prints the smallest distance and stops below
       3 um.
     - `make layout` in CI (through signoff/rx_core.toml), and one run of tools/stress_null.py
       outside CI, which put the drawn SA and SB into a copy of the extraction: 0.084 uA at
       tt and 0.124 uA at ss_cold_low_r (design notes, section "Revision: layout and
       benches").
   * - R19
     - medium
     - The coupling bench passed the schematic netlist, the datasheet marked rows met from
       partial values, its eye opening could not read closed, and the flow script passed
       unconstrained endpoints.
     - Each refuses: the coupling bench needs coupling capacitance between signal nets, the
       datasheet takes a row's status from the sign-off report and marks a row with a
       missing corner or sample incomplete, the eye opening splits the levels by the bits
       that were sent, and the flow fails on unconstrained or unclocked endpoints.
     - pytest (test_coupling, test_datasheet, test_flow), each with a failing input.
   * - R20
     - medium
     - The span rows held at nominal only. Over mismatch the step spread by about 5.5%, and
       one sample's code 63 reached only 23.6 uA.
     - Span rows over the 40 mismatch samples at ss_cold, ss_cold_low_r, ss_hot and ff_cold,
       with the targets of R24.
     - dac_range_low_mismatch and dac_range_high_mismatch at those four corners in CI.
   * - R21
     - low
     - Dropping abs from the model bench's code_error, the 10 uA error rate computed at
       20 uA, the worst error rate taken with min and a yield set to 1.0 all passed pytest.
     - Known-answer tests with unequal values in both orders and a distribution with a
       known yield below 1.
     - pytest (test_model, test_yield). Each slip was tried on a scratch copy and failed a
       test (design notes, section "Revision: benches that must be able to fail").
   * - R22
     - low
     - The chain margin covered rx_out only and printed a 100 dB ceiling, while la_mid
       couples 0.69 fF to rx_in.
     - The margin sums the loops of la_mid, LA2's output and rx_out through each node's own
       transfer and coupling to rx_in and tia_fb, with no ceiling.
     - chain_margin at every corner in CI on the extraction, and test_coupling.
   * - R23
     - high
     - At the landed step the carries' DNL alone used the margin from 0.593 to 0.675 uA, and
       larger units cost the nbias loop its phase margin.
     - The step is lowered by about 16% (0.50 uA at ss_cold_low_r and ff_cold) with a
       17-unit bias sink and a smaller reference spread (R25), and the fixed sink grows to
       7 units so that both nominal span ends stay inside 1 to 62.
     - dac_step_mismatch at ff_cold and ss_cold_low_r, and dac_range_low and dac_range_high
       at every corner, in CI.
   * - R24
     - high
     - Span rows over mismatch with the bound S would count the DAC's own spread twice,
       since the threshold at the reset code already holds it.
     - A project row bounds the front end's own offset (the threshold at the reset code less
       the DAC's code-32 current at the dac_out tap) by S_fe = 1.8 uA, and the span rows over
       mismatch use 15 uA less and plus 4 S_fe.
     - fe_offset_sigma from the model bench's 40 samples at the three slow corners, in CI.
   * - R25
     - high
     - The PMOS mirror and the amplifier's loads carried 45% and 41% of the step's variance,
       so a larger input pair alone could not bring the gain spread to 4%.
     - Source resistors on every mirror unit and on the amplifier's lvt loads lower their
       gm/ID, and the input pair doubles to 16 um2. The step's sigma over the 40 draws fell
       from 5.5% to 2.2% at ss_cold_low_r and 2.6% at ff_cold.
     - dac_step_mismatch and the span rows over mismatch in CI; the step's spread per
       attempt in the design notes, section "Revision: calibration DAC over mismatch".
   * - R27
     - high
     - At 1.62 V the reference's error amplifier had no headroom: pbias at 0.330 V and the
       tail at 0.190 V at ss_cold_low_r, the tail inside triode at every corner, va less vb
       7.39 mV (8.51 mV at ff, 0 C), and the code-32 current 7.6% higher at 1.98 V (8.2% at
       ff, 0 C). No corner ran slow devices at 1.98 V, where the largest step over the draws
       reached 0.687 uA.
     - Degenerated lvt mirror units (0.90 V of source-gate voltage and drop at ss_cold, against
       1.29 V), a tail fed by two units into a W/L 48 diode, full-unit loads, a W/L 16 pair
       and a 25 kohm base resistor. pbias sits at 0.70 V or more at 1.62 V, every device of
       the amplifier keeps at least 58 mV beyond saturation, and the error is at most 0.18
       mV.
     - dac_supply (at most 0.17% in the design notes' run) and dac_ref_error at every corner, and
       dac_step_high_supply, in CI; the margins of every amplifier device at every corner
       and both supply ends from the dac_margins bench, recorded in the design notes,
       section "Revision: reference over supply" (design runs, not in CI).
   * - R28
     - high
     - The slew aid conducted in operation whenever pbias ran low: 302 nA at ss_cold_low_r
       and 379 nA at ff, 0 C, at 1.62 V, against the 8 nA that its comment gave.
     - pbias now runs 0.36 V or more above its former level at 1.62 V, so the slew aid's
       gate-source voltage stays below its threshold at balance. Its comment gives the new
       figure.
     - The slew aid's current at balance (at most 2.1 pA) at every corner and crossing and both
       supply ends in the design notes, from the dac_margins bench; startup at every corner
       in CI.
   * - R29
     - low
     - The cascode feed xpc kept 0.080 V of source-drain against 0.144 V of saturation at
       ss, 1.62 V, 85 C and low resistors.
     - xpc has no source resistor, the cascode diode is W1.5 L10 and every cascode is twice as
       wide, so vcasc sits lower while every sink keeps at least 64 mV. xpc keeps 68 mV
       there.
     - dac_margins at ss_hot_low_r in the design notes; the dac bench at ss_hot_low_r and at
       ss_cold_low_r_high_vdd (slow devices, 1.98 V, 0 C, low resistors) in `make
       crossings`.
   * - R30
     - medium
     - The datasheet decoded the eye with the PRBS generator's default start state, so a 2.5
       Gb/s record made with seed 0x35 read an opening of -910 mV and 128 errors.
     - The eye is decoded with the seed, UI and start that the run's stimulus.txt names.
     - pytest test_eye_is_decoded_with_the_seed_of_its_stimulus and
       test_eye_without_its_stimulus_fails.
   * - R31
     - medium
     - The datasheet accepted a `signoff sim` run that exited 1, and its calibration caption
       took the code at the record's end without checking that done rose.
     - Any exit status but 0 stops the datasheet with the run's log named. The caption takes
       the code at done's rising edge and refuses a record where done never rises.
     - pytest test_plot_run_that_exits_1_stops_the_datasheet,
       test_failed_plot_run_is_not_reused, test_calibration_code_at_the_done_edge and
       test_calibration_without_a_done_edge_fails.
   * - R32
     - low
     - The datasheet labelled every model row as run on the extracted core, whatever the
       report said was extracted.
     - Each row's source names the cells that the sign-off report gives as extracted, among
       those that its bench held.
     - pytest test_sources_with_rx_core_as_a_schematic,
       test_sources_follow_the_cells_of_each_bench and
       test_netlist_against_the_report_fails.
   * - R33
     - medium
     - The flow script printed a warning outside check_setup and passed, so a SPEF that
       OpenROAD failed to read or annotate left slack that looked met.
     - The timing script prints OpenSTA's annotation report, and the flow fails on every
       warning outside a named list (empty today, since neither corner's log holds one) and
       on every driver with a load but no parasitics.
     - pytest test_spef_warning_fails, test_warning_anywhere_outside_check_setup_fails,
       test_unannotated_driver_fails and test_partly_annotated_driver_fails; the flow bench
       in CI.
   * - R34
     - low
     - The coupling bench read a net's capacitors by its exact name, so in an extraction
       with resistance the pieces NET__n would read 0 fF.
     - It refuses a netlist that splits a listed net into pieces.
     - pytest test_net_in_pieces_is_refused and
       test_piece_inside_a_placed_subcircuit_is_refused.
   * - R35
     - low
     - `make yield --reuse` named the current commit for older runs, the datasheet's UI
       column was typed, the receiver's post script accepted done before the reset's
       release, and the crossings page said "met on the schematic" of an extracted core and
       was written from a changed tree.
     - The yield names the commit recorded beside the runs, the UI is read from each run's
       stimulus.txt, done before 300 ns fails, and the crossings page names each run's
       netlists and is written only from a committed tree.
     - pytest test_reuse_names_the_commit_of_the_runs,
       test_reuse_without_a_readable_commit_fails, test_rate_table_reads_the_ui_of_each_run,
       test_done_before_reset_release_fails, test_page_names_the_netlists_and_the_commit and
       test_runner_refuses_a_changed_tree_before_any_run; the crossings page rewritten by
       `make crossings`.
   * - R36
     - high
     - A flat reference lifts the 1.62 V current to the 1.98 V one, so the largest step over
       the draws would reach about 0.69 uA at both supply ends.
     - The bias sink has 18 units in place of 17, which lowers the step by 5.5%.
     - dac_step_mismatch, dac_step_high_supply and the span rows over mismatch in CI (0.624
       and 0.625 uA at ss_cold_low_r at 1.62 and 1.98 V in the design notes' run).
   * - R37
     - medium
     - A step row at 1.98 V held to the locked 0.75 uA would pass the unrepaired 0.687 uA
       and gate luck on the drawn DAC's new draws.
     - The row holds the plan's 0.675 uA, and the design notes give the mean and sigma of
       the largest step over the draws at both supply ends.
     - dac_step_high_supply at 0.675 uA in CI; design notes, section "Revision: reference
       over supply".
   * - R38
     - high
     - Re-sizing the pair alone could not give xin2 and the tail 50 mV each, because the
       tail sat inside triode and both shared the room under pbias.
     - The whole stack is budgeted: pbias rises by 0.36 V or more at 1.62 V through the lvt mirror,
       the tail is W/L 48, the pair W/L 16, and vbase rises by about 35 mV. The tail keeps
       58 mV at ss, 85 C, low resistors, its worst point. The tail of two units needed 100
       fF on pbias to keep the reference loop's margin and the start-up at the crossings.
     - The margins table in the design notes; dac_ref_phase_margin, dac_ref_gain_margin,
       dac_bias_phase_margin, dac_bias_gain_margin and startup at every corner in CI.
   * - R39
     - medium
     - At the hot corners the error missed 2 mV at 1.98 V (2.44 and 2.81 mV), a systematic
       offset of (ld less pbias) over a gain of about 125.
     - The loads are mirror units at one unit's current each, so ld sits 3 to 22 mV above pbias at
       every corner, crossing and supply end.
     - dac_ref_error, the larger of the two supply ends, at every corner in CI.
   * - R41
     - medium
     - With the cathode on a bond-wired vdd, clock-edge ringing reaches rx_in and data is lost.
     - The README and the datasheet name the ideal supply and the cathode's own bias.
     - Documents only. No bench models a supply path.
