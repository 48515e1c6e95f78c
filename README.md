# husk-drift

husk-drift checks, path by path, that aged static timing agrees with aged transistor-level paths
on sky130. It is written for a sign-off engineer who does not trust a flat NBTI margin. It
characterises NBTI-aged NLDM tables from its own ngspice runs, with the two-phase method of the
seed "Power and Aging Characterization of Digital FIR Filters Architectures" (sections 2 and 4),
and writes fresh and aged Liberty that OpenSTA and Yosys read. The threshold shift is
dVth = K * alpha * t^(1/4), with K in V/s^(1/4) and t in seconds. The kits ship no ageing data, so
K is a parameter of the study.

This first slice characterises inv_1, nand2_1 and o21ai_2 of sky130_fd_sc_hd and
sky130_fd_sc_hdll at tt_025C_1v80, with uniform alpha, from Magic-extracted netlists (C only).
It also builds the workload whose stress the aged tables will serve: a 4-tap, 4-bit transposed
FIR mapped onto each kit, simulated under random stimulus, and read into the alpha of each net
and of each pMOS gate inside every instance.
Each part of the architecture ("husk-drift: architecture", section 12) that is not built yet has
a row in `signoff/pending`.

## Setting up

You set up a fresh machine with two commands:

    tools/install-deps.sh
    make build

The first installs the Debian packages (cmake, Eigen, GoogleTest, nlohmann-json, toml++, CLI11
and zlib), and the second builds `husk`. The tools that do not come as packages are listed under
"Tools the project needs" below.

## Running

You run the main job with one command:

    make run

It characterises the cells of both kits at the default stress spec (`config/default.toml`) and
writes their fresh and aged libraries. Beside that it maps, simulates and reads the FIR on both
kits (`make fir`, described below). The run uses all cores of the machine, because it calls
`make -j` with JOBS, which defaults to `nproc`. Set `JOBS=N` to use fewer. Each (kit, cell) gets
one ngspice session in its own run folder, and each session prints its progress as the number
of points done out of the total. The run checks what it writes as CI does, with the invariants
and the alpha-0 check on each kit, and ends by printing the libraries and reports it wrote.

`make status` shows the run folders of the spec that was run, which is `SPEC=default` after
`make run` and `SPEC=ci-stress` after `make test`. Without SPEC it shows both.

If you stop a run with Ctrl-C or SIGTERM, or ngspice is killed, each session keeps the points it
finished and reports how many of the total were done, where they are kept and the point a re-run
resumes from. When you run `make run` again, each cell resumes at that point. The finished points
of a stopped step are kept in its run folder as `STEP.partial.csv`, beside `STEP.partial.json`,
which holds the hash of the step's deck. A re-run simulates only the missing points, from
`STEP.rest.sp`, and loads the models once more to do so. Points kept for a deck that has since
changed are discarded with a message. If husk itself is killed with SIGKILL, ngspice is ended
too, but the points of the run in progress are lost, and the re-run resumes from the points kept
before it. A signal that arrives between two ngspice runs of a session stops husk without a
message, and the re-run resumes at the first step that had not finished.

`make lib` runs the same flow at `SPEC=ci-stress` unless you give another SPEC. CELLS picks the
cells, and the libraries then hold exactly those. For example, `make lib SPEC=default
CELLS=o21ai_2` builds the sample that CI signs off at the default spec.

A stress spec gives its output ages in `ages_of_horizon` as fractions t/H of the horizon, so 0.5
is 5 years at H = 10 years. The older key `ages_h` is refused with an error that names the new
one.

## Results

After `make run` you find the following under `build/default`, with KIT standing for sky130hd or
sky130hdll. `make test` writes the same under `build/ci-stress`.

