# ==============================================================================
# three_state.py: second simulations of three-state figures
# ==============================================================================

import math
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ilex_ager import kit
from ilex_ager.char.logic import parse_function
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError, read_text, read_toml
from ilex_ager.kit.header import CAPACITANCE_UNITS, TIME_UNITS
from ilex_ager.liberty.parser import parse_library
from ilex_ager.options import ArgumentError, Parser, counted, parsed, positive_int
from ilex_ager.spice import DeckTemplate, Job, default_workers, ngspice, number, read_results, run_jobs

# Bounds
CAPACITANCE_BOUND = 0.05
GATE_BOUND        = 0.20
SWEEP_BOUND       = 0.30
GATE_FLOOR        = 2e-12
AGREEMENT_BOUND   = 0.005
AGREEMENT_FLOOR   = 0.1e-12
MOVE_BOUND        = 0.05
MOVE_FLOOR        = 1e-12

# Disable event
EVENT_FRACTION    = 0.1
THRESHOLD_DRAIN   = 1e-3
PULL_FACTOR       = 3
EDGE_START        = 20e-12
SETTLE            = 2e-9
STEP_DIVISOR      = 50
STEP_MAX          = 1e-12
STEP_MIN          = 1e-14

# Driver-off capacitance
BIAS_STEPS        = 36
FREQUENCY         = 1e6

NETLIST           = "cell.sp"
DISABLE_TABLES    = {0: "cell_rise", 1: "cell_fall"}
RAILS             = {"VGND": 0, "VPWR": 1}
SENSES            = ("three_state_enable", "three_state_disable")


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    value:      float
    reference:  float
    difference: float
    limit:      float
    passed:     bool


def _verdict(value, reference, limit, *conditions):
    difference = value - reference
    finite = all(math.isfinite(number) for number in (value, reference, limit))
    passed = finite and all(conditions) and abs(difference) <= limit
    return Verdict(value, reference, difference, limit, bool(passed))


def capacitance_verdict(liberty, ac, bound=CAPACITANCE_BOUND):
    """Liberty capacitance against the swept AC mean, within bound of the AC value."""
    return _verdict(liberty, ac, bound * abs(ac), liberty > 0, ac > 0)


def gate_verdict(table, second, bound=GATE_BOUND, floor=GATE_FLOOR):
    """Disable delay of the table against the gate's threshold crossing, within the larger of
    bound of the second and floor."""
    return _verdict(table, second, max(bound * abs(second), floor))


def resolves_factor_two(verdict):
    """Whether a table at half or twice the reference would miss this verdict's limit."""
    return abs(verdict.reference) / 2 > verdict.limit


def agreement_verdict(deck, table, bound=AGREEMENT_BOUND, floor=AGREEMENT_FLOOR):
    """Delay of the stand-alone deck against the table, within the larger of bound and floor."""
    return _verdict(deck, table, max(bound * abs(table), floor))


def move_verdict(tripled, delay, bound=MOVE_BOUND, floor=MOVE_FLOOR):
    """Delay with the tripled pull against the delay with the manifest's pull, within the larger
    of bound of that delay and floor."""
    return _verdict(tripled, delay, max(bound * abs(delay), floor))


@dataclass(frozen=True)
class Sense:
    found:    str
    expected: str
    passed:   bool


def expected_sense(timing_type, disables_at):
    """Sense of a three-state timing group: positive_unate when its edge of the enable rises."""
    rises = bool(disables_at) if timing_type == "three_state_disable" else not disables_at
    return "positive_unate" if rises else "negative_unate"


def sense_verdict(found, timing_type, disables_at):
    """The group's timing_sense against the sense that the three_state function gives."""
    expected = expected_sense(timing_type, disables_at)
    return Sense(found, expected, found == expected)


# ------------------------------------------------------------------------------
# Output folder
# ------------------------------------------------------------------------------

@dataclass
class Library:
    time_unit:        float
    capacitance_unit: float
    input_pct:        dict
    slew_fraction:    dict
    slew_derate:      float


@dataclass
class Disable:
    key:       str
    liberty:   str
    start:     int
    state:     dict
    devices:   list
    model:     str
    gate:      str
    rail:      str
    pull:      float
    slews:     list = field(default_factory=list)
    tables:    list = field(default_factory=list)
    load:      float = 0.0
    width:     float = 0.0
    length:    float = 0.0
    gate_node: str = ""

    @property
    def is_pmos(self):
        return "pfet" in self.model

    @property
    def slew(self):
        return self.slews[-1]

    @property
    def table(self):
        return self.tables[-1]


@dataclass
class Output:
    cell:              str
    name:              str
    enable:            str
    disables_at:       int
    three_state:       str
    capacitance:       float
    capacitance_state: dict
    senses:            dict = field(default_factory=dict)
    disables:          list = field(default_factory=list)


@dataclass
class Cell:
    name:    str
    netlist: str
    ports:   list
    inputs:  list
    library: Library
    outputs: list


