Design review
=============

The plan of husk-drift (the architecture, "husk-drift: architecture") went through a design
review before it was built. Three readings of the specification and the plan, each for one kind
of failure, worked concrete cases through it, and each finding was checked against the kit files
or with a small OpenSTA or ngspice run before the plan was changed. The table below holds each
case with its fix and what covers it now.

Rows O, L and B come from the design review, sections "Ordinary operation", "Limits, errors and
mode changes" and "Budgets". D1 comes from its section "Found while prototyping the plan", rows
P from its "Review of the part 1 and repair plans" and rows Q from its "Review of the stage 3
plan". Rows S1 to S4 are the cases of a second review
of the plan that hold for it. R1 comes from the review of the first slice's libraries between
grid points, and R2 from a check of the held-out libraries against direct runs. Stage numbers are those of the architecture, section 12 ("Stages"). CI stages are
the ones that ``make test`` (tests/ci.sh) prints, with KIT standing for sky130hd and sky130hdll.
A case whose part is not built yet is covered by that part's row in signoff/pending, named by its
key, until the part and its test are built.

The design review grades no case, so the severity column uses one of four words:

gate-breaking
   A gate, check or run fails although the design is right.
accuracy
   A table or delay misses its bound against ngspice or the kit.
wrong result
   A figure, path list or lifetime comes out wrong and no check fails.
