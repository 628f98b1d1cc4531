# ==============================================================================
# test_liberty_parser.py: Liberty parsing, cell selection and syntax errors
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ilex_ager import kit
from ilex_ager.errors import InputError
from ilex_ager.liberty import Attribute, Group, Item, parse_library, parse_text

CASES     = Path(__file__).parent / "cases" / "liberty"
TINY      = CASES / "tiny.lib"
FOUR_AXIS = CASES / "four_axis.lib"
INVERTER  = "sky130_fd_sc_hd__clkinv_8"


def shipped_path():
    return kit.shipped_liberty(kit.corner("tt_1v80_25C"))


@pytest.fixture(scope="module")
def tiny():
    return parse_library(TINY)


# ------------------------------------------------------------------------------
# Shipped library
# ------------------------------------------------------------------------------

def test_shipped_header_and_one_cell():
    library = parse_library(shipped_path(), cells=[INVERTER])

    assert library.names == ["sky130_fd_sc_hd__tt_025C_1v80"]
    assert library.attribute("time_unit") == "1ns"
    assert library.attribute("delay_model") == "table_lookup"
    assert library.complex("capacitive_load_unit") == [Item("1", "number"), Item("pf", "string")]
    assert float(library.attribute("nom_voltage")) == 1.8
    assert library.group("operating_conditions", "tt_025C_1v80") is not None
    assert library.group("lu_table_template", "del_1_7_7").complex("index_1").shape == (7,)

    assert [cell.names[0] for cell in library.groups("cell")] == [INVERTER]
    cell = library.group("cell", INVERTER)
    assert cell.group("pin", "A").attribute("direction") == "input"
    output = cell.group("pin", "Y")
    assert output.attribute("direction") == "output"
    assert output.attribute("function") == "(!A)"
    arc = output.groups("timing")[0]
    assert arc.group("cell_rise", "del_1_7_7").complex("values").shape == (7, 7)


def test_shipped_unknown_cell_is_named():
    with pytest.raises(InputError, match="no cell named sky130_fd_sc_hd__nocell_1"):
        parse_library(shipped_path(), cells=[INVERTER, "sky130_fd_sc_hd__nocell_1"])


# ------------------------------------------------------------------------------
# Small case file
# ------------------------------------------------------------------------------

def test_attribute_kinds(tiny):
    kinds = {s.name: s.kind for s in tiny.statements if isinstance(s, Attribute)}
    assert kinds["time_unit"] == "string"
    assert kinds["revision"] == "number"
    assert kinds["default_wire_load_mode"] == "word"
    assert kinds["simulation"] == "word"
    assert float(tiny.attribute("revision")) == -0.5e-3

    pin = tiny.group("cell", "tiny_inv").group("pin", "Y")
    function = [s for s in pin.statements if isinstance(s, Attribute) and s.name == "power_down_function"]
    assert (function[0].kind, function[0].value) == ("expression", "(!VPWR + VGND)")


def test_defines_and_user_groups(tiny):
    assert [item.text for item in tiny.complexes("define")[0].values] == ["cell_kind", "cell", "string"]
    assert tiny.complex("define_group") == [Item("corner_note", "word"), Item("library", "word")]
    assert tiny.group("corner_note", "typical").attribute("note") == "a user group from define_group"
    assert len(tiny.complexes("voltage_map")) == 2


def test_table_shapes(tiny):
    pin = tiny.group("cell", "tiny_inv").group("pin", "Y")
    rise = pin.groups("timing")[0].group("cell_rise", "delay_2x3")
    assert rise.complex("values").shape == (2, 3)
    assert rise.complex("values")[1, 2] == 0.311

    # no indices in the group: the rows give the shape
    fall = pin.groups("timing")[0].group("cell_fall", "delay_2x3")
    assert fall.complex("values").shape == (2, 3)

    power = pin.groups("internal_power")[0]
    assert power.group("rise_power", "scalar").complex("values").shape == (1,)
    assert np.array_equal(power.group("fall_power", "power_1d").complex("values"),
                          [0.0012, 0.0015, -2.5e-4])

    cube = tiny.group("cell", "tiny_latch").group("pin", "Q").groups("timing")[0].groups()[0]
    assert cube.complex("values").shape == (2, 2, 2)
    assert cube.complex("values")[1, 0, 1] == 6.0


def test_four_axis_vectors():
    library = parse_library(FOUR_AXIS)
    assert library.group("lu_table_template", "ccsn_pnlh").attribute("variable_4") == "time"

    stage = library.group("cell", "noisy_inv").group("pin", "Y").groups("timing")[0].group("ccsn_first_stage")
    assert stage.group("dc_current", "ccsn_dc").complex("values").shape == (3, 2)
    assert stage.group("output_voltage_fall").group("vector", "ccsn_ovrf").complex("values").shape == (1, 1, 5)

    first, second = stage.group("propagated_noise_high").groups("vector")
    assert first.complex("index_4").shape == (4,)
    values = first.complex("values")
    assert values.shape == (2, 1, 3, 4)
    assert values[0, 0, 0, 0] == 1.1
    assert values[0, 0, 1, 2] == 1.22
    assert values[1, 0, 0, 3] == 2.13
    assert values[1, 0, 2, 3] == 2.33
    assert len(np.unique(values)) == values.size
    assert second.complex("values").shape == (1, 1, 1, 5)
    assert second.complex("values")[0, 0, 0, 3] == 1.41


