# ==============================================================================
# load.py: three-state tables read by OpenSTA against ngspice
# ==============================================================================

import argparse
import fnmatch
import glob
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from itertools import product
from pathlib import Path

from ilex_ager import kit
from ilex_ager.char.logic import parse_function
from ilex_ager.checks.pending import read_rows
from ilex_ager.errors import CheckError, InputError, read_text, read_toml
from ilex_ager.kit.header import CAPACITANCE_UNITS, TIME_UNITS
from ilex_ager.liberty.parser import parse_library
from ilex_ager.options import ArgumentError, Parser, finite_float, parsed, passing, positive_int
from ilex_ager.spice import Job, default_workers, ngspice, number, read_results, run_jobs, template

# Bound
BOUND          = 0.05
FLOOR          = 2e-12

# Transients
EDGE_START     = 20e-12
STEP_DIVISOR   = 20
STEP_MIN       = 0.1e-12
STEP_MAX       = 1e-12
SETTLE         = 2e-9
SETTLE_GROWTH  = 4
SETTLE_TRIES   = 3
RAIL_TOLERANCE = 0.02

TABLES        = {"cell_rise":       ("delay", "rise"),
                 "cell_fall":       ("delay", "fall"),
                 "rise_transition": ("transition", "rise"),
                 "fall_transition": ("transition", "fall")}
TIMING_TYPES  = {"combinational": "combinational", "three_state_enable": "tristate enable"}
SENSES        = ("positive_unate", "negative_unate")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
KITS          = {"sky130hd": "sky130_fd_sc_hd"}
MARKER        = "ilex-point"
NETLIST       = "cell.sp"
DECK          = "check_load.sp"
TOOL          = "tool:"
CHECK         = "arcs"


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    difference: float
    limit:      float
    passed:     bool

    @property
    def ratio(self):
        return abs(self.difference) / self.limit


def verdict(sta, spice, bound=BOUND, floor=FLOOR):
    """OpenSTA against ngspice, in seconds, within the larger of bound of the ngspice value and floor."""
    limit = max(bound * abs(spice), floor)
    difference = sta - spice
    finite = all(math.isfinite(value) for value in (sta, spice, limit))
    return Verdict(difference, limit, bool(finite and abs(difference) <= limit))


def slowest(values):
    """Largest value over side states and the state that gave it; every state must have a value."""
    if not values:
        raise CheckError("no side state was run")
    for state, value in values.items():
        if isinstance(value, str):
            raise CheckError(f"side state {state}: {value}")
    state = max(values, key=lambda name: values[name])
    return values[state], state


def between(axis):
    """Centre of the middle interval of an index: interval (n - 1) // 2, counted from 0."""
    values = sorted(axis)
    if len(values) < 2:
        return values[0]
    middle = (len(values) - 1) // 2
    return (values[middle] + values[middle + 1]) / 2


# ------------------------------------------------------------------------------
# Corners and libraries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass(frozen=True)
class Target:
    corner:  Corner
    library: Path
    netlist: str

    def netlist_for(self, cell):
        return Path(str(self.netlist).replace("{corner}", self.corner.name).replace("{cell}", cell))


@dataclass
class Units:
    time:        float
    capacitance: float
    input_pct:   dict
    output_pct:  dict
    slew_lower:  dict
    slew_upper:  dict
    derate:      float

    def ramp(self, slew, edge):
        """Full swing of a straight input ramp, in seconds, for a slew in time units."""
        span = (self.slew_upper[edge] - self.slew_lower[edge]) / 100
        return slew * self.time * self.derate / span


@dataclass
class Table:
    name:  str
    slews: list
    loads: list


@dataclass
class Arc:
    target:      Target
    cell:        str
    output:      str
    related_pin: str
    timing_type: str
    sense:       str
    own:         float
    units:       Units
    inputs:      list
    pins:        dict
    function:    object
    three_state: object
    tables:      dict = field(default_factory=dict)

    @property
    def key(self):
        return (self.target, self.cell, self.output, self.related_pin, self.timing_type, self.sense)

    def input_edge(self, edge):
        """Edge of the related pin that makes this output edge."""
        positive = self.sense == "positive_unate"
        if self.timing_type == "three_state_enable":
            return "rise" if positive else "fall"
        return edge if positive else ("fall" if edge == "rise" else "rise")

    def sta_edges(self, edge):
        """Input and output edge marks of the report_dcalc block of this output edge."""
        marks = {"rise": "^", "fall": "v"}
        if self.timing_type == "three_state_enable":
            return marks[self.input_edge(edge)], "Z1" if edge == "rise" else "Z0"
        return marks[self.input_edge(edge)], marks[edge]


@dataclass
class Library:
    target:      Target
    arcs:        list = field(default_factory=list)
    cells:       dict = field(default_factory=dict)
    problems:    list = field(default_factory=list)


def _number(group, name, where):
    text = group.attribute(name)
    if text is None:
        raise InputError(f"{where}: no {name}")
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {name} is {text}")
    return value


