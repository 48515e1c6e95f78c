# Held-out entry of o21ai_2

`points.csv` holds the stored points that the hand computation in
`tests/unit/test_heldout_by_hand.cpp` needs: sky130hd o21ai_2 A1->Y output rise in the side state
A2=0&B1=1, at slew 57.62 ps and load 2.497 fF (slew 3 and load 2 of the 9 x 8 base grid, a point
of the group sub-grid as well). It has the fresh point, and D_all, D_A1 and D_A2 at the five knots
of the stress grid. B1 is skipped on this arc, so it has no points of its own.

The rows were cut from the session of CI's stress spec (`config/ci-stress.toml`) that ran in
`/work/main/build/ci-stress/runs/sky130hd/o21ai_2/`, deck hash 1581b02e644154ef in its
`session.json`. That session was run by

    build/cmake/husk session --kit sky130hd --cell o21ai_2 --deck build/ci-stress/runs/sky130hd/o21ai_2/session.sp \
      --spec config/ci-stress.toml --netlist build/cells/sky130hd/o21ai_2.stressed.spice

in the main checkout at commit 5d8b81f, whose sources under src/ are those of 25971b0. The run
folder was copied to build/ci-stress/runs of this worktree, and the rows were cut with

    (head -n 1 build/ci-stress/runs/sky130hd/o21ai_2/points.csv
     grep '^sky130hd,o21ai_2,A1->Y,rise,negative_unate,A2=0&B1=1,[^,]*,[^,]*,[^,]*,5.762e-11,2.497e-15,' \
       build/ci-stress/runs/sky130hd/o21ai_2/points.csv) > tests/cases/model/heldout-o21ai_2/points.csv

The file is the model store's own CSV form, so `read_points_csv` reads it unchanged.
