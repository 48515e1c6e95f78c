# Switch-level hand cases

These cases give the per-pMOS alpha of the switch-level model a second computation on nodes
inside the cell. Each case is a hand-written VCD of one cell instance and a TOML file that holds,
for each kit, the alpha of every pMOS gate net of the cell (its time at 0 over the window). The
VCD has one scope, `case`, whose 1-bit wires carry the names of the cell's pins. The window is
the whole file, from the first time stamp to the last, so every value is a whole number of
nanoseconds over that window.

| Cell | What the case shows |
|---|---|
| clkbuf_8 | A is at 0 for a tenth of the window, so the node between the two inverter stages is at 0 for 0.9 of it |
| xnor2_1 | A and B change in the same stamps, so the inner NAND is at 0 for 0.5 where independent inputs would give 0.25 |
| mux2i_1 | the inner inverse of S is at 0 for the 0.3 of the window that S is at 1, while A0 and A1 also move |
| dfrtp_1 | all nine gate nets through the eight clock edge cases (rising or falling edge, Q at 0 or 1 before it, D at 0 or 1) and reset asserted and released with CLK at 0 and at 1 |

## How the values were worked out

The values are hand values. Each inner node was traced in the Magic-extracted netlist of each
kit and written as a function of the pins, or for dfrtp_1 of the clock phase and the latch it
belongs to. The time at 0 of every net was then added up from the VCD, and the intervals are
written in a comment above each value. The hd and hdll netlists of these four cells have the same
structure, so the two kits share one VCD and differ only in the names of the inner nodes. The
role of each dfrtp_1 node and the stamp of each edge case are listed in dfrtp_1.toml.

The outputs in the VCD follow the kit's Verilog model. A combinational output changes in the
stamp of the input that changes it. Q of dfrtp_1 changes 1 ns after the clock edge or the fall of
RESET_B that changes it (the model's unit delay), and its TOML file sets `unit_delay = "1ns"`.
As in the model, Q is unknown for the first nanosecond and 0 from 1 ns, because RESET_B starts
at 0. Q drives no gate inside the cell, so its unknown nanosecond changes no hand value.

## Running the cases

`make check-switch` extracts the four cells of both kits and runs every case on each kit. To run
one case on one kit:

```
build/cmake/husk switch-case --kit sky130hd --case tests/cases/switch/dfrtp_1.toml \
  --netlists build/cells/sky130hd --lib "$(make -s print-fir-lib KIT=sky130hd)"
```
