# ==============================================================================
# cli.py: the ilex-ager command line
# ==============================================================================

import argparse
import signal
import sys

from ilex_ager import __version__, kit
from ilex_ager.device.vth import DEVICES, SHIFTS_MV, TEMP_MAX, TEMP_MIN, WIDTH
from ilex_ager.errors import CheckError, InputError, Interrupted, stop
from ilex_ager.options import ArgumentError, Parser, finite_float, positive_int

STOPS   = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
UNBUILT = {"subset": 5, "scale": 5, "roundtrip": 5}


class _Once(argparse.Action):
    """Store an option that may be given once only."""

    def __call__(self, parser, namespace, values, option_string=None):
        if getattr(namespace, self.dest) is not None:
            parser.error(f"argument {option_string}: given twice; name every cell in one list")
        setattr(namespace, self.dest, values)


def _names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"an empty name in '{text}'")
    return names


def _parser():
    parser = Parser(prog="ilex-ager", description="Fresh and aged sky130 Liberty.")
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND",
                                     help=f"vth, char, age or merge; {', '.join(UNBUILT)} are not built yet")

    # vth
    vth = commands.add_parser(
        "vth", help="constant-current Vth of one kit MOSFET and the recovered injected shifts",
        description="Constant-current Vth of one kit nMOS or pMOS at corner tt, and the shift recovered "
                    "for each shift injected in series with its gate, which grows |Vth| by the shift.")
    vth.add_argument("--device", required=True, metavar="DEVICE",
                     help=f"kit nMOS or pMOS (known: {', '.join(DEVICES)})")
    vth.add_argument("--temp", required=True, type=finite_float, metavar="C",
                     help=f"temperature in C, {TEMP_MIN:g} to {TEMP_MAX:g}")
    vth.add_argument("--w", type=finite_float, metavar="UM", help=f"width in um (default {WIDTH:g})")
    vth.add_argument("--l", type=finite_float, metavar="UM", help="length in um (default: the device's minimum)")
    vth.add_argument("--shift", type=finite_float, nargs="+", metavar="MV",
                     help=f"shifts to inject in mV (default {' '.join(f'{shift:g}' for shift in SHIFTS_MV)}, "
                          "none with --model)")
    vth.add_argument("--model", metavar="FILE",
                     help="NBTI model file, whose trap-type sum for the stress given is printed and injected too")
    vth.add_argument("--years", type=finite_float, metavar="Y", help="stress time in years, with --model")
    vth.add_argument("--duty", type=finite_float, metavar="D",
                     help="stress duty above 0 and at most 1, with --model")
    vth.add_argument("--vgs", type=finite_float, metavar="V",
                     help="stress |Vgs| in V, with --model (default: the device's gate range)")

    # char
    char = commands.add_parser(
        "char", help="characterise the cells of a cell list at one corner",
        description="Characterise the cells of a cell list at one corner, one Liberty file per cell.")
    char.add_argument("cells", help="cell list, a TOML file of [[cell]] entries with a name")
    char.add_argument("--corner", required=True, metavar="CORNER",
                      help=f"corner to characterise (known: {', '.join(sorted(kit.CORNERS))})")
    char.add_argument("-o", "--output", required=True, metavar="DIR",
                      help="output folder, new, empty or written by an earlier char run, which it replaces")
    char.add_argument("--refine", action="store_true",
                      help="search each table's grid and rewrite the grids file")
    char.add_argument("--grids", metavar="FILE",
                      help="grids file to read (default: the committed grids of CORNER, installed with the "
                           "package); with --refine the file to write, which must be given")
    char.add_argument("--jobs", type=positive_int, metavar="N",
                      help="ngspice processes at once (default: the cores this process may use)")
    char.add_argument("--only", type=_names, action=_Once, metavar="CELLS",
                      help="simulate only these cells of the list, comma-separated; the netlist of every "
                           "listed cell is still written")

    # age
    age = commands.add_parser(
        "age", help="aged netlists and the ageing report of a char output folder",
        description="NBTI threshold shift of every pMOS of the cells of a char output folder, written as "
                    "aged netlists, aging.csv and aging_report.md. Re-characterisation is not built yet "
                    "(step 4b), so --netlists-only must be given.")
    age.add_argument("fresh", metavar="DIR", help="output folder of a char run")
    age.add_argument("--model", required=True, metavar="FILE", help="NBTI model file (models/nbti.toml)")
    age.add_argument("--years", required=True, type=finite_float, metavar="Y", help="stress time in years, above 0")
    age.add_argument("--temp", required=True, type=finite_float, metavar="C",
                     help=f"stress temperature in C, {TEMP_MIN:g} to {TEMP_MAX:g}")
    age.add_argument("--duty", type=finite_float, metavar="D",
                     help="stress duty, 0 to 1, of every pMOS that some input vector stresses")
    age.add_argument("--signal-probability", type=finite_float, metavar="P",
                     help="probability, 0 to 1, that each input is high; instead of --duty")
    age.add_argument("-o", "--output", required=True, metavar="DIR2",
                     help="output folder, new, empty or written by an earlier age run, which it replaces")
    age.add_argument("--netlists-only", action="store_true",
                     help="write the aged netlists and the ageing report without re-characterising")
    age.add_argument("--jobs", type=positive_int, metavar="N",
                     help="ngspice processes at once (default: the cores this process may use)")

    # merge
    merge = commands.add_parser(
        "merge", help="join libraries of one corner",
        description="Join Liberty libraries of one corner whose cells do not repeat.")
    merge.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty files, the first gives the header")
    merge.add_argument("-o", "--output", required=True, metavar="FILE", help="merged Liberty file")

    # Commands of later steps
    for name, step in UNBUILT.items():
        commands.add_parser(name, help=f"not built yet (step {step})", description=f"Not built yet (step {step}).")
    parser.commands = commands.choices
    return parser


