# ==============================================================================
# errors.py: exceptions that map onto command exit codes
# ==============================================================================

import tomllib
from pathlib import Path


class InputError(Exception):
    """Bad input: a missing file, a syntax error, an unknown name (exit 2)."""

    exit_code = 2


class CheckError(Exception):
    """A check or a run that the command makes has failed (exit 1)."""

    exit_code = 1


def read_toml(path, what):
    """Contents of a TOML input file; a missing or garbled file is bad input."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached the command (exit 130).

    A BaseException, so that no handler of ordinary errors can swallow it.
    """

    exit_code = 130

    def __init__(self, name):
        super().__init__(name)
        self.name = name
