# FIR workload

The 4-tap, 4-bit transposed FIR with carry-save taps (`rtl/fir_t_csa.v`), mapped onto the eight
cells of each kit and run for 20,000 cycles of white noise on x (seed 20250611, coefficients 3, 7,
7, 3, clock period 10 ns). Every figure except the timings comes from `make fir` at commit
17ca0db, run on 2 cores of this machine, and was read from its output and from
`build/fir/KIT/cells.md`. CI repeats the same run on every `make test`.

## Mapped netlist

| cell | sky130hd | sky130hdll |
|---|---:|---:|
| inv_1 | 132 | 130 |
| nand2_1 | 267 | 254 |
| o21ai_2 | 32 | 35 |
| mux2i_1 | 18 | 18 |
| xnor2_1 | 121 | 123 |
| nor4_1 | 12 | 13 |
| clkbuf_8 | 1 | 1 |
| dfrtp_1 (registers) | 89 | 89 |
| all cells | 672 | 663 |
| clock load on clkbuf_8 (fF) | 166.5 | 166.9 |
| clkbuf_8 max_capacitance (fF) | 909.1 | 622.1 |

Yosys removes 21 of the 110 register bits because they are always 0. The clock load is the sum of
the larger of each CLK pin's rise and fall capacitance in the kit Liberty.

## Simulation and activity

| figure | sky130hd | sky130hdll |
|---|---:|---:|
| cycles compared with the convolution | 19,995 (all passed) | 19,995 (all passed) |
| VCD size (MB) | 20.9 | 20.6 |
| VCD value changes | 5,127,268 | 5,068,636 |
| nets read | 695 | 686 |
| window, from the release of rst_n (us) | 200.0 | 200.0 |
| least net alpha | 0 (`_0087_`) | 0 (`_0087_`) |
| median net alpha | 0.4993 | 0.4994 |
| greatest net alpha | 1 (`ys3[7]`) | 1 (`ys3[7]`) |
| nets with alpha below 0.2 | 163 | 160 |
| driven pins annotated by OpenSTA from the SAIF | 695 of 695 | 686 of 686 |
| greatest duty difference, OpenSTA against the reader | 0.00049 | 0.00049 |

OpenSTA prints each duty to three decimals, so a difference below 0.0005 is the rounding of its
output. Alpha 1 marks a net that stays at 0 for the whole window, such as `ys3[7]`, a high bit of tap 3,
whose coefficient is 3. Yosys keeps such a register because the coefficients are loaded at run
time.

## Reader against OpenSTA's read_vcd

Both commands read the kit Liberty, the mapped netlist and the same VCD (`tools/bench-vcd.sh`
runs the pair). The timings are whole-process medians of 7 runs of each command, run in turn on
2 pinned cores at commit 17ca0db.

| kit | husk activity (s) | peak (MiB) | OpenSTA read_vcd (s) | peak (MiB) | read_vcd / husk |
|---|---:|---:|---:|---:|---:|
| sky130hd | 0.586 | 41.0 | 1.099 | 50.2 | 1.98 |
| sky130hdll | 0.685 | 51.2 | 1.225 | 53.8 | 1.74 |

On this netlist read_vcd annotated 33 pins, the ports alone, against 695 and 686 driven pins for
the reader's SAIF.
