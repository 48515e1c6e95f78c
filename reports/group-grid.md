# Per-group deltas on the sub-grid and on the whole grid

The lines of a state's stress space feed the non-uniform model only. They are each active group alone, where two or more groups are active, and the rays in both orders at ratios 1/3 and 2/3, where exactly two are. A session runs them either on the 4 x 4 sub-grid of the base grid (slews 0, 3, 6 and 8, loads 0, 2, 5 and 7) or on the whole 9 x 8 base grid. The model reads a line as D_all, which is measured on the whole grid, plus the line's difference from D_all, bilinear on the line's own grid. This report compares the two grids on sky130hd o21ai_2 from two full sessions that differ in the group grid alone. Their fresh and D_all values differ by at most 0.00 ps at the base grid points.

The stress spec is ci-stress (dVth_H = 0.5 V at the horizon of 10 years). A share of the bound is the sub-grid value minus the whole-grid one over max(5%, 2 ps) of the whole-grid value, for the delay and for the output slew alike.

The figures come from make group-grid at commit 7111713: husk session of sky130hd o21ai_2 with --group-grid sub in build/ci-stress/runs and with --group-grid whole in build/group-whole/runs.

| group grid | session points | session CPU (s) |
|---|---:|---:|
| sub | 13200 | 429.4 |
| whole | 26640 | 733.5 |

## Lines at the base grid points

Each row gives, for one line, the largest share of the bound by which the sub-grid moves fresh plus the line's delta, over every knot and base grid point, and where it lies.

