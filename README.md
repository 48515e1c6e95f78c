# husk-drift

husk-drift proves, path by path, that aged static timing agrees with aged transistor-level paths
on sky130. It characterises NBTI-aged NLDM tables from its own ngspice runs (the two-phase method
of the seed "Power and Aging Characterization of Digital FIR Filters Architectures", sections 2
and 4) and writes fresh and aged Liberty that OpenSTA and Yosys read. The kits ship no ageing
data, so K of dVth = K * alpha * t^(1/4) is a parameter of the study (K in V/s^(1/4), t in s).

This first slice characterises inv_1, nand2_1 and o21ai_2 on sky130_fd_sc_hd and
sky130_fd_sc_hdll at tt_025C_1v80, uniform alpha, from Magic-extracted netlists (C only). What
the plan holds and is not built yet stands in `signoff/pending`.

## Commands

Set up a fresh machine (two commands):

    tools/install-deps.sh      # Debian packages (cmake, Eigen, GoogleTest, nlohmann-json, toml++, CLI11, zlib)
    make build                 # builds husk

Run the main job, the characterisation at the default stress spec (dVth_H = 50 mV, ages 0.1, 0.2,
0.5 and 1 H), writing build/default/lib/KIT/*.lib:

    make run

Pass the tests (what CI runs, `.ci/run`; its last line is 'N passed, N failed'):

    make test

`make lib` (SPEC=ci-stress by default) runs one ngspice session per (kit, cell) under make -j, each
in its own run folder with its own CSV, so an interrupted make resumes cell by cell; `make status`
lists what is done. CELLS picks the cells, and the libraries hold exactly those
(`make lib SPEC=default CELLS=o21ai_2` is the sample that CI signs off at the default spec).

## Table grids

Each cell's tables start on a 9 x 8 grid: input slews from 5 ps to 1.5 ns and loads from 0.5 fF to
the cell's max_capacitance, both geometric. Bilinear interpolation between those points misses by
up to 9% at slow inputs and light loads, where the output follows the input ramp, so each session
checks the centre of every grid cell, fresh and at the largest stress x, against a direct ngspice
run. Where a centre misses by more than half the bound max(5%, 2 ps), the interval is split in the
axis whose edge midpoints miss more, the new line is run at every stress point and the new cells
are checked in turn (at most 4 checks and 8 added lines per cell). You find each cell's grid, its
passes and the worst point before and after in `build/SPEC/runs/KIT/CELL/session.json` and
`refine.csv`. A timing group that still misses the bound is left out of every library and must
stand in `signoff/pending` as `husk:between_points:KIT/CELL/PIN-OUT/SENSE`; `husk library` fails
otherwise.

A stress spec gives its output ages as fractions of the horizon in `ages_of_horizon` (t/H, so 0.5
is 5 years at H = 10 years). The older key `ages_h` is refused with an error that names the new one.

Review a built library between its grid points (a review, not a gate; `--help` lists the options):

    tools/between-points-review.py --build build/ci-stress --build-commit COMMIT \
        --report reports/between-points-COMMIT.md --work /tmp/between-points

It draws random points inside every timing table, simulates each with its own ngspice deck on the
build's netlists, and reports the error of the bilinear table value against max(5%, 2 ps). Its
tests run with `python3 -m unittest tests/tools/test_between_points_review.py`.

## Tools the project needs

Besides the Debian packages above: ngspice 45, Magic, Yosys, the sky130 kits in `$PDK_ROOT`
(sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll), and `signoff`, the machine's sign-off
command, which judges the Liberty files (`signoff run signoff/sky130hd.toml`, and the same for
sky130hdll). Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed stands on the pending list. `signoff/KIT-default.toml` judges the default
spec's sample (o21ai_2, fresh and at the horizon corner tt_025C_1v80_a050_y10), and CI runs all
four configurations.

## Layout

    cells/cells.toml      the cells and the kit files they are read from
    config/*.toml         stress specs (default, ci-stress)
    decks/                SPICE templates: arc.sp (the session), pmos_vth.sp (threshold check),
                          pin_cap.sp (pin capacitance against inv_1's delay)
    tcl/extract.tcl       Magic extraction of a kit cell from the kit GDS
    src/                  liberty, spice, stress, model: readers, deck builder, aged model, writer
    tests/                unit tests (GoogleTest), script tests (tests/tools), own cases, fault patches, ci.sh
    signoff/              signoff configurations, the locked limits, pending
    lib/KIT/              committed fresh Liberty samples (signoff's [[rebuilt]] compares them)
    reports/              short committed reports, each naming the run that made it
    docs/review.md        the design review's findings and what answers each
