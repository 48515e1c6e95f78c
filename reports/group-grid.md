# Per-group deltas on the sub-grid and on the whole grid

The per-group deltas D_g feed the non-uniform model only. A session runs them either on the 4 x 4 sub-grid of the base grid (slews 0, 3, 6 and 8, loads 0, 2, 5 and 7), which the model reads bilinearly in slew and load, or on the whole 9 x 8 base grid. This report compares the two on sky130hd o21ai_2 from two full sessions that differ in the group grid alone. Their fresh and D_all delays differ by at most 0.00 ps at the base grid points.

The stress spec is ci-stress (dVth_H = 0.5 V at the horizon of 10 years). A share of the bound is over max(5%, 2 ps) of the whole-grid delay. Only arc edges and states with two or more active groups carry D_g.

The figures come from make group-grid at commit 7341d90: husk session of sky130hd o21ai_2 with --group-grid sub in build/ci-stress/runs and with --group-grid whole in build/group-whole/runs.

| group grid | session points | session CPU (s) |
|---|---:|---:|
| sub | 10640 | 455.7 |
| whole | 15120 | 571.3 |

## Group deltas at the base grid points

Each row gives the largest difference of the sub-grid D_g from the whole-grid D_g over the base grid points, and its share of the bound of the delay with that group alone shifted.

