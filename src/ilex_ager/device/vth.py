# ==============================================================================
# vth.py: constant-current threshold and injected-shift recovery
# ==============================================================================

import dataclasses
import math
import shutil
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilex_ager import kit
from ilex_ager.aging import model as nbti
from ilex_ager.errors import CheckError, InputError
from ilex_ager.spice import Job, number, read_results, run_one, template

SECTION        = "tt"
SECTIONS       = ("tt", "ss", "ff", "sf", "fs")
DRAIN          = 0.05
STEP           = 1e-3
CURRENT_SQUARE = 1e-6
BOUND          = 1e-3
TEMP_MIN       = -40.0
TEMP_MAX       = 150.0
WIDTH          = 1.0
SHIFTS_MV      = (10.0, 12.3456, 30.0, 50.0)

NETLIST        = "device.sp"
SUBCIRCUIT     = "vth_dut"
INSTANCE       = "X0"
HEADER         = ["v-sweep", "i(vd)"]
POINT_MEASURES = ("drain_current", "drain_level", "temperature")

# Signs of the gate and drain levels
NMOS           = 1
PMOS           = -1

# Sign and gate range of each device: |Vgs| is swept from 0 V to the range
DEVICES = {
    "sky130_fd_pr__pfet_01v8":      (PMOS, 1.8),
    "sky130_fd_pr__pfet_01v8_lvt":  (PMOS, 1.8),
    "sky130_fd_pr__pfet_01v8_hvt":  (PMOS, 1.8),
    "sky130_fd_pr__pfet_g5v0d10v5": (PMOS, 5.0),
    "sky130_fd_pr__nfet_01v8":      (NMOS, 1.8),
}


# ------------------------------------------------------------------------------
# Request
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Request:
    device:  str
    temp:    float
    width:   float
    length:  float
    shifts:  tuple
    target:  float = None
    drain:   float = DRAIN
    section: str = SECTION

    @property
    def sign(self):
        return DEVICES[self.device][0]

    @property
    def supply(self):
        return DEVICES[self.device][1]

    @property
    def current(self):
        """|Id| of the threshold: the target when one was asked for, else 1 µA × W/L."""
        if self.target is not None:
            return self.target
        return CURRENT_SQUARE * self.width / self.length

    def sweep_stop(self, shift):
        """End of a sweep: the inner gate covers the device's range whatever the shift."""
        return self.sign * (self.supply + math.ceil(shift / STEP - 1e-9) * STEP)

    def sweep_points(self, shift):
        return round(abs(self.sweep_stop(shift)) / STEP) + 1


def _listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def refusal(device):
    """Message for a device that vth does not take, naming the ones it does."""
    nmos, pmos = ([name for name, (sign, _) in DEVICES.items() if sign == kind] for kind in (NMOS, PMOS))
    taken = f"vth takes the kit nMOS {_listing(nmos)} and the kit pMOS {_listing(pmos)}"
    try:
        kit.device_bins(device)
    except InputError:
        return f"unknown device '{device}'; {taken}"
    return f"{taken}, not the kit device '{device}'"