def _state(text, where):
    """Levels of a `name=0 name=1` state; "-" holds no names."""
    if not isinstance(text, str):
        raise InputError(f"{where}: state must be text, not {text!r}")
    levels = {}
    for word in text.split():
        if word == "-":
            continue
        name, equals, level = word.partition("=")
        if not equals or not name or level not in ("0", "1") or name in levels:
            raise InputError(f"{where}: cannot read state '{text}'")
        levels[name] = int(level)
    return levels


def _finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: not a finite number: {text}")
    return value


def _field(entry, name, kind, where):
    value = entry.get(name)
    if value is None:
        raise InputError(f"{where}: no {name}")
    if not isinstance(value, kind) or isinstance(value, bool):
        raise InputError(f"{where}: {name} has the wrong type: {value!r}")
    return value


def read_manifest(folder):
    manifest = read_toml(folder / "manifest.toml", "manifest")
    where = folder / "manifest.toml"
    expected = f"{kit.PDK_VARIANT}/{kit.LIBRARY}"
    if manifest.get("kit") != expected:
        raise InputError(f"{where}: kit {manifest.get('kit')!r}, this check runs on {expected}")
    corner = kit.corner(_field(manifest, "corner", str, where))
    section = _field(manifest, "section", str, where)
    if section != corner.section:
        raise InputError(f"{where}: section {section!r}, corner {corner.name} has {corner.section!r}")
    for name, value in (("vdd", corner.vdd), ("temperature", corner.temp)):
        if _field(manifest, name, (int, float), where) != value:
            raise InputError(f"{where}: {name} {manifest[name]!r}, corner {corner.name} has {value!r}")
    return manifest, corner


def _disable(entry, where):
    table = _field(entry, "table", str, where)
    where = f"{where}: [[disable]] {table}"
    if len(table.split("/")) != 3:
        raise InputError(f"{where}: table is not cell/output/pin")
    liberty = _field(entry, "liberty", str, where)
    start = _field(entry, "start", int, where)
    if start not in DISABLE_TABLES:
        raise InputError(f"{where}: start must be 0 or 1, not {start}")
    if liberty != DISABLE_TABLES[start]:
        raise InputError(f"{where}: a disable from {start} is the {DISABLE_TABLES[start]} table, not {liberty}")
    devices = _field(entry, "devices", list, where)
    if not devices or not all(isinstance(device, str) and device for device in devices):
        raise InputError(f"{where}: devices must be a list of device names")
    rail = _field(entry, "rail", str, where)
    if RAILS.get(rail) != start:
        raise InputError(f"{where}: rail {rail} does not hold an output at {start}")
    pull = _field(entry, "pull_ohm", (int, float), where)
    if not (math.isfinite(pull) and pull > 0):
        raise InputError(f"{where}: pull_ohm must be above 0, not {pull!r}")
    model = _field(entry, "model", str, where)
    kit.device_instance(model)
    return Disable(table, liberty, start, _state(_field(entry, "state", str, where), where), devices,
                   model, _field(entry, "gate", str, where), rail, float(pull))


# ------------------------------------------------------------------------------
# Liberty and netlist
# ------------------------------------------------------------------------------

def _attribute(group, name, where):
    value = group.attribute(name)
    if value is None:
        raise InputError(f"{where}: no {name}")
    return value


def read_header(library, where):
    time_text = _attribute(library, "time_unit", where)
    if time_text not in TIME_UNITS:
        raise InputError(f"{where}: unknown time_unit {time_text}")
    capacitance = library.complex("capacitive_load_unit")
    if not capacitance or len(capacitance) != 2 or capacitance[1].text.lower() not in CAPACITANCE_UNITS:
        raise InputError(f"{where}: no readable capacitive_load_unit")
    scale = _finite(capacitance[0].text, f"{where}: capacitive_load_unit")
    input_pct, slew_fraction = {}, {}
    for edge in ("rise", "fall"):
        input_pct[edge] = _finite(_attribute(library, f"input_threshold_pct_{edge}", where), where)
        lower = _finite(_attribute(library, f"slew_lower_threshold_pct_{edge}", where), where)
        upper = _finite(_attribute(library, f"slew_upper_threshold_pct_{edge}", where), where)
        if not 0 <= lower < upper <= 100:
            raise InputError(f"{where}: slew thresholds {lower:g} and {upper:g} % of the {edge}")
        slew_fraction[edge] = (upper - lower) / 100
    derate = _finite(_attribute(library, "slew_derate_from_library", where), where)
    return Library(TIME_UNITS[time_text], scale * CAPACITANCE_UNITS[capacitance[1].text.lower()],
                   input_pct, slew_fraction, derate)


def _timings(pin, related, timing_type):
    return [timing for timing in pin.groups("timing")
            if timing.attribute("related_pin") == related and timing.attribute("timing_type") == timing_type]


