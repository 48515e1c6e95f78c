#!/usr/bin/env python3
# Between-points review of written Liberty
import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import random
import re
import resource
import shlex
import subprocess
import sys
import threading
import time

BOUND_FRACTION = 0.05
BOUND_FLOOR_S = 2e-12
REPORT_SHARE = 0.8
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
SENSES = ("positive_unate", "negative_unate")
POWER_TYPES = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
GRID_MARGIN = 1e-3

# The ramp starts at RAMP_START_S. The first window ends WINDOW_S plus WINDOW_PER_FARAD times the
# load after the ramp, and is doubled at most four times while the output has not passed its far
# slew threshold.
RAMP_START_S = 20e-12
WINDOW_S = 100e-12
WINDOW_PER_FARAD = 40e-12 / 1e-15
WINDOW_TRIES = 5

# Largest step is window / 2000. Against window / 16000 it moved no value by more than 0.08 ps
# (0.03%) over the 160 runs of hdll o21ai_2 at a050_y10, at a sixth of the CPU.
DEFAULT_STEPS = 2000
DEFAULT_SEED = 113


class ReviewError(Exception):
    pass


# Read Liberty

class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def find(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def name(self):
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"\\]+', re.S)


def _tokens(text, origin):
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ReviewError(f"{origin}:{line}: cannot read Liberty near {text[position:position + 20]!r}")
        token = match.group(0)
        if token[0] == '"':
            yield ("string", token[1:-1], line)
        elif token in "{}():;,":
            yield ("punct", token, line)
        elif not (token.isspace() or token.startswith("/*") or token.startswith("//") or token.startswith("\\")):
            yield ("word", token, line)
        line += token.count("\n")
        position = match.end()


def parse_liberty(text, origin="<liberty>"):
    tokens = list(_tokens(text, origin))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "", tokens[-1][2] if tokens else 1)

    def take(kind=None, value=None):
        nonlocal position
        token = peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            want = value or kind or "a token"
            raise ReviewError(f"{origin}:{token[2]}: expected {want}, found {token[1]!r}")
        position += 1
        return token

    def body(group):
        while peek()[1] != "}" or peek()[0] != "punct":
            if peek()[0] == "end":
                raise ReviewError(f"{origin}: group {group.kind} from line {group.line} is not closed")
            statement(group)
        take("punct", "}")

    def statement(parent):
        _, name, line = take("word")
        if peek()[1] == ":" and peek()[0] == "punct":
            take()
            words = []
            while not (peek()[0] == "punct" and peek()[1] == ";"):
                if peek()[0] == "end" or (peek()[0] == "punct" and peek()[1] in "{}"):
                    raise ReviewError(f"{origin}:{line}: attribute {name} has no ';'")
                words.append(take()[1])
            take("punct", ";")
            if not words:
                raise ReviewError(f"{origin}:{line}: attribute {name} has no value")
            parent.simple[name] = " ".join(words)
            return
        take("punct", "(")
        args = []
        while not (peek()[0] == "punct" and peek()[1] == ")"):
            if peek()[0] == "punct" and peek()[1] == ",":
                take()
                continue
            if peek()[0] == "end" or peek()[0] == "punct":
                raise ReviewError(f"{origin}:{line}: bad argument list of {name}")
            args.append(take()[1])
        take("punct", ")")
        if peek()[0] == "punct" and peek()[1] == "{":
            take()
            group = Group(name, args, line)
            parent.groups.append(group)
            body(group)
        else:
            if peek()[0] == "punct" and peek()[1] == ";":
                take()
            parent.complex.setdefault(name, []).append(args)

    root = Group("<file>", [], 1)
    while peek()[0] != "end":
        statement(root)
    libraries = root.find("library")
    if len(libraries) != 1:
        raise ReviewError(f"{origin}: expected one library group, found {len(libraries)}")
    return libraries[0]


