# ==============================================================================
# test_arc_deck.py: arc deck edges from DC against stand-alone runs
# ==============================================================================

import re
from pathlib import Path

import pytest

from ilex_ager import kit
from ilex_ager.char import grid as grids
from ilex_ager.char import run as char_run
from ilex_ager.char.logic import parse_function, side_states
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.parser import parse_library
from ilex_ager.spice import Outcome

ROOT    = Path(__file__).parent.parent
CORNER  = "tt_1v80_25C"
CLKINV  = "sky130_fd_sc_hd__clkinv_8"
A21OI   = "sky130_fd_sc_hd__a21oi_2"
VDD     = 1.8

# Point of a21oi_2 A1 to Y that missed with one pulse a point (ns, pF)
SURVIVOR = (0.333738, 0.00146418)

# One edge from the DC state before it, with its own step
EDGE_DECK = """{sources}
xdut {ports} {cell}
cload Y 0 {load}
.tran {step} {stop} 0 {step}
.meas tran delay trig v({pin}) val=0.9 {input_edge}=1 targ v(Y) val=0.9 {output_edge}=1
.meas tran transition trig v(Y) val={slew_from} {output_edge}=1 targ v(Y) val={slew_to} {output_edge}=1
.end
"""


def committed_grid(cell, pin):
    return grids.read_grids(ROOT / "grids" / f"{CORNER}.toml")[grids.table_key(cell, "Y", pin)]


def plan_of(context, cell, pin, index_1, index_2):
    (plan,) = [plan for plan in char_run.arc_plans(context.facts[cell], None) if plan.pin == pin]
    plan.grid = grids.Grid(index_1, index_2)
    return plan


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """Project decks of clkinv_8 A and a21oi_2 A1 on the corners of their committed grids."""
    root = tmp_path_factory.mktemp("probe")
    context = char_run.make_context([CLKINV, A21OI], kit.corner(CORNER), root / "runs")
    plans = []
    for cell, pin, extra in ((CLKINV, "A", None), (A21OI, "A1", SURVIVOR)):
        grid = committed_grid(cell, pin)
        index_1 = [grid.index_1[0], grid.index_1[-1]]
        index_2 = [grid.index_2[0], grid.index_2[-1]]
        if extra:
            index_1.insert(1, extra[0])
            index_2.insert(1, extra[1])
        plans.append(plan_of(context, cell, pin, index_1, index_2))
    tables, failures = char_run.simulate_arcs(plans, context, "probe")
    assert not failures
    return context, {plan.key: plan for plan in plans}, tables


def deck_steps(context, plan):
    text = (context.runs / f"probe_{plan.cell}_{plan.output}_{plan.pin}" / "results.txt").read_text()
    return {tuple(int(field) for field in key.split()): float(value)
            for key, value in re.findall(r"^step ([0-9 ]+) = (\S+)$", text, re.M)}


