# ==============================================================================
# model.py: NBTI threshold shift of a pMOS by trap type
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilex_ager.errors import TOML_HEADER, TOML_KEY, CheckError, InputError, read_text, read_toml

YEAR_S           = 365.25 * 86400
BOLTZMANN        = 8.617333262e-5
KELVIN           = 273.15
QUADRATURE_ORDER = 16

# Unit of each parameter, by table
POWER_LAW = {"prefactor": "mV", "exponent": "1", "field": "cm/MV", "activation": "eV"}
TABLES = {
    "type_a":   {"amplitude": "mV", "level_mean": "eV", "level_sigma": "eV", "relaxation_mean": "eV",
                 "relaxation_sigma": "eV", "depth": "nm", "attempt_frequency": "1/s"},
    "type_b1":  POWER_LAW,
    "type_b2":  POWER_LAW,
    "type_c":   POWER_LAW,
    "recovery": {"tau": "s", "beta": "1", "period": "s"},
}
UNITS           = ("mV", "eV", "nm", "1/s", "cm/MV", "1", "s")
FIELDS          = ("value", "unit", "source")
POSITIVE        = {"exponent", "tau", "beta", "period", "level_sigma", "relaxation_sigma", "attempt_frequency"}
NOT_NEGATIVE    = {"prefactor", "amplitude"}
DOCUMENT_SOURCE = re.compile(r"^\S.*\S, Section \S")


# ------------------------------------------------------------------------------
# Trap types
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Shift:
    """Threshold shift of each trap type, in V."""

    a:  float
    b1: float
    b2: float
    c:  float

    @property
    def total(self):
        return self.a + self.b1 + self.b2 + self.c


@dataclass(frozen=True)
class PowerLaw:
    """Types B1, B2 and C: prefactor in mV, field factor in cm/MV, activation in eV."""

    prefactor:  float
    exponent:   float
    field:      float
    activation: float

    def at(self, seconds, field, kt):
        """Shift in mV after seconds of stress at field (MV/cm) and kT (eV)."""
        return self.prefactor * seconds ** self.exponent * math.exp(self.field * field) * math.exp(-self.activation / kt)


@dataclass(frozen=True)
class OxideTraps:
    """Type A: two-state NMP traps, energies in eV, depth in nm, attempt frequency in 1/s."""

    amplitude:         float
    level_mean:        float
    level_sigma:       float
    relaxation_mean:   float
    relaxation_sigma:  float
    depth:             float
    attempt_frequency: float

    def grid(self):
        """Trap levels, relaxation energies and weights of the quadrature, on a square grid."""
        nodes, weights = np.polynomial.hermite.hermgauss(QUADRATURE_ORDER)
        levels = self.level_mean + math.sqrt(2) * self.level_sigma * nodes
        relaxations = self.relaxation_mean + math.sqrt(2) * self.relaxation_sigma * nodes
        level, relaxation = np.meshgrid(levels, relaxations, indexing="ij")
        weight = np.outer(weights, weights) / math.pi
        return level, relaxation, weight

    def at(self, seconds, field, kt):
        """Shift in mV after seconds of stress at field (V/nm) and kT (eV)."""
        level, relaxation, weight = self.grid()
        offset = level - self.depth * field
        capture = (relaxation + offset) ** 2 / (4 * relaxation)
        emission = capture - offset
        rate_in = self.attempt_frequency * np.exp(-capture / kt)
        rate_out = self.attempt_frequency * np.exp(-emission / kt)
        rate = rate_in + rate_out

        # Both rates underflow for deep traps in the cold, which then never charge
        share = np.divide(rate_in, rate, out=np.zeros_like(rate), where=rate > 0)
        occupancy = share * -np.expm1(-rate * seconds)
        return self.amplitude * float(np.sum(weight * occupancy))


@dataclass(frozen=True)
class Recovery:
    """Stretched-exponential relaxation of one stress period, times in s."""

    tau:    float
    beta:   float
    period: float


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def _stress(vgs, temp, seconds, duty, toxe):
    for name, value, unit in (("|Vgs|", vgs, "V"), ("time", seconds, "s"), ("toxe", toxe, "m")):
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"stress {name} must be a finite number above 0 {unit}, not {value:g}")
    if not (math.isfinite(temp) and temp > -KELVIN):
        raise InputError(f"stress temperature must be a finite number above {-KELVIN:g} C, not {temp:g}")
    _duty(duty)


def _duty(duty):
    if not 0 <= duty <= 1:
        raise InputError(f"stress duty must lie from 0 to 1, not {duty:g}")


