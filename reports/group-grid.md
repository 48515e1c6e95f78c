# Lines of the per-group model on a coarser grid and on the whole grid

The lines of a state's stress space feed the non-uniform model only. They are each active group alone, where two or more groups are active, and the rays in both orders at ratios 1/3 and 2/3, where exactly two are. A session runs them on the whole 9 x 8 base grid, or on a coarser grid (every slew of the base grid by its loads 0, 2, 5 and 7). Between a grid's loads the model reads a line as straight plus a factor times the bend of D_all, which is measured on the whole grid, the factor being the line's change over D_all's across the interval, or its share of D_all where D_all hardly changes. This report compares the two grids on sky130hd o21ai_2 from two full sessions that differ in the lines' grid alone. Their fresh and D_all values differ by at most 0.00 ps at the base grid points.

The stress spec is ci-stress (dVth_H = 0.5 V at the horizon of 10 years). A share of the bound is the coarser grid's value minus the whole-grid one over max(5%, 2 ps) of the whole-grid value, for the delay and for the output slew alike.

The figures come from make group-grid at commit 3689cce: husk session of sky130hd o21ai_2 with --group-grid slews in build/group-slews/runs and with --group-grid whole (the default) in build/ci-stress/runs.

| group grid | session points | session CPU (s) |
|---|---:|---:|
| slews by four loads | 18000 | 589.5 |
| whole | 26640 | 708.5 |

## Lines at the base grid points

Each row gives, for one line, the largest share of the bound by which the coarser grid moves fresh plus the line's delta, over every knot and base grid point, and where it lies.

