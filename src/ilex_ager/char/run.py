# ==============================================================================
# run.py: characterise the cells of cells.toml at one corner
# ==============================================================================

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ilex_ager import __version__, kit
from ilex_ager.char import decks, grid as grids
from ilex_ager.char.three_state import output_stage
from ilex_ager.char.library import (Arc, Cell, Pin, cell_group, header, library_name, template_name,
                                   written_capacitance)
from ilex_ager.char.logic import (enable_senses, enable_states, enabled_states, parse_function, side_states,
                                  slowest, vectors)
from ilex_ager.errors import CheckError, InputError, read_entries, read_text
from ilex_ager.kit.header import read_shipped
from ilex_ager.liberty.writer import write_file
from ilex_ager.options import counted
from ilex_ager.outputs import (MANIFEST_TITLE, check_target, failure, keep, pair, quote, quoted_list,
                               staged)
from ilex_ager.spice import child_cpu, default_workers, ngspice, read_results, run_jobs

SIGNIFICANT     = 7
LEVEL_TOLERANCE = 0.02
LOGIC_TOLERANCE = 0.10
HOLD_TOLERANCE  = 0.01
MEASURES        = ("delay_first", "slew_first", "delay_second", "slew_second")
ENABLE_MEASURES = ("delay_enable", "slew_enable", "level_enable")
DISABLE_VALUES  = ("delay_disable", "level_disable", "conductance_disable", "rest_disable")
COMBINATIONAL   = "combinational"
THREE_STATE     = "three_state"
CELL_KEYS       = ("name",)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

NAME_LINE = re.compile(r"""^\s*name\s*=\s*(["'])(.*?)\1""")


def listed_lines(path):
    """Lines of each cell name in a cell list, in the order they appear."""
    lines = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = NAME_LINE.match(line)
        if match:
            lines.setdefault(match.group(2), []).append(number)
    return lines


def where_listed(path, name, occurrence=0):
    lines = listed_lines(path).get(name, [])
    return f"{path}:{lines[occurrence]}" if len(lines) > occurrence else str(path)


def read_cells(path):
    path = Path(path)
    entries = read_entries(path, "cell list", "cell", CELL_KEYS, ", each with a name")
    names = [entry.get("name") for entry, _ in entries]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise InputError(f"{path}: needs [[cell]] entries, each with a name")
    for position, name in enumerate(names):
        if name in names[:position]:
            first = where_listed(path, name).rpartition(":")[2]
            raise InputError(f"{where_listed(path, name, 1)}: cell {name} is listed twice (first at line {first})")
    return names


@dataclass
class ArcPlan:
    cell:   str
    output: str
    pin:    str
    states: list
    grid:   object
    key:    str = ""
    kind:   str = COMBINATIONAL
    stages: dict = None
    own:    float = 0.0

    def __post_init__(self):
        self.key = grids.table_key(self.cell, self.output, self.pin)

    def placed(self, loads):
        """External loads of the deck for load indices; a three-state output's index holds its own
        written capacitance too, as OpenSTA adds it to the net."""
        return [load - self.own for load in loads]


@dataclass
class Context:
    corner:       object
    header:       object
    facts:        dict
    subcircuits:  dict
    netlists:     dict
    runs:         Path
    workers:      int
    shift_sets:   list = field(default_factory=lambda: [None])
    capacitances: dict = field(default_factory=dict)
    tables:       dict = field(default_factory=dict)
    plans:        list = field(default_factory=list)
    searched:     dict = field(default_factory=dict)


def make_context(names, corner, runs, workers=None, shifts=None):
    """Shipped facts and written netlists of the named cells at one corner."""
    header_facts, facts = read_shipped(kit.shipped_liberty(corner), names)
    shifts = shifts or {}
    subcircuits = {name: kit.read_subcircuit(name) for name in names}
    netlists = {name: kit.write_subcircuit(subcircuits[name], shifts.get(name)) for name in names}
    return Context(corner, header_facts, facts, subcircuits, netlists, Path(runs) if runs else None,
                   workers or default_workers())


def rounded(value):
    """Value in library units, cut to the digits that ngspice printed."""
    return float(f"{value:.{SIGNIFICANT}g}")


# ------------------------------------------------------------------------------
# Function check and pin capacitance
# ------------------------------------------------------------------------------

