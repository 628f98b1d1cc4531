# ==============================================================================
# writer.py: the in-memory model back to Liberty text
# ==============================================================================

import os
import secrets
from pathlib import Path

import numpy as np

from ilex_ager.errors import InputError
from ilex_ager.liberty.model import INTEGER, Attribute, Complex, Group, Item

INDENT          = "    "
TEMPORARY_TRIES = 100


def _number(text):
    if INTEGER.fullmatch(text):
        return str(int(text))
    return repr(float(text))


def _row(values):
    return '"' + ", ".join(repr(float(value)) for value in values) + '"'


def format_value(kind, text):
    """Text of one attribute value or complex item."""
    if kind == "string":
        return f'"{text}"'
    if kind == "number":
        return _number(text)
    return text


def _complex_lines(statement, indent):
    if not isinstance(statement.values, np.ndarray):
        items = ", ".join(format_value(item.kind, item.text) for item in statement.values)
        return [f"{indent}{statement.name} ({items}) ;"]

    array = statement.values
    if array.ndim <= 1:
        return [f"{indent}{statement.name} ({_row(array.reshape(-1))}) ;"]

    rows = array.reshape(-1, array.shape[-1])
    head = f"{indent}{statement.name} ("
    continued = indent + INDENT
    lines = [head + _row(rows[0]) + ", \\"]
    lines.extend(f"{continued}{_row(row)}, \\" for row in rows[1:])
    lines[-1] = lines[-1][:-len(", \\")] + ") ;"
    return lines


def _group_lines(group, depth, lines):
    indent = INDENT * depth
    names = ", ".join(f'"{name}"' for name in group.names)
    lines.append(f"{indent}{group.type} ({names}) {{")

    inner = indent + INDENT
    for statement in group.statements:
        if isinstance(statement, Group):
            _group_lines(statement, depth + 1, lines)
        elif isinstance(statement, Attribute):
            lines.append(f"{inner}{statement.name} : {format_value(statement.kind, statement.value)} ;")
        elif isinstance(statement, Complex):
            lines.extend(_complex_lines(statement, inner))
        else:
            raise TypeError(f"not a Liberty statement: {statement!r}")

    lines.append(f"{indent}}}")


def format_group(group, depth=0):
    """Liberty text of a group, with a trailing newline."""
    lines = []
    _group_lines(group, depth, lines)
    return "\n".join(lines) + "\n"


def format_statement(statement):
    """One statement as it would be written at the top of a file."""
    if isinstance(statement, Group):
        return format_group(statement).rstrip("\n")
    if isinstance(statement, Attribute):
        return f"{statement.name} : {format_value(statement.kind, statement.value)} ;"
    if isinstance(statement, Item):
        return format_value(statement.kind, statement.text)
    return "\n".join(_complex_lines(statement, ""))


def _open_beside(path):
    """New temporary file in the folder of the target, opened for writing."""
    folder = path.parent if str(path.parent) else Path(".")
    for _ in range(TEMPORARY_TRIES):
        temporary = folder / f".{path.name}.{secrets.token_hex(4)}.tmp"

        # Open with mode 0666 so that the umask sets the mode; a mkstemp file would stay 0600 after the rename.
        try:
            return os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666), temporary
        except FileExistsError:
            continue
        except OSError as error:
            raise InputError(f"{path}: cannot write ({error.strerror})") from None
    raise InputError(f"{path}: cannot write (no free temporary name in {folder})")


def write_text(path, text):
    """Write text through a temporary file in the target folder, renamed into place."""
    path = Path(path)
    if path.is_dir():
        raise InputError(f"{path}: is a folder, give a file name to write")

    handle, temporary = _open_beside(path)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException as error:
        os.unlink(temporary)
        if isinstance(error, OSError):
            raise InputError(f"{path}: cannot write ({error.strerror})") from None
        raise
    return path


def write_file(group, path):
    """Write a library through a temporary file in the target folder."""
    return write_text(path, format_group(group))


def _resolved(path):
    try:
        return path.resolve()
    except (OSError, RuntimeError):
        return path.absolute()


def _same_file(first, second):
    try:
        return first.exists() and second.exists() and os.path.samefile(first, second)
    except OSError:
        return False


def check_output(output, inputs):
    """Refuse an output file that is one of the inputs, by name, symbolic link or hard link.

    Call it before reading any input: a command that wrote over an input would lose it.
    Inputs that are not paths, such as groups already in memory, are passed over.
    """
    target = Path(output)
    for source in inputs:
        if not isinstance(source, (str, os.PathLike)):
            continue
        source = Path(source)
        if _resolved(target) == _resolved(source) or _same_file(target, source):
            raise InputError(f"{target}: is the input {source}, give another file to write")