| arc | state | line | delay, sub minus whole (ps) | at | of bound | slew, sub minus whole (ps) | at | of bound |
|---|---|---|---:|---|---:|---:|---|---:|
| A1->Y rise | A2=0&B1=1 | A1 | -11.92 | 1500 ps, 12.47 fF, x = 0.8 | -0.20 | 4.15 | 294 ps, 0.5 fF, x = 0.8 | +0.83 |
| A1->Y rise | A2=0&B1=1 | A2 | -11.32 | 294 ps, 0.5 fF, x = 0.8 | -0.90 | -5.52 | 294 ps, 0.5 fF, x = 0.4 | -1.20 |
| A1->Y rise | A2=0&B1=1 | A1:A2:1/3 | -9.05 | 1500 ps, 12.47 fF, x = 0.8 | -0.15 | 2.83 | 294 ps, 0.5 fF, x = 0.8 | +0.54 |
| A1->Y rise | A2=0&B1=1 | A1:A2:2/3 | -1.05 | 25.51 ps, 0.5 fF, x = 1 | -0.09 | 1.36 | 294 ps, 0.5 fF, x = 0.8 | +0.23 |
| A1->Y rise | A2=0&B1=1 | A2:A1:1/3 | -7.46 | 294 ps, 0.5 fF, x = 0.6 | -0.58 | 9.88 | 294 ps, 0.5 fF, x = 1 | +1.28 |
| A1->Y rise | A2=0&B1=1 | A2:A1:2/3 | -3.66 | 294 ps, 0.5 fF, x = 0.6 | -0.26 | 5.68 | 294 ps, 0.5 fF, x = 0.8 | +0.90 |
| A1->Y fall | A2=0&B1=1 | A1 | 3.71 | 1500 ps, 12.47 fF, x = 1 | +0.33 | 0.59 | 130.2 ps, 2.497 fF, x = 1 | +0.29 |
| A1->Y fall | A2=0&B1=1 | A2 | 1.09 | 998.1 ps, 0.5 fF, x = 1 | +0.28 | -0.32 | 294 ps, 0.5 fF, x = 1 | -0.15 |
| A1->Y fall | A2=0&B1=1 | A1:A2:1/3 | 1.90 | 1500 ps, 5.58 fF, x = 1 | +0.26 | 0.42 | 130.2 ps, 2.497 fF, x = 1 | +0.21 |
| A1->Y fall | A2=0&B1=1 | A1:A2:2/3 | 1.10 | 1500 ps, 5.58 fF, x = 1 | +0.16 | 0.27 | 130.2 ps, 2.497 fF, x = 1 | +0.13 |
| A1->Y fall | A2=0&B1=1 | A2:A1:1/3 | 0.42 | 998.1 ps, 0.5 fF, x = 0.24 | +0.09 | -0.10 | 294 ps, 0.5 fF, x = 1 | -0.05 |
| A1->Y fall | A2=0&B1=1 | A2:A1:2/3 | 0.17 | 998.1 ps, 0.5 fF, x = 0.24 | +0.04 | 0.05 | 130.2 ps, 5.58 fF, x = 0.8 | +0.02 |
| A2->Y rise | A1=0&B1=1 | A1 | -14.81 | 294 ps, 0.5 fF, x = 0.8 | -1.46 | -12.65 | 294 ps, 0.5 fF, x = 0.6 | -2.36 |
| A2->Y rise | A1=0&B1=1 | A2 | -2.76 | 294 ps, 0.5 fF, x = 0.6 | -0.21 | 3.56 | 294 ps, 1.117 fF, x = 0.8 | +0.58 |
| A2->Y rise | A1=0&B1=1 | A1:A2:1/3 | -11.23 | 294 ps, 0.5 fF, x = 0.6 | -1.02 | -43.09 | 1500 ps, 12.47 fF, x = 0.8 | -1.84 |
| A2->Y rise | A1=0&B1=1 | A1:A2:2/3 | -5.99 | 294 ps, 0.5 fF, x = 0.6 | -0.48 | 10.14 | 294 ps, 0.5 fF, x = 1 | +1.34 |
| A2->Y rise | A1=0&B1=1 | A2:A1:1/3 | -2.08 | 294 ps, 0.5 fF, x = 0.6 | -0.16 | 2.96 | 294 ps, 1.117 fF, x = 0.8 | +0.46 |
| A2->Y rise | A1=0&B1=1 | A2:A1:2/3 | -1.03 | 25.51 ps, 0.5 fF, x = 1 | -0.09 | 1.99 | 294 ps, 1.117 fF, x = 0.8 | +0.28 |
| A2->Y fall | A1=0&B1=1 | A1 | 1.22 | 998.1 ps, 0.5 fF, x = 0.4 | +0.45 | -0.33 | 294 ps, 0.5 fF, x = 1 | -0.16 |
| A2->Y fall | A1=0&B1=1 | A2 | 0.12 | 294 ps, 0.5 fF, x = 1 | +0.04 | -0.07 | 294 ps, 0.5 fF, x = 1 | -0.04 |
| A2->Y fall | A1=0&B1=1 | A1:A2:1/3 | 0.68 | 998.1 ps, 0.5 fF, x = 0.4 | +0.27 | 0.26 | 130.2 ps, 5.58 fF, x = 1 | +0.13 |
| A2->Y fall | A1=0&B1=1 | A1:A2:2/3 | 0.26 | 998.1 ps, 0.5 fF, x = 0.4 | +0.10 | 0.15 | 130.2 ps, 5.58 fF, x = 1 | +0.07 |
| A2->Y fall | A1=0&B1=1 | A2:A1:1/3 | 0.10 | 294 ps, 0.5 fF, x = 1 | +0.03 | -0.06 | 294 ps, 0.5 fF, x = 1 | -0.03 |
| A2->Y fall | A1=0&B1=1 | A2:A1:2/3 | 0.06 | 294 ps, 0.5 fF, x = 1 | +0.02 | -0.04 | 294 ps, 0.5 fF, x = 1 | -0.02 |
| B1->Y rise | A1=0&A2=1 | B1 | -0.01 | 11.29 ps, 27.87 fF, x = 0.4 | -0.00 | -0.03 | 11.29 ps, 27.87 fF, x = 0.8 | -0.00 |
| B1->Y rise | A1=0&A2=1 | A1 | -22.99 | 294 ps, 5.58 fF, x = 1 | -3.05 | -19.58 | 294 ps, 0.5 fF, x = 1 | -6.48 |
| B1->Y rise | A1=0&A2=1 | B1:A1:1/3 | -0.01 | 11.29 ps, 12.47 fF, x = 1 | -0.00 | -0.03 | 11.29 ps, 12.47 fF, x = 1 | -0.00 |
| B1->Y rise | A1=0&A2=1 | B1:A1:2/3 | -0.01 | 11.29 ps, 27.87 fF, x = 0.6 | -0.00 | -0.05 | 11.29 ps, 27.87 fF, x = 1 | -0.00 |
| B1->Y rise | A1=0&A2=1 | A1:B1:1/3 | -22.25 | 294 ps, 5.58 fF, x = 1 | -2.28 | -16.84 | 294 ps, 0.5 fF, x = 1 | -5.41 |
| B1->Y rise | A1=0&A2=1 | A1:B1:2/3 | -14.43 | 294 ps, 5.58 fF, x = 1 | -1.20 | -10.98 | 294 ps, 0.5 fF, x = 1 | -3.56 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.43 | 294 ps, 1.117 fF, x = 1 | +0.03 | 7.21 | 294 ps, 0.5 fF, x = 0.8 | +1.59 |
| B1->Y rise | A1=1&A2=0 | A2 | -22.99 | 294 ps, 5.58 fF, x = 1 | -3.05 | -20.29 | 294 ps, 0.5 fF, x = 1 | -6.46 |
| B1->Y rise | A1=1&A2=0 | B1:A2:1/3 | 0.07 | 130.2 ps, 1.117 fF, x = 0.6 | +0.01 | 7.58 | 294 ps, 0.5 fF, x = 0.8 | +1.97 |
| B1->Y rise | A1=1&A2=0 | B1:A2:2/3 | 0.05 | 294 ps, 12.47 fF, x = 0.4 | +0.00 | 2.41 | 294 ps, 0.5 fF, x = 0.8 | +0.70 |
| B1->Y rise | A1=1&A2=0 | A2:B1:1/3 | -22.25 | 294 ps, 5.58 fF, x = 1 | -2.27 | -17.37 | 294 ps, 0.5 fF, x = 1 | -5.36 |
| B1->Y rise | A1=1&A2=0 | A2:B1:2/3 | -14.43 | 294 ps, 5.58 fF, x = 1 | -1.19 | -11.16 | 294 ps, 0.5 fF, x = 1 | -3.48 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.01 | 1500 ps, 5.58 fF, x = 1 | +0.00 | 0.00 | 130.2 ps, 0.5 fF, x = 1 | +0.00 |
| B1->Y fall | A1=0&A2=1 | A1 | 7.37 | 1500 ps, 5.58 fF, x = 1 | +1.66 | -1.85 | 294 ps, 0.5 fF, x = 1 | -0.73 |
| B1->Y fall | A1=0&A2=1 | B1:A1:1/3 | 0.01 | 1500 ps, 5.58 fF, x = 1 | +0.00 | 0.00 | 130.2 ps, 0.5 fF, x = 1 | +0.00 |
| B1->Y fall | A1=0&A2=1 | B1:A1:2/3 | 0.01 | 1500 ps, 5.58 fF, x = 1 | +0.00 | 0.00 | 130.2 ps, 0.5 fF, x = 1 | +0.00 |
| B1->Y fall | A1=0&A2=1 | A1:B1:1/3 | 3.64 | 1500 ps, 5.58 fF, x = 0.6 | +1.01 | -1.04 | 294 ps, 0.5 fF, x = 0.8 | -0.41 |
| B1->Y fall | A1=0&A2=1 | A1:B1:2/3 | 1.45 | 1500 ps, 5.58 fF, x = 0.4 | +0.42 | -0.40 | 294 ps, 0.5 fF, x = 0.6 | -0.16 |
| B1->Y fall | A1=1&A2=0 | B1 | 3.93 | 1500 ps, 5.58 fF, x = 1 | +0.65 | -0.51 | 130.2 ps, 0.5 fF, x = 0.6 | -0.25 |
| B1->Y fall | A1=1&A2=0 | A2 | 2.10 | 998.1 ps, 0.5 fF, x = 1 | +0.83 | -1.09 | 294 ps, 0.5 fF, x = 1 | -0.47 |
| B1->Y fall | A1=1&A2=0 | B1:A2:1/3 | 2.80 | 1500 ps, 5.58 fF, x = 1 | +0.50 | -0.39 | 25.51 ps, 2.497 fF, x = 1 | -0.19 |
| B1->Y fall | A1=1&A2=0 | B1:A2:2/3 | 1.54 | 1500 ps, 5.58 fF, x = 1 | +0.30 | -0.24 | 25.51 ps, 2.497 fF, x = 1 | -0.12 |
| B1->Y fall | A1=1&A2=0 | A2:B1:1/3 | 0.92 | 998.1 ps, 0.5 fF, x = 0.8 | +0.41 | -0.56 | 294 ps, 0.5 fF, x = 0.6 | -0.23 |
| B1->Y fall | A1=1&A2=0 | A2:B1:2/3 | 0.40 | 998.1 ps, 0.5 fF, x = 0.4 | +0.14 | -0.21 | 294 ps, 0.5 fF, x = 0.6 | -0.08 |