| file | contains |
|---|---|
| `lib/KIT/tt_025C_1v80.lib` | the fresh library |
| `lib/KIT/tt_025C_1v80_aAAA_yYY.lib` | one aged library per output age |
| `lib/KIT/tt_025C_1v80_hN.lib` | the held-out corners h1 to h3, at an alpha per stress group |
| `reports/KIT-ageing.md` | the ageing report |
| `netlists/KIT/CORNER/CELL.spice` | the netlist of each corner, which signoff simulates |
| `model/KIT/CELL.csv`, `CELL.groups.csv` | the model store, and each arc's active and skipped stress groups |
| `reports/KIT-group-falls.md` | the measured falls along one stress group's x |
| `runs/KIT/CELL/session.json`, `refine.csv` | the cell's grid, its refinement passes and the worst point before and after |

Yosys's default `abc -liberty` script fails on these libraries, which hold no buffer, so map with
ABC's classic mapper (`abc -liberty LIB -script +strash;dch,-f;map`), as `husk map-check` does.

The netlists are named with the full kit cell name (`sky130_fd_sc_hd__o21ai_2.spice`), because
signoff and OpenSTA link them by that name. The model store and the run folders use the short name
(`o21ai_2`).

An aged library is named after its corner. The name is the fresh corner followed by `_a` and
alpha in hundredths (three digits), then `_y` and the age in whole years (two digits). An age
that is not a whole number of years is written in tenths, as `y0p5` for half a year. The default
spec has dVth_H = 50 mV at H = 10 years, `output_alpha = 0.5` and `ages_of_horizon = [0.1, 0.2,
0.5, 1.0]`, which gives these four aged corners:

| corner | alpha | age (years) | dVth (mV) | x |
|---|---|---|---|---|
| `tt_025C_1v80_a050_y01` | 0.5 | 1 | 14.06 | 0.281 |
| `tt_025C_1v80_a050_y02` | 0.5 | 2 | 16.72 | 0.334 |
| `tt_025C_1v80_a050_y05` | 0.5 | 5 | 21.02 | 0.420 |
| `tt_025C_1v80_a050_y10` | 0.5 | 10 | 25.00 | 0.500 |

For example, `tt_025C_1v80_a050_y05` is alpha 0.5 at 5 years (t/H = 0.5), where the shift is
50 mV * 0.5 * 0.5^(1/4) = 21.02 mV.

The ageing report lists, for each timing group, the smallest and largest D at x = 1 and how many
entries have D below zero. D is the aged minus the fresh delay of the timing group's slowest side
state. x is the stress coordinate, x = dVth / dVth_H = alpha * (t/H)^(1/4), so x = 1 means
alpha = 1 at the horizon.

### The FIR workload

`make fir` builds the workload on each kit, printing a line for each step:

1. Yosys maps `rtl/fir_t_csa.v` with `yosys/map.ys` onto inv_1, nand2_1, o21ai_2, mux2i_1,
   xnor2_1, nor4_1, clkbuf_8 and dfrtp_1, reading the kit's own tt Liberty with every other cell
   given as `-dont_use`. One clkbuf_8 drives the register clocks. `husk mapped-check` fails the
   step if the netlist holds any other cell, or if the clock load is over clkbuf_8's
   max_capacitance.
2. Icarus runs `tb/fir_tb.v` on the mapped netlist with the kit's functional Verilog models, for
   20,000 cycles of white noise on x from a fixed seed. The bench compares y with the integer
   convolution on every cycle and stops at the first mismatch. It changes its own ports on the
   falling clock edge only. `tools/fir-simulate.sh` runs it and keeps the VCD only when the bench
   ended with its PASS line, having run the cycles it was asked for and compared every one after
   the pipeline filled. vvp writes out its VCD and exits 0 when it is killed, so a killed or
   interrupted simulation fails the step, leaves no VCD and stops vvp, and the next `make fir`
   simulates again.
3. `husk activity` reads the VCD as a stream. For each net of `fir_tb.dut` it takes the time at
   0, 1, X and Z from the release of rst_n to the end, and alpha is the time at 0 over the known
   time. The window must be the bench's own, 20 ns to 10 x cycles + 43 ns (`--window`), so a
   VCD cut short fails. Every net of the scope must be a net of the netlist, so the VCD of one
   kit cannot be read with the netlist of the other. A net that is known to be missing can be
   named with `--not-in-netlist`. It writes the activity as SAIF, each net on the output pin of
   the instance that drives it, and each instance pin's alpha as CSV. An output path that names
   an input is refused before anything is removed.
