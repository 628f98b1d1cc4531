# ==============================================================================
# test_char_library.py: slew limits of written cells and headers
# ==============================================================================

import pytest

from ilex_ager import kit
from ilex_ager.char.library import Arc, Cell, Pin, cell_group, header
from ilex_ager.kit.header import Header
from ilex_ager.liberty import Attribute, format_group, merge, parse_library, parse_text

CORNER = kit.corner("tt_1v80_25C")
FACTS  = Header(time_text="1ns", voltage_text="1V", current_text="1mA", resistance_text="1kohm",
                leakage_text="1nW", capacitance_text=("1.0", "pf"), time_unit=1e-9, capacitance_unit=1e-12,
                input_threshold={"rise": 50.0, "fall": 50.0}, output_threshold={"rise": 50.0, "fall": 50.0},
                slew_lower={"rise": 20.0, "fall": 20.0}, slew_upper={"rise": 80.0, "fall": 80.0},
                slew_derate=1.0)


def arc(related_pin, slews):
    tables = {name: [[0.1] * 2] * len(slews)
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return Arc(related_pin, "negative_unate", slews, [0.005, 0.05], tables)


def nand(first_slews, second_slews):
    """Two-input cell whose arcs from A and B end at the given slews."""
    inputs = [Pin(name, "input", rise_capacitance=0.002, fall_capacitance=0.0022) for name in ("A", "B")]
    output = Pin("Y", "output", function="!(A&B)", arcs=[arc("A", first_slews), arc("B", second_slews)])
    return Cell("nand", 3.75, [*inputs, output])


def max_transitions(group):
    return {pin.names[0]: pin.attribute("max_transition") for pin in group.groups("pin")}


# ------------------------------------------------------------------------------
# max_transition of input pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first_slews, second_slews", [([0.05, 1.2], [0.05, 0.5]), ([0.05, 0.5], [0.05, 1.2])])
def test_every_input_carries_the_largest_slew_of_its_cell(first_slews, second_slews):
    cell = nand(first_slews, second_slews)
    assert cell.largest_slew() == 1.2
    assert max_transitions(cell_group(cell)) == {"A": "1.2", "B": "1.2", "Y": None}


def test_largest_slew_across_output_pins():
    cell = nand([0.05, 0.5], [0.05, 0.5])
    cell.pins.append(Pin("X", "output", function="A&B", arcs=[arc("A", [0.01, 0.8])]))
    assert max_transitions(cell_group(cell))["B"] == "0.8"


def test_cell_without_arcs_has_no_max_transition():
    cell = nand([0.05], [0.05])
    cell.pins[-1].arcs = []
    assert cell.largest_slew() is None
    assert max_transitions(cell_group(cell)) == {"A": None, "B": None, "Y": None}


# ------------------------------------------------------------------------------
# default_max_transition of the header
# ------------------------------------------------------------------------------

def test_header_carries_default_max_transition():
    library = header("one", CORNER, FACTS, {"delay_2x2"}, "made here", 1.2)
    assert library.attribute("default_max_transition") == "1.2"
    names = [statement.name for statement in library.statements if isinstance(statement, Attribute)]
    assert names.index("default_max_transition") == names.index("default_operating_conditions") + 1
    assert parse_text(format_group(library)) == library

    assert header("one", CORNER, FACTS, {"delay_2x2"}, "made here").attribute("default_max_transition") is None


@pytest.mark.parametrize("larger", [0, 1])
def test_merged_per_cell_files_keep_the_least_limit(larger):
    libraries = []
    for position, name in enumerate(("nand_a", "nand_b")):
        cell = nand([0.05, 1.2 if position == larger else 0.5], [0.05, 0.5])
        cell.name = name
        library = header("one", CORNER, FACTS, {"delay_2x2"}, "made here", cell.largest_slew())
        library.add(cell_group(cell))
        libraries.append(library)
    assert [library.attribute("default_max_transition") for library in libraries] == \
        (["1.2", "0.5"] if larger == 0 else ["0.5", "1.2"])
    assert merge(libraries).attribute("default_max_transition") == "0.5"


def test_char_writes_the_limits(small_char):
    for path in sorted(small_char.glob("*.lib")):
        library = parse_library(path)
        (cell,) = library.groups("cell")
        slews = [value for pin in cell.groups("pin") for timing in pin.groups("timing")
                 for table in timing.groups() for value in table.complex("index_1")]
        inputs = [pin for pin in cell.groups("pin") if pin.attribute("direction") == "input"]
        assert slews and inputs
        assert float(library.attribute("default_max_transition")) == max(slews), path.name
        assert all(float(pin.attribute("max_transition")) == max(slews) for pin in inputs), path.name