def numbers(text, where):
    try:
        values = [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise ReviewError(f"{where}: not a list of numbers: {text!r}")
    if not values or not all(math.isfinite(v) for v in values):
        raise ReviewError(f"{where}: not a list of finite numbers: {text!r}")
    return values


def number(group, name, where):
    if name not in group.simple:
        raise ReviewError(f"{where}: {group.kind} {group.name()} has no {name}")
    return numbers(group.simple[name], f"{where}: {name}")[0]


# Read the header

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Header:
    def __init__(self, library, origin):
        where = f"{origin}: library header"
        self.name = library.name()
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)s\s*", library.simple.get("time_unit", ""))
        if not match:
            raise ReviewError(f"{where}: time_unit missing or unread: {library.simple.get('time_unit')!r}")
        self.time_unit = float(match.group(1)) * UNIT_SCALE[match.group(2)]
        cap = library.complex.get("capacitive_load_unit")
        if not cap or len(cap[0]) != 2 or cap[0][1].lower() not in ("ff", "pf", "nf"):
            raise ReviewError(f"{where}: capacitive_load_unit missing or unread: {cap!r}")
        self.cap_unit = float(cap[0][0]) * UNIT_SCALE[cap[0][1].lower()[0]]
        self.voltage = number(library, "nom_voltage", where)
        self.temperature = number(library, "nom_temperature", where)
        self.derate = number(library, "slew_derate_from_library", where)
        self.input_threshold = {}
        self.output_threshold = {}
        self.slew_lower = {}
        self.slew_upper = {}
        for edge in ("rise", "fall"):
            self.input_threshold[edge] = number(library, f"input_threshold_pct_{edge}", where) / 100
            self.output_threshold[edge] = number(library, f"output_threshold_pct_{edge}", where) / 100
            self.slew_lower[edge] = number(library, f"slew_lower_threshold_pct_{edge}", where) / 100
            self.slew_upper[edge] = number(library, f"slew_upper_threshold_pct_{edge}", where) / 100
            if not 0 <= self.slew_lower[edge] < self.slew_upper[edge] <= 1:
                raise ReviewError(f"{where}: slew thresholds of {edge} out of order")
        if not 0 < self.derate <= 1:
            raise ReviewError(f"{where}: slew_derate_from_library {self.derate} out of range")
        self.voltage_map = {args[0]: float(args[1]) for args in library.complex.get("voltage_map", []) if len(args) == 2}
        self.check_driver_waveforms(library, where)

    def ramp_per_slew(self, edge):
        return self.derate / (self.slew_upper[edge] - self.slew_lower[edge])

    # Check driver waveforms
    def check_driver_waveforms(self, library, where):
        # The deck drives a straight ramp only, so any other waveform in the library stops the review.
        templates = {t.name(): t for t in library.find("lu_table_template")}
        for waveform in library.find("normalized_driver_waveform"):
            label = waveform.simple.get("driver_waveform_name", "(default)")
            template = templates.get(waveform.name())
            index_1 = waveform.complex.get("index_1") or (template.complex.get("index_1") if template else None)
            index_2 = waveform.complex.get("index_2") or (template.complex.get("index_2") if template else None)
            if template is None or not index_1 or not index_2 or "values" not in waveform.complex:
                raise ReviewError(f"{where}: driver waveform {label} unread")
            if template.simple.get("variable_1") != "input_net_transition" or template.simple.get("variable_2") != "normalized_voltage":
                raise ReviewError(f"{where}: driver waveform {label} has an unexpected template")
            slews = numbers(index_1[0][0], f"{where}: waveform {label} index_1")
            levels = numbers(index_2[0][0], f"{where}: waveform {label} index_2")
            rows = [numbers(row, f"{where}: waveform {label} values") for row in waveform.complex["values"][0]]
            if len(rows) != len(slews) or any(len(row) != len(levels) for row in rows):
                raise ReviewError(f"{where}: driver waveform {label} has the wrong shape")
            for edge in ("rise", "fall"):
                for slew, row in zip(slews, rows):
                    full = slew * self.ramp_per_slew(edge)
                    for level, value in zip(levels, row):
                        if abs(value - row[0] - level * full) > 2e-3 * full:
                            raise ReviewError(f"{where}: driver waveform {label} is not the straight ramp of the header"
                                              f" ({edge}, slew {slew}, level {level}: {value - row[0]} against {level * full})")


# Interpolate tables

class Table:
    def __init__(self, slews, loads, values, where=""):
        self.slews = slews
        self.loads = loads
        self.values = values
        self.where = where
        for axis, label in ((slews, "slew"), (loads, "load")):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
                raise ReviewError(f"{where}: {label} index must rise strictly from above 0, with 2 entries or more: {axis}")
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise ReviewError(f"{where}: values are not {len(slews)} x {len(loads)}")

    def value(self, slew, load):
        i = _interval(self.slews, slew, f"{self.where}: slew")
        j = _interval(self.loads, load, f"{self.where}: load")
        x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        v = self.values
        return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
                + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])


def _interval(axis, value, where):
    if not axis[0] <= value <= axis[-1]:
        raise ReviewError(f"{where} {value} lies outside the grid {axis[0]} to {axis[-1]}")
    for i in range(len(axis) - 2, -1, -1):
        if axis[i] <= value:
            return i
    return 0