def _disable_table(pin, item, where):
    """Slews in order, the smallest load index and the table's values at that index."""
    where = f"{where} three_state_disable {item.liberty}"
    timings = _timings(pin, item.key.split("/")[2], "three_state_disable")
    if len(timings) != 1:
        raise InputError(f"{where}: {len(timings)} timing groups, expected one")
    tables = timings[0].groups(item.liberty)
    if len(tables) != 1:
        raise InputError(f"{where}: {len(tables)} tables, expected one")
    index_1, index_2, values = (tables[0].complex(name) for name in ("index_1", "index_2", "values"))
    if index_1 is None or index_2 is None or values is None:
        raise InputError(f"{where}: needs index_1, index_2 and values")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise InputError(f"{where}: values of shape {values.shape} on a {len(index_1)} x {len(index_2)} grid")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(index_1)) and np.all(np.isfinite(index_2))):
        raise InputError(f"{where}: a value that is not a finite number")
    slews = np.asarray(index_1, dtype=float)
    if not (np.all(slews > 0) and np.all(np.diff(slews) > 0)):
        raise InputError(f"{where}: index_1 must rise from above 0")
    column = int(np.argmin(index_2))
    if not index_2[column] > 0:
        raise InputError(f"{where}: load {index_2[column]:g} must be above 0")
    return [float(slew) for slew in slews], float(index_2[column]), [float(value) for value in values[:, column]]


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_value(text, where):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise InputError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SPICE_SCALES.get((match.group(2) or "").lower(), 1.0)


def read_netlist(path, cell):
    """Ports and parameter defaults of the written subcircuit, and the fields of each device line
    by lower-case name."""
    if not path.is_file():
        raise InputError(f"netlist not found: {path}")
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise InputError(f"{path}: {len(heads)} subcircuits {cell}, expected one")
    words = lines[heads[0]].split()[2:]
    ports = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        name, equals, text = word.partition("=")
        if equals:
            parameters[name.lower()] = text
    devices = {}
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if fields[0].lower() == ".ends":
            return ports, parameters, devices
        devices[fields[0].lower()] = fields
    raise InputError(f"{path}: subcircuit {cell} has no .ends")


def _shift(name, gate, inner, devices, parameters, where):
    """Default of the gate source between a finger's gate and its inner gate, in V."""
    parameter = kit.shift_parameter_name(name)
    fields = devices.get(f"v{parameter}".lower())
    expected = [f"v{parameter}", inner, gate, "dc", f"{{{parameter}}}"]
    if fields is None or [word.lower() for word in fields] != [word.lower() for word in expected]:
        raise InputError(f"{where}: no gate source {' '.join(expected)} for {name}")
    if parameter.lower() not in parameters:
        raise InputError(f"{where}: no default for {parameter}")
    return spice_value(parameters[parameter.lower()], f"{where}: {parameter}")


def _finger(item, devices, parameters, path, ports):
    """Check every finger against the manifest, set the gate node to read and give W and L of the
    first, in µm."""
    where = f"{path}: [[disable]] {item.key}"
    gates, shifts = [], []
    for name in item.devices:
        fields = devices.get(name.lower())
        if fields is None or len(fields) < 6:
            raise InputError(f"{where}: no device {name} in the netlist")
        drain, gate, source = fields[1:4]
        if fields[5] != item.model:
            raise InputError(f"{where}: {name} is a {fields[5]}, the manifest says {item.model}")
        if gate == item.gate:
            shifts.append(0.0)
        elif gate == f"{item.gate}_{kit.shift_parameter_name(fields[0])}":
            shifts.append(_shift(fields[0], item.gate, gate, devices, parameters, where))
        else:
            raise InputError(f"{where}: gate of {name} is {gate}, the manifest says {item.gate}")
        if item.rail not in (drain, source):
            raise InputError(f"{where}: {name} is not on rail {item.rail}")
        gates.append(gate)
    if item.rail not in ports:
        raise InputError(f"{where}: rail {item.rail} is not a port")

    # One inner gate stands for every finger only while they carry the same shift
    if len(set(shifts)) != 1:
        listed = ", ".join(f"{name} {shift:g} V" for name, shift in zip(item.devices, shifts))
        raise InputError(f"{where}: the fingers carry different gate shifts ({listed})")
    item.gate_node = gates[0]

    # The kit's models scale instance sizes by 1e-6, so w=650000u is 0.65 µm
    sizes = {}
    for word in devices[item.devices[0].lower()][6:]:
        name, _, text = word.partition("=")
        sizes[name.lower()] = spice_value(text, f"{where}: {word}")
    if "w" not in sizes or "l" not in sizes:
        raise InputError(f"{where}: {item.devices[0]} has no w and l")
    return sizes["w"], sizes["l"]


def _three_state_enable(pin, where):
    """Enable pin of a three-state output and the level of it that turns the driver off."""
    expression = parse_function(pin.attribute("three_state"))
    names = sorted(expression.names())
    if len(names) != 1:
        raise InputError(f"{where}: three_state must name one pin, not {', '.join(names) or 'none'}")
    levels = [level for level in (0, 1) if expression.evaluate({names[0]: bool(level)})]
    if len(levels) != 1:
        raise InputError(f"{where}: three_state does not depend on {names[0]}")
    return names[0], levels[0]