def check_logic(facts, values, vdd, folder):
    """Outputs at the rail that the function gives, and disabled three-state outputs at mid-rail."""
    functions = {output: parse_function(text) for output, text in facts.outputs.items()}
    disabled = {output: parse_function(text) for output, text in facts.three_state.items()}
    for index, vector in enumerate(vectors(facts.inputs)):
        for output, function in functions.items():
            level = values[f"logic {index} {output}"]
            if output in disabled and disabled[output].evaluate(vector):
                expected, meaning = vdd / 2, "floats, so its mid-rail pull gives"
            else:
                expected, meaning = (vdd if function.evaluate(vector) else 0.0), "function gives"
            if abs(level - expected) > LOGIC_TOLERANCE * vdd:
                state = " ".join(f"{pin}={int(bit)}" for pin, bit in vector.items())
                raise CheckError(f"{facts.name}: {output} is {level:.3f} V at {state}, "
                                 f"{meaning} {expected:.2f} V (run {folder})")


def disabled_vectors(facts, output):
    """Input vectors, with their index, in which a three-state output is disabled."""
    three_state = parse_function(facts.three_state[output])
    return [(index, vector) for index, vector in enumerate(vectors(facts.inputs)) if three_state.evaluate(vector)]


def output_capacitance(output, vectors_off, values, vdd, capacitance_unit, folder, cell):
    """Rise and fall capacitance of a three-state output with the driver off, in the state with the
    larger mean."""
    best = None
    for index, vector in vectors_off:
        rise = rounded(-values[f"charge_rise {output} {index}"] / vdd / capacitance_unit)
        fall = rounded(values[f"charge_fall {output} {index}"] / vdd / capacitance_unit)
        if rise <= 0 or fall <= 0:
            raise CheckError(f"{cell}/{output}: charge has the wrong sign (run {folder})")
        candidate = (rise + fall) / 2, rise, fall, dict(vector)
        if best is None or candidate[0] > best[0]:
            best = candidate
    if best is None:
        raise CheckError(f"{cell}/{output}: no input vector disables the output")
    return best


def pin_capacitance(facts, values, vdd, capacitance_unit, folder):
    """Rise and fall capacitance of each input in the side state with the largest mean."""
    result = {}
    for pin in facts.inputs:
        best = None
        for index, vector in enumerate(vectors(facts.inputs)):
            if vector[pin]:
                continue
            rise = rounded(-values[f"charge_rise {pin} {index}"] / vdd / capacitance_unit)
            fall = rounded(values[f"charge_fall {pin} {index}"] / vdd / capacitance_unit)
            if rise <= 0 or fall <= 0:
                raise CheckError(f"{facts.name}/{pin}: charge has the wrong sign (run {folder})")
            others = {name: level for name, level in vector.items() if name != pin}
            candidate = (rise + fall) / 2, rise, fall, others
            if best is None or candidate[0] > best[0]:
                best = candidate
        result[pin] = best
    return result


def cell_keys(facts):
    keys = []
    for index, vector in enumerate(vectors(facts.inputs)):
        keys += [f"logic {index} {output}" for output in facts.outputs]
        for pin in facts.inputs:
            if not vector[pin]:
                keys += [f"charge_rise {pin} {index}", f"charge_fall {pin} {index}"]
    return keys


# ------------------------------------------------------------------------------
# Arc tables
# ------------------------------------------------------------------------------

def arc_plans(facts, stored, grids_path=None, remedy="run ilex-ager char with --refine", subcircuit=None):
    plans = []
    for output, text in facts.outputs.items():
        function = parse_function(text)
        three_state = parse_function(facts.three_state[output]) if output in facts.three_state else None
        for pin in facts.inputs:
            kind = COMBINATIONAL
            stages = None
            if pin in function.names():
                states = (side_states(function, facts.inputs, pin) if three_state is None
                          else enabled_states(function, three_state, facts.inputs, pin))
            elif three_state is not None and pin in three_state.names():
                kind = THREE_STATE
                states = enable_states(function, three_state, facts.inputs, pin)
                if states:
                    enable_senses(states)
                    stages = output_stage(subcircuit or kit.read_subcircuit(facts.name), output, pin)
            else:
                continue
            if not states:
                continue
            key = grids.table_key(facts.name, output, pin)
            if stored is not None:
                if key not in stored:
                    raise InputError(f"{grids_path or 'grids file'}: no grid for table {key}; {remedy}")
                start = stored[key]
            elif (output, pin) in facts.grids:
                index_1, index_2 = facts.grids[(output, pin)]
                start = grids.Grid(index_1, index_2)
            else:
                raise InputError(f"{facts.name}: the shipped Liberty gives no grid for {pin} to {output}")
            plans.append(ArcPlan(facts.name, output, pin, states, start, kind=kind, stages=stages))
    return plans