| arc | state | line | delay, coarse minus whole (ps) | at | of bound | slew, coarse minus whole (ps) | at | of bound |
|---|---|---|---:|---|---:|---:|---|---:|
| A1->Y rise | A2=0&B1=1 | A1 | 20.05 | 1500 ps, 62.28 fF, x = 0.6 | +0.25 | 21.43 | 1500 ps, 12.47 fF, x = 1 | +1.11 |
| A1->Y rise | A2=0&B1=1 | A2 | -9.79 | 998.1 ps, 12.47 fF, x = 0.8 | -0.31 | -17.63 | 1500 ps, 12.47 fF, x = 0.8 | -0.78 |
| A1->Y rise | A2=0&B1=1 | A1:A2:1/3 | 13.90 | 1500 ps, 12.47 fF, x = 1 | +0.20 | 18.70 | 1500 ps, 12.47 fF, x = 1 | +0.92 |
| A1->Y rise | A2=0&B1=1 | A1:A2:2/3 | 10.59 | 1500 ps, 12.47 fF, x = 1 | +0.15 | 12.49 | 1500 ps, 12.47 fF, x = 1 | +0.53 |
| A1->Y rise | A2=0&B1=1 | A2:A1:1/3 | -13.37 | 1500 ps, 12.47 fF, x = 1 | -0.25 | -15.01 | 1500 ps, 12.47 fF, x = 0.8 | -0.66 |
| A1->Y rise | A2=0&B1=1 | A2:A1:2/3 | -8.72 | 1500 ps, 12.47 fF, x = 0.8 | -0.15 | 10.92 | 998.1 ps, 12.47 fF, x = 1 | +0.41 |
| A1->Y fall | A2=0&B1=1 | A1 | 0.11 | 5 ps, 12.47 fF, x = 0.6 | +0.03 | -0.18 | 130.2 ps, 5.58 fF, x = 0.8 | -0.08 |
| A1->Y fall | A2=0&B1=1 | A2 | 0.23 | 1500 ps, 1.117 fF, x = 0.8 | +0.06 | 0.12 | 130.2 ps, 5.58 fF, x = 0.8 | +0.06 |
| A1->Y fall | A2=0&B1=1 | A1:A2:1/3 | 0.21 | 1500 ps, 1.117 fF, x = 1 | +0.05 | -0.16 | 130.2 ps, 5.58 fF, x = 1 | -0.07 |
| A1->Y fall | A2=0&B1=1 | A1:A2:2/3 | -0.23 | 1500 ps, 1.117 fF, x = 0.6 | -0.06 | -0.15 | 130.2 ps, 5.58 fF, x = 1 | -0.07 |
| A1->Y fall | A2=0&B1=1 | A2:A1:1/3 | 0.14 | 1500 ps, 1.117 fF, x = 1 | +0.04 | 0.07 | 130.2 ps, 5.58 fF, x = 0.8 | +0.03 |
| A1->Y fall | A2=0&B1=1 | A2:A1:2/3 | 0.09 | 1500 ps, 1.117 fF, x = 1 | +0.03 | -0.13 | 998.1 ps, 5.58 fF, x = 1 | -0.02 |
| A2->Y rise | A1=0&B1=1 | A1 | 25.36 | 1500 ps, 62.28 fF, x = 1 | +0.32 | -15.40 | 1500 ps, 12.47 fF, x = 0.8 | -0.68 |
| A2->Y rise | A1=0&B1=1 | A2 | 9.19 | 664.1 ps, 12.47 fF, x = 0.8 | +0.26 | 26.79 | 1500 ps, 12.47 fF, x = 1 | +1.12 |
| A2->Y rise | A1=0&B1=1 | A1:A2:1/3 | -16.87 | 1500 ps, 12.47 fF, x = 1 | -0.34 | 19.47 | 664.1 ps, 12.47 fF, x = 1 | +0.96 |
| A2->Y rise | A1=0&B1=1 | A1:A2:2/3 | -13.29 | 1500 ps, 12.47 fF, x = 0.8 | -0.25 | 24.23 | 998.1 ps, 12.47 fF, x = 1 | +1.01 |
| A2->Y rise | A1=0&B1=1 | A2:A1:1/3 | 11.11 | 998.1 ps, 12.47 fF, x = 1 | +0.21 | 23.06 | 1500 ps, 12.47 fF, x = 1 | +0.92 |
| A2->Y rise | A1=0&B1=1 | A2:A1:2/3 | 7.57 | 998.1 ps, 12.47 fF, x = 1 | +0.14 | 16.27 | 1500 ps, 12.47 fF, x = 1 | +0.60 |
| A2->Y fall | A1=0&B1=1 | A1 | -0.20 | 1500 ps, 1.117 fF, x = 1 | -0.10 | 0.21 | 130.2 ps, 5.58 fF, x = 1 | +0.11 |
| A2->Y fall | A1=0&B1=1 | A2 | -0.08 | 664.1 ps, 5.58 fF, x = 0.8 | -0.01 | 0.52 | 998.1 ps, 12.47 fF, x = 0.4 | +0.06 |
| A2->Y fall | A1=0&B1=1 | A1:A2:1/3 | -0.79 | 664.1 ps, 5.58 fF, x = 1 | -0.13 | 0.30 | 57.62 ps, 12.47 fF, x = 1 | +0.11 |
| A2->Y fall | A1=0&B1=1 | A1:A2:2/3 | -0.18 | 1500 ps, 1.117 fF, x = 0.24 | -0.09 | -0.92 | 998.1 ps, 12.47 fF, x = 0.4 | -0.11 |
| A2->Y fall | A1=0&B1=1 | A2:A1:1/3 | -0.07 | 664.1 ps, 5.58 fF, x = 0.8 | -0.01 | 0.38 | 998.1 ps, 12.47 fF, x = 0.4 | +0.04 |
| A2->Y fall | A1=0&B1=1 | A2:A1:2/3 | -0.05 | 664.1 ps, 5.58 fF, x = 0.8 | -0.01 | 0.20 | 998.1 ps, 12.47 fF, x = 0.4 | +0.02 |
| B1->Y rise | A1=0&A2=1 | B1 | 0.01 | 11.29 ps, 12.47 fF, x = 0.8 | +0.00 | 0.02 | 664.1 ps, 12.47 fF, x = 0.4 | +0.00 |
| B1->Y rise | A1=0&A2=1 | A1 | 0.24 | 5 ps, 12.47 fF, x = 1 | +0.07 | -0.65 | 664.1 ps, 12.47 fF, x = 0.4 | -0.07 |
| B1->Y rise | A1=0&A2=1 | B1:A1:1/3 | 0.01 | 11.29 ps, 12.47 fF, x = 0.6 | +0.00 | -0.03 | 11.29 ps, 12.47 fF, x = 1 | -0.00 |
| B1->Y rise | A1=0&A2=1 | B1:A1:2/3 | 0.01 | 11.29 ps, 12.47 fF, x = 0.6 | +0.00 | 0.02 | 664.1 ps, 12.47 fF, x = 0.4 | +0.00 |
| B1->Y rise | A1=0&A2=1 | A1:B1:1/3 | 2.37 | 130.2 ps, 5.58 fF, x = 1 | +0.41 | 18.94 | 664.1 ps, 12.47 fF, x = 0.4 | +2.01 |
| B1->Y rise | A1=0&A2=1 | A1:B1:2/3 | 7.52 | 294 ps, 12.47 fF, x = 1 | +0.52 | 20.45 | 664.1 ps, 12.47 fF, x = 0.4 | +2.16 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.34 | 294 ps, 12.47 fF, x = 0.4 | +0.03 | 21.71 | 1500 ps, 12.47 fF, x = 0.8 | +1.19 |
| B1->Y rise | A1=1&A2=0 | A2 | 0.24 | 5 ps, 12.47 fF, x = 1 | +0.07 | -21.14 | 1500 ps, 12.47 fF, x = 1 | -1.38 |
| B1->Y rise | A1=1&A2=0 | B1:A2:1/3 | 0.19 | 294 ps, 12.47 fF, x = 0.4 | +0.02 | 18.61 | 1500 ps, 12.47 fF, x = 0.8 | +1.04 |
| B1->Y rise | A1=1&A2=0 | B1:A2:2/3 | 0.08 | 294 ps, 12.47 fF, x = 0.4 | +0.01 | 9.94 | 1500 ps, 12.47 fF, x = 0.8 | +0.58 |
| B1->Y rise | A1=1&A2=0 | A2:B1:1/3 | 2.27 | 130.2 ps, 5.58 fF, x = 1 | +0.39 | 32.12 | 1500 ps, 62.28 fF, x = 1 | +1.14 |
| B1->Y rise | A1=1&A2=0 | A2:B1:2/3 | 7.32 | 294 ps, 12.47 fF, x = 1 | +0.51 | 43.70 | 1500 ps, 62.28 fF, x = 1 | +1.33 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.01 | 130.2 ps, 5.58 fF, x = 0.24 | +0.00 | -0.00 | 25.51 ps, 5.58 fF, x = 0.8 | -0.00 |
| B1->Y fall | A1=0&A2=1 | A1 | 0.35 | 5 ps, 12.47 fF, x = 1 | +0.14 | -0.93 | 57.62 ps, 62.28 fF, x = 0.8 | -0.08 |
| B1->Y fall | A1=0&A2=1 | B1:A1:1/3 | 0.01 | 130.2 ps, 5.58 fF, x = 0.24 | +0.00 | -0.00 | 25.51 ps, 5.58 fF, x = 0.8 | -0.00 |
| B1->Y fall | A1=0&A2=1 | B1:A1:2/3 | 0.01 | 130.2 ps, 5.58 fF, x = 0.24 | +0.00 | -0.00 | 25.51 ps, 5.58 fF, x = 0.8 | -0.00 |
| B1->Y fall | A1=0&A2=1 | A1:B1:1/3 | 0.53 | 1500 ps, 5.58 fF, x = 1 | +0.16 | -1.11 | 1500 ps, 5.58 fF, x = 0.8 | -0.10 |
| B1->Y fall | A1=0&A2=1 | A1:B1:2/3 | 0.33 | 1500 ps, 5.58 fF, x = 0.6 | +0.10 | -0.71 | 1500 ps, 5.58 fF, x = 0.6 | -0.06 |
| B1->Y fall | A1=1&A2=0 | B1 | 0.22 | 1500 ps, 1.117 fF, x = 0.6 | +0.10 | -5.09 | 1500 ps, 5.58 fF, x = 0.6 | -0.46 |
| B1->Y fall | A1=1&A2=0 | A2 | 0.46 | 130.2 ps, 12.47 fF, x = 1 | +0.10 | -4.77 | 1500 ps, 5.58 fF, x = 0.4 | -0.47 |
| B1->Y fall | A1=1&A2=0 | B1:A2:1/3 | 0.22 | 57.62 ps, 5.58 fF, x = 1 | +0.08 | -5.71 | 1500 ps, 5.58 fF, x = 0.6 | -0.52 |
| B1->Y fall | A1=1&A2=0 | B1:A2:2/3 | 0.14 | 57.62 ps, 5.58 fF, x = 1 | +0.05 | 2.94 | 1500 ps, 5.58 fF, x = 0.4 | +0.27 |
| B1->Y fall | A1=1&A2=0 | A2:B1:1/3 | 0.33 | 130.2 ps, 12.47 fF, x = 1 | +0.07 | -5.24 | 1500 ps, 5.58 fF, x = 0.4 | -0.51 |
| B1->Y fall | A1=1&A2=0 | A2:B1:2/3 | 0.15 | 130.2 ps, 12.47 fF, x = 1 | +0.03 | -5.38 | 1500 ps, 5.58 fF, x = 0.4 | -0.51 |

