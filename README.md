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
lists what is done.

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
that all that failed stands on the pending list.

## Layout

    cells/cells.toml      the cells and the kit files they are read from
    config/*.toml         stress specs (default, ci-stress)
    decks/                SPICE templates: arc.sp (the session), pmos_vth.sp (threshold check)
    tcl/extract.tcl       Magic extraction of a kit cell from the kit GDS
    src/                  liberty, spice, stress, model: readers, deck builder, aged model, writer
    tests/                unit tests (GoogleTest), own cases, fault patches, ci.sh
    signoff/              signoff configurations, the locked limits, pending
    lib/KIT/              committed fresh Liberty samples (signoff's [[rebuilt]] compares them)
    reports/              short committed reports, each naming the run that made it
    docs/review.md        the design review's findings and what answers each
