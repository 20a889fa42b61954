==========================
gadrive design review table
==========================

1. Findings of the plan's review
================================

Each finding of the plan's design review is listed below with its failing case, its severity, the
fix in the design, and the test or run that covers it. A fix that is not built yet names its row
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SLOW changes only the pre-driver, so a finger-only signature merges DM 010, 011, 101 and
       110 with their slow twins.
     - blocker
     - The signature holds every pre-driver net and device state that drives a final gate, and a
       merge stands only if the 50-ohm edges agree.
     - ``gadrive trace`` (``doc/gadrive.md`` section 9.3): SLOW splits DM 010, 011, 101 and 110
       from their slow twins, and DM 100 keeps pd_h<2> off with SLOW high (unit test
       ``TracerPad.SlowSplitsFastFromSlow`` and ``TracerSlew.PreDriverLegSplitsTheGroup`` on a
       small driver). The transient check of a merge is not built
       (``gadrive:plan:grouping``).
   * - 2
     - One strong pull-down finger of 24 at twice its length moves the current by about 2%,
       below the 5% playback bound.
     - blocker
     - The table agreement figure compares the written grid points of the pull tables with a
       direct DC run of the netlist that signoff hands the bench, within 0.5% or 2 uA.
     - Spec row ``table_agreement`` on the typical tables (0.093 of the bound over 91 points in
       the run of 2026-12-20 that ``doc/gadrive.md`` section 5 lists) and the planted fault
       ``finger_length_doubled`` in ``signoff/gpiov2.toml``, which the full sign-off run of
       2026-12-20 caught (``faults``: the row failed with the fault planted).
   * - 3
     - Held-out edge loads on which a crossing never happens (weak driver on 75 ohm, open drain on
       capacitive loads, 80% at ss on 75 ohm).
     - blocker
     - Loads by model type, thresholds from the swing the reference reaches, a missing crossing
       fails, and a minimum point count per group.
     - Built for the I/O strong group: the four 50-ohm fixtures and the five held-out loads of
       ``decks/loads_io_strong.txt`` (50 ohm to VDDIO/2; 10 pF; 33 ohm into 5 pF; 75 ohm to
       VDDIO/2 with 3 pF; a 1 ns line into 5 pF, at its far end), thresholds at 20, 50 and 80% of
       the swing the reference reaches on each, a missing crossing counted at its lower bound and
       left out of the count, and minimum counts of 12 and 30 (spec rows ``edges_*``; unit test
       ``CrossingCompare.ModelThatNeverReachesAThresholdIsMissingAndFails``). The loads of the
       weak, open-drain and input groups come with those groups (their ``gadrive:mode:`` rows
       and ``gadrive:plan:input_modes``). The DC part: the I/O strong DC loads, with a stated minimum
       of 24 points (spec row ``playback_dc_points``).
   * - 4
     - A hold vector with HLD_H_N applied last joins a live group; its OUT edge does nothing.
     - major
     - Pins are applied with ENABLE_H and HLD_H_N high and OUT last; held and disabled vectors
       are reported apart; latch nodes get ``.nodeset``.
     - Latch nodes are nodeset in every deck at a vector, and ``gadrive confirm`` holds the
       tracer's levels against DC operating points (``doc/gadrive.md`` section 10; spec rows
       ``confirm_mismatches`` and ``confirm_nodes``). ``gadrive trace`` applies the pins with
       ENABLE_H and HLD_H_N high and toggles OUT last, and lists 768 held and 8,192 disabled
       vectors apart from the groups (``doc/gadrive.md`` section 9.4; unit tests
       ``TracerHold.ClosedLatchIsHeld`` and ``TracerPad.HoldWithoutOverrideIsHeld``).
   * - 5
     - A 12 ns window cuts off the pull-up tail; the last row is 14% short.
     - major
     - Each window passes a settling test, doubled up to four times, then the job fails. The
       test is now 1% of the edge's own swing or 1 mV (row 1 of section 3).
     - Built in ``gadrive characterise`` for the four 50-ohm edges. In the run of
       ``doc/gadrive.md`` section 7.3 the edges into 50 ohm to GND rising and to VDDIO falling
       settled at 128 and 128 ns (tt), 128 and 256 ns (ss) and 64 and 64 ns (ff), and the other two
       at 32 ns at every corner. The levels are the pad's own, from operating points in each
       fixture.
   * - 6
     - The input group cannot be written as an output model, and its currents sit under the
       0.2 mA floor.
     - major
     - An ``Input`` model with clamps, C_comp, Vinl and Vinh, proved through resistors from
       beyond the rails.
     - ``gadrive trace`` forms the input group of the 4,160 vectors with no finger on, with a
       canonical vector under which IN follows a forced PAD, and finds the receiver's own pins
       (``doc/gadrive.md`` section 9.4). The Input model is not built yet
       (``gadrive:plan:input_modes``). The I/O model already carries Vinl and Vinh from the input
       buffer (spec rows ``thresholds_ratio`` and ``thresholds_points``).
   * - 7
     - The CI budget did not close.
     - blocker
     - The budget is counted item by item and CI times itself on two cores.
     - ``.ci/run`` prints ``ci_wall_seconds``; README section 5 gives the clean-clone run on two
       cores with the CI sample, its figure tests and the full sign-off run with four faults. The
       budget once the waveforms land is counted in ``doc/gadrive.md`` section 6 (row 2 of
       section 3 below).
   * - 8
     - A deck including the kit's whole I/O file takes 29 s and 742 MB to expand.
     - minor
     - Decks include only the cell's hierarchy; only PAD and the data pin are saved; plots are
       destroyed once read.
     - ``gadrive netlist`` writes the hierarchy alone; every fixture includes that copy.
   * - 9
     - The 1% interpolation bound has no floor.
     - minor
     - The bound is 1% of the current or 2 uA, whichever is larger.
     - Unit tests ``Tables.CheckJustPastTheBoundFails`` and ``Tables.BoundIsOnePercentOrTwoMicroamps``.

