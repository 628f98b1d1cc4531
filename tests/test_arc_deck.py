# ==============================================================================
# test_arc_deck.py: arc deck edges from DC against stand-alone runs
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import run_standalone
from ilex_ager import kit
from ilex_ager.char import grid as grids
from ilex_ager.char import run as char_run
from ilex_ager.char.decks import STEP_MAX
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.parser import parse_library
from ilex_ager.spice import Outcome, default_workers

ROOT    = Path(__file__).parent.parent
CORNER  = "tt_1v80_25C"
CLKINV  = "sky130_fd_sc_hd__clkinv_8"
A21OI   = "sky130_fd_sc_hd__a21oi_2"
TABLES  = [(CLKINV, "A"), (A21OI, "A1"), (A21OI, "A2"), (A21OI, "B1")]
VDD     = 1.8
FINE    = 1e-13

# Point of a21oi_2 A1 to Y that missed with one pulse a point (ns, pF)
SURVIVOR = (0.333738, 0.00146418)

# Every side state and input edge at one point, each its own transient from DC
EDGES_DECK = """vin {pin} 0 pwl(0 0 20p 0 40p {vdd})
{sides}
xdut {ports} {cell}
cload Y 0 {load}
.control
{runs}
quit
.endc
.end
"""

EDGE_RUN = """{alters}
alter @vin[pwl] = [ 0 {start} 2e-11 {start} {ramp_end} {end} ]
tran {step} {stop} 0 {step}
meas tran delay trig v({pin}) val=0.9 {input_edge}=1 targ v(Y) val=0.9 {output_edge}=1
meas tran transition trig v(Y) val={slew_from} {output_edge}=1 targ v(Y) val={slew_to} {output_edge}=1
echo "edge {state} {input_edge} $&delay $&transition"
destroy all"""


def committed_grid(cell, pin):
    return grids.read_grids(grids.packaged(CORNER))[grids.table_key(cell, "Y", pin)]


def plan_of(context, cell, pin, index_1, index_2):
    (plan,) = [plan for plan in char_run.arc_plans(context.facts[cell], None) if plan.pin == pin]
    plan.grid = grids.Grid(index_1, index_2)
    return plan


def edges_alone(folder, plan, slew_ns, load_pf):
    """Delay and 20-80 % transition (ns) of each state and input edge, run alone from DC."""
    subcircuit = kit.read_subcircuit(plan.cell)
    ramp = slew_ns / 0.6 * 1e-9
    runs = []
    for index, state in enumerate(plan.states):
        alters = "\n".join(f"alter v{name} dc = {VDD if level else 0.0}" for name, level in state.others)
        for rising_input in (True, False):
            output_rises = rising_input == (state.sense == "positive_unate")
            start, end = (0.0, VDD) if rising_input else (VDD, 0.0)
            runs.append(EDGE_RUN.format(
                alters=alters, start=start, end=end, ramp_end=20e-12 + ramp, step=FINE, stop=20e-12 + ramp + 5e-10,
                pin=plan.pin, state=index, input_edge="rise" if rising_input else "fall",
                output_edge="rise" if output_rises else "fall",
                slew_from=0.36 if output_rises else 1.44, slew_to=1.44 if output_rises else 0.36))
    sides = "\n".join(f"v{name} {name} 0 dc 0" for name, _ in plan.states[0].others)
    body = EDGES_DECK.format(pin=plan.pin, vdd=VDD, sides=sides, ports=" ".join(subcircuit.ports),
                             cell=plan.cell, load=load_pf * 1e-12, runs="\n".join(runs))
    netlist = folder / f"{plan.cell}.sp"
    netlist.write_text(kit.write_subcircuit(subcircuit))
    printed = run_standalone(folder, f"{plan.cell} {plan.pin} edges alone from DC", netlist, body)
    found = re.findall(r"^edge (\d+) (rise|fall) (\S+) (\S+)$", printed, re.M)
    assert len(found) == 2 * len(plan.states), printed[-2000:]
    return {(int(state), edge): {"delay": float(delay) * 1e9, "transition": float(transition) * 1e9}
            for state, edge, delay, transition in found}


def slowest_alone(plan, alone):
    """Slowest stand-alone value of each sense and table, as the deck keeps it."""
    result = {}
    for (index, input_edge), values in alone.items():
        state = plan.states[index]
        edge = "rise" if (input_edge == "rise") == (state.sense == "positive_unate") else "fall"
        for table, measure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
            key = (state.sense, table)
            result[key] = max(result.get(key, values[measure]), values[measure])
    return result


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """Project decks of every table on the corners of its committed grid, and the survivor point."""
    root = tmp_path_factory.mktemp("probe")
    context = char_run.make_context([CLKINV, A21OI], kit.corner(CORNER), root / "runs")
    plans = []
    for cell, pin in TABLES:
        grid = committed_grid(cell, pin)
        index_1 = [grid.index_1[0], grid.index_1[-1]]
        index_2 = [grid.index_2[0], grid.index_2[-1]]
        if (cell, pin) == (A21OI, "A1"):
            index_1.insert(1, SURVIVOR[0])
            index_2.insert(1, SURVIVOR[1])
        plans.append(plan_of(context, cell, pin, index_1, index_2))
    tables, failures = char_run.simulate_arcs(plans, context, "probe")
    assert not failures
    return context, {plan.key: plan for plan in plans}, tables