def own_load(plan, own, facts, refine_grid):
    """Set the own capacitance of a three-state output's plan, and on a search move the shipped grid
    onto it; a message when the grid has a load index at or below that capacitance.

    The shipped index holds the shipped capacitance of the pin, so the search starts from the shipped
    external loads plus the pin's own written capacitance.
    """
    plan.own = own
    if refine_grid:
        shipped = facts.capacitance[plan.output]
        plan.grid = grids.Grid(plan.grid.index_1, [rounded(load - shipped + own) for load in plan.grid.index_2])
    least = min(plan.grid.index_2)
    if least <= own:
        return (f"{plan.key}: load index {least:g} is not above the written capacitance {own:g} of "
                f"{plan.output}, which the index of a three-state output holds")
    return ""


def arc_job_for(plan, context, slews, loads, state_indices, name):
    states = [(index, plan.states[index]) for index in state_indices]
    subcircuit = context.subcircuits[plan.cell]
    loads = plan.placed(loads)
    if plan.kind == THREE_STATE:
        return decks.three_state_job(name, subcircuit, context.netlists[plan.cell],
                                     context.facts[plan.cell].inputs, plan.pin, plan.output, states, plan.stages,
                                     context.shift_sets, slews, loads, context.corner, context.header)
    return decks.arc_job(name, subcircuit, context.netlists[plan.cell], context.facts[plan.cell].inputs,
                         plan.pin, plan.output, states, context.shift_sets, slews, loads,
                         context.corner, context.header)


def arc_keys(state_indices, sets, shape, kind=COMBINATIONAL):
    keys = []
    for state in state_indices:
        for set_index in range(sets):
            for row in range(shape[0]):
                for column in range(shape[1]):
                    suffix = f"{state} {set_index} {row} {column}"
                    if kind == THREE_STATE:
                        keys += [f"{name} {suffix}" for name in ENABLE_MEASURES + DISABLE_VALUES]
                    else:
                        keys += [f"{measure} {suffix}" for measure in MEASURES]
                        keys += [f"level_first {suffix}", f"level_second {suffix}"]
                    keys.append(f"step {suffix}")
    return keys


def state_tables(plan, values, state_indices, shape, context, folder):
    """Measured tables of each side state of set 0, in library units."""
    vdd = context.corner.vdd
    scales = {"delay_first": context.header.time_unit, "delay_second": context.header.time_unit,
              "slew_first": context.header.time_unit * context.header.slew_derate,
              "slew_second": context.header.time_unit * context.header.slew_derate}
    result = {}
    for state_index in state_indices:
        state = plan.states[state_index]
        edges = decks.EDGES[state.sense]
        tables = {name: np.zeros(shape) for name in MEASURES}
        for row in range(shape[0]):
            for column in range(shape[1]):
                suffix = f"{state_index} 0 {row} {column}"
                for name in MEASURES:
                    tables[name][row, column] = rounded(values[f"{name} {suffix}"] / scales[name])
                first_rail = vdd if edges["first"] == "rise" else 0.0
                for edge, rail in (("first", first_rail), ("second", vdd - first_rail)):
                    level = values[f"level_{edge} {suffix}"]
                    if abs(level - rail) > LEVEL_TOLERANCE * vdd:
                        raise CheckError(f"{plan.key}: output at {level:.3f} V, not settled at the end "
                                         f"of the {edge} edge, point {row},{column} (run {folder})")
        result[state_index] = {
            f"cell_{edges['first']}": tables["delay_first"],
            f"{edges['first']}_transition": tables["slew_first"],
            f"cell_{edges['second']}": tables["delay_second"],
            f"{edges['second']}_transition": tables["slew_second"],
        }
    return result


