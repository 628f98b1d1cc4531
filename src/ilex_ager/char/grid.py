# ==============================================================================
# grid.py: index grids, refinement and the grids file
# ==============================================================================

from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from ilex_ager.errors import InputError, read_entries
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.writer import write_text

# Half the sign-off bound between grid points (5% or 2 ps)
HALF_BOUND_FRACTION = 0.025
HALF_BOUND_PS       = 1.0
MAX_ROUNDS          = 2
MAX_ADDED_PER_AXIS  = 6
POINT_DIGITS        = 7


VERDICTS   = ("pass", "miss")
TABLE_KEYS = ("cell", "output", "related_pin", "index_1", "index_2", "added_1", "added_2", "verdict",
              "worst_ps", "worst_pct", "worst_ratio")


@dataclass
class Grid:
    index_1: list
    index_2: list
    added_1: int = 0
    added_2: int = 0
    verdict: str = "pass"
    worst_ps: float = 0.0
    worst_pct: float = 0.0
    worst_ratio: float = 0.0

    def shape(self):
        return len(self.index_1), len(self.index_2)


@dataclass
class Miss:
    table: str
    position: tuple
    simulated: float
    interpolated: float
    bound: float

    @property
    def error(self):
        return abs(self.simulated - self.interpolated)


@dataclass
class Review:
    misses: list = field(default_factory=list)
    insert_1: dict = field(default_factory=dict)
    insert_2: dict = field(default_factory=dict)
    worst_ratio: float = 0.0
    worst: Miss = None


# ------------------------------------------------------------------------------
# Doubled grid: every edge midpoint and cell centre
# ------------------------------------------------------------------------------

def midpoint(low, high):
    """Middle of an interval, rounded so that the grid and the Liberty read short."""
    middle = float(f"{(low + high) / 2:.{POINT_DIGITS}g}")
    if not low < middle < high:
        raise InputError(f"interval {low!r} to {high!r} is too narrow to halve at {POINT_DIGITS} digits")
    return middle


def doubled(axis):
    axis = [float(value) for value in axis]
    result = []
    for low, high in zip(axis, axis[1:]):
        result += [low, midpoint(low, high)]
    return result + [axis[-1]]


def coarse(values):
    return values[::2, ::2]


def half_bound(value, time_unit_ps):
    """Half the sign-off bound at one value, in library time units."""
    return max(HALF_BOUND_FRACTION * abs(value), HALF_BOUND_PS / time_unit_ps)


def review(grid, fine_tables, time_unit_ps):
    """Compare each midpoint and centre of a doubled-grid run with the bilinear value."""
    index_1 = np.asarray(grid.index_1, float)
    index_2 = np.asarray(grid.index_2, float)
    fine_1 = doubled(grid.index_1)
    fine_2 = doubled(grid.index_2)
    result = Review()
    for name, fine in fine_tables.items():
        fine = np.asarray(fine, float)
        if fine.shape != (len(fine_1), len(fine_2)):
            raise InputError(f"{name}: doubled-grid table has shape {fine.shape}, "
                             f"expected {(len(fine_1), len(fine_2))}")
        table = coarse(fine)
        for row, slew in enumerate(fine_1):
            for column, load in enumerate(fine_2):
                if row % 2 == 0 and column % 2 == 0:
                    continue
                simulated = fine[row, column]
                estimate = interpolate(index_1, index_2, table, slew, load)
                bound = half_bound(simulated, time_unit_ps)
                error = abs(simulated - estimate)
                miss = Miss(name, (row, column), simulated, estimate, bound)
                if error / bound > result.worst_ratio:
                    result.worst_ratio = error / bound
                    result.worst = miss
                if error <= bound:
                    continue
                result.misses.append(miss)
                if row % 2 == 1:
                    interval = row // 2
                    result.insert_1[interval] = max(result.insert_1.get(interval, 0.0), error / bound)
                if column % 2 == 1:
                    interval = column // 2
                    result.insert_2[interval] = max(result.insert_2.get(interval, 0.0), error / bound)
    return result


def beyond_bound(result):
    """Worst miss of the whole sign-off bound (twice the half bound), or None."""
    worst = None
    for miss in result.misses:
        if miss.error <= 2 * miss.bound:
            continue
        if worst is None or miss.error / miss.bound > worst.error / worst.bound:
            worst = miss
    return worst


