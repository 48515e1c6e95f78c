#!/usr/bin/env python3
"""Generator of reports/characterisation.md: the kit medians and the worst arc error of each
corner from signoff's report.json, and the measured CPU of each ngspice session. Run after
`make test`: python3 tools/characterisation-report.py"""
import glob
import json
import math
import os
import subprocess
import sys
import tomllib

SPEC = "ci-stress"
KITS = ["sky130hd", "sky130hdll"]


class ReportError(Exception):
    pass


def fail(why):
    raise ReportError(why)


def load_json(path):
    if not os.path.exists(path):
        fail(f"{path} is missing; run make test first")
    with open(path) as f:
        try:
            return json.load(f)
        except json.JSONDecodeError as e:
            fail(f"{path}: not JSON ({e})")


def configured_corners(path):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    with open(path, "rb") as f:
        corners = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not corners:
        fail(f"{path} names no [[corner]]")
    return corners


def arc_items(report, where):
    arcs = report.get("checks", {}).get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        fail(f"{where}: no checks.arcs section with items")
    return arcs["items"]


# A figure is a finite number. json.load reads NaN and Infinity, and every comparison with NaN is
# false, so a NaN table value would print as 0.00% error.
def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Signoff gives one table figure and, in ngspice_ps, the lowest and highest value over the side
# states it ran (its text reads "ngspice A to B ps"). Which state gave which value is not recorded.
def figures(item):
    table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
    if table is None:
        fail(f"{item['name']}: no table_ps")
    if not number(table):
        fail(f"{item['name']}: table_ps is not a finite number: {table!r}")
    if not isinstance(ngspice, list) or len(ngspice) != 2 or not all(number(v) for v in ngspice) \
            or ngspice[0] > ngspice[1]:
        fail(f"{item['name']}: ngspice_ps is not signoff's [lowest, highest] pair: {ngspice!r}")
    return table, ngspice


# Each entry of a timing group carries the largest delay and the largest slew over its side states,
# each on its own, so either is judged against the highest of signoff's range.
def reference(item):
    return figures(item)[1][1]


def error_pct(table, reference):
    return abs(table - reference) / abs(reference) * 100


# Worst delay error and worst slew error of a corner, with where each occurs.
def corner_errors(items, corner):
    of_corner = [i for i in items if len(i["name"].split("/")) > 2 and i["name"].split("/")[1] == corner]
    delays = [i for i in of_corner if i["name"].split("/")[2] == "delay"]
    slews = [i for i in of_corner if i["name"].split("/")[2] == "slew"]
    if not delays or not slews:
        fail(f"corner {corner} has no delay or no slew item")
    worst = {"delay": (0.0, "-"), "slew": (0.0, "-")}
    problems = []

    def short(i):
        parts = i["name"].split("/")
        return "/".join([parts[0].split("__")[-1]] + parts[3:])

    for kind, group in (("delay", delays), ("slew", slews)):
        for i in group:
            try:
                err = error_pct(figures(i)[0], reference(i))
            except ReportError as e:
                problems.append(str(e))
                continue
            if err >= worst[kind][0]:
                worst[kind] = (err, short(i))
    if problems:
        fail("\n".join(problems))
    return len(delays) + len(slews), worst


def median_text(report, corner, where):
    median = report.get("figures", {}).get(f"kit_median_error_{corner}_extracted_pct")
    if number(median):
        return f"{median:.2f}"
    if median is not None:
        fail(f"{where}: kit median error of corner {corner} is not a finite number: {median!r}")
    notes = report.get("checks", {}).get("reference", {}).get("notes", [])
    if any(n.startswith(f"corner {corner} was not compared") for n in notes):
        return "not compared (aged)"
    fail(f"{where}: no kit median error of corner {corner} and no note that it was not compared")