def parse_table(group, templates, where):
    if not group.args:
        raise ReviewError(f"{where}: table has no template")
    template = templates.get(group.args[0])
    if template is None:
        raise ReviewError(f"{where}: template {group.args[0]!r} not in the library")
    variables = (template.simple.get("variable_1"), template.simple.get("variable_2"))
    if set(variables) != {"input_net_transition", "total_output_net_capacitance"}:
        raise ReviewError(f"{where}: template {group.args[0]} has variables {variables}")
    indices = []
    for key in ("index_1", "index_2"):
        source = group.complex.get(key) or template.complex.get(key)
        if not source or len(source[0]) != 1:
            raise ReviewError(f"{where}: no {key}")
        indices.append(numbers(source[0][0], f"{where}: {key}"))
    if "values" not in group.complex:
        raise ReviewError(f"{where}: no values")
    rows = [numbers(row, f"{where}: values") for row in group.complex["values"][0]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise ReviewError(f"{where}: values are not {len(indices[0])} x {len(indices[1])}")
    if variables[0] == "input_net_transition":
        return Table(indices[0], indices[1], rows, where)
    return Table(indices[1], indices[0], [list(column) for column in zip(*rows)], where)


# Evaluate functions

_FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def parse_function(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ReviewError(f"function {text!r}: cannot read {text[position:]!r}")
        position = match.end()
        if match.group(1):
            tokens.append(("pin", match.group(1)))
        elif match.group(2):
            tokens.append(("const", int(match.group(2))))
        elif match.group(3):
            tokens.append(("op", match.group(3)))
    if not tokens:
        raise ReviewError(f"function {text!r} is empty")
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else ("end", None)

    def advance():
        nonlocal index
        index += 1
        return tokens[index - 1]

    # Precedence, loosest first: OR (| +), AND (& * and a space), XOR (^), inversion (! and ').
    def either():
        node = both()
        while peek() in (("op", "|"), ("op", "+")):
            advance()
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while True:
            if peek() in (("op", "&"), ("op", "*")):
                advance()
            elif not (peek()[0] in ("pin", "const") or peek() in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, exclusive())

    def exclusive():
        node = unary()
        while peek() == ("op", "^"):
            advance()
            node = ("xor", node, unary())
        return node

    def unary():
        if peek() == ("op", "!"):
            advance()
            return ("not", unary())
        kind, value = peek()
        if kind == "end":
            raise ReviewError(f"function {text!r} ends early")
        advance()
        if kind == "pin":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        elif (kind, value) == ("op", "("):
            node = either()
            if peek() != ("op", ")"):
                raise ReviewError(f"function {text!r}: ')' missing")
            advance()
        else:
            raise ReviewError(f"function {text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            advance()
            node = ("not", node)
        return node

    tree = either()
    if index != len(tokens):
        raise ReviewError(f"function {text!r}: unexpected {tokens[index][1]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise ReviewError(f"function pin {tree[1]} has no value")
        return 1 if values[tree[1]] else 0
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(child) for child in tree[1:]))


# Find side states

def side_states(tree, inputs, related, sense, when=None):
    if sense not in SENSES:
        raise ReviewError(f"timing_sense {sense}: the tool handles positive_unate and negative_unate only")
    if related not in inputs:
        raise ReviewError(f"related pin {related} is not an input")
    unknown = function_pins(tree) - set(inputs)
    if unknown:
        raise ReviewError(f"function names pins that are not inputs: {sorted(unknown)}")
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(tree, {**state, related: 0})
        high = evaluate(tree, {**state, related: 1})
        if low == high:
            continue
        if ("positive_unate" if high > low else "negative_unate") != sense:
            continue
        if when is not None and not evaluate(when, state):
            continue
        states.append(state)
    if not states:
        raise ReviewError(f"no side state sensitises {related} as {sense}")
    return states


def input_edge(sense, output_edge):
    if sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


# Judge against the bound

def bound_s(simulated_s):
    return max(BOUND_FRACTION * abs(simulated_s), BOUND_FLOOR_S)


def share_of_bound(library_s, simulated_s):
    return abs(library_s - simulated_s) / bound_s(simulated_s)


# Collect cells and arcs

class Arc:
    def __init__(self, related, output, sense, tables, states):
        self.related = related
        self.output = output
        self.sense = sense
        self.tables = tables
        self.states = states

    def label(self, with_sense=False):
        text = f"{self.related}-{self.output}"
        return f"{text}/{self.sense}" if with_sense else text


class Cell:
    def __init__(self, group, templates, origin):
        self.name = group.name()
        where = f"{origin}: cell {self.name}"
        for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank"):
            if group.find(kind):
                raise ReviewError(f"{where}: the tool handles combinational cells only (pass --cells)")
        self.supplies = {}
        for pg in group.find("pg_pin"):
            kind = pg.simple.get("pg_type")
            if kind in POWER_TYPES:
                self.supplies[pg.name()] = "power"
            elif kind in GROUND_TYPES:
                self.supplies[pg.name()] = "ground"
            else:
                raise ReviewError(f"{where}: pg_pin {pg.name()} has pg_type {kind!r}")
        self.inputs = []
        outputs = []
        for pin in group.find("pin"):
            direction = pin.simple.get("direction")
            if direction == "input":
                self.inputs.append(pin.name())
            elif direction == "output":
                outputs.append(pin)
            else:
                raise ReviewError(f"{where}: pin {pin.name()} has direction {direction!r}")
        timed = [pin for pin in outputs if pin.find("timing")]
        if len(timed) != 1:
            raise ReviewError(f"{where}: {len(timed)} timed outputs; the tool handles one")
        self.output = timed[0].name()
        if "function" not in timed[0].simple:
            raise ReviewError(f"{where}: output {self.output} has no function")
        self.function = parse_function(timed[0].simple["function"])
        self.arcs = []
        for timing in timed[0].find("timing"):
            kind = timing.simple.get("timing_type", "combinational")
            if kind != "combinational":
                raise ReviewError(f"{where}: timing_type {kind}: the tool handles combinational timing only")
            sense = timing.simple.get("timing_sense")
            when = parse_function(timing.simple["when"]) if "when" in timing.simple else None
            relateds = timing.simple.get("related_pin", "").split()
            if not relateds:
                raise ReviewError(f"{where}: timing group without related_pin")
            for related in relateds:
                label = f"{where}: {related}-{self.output} {sense}"
                tables = {}
                for kind in TABLE_KINDS:
                    found = timing.find(kind)
                    if len(found) != 1:
                        raise ReviewError(f"{label}: {len(found)} {kind} tables")
                    tables[kind] = parse_table(found[0], templates, f"{label} {kind}")
                try:
                    states = side_states(self.function, self.inputs, related, sense, when)
                except ReviewError as error:
                    raise ReviewError(f"{label}: {error}")
                self.arcs.append(Arc(related, self.output, sense, tables, states))
        for pin in [*self.inputs, self.output]:
            if pin.lower() in ("supply", "0"):
                raise ReviewError(f"{where}: pin name {pin} clashes with a deck node")

    def short_name(self):
        return self.name.split("__")[-1]


def read_library(path, cells=None):
    if not os.path.isfile(path):
        raise ReviewError(f"{path} is missing")
    with open(path) as handle:
        library = parse_liberty(handle.read(), path)
    header = Header(library, path)
    templates = {t.name(): t for t in library.find("lu_table_template")}
    found = {}
    for group in library.find("cell"):
        short = group.name().split("__")[-1]
        if cells is None or short in cells or group.name() in cells:
            found[short] = Cell(group, templates, path)
    if cells is not None:
        missing = [c for c in cells if c not in found and not any(f.name == c for f in found.values())]
        if missing:
            raise ReviewError(f"{path}: cells not in the library: {missing}")
    return header, found


# Draw points

class Point:
    def __init__(self, arc, table, slew, load, origin):
        self.arc = arc
        self.table = table
        self.slew = slew
        self.load = load
        self.origin = origin
        self.library = arc.tables[table].value(slew, load)
        self.delays = None
        self.transitions = None


def off_grid(value, axis):
    return all(abs(value / grid - 1) > GRID_MARGIN for grid in axis)


def draw(table, count, rng):
    points = []
    while len(points) < count:
        slew = math.exp(rng.uniform(math.log(table.slews[0]), math.log(table.slews[-1])))
        load = math.exp(rng.uniform(math.log(table.loads[0]), math.log(table.loads[-1])))
        if off_grid(slew, table.slews) and off_grid(load, table.loads):
            points.append((slew, load))
    return points


def centres(table):
    return [(math.sqrt(a * b), math.sqrt(c * d))
            for a, b in zip(table.slews, table.slews[1:]) for c, d in zip(table.loads, table.loads[1:])]


def parse_table_name(text, option):
    parts = text.split("/")
    if len(parts) not in (5, 6) or parts[-1] not in TABLE_KINDS or "-" not in parts[3]:
        raise ReviewError(f"{option} {text!r}: expected KIT/CORNER/CELL/RELATED-OUTPUT[/SENSE]/TABLE")
    related, output = parts[3].split("-", 1)
    return {"kit": parts[0], "corner": parts[1], "cell": parts[2], "related": related, "output": output,
            "sense": parts[4] if len(parts) == 6 else None, "table": parts[-1], "text": text}


def find_arc(cell, name, option):
    arcs = [a for a in cell.arcs if a.related == name["related"] and a.output == name["output"]
            and (name["sense"] is None or a.sense == name["sense"])]
    if len(arcs) != 1:
        raise ReviewError(f"{option} {name['text']}: {len(arcs)} timing groups match; name the sense if there are two")
    return arcs[0]


def plan_points(kit, corner, cell, header, count, seed, named, given):
    points = []
    for arc in cell.arcs:
        for table in TABLE_KINDS:
            rng = random.Random(f"{seed}/{kit}/{corner}/{cell.short_name()}/{arc.label(True)}/{table}")
            for slew, load in draw(arc.tables[table], count, rng):
                points.append(Point(arc, table, slew, load, "random"))
    for name in named:
        if (name["kit"], name["corner"], name["cell"]) == (kit, corner, cell.short_name()):
            arc = find_arc(cell, name, "--centres")
            for slew, load in centres(arc.tables[name["table"]]):
                points.append(Point(arc, name["table"], slew, load, "centre"))
    for name in given:
        if (name["kit"], name["corner"], name["cell"]) == (kit, corner, cell.short_name()):
            arc = find_arc(cell, name, "--at")
            slew = name["slew_ns"] * 1e-9 / header.time_unit
            load = name["load_ff"] * 1e-15 / header.cap_unit
            points.append(Point(arc, name["table"], slew, load, "given"))
    return points


# Write the deck

def spice_number(value):
    return f"{value:.9g}"


def node(pin):
    return pin.lower()


def source_pwl(level_from, level_to, start, end):
    return f"[ 0 {spice_number(level_from)} {spice_number(start)} {spice_number(level_from)} {end} {spice_number(level_to)} ]"


def subckt_ports(netlist, cell_name):
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
                return words[2:]
    raise ReviewError(f"{netlist}: no .subckt {cell_name}")


def build_deck(kit, corner, cell, header, points, netlist, models, steps):
    vdd = header.voltage
    for name, role in cell.supplies.items():
        mapped = header.voltage_map.get(name)
        if mapped is not None and abs(mapped - (vdd if role == "power" else 0)) > 1e-9:
            raise ReviewError(f"{kit} {corner} {cell.name}: voltage_map {name} {mapped} V disagrees with nom_voltage {vdd} V")
    nodes = []
    for port in subckt_ports(netlist, cell.name):
        if port in cell.supplies:
            nodes.append("supply" if cell.supplies[port] == "power" else "0")
        elif port in cell.inputs or port == cell.output:
            nodes.append(node(port))
        else:
            raise ReviewError(f"{netlist}: port {port} of {cell.name} is neither a pin nor a pg_pin of the Liberty")
    for pin in [*cell.inputs, cell.output, *cell.supplies]:
        if pin not in subckt_ports(netlist, cell.name):
            raise ReviewError(f"{netlist}: {cell.name} has no port {pin}")

    output = node(cell.output)
    lines = [
        f"* {cell.name} between grid points, {kit} {corner}",
        "* Written by tools/between-points-review.py. Raw 20-80 times are printed; the tool divides by the derate.",
        f".lib \"{models}\" tt",
        f".include \"{netlist}\"",
        f".temp {spice_number(header.temperature)}",
        "",
        f"xdut {' '.join(nodes)} {cell.name}",
        f"vsupply supply 0 {spice_number(vdd)}",
    ]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1n 0 2n 0)" for pin in cell.inputs]
    lines += [f"cload {output} 0 1f", "", ".control", "set num_threads=1"]

    blocks = []
    for arc in cell.arcs:
        for edge in ("rise", "fall"):
            chosen = [p for p in points if p.arc is arc and TABLE_EDGE[p.table] == edge]
            if not chosen:
                continue
            in_edge = input_edge(arc.sense, edge)
            for state_index, state in enumerate(arc.states):
                blocks.append((arc, edge, in_edge, state_index, state, chosen))

    for number_, (arc, edge, in_edge, state_index, state, chosen) in enumerate(blocks):
        related = node(arc.related)
        start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        lower, upper = header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd
        trig_slew, targ_slew = (lower, upper) if edge == "rise" else (upper, lower)
        far_test = f"vend > {spice_number(upper)}" if edge == "rise" else f"vend < {spice_number(lower)}"
        side = " ".join(f"{pin}={level}" for pin, level in state.items()) or "none"
        lines += ["", f"* block {number_}: {arc.related} {in_edge}, {arc.output} {edge}, {arc.sense}, side {side}"]
        for pin, level in state.items():
            volts = vdd * level
            lines.append(f"alter v{node(pin)} pwl = {source_pwl(volts, volts, RAMP_START_S, spice_number(2 * RAMP_START_S))}")
        slews = " ".join(spice_number(p.slew * header.time_unit) for p in chosen)
        loads = " ".join(spice_number(p.load * header.cap_unit) for p in chosen)
        lines += [
            f"compose slews{number_} values {slews}",
            f"compose loads{number_} values {loads}",
            f"foreach point {' '.join(str(i) for i in range(len(chosen)))}",
            f"  let t1 = {spice_number(RAMP_START_S)} + slews{number_}[$point] * {header.ramp_per_slew(in_edge):.9g}",
            f"  alter v{related} pwl = {source_pwl(start, end, RAMP_START_S, '$&t1')}",
            f"  let load = loads{number_}[$point]",
            "  alter cload $&load",
            f"  let tstop = t1 + {spice_number(WINDOW_S)} + {spice_number(WINDOW_PER_FARAD)} * load",
            "  let tries = 0",
            f"  while tries < {WINDOW_TRIES}",
            f"    let step = tstop / {steps}",
            "    tran $&step $&tstop 0 $&step",
            f"    let vend = v({output})[length(v({output})) - 1]",
            f"    if {far_test}",
            "      break",
            "    end",
            "    destroy all",
            "    let tstop = 2 * tstop",
            "    let tries = tries + 1",
            "  end",
            f"  meas tran delay trig v({related}) val={spice_number(header.input_threshold[in_edge] * vdd)} {in_edge}=1"
            f" targ v({output}) val={spice_number(header.output_threshold[edge] * vdd)} {edge}=1",
            f"  meas tran slew trig v({output}) val={spice_number(trig_slew)} {edge}=1 targ v({output}) val={spice_number(targ_slew)} {edge}=1",
            f"  let vstart = v({output})[0]",
            f"  echo \"POINT {number_} $point tries=$&tries start=$&vstart delay=$&delay slew=$&slew\"",
            "  destroy all",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), blocks


# Run ngspice

_POINT_LINE = re.compile(r"^POINT (\d+) (\d+) tries=(\S+) start=(\S+) delay=(\S+) slew=(\S+)\s*$")
_TROUBLE = re.compile(r"error|fail|warning|too small|abort", re.I)


def read_run(log_path, blocks, header, deck_path):
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    for line in text.splitlines():
        if _TROUBLE.search(line):
            raise ReviewError(f"{deck_path}: ngspice reported: {line.strip()} (log {log_path})")
    results = {}
    for line in text.splitlines():
        match = _POINT_LINE.match(line.strip())
        if not match:
            if line.startswith("POINT"):
                raise ReviewError(f"{deck_path}: unread point line {line!r} (log {log_path})")
            continue
        block, index = int(match.group(1)), int(match.group(2))
        try:
            start, delay, slew = (float(match.group(k)) for k in (4, 5, 6))
        except ValueError:
            raise ReviewError(f"{deck_path}: meas failed at block {block} point {index}: {line.strip()}")
        if not all(math.isfinite(v) for v in (start, delay, slew)) or slew <= 0:
            raise ReviewError(f"{deck_path}: meas gave {line.strip()}")
        if (block, index) in results:
            raise ReviewError(f"{deck_path}: block {block} point {index} printed twice")
        results[(block, index)] = (start, delay, slew)
    vdd = header.voltage
    for number_, (arc, edge, _, state_index, state, chosen) in enumerate(blocks):
        for index, point in enumerate(chosen):
            if (number_, index) not in results:
                raise ReviewError(f"{deck_path}: no result for block {number_} point {index} (log {log_path})")
            start, delay, slew = results[(number_, index)]
            settled = start < 0.1 * vdd if edge == "rise" else start > 0.9 * vdd
            if not settled:
                raise ReviewError(f"{deck_path}: block {number_} point {index}: output starts at {start} V, not at the rail")
            if point.delays is None:
                point.delays = [None] * len(arc.states)
                point.transitions = [None] * len(arc.states)
            point.delays[state_index] = delay
            point.transitions[state_index] = slew / header.derate
    if len(results) != sum(len(b[5]) for b in blocks):
        raise ReviewError(f"{deck_path}: {len(results)} point lines for {sum(len(b[5]) for b in blocks)} simulations")


def run_ngspice(deck_path, log_path, stop):
    if stop.is_set():
        return None
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                   cwd=os.path.dirname(deck_path))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise ReviewError(f"{deck_path}: ngspice exited with {process.returncode} (log {log_path})")
    return usage.ru_utime + usage.ru_stime


