# ==============================================================================
# parser.py: Liberty text to the in-memory model
# ==============================================================================

import functools
import math
import re
from importlib import resources

import numpy as np
from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from ilex_ager.errors import InputError, read_text
from ilex_ager.liberty.model import INDEX_KEYS, NUMBER, TABLE_KEYS, Attribute, Complex, Group, Item

NUMBER_LIST  = re.compile(r"\s*(?:" + NUMBER.pattern + r")\s*(?:,\s*(?:" + NUMBER.pattern + r")\s*)*")
NUMBER_LIKE  = re.compile(r"[-+.\d][-+.\deE]*")
OPERATOR     = re.compile(r"[!&|^*+()'~]")

# Strings and comments are matched whole so that braces inside them are not counted
QUOTED       = re.compile(r'"([^"\\]*(?:\\.[^"\\]*)*)"', re.S)
STRUCTURE    = re.compile(r'[^"/{}]*(?:"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|//[^\n]*|/|([{}]))', re.S)
GROUP_HEAD   = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*\Z")
FIRST_TOKEN  = re.compile(r"(?:\s+|/\*.*?\*/|//[^\n]*|\\\r?\n)*", re.S)

TERMINALS = {
    "NAME":      "a name",
    "STRING":    "a quoted string",
    "STRINGS":   "a quoted string",
    "VALUE":     "a value",
    "ARG":       "a value",
    "LPAR":      "'('",
    "RPAR":      "')'",
    "LBRACE":    "'{'",
    "RBRACE":    "'}'",
    "SEMICOLON": "';'",
    "COLON":     "':'",
    "COMMA":     "','",
    "$END":      "end of file",
}


class _Problem(Exception):
    """Syntax problem found while building the model, with its position."""

    def __init__(self, message, line, column):
        super().__init__(message)
        self.message = message
        self.line = line
        self.column = column


def _position_in(token, offset):
    """Line and column of a character inside a token."""
    before = token.value[:offset]
    newlines = before.count("\n")
    if newlines == 0:
        return token.line, token.column + offset
    return token.line + newlines, offset - before.rfind("\n")


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def _unquote(token):
    return token.value[1:-1]


def _split(tokens):
    """Arguments as (text, quoted, token, offset), one per quoted string."""
    items = []
    for token in tokens:
        if token.type == "ARG":
            items.append((token.value, False, token, 0))
        elif token.value.count('"') == 2:
            items.append((token.value[1:-1], True, token, 1))
        else:
            for match in QUOTED.finditer(token.value):
                items.append((match.group(1), True, token, match.start(1)))
    return items


def _classify(token, text):
    """Kind of an unquoted simple value: number, word or expression."""
    if NUMBER.fullmatch(text):
        return "number"
    if NUMBER_LIKE.fullmatch(text):
        raise _Problem(f"expected a number, found {text!r}", token.line, token.column)
    if OPERATOR.search(text):
        return "expression"
    parts = text.split()
    if len(parts) > 1:
        line, column = _position_in(token, text.index(parts[1], len(parts[0])))
        raise _Problem(f"expected ';', found {parts[1]!r}", line, column)
    return "word"


def _numbers(item):
    """Floats of one table string, or of one unquoted number."""
    text, quoted, token, offset = item
    if not quoted:
        if NUMBER.fullmatch(text):
            return [float(text)]
        raise _Problem(f"expected a number, found {text!r}", token.line, token.column)

    if NUMBER_LIST.fullmatch(text):
        return [float(part) for part in text.split(",")]

    # locate the bad entry for the message
    for part in text.split(","):
        if not NUMBER.fullmatch(part.strip()):
            lead = len(part) - len(part.lstrip())
            line, column = _position_in(token, offset + lead)
            found = repr(part.strip()) if part.strip() else "nothing"
            raise _Problem(f"expected a number in the table, found {found}", line, column)
        offset += len(part) + 1
    raise _Problem("expected numbers separated by commas", token.line, token.column)