def read_cell(folder, name, manifest):
    """Three-state outputs of one written cell, with their manifest entries; None without any."""
    where = folder / "manifest.toml"
    path = folder / f"{name}.lib"
    library_group = parse_library(path, name)
    cell_group = library_group.group("cell", name)
    pins = {pin.names[0]: pin for pin in cell_group.groups("pin") if pin.names}
    disables = [_disable(entry, where) for entry in manifest.get("disable", [])
                if isinstance(entry, dict) and str(entry.get("table", "")).startswith(f"{name}/")]
    if not disables and all(pin.attribute("three_state") is None for pin in pins.values()):
        return None

    library = read_header(library_group, path)
    netlist_path = folder / "netlists" / f"{name}.sp"
    ports, parameters, devices = read_netlist(netlist_path, name)
    inputs = [pin for pin, group in pins.items() if group.attribute("direction") == "input"]
    outputs = []
    for pin_name, pin in pins.items():
        if pin.attribute("three_state") is None:
            continue
        pin_where = f"{path}: pin {pin_name}"
        enable, disables_at = _three_state_enable(pin, pin_where)
        function = parse_function(_attribute(pin, "function", pin_where))
        capacitance = _finite(_attribute(pin, "capacitance", pin_where), f"{pin_where}: capacitance")
        senses = {timing_type: [timing.attribute("timing_sense") for timing in _timings(pin, enable, timing_type)]
                  for timing_type in SENSES}

        # Driver-off capacitance entry
        key = f"{name}/{pin_name}"
        entries = [entry for entry in manifest.get("capacitance", []) if entry.get("pin") == key]
        if len(entries) != 1:
            raise InputError(f"{where}: {len(entries)} [[capacitance]] entries for {key}, expected one")
        capacitance_state = _state(entries[0].get("state"), f"{where}: [[capacitance]] {key}")
        if sorted(capacitance_state) != sorted(inputs):
            raise InputError(f"{where}: [[capacitance]] {key} state must set {', '.join(inputs)}")
        if capacitance_state[enable] != disables_at:
            raise InputError(f"{where}: [[capacitance]] {key} state leaves the driver on")

        # Disable entries, one from each level
        output = Output(name, pin_name, enable, disables_at, pin.attribute("three_state"), capacitance,
                        capacitance_state, senses)
        for start, table in DISABLE_TABLES.items():
            found = [item for item in disables if item.key == f"{key}/{enable}" and item.start == start]
            if len(found) != 1:
                raise InputError(f"{where}: {len(found)} [[disable]] entries for {key}/{enable} {table}, "
                                 f"expected one")
            item = found[0]
            entry_where = f"{where}: [[disable]] {item.key} {table}"
            if sorted(item.state) != sorted(pin for pin in inputs if pin != enable):
                raise InputError(f"{entry_where}: state must set every input but {enable}")
            if function.evaluate({pin: bool(level) for pin, level in item.state.items()}) != bool(start):
                raise InputError(f"{entry_where}: {pin_name} is not {start} in state {item.state}")
            item.slews, item.load, item.tables = _disable_table(pin, item, f"{path}: pin {pin_name}")
            if not item.load > capacitance:
                raise InputError(f"{path}: pin {pin_name} three_state_disable {table}: load index {item.load:g} "
                                 f"is not above the written capacitance {capacitance:g} of {pin_name}, which the "
                                 f"index holds")
            item.width, item.length = _finger(item, devices, parameters, netlist_path, ports)
            output.disables.append(item)
        outputs.append(output)

    known = {f"{output.cell}/{output.name}/{output.enable}" for output in outputs}
    strays = [item.key for item in disables if item.key not in known]
    if strays:
        raise InputError(f"{where}: [[disable]] {strays[0]} names no three-state output of {path}")
    for port in ports:
        if port not in kit.SUPPLY_PORTS and port not in pins:
            raise InputError(f"{netlist_path}: port {port} is not a pin of {path}")
    return Cell(name, read_text(netlist_path), ports, inputs, library, outputs)


def chosen_cells(folder, manifest, only=None):
    """Every written cell, or the one named."""
    where = folder / "manifest.toml"
    written = _field(manifest, "written", list, where)
    if not all(isinstance(name, str) and name for name in written):
        raise InputError(f"{where}: written must be a list of cell names")
    if only is None:
        return written
    if only not in written:
        raise InputError(f"{where}: {only} is not a written cell")
    return [only]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

DECK = DeckTemplate("""* @title
.lib "@models" @section
.include "@netlist"
.temp @temp

* Supplies
vpwr VPWR 0 @vdd
vgnd VGND 0 0
vpb  VPB  0 @vdd
vnb  VNB  0 0

@sources
xdut @ports @cell

.control
set wr_singlescale
set wr_vecnames
@body
quit
.endc
.end
""")


