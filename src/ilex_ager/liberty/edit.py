# ==============================================================================
# edit.py: library headers and merging of libraries
# ==============================================================================

import math
import os
from dataclasses import dataclass

from ilex_ager.errors import InputError
from ilex_ager.liberty.model import Attribute, Complex, Group, compare
from ilex_ager.liberty.parser import parse_library
from ilex_ager.liberty.writer import format_statement, format_value
from ilex_ager.options import beyond_float

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")

# Cells name their templates, so merged cells need every template of every input
TEMPLATES = ("lu_table_template", "power_lut_template")

MAX_TRANSITION = "default_max_transition"


def header(library):
    """Copy of a library without its cells."""
    return Group(library.type, list(library.names),
                 [statement for statement in library.copy().statements
                  if not (isinstance(statement, Group) and statement.type == "cell")])


@dataclass
class _Input:
    """One library to merge and how messages name it."""

    library: Group
    label:   str
    path:    str | None = None

    def place(self, group):
        """File and line of a group read from a file, else the input label."""
        if self.path is None or group.line is None:
            return self.label
        return f"{self.path}:{group.line}"

    def comment(self):
        try:
            return self.library.attribute("comment")
        except InputError as error:
            raise InputError(f"{self.label}: {error}") from None


def _load(source, position):
    if isinstance(source, Group):
        return _Input(source, f"{source.label()} (input {position})")
    if isinstance(source, (str, os.PathLike)):
        return _Input(parse_library(source), str(source), str(source))
    raise TypeError(f"not a library or a path: {source!r}")


def _settings(library, name):
    return [statement for statement in library.statements
            if isinstance(statement, (Attribute, Complex)) and statement.name == name]


def _shown(statements):
    texts = []
    for statement in statements:
        if isinstance(statement, Attribute):
            texts.append(format_value(statement.kind, statement.value))
        elif statement.is_table:
            texts.append(format_statement(statement))
        else:
            items = (format_value(item.kind, item.text) for item in statement.values)
            texts.append("(" + ", ".join(items) + ")")
    return " and ".join(texts) or "nothing"


def _check_agreement(first, other):
    for name in UNITS + THRESHOLDS + NOMINALS:
        mine, theirs = _settings(first.library, name), _settings(other.library, name)
        if mine != theirs:
            raise InputError(f"libraries disagree on {name}: {first.label} has {_shown(mine)}, "
                             f"{other.label} has {_shown(theirs)}")

    conditions = {tuple(group.names): group for group in first.library.groups("operating_conditions")}
    others = {tuple(group.names): group for group in other.library.groups("operating_conditions")}
    for names in list(conditions) + [n for n in others if n not in conditions]:
        label = f"operating_conditions({','.join(names)})"
        if names not in others:
            raise InputError(f"libraries disagree on {label}: only {first.place(conditions[names])} has it")
        if names not in conditions:
            raise InputError(f"libraries disagree on {label}: only {other.place(others[names])} has it")
        differences = compare(conditions[names], others[names])
        if differences:
            raise InputError(f"libraries disagree on {label} between {first.place(conditions[names])} "
                             f"and {other.place(others[names])}: {differences[0]}")


def _add_template(merged, template, source, origins):
    key = (template.type, tuple(template.names))
    same = [group for group in merged.groups(template.type) if group.names == template.names]
    if same:
        differences = compare(same[0], template)
        if differences:
            raise InputError(f"{template.label()} of {source.place(template)} differs from the one "
                             f"of {origins[key]}: {differences[0]}")
        return
    origins[key] = source.place(template)

    # new templates go after the last template of their type
    position = len(merged.statements)
    for place, statement in enumerate(merged.statements):
        if isinstance(statement, Group) and statement.type == template.type:
            position = place + 1
    merged.statements.insert(position, template.copy())


def _max_transition(source):
    """default_max_transition statement of an input and its value, or None."""
    found = _settings(source.library, MAX_TRANSITION)
    if not found:
        return None
    if len(found) > 1:
        raise InputError(f"{source.label}: {MAX_TRANSITION} is given {len(found)} times")

    statement = found[0]
    shown = _shown(found)
    if isinstance(statement, Attribute) and statement.kind == "number":
        value = float(statement.value)
        if math.isfinite(value) and value > 0:
            return statement, value

        # A literal beyond the range of a float is shown as written
        beyond = beyond_float(statement.value, value)
        if beyond:
            shown = f"{statement.value} ({beyond} to {value:g} as a float)"
    raise InputError(f"{source.label}: {MAX_TRANSITION} is {shown}, not a number above 0")


def _set_max_transition(merged, loaded):
    given = [found for found in (_max_transition(source) for source in loaded) if found is not None]
    if not given:
        return
    statement, _ = min(given, key=lambda found: found[1])
    least = Attribute(statement.name, statement.value, statement.kind)

    # Replace the first header's value in place, else follow its last simple attribute
    if merged.attribute(MAX_TRANSITION) is not None:
        merged.set_attribute(MAX_TRANSITION, least)
        return
    simple = [place for place, line in enumerate(merged.statements) if isinstance(line, Attribute)]
    merged.statements.insert(simple[-1] + 1 if simple else 0, least)


def merge(libraries):
    """One library holding the cells of all inputs, under the first header.

    The merged default_max_transition is the least of the inputs that give one,
    because a larger one would let STA extrapolate a cell past its own grid; inputs
    without one take no part, and when no input gives one the merged library has
    none. A value that is not a number above 0 is bad input.
    """
    sources = list(libraries)
    if not sources:
        raise InputError("no libraries to merge")
    loaded = [_load(source, position) for position, source in enumerate(sources, start=1)]

    first = loaded[0]
    merged = header(first.library)
    origins = {}
    for template_type in TEMPLATES:
        for template in first.library.groups(template_type):
            origins.setdefault((template.type, tuple(template.names)), first.place(template))
    for other in loaded[1:]:
        _check_agreement(first, other)
        for template_type in TEMPLATES:
            for template in other.library.groups(template_type):
                _add_template(merged, template, other, origins)

    # Inputs from different runs keep every comment, so none claims all the cells
    comments = list(dict.fromkeys(comment for comment in (source.comment() for source in loaded)
                                  if comment is not None))
    if len(comments) > 1:
        merged.set_attribute("comment", Attribute.string("comment", "; ".join(comments)))
    _set_max_transition(merged, loaded)

    owners = {}
    for source in loaded:
        for cell in source.library.groups("cell"):
            name = cell.names[0] if cell.names else ""
            if name in owners:
                raise InputError(f"cell {name} is in both {owners[name]} and {source.place(cell)}; "
                                 f"choosing the worse arc of a repeated cell is not built yet")
            owners[name] = source.place(cell)
            merged.statements.append(cell.copy())
    return merged