def arcs_section(kits):
    out = [
        "## Against the kit's tables and against signoff's own ngspice runs",
        "",
        "Each entry of a timing group carries the largest delay and the largest slew over its side states,"
        " each taken on its own. Delay error is therefore against the slowest side state that signoff"
        " simulated, and slew error against the longest slew among the same states.",
        "",
        "| kit | verdict | corner | kit median error (%) | items | worst delay error (%) | at | worst slew error (%) | at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    problems = []
    for kit in kits:
        where = f"build/signoff/{kit}/report.json"
        report = load_json(where)
        items = arc_items(report, where)
        verdict = report.get("verdict")
        if not verdict:
            fail(f"{where}: no verdict")
        for corner in configured_corners(f"signoff/{kit}.toml"):
            try:
                count, worst = corner_errors(items, corner)
                median = median_text(report, corner, where)
            except ReportError as e:
                problems.append(str(e))
                continue
            out.append(f"| {kit} | {verdict} | {corner} | {median} | {count}"
                       f" | {worst['delay'][0]:.2f} | {worst['delay'][1]} | {worst['slew'][0]:.2f} | {worst['slew'][1]} |")

    # Name every item that failed, not only the first
    if problems:
        fail("\n".join(problems))
    return out


def seconds(value, scale, places):
    return "not measured" if value is None else f"{value * scale:.{places}f}"


def session_records(paths):
    if not paths:
        fail(f"no session.json under build/{SPEC}/runs")
    records = []
    for path in paths:
        session = load_json(path)
        for key in ("points", "base_grid", "grid", "base_session_points", "line_points", "probe_points", "cpu_s",
                    "base_cpu_s", "probe_cpu_s", "line_cpu_s", "setup_cpu_s", "cpu_per_point_s", "worst_before",
                    "worst_after", "misses", "passes"):
            if key not in session:
                fail(f"{path}: no {key}")
        for key in ("cpu_s", "base_cpu_s", "probe_cpu_s", "line_cpu_s", "setup_cpu_s", "cpu_per_point_s"):
            if session[key] is not None and not number(session[key]):
                fail(f"{path}: {key} is not a finite number: {session[key]!r}")
        for key in ("worst_before", "worst_after"):
            for figure in ("of_bound", "error_pct", "x", "slew_s", "load_f"):
                value = session[key].get(figure) if isinstance(session[key], dict) else None
                if not number(value):
                    fail(f"{path}: {key}.{figure} is not a finite number: {value!r}")
        kit, cell = path.split("/")[-3:-1]
        records.append((kit, cell, session))
    return records


def where(judged):
    return (f"{judged['table']}, x = {judged['x']:g}, {judged['slew_s'] * 1e12:.4g} ps, "
            f"{judged['load_f'] * 1e15:.4g} fF")


def refinement_section(records):
    out = ["## Refinement between grid points", "",
           "Each cell's session checks the centre of every grid cell, fresh and at the largest x (1.0),"
           " against a direct ngspice run of that point. A centre that misses by more than half the bound"
           " max(5%, 2 ps) splits its interval in the axis whose edge midpoints miss more; the new lines run"
           " at every stress point and the new cells are checked in turn, at most 4 checks and 8 added lines"
           " per cell. Before is the worst centre of the base grid; after is the worst of every point"
           " simulated off the final grid, against the final tables.", "",
           "| kit | cell | grid | added table points | checked points | worst before (of bound) | error (%) | at"
           " | worst after (of bound) | error (%) | at | tables over the bound |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for kit, cell, s in records:
        before, after = s["worst_before"], s["worst_after"]
        out.append(f"| {kit} | {cell} | {s['base_grid']} to {s['grid']} | {s['line_points']} | {s['probe_points']}"
                   f" | {before['of_bound']:.2f} | {before['error_pct']:.1f} | {where(before)}"
                   f" | {after['of_bound']:.2f} | {after['error_pct']:.1f} | {where(after)} | {len(s['misses'])} |")
    return out


def cpu_section(records):
    out = ["## CPU of the ngspice sessions", "",
           "One session per (kit, cell) and step, one thread each. The base session runs the base grid at every"
           " stress point, the first centres and the pin capacitances; set-up is its CPU until the first point"
           " (loading the models), and per point is the rest over its points. Probes are the edge midpoints that"
           " decide an axis, lines the added grid lines with the next centres.", "",
           "| kit | cell | base points | base CPU (s) | set-up CPU (s) | CPU per point (ms) | probe CPU (s)"
           " | line CPU (s) | session CPU (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for kit, cell, s in records:
        out.append(f"| {kit} | {cell} | {s['base_session_points']} | {seconds(s['base_cpu_s'], 1, 1)}"
                   f" | {seconds(s['setup_cpu_s'], 1, 1)} | {seconds(s['cpu_per_point_s'], 1000, 1)}"
                   f" | {seconds(s['probe_cpu_s'], 1, 1)} | {seconds(s['line_cpu_s'], 1, 1)} | {seconds(s['cpu_s'], 1, 1)} |")
    return out


def main():
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "no commit"
    out = [
        "# Characterisation",
        "",
        f"Generated by `tools/characterisation-report.py` from the `make test` run at commit {commit}"
        f" (stress spec {SPEC}); do not edit. Signoff figures come from `signoff run signoff/KIT.toml`"
        " (build/signoff/KIT/report.json); CPU from husk's session runner (build/ci-stress/runs/KIT/CELL/session.json).",
        "",
    ]
    out += arcs_section(KITS)
    records = session_records(sorted(glob.glob(f"build/{SPEC}/runs/*/*/session.json")))
    out += [""] + refinement_section(records)
    out += [""] + cpu_section(records)
    with open("reports/characterisation.md", "w") as f:
        f.write("\n".join(out) + "\n")
    print("wrote reports/characterisation.md")


if __name__ == "__main__":
    try:
        main()
    except ReportError as e:
        sys.exit(f"characterisation-report: {e}")
