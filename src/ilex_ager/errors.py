# ==============================================================================
# errors.py: exceptions that map onto command exit codes
# ==============================================================================

import tomllib
from contextlib import contextmanager
from pathlib import Path


class InputError(Exception):
    """Bad input: a missing file, a syntax error, an unknown name (exit 2)."""

    exit_code = 2


class CheckError(Exception):
    """A check or a run that the command makes has failed (exit 1)."""

    exit_code = 1


def read_text(path):
    """UTF-8 text of an input file; a missing or unreadable file is bad input."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: byte {error.start} is not UTF-8 text") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None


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
    """SIGINT, SIGTERM or SIGHUP reached the command (exit 130).

    A BaseException, so that no handler of ordinary errors can swallow it.
    """

    exit_code = 130

    def __init__(self, name, finished=False):
        super().__init__(name)
        self.name = name
        self.finished = finished


# ------------------------------------------------------------------------------
# Stops held while an output is put in place
# ------------------------------------------------------------------------------

_stops = {"held": 0, "pending": None}


def stop(name):
    """Raise Interrupted now, or at the end of the held block that is running."""
    if _stops["held"]:
        _stops["pending"] = _stops["pending"] or name
        return
    raise Interrupted(name)


@contextmanager
def stops_held(finished=True):
    """Hold stops through a block; finished tells whether the output is in place at its end."""
    _stops["held"] += 1
    try:
        yield
    finally:
        _stops["held"] -= 1
        pending = None
        if not _stops["held"]:
            pending, _stops["pending"] = _stops["pending"], None
    if pending:
        raise Interrupted(pending, finished=finished)