## Effect on the pairwise model at the held-out corners

Each row gives the largest share of the bound by which the sub-grid moves the pairwise model away from the whole-grid one over the 72 base grid points, where it lies, and how many of the points lie beyond half the bound.

| arc | state | corner | delay, sub minus whole (ps) | at | of bound | beyond half | slew, sub minus whole (ps) | at | of bound | beyond half |
|---|---|---|---:|---|---:|---:|---:|---|---:|---:|
| A1->Y rise | A2=0&B1=1 | h1 | -5.15 | 294 ps, 0.5 fF | -0.35 | 0 | 6.25 | 294 ps, 2.497 fF | +0.81 | 7 |
| A1->Y rise | A2=0&B1=1 | h2 | -1.14 | 25.51 ps, 0.5 fF | -0.11 | 0 | 4.41 | 998.1 ps, 12.47 fF | +0.22 | 0 |
| A1->Y rise | A2=0&B1=1 | h3 | -9.77 | 294 ps, 0.5 fF | -0.65 | 3 | 8.19 | 294 ps, 0.5 fF | +1.08 | 12 |
| A1->Y fall | A2=0&B1=1 | h1 | 0.17 | 294 ps, 0.5 fF | +0.04 | 0 | -0.13 | 998.1 ps, 0.5 fF | -0.03 | 0 |
| A1->Y fall | A2=0&B1=1 | h2 | 1.36 | 1500 ps, 5.58 fF | +0.19 | 0 | 0.32 | 130.2 ps, 2.497 fF | +0.16 | 0 |
| A1->Y fall | A2=0&B1=1 | h3 | 0.72 | 998.1 ps, 0.5 fF | +0.18 | 0 | -0.24 | 294 ps, 0.5 fF | -0.12 | 0 |
| A2->Y rise | A1=0&B1=1 | h1 | -5.35 | 1500 ps, 12.47 fF | -0.09 | 0 | 1.88 | 294 ps, 1.117 fF | +0.30 | 0 |
| A2->Y rise | A1=0&B1=1 | h2 | -27.17 | 1500 ps, 12.47 fF | -0.51 | 1 | 11.79 | 294 ps, 1.117 fF | +1.60 | 13 |
| A2->Y rise | A1=0&B1=1 | h3 | -1.72 | 25.51 ps, 0.5 fF | -0.18 | 0 | 3.13 | 294 ps, 0.5 fF | +0.43 | 0 |
| A2->Y fall | A1=0&B1=1 | h1 | 0.04 | 130.2 ps, 0.5 fF | +0.01 | 0 | -0.04 | 294 ps, 1.117 fF | -0.02 | 0 |
| A2->Y fall | A1=0&B1=1 | h2 | 0.31 | 294 ps, 0.5 fF | +0.09 | 0 | 0.19 | 130.2 ps, 5.58 fF | +0.10 | 0 |
| A2->Y fall | A1=0&B1=1 | h3 | 0.11 | 294 ps, 0.5 fF | +0.03 | 0 | -0.07 | 294 ps, 0.5 fF | -0.03 | 0 |
| B1->Y rise | A1=0&A2=1 | h1 | -0.01 | 11.29 ps, 27.87 fF | -0.00 | 0 | 0.00 | 130.2 ps, 0.5 fF | +0.00 | 0 |
| B1->Y rise | A1=0&A2=1 | h2 | -4.08 | 130.2 ps, 0.5 fF | -0.71 | 5 | -6.54 | 294 ps, 0.5 fF | -2.12 | 14 |
| B1->Y rise | A1=0&A2=1 | h3 | -0.01 | 11.29 ps, 12.47 fF | -0.00 | 0 | -0.02 | 11.29 ps, 12.47 fF | -0.00 | 0 |
| B1->Y rise | A1=1&A2=0 | h1 | -8.22 | 294 ps, 5.58 fF | -0.74 | 6 | -4.43 | 130.2 ps, 0.5 fF | -2.22 | 11 |
| B1->Y rise | A1=1&A2=0 | h2 | 0.03 | 130.2 ps, 0.5 fF | +0.00 | 0 | 3.13 | 294 ps, 0.5 fF | +0.90 | 3 |
| B1->Y rise | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 |
| B1->Y fall | A1=0&A2=1 | h1 | 0.01 | 1500 ps, 5.58 fF | +0.00 | 0 | 0.00 | 130.2 ps, 1.117 fF | +0.00 | 0 |
| B1->Y fall | A1=0&A2=1 | h2 | 0.27 | 294 ps, 0.5 fF | +0.12 | 0 | -0.14 | 294 ps, 0.5 fF | -0.05 | 0 |
| B1->Y fall | A1=0&A2=1 | h3 | 0.01 | 1500 ps, 5.58 fF | +0.00 | 0 | 0.00 | 130.2 ps, 0.5 fF | +0.00 | 0 |
| B1->Y fall | A1=1&A2=0 | h1 | 0.21 | 998.1 ps, 0.5 fF | +0.09 | 0 | -0.17 | 294 ps, 0.5 fF | -0.07 | 0 |
| B1->Y fall | A1=1&A2=0 | h2 | 1.18 | 1500 ps, 5.58 fF | +0.22 | 0 | 0.22 | 130.2 ps, 5.58 fF | +0.09 | 0 |
| B1->Y fall | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 | 0.00 | 5 ps, 0.5 fF | +0.00 | 0 |

## Result

On the lines the sub-grid moves the delay by at most -3.05 of the bound (-22.99 ps on B1->Y rise (A1=0&A2=1), line A1 at x = 1, 294 ps, 5.58 fF). At the held-out corners it moves the pairwise model's delay by at most -0.74 of the bound (-8.22 ps on B1->Y rise (A1=1&A2=0) at h1, 294 ps, 5.58 fF), which is beyond half the bound, and 15 of 1728 state, corner and point triples lie beyond half the bound.

On the lines the sub-grid moves the output slew by at most -6.48 of the bound (-19.58 ps on B1->Y rise (A1=0&A2=1), line A1 at x = 1, 294 ps, 0.5 fF). At the held-out corners it moves the pairwise model's output slew by at most -2.22 of the bound (-4.43 ps on B1->Y rise (A1=1&A2=0) at h1, 130.2 ps, 0.5 fF), which is beyond half the bound, and 60 of 1728 state, corner and point triples lie beyond half the bound.

This measures the sub-grid against the whole grid only. Both models still carry the error of the form itself, which the model-form report measures against direct runs.