def three_state_tables(plan, values, state_indices, shape, context, folder):
    """Enable and disable tables of each side state of set 0, in library units."""
    vdd = context.corner.vdd
    time_unit = context.header.time_unit
    result = {}
    for state_index in state_indices:
        state = plan.states[state_index]
        edge = "rise" if state.level else "fall"
        start = vdd if state.level else 0.0
        delay_enable, slew_enable, delay_disable = (np.zeros(shape) for _ in range(3))
        for row in range(shape[0]):
            for column in range(shape[1]):
                suffix = f"{state_index} 0 {row} {column}"
                where = f"point {row},{column}, {state.label()} (run {folder})"
                delay_enable[row, column] = rounded(values[f"delay_enable {suffix}"] / time_unit)
                slew_enable[row, column] = rounded(values[f"slew_enable {suffix}"] / time_unit
                                                   / context.header.slew_derate)
                delay_disable[row, column] = rounded(values[f"delay_disable {suffix}"] / time_unit)
                level = values[f"level_enable {suffix}"]
                if abs(level - start) > LEVEL_TOLERANCE * vdd:
                    raise CheckError(f"{plan.key}: output at {level:.3f} V, not settled at the end of the "
                                     f"enable edge, {where}")
                level = values[f"level_disable {suffix}"]
                if abs(level - start) > HOLD_TOLERANCE * vdd:
                    raise CheckError(f"{plan.key}: the enabled output sits at {level:.4f} V under the pull, "
                                     f"more than {HOLD_TOLERANCE:.0%} from its rail, {where}")
                conductance = values[f"conductance_disable {suffix}"]
                rest = values[f"rest_disable {suffix}"]
                if not conductance > 0:
                    raise CheckError(f"{plan.key}: the enabled output-stage fingers do not conduct, {where}")
                if not rest < decks.EVENT_FRACTION * conductance:
                    raise CheckError(f"{plan.key}: the output-stage conductance is still {rest / conductance:.2f} "
                                     f"of its enabled value at the end of the disable edge, {where}")
        disable = "cell_rise" if not state.level else "cell_fall"
        result[state_index] = {
            "enable": {f"cell_{edge}": delay_enable, f"{edge}_transition": slew_enable},
            "disable": {disable: delay_disable},
        }
    return result


def slowest_by_sense(plan, tables_by_state):
    """Tables of each timing group, keyed by timing type and sense, each point from the slowest
    side state that feeds the table."""
    if plan.kind == THREE_STATE:
        senses = enable_senses([plan.states[index] for index in tables_by_state])
        result = {}
        for group, timing_type, sense in (("enable", "three_state_enable", senses[0]),
                                          ("disable", "three_state_disable", senses[1])):
            tables = {}
            chosen = {}
            names = {name for index in tables_by_state for name in tables_by_state[index][group]}
            for name in sorted(names):
                feeding = {index: tables_by_state[index][group][name] for index in tables_by_state
                           if name in tables_by_state[index][group]}
                tables[name], chosen[name] = slowest(feeding)
            result[(timing_type, sense)] = (tables, chosen)
        return result
    result = {}
    for sense in ("positive_unate", "negative_unate"):
        indices = [index for index in tables_by_state if plan.states[index].sense == sense]
        if not indices:
            continue
        tables = {}
        chosen = {}
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            tables[name], chosen[name] = slowest({index: tables_by_state[index][name] for index in indices})
        result[(COMBINATIONAL, sense)] = (tables, chosen)
    return result


def simulate_arcs(plans, context, label, doubled=False, split=False):
    """Run every plan's grid (or doubled grid) and return slowest tables by plan key."""
    jobs = []
    expectations = {}
    for plan in plans:
        slews = grids.doubled(plan.grid.index_1) if doubled else list(plan.grid.index_1)
        loads = grids.doubled(plan.grid.index_2) if doubled else list(plan.grid.index_2)
        shape = (len(slews), len(loads))
        groups = [[index] for index in range(len(plan.states))] if split else [list(range(len(plan.states)))]
        for group in groups:
            suffix = f"_s{group[0]}" if split else ""
            name = f"{label}_{plan.cell}_{plan.output}_{plan.pin}{suffix}"
            jobs.append(arc_job_for(plan, context, slews, loads, group, name))
            expectations[name] = (plan, group, shape)

    outcomes = run_jobs(jobs, context.runs, context.workers)
    per_plan = {}
    failures = {}
    for name, (plan, group, shape) in expectations.items():
        outcome = outcomes[name]
        try:
            values = read_results(outcome, arc_keys(group, len(context.shift_sets), shape, plan.kind))
            reader = three_state_tables if plan.kind == THREE_STATE else state_tables
            per_plan.setdefault(plan.key, {}).update(reader(plan, values, group, shape, context, outcome.folder))
        except CheckError as error:
            failures[plan.key] = str(error)
    results = {}
    for plan in plans:
        if plan.key in failures:
            continue
        results[plan.key] = slowest_by_sense(plan, per_plan[plan.key])
    return results, failures


