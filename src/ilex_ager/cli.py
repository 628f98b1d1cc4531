# ==============================================================================
# cli.py: the ilex-ager command line
# ==============================================================================

import argparse
import sys

from ilex_ager.errors import CheckError, InputError


def _positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text}")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="ilex-ager", description="Fresh and aged sky130 Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise the cells of a cell list at one corner")
    char.add_argument("cells", help="cells.toml")
    char.add_argument("--corner", required=True)
    char.add_argument("-o", "--output", required=True, help="output folder")
    char.add_argument("--refine", action="store_true", help="search the grids and rewrite grids/CORNER.toml")
    char.add_argument("--grids", help="grids file (default grids/CORNER.toml)")
    char.add_argument("--jobs", type=_positive_int, help="ngspice processes at once (default: cores)")

    merge = commands.add_parser("merge", help="join libraries of one corner")
    merge.add_argument("libraries", nargs="+")
    merge.add_argument("-o", "--output", required=True)
    return parser


def _char(arguments):
    from ilex_ager.char.run import characterise
    return characterise(arguments.cells, arguments.corner, arguments.output, arguments.refine,
                        arguments.jobs, arguments.grids)


def _merge(arguments):
    from ilex_ager.liberty.edit import merge
    from ilex_ager.liberty.parser import parse_library
    from ilex_ager.liberty.writer import write_file
    libraries = [parse_library(path) for path in arguments.libraries]
    write_file(merge(libraries), arguments.output)
    return 0


COMMANDS = {"char": _char, "merge": _merge}


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments)
    except (InputError, CheckError) as error:
        print(f"ilex-ager {arguments.command}: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