def _deck(cell, corner, title, sources, body):
    return DECK.substitute(
        title=title, models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(corner.vdd), sources="\n".join(sources),
        ports=" ".join(cell.ports), cell=cell.name, body="\n".join(body))


def _level(level, vdd):
    return number(vdd if level else 0.0)


def capacitance_job(cell, output, corner):
    """AC capacitance at the output over a bias sweep from 0 V to VDD, driver off."""
    sources = ["* Output biased through the sweep, inputs held in the driver-off state",
               f"v{output.name} {output.name} 0 dc 0 ac 1"]
    sources += [f"v{pin} {pin} 0 dc {_level(level, corner.vdd)}"
                for pin, level in output.capacitance_state.items()]
    body = []
    for step in range(BIAS_STEPS + 1):
        body += [f"alter v{output.name} dc = {number(corner.vdd * step / BIAS_STEPS)}",
                 f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
                 f"let capacitance = -imag(i(v{output.name})) / (2 * pi * {number(FREQUENCY)})",
                 f'echo "capacitance {step} = $&capacitance" >> results.txt',
                 "destroy all"]
    state = " ".join(f"{pin}={level}" for pin, level in output.capacitance_state.items())
    title = f"{cell.name} {output.name} driver-off capacitance, {state}, {corner.name}"
    return Job(f"capacitance_{cell.name}_{output.name}", _deck(cell, corner, title, sources, body),
               {NETLIST: cell.netlist}, BIAS_STEPS + 1)


def capacitance_keys():
    return [f"capacitance {step}" for step in range(BIAS_STEPS + 1)]


def ramp_time(cell, output, slew):
    """Full-swing time of the enable ramp for a slew in library units."""
    library = cell.library
    edge = "rise" if output.disables_at else "fall"
    return slew * library.time_unit * library.slew_derate / library.slew_fraction[edge]


def node(cell, name):
    """Deck spelling of a port or of a node inside the cell."""
    return f"v({name})" if name in cell.ports else f"v(xdut.{name})"


def wave_file(index, position):
    return f"wave_{index}_{position}.txt"


def wave_columns(cell, output, item):
    return list(dict.fromkeys([node(cell, output.enable), node(cell, item.gate_node), node(cell, item.rail)]))


def finger_conductances(item):
    return [kit.device_vector(f"xdut.{device}", item.model, "gds") for device in item.devices]


def disable_runs(item):
    """Slew position and pull factor of each run of one disable table: every slew with the
    manifest's pull, then the largest slew with the tripled pull."""
    last = len(item.slews) - 1
    return [(position, 1) for position in range(len(item.slews))] + [(last, PULL_FACTOR)]


def external_load(output, item):
    """Load placed at the output for the table's smallest load index, in library units.

    OpenSTA adds the output's written capacitance to its net, so a three-state table's index holds
    it, while the netlist already carries the pin itself.
    """
    return item.load - output.capacitance


def disable_job(cell, output, corner):
    """Each disable table at every slew and its smallest load index, and at its largest slew with the
    tripled pull."""
    vdd = corner.vdd
    enabled = 1 - output.disables_at
    edge = "rise" if output.disables_at else "fall"
    middle = vdd * cell.library.input_pct[edge] / 100
    sources = ["* Enable ramp, side inputs, pull and load",
               f"v{output.enable} {output.enable} 0 pulse({_level(enabled, vdd)} {_level(enabled, vdd)} "
               f"{number(EDGE_START)} 1e-11 1e-11 1 2)"]
    sources += [f"v{pin} {pin} 0 dc 0" for pin in cell.inputs if pin != output.enable]

    # The pull ends on a source of its own, so that one deck pulls toward either rail
    sources += ["vpull pull 0 dc 0", f"rpull {output.name} pull 1e6", f"cload {output.name} 0 1e-15"]
    saves = [node(cell, output.enable), node(cell, output.name)]
    for item in output.disables:
        saves += [node(cell, item.gate_node), node(cell, item.rail), *finger_conductances(item)]

    body = [f"save {' '.join(dict.fromkeys(saves))}"]
    for index, item in enumerate(output.disables):
        state = " ".join(f"{pin}={level}" for pin, level in item.state.items()) or "no side inputs"
        for position, factor in disable_runs(item):
            ramp = ramp_time(cell, output, item.slews[position])
            step = max(min(ramp / STEP_DIVISOR, STEP_MAX), STEP_MIN)
            key = f"{index} {position} {factor}"
            body += [f"* ---- {item.liberty} from {item.start}, slew {item.slews[position]:g}, {state}, "
                     f"pull {factor} x {item.pull:g} ohm",
                     *[f"alter v{pin} dc = {_level(level, vdd)}" for pin, level in item.state.items()],
                     f"alter vpull dc = {_level(1 - item.start, vdd)}",
                     f"alter rpull = {number(item.pull * factor)}",
                     f"alter cload = {number(external_load(output, item) * cell.library.capacitance_unit)}",
                     f"alter @v{output.enable}[pulse] = [ {_level(enabled, vdd)} "
                     f"{_level(output.disables_at, vdd)} {number(EDGE_START)} {number(ramp)} {number(ramp)} 1 2 ]",
                     f"tran {number(step / 10)} {number(EDGE_START + ramp + SETTLE)} 0 {number(step)}",
                     # Summed gds, not current: the edge couples more than the pull's current through the gate overlap
                     f"let channel = {' + '.join(finger_conductances(item))}",
                     f"let limit = {number(EVENT_FRACTION)} * channel[0]",
                     f"meas tran delay trig {node(cell, output.enable)} val={number(middle)} {edge}=1 "
                     f"targ channel val=$&limit fall=last",
                     "let conductance = channel[0]",
                     "let rest = channel[length(channel) - 1]",
                     f'echo "conductance {key} = $&conductance" >> results.txt',
                     f'echo "delay {key} = $&delay" >> results.txt',
                     f'echo "rest {key} = $&rest" >> results.txt']
            if factor == 1:
                body.append(f"wrdata {wave_file(index, position)} {' '.join(wave_columns(cell, output, item))}")
            body.append("destroy all")

    title = f"{cell.name} {output.name} disable from {output.enable}, {corner.name}"
    points = sum(len(disable_runs(item)) for item in output.disables)
    return Job(f"disable_{cell.name}_{output.name}", _deck(cell, corner, title, sources, body),
               {NETLIST: cell.netlist}, points)


