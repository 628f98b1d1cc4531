# ==============================================================================
# test_liberty_interpolate.py: bilinear lookup and linear extrapolation
# ==============================================================================

import pytest

from ilex_ager.errors import InputError
from ilex_ager.liberty.interpolate import interpolate

# Corners 1, 4, 6 and 13 all differ, and no interval is a plane
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 4.0]
VALUES  = [[1.0, 2.0,  4.0],
           [3.0, 5.0,  9.0],
           [6.0, 7.0, 13.0]]


def test_off_the_grid_in_both_axes():
    # fractions 0.25 and 0.25 over corners 1, 3 (along index_1), 2, 5
    # 0.5625*1 + 0.1875*3 + 0.1875*2 + 0.0625*5 = 1.8125
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.25, 0.5) == pytest.approx(1.8125, abs=1e-12)


def test_in_the_last_interval():
    # fractions 0.75 and 0.5 over corners 5, 7 (along index_1), 9, 13
    # 0.125*5 + 0.375*7 + 0.125*9 + 0.375*13 = 9.25
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.5, 3.0) == pytest.approx(9.25, abs=1e-12)


def test_above_the_grid_extrapolates_from_last_interval():
    # fractions 1.5 and 1.5 over corners 5, 7, 9, 13
    # 0.25*5 - 0.75*7 - 0.75*9 + 2.25*13 = 18.5
    assert interpolate(INDEX_1, INDEX_2, VALUES, 4.0, 5.0) == pytest.approx(18.5, abs=1e-12)


def test_below_the_grid_extrapolates_from_first_interval():
    # fractions -1 and -1 over corners 1, 3, 2, 5
    # 4*1 - 2*3 - 2*2 + 1*5 = -1
    assert interpolate(INDEX_1, INDEX_2, VALUES, -1.0, -2.0) == pytest.approx(-1.0, abs=1e-12)


def test_grid_point_and_corner():
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 2.0) == 5.0
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 4.0) == 13.0


def test_one_dimensional_table():
    values = [2.0, 4.0, 10.0]
    assert interpolate(INDEX_1, None, values, 0.5) == pytest.approx(3.0, abs=1e-12)
    assert interpolate(INDEX_1, None, values, 2.0) == pytest.approx(7.0, abs=1e-12)
    assert interpolate(INDEX_1, None, values, 5.0) == pytest.approx(16.0, abs=1e-12)
    assert interpolate(INDEX_1, None, values, -1.0) == pytest.approx(0.0, abs=1e-12)


def test_single_point_axis_is_constant_along_it():
    assert interpolate([0.5], [0.0, 2.0], [[1.0, 5.0]], 9.0, 1.0) == pytest.approx(3.0, abs=1e-12)
    assert interpolate([0.5], None, [7.0], -3.0) == 7.0


@pytest.mark.parametrize("index_1, values", [
    ([0.0, 1.0], [[1.0, 2.0, 4.0]]),
    ([1.0, 0.0, 3.0], VALUES),
    ([], []),
])
def test_bad_table_fails(index_1, values):
    with pytest.raises(InputError):
        interpolate(index_1, INDEX_2, values, 0.5, 0.5)