@pytest.fixture(scope="module")
def smallest_alone(probe, tmp_path_factory):
    """Stand-alone runs at the smallest slew and load of every table, with a 0.1 ps step."""
    _, plans, _ = probe

    def run(plan):
        folder = tmp_path_factory.mktemp("alone")
        return slowest_alone(plan, edges_alone(folder, plan, plan.grid.index_1[0], plan.grid.index_2[0]))

    with ThreadPoolExecutor(max_workers=default_workers()) as pool:
        return dict(zip(plans, pool.map(run, plans.values())))


def probe_results(context, plan):
    return (context.runs / f"probe_{plan.cell}_{plan.output}_{plan.pin}" / "results.txt").read_text()


def deck_steps(context, plan):
    text = probe_results(context, plan)
    return {tuple(int(field) for field in key.split()): float(value)
            for key, value in re.findall(r"^step ([0-9 ]+) = (\S+)$", text, re.M)}


# ------------------------------------------------------------------------------
# Second simulation from DC
# ------------------------------------------------------------------------------

def test_a21oi_a1_rise_against_edge_alone(probe, smallest_alone):
    _, plans, tables = probe
    key = grids.table_key(A21OI, "Y", "A1")
    deck = tables[key][("combinational", "negative_unate")][0]
    for table in ("cell_rise", "rise_transition"):
        alone = smallest_alone[key][("negative_unate", table)]
        assert abs(deck[table][0, 0] - alone) <= 0.01 * alone, (table, deck[table][0, 0], alone)


def test_survivor_point_within_bound_of_committed_library(probe):
    _, plans, tables = probe
    deck = tables[grids.table_key(A21OI, "Y", "A1")][("combinational", "negative_unate")][0]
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
# Step convergence at the smallest corner of every table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin", TABLES)
def test_smallest_corner_against_fine_step(probe, smallest_alone, cell, pin):
    context, plans, tables = probe
    key = grids.table_key(cell, "Y", pin)
    steps = deck_steps(context, plans[key])
    assert all(steps[(state, 0, 0, 0)] < STEP_MAX for state in range(len(plans[key].states)))
    for (sense, table), fine in smallest_alone[key].items():
        deck = tables[key][("combinational", sense)][0][table][0, 0]
        assert abs(deck - fine) <= max(0.01 * fine, 0.0001), (sense, table, deck, fine, steps)


# ------------------------------------------------------------------------------
# A missing or garbled result line stops the cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("damage, message", [("missing", "measures missing"), ("garbled", "not a number")])
def test_damaged_result_line_stops_cell(probe, monkeypatch, damage, message):
    context, plans, _ = probe
    plan = plans[grids.table_key(CLKINV, "Y", "A")]
    lines = probe_results(context, plan).splitlines()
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


def test_failed_settle_run_stops_cell(monkeypatch, tmp_path):
    # A settle window that ends before the input crosses its midpoint
    monkeypatch.setattr("ilex_ager.char.decks.SETTLE_SHORT", -1e-11)
    context = char_run.make_context([CLKINV], kit.corner(CORNER), tmp_path / "runs", workers=1)
    plan = plan_of(context, CLKINV, "A", [0.01, 0.02], [0.0005, 0.001])
    tables, failures = char_run.simulate_arcs([plan], context, "settle")
    assert plan.key not in tables
    assert "no single value" in failures[plan.key]


def test_window_holds_the_lag_of_a_two_stage_output(tmp_path):
    # fa_1 SUM from A with B=0 and CIN=1 ends its rising edge over 300 ps after a 10 ps input.
    # The kit's largest load sets a settle gain that leaves too little time at the smallest
    # load unless the window holds the lag.
    cell = "sky130_fd_sc_hd__fa_1"
    context = char_run.make_context([cell], kit.corner(CORNER), tmp_path / "runs", workers=1)
    (plan,) = [plan for plan in char_run.arc_plans(context.facts[cell], None)
               if plan.output == "SUM" and plan.pin == "A"]
    plan.states = [state for state in plan.states if state.label() == "B=0 CIN=1"]
    plan.grid = grids.Grid([0.01, 0.02], [0.0005, 0.15565])
    tables, failures = char_run.simulate_arcs([plan], context, "lag")
    assert failures == {}
    results = (tmp_path / "runs" / f"lag_{cell}_SUM_A" / "results.txt").read_text()
    lag = float(re.search(r"^settle_lag 0 0 = (\S+)", results, re.M).group(1))
    assert lag > char_run.decks.SETTLE_FLOOR
    assert tables[plan.key][("combinational", "negative_unate")][0]["cell_rise"][0, 0] > 0.3