def disable_keys(output):
    return [f"{name} {index} {position} {factor}" for index, item in enumerate(output.disables)
            for position, factor in disable_runs(item) for name in ("conductance", "delay", "rest")]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def mean_capacitance(values, vdd, unit):
    """Trapezoid mean over the bias sweep of the AC values, in library units."""
    capacitances = np.array([values[key] for key in capacitance_keys()])
    biases = np.linspace(0.0, vdd, BIAS_STEPS + 1)
    return float(np.trapezoid(capacitances, biases) / vdd / unit)


def read_wave(path, columns):
    """Time and the named columns of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no waveform was written")
    lines = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines() if line.strip()]
    header = ["time", *columns]
    if not lines or [word.lower() for word in lines[0].split()] != [word.lower() for word in header]:
        raise CheckError(f"{path}:1: expected the columns {' '.join(header)}")
    rows = []
    for number_line, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{number_line}: not a number: '{line.strip()}'") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path}:{number_line}: expected {len(header)} finite numbers: '{line.strip()}'")
        rows.append(row)
    table = np.array(rows).reshape(-1, len(header))
    if len(table) < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: {len(table)} time points, expected two or more in order")
    return {name.lower(): table[:, position] for position, name in enumerate(header)}


def crossing(time, values, level, edge, last=False):
    """Time where values pass level rising or falling, linear between time points."""
    if edge == "rise":
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if not hits.size:
        raise CheckError(f"never {'rises' if edge == 'rise' else 'falls'} through {level:.6g} V "
                         f"(from {values[0]:.6g} V to {values[-1]:.6g} V)")
    index = int(hits[-1] if last else hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def gate_delay(time, enable, middle, edge, gate_source, threshold, is_pmos):
    """Time from the enable's middle crossing to the fingers' gate-source voltage passing Vth off."""
    off = "rise" if is_pmos else "fall"
    beyond = gate_source[-1] >= threshold if is_pmos else gate_source[-1] <= threshold
    if not beyond:
        raise CheckError(f"gate-source voltage ends at {gate_source[-1]:.6g} V, on the conducting side of "
                         f"Vth {threshold:.6g} V")
    return crossing(time, gate_source, threshold, off, last=True) - crossing(time, enable, middle, edge)


@dataclass
class Line:
    figure:  str
    point:   str
    unit:    str
    scale:   float
    table:   float = math.nan
    second:  float = math.nan
    verdict: Verdict | Sense | None = None
    failure: str = ""
    note:    str = ""

    @property
    def passed(self):
        return self.verdict is not None and self.verdict.passed and not self.failure

    def judge(self, table, second, verdict):
        self.table, self.second, self.verdict = table, second, verdict


def _point(cell, slew, load):
    slew = slew * cell.library.time_unit / 1e-9
    load = load * cell.library.capacitance_unit / 1e-12
    return f"{slew:g} ns, {load:g} pF"


def capacitance_line(cell, output, corner, outcome):
    state = " ".join(f"{pin}={level}" for pin, level in output.capacitance_state.items())
    line = Line(f"{output.name} driver-off capacitance", f"{state}, 0 to {corner.vdd:g} V",
                "pF", cell.library.capacitance_unit / 1e-12)
    try:
        values = read_results(outcome, capacitance_keys())
        ac = mean_capacitance(values, corner.vdd, cell.library.capacitance_unit)
        line.judge(output.capacitance, ac, capacitance_verdict(output.capacitance, ac))
    except CheckError as error:
        line.failure = str(error)
    return line


def sense_lines(output):
    """The enable and disable groups' timing_sense against the three_state function."""
    lines = []
    for timing_type in SENSES:
        rises = bool(output.disables_at) == (timing_type == "three_state_disable")
        line = Line(f"{output.name}/{output.enable} {timing_type} sense",
                    f"three_state {output.three_state}, {output.enable} {'rise' if rises else 'fall'}", "", 1.0)
        found = output.senses.get(timing_type, [])
        if len(found) != 1:
            line.failure = f"{len(found)} {timing_type} timing groups from {output.enable}, expected one"
        elif found[0] is None:
            line.failure = f"{timing_type} from {output.enable} has no timing_sense"
        else:
            line.verdict = sense_verdict(found[0], timing_type, output.disables_at)
            if not line.verdict.passed:
                line.failure = (f"timing_sense {found[0]} goes against three_state {output.three_state}: "
                                f"{output.enable} {'rising' if rises else 'falling'} "
                                f"{'disables' if timing_type == 'three_state_disable' else 'enables'} "
                                f"{output.name}, so {line.verdict.expected}")
        lines.append(line)
    return lines