# ------------------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------------------

def _flatten(by_group):
    return {f"{timing_type} {sense}/{name}": table for (timing_type, sense), (tables, _) in by_group.items()
            for name, table in tables.items()}


def _coarse_result(tables, chosen):
    """Tables and chosen states of the grid points of a doubled-grid run."""
    points = {name: {(row // 2, column // 2): state for (row, column), state in states.items()
                     if row % 2 == 0 and column % 2 == 0}
              for name, states in chosen.items()}
    return {name: grids.coarse(table) for name, table in tables.items()}, points


def refine(plans, context):
    """Grow each plan's grid where the bilinear value misses half the bound."""
    time_unit_ps = context.header.time_unit / 1e-12
    final = {}
    failures = {}
    active = list(plans)
    for round_number in range(1, grids.MAX_ROUNDS + 2):
        if not active:
            break
        results, failed = simulate_arcs(active, context, f"refine{round_number}", doubled=True, split=True)
        failures.update(failed)
        still = []
        for plan in active:
            if plan.key not in results:
                continue
            review = grids.review(plan.grid, _flatten(results[plan.key]), time_unit_ps)
            coarse_tables = {group: _coarse_result(tables, chosen)
                             for group, (tables, chosen) in results[plan.key].items()}
            print(f"refine: round {round_number} {plan.key} grid {plan.grid.shape()} "
                  f"worst {review.worst_ratio:.2f} of half the bound, "
                  f"{counted(len(review.misses), 'miss', 'misses')}",
                  file=sys.stderr)
            bigger = grids.refined(plan.grid, review) if review.misses else plan.grid
            if bigger.shape() == plan.grid.shape() or round_number > grids.MAX_ROUNDS:
                # Half the bound is the target; a miss of the whole bound drops the cell
                plan.grid = grids.judged(plan.grid, review, time_unit_ps)
                if plan.grid.verdict == "miss":
                    failures[plan.key] = miss_message(plan)
                final[plan.key] = (plan, coarse_tables)
                continue
            plan.grid = bigger
            still.append(plan)
        active = still
    return final, failures


def miss_message(plan):
    grid = plan.grid
    return (f"{plan.key}: misses the sign-off bound between grid points by {grid.worst_ps:.2f} ps "
            f"({grid.worst_pct:.1f} %, {grid.worst_ratio / 2:.2f} of the bound) after refinement")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL).stdout
    except OSError as error:
        raise CheckError(f"ngspice does not run: {error}") from None
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split()[0]
    raise CheckError("ngspice printed no version")


def check_grids_target(path):
    """Refuse a grids file that the search could not write at its end."""
    if path.is_dir():
        raise InputError(f"{path}: is a folder, not a grids file")
    folder = path.parent.resolve()
    while not folder.exists():
        folder = folder.parent
    if not folder.is_dir() or not os.access(folder, os.W_OK):
        raise InputError(f"{path}: cannot be written ({folder} is not a writable folder); "
                         f"give another grids file with --grids FILE")


def refuse_unbuilt(facts, cells_path):
    """Stop on cells that this release cannot characterise, before any simulation."""
    for name, cell in facts.items():
        where = where_listed(cells_path, name)
        if cell.sequential:
            raise InputError(f"{where}: {name} is sequential ({cell.sequential}); "
                             f"sequential cells are not in this release")


def chosen_cells(names, only, cells_path):
    """Cells to simulate: every listed cell, or those of --only in the list's order."""
    if only is None:
        return list(names)
    if not only:
        raise InputError("--only names no cell")
    for position, name in enumerate(only):
        if name not in names:
            raise InputError(f"--only: {name} is not listed in {cells_path}")
        if name in only[:position]:
            raise InputError(f"--only: {name} is named twice")
    return [name for name in names if name in only]


def grid_remedy(cells_path, corner_name, grids_path, missing="cells"):
    """How to get a missing grid without writing into the installed package."""
    own = grids_path
    steps = ""
    if grids_path.resolve() == grids.packaged(corner_name).resolve():
        own = Path("grids.toml")
        if grids_path.is_file():
            steps = f"copy {grids_path} to a file of your own ({own}), "
    only = " --only CELLS" if missing == "cells" else ""
    return (f"{steps}search the missing {missing} with `ilex-ager char {cells_path} --corner {corner_name} "
            f"-o DIR --refine --grids {own}{only}`, which writes the searched grids into {own} and "
            f"DIR/grids.toml, then give --grids {own}")


