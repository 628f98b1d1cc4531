# ==============================================================================
# model.py: groups, attributes and tables of a Liberty library
# ==============================================================================

import copy
import re
from dataclasses import dataclass, field

import numpy as np

from ilex_ager.errors import InputError

KINDS      = ("string", "number", "word", "expression")
INDEX_KEYS = ("index_1", "index_2", "index_3", "index_4")
TABLE_KEYS = INDEX_KEYS + ("values",)

NUMBER     = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INTEGER    = re.compile(r"[-+]?\d+")


def number_text(value):
    """Shortest text that reads back to the same number."""
    if isinstance(value, bool):
        raise TypeError(f"not a number: {value!r}")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def _same_text(kind, first, second):
    if kind == "number":
        return float(first) == float(second)
    return first == second


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@dataclass(eq=False)
class Attribute:
    """Simple attribute, name : value ;"""

    name: str
    value: str
    kind: str = "string"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown attribute kind {self.kind!r}")

    @classmethod
    def string(cls, name, text):
        return cls(name, str(text), "string")

    @classmethod
    def number(cls, name, value):
        return cls(name, number_text(value), "number")

    @classmethod
    def word(cls, name, text):
        return cls(name, str(text), "word")

    @classmethod
    def expression(cls, name, text):
        return cls(name, " ".join(str(text).split()), "expression")

    def as_float(self):
        if self.kind != "number":
            raise InputError(f"attribute {self.name} is a {self.kind}, not a number")
        return float(self.value)

    def __eq__(self, other):
        if not isinstance(other, Attribute):
            return NotImplemented
        return (self.name == other.name and self.kind == other.kind
                and _same_text(self.kind, self.value, other.value))


@dataclass(eq=False)
class Item:
    """One unquoted or quoted argument of a complex attribute."""

    text: str
    kind: str = "string"

    def __post_init__(self):
        if self.kind not in ("string", "number", "word"):
            raise ValueError(f"unknown item kind {self.kind!r}")

    @classmethod
    def of(cls, value):
        if isinstance(value, Item):
            return value
        if isinstance(value, str):
            return cls(value, "string")
        return cls(number_text(value), "number")

    def __eq__(self, other):
        if not isinstance(other, Item):
            return NotImplemented
        return self.kind == other.kind and _same_text(self.kind, self.text, other.text)


@dataclass(eq=False)
class Complex:
    """Complex attribute, name (v, v, ...) ; a float array for table keys."""

    name: str
    values: object = field(default_factory=list)

    @classmethod
    def of(cls, name, *values):
        return cls(name, [Item.of(value) for value in values])

    @classmethod
    def table(cls, name, array):
        if name not in TABLE_KEYS:
            raise ValueError(f"{name} is not a table key ({', '.join(TABLE_KEYS)})")
        array = np.array(array, dtype=float)
        if array.ndim == 0:
            array = array.reshape(1)
        return cls(name, array)

    @property
    def is_table(self):
        return isinstance(self.values, np.ndarray)

    def __eq__(self, other):
        if not isinstance(other, Complex):
            return NotImplemented
        return self.name == other.name and _values_difference(self.name, self.values, other.values) is None


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