2. Cases of the second review
=============================

The second review's cases are answered below. A case that held for the plan is entered with the
rule now in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 18 48

   * - No.
     - Case
     - Answer
     - Rule and coverage
   * - 1
     - A model that fails playback stays in the file, because ``gadrive write`` runs before
       playback.
     - fixed
     - ``gadrive release`` writes ``build/release/gpiov2.ibs`` after playback with only the models
       and corners whose playback passed; a corner that failed is written as NA and a model whose
       typical corner failed is left out. ``make all`` ends with it. A full sign-off run over every
       model comes with the other modes (``gadrive:plan:full_signoff_run``).
   * - 2
     - Scheduled models rely on a clamp and capacitance convention written only in the notes.
     - fixed
     - Every scheduled model carries its segment's own pull tables, C_comp of zero, no clamp
       tables and V-t tables of the segment alone, driven by its switching functions, into
       50-ohm fixtures with no capacitance; playback extracts each from those keywords alone
       (``doc/gadrive.md`` section 7.2). Unit tests
       ``StagedFile.NotesAndCommentsDoNotReachThePlayback`` (notes and comments removed give
       identical subcircuits and currents), ``StagedFile.CCompAndClampsOfAScheduledModelChangeNothing``
       and ``StagedFile.RoundTripKeepsEveryCrossingWithinATenthOfAPicosecond``; spec row
       ``edges_self_ratio`` (0.015 to 0.021 of the bound in the run of ``doc/gadrive.md`` section
       7.3) and the planted fault ``schedule_swapped``.
   * - 3
     - The 0.2 mA floor leaves weak drivers' currents unchecked.
     - not built yet
     - Rule: for weak groups and the weak side of mixed groups a current point passes within 5% or
       2 uA. Listed as ``gadrive:plan:weak_floor``.
   * - 4
     - Input thresholds have no measurement, no model per mode and no check.
     - fixed for the built mode; the input modes are not built yet
     - Vinl and Vinh come from PAD-to-IN DC paths (10 mV steps, one crossing required) at every
       corner, the I/O model carries them in [Model Spec], and ``gadrive thresholds`` measures
       them again on the netlist that signoff hands it (spec rows ``thresholds_ratio`` and
       ``thresholds_points``; planted fault ``thresholds_swapped``). An Input model for each input
       mode is listed as ``gadrive:plan:input_modes``.