def _event(values, key, folder):
    """Enabled conductance and disable delay of one run, refused when the fingers never settle off."""
    _, position, factor = key.split()
    conductance, rest = values[f"conductance {key}"], values[f"rest {key}"]
    run = f"slew {position}, pull {factor} x"
    if not conductance > 0:
        raise CheckError(f"enabled conductance {conductance:g} S, {run}, in {folder}")
    if not rest <= EVENT_FRACTION * conductance:
        raise CheckError(f"fingers still conduct {rest:.4g} S at the end of the run, above {EVENT_FRACTION:g} x "
                         f"{conductance:.4g} S, {run}, in {folder}")
    return conductance, values[f"delay {key}"]


def threshold_current(conductance, fingers, drain=THRESHOLD_DRAIN):
    """A tenth of what one enabled finger carries at the drain level of the threshold sweep.

    Near Vds = 0 the drain current is gds x Vds, so a tenth of the summed gds is a tenth of that
    current only at a small drain level.
    """
    return EVENT_FRACTION * conductance / fingers * drain


def _threshold(corner, item, conductance, threshold_at):
    current = threshold_current(conductance, len(item.devices))
    try:
        threshold = threshold_at(item.model, corner.temp, item.width, item.length, current,
                                 drain=THRESHOLD_DRAIN, section=corner.section)
    except (InputError, CheckError) as error:
        raise CheckError(f"vth: {error}") from None
    if not math.isfinite(threshold):
        raise CheckError(f"vth gave {threshold} V")
    return threshold, current


def _second_gate(cell, output, corner, item, wave_path, threshold):
    """Crossing of the gate-rail voltage through threshold after the enable's middle crossing.

    The voltage is taken to the rail, not to the finger's own source: the edge couples the node
    inside the stack past the rail, and a source-based voltage then lags the conductance event.
    """
    edge = "rise" if output.disables_at else "fall"
    wave = read_wave(wave_path, wave_columns(cell, output, item))
    gate_source = wave[node(cell, item.gate_node).lower()] - wave[node(cell, item.rail).lower()]
    try:
        return gate_delay(wave["time"], wave[node(cell, output.enable).lower()],
                          corner.vdd * cell.library.input_pct[edge] / 100, edge, gate_source, threshold,
                          item.is_pmos)
    except CheckError as error:
        raise CheckError(f"{wave_path}: {error}") from None


