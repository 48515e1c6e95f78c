# Held-out entry of o21ai_2

`points.csv` holds the stored points that the hand computation in
`tests/unit/test_heldout_by_hand.cpp` needs: sky130hd o21ai_2 A1->Y output rise in the side state
A2=0&B1=1, at slew 57.62 ps and load 2.497 fF (slew 3 and load 2 of the 9 x 8 base grid, a point
of the group grid as well, which takes every base slew by loads 0, 2, 5 and 7). It has the fresh
point and, at the five knots of the stress grid, D_all, each active group alone (A1, A2) and the
four rays (A1:A2 and A2:A1 at 1/3 and 2/3). B1 is skipped on this arc, so it has no points of its
own. `groups.csv` holds the arc edge's rows of the session's groups, and `caps.csv` is the
session's pin capacitance file, which `build_model` needs for every input.

The rows were cut from the session of CI's stress spec (`config/ci-stress.toml`) in
`/work/main/build/ci-stress/runs/sky130hd/o21ai_2/`, twice, because the session there was replaced
while this fixture was being re-cut. Each time the session's `points.csv` was newer than its
`session.sp`, and `session.json` and `session.done` gave the hash of that `session.sp`.

| Deck hash (FNV-1a) | `session.sp` written | `points.csv` written | Deck written by |
| --- | --- | --- | --- |
| 0d274a51ce863f39 | 13:06:24 | 13:12:07 | `husk deck` at e33749c (lines on every base slew by loads 0, 2, 5 and 7) |
| d40123a9b915fb9d | 13:47:13 | 13:59:08 | `husk deck --group-grid whole` at e33749c (lines on the whole base grid) |

The times are the files' UTC modification times on 2026-12-20. Each deck in the last column was
written from `/work/main/build/cells/sky130hd/o21ai_2.stressed.spice` with

    build/cmake/husk deck --kit sky130hd --cell o21ai_2 --spec config/ci-stress.toml \
      --netlist /work/main/build/cells/sky130hd/o21ai_2.stressed.spice --out /tmp/testfix-deck/session.sp

(adding `--group-grid whole` and writing `/tmp/testfix-deck/whole.sp` for the second) and is
byte-identical to the `session.sp` beside those points. The Makefile's rule for the session's
`points.csv` runs

    build/cmake/husk session --kit sky130hd --cell o21ai_2 --deck build/ci-stress/runs/sky130hd/o21ai_2/session.sp \
      --spec config/ci-stress.toml --netlist build/cells/sky130hd/o21ai_2.stressed.spice

The rows were cut from the worktree root with the commands below. The first cut wrote
`points.csv` to a scratch file and compared it and the other two files with the fixture.

    R=/work/main/build/ci-stress/runs/sky130hd/o21ai_2 F=tests/cases/model/heldout-o21ai_2
    (head -n 1 $R/points.csv
     grep '^sky130hd,o21ai_2,A1->Y,rise,negative_unate,A2=0&B1=1,[^,]*,[^,]*,[^,]*,5.762e-11,2.497e-15,' $R/points.csv) > $F/points.csv
    (head -n 1 $R/groups.csv
     grep '^sky130hd,o21ai_2,A1->Y,rise,A2=0&B1=1,' $R/groups.csv) > $F/groups.csv
    cp $R/caps.csv $F/caps.csv

Both cuts gave the same three files, byte for byte, as the earlier cut from the run of commit
68b821a (deck hash 09f72191f5115a85).

The files are the model store's own CSV forms, so `read_points_csv`, `read_groups_csv` and
`read_caps_csv` read them unchanged.
