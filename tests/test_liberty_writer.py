# ==============================================================================
# test_liberty_writer.py: write and read back, model equality and differences
# ==============================================================================

import os
from pathlib import Path

import numpy as np
import pytest

from ilex_ager import kit
from ilex_ager.errors import InputError
from ilex_ager.liberty import (Attribute, Complex, Group, Item, compare, format_group,
                               parse_library, parse_text, write_file)

CASES     = Path(__file__).parent / "cases" / "liberty"
TINY      = CASES / "tiny.lib"
FOUR_AXIS = CASES / "four_axis.lib"
CELLS     = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__dfrtp_1"]
CCSNOISE  = ["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]


def shipped_path():
    return kit.shipped_liberty(kit.corner("tt_1v80_25C"))


def tables(group):
    """Every table array under a group, depth first."""
    found = [statement.values for statement in group.statements
             if isinstance(statement, Complex) and statement.is_table]
    for child in group.groups():
        found.extend(tables(child))
    return found


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_round_trip_small_case(tmp_path):
    library = parse_library(TINY)
    written = write_file(library, tmp_path / "tiny_out.lib")
    again = parse_library(written)
    assert compare(library, again) == []
    assert library == again


def test_round_trip_shipped_cells():
    library = parse_library(shipped_path(), cells=CELLS)
    assert [cell.names[0] for cell in library.groups("cell")] == CELLS
    again = parse_text(format_group(library))
    assert compare(library, again) == []


def test_round_trip_four_axis_case():
    library = parse_library(FOUR_AXIS)
    again = parse_text(format_group(library))
    assert compare(library, again) == []

    first, second = tables(library), tables(again)
    assert [array.shape for array in first] == [array.shape for array in second]
    assert (2, 1, 3, 4) in [array.shape for array in first]
    assert all(np.array_equal(left, right) for left, right in zip(first, second))


# Each file is about 70 MB; its round trip takes 40 to 50 s and about 0.5 GB
@pytest.mark.parametrize("name", CCSNOISE)
def test_round_trip_shipped_ccsnoise(tmp_path, name):
    library = parse_library(kit.pdk_root() / "libs.ref" / kit.LIBRARY / "lib" / name)
    again = parse_library(write_file(library, tmp_path / name))
    assert compare(library, again) == []
    assert any(array.ndim == 4 for array in tables(library))


def test_write_replaces_file_in_place(tmp_path):
    target = tmp_path / "out.lib"
    target.write_text("old text\n")
    write_file(parse_library(TINY, cells=["tiny_inv"]), target)
    assert target.read_text().startswith('library ("tiny_tt") {\n    define (cell_kind, cell, string) ;\n')
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.lib"]


def test_write_to_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="cannot write"):
        write_file(parse_library(TINY, cells=[]), tmp_path / "absent" / "out.lib")