@dataclass(frozen=True)
class Model:
    path:     Path
    type_a:   OxideTraps
    type_b1:  PowerLaw
    type_b2:  PowerLaw
    type_c:   PowerLaw
    recovery: Recovery

    def survival(self, duty):
        """Share of the A, B1 and B2 shift left after the relaxation phase of one period."""
        _duty(duty)
        if duty == 1:
            return 1.0
        relaxed = (1 - duty) * self.recovery.period / self.recovery.tau
        return math.exp(-relaxed ** self.recovery.beta)

    def stress(self, vgs, temp, seconds, toxe):
        """Shift in V after seconds of DC stress at |Vgs| vgs (V), temp (C) and oxide thickness toxe (m)."""
        kt = BOLTZMANN * (temp + KELVIN)
        field_mv_cm = vgs / toxe / 1e8
        field_v_nm = vgs / (toxe * 1e9)
        try:
            terms = (self.type_a.at(seconds, field_v_nm, kt), self.type_b1.at(seconds, field_mv_cm, kt),
                     self.type_b2.at(seconds, field_mv_cm, kt), self.type_c.at(seconds, field_mv_cm, kt))
        except OverflowError:
            terms = (math.inf,)
        if not all(math.isfinite(term) for term in terms):
            raise CheckError(f"{self.path}: the model gives a shift that is not a finite number at |Vgs| "
                             f"{vgs:g} V, {temp:g} C, {seconds:g} s")
        return Shift(*(term * 1e-3 for term in terms))

    def shift(self, vgs, temp, seconds, duty, toxe):
        """Shift in V after seconds at stress duty duty; zero at duty 0."""
        _stress(vgs, temp, seconds, duty, toxe)
        if duty == 0:
            return Shift(0.0, 0.0, 0.0, 0.0)
        stressed = self.stress(vgs, temp, duty * seconds, toxe)
        survival = self.survival(duty)
        return Shift(stressed.a * survival, stressed.b1 * survival, stressed.b2 * survival, stressed.c)


def check_supply(shift, vdd, where):
    """A shift above the supply is a model error, and ngspice would abort on it with a time step too small."""
    if shift.total > vdd:
        raise CheckError(f"{where}: computed shift {shift.total * 1e3:.4f} mV is above VDD {vdd:g} V")


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def _name(text):
    return [part.strip().strip("\"'") for part in text.split(".")]


def line_of(text, table, key=None):
    """Line of a table's header, or of a key inside it; None when the file has neither."""
    inside, head = None, None
    for number, line in enumerate(text.splitlines(), start=1):
        header = TOML_HEADER.match(line)
        if header:
            name = _name(header.group(2))
            if name == [table]:
                if key is None:
                    return number
                inside, head = True, number
            elif key is not None and name == [table, key]:
                return number
            else:
                inside = False
            continue

        # Keys of the table, or a top-level key of its name ahead of the first header
        found = TOML_KEY.match(line)
        if not found:
            continue
        if inside and key in found.groups():
            return number
        if inside is None and table in found.groups():
            if key is None:
                return number
            head = head or number
    return head


def _where(path, text, table, key=None):
    line = line_of(text, table, key)
    return f"{path}:{line}" if line else str(path)


def _parameter(path, text, table, key, entry, unit):
    where = _where(path, text, table, key)
    if not isinstance(entry, dict) or set(entry) - set(FIELDS):
        extra = sorted(set(entry) - set(FIELDS)) if isinstance(entry, dict) else []
        named = f" (unknown key '{extra[0]}')" if extra else ""
        raise InputError(f"{where}: {table}.{key} must be an inline table of value, unit and source{named}")
    for field in FIELDS:
        if field not in entry:
            raise InputError(f"{where}: {table}.{key} has no {field}")

    # Source
    source = entry["source"]
    if not isinstance(source, str) or not source.strip():
        raise InputError(f"{where}: {table}.{key} has an empty source")
    if source != "assumption" and not DOCUMENT_SOURCE.match(source):
        raise InputError(f"{where}: {table}.{key} source must be 'assumption' or a document title and its "
                         f"section ('Title, Section IV-A'), not '{source}'")

    # Unit
    given = entry["unit"]
    if not isinstance(given, str) or given not in UNITS:
        raise InputError(f"{where}: {table}.{key} has the unknown unit {given!r} (known: {', '.join(UNITS)})")
    if given != unit:
        raise InputError(f"{where}: {table}.{key} takes the unit {unit}, not {given}")

    # Value
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {table}.{key} value must be a finite number, not {value!r}")
    if key in POSITIVE and not value > 0:
        raise InputError(f"{where}: {table}.{key} must be above 0, not {value:g}")
    if key in NOT_NEGATIVE and value < 0:
        raise InputError(f"{where}: {table}.{key} must not be negative, not {value:g}")
    return float(value)


def load(path):
    """A checked NBTI model file."""
    path = Path(path)
    data = read_toml(path, "model file")
    text = read_text(path)
    for table in data:
        if table not in TABLES:
            raise InputError(f"{_where(path, text, table)}: unknown table '{table}' (the file takes: "
                             f"{', '.join(f'[{name}]' for name in TABLES)})")

    # Tables
    values = {}
    for table, units in TABLES.items():
        if table not in data:
            raise InputError(f"{path}: no [{table}] table")
        entries = data[table]
        if not isinstance(entries, dict):
            raise InputError(f"{_where(path, text, table)}: {table} must be a [{table}] table")
        for key in entries:
            if key not in units:
                raise InputError(f"{_where(path, text, table, key)}: unknown key '{key}' in [{table}] "
                                 f"(it takes: {', '.join(units)})")
        for key in units:
            if key not in entries:
                raise InputError(f"{_where(path, text, table)}: [{table}] has no {key}")
        values[table] = {key: _parameter(path, text, table, key, entries[key], unit) for key, unit in units.items()}

    # The relaxation energy divides, so every quadrature node of it must be above zero
    type_a = OxideTraps(**values["type_a"])
    lowest = type_a.grid()[1].min()
    if not lowest > 0:
        raise InputError(f"{_where(path, text, 'type_a', 'relaxation_sigma')}: the lowest quadrature node of the "
                         f"relaxation energy is {lowest:.4g} eV, not above 0 (lower relaxation_sigma or raise "
                         f"relaxation_mean)")
    return Model(path, type_a, PowerLaw(**values["type_b1"]), PowerLaw(**values["type_b2"]),
                 PowerLaw(**values["type_c"]), Recovery(**values["recovery"]))