@dataclass(eq=False)
class Group:
    """Liberty group: type, name arguments and ordered statements."""

    type: str
    names: list = field(default_factory=list)
    statements: list = field(default_factory=list)
    line: int | None = field(default=None, kw_only=True)

    @classmethod
    def new(cls, type, names=(), statements=()):
        return cls(type, [str(name) for name in names], list(statements))

    def label(self):
        return f"{self.type}({','.join(self.names)})"

    def copy(self):
        return copy.deepcopy(self)

    def groups(self, type=None):
        return [statement for statement in self.statements
                if isinstance(statement, Group) and (type is None or statement.type == type)]

    def group(self, type, name=None):
        found = [child for child in self.groups(type)
                 if (child.names[0] if child.names else None) == name]
        if len(found) > 1:
            raise InputError(f"{self.label()}: {len(found)} groups {type}({name or ''})")
        return found[0] if found else None

    def _one(self, kind, name):
        found = [statement for statement in self.statements
                 if isinstance(statement, kind) and statement.name == name]
        if len(found) > 1:
            raise InputError(f"{self.label()}: {name} is given {len(found)} times")
        return found[0] if found else None

    def attribute(self, name):
        statement = self._one(Attribute, name)
        return statement.value if statement else None

    def complex(self, name):
        statement = self._one(Complex, name)
        return statement.values if statement else None

    def complexes(self, name):
        return [statement for statement in self.statements
                if isinstance(statement, Complex) and statement.name == name]

    def set_attribute(self, name, value, kind=None):
        """Replace a simple attribute in place, or append it."""
        if isinstance(value, Attribute):
            attribute = value
        elif kind is not None:
            attribute = Attribute(name, number_text(value) if kind == "number" else str(value), kind)
        elif isinstance(value, str):
            attribute = Attribute.string(name, value)
        else:
            attribute = Attribute.number(name, value)

        current = self._one(Attribute, name)
        if current is None:
            self.statements.append(attribute)
        else:
            self.statements[self.statements.index(current)] = attribute
        return attribute

    def add(self, statement):
        if not isinstance(statement, (Attribute, Complex, Group)):
            raise TypeError(f"not a Liberty statement: {statement!r}")
        self.statements.append(statement)
        return statement

    def remove(self, statement):
        for position, current in enumerate(self.statements):
            if current is statement:
                del self.statements[position]
                return
        raise ValueError(f"{self.label()} holds no such statement")

    def remove_groups(self, type):
        kept = [s for s in self.statements if not (isinstance(s, Group) and s.type == type)]
        removed = len(self.statements) - len(kept)
        self.statements = kept
        return removed

    def __eq__(self, other):
        if not isinstance(other, Group):
            return NotImplemented
        return not compare(self, other)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _values_difference(name, first, second):
    first_table = isinstance(first, np.ndarray)
    if first_table != isinstance(second, np.ndarray):
        return f"{name} is a table in one and a list in the other"

    if first_table:
        if first.shape != second.shape:
            return f"{name} shape {first.shape} != {second.shape}"
        unequal = np.argwhere(first != second)
        if len(unequal) == 0:
            return None
        where = [int(i) for i in unequal[0]]
        verb = "differ" if name == "values" else "differs"
        return (f"{name} {verb} at {where}: "
                f"{number_text(first[tuple(where)])} != {number_text(second[tuple(where)])}")

    if len(first) != len(second):
        return f"{name} has {len(first)} items != {len(second)}"
    for position, (left, right) in enumerate(zip(first, second)):
        if left != right:
            return f"{name} item {position}: {left.kind} {left.text!r} != {right.kind} {right.text!r}"
    return None


def _by_name(group, kind):
    found = {}
    for statement in group.statements:
        if isinstance(statement, kind):
            found.setdefault(statement.name, []).append(statement)
    return found


def _keyed_groups(group):
    keyed = []
    seen = {}
    for child in group.groups():
        key = (child.type, tuple(child.names))
        seen[key] = seen.get(key, 0) + 1
        keyed.append((key, seen[key], child))
    return keyed


def _step(key, occurrence):
    label = f"{key[0]}({','.join(key[1])})"
    return label if occurrence == 1 else f"{label}#{occurrence}"


def compare(first, second, path=None):
    """List the differences between two groups, each with its group path."""
    differences = []
    if path is None:
        path = first.label()
        if first.label() != second.label():
            differences.append(f"{path}: group is {second.label()} in the second")
    elif first.type != second.type or first.names != second.names:
        differences.append(f"{path}: group is {second.label()} in the second")

    # simple attributes
    simple_first, simple_second = _by_name(first, Attribute), _by_name(second, Attribute)
    for name in list(simple_first) + [n for n in simple_second if n not in simple_first]:
        left, right = simple_first.get(name, []), simple_second.get(name, [])
        for position in range(max(len(left), len(right))):
            if position >= len(right):
                differences.append(f"{path}: {name} only in the first")
            elif position >= len(left):
                differences.append(f"{path}: {name} only in the second")
            elif left[position] != right[position]:
                a, b = left[position], right[position]
                differences.append(f"{path}: {name} {a.kind} {a.value!r} != {b.kind} {b.value!r}")

    # complex attributes
    complex_first, complex_second = _by_name(first, Complex), _by_name(second, Complex)
    for name in list(complex_first) + [n for n in complex_second if n not in complex_first]:
        left, right = complex_first.get(name, []), complex_second.get(name, [])
        for position in range(max(len(left), len(right))):
            if position >= len(right):
                differences.append(f"{path}: {name} only in the first")
            elif position >= len(left):
                differences.append(f"{path}: {name} only in the second")
            else:
                problem = _values_difference(name, left[position].values, right[position].values)
                if problem:
                    differences.append(f"{path}: {problem}")

    # child groups, paired by type, names and occurrence
    keyed_first, keyed_second = _keyed_groups(first), _keyed_groups(second)
    index_second = {(key, count): child for key, count, child in keyed_second}
    index_first = {(key, count) for key, count, _ in keyed_first}
    for key, count, child in keyed_first:
        if (key, count) not in index_second:
            differences.append(f"{path}: {_step(key, count)} only in the first")
    for key, count, child in keyed_second:
        if (key, count) not in index_first:
            differences.append(f"{path}: {_step(key, count)} only in the second")
    common_first = [(key, count) for key, count, _ in keyed_first if (key, count) in index_second]
    common_second = [(key, count) for key, count, _ in keyed_second if (key, count) in index_first]
    if common_first != common_second:
        differences.append(f"{path}: child groups are in a different order")
    for key, count, child in keyed_first:
        other = index_second.get((key, count))
        if other is not None:
            differences.extend(compare(child, other, f"{path}/{_step(key, count)}"))

    return differences