def test_write_to_folder_fails(tmp_path):
    target = tmp_path / "merged"
    target.mkdir()
    (target / "kept.lib").write_text("library (kept) { }\n")
    with pytest.raises(InputError) as caught:
        write_file(parse_library(TINY, cells=[]), target)
    assert str(caught.value) == f"{target}: is a folder, give a file name to write"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["merged"]
    assert sorted(path.name for path in target.iterdir()) == ["kept.lib"]


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o077, 0o600)])
def test_written_mode_follows_umask(tmp_path, umask, mode):
    library = parse_library(TINY, cells=[])
    previous = os.umask(umask)
    try:
        written = write_file(library, tmp_path / "out.lib")
    finally:
        os.umask(previous)
    assert written.stat().st_mode & 0o777 == mode


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_layout_of_built_library():
    table = Group.new("cell_rise", ["delay_2x2"], [
        Complex.table("index_1", [0.01, 0.1]),
        Complex.table("index_2", [0.001, 0.01]),
        Complex.table("values", [[0.1, 0.2], [0.30000000000000004, 1e-05]]),
    ])
    timing = Group.new("timing", [], [Attribute.string("related_pin", "A"), table])
    library = Group.new("library", ["built"], [
        Attribute.string("time_unit", "1ns"),
        Attribute.number("nom_voltage", 1.8),
        Attribute.number("bit_width", 4),
        Attribute.word("default_wire_load_mode", "top"),
        Attribute.expression("power_down_function", "(!VPWR  +  VGND)"),
        Complex.of("capacitive_load_unit", 1.0, "pf"),
        Group.new("cell", ["one"], [Group.new("pin", ["Y"], [timing])]),
    ])

    assert format_group(library) == (
        'library ("built") {\n'
        '    time_unit : "1ns" ;\n'
        '    nom_voltage : 1.8 ;\n'
        '    bit_width : 4 ;\n'
        '    default_wire_load_mode : top ;\n'
        '    power_down_function : (!VPWR + VGND) ;\n'
        '    capacitive_load_unit (1.0, "pf") ;\n'
        '    cell ("one") {\n'
        '        pin ("Y") {\n'
        '            timing () {\n'
        '                related_pin : "A" ;\n'
        '                cell_rise ("delay_2x2") {\n'
        '                    index_1 ("0.01, 0.1") ;\n'
        '                    index_2 ("0.001, 0.01") ;\n'
        '                    values ("0.1, 0.2", \\\n'
        '                        "0.30000000000000004, 1e-05") ;\n'
        '                }\n'
        '            }\n'
        '        }\n'
        '    }\n'
        '}\n')
    assert parse_text(format_group(library)) == library


# ------------------------------------------------------------------------------
# Equality and differences
# ------------------------------------------------------------------------------

def test_numbers_compare_as_floats():
    first = parse_text("library (a) { x : 1.0000 ; y (2, \"pf\") ; }")
    second = parse_text("library (a) { x : 1 ; y (2.0e0, \"pf\") ; }")
    assert first == second
    assert parse_text('library (a) { x : "1.0" ; }') != parse_text('library (a) { x : "1" ; }')


def test_table_difference_names_its_path():
    library = parse_library(TINY)
    changed = parse_library(TINY)
    timing = changed.group("cell", "tiny_inv").group("pin", "Y").groups("timing")[0]
    values = timing.group("cell_rise", "delay_2x3").complex("values")
    values[1, 2] = 0.312

    assert compare(library, changed) == [
        "library(tiny_tt)/cell(tiny_inv)/pin(Y)/timing()/cell_rise(delay_2x3): "
        "values differ at [1, 2]: 0.311 != 0.312"]
    assert compare(changed, library)[0].endswith("values differ at [1, 2]: 0.312 != 0.311")
    assert library != changed


def test_attribute_and_group_differences():
    first = parse_text("library (a) { x : 1 ; cell (c) { area : 2 ; } cell (d) { } }")
    second = parse_text("library (a) { x : 1.5 ; z : top ; cell (d) { } cell (c) { area : 2 ; } }")
    assert compare(first, second) == [
        "library(a): x number '1' != number '1.5'",
        "library(a): z only in the second",
        "library(a): child groups are in a different order",
    ]


def test_set_attribute_replaces_in_place():
    library = parse_library(TINY, cells=[])
    position = [s.name for s in library.statements if not isinstance(s, Group)].index("nom_voltage")
    library.set_attribute("nom_voltage", 1.62)
    names = [s.name for s in library.statements if not isinstance(s, Group)]
    assert names.index("nom_voltage") == position
    assert library.attribute("nom_voltage") == "1.62"
    library.set_attribute("note", "added")
    assert library.statements[-1] == Attribute.string("note", "added")
    assert np.array_equal(Complex.table("values", 0.5).values, [0.5])
    assert Complex.of("voltage_map", "VPWR", 1.8).values == [Item("VPWR"), Item("1.8", "number")]
