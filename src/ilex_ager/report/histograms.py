# ==============================================================================
# histograms.py: kit-error histograms per arc class
# ==============================================================================

import csv
import io
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from ilex_ager.errors import InputError, read_text
from ilex_ager.options import ArgumentError, Parser, counted, parsed

GENERATOR = "src/ilex_ager/report/histograms.py"
CLASSES   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LEFT_OUT  = ("rise_constraint", "fall_constraint")
COLUMNS   = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Figure layout
FIGURE_SIZE = (6.4, 4.0)
DPI         = 150
BIN_WIDTH   = 2
BIN_LIMIT   = 50


class Point(NamedTuple):
    table: str
    own: float
    kit: float


# ------------------------------------------------------------------------------
# Reading and medians
# ------------------------------------------------------------------------------

def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {column} is not a finite number: {text!r}")
    return value


def read_reference(path, left_out=None, cell=None):
    """Points of a sign-off reference CSV, every arc class present, of one cell when it is named.

    Rows of constraint classes are counted into left_out, a dict by class, and not read.
    """
    path = Path(path)
    text = read_text(path)
    if not text.strip():
        raise InputError(f"{path}: empty file")

    reader = csv.reader(io.StringIO(text, newline=""))
    header = [name.strip() for name in next(reader)]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise InputError(f"{path}:1: no column {', '.join(missing)} in the header")
    position = {name: header.index(name) for name in COLUMNS}

    points = []
    for fields in reader:
        if not fields:
            continue
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields, the header has {len(header)}")
        if cell is not None and fields[position["cell"]].strip() != cell:
            continue
        table = fields[position["table"]].strip()
        if table in LEFT_OUT:
            if left_out is not None:
                left_out[table] = left_out.get(table, 0) + 1
            continue
        if table not in CLASSES:
            raise InputError(f"{where}: unknown arc class {table!r} (known: {', '.join(CLASSES)})")
        own = _number(fields[position["own_ps"]].strip(), "own_ps", where)
        kit = _number(fields[position["kit_ps"]].strip(), "kit_ps", where)
        if kit == 0:
            raise InputError(f"{where}: kit_ps is 0, so the point has no relative error")
        points.append(Point(table, own, kit))

    if not points:
        raise InputError(f"{path}: no rows of cell {cell}" if cell else f"{path}: no rows below the header")
    present = {point.table for point in points}
    for table in CLASSES:
        if table not in present:
            raise InputError(f"{path}: no rows of arc class {table}")
    return points


def signed_errors(points, classes=CLASSES):
    """Signed error in % of every point, (own - kit) / |kit|, per arc class in file order.

    The kit ships negative delays at slow slews and small loads (a21oi_2 B1 to Y), so the
    error is taken over the kit value's size and keeps the sign of own - kit.
    """
    errors = {table: [] for table in classes}
    for point in points:
        errors[point.table].append((point.own - point.kit) / abs(point.kit) * 100)
    return errors


