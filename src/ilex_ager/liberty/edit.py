# ==============================================================================
# edit.py: library headers and merging of libraries
# ==============================================================================

import os

from ilex_ager.errors import InputError
from ilex_ager.liberty.model import Attribute, Complex, Group, compare
from ilex_ager.liberty.parser import parse_library
from ilex_ager.liberty.writer import format_statement, format_value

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


def header(library):
    """Copy of a library without its cells."""
    return Group(library.type, list(library.names),
                 [statement for statement in library.copy().statements
                  if not (isinstance(statement, Group) and statement.type == "cell")])


def _load(source, position):
    if isinstance(source, Group):
        return source, f"{source.label()} (input {position})"
    if isinstance(source, (str, os.PathLike)):
        return parse_library(source), str(source)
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


def _check_agreement(first, first_label, other, other_label):
    for name in UNITS + THRESHOLDS + NOMINALS:
        mine, theirs = _settings(first, name), _settings(other, name)
        if mine != theirs:
            raise InputError(f"libraries disagree on {name}: {first_label} has {_shown(mine)}, "
                             f"{other_label} has {_shown(theirs)}")

    conditions = {tuple(group.names): group for group in first.groups("operating_conditions")}
    others = {tuple(group.names): group for group in other.groups("operating_conditions")}
    for names in list(conditions) + [n for n in others if n not in conditions]:
        label = f"operating_conditions({','.join(names)})"
        if names not in others:
            raise InputError(f"libraries disagree on {label}: only {first_label} has it")
        if names not in conditions:
            raise InputError(f"libraries disagree on {label}: only {other_label} has it")
        differences = compare(conditions[names], others[names])
        if differences:
            raise InputError(f"libraries disagree on {label} between {first_label} and "
                             f"{other_label}: {differences[0]}")


def _add_template(merged, template, source_label):
    same = [group for group in merged.groups(template.type) if group.names == template.names]
    if same:
        differences = compare(same[0], template)
        if differences:
            raise InputError(f"{template.label()} of {source_label} differs from the one "
                             f"already merged: {differences[0]}")
        return

    # new templates go after the last template of their type
    position = len(merged.statements)
    for place, statement in enumerate(merged.statements):
        if isinstance(statement, Group) and statement.type == template.type:
            position = place + 1
    merged.statements.insert(position, template.copy())


def merge(libraries):
    """One library holding the cells of all inputs, under the first header."""
    sources = list(libraries)
    if not sources:
        raise InputError("no libraries to merge")
    loaded = [_load(source, position) for position, source in enumerate(sources, start=1)]

    first, first_label = loaded[0]
    merged = header(first)
    for library, label in loaded[1:]:
        _check_agreement(first, first_label, library, label)
        for template_type in TEMPLATES:
            for template in library.groups(template_type):
                _add_template(merged, template, label)

    # Inputs from different runs keep every comment, so none claims all the cells
    comments = list(dict.fromkeys(library.attribute("comment") for library, _ in loaded
                                  if library.attribute("comment") is not None))
    if len(comments) > 1:
        merged.set_attribute("comment", Attribute.string("comment", "; ".join(comments)))

    owners = {}
    for library, label in loaded:
        for cell in library.groups("cell"):
            name = cell.names[0] if cell.names else ""
            if name in owners:
                raise InputError(f"cell {name} is in both {owners[name]} and {label}; choosing the "
                                 f"worse arc of a repeated cell is not built yet")
            owners[name] = label
            merged.statements.append(cell.copy())
    return merged
