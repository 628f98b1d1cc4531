# ==============================================================================
# header.py: facts read from the shipped Liberty of a corner
# ==============================================================================

import re
from dataclasses import dataclass, field

from ilex_ager.errors import InputError
from ilex_ager.liberty.parser import parse_library

TIME_UNITS        = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
DIRECTIONS        = ("rise", "fall")
STATE_GROUPS      = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


@dataclass
class Header:
    time_text:          str
    voltage_text:       str
    current_text:       str
    resistance_text:    str
    leakage_text:       str
    capacitance_text:   tuple
    time_unit:          float
    capacitance_unit:   float
    input_threshold:    dict
    output_threshold:   dict
    slew_lower:         dict
    slew_upper:         dict
    slew_derate:        float


@dataclass
class CellFacts:
    name:        str
    inputs:      list
    outputs:     dict
    three_state: dict = field(default_factory=dict)
    grids:       dict = field(default_factory=dict)
    sequential:  str = ""
    capacitance: dict = field(default_factory=dict)


def _required(group, name):
    value = group.attribute(name)
    if value is None:
        raise InputError(f"shipped Liberty has no {name} in {group.label()}")
    return value


def _number(group, name):
    try:
        return float(_required(group, name))
    except ValueError:
        raise InputError(f"shipped Liberty: {name} is not a number") from None


def read_header(library):
    time_text = _required(library, "time_unit")
    if time_text not in TIME_UNITS:
        raise InputError(f"shipped Liberty: unknown time_unit {time_text}")
    capacitance = library.complex("capacitive_load_unit")
    if not capacitance or len(capacitance) != 2:
        raise InputError("shipped Liberty has no capacitive_load_unit")
    scale = float(capacitance[0].text)
    unit = capacitance[1].text.lower()
    if unit not in CAPACITANCE_UNITS:
        raise InputError(f"shipped Liberty: unknown capacitance unit {unit}")

    def pair(prefix):
        return {direction: _number(library, f"{prefix}_{direction}") for direction in DIRECTIONS}

    return Header(
        time_text=time_text,
        voltage_text=_required(library, "voltage_unit"),
        current_text=_required(library, "current_unit"),
        resistance_text=_required(library, "pulling_resistance_unit"),
        leakage_text=_required(library, "leakage_power_unit"),
        capacitance_text=(capacitance[0].text, capacitance[1].text),
        time_unit=TIME_UNITS[time_text],
        capacitance_unit=scale * CAPACITANCE_UNITS[unit],
        input_threshold=pair("input_threshold_pct"),
        output_threshold=pair("output_threshold_pct"),
        slew_lower=pair("slew_lower_threshold_pct"),
        slew_upper=pair("slew_upper_threshold_pct"),
        slew_derate=_number(library, "slew_derate_from_library"),
    )


def read_cell(library, name):
    """Pins, functions, the index grid of each timing arc and the capacitance of a three-state
    output, never a table value."""
    cell = library.group("cell", name)
    if cell is None:
        raise InputError(f"unknown cell '{name}' in the shipped Liberty")
    facts = CellFacts(name, [], {})

    # Sequential cells stop here, before their pins are read as combinational ones
    for kind in STATE_GROUPS:
        for group in cell.groups(kind):
            facts.sequential = group.label()
            return facts

    for pin in cell.groups("pin"):
        pin_name = pin.names[0]
        direction = pin.attribute("direction")
        if direction == "input":
            facts.inputs.append(pin_name)
            continue
        if direction not in ("output", "inout"):
            raise InputError(f"{name}/{pin_name}: unknown direction {direction}")
        function = pin.attribute("function")
        if function is None:
            raise InputError(f"{name}/{pin_name}: output without a function")
        facts.outputs[pin_name] = function
        if pin.attribute("three_state") is not None:
            facts.three_state[pin_name] = pin.attribute("three_state")

            # Only to take the pin out of the shipped load index, which counts it
            facts.capacitance[pin_name] = _number(pin, "capacitance")
        for timing in pin.groups("timing"):
            related = timing.attribute("related_pin")
            table = timing.group("cell_rise", None) or _first_table(timing)
            if related is None or table is None:
                raise InputError(f"{name}/{pin_name}: timing group without related_pin or table")
            index_1 = table.complex("index_1")
            index_2 = table.complex("index_2")
            if index_1 is None or index_2 is None:
                raise InputError(f"{name}/{pin_name}/{related}: table without two indices")
            for related_name in re.split(r"\s+", related.strip()):
                facts.grids.setdefault((pin_name, related_name),
                                       ([float(value) for value in index_1],
                                        [float(value) for value in index_2]))
    if not facts.inputs or not facts.outputs:
        raise InputError(f"{name}: shipped Liberty gives no inputs or no outputs")
    return facts


def _first_table(timing):
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for group in timing.groups(kind):
            return group
    return None


def read_shipped(path, cells):
    library = parse_library(path, cells=cells)
    return read_header(library), {name: read_cell(library, name) for name in cells}
