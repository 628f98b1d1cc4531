# ==============================================================================
# test_liberty_merge.py: merging libraries that share units and conditions
# ==============================================================================

import re
from pathlib import Path

import pytest

from ilex_ager.errors import InputError
from ilex_ager.liberty import (Attribute, Complex, Group, compare, format_group, merge, parse_library,
                               parse_text)
from ilex_ager.liberty.edit import header

TINY = Path(__file__).parent / "cases" / "liberty" / "tiny.lib"


def inverter():
    return parse_library(TINY, cells=["tiny_inv"])


def latch():
    return parse_library(TINY, cells=["tiny_latch"])


def head_line(path, type, name):
    """Line of a group head in a Liberty file."""
    head = re.compile(rf'\s*{type}\s*\(\s*"?{name}"?\s*\)')
    return next(number for number, line in enumerate(path.read_text().splitlines(), start=1)
                if head.match(line))


def test_different_cells_merge():
    first, second = inverter(), latch()
    merged = merge([first, second])
    assert [cell.names[0] for cell in merged.groups("cell")] == ["tiny_inv", "tiny_latch"]
    assert compare(merged, parse_library(TINY)) == []
    assert parse_text(format_group(merged)) == merged

    # inputs are left as they were
    assert [cell.names[0] for cell in first.groups("cell")] == ["tiny_inv"]


def test_merge_from_paths(tmp_path):
    path = tmp_path / "latch.lib"
    path.write_text(format_group(latch()))
    merged = merge([inverter(), path])
    assert [cell.names[0] for cell in merged.groups("cell")] == ["tiny_inv", "tiny_latch"]


@pytest.mark.parametrize("swap", [False, True])
def test_differing_unit_fails(swap):
    first, second = inverter(), latch()
    second.set_attribute("time_unit", "1ps")
    inputs = [second, first] if swap else [first, second]
    with pytest.raises(InputError, match='disagree on time_unit: .* has "1(n|p)s", .* has "1(n|p)s"'):
        merge(inputs)


def test_differing_capacitance_unit_fails():
    second = latch()
    second.remove(second.complexes("capacitive_load_unit")[0])
    second.add(Complex.of("capacitive_load_unit", 1.0, "ff"))
    expected = r'disagree on capacitive_load_unit: .* has \(1.0, "pf"\), .* has \(1.0, "ff"\)'
    with pytest.raises(InputError, match=expected):
        merge([inverter(), second])


def test_missing_threshold_fails():
    second = latch()
    second.remove([s for s in second.statements if getattr(s, "name", "") == "slew_derate_from_library"][0])
    with pytest.raises(InputError, match="slew_derate_from_library: .* has nothing"):
        merge([inverter(), second])


def test_differing_operating_conditions_fail():
    second = latch()
    second.group("operating_conditions", "tt_25").set_attribute("temperature", 26.0)
    with pytest.raises(InputError, match=r"operating_conditions\(tt_25\)"):
        merge([inverter(), second])


def test_repeated_cell_fails():
    with pytest.raises(InputError) as caught:
        merge([inverter(), latch(), inverter()])
    assert str(caught.value) == ("cell tiny_inv is in both library(tiny_tt) (input 1) and library(tiny_tt) "
                                 "(input 3); choosing the worse arc of a repeated cell is not built yet")


@pytest.mark.parametrize("swap", [False, True])
def test_repeated_cell_names_files_and_lines(tmp_path, swap):
    written = tmp_path / "inv.lib"
    written.write_text(format_group(inverter()))
    lines = [head_line(path, "cell", "tiny_inv") for path in (TINY, written)]
    assert lines[0] != lines[1]
    places = [f"{TINY}:{lines[0]}", f"{written}:{lines[1]}"]

    inputs = [str(TINY), str(written)]
    if swap:
        inputs.reverse()
        places.reverse()
    with pytest.raises(InputError) as caught:
        merge(inputs)
    assert str(caught.value).startswith(f"cell tiny_inv is in both {places[0]} and {places[1]}; ")


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        merge([inverter(), tmp_path / "absent.lib"])


def test_nothing_to_merge_fails():
    with pytest.raises(InputError, match="no libraries"):
        merge([])


def test_templates_are_united_by_name():
    second = latch()
    extra = Group.new("lu_table_template", ["delay_3x1"], [
        Attribute.word("variable_1", "input_net_transition"),
        Complex.table("index_1", [1.0, 2.0, 3.0]),
    ])
    second.statements.insert(second.statements.index(second.groups("lu_table_template")[0]) + 1, extra)
    merged = merge([inverter(), second])
    assert [t.names[0] for t in merged.groups("lu_table_template")] == ["delay_2x3", "delay_3x1"]
    assert merged.groups("lu_table_template")[1] == extra

    # same name, other indices
    second.group("lu_table_template", "delay_2x3").set_attribute("variable_1", "constrained_pin_transition",
                                                                  kind="word")
    with pytest.raises(InputError, match=r"lu_table_template\(delay_2x3\) of library\(tiny_tt\) \(input 2\) "
                                         r"differs from the one of library\(tiny_tt\) \(input 1\): "):
        merge([inverter(), second])


