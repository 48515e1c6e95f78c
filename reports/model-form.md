# Model form against direct ngspice runs

Away from uniform stress the aged arc model combines the uniform delta D_all with the per-group deltas D_g in one of two forms. The anchored form takes D_all at the mean x of the arc's active groups and adds each group's own D_g(x_g) - D_g(x_mean). The equivalent form takes D_all at the mean of the active x weighted by |D_g| at the top knot. Each row compares both with a direct ngspice run of the cell in which every stress group is shifted as the vector gives. The fresh, D_all and D_g values of the model come from runs at exactly the row's slew and load, so no interpolation in slew or load enters and the error is that of the form in x alone.

The stress spec is ci-stress (dVth_H = 0.5 V at the horizon of 10 years). The held-out corners take their alphas from the held-out list, and x is given for the arc's active groups only. An error is the model minus the direct run, and its share of the bound is over max(5%, 2 ps) of the direct delay. A form is accepted when every case lies within half the bound.

The figures come from make model-form at commit 401a3db, one ngspice session per kit and cell, at most 2 at a time.

## sky130hd

| cell | arc | state | point | vector | x | direct (ps) | anchored (ps) | error (%) | of bound | equivalent (ps) | error (%) | of bound |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | h1 | A1=0.37 A2=0.7401 | 1638.34 | 1630.61 | -0.47 | -0.09 | 1545.78 | -5.65 | -1.13 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | h2 | A1=0.9457 A2=0.4729 | 1868.53 | 1925.86 | +3.07 | +0.61 | 1721.46 | -7.87 | -1.57 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | h3 | A1=0.1 A2=1 | 2118.83 | 2120.03 | +0.06 | +0.01 | 1634.27 | -22.87 | -4.57 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8 | A1=0.4729 A2=0.9457 | 2143.28 | 2122.87 | -0.95 | -0.19 | 1947.68 | -9.13 | -1.83 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | alpha A1=0.5 A2=0.5 B1=0 at t/H 1 | A1=0.5 A2=0.5 | 1384.10 | 1384.60 | +0.04 | +0.01 | 1384.60 | +0.04 | +0.01 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 100 fF | alpha A1=0.5 A2=0.5 B1=1 at t/H 1 | A1=0.5 A2=0.5 | 1384.07 | 1384.60 | +0.04 | +0.01 | 1384.60 | +0.04 | +0.01 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h1 | A1=0.37 A2=0.7401 | 272.00 | 271.14 | -0.32 | -0.06 | 260.47 | -4.24 | -0.85 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h2 | A1=0.9457 A2=0.4729 | 323.76 | 330.53 | +2.09 | +0.42 | 305.88 | -5.52 | -1.10 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h3 | A1=0.1 A2=1 | 321.74 | 322.27 | +0.17 | +0.03 | 260.86 | -18.92 | -3.78 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8 | A1=0.4729 A2=0.9457 | 338.14 | 335.78 | -0.70 | -0.14 | 310.21 | -8.26 | -1.65 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=0.5 B1=0 at t/H 1 | A1=0.5 A2=0.5 | 245.16 | 245.19 | +0.01 | +0.00 | 245.19 | +0.01 | +0.00 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=0.5 B1=1 at t/H 1 | A1=0.5 A2=0.5 | 245.14 | 245.19 | +0.02 | +0.00 | 245.19 | +0.02 | +0.00 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h1 | A1=0.37 B1=0.5551 | 225.86 | 226.01 | +0.07 | +0.01 | 225.93 | +0.03 | +0.01 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h2 | A1=0.9457 B1=0.7093 | 268.41 | 268.47 | +0.02 | +0.00 | 268.64 | +0.09 | +0.02 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h3 | A1=0.1 B1=1 | 406.63 | 406.76 | +0.03 | +0.01 | 405.86 | -0.19 | -0.04 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h1 | A2=0.7401 B1=0.5551 | 225.91 | 225.93 | +0.01 | +0.00 | 226.22 | +0.14 | +0.03 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h2 | A2=0.4729 B1=0.7093 | 268.59 | 268.82 | +0.09 | +0.02 | 268.39 | -0.07 | -0.01 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h3 | A2=1 B1=1 | 406.68 | 406.68 | +0.00 | +0.00 | 406.68 | +0.00 | +0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h1 | A=0.37 | 342.06 | 342.11 | +0.01 | +0.00 | 342.11 | +0.01 | +0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h2 | A=0.9457 | 685.36 | 688.22 | +0.42 | +0.08 | 688.22 | +0.42 | +0.08 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h3 | A=1 | 750.31 | 750.31 | +0.00 | +0.00 | 750.31 | +0.00 | +0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | alpha A=0.1 B=1 at t/H 1 | A=0.1 | 275.55 | 275.52 | -0.01 | -0.00 | 275.52 | -0.01 | -0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | alpha A=1 B=0.1 at t/H 1 | A=1 | 750.31 | 750.31 | -0.00 | -0.00 | 750.31 | -0.00 | -0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h1 | B=0.7401 | 525.88 | 525.93 | +0.01 | +0.00 | 525.93 | +0.01 | +0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h2 | B=0.4729 | 388.68 | 389.00 | +0.08 | +0.02 | 389.00 | +0.08 | +0.02 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h3 | B=1 | 774.91 | 774.91 | +0.00 | +0.00 | 774.91 | +0.00 | +0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | alpha A=0.1 B=1 at t/H 1 | B=1 | 774.92 | 774.91 | -0.00 | -0.00 | 774.91 | -0.00 | -0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | alpha A=1 B=0.1 at t/H 1 | B=0.1 | 284.07 | 284.08 | +0.00 | +0.00 | 284.08 | +0.00 | +0.00 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | alpha A=0 B=1 C=1 D=1 at t/H 1 | A=0 B=1 C=1 D=1 | 3699.47 | 3952.30 | +6.83 | +1.37 | 3384.92 | -8.50 | -1.70 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | h1 | A=0.37 B=0.4589 C=0.6291 D=0.7401 | 2240.37 | 2269.29 | +1.29 | +0.26 | 2181.88 | -2.61 | -0.52 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | h2 | A=0.9457 B=0.8323 C=0.6147 D=0.4729 | 2495.56 | 2461.76 | -1.35 | -0.27 | 2339.74 | -6.24 | -1.25 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | h3 | A=0.1 B=1 C=1 D=1 | 3722.04 | 3959.19 | +6.37 | +1.27 | 3466.21 | -6.87 | -1.37 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | alpha A=1 B=0 C=1 D=1 at t/H 1 | A=1 B=0 C=1 D=1 | 3634.00 | 3685.96 | +1.43 | +0.29 | 2931.37 | -19.33 | -3.87 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 30 fF | alpha A=1 B=1 C=1 D=0.1 at t/H 1 | A=1 B=1 C=1 D=0.1 | 3448.44 | 3228.04 | -6.39 | -1.28 | 2440.90 | -29.22 | -5.84 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=0 B=1 C=1 D=1 at t/H 1 | A=0 B=1 C=1 D=1 | 1059.18 | 1126.07 | +6.32 | +1.26 | 933.90 | -11.83 | -2.37 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h1 | A=0.37 B=0.4589 C=0.6291 D=0.7401 | 684.82 | 691.60 | +0.99 | +0.20 | 667.97 | -2.46 | -0.49 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h2 | A=0.9457 B=0.8323 C=0.6147 D=0.4729 | 790.82 | 788.75 | -0.26 | -0.05 | 752.04 | -4.90 | -0.98 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h3 | A=0.1 B=1 C=1 D=1 | 1069.12 | 1131.36 | +5.82 | +1.16 | 961.08 | -10.11 | -2.02 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=1 B=0 C=1 D=1 at t/H 1 | A=1 B=0 C=1 D=1 | 1082.36 | 1090.03 | +0.71 | +0.14 | 880.02 | -18.69 | -3.74 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=1 B=1 C=1 D=0.1 at t/H 1 | A=1 B=1 C=1 D=0.1 | 1046.08 | 1003.57 | -4.06 | -0.81 | 793.14 | -24.18 | -4.84 |