def read_units(library, where):
    time_text = library.attribute("time_unit")
    if time_text not in TIME_UNITS:
        raise InputError(f"{where}: time_unit {time_text!r} is not one of {', '.join(TIME_UNITS)}")
    capacitance = library.complex("capacitive_load_unit")
    if not capacitance or len(capacitance) != 2 or capacitance[1].text.lower() not in CAPACITANCE_UNITS:
        raise InputError(f"{where}: no readable capacitive_load_unit")
    try:
        scale = float(capacitance[0].text)
    except ValueError:
        raise InputError(f"{where}: capacitive_load_unit scale {capacitance[0].text!r}") from None
    pairs = {}
    for prefix in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                   "slew_upper_threshold_pct"):
        pairs[prefix] = {edge: _number(library, f"{prefix}_{edge}", where) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        lower, upper = pairs["slew_lower_threshold_pct"][edge], pairs["slew_upper_threshold_pct"][edge]
        if not 0 <= lower < upper <= 100:
            raise InputError(f"{where}: slew thresholds {lower:g} % and {upper:g} % of the {edge}")
    derate = _number(library, "slew_derate_from_library", where)
    if not derate > 0:
        raise InputError(f"{where}: slew_derate_from_library {derate:g}")
    return Units(TIME_UNITS[time_text], scale * CAPACITANCE_UNITS[capacitance[1].text.lower()],
                 pairs["input_threshold_pct"], pairs["output_threshold_pct"],
                 pairs["slew_lower_threshold_pct"], pairs["slew_upper_threshold_pct"], derate)


def _templates(library):
    found = {}
    for group in library.groups("lu_table_template"):
        if group.names:
            found[group.names[0]] = group
    return found


def read_table(timing, name, templates, where):
    """Slew and load index of one table; a missing or unreadable table is a CheckError."""
    tables = timing.groups(name)
    if len(tables) != 1:
        raise CheckError(f"{where}: {len(tables)} {name} tables, expected one")
    table = tables[0]
    template_name = table.names[0] if table.names else ""
    if template_name not in templates:
        raise CheckError(f"{where}: {name} uses {template_name or 'no'} template, which the library does not hold")
    template_group = templates[template_name]
    axes = {}
    for position in (1, 2):
        variable = template_group.attribute(f"variable_{position}")
        index = table.complex(f"index_{position}")
        if index is None:
            index = template_group.complex(f"index_{position}")
        if variable is None or index is None:
            raise CheckError(f"{where}: {name} has no variable_{position} or index_{position}")
        axes[variable] = [float(value) for value in index]
    if sorted(axes) != sorted((SLEW_VARIABLE, LOAD_VARIABLE)):
        raise CheckError(f"{where}: {name} is indexed by {', '.join(axes)}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
    for variable, values in axes.items():
        if not values or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{where}: {name} {variable} holds no finite index")
    return Table(name, axes[SLEW_VARIABLE], axes[LOAD_VARIABLE])


def _problem(target, failure, bad_input=False, **names):
    return Point(str(target.library), target.corner.name, failure=failure, bad_input=bad_input, **names)


def _related_pins(timing):
    text = timing.attribute("related_pin")
    return text.split() if text else []


def _read_output(target, cell_group, pin_group, units, templates, library):
    cell, output = cell_group.names[0], pin_group.names[0]
    where = f"{target.library}: {cell} pin {output}"
    pins = {pin.names[0]: pin.attribute("direction") for pin in cell_group.groups("pin") if pin.names}
    inputs = [name for name, direction in pins.items() if direction == "input"]
    names = {"cell": cell, "output": output}

    # Output pin facts
    try:
        function_text = pin_group.attribute("function")
        if function_text is None:
            raise InputError(f"{where}: no function")
        function = parse_function(function_text)
        three_state = parse_function(pin_group.attribute("three_state"))
        unknown = (function.names() | three_state.names()) - set(inputs)
        if unknown:
            raise InputError(f"{where}: function or three_state names {', '.join(sorted(unknown))}, "
                             f"which are not input pins")
        own = _number(pin_group, "capacitance", where)
    except InputError as error:
        library.problems.append(_problem(target, str(error), **names))
        return

    # Timing groups of the enabled output
    found = {timing_type: 0 for timing_type in TIMING_TYPES}
    for timing in pin_group.groups("timing"):
        timing_type = timing.attribute("timing_type") or "combinational"
        if timing_type not in TIMING_TYPES:
            continue
        found[timing_type] += 1
        sense = timing.attribute("timing_sense")
        for related in _related_pins(timing) or [""]:
            group_names = {**names, "related_pin": related or None, "timing_type": timing_type}
            group_where = f"{where} {timing_type} from {related or '(no related_pin)'}"
            if related not in inputs:
                library.problems.append(_problem(target, f"{group_where}: related_pin is not an input pin",
                                                 **group_names))
                continue
            if sense not in SENSES:
                library.problems.append(_problem(target, f"{group_where}: timing_sense {sense} is not checked "
                                                 f"(only {' and '.join(SENSES)})", **group_names))
                continue
            arc = Arc(target, cell, output, related, timing_type, sense, own, units, inputs, pins,
                      function, three_state)
            for name in TABLES:
                try:
                    arc.tables[name] = read_table(timing, name, templates, group_where)
                except CheckError as error:
                    library.problems.append(_problem(target, str(error), table=name, **group_names))
            library.arcs.append(arc)
    for timing_type, count in found.items():
        if not count:
            library.problems.append(_problem(target, f"{where}: no {timing_type} timing group",
                                             timing_type=timing_type, **names))


def read_library(target):
    """Arcs of every three-state output in one library, and what could not be read."""
    library = Library(target)
    try:
        library_group = parse_library(target.library)
        units = read_units(library_group, target.library)
    except InputError as error:
        library.problems.append(_problem(target, str(error), True))
        return library
    templates = _templates(library_group)
    for cell_group in library_group.groups("cell"):
        if not cell_group.names:
            continue
        outputs = [pin for pin in cell_group.groups("pin")
                   if pin.names and pin.attribute("direction") in ("output", "inout")]
        library.cells[cell_group.names[0]] = {pin.names[0]: pin.attribute("three_state") is not None
                                              for pin in outputs}
        for pin in outputs:
            if pin.attribute("three_state") is not None:
                _read_output(target, cell_group, pin, units, templates, library)
    return library


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def side_states(arc, edge):
    """Levels of the other inputs under which the related pin makes this output edge."""
    others = [pin for pin in arc.inputs if pin != arc.related_pin]
    positive = arc.sense == "positive_unate"
    states = []
    for levels in product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))

        def value(expression, level):
            return expression.evaluate({**state, arc.related_pin: level})

        if arc.timing_type == "combinational":
            if value(arc.three_state, False) or value(arc.three_state, True):
                continue
            low, high = value(arc.function, False), value(arc.function, True)
            if low != high and high == positive:
                states.append(state)
        else:
            off_low, off_high = value(arc.three_state, False), value(arc.three_state, True)
            if off_low == off_high:
                continue
            enabled = not off_high
            if enabled == positive and value(arc.function, enabled) == (edge == "rise"):
                states.append(state)
    return states


