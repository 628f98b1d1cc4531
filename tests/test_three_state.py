# ==============================================================================
# test_three_state.py: enable and disable arcs of three-state outputs
# ==============================================================================

import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from ilex_ager import kit
from ilex_ager.char import decks, run as char_run
from ilex_ager.char.library import Arc, Cell, Pin, cell_group
from ilex_ager.char.logic import enable_senses, enable_states, enabled_states, parse_function
from ilex_ager.char.three_state import output_stage
from ilex_ager.errors import CheckError, InputError
from ilex_ager.kit.header import CellFacts
from ilex_ager.liberty.parser import parse_library
from ilex_ager.spice import Outcome, number

EBUFN   = "sky130_fd_sc_hd__ebufn_4"
VDD     = 1.8
CONTEXT = SimpleNamespace(corner=SimpleNamespace(vdd=VDD),
                          header=SimpleNamespace(time_unit=1e-9, slew_derate=1.0))


def ebufn_states():
    return enable_states(parse_function("(A)"), parse_function("(TE_B)"), ["A", "TE_B"], "TE_B")


# ------------------------------------------------------------------------------
# Side states and senses
# ------------------------------------------------------------------------------

def test_enable_pin_states_of_ebufn():
    states = ebufn_states()
    assert [(state.label(), state.level, state.enable, state.disable) for state in states] == [
        ("A=0", False, "fall", "rise"), ("A=1", True, "fall", "rise")]
    assert enable_senses(states) == ("negative_unate", "positive_unate")


def test_active_high_enable_flips_both_senses():
    states = enable_states(parse_function("(A)"), parse_function("!EN"), ["A", "EN"], "EN")
    assert {state.enable for state in states} == {"rise"}
    assert enable_senses(states) == ("positive_unate", "negative_unate")


def test_enable_on_both_edges_is_refused():
    states = enable_states(parse_function("(A)"), parse_function("EN ^ B"), ["A", "B", "EN"], "EN")
    with pytest.raises(InputError, match="not unate"):
        enable_senses(states)


def test_data_pin_follows_only_while_enabled():
    states = enabled_states(parse_function("(A)"), parse_function("(TE_B)"), ["A", "TE_B"], "A")
    assert [(state.sense, state.label()) for state in states] == [("positive_unate", "TE_B=0")]


def test_enable_function_of_an_unknown_pin_fails():
    with pytest.raises(InputError, match="not inputs: EN"):
        enable_states(parse_function("(A)"), parse_function("EN"), ["A", "TE_B"], "TE_B")


# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

def test_output_stage_of_ebufn():
    stages = output_stage(kit.read_subcircuit(EBUFN), "Z", "TE_B")
    foot, head = stages[False], stages[True]
    assert (foot.devices, foot.model, foot.gate, foot.rail) == (
        ("X0", "X5", "X7", "X10"), "sky130_fd_pr__nfet_01v8", "a_214_47#", "VGND")
    assert (head.devices, head.model, head.gate, head.rail) == (
        ("X11", "X12", "X15", "X16"), "sky130_fd_pr__pfet_01v8_hvt", "TE_B", "VPWR")
    assert (foot.width, foot.length, head.width, head.length) == (0.65, 0.15, 0.94, 0.15)


