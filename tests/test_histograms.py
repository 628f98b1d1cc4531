# ==============================================================================
# test_histograms.py: kit-error medians, refusals and PNG files
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from ilex_ager.errors import InputError
from ilex_ager.report.histograms import (CLASSES, main, median_absolute, outside, read_reference,
                                         signed_errors)

CASES = Path(__file__).parent / "cases" / "report"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# Signed errors of small.csv in file order, (own - kit) / kit in %
# cell_rise        (80 - 100) / 100 = -20, (95 - 100) / 100 = -5, (110 - 100) / 100 = +10
# cell_fall        (260 - 200) / 200 = +30, (49 - 50) / 50 = -2, (40 - 50) / 50 = -20
# rise_transition  (101 - 100) / 100 = +1, (150 - 200) / 200 = -25, (56 - 50) / 50 = +12,
#                  (92 - 100) / 100 = -8
# fall_transition  (115 - 100) / 100 = +15, (97 - 100) / 100 = -3, (240 - 200) / 200 = +20,
#                  (45 - 50) / 50 = -10
SIGNED = {
    "cell_rise":       [-20, -5, 10],
    "cell_fall":       [30, -2, -20],
    "rise_transition": [1, -25, 12, -8],
    "fall_transition": [15, -3, 20, -10],
}

# Medians of the absolute errors, sorted first
MEDIANS = {
    "cell_rise":       10,      # 5, 10, 20
    "cell_fall":       20,      # 2, 20, 30
    "rise_transition": 10,      # 1, 8, 12, 25, so (8 + 12) / 2
    "fall_transition": 12.5,    # 3, 10, 15, 20, so (10 + 15) / 2
}

# 1 2 3 5 8 10 10 12 15 20 20 20 25 30, so (10 + 12) / 2
MEDIAN_ALL = 11


# ------------------------------------------------------------------------------
# Signs and medians
# ------------------------------------------------------------------------------

def test_own_above_kit_is_positive_and_below_is_negative():
    errors = signed_errors(read_reference(CASES / "small.csv"))
    for table in CLASSES:
        assert errors[table] == pytest.approx(SIGNED[table])
    assert errors["cell_rise"][0] < 0
    assert errors["cell_rise"][2] > 0


# The middle row of every class in either file is not the median, nor are the
# two middle rows of the even classes.
@pytest.mark.parametrize("name", ["small.csv", "reversed.csv"])
def test_median_of_each_class(name):
    errors = signed_errors(read_reference(CASES / name))
    for table in CLASSES:
        assert median_absolute(errors[table]) == pytest.approx(MEDIANS[table]), table


def test_median_of_plain_values():
    assert median_absolute([10, -20, 5]) == 10
    assert median_absolute([-20, 5, 10]) == 10
    assert median_absolute([-8, 1, 12, -25]) == 10
    assert median_absolute([12, -25, -8, 1]) == 10


def test_median_of_no_values_fails():
    with pytest.raises(ValueError):
        median_absolute([])


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="absent.csv: no such file"):
        read_reference(tmp_path / "absent.csv")