def _insert(axis, intervals, room):
    """Add the midpoints of the worst intervals, at most `room` of them."""
    chosen = sorted(intervals, key=lambda interval: (-intervals[interval], interval))[:max(room, 0)]
    points = list(axis)
    for interval in chosen:
        points.append(midpoint(axis[interval], axis[interval + 1]))
    return sorted(points), len(chosen)


def judged(grid, result, time_unit_ps):
    """Grid with the verdict and the worst error of its last doubled-grid run."""
    worst = result.worst
    verdict = "miss" if beyond_bound(result) is not None else "pass"
    if worst is None:
        return Grid(grid.index_1, grid.index_2, grid.added_1, grid.added_2, verdict)
    percent = 100 * worst.error / abs(worst.simulated) if worst.simulated else float("inf")
    return Grid(grid.index_1, grid.index_2, grid.added_1, grid.added_2, verdict,
                worst.error * time_unit_ps, percent, result.worst_ratio)


def refined(grid, result):
    """Grid with the midpoints that the review asks for, within the cap per axis."""
    index_1, count_1 = _insert(grid.index_1, result.insert_1, MAX_ADDED_PER_AXIS - grid.added_1)
    index_2, count_2 = _insert(grid.index_2, result.insert_2, MAX_ADDED_PER_AXIS - grid.added_2)
    return Grid(index_1, index_2, grid.added_1 + count_1, grid.added_2 + count_2)


# ------------------------------------------------------------------------------
# Grids file
# ------------------------------------------------------------------------------

def table_key(cell, output, pin):
    return f"{cell}/{output}/{pin}"


def packaged(corner_name):
    """Committed grids file of a corner, installed with the package."""
    return Path(str(resources.files("ilex_ager").joinpath("grids", f"{corner_name}.toml")))


def read_grids(path):
    grids = {}
    for entry, where in read_entries(path, "grids file", "table", TABLE_KEYS):
        try:
            key = table_key(entry["cell"], entry["output"], entry["related_pin"])
        except KeyError as error:
            raise InputError(f"{where}: table without {error.args[0]}") from None
        try:
            grid = Grid([float(value) for value in entry["index_1"]],
                        [float(value) for value in entry["index_2"]],
                        int(entry["added_1"]), int(entry["added_2"]), str(entry["verdict"]),
                        float(entry["worst_ps"]), float(entry["worst_pct"]), float(entry["worst_ratio"]))
        except KeyError as error:
            raise InputError(f"{where}: table {key} has no {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise InputError(f"{where}: table {key} has a bad value ({error})") from None
        if grid.verdict not in VERDICTS:
            raise InputError(f"{where}: table {key} has verdict '{grid.verdict}', not pass or miss")
        for axis in (grid.index_1, grid.index_2):
            if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
                raise InputError(f"{where}: table {key} has an axis that is not strictly increasing")
        if key in grids:
            raise InputError(f"{where}: table {key} is given twice")
        grids[key] = grid
    return grids


def format_grids(name, corner_name, grids):
    lines = [
        "# " + "=" * 78,
        f"# {name}: refined index grids of corner {corner_name}",
        "# " + "=" * 78,
        "",
        f"# Generated by `make grids CORNER={corner_name}`, which runs ilex-ager char --refine.",
        "# Rerun it to change this file. Each table gives the largest error between points",
        "# of its last doubled-grid run (every edge midpoint and cell centre), in ps, as a share",
        "# of the simulated value and as a share of half the sign-off bound. A table whose",
        "# error passes the whole bound has verdict miss, and char leaves its cell out.",
    ]
    for key in sorted(grids):
        cell, output, pin = key.split("/")
        grid = grids[key]
        lines += [
            "",
            "[[table]]",
            f'cell        = "{cell}"',
            f'output      = "{output}"',
            f'related_pin = "{pin}"',
            f"index_1     = [{', '.join(repr(value) for value in grid.index_1)}]",
            f"index_2     = [{', '.join(repr(value) for value in grid.index_2)}]",
            f"added_1     = {grid.added_1}",
            f"added_2     = {grid.added_2}",
            f'verdict     = "{grid.verdict}"',
            f"worst_ps    = {grid.worst_ps:.3f}",
            f"worst_pct   = {grid.worst_pct:.3f}",
            f"worst_ratio = {grid.worst_ratio:.3f}",
        ]
    return "\n".join(lines) + "\n"


def write_grids(path, corner_name, grids):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, format_grids(path.name, corner_name, grids))
