#!/usr/bin/env python3
"""FIR mapping driver"""
import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

# Name the cells the FIR maps onto, without the kit prefix
CELLS = ["inv_1", "nand2_1", "o21ai_2", "mux2i_1", "xnor2_1", "nor4_1", "clkbuf_8", "dfrtp_1"]


class MapError(Exception):
    pass


def kit_entry(cells_toml, kit):
    # Read the kit's prefix and Liberty from cells.toml, with $PDK_ROOT and {corner} filled
    with open(cells_toml, "rb") as f:
        table = tomllib.load(f)
    kits = table.get("kit", {})
    if kit not in kits:
        raise MapError(f"{cells_toml}: no kit {kit}; the kits are {', '.join(sorted(kits)) or 'none'}")
    try:
        entry = kits[kit]
        prefix, liberty, corner = entry["prefix"], entry["liberty"], table["corner"]
    except KeyError as e:
        raise MapError(f"{cells_toml}: kit {kit} has no key {e.args[0]}")
    if "$PDK_ROOT" in liberty and not os.environ.get("PDK_ROOT"):
        raise MapError("PDK_ROOT is not set")
    liberty = os.path.expandvars(liberty.replace("{corner}", corner))
    if not os.path.isfile(liberty):
        raise MapError(f"{kit}: no Liberty at {liberty}")
    return prefix, liberty


def plain_liberty(liberty, out_dir):
    # Unzip a gzipped Liberty into the run folder, whole, since Yosys reads plain text
    if not liberty.endswith(".gz"):
        return liberty
    plain = os.path.join(out_dir, os.path.basename(liberty)[:-3])
    if not os.path.exists(plain) or os.path.getmtime(plain) < os.path.getmtime(liberty):
        with gzip.open(liberty, "rb") as src, open(plain + ".part", "wb") as dst:
            shutil.copyfileobj(src, dst)
        os.replace(plain + ".part", plain)
    return plain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="sky130hd or sky130hdll")
    parser.add_argument("--out", required=True, help="run folder, as build/fir/KIT")
    parser.add_argument("--rtl", default="rtl/fir_t_csa.v")
    parser.add_argument("--template", default="yosys/map.ys")
    parser.add_argument("--cells", default="cells/cells.toml")
    args = parser.parse_args()
    kit = args.kit

    # Check the kit before anything is made
    prefix, kit_liberty = kit_entry(args.cells, kit)
    os.makedirs(args.out, exist_ok=True)
    liberty = plain_liberty(kit_liberty, args.out)
    text = open(liberty).read()

    # List every other cell of the Liberty as -dont_use
    names = re.findall(r'(?m)^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text)
    wanted = [prefix + c for c in CELLS]
    missing = [c for c in wanted if c not in names]
    if missing:
        raise MapError(f"{liberty}: no {', '.join(missing)}")
    dont_use = [n for n in names if n not in wanted]
    print(f"{kit}: {len(names)} cells in {os.path.basename(kit_liberty)}, {len(dont_use)} of them dont_use")

    # Fill the template and fail on a placeholder left unfilled
    netlist = os.path.join(args.out, "fir_t_csa.v")
    stat_log = os.path.join(args.out, "map.log")
    values = {"liberty": liberty, "rtl": args.rtl, "prefix": prefix, "netlist": netlist, "stat_log": stat_log,
              "dont_use": " ".join("-dont_use " + n for n in dont_use)}
    script = open(args.template).read()
    for key, value in values.items():
        script = script.replace("{" + key + "}", value)
    left = re.findall(r"\{\w+\}", script)
    if left:
        raise MapError(f"{args.template}: no value for {', '.join(sorted(set(left)))}")
    filled = os.path.join(args.out, "map.ys")
    with open(filled, "w") as f:
        f.write(script)

    # Run Yosys; abc hangs where TMPDIR is long and TERM unset
    log = os.path.join(args.out, "yosys.log")
    for path in (netlist, stat_log):
        if os.path.exists(path):
            os.remove(path)
    start = time.monotonic()
    run = subprocess.run(["yosys", "-q", "-l", log, "-s", filled], env=dict(os.environ, TMPDIR="/tmp"),
                         stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start

    # Show Yosys's warnings and errors, one line each (an assertion also lists every cell it found)
    said = [line for line in run.stdout.splitlines() if line.startswith(("Warning", "ERROR"))]
    for line in said[:20]:
        print(f"{kit}: {line[:300]}", file=sys.stderr)
    if len(said) > 20:
        print(f"{kit}: {len(said) - 20} more in {log}", file=sys.stderr)
    if run.returncode != 0:
        if os.path.exists(netlist):
            os.remove(netlist)
        raise MapError(f"Yosys exited {run.returncode} after {seconds:.1f} s; see {log}")

    print(f"{kit}: mapped in {seconds:.1f} s; see {stat_log}")


if __name__ == "__main__":
    try:
        main()
    except (MapError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"map: {e}", file=sys.stderr)
        sys.exit(1)