@pytest.mark.parametrize("name, message", [
    ("no_kit_column.csv", r"no_kit_column.csv:1: no column kit_ps"),
    ("own_abc.csv",       r"own_abc.csv:3: own_ps is not a number: 'abc'"),
    ("kit_nan.csv",       r"kit_nan.csv:3: kit_ps is not a finite number: 'nan'"),
    ("kit_zero.csv",      r"kit_zero.csv:3: kit_ps is 0,"),
    ("short_row.csv",     r"short_row.csv:3: 6 fields, the header has 7"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(InputError, match=message):
        read_reference(CASES / name)


def test_negative_kit_value_keeps_the_sign_of_own_minus_kit():
    # own 80 ps against kit -15 ps: (80 + 15) / 15 = +633.3 %; own -20 against -15: -5 / 15 = -33.3 %
    errors = signed_errors(read_reference(CASES / "kit_negative.csv"))
    assert errors["cell_fall"] == pytest.approx([633.3333333, -33.3333333])


def test_class_without_rows():
    with pytest.raises(InputError, match="no_fall_transition.csv: no rows of arc class fall_transition"):
        read_reference(CASES / "no_fall_transition.csv")


def test_empty_file():
    assert (CASES / "empty.csv").stat().st_size == 0
    with pytest.raises(InputError, match="empty.csv: empty file"):
        read_reference(CASES / "empty.csv")


def test_refusal_exits_2_with_message(tmp_path):
    output = tmp_path / "figures"
    result = subprocess.run(
        [sys.executable, "-m", "ilex_ager.report.histograms", str(CASES / "own_abc.csv"),
         "--corner", "tt_1v80_25C", "-o", str(output), "--run", "test"],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 2
    assert result.stderr.startswith("histograms: ")
    assert "own_abc.csv:3: own_ps is not a number" in result.stderr
    assert result.stdout == ""
    assert not output.exists()


# ------------------------------------------------------------------------------
# PNG files
# ------------------------------------------------------------------------------

def _generate(folder):
    return main([str(CASES / "small.csv"), "--corner", "tt_1v80_25C", "-o", str(folder), "--run", "test"])


def test_four_png_files_and_printed_medians(tmp_path, capsys):
    assert _generate(tmp_path) == 0
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == sorted(f"kit_error.tt_1v80_25C.{table}.png" for table in CLASSES)
    for name in names:
        assert (tmp_path / name).read_bytes().startswith(PNG_SIGNATURE), name

    assert capsys.readouterr().out.splitlines() == [
        "cell_rise median 10.00 % over 3 points",
        "cell_fall median 20.00 % over 3 points",
        "rise_transition median 10.00 % over 4 points",
        "fall_transition median 12.50 % over 4 points",
        f"all median {MEDIAN_ALL:.2f} % over 14 points",
    ]


def test_png_files_repeat_byte_for_byte(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    assert _generate(first) == 0
    assert _generate(second) == 0
    for path in first.iterdir():
        assert path.read_bytes() == (second / path.name).read_bytes(), path.name


# ------------------------------------------------------------------------------
# Constraint rows, corner and drawn range
# ------------------------------------------------------------------------------

def test_constraint_rows_are_counted_and_left_out(tmp_path, capsys):
    left_out = {}
    points = read_reference(CASES / "constraints.csv", left_out)
    assert sorted(point.table for point in points) == sorted(CLASSES)
    assert left_out == {"rise_constraint": 2, "fall_constraint": 1}
    assert main([str(CASES / "constraints.csv"), "--corner", "tt_1v80_25C", "-o", str(tmp_path),
                 "--run", "test"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == ["fall_constraint left out, 1 rows: these histograms hold delays and slews",
                            "rise_constraint left out, 2 rows: these histograms hold delays and slews"]


def test_corner_other_than_the_file_name_gives(tmp_path, capsys):
    reference = tmp_path / "reference.tt_1v80_25C.csv"
    reference.write_text((CASES / "small.csv").read_text())
    assert main([str(reference), "--corner", "nokit_corner", "-o", str(tmp_path / "figures"),
                 "--run", "test"]) == 2
    assert "is the reference CSV of corner tt_1v80_25C, not nokit_corner" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_points_just_past_the_drawn_range_are_counted():
    assert outside([-50.0, 50.0, 0.0]) == (0, 0)
    assert outside([-50.01, 50.01, 50.02, 0.0]) == (1, 2)
    assert outside([50.02, -50.01, 50.01]) == (1, 2)


# ------------------------------------------------------------------------------
# One cell of the file
# ------------------------------------------------------------------------------

def test_one_cell_keeps_its_rows_only():
    errors = signed_errors(read_reference(CASES / "two_cells.csv", cell="tiny_buf"))
    assert errors == {"cell_rise": [pytest.approx(30.0), pytest.approx(0.0)], "cell_fall": [pytest.approx(50.0)],
                      "rise_transition": [pytest.approx(-40.0)], "fall_transition": [pytest.approx(100.0)]}
    errors = signed_errors(read_reference(CASES / "two_cells.csv", cell="tiny_inv"))
    assert errors == {"cell_rise": [pytest.approx(10.0)], "cell_fall": [pytest.approx(-10.0)],
                      "rise_transition": [pytest.approx(5.0)], "fall_transition": [pytest.approx(0.0)]}


def test_one_cell_names_its_files_and_medians(tmp_path, capsys):
    assert main([str(CASES / "two_cells.csv"), "--corner", "tt_1v80_25C", "-o", str(tmp_path), "--run", "test",
                 "--cell", "tiny_inv"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        f"kit_error.tt_1v80_25C.tiny_inv.{table}.png" for table in CLASSES)
    assert capsys.readouterr().out.splitlines()[:4] == [
        "cell_rise median 10.00 % over 1 point", "cell_fall median 10.00 % over 1 point",
        "rise_transition median 5.00 % over 1 point", "fall_transition median 0.00 % over 1 point"]


@pytest.mark.parametrize("cell, message", [
    ("nokit_cell", "two_cells.csv: no rows of cell nokit_cell"),
    ("", "cell is not a plain name: ''"),
    ("../tiny_inv", "cell is not a plain name"),
])
def test_cell_without_rows_or_not_a_name_exits_2(tmp_path, capsys, cell, message):
    assert main([str(CASES / "two_cells.csv"), "--corner", "tt_1v80_25C", "-o", str(tmp_path / "figures"),
                 "--run", "test", "--cell", cell]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()
