# ==============================================================================
# options.py: argument types and wording shared by the commands
# ==============================================================================

import argparse
import math
import re
import sys

from ilex_ager.errors import InputError

MANTISSA = re.compile(r"^\s*[+-]?([0-9_.]*)")


class ArgumentError(InputError):
    """A command line that the parser refuses, told in one line without the usage block."""

    def __init__(self, prog, message):
        super().__init__(f"{message} (see {prog} --help)")
        self.prog = prog


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors raise ArgumentError, so the command prints one line."""

    def error(self, message):
        raise ArgumentError(self.prog, message)


def parsed(parser, argv=None):
    """Arguments of a command line, or None once its refusal is printed in one line."""
    try:
        return parser.parse_args(argv)
    except ArgumentError as error:
        print(f"{error.prog}: {error}", file=sys.stderr)
        return None


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text}")
    return value


def beyond_float(text, value):
    """'overflows' or 'underflows' for a written number that a float cannot hold, else None."""
    if math.isinf(value) and text.strip().lower().lstrip("+-") not in ("inf", "infinity"):
        return "overflows"
    if value == 0 and re.search(r"[1-9]", MANTISSA.match(text).group(1)):
        return "underflows"
    return None


def finite_float(text):
    """A float that is a finite number; a literal beyond the range of a float is named as such."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    beyond = beyond_float(text, value)
    if beyond == "underflows":
        raise argparse.ArgumentTypeError(f"{text} underflows to 0 as a float")
    if math.isfinite(value):
        return value
    if beyond is None:
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    raise argparse.ArgumentTypeError(f"not a finite number: {text} overflows to {value:g} as a float")


def counted(number, noun, plural=None):
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


def passing(passed, total, noun):
    """'2 of 3 points pass', '1 of 1 point passes'."""
    return f"{passed} of {counted(total, noun)} {'passes' if passed == 1 else 'pass'}"