4. `husk saif-check` has OpenSTA read the SAIF back (`tcl/saif_readback.tcl`). The step fails if
   the SAIF and the pin file hold different pins or times, if a driven pin is left unannotated,
   or if OpenSTA's duty (T1 over DURATION) differs from the reader's.
5. `husk pmos-alpha` gives every pMOS gate net inside every instance its own alpha, described in
   the next section.

`make fir` ends with a line per kit that says whether the FIR was built or was already up to
date.

The outputs are under `build/fir/KIT`:

| file | contains |
|---|---|
| `fir_t_csa.v` | the mapped netlist |
| `cells.md` | its cells by kind and the clock buffer's load |
| `fir.vcd` | the bench's VCD of every net of the netlist (about 21 MB) |
| `fir.saif` | the activity of every driven pin |
| `pins.csv` | each instance pin's net, time at each level (in ticks of the VCD) and alpha |
| `pmos-alpha.csv` | each instance's stress groups: gate net, pMOS devices, alpha, time at 0, 1 and X (ticks) |
| `pmos-alpha.json` | the switch-level run's counts, wall time and peak memory |

`tools/bench-vcd.sh` times the reader against OpenSTA's own `read_vcd` on the same VCD.

### Stress of every pMOS

The alpha of a pin tells you little about a pMOS inside the cell, because inputs of one cell are
rarely independent. `husk pmos-alpha` therefore builds a switch-level model of each cell from the
same extracted netlist that the characterisation runs, and drives each instance of the mapped FIR
with its own pin waveforms from the VCD. A pMOS conducts at 0 and an nMOS at 1. Nodes joined by
conducting devices are 1 when tied to VPWR, 0 when tied to VGND, and keep their charge when tied
to neither. Latch nodes are X until reset or a clock edge sets them, and X time is left out of
alpha. A gate at X is tried at 0 and at 1, so that a pass gate and its complement are never taken
as both on, and only the tries that hold without a fight are kept. Without this, the full adder
fah_1 of hd stays X for ever after power-up, because its two pass-gate groups switch each other.

All changes of one VCD time stamp form one event. The event settles in the order of cause, from
the state before it: the nodes joined through channels form a group, and a group is evaluated
after the groups that drive its gates, so the clock phases inside dfrtp_1 settle before the
latches they clock. The groups of one feedback loop share a rank and are evaluated again while
the loop changes, for at most 16 passes (`--passes`). A group that is still tied to both rails at
the settled point is a fight. A fight or an event that does not settle fails the run, naming the
cell, instance, node and time.

The pMOS devices that share a gate net form one stress group, named as the netlist names the net.
Magic's `#` in node names is written `_h` (a_47_47# is `a_47_47_h`), because ngspice would read it
as a comment. Each group's alpha is its time at 0 over its known time in the same window as
`husk activity`. These are the stress vectors that the SDF ager will read.

Two checks run with every FIR run, and a third on demand:

| check | what fails it |
|---|---|
| self-check | an instance output that differs from the VCD at the end of a time stamp; a register's Q is compared one unit delay (1 ns) after the switch-level event, as the kit models change it |
| input groups | a group on an input pin whose time at 0, 1 and X differs in any tick from the VCD reader's time for that net |
| `make check-switch` | a hand-written case in `tests/cases/switch/` whose stress groups differ from the hand values, on either kit |

The hand cases can see an inner node, which the FIR's clock at 0.5 cannot: clkbuf_8 with A at 0
for a tenth of the window (inner node 0.9), xnor2_1 with A = B (inner NAND 0.5, where independent
inputs would give 0.25), mux2i_1 (inner S-bar at the time at 1 of S), and dfrtp_1 with all nine
gate nets through the eight clock-edge cases and reset. A missing cell netlist, an instance pin
absent from the VCD, or a garbled netlist fails the run, naming the file. Unit tests drive every
combinational cell of both kits' shipped netlists through all its input vectors against its
Liberty function, and dfrtp_1 through 60,000 random events (tests/unit/test_switch_probe.cpp).
The cells that tie an output through a resistor (conb_1, and the probe cells of hdll) or that are
built from other cells (macro_sparecell) have no switch model and are listed there.

