# ==============================================================================
# test_liberty_merge.py: merging libraries that share units and conditions
# ==============================================================================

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
    with pytest.raises(InputError, match="tiny_inv .*worse arc .* not built yet"):
        merge([inverter(), latch(), inverter()])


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
    with pytest.raises(InputError, match=r"lu_table_template\(delay_2x3\) of .* differs"):
        merge([inverter(), second])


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