## Effect on the pairwise model at the held-out corners

Each row gives the largest share of the bound by which the coarser grid moves the pairwise model away from the whole-grid one over the 72 base grid points, where it lies, and how many of the points lie beyond half the bound.

| arc | state | corner | delay, coarse minus whole (ps) | at | of bound | beyond half | slew, coarse minus whole (ps) | at | of bound | beyond half |
|---|---|---|---:|---|---:|---:|---:|---|---:|---:|
| A1->Y rise | A2=0&B1=1 | h1 | -6.74 | 998.1 ps, 12.47 fF | -0.17 | 0 | -11.12 | 1500 ps, 12.47 fF | -0.51 | 1 |
| A1->Y rise | A2=0&B1=1 | h2 | 12.49 | 1500 ps, 12.47 fF | +0.18 | 0 | 16.24 | 1500 ps, 12.47 fF | +0.79 | 2 |
| A1->Y rise | A2=0&B1=1 | h3 | -12.97 | 1500 ps, 12.47 fF | -0.29 | 0 | -11.43 | 1500 ps, 12.47 fF | -0.42 | 0 |
| A1->Y fall | A2=0&B1=1 | h1 | -0.53 | 57.62 ps, 62.28 fF | -0.05 | 0 | 0.08 | 130.2 ps, 5.58 fF | +0.04 | 0 |
| A1->Y fall | A2=0&B1=1 | h2 | -0.65 | 57.62 ps, 62.28 fF | -0.06 | 0 | -0.16 | 130.2 ps, 5.58 fF | -0.07 | 0 |
| A1->Y fall | A2=0&B1=1 | h3 | 0.16 | 1500 ps, 1.117 fF | +0.05 | 0 | 0.10 | 130.2 ps, 5.58 fF | +0.05 | 0 |
| A2->Y rise | A1=0&B1=1 | h1 | 9.25 | 998.1 ps, 12.47 fF | +0.21 | 0 | 13.58 | 1500 ps, 12.47 fF | +0.62 | 2 |
| A2->Y rise | A1=0&B1=1 | h2 | -9.97 | 1500 ps, 12.47 fF | -0.19 | 0 | 12.66 | 998.1 ps, 12.47 fF | +0.59 | 1 |
| A2->Y rise | A1=0&B1=1 | h3 | 13.78 | 998.1 ps, 12.47 fF | +0.27 | 0 | 29.02 | 1500 ps, 12.47 fF | +1.20 | 4 |
| A2->Y fall | A1=0&B1=1 | h1 | -0.59 | 57.62 ps, 62.28 fF | -0.06 | 0 | 0.46 | 1500 ps, 5.58 fF | +0.05 | 0 |
| A2->Y fall | A1=0&B1=1 | h2 | -0.83 | 57.62 ps, 62.28 fF | -0.08 | 0 | 0.23 | 57.62 ps, 12.47 fF | +0.08 | 0 |
| A2->Y fall | A1=0&B1=1 | h3 | -0.19 | 57.62 ps, 62.28 fF | -0.02 | 0 | 0.31 | 1500 ps, 12.47 fF | +0.03 | 0 |
| B1->Y rise | A1=0&A2=1 | h1 | -0.00 | 57.62 ps, 5.58 fF | -0.00 | 0 | -0.61 | 664.1 ps, 12.47 fF | -0.06 | 0 |
| B1->Y rise | A1=0&A2=1 | h2 | 0.22 | 5 ps, 12.47 fF | +0.03 | 0 | -0.13 | 294 ps, 5.58 fF | -0.03 | 0 |
| B1->Y rise | A1=0&A2=1 | h3 | 0.01 | 11.29 ps, 5.58 fF | +0.00 | 0 | -0.04 | 294 ps, 5.58 fF | -0.01 | 0 |
| B1->Y rise | A1=1&A2=0 | h1 | -0.71 | 1500 ps, 12.47 fF | -0.02 | 0 | -9.99 | 998.1 ps, 12.47 fF | -0.79 | 2 |
| B1->Y rise | A1=1&A2=0 | h2 | 0.55 | 1500 ps, 12.47 fF | +0.01 | 0 | 18.04 | 1500 ps, 12.47 fF | +1.04 | 4 |
| B1->Y rise | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 |
| B1->Y fall | A1=0&A2=1 | h1 | 0.11 | 5 ps, 12.47 fF | +0.05 | 0 | 0.10 | 294 ps, 12.47 fF | +0.02 | 0 |
| B1->Y fall | A1=0&A2=1 | h2 | 0.15 | 5 ps, 12.47 fF | +0.06 | 0 | -0.09 | 25.51 ps, 5.58 fF | -0.05 | 0 |
| B1->Y fall | A1=0&A2=1 | h3 | 0.01 | 664.1 ps, 1.117 fF | +0.01 | 0 | 0.02 | 25.51 ps, 5.58 fF | +0.01 | 0 |
| B1->Y fall | A1=1&A2=0 | h1 | -0.32 | 1500 ps, 5.58 fF | -0.06 | 0 | 2.54 | 1500 ps, 12.47 fF | +0.19 | 0 |
| B1->Y fall | A1=1&A2=0 | h2 | -0.39 | 1500 ps, 12.47 fF | -0.04 | 0 | -7.35 | 1500 ps, 5.58 fF | -0.69 | 2 |
| B1->Y fall | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 |

## Result

On the lines the coarser grid moves the delay by at most +0.52 of the bound (7.52 ps on B1->Y rise (A1=0&A2=1), line A1:B1:2/3 at x = 1, 294 ps, 12.47 fF). At the held-out corners it moves the pairwise model's delay by at most -0.29 of the bound (-12.97 ps on A1->Y rise (A2=0&B1=1) at h3, 1500 ps, 12.47 fF), which is within half the bound, and 0 of 1728 state, corner and point triples lie beyond half the bound.

On the lines the coarser grid moves the output slew by at most +2.16 of the bound (20.45 ps on B1->Y rise (A1=0&A2=1), line A1:B1:2/3 at x = 0.4, 664.1 ps, 12.47 fF). At the held-out corners it moves the pairwise model's output slew by at most +1.20 of the bound (29.02 ps on A2->Y rise (A1=0&B1=1) at h3, 1500 ps, 12.47 fF), which is beyond half the bound, and 18 of 1728 state, corner and point triples lie beyond half the bound.

This measures the coarser grid against the whole grid only. Both models still carry the error of the form itself, which the model-form report measures against direct runs.