def state_label(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in state.items()) or "-"


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass
class Point:
    library:     str
    corner:      str
    cell:        str | None = None
    output:      str | None = None
    related_pin: str | None = None
    timing_type: str | None = None
    table:       str | None = None
    slew:        float | None = None
    load:        float | None = None
    external:    float | None = None
    item:        str | None = None
    sta:         float | None = None
    ngspice:     float | None = None
    state:       str | None = None
    verdict:     Verdict | None = None
    failure:     str = ""
    bad_input:   bool = False
    arc:         Arc | None = field(default=None, repr=False)

    @property
    def kind(self):
        return TABLES[self.table][0]

    @property
    def edge(self):
        return TABLES[self.table][1]

    @property
    def placed(self):
        """Whether the point has an arc and an external load above 0 to place on the output."""
        return self.arc is not None and self.external > 0

    @property
    def passed(self):
        return self.verdict is not None and self.verdict.passed and not self.failure

    def fail(self, text):
        self.failure = self.failure or text

    def judge(self):
        if self.failure or self.sta is None or self.ngspice is None:
            if not self.failure:
                self.failure = "no OpenSTA value" if self.sta is None else "no ngspice value"
            return
        scale = self.arc.units.time
        self.verdict = verdict(self.sta * scale, self.ngspice * scale)
        if not self.verdict.passed:
            self.failure = "outside the bound"


def point_at(arc, table, slew, load, item=None):
    point = Point(str(arc.target.library), arc.target.corner.name, arc.cell, arc.output, arc.related_pin,
                  arc.timing_type, table, slew, load, load - arc.own, item, arc=arc)
    if not point.external > 0:
        point.fail(f"external load {point.external:.6g} (load index less the written capacitance "
                   f"{arc.own:.6g}) is not above 0")
    return point


def table_points(arc, table):
    """Smallest-slew row, smallest-load column and the centre of the middle intervals."""
    least_slew, least_load = min(table.slews), min(table.loads)
    places = [(least_slew, load) for load in table.loads]
    places += [(slew, least_load) for slew in table.slews if slew != least_slew]
    places.append((between(table.slews), between(table.loads)))
    return [point_at(arc, table.name, slew, load) for slew, load in places]


# ------------------------------------------------------------------------------
# Sign-off items
# ------------------------------------------------------------------------------

ITEM_NAME  = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>[^/]+)/(?P<pin>[^/~-]+)-(?P<output>[^/~-]+)"
                        r"(?:~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?P<between>/between|/bend[1-9])?")
NUMBER     = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
ITEM_SLEW  = re.compile(rf"\bat slew {NUMBER} ?(ps|ns)\b")
ITEM_LOAD  = re.compile(rf"\bload {NUMBER} ?(fF|pF)\b")
ITEM_UNITS = {"ps": 1e-12, "ns": 1e-9, "fF": 1e-15, "pF": 1e-12}


def item_point(text):
    """Slew in seconds and load in farads of a sign-off arcs item's text."""
    if not isinstance(text, str):
        raise CheckError("the item has no text")
    slew, load = ITEM_SLEW.search(text), ITEM_LOAD.search(text)
    if not slew or not load:
        raise CheckError(f"no slew and load in the item's text: {text!r}")
    return float(slew.group(1)) * ITEM_UNITS[slew.group(2)], float(load.group(1)) * ITEM_UNITS[load.group(2)]


def item_table(kind, edge):
    if kind == "delay":
        return f"cell_{edge}"
    return f"{edge}_transition"


def item_points(name, text, libraries):
    """Points of one sign-off arcs item in every judged library of its corner that holds its cell."""
    match = ITEM_NAME.fullmatch(name)
    if not match:
        raise CheckError("not the name of a delay or slew item (CELL/CORNER/KIND/PIN-OUTPUT/EDGE)")
    if match["kind"] not in ("delay", "slew"):
        raise CheckError(f"a {match['kind']} item, not a delay or slew item")
    slew, load = item_point(text)
    held = [library for library in libraries
            if library.target.corner.name == match["corner"] and match["cell"] in library.cells]
    if not held:
        raise CheckError(f"no judged library of corner {match['corner']} holds {match['cell']}")
    points = []
    for library in held:
        outputs = library.cells[match["cell"]]
        if not outputs.get(match["output"]):
            raise CheckError(f"{match['output']} of {match['cell']} is not a three-state output")
        sense = {"pos": "positive_unate", "neg": "negative_unate"}.get(match["sense"])
        arcs = [arc for arc in library.arcs
                if (arc.cell, arc.output, arc.related_pin) == (match["cell"], match["output"], match["pin"])
                and (sense is None or arc.sense == sense)]
        if len(arcs) != 1:
            raise CheckError(f"{len(arcs)} combinational or three_state_enable groups from {match['pin']} to "
                             f"{match['output']} in {library.target.library}, expected one")
        arc = arcs[0]
        table = item_table(match["kind"], match["edge"])
        if table not in arc.tables:
            raise CheckError(f"{arc.timing_type} from {arc.related_pin} has no readable {table} table")
        points.append(point_at(arc, table, slew / arc.units.time, load / arc.units.capacitance, name))
    return points