## sky130hdll

| cell | arc | state | point | vector | x | direct (ps) | anchored (ps) | error (%) | of bound | equivalent (ps) | error (%) | of bound |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | h1 | A1=0.37 A2=0.7401 | 1403.07 | 1398.09 | -0.36 | -0.07 | 1315.16 | -6.27 | -1.25 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | h2 | A1=0.9457 A2=0.4729 | 1562.43 | 1645.05 | +5.29 | +1.06 | 1446.54 | -7.42 | -1.48 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | h3 | A1=0.1 A2=1 | 1886.70 | 1893.51 | +0.36 | +0.07 | 1417.22 | -24.88 | -4.98 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8 | A1=0.4729 A2=0.9457 | 1894.23 | 1880.22 | -0.74 | -0.15 | 1698.51 | -10.33 | -2.07 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | alpha A1=0.5 A2=0.5 B1=0 at t/H 1 | A1=0.5 A2=0.5 | 1155.49 | 1155.94 | +0.04 | +0.01 | 1155.94 | +0.04 | +0.01 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 10 ps, 66 fF | alpha A1=0.5 A2=0.5 B1=1 at t/H 1 | A1=0.5 A2=0.5 | 1155.50 | 1155.94 | +0.04 | +0.01 | 1155.94 | +0.04 | +0.01 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h1 | A1=0.37 A2=0.7401 | 321.22 | 320.14 | -0.33 | -0.07 | 303.86 | -5.40 | -1.08 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h2 | A1=0.9457 A2=0.4729 | 373.72 | 388.76 | +4.02 | +0.80 | 350.12 | -6.31 | -1.26 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | h3 | A1=0.1 A2=1 | 404.07 | 405.15 | +0.27 | +0.05 | 312.15 | -22.75 | -4.55 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8 | A1=0.4729 A2=0.9457 | 415.41 | 412.52 | -0.70 | -0.14 | 374.63 | -9.82 | -1.96 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=0.5 B1=0 at t/H 1 | A1=0.5 A2=0.5 | 278.75 | 278.82 | +0.03 | +0.01 | 278.82 | +0.03 | +0.01 |
| o21ai_2 | A1->Y rise | A2=0&B1=1 | 100 ps, 5 fF | alpha A1=0.5 A2=0.5 B1=1 at t/H 1 | A1=0.5 A2=0.5 | 278.72 | 278.82 | +0.04 | +0.01 | 278.82 | +0.04 | +0.01 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h1 | A1=0.37 B1=0.5551 | 262.27 | 262.47 | +0.08 | +0.02 | 262.33 | +0.02 | +0.00 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h2 | A1=0.9457 B1=0.7093 | 321.69 | 321.67 | -0.01 | -0.00 | 321.78 | +0.03 | +0.01 |
| o21ai_2 | B1->Y rise | A1=0&A2=1 | 30 ps, 30 fF | h3 | A1=0.1 B1=1 | 524.77 | 525.11 | +0.06 | +0.01 | 523.95 | -0.16 | -0.03 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h1 | A2=0.7401 B1=0.5551 | 262.34 | 262.39 | +0.02 | +0.00 | 262.62 | +0.11 | +0.02 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h2 | A2=0.4729 B1=0.7093 | 321.87 | 322.03 | +0.05 | +0.01 | 321.54 | -0.10 | -0.02 |
| o21ai_2 | B1->Y rise | A1=1&A2=0 | 30 ps, 30 fF | h3 | A2=1 B1=1 | 524.84 | 524.85 | +0.00 | +0.00 | 524.85 | +0.00 | +0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h1 | A=0.37 | 387.91 | 388.22 | +0.08 | +0.02 | 388.22 | +0.08 | +0.02 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h2 | A=0.9457 | 874.45 | 879.46 | +0.57 | +0.11 | 879.46 | +0.57 | +0.11 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | h3 | A=1 | 971.81 | 971.81 | +0.00 | +0.00 | 971.81 | +0.00 | +0.00 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | alpha A=0.1 B=1 at t/H 1 | A=0.1 | 300.60 | 300.71 | +0.04 | +0.01 | 300.71 | +0.04 | +0.01 |
| nand2_1 | A->Y rise | B=1 | 30 ps, 30 fF | alpha A=1 B=0.1 at t/H 1 | A=1 | 971.82 | 971.81 | -0.00 | -0.00 | 971.81 | -0.00 | -0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h1 | B=0.7401 | 638.72 | 638.83 | +0.02 | +0.00 | 638.83 | +0.02 | +0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h2 | B=0.4729 | 448.06 | 448.96 | +0.20 | +0.04 | 448.96 | +0.20 | +0.04 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | h3 | B=1 | 1003.41 | 1003.41 | +0.00 | +0.00 | 1003.41 | +0.00 | +0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | alpha A=0.1 B=1 at t/H 1 | B=1 | 1003.42 | 1003.41 | -0.00 | -0.00 | 1003.41 | -0.00 | -0.00 |
| nand2_1 | B->Y rise | A=1 | 30 ps, 30 fF | alpha A=1 B=0.1 at t/H 1 | B=0.1 | 309.85 | 310.00 | +0.05 | +0.01 | 310.00 | +0.05 | +0.01 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | alpha A=0 B=1 C=1 D=1 at t/H 1 | A=0 B=1 C=1 D=1 | 3204.58 | 3452.75 | +7.74 | +1.55 | 2909.44 | -9.21 | -1.84 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | h1 | A=0.37 B=0.4589 C=0.6291 D=0.7401 | 1898.14 | 1918.14 | +1.05 | +0.21 | 1842.25 | -2.94 | -0.59 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | h2 | A=0.9457 B=0.8323 C=0.6147 D=0.4729 | 2100.97 | 2080.14 | -0.99 | -0.20 | 1968.39 | -6.31 | -1.26 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | h3 | A=0.1 B=1 C=1 D=1 | 3225.85 | 3459.23 | +7.23 | +1.45 | 2984.15 | -7.49 | -1.50 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | alpha A=1 B=0 C=1 D=1 at t/H 1 | A=1 B=0 C=1 D=1 | 3171.74 | 3239.82 | +2.15 | +0.43 | 2536.68 | -20.02 | -4.00 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 10 ps, 19 fF | alpha A=1 B=1 C=1 D=0.1 at t/H 1 | A=1 B=1 C=1 D=0.1 | 2963.16 | 2776.86 | -6.29 | -1.26 | 2032.69 | -31.40 | -6.28 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=0 B=1 C=1 D=1 at t/H 1 | A=0 B=1 C=1 D=1 | 1334.66 | 1433.17 | +7.38 | +1.48 | 1173.35 | -12.09 | -2.42 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h1 | A=0.37 B=0.4589 C=0.6291 D=0.7401 | 828.68 | 835.76 | +0.86 | +0.17 | 804.17 | -2.96 | -0.59 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h2 | A=0.9457 B=0.8323 C=0.6147 D=0.4729 | 945.19 | 945.62 | +0.04 | +0.01 | 895.23 | -5.29 | -1.06 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | h3 | A=0.1 B=1 C=1 D=1 | 1345.77 | 1438.00 | +6.85 | +1.37 | 1208.26 | -10.22 | -2.04 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=1 B=0 C=1 D=1 at t/H 1 | A=1 B=0 C=1 D=1 | 1355.96 | 1375.55 | +1.44 | +0.29 | 1082.77 | -20.15 | -4.03 |
| nor4_1 | A->Y rise | B=0&C=0&D=0 | 100 ps, 5 fF | alpha A=1 B=1 C=1 D=0.1 at t/H 1 | A=1 B=1 C=1 D=0.1 | 1287.60 | 1234.09 | -4.16 | -0.83 | 935.77 | -27.32 | -5.46 |

