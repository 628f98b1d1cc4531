# ==============================================================================
# disable.py: kit error of three_state_disable tables
# ==============================================================================

import sys
from pathlib import Path

from ilex_ager import kit
from ilex_ager.errors import InputError
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.parser import parse_library
from ilex_ager.options import ArgumentError, Parser, counted, parsed
from ilex_ager.report.histograms import (CLASSES, Point, check_corner, median_absolute, plot, read_reference,
                                        signed_errors)

GENERATOR       = "src/ilex_ager/report/disable.py"
TABLES          = ("cell_rise", "cell_fall")
CLASSES_DISABLE = tuple(f"disable_{table}" for table in TABLES)
DISABLE         = "three_state_disable"


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def _table(timing, name, where):
    group = [table for table in timing.groups(name) if table.complex("index_1") is not None]
    if len(group) != 1:
        raise InputError(f"{where}: {len(group)} {name} tables on a grid, expected one")
    table = group[0]
    if table.complex("index_2") is None or table.complex("values") is None:
        raise InputError(f"{where}: {name} has no index_2 or no values")
    return table.complex("index_1"), table.complex("index_2"), table.complex("values")


def _disable_groups(library, where):
    """three_state_disable timing groups by (cell, pin, related pin)."""
    found = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                if timing.attribute("timing_type") != DISABLE:
                    continue
                key = (cell.names[0], pin.names[0], timing.attribute("related_pin"))
                if key in found:
                    raise InputError(f"{where}: two {DISABLE} groups for {'/'.join(key)}")
                found[key] = timing
    return found


def disable_points(own_path, kit_path):
    """Own and kit value in ps at every kit grid point of every disable table of the own library.

    The own table is read bilinearly at the kit's points, so it needs no shared grid.
    """
    own_library = parse_library(own_path)
    own = _disable_groups(own_library, own_path)
    if not own:
        raise InputError(f"{own_path}: no {DISABLE} group")
    kit_library = parse_library(kit_path, cells=sorted({cell for cell, _, _ in own}))
    shipped = _disable_groups(kit_library, kit_path)

    points = []
    for key, timing in own.items():
        where = "/".join(key)
        if key not in shipped:
            raise InputError(f"{kit_path}: no {DISABLE} group for {where}")
        for name in TABLES:
            own_1, own_2, own_values = _table(timing, name, f"{own_path}: {where}")
            kit_1, kit_2, kit_values = _table(shipped[key], name, f"{kit_path}: {where}")
            for row, slew in enumerate(kit_1):
                for column, load in enumerate(kit_2):
                    value = interpolate(own_1, own_2, own_values, slew, load)
                    reference = float(kit_values[row, column])
                    if reference == 0:
                        raise InputError(f"{kit_path}: {where} {name} is 0 at {slew:g}, {load:g}, "
                                         f"so the point has no relative error")
                    points.append(Point(f"disable_{name}", value * 1e3, reference * 1e3))
    return points


def disable_errors(points):
    """Signed error in % per disable class, (own - kit) / |kit|."""
    return signed_errors(points, CLASSES_DISABLE)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = Parser(
        prog="python -m ilex_ager.report.disable",
        description="Kit error of the three_state_disable tables of a library.")
    parser.add_argument("library", metavar="LIB", help="own Liberty file holding three_state_disable groups")
    parser.add_argument("--corner", required=True, metavar="CORNER", help="corner of the library")
    parser.add_argument("-o", "--output", required=True, metavar="FOLDER", help="folder for the PNG files")
    parser.add_argument("--run", required=True, metavar="TEXT", help="the run that made the library")
    parser.add_argument("--reference", metavar="CSV",
                        help="sign-off reference CSV of the same corner, pooled with the disable points")
    return parser


def report(library, corner, output, run, reference=None):
    if not run.strip():
        raise InputError("--run is empty, give the run that made the library")
    errors = disable_errors(disable_points(library, kit.shipped_liberty(kit.corner(corner))))
    if reference is not None:
        check_corner(reference, corner)
    referenced = [] if reference is None else [
        value for values in signed_errors(read_reference(reference)).values() for value in values]

    plot(errors, corner, output, Path(library).name, run, classes=CLASSES_DISABLE, generator=GENERATOR)
    for name in CLASSES_DISABLE:
        values = errors[name]
        worst = max(values, key=abs)
        print(f"{name} median {median_absolute(values):.2f} % over {counted(len(values), 'point')}, "
              f"worst {worst:+.2f} %")
    if reference is not None:
        pooled = referenced + [value for values in errors.values() for value in values]
        print(f"all median with the disable tables {median_absolute(pooled):.2f} % over "
              f"{counted(len(pooled), 'point')} ({len(referenced)} from {Path(reference).name}, "
              f"classes {', '.join(CLASSES)})")
    return 0


def main(argv=None):
    arguments = parsed(_parser(), argv)
    if arguments is None:
        return ArgumentError.exit_code
    try:
        return report(arguments.library, arguments.corner, arguments.output, arguments.run, arguments.reference)
    except InputError as error:
        print(f"disable: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
