# Review table

One row per finding of the design review of the plan (design-review.md, "Design review of
architecture.md"): the test or run in this repository that answers it, or the stage of the plan
(architecture.md, section 12) that will. "make test" is tests/ci.sh; its stage names are given.

| finding | what it found | answered by | state |
|---|---|---|---|
| O1 | no setup arc on dfrtp_1, so no register D is an endpoint | dfrtp_1 constraints (stage 3) and the endpoint gate (stage 4) | not built: plan:cells:dfrtp_1, plan:gate:endpoints_clock |
| O2 | ideal clock in STA, clock network in the path deck | set_propagated_clock and the clock gate against a clkbuf_8 run (stage 4) | not built: plan:part:sta_driver |
| O3 | hdll's slew_derate_from_library 0.75 ignored by the driver | unit tests LibertyHeader.StraightRampDerate075, StraightRampDerate100, MissingWaveformGivesStraightRamp; make test stage ramp-hdll: one hdll entry against the hand deck tests/cases/hdll_inv_1_ramp.sp, which also shows the derate left out or applied twice is 16% to 19% away; signoff arcs on sky130hdll | answered |
| O4 | clamping the ageing delta at zero misses the accuracy gates on output falls | the model keeps signed D (src/model/aged.cpp); make test stages invariants-KIT (pMOS-driven entries never fall; nMOS-only falls listed with their size) and stress-case-KIT; signoff arcs on the aged corners | answered; the falls stand on signoff/pending (husk:nmos_fall) until the user rules |
| O5 | write_sdf's 3 digits swallow default-K ageing | write_sdf -digits 6 and the 0.3 ps read-back test (stage 4) | not built: plan:part:sdf_ager |
| L1 | as O1 and O2 | as O1 and O2 | not built |
| L2 | non-unate arcs folded into one table | one timing group per related pin and sense (src/model/plan.cpp; unit test Plan.Xnor2BothSenses); xnor2_1 and mux2i_1 with when and sdf_cond (stage 3) | part: the arcs are split; the cells are not built (plan:cells:xnor2_1, plan:cells:mux2i_1) |
| L3 | ratio to fresh divides by about zero; IOPATH values can fall | D itself interpolated (src/model/aged.cpp; unit tests Aged.*); invariant per timing group at fixed slew and load (make test stages invariants-KIT); on path delays (stage 5) | answered for arcs; paths not built |
| L4 | as O3 | as O3 | answered |
| L5 | CI's stress K against the x = 1 grid point | dVth_H in (0, 0.5] V, else an error naming K (unit tests Nbti.*); windows from the aged delay, doubled at most 4 times (decks/arc.sp; unit test Measure.* for tries=5); the stress case at signoff's aged-corner points (make test stages stress-case-KIT); the committed sweep reports/stress-sweep.md | answered |
| L (smaller) | register outputs and the sampling edge at one VCD time stamp | unit delay on register outputs (stage 2) | not built: plan:part:vcd_reader |
| B1 | characterisation 2 to 3 times its CPU estimate | measured here at 10 to 25 ms CPU a point (build/ci-stress/runs/KIT/CELL/session.json; reports/characterisation.md), so aged deltas run on the whole grid: the 4 x 4 sub-grid missed signoff's aged check by 14% on hd nand2_1 rise transition and does not meet its own condition | answered for this slice; skipping off stress groups is not built (plan:part:skipped_groups) |
| B2 | the nmos_shift fault would re-run the whole aged characterisation | the fault's command is `make check-nbti-shift`: the threshold check and one inv_1 sample, seconds after husk is rebuilt | answered |
| B3 | path decks and SPICE lifetime had no budget | batched path sessions and the count budget (stage 5) | not built: plan:part:path_extractor, plan:part:lifetime |
| B4 | the next release multiplies corner-driven counts by 9.5 | a fixed corner sample in CI, all corners in make release (stage 6) | not built: plan:part:next_release |
| B5 | long targets against a 10-minute command, no resume | one CSV per (kit, cell) session and make resume; `make status`; signoff of both kits in the background in tests/ci.sh | answered |
| D1 | the SDF round trip loses the sense of non-unate arcs | `when` and `sdf_cond` on such groups (the writer carries them; stage 3 cells use them) and the read-back gate (stage 4) | not built: plan:part:sdf_ager |
