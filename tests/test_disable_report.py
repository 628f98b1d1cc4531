# ==============================================================================
# test_disable_report.py: kit error of three_state_disable tables
# ==============================================================================

from pathlib import Path

import pytest

from ilex_ager import kit
from ilex_ager.errors import InputError
from ilex_ager.report import disable
from ilex_ager.report.histograms import Point, median_absolute

CASES   = Path(__file__).parent / "cases" / "report"
OWN     = CASES / "disable_own.lib"
KIT     = CASES / "disable_kit.lib"
ROOT    = Path(__file__).parent.parent
EBUFN   = ROOT / "libraries" / "tt_1v80_25C" / "sky130_fd_sc_hd__ebufn_4.lib"


def test_own_table_read_between_its_points_at_the_kit_points():
    points = disable.disable_points(OWN, KIT)
    # Bilinear values: the own grid's centre, then 0.8 of the way in slew and half way in load
    assert [(point.table, round(point.own, 9), point.kit) for point in points] == [
        ("disable_cell_rise", 27.5, 25.0), ("disable_cell_rise", 35.0, 40.0),
        ("disable_cell_fall", -18.5, -20.0), ("disable_cell_fall", -31.4, -10.0)]


def test_errors_keep_their_sign_over_the_kit_size():
    errors = disable.disable_errors(disable.disable_points(OWN, KIT))
    assert errors["disable_cell_rise"] == pytest.approx([10.0, -12.5])
    assert errors["disable_cell_fall"] == pytest.approx([7.5, -214.0])


@pytest.mark.parametrize("values", [[7.5, -214.0], [-214.0, 7.5]])
def test_worst_is_the_largest_size_in_both_orders(values):
    assert max(values, key=abs) == -214.0
    assert median_absolute(values) == pytest.approx(110.75)


def test_kit_value_of_zero_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT.read_text().replace('values ("-0.0200", "-0.0100")', 'values ("-0.0200", "0.0")'))
    with pytest.raises(InputError, match="is 0 at 0.802, 0.051"):
        disable.disable_points(OWN, path)


@pytest.mark.parametrize("old, new, where, message", [
    ("timing_type : three_state_disable ;", "timing_type : three_state_enable ;", "kit",
     "no three_state_disable group for made_up_ebuf/Z/EN_B"),
    ("timing_type : three_state_disable ;", "timing_type : three_state_enable ;", "own", "no three_state_disable group"),
    ('index_2 ("0.051") ;', "", "kit", "values has 2 rows, the indices call for 1"),
    ('values ("0.0250", "0.0400") ;', 'values ("0.0250", "x") ;', "kit", "kit.lib:19"),
])
def test_missing_or_garbled_input_fails(old, new, where, message, tmp_path):
    own, shipped = tmp_path / "own.lib", tmp_path / "kit.lib"
    own.write_text(OWN.read_text().replace(old, new) if where == "own" else OWN.read_text())
    shipped.write_text(KIT.read_text().replace(old, new, 1) if where == "kit" else KIT.read_text())
    with pytest.raises(InputError, match=message):
        disable.disable_points(own, shipped)


def test_missing_library_fails(tmp_path):
    with pytest.raises(InputError):
        disable.disable_points(tmp_path / "none.lib", KIT)


def test_committed_ebufn_against_the_kit_grid():
    points = disable.disable_points(EBUFN, kit.shipped_liberty(kit.corner("tt_1v80_25C")))
    counts = {name: sum(point.table == name for point in points) for name in disable.CLASSES_DISABLE}
    assert counts == {"disable_cell_rise": 49, "disable_cell_fall": 49}
    assert all(isinstance(point, Point) for point in points)


def test_report_writes_one_histogram_per_disable_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(disable.kit, "shipped_liberty", lambda corner: KIT)
    assert disable.main([str(OWN), "--corner", "tt_1v80_25C", "-o", str(tmp_path), "--run", "a test"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "kit_error.tt_1v80_25C.disable_cell_fall.png", "kit_error.tt_1v80_25C.disable_cell_rise.png"]
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["disable_cell_rise median 11.25 % over 2 points, worst -12.50 %",
                       "disable_cell_fall median 110.75 % over 2 points, worst -214.00 %"]


def test_empty_run_is_refused(tmp_path, capsys):
    assert disable.main([str(OWN), "--corner", "tt_1v80_25C", "-o", str(tmp_path), "--run", " "]) == 2
    assert "--run is empty" in capsys.readouterr().err
