# ==============================================================================
# stress.py: stress |Vgs| and duty of every pMOS
# ==============================================================================

import math
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilex_ager import kit
from ilex_ager.char import logic
from ilex_ager.char.decks import PULL_OHM
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError
from ilex_ager.spice import RESULTS, Job, number, read_results, run_jobs, template

STRESS_CURRENT = 100e-9
NETLIST        = "cell.sp"
SWEEP          = "sweep.txt"
SWEEP_JOB      = "thresholds"
QUANTITIES     = ("gate", "drain", "source")
SIZE_KEYS      = ("w", "l")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)

# |Vth| by (section, temperature, Size), filled by the sweeps of this process
_thresholds = {}


# ------------------------------------------------------------------------------
# Results of the analysis
# ------------------------------------------------------------------------------

@dataclass
class DeviceStress:
    cell:      str
    device:    str
    model:     str
    gate:      str
    width:     float
    length:    float
    threshold: float
    levels:    tuple

    @property
    def stressed(self):
        return tuple(level > self.threshold for level in self.levels)

    @property
    def vgs(self):
        chosen = [level for level, stressed in zip(self.levels, self.stressed) if stressed]
        return math.fsum(chosen) / len(chosen) if chosen else None


@dataclass
class CellStress:
    cell:    str
    inputs:  list
    vectors: list
    devices: list
    held:    tuple = ()

    def device(self, name):
        for device in self.devices:
            if device.device == name:
                return device
        raise KeyError(name)


# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    """Model, W and L in µm of one pMOS size."""

    model:  str
    width:  float
    length: float

    @property
    def target(self):
        return STRESS_CURRENT * self.width / self.length