`make stress-report` writes `reports/stress.md` from both kits: per cell kind, the spread of pMOS
alpha, how many pMOS lie above the 0.5 of the aged Liberty, the worst instance and the run's
speed.

### Timing groups

Each library holds one timing group per related pin and sense, as the kit writes them, and every
sensitising side state of an arc is simulated. Each entry of cell_rise and cell_fall is the
largest delay over those states, and each entry of rise_transition and fall_transition is the
largest transition over them, taken on its own. The states' delays can lie closer together than
the model's own delay error while their transitions differ by 10 to 20%, as in o21ai_2 B1->Y rise
(the runs recorded in `tests/cases/transition/`), where Y also charges the node between the A1
and A2 pMOS when A2 is low. A transition taken from the slowest state would then rest on a
ranking that the model cannot make.

`make transition-check-KIT` runs the hand decks of `tests/cases/transition/`, which drive
o21ai_2 B1->Y rise in every side state at entries of the default spec's held-out corner h3. The
written rise_transition must lie within max(5%, 2 ps) of the run of the slowest state, and the
runs must agree with their committed record, which `make transition-values` writes again. CI runs
it on both kits.

### Table grids

Each cell's tables start on a 9 x 8 grid, with input slews from 5 ps to 1.5 ns and loads from
0.5 fF to the cell's max_capacitance, both spaced geometrically. Bilinear interpolation between
those points misses by up to 9% at slow inputs and light loads, where the output follows the
input ramp. Each session therefore checks the centre of every grid cell, fresh and at the largest
stress x, against a direct ngspice run. Where a centre misses by more than half the bound
max(5%, 2 ps), the interval is split in the axis whose edge midpoints miss more. The new line is
run at all stress points and the new cells are checked in turn, with at most 4 checks and 8
added lines per cell.

A timing group that still misses the bound is left out of the libraries. It must stand in
`signoff/pending` as `husk:between_points:KIT/CELL/PIN-OUT/SENSE`, or `husk library` fails.

### Ageing per stress group

Every pMOS of a cell ages by its own alpha, and the FIR's instances hold alphas from near 0 to
near 1 on one cell (`reports/stress.md`). The pMOS devices that share a gate net form a stress
group, named as the switch-level run names it, so the groups of the model and of
`pmos-alpha.csv` are the same. Each session measures D_all, with every pMOS shifted together, on
the whole grid at the stress grid's x of 0.24, 0.4, 0.6, 0.8 and 1.0. The uniform libraries take
D_all alone.

A group whose pMOS gates are at 1 in the settled state before and after an arc, by the
switch-level model of the cell's own transistors, is skipped for that arc and side state: it has
no delta and nothing is simulated for it. The rest are the arc's active groups. The session writes
them to `runs/KIT/CELL/groups.csv`, `husk library` copies that file to `model/KIT/CELL.groups.csv`,
and the ageing report lists every skipped triple. For o21ai_2 A1->Y (A2 = 0, B1 = 1), for example,
B1 is skipped.

Where a side state has two or more active groups, the session also runs each of them alone, every
other pMOS fresh, at every knot. Where it has exactly two, it runs the rays between them as well:
one group at x and the other at x/3 and at 2x/3, in both orders. These lines run on the whole base
grid. Between its lines, on the lines that the refinement adds, a line is straight plus a factor
times D_all's bend, D_all being measured on the refined grid. The factor is the line's change over
D_all's change across the interval, or its share of D_all where D_all hardly changes. A line that
follows D_all thus keeps D_all's shape, and one that hardly ages stays flat. A coarser grid for the
lines costs less but misses. On the 4 x 4 sub-grid they missed signoff's held-out check on
sky130hd o21ai_2 B1->Y rise transition by 28% at 130 ps and 0.5 fF (signoff's arcs check on the
libraries of `make lib SPEC=ci-stress` at 05511d7), and `reports/group-grid.md` measures every base
slew by four loads against the whole grid.

The model at a vector x of one x per group works as follows:

