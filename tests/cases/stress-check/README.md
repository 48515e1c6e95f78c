# Stress case on the held-out corners

These files let the unit tests run `husk stress-check` on real data without a characterisation.
The folder `runs/sky130hd/inv_1` is a copy of the points, groups and pin capacitances that a
session of inv_1 wrote at CI's stress spec, and `spec.toml` is that spec. The report
`report.json` holds five of the delay items that `signoff run signoff/sky130hd.toml --only arcs`
wrote for inv_1 on those sessions, one output rise at each aged and held-out corner.

| File | What the test expects |
|---|---|
| report.json | every corner is tested and each held-out row ages inv_1 at its own x |
| report_no_h2.json | the run fails, naming tt_025C_1v80_h2, because it has no item of that corner |
| heldout_no_inv_1.toml | the run fails, naming inv_1, because the list lacks the cell |

The reports hold no output fall, so `pending` has no row.