def disable_lines(cell, output, corner, outcome, threshold_at):
    """Gate lines at every slew, and the agreement and move lines at the largest, of each disable table."""
    lines = []
    try:
        values = read_results(outcome, disable_keys(output))
        failure = ""
    except CheckError as error:
        values, failure = {}, str(error)
    for index, item in enumerate(output.disables):
        name = f"{output.name}/{output.enable} {item.liberty}"
        last = len(item.slews) - 1
        gates = [Line(f"{name} gate Vth", _point(cell, slew, item.load), "ps", 1e12, failure=failure)
                 for slew in item.slews]
        point = _point(cell, item.slew, item.load)
        agreement = Line(f"{name} pull {item.pull:g} ohm", point, "ps", 1e12, failure=failure)
        move = Line(f"{name} move to {item.pull * PULL_FACTOR:g} ohm", point, "ps", 1e12, failure=failure)
        lines += [*gates, agreement, move]
        if failure:
            continue
        scale = cell.library.time_unit

        # Conductance event of every run
        events = {}
        for position, factor in disable_runs(item):
            try:
                events[position, factor] = _event(values, f"{index} {position} {factor}", outcome.folder)
            except CheckError as error:
                line = move if factor == PULL_FACTOR else gates[position]
                line.failure = str(error)
                if (position, factor) == (last, 1):
                    agreement.failure = move.failure = str(error)

        # Stand-alone deck against the table, then the tripled pull
        if (last, 1) in events:
            delay = events[last, 1][1]
            agreement.judge(item.table * scale, delay, agreement_verdict(delay, item.table * scale))
            if (last, PULL_FACTOR) in events:
                tripled = events[last, PULL_FACTOR][1]
                move.judge(delay, tripled, move_verdict(tripled, delay))

        # Threshold from the largest slew's enabled conductance, every run starting from one DC point
        if (last, 1) not in events:
            for line in gates:
                line.failure = line.failure or gates[last].failure
            continue
        try:
            threshold, current = _threshold(corner, item, events[last, 1][0], threshold_at)
        except CheckError as error:
            for line in gates:
                line.failure = line.failure or str(error)
            continue

        # Threshold crossing of the fingers' gate at every slew
        for position, line in enumerate(gates):
            if line.failure:
                continue
            line.point += f", Vth {threshold:.4f} V at {current * 1e9:.4g} nA"
            try:
                second = _second_gate(cell, output, corner, item, outcome.folder / wave_file(index, position),
                                      threshold)
            except CheckError as error:
                line.failure = str(error)
                continue
            # The check point, the largest slew, holds 20 %; the other slews 30 %, because the head's
            # gate crossing leads its conductance event by 11 % to 28 % between 0.2 and 1.1 ns
            table = item.tables[position] * scale
            line.judge(table, second, gate_verdict(table, second, GATE_BOUND if position == last else SWEEP_BOUND))
            if not resolves_factor_two(line.verdict):
                line.note = (f"below {2 * GATE_FLOOR * 1e12:g} ps the {GATE_FLOOR * 1e12:g} ps floor "
                             f"does not resolve a factor of 2")
    return lines


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(folder, cell=None, workers=None, runs=None):
    """Compared lines of every three-state output of the chosen cells, and the run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    manifest, corner = read_manifest(folder)
    names = chosen_cells(folder, manifest, cell)
    cells = [item for item in (read_cell(folder, name, manifest) for name in names) if item is not None]
    outputs = [(item, output) for item in cells for output in item.outputs]
    if not outputs:
        raise InputError(f"{folder}: no three-state output in {', '.join(names) or 'the written cells'}")
    ngspice()

    runs = Path(runs) if runs else Path(tempfile.mkdtemp(prefix="ilex-ager-three-state-"))
    jobs = []
    for item, output in outputs:
        jobs += [capacitance_job(item, output, corner), disable_job(item, output, corner)]
    outcomes = run_jobs(jobs, runs, workers or default_workers())

    lines = []
    for item, output in outputs:
        lines.append(capacitance_line(item, output, corner, outcomes[f"capacitance_{item.name}_{output.name}"]))
        lines += sense_lines(output)
        lines += disable_lines(item, output, corner, outcomes[f"disable_{item.name}_{output.name}"],
                               vth.threshold_at)
    return lines, runs


def format_line(line):
    if isinstance(line.verdict, Sense):
        values = [line.verdict.found, line.verdict.expected, "-", "-"]
    elif line.failure or line.verdict is None:
        values = ["-"] * 4
    else:
        values = [f"{value * line.scale:.6g}" for value in
                  (line.table, line.second, line.second - line.table, line.verdict.limit)]
    status = "pass" if line.passed else ("fail: " + line.failure if line.failure else "miss")
    if line.note:
        status += f" ({line.note})"
    unit = f" {line.unit}" if line.unit else ""
    return (f"{line.figure:<40} {line.point:<52} " + " ".join(f"{value:>14}" for value in values)
            + f"{unit}  {status}")


HEADING = (f"{'figure':<40} {'point':<52} {'table':>14} {'second':>14} {'difference':>14} {'bound':>14}"
           "     verdict")


def run(folder, cell=None, workers=None):
    lines, runs = check(folder, cell, workers)
    print(HEADING)
    for line in lines:
        print(format_line(line), flush=True)
    misses = [line for line in lines if not line.passed]
    if misses:
        print(f"three_state: {len(misses)} of {counted(len(lines), 'comparison')} fail or miss; "
              f"run folder kept: {runs}")
        return 1
    shutil.rmtree(runs, ignore_errors=True)
    print(f"three_state: {counted(len(lines), 'comparison')} {'passes' if len(lines) == 1 else 'pass'}")
    return 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(
        prog="python -m ilex_ager.checks.three_state",
        description="Second simulations of the three-state figures of a char output folder.")
    parser.add_argument("folder", metavar="DIR", help="output folder of ilex-ager char")
    parser.add_argument("--cell", metavar="CELL", help="check this cell only")
    parser.add_argument("--jobs", type=positive_int, metavar="N",
                        help="ngspice processes at once (default: the cores this process may use)")
    arguments = parsed(parser, argv)
    if arguments is None:
        return ArgumentError.exit_code
    try:
        return run(arguments.folder, arguments.cell, arguments.jobs)
    except (InputError, CheckError) as error:
        print(f"three_state: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