# Compare

class Result:
    def __init__(self, kit, corner, cell, point, header):
        self.kit = kit
        self.corner = corner
        self.cell = cell
        self.point = point
        states = point.delays
        if states is None or any(v is None for v in states):
            raise ReviewError(f"{kit} {corner} {cell}: point without a simulation")
        slowest = max(range(len(states)), key=lambda k: states[k])
        self.state = point.arc.states[slowest]
        simulated = point.delays[slowest] if point.table.startswith("cell_") else point.transitions[slowest]
        self.library_s = point.library * header.time_unit
        self.simulated_s = simulated
        self.error_s = self.library_s - self.simulated_s
        self.error_pct = 100 * self.error_s / abs(self.simulated_s)
        self.share = share_of_bound(self.library_s, self.simulated_s)
        self.slew_ns = point.slew * header.time_unit / 1e-9
        self.load_ff = point.load * header.cap_unit / 1e-15

    def kind(self):
        return "delay" if self.point.table.startswith("cell_") else "transition"

    def table_label(self):
        return f"{self.point.arc.label()} {self.point.table}"

    def where(self):
        return f"{self.cell} {self.table_label()} at {self.slew_ns:.4g} ns, {self.load_ff:.4g} fF"


# Write the report

def git_commit(folder):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ReviewError(f"cannot read the git commit of {folder}")
    return f"{commit} with local changes" if dirty else commit


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        raise ReviewError("ngspice is not on PATH")
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise ReviewError("ngspice -v printed no version")
    return match.group(0)