3. Findings of the review of the changed plan
=============================================

The findings of the review of the changed plan are entered below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The settling bound was 1% of the end level: picovolts for an edge that ends at 0 V, and a
       pass after a few percent of a weak segment's swing near a rail.
     - blocker
     - 1% of the edge's own swing or 1 mV, whichever is larger, tested at a zero and a near-rail
       level.
     - Built in ``gadrive characterise`` for the four 50-ohm edges (``doc/gadrive.md`` section 3).
       Unit tests ``Tables.SettlingJustPastTheBoundOnAnEdgeThatEndsAtZero``,
       ``Tables.SettlingJustPastTheBoundOnAnEdgeThatEndsNearARail`` and
       ``Tables.SettlingFloorIsOneMillivoltForASmallSwing``. In the run of section 7.3 there, the
       edges into 50 ohm to 0 V that end near 0 V settled in the first window at every corner.
   * - 2
     - About 22 whole-pad transients a corner, ten with 64 to 256 ns tails, at a 50 ps step
       throughout, and windows simulated again when they double, do not fit the CI budget.
     - major
     - 50 ps until PAD passes 80% of its swing and a growing step after it, checked against a
       5 ps reference; one simulation a window; the finger fault's rebuild DC-only; a counted
       budget.
     - The step limit and the resumed windows are built in ``gadrive characterise`` and checked
       by the unit test ``Settings.GrowingStepAfterTheEdgeMatchesFiveOnCrossingsAndLevel`` on the
       inverter edge of ``tests/cases/session``. The pad's rising edge at tt was run once against a
       5 ps step (``doc/gadrive.md`` section 3): the crossings came within 0.10 of the bound. The finger fault rebuilds with ``--only tables``. The budget in
       ``doc/gadrive.md`` section 6 counts 73 CPU minutes against 120 at the rates of the run of
       section 5 there; the characterisation with the staged driver used 24.8 (section 6 there).
       The end levels come from operating points of the pad in each fixture. The other eleven
       edges of the pad were not run against a 5 ps step.
   * - 3
     - The top model's single-stage reading, which tools without [Driver Schedule] use, missed
       by 2.73 times the bound and was shipped ungated.
     - major
     - That reading is played back as its own figure at every corner, and the file and README
       say that the staged models need [Driver Schedule]. Its misses stood in
       ``signoff/pending`` until finding 1 of the third review (section 4) made the held-out
       figures a compatibility figure.
     - Section 4, finding 1. The file's notes and the README carry the statement and the
       held-out figures by load and corner.
   * - 4
     - No independent parser read the staged structure, so a writer that swapped the on and off
       delay columns would pass both peers and a reader that shared its column map.
     - major
     - A planted fault swaps the columns in the writer, the reader is tested against the
       specification's own example, and the peers figure lists what each peer skipped.
     - Planted fault ``schedule_swapped`` (``fails = "spec:edges_self_ratio"``), caught in the
       sign-off run of 2026-12-20 of README section 5; unit test
       ``IbisReader.ReadsTheSpecificationScheduleExample`` on a file written from the specification's
       example as quoted on the IBIS users' mailing list; the peers bench prints
       ``peers_<peer>_skipped_<keyword>`` (pyibis-ami skips [Driver Schedule] and the V-t tables,
       ecdtools [Driver Schedule]).

4. Findings of the third review
===============================