def _length(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def device_size(cell, device):
    """W and L of a kit device in µm, from its w= and l= fields."""
    size = {}
    for field in device.rest:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or key not in SIZE_KEYS:
            raise InputError(f"{cell}: device {device.name} has '{field}'; the stress analysis takes w and l only")
        if key in size:
            raise InputError(f"{cell}: device {device.name} gives {key} twice")
        value = _length(text)
        if value is None or not value > 0:
            raise InputError(f"{cell}: device {device.name} has {key} = '{text}', not a size")

        # The kit reads its cell netlists at a scale of 1e-6, so w=1e+06u is 1 µm
        size[key] = round(value, 6)
    for key in SIZE_KEYS:
        if key not in size:
            raise InputError(f"{cell}: device {device.name} has no {key}")
    return size["w"], size["l"]


def device_key(cell, device):
    return Size(device.model, *device_size(cell, device))


# ------------------------------------------------------------------------------
# Threshold sweep
# ------------------------------------------------------------------------------

def sweep_range(sizes):
    return max(vth.DEVICES[size.model][1] for size in sizes)


def sweep_points(sizes):
    return round(sweep_range(sizes) / vth.STEP) + 1


def sweep_header(count):
    return ["v-sweep", *(f"i(vd{index})" for index in range(count))]


def sweep_job(sizes, section, temp):
    """One session: a shared gate swept over every size, each on its own drain source."""
    devices = []
    for index, size in enumerate(sizes):
        devices.append(f"vd{index} drain{index} 0 {number(-vth.DRAIN)}")
        devices.append(f"x{index} drain{index} gate 0 0 {size.model} "
                       f"w={number(size.width)} l={number(size.length)}")
    deck = template("stress_sweep.sp").substitute(
        title=f"pMOS gate sweep for the stress thresholds, {section}, {temp:g} C",
        models=kit.device_models(), section=section, temp=number(temp), devices="\n".join(devices),
        stop=number(-sweep_range(sizes)), step=number(-vth.STEP), file=SWEEP,
        currents=" ".join(sweep_header(len(sizes))[1:]))
    return Job(SWEEP_JOB, deck, {}, sweep_points(sizes))


def read_sweeps(path, count, points):
    """Gate levels and the drain current of each of `count` devices, in sweep order."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no sweep was written")
    lines = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines() if line.strip()]
    header = sweep_header(count)
    if not lines or lines[0].lower().split() != header:
        raise CheckError(f"{path}:1: expected the columns {' '.join(header)}")
    if len(lines) - 1 != points:
        raise CheckError(f"{path}: {len(lines) - 1} sweep points, expected {points}")

    table = np.empty((points, count + 1))
    for index, line in enumerate(lines[1:]):
        where = f"{path}:{index + 2}"
        fields = line.split()
        if len(fields) != count + 1:
            raise CheckError(f"{where}: expected {count + 1} numbers: '{line.strip()}'")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{where}: not a number: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{where}: not a finite number: '{line.strip()}'")
        if abs(row[0] + index * vth.STEP) > vth.STEP * 1e-3:
            raise CheckError(f"{where}: gate at {row[0]:g} V, expected {-index * vth.STEP:g} V")
        table[index] = row
    return table[:, 0], table[:, 1:]


def sweep_thresholds(outcome, sizes):
    """|Vth| of each size at STRESS_CURRENT × W/L from the shared sweep."""
    if outcome.status != 0:
        raise CheckError(f"ngspice exited {outcome.status} in {outcome.folder}")
    gate, currents = read_sweeps(outcome.folder / SWEEP, len(sizes), sweep_points(sizes))
    found = {}
    for index, size in enumerate(sizes):
        try:
            found[size] = -vth.threshold(gate, currents[:, index], size.target)
        except CheckError as error:
            raise CheckError(f"{outcome.folder}: {size.model}, W {size.width:g} um, L {size.length:g} um: "
                             f"{error}") from None
    return found


# ------------------------------------------------------------------------------
# Cell deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """ngspice vectors of one pMOS's inner gate, drain and source."""

    device: str
    gate:   str
    drain:  str
    source: str


def _vector(subcircuit, node):
    ports = {port.lower() for port in subcircuit.ports}
    return f"v({node})" if node.lower() in ports else f"v(xdut.{node})"


def probes(subcircuit):
    found = []
    for device in subcircuit.pmos():
        drain, gate, source, _ = device.nodes

        # Inner gate as kit.write_subcircuit names it, behind the gate source
        inner = f"v(xdut.{gate}_{kit.shift_parameter(device)})"
        found.append(Probe(device.name, inner, _vector(subcircuit, drain), _vector(subcircuit, source)))
    return found


def check_cell(subcircuit, facts):
    name = subcircuit.name
    if facts.sequential:
        raise InputError(f"{name}: a sequential cell ({facts.sequential}) has no DC state per input vector")
    ports = set(subcircuit.ports)
    for pin in (*facts.inputs, *facts.three_state):
        if pin not in ports:
            raise InputError(f"{name}: pin {pin} is not a port of its netlist")
    known = set(kit.SUPPLY_PORTS) | set(facts.inputs) | set(facts.outputs)
    for port in subcircuit.ports:
        if port not in known:
            raise InputError(f"{name}: port {port} of its netlist is not a supply, input or output")


def cell_job(subcircuit, facts, section, vdd, temp):
    """One deck: an operating point per input vector, echoing each pMOS's gate, drain and source."""
    name = subcircuit.name
    inputs = list(facts.inputs)
    sources = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in inputs)
    holds = []
    if facts.three_state:
        holds.append("* Disabled three-state outputs are pulled to VDD, the pessimistic bus level")
    for output in facts.three_state:
        holds.append(f"vhold{output} hold{output} 0 {number(vdd)}")
        holds.append(f"rpull{output} {output} hold{output} {number(PULL_OHM)}")

    body = []
    found = probes(subcircuit)
    for index, vector in enumerate(logic.vectors(inputs)):
        alters = "\n".join(f"alter v{pin} dc = {number(vdd if level else 0.0)}" for pin, level in vector.items())
        echoes = "\n".join(f'echo "{quantity} {probe.device} {index} = $&{getattr(probe, quantity)}" >> {RESULTS}'
                           for probe in found for quantity in QUANTITIES)
        body.append(template("stress_vector.sp").substitute(
            index=index, label=" ".join(f"{pin}={int(level)}" for pin, level in vector.items()),
            alters=alters, echoes=echoes).rstrip())

    deck = template("stress.sp").substitute(
        title=f"{name} stress operating points, {section}, {vdd:g} V, {temp:g} C",
        models=kit.device_models(), section=section, netlist=NETLIST, temp=number(temp), vdd=number(vdd),
        inputs=sources, ports=" ".join(subcircuit.ports), cell=name, holds="\n".join(holds),
        body="\n".join(body))
    return Job(f"cell_{name}", deck, {NETLIST: kit.write_subcircuit(subcircuit)}, 2 ** len(inputs))