def tool_rows(path):
    """Rows of a pending list whose reason starts with 'tool:'."""
    return [row for row in read_rows(read_text(path), path) if row.reason.startswith(TOOL)]


def requested_items(rows, configuration):
    """Exact arcs items of the configuration named by tool rows, and failures of the rows that are not."""
    items, failures = [], {}
    for row in rows:
        fields = row.key.split(":", 2)
        if not fnmatch.fnmatchcase(configuration, fields[0]):
            continue
        if len(fields) > 1 and not fnmatch.fnmatchcase(CHECK, fields[1]):
            continue
        if "*" in row.key or len(fields) < 3:
            failures[row.key] = (f"line {row.line}: a tool row that covers more than one {CHECK} item, "
                                 f"so no single point stands for it")
        elif fields[1] != CHECK:
            continue
        elif fields[2] not in items:
            items.append(fields[2])
    return items, failures


def read_report(path):
    """SHA-256 of the report's bytes and its arcs items by name.

    A report that is not there fails the items that need it; one that is there but garbled is bad input.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise CheckError(f"sign-off report {path}: {error.strerror}") from None
    sha = hashlib.sha256(data).hexdigest()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError(f"sign-off report {path}: byte {error.start} is not UTF-8 text") from None
    try:
        report = json.loads(text)
    except ValueError as error:
        raise InputError(f"sign-off report {path}: not JSON ({error})") from None
    try:
        items = report["checks"]["arcs"]["items"]
        if not isinstance(items, list):
            raise TypeError
    except (KeyError, TypeError):
        raise InputError(f"sign-off report {path}: no checks.arcs.items list") from None
    named = {item["name"]: item for item in items if isinstance(item, dict) and isinstance(item.get("name"), str)}
    return sha, named


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

EDGE_LINE = re.compile(r"(\S+) (\^|v) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)")


def verilog_wrapper(cell, pins):
    """One instance u1 of the cell, every pin on a port of its own name."""
    lines = [f"module {cell}_wrapper ({', '.join(pins)});"]
    lines += [f"  {pins[pin]} {pin};" for pin in pins]
    connections = ", ".join(f".{pin}({pin})" for pin in pins)
    lines += [f"  {cell} u1 ({connections});", "endmodule", ""]
    return "\n".join(lines)


def sta_script(library_path, cells):
    """Script of one OpenSTA run; cells holds (cell, verilog file, points) in order."""
    lines = [f"read_liberty {{{Path(library_path).resolve()}}}"]
    index = 0
    for cell, verilog, points in cells:
        lines += [f"read_verilog {verilog}", f"link_design {cell}_wrapper"]
        for point in points:
            lines += [f"set_input_transition {number(point.slew)} [get_ports {point.related_pin}]",
                      f"set_load {number(point.external)} [get_ports {point.output}]",
                      f'puts "{MARKER} {index}"',
                      f"report_dcalc -from u1/{point.related_pin} -to u1/{point.output} -digits 6"]
            index += 1
    return "\n".join(lines) + "\n"


def split_report(text):
    """Text printed after each point marker, by point number."""
    chunks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARKER and words[1].isdigit():
            current = int(words[1])
            chunks[current] = []
        elif current is not None:
            chunks[current].append(line)
    return {index: "\n".join(lines) for index, lines in chunks.items()}


def dcalc_blocks(text):
    """Edge blocks of report_dcalc by (arc type, input mark, output mark), with the texts they print."""
    blocks, arc_type, current, cell = {}, None, None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Cell:"):
            cell = line.partition(":")[2].strip()
        elif line.startswith("Arc type:"):
            arc_type, current = line.partition(":")[2].strip(), None
        elif EDGE_LINE.fullmatch(line):
            match = EDGE_LINE.fullmatch(line)
            current = {"cell": cell, "capacitance": [], "transition": [], "Delay": [], "Slew": []}
            blocks.setdefault((arc_type, match.group(2), match.group(4)), []).append(current)
        elif current is not None:
            name, equals, value = line.partition(" = ")
            if name in ("Delay", "Slew"):
                current[name].append(value.strip())
            elif equals and name.endswith(LOAD_VARIABLE):
                current["capacitance"].append(value.strip())
            elif equals and name.endswith(SLEW_VARIABLE):
                current["transition"].append(value.strip())
    return blocks


def _decimal(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise CheckError(f"OpenSTA {what} '{text}' is not a number") from None
    if not value.is_finite():
        raise CheckError(f"OpenSTA {what} is {text}")
    return value


def read_dcalc(point, text):
    """OpenSTA delay or slew of one point, in time units, after the checks on its block."""
    arc = point.arc
    marks = arc.sta_edges(point.edge)
    arc_type = TIMING_TYPES[arc.timing_type]
    blocks = dcalc_blocks(text).get((arc_type, *marks), [])
    label = f"'{arc_type}' block {arc.related_pin} {marks[0]} -> {arc.output} {marks[1]}"
    if len(blocks) != 1:
        raise CheckError(f"OpenSTA printed {len(blocks)} {label}, expected one")
    block = blocks[0]
    if block["cell"] != arc.cell:
        raise CheckError(f"OpenSTA reports cell {block['cell']}, not {arc.cell}")
    name = "Delay" if point.kind == "delay" else "Slew"
    if len(block[name]) != 1:
        raise CheckError(f"OpenSTA printed {len(block[name])} '{name} =' lines in its {label}, expected one")
    value = _decimal(block[name][0], name)

    # OpenSTA must read the table at the set slew and at the set load plus the written capacitance
    expected = {SLEW_VARIABLE: point.slew, LOAD_VARIABLE: point.external + arc.own}
    for variable, key in ((SLEW_VARIABLE, "transition"), (LOAD_VARIABLE, "capacitance")):
        if not block[key]:
            raise CheckError(f"OpenSTA printed no {variable} in its {label}")
        for text_value in block[key]:
            printed = _decimal(text_value, variable)
            half_digit = 0.5 * 10.0 ** printed.as_tuple().exponent
            if abs(float(printed) - expected[variable]) > half_digit * (1 + 1e-9):
                raise CheckError(f"OpenSTA's {variable} is {text_value}, not {expected[variable]:.6g}"
                                 + (" (the set load plus the written capacitance)" if key == "capacitance" else ""))
    return float(value)


def sta():
    path = shutil.which("sta")
    if not path:
        raise InputError("sta (OpenSTA) is not on PATH")
    return path


def run_sta(target, points, folder):
    """One OpenSTA process for every point of one library."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for cell in dict.fromkeys(point.cell for point in points):
        chosen = [point for point in points if point.cell == cell]
        verilog = f"{cell}_wrapper.v"
        (folder / verilog).write_text(verilog_wrapper(cell, chosen[0].arc.pins))
        cells.append((cell, verilog, chosen))
    ordered = [point for _, _, chosen in cells for point in chosen]
    (folder / "check.tcl").write_text(sta_script(target.library, cells))
    result = subprocess.run([sta(), "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    chunks = split_report(result.stdout)
    for index, point in enumerate(ordered):
        if index not in chunks:
            point.fail(f"OpenSTA printed no report for this point (exit {result.returncode}, {folder}/sta.log)")
            continue
        try:
            point.sta = read_dcalc(point, chunks[index])
        except CheckError as error:
            point.fail(f"{error} ({folder}/sta.log)")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def read_ports(path, cell):
    """Ports of a cell's subcircuit in a netlist file."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    heads = [line.split() for line in lines if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise InputError(f"{path}: {len(heads)} subcircuits {cell}, expected one")
    return [word for word in heads[0][2:] if "=" not in word]


@dataclass
class Deck:
    arc:    Arc
    edge:   str
    state:  dict
    places: list
    name:   str = ""


def _level(high, vdd):
    return number(vdd if high else 0.0)


def deck_job(deck, netlist, ports):
    """One ngspice job: every place of one arc, output edge and side state."""
    arc, edge, corner, units = deck.arc, deck.edge, deck.arc.target.corner, deck.arc.units
    vdd = corner.vdd
    input_edge = arc.input_edge(edge)
    ramps = [units.ramp(slew, input_edge) for slew, _ in deck.places]
    loads = [load * units.capacitance for _, load in deck.places]
    steps = [min(max(ramp / STEP_DIVISOR, STEP_MIN), STEP_MAX) for ramp in ramps]
    sides = [f"vside_{pin} {pin} 0 dc {_level(level, vdd)}" for pin, level in deck.state.items()]
    rise = edge == "rise"
    lower, upper = units.slew_lower[edge] / 100 * vdd, units.slew_upper[edge] / 100 * vdd
    if arc.timing_type == "three_state_enable":
        # A disabled output floats, so .ic holds it at the rail it leaves through the operating point,
        # and ngspice releases it at t = 0
        initial = f".ic v({arc.output})={_level(not rise, vdd)}"
    else:
        initial = "* The output starts from the operating point of the resting inputs"
    text = template(DECK).substitute(
        title=f"{arc.cell} {arc.output} from {arc.related_pin} {arc.timing_type}, output {edge}, "
              f"{state_label(deck.state)}, {corner.name}",
        models=kit.device_models(), section=corner.process, netlist=NETLIST, temp=number(corner.temp),
        vdd=number(vdd), pin=arc.related_pin, output=arc.output, cell=arc.cell, ports=" ".join(ports),
        input_from=_level(input_edge == "fall", vdd), input_to=_level(input_edge == "rise", vdd),
        start=number(EDGE_START), sides="\n".join(sides) or "* No side inputs", initial=initial,
        ramps=" ".join(number(value) for value in ramps), loads=" ".join(number(value) for value in loads),
        steps=" ".join(number(value) for value in steps), count=str(len(deck.places)), settle=number(SETTLE),
        growth=number(SETTLE_GROWTH), tries=str(SETTLE_TRIES), rail=_level(rise, vdd), tolerance=number(RAIL_TOLERANCE * vdd),
        input_level=number(units.input_pct[input_edge] / 100 * vdd), input_edge=input_edge,
        output_level=number(units.output_pct[edge] / 100 * vdd), output_edge=edge,
        slew_first=number(lower if rise else upper), slew_second=number(upper if rise else lower))
    return Job(deck.name, text, {NETLIST: read_text(netlist)}, len(deck.places))


def deck_values(deck, outcome):
    """Delay and transition in time units, or a failure, of each place of one deck."""
    arc, units = deck.arc, deck.arc.units
    keys = [f"{name} {index}" for index in range(len(deck.places)) for name in ("delay", "transition", "level")]
    try:
        values = read_results(outcome, keys)
    except CheckError as error:
        return {place: str(error) for place in deck.places}
    rail = arc.target.corner.vdd if deck.edge == "rise" else 0.0
    found = {}
    for index, place in enumerate(deck.places):
        level = values[f"level {index}"]
        if abs(level - rail) > RAIL_TOLERANCE * arc.target.corner.vdd:
            found[place] = (f"{arc.output} ended at {level:.4g} V, not within {RAIL_TOLERANCE * 100:g} % of its "
                            f"{rail:g} V rail after {SETTLE_TRIES} windows, in {outcome.folder}")
            continue
        found[place] = (values[f"delay {index}"] / units.time,
                        values[f"transition {index}"] / units.derate / units.time)
    return found


def plan_decks(points):
    """Decks of the points that can run, one per arc, output edge and side state; a point that no
    side state makes fails."""
    decks, by_edge = [], {}
    for point in points:
        if not point.placed:
            continue
        by_edge.setdefault((point.arc.key, point.edge), (point.arc, []))[1].append(point)
    for (_, edge), (arc, chosen) in by_edge.items():
        states = side_states(arc, edge)
        if not states:
            for point in chosen:
                point.fail(f"no side state makes {arc.output} {edge} from {arc.related_pin}")
            continue
        places = list(dict.fromkeys((point.slew, point.external) for point in chosen))
        for state in states:
            label = "_".join(f"{pin}{int(level)}" for pin, level in state.items()) or "none"
            name = (f"{len(decks):03d}_{arc.cell}_{arc.output}_{arc.related_pin}_{arc.timing_type}_{edge}_{label}")
            decks.append(Deck(arc, edge, state, places, name))
    return decks


def read_netlists(points):
    """Path and ports of the netlist of each cell of the placed points, by (target, cell); a missing or
    garbled netlist, or one whose ports are not the cell's pins, is bad input."""
    netlists = {}
    for point in points:
        arc = point.arc
        if not point.placed or (arc.target, arc.cell) in netlists:
            continue
        path = arc.target.netlist_for(arc.cell)
        if not path.is_file():
            raise InputError(f"netlist not found: {path}")
        ports = read_ports(path, arc.cell)
        strays = [port for port in ports if port not in kit.SUPPLY_PORTS and port not in arc.pins]
        undriven = [pin for pin in arc.inputs if pin not in ports]
        if strays or undriven:
            raise InputError(f"{path}: ports {' '.join(ports)} do not match the pins of {arc.cell}")
        netlists[(arc.target, arc.cell)] = (path, ports)
    return netlists


def run_decks(decks, points, root, workers, netlists=None):
    """ngspice values of the points, the slowest side state for the delay and the transition each."""
    netlists = netlists or read_netlists(points)
    jobs = [deck_job(deck, *netlists[(deck.arc.target, deck.arc.cell)]) for deck in decks]
    outcomes = run_jobs(jobs, root, workers) if jobs else {}

    results = {}
    for deck in decks:
        for place, value in deck_values(deck, outcomes[deck.name]).items():
            results.setdefault((deck.arc.key, deck.edge, place), {})[state_label(deck.state)] = value

    for point in points:
        if not point.placed:
            continue
        by_state = results.get((point.arc.key, point.edge, (point.slew, point.external)))
        if not by_state:
            continue
        position = 0 if point.kind == "delay" else 1
        values = {state: value if isinstance(value, str) else value[position] for state, value in by_state.items()}
        try:
            point.ngspice, point.state = slowest(values)
        except CheckError as error:
            point.fail(str(error))


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Result:
    points:        list
    items:         dict
    report_sha256: str | None
    runs:          Path | None

    @property
    def bad_input(self):
        return any(point.bad_input for point in self.points)

    @property
    def passed(self):
        return (bool(self.points) and all(point.passed for point in self.points)
                and all(entry["passed"] for entry in self.items.values()))

    def exit_code(self):
        if self.bad_input:
            return InputError.exit_code
        return 0 if self.passed else CheckError.exit_code


def plan(targets, items=None, item_failures=None, drawn=()):
    """Points of every table of the targets, of the sign-off items (name to text, or to a failure) and
    at the drawn (slew, external load) pairs in library units."""
    libraries = [read_library(target) for target in targets]
    points = []
    for library in libraries:
        points += library.problems
        for arc in library.arcs:
            for table in arc.tables.values():
                points += table_points(arc, table)
                points += [point_at(arc, table.name, slew, load + arc.own) for slew, load in drawn]
    failures = dict(item_failures or {})
    for name, text in (items or {}).items():
        if isinstance(text, CheckError):
            failures[name] = str(text)
            continue
        try:
            points += item_points(name, text, libraries)
        except CheckError as error:
            failures[name] = str(error)
    return points, failures


def measure(points, workers=None, runs=None):
    """OpenSTA and ngspice values of the points, each then judged."""
    live = [point for point in points if point.placed]
    netlists = read_netlists(live)
    runs = Path(runs) if runs else Path(tempfile.mkdtemp(prefix="ilex-ager-load-"))
    if live:
        ngspice()
        targets = list(dict.fromkeys(point.arc.target for point in live))
        for index, target in enumerate(targets):
            run_sta(target, [point for point in live if point.arc.target == target], runs / f"sta_{index}")
        decks = plan_decks(live)
        run_decks(decks, live, runs, workers or default_workers(), netlists)
    for point in points:
        if point.arc is not None:
            point.judge()
    return runs


def summarise_items(points, failures):
    """Verdict of each sign-off item: its points must all pass."""
    items = {name: {"passed": False, "ratio": None, "failure": text} for name, text in failures.items()}
    for point in points:
        if point.item is None:
            continue
        entry = items.setdefault(point.item, {"passed": True, "ratio": None, "failure": None})
        if point.verdict is not None:
            entry["ratio"] = max(entry["ratio"] or 0.0, point.verdict.ratio)
        if not point.passed:
            entry["passed"] = False
            entry["failure"] = entry["failure"] or point.failure
    return items


def check(targets, items=None, item_failures=None, report_sha256=None, workers=None, runs=None, drawn=()):
    """Judged points of every three-state table in the targets, (corner, library, netlist) each."""
    points, failures = plan(targets, items, item_failures, drawn)
    runs = measure(points, workers, runs)
    return Result(points, summarise_items(points, failures), report_sha256, runs)


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")


def _expand(text, variables, where):
    def substitute(match):
        name = match.group(1) or match.group(2)
        if name in variables:
            return str(variables[name])
        if name in os.environ:
            return os.environ[name]
        raise InputError(f"{where}: ${name} is neither in [vars] nor set")
    return VARIABLE.sub(substitute, text)


# Keys by which sign-off simulates another netlist, stimulus or device set than the check's deck
UNMODELLED = {"library": ("schematic", "parasitics", "extracted", "bias", "fixture", "levels", "start"),
              "cell":    ("netlist", "schematic", "parasitics", "extracted", "bias", "fixture", "levels", "start"),
              "corner":  ("params", "cap", "res", "hbt"),
              "models":  ("waveform",)}


def _unmodelled(data, path):
    """Refuse a configuration that sign-off would simulate otherwise than the check's own deck."""
    if "spice" in data:
        raise InputError(f"{path}: [spice] changes what sign-off simulates, and the load check does not model it")
    for table, keys in UNMODELLED.items():
        entries = data.get(table, [])
        for entry in entries if isinstance(entries, list) else [entries]:
            found = [key for key in keys if isinstance(entry, dict) and key in entry]
            if found:
                raise InputError(f"{path}: {table}.{found[0]} changes what sign-off simulates, and the load check "
                                 f"does not model it")


def _included(path, variables, seen):
    """Kits and corner entries of a configuration and of the files it includes."""
    data = read_toml(path, "sign-off configuration")
    _unmodelled(data, path)
    include = data.get("include", [])
    includes = [include] if isinstance(include, str) else include
    if not isinstance(includes, list) or not all(isinstance(entry, str) for entry in includes):
        raise InputError(f"{path}: include must be a path or a list of paths")
    kits = {data["kit"]: path} if "kit" in data else {}
    entries = []
    for entry in includes:
        included = Path(_expand(entry, variables, path))
        if included.resolve() in seen:
            raise InputError(f"{path}: {included} is included twice")
        seen.add(included.resolve())
        more_kits, more_entries = _included(included, variables, seen)
        kits.update(more_kits)
        entries += more_entries
    corners = data.get("corner", [])
    if not isinstance(corners, list):
        raise InputError(f"{path}: corner must be a list of [[corner]] tables")
    return kits, entries + [(path, entry) for entry in corners]


def _corner_field(entry, name, kinds, where):
    value = entry.get(name)
    if value is None or isinstance(value, bool) or not isinstance(value, kinds):
        raise InputError(f"{where}: {name} is missing or has the wrong type")
    return value


def read_configuration(path):
    """Name of a sign-off configuration, its judged targets and the corners without a library."""
    path = Path(path)
    data = read_toml(path, "sign-off configuration")
    variables = data.get("vars", {})
    if not isinstance(variables, dict):
        raise InputError(f"{path}: [vars] must be a table")
    name = _expand(str(data.get("name", path.stem)), variables, path)
    kits, entries = _included(path, variables, {path.resolve()})
    for kit_name, where in kits.items():
        if KITS.get(kit_name) != kit.LIBRARY:
            raise InputError(f"{where}: kit {kit_name}, this check runs on {kit.LIBRARY} of {kit.PDK_VARIANT}")

    # Corner entries merged by name
    merged = {}
    for where, entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise InputError(f"{where}: a [[corner]] entry has no name")
        corner = merged.setdefault(entry["name"], {})
        for key, value in entry.items():
            if key in corner and corner[key] != value:
                raise InputError(f"{where}: corner {entry['name']} gives {key} twice, {corner[key]!r} and {value!r}")
            corner[key] = value

    library = data.get("library", {})
    netlist = library.get("netlist") if isinstance(library, dict) else None
    targets, skipped = [], []
    for corner_name, entry in merged.items():
        if "lib" not in entry:
            skipped.append(corner_name)
            continue
        where = f"{path}: corner {corner_name}"
        if not isinstance(netlist, str):
            raise InputError(f"{path}: [library] netlist is missing")
        corner = Corner(corner_name, _corner_field(entry, "process", str, where),
                        float(_corner_field(entry, "vdd", (int, float), where)),
                        float(_corner_field(entry, "temp", (int, float), where)))
        libs = entry["lib"] if isinstance(entry["lib"], list) else [entry["lib"]]
        for pattern in libs:
            if not isinstance(pattern, str):
                raise InputError(f"{where}: lib must hold paths")
            expanded = _expand(pattern, variables, where)
            found = sorted(glob.glob(expanded)) if glob.has_magic(expanded) else [expanded]
            targets += [Target(corner, Path(library_path), _expand(netlist, variables, path))
                        for library_path in found or [expanded]]
    return name, targets, skipped


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _ps(seconds):
    return "-" if seconds is None else f"{seconds * 1e12:.2f}"


def place(point):
    """Slew and external load of a point in ps and fF."""
    units = point.arc.units
    return f"S {point.slew * units.time * 1e12:8.2f} ps, L {point.external * units.capacitance * 1e15:8.3f} fF"


def format_point(point):
    where = f"{Path(point.library).name}/{point.corner}"
    if point.arc is None:
        names = " ".join(value for value in (point.cell, point.output, point.related_pin, point.timing_type,
                                             point.table) if value)
        return f"{where:<40} {names:<60}  fail: {point.failure}"
    arc = point.arc
    scale = arc.units.time
    values = [_ps(None if point.sta is None else point.sta * scale),
              _ps(None if point.ngspice is None else point.ngspice * scale),
              _ps(point.verdict.difference if point.verdict else None),
              _ps(point.verdict.limit if point.verdict else None)]
    status = "pass" if point.passed else f"fail: {point.failure}"
    item = f"  [{point.item}]" if point.item else ""
    name = f"{arc.related_pin}->{arc.output} {arc.timing_type}"
    return (f"{where:<40} {arc.cell:<26} {name:<32} {point.table:<16} {place(point)}  "
            + " ".join(f"{value:>9}" for value in values) + f"  {status}{item}")


HEADING = (f"{'library/corner':<40} {'cell':<26} {'arc':<32} {'table':<16} {'point':<31}  "
           f"{'sta ps':>9} {'spice ps':>9} {'diff ps':>9} {'bound ps':>9}  verdict")


def summary(result):
    points = result.points
    passed = sum(point.passed for point in points)
    line = f"load: {passing(passed, len(points), 'point')}"
    judged = [point for point in points if point.verdict is not None]
    if judged:
        worst = max(judged, key=lambda point: point.verdict.ratio)
        line += (f", worst {worst.verdict.ratio:.3f} of the bound at {worst.cell} {worst.related_pin}->"
                 f"{worst.output} {worst.table} {' '.join(place(worst).split())}")
    if result.items:
        failed = sum(not entry["passed"] for entry in result.items.values())
        line += f", {passing(len(result.items) - failed, len(result.items), 'sign-off item')}"
    return line


def result_json(result):
    points = []
    for point in result.points:
        points.append({"library": point.library, "corner": point.corner, "cell": point.cell, "output": point.output,
                       "related_pin": point.related_pin, "timing_type": point.timing_type, "table": point.table,
                       "slew": point.slew, "load": point.load, "external": point.external, "sta": point.sta,
                       "ngspice": point.ngspice,
                       "limit": point.verdict.limit / point.arc.units.time if point.verdict else None,
                       "passed": point.passed, "failure": point.failure or None, "item": point.item})
    return {"report_sha256": result.report_sha256, "points": points, "items": result.items}


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(configuration, report=None, pending="signoff/pending", workers=None, output=None, drawn=()):
    name, targets, skipped = read_configuration(configuration)
    if not targets:
        raise InputError(f"{configuration}: no corner with a lib to judge")

    # Sign-off items of the tool rows
    items, failures = requested_items(tool_rows(pending), name)
    report = Path(report) if report else Path("build") / "signoff" / name / "report.json"
    sha, texts = None, {}
    if items:
        try:
            sha, named = read_report(report)
            for item in items:
                texts[item] = named[item].get("text") if item in named else CheckError(
                    f"{report} has no arcs item of this name")
        except CheckError as error:
            texts = {item: error for item in items}

    result = check(targets, texts, failures, sha, workers, drawn=drawn)
    for corner in skipped:
        print(f"load: corner {corner} has no lib, so sign-off does not judge it and it is skipped")
    print(HEADING)
    for point in result.points:
        print(format_point(point), flush=True)
    for item, entry in result.items.items():
        if not entry["passed"] and not any(point.item == item for point in result.points):
            print(f"item {item}: fail: {entry['failure']}")
    if not result.points:
        print("load: no three-state table in the judged libraries")
    print(summary(result))
    if output:
        write_json(output, result_json(result))
    code = result.exit_code()
    if code:
        print(f"load: run folder kept: {result.runs}")
    else:
        shutil.rmtree(result.runs, ignore_errors=True)
    return code


def drawn_point(text):
    """SLEW:LOAD in library units, the load as set_load places it on the output."""
    slew, colon, load = text.partition(":")
    if not colon:
        raise argparse.ArgumentTypeError(f"not SLEW:LOAD: {text}")
    try:
        values = (finite_float(slew), finite_float(load))
    except argparse.ArgumentTypeError as error:
        raise argparse.ArgumentTypeError(f"{text}: {error}") from None
    if not all(value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"SLEW and LOAD must be numbers above 0: {text}")
    return values


def main(argv=None):
    parser = Parser(
        prog="python -m ilex_ager.checks.load",
        description="Three-state tables as OpenSTA reads them against ngspice at the same net load.")
    parser.add_argument("configuration", metavar="CONFIG", help="sign-off configuration, signoff/ilex.toml")
    parser.add_argument("--report", metavar="JSON",
                        help="report.json of the sign-off run (default: build/signoff/NAME/report.json)")
    parser.add_argument("--pending", metavar="FILE", default="signoff/pending", help="pending list")
    parser.add_argument("--jobs", type=positive_int, metavar="N",
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("-o", dest="output", metavar="FILE", required=True, help="JSON result")
    parser.add_argument("--at", type=drawn_point, action="append", default=[], metavar="SLEW:LOAD",
                        help="also check every table at this input slew and external load (set_load), in "
                             "library units, as a design draws it")
    arguments = parsed(parser, argv)
    if arguments is None:
        return ArgumentError.exit_code
    try:
        return run(arguments.configuration, arguments.report, arguments.pending, arguments.jobs, arguments.output,
                   arguments.at)
    except (InputError, CheckError) as error:
        print(f"load: {error}", file=sys.stderr)
        write_json(arguments.output, {"report_sha256": None, "points": [], "items": {}, "error": str(error)})
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