def characterise(cells_path, corner_name, out_dir, refine_grid=False, workers=None, grids_path=None,
                 shifts=None, variant="fresh", only=None):
    started = time.monotonic()
    cpu_before = child_cpu()
    names = read_cells(cells_path)
    simulated = chosen_cells(names, only, cells_path)
    corner = kit.corner(corner_name)
    if refine_grid and not grids_path:
        raise InputError(f"--refine needs --grids FILE, the grids file to write; the committed grids are "
                         f"searched again with `make grids CORNER={corner.name}` in a clone")
    grids_path = Path(grids_path) if grids_path else grids.packaged(corner.name)
    out = Path(out_dir)
    check_target(out, "char")
    ngspice()

    # Refusals, before anything is simulated or written
    for name in names:
        if not kit.has_cell(name):
            raise InputError(f"{where_listed(cells_path, name)}: unknown cell {name}, "
                             f"not in {kit.cell_spice().name}")
    context = make_context(names, corner, None, workers, shifts)
    refuse_unbuilt({name: context.facts[name] for name in simulated}, cells_path)
    remedy = grid_remedy(cells_path, corner.name, grids_path)
    if refine_grid:
        check_grids_target(grids_path)
        kept = grids.read_grids(grids_path) if grids_path.exists() else {}
        kept = {key: grid for key, grid in kept.items() if key.split("/")[0] not in simulated}
        stored = None
    elif grids_path.is_dir():
        raise InputError(f"{grids_path}: is a folder, not a grids file")
    elif not grids_path.is_file():
        raise InputError(f"{grids_path}: no grids file of corner {corner.name}; "
                         f"{grid_remedy(cells_path, corner.name, grids_path, 'grids')}")
    else:
        stored = grids.read_grids(grids_path)
    plans_by_cell = {name: arc_plans(context.facts[name], stored, grids_path, remedy, context.subcircuits[name])
                     for name in simulated}

    with staged(out, "char") as run:
        staging = run.folder
        context.runs = staging / "runs"
        failures, written = _run(simulated, corner, context, plans_by_cell, staging, refine_grid,
                                 grids_path, variant)
        failures = {name: message.replace(str(staging), str(out.resolve())) for name, message in failures.items()}

        # Results are kept from here on, because a search may have cost hours
        try:
            write_manifest(staging, corner, context.header, names, simulated, written, failures, context)
            if refine_grid:
                (staging / "grids.toml").write_text(grids.format_grids(grids_path.name, corner.name,
                                                                       {**kept, **context.searched}))
        except OSError as error:
            raise keep(staging, f"cannot finish the run: {failure(error)}") from None
        run.install(grids_path if refine_grid else None)

    # Summary
    run.report_replaced()
    for name, message in failures.items():
        print(f"char: {name} left out: {message}", file=sys.stderr)
    for name in written:
        print(f"char: wrote {out / f'{name}.lib'}", file=sys.stderr)
    if refine_grid:
        print(f"char: wrote {grids_path}", file=sys.stderr)
    print(f"char: simulated {len(simulated)} of {counted(len(names), 'listed cell')}", file=sys.stderr)
    print(f"char: wrote {out / 'manifest.toml'}, {counted(len(names), 'netlist')} in {out / 'netlists'} "
          f"and the run folders in {out / 'runs'}; {time.monotonic() - started:.0f} s wall, "
          f"{child_cpu() - cpu_before:.1f} CPU-s of ngspice", file=sys.stderr)
    return 1 if failures else 0