def made_up_buffer(head_width="940000u", head_gate="TE_B"):
    devices = [
        kit.Device("X1", ["n1", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8", ["w=650000u", "l=150000u"]),
        kit.Device("X2", ["Z", "A", "n1", "VNB"], "sky130_fd_pr__nfet_01v8", ["w=650000u", "l=150000u"]),
        kit.Device("X3", ["VGND", "en", "n1", "VNB"], "sky130_fd_pr__nfet_01v8", ["w=650000u", "l=150000u"]),
        kit.Device("X4", ["en", "TE_B", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8", ["w=650000u", "l=150000u"]),
        kit.Device("X5", ["en", "TE_B", "VPWR", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", ["w=1e+06u", "l=150000u"]),
        kit.Device("X6", ["Z", "A", "p1", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", ["w=1e+06u", "l=150000u"]),
        kit.Device("X7", ["p1", head_gate, "VPWR", "VPB"], "sky130_fd_pr__pfet_01v8_hvt",
                   [f"w={head_width}", "l=150000u"]),
        kit.Device("X8", ["VPWR", "TE_B", "p1", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", ["w=940000u", "l=150000u"]),
    ]
    return kit.Subcircuit("made_up", ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], devices)


def test_output_stage_reads_fingers_in_either_orientation():
    assert output_stage(made_up_buffer(), "Z", "TE_B")[True].devices == ("X7", "X8")


def test_foot_gated_by_data_is_not_the_enable_event():
    # X1 sits on VGND below the stack like the foot, but A drives its gate
    stages = output_stage(made_up_buffer(), "Z", "TE_B")
    assert stages[False].devices == ("X3",) and stages[False].gate == "en"


@pytest.mark.parametrize("subcircuit, message", [
    (made_up_buffer(head_gate="en"), "differ in model, gate or size"),
    (made_up_buffer(head_width="900000u"), "differ in model, gate or size"),
    (made_up_buffer(head_width="0.94"), "no w in kit units"),
])
def test_garbled_output_stage_is_refused(subcircuit, message):
    with pytest.raises(InputError, match=message):
        output_stage(subcircuit, "Z", "TE_B")


def test_output_without_an_enable_driven_head_is_refused():
    subcircuit = made_up_buffer()
    subcircuit.devices = [device for device in subcircuit.devices if device.name not in ("X7", "X8")]
    with pytest.raises(InputError, match="no output-stage finger on VPWR is driven by TE_B"):
        output_stage(subcircuit, "Z", "TE_B")


# ------------------------------------------------------------------------------
# Measured values of one state
# ------------------------------------------------------------------------------

def plan_of(states):
    return SimpleNamespace(key=f"{EBUFN}/Z/TE_B", states=states, kind=char_run.THREE_STATE)


def values_of(level, **changes):
    """Results of one point of one state, output `level` once enabled."""
    rail = VDD if level else 0.0
    values = {"delay_enable": 70e-12, "slew_enable": 40e-12, "level_enable": rail,
              "delay_disable": 30e-12, "level_disable": abs(rail - 0.004), "conductance_disable": 3.4e-3,
              "rest_disable": 1e-9}
    values.update(changes)
    return {f"{name} {int(level)} 0 0 0": value for name, value in values.items()}


def tables_of(level, **changes):
    states = ebufn_states()
    return char_run.three_state_tables(plan_of(states), values_of(level, **changes), [int(level)], (1, 1),
                                       CONTEXT, "run")


@pytest.mark.parametrize("level", [False, True])
def test_each_state_fills_its_enable_and_disable_tables(level):
    result = tables_of(level)[int(level)]
    edge = "rise" if level else "fall"
    assert sorted(result["enable"]) == sorted([f"cell_{edge}", f"{edge}_transition"])
    # Liberty's disable cell_rise is 0 to Z, cell_fall 1 to Z
    assert list(result["disable"]) == ["cell_fall" if level else "cell_rise"]
    assert result["enable"][f"cell_{edge}"][0, 0] == pytest.approx(0.07)
    assert list(result["disable"].values())[0][0, 0] == pytest.approx(0.03)


@pytest.mark.parametrize("level", [False, True])
def test_hold_of_the_enabled_output_just_inside_one_percent_passes(level):
    offset = 0.0099 * VDD
    tables_of(level, level_disable=VDD - offset if level else offset)


@pytest.mark.parametrize("level", [False, True])
def test_hold_of_the_enabled_output_just_past_one_percent_fails(level):
    offset = 0.0101 * VDD
    with pytest.raises(CheckError, match="more than 1% from its rail"):
        tables_of(level, level_disable=VDD - offset if level else offset)


def test_conductance_just_under_a_tenth_at_the_end_passes():
    tables_of(False, rest_disable=0.0999 * 3.4e-3)


@pytest.mark.parametrize("rest", [0.1001 * 3.4e-3, float("nan")])
def test_conductance_at_a_tenth_or_more_at_the_end_fails(rest):
    with pytest.raises(CheckError, match="still"):
        tables_of(False, rest_disable=rest)


@pytest.mark.parametrize("conductance", [0.0, -1e-3, float("nan")])
def test_fingers_that_do_not_conduct_fail(conductance):
    with pytest.raises(CheckError, match="do not conduct"):
        tables_of(True, conductance_disable=conductance)


def test_enable_edge_that_does_not_settle_fails():
    with pytest.raises(CheckError, match="not settled at the end of the enable edge"):
        tables_of(True, level_enable=VDD * (1 - 0.0201))


@pytest.mark.parametrize("text", ["delay_enable 0 0 0 0 = 7e-11\n", "delay_enable 0 0 0 0 = nan\n"])
def test_missing_or_garbled_result_fails(text, tmp_path):
    outcome = Outcome("arc", tmp_path, 0, text)
    with pytest.raises(CheckError):
        char_run.read_results(outcome, char_run.arc_keys([0], 1, (1, 1), char_run.THREE_STATE))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_disable_group_takes_each_table_from_its_own_state(order):
    states = ebufn_states()
    plan = plan_of(states)
    measured = {index: {"enable": {}, "disable": {}} for index in order}
    measured[0]["disable"]["cell_rise"] = np.array([[0.03]])
    measured[1]["disable"]["cell_fall"] = np.array([[0.004]])
    measured[0]["enable"].update(cell_fall=np.array([[0.07]]), fall_transition=np.array([[0.02]]))
    measured[1]["enable"].update(cell_rise=np.array([[0.06]]), rise_transition=np.array([[0.05]]))
    result = char_run.slowest_by_sense(plan, measured)
    enable, _ = result[("three_state_enable", "negative_unate")]
    disable, chosen = result[("three_state_disable", "positive_unate")]
    assert sorted(enable) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert disable["cell_rise"][0, 0] == 0.03 and disable["cell_fall"][0, 0] == 0.004
    assert chosen["cell_rise"][(0, 0)] == 0 and chosen["cell_fall"][(0, 0)] == 1


# ------------------------------------------------------------------------------
# Function check and driver-off capacitance
# ------------------------------------------------------------------------------

FACTS = CellFacts(EBUFN, ["A", "TE_B"], {"Z": "(A)"}, {"Z": "(TE_B)"})


def logic_values(floating):
    values = {}
    for index, vector in enumerate(char_run.vectors(FACTS.inputs)):
        values[f"logic {index} Z"] = floating if vector["TE_B"] else (VDD if vector["A"] else 0.0)
    return values


@pytest.mark.parametrize("floating", [VDD / 2 + 0.0999 * VDD, VDD / 2 - 0.0999 * VDD])
def test_disabled_output_near_mid_rail_passes(floating):
    char_run.check_logic(FACTS, logic_values(floating), VDD, "run")


@pytest.mark.parametrize("floating", [VDD / 2 + 0.1001 * VDD, VDD, 0.0])
def test_disabled_output_away_from_mid_rail_fails(floating):
    with pytest.raises(CheckError, match="floats, so its mid-rail pull gives 0.90 V"):
        char_run.check_logic(FACTS, logic_values(floating), VDD, "run")


def test_disabled_vectors_of_ebufn():
    assert [(index, vector) for index, vector in char_run.disabled_vectors(FACTS, "Z")] == [
        (1, {"A": False, "TE_B": True}), (3, {"A": True, "TE_B": True})]


@pytest.mark.parametrize("larger", [1, 3])
def test_output_capacitance_takes_the_larger_state_in_both_orders(larger):
    vectors_off = char_run.disabled_vectors(FACTS, "Z")
    values = {}
    for index, _ in vectors_off:
        scale = 6.2e-15 if index == larger else 5.1e-15
        values[f"charge_rise Z {index}"] = -scale * VDD
        values[f"charge_fall Z {index}"] = scale * VDD
    mean, rise, fall, state = char_run.output_capacitance("Z", vectors_off, values, VDD, 1e-12, "run", EBUFN)
    assert (mean, rise, fall) == (pytest.approx(0.0062), pytest.approx(0.0062), pytest.approx(0.0062))
    assert state == {"A": larger == 3, "TE_B": True}


def test_output_charge_of_the_wrong_sign_fails():
    vectors_off = char_run.disabled_vectors(FACTS, "Z")
    values = {f"charge_{edge} Z {index}": 6e-15 * VDD for index, _ in vectors_off for edge in ("rise", "fall")}
    with pytest.raises(CheckError, match="wrong sign"):
        char_run.output_capacitance("Z", vectors_off, values, VDD, 1e-12, "run", EBUFN)


def test_output_never_disabled_fails():
    with pytest.raises(CheckError, match="no input vector disables"):
        char_run.output_capacitance("Z", [], {}, VDD, 1e-12, "run", EBUFN)


# ------------------------------------------------------------------------------
# Liberty of a three-state pin
# ------------------------------------------------------------------------------

def three_state_cell(disable_tables):
    grid = ([0.01, 0.1], [0.005, 0.05])
    full = {name: np.full((2, 2), 0.05) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    arcs = [Arc("TE_B", "negative_unate", *grid, full, "three_state_enable"),
            Arc("TE_B", "positive_unate", *grid, disable_tables, "three_state_disable")]
    output = Pin("Z", "output", function="(A)", three_state="(TE_B)", rise_capacitance=0.0063,
                 fall_capacitance=0.0060, arcs=arcs)
    return Cell(EBUFN, 16.2656, [Pin("TE_B", "input", rise_capacitance=0.006, fall_capacitance=0.006), output])


def test_disable_group_has_scalar_zero_transitions():
    tables = {"cell_rise": np.full((2, 2), 0.03), "cell_fall": np.full((2, 2), 0.004)}
    pin = cell_group(three_state_cell(tables)).group("pin", "Z")
    assert pin.attribute("three_state") == "(TE_B)"
    assert float(pin.attribute("capacitance")) == pytest.approx(0.00615)
    (disable,) = [timing for timing in pin.groups("timing")
                  if timing.attribute("timing_type") == "three_state_disable"]
    for name in ("rise_transition", "fall_transition"):
        table = disable.group(name, "scalar")
        assert table.names == ["scalar"] and table.complex("values").tolist() == [0.0]


def test_enable_group_without_a_transition_is_refused():
    cell = three_state_cell({"cell_rise": np.full((2, 2), 0.03), "cell_fall": np.full((2, 2), 0.004)})
    del cell.pins[1].arcs[0].tables["rise_transition"]
    with pytest.raises(ValueError, match="three_state_enable arc without rise_transition"):
        cell_group(cell)


# ------------------------------------------------------------------------------
# Deck and a characterised buffer
# ------------------------------------------------------------------------------

def test_deck_releases_the_hold_before_the_edge_and_pulls_only_the_disable():
    stages = output_stage(kit.read_subcircuit(EBUFN), "Z", "TE_B")
    facts = SimpleNamespace(time_unit=1e-9, capacitance_unit=1e-12, slew_lower={"rise": 20.0, "fall": 20.0},
                            slew_upper={"rise": 80.0, "fall": 80.0}, input_threshold={"rise": 50.0, "fall": 50.0},
                            output_threshold={"rise": 50.0, "fall": 50.0})
    job = decks.three_state_job("ts", kit.read_subcircuit(EBUFN), "", ["A", "TE_B"], "TE_B", "Z",
                                list(enumerate(ebufn_states())), stages, [None], [0.01], [0.005],
                                kit.corner("tt_1v80_25C"), facts)
    assert decks.RELEASE < 2e-11
    assert f"pulse] = [ 1 0 {decks.RELEASE:g} 1e-12" in job.deck
    assert f"alter rpull = {number(decks.PULL_OFF)}" in job.deck and f"alter rpull = {number(decks.PULL_OHM)}" in job.deck
    assert "@m.xdut.x0.msky130_fd_pr__nfet_01v8[gds]" in job.deck
    assert "@m.xdut.x11.msky130_fd_pr__pfet_01v8_hvt[gds]" in job.deck


def test_characterised_buffer(three_state_char):
    library = parse_library(three_state_char / f"{EBUFN}.lib")
    pin = library.groups("cell")[0].group("pin", "Z")
    groups = {(timing.attribute("related_pin"), timing.attribute("timing_type"), timing.attribute("timing_sense"))
              for timing in pin.groups("timing")}
    assert groups == {("A", "combinational", "positive_unate"), ("TE_B", "three_state_enable", "negative_unate"),
                      ("TE_B", "three_state_disable", "positive_unate")}
    assert pin.attribute("three_state") == "(TE_B)"

    manifest = tomllib.loads((three_state_char / "manifest.toml").read_text())
    (capacitance,) = [entry for entry in manifest["capacitance"] if entry["pin"] == f"{EBUFN}/Z"]
    assert capacitance["state"] in ("A=0 TE_B=1", "A=1 TE_B=1")
    assert float(pin.attribute("capacitance")) == pytest.approx((capacitance["rise"] + capacitance["fall"]) / 2,
                                                                rel=1e-6)
    disables = {entry["liberty"]: entry for entry in manifest["disable"]}
    assert disables["cell_rise"]["devices"] == ["X0", "X5", "X7", "X10"] and disables["cell_rise"]["start"] == 0
    assert disables["cell_fall"]["devices"] == ["X11", "X12", "X15", "X16"] and disables["cell_fall"]["start"] == 1

    # The foot turns off after TE_B crosses, slower at the slower edge
    (disable,) = [timing for timing in pin.groups("timing")
                  if timing.attribute("timing_type") == "three_state_disable"]
    rise = disable.group("cell_rise", "delay_2x2").complex("values")
    assert (rise > 0).all() and (rise[1] > rise[0]).all()


# ------------------------------------------------------------------------------
# Load index of a three-state output
# ------------------------------------------------------------------------------

OWN     = 0.006180889
SHIPPED = 0.005204


def ebufn_plan(index_2):
    return char_run.ArcPlan(EBUFN, "Z", "A", [], char_run.grids.Grid([0.01, 1.5], list(index_2)))


def test_deck_places_each_index_less_the_written_capacitance():
    plan = ebufn_plan([0.006680789, 0.2259169])
    assert char_run.own_load(plan, OWN, SimpleNamespace(capacitance={"Z": SHIPPED}), False) == ""
    assert plan.own == OWN and plan.grid.index_2 == [0.006680789, 0.2259169]
    assert plan.placed([0.006680789, 0.2259169]) == [pytest.approx(0.0004999), pytest.approx(0.219736011)]


def test_search_starts_from_the_shipped_external_loads_plus_the_written_capacitance():
    # The shipped index 0.0057039 holds the kit's 0.005204 of Z, so its external load is 0.4999 fF
    plan = ebufn_plan([0.0057039, 0.22494])
    assert char_run.own_load(plan, OWN, SimpleNamespace(capacitance={"Z": SHIPPED}), True) == ""
    assert plan.grid.index_2 == [0.006680789, 0.2259169]
    assert plan.placed(plan.grid.index_2)[0] == pytest.approx(0.0004999)


@pytest.mark.parametrize("least, refused", [(OWN * 1.0001, False), (OWN, True), (OWN * 0.9999, True), (0.0057039, True)])
def test_index_at_or_below_the_written_capacitance_is_refused(least, refused):
    message = char_run.own_load(ebufn_plan([least, 0.2]), OWN, SimpleNamespace(capacitance={"Z": SHIPPED}), False)
    assert bool(message) is refused
    if refused:
        assert message == (f"{EBUFN}/Z/A: load index {least:g} is not above the written capacitance {OWN:g} of Z, "
                           f"which the index of a three-state output holds")


def test_ordinary_output_places_the_index_itself():
    plan = char_run.ArcPlan("sky130_fd_sc_hd__clkinv_8", "Y", "A", [], char_run.grids.Grid([0.01], [0.0005]))
    assert plan.placed([0.0005, 0.1]) == [0.0005, 0.1]


def test_characterised_buffer_places_the_external_loads(three_state_char):
    # The small grid's loads 0.01118089 and 0.05618089 pF hold the 0.006180889 pF of Z
    library = parse_library(three_state_char / f"{EBUFN}.lib")
    own = float(library.groups("cell")[0].group("pin", "Z").attribute("capacitance"))
    for pin in ("A", "TE_B"):
        deck = (three_state_char / "runs" / f"arc_{EBUFN}_Z_{pin}" / "deck.sp").read_text()
        (line,) = [line for line in deck.splitlines() if line.startswith("compose loads values")]
        placed = [float(word) for word in line.split()[3:]]
        assert placed == [pytest.approx((0.01118089 - own) * 1e-12), pytest.approx((0.05618089 - own) * 1e-12)]
        assert placed[0] == pytest.approx(0.005e-12, rel=1e-5)