## Worst case per cell

| kit | cell | anchored, of bound | at | equivalent, of bound | at |
|---|---|---:|---|---:|---|
| sky130hd | o21ai_2 | +0.61 | A1->Y rise, 10 ps, 100 fF, h2 | -4.57 | A1->Y rise, 10 ps, 100 fF, h3 |
| sky130hd | nand2_1 | +0.08 | A->Y rise, 30 ps, 30 fF, h2 | +0.08 | A->Y rise, 30 ps, 30 fF, h2 |
| sky130hd | nor4_1 | +1.37 | A->Y rise, 10 ps, 30 fF, alpha A=0 B=1 C=1 D=1 at t/H 1 | -5.84 | A->Y rise, 10 ps, 30 fF, alpha A=1 B=1 C=1 D=0.1 at t/H 1 |
| sky130hdll | o21ai_2 | +1.06 | A1->Y rise, 10 ps, 66 fF, h2 | -4.98 | A1->Y rise, 10 ps, 66 fF, h3 |
| sky130hdll | nand2_1 | +0.11 | A->Y rise, 30 ps, 30 fF, h2 | +0.11 | A->Y rise, 30 ps, 30 fF, h2 |
| sky130hdll | nor4_1 | +1.55 | A->Y rise, 10 ps, 19 fF, alpha A=0 B=1 C=1 D=1 at t/H 1 | -6.28 | A->Y rise, 10 ps, 19 fF, alpha A=1 B=1 C=1 D=0.1 at t/H 1 |

## Conclusion

Neither form keeps every case within half the bound. The anchored form's worst case is +1.55 of the bound (+7.74%, 248.17 ps) on sky130hdll nor4_1 A->Y rise (B=0&C=0&D=0) at 10 ps, 19 fF, alpha A=0 B=1 C=1 D=1 at t/H 1, and the equivalent form's is -6.28 of the bound (-31.40%, -930.47 ps) on sky130hdll nor4_1 A->Y rise (B=0&C=0&D=0) at 10 ps, 19 fF, alpha A=1 B=1 C=1 D=0.1 at t/H 1. Pairwise interaction terms fitted to spread anchor runs are the next step.