def request(device, temp, width=None, length=None, shifts_mv=None, current=None, drain=DRAIN, section=SECTION):
    """A checked vth request; widths and lengths in µm, shifts in mV, the current in A, |Vd| in V."""
    if device not in DEVICES:
        raise InputError(refusal(device))
    for name, value in (("temperature", temp), ("W", width), ("L", length), ("current", current),
                        ("drain", drain)):
        if value is not None and not math.isfinite(value):
            raise InputError(f"{name} must be a finite number, not {value:g}")
    if current is not None and not current > 0:
        raise InputError(f"current must be above 0 A, not {current:g}")
    if not 0 < drain <= DRAIN:
        raise InputError(f"|Vd| must lie above 0 and at most {DRAIN:g} V, not {drain:g}")
    if section not in SECTIONS:
        raise InputError(f"unknown model section '{section}' (known: {', '.join(SECTIONS)})")
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise InputError(f"temperature {temp:g} C is outside {TEMP_MIN:g} to {TEMP_MAX:g} C")

    bins = kit.device_bins(device)
    width = WIDTH if width is None else width
    length = min(item.length_min for item in bins) if length is None else length
    for name, value in (("W", width), ("L", length)):
        if not value > 0:
            raise InputError(f"{name} must be above 0 um, not {value:g}")
    if not any(item.holds(width, length) for item in bins):
        lengths = f"{min(item.length_min for item in bins):g} to {max(item.length_max for item in bins):g}"
        widths = f"{min(item.width_min for item in bins):g} to {max(item.width_max for item in bins):g}"
        raise InputError(f"no model bin of {device} holds W = {width:g} um, L = {length:g} um "
                         f"(L {lengths} um, W {widths} um)")

    shifts_mv = SHIFTS_MV if shifts_mv is None else shifts_mv
    supply_mv = DEVICES[device][1] * 1e3
    for shift in shifts_mv:
        if not math.isfinite(shift):
            raise InputError(f"a shift must be a finite number, not {shift:g}")
        if not 0 < shift < supply_mv:
            raise InputError(f"a shift must lie above 0 and below {supply_mv:g} mV, not {shift:g}")
    return Request(device, float(temp), float(width), float(length),
                   tuple(shift * 1e-3 for shift in shifts_mv), None if current is None else float(current),
                   float(drain), section)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def netlist(item):
    """The device in its own subcircuit, with a gate source that moves the inner gate toward off."""
    ports = ["D", "G", "S", "B"]
    size = [f"w={number(item.width)}", f"l={number(item.length)}"]
    if item.sign == PMOS:
        device = kit.Device(INSTANCE, ports, item.device, size)
        return kit.write_subcircuit(kit.Subcircuit(SUBCIRCUIT, ports, [device]))

    # Cell netlists get pMOS gate sources only, so the nMOS source is written here
    parameter = kit.shift_parameter_name(INSTANCE)
    inner = f"G_{parameter}"
    lines = [f"* {SUBCIRCUIT}: kit nMOS with a gate source that lowers its inner gate",
             f".subckt {SUBCIRCUIT} {' '.join(ports)}",
             f"+ {parameter}=0.0",
             " ".join([INSTANCE, "D", inner, "S", "B", item.device, *size]),
             f"V{parameter} {inner} G dc {{-{parameter}}}",
             f".ends {SUBCIRCUIT}"]
    return "\n".join(lines) + "\n"


def _deck(item, title, body):
    return template("vth.sp").substitute(
        title=title, models=kit.device_models(), section=item.section, netlist=NETLIST,
        temp=number(item.temp), drain=number(item.sign * item.drain), subcircuit=SUBCIRCUIT, body=body)


def sweep_file(index):
    return f"sweep_{index}.txt"


def sweep_job(item):
    """One session: the fresh sweep, then one sweep per injected shift."""
    body = []
    levels = (0.0, *item.shifts)
    for index, shift in enumerate(levels):
        body.append(template("vth_sweep.sp").substitute(
            index=index, shift=number(shift), subcircuit=SUBCIRCUIT,
            parameter=kit.shift_parameter_name(INSTANCE), stop=number(item.sweep_stop(shift)),
            step=number(item.sign * STEP), file=sweep_file(index)).rstrip())
    title = f"{item.device} gate sweeps, {item.section}, {item.temp:g} C"
    deck = _deck(item, title, "\n".join(body))
    return Job(f"vth_{item.device}", deck, {NETLIST: netlist(item)},
               sum(item.sweep_points(shift) for shift in levels))


