# Held-out entry of o21ai_2

`points.csv` holds the stored points that the hand computation in
`tests/unit/test_heldout_by_hand.cpp` needs: sky130hd o21ai_2 A1->Y output rise in the side state
A2=0&B1=1, at slew 57.62 ps and load 2.497 fF (slew 3 and load 2 of the 9 x 8 base grid). It has
the fresh point and, at the five knots of the stress grid, D_all, each active group alone (A1, A2)
and the four rays (A1:A2 and A2:A1 at 1/3 and 2/3). B1 is skipped on this arc, so it has no points
of its own. `groups.csv` holds the arc edge's rows of the session's groups, and `caps.csv` is the
session's pin capacitance file, which `build_model` needs for every input.

The rows were cut from the session that `make lib SPEC=ci-stress` ran in
`build/ci-stress/runs/sky130hd/o21ai_2/`, whose deck (FNV-1a hash d40123a9b915fb9d in
`session.json`, lines on the whole base grid) is the one `husk deck` writes for this cell and spec.
The cut, from the project root:

    R=build/ci-stress/runs/sky130hd/o21ai_2 F=tests/cases/model/heldout-o21ai_2
    (head -n 1 $R/points.csv
     grep '^sky130hd,o21ai_2,A1->Y,rise,negative_unate,A2=0&B1=1,[^,]*,[^,]*,[^,]*,5.762e-11,2.497e-15,' $R/points.csv) > $F/points.csv
    (head -n 1 $R/groups.csv
     grep '^sky130hd,o21ai_2,A1->Y,rise,A2=0&B1=1,' $R/groups.csv) > $F/groups.csv
    cp $R/caps.csv $F/caps.csv

The same cut of earlier sessions, whose lines ran on coarser grids, gave the same three files,
because this point lies on every grid the lines have run on. The files are the model store's own
CSV forms, so `read_points_csv`, `read_groups_csv` and `read_caps_csv` read them unchanged.