def _run(names, corner, context, plans_by_cell, out, refine_grid, grids_path, variant):
    """Simulate into a staging folder and write its libraries; failures and written cells."""
    header_facts, facts, subcircuits = context.header, context.facts, context.subcircuits

    # Netlists
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for name, text in context.netlists.items():
        (out / "netlists" / f"{name}.sp").write_text(text)
    failures = {}

    # Function check and pin capacitance, before any timing run
    jobs = [decks.cell_job(f"cell_{name}", subcircuits[name], context.netlists[name], facts[name].inputs,
                           list(facts[name].outputs), list(vectors(facts[name].inputs)), corner, header_facts,
                           floating=list(facts[name].three_state))
            for name in names]
    jobs += [decks.output_job(f"output_{name}_{output}", subcircuits[name], context.netlists[name],
                              facts[name].inputs, output, disabled_vectors(facts[name], output), corner,
                              header_facts)
             for name in names for output in facts[name].three_state]
    outcomes = run_jobs(jobs, context.runs, context.workers)
    capacitances = {}
    for name in names:
        outcome = outcomes[f"cell_{name}"]
        try:
            values = read_results(outcome, cell_keys(facts[name]))
            check_logic(facts[name], values, corner.vdd, outcome.folder)
            capacitances[name] = pin_capacitance(facts[name], values, corner.vdd,
                                                 header_facts.capacitance_unit, outcome.folder)
            for output in facts[name].three_state:
                outcome = outcomes[f"output_{name}_{output}"]
                vectors_off = disabled_vectors(facts[name], output)
                values = read_results(outcome, [f"{kind} {output} {index}" for index, _ in vectors_off
                                                for kind in ("charge_rise", "charge_fall")])
                capacitances[name][output] = output_capacitance(output, vectors_off, values, corner.vdd,
                                                                header_facts.capacitance_unit, outcome.folder,
                                                                name)
        except CheckError as error:
            failures[name] = str(error)
    context.capacitances = capacitances

    # Tables of a three-state output are indexed by the whole net load
    for name in names:
        if name in failures:
            continue
        for plan in plans_by_cell[name]:
            if plan.output not in facts[name].three_state:
                continue
            _, rise, fall, _ = capacitances[name][plan.output]
            message = own_load(plan, written_capacitance(rise, fall), facts[name], refine_grid)
            if message:
                failures[name] = message

    # Arcs
    plans = [plan for name in names if name not in failures for plan in plans_by_cell[name]]
    if refine_grid:
        final, arc_failures = refine(plans, context)
        context.searched = {key: plan.grid for key, (plan, _) in final.items()}
        tables = {key: result for key, (_, result) in final.items()}
    else:
        recorded = {plan.key: miss_message(plan) for plan in plans if plan.grid.verdict == "miss"}
        plans = [plan for plan in plans if plan.cell not in {key.split("/")[0] for key in recorded}]
        before = child_cpu()
        tables, arc_failures = simulate_arcs(plans, context, "arc")
        arc_failures.update(recorded)
        points = sum(len(plan.states) * len(plan.grid.index_1) * len(plan.grid.index_2) for plan in plans)
        seconds = child_cpu() - before
        print(f"char: {counted(points, 'table point')} in {counted(len(plans), 'arc deck')}, "
              f"{seconds:.1f} CPU-s of ngspice, "
              f"{seconds / max(points, 1):.3f} CPU-s per point with model loads", file=sys.stderr)
    for key, message in arc_failures.items():
        failures.setdefault(key.split("/")[0], message)
    context.tables = tables
    context.plans = plans

    # Libraries
    written = []
    templates_by_cell = {}
    cells = {}
    for name in names:
        if name in failures:
            continue
        cell = Cell(name, kit.cell_area(name), [])
        for pin in facts[name].inputs:
            _, rise, fall, _ = capacitances[name][pin]
            cell.pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall))
        for output, function in facts[name].outputs.items():
            pin = Pin(output, "output", function=function, three_state=facts[name].three_state.get(output, ""))
            if output in capacitances[name]:
                _, pin.rise_capacitance, pin.fall_capacitance, _ = capacitances[name][output]
            for plan in plans:
                if plan.cell != name or plan.output != output:
                    continue
                for (timing_type, sense), (arc_tables, _) in tables[plan.key].items():
                    pin.arcs.append(Arc(plan.pin, sense, list(plan.grid.index_1), list(plan.grid.index_2),
                                        arc_tables, timing_type))
            cell.pins.append(pin)
        cells[name] = cell
        templates_by_cell[name] = {template_name(arc) for pin in cell.pins for arc in pin.arcs}

    made_by = (f"Made by ilex-ager {__version__} char --corner {corner.name} from its own ngspice runs "
               f"({ngspice_version()}), grids {'searched by --refine' if refine_grid else grids_path.name}. "
               f"Every input edge is a straight ramp from rail to rail, as the shipped driver waveform ramp is, "
               f"and a slew index is the time between the slew thresholds of that ramp")
    for name, cell in cells.items():
        comment = made_by
        if facts[name].three_state:
            comment += (". The load index of a three-state output's tables is the whole capacitance of the net "
                        "it drives, its own written capacitance included, which OpenSTA adds to the net")
        library = header(library_name(corner.name, variant), corner, header_facts, templates_by_cell[name],
                         comment, cell.largest_slew())
        library.add(cell_group(cell))
        write_file(library, out / f"{name}.lib")
        written.append(name)
    return failures, written