def point_job(item, gate):
    body = template("vth_point.sp").substitute(gate=number(gate)).rstrip()
    title = f"{item.device} operating point at {gate:.6f} V, {item.section}, {item.temp:g} C"
    return Job(f"vth_point_{item.device}", _deck(item, title, body), {NETLIST: netlist(item)}, 1)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_sweep(path, points, sign):
    """Gate-source voltages and drain currents of one sweep, in sweep order; sign is NMOS or PMOS."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no sweep was written")
    lines = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise CheckError(f"{path}:1: expected the columns {' '.join(HEADER)}")
    if len(lines) - 1 != points:
        raise CheckError(f"{path}: {len(lines) - 1} sweep points, expected {points}")

    gate = np.empty(points)
    current = np.empty(points)
    for index, line in enumerate(lines[1:]):
        where = f"{path}:{index + 2}"
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"{where}: expected two numbers: '{line.strip()}'")
        try:
            gate[index], current[index] = float(fields[0]), float(fields[1])
        except ValueError:
            raise CheckError(f"{where}: not a number: '{line.strip()}'") from None
        if not (math.isfinite(gate[index]) and math.isfinite(current[index])):
            raise CheckError(f"{where}: not a finite number: '{line.strip()}'")
        if abs(gate[index] - sign * index * STEP) > STEP * 1e-3:
            raise CheckError(f"{where}: gate at {gate[index]:g} V, expected {sign * index * STEP:g} V")
    return gate, current


def threshold(gate, current, target):
    """Gate voltage where |Id| first reaches target, interpolated in log |Id|."""
    magnitude = np.abs(np.asarray(current, dtype=float))
    gate = np.asarray(gate, dtype=float)
    reached = np.flatnonzero(magnitude >= target)
    if not reached.size:
        peak = int(np.argmax(magnitude))
        raise CheckError(f"|Id| never reaches {target:.4g} A in the sweep "
                         f"(largest {magnitude[peak]:.4g} A at {gate[peak]:g} V)")
    high = int(reached[0])
    if high == 0:
        raise CheckError(f"|Id| is {magnitude[0]:.4g} A at the first point ({gate[0]:g} V), "
                         f"already above {target:.4g} A")
    low = high - 1
    if magnitude[low] <= 0:
        raise CheckError(f"|Id| is 0 A at {gate[low]:g} V, just before the crossing")
    fraction = (math.log(target) - math.log(magnitude[low])) / (math.log(magnitude[high]) - math.log(magnitude[low]))
    return float(gate[low] + fraction * (gate[high] - gate[low]))


# ------------------------------------------------------------------------------
# Recovered shifts
# ------------------------------------------------------------------------------

def within_bound(difference, bound=BOUND):
    return abs(difference) <= bound


@dataclass(frozen=True)
class Row:
    shift: float
    vth:   float
    fresh: float

    @property
    def recovered(self):
        # The gate source moves the inner gate toward off, so |Vth| at the outer gate grows
        return abs(self.vth) - abs(self.fresh)

    @property
    def difference(self):
        return self.recovered - self.shift

    @property
    def within(self):
        return within_bound(self.difference)


@dataclass(frozen=True)
class Result:
    request: Request
    fresh:   float
    rows:    tuple

    def largest(self):
        return max(self.rows, key=lambda row: abs(row.difference))

    def misses(self):
        return [row for row in self.rows if not row.within]


def _ngspice_failure(outcome, device):
    log = outcome.folder / "ngspice.log"
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    errors = [line.strip() for line in lines if "error" in line.lower()]
    last = (errors or [line.strip() for line in lines if line.strip()] or ["no log"])[0]
    return CheckError(f"ngspice exited {outcome.status} on {device}: {last}")


def evaluate(item, outcome):
    if outcome.status != 0:
        raise _ngspice_failure(outcome, item.device)
    values = []
    for index, shift in enumerate((0.0, *item.shifts)):
        gate, current = read_sweep(outcome.folder / sweep_file(index), item.sweep_points(shift), item.sign)
        try:
            values.append(threshold(gate, current, item.current))
        except CheckError as error:
            raise CheckError(f"{item.device}, shift {shift * 1e3:g} mV: {error}") from None
    fresh = values[0]
    rows = tuple(Row(shift, vth, fresh) for shift, vth in zip(item.shifts, values[1:]))
    return Result(item, fresh, rows)


@contextmanager
def run_folder(prefix="ilex-ager-vth-"):
    """A scratch folder, removed after a run and kept, with its name given, after a failed one."""
    folder = Path(tempfile.mkdtemp(prefix=prefix))
    try:
        yield folder
    except CheckError as error:
        raise CheckError(f"{error} (run folder kept: {folder})") from None
    except BaseException:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    shutil.rmtree(folder, ignore_errors=True)


def measure(item):
    """Vth of the fresh sweep and of each injected shift, from one ngspice session."""
    with run_folder() as root:
        return evaluate(item, run_one(sweep_job(item), root))


def threshold_at(device, temp, width, length, current, drain=DRAIN, section=SECTION):
    """Signed Vgs where |Id| reaches current at |Vd| = drain, from one fresh sweep.

    Temperature in C, W and L in µm, the current in A, the drain level in V, the model
    section of the corner (tt, ss, ff, sf, fs).
    """
    return measure(request(device, temp, width, length, shifts_mv=(), current=current, drain=drain,
                           section=section)).fresh


def operating_point(item, gate):
    """Signed drain current, drain level and temperature of a DC operating point."""
    with run_folder() as root:
        outcome = run_one(point_job(item, gate), root)
        if outcome.status != 0:
            raise _ngspice_failure(outcome, item.device)
        return read_results(outcome, POINT_MEASURES)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    item = result.request
    lines = [f"vth: {item.device}, {item.section}, {item.temp:g} C, W {item.width:g} um, L {item.length:g} um, "
             f"|Vd| {item.drain:g} V, |Id| {item.current * 1e6:.4f} uA, {STEP * 1e3:g} mV steps",
             f"  {'shift (mV)':>10}  {'Vth (V)':>10}  {'recovered (mV)':>14}  {'difference (mV)':>15}  "
             f"within {BOUND * 1e3:g} mV",
             f"  {0:>10g}  {result.fresh:>10.6f}"]
    for row in result.rows:
        lines.append(f"  {row.shift * 1e3:>10g}  {row.vth:>10.6f}  {row.recovered * 1e3:>14.4f}  "
                     f"{row.difference * 1e3:>+15.5f}  {'yes' if row.within else 'no'}")
    worst = result.largest()
    lines.append(f"vth: largest difference {worst.difference * 1e3:+.5f} mV at the {worst.shift * 1e3:g} mV shift, "
                 f"bound {BOUND * 1e3:g} mV")
    return "\n".join(lines)


def check(result):
    misses = result.misses()
    if misses:
        worst = result.largest()
        raise CheckError(f"{result.request.device}: {len(misses)} of {len(result.rows)} shifts miss the "
                         f"{BOUND * 1e3:g} mV bound, largest difference {worst.difference * 1e3:+.5f} mV "
                         f"at the {worst.shift * 1e3:g} mV shift")


# ------------------------------------------------------------------------------
# Shift from the NBTI model
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stress:
    path:  Path
    vgs:   float
    years: float
    duty:  float
    toxe:  float
    shift: nbti.Shift


def stress_options(model, years, duty, vgs):
    """Refuse a stress option without --model, and --model without the stress."""
    for option, value in (("--years", years), ("--duty", duty), ("--vgs", vgs)):
        if value is not None and model is None:
            raise InputError(f"{option} needs --model")
    if model is not None and (years is None or duty is None):
        raise InputError("--model needs --years and --duty")


def stress(item, model, years, duty, vgs=None):
    """Trap-type shift of the requested device after years at stress duty duty and |Vgs| vgs, at its temperature."""
    if item.sign != PMOS:
        raise InputError(f"--model takes a kit pMOS, NBTI shifts no nMOS such as {item.device}")
    vgs = item.supply if vgs is None else vgs
    for name, value in (("--years", years), ("--duty", duty), ("--vgs", vgs)):
        if not math.isfinite(value):
            raise InputError(f"{name} must be a finite number, not {value:g}")
    if not years > 0:
        raise InputError(f"--years must be above 0, not {years:g}")
    if duty == 0:
        raise InputError("--duty 0 gives exactly no shift, so there is nothing to inject; give a duty above 0")
    if not 0 < duty <= 1:
        raise InputError(f"--duty must lie above 0 and at most 1, not {duty:g}")
    if not 0 < vgs <= item.supply:
        raise InputError(f"--vgs must lie above 0 and at most {item.supply:g} V on {item.device}, not {vgs:g}")

    loaded = nbti.load(model)
    toxe = kit.device_toxe(item.device, item.width, item.length)
    shift = loaded.shift(vgs, item.temp, years * nbti.YEAR_S, duty, toxe)
    return Stress(loaded.path, float(vgs), float(years), float(duty), toxe, shift)


def stress_report(item, stressed):
    shift = stressed.shift
    lines = [f"nbti: {stressed.path}, |Vgs| {stressed.vgs:g} V, {item.temp:g} C, {stressed.years:g} years, "
             f"duty {stressed.duty:g}, toxe {stressed.toxe * 1e9:g} nm",
             f"  {'type':>4}  {'shift (mV)':>10}"]
    for name, value in (("A", shift.a), ("B1", shift.b1), ("B2", shift.b2), ("C", shift.c), ("sum", shift.total)):
        lines.append(f"  {name:>4}  {value * 1e3:>10.4f}")
    return "\n".join(lines)


def run(device, temp, width=None, length=None, shifts_mv=None, model=None, years=None, duty=None, vgs=None):
    stress_options(model, years, duty, vgs)
    if model is None:
        item = request(device, temp, width, length, shifts_mv)
    else:
        # With --model the trap-type sum joins the given shifts, or stands alone
        item = request(device, temp, width, length, () if shifts_mv is None else shifts_mv)
        stressed = stress(item, model, years, duty, vgs)
        if not stressed.shift.total > 0:
            raise InputError(f"{stressed.path}: the model gives no shift on {item.device} to inject")
        print(stress_report(item, stressed), flush=True)
        nbti.check_supply(stressed.shift, item.supply, item.device)
        item = dataclasses.replace(item, shifts=(*item.shifts, stressed.shift.total))

    result = measure(item)
    print(report(result), flush=True)
    check(result)
    return 0
