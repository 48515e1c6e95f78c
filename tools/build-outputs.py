#!/usr/bin/env python3
"""Outputs of a build"""
import argparse
import math
import os
import re
import sys
import tomllib


class OutputError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise OutputError(f"{path}: {e}")


def corner_names(corner, spec, source):
    # Name the aged corners as husk does (Spec::aged_corner in src/stress/nbti.cpp)
    try:
        alpha = math.floor(spec["output_alpha"] * 100 + 0.5)
        years = spec["horizon_years"]
        ages = spec["ages_of_horizon"]
    except KeyError as e:
        raise OutputError(f"{source}: no {e.args[0]}")
    names = [corner]
    for age in ages:
        tenths = math.floor(age * years * 10 + 0.5)
        if tenths % 10 == 0:
            names.append(f"{corner}_a{alpha:03d}_y{tenths // 10:02d}")
        else:
            names.append(f"{corner}_a{alpha:03d}_y{tenths // 10}p{tenths % 10}")
    return names


def library_cells(path, prefix):
    with open(path) as f:
        text = f.read()
    return set(re.findall(r'^\s*cell\s*\(\s*"?' + re.escape(prefix) + r'(\w+)"?\s*\)', text, re.M))


class Build:
    def __init__(self, spec_name, kits, cells, folder=None, cells_file="cells/cells.toml"):
        self.spec_name = spec_name
        self.kits = kits
        self.cells = cells
        self.folder = folder or f"build/{spec_name}"
        spec_file = f"config/{spec_name}.toml"
        config = read_toml(cells_file)
        self.prefixes = {}
        for kit in kits:
            if kit not in config.get("kit", {}):
                raise OutputError(f"{cells_file}: no kit {kit}")
            self.prefixes[kit] = config["kit"][kit]["prefix"]
        self.corners = corner_names(config["corner"], read_toml(spec_file), spec_file)

    def library(self, kit, corner):
        return f"{self.folder}/lib/{kit}/{corner}.lib"

    def reports(self, kit):
        return [f"{self.folder}/reports/{kit}-ageing.md", f"{self.folder}/reports/{kit}-nmos-falls.md",
                f"{self.folder}/reports/{kit}-group-falls.md"]

    def session_done(self, kit, cell):
        return os.path.isfile(f"{self.folder}/runs/{kit}/{cell}/points.csv")

    def libraries_holding(self, kit, cell):
        count = 0
        for corner in self.corners:
            path = self.library(kit, corner)
            if os.path.isfile(path) and cell in library_cells(path, self.prefixes[kit]):
                count += 1
        return count


def status(build):
    print(f"== {build.spec_name} ({build.folder})")
    for kit in build.kits:
        for cell in build.cells:
            state = "done" if build.session_done(kit, cell) else "pending"
            held = build.libraries_holding(kit, cell)
            print(f"{kit:<11} {cell:<9} {state:<8} in {held} of {len(build.corners)} libraries")
    return 0


# What `make fir` writes for each kit
FIR_OUTPUTS = [("netlist", "fir_t_csa.v"), ("cells", "cells.md"), ("vcd", "fir.vcd"), ("saif", "fir.saif"), ("pins", "pins.csv"),
               ("alpha", "pmos-alpha.csv")]


def fir_listing(kits, folder):
    missing = 0
    for kit in kits:
        for kind, name in FIR_OUTPUTS:
            path = f"{folder}/{kit}/{name}"
            if os.path.isfile(path):
                print(f"{kind:<7} {path}")
            else:
                print(f"MISSING {path}")
                missing += 1
    return missing


def listing(build, fir=None):
    missing = 0
    for kit in build.kits:
        for corner in build.corners:
            path = build.library(kit, corner)
            if not os.path.isfile(path):
                print(f"MISSING {path}")
                missing += 1
                continue
            held = library_cells(path, build.prefixes[kit])
            absent = [cell for cell in build.cells if cell not in held]
            if absent:
                print(f"MISSING {path} holds no {' '.join(absent)}")
                missing += 1
            else:
                print(f"library {path} ({' '.join(sorted(held))})")
        for path in build.reports(kit):
            if os.path.isfile(path):
                print(f"report  {path}")
            else:
                print(f"MISSING {path}")
                missing += 1
    missing += fir_listing(build.kits, fir) if fir else 0
    if missing:
        print(f"{missing} expected outputs missing under {build.folder}" + (f" and {fir}" if fir else ""))
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="status of the sessions and libraries of a spec, or the list of its outputs")
    parser.add_argument("action", choices=["status", "list"])
    parser.add_argument("--spec", action="append", required=True, help="spec name in config/; may be given twice for status")
    parser.add_argument("--kits", required=True, help="kits, separated by spaces")
    parser.add_argument("--cells", required=True, help="cells, separated by spaces")
    parser.add_argument("--build", help="build folder (build/SPEC unless given)")
    parser.add_argument("--fir", help="folder of the FIR flow's outputs, to list them too")
    args = parser.parse_args()
    if args.build and len(args.spec) > 1:
        parser.error("--build takes one --spec")
    if args.action == "list" and len(args.spec) > 1:
        parser.error("list takes one --spec")
    try:
        rc = 0
        for name in args.spec:
            build = Build(name, args.kits.split(), args.cells.split(), args.build)
            rc |= status(build) if args.action == "status" else listing(build, args.fir)
        return rc
    except OutputError as e:
        print(f"build-outputs: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
