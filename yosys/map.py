#!/usr/bin/env python3
"""FIR mapping driver"""
# Fills yosys/map.ys for one kit, runs Yosys on it and checks the clock: one clkbuf_8 must drive
# every register clock pin, within its X pin's max_capacitance. Prints the cell counts.
import argparse
import collections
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
    try:
        entry = table["kit"][kit]
        prefix, liberty, corner = entry["prefix"], entry["liberty"], table["corner"]
    except KeyError as e:
        raise MapError(f"{cells_toml}: no {e.args[0]} for kit {kit}")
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


def group(text, head):
    # Give the body of the first group that opens with head, braces matched, or None
    match = re.search(head, text)
    if not match:
        return None
    start = text.index("{", match.end())
    depth = 0
    for i in range(start, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:i]
    return None


def pin_number(text, cell, pin, attribute, liberty):
    # Read one number of a cell's pin, as the Liberty writes it (pF here)
    body = group(text, r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')
    if body is None:
        raise MapError(f"{liberty}: no cell {cell}")
    pin_body = group(body, r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)')
    if pin_body is None:
        raise MapError(f"{liberty}: {cell} has no pin {pin}")
    match = re.search(r"(?m)^\s*" + attribute + r"\s*:\s*([-+0-9.eE]+)", pin_body)
    if not match:
        raise MapError(f"{liberty}: {cell} pin {pin} has no {attribute}")
    return float(match.group(1))


def instances(netlist):
    # List (cell type, instance, {pin: net}) of a netlist written with -noattr -noexpr
    text = open(netlist).read()
    found = []
    for match in re.finditer(r"(?ms)^\s*(\S+)\s+(\S+)\s*\((.*?)\);", text):
        kind, name, body = match.groups()
        if kind in ("module", "input", "output", "wire", "assign"):
            continue
        pins = dict((p, n.strip()) for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body))
        found.append((kind, name, pins))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="sky130hd or sky130hdll")
    parser.add_argument("--out", required=True, help="run folder, as build/fir/KIT")
    parser.add_argument("--rtl", default="rtl/fir_t_csa.v")
    parser.add_argument("--template", default="yosys/map.ys")
    parser.add_argument("--cells", default="cells/cells.toml")
    args = parser.parse_args()
    kit = args.kit
    os.makedirs(args.out, exist_ok=True)

    prefix, kit_liberty = kit_entry(args.cells, kit)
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

    # Count the mapped cells by kind
    cells = instances(netlist)
    counts = collections.Counter(kind for kind, _, _ in cells)
    print(f"{kit}: mapped in {seconds:.1f} s to {len(cells)} cells: "
          + ", ".join(f"{counts[c]} {c[len(prefix):]}" for c in sorted(counts)))

    # Check that the clock buffers drive every register clock pin
    buffers = [pins for kind, _, pins in cells if kind == prefix + "clkbuf_8"]
    clock_nets = {pins["X"] for pins in buffers}
    flops = [pins for kind, _, pins in cells if kind == prefix + "dfrtp_1"]
    unbuffered = [pins["CLK"] for pins in flops if pins["CLK"] not in clock_nets]
    if not buffers or unbuffered:
        raise MapError(f"{kit}: {len(unbuffered)} of {len(flops)} register clocks are not driven by a clkbuf_8")
    if len(buffers) != 1:
        raise MapError(f"{kit}: {len(buffers)} clkbuf_8 where one was inserted")

    # Compare the clock load with clkbuf_8's X max_capacitance (Liberty capacitance in pF)
    clock_pin = pin_number(text, prefix + "dfrtp_1", "CLK", "capacitance", liberty)
    limit = pin_number(text, prefix + "clkbuf_8", "X", "max_capacitance", liberty)
    load = len(flops) * clock_pin
    line = (f"clock: 1 clkbuf_8 drives {len(flops)} dfrtp_1 CLK pins, {len(flops)} x {clock_pin * 1e3:.3f} fF = "
            f"{load * 1e3:.1f} fF of max_capacitance {limit * 1e3:.1f} fF")
    print(f"{kit}: {line}")
    with open(stat_log, "a") as f:
        f.write(f"\n{line}\nyosys: {seconds:.1f} s\n")
    if load > limit:
        raise MapError(f"{kit}: the clock load exceeds one clkbuf_8; the clock needs a tree")


if __name__ == "__main__":
    try:
        main()
    except (MapError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"map: {e}", file=sys.stderr)
        sys.exit(1)
