# ==============================================================================
# test_cells.py: side states, senses and functions of the listed cells
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_standalone
from ilex_ager import kit
from ilex_ager.char import run as char_run
from ilex_ager.char.logic import parse_function, side_states
from ilex_ager.kit.header import read_shipped
from ilex_ager.liberty.parser import parse_library

ROOT   = Path(__file__).parent.parent
CORNER = "tt_1v80_25C"
FA     = "sky130_fd_sc_hd__fa_1"

# Side states over every output and input
COUNTS = {
    "sky130_fd_sc_hd__clkinv_8":  1,
    "sky130_fd_sc_hd__a21oi_2":   5,
    "sky130_fd_sc_hd__mux2i_1":   6,
    "sky130_fd_sc_hd__o2bb2ai_1": 12,
    "sky130_fd_sc_hd__fa_1":      18,
    "sky130_fd_sc_hd__ebufn_4":   3,
    "sky130_fd_sc_hd__nand2_1":   2,
}


@pytest.fixture(scope="module")
def facts():
    _, found = read_shipped(kit.shipped_liberty(kit.corner(CORNER)), list(COUNTS))
    return found


def states_of(cell_facts, output, pin):
    return side_states(parse_function(cell_facts.outputs[output]), cell_facts.inputs, pin)


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(COUNTS))
def test_side_state_count(facts, cell):
    # ebufn_4: A with TE_B low, and TE_B with A at either level
    total = sum(len(plan.states) for plan in char_run.arc_plans(facts[cell], None))
    assert total == COUNTS[cell]


def test_cell_list_holds_the_counted_cells():
    assert set(char_run.read_cells(ROOT / "cells.toml")) == set(COUNTS)


@pytest.mark.parametrize("pin", ["A", "B", "CIN"])
def test_fa_sum_follows_each_input_in_both_senses(facts, pin):
    senses = sorted(state.sense for state in states_of(facts[FA], "SUM", pin))
    assert senses == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert {state.sense for state in states_of(facts[FA], "COUT", pin)} == {"positive_unate"}


def test_mux_select_follows_in_both_senses(facts):
    states = states_of(facts["sky130_fd_sc_hd__mux2i_1"], "Y", "S")
    assert sorted((state.sense, state.label()) for state in states) == [
        ("negative_unate", "A0=0 A1=1"), ("positive_unate", "A0=1 A1=0")]


# ------------------------------------------------------------------------------
# Slowest state of each sense
# ------------------------------------------------------------------------------

def made_up_tables(scale, swap):
    """Four tables of one state; swap exchanges which point of the first row is larger."""
    row = [2.0, 1.0] if swap else [1.0, 2.0]
    table = np.array([row, [3.0, 4.0]]) * scale
    return {name: table.copy() for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


@pytest.mark.parametrize("reverse", [False, True])
def test_each_sense_holds_its_own_slowest_state(facts, reverse):
    (plan,) = [plan for plan in char_run.arc_plans(facts[FA], None) if plan.output == "SUM" and plan.pin == "A"]
    senses = [state.sense for state in plan.states]
    positive = [index for index, sense in enumerate(senses) if sense == "positive_unate"]
    negative = [index for index, sense in enumerate(senses) if sense == "negative_unate"]
    assert len(positive) == len(negative) == 2

    # Negative states are slower than either positive one, and within a sense each state wins one point
    measured = {positive[0]: made_up_tables(1.0, False), positive[1]: made_up_tables(1.0, True),
                negative[0]: made_up_tables(10.0, False), negative[1]: made_up_tables(10.0, True)}
    order = sorted(measured, reverse=reverse)
    result = char_run.slowest_by_sense(plan, {index: measured[index] for index in order})

    for sense, states, scale in (("positive_unate", positive, 1.0), ("negative_unate", negative, 10.0)):
        tables, chosen = result[("combinational", sense)]
        for name, table in tables.items():
            assert np.array_equal(table, np.array([[2.0, 2.0], [3.0, 4.0]]) * scale), (sense, name)
            assert chosen[name][(0, 0)] == states[1] and chosen[name][(0, 1)] == states[0]
            assert set(chosen[name].values()) <= set(states)


def test_committed_fa_library_has_a_timing_group_per_sense():
    library = parse_library(ROOT / "libraries" / CORNER / f"{FA}.lib")
    cell = library.groups("cell")[0]
    for output, expected in (("SUM", ["negative_unate", "positive_unate"]), ("COUT", ["positive_unate"])):
        timings = cell.group("pin", output).groups("timing")
        for pin in ("A", "B", "CIN"):
            senses = sorted(timing.attribute("timing_sense") for timing in timings
                            if timing.attribute("related_pin") == pin)
            assert senses == expected, (output, pin)


# ------------------------------------------------------------------------------
# Netlist and DC function
# ------------------------------------------------------------------------------

DC_DECK = """vA A 0 dc 0
vB B 0 dc 0
vCIN CIN 0 dc 0
xdut {ports} {cell}
.control
{runs}
quit
.endc
.end
"""


def test_fa_outputs_over_all_vectors(tmp_path):
    subcircuit = kit.read_subcircuit(FA)
    (tmp_path / "fa.sp").write_text(kit.write_subcircuit(subcircuit))
    runs = []
    for vector in range(8):
        levels = {"A": vector >> 2 & 1, "B": vector >> 1 & 1, "CIN": vector & 1}
        runs += [f"alter v{pin} dc = {1.8 * level}" for pin, level in levels.items()]
        runs += ["op", f'echo "vector {vector} $&v(SUM) $&v(COUT)"', "destroy all"]
    printed = run_standalone(tmp_path, f"{FA} over every input vector", tmp_path / "fa.sp",
                             DC_DECK.format(ports=" ".join(subcircuit.ports), cell=FA, runs="\n".join(runs)))
    found = {int(match.group(1)): (float(match.group(2)), float(match.group(3)))
             for match in re.finditer(r"^vector (\d) (\S+) (\S+)", printed, re.M)}
    assert sorted(found) == list(range(8))

    # SUM and COUT are the low and high bits of A + B + CIN
    for vector, (sum_level, carry_level) in found.items():
        ones = bin(vector).count("1")
        assert abs(sum_level - 1.8 * (ones % 2)) < 0.018, (vector, sum_level)
        assert abs(carry_level - 1.8 * (ones >= 2)) < 0.018, (vector, carry_level)


@pytest.mark.parametrize("cell", list(COUNTS))
def test_written_netlist_keeps_every_kit_node(cell):
    subcircuit = kit.read_subcircuit(cell)
    written = kit.write_subcircuit(subcircuit)
    devices = {line.split()[0]: line.split()[1:5] for line in written.splitlines()
               if line.startswith(("X", "x"))}
    sources = {line.split()[1]: line.split()[2] for line in written.splitlines() if line.startswith("Vdvth_")}
    assert set(devices) == {device.name for device in subcircuit.devices}
    for device in subcircuit.devices:
        drain, gate, source, body = devices[device.name]
        assert [drain, source, body] == [device.nodes[0], device.nodes[2], device.nodes[3]]
        assert sources.get(gate, gate) == device.nodes[1]


def test_two_stage_cell_has_internal_nodes():
    subcircuit = kit.read_subcircuit("sky130_fd_sc_hd__o2bb2ai_1")
    nodes = {node for device in subcircuit.devices for node in device.nodes}
    assert nodes - set(subcircuit.ports)
