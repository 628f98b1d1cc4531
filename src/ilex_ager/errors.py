# ==============================================================================
# errors.py: exceptions that map onto command exit codes
# ==============================================================================

import codecs
import re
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
    """UTF-8 text of an input file with universal line ends and no byte order mark; a missing or
    unreadable file is bad input."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a folder, not a file") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    skip = len(codecs.BOM_UTF8) if data.startswith(codecs.BOM_UTF8) else 0
    try:
        text = data[skip:].decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: byte {error.start + skip} is not UTF-8 text") from None
    return text.replace("\r\n", "\n").replace("\r", "\n")


def _toml(path, what):
    """Text and contents of a TOML input file; a missing or garbled file is bad input."""
    path = Path(path)
    if path.is_dir():
        raise InputError(f"{path}: is a folder, not a {what}")
    if not path.is_file():
        raise InputError(f"{what} not found: {path}")
    text = read_text(path)
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def read_toml(path, what):
    """Contents of a TOML input file; a missing or garbled file is bad input."""
    return _toml(path, what)[1]


# ------------------------------------------------------------------------------
# Keys of the project's own TOML files
# ------------------------------------------------------------------------------

TOML_HEADER = re.compile(r"^\s*(\[\[?)\s*([^\]]+?)\s*\]")
TOML_KEY    = re.compile(r"""^\s*(?:"([^"]*)"|'([^']*)'|([\w-]+))\s*[.=]""")


def _header_name(text):
    return [part.strip().strip("\"'") for part in text.split(".")]


def key_line(text, key, table=None, position=0):
    """Line of a key in TOML text: in the position-th [[table]] entry, or at the top level when
    table is None; the entry's header line when the key is None or has no line of its own."""
    direct, count, head = table is None, -1, None
    for number, line in enumerate(text.splitlines(), start=1):
        header = TOML_HEADER.match(line)
        if header:
            name = _header_name(header.group(2))
            if table is None and name[0] == key:
                return number
            if table is not None and name == [table, key] and count == position:
                return number
            entry = table is not None and header.group(1) == "[[" and name == [table]
            count += entry
            direct = entry and count == position
            head = number if direct else head
            continue
        found = TOML_KEY.match(line)
        if direct and found and key is not None and key in found.groups():
            return number
    return head


def entry_lines(text, table):
    """Header line of each [[table]] entry, in order, found in one pass."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        header = TOML_HEADER.match(line)
        if header and header.group(1) == "[[" and _header_name(header.group(2)) == [table]:
            lines.append(number)
    return lines


def read_entries(path, what, table, keys, each=""):
    """The [[table]] entries of one of the project's TOML files, each with the line of its header.

    A key that the file or an entry does not take, and a table that is not [[table]]
    entries, is bad input at its line.
    """
    path = Path(path)
    text, data = _toml(path, what)
    refuse_unknown(path, text, data, (table,))
    entries = data.get(table, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        line = key_line(text, table)
        raise InputError(f"{f'{path}:{line}' if line else path}: {table} must be [[{table}]] entries{each}")
    heads = entry_lines(text, table)
    for position, entry in enumerate(entries):
        refuse_unknown(path, text, entry, keys, table, position)
    return [(entry, f"{path}:{heads[position]}" if position < len(heads) else str(path))
            for position, entry in enumerate(entries)]


def refuse_unknown(path, text, entry, known, table=None, position=0):
    """Refuse a key of a TOML table that its reader does not take, at its line; the top level of
    the project's files holds [[table]] entries only, and the message names them so."""
    for key in entry:
        if key in known:
            continue
        line = key_line(text, key, table, position)

        # An inline array of tables has no entry headers, so its own line is given
        if line is None and table is not None:
            line = key_line(text, table)
        where = f"{path}:{line}" if line else str(path)
        if table is None:
            raise InputError(f"{where}: unknown key '{key}' at the top level "
                             f"(the file takes: {', '.join(f'[[{name}]]' for name in known)})")
        raise InputError(f"{where}: unknown key '{key}' in a [[{table}]] entry "
                         f"(a {table} takes: {', '.join(known)})")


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
    failed = None
    try:
        yield
    except (InputError, CheckError) as error:
        failed = error
        raise
    finally:
        _stops["held"] -= 1
        pending = None
        if not _stops["held"]:
            pending, _stops["pending"] = _stops["pending"], None

        # The block's own error is what the command reports, and it names the stop that waited
        if pending and failed is not None:
            failed.args = (f"{failed}; {pending} came meanwhile and was held until this failure",)
    if pending:
        raise Interrupted(pending, finished=finished)