Findings 1 and 7 of the third review, on what the accuracy gates read, findings 2 to 4, on
the worker pool and the cache, finding 5, on the held-out resistors, and finding 10, on the corner temperatures, are entered below. Their figures come from the runs that README
sections 5 and 6 name.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The top model's single-stage reading, which a simulator without [Driver Schedule] uses, was
       an accuracy gate on held-out loads, missed by 3.4 to 4.8 times the bound and stood in
       ``signoff/pending``, so CI passed with a held-out miss.
     - high
     - A model that carries [Driver Schedule] is defined by its scheduled models, which the
       held-out gate judges. The single-stage reading is gated on its own four 50-ohm fixtures at
       every corner, against the whole-pad waveforms that it was extracted from. Its held-out
       figures are a compatibility figure of the edges bench, printed and tabulated in the README
       and the released file's notes, with no spec row and no pending row.
     - Spec rows ``single_stage_self_ratio`` and ``single_stage_self_crossings``; the edges bench
       prints ``edges_single_stage_held_out_worst_ratio`` and writes the worst ratio of each
       held-out load, which ``gadrive release`` puts in the file's notes (unit test
       ``Cli.ReleaseListsTheSingleStageFiguresOfTheKeptColumnsInLoadOrder``). The flow test
       ``test_pending_gates.py`` fails when a row of ``signoff/pending`` covers a spec row of the
       playback, edges, agreement or thresholds benches; on the list of the commit before this
       change it reports ``gpiov2:spec:single_stage_ratio``.
   * - 2
     - One group at three corners kept about 30 loaded workers of about 550 MB alive whatever
       ``--jobs`` said, and two characterisations at once on a 24 GB machine were stopped by the
       kernel's out-of-memory killer.
     - high
     - At most ``--jobs`` workers are alive; a deck is loaded when its requests come, the deck
       with the most queued requests first, in the place of an idle worker with nothing queued.
       A corner loads one deck a netlist and start (``doc/gadrive.md`` section 6.1), four where
       it loaded nine. The cost report prints the deck loads, the peak resident memory and the
       CPU an iteration.
     - Unit tests ``Pool.LiveWorkersNeverExceedJobsAndEachDeckLoadsOnce``,
       ``Pool.StoppedDeckLoadsAgainForALaterBatch``,
       ``Fixture.WithoutNodesetsTheDrivenStatesShareADeck`` and
       ``Cache.ReferenceDecksWithoutNodesetsShareTheDrivenDeck``; the characterisation runs with
       ``--jobs 8`` and ``--jobs 2`` of README section 6, with their deck loads and peak memory.
   * - 3
     - After that kill the parent waited forever on another worker blocked writing its reply,
       whose socket later children had inherited, so the run never ended and printed nothing.
     - high
     - A child closes every descriptor but its own socket; a worker that dies mid-request fails
       that request with its deck named and the pool collects the other replies; every transient
       window is bounded by 20 times its length over its smallest planned step, the transient
       operating point included.
     - Unit tests ``PoolDeathTest.WorkerKilledWritingALongReplyFailsItsRequest`` (SIGKILL while
       the worker sits in ``send``), ``Pool.WorkerHoldsNoOtherWorkersSocket`` and the
       ``Session`` tests of the point bound on ``tests/cases/session/rc_points.sp`` just under and
       just past it and on ``lc_ringing.sp``, whose operating point would take 376,368 points.
   * - 4
     - The cache in ``src/spice/`` included ``characterise`` headers, its key left out the files
       that the header reaches, and its SHA-256 was written by hand.
     - medium
     - The cache keeps the pool's own request format and includes nothing above
       ``src/spice/``; the key hashes every file and library section that the header reaches;
       libcrypto supplies the digest.
     - Unit tests of ``test_cache.cpp`` on the small kit of ``tests/cases/cache/`` (a byte
       changed in any reached file misses, an uncalled section keeps the key, a missing file
       fails with its path and including line, a copied tree keeps the key) and the FIPS 180-4
       examples in ``test_sha256.cpp``. No file of ``src/spice/`` or ``src/netlist/`` includes a
       header of a folder above them.
   * - 7
     - The DC gates read only the top model's tables, so a writer that doubled one scheduled
       model's [Pulldown] passed every gate: the extraction returns Kd/2 from that model's
       waveforms, and a simulator that uses the I-V tables at DC draws the wrong current.
     - high
     - The DC points are played back on the scheduled reading (every scheduled model's [Pulldown]
       with OUT low or [Pullup] with OUT high, summed with the top model's clamps) as well as on
       the top model's own tables. Every extracted Ku and Kd must end within the DC current bound
       of 1 (on) or 0 (off). A planted fault doubles segment s3's [Pulldown] in the writer.
     - Spec rows ``playback_dc_scheduled_ratio``, ``playback_dc_scheduled_points``,
       ``edges_end_ratio`` and ``edges_end_points``; planted faults
       ``segment_pulldown_doubled`` and ``segment_pulldown_doubled_end``, and
       ``currents_in_milliamps_edges``, which now fails the end row. Unit tests
       ``StagedSpice.ScheduledDcSumOfTwoSegmentsMatchesTheHandCalculation``,
       ``StagedEnd.TableAtTwiceItsValueFailsByTen`` and the ``ExtractEnd`` tests just inside and
       just past the bound, at the 0.2 mA floor, and with no point after the edge.
   * - 10
     - The temperature check of edges looked only at 50%: at ff the rising edge's 80% point lies in
       the bias-limited tail, which a DC search at 0.4 V and a 50% crossing cannot see; the corner
       temperatures were fixed at 125 C (ss) and -40 C (ff) with no search behind them.
     - medium
     - ``gadrive temperatures --search yes`` reads every characterised group's driven sides at five
       temperatures and takes golden-section steps to 1 C, set by ``option temp`` on loaded decks;
       it lands on 125 C and -40 C for push-pull fast (``doc/gadrive.md`` section 11).
       ``gadrive temperature-edges`` runs the four 50-ohm edges at tt and at ss and ff at the five
       temperatures, with their 20, 50 and 80% crossings and [Ramp], in ``make all``: no crossing is
       worse than at the chosen temperature, and ff's rising 80% crossing into 50 ohm to GND is
       later than tt's by 14.4 times the crossing bound, which stands in ``signoff/pending``
       (``gadrive:repair:max_rise_tail``). [Ramp] takes its swing between the fixture's DC
       operating points, which moved the ss rising dV/dt from 0.1937 to 0.1524 V/ns.
     - The search's run in ``doc/gadrive.md`` section 11.1 and the edges' run in section 7.4; spec
       rows ``temperature_shift`` and ``temperature_worse_ratio`` at ss and ff; ``make
       temperature-test`` (a current of the check against a batch operating point at ``.temp
       124``); the flow test ``test_ramp_matches_a_settled_run``; unit tests
       ``TemperatureSearch.*``, ``TemperaturePick.*``, ``TemperatureCorner.*``,
       ``TemperatureRequest.*`` and ``TemperatureEdges.*``.
   * - 5
     - Mid-rail resistors missed the crossing bound.
     - high
     - The falling functions join a 100-ohm run to VDDIO/2 by least squares; only typ passes.
     - Held-out 25 and 70 ohm to VDDIO/2; unit tests ``Switching.Joined*``; ``signoff/pending``.
   * - 5b
     - Held-out 20 and 85 ohm to VDDIO/2 and 100 ohm to VDDIO missed at tt.
     - high
     - Rising functions join a matched-load run; plain-resistor falls held to twice the bound
       (measured reason, ``doc/gadrive.md`` section 7.3).
     - Spec rows ``edges_held_out_*``; ``signoff/pending``.

5. Findings of the fourth review
================================

Findings 1 to 4 of the fourth review, on the merge check of drive groups, and finding 5, on the
full run's budget, are entered below. Their figures come from the runs that ``doc/gadrive.md``
sections 6.2 and 9.3 and README section 5 name. The merge check is built for a pair at a corner;
the run over every candidate is not, and finding 1's fix waits for it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Merged members were never played back: gpiov2_dm6_analog_en_fast merges into
       gpiov2_dm6_fast at ff while 0.9 of the crossing bound away on the 50-ohm fixtures, and the
       staged model is 0.94 of the bound from the first member on 50 ohm to VDDIO/2.
     - high
     - Not built: a merged model claims every member's vectors, and playback runs each member's
       canonical vector on the held-out loads and DC points. It stands in ``signoff/pending``
       (``gadrive:plan:grouping``) with the run over every candidate; no merge is made before it.
     - Open.
   * - 2
     - The merge check could not see a weak side: a member 35% weaker passes 5% or 0.2 mA at 1 kohm
       (0.57 mA).
     - high
     - A DC point of a weak side is bounded by 5% or 2 uA, the model type's own bound.
     - Unit test ``MergeBounds.WeakSideThirtyFivePercentWeakerIsSplitAtOneKohm`` (7 times the
       bound with the weak floor, inside the bound with the strong one) and
       ``MergeBounds.WeakFloorJustInsideAndJustPast``.
   * - 3
     - CI no longer fit its 60 minutes with the temperature search, five-temperature edges, the merge
       pair and a staged push-pull slow at tt.
     - high
     - CI checks two fixed pairs at tt as the sign-off bench ``merge``, reading the first member's
       figures from its characterisation and stopping a member at its first miss; the DC cost per
       group fell from 184,464 to 66,086 Newton iterations (finding 5). CI checks push-pull fast
       at the five sampled temperatures and 1 C either side of the configured ones (DC only, 12
       operating points a corner, 74 CPU s at ss and 39 at ff), and the full search runs in
       ``make all``.
     - The clean-clone CI run of README section 5 with its wall time; spec rows
       ``merge_slow_pair_splits``, ``temperature_shift`` and ``temperature_worse_ratio``; unit tests ``MergeDecision.DcMissRunsNoTransient`` and
       ``MergeDecision.CrossingMissStopsBeforeTheNextFixture``.
   * - 4
     - CI could write a merge at a corner it never checked: a tt-only decision merges the mux member,
       and the released file lists it under the max column.
     - medium
     - A member joins its first member's group only when its decision agrees at every corner at
       which the group is written; CI's tt decisions are figures in ``build/trace/merges.json``.
     - Unit tests ``MergeDecision.DecisionAtFewerCornersIsNotAMerge`` and
       ``MergeDecision.MissAtOneCornerOnlyStaysSplit``.
   * - 5
     - At least 35 drive groups remain, and one staged push-pull group cost about 25 CPU minutes
       at three corners, three quarters of it DC: about 15 CPU hours for the full run. The DC
       tables of push-pull fast took 184,464 Newton iterations in 102 ``dc`` commands, about half
       of them spent on first points that Newton's method cannot solve at ss and ff before the
       operating point's fallback.
     - medium
     - Every table of a group reads the whole pad's three DC states, each segment at its own drain
       sources, so a corner sweeps 3 states instead of 10 (36 ``dc`` commands instead of 102), and
       a sweep's first Newton attempt is held to 200 iterations (``itl2``). The DC tables took
       66,086 iterations in the run of the new method, and the group's characterisation 23.4 CPU
       minutes against 58.8. The full run at that cost is about 35 times 23 CPU minutes, about
       1.7 hours on eight cores; the plan's goal of under 20 minutes is not met and stands in
       ``signoff/pending`` (``gadrive:plan:full_run_time``), and the merge check's reuse of the
       first member's runs comes with that check.
     - The cost report ``build/char/cost.json`` of the clean-clone CI run (README section 5); the
       measured candidates in ``doc/gadrive.md`` section 6.2; the flow tests
       ``test_refined_pulldown_row_matches_operating_points`` (a refined [Pulldown] row against
       operating points at its PAD level) and ``test_segment_pulldown_matches_a_direct_run`` (s3's
       table against s3 alone on the cut netlist).