budget
   A run exceeds its CPU or wall-time budget, or cannot resume.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - O1. dfrtp_1 has no setup arc, so no register D pin is an endpoint and the tap paths vanish.
     - wrong result
     - Fresh setup, hold, recovery and removal for dfrtp_1 (stage 3). A gate requires every
       register D pin to be an endpoint (stage 4).
     - Not built: plan:cells:dfrtp_1, plan:gate:endpoints_clock
   * - O2. STA uses an ideal clock while the path deck runs the clock network (0.41 ns against
       0.63 ns).
     - accuracy
     - set_propagated_clock and the clock port's input transition. A gate holds the clock network
       delay within 2 ps of a direct clkbuf_8 run (stage 4).
     - Not built: plan:part:sta_driver
   * - O3. The driver ignored hdll's slew_derate_from_library of 0.75 (inv_1 at 1.5 ns and
       0.5 fF gives 242.6 ps against 198.6 ps).
     - accuracy
     - The 20-80 time is the derate times the index slew, read from the header. A header without
       a driver waveform gets Liberty's straight ramp.
     - Unit tests LibertyHeader.StraightRampDerate075, LibertyHeader.StraightRampDerate100 and
       LibertyHeader.MissingWaveformGivesStraightRamp. CI stage ramp-hdll checks one hdll entry
       against the hand deck tests/cases/hdll_inv_1_ramp.sp, which also shows that the derate left
       out or applied twice lands 16% to 19% away. signoff's arc checks on sky130hdll.
   * - O4. Clamping the ageing delta at zero on output falls (inv_1 at 1.5 ns and 0.5 fF falls
       from -62.5 ps fresh to -70.9 ps at 25 mV).
     - accuracy
     - The model keeps the measured signed D (src/model/aged.cpp). "Delay never falls" is tested
       on pMOS-driven entries, and the falls through nMOS alone are listed with their size.
     - CI stages invariants-KIT and stress-case-KIT, and signoff's arc checks on the aged corners.
       The falls stand in signoff/pending as husk:nmos_fall rows until the user rules.
   * - O5. write_sdf's default 3 digits round away default-K ageing (up to 0.5 ps an arc).
     - wrong result
     - write_sdf -digits 6, with a test that reads a 0.3 ps delta back as 0.3 ps (stage 4).
     - Not built: plan:part:sdf_ager
   * - L1. Same as O1 and O2, found independently.
     - as O1 and O2
     - As O1 and O2.
     - Not built, as O1 and O2.
   * - L2. Non-unate arcs folded into one table (xnor2_1 A->Y costs +64% on one stage).
     - accuracy
     - One timing group per related pin and sense (src/model/plan.cpp). xnor2_1 and mux2i_1
       carry when and sdf_cond (stage 3).
     - Unit test Plan.Xnor2BothSenses covers the split. The cells are not built:
       plan:cells:xnor2_1, plan:cells:mux2i_1.
   * - L3. The ratio to fresh divides by about zero where a fresh fall delay crosses zero, and
       IOPATH values can fall.
     - gate-breaking
     - D itself is interpolated (src/model/aged.cpp). The invariant is held per timing group at
       fixed slew and load, and on path delays (stage 5).
     - Unit tests Aged.* and CI stages invariants-KIT cover the arcs. Path delays are not built
       (plan:part:path_extractor).
   * - L4. Same as O3.
     - accuracy
     - As O3.
     - As O3.
   * - L5. CI's stress K set against the x = 1 grid point would need about 0.87 V, where
       clkbuf_8's rise takes up to 34.8 ns and windows sized from fresh delays lose the meas.
     - gate-breaking
     - dVth_H must lie in (0, 0.5] V, and any other K is an error that names it. Windows come from
       the aged delay and are doubled at most 4 times (decks/arc.sp). The stress case is asserted
       at signoff's aged-corner points, with CI's K taken from a committed sweep.
     - Unit tests Nbti.* and Measure.FiveTriesFailsFourPasses, CI stages stress-case-KIT, and
       reports/stress-sweep.md.
   * - L (smaller). Register outputs and the sampling clock edge share one VCD time stamp, which
       breaks the flop self-check.
     - gate-breaking
     - Register outputs change one time unit after the edge (stage 2).
     - Not built: plan:part:vcd_reader
   * - B1. Characterisation needs 2 to 3 times its CPU estimate.
     - budget
     - CPU per point is measured, and uniform-alpha deltas run on the whole grid because the 4 x 4
       sub-grid missed signoff's aged check by 14% (hd nand2_1 rise transition) and does not meet
       its own condition. Skipping stress groups that are off in both states is planned.
     - build/ci-stress/runs/KIT/CELL/session.json on every run, and reports/characterisation.md.
       Skipped groups are not built: plan:part:skipped_groups.
   * - B2. The nmos_shift fault would re-run the whole aged characterisation.
     - budget
     - The fault's command is ``make check-nbti-shift``, which runs the threshold check and one
       inv_1 sample in seconds after husk is rebuilt.
     - signoff's fault nmos_shift, which runs ``make check-nbti-shift``.
   * - B3. Path decks and the SPICE lifetime had no budget.
     - budget
     - Batched path sessions and a count budget (stage 5).
     - Not built: plan:part:path_extractor, plan:part:lifetime
   * - B4. The next release multiplies corner-driven counts by 9.5.
     - budget
     - CI keeps a fixed corner sample, and every shipped corner runs in ``make release``
       (stage 6).
     - Not built: plan:part:next_release
   * - B5. Long targets run against a 10-minute command with no resume.
     - budget
     - One run folder and CSV per (kit, cell) session, so make resumes cell by cell. Within a
       session, a step stopped by SIGINT or SIGTERM keeps its finished points, and a re-run
       simulates only the missing ones. ``make status`` lists what is done.
     - tests/ci.sh runs the characterisation and signoff of both kits in the background. Unit
       tests Step.KilledStepKeepsItsPointsAndRerunsOnlyTheRest,
       Step.ResumedStepMatchesAnUninterruptedRun and Step.StopSignalToHuskKeepsThePointsAndStops.
   * - D1. The SDF round trip loses the sense of non-unate arcs (one xnor2_1 stage goes from
       0.229 ns to 0.258 ns).
     - accuracy
     - Such groups carry when and sdf_cond, which the writer already emits and the stage 3 cells
       will use. A read-back gate holds every listed path within 1 ps (stage 4).
     - Not built: plan:part:sdf_ager
   * - P1. dfrtp_1 fights at ordinary clock edges in a switch model that lets one clock phase run
       ahead (2 of the 8 edge, Q and D cases).
     - gate-breaking
     - All changes of one time stamp form one event, settled in the order of cause. A fight fails
       only if it remains at the settled point.
     - Unit tests SwitchCell.* on dfrtp_1 of both kits (the eight edge, Q and D cases and reset at
       either clock level settle with no fight, and the clock phases rank below the latches), and
       SwitchDrive.FightFails. CI stages fir-switch-KIT settle every event of the FIR (9,465,867
       on hd and 9,426,260 on hdll in the run of reports/stress.md) with no fight.
   * - P2. The self-check and the VCD's time stamps disagree on the unit delay, on file order and
       on inputs that change together.
     - gate-breaking
     - The bench changes its ports on the falling edge. Outputs are compared at the end of each
       time stamp, Q after the unit delay.
     - tb/fir_tb.v drives its ports on the falling edge only (CI stages fir-simulate-KIT, with the
       golden compare on every cycle). The reader takes every change of a time stamp before the
       next one (unit tests HandVcd.*). The self-check compares every output of every instance
       with the VCD in CI stages fir-switch-KIT, Q one unit delay after its event; unit tests
       SwitchDrive.RegisterQAfterTheUnitDelay (a Q that moves at the edge fails),
       SwitchDrive.OneEventPerTimeStamp and SwitchDrive.SelfCheckMismatchFails.
   * - P3. OpenSTA drops SAIF entries of inner nets without a word, so the read-back cannot fail
       on them.
     - wrong result
     - Each net is written on its driving instance's output pin with TC. The read-back fails on an
       unannotated driven pin or a duty that differs from the reader's.
     - ``husk saif-check`` in CI stages fir-activity-KIT (all 695 driven pins of hd and 686 of
       hdll annotated); unit tests Readback.*, with an unannotated pin, a missing pin, a duty just
       past the bound and the swapped duty. The SDF half: plan:gate:sdf_saif_readback
   * - P4. The hand checks cannot see an error on an inner node (clkbuf_8's inner node on the FIR
       clock differs by at most 5e-5).
     - wrong result
     - Hand VCD cases that can see an inner node, and the own fault inner_node that they catch.
     - ``make check-switch`` in CI stage switch-cases runs tests/cases/switch/ (clkbuf_8, xnor2_1,
       mux2i_1, dfrtp_1) on both kits against hand values. signoff's fault inner_node plants
       tests/faults/inner_node.patch in a copy, and the clkbuf_8, mux2i_1 and dfrtp_1 cases fail
       with it (xnor2_1's inner node is at 0 half the time, so it cannot see that fault).
   * - Q1. Per-group deltas at x in {0.4, 1.0} alone use most of the bound (o21ai_2 A1->Y rise at
       alphas (0.5, 1.0, 0.75) and t/H 0.8 misses by -68.5 ps), and D_all misses 2.7% at x = 0.85
       between its knots 0.6 and 1.0.
     - accuracy
     - The stress grid gains a knot at 0.8, and every line of single groups and rays is taken at
       every knot, the same knots as D_all, on the whole base grid (reports/group-grid.md measures
       a coarser grid for them).
     - Unit tests Nbti.AgeingGrid, Deck.SingleGroupPointsAlterEachGroup and LineKnots.*. The Q1
       vector is a case of reports/model-form.md (``make model-form``). signoff's arcs check on the
       held-out corners h1 to h3 of both kits (CI stage signoff).
   * - Q2. The mean stress taken over skipped groups makes a pMOS-driven delay fall (o21ai_2 A1->Y
       rise falls from 1357.8 to 1290.2 ps as the skipped B1 goes from 0 to 1).
     - accuracy
     - The skip rule comes from the switch-level model, and a skipped group's x enters no form.
     - Unit tests Groups.SkipRuleOnO21ai and Groups.SkippedGroupMovesNothing. reports/model-form.md
       holds the case with x_B1 at 0 and at 1.
   * - Q3. Held-out alphas in [0.5, 1.0] cannot show where the additive model fails (nor4_1 A->Y
       rise at x = (0, 1, 1, 1) is 1.40 of the bound off).
     - accuracy
     - The held-out corner h3 puts one group at 0.1 and the rest at 1.0. The form is chosen by direct
       runs at wide spreads: two active groups take the pairwise form, whose rays measure their
       interaction. Three or more take the anchored form, which still misses nor4_1 by more than
       the bound.
     - reports/model-form.md; unit tests PairwiseForm.*, FormModel.*, HeldOutByHand.* (one held-out
       entry worked by hand) and HeldOutCommitted.* (no x near a knot, no ratio near a ray, every
       arc keeps an active group at 1.0 in h3); signoff's arcs check on h1 to h3; CI stages
       stress-case-KIT. nor4_1's form: plan:cells:nor4_1
   * - Q4. The CI budget fails at the plan's own per-point costs once dfrtp_1 and the constraint
       searches join.
     - budget
     - CI's sample runs on the committed grid only, fresh and x = 1.0, with no refinement pass.
     - Not built: plan:part:committed_model
   * - Q5. The stale-model guard misses the per-group data.
     - wrong result
     - Per-group deltas as per-cell Liberty tables that [[rebuilt]] compares; the hashes cover the
       generated base session decks and the skip list.
     - Not built: plan:part:committed_model
   * - Q6. Two per-cell Liberty files with one library name make OpenSTA warn "library ... already
       exists".
     - gate-breaking
     - One merged library per corner for every reader, from the per-cell files by a tested step.
     - Not built: plan:part:committed_model
   * - S1. STA ranks by slack and SPICE by delay. P (2000 + 200 s ps, setup 110 ps) leads STA at
       age 0 while Q (2040 + 326 s ps, setup 50 ps) has the larger arrival, with
       s = (t/H)^(1/4). STA's lifetime comes out at 4.0 years and SPICE's at 7.8 years.
     - wrong result
     - The specification defines lifetime by delay, so at every age, in STA and in SPICE, the
       critical path is the one with the largest data arrival. Paths are listed deep enough to
       cover the spread of setup times and then sorted by arrival, and the dense scan uses the
       same definition.
     - Not built: plan:part:paths, plan:case:slack_vs_arrival (a test with P and Q)
   * - S2. The path list is cut short, because OpenSTA reports one path per endpoint and
       -group_path_count caps the list, so a path that overtakes the age-0 critical path can go
       unnamed.
     - wrong result
     - At each age, -endpoint_path_count and -group_path_count are raised until the list reaches
       below the age-0 critical path's delay at that age, and every path above it is named.
     - Not built: plan:part:paths, plan:case:short_path_list
   * - S3. SPICE lifetime candidates chosen at the STA lifetime alone can drop SPICE's age-0
       critical path (940 ps against 0.82 x 1150 = 943 ps), and the rule is undefined when STA
       is beyond the horizon.
     - wrong result
     - Candidates are the union of the paths within 0.81 of the STA critical delay at age 0 and
       at every age that SPICE evaluates, up to H. SPICE searches up to H even when STA is beyond
       the horizon.
     - Not built: plan:part:lifetime, plan:case:lifetime_candidates
   * - S4. K without a time unit. K = 3.75e-4 meant for seconds but read with t in years gives
       0.67 mV at the horizon, which passes the range check, and STA, SPICE and the threshold
       check agree on the wrong shift.
     - wrong result
     - K is in V/s^(1/4) with t in seconds, and the stress spec's key says so (k_v_per_s_quarter, or
       dvth_horizon_v for the shift itself). The ageing report of ``husk library`` prints dVth_H
       in mV.
     - Unit test Nbti.KGivenInSeconds reads K = 3.75e-4 as about 50 mV at the horizon.
   * - R1. Transition tables between grid points. A first draw off the 9 x 8 grid missed
       max(5%, 2 ps) on four hd output transitions, all below 2 fF with input slews above 0.5 ns
       (worst inv_1 A->Y fall_transition at a050_y10, 1.400 ns and 0.99 fF, -6.4%). signoff's one
       point between grid lines per table did not land there.
     - accuracy
     - Each session checks the centre of every grid cell, fresh and at the largest x, and splits
       an interval whose centre misses by more than half the bound, in the axis whose edge
       midpoints miss more (src/model/refine.cpp). Its first check of the 9 x 8 grid found
       centres at up to 1.8 times the bound, on delays as well. Refinement was preferred to a
       denser fixed grid because it gives smaller tables for about the same CPU and measures
       every cell's error between points on every run. A timing group that still misses is left
       out of every library and must stand in signoff/pending as
       husk:between_points:KIT/CELL/PIN-OUT/SENSE.
     - Unit tests Refine.*. Each session records its centre checks in refine.csv and its worst
       centre before and after in session.json (build/SPEC/runs/KIT/CELL/), and signoff's arcs
       check simulates one point between grid lines of every table on every corner.
       reports/characterisation.md gives every cell's worst centre before and after (at most
       0.63 of the bound after, make test at d6c1b3e), and reports/grid-choice.md the comparison
       with fixed grids on hd o21ai_2.
   * - R2. h3's o21ai_2 B1->Y rise_transition came from a side state modelled slowest by under a
       picosecond, whose edge is shorter than the slowest run's.
     - accuracy
     - Each entry takes the largest transition over its side states.
     - CI stages transition-h3-KIT. Unit test Aged.TimingGroupTakesLargestDelayAndLargestTransition.