def state_summary(plan, by_group):
    """Side state that wins most points of each table, and points where delay and slew differ."""
    lines = []
    for (timing_type, sense), (_, chosen) in by_group.items():
        group = sense if timing_type == COMBINATIONAL else f"{timing_type} {sense}"
        for name, points in chosen.items():
            counts = {}
            for state in points.values():
                counts[state] = counts.get(state, 0) + 1
            winner = max(sorted(counts), key=lambda state: counts[state])
            lines.append(f"{group} {name}: {plan.states[winner].label()} at {counts[winner]} of {len(points)}")
        for edge in ("rise", "fall"):
            delay = chosen.get(f"cell_{edge}")
            slew = chosen.get(f"{edge}_transition")
            if delay is None or slew is None:
                continue
            split = sum(1 for point in delay if delay[point] != slew[point])
            lines.append(f"{group} {edge}: delay and slew from different states at {split} points")
    return lines


def write_manifest(out, corner, header_facts, names, simulated, written, failures, context):
    capacitances, tables, plans = context.capacitances, context.tables, context.plans
    lines = [
        MANIFEST_TITLE,
        "",
        f'kit          = "{kit.PDK_VARIANT}/{kit.LIBRARY}"',
        f'corner       = "{corner.name}"',
        f'section      = "{corner.section}"',
        f"vdd          = {corner.vdd!r}",
        f"temperature  = {corner.temp!r}",
        f'ngspice      = "{ngspice_version()}"',
        f"time_unit_s  = {header_facts.time_unit!r}",
        f"input_pct    = {pair(header_facts.input_threshold)}",
        f"output_pct   = {pair(header_facts.output_threshold)}",
        f"slew_low_pct = {pair(header_facts.slew_lower)}",
        f"slew_top_pct = {pair(header_facts.slew_upper)}",
        f"slew_derate  = {header_facts.slew_derate!r}",
        f"cells        = {quoted_list(names)}",
        f"simulated    = {quoted_list(simulated)}",
        f"written      = {quoted_list(written)}",
    ]
    for name, message in failures.items():
        lines += ["", "[[failure]]", f'cell    = "{name}"', f"message = {quote(message)}"]
    for plan in plans:
        lines += ["", "[[arc]]", f'table   = "{plan.key}"',
                  f"index_1 = [{', '.join(repr(value) for value in plan.grid.index_1)}]",
                  f"index_2 = [{', '.join(repr(value) for value in plan.grid.index_2)}]",
                  f"states  = [{', '.join(quote(state.description()) for state in plan.states)}]"]
        if plan.own:
            # The deck placed each load index less this, the output's own written capacitance
            lines.append(f"own_capacitance = {plan.own!r}")
        if plan.key in tables:
            lines.append(f"slowest = [{', '.join(quote(line) for line in state_summary(plan, tables[plan.key]))}]")
    for plan in plans:
        if plan.kind != THREE_STATE:
            continue
        for state in plan.states:
            fingers = plan.stages[state.level]
            lines += ["", "[[disable]]", f'table    = "{plan.key}"',
                      f'liberty  = "{"cell_fall" if state.level else "cell_rise"}"',
                      f"start    = {int(state.level)}", f"state    = {quote(state.label())}",
                      f"devices  = [{', '.join(quote(device) for device in fingers.devices)}]",
                      f'model    = "{fingers.model}"', f"gate     = {quote(fingers.gate)}",
                      f'rail     = "{fingers.rail}"', f"pull_ohm = {decks.PULL_OHM!r}"]
    for name, pins in capacitances.items():
        for pin, (_, rise, fall, others) in pins.items():
            state = " ".join(f"{other}={int(level)}" for other, level in others.items()) or "-"
            lines += ["", "[[capacitance]]", f'pin   = "{name}/{pin}"', f"rise  = {rise!r}",
                      f"fall  = {fall!r}", f"state = {quote(state)}"]
    for set_index, shifts in enumerate(context.shift_sets):
        lines += ["", "[[gate_source_set]]", f"index  = {set_index}"]
        if shifts is None:
            lines.append('shifts = "netlist defaults"')
        else:
            lines.append("shifts = { " + ", ".join(f"{device} = {value!r}" for device, value in
                                                   sorted(shifts.items())) + " }")
    (out / "manifest.toml").write_text("\n".join(lines) + "\n")