| active groups | model |
|---|---|
| one | D_all at that group's x |
| two | each group's own line at its x, plus their interaction: the rays and D_all less both own lines, at the higher x, interpolated in the ratio of the lower x to the higher |
| three or more | anchored: D_all at the mean x of the active groups, plus each group's own D_g(x_g) - D_g(x_mean) |

Where every active group has the same x, the model is the uniform one bit for bit, and a skipped
group's x moves nothing. `reports/model-form.md` (`make model-form`) compares the forms with direct
ngspice runs at the points and vectors of `tests/cases/model-form.toml`, and
`reports/group-grid.md` (`make group-grid`) compares a coarser grid for the lines with the whole base
grid.
Each report names its run.

`husk invariants` walks each active group's x from 0 to 1 with the others held at 0, 0.5 and 1 on
every pMOS-driven entry. A fall fails unless `signoff/pending` lists it; the measured ones are in
`reports/KIT-group-falls.md` with their size.

### Held-out corners

Three corners at points that the fit never saw are written as Liberty from the model, with aged
netlists in which each group has its own series source, and signoff judges them like the uniform
aged corners:

| corner | t/H | alpha per group |
|---|---|---|
| `tt_025C_1v80_h1` | 0.3 | as `tests/cases/heldout.toml` lists it, between 0.5 and 1.0 |
| `tt_025C_1v80_h2` | 0.8 | 1.5 minus the listed alpha |
| `tt_025C_1v80_h3` | 1.0 | the cell's low group at 0.1 and every other group at 1.0 |

No x of h1 and h2 lies within 0.01 of a knot, no ratio of two groups' alphas within 0.01 of a
ray, and each low group leaves every arc and side state an active group at 1.0, so the stress
case holds on the held-out corners too (`husk stress-check --heldout`). A cell that misses a
held-out corner is left out of that corner's library and must stand in `signoff/pending` as
`husk:held_out:KIT/CELL/hN` with its measured error.

## Tests

You pass the tests with one command:

    make test

This is what CI runs (`.ci/run`), and its last line reads 'N passed, N failed'.

## Tools the project needs

Besides the Debian packages, you need ngspice 45, Magic, Yosys, Icarus Verilog, OpenSTA (`sta`),
the sky130 kits in `$PDK_ROOT`
(sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll) and `signoff`, the machine's sign-off
command. signoff judges the Liberty files (`signoff run signoff/sky130hd.toml`, and the same for
sky130hdll). The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on the pending list. `signoff/KIT-default.toml`
judges the default spec's sample (o21ai_2, fresh and at the horizon corner
`tt_025C_1v80_a050_y10`), and CI runs all four configurations.

## Layout

| path | contains |
|---|---|
| `cells/cells.toml` | the cells and the kit files they are read from |
| `config/*.toml` | the stress specs (default and ci-stress) |
| `decks/` | SPICE templates for the session (`arc.sp`), the threshold check (`pmos_vth.sp`) and the pin capacitance against inv_1's delay (`pin_cap.sp`) |
| `tcl/extract.tcl` | Magic extraction of a kit cell from the kit GDS |
| `tcl/saif_readback.tcl`, `tcl/read_vcd_bench.tcl` | OpenSTA reading the FIR's SAIF back, and OpenSTA's own VCD reader for the benchmark |
| `rtl/`, `yosys/`, `tb/` | the FIR, its mapping script and its testbench |
| `src/` | one folder per domain (common, liberty, spice, stress, model, report, activity, switch), each holding its readers, models and writers beside the `husk` subcommands of its stage |
| `tests/` | unit tests (GoogleTest), script tests (`tests/tools`), own cases, fault patches and `ci.sh` |
| `tools/` | the set-up script, the FIR simulation run, the listing behind `make status`, and the report scripts |
| `signoff/` | the signoff configurations, the locked limits and the pending list |
| `lib/KIT/` | committed fresh Liberty samples, which signoff's `[[rebuilt]]` compares |
| `reports/` | short committed reports, each naming the run that made it |
| `doc/design_review.rst` | the review table, with every design review case, its fix and what covers it |