def _table(name_token, items, shape):
    """Float array of a table key, checked against the index lengths."""
    if not items:
        raise _Problem(f"{name_token.value} holds no numbers", name_token.line, name_token.column)
    rows = [_numbers(item) for item in items]

    if name_token.value != "values":
        return np.array([value for row in rows for value in row], dtype=float)

    # indices run from index_1 without a gap
    axes = 0
    while axes < len(shape) and shape[axes] is not None:
        axes += 1
    for position in range(axes + 1, len(shape)):
        if shape[position] is not None:
            earlier = INDEX_KEYS[:position]
            needed = f"{', '.join(earlier[:-1])} and {earlier[-1]}" if position > 1 else earlier[0]
            raise _Problem(f"a table with {INDEX_KEYS[position]} needs {needed}",
                           name_token.line, name_token.column)

    if axes > 1:
        expected_rows, width = math.prod(shape[:axes - 1]), shape[axes - 1]
    elif axes == 1:
        expected_rows, width = 1, shape[0]
    else:
        expected_rows, width = None, len(rows[0])

    if expected_rows is not None and len(rows) != expected_rows:
        raise _Problem(f"values has {len(rows)} rows, the indices call for {expected_rows}",
                       name_token.line, name_token.column)
    for row, (_, _, token, offset) in zip(rows, items):
        if len(row) != width:
            line, column = _position_in(token, offset - 1)
            raise _Problem(f"values row has {len(row)} numbers, the indices call for {width}",
                           line, column)

    array = np.array(rows, dtype=float)
    if axes > 2:
        return array.reshape(shape[:axes])
    if axes == 2 or (axes == 0 and len(rows) > 1):
        return array
    return array.reshape(-1)


# ------------------------------------------------------------------------------
# Grammar callbacks
# ------------------------------------------------------------------------------

class _Builder(Transformer):
    """Builds the model while the LALR parser reduces, so no tree is kept."""

    def start(self, children):
        return children[0]

    def args(self, children):
        return children

    def body(self, children):
        return children

    def simple(self, children):
        name, value = children[0], children[1]
        if value.type == "STRING":
            return Attribute(name.value, _unquote(value), "string")
        text = value.value.rstrip()
        kind = _classify(value, text)
        if kind == "expression":
            text = " ".join(text.split())
        return Attribute(name.value, text, kind)

    def complex(self, children):
        name, tokens = children
        items = _split(tokens)
        if name.value in TABLE_KEYS:
            return (name, items)

        values = []
        for text, quoted, token, _ in items:
            if quoted:
                values.append(Item(text, "string"))
            elif NUMBER.fullmatch(text):
                values.append(Item(text, "number"))
            elif NUMBER_LIKE.fullmatch(text):
                raise _Problem(f"expected a number, found {text!r}", token.line, token.column)
            else:
                values.append(Item(text, "word"))
        return Complex(name.value, values)

    def group(self, children):
        type_token, name_tokens, body = children
        names = [text for text, _, _, _ in _split(name_tokens)]

        # table keys wait for the group so that values can be shaped by the indices
        pending = [statement for statement in body if isinstance(statement, tuple)]
        if pending:
            indices = {}
            for name, items in pending:
                if name.value in indices:
                    raise _Problem(f"{name.value} is given twice", name.line, name.column)
                if name.value != "values":
                    indices[name.value] = _table(name, items, None)
            shape = tuple(len(indices[key]) if key in indices else None for key in INDEX_KEYS)
            statements = []
            for statement in body:
                if isinstance(statement, tuple):
                    name, items = statement
                    array = indices[name.value] if name.value in indices else _table(name, items, shape)
                    statement = Complex(name.value, array)
                statements.append(statement)
            body = statements

        return Group(type_token.value, names, body, line=type_token.line)


@functools.cache
def _parser():
    grammar = resources.files("ilex_ager.liberty").joinpath("liberty.lark").read_text()
    return Lark(grammar, parser="lalr", lexer="contextual", transformer=_Builder(),
                maybe_placeholders=False)


# ------------------------------------------------------------------------------
# Error messages
# ------------------------------------------------------------------------------

def _describe(token_type):
    return TERMINALS.get(token_type, token_type)


def _found(text):
    if text.startswith('"'):
        closing = QUOTED.match(text)
        if closing is None:
            return "a string with no closing quote"
        text = closing.group(0)
    else:
        words = text.split()
        text = words[0] if words else text
    return repr(text if len(text) <= 40 else text[:37] + "...")


def _end_position(text):
    line = text.count("\n") + 1
    return line, len(text) - (text.rfind("\n") + 1) + 1


def _line_column(text, offset):
    line = text.count("\n", 0, offset) + 1
    return line, offset - (text.rfind("\n", 0, offset) + 1) + 1


def _open_braces(text):
    """Offsets of the braces still open at the end of the text."""
    stack = []
    for match in STRUCTURE.finditer(text):
        if match.group(1) == "{":
            stack.append(match.start(1))
        elif match.group(1) == "}" and stack:
            stack.pop()
    return stack


def _head_label(text, offset):
    head = GROUP_HEAD.search(text, max(0, offset - 400), offset)
    if head is None:
        return "group"
    names = ",".join(part.strip().strip('"') for part in head.group(2).split(",") if part.strip())
    return f"{head.group(1)}({names})"