def read_cell(outcome, subcircuit, facts, thresholds):
    """Stress of every pMOS of one cell from its deck's results; thresholds maps each Size to |Vth|."""
    vectors = list(logic.vectors(facts.inputs))
    keys = [f"{quantity} {probe.device} {index}"
            for index in range(len(vectors)) for probe in probes(subcircuit) for quantity in QUANTITIES]
    values = read_results(outcome, keys)

    devices = []
    for device in subcircuit.pmos():
        size = device_key(subcircuit.name, device)
        levels = []
        for index in range(len(vectors)):
            drain, source, gate = (values[f"{quantity} {device.name} {index}"]
                                   for quantity in ("drain", "source", "gate"))
            levels.append(max(drain, source) - gate)
        devices.append(DeviceStress(subcircuit.name, device.name, device.model, device.nodes[1], size.width,
                                    size.length, thresholds[size], tuple(levels)))
    return CellStress(subcircuit.name, list(facts.inputs), vectors, devices, tuple(facts.three_state))


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

@contextmanager
def run_folder(root):
    """The given folder, or a scratch folder that is removed after a run and kept after a failed one."""
    if root is not None:
        Path(root).mkdir(parents=True, exist_ok=True)
        yield Path(root)
        return
    with vth.run_folder("ilex-ager-stress-") as folder:
        yield folder


def _check_conditions(section, vdd, temp):
    if section not in vth.SECTIONS:
        raise InputError(f"unknown model section '{section}' (known: {', '.join(vth.SECTIONS)})")
    for name, value in (("supply", vdd), ("temperature", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"the stress {name} must be a finite number, not {value!r}")
    if not vdd > 0:
        raise InputError(f"the stress supply must be above 0 V, not {vdd:g}")
    if not vth.TEMP_MIN <= temp <= vth.TEMP_MAX:
        raise InputError(f"the stress temperature {temp:g} C is outside {vth.TEMP_MIN:g} to {vth.TEMP_MAX:g} C")


def analyse(subcircuits, facts, section, vdd, temp, workers=None, root=None):
    """Stress of every pMOS of each cell at one model section, supply and stress temperature."""
    _check_conditions(section, vdd, temp)
    vdd, temp = float(vdd), float(temp)

    # Sizes, each checked against the kit's bins by the threshold request
    sizes = {}
    for name, subcircuit in subcircuits.items():
        if name not in facts:
            raise InputError(f"{name}: no cell facts for the stress analysis")
        check_cell(subcircuit, facts[name])
        for device in subcircuit.pmos():
            sizes.setdefault(device_key(name, device), f"{name}: device {device.name}")
    for size, where in sizes.items():
        try:
            vth.request(size.model, temp, size.width, size.length, shifts_mv=(), current=size.target,
                        section=section)
        except InputError as error:
            raise InputError(f"{where}: {error}") from None

    missing = [size for size in sizes if (section, temp, size) not in _thresholds]
    jobs = [sweep_job(missing, section, temp)] if missing else []
    jobs += [cell_job(subcircuit, facts[name], section, vdd, temp) for name, subcircuit in subcircuits.items()]
    if not jobs:
        return {}

    with run_folder(root) as folder:
        outcomes = run_jobs(jobs, folder, workers)
        if missing:
            for size, value in sweep_thresholds(outcomes[SWEEP_JOB], missing).items():
                _thresholds[(section, temp, size)] = value
        known = {size: _thresholds[(section, temp, size)] for size in sizes}
        return {name: read_cell(outcomes[f"cell_{name}"], subcircuit, facts[name], known)
                for name, subcircuit in subcircuits.items()}


# ------------------------------------------------------------------------------
# Duties
# ------------------------------------------------------------------------------

def _fraction(option, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{option} must be a number within 0 to 1, not {value!r}")
    if not 0 <= value <= 1:
        raise InputError(f"{option} must lie within 0 to 1, not {value:g}")
    return float(value)


def duties(cell_stress, duty=None, probability=None):
    """Stress duty of every pMOS of a cell under --duty or --signal-probability."""
    if (duty is None) == (probability is None):
        raise InputError("give exactly one of --duty and --signal-probability")
    if duty is not None:
        duty = _fraction("--duty", duty)
        return {device.device: duty if any(device.stressed) else 0.0 for device in cell_stress.devices}

    probability = _fraction("--signal-probability", probability)
    weights = [math.prod(probability if level else 1.0 - probability for level in vector.values())
               for vector in cell_stress.vectors]
    found = {}
    for device in cell_stress.devices:
        stressed = device.stressed
        if len(stressed) != len(weights):
            raise CheckError(f"{cell_stress.cell} {device.device}: {len(stressed)} levels for "
                             f"{len(weights)} input vectors")

        # Rounded products sum a hair off 1, so a device that every vector stresses is given 1 exactly
        if all(stressed):
            found[device.device] = 1.0
        else:
            found[device.device] = math.fsum(weight for weight, level in zip(weights, stressed) if level)
    return found
