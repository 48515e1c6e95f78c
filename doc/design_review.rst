Design review: cases from the second review of the plan
=======================================================

Cases of issue 4 ("Cases from a second review of the plan") that hold for the plan, each in
brief. Cases 1 to 3 concern parts not built yet; their rules stand in the parts' rows of
signoff/pending until those parts are built and the case is a test. Case 4 is fixed.

1. Critical path by slack in STA, by delay in SPICE
---------------------------------------------------
report_checks ranks by slack, which carries the capture register's setup time; the path decks
measure arrival at D only. With equal delays in STA and SPICE, a path with a larger setup time
(P: 2000 + 200 s ps, setup 110 ps) is STA's age-0 critical path while another (Q: 2040 + 326 s
ps, setup 50 ps) has the larger arrival, s = (t/H)^(1/4). STA's limit is then 2300 ps, reached by
Q at s = 0.798 (4.0 years); SPICE's is 2346 ps, reached at s = 0.939 (7.8 years). The
specification defines lifetime by delay. Rule: at every age, in STA and in SPICE, the critical
path is the one with the largest data arrival; paths are listed deep enough to cover the spread of
setup times, then sorted by arrival. The dense scan uses the same definition.

2. The path list is cut short
-----------------------------
OpenSTA reports one path per endpoint unless -endpoint_path_count is raised, and
-group_path_count N caps the list; a path that overtakes the age-0 critical path can go unnamed
(several paths into one adder register; more overtakers than N). Rule: at each age, raise both
counts until the list reaches below the age-0 critical path's own delay at that age, and name
every path above it.

3. SPICE lifetime candidates chosen at the STA lifetime only
------------------------------------------------------------
The 0.82 x candidate rule, applied at the STA lifetime alone, can drop the path that SPICE finds
critical at age 0 (its STA delay 940 ps against 0.82 x 1150 = 943 ps), and is undefined when STA
is beyond the horizon while SPICE is not. Rule: candidates are the union of the paths within 0.81
of the STA critical delay at age 0 and at every age that SPICE evaluates, up to H; SPICE searches
up to H even when STA is beyond the horizon.

4. K without a time unit
------------------------
A user working in seconds gives K = 3.75e-4 for 50 mV at 10 years; read with t in years it gives
0.67 mV at the horizon, which passes the range check, and STA, SPICE and the threshold check agree
on the wrong shift. Fixed: K is in V/s^(1/4) with t in seconds, the stress spec's key says so
(k_v_per_s_quarter, or dvth_horizon_v for the shift itself), and the ageing report that
`husk library` writes prints dVth_H in mV. Unit test Nbti.KGivenInSeconds reads
K = 3.75e-4 as about 50 mV at the horizon.

R1. Transition tables between grid points
-----------------------------------------
Random points off the 9 x 8 grid of the first slice, run directly in ngspice, missed the bound
max(5%, 2 ps) on four output transitions of sky130hd (worst: inv_1 A->Y fall_transition at
a050_y10, 1.400 ns and 0.99 fF, -6.4%); every miss lay below 2 fF with an input slew above 0.5 ns.
signoff's one point between grid lines per table did not land there. Fixed in the method: each
session checks the centre of every grid cell fresh and at the largest x and splits an interval
where the centre misses by more than half the bound, in the axis whose edge midpoints miss more
(src/model/refine.cpp, tests Refine.*). The first check of the 9 x 8 grid found centres at up to
1.8 times the bound, on delays as well (hd o21ai_2 B1->Y fall at x = 1, 1.25 ns, 4 fF: -9.8%).
reports/characterisation.md gives the worst centre before and after for every cell (at most 0.63
of the bound after, make test at 3f09676). The refinement was chosen over a denser fixed grid on
the measurement of reports/grid-choice.md (hd o21ai_2): it reaches 0.61 of the bound with 7,800
table points and 457 s of CPU, its checks included, where a fixed 16 x 15 grid reaches 0.68 with
12,000 points and 371 s and a fixed 20 x 19 grid 0.49 with 589 s. For about the same CPU the
refinement gives smaller tables, and it measures every cell's error between points on every run,
which a fixed grid would not. A fresh draw of 1,152 random points off the grid of every table, each run
in ngspice with tools/between-points-review.py's own deck, reached 0.97 of the bound on the
libraries of 1347b25 and 0.56 on those of 3f09676 (reports/between-points-1347b25.md and
reports/between-points-3f09676.md). The review could not reproduce the four transition misses
of the first draw (its ngspice gives 0.1241 ns where that draw gave 0.1302 ns); its worst points on
1347b25 were optimistic cell_fall delays, the same kind that the refinement's first check found.
