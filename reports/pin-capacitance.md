# Input pin capacitance against the delay of inv_1

This report was written by `husk pin-cap-check` (decks/pin_cap.sp), which checks the pin capacitance of a written fresh Liberty with a second simulation. The kit's own inv_1 (extracted, fresh) drives each input pin of each cell in one ngspice session per kit. The other inputs of the cell hold the side state of the characterisation's cap measurement and its output carries the smallest table load (0.5 fF). Further copies of the same driver, driven by the same ramp, drive capacitors at 0.4, 0.7, 1, 1.4, 2 and 2.5 times the written capacitance of that pin and edge. The driver's delay is taken from 50% of its input to 50% of its output. The equivalent capacitance is the capacitor value whose delay equals the delay into the pin, by linear interpolation between the two capacitors that bracket it. A rising pin is judged against rise_capacitance and a falling pin against fall_capacitance.

The error is written over equivalent, minus 1, and must lie within 25% either way. A written value twice or half the real one gives +100% or -50%, and a delay into the pin outside the capacitor range fails.

## Run

The figures come from the `pin-cap-sky130hd` and `pin-cap-sky130hdll` stages of CI's `make test` on a clean clone of main at 3f09676, which ran:

    build/cmake/husk pin-cap-check --kit KIT --lib build/ci-stress/lib/KIT/tt_025C_1v80.lib --netlists build/cells/KIT \
        --work build/ci-stress/checks/pin-cap-KIT --report build/ci-stress/reports/KIT-pin-cap.md

Both passed, with 22.5 s (hd) and 21.0 s (hdll) of ngspice CPU. The driver's input ramp is 217.0 ps from 0 to 100% on hd and 162.8 ps on hdll, which is the characterisation's cap-measurement slew of 130.2 ps. The same figures, to the last digit, came from the libraries of 1347b25: the grid refinement leaves the pin capacitance as it was.

## sky130_fd_sc_hd

| cell | pin | edge | side state | written (fF) | delay into pin (ps) | delay into written (ps) | equivalent (fF) | error (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | - | 2.249 | 90.06 | 90.80 | 2.177 | +3.3 | ok |
| inv_1 | A | fall | - | 2.247 | 45.47 | 47.91 | 1.937 | +16.0 | ok |
| nand2_1 | A | rise | B=1 | 2.307 | 89.90 | 91.37 | 2.164 | +6.6 | ok |
| nand2_1 | A | fall | B=1 | 2.308 | 45.36 | 48.36 | 1.923 | +20.0 | ok |
| nand2_1 | B | rise | A=1 | 2.25 | 90.35 | 90.82 | 2.206 | +2.0 | ok |
| nand2_1 | B | fall | A=1 | 2.222 | 45.83 | 47.72 | 1.982 | +12.1 | ok |
| o21ai_2 | A1 | rise | A2=0&B1=1 | 4.776 | 111.45 | 112.13 | 4.691 | +1.8 | ok |
| o21ai_2 | A1 | fall | A2=0&B1=1 | 4.653 | 60.54 | 63.35 | 4.188 | +11.1 | ok |
| o21ai_2 | A2 | rise | A1=0&B1=1 | 4.346 | 107.69 | 108.94 | 4.194 | +3.6 | ok |
| o21ai_2 | A2 | fall | A1=0&B1=1 | 4.186 | 58.11 | 60.66 | 3.782 | +10.7 | ok |
| o21ai_2 | B1 | rise | A1=0&A2=1 | 4.459 | 108.37 | 109.78 | 4.286 | +4.0 | ok |
| o21ai_2 | B1 | fall | A1=0&A2=1 | 4.456 | 58.01 | 62.24 | 3.769 | +18.2 | ok |

## sky130_fd_sc_hdll

| cell | pin | edge | side state | written (fF) | delay into pin (ps) | delay into written (ps) | equivalent (fF) | error (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | - | 2.41 | 85.94 | 86.28 | 2.369 | +1.7 | ok |
| inv_1 | A | fall | - | 2.409 | 42.71 | 44.99 | 2.057 | +17.1 | ok |
| nand2_1 | A | rise | B=1 | 2.472 | 85.73 | 86.79 | 2.344 | +5.5 | ok |
| nand2_1 | A | fall | B=1 | 2.472 | 42.51 | 45.38 | 2.025 | +22.1 | ok |
| nand2_1 | B | rise | A=1 | 2.402 | 86.12 | 86.22 | 2.391 | +0.5 | ok |
| nand2_1 | B | fall | A=1 | 2.372 | 42.89 | 44.77 | 2.084 | +13.8 | ok |
| o21ai_2 | A1 | rise | A2=0&B1=1 | 5.107 | 108.67 | 108.33 | 5.148 | -0.8 | ok |
| o21ai_2 | A1 | fall | A2=0&B1=1 | 4.895 | 55.84 | 58.19 | 4.426 | +10.6 | ok |
| o21ai_2 | A2 | rise | A1=0&B1=1 | 4.67 | 103.89 | 104.77 | 4.562 | +2.4 | ok |
| o21ai_2 | A2 | fall | A1=0&B1=1 | 4.295 | 53.72 | 55.31 | 3.994 | +7.5 | ok |
| o21ai_2 | B1 | rise | A1=0&A2=1 | 4.789 | 104.81 | 105.74 | 4.675 | +2.4 | ok |
| o21ai_2 | B1 | fall | A1=0&A2=1 | 4.791 | 53.52 | 57.70 | 3.964 | +20.9 | ok |

Every rising pin lies within 6.6% of its equivalent. Every falling pin reads higher than its equivalent, by 7.5% to 22.1%, so the falling edges hold the least margin (hdll nand2_1 A fall, 2.9 points inside the bound). This run does not show the cause.

## Signoff's figure for hd inv_1 A

signoff compares capacitance only roughly, and its arcs check says so in a note ("compared only roughly, so a tighter bound is the project's to prove: capacitance"). Its item in build/signoff/sky130hd/report.json of the same run reads:

| item | status | text |
|---|---|---|
| sky130_fd_sc_hd__inv_1/tt_025C_1v80/capacitance/A | pass | capacitance is 2.248 fF; charge over swing in ngspice is 2.421 to 2.423 fF |

Its 2.248 fF is the library's `capacitance` attribute, the mean of rise (2.249 fF) and fall (2.247 fF). Against the equivalent capacitance of this check, the figures compare as follows.

| edge | equivalent (fF) | written (fF) | written over equivalent | signoff's 2.421 to 2.423 fF over equivalent |
|---|---|---|---|---|
| rise | 2.177 | 2.249 | +3.3% | +11.2% to +11.3% |
| fall | 1.937 | 2.247 | +16.0% | +25.0% to +25.1% |

The written values lie closer to the delay of inv_1 into the pin than signoff's charge over swing does, on both edges.

## Worked example

You can recompute one row from the session log (build/ci-stress/checks/pin-cap-sky130hd/pin_cap.log, the line PINCAP s0). For hd inv_1 A rise, the delay into the pin is 90.055 ps. It is bracketed by the capacitors at 0.7 and 1 times 2.249 fF (1.5743 fF at 83.7957 ps and 2.249 fF at 90.8012 ps), so the equivalent is 1.5743 + (90.055 - 83.7957) / (90.8012 - 83.7957) x (2.249 - 1.5743) = 2.1771 fF, and the error is 2.249 / 2.1771 - 1 = +3.3%.