| arc | state | group | x | sub minus whole (ps) | at | of bound |
|---|---|---|---:|---:|---|---:|
| A1->Y rise | A2=0&B1=1 | A1 | 0.24 | 10.89 | 1500 ps, 62.28 fF | +0.17 |
| A1->Y rise | A2=0&B1=1 | A1 | 0.4 | 20.39 | 1500 ps, 62.28 fF | +0.29 |
| A1->Y rise | A2=0&B1=1 | A1 | 0.6 | 28.28 | 1500 ps, 62.28 fF | +0.36 |
| A1->Y rise | A2=0&B1=1 | A1 | 0.8 | 29.21 | 1500 ps, 62.28 fF | +0.33 |
| A1->Y rise | A2=0&B1=1 | A1 | 1 | 29.26 | 1500 ps, 62.28 fF | +0.28 |
| A1->Y rise | A2=0&B1=1 | A2 | 0.24 | 4.42 | 1500 ps, 62.28 fF | +0.07 |
| A1->Y rise | A2=0&B1=1 | A2 | 0.4 | 8.26 | 1500 ps, 62.28 fF | +0.13 |
| A1->Y rise | A2=0&B1=1 | A2 | 0.6 | 14.63 | 1500 ps, 62.28 fF | +0.21 |
| A1->Y rise | A2=0&B1=1 | A2 | 0.8 | 21.10 | 1500 ps, 62.28 fF | +0.27 |
| A1->Y rise | A2=0&B1=1 | A2 | 1 | 26.90 | 1500 ps, 62.28 fF | +0.30 |
| A1->Y fall | A2=0&B1=1 | A1 | 0.24 | -0.87 | 998.1 ps, 12.47 fF | -0.08 |
| A1->Y fall | A2=0&B1=1 | A1 | 0.4 | 1.61 | 130.2 ps, 139.2 fF | +0.07 |
| A1->Y fall | A2=0&B1=1 | A1 | 0.6 | 2.12 | 130.2 ps, 139.2 fF | +0.09 |
| A1->Y fall | A2=0&B1=1 | A1 | 0.8 | 2.07 | 130.2 ps, 139.2 fF | +0.09 |
| A1->Y fall | A2=0&B1=1 | A1 | 1 | 1.93 | 130.2 ps, 139.2 fF | +0.09 |
| A1->Y fall | A2=0&B1=1 | A2 | 0.24 | -0.74 | 1500 ps, 12.47 fF | -0.07 |
| A1->Y fall | A2=0&B1=1 | A2 | 0.4 | 1.64 | 130.2 ps, 139.2 fF | +0.07 |
| A1->Y fall | A2=0&B1=1 | A2 | 0.6 | -2.17 | 1500 ps, 12.47 fF | -0.20 |
| A1->Y fall | A2=0&B1=1 | A2 | 0.8 | -3.13 | 1500 ps, 12.47 fF | -0.29 |
| A1->Y fall | A2=0&B1=1 | A2 | 1 | -4.14 | 1500 ps, 12.47 fF | -0.39 |
| A2->Y rise | A1=0&B1=1 | A1 | 0.24 | 4.33 | 1500 ps, 62.28 fF | +0.07 |
| A2->Y rise | A1=0&B1=1 | A1 | 0.4 | 8.95 | 1500 ps, 62.28 fF | +0.14 |
| A2->Y rise | A1=0&B1=1 | A1 | 0.6 | 17.79 | 1500 ps, 62.28 fF | +0.28 |
| A2->Y rise | A1=0&B1=1 | A1 | 0.8 | 29.82 | 1500 ps, 62.28 fF | +0.43 |
| A2->Y rise | A1=0&B1=1 | A1 | 1 | 40.63 | 1500 ps, 62.28 fF | +0.52 |
| A2->Y rise | A1=0&B1=1 | A2 | 0.24 | 23.29 | 1500 ps, 62.28 fF | +0.35 |
| A2->Y rise | A1=0&B1=1 | A2 | 0.4 | 36.09 | 1500 ps, 62.28 fF | +0.49 |
| A2->Y rise | A1=0&B1=1 | A2 | 0.6 | 42.00 | 1500 ps, 62.28 fF | +0.50 |
| A2->Y rise | A1=0&B1=1 | A2 | 0.8 | 41.50 | 1500 ps, 62.28 fF | +0.43 |
| A2->Y rise | A1=0&B1=1 | A2 | 1 | 41.04 | 1500 ps, 62.28 fF | +0.36 |
| A2->Y fall | A1=0&B1=1 | A1 | 0.24 | 0.70 | 130.2 ps, 139.2 fF | +0.03 |
| A2->Y fall | A1=0&B1=1 | A1 | 0.4 | 1.69 | 130.2 ps, 139.2 fF | +0.08 |
| A2->Y fall | A1=0&B1=1 | A1 | 0.6 | 2.08 | 130.2 ps, 139.2 fF | +0.10 |
| A2->Y fall | A1=0&B1=1 | A1 | 0.8 | 2.04 | 130.2 ps, 139.2 fF | +0.09 |
| A2->Y fall | A1=0&B1=1 | A1 | 1 | 1.87 | 130.2 ps, 139.2 fF | +0.09 |
| A2->Y fall | A1=0&B1=1 | A2 | 0.24 | -1.80 | 1500 ps, 12.47 fF | -0.19 |
| A2->Y fall | A1=0&B1=1 | A2 | 0.4 | -2.27 | 1500 ps, 12.47 fF | -0.24 |
| A2->Y fall | A1=0&B1=1 | A2 | 0.6 | -2.37 | 1500 ps, 12.47 fF | -0.25 |
| A2->Y fall | A1=0&B1=1 | A2 | 0.8 | -2.30 | 1500 ps, 12.47 fF | -0.24 |
| A2->Y fall | A1=0&B1=1 | A2 | 1 | -2.21 | 1500 ps, 12.47 fF | -0.23 |
| B1->Y rise | A1=0&A2=1 | B1 | 0.24 | 11.71 | 998.1 ps, 62.28 fF | +0.29 |
| B1->Y rise | A1=0&A2=1 | B1 | 0.4 | 25.35 | 998.1 ps, 62.28 fF | +0.57 |
| B1->Y rise | A1=0&A2=1 | B1 | 0.6 | 38.16 | 998.1 ps, 62.28 fF | +0.76 |
| B1->Y rise | A1=0&A2=1 | B1 | 0.8 | 55.65 | 1500 ps, 62.28 fF | +0.75 |
| B1->Y rise | A1=0&A2=1 | B1 | 1 | 57.77 | 1500 ps, 62.28 fF | +0.67 |
| B1->Y rise | A1=0&A2=1 | A1 | 0.24 | -0.17 | 25.51 ps, 139.2 fF | -0.01 |
| B1->Y rise | A1=0&A2=1 | A1 | 0.4 | -0.21 | 294 ps, 139.2 fF | -0.01 |
| B1->Y rise | A1=0&A2=1 | A1 | 0.6 | 0.33 | 130.2 ps, 139.2 fF | +0.01 |
| B1->Y rise | A1=0&A2=1 | A1 | 0.8 | 0.76 | 130.2 ps, 139.2 fF | +0.03 |
| B1->Y rise | A1=0&A2=1 | A1 | 1 | 1.12 | 130.2 ps, 139.2 fF | +0.04 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.24 | 11.74 | 998.1 ps, 62.28 fF | +0.29 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.4 | 25.37 | 998.1 ps, 62.28 fF | +0.57 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.6 | 38.10 | 998.1 ps, 62.28 fF | +0.76 |
| B1->Y rise | A1=1&A2=0 | B1 | 0.8 | 55.57 | 1500 ps, 62.28 fF | +0.75 |
| B1->Y rise | A1=1&A2=0 | B1 | 1 | 57.58 | 1500 ps, 62.28 fF | +0.67 |
| B1->Y rise | A1=1&A2=0 | A2 | 0.24 | -0.30 | 1500 ps, 12.47 fF | -0.01 |
| B1->Y rise | A1=1&A2=0 | A2 | 0.4 | -0.42 | 1500 ps, 12.47 fF | -0.02 |
| B1->Y rise | A1=1&A2=0 | A2 | 0.6 | -0.54 | 1500 ps, 12.47 fF | -0.02 |
| B1->Y rise | A1=1&A2=0 | A2 | 0.8 | 0.75 | 130.2 ps, 139.2 fF | +0.03 |
| B1->Y rise | A1=1&A2=0 | A2 | 1 | 1.12 | 130.2 ps, 139.2 fF | +0.04 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.24 | -5.74 | 1500 ps, 12.47 fF | -0.68 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.4 | -8.16 | 1500 ps, 12.47 fF | -0.99 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.6 | -9.69 | 1500 ps, 12.47 fF | -1.19 |
| B1->Y fall | A1=0&A2=1 | B1 | 0.8 | -10.26 | 1500 ps, 12.47 fF | -1.26 |
| B1->Y fall | A1=0&A2=1 | B1 | 1 | -10.26 | 1500 ps, 12.47 fF | -1.26 |
| B1->Y fall | A1=0&A2=1 | A1 | 0.24 | 0.16 | 11.29 ps, 27.87 fF | +0.03 |
| B1->Y fall | A1=0&A2=1 | A1 | 0.4 | 0.33 | 130.2 ps, 139.2 fF | +0.02 |
| B1->Y fall | A1=0&A2=1 | A1 | 0.6 | 0.54 | 130.2 ps, 139.2 fF | +0.03 |
| B1->Y fall | A1=0&A2=1 | A1 | 0.8 | 0.91 | 130.2 ps, 139.2 fF | +0.04 |
| B1->Y fall | A1=0&A2=1 | A1 | 1 | 1.28 | 130.2 ps, 139.2 fF | +0.06 |
| B1->Y fall | A1=1&A2=0 | B1 | 0.24 | -3.00 | 1500 ps, 12.47 fF | -0.28 |
| B1->Y fall | A1=1&A2=0 | B1 | 0.4 | -4.23 | 1500 ps, 12.47 fF | -0.41 |
| B1->Y fall | A1=1&A2=0 | B1 | 0.6 | -4.76 | 1500 ps, 12.47 fF | -0.46 |
| B1->Y fall | A1=1&A2=0 | B1 | 0.8 | -4.93 | 1500 ps, 12.47 fF | -0.48 |
| B1->Y fall | A1=1&A2=0 | B1 | 1 | -5.00 | 1500 ps, 12.47 fF | -0.48 |
| B1->Y fall | A1=1&A2=0 | A2 | 0.24 | -1.00 | 1500 ps, 12.47 fF | -0.09 |
| B1->Y fall | A1=1&A2=0 | A2 | 0.4 | -1.60 | 1500 ps, 12.47 fF | -0.15 |
| B1->Y fall | A1=1&A2=0 | A2 | 0.6 | -2.58 | 1500 ps, 12.47 fF | -0.25 |
| B1->Y fall | A1=1&A2=0 | A2 | 0.8 | -3.50 | 1500 ps, 12.47 fF | -0.34 |
| B1->Y fall | A1=1&A2=0 | A2 | 1 | -4.41 | 1500 ps, 12.47 fF | -0.44 |

