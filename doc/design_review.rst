Design review findings
======================

The table below holds the findings of the design review of the architecture
(R1 to R12), the cases of the second review of the plan that held for it
(S1 to S5), the findings of its second round that this release covers (R13 to R17), the findings of its third round on staged drivers (R18 to R22), and the findings of the project's own runs (F1 to F20). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A part that is not built
yet is named as such and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_comp from the schematic netlist is about half the kit Liberty's PAD
       capacitance, and every own check uses the same netlist.
     - high
     - The models are characterised and played back on the C-only
       extraction of the kit layout by Magic (``decks/extract_c.tcl``),
       because the kit's own delays and transitions agree with it (median
       5.4% at tt in the strong mode) and not with the schematic (32.5%,
       every value short). The kit Liberty's PAD capacitance is a separate
       figure that the kit's own smallest-load delays do not follow: the
       extraction gives about 2.0 pF against 1.117 pF at tt, so
       kit_ccomp_error_pct is printed with that reason and bounds nothing,
       and the comparison with the kit moves to its timing tables.
     - The comparison table of the architecture, section 2.4; the
       ``playback`` bench at every corner in CI (kit_ccomp_error_pct
       printed); ``tests/junction_cap.rs`` (one drain's junction against the
       kit's model parameters); the kit point of ``oblique-trace pad`` at tt
       (method section 2.4); kit_median_error_pct at tt and ss in the
       ``playback`` bench (method section 7.4).
   * - R2
     - Vio-referenced tables of a fixed pad sweep have no common voltage
       column over the corners.
     - high
     - Each corner is swept from Vio - 7.2 V to 7.2 V, and every table is cut
       to -3.6 V to 7.2 V in its own reference.
     - Unit tests of ``iv::split`` (range covered in both references, short
       sweep rejected); rule-check tests of end rows in every column and of a
       column of NA in a model with corners (``corner-columns``); the
       decimation test of three columns whose knees differ; both written
       files passing ``oblique-trace check`` in CI.
   * - R3
     - C_comp written by corner breaks the min, typ, max order.
     - high
     - Min holds the least and max the greatest value, and a fixed comment
       line names each column's corner. Verification reads that line and
       fails without it.
     - Parser tests of the comment line and of a file without it; rule-check
       tests of C_comp order in both directions, of min above max and of a
       corner named twice; ``verify::ccomp_of``; ccomp_error_pct at ss, ff
       and ff_m55 in CI. On the extraction ss gives the greatest C_comp and ff the
       least, so the corner line reads min=ff max=ss (min=ss max=ff on the
       schematic netlist).
   * - R4
     - A clamp table held only above Vio is extrapolated down to 0 V.
     - medium
     - Both clamp tables span the whole range, zero beyond the split at Vio.
     - ``iv::split`` tests (sum equals the driver-off current, split point at
       Vio); the hand check of a linear driver with diode-law clamps;
       iv_local_error_pct at tt.
   * - R5
     - A 2% of peak bound keeps no row in the clamp knee.
     - medium to high
     - Decimation under a local bound and iv_local_error_pct from -1 V to
       Vio + 1 V. The bound was tightened by F1.
     - Decimation test on a synthetic diode knee; iv_local_error_pct at tt.
   * - R6
     - rank_agrees cannot fail with the CI sample of the plan.
     - medium
     - gpio_weak joins the sample at tt in a file of its own with
       gpio_strong, pull-ups are ranked, loadline_error_pct bounds each
       current, and rank_agrees is 0 where a table meets no load line.
     - The [[spec]] rows loadline_error_pct and rank_agrees at tt; the
       ``loadline`` unit tests (a reversal and a separated pair tied in the
       file, in both orders). The swap_mode_tables fault is caught by the
       characteriser's rule check (schedule-sum and waveform-ends) before
       the ranking reads the file, because gpio_strong is staged (method
       section 7.6).
   * - R7
     - The kit's ss and ff library sections carry nominal resistors.
     - medium
     - Each corner's model lines are built from the section's include files
       with the corner's res and cap files swapped in, listed in [Source], and
       the playback bench fails when they differ from the header's.
     - ``corners`` unit tests (high files swapped in, typ files kept, missing
       section fails); the model-line comparison in the ``playback`` bench at
       every corner of CI.
   * - R8
     - Open-drain and open-source models have a zero [Ramp] swing and a zero
       determinant.
     - high
     - Fixtures to the undriven rail, a single coefficient by least squares,
       and an absolute determinant floor.
     - Not built yet (``brief:mode_open_drain``, ``brief:mode_open_source``).
   * - R9
     - cargo fails with an empty HOME.
     - high
     - ``.ci/run`` sets RUSTUP_HOME, keeps CARGO_HOME outside the clone, and
       builds tests in the release profile.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R10
     - Faults re-run every transistor deck when the reference package comes
       from the file under test.
     - high
     - Results are cached by content; a fault's build rewrites the file from
       the cache, and the bench's transistor runs are cache hits. The package
       of the reference nets comes from ``config/package.toml`` by corner,
       never from the file.
     - The CI run time of ``signoff run`` with three faults, whose transistor
       net runs are cache hits; ``nets`` and ``config`` unit tests of the
       package column.
   * - R11
     - Verification and characterisation budgets were undercounted.
     - medium
     - One circuit load per job with points set by ``alter``; transient step
       limits and windows bounded by count; a settle check on the last sample.
     - The C_comp ramp of the ``playback`` bench fails when its last sample
       has not settled; every waveform and net run fails when its pad or far
       end moves by more than 0.1% of its swing over the last 5% of its
       window (``waveform`` and ``timing`` unit tests); windows from the
       Elmore delay and flight time of each load, steps bounded by count
       (``nets`` unit tests); the CI wall time.
   * - R12
     - Most committed models would never be played back.
     - high
     - ``make models`` plays back every model at every corner.
     - ``make models`` plays back both committed files on all seven nets
       at every corner through ``signoff run --only spec``; it does not end
       with a whole ``signoff run`` on the committed files yet
       (``brief:make_models_signoff``).
   * - R13
     - The CI sample cannot run on the extraction within 60 minutes.
     - high
     - The sample was measured on the full extraction first, whose edge runs
       into 50 ohm to Vio did not end (F14). The coupling reduction of the
       architecture, section 2.4, is applied (method section 2.4), each
       corner loads the pad once for each deck in the characteriser and in
       the bench, and the input model's net and open_30cm move from CI to
       ``make models``.
     - The wall time of ``.ci/run`` on the default jobs and on two, and the
       load and analysis seconds of each job on the schematic, the full and
       the reduced extraction (``reports/extraction.md``, section 4).
   * - R14
     - The model would be fitted on one extraction and judged on another.
     - high
     - The bench is handed the characteriser's own extraction through the
       [[cell]] key ``netlist``, prepared as the characteriser prepares it.
       [Source] names the netlist with its SHA-256, and the bench fails on
       any other netlist. The extraction of ``signoff run`` is measured
       beside it once by the pad bench in ``make models``.
     - ``verify`` unit tests (a file made on the schematic against the
       extraction and the reverse, a netlist one byte longer, a [Source]
       without a hash); the cross-check table of method section 2.5 (within
       0.3% on C_comp, one edge and one kit point at tt).
   * - R15
     - Open-drain and open-source models cannot be compared with
       combinational arcs. In the kit Liberty DM = 100 and 101 have only
       three-state enable and disable arcs, made with a 1 kohm pull
       (three_state_pullup_res), and the disable transition is a scalar 0,
       so playback into a bare capacitor gives no crossing.
     - high
     - The kit bench reads only combinational, positive-unate OUT to PAD
       arcs and fails on any other, and it refuses an open-drain or
       open-source model by name. When those models are built, the bench
       will play them back with the kit's 1 kohm pull to the rail that the
       driver does not drive, take the median over the 14 values of the
       enable arc (delay and transition at seven loads), and leave the
       disable tables out with that reason.
     - Not built yet: the pending rows of both modes. The reader's unit test
       that DM = 100 of the kit's tt view has no combinational arc.
   * - R16
     - The mid_term threshold sits on the shelf that the fixtures are meant
       to fit. Into 50 ohm to Vio/2 the pad holds near 1.5 V while both
       sides are off, beside the midway threshold, so a small error of the
       shelf moves the crossing by the whole shelf.
     - medium
     - A study on the extraction (method section 5.1) found the shelf placed
       within 9 mV by the ground and Vio pair, and the miss in the descent
       after it: the staged pull-down has another I-V shape than
       [Pulldown] scaled by one number, and the pair samples it at one pad
       voltage. The falling edge writes 100 ohm to Vio/2 (a factor of two
       from mid_term) and 25 ohm to Vio after the pair, and Ku and Kd are
       fitted by least squares weighted by R_fixture over all four; the
       rising edge keeps the pair, which holds mid_term there. The set was
       chosen from 93 by playing the model into the line nets at the die
       (method section 5.1). Every extra fixture must differ from every net
       by a factor of two in R or Vio/4 in V. Crossings are also timed at the file's Vinl and Vinh, and the
       worst is taken. The pair is played back alone as
       pair_crossing_ratio, and the [Notes] name it for a simulator that
       reads two waveforms.
     - crossing_ratio (three thresholds) and pair_crossing_ratio on mid_term
       at every corner in CI and in ``make models``
       (``reports/extraction.md``); the ``fixtures``, ``kukd`` and
       ``crossing`` unit tests.
   * - R17
     - Resistive models may not fit their clamp tables in 100 rows.
     - medium
     - Not changed, as the review states: the floor of each model's bound
       is that of its own driver. The decimation keeps the fewest rows that
       meet the bound for all three columns at once (a shortest path over
       the swept points), so a model is left out only when no choice of
       rows can hold it, and it is listed with the rows it needs.
     - ``decimate`` unit tests (the minimum where the forward pass takes one
       row more); ``tests/row_counts.rs`` (every table of the models in both
       committed files within 100 rows, and never more rows than the forward
       pass), on every model of both committed files. The characterisation
       of ``make models`` of 2026-12-21 measured the rows of the resistive
       modes: the [GND Clamp] of gpio_weak, gpio_pullup and gpio_pulldown
       needs 127 rows over tt, ss and ff and 129 over tt, ss and ff_m55, so
       all three are left out of both files and named in their [Notes]
       with those counts (``reports/drive_modes.md``).
   * - R18
     - Stages of one I-V shape make the joint solve singular: PD_H[2],
       PD_H[3] and PD_H[4] drive copies of one unit transistor.
     - high
     - A stage is the set of legs whose tables are proportional within the
       local bound, so the unit legs form one stage and the legs behind the
       poly resistor another (``config/modes.toml``, method section 5.2). No
       coefficient is solved across stages, and the rule check refuses two
       stages with proportional tables.
     - The ``schedule-shapes`` rule tests (two proportional stage tables
       fail in both orders, one of another shape passes); the leg
       proportionality of ``oblique-trace study`` at four corners (method
       section 5.2).
   * - R19
     - Dropping the far-end slew bound on every edge hides a known
       regression of the rising edge.
     - high
     - far_slew_ratio is split by edge. far_slew_rise_ratio is a [[spec]]
       row of ``signoff/gpio.toml`` with a bound of 1, and
       far_slew_fall_ratio is printed with its reason (the unit pull-down
       legs switch later into lighter loads).
     - The far_slew_rise_ratio row of ``signoff run`` at every corner in CI
       and in ``make models``; the ``timing`` unit tests of the split.
   * - R20
     - A simulator that does not read [Driver Schedule] plays the top-level
       model alone, whose error no figure reported.
     - high
     - The top-level model stays complete (whole-driver tables, the ground
       and Vio pair, [Ramp]). The bench plays it alone and prints
       unscheduled_crossing_ratio, and [Notes] state it.
     - unscheduled_crossing_ratio in the bench log of CI and ``make
       models``; the ``timing`` test that the unscheduled deck equals the
       deck of the model without its schedule; the writer test of the
       [Notes] lines (``staged_notes``).
   * - R21
     - rank_agrees cannot catch swap_mode_tables on a staged mode.
     - medium
     - Modes are ranked by their top-level tables, and the stage-sum rule
       of the rule check fails first on a staged mode whose top-level
       table is exchanged.
     - The ``schedule-sum`` rule tests (a sum just past the local bound
       fails, one just inside passes, in both orders); the swap_mode_tables
       fault of ``signoff/gpio.toml``, which the characteriser's rule check
       catches by schedule-sum in CI.
   * - R22
     - Zero schedule delays put every stage's [Ramp] at the trigger.
     - medium
     - Each stage's on-delay is the time its own waveforms leave their
       initial level by 0.1% of their swing, its tables start there, and
       the playback adds the delay once.
     - The two-stage hand check of ``tests/hand_check.rs`` (the staged
       playback within 1 mV of the closed form, the stages exchanged or a
       delay counted twice more than 10 mV off); the
       ``schedule_delay_twice`` fault of ``signoff/gpio.toml``.
   * - S1
     - Open-drain and open-source models get a timing load at Vmeas, which
       they never cross.
     - high
     - Open-drain models take Vref = Vio and open-source models Vref = 0, with
       Rref such that both end levels straddle Vmeas, and the rule check
       tests that they do.
     - Not built yet; the rule is in the pending rows of both modes.
   * - S2
     - A cache key without the altered values returns one mode's result for
       another.
     - high
     - The key holds every alter of the point, and every alter is applied
       before each uncached analysis.
     - ``cache::tests::key_holds_every_alter``; ``Session::run`` applies the
       full alter list of each point.
   * - S3
     - Sign-off rows judge only the CI sample, so a bad committed model ships.
     - high
     - ``make models`` ends with ``signoff run`` on the complete committed
       files, and a release needs its SIGNOFF PASS.
     - Not built yet (``brief:make_models_signoff``).
   * - S4
     - A single midpoint crossing passes a wrong edge rate and overshoot.
     - medium
     - far_slew_rise_ratio and far_slew_fall_ratio (far-end 20 to 80% time
       in the form of crossing_ratio) and overshoot_error_pct (in % of Vio) against the transistor run,
       and crossings at Vinl and Vinh beside the midway threshold. The
       crossing allowance stays 5% of the time from OUT's crossing.
     - Both figures are printed by the ``playback`` bench at every corner
       (``crossing`` and ``timing`` unit tests). far_slew_rise_ratio is
       held to 1 by the locked specification. far_slew_fall_ratio is
       printed without a bound: the die-pad study of method section 5.1
       found the late pull-down gate switching later into lighter loads,
       which time-only Ku and Kd cannot follow, and no fixture set of eight
       that held the falling edge into 83 ohm to Vio within 5%.
   * - S5
     - Vinl and Vinh are written with no check.
     - medium
     - A hand check of the threshold extraction on an ideal hysteresis buffer
       whose unequal trip points differ at each corner, and a sense check that
       fails on exchanged sweeps or an inverted output.
     - ``thresholds`` unit tests; the hand-check pad's trips in
       ``tests/hand_check.rs``.
   * - F1
     - A decimation floor of 0.5% of the driver peak allows a local error of
       50% where the current is 1% of the peak; the first ``signoff run`` at
       tt on 2026-12-19 gave iv_local_error_pct = 46.4.
     - high
     - Each row is bound at 0.5% of max(abs(I), 1% of the driver peak), the form
       of iv_local_error_pct with a quarter of its bound.
     - iv_local_error_pct at tt in the ``playback`` bench.
   * - F2
     - C_comp from AC at 21 bias points misses the charge of internal state
       changes along the swing: 0.5957 pF against 0.6153 pF by a rising
       ramp at tt, ccomp_error_pct 3.18 (``signoff run`` of 2026-12-19).
     - high
     - C_comp is the charge of a slow falling ramp less the DC current; the
       verification keeps its rising ramp and its own code.
     - ccomp_error_pct at tt; the 2 pF hand checks.
   * - F3
     - On the extraction that ``signoff run`` hands the bench, the first point
       of the driver-low sweep (pad at -3.895 V) did not converge: gmin and
       source stepping failed. ngspice 45 then solved a transient operating
       point at the source's DC value of 0 V and reported it as the sweep's
       first point (-31.2 uA in place of 4.06 A).
     - high
     - The bias deck sets ``rshunt = 1e12``, which converged the same sweep
       at its first point (4.06088 A, against 4.060881 A on the project's own
       extraction). A source stepping failure still fails the point, with or
       without the transient operating point after it.
     - The ``playback`` bench at tt on signoff's extraction (2026-12-19);
       ``session`` unit test of failure lines.
   * - F4
     - Ku and Kd solved from two fixture waveforms that were decimated on
       their own time columns were off the hand pad's known ramp after the
       edge by 0.081 with a three-point dV/dt at the rows, and by 0.107 at
       the middles of the merged intervals (hand check runs with 10 ns
       windows and 5 ps steps).
     - high
     - The two fixtures of an edge share one decimated time column, and the
       solver works at the middle of each interval, where both waveforms are
       straight and dV/dt is the slope of the written table.
     - ``tests/hand_check.rs`` (0.0035 off the interval means, 0.025 in the
       intervals that hold a corner of the ramp); ``waveform`` unit tests of
       the shared column.
   * - F5
     - The kit pad reaches about 80% of its swing into 50 ohm within 5 ns and
       the rest with a time constant near 20 ns, so a 10 ns window failed the
       settle check of the first waveform run.
     - medium
     - Windows start from an allowance of 150 ns, raised to 300 ns by F9,
       with at most 20000 steps.
     - The settle check of every waveform and net run at every corner.
   * - F6
     - On mid_term the kit pad falls with a shelf near 1.5 V, close to the
       midway threshold, and the model of the two-fixture Ku and Kd crosses
       early. The study of method section 5.1 found the shelf's height right
       within 9 mV and the model leaving it early, because the staged
       pull-down has another I-V shape than [Pulldown] scaled by one number.
     - medium
     - Two more fixtures on the falling edge (100 ohm to Vio/2, 25 ohm to
       Vio) and a weighted least-squares fit of Ku and Kd over all four
       (R16, method section 5.1).
     - mid_term in the CI sample at every corner; ``make models`` (all five
       nets, ``reports/extraction.md``, section 9).
   * - F7
     - With the end-level rule of the waveforms, the characteriser's own rule
       check refuses the files of the planted faults sign_flip and
       pullup_absolute, so their builds fail before the playback bench can
       judge iv_error_pct, and ``signoff`` counts a failed build as no catch.
     - medium
     - The two [[fault]] entries run ``make ci-models`` as their command and
       expect the rule name waveform-ends in its output. iv_error_pct against
       a flipped sign and a factor of 2 stays in the ``figures`` unit tests.
     - The faults check of ``signoff run`` in CI.
   * - F8
     - The falling DC sweep of the input thresholds from Vio did not converge
       at ff_m55 (gmin and source stepping failed near the trip point,
       ``oblique-trace characterise --config config/ci.toml`` of 2026-12-20).
     - high
     - The falling trip point is read from a transient ramp of the pad from
       Vio to 0 V in 2 us at 2 ns steps, which converges at every step; where
       the DC sweep converged, the C_comp ramp lay within one 10 mV step of it
       (method section 6).
     - ``flow`` unit test of the ramp's falling part; the thresholds of every
       corner in CI.
   * - F9
     - The ss corner relaxes with a time constant near 40 ns, so the falling
       edge into 50 ohm to Vio still moved by 2.6 mV over the last 5% of a
       150 ns window, against a bound of 2.0 mV.
     - medium
     - The allowance is 300 ns. Each edge runs twice: a fast run of 20 ns at a
       uniform 20 ps step with ngspice's default error control, and a full run
       at tightened control with a 1 ns limit, joined at 20 ns where they must
       agree within 0.1% of the swing (method section 5).
     - The settle check of every edge and net run at every corner; the
       ``waveform`` unit test of the join; the step rule comparison of method
       section 5; ``tests/hand_check.rs`` (Ku and Kd within 0.0035 of the
       known ramp).
   * - F10
     - With a 10 mV sweep, iv_local_error_pct at the driver-off state was 2.03
       at ff and 2.32 at ff_m55, near -0.445 V, where the clamp current grows
       by half with every 10 mV and a straight line between swept points
       misses it by about 2% (``signoff run`` of 2026-12-20).
     - high
     - The characteriser sweeps at 5 mV, and the bench's points lie midway
       between its swept points.
     - iv_local_error_pct at ff and ff_m55 in CI.
   * - F11
     - The trapezoidal steps of the C_comp hold ring the capacitive current by
       a few nA from one sample to the next, so the settle check on the last
       sample failed the bench's ramp at ss (5.69 nA against 8.65 nA DC, bound
       1.83 nA) while the mean had settled to 8.66 nA.
     - medium
     - Both settle checks of C_comp take the mean current over the last 5% of
       the hold.
     - ``ccomp`` unit test of a ringing and a drifting current; ccomp_error_pct
       at every corner in CI.
   * - F12
     - Three clamp knees at 25, 100 and -55 C do not fit in 100 rows under
       the local bound at a 5 mV sweep: the [POWER Clamp] of gpio_strong with
       tt, ss and ff_m55 needs 101 rows, both by a greedy pass and by the
       fewest-row decimation.
     - medium
     - The decimation keeps the fewest rows that hold the bound (slope
       windows, checked point by point), and a model whose table still
       needs more than 100 rows is left out of that file and named in its
       [Notes]; gpio_strong was left out of ``sky130_gpio_m55.ibs`` on the
       schematic netlist. On the extraction its tables with tt, ss and
       ff_m55 need at most 99 rows, and the file holds it.
     - ``decimate`` unit tests (fewest rows against a greedy pass, the row
       limit error); ``flow`` unit test of the reason; the row counts of
       ``sky130_gpio_m55.ibs`` from ``make models`` (method section 10).
   * - F13
     - A full transient of each net over the 300 ns window was too slow for
       CI: one edge of open_30cm took 390 to 520 s at the default error
       control, because the unterminated line rings for the whole window,
       and one edge through series_10cm took 490 s at tightened control
       (``signoff run`` of 2026-12-20).
     - medium
     - The crossing comes from a fast run of 20 ns plus four Elmore delays and
       four flights at a uniform 20 ps step, and the final level from the
       operating point at the final drive; a fast run that ends before the
       crossing fails.
     - ``timing`` unit tests (threshold from the fast run's start and the
       final level, a short fast run, a final level of many values); the CI
       wall time.

   * - F14
     - On the full extraction the full edge run into 50 ohm to Vio (300 ns
       at tightened error control and a 1 ns limit) did not end: in a CI
       sample of 2026-12-20 it was still running at every corner and edge
       after 17 to 59 minutes, when the run was stopped, while the run into
       50 ohm to ground had taken 75 to 245 s. Alone at tt the first 120 ns took 312.6 s and 918
       steps on the full extraction, and 35.4 s and 573 steps on the
       reduced one.
     - high
     - Capacitors below 1 fF are lumped to ground at both nodes (method
       section 2.4), with the effect on C_comp, one edge and one kit point
       measured and written in [Notes].
     - ``extract`` unit tests (every node keeps its total, a capacitor at
       the threshold is kept, garbled capacitors fail); the reduction table
       of method section 2.4; the CI wall time.
   * - F15
     - Magic writes the capacitors of the extraction in an order that
       changes from run to run, so two extractions of one layout had
       different SHA-256 and cache keys, and their nodes were numbered in
       another order (C_comp 1.9960 and 1.9963 pF at tt on two orders of
       the full extraction).
     - medium
     - The capacitor lines are written in one canonical order and named
       C0 onwards.
     - ``extract`` unit test of a shuffled netlist; two extractions of the
       kit layout on 2026-12-20 with the same SHA-256.
   * - F16
     - In the review draw of seed 20261221 the transistor pad's fast run of
       gpio_strong falling into a series-terminated line (27 ohm, a 38 cm
       ladder of 63 ohm, 5.8 pF) at ff_m55 did not end within the bench's
       60 minutes, so the bench named no cause and printed no figure of that
       corner. Nothing bounded the time points that ngspice took. In the
       study at ff of ``reports/transient_count.md`` the same point crawled
       before OUT switched, with its step cut eightfold at almost every
       point while the pad rested at Vio: 1570 accepted points and 1010 s
       for the first nanosecond.
     - high
     - Every transient ends by a count of its accepted time points (ten
       times its nominal steps, at most 200000), and a halted point fails
       with a line that names the run, the limit, the count and the time
       reached; the bench withholds that item's figures. The decks set
       abstol to 100 pA, at which Newton's current test passes the
       round-off of the resting pad (method section 7.5). The count does
       not bound a run whose steps are rejected one after another, which
       stands on ``signoff/pending`` (``brief:rejected_steps``).
     - ``count`` unit tests (the limit just inside and past, the ceiling,
       garbled transients); ``tests/transient_count.rs`` (a limit equal to
       the count passes, one less halts, a stiff deck halts, the next run
       gives the same vectors); ``tests/worker_count.rs`` (a bench job
       withholds the halted point and runs the next, a characterisation job
       fails, no cache entry and no process is left, the study tool counts
       the same points); ``make draws`` on the case at all four corners
       (``reports/transient_count.md``).
   * - F17
     - Least squares gave the derived unit stage a negative rising Kd, a
       pull-down sourcing current.
     - high
     - Coefficients held at zero or above, weighted by pad voltage.
     - term_150_1p, line_33_0p9ns; a miss at ss stays listed.
   * - F18
     - Method called Vinl and Vinh guaranteed; they hold at the file's
       three corners only. One far-end slew row kept a stale bound.
     - low
     - Reworded; one row a figure.
     - Method sections 6 and 7.1 read.
   * - F19
     - Derived unit stage took over early on line nets: coarse solve rows.
     - high
     - Rows at 0.1%; a 250 ohm run; weights per edge.
     - Four line nets in make models; weights chosen on them.
   * - F20
     - Derived unit stage late on heavy mid-rail terminations at tt and
       ss; series line short at ff_m55.
     - high
     - None holds all: fixed takeover; misses listed.
     - Four nets in make models; lines at 5 ps sections.