def test_differing_template_names_files_and_lines(tmp_path):
    second = latch()
    second.group("lu_table_template", "delay_2x3").set_attribute("variable_1", "constrained_pin_transition",
                                                                  kind="word")
    written = tmp_path / "latch.lib"
    written.write_text(format_group(second))
    lines = [head_line(path, "lu_table_template", "delay_2x3") for path in (TINY, written)]
    with pytest.raises(InputError) as caught:
        merge([TINY, written])
    assert str(caught.value).startswith(f"lu_table_template(delay_2x3) of {written}:{lines[1]} differs from "
                                        f"the one of {TINY}:{lines[0]}: ")


def test_header_drops_cells():
    library = parse_library(TINY)
    assert header(library).groups("cell") == []
    assert len(library.groups("cell")) == 2


def test_differing_comments_are_joined():
    first, second = inverter(), latch()
    first.set_attribute("comment", "run one")
    second.set_attribute("comment", "run two")
    assert merge([first, second]).attribute("comment") == "run one; run two"

    second.set_attribute("comment", "run one")
    assert merge([first, second]).attribute("comment") == "run one"


# ------------------------------------------------------------------------------
# default_max_transition
# ------------------------------------------------------------------------------

def given(library, value):
    """A library giving default_max_transition ahead of its groups, complex for a value in brackets."""
    statement = f"default_max_transition {'' if value.startswith('(') else ': '}{value} ;"
    text = format_group(library).replace("    operating_conditions", f"    {statement}\n    operating_conditions", 1)
    return parse_text(text)


def simple_names(library):
    return [statement.name for statement in library.statements if isinstance(statement, Attribute)]


@pytest.mark.parametrize("values", [("1.5", "0.75"), ("0.75", "1.5")])
def test_least_max_transition_is_kept(values):
    first, second = given(inverter(), values[0]), given(latch(), values[1])
    merged = merge([first, second])
    assert merged.attribute("default_max_transition") == "0.75"
    assert simple_names(merged) == simple_names(first)
    assert parse_text(format_group(merged)) == merged


@pytest.mark.parametrize("missing", [0, 1])
def test_input_without_max_transition_takes_no_part(missing):
    inputs = [inverter(), given(latch(), "0.75")]
    if missing:
        inputs.reverse()
    merged = merge(inputs)
    assert merged.attribute("default_max_transition") == "0.75"

    # A value the first header lacks goes after its last simple attribute
    names = simple_names(merged)
    assert names.index("default_max_transition") == names.index("revision") + 1


def test_no_max_transition_leaves_it_out():
    assert merge([inverter(), latch()]).attribute("default_max_transition") is None


def test_smallest_max_transition_above_0_is_taken():
    merged = merge([given(inverter(), "1e-6"), latch()])
    assert merged.attribute("default_max_transition") == "1e-6"


@pytest.mark.parametrize("value", ["fast", '"1.5"', "0", "-0.5", "(1.5)"])
@pytest.mark.parametrize("position", [1, 2])
def test_garbled_max_transition_fails(value, position):
    inputs = [given(inverter(), "1.5"), given(latch(), "1.5")]
    inputs[position - 1] = given(inverter() if position == 1 else latch(), value)
    with pytest.raises(InputError) as caught:
        merge(inputs)
    assert str(caught.value) == (f"library(tiny_tt) (input {position}): default_max_transition is {value}, "
                                 "not a number above 0")


@pytest.mark.parametrize("value, shown", [("1e400", "1e400 (overflows to inf as a float)"),
                                          ("-1e400", "-1e400 (overflows to -inf as a float)"),
                                          ("1e-400", "1e-400 (underflows to 0 as a float)")])
def test_max_transition_beyond_a_float_is_shown_as_written(value, shown):
    with pytest.raises(InputError) as caught:
        merge([given(inverter(), "1.5"), given(latch(), value)])
    assert str(caught.value) == f"library(tiny_tt) (input 2): default_max_transition is {shown}, not a number above 0"


def test_repeated_max_transition_fails(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(format_group(given(given(inverter(), "1.5"), "0.75")))
    with pytest.raises(InputError) as caught:
        merge([latch(), path])
    assert str(caught.value) == f"{path}: default_max_transition is given 2 times"