## Effect on the anchored model at the held-out corners

Each row gives the largest share of the bound by which the sub-grid moves the anchored model away from the whole-grid one, over the base grid points.

| arc | state | corner | sub minus whole (ps) | at | of bound |
|---|---|---|---:|---|---:|
| A1->Y rise | A2=0&B1=1 | h1 | -4.83 | 294 ps, 0.5 fF | -0.33 |
| A1->Y rise | A2=0&B1=1 | h2 | 9.92 | 998.1 ps, 12.47 fF | +0.19 |
| A1->Y rise | A2=0&B1=1 | h3 | -6.05 | 294 ps, 0.5 fF | -0.40 |
| A1->Y fall | A2=0&B1=1 | h1 | -0.60 | 1500 ps, 5.58 fF | -0.09 |
| A1->Y fall | A2=0&B1=1 | h2 | 0.95 | 1500 ps, 12.47 fF | +0.09 |
| A1->Y fall | A2=0&B1=1 | h3 | 0.90 | 998.1 ps, 0.5 fF | +0.23 |
| A2->Y rise | A1=0&B1=1 | h1 | 4.12 | 294 ps, 0.5 fF | +0.28 |
| A2->Y rise | A1=0&B1=1 | h2 | -7.60 | 998.1 ps, 12.47 fF | -0.18 |
| A2->Y rise | A1=0&B1=1 | h3 | 24.88 | 998.1 ps, 12.47 fF | +0.48 |
| A2->Y fall | A1=0&B1=1 | h1 | -0.27 | 25.51 ps, 27.87 fF | -0.05 |
| A2->Y fall | A1=0&B1=1 | h2 | -0.16 | 1500 ps, 1.117 fF | -0.08 |
| A2->Y fall | A1=0&B1=1 | h3 | -0.18 | 1500 ps, 1.117 fF | -0.09 |
| B1->Y rise | A1=0&A2=1 | h1 | 1.66 | 130.2 ps, 2.497 fF | +0.29 |
| B1->Y rise | A1=0&A2=1 | h2 | -5.34 | 294 ps, 5.58 fF | -0.43 |
| B1->Y rise | A1=0&A2=1 | h3 | 18.31 | 294 ps, 5.58 fF | +1.23 |
| B1->Y rise | A1=1&A2=0 | h1 | -1.66 | 130.2 ps, 2.497 fF | -0.29 |
| B1->Y rise | A1=1&A2=0 | h2 | 4.83 | 294 ps, 5.58 fF | +0.39 |
| B1->Y rise | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 |
| B1->Y fall | A1=0&A2=1 | h1 | -0.56 | 1500 ps, 5.58 fF | -0.18 |
| B1->Y fall | A1=0&A2=1 | h2 | 0.17 | 294 ps, 0.5 fF | +0.08 |
| B1->Y fall | A1=0&A2=1 | h3 | -0.54 | 294 ps, 0.5 fF | -0.25 |
| B1->Y fall | A1=1&A2=0 | h1 | 0.30 | 294 ps, 0.5 fF | +0.10 |
| B1->Y fall | A1=1&A2=0 | h2 | -0.32 | 294 ps, 0.5 fF | -0.10 |
| B1->Y fall | A1=1&A2=0 | h3 | 0.00 | 5 ps, 0.5 fF | +0.00 |

## Result

The largest group delta difference is 57.77 ps (+0.67 of the bound) on B1->Y rise (A1=0&A2=1), group B1 at x = 1, 1500 ps, 62.28 fF, and the largest share of the bound is -1.26 (-10.26 ps) on B1->Y fall (A1=0&A2=1), group B1 at x = 0.8, 1500 ps, 12.47 fF. At the held-out corners the sub-grid moves the anchored model by at most +1.23 of the bound (18.31 ps on B1->Y rise (A1=0&A2=1) at h3, 294 ps, 5.58 fF), which is beyond half the bound. This measures the sub-grid against the whole grid only. Both models still carry the error of the form itself, which the model-form report measures against direct runs.