def test_group_lines():
    library = parse_library(FOUR_AXIS)
    cell = library.group("cell", "noisy_inv")
    assert (library.line, cell.line, cell.group("pin", "A").line) == (6, 26, 73)
    assert parse_library(FOUR_AXIS, cells=["noisy_inv"]).group("cell", "noisy_inv").line == 26
    assert parse_library(TINY, cells=["tiny_latch"]).group("cell", "tiny_latch").line == 84

    # lines are where a group came from, not part of its contents
    assert cell.copy().line == 26
    moved = parse_text("\n\n" + FOUR_AXIS.read_text())
    assert moved.group("cell", "noisy_inv").line == 28
    assert moved == library
    assert Group.new("cell", ["built"]).line is None


def test_selected_cells_only(tiny):
    library = parse_library(TINY, cells=["tiny_latch"])
    assert [cell.names for cell in library.groups("cell")] == [["tiny_latch"]]
    assert library.group("cell", "tiny_latch") == tiny.group("cell", "tiny_latch")
    assert library.attribute("nom_voltage") == "1.8"


def test_header_only():
    library = parse_library(TINY, cells=[])
    assert library.groups("cell") == []
    assert library.group("lu_table_template", "delay_2x3") is not None


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, cell, position, words", [
    ("unclosed.lib",             "open_cell",     "9:1",  "expected '}' to close library(broken)"),
    ("bad_table_number.lib",     "bad_table",     "8:35", "found '2..5'"),
    ("bad_attribute_number.lib", "bad_attribute", "5:27", "found '1.2.3'"),
    ("short_row.lib",            "short_row",     "9:29", "row has 2 numbers, the indices call for 3"),
    ("four_axis_short_row.lib",  "short_vector",  "15:33", "row has 3 numbers, the indices call for 4"),
    ("extra_row.lib",            "extra_row",     "8:21", "values has 3 rows, the indices call for 2"),
    ("empty.lib",                "any_cell",      "1:1",  "expected a library group, found end of file"),
    ("no_library.lib",           "lonely",        "2:1",  "expected a library group, found cell(lonely)"),
])
def test_garbled_file_fails_with_position(name, cell, position, words):
    path = CASES / name
    for cells in (None, [cell]):
        with pytest.raises(InputError) as caught:
            parse_library(path, cells=cells)
        message = str(caught.value)
        assert message.startswith(f"{path}:{position}: "), message
        assert words in message


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        parse_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, message", [
    ("library (a) { x : 1.2 3 ; }",           "t.lib:1:23: expected ';', found '3'"),
    ("library (a) { pin (b) { direction input ; } }", "t.lib:1:35: expected '(' or ':', found 'input'"),
    ('library (a) { x : "open }',              "t.lib:1:19: expected a quoted string or a value, "
                                               "found a string with no closing quote"),
    ("library (a) { }\nlibrary (b) { }",      "t.lib:2:1: expected end of file, found 'library'"),
    ("library (a) { w (1e, 2) ; }",           "t.lib:1:18: expected a number, found '1e'"),
    ("/* nothing */\n",                       "t.lib:2:1: expected a library group, found end of file"),
    ('library (a) { v (x) { index_2 ("1") ; values ("1") ; } }',
                                              "t.lib:1:39: a table with index_2 needs index_1"),
    ('library (a) { v (x) { index_1 ("1") ; index_2 ("1") ; index_4 ("1, 2") ; values ("1, 2") ; } }',
                                              "t.lib:1:74: a table with index_4 needs index_1, index_2 and index_3"),
])
def test_syntax_error_messages(text, message):
    with pytest.raises(InputError) as caught:
        parse_text(text, "t.lib")
    assert str(caught.value) == message


def test_missing_semicolons_and_continuations():
    library = parse_text('library (a) {\n  x (1, 2)\n  y : 3\n  z : "p" \\\n  ;\n}\n')
    assert library.complex("x") == [Item("1", "number"), Item("2", "number")]
    assert library.attribute("y") == "3"
    assert library.attribute("z") == "p"


def test_unrecognised_outline_falls_back_to_full_parse(tmp_path):
    # the comment between the cell head and its brace hides the head from the splitter
    path = tmp_path / "commented.lib"
    path.write_text("library (a) {\n"
                    "    cell (one) /* first */ { area : 1 ; }\n"
                    "    cell (two) { area : 2 ; }\n"
                    "}\n")
    library = parse_library(path, cells=["two"])
    assert [cell.names for cell in library.groups("cell")] == [["two"]]
    with pytest.raises(InputError, match="no cell named three"):
        parse_library(path, cells=["three"])