def edge_alone(run_deck, folder, cell, pin, levels, rising_input, slew_ns, load_pf, step):
    """Delay and 20-80 % transition (ns) of one edge run alone from its DC state."""
    subcircuit = kit.read_subcircuit(cell)
    ramp = slew_ns / 0.6 * 1e-9
    start, end = (0.0, VDD) if rising_input else (VDD, 0.0)
    sources = [f"v{pin} {pin} 0 pwl(0 {start} 20p {start} {20e-12 + ramp} {end})"]
    sources += [f"v{name} {name} 0 dc {VDD if level else 0.0}" for name, level in levels]
    output_rises = not rising_input
    body = EDGE_DECK.format(
        sources="\n".join(sources), ports=" ".join(subcircuit.ports), cell=cell, load=load_pf * 1e-12,
        step=step, stop=20e-12 + ramp + 3e-9, pin=pin,
        input_edge="rise" if rising_input else "fall", output_edge="rise" if output_rises else "fall",
        slew_from=0.36 if output_rises else 1.44, slew_to=1.44 if output_rises else 0.36)
    netlist = folder / f"{cell}.sp"
    netlist.write_text(kit.write_subcircuit(subcircuit))
    printed = run_deck(f"{cell} {pin} one edge from DC, step {step}", netlist, body)
    values = {}
    for name in ("delay", "transition"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", printed, re.M)
        assert match, f"ngspice printed no {name}"
        values[name] = float(match.group(1)) * 1e9
    return values


# ------------------------------------------------------------------------------
# Second simulation from DC
# ------------------------------------------------------------------------------

def test_a21oi_a1_rise_against_edge_alone(probe, run_deck, tmp_path):
    context, plans, tables = probe
    plan = plans[grids.table_key(A21OI, "Y", "A1")]
    (state,) = side_states(parse_function(context.facts[A21OI].outputs["Y"]), context.facts[A21OI].inputs, "A1")
    deck = tables[plan.key]["negative_unate"][0]
    alone = edge_alone(run_deck, tmp_path, A21OI, "A1", state.others, False, plan.grid.index_1[0],
                       plan.grid.index_2[0], 1e-13)
    for table, measure in (("cell_rise", "delay"), ("rise_transition", "transition")):
        value = deck[table][0, 0]
        assert abs(value - alone[measure]) <= 0.01 * alone[measure], (table, value, alone[measure])


def test_survivor_point_within_bound_of_committed_library(probe):
    context, plans, tables = probe
    plan = plans[grids.table_key(A21OI, "Y", "A1")]
    deck = tables[plan.key]["negative_unate"][0]
    library = parse_library(ROOT / "libraries" / CORNER / f"{A21OI}.lib")
    (timing,) = [group for group in library.groups("cell")[0].group("pin", "Y").groups("timing")
                 if str(group.attribute("related_pin")).strip('"') == "A1"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = timing.groups(name)[0]
        committed = interpolate(table.complex("index_1"), table.complex("index_2"), table.complex("values"),
                                *SURVIVOR)
        simulated = deck[name][1, 1]
        assert abs(committed - simulated) <= max(0.05 * simulated, 0.002), (name, committed, simulated)


# ------------------------------------------------------------------------------
# Step convergence at the smallest corner
# ------------------------------------------------------------------------------

def test_clkinv_smallest_corner_against_fine_step(probe, run_deck, tmp_path):
    context, plans, tables = probe
    plan = plans[grids.table_key(CLKINV, "Y", "A")]
    step = deck_steps(context, plan)[(0, 0, 0, 0)]
    assert step < 5e-12
    deck = tables[plan.key]["negative_unate"][0]
    slew, load = plan.grid.index_1[0], plan.grid.index_2[0]
    rising = edge_alone(run_deck, tmp_path, CLKINV, "A", (), False, slew, load, 1e-13)
    falling = edge_alone(run_deck, tmp_path, CLKINV, "A", (), True, slew, load, 1e-13)
    for table, fine in (("cell_rise", rising["delay"]), ("rise_transition", rising["transition"]),
                        ("cell_fall", falling["delay"]), ("fall_transition", falling["transition"])):
        value = deck[table][0, 0]
        assert abs(value - fine) <= max(0.01 * fine, 0.0001), (table, value, fine, step)


# ------------------------------------------------------------------------------
# A missing or garbled result line stops the cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("damage, message", [("missing", "measures missing"), ("garbled", "not a number")])
def test_damaged_result_line_stops_cell(probe, monkeypatch, damage, message):
    context, plans, _ = probe
    plan = plans[grids.table_key(CLKINV, "Y", "A")]
    name = f"probe_{plan.cell}_{plan.output}_{plan.pin}"
    lines = (context.runs / name / "results.txt").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("delay_second 0 0 0 0 "))
    if damage == "missing":
        del lines[index]
    else:
        lines[index] = lines[index].split("=")[0] + "= delay_second"

    def damaged_run(jobs, root, workers=None):
        return {job.name: Outcome(job.name, Path(root) / job.name, 0, "\n".join(lines) + "\n") for job in jobs}

    monkeypatch.setattr(char_run, "run_jobs", damaged_run)
    tables, failures = char_run.simulate_arcs([plan], context, "probe")
    assert plan.key not in tables
    assert message in failures[plan.key]