def write_report(path, csv_path, args, command, tool_commit, version, runs, results, sessions, cpu_total, wall):
    lines = [
        f"# Between grid points, build {args.build_commit}",
        "",
        f"Generated by `tools/between-points-review.py` at commit {tool_commit}, reading the build at commit"
        f" {args.build_commit} ({args.build}); do not edit. Every simulated value comes from {version} with the"
        " tool's own deck on the build's netlist of each corner.",
        "",
        "    " + command,
        "",
        f"Each table was sampled at {args.points} points drawn uniformly in log space inside its grid"
        f" (seed {args.seed}), each at least {GRID_MARGIN:.1%} off every grid line in both axes."
        + (" The centre of every grid cell was added for " + ", ".join(n["text"] for n in args.named) + "." if args.named else "")
        + (" Given points: " + ", ".join(f"{n['text']} at {n['slew_ns']} ns, {n['load_ff']} fF" for n in args.given) + "." if args.given else "")
        + " The library value is the bilinear value of the table in input slew and load. A delay is compared"
        " with the slowest sensitising side state, a transition with the transition of that state. The bound"
        f" is max({BOUND_FRACTION:.0%}, {BOUND_FLOOR_S / 1e-12:.0f} ps) of the ngspice value, and the share is"
        f" the error over the bound. Every point is listed in `points.csv` of the run's work folder, which is not kept"
        f" with the report.",
        "",
        "## Worst errors",
        "",
        "| kit | corner | points | simulations | ngspice CPU (s) | worst delay error | at | worst transition error | at | over the bound |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (kit, corner), run in runs.items():
        chosen = [r for r in results if (r.kit, r.corner) == (kit, corner)]
        cells = []
        for kind in ("delay", "transition"):
            of_kind = [r for r in chosen if r.kind() == kind]
            if not of_kind:
                cells += ["no point", "-"]
                continue
            worst = max(of_kind, key=lambda r: r.share)
            cells += [f"{worst.error_pct:+.2f}% ({worst.error_s / 1e-12:+.2f} ps, {worst.share:.2f} of bound)", worst.where()]
        over = sum(1 for r in chosen if r.share > 1)
        lines.append(f"| {kit} | {corner} | {len(chosen)} | {run['simulations']} | {run['cpu']:.1f} | {' | '.join(cells)} | {over} |")
    close = sorted((r for r in results if r.share > REPORT_SHARE), key=lambda r: -r.share)
    lines += ["", f"## Points over {REPORT_SHARE} of the bound", ""]
    if close:
        lines += ["| kit | corner | cell | table | slew (ns) | load (fF) | library (ns) | ngspice (ns) | error (%) | share of bound |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for r in close:
            lines.append(f"| {r.kit} | {r.corner} | {r.cell} | {r.table_label()} | {r.slew_ns:.4f} | {r.load_ff:.3f} |"
                         f" {r.library_s / 1e-9:.5f} | {r.simulated_s / 1e-9:.5f} | {r.error_pct:+.2f} | {r.share:.2f} |")
    else:
        lines.append(f"No point came within {REPORT_SHARE} of the bound.")
    lines += ["", "## Run", "",
              f"{len(results)} points, {sum(run['simulations'] for run in runs.values())} simulations in"
              f" {sessions} ngspice sessions, at most {args.jobs} at a time, largest step window / {args.steps}."
              f" ngspice CPU {cpu_total:.1f} s, wall {wall:.1f} s.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kit", "corner", "cell", "arc", "sense", "table", "origin", "slew_ns", "load_ff", "state",
                         "library_ns", "ngspice_ns", "error_pct", "share_of_bound"])
        for r in results:
            state = " ".join(f"{pin}={level}" for pin, level in r.state.items()) or "-"
            writer.writerow([r.kit, r.corner, r.cell, r.point.arc.label(), r.point.arc.sense, r.point.table, r.point.origin,
                             f"{r.slew_ns:.6g}", f"{r.load_ff:.6g}", state, f"{r.library_s / 1e-9:.6g}",
                             f"{r.simulated_s / 1e-9:.6g}", f"{r.error_pct:.4f}", f"{r.share:.4f}"])


# Parse the command line

HELP = """\
Draws random points off the grid of every timing table of written Liberty files, simulates each in
ngspice with this tool's own deck on the netlist that the library was made from, and compares the
table's bilinear value with the simulation. The bound is max(5%, 2 ps) of the ngspice value. It is a
review, not a gate: it exits 0 whenever every simulation ran, whatever the errors are, and exits 1
with a message when anything cannot be read or simulated (a missing file, an unread line, a failed
meas).

The build folder must hold lib/KIT/CORNER.lib and netlists/KIT/CORNER/CELL.spice, where CELL is the
full cell name of the Liberty. Models come from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
(section tt). Supply, temperature, thresholds, slew derate and units are read from each Liberty
header. Loads are in fF and slews in ns wherever this tool takes or prints them.
"""

EPILOG = """\
examples:
  tools/between-points-review.py --build build/ci-stress --build-commit 1347b25 \\
      --report reports/between-points-1347b25.md --work /tmp/between-points
  tools/between-points-review.py --build build/ci-stress --build-commit 1347b25 --kits sky130hd \\
      --corners tt_025C_1v80 --cells inv_1 --centres sky130hd/tt_025C_1v80/inv_1/A-Y/rise_transition \\
      --report /tmp/inv_1.md --work /tmp/between-points

A table is named KIT/CORNER/CELL/RELATED-OUTPUT/TABLE, with TABLE one of cell_rise, rise_transition,
cell_fall, fall_transition; add /SENSE before TABLE when the pin has a positive_unate and a
negative_unate group.
"""


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="between-points-review.py", description=HELP, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--build", required=True, help="build folder to read (lib/ and netlists/); never written")
    parser.add_argument("--build-commit", required=True, help="commit the build was made from, printed in the report")
    parser.add_argument("--report", required=True, help="Markdown report to write; the point list goes to WORK/points.csv")
    parser.add_argument("--work", required=True, help="folder for the decks and ngspice logs (KIT/CORNER/CELL/)")
    parser.add_argument("--kits", nargs="+", default=["sky130hd", "sky130hdll"], help="kits under BUILD/lib (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", help="corners to review (default: every .lib in BUILD/lib/KIT)")
    parser.add_argument("--cells", nargs="+", help="short cell names such as inv_1 (default: every cell of the library)")
    parser.add_argument("--points", type=int, default=8, help="random points per table (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="seed of the draw (default: %(default)s)")
    parser.add_argument("--centres", action="append", default=[], metavar="TABLE",
                        help="also simulate the centre (geometric mean of both axes) of every grid cell of this table;"
                             " may be given more than once")
    parser.add_argument("--at", action="append", default=[], metavar="TABLE:SLEW_NS:LOAD_FF",
                        help="also simulate this point of this table; may be given more than once")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time, one thread each (default: %(default)s)")
    parser.add_argument("--steps", type=int, default=DEFAULT_STEPS,
                        help="largest time step as a fraction of the window: window / STEPS (default: %(default)s)")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root (default: $PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.points < 0 or args.jobs < 1 or args.steps < 100:
        parser.error("--points must be 0 or more, --jobs 1 or more, --steps 100 or more")
    args.named = [parse_table_name(text, "--centres") for text in args.centres]
    args.given = []
    for text in args.at:
        parts = text.rsplit(":", 2)
        try:
            name = parse_table_name(parts[0], "--at")
            name["slew_ns"], name["load_ff"] = float(parts[1]), float(parts[2])
        except (IndexError, ValueError):
            parser.error(f"--at {text!r}: expected TABLE:SLEW_NS:LOAD_FF")
        args.given.append(name)
    return args


def main(argv):
    started = time.time()
    args = parse_arguments(argv)
    command = "tools/between-points-review.py " + " ".join(shlex.quote(a) for a in argv)
    if not args.pdk_root:
        raise ReviewError("PDK_ROOT is not set; pass --pdk-root")
    models = os.path.join(args.pdk_root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not os.path.isfile(models):
        raise ReviewError(f"{models} is missing")
    tool_commit = git_commit(os.path.dirname(os.path.abspath(__file__)))
    version = ngspice_version()
    build = os.path.abspath(args.build)
    work = os.path.abspath(args.work)
    if work == build or work.startswith(build + os.sep):
        raise ReviewError("--work must lie outside the build folder")

    # Read the libraries and draw the points
    jobs = []
    for kit in args.kits:
        folder = os.path.join(build, "lib", kit)
        if not os.path.isdir(folder):
            raise ReviewError(f"{folder} is missing")
        corners = args.corners or sorted(name[:-4] for name in os.listdir(folder) if name.endswith(".lib"))
        if not corners:
            raise ReviewError(f"{folder} holds no .lib")
        for corner in corners:
            header, cells = read_library(os.path.join(folder, corner + ".lib"), args.cells)
            if not cells:
                raise ReviewError(f"{folder}/{corner}.lib: no cell to review")
            for short, cell in sorted(cells.items()):
                points = plan_points(kit, corner, cell, header, args.points, args.seed, args.named, args.given)
                netlist = os.path.join(build, "netlists", kit, corner, cell.name + ".spice")
                if not os.path.isfile(netlist):
                    raise ReviewError(f"{netlist} is missing")
                jobs.append({"kit": kit, "corner": corner, "cell": cell, "header": header, "points": points, "netlist": netlist})
                print(f"read {kit} {corner} {short}: {len(cell.arcs)} timing groups, {len(points)} points", flush=True)
    for name in [*args.named, *args.given]:
        if not any((j["kit"], j["corner"], j["cell"].short_name()) == (name["kit"], name["corner"], name["cell"]) for j in jobs):
            raise ReviewError(f"{name['text']}: no such kit, corner and cell in this run")

    # Write the decks
    for job in jobs:
        folder = os.path.join(work, job["kit"], job["corner"], job["cell"].short_name())
        os.makedirs(folder, exist_ok=True)
        deck, blocks = build_deck(job["kit"], job["corner"], job["cell"], job["header"], job["points"],
                                  job["netlist"], models, args.steps)
        job["deck"] = os.path.join(folder, "review.sp")
        job["log"] = os.path.join(folder, "ngspice.log")
        job["blocks"] = blocks
        job["simulations"] = sum(len(b[5]) for b in blocks)
        with open(job["deck"], "w") as handle:
            handle.write(deck)

    # Run ngspice, a few sessions at a time
    print(f"running {len(jobs)} ngspice sessions, {sum(j['simulations'] for j in jobs)} simulations, {args.jobs} at a time", flush=True)
    stop = threading.Event()
    lock = threading.Lock()
    done = [0]

    def run(job):
        label = f"{job['kit']} {job['corner']} {job['cell'].short_name()}"
        try:
            cpu = run_ngspice(job["deck"], job["log"], stop)
            if cpu is None:
                return
            read_run(job["log"], job["blocks"], job["header"], job["deck"])
        except ReviewError:
            stop.set()
            raise
        job["cpu"] = cpu
        with lock:
            done[0] += 1
            print(f"[{done[0]}/{len(jobs)}] {label}: {job['simulations']} simulations, {cpu:.1f} s CPU", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        errors = []
        for future in futures:
            try:
                future.result()
            except ReviewError as error:
                errors.append(str(error))
    if errors:
        raise ReviewError("; ".join(errors))

    # Compare and report
    results = []
    runs = {}
    for job in jobs:
        key = (job["kit"], job["corner"])
        run_entry = runs.setdefault(key, {"simulations": 0, "cpu": 0.0})
        run_entry["simulations"] += job["simulations"]
        run_entry["cpu"] += job["cpu"]
        for point in job["points"]:
            results.append(Result(job["kit"], job["corner"], job["cell"].short_name(), point, job["header"]))
    for (kit, corner) in runs:
        chosen = [r for r in results if (r.kit, r.corner) == (kit, corner)]
        if not chosen:
            raise ReviewError(f"{kit} {corner}: no point drawn; --points must be 1 or more unless points are named")
        worst = max(chosen, key=lambda r: r.share)
        print(f"{kit} {corner}: worst {worst.error_pct:+.2f}% ({worst.share:.2f} of bound) at {worst.where()},"
              f" {sum(1 for r in chosen if r.share > 1)} of {len(chosen)} over the bound", flush=True)
    cpu_total = sum(run_entry["cpu"] for run_entry in runs.values())
    csv_path = os.path.join(args.work, "points.csv")
    write_report(args.report, csv_path, args, command, tool_commit, version, runs, results, len(jobs), cpu_total,
                 time.time() - started)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"wrote {args.report} and {csv_path}; ngspice CPU {cpu_total:.1f} s, tool CPU {own.ru_utime + own.ru_stime:.1f} s,"
          f" wall {time.time() - started:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReviewError as error:
        sys.exit(f"between-points-review: {error}")