def _syntax_error(error, text, filename):
    if isinstance(error, UnexpectedCharacters):
        expected = sorted({_describe(name) for name in error.allowed or ()})
        wanted = ("expected " + " or ".join(expected)) if expected else "unexpected text"
        found = _found(text[error.pos_in_stream:error.pos_in_stream + 4000])
        return InputError(f"{filename}:{error.line}:{error.column}: {wanted}, found {found}")

    if isinstance(error, UnexpectedToken):
        token = error.token
        if token.type == "$END":
            line, column = _end_position(text)
            unclosed = _open_braces(text)
            if unclosed:
                open_line, open_column = _line_column(text, unclosed[-1])
                return InputError(
                    f"{filename}:{line}:{column}: expected '}}' to close {_head_label(text, unclosed[-1])} "
                    f"opened at {open_line}:{open_column}, found end of file")
            found = "end of file"
        else:
            line, column = token.line, token.column
            found = _found(token.value)
        expected = sorted({_describe(name) for name in error.expected})
        return InputError(f"{filename}:{line}:{column}: expected {' or '.join(expected)}, found {found}")

    line, column = _end_position(text)
    return InputError(f"{filename}:{line}:{column}: unexpected end of file")


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def parse_text(text, filename="<text>"):
    """Parse Liberty text holding one library group."""
    start = FIRST_TOKEN.match(text).end()
    if start == len(text):
        line, column = _end_position(text)
        raise InputError(f"{filename}:{line}:{column}: expected a library group, found end of file")

    try:
        library = _parser().parse(text)
    except _Problem as problem:
        raise InputError(f"{filename}:{problem.line}:{problem.column}: {problem.message}") from None
    except UnexpectedInput as error:
        raise _syntax_error(error, text, filename) from None

    if library.type != "library":
        line, column = _line_column(text, start)
        raise InputError(f"{filename}:{line}:{column}: expected a library group, found {library.label()}")
    return library


def _top_groups(text):
    """Head start, name and end of every group directly inside the library.

    Returns None when the braces do not balance into one library group, so
    that the full parser reports the error with its position.
    """
    stack = []
    tops = []
    children = []
    for match in STRUCTURE.finditer(text):
        brace = match.group(1)
        if brace is None:
            continue
        if brace == "{":
            stack.append(match.start(1))
            continue
        if not stack:
            return None
        opening = stack.pop()
        if len(stack) == 1:
            children.append((opening, match.end()))
        elif not stack:
            tops.append(opening)
    if stack or len(tops) != 1:
        return None
    top = GROUP_HEAD.search(text, max(0, tops[0] - 400), tops[0])
    if top is None or top.group(1) != "library":
        return None

    found = []
    for opening, end in children:
        head = GROUP_HEAD.search(text, max(0, opening - 400), opening)
        if head is None:
            return None
        names = [part.strip().strip('"') for part in head.group(2).split(",") if part.strip()]
        found.append((head.group(1), names, head.start(), end))
    return found


def _blank(text, start, end):
    """Stand-in for a cut span that keeps later lines and columns in place."""
    newlines = text.count("\n", start, end)
    if newlines == 0:
        return " " * (end - start)
    return "\n" * newlines + " " * (end - text.rfind("\n", start, end) - 1)


def parse_library(path, cells=None):
    """Parse a Liberty file, or only its header and the named cells."""
    text = read_text(path)
    filename = str(path)
    if cells is None:
        return parse_text(text, filename)

    wanted = {cells} if isinstance(cells, str) else set(cells)
    outline = _top_groups(text)
    if outline is None:
        # the full parse names the fault, or reads a library whose outline was not recognised
        library = parse_text(text, filename)
        found = [cell.names[0] if cell.names else "" for cell in library.groups("cell")]
    else:
        found = [names[0] if names else "" for kind, names, _, _ in outline if kind == "cell"]

    missing = sorted(wanted.difference(found))
    if missing:
        raise InputError(f"{filename}: no cell named {', '.join(missing)}")

    if outline is None:
        for cell in library.groups("cell"):
            if (cell.names[0] if cell.names else "") not in wanted:
                library.remove(cell)
        return library

    # unwanted cells are blanked out so that positions still refer to the file
    pieces = []
    last = 0
    for kind, names, start, end in outline:
        if kind == "cell" and (names[0] if names else "") not in wanted:
            pieces.append(text[last:start])
            pieces.append(_blank(text, start, end))
            last = end
    pieces.append(text[last:])
    return parse_text("".join(pieces), filename)