def median_absolute(values):
    """Median of the absolute values."""
    if not values:
        raise ValueError("median of no values")
    ordered = sorted(abs(value) for value in values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


# ------------------------------------------------------------------------------
# Plotting
# ------------------------------------------------------------------------------

def outside(values):
    """Counts of errors below and above the drawn range."""
    return (sum(value < -BIN_LIMIT for value in values), sum(value > BIN_LIMIT for value in values))


def plot(errors, corner, folder, csv_name, run, classes=CLASSES, generator=GENERATOR, cell=None):
    """One histogram PNG per arc class in folder, of one cell when it is named; returns the paths
    written."""
    try:
        from matplotlib import style
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError:
        raise InputError("matplotlib is not installed (pip install -e '.[figures]')") from None

    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise InputError(f"{folder}: cannot make the folder ({error.strerror})") from None

    edges = [-BIN_LIMIT + BIN_WIDTH * step for step in range(2 * BIN_LIMIT // BIN_WIDTH + 1)]
    written = []
    for table in classes:
        values = errors[table]
        below, above = outside(values)

        # Default style, so that a local matplotlibrc cannot change the file
        with style.context("default"):
            figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
            FigureCanvasAgg(figure)
            axes = figure.add_axes((0.11, 0.18, 0.85, 0.70))
            axes.hist(values, bins=edges, color="tab:blue", edgecolor="white", linewidth=0.5)
            axes.axvline(0, color="0.3", linewidth=0.8)
            axes.set_xlim(-BIN_LIMIT, BIN_LIMIT)
            axes.set_xlabel("signed error (own - kit) / |kit| (%)")
            axes.set_ylabel("points")
            axes.set_title(f"{corner}{' ' + cell if cell else ''} {table}: median |error| "
                           f"{median_absolute(values):.2f} % over {counted(len(values), 'point')}", fontsize=8 if cell else 10)

            # Points beyond the axis are counted, not drawn
            notes = []
            if below:
                notes.append(f"{below} points below -{BIN_LIMIT} %")
            if above:
                notes.append(f"{above} points above +{BIN_LIMIT} %")
            if notes:
                axes.text(0.98, 0.95, "\n".join(notes), transform=axes.transAxes,
                          ha="right", va="top", fontsize=8, color="0.3")

            figure.text(0.01, 0.015, f"{generator} on {csv_name}, run {run}", fontsize=6, color="0.4")

            path = folder / f"kit_error.{corner}.{cell + '.' if cell else ''}{table}.png"
            try:
                figure.savefig(path, dpi=DPI, metadata={"Software": None})
            except OSError as error:
                raise InputError(f"{path}: cannot write ({error.strerror})") from None
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = Parser(
        prog="python -m ilex_ager.report.histograms",
        description="Histograms of the signed kit error per arc class.")
    parser.add_argument("reference", metavar="CSV", help="sign-off reference CSV")
    parser.add_argument("--corner", required=True, metavar="CORNER", help="corner of the CSV")
    parser.add_argument("-o", "--output", required=True, metavar="FOLDER", help="folder for the PNG files")
    parser.add_argument("--run", required=True, metavar="TEXT", help="the run that made the CSV")
    parser.add_argument("--cell", metavar="CELL", help="the rows of this cell only")
    return parser


def check_corner(reference, corner):
    """Refuse a reference CSV whose name gives another corner."""
    named = re.fullmatch(r"reference\.(.+)\.csv", Path(reference).name)
    if named and named.group(1) != corner:
        raise InputError(f"{reference}: is the reference CSV of corner {named.group(1)}, not {corner}")


def histograms(reference, corner, output, run, cell=None):
    if not corner or "/" in corner or corner.startswith("."):
        raise InputError(f"corner is not a plain name: {corner!r}")
    if not run.strip():
        raise InputError("--run is empty, give the run that made the CSV")
    check_corner(reference, corner)

    if cell is not None and (not cell or "/" in cell or cell.startswith(".")):
        raise InputError(f"cell is not a plain name: {cell!r}")

    left_out = {}
    errors = signed_errors(read_reference(reference, left_out, cell))
    plot(errors, corner, output, Path(reference).name, run, cell=cell)

    for table in CLASSES:
        values = errors[table]
        print(f"{table} median {median_absolute(values):.2f} % over {counted(len(values), 'point')}")
    pooled = [value for table in CLASSES for value in errors[table]]
    print(f"all median {median_absolute(pooled):.2f} % over {counted(len(pooled), 'point')}")
    for table, count in sorted(left_out.items()):
        print(f"{table} left out, {count} rows: these histograms hold delays and slews")
    return 0


def main(argv=None):
    arguments = parsed(_parser(), argv)
    if arguments is None:
        return ArgumentError.exit_code
    try:
        return histograms(arguments.reference, arguments.corner, arguments.output, arguments.run, arguments.cell)
    except InputError as error:
        print(f"histograms: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
