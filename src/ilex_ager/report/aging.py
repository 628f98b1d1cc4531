# ==============================================================================
# aging.py: ageing report and per-device shift table
# ==============================================================================

import csv
import io
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("cell", "device", "gate", "duty", "vgs_v", "a_mv", "b1_mv", "b2_mv", "c_mv", "sum_mv")


@dataclass(frozen=True)
class Row:
    """Stress and shift of one pMOS; vgs in V (None when no vector stresses it), shift in V by type."""

    cell:   str
    device: str
    gate:   str
    duty:   float
    vgs:    object
    shift:  object

    def terms_mv(self):
        shift = self.shift
        return (shift.a * 1e3, shift.b1 * 1e3, shift.b2 * 1e3, shift.c * 1e3, shift.total * 1e3)


@dataclass(frozen=True)
class Conditions:
    """Stress of one age run; temperature in C, supply in V, pull in ohm."""

    model:       Path
    years:       float
    temp:        float
    duty:        object
    probability: object
    corner:      str
    section:     str
    vdd:         float
    pull:        float
    held:        tuple


# ------------------------------------------------------------------------------
# aging.csv
# ------------------------------------------------------------------------------

def csv_text(rows):
    """One line per pMOS, the terms in mV to 1 nV."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        vgs = "" if row.vgs is None else f"{row.vgs:.6f}"
        writer.writerow([row.cell, row.device, row.gate, f"{row.duty:.12g}", vgs,
                         *(f"{value:.6f}" for value in row.terms_mv())])
    return text.getvalue()


# ------------------------------------------------------------------------------
# aging_report.md
# ------------------------------------------------------------------------------

def _ohms(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Ω"
    return f"{value:g} Ω"


def _stress_row(conditions):
    if conditions.duty is not None:
        return f"| Stress duty | {conditions.duty:g} for every pMOS that at least one input vector stresses |"
    return (f"| Signal probability | {conditions.probability:g} for every input, the inputs independent; the duty "
            f"of a pMOS is the summed probability of the vectors that stress it |")


def _held(conditions):
    pull = _ohms(conditions.pull)
    if not conditions.held:
        return (f"A disabled three-state output is held at VDD through the {pull} pull in the stress analysis, "
                f"which is the pessimistic bus level, but no listed cell has a three-state output.")
    names = ", ".join(conditions.held)
    return (f"A disabled three-state output was held at VDD through the {pull} pull in the stress analysis, "
            f"which is the pessimistic bus level. The outputs held were {names}.")


def report_text(rows, conditions):
    lines = [
        f"# Ageing report of corner {conditions.corner}",
        "",
        "The threshold shift of every pMOS of the listed cells follows from its stress, which DC operating "
        "points of every input vector at the stress temperature give. Each aged netlist carries "
        "the shift of each pMOS as the default of the source in series with its gate, which raises |Vth| "
        "by the shift. aging.csv holds the rows of section 2 with more digits.",
        "",
        "## 1 Stress conditions",
        "",
        "The stress conditions of the run are given in the table below.",
        "",
        "| Condition | Value |",
        "|---|---|",
        f"| Model file | {conditions.model} |",
        f"| Stress time | {conditions.years:g} years |",
        f"| Stress temperature | {conditions.temp:g} °C |",
        _stress_row(conditions),
        f"| Corner | {conditions.corner}, model section {conditions.section}, VDD {conditions.vdd:g} V |",
        "",
        _held(conditions),
        "",
        "## 2 Threshold shift of each pMOS",
        "",
        "The stress and the shift of every pMOS are given in the table below. A pMOS that no input vector "
        "stresses has no stress |Vgs| and no shift.",
        "",
        "| Cell | Device | Gate | Duty | Stress \\|Vgs\\| (V) | A (mV) | B1 (mV) | B2 (mV) | C (mV) | Sum (mV) |",
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for row in rows:
        vgs = "" if row.vgs is None else f"{row.vgs:.3f}"
        terms = " | ".join(f"{value:.4f}" for value in row.terms_mv())
        lines.append(f"| {row.cell} | {row.device} | {row.gate} | {row.duty:.4g} | {vgs} | {terms} |")
    lines += [
        "",
        "The model file gives the source of every parameter of the Type-A, B1, B2 and C terms.",
    ]
    return "\n".join(lines) + "\n"