def _vth(arguments):
    from ilex_ager.device.vth import run
    return run(arguments.device, arguments.temp, arguments.w, arguments.l, arguments.shift,
               arguments.model, arguments.years, arguments.duty, arguments.vgs)


def _char(arguments):
    from ilex_ager.char.run import characterise
    return characterise(arguments.cells, arguments.corner, arguments.output, arguments.refine,
                        arguments.jobs, arguments.grids, only=arguments.only)


def _age(arguments):
    from ilex_ager.aging.run import age
    return age(arguments.fresh, arguments.model, arguments.years, arguments.temp, arguments.output,
               duty=arguments.duty, probability=arguments.signal_probability,
               netlists_only=arguments.netlists_only, workers=arguments.jobs)


def _merge(arguments):
    from ilex_ager.liberty.edit import merge
    from ilex_ager.liberty.writer import check_output, write_file
    check_output(arguments.output, arguments.libraries)
    write_file(merge(arguments.libraries), arguments.output)
    return 0


def _unbuilt(arguments):
    raise InputError(f"not built yet (step {UNBUILT[arguments.command]})")


COMMANDS = {"vth": _vth, "char": _char, "age": _age, "merge": _merge, **{name: _unbuilt for name in UNBUILT}}


def _stop(number, frame):
    # Further signals would cut the clean-up short
    for other in STOPS:
        signal.signal(other, signal.SIG_IGN)
    stop(signal.Signals(number).name)


def main(argv=None):
    parser = _parser()
    try:
        arguments, extra = parser.parse_known_args(argv)

        # A command of a later step is refused whatever it was given
        if extra and arguments.command not in UNBUILT:
            parser.commands[arguments.command].error(f"unrecognized arguments: {' '.join(extra)}")
    except ArgumentError as error:
        print(f"{error.prog}: {error}", file=sys.stderr)
        return error.exit_code
    handlers = {number: signal.signal(number, _stop) for number in STOPS}
    try:
        return COMMANDS[arguments.command](arguments)
    except (InputError, CheckError) as error:
        print(f"ilex-ager {arguments.command}: {error}", file=sys.stderr)
        return error.exit_code
    except Interrupted as stopped:
        if stopped.finished:
            outcome = "the run had ended and its output is in place"
        elif arguments.command in ("char", "age", "vth"):
            outcome = "every ngspice run was ended and no output was written"
        else:
            outcome = "no output was written"
        print(f"ilex-ager {arguments.command}: stopped by {stopped.name}; {outcome}", file=sys.stderr)
        return stopped.exit_code
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
