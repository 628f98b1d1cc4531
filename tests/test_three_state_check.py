# ==============================================================================
# test_three_state_check.py: second simulations of three-state figures
# ==============================================================================

import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilex_ager.checks import three_state
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError
from ilex_ager.spice import Outcome

CASES = Path(__file__).parent / "cases" / "checks" / "three_state"
CELL  = "sky130_fd_sc_hd__ebufn_4"
NFET  = "sky130_fd_pr__nfet_01v8"
HVT   = "sky130_fd_pr__pfet_01v8_hvt"

# Figures in ps at an external 0.0057 pF, tt, 25 C, from python -m ilex_ager.checks.three_state --jobs 2 on
# this case rewritten by measured_tables: the deck's gds event with the 3 MOhm pull, the gate-rail crossing
# of the 1 mV threshold, and the gds event with the 9 MOhm pull at 1.5 ns
SLEWS  = (0.01, 0.0531, 0.1224, 0.4665, 0.65, 1.5)
FROM_0 = {"table":   (22.68, 38.21, 53.69, 80.40, 83.64, 67.05),
          "gate":    (22.43, 37.94, 53.34, 79.85, 83.02, 66.18),
          "tripled": 67.04}
FROM_1 = {"table":   (0.09, -0.99, -3.04, -14.51, -20.86, -50.87),
          "gate":    (-0.37, -1.98, -4.56, -17.37, -24.21, -55.86),
          "tripled": -50.29}
MOVES  = (FROM_0["tripled"] - FROM_0["table"][-1], FROM_1["tripled"] - FROM_1["table"][-1])
RAMP   = 2500.0

# Load index of the rewritten tables, the external 0.0057 pF plus the written capacitance of Z
OWN    = 0.006180889
LOAD   = 0.011881

# Thresholds of that run: 0.1 x G0 / 4 fingers x 1 mV
FOOT_VTH    = 0.8330
HEAD_VTH    = -0.9402
CONDUCTANCE = {0: 3.47418e-3, 1: 1.02861e-3}

# Figures in ps of the same command on the case as char wrote it, 0.05 and 0.2 ns at an external 0.005 pF
SMALL = {"gate":    ((36.97, 63.69), (-1.86, -7.45)),
         "deck":    (64.09, -5.51),
         "tripled": (64.09, -5.48)}

# Head figures in ps at 0.006680789 pF (an external 0.5 fF) on the committed grid, from make libraries and
# python -m ilex_ager.checks.three_state build/tt_1v80_25C --cell sky130_fd_sc_hd__ebufn_4 on its output
COMMITTED_HEAD = {"slew":  (0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743,
                            1.075371, 1.5),
                  "table": (0.12, -0.13, -0.89, -2.91, -5.45, -8.09, -14.34, -20.72, -35.65, -50.75),
                  "gate":  (-0.37, -0.86, -1.98, -4.56, -7.54, -10.51, -17.37, -24.23, -40.05, -55.86)}


def written_folder(root):
    """The char output of tests/cases/checks/three_state, copied."""
    out = root / "out"
    shutil.copytree(CASES, out)
    return out


def measured_tables(folder):
    """Rewrite both disable tables as SLEWS at the load index LOAD holding the measured figures."""
    path = folder / f"{CELL}.lib"
    head, tail = path.read_text().split("timing_type : three_state_disable ;")
    index_1 = ", ".join(f"{slew:g}" for slew in SLEWS)
    for table, figures in (("cell_rise", FROM_0), ("cell_fall", FROM_1)):
        values = ", ".join(f'"{value / 1000:g}"' for value in figures["table"])
        tail, count = re.subn(
            rf'{table} \("delay_2x2"\) \{{.*?\}}',
            f'{table} ("measured") {{ index_1 ("{index_1}") ; index_2 ("{LOAD:g}") ; values ({values}) ; }}',
            tail, count=1, flags=re.S)
        assert count == 1, table
    path.write_text(head + "timing_type : three_state_disable ;" + tail)
    return folder


@pytest.fixture
def folder(tmp_path):
    return written_folder(tmp_path)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Bounds on the comparison functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, ac, passed", [
    (1.0499, 1.0, True), (0.9501, 1.0, True),
    (1.0501, 1.0, False), (0.9499, 1.0, False),
    (1.0, 1.05, True), (1.0, 1.06, False),
])
def test_capacitance_bound_is_five_percent_of_the_ac_value(liberty, ac, passed):
    assert three_state.capacitance_verdict(liberty, ac).passed is passed


@pytest.mark.parametrize("liberty, ac", [(math.nan, 1.0), (1.0, math.nan), (-1.0, -1.0), (0.0, 0.0),
                                         (math.inf, math.inf)])
def test_capacitance_not_a_positive_number_misses(liberty, ac):
    assert not three_state.capacitance_verdict(liberty, ac).passed


@pytest.mark.parametrize("table, second_value, passed", [
    # 20 % of the second is the larger part above 10 ps
    (119.9, 100.0, True), (80.1, 100.0, True),
    (120.1, 100.0, False), (79.9, 100.0, False),
    (-119.9, -100.0, True), (-80.1, -100.0, True),
    (-120.1, -100.0, False), (-79.9, -100.0, False),
    (12.59, 10.5, True), (12.61, 10.5, False),
    # 2 ps is the larger part below 10 ps
    (11.49, 9.5, True), (11.51, 9.5, False),
    (6.99, 5.0, True), (3.01, 5.0, True),
    (7.01, 5.0, False), (2.99, 5.0, False),
    (-6.99, -5.0, True), (-3.01, -5.0, True),
    (-7.01, -5.0, False), (-2.99, -5.0, False),
    # The bound follows the second value, so the two orders differ
    (100.0, 83.4, True), (100.0, 83.3, False),
    (83.4, 100.0, True), (83.3, 100.0, True),
    (-100.0, -83.4, True), (-100.0, -83.3, False),
    (5.0, 3.01, True), (5.0, 2.99, False),
    # Across zero the floor holds
    (1.9, -0.05, True), (2.1, -0.05, False), (1.9, 0.0, True), (-2.1, 0.0, False),
])
def test_gate_bound_is_the_larger_of_twenty_percent_and_two_ps(table, second_value, passed):
    assert three_state.gate_verdict(table * 1e-12, second_value * 1e-12).passed is passed


def test_committed_grid_head_meets_the_sweep_bound_below_the_largest_slew():
    # The head's table is 2.09 ps from its gate crossing at 0.2023925 ns, past the 2 ps floor, and
    # 2.42 ps at 0.282311 ns, past 20 % (2.10 ps)
    slews, tables, gates = COMMITTED_HEAD["slew"], COMMITTED_HEAD["table"], COMMITTED_HEAD["gate"]
    at_twenty = [slew for slew, table, gate in zip(slews, tables, gates)
                 if not three_state.gate_verdict(table * 1e-12, gate * 1e-12).passed]
    assert at_twenty == [0.2023925, 0.282311]
    for position, (table, gate) in enumerate(zip(tables, gates)):
        bound = three_state.GATE_BOUND if position == len(slews) - 1 else three_state.SWEEP_BOUND
        assert three_state.gate_verdict(table * 1e-12, gate * 1e-12, bound).passed, slews[position]


@pytest.mark.parametrize("table, gate, passed", [
    (-10.51 * 0.7001, -10.51, True), (-10.51 * 0.6999, -10.51, False),
    (-10.51 * 1.2999, -10.51, True), (-10.51 * 1.3001, -10.51, False),
])
def test_sweep_bound_is_thirty_percent_of_the_second_value(table, gate, passed):
    assert three_state.gate_verdict(table * 1e-12, gate * 1e-12, three_state.SWEEP_BOUND).passed is passed


def test_sweep_bound_still_separates_doubled_and_halved_tables():
    table, gate = -17.37 * 1e-12, -17.37 * 1e-12
    for scale in (0.5, 2.0):
        assert not three_state.gate_verdict(scale * table, gate, three_state.SWEEP_BOUND).passed


def test_gate_verdict_on_negative_delays():
    assert three_state.gate_verdict(FROM_1["table"][-1] * 1e-12, FROM_1["gate"][-1] * 1e-12).passed
    assert not three_state.gate_verdict(-FROM_1["table"][-1] * 1e-12, FROM_1["gate"][-1] * 1e-12).passed


def test_gate_bound_at_the_largest_slew_separates_swapped_doubled_and_halved_tables():
    rise, fall = (tuple(value * 1e-12 for value in (figures["table"][-1], figures["gate"][-1]))
                  for figures in (FROM_0, FROM_1))
    for table, gate in (rise, fall):
        assert three_state.gate_verdict(table, gate).passed
        assert three_state.gate_verdict(table, gate).limit == pytest.approx(0.2 * abs(gate))
        for scale in (0.5, 2.0):
            assert not three_state.gate_verdict(scale * table, gate).passed
    assert not three_state.gate_verdict(fall[0], rise[1]).passed
    assert not three_state.gate_verdict(rise[0], fall[1]).passed


@pytest.mark.parametrize("figures, position, resolved", [
    (FROM_0, 0, True), (FROM_0, 5, True),
    (FROM_1, 0, False), (FROM_1, 1, False), (FROM_1, 2, True), (FROM_1, 5, True),
])
def test_factor_two_is_resolved_only_above_four_ps(figures, position, resolved):
    gate = figures["gate"][position] * 1e-12
    verdict = three_state.gate_verdict(figures["table"][position] * 1e-12, gate)
    assert verdict.passed and three_state.resolves_factor_two(verdict) is resolved
    assert all(three_state.gate_verdict(scale * gate, gate).passed is not resolved for scale in (0.5, 2.0))


@pytest.mark.parametrize("deck, table, passed", [
    # Half a percent of the table is the larger part above 20 ps
    (100.49, 100.0, True), (99.51, 100.0, True),
    (100.51, 100.0, False), (99.49, 100.0, False),
    (-51.12, -50.87, True), (-50.62, -50.87, True),
    (-51.13, -50.87, False), (-50.61, -50.87, False),
    # The bound follows the table, so the two orders differ
    (100.0, 99.51, True), (100.0, 99.50, False),
    # 0.1 ps is the larger part below 20 ps
    (10.099, 10.0, True), (9.901, 10.0, True),
    (10.101, 10.0, False), (9.899, 10.0, False),
    (-5.816, -5.915, True), (-6.014, -5.915, True),
    (-5.814, -5.915, False), (-6.016, -5.915, False),
    (0.05, -0.04, True), (0.07, -0.04, False),
])
def test_agreement_bound_is_the_larger_of_half_a_percent_and_a_tenth_of_a_ps(deck, table, passed):
    assert three_state.agreement_verdict(deck * 1e-12, table * 1e-12).passed is passed


@pytest.mark.parametrize("tripled, delay, passed", [
    # 5 % of the delay is the larger part above 20 ps
    (104.9, 100.0, True), (95.1, 100.0, True),
    (105.1, 100.0, False), (94.9, 100.0, False),
    (-48.33, -50.87, True), (-53.41, -50.87, True),
    (-48.32, -50.87, False), (-53.42, -50.87, False),
    (22.04, 21.0, True), (22.06, 21.0, False),
    # 1 ps is the larger part below 20 ps
    (19.99, 19.0, True), (20.01, 19.0, False),
    (10.99, 10.0, True), (9.01, 10.0, True),
    (11.01, 10.0, False), (8.99, 10.0, False),
    (-4.52, -5.51, True), (-6.50, -5.51, True),
    (-4.50, -5.51, False), (-6.52, -5.51, False),
    (0.9, -0.05, True), (1.0, -0.05, False),
    # The bound follows the delay with the manifest's pull, so the two orders differ
    (95.1, 100.0, True), (100.0, 95.1, False),
])
def test_move_bound_is_the_larger_of_five_percent_and_one_ps(tripled, delay, passed):
    assert three_state.move_verdict(tripled * 1e-12, delay * 1e-12).passed is passed


def test_move_bound_follows_the_delay():
    assert three_state.move_verdict(FROM_0["tripled"], FROM_0["table"][-1]).passed
    assert three_state.move_verdict(FROM_1["tripled"], FROM_1["table"][-1]).passed
    assert three_state.move_verdict(FROM_1["tripled"], FROM_1["table"][-1]).limit == pytest.approx(2.5435)

    # A pull strong enough to drive a data finger moved that event from 653 to 2,716 ps
    assert not three_state.move_verdict(2716e-12, 653e-12).passed


@pytest.mark.parametrize("verdict", [three_state.gate_verdict, three_state.agreement_verdict, three_state.move_verdict])
@pytest.mark.parametrize("value, reference", [(math.nan, 1e-10), (1e-10, math.nan), (math.inf, 1e-10)])
def test_delay_that_is_not_a_number_misses(verdict, value, reference):
    assert not verdict(value, reference).passed


def test_threshold_current_is_a_tenth_of_one_finger_at_one_millivolt():
    assert three_state.threshold_current(CONDUCTANCE[0], 4) == pytest.approx(86.85e-9, rel=1e-4)
    assert three_state.threshold_current(CONDUCTANCE[1], 4) == pytest.approx(25.72e-9, rel=1e-3)
    assert three_state.threshold_current(CONDUCTANCE[0], 4, drain=0.05) == pytest.approx(4.343e-6, rel=1e-3)


@pytest.mark.parametrize("timing_type, disables_at, expected", [
    ("three_state_disable", 1, "positive_unate"), ("three_state_disable", 0, "negative_unate"),
    ("three_state_enable", 1, "negative_unate"), ("three_state_enable", 0, "positive_unate"),
])
def test_sense_follows_the_disabling_edge(timing_type, disables_at, expected):
    assert three_state.sense_verdict(expected, timing_type, disables_at).passed
    for found in ("positive_unate", "negative_unate", "non_unate"):
        if found != expected:
            assert not three_state.sense_verdict(found, timing_type, disables_at).passed


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert three_state.crossing(time, np.array([0.0, 0.4, 1.2, 1.8]), 0.9, "rise") == pytest.approx(1.625)
    assert three_state.crossing(time, np.array([1.8, 1.0, 0.2, 0.0]), 0.6, "fall") == pytest.approx(1.5)


def test_crossing_takes_the_first_or_the_last():
    time = np.arange(5.0)
    values = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    assert three_state.crossing(time, values, 0.5, "fall") == pytest.approx(0.5)
    assert three_state.crossing(time, values, 0.5, "fall", last=True) == pytest.approx(2.5)


def test_no_crossing_fails():
    with pytest.raises(CheckError, match="never rises through 2"):
        three_state.crossing(np.arange(3.0), np.array([0.0, 1.0, 1.8]), 2.0, "rise")


def test_gate_left_conducting_fails():
    time = np.arange(4.0)
    enable = np.array([0.0, 0.9, 1.8, 1.8])
    gate_source = np.array([1.8, 0.2, 0.3, 0.9])
    with pytest.raises(CheckError, match="conducting side"):
        three_state.gate_delay(time, enable, 0.9, "rise", gate_source, 0.64, is_pmos=False)


def test_head_gate_rises_through_its_negative_threshold():
    time = np.arange(4.0)
    enable = np.array([0.0, 0.6, 1.2, 1.8])
    gate_source = enable - 1.8
    assert three_state.gate_delay(time, enable, 0.9, "rise", gate_source, -0.79, is_pmos=True) == pytest.approx(
        (1.8 - 0.79) / 0.6 - 1.5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def no_simulation(*arguments, **options):
    raise AssertionError("bad input reached a simulation")


def refused(folder, monkeypatch, capsys, *options):
    monkeypatch.setattr(three_state, "run_jobs", no_simulation)
    assert three_state.main([str(folder), *options]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("three_state: ") and "\n" not in message
    return message


def test_missing_folder_is_bad_input(tmp_path, monkeypatch, capsys):
    assert "no such folder" in refused(tmp_path / "nowhere", monkeypatch, capsys)


def test_missing_manifest_is_bad_input(folder, monkeypatch, capsys):
    (folder / "manifest.toml").unlink()
    assert "manifest not found" in refused(folder, monkeypatch, capsys)


def test_missing_library_is_bad_input(folder, monkeypatch, capsys):
    (folder / f"{CELL}.lib").unlink()
    assert "no such file" in refused(folder, monkeypatch, capsys)


def test_missing_netlist_is_bad_input(folder, monkeypatch, capsys):
    (folder / "netlists" / f"{CELL}.sp").unlink()
    assert "netlist not found" in refused(folder, monkeypatch, capsys)


def test_other_kit_is_bad_input(folder, monkeypatch, capsys):
    edit(folder / "manifest.toml", 'kit          = "sky130A/sky130_fd_sc_hd"', 'kit          = "nokit/sky130_fd_sc_hd"')
    assert "'nokit/sky130_fd_sc_hd'" in refused(folder, monkeypatch, capsys)


def test_cell_not_written_is_bad_input(folder, monkeypatch, capsys):
    assert "sky130_fd_sc_hd__inv_1 is not a written cell" in refused(
        folder, monkeypatch, capsys, "--cell", "sky130_fd_sc_hd__inv_1")


def test_missing_disable_entry_is_bad_input(folder, monkeypatch, capsys):
    path = folder / "manifest.toml"
    text = path.read_text()
    first = text.index("[[disable]]")
    path.write_text(text[:first] + text[text.index("[[disable]]", first + 1):])
    assert "0 [[disable]] entries for sky130_fd_sc_hd__ebufn_4/Z/TE_B cell_rise" in refused(
        folder, monkeypatch, capsys)


def test_missing_capacitance_entry_is_bad_input(folder, monkeypatch, capsys):
    path = folder / "manifest.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[[capacitance]]")])
    assert "0 [[capacitance]] entries" in refused(folder, monkeypatch, capsys)


@pytest.mark.parametrize("old, new, message", [
    ("pull_ohm = 3000000.0", "", "no pull_ohm"),
    ('state    = "A=0"', 'state    = "A=2"', "cannot read state 'A=2'"),
    ('liberty  = "cell_rise"', 'liberty  = "cell_fall"', "is the cell_rise table, not cell_fall"),
    ('rail     = "VGND"', 'rail     = "VPWR"', "rail VPWR does not hold an output at 0"),
    ('state    = "A=0"', 'state    = "A=1"', "Z is not 0 in state"),
    ('devices  = ["X0", "X5", "X7", "X10"]', 'devices  = ["X11", "X12", "X15", "X16"]',
     "X11 is a sky130_fd_pr__pfet_01v8_hvt, the manifest says sky130_fd_pr__nfet_01v8"),
    ('gate     = "a_214_47#"', 'gate     = "a_27_47#"', "gate of X0 is a_214_47#, the manifest says a_27_47#"),
    ('model    = "sky130_fd_pr__nfet_01v8"', 'model    = "nokit__nfet"', "unknown device 'nokit__nfet'"),
    ('state = "A=1 TE_B=1"', 'state = "A=1 TE_B=0"', "state leaves the driver on"),
])
def test_garbled_manifest_entry_is_bad_input(folder, monkeypatch, capsys, old, new, message):
    edit(folder / "manifest.toml", old, new)
    assert message in refused(folder, monkeypatch, capsys)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.006180889 ;", "capacitance : abc ;", "capacitance: not a number: 'abc'"),
    ("capacitance : 0.006180889 ;", "capacitance : nan ;", "capacitance: not a finite number: nan"),
    ("capacitance : 0.006180889 ;", "", "pin Z: no capacitance"),
    ('"0.037246, 0.0373807"', '"nan, 0.0373807"', "expected a number in the table, found 'nan'"),
    ('"0.037246, 0.0373807"', '"0.037246"', "values row has 1 numbers"),
    ('index_1 ("0.05, 0.2") ;\n                    index_2 ("0.01118089, 0.05618089") ;\n                    values ("0.037246',
     'index_1 ("0.2, 0.05") ;\n                    index_2 ("0.01118089, 0.05618089") ;\n                    values ("0.037246',
     "index_1 must rise from above 0"),
    ("timing_type : three_state_disable ;", "timing_type : combinational ;", "0 timing groups, expected one"),
    ('three_state : "(TE_B)" ;', 'three_state : "(TE_B & A)" ;', "three_state must name one pin"),
    ('three_state : "(TE_B)" ;', "", "[[disable]] sky130_fd_sc_hd__ebufn_4/Z/TE_B names no three-state output"),
])
def test_garbled_liberty_value_is_bad_input(folder, monkeypatch, capsys, old, new, message):
    edit(folder / f"{CELL}.lib", old, new)
    assert message in refused(folder, monkeypatch, capsys)


@pytest.mark.parametrize("capacitance", ["0.01118089", "0.012"])
def test_load_index_at_or_below_the_written_capacitance_is_bad_input(folder, monkeypatch, capsys, capacitance):
    edit(folder / f"{CELL}.lib", "capacitance : 0.006180889 ;", f"capacitance : {capacitance} ;")
    assert (f"three_state_disable cell_rise: load index 0.0111809 is not above the written capacitance "
            f"{float(capacitance):g} of Z") in refused(folder, monkeypatch, capsys)


@pytest.mark.parametrize("section", ["ss", "xx"])
def test_manifest_section_other_than_the_corner_is_bad_input(folder, monkeypatch, capsys, section):
    edit(folder / "manifest.toml", 'section      = "tt"', f'section      = "{section}"')
    assert f"section '{section}', corner tt_1v80_25C has 'tt'" in refused(folder, monkeypatch, capsys)


@pytest.mark.parametrize("old, new, message", [
    ("dvth_X11=0.0", "dvth_X11=0.04",
     "the fingers carry different gate shifts (X11 0.04 V, X12 0 V, X15 0 V, X16 0 V)"),
    ("Vdvth_X12 TE_B_dvth_X12 TE_B dc {dvth_X12}\n", "",
     "no gate source vdvth_X12 TE_B_dvth_X12 TE_B dc {dvth_X12} for X12"),
    ("Vdvth_X12 TE_B_dvth_X12 TE_B dc {dvth_X12}", "Vdvth_X12 TE_B_dvth_X12 TE_B dc 0.04",
     "no gate source vdvth_X12 TE_B_dvth_X12 TE_B dc {dvth_X12} for X12"),
    (" dvth_X15=0.0", "", "no default for dvth_X15"),
    ("X0 a_393_47# a_214_47# VGND", "X0 a_393_47# a_214_47#_dvth_X0 VGND", "no gate source vdvth_X0"),
])
def test_fingers_without_one_readable_gate_shift_are_bad_input(folder, monkeypatch, capsys, old, new, message):
    edit(folder / "netlists" / f"{CELL}.sp", old, new)
    assert message in refused(folder, monkeypatch, capsys)


def test_fingers_read_their_inner_gate(folder):
    path = folder / "netlists" / f"{CELL}.sp"
    for finger in ("X11", "X12", "X15", "X16"):
        edit(path, f"dvth_{finger}=0.0", f"dvth_{finger}=0.04")
    cell, output, corner = read_ebufn(folder)
    rise, fall = output.disables
    assert (rise.gate_node, fall.gate_node) == ("a_214_47#", "TE_B_dvth_X11")
    assert three_state.wave_columns(cell, output, fall) == ["v(TE_B)", "v(xdut.TE_B_dvth_X11)", "v(VPWR)"]
    assert three_state.wave_columns(cell, output, rise) == ["v(TE_B)", "v(xdut.a_214_47#)", "v(VGND)"]
    deck = three_state.disable_job(cell, output, corner).deck
    assert "v(xdut.TE_B_dvth_X11)" in deck and "a_320_309#" not in deck and "a_393_47#" not in deck


# ------------------------------------------------------------------------------
# Missing or garbled results
# ------------------------------------------------------------------------------

def stand_in_threshold(device, temp, width, length, current, drain, section):
    return HEAD_VTH if "pfet" in device else FOOT_VTH


def results_text(tables, drop=None, replace=None):
    """Stand-in results of the disable deck in ps: the tables' own delays, and the tripled pull
    at the largest slew moved by the measured move."""
    lines = []
    for index, delays in enumerate(tables):
        last = len(delays) - 1
        runs = [(position, 1, delays[position]) for position in range(len(delays))]
        runs.append((last, 3, delays[last] + MOVES[index]))
        for position, factor, delay in runs:
            key = f"{index} {position} {factor}"
            lines += [f"conductance {key} = {CONDUCTANCE[index]!r}", f"delay {key} = {delay * 1e-12!r}",
                      f"rest {key} = 1e-13"]
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


def disable_text(drop=None, replace=None):
    return results_text((FROM_0["table"], FROM_1["table"]), drop, replace)


def write_waves(folder, cell, output, seconds):
    """Straight-line waveforms of every disable run: the enable ramps over the slew's ramp, and the
    fingers' gate swings across the rail in 20 ps, passing the stand-in threshold seconds[index][position]
    ps after the enable's middle."""
    vdd = 1.8
    for index, item in enumerate(output.disables):
        threshold = HEAD_VTH + vdd if item.is_pmos else FOOT_VTH
        for position, slew in enumerate(item.slews):
            ramp = three_state.ramp_time(cell, output, slew)
            stop = three_state.EDGE_START + ramp + three_state.SETTLE
            middle = three_state.EDGE_START + ramp / 2
            cross = middle + seconds[index][position] * 1e-12
            swing = 20e-12
            begin = cross - swing * (threshold if item.is_pmos else vdd - threshold) / vdd
            corners = [0.0, three_state.EDGE_START, three_state.EDGE_START + ramp, begin, begin + swing, stop]
            time = np.union1d(np.arange(0.0, stop, 5e-12), corners)
            enable = np.interp(time, corners[:3] + [stop], [0.0, 0.0, vdd, vdd])
            levels = [0.0, vdd] if item.is_pmos else [vdd, 0.0]
            gate = np.interp(time, [0.0, begin, begin + swing, stop], [levels[0], *levels, levels[1]])
            rail = np.full_like(time, vdd if item.is_pmos else 0.0)
            names = " ".join(three_state.wave_columns(cell, output, item))
            np.savetxt(folder / three_state.wave_file(index, position), np.column_stack([time, enable, gate, rail]),
                       fmt="%.10e", header=f"time {names}", comments="")


def read_ebufn(folder):
    manifest, corner = three_state.read_manifest(folder)
    cell = three_state.read_cell(folder, CELL, manifest)
    return cell, cell.outputs[0], corner


@pytest.fixture
def ebufn(folder):
    return read_ebufn(measured_tables(folder))


@pytest.fixture
def waves(tmp_path, ebufn):
    folder = tmp_path / "run"
    folder.mkdir()
    cell, output, _ = ebufn
    write_waves(folder, cell, output, (FROM_0["gate"], FROM_1["gate"]))
    return folder


def disable_lines(ebufn, waves, text, status=0, threshold=stand_in_threshold, corner=None):
    cell, output, case_corner = ebufn
    return three_state.disable_lines(cell, output, corner or case_corner, Outcome("disable", waves, status, text),
                                threshold)


def figures(lines):
    return [(line.figure, line.point.split(",")[0]) for line in lines]


def passed(lines):
    return [line.passed for line in lines]


GATES = len(SLEWS)
ALL   = [True] * (2 * GATES + 4)


def failing(*places):
    """Verdicts of the 16 lines with the named ones failing: (table, line) where line is a slew
    position, "agreement" or "move"."""
    verdicts = list(ALL)
    for table, line in places:
        offset = {"agreement": GATES, "move": GATES + 1}.get(line, line)
        verdicts[table * (GATES + 2) + offset] = False
    return verdicts


def test_case_reads_as_char_wrote_it(folder):
    cell, output, _ = read_ebufn(folder)
    rise, fall = output.disables
    assert (rise.slews, rise.load, fall.slews, fall.load) == ([0.05, 0.2], 0.01118089, [0.05, 0.2], 0.01118089)
    assert output.capacitance == OWN
    assert (rise.tables, fall.tables) == ([0.037246, 0.0640972], [-0.000894501, -0.00550633])
    assert (rise.pull, fall.pull) == (3e6, 3e6)
    assert rise.devices == ["X0", "X5", "X7", "X10"] and fall.devices == ["X11", "X12", "X15", "X16"]
    assert (rise.gate_node, fall.gate_node) == ("a_214_47#", "TE_B_dvth_X11")
    assert three_state.ramp_time(cell, output, rise.slew) == pytest.approx(0.2e-9 / 0.6)
    assert output.senses == {"three_state_enable": ["negative_unate"], "three_state_disable": ["positive_unate"]}


def test_measured_tables_have_a_ramp_of_two_and_a_half_ns_at_their_largest_slew(ebufn):
    cell, output, _ = ebufn
    rise, fall = output.disables
    assert rise.slews == fall.slews == list(SLEWS) and rise.load == fall.load == LOAD
    assert rise.tables == [pytest.approx(value / 1000) for value in FROM_0["table"]]
    assert fall.tables == [pytest.approx(value / 1000) for value in FROM_1["table"]]
    assert three_state.ramp_time(cell, output, fall.slew) == pytest.approx(RAMP * 1e-12)


def cloads(deck):
    return [float(value) for value in re.findall(r"^alter cload = (\S+)$", deck, flags=re.M)]


def test_disable_deck_places_the_load_index_less_the_written_capacitance(folder):
    cell, output, corner = read_ebufn(folder)
    assert cloads(three_state.disable_job(cell, output, corner).deck) == [(0.01118089 - OWN) * 1e-12] * 6

    edit(folder / f"{CELL}.lib", "capacitance : 0.006180889 ;", "capacitance : 0.002 ;")
    cell, output, corner = read_ebufn(folder)
    assert cloads(three_state.disable_job(cell, output, corner).deck) == [(0.01118089 - 0.002) * 1e-12] * 6


def test_disable_deck_runs_every_slew_and_the_tripled_pull_at_the_largest(ebufn):
    cell, output, corner = ebufn
    job = three_state.disable_job(cell, output, corner)
    deck = job.deck
    foot = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[gds]" for name in ("x0", "x5", "x7", "x10"))
    head = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8_hvt[gds]" for name in ("x11", "x12", "x15", "x16"))
    assert deck.count(f"let channel = {foot}\n") == GATES + 1 and deck.count(f"let channel = {head}\n") == GATES + 1
    assert "abs(" not in deck
    assert deck.count("alter rpull = 3000000.0\n") == 2 * GATES and deck.count("alter rpull = 9000000.0\n") == 2
    assert cloads(deck) == [(LOAD - OWN) * 1e-12] * (2 * GATES + 2)
    for index in (0, 1):
        for position in range(GATES):
            assert deck.count(f"wrdata {three_state.wave_file(index, position)} ") == 1
    assert deck.count("wrdata ") == 2 * GATES
    assert job.points == 2 * GATES + 2


def test_stand_in_results_pass(ebufn, waves):
    lines = disable_lines(ebufn, waves, disable_text())
    assert figures(lines) == [
        *[("Z/TE_B cell_rise gate Vth", f"{slew:g} ns") for slew in SLEWS],
        ("Z/TE_B cell_rise pull 3e+06 ohm", "1.5 ns"), ("Z/TE_B cell_rise move to 9e+06 ohm", "1.5 ns"),
        *[("Z/TE_B cell_fall gate Vth", f"{slew:g} ns") for slew in SLEWS],
        ("Z/TE_B cell_fall pull 3e+06 ohm", "1.5 ns"), ("Z/TE_B cell_fall move to 9e+06 ohm", "1.5 ns")]
    assert passed(lines) == ALL, [three_state.format_line(line) for line in lines]
    for index, figures_ in enumerate((FROM_0, FROM_1)):
        gates = lines[index * (GATES + 2):index * (GATES + 2) + GATES]
        assert [line.second for line in gates] == [pytest.approx(value * 1e-12, abs=1e-16)
                                                   for value in figures_["gate"]]
    assert lines[-1].verdict.limit == pytest.approx(2.5435e-12)


def test_unresolved_factor_of_two_is_reported(ebufn, waves):
    lines = disable_lines(ebufn, waves, disable_text())
    noted = [(line.figure, line.point.split(",")[0]) for line in lines if line.note]
    assert noted == [("Z/TE_B cell_fall gate Vth", "0.01 ns"), ("Z/TE_B cell_fall gate Vth", "0.0531 ns")]
    assert three_state.format_line(lines[GATES + 2]).endswith(
        "pass (below 4 ps the 2 ps floor does not resolve a factor of 2)")


@pytest.mark.parametrize("table, position, value, verdicts", [
    # The 2 ps floor at 0.0531 ns from 1, where the second is -1.98 ps
    (1, 1, "-0.00397", ALL), (1, 1, "-0.00399", failing((1, 1))),
    (1, 1, "0.00001", ALL), (1, 1, "0.00003", failing((1, 1))),
    # 30 % at 0.65 ns from 0, below the largest slew, where the second is 83.02 ps
    (0, 4, "0.10792", ALL), (0, 4, "0.10794", failing((0, 4))),
    (0, 4, "0.05812", ALL), (0, 4, "0.0581", failing((0, 4))),
    # 20 % at 1.5 ns from 1, where the second is -55.86 ps; the table also misses the deck
    (1, 5, "-0.04469", failing((1, "agreement"))), (1, 5, "-0.04467", failing((1, 5), (1, "agreement"))),
])
def test_gate_bound_on_a_table_value(folder, waves, table, position, value, verdicts):
    figures_ = (FROM_0, FROM_1)[table]
    old = f'"{figures_["table"][position] / 1000:g}"'
    edit(folder / f"{CELL}.lib", old, f'"{value}"')
    lines = disable_lines(read_ebufn(folder), waves, disable_text())
    assert passed(lines) == verdicts, [three_state.format_line(line) for line in lines]


@pytest.mark.parametrize("table, verdicts", [
    (0, failing((0, 5), (0, "agreement"))),
    (1, failing((1, 5), (1, "agreement"))),
])
def test_sign_of_a_disable_table_decides_its_gate_and_agreement(folder, waves, table, verdicts):
    value = (FROM_0, FROM_1)[table]["table"][-1] / 1000
    edit(folder / f"{CELL}.lib", f'"{value:g}"', f'"{-value:g}"')
    assert passed(disable_lines(read_ebufn(folder), waves, disable_text())) == verdicts


def test_negative_delay_pair_passes_and_its_flipped_sign_misses(ebufn, waves):
    lines = disable_lines(ebufn, waves, disable_text())
    head = lines[GATES + 2 + GATES - 1]
    assert head.table < 0 and head.second < 0 and head.passed
    assert not three_state.gate_verdict(-head.table, head.second).passed


def test_swapped_disable_tables_fail_every_gate(folder, waves):
    path = folder / f"{CELL}.lib"
    text = path.read_text()
    rise, fall = (", ".join(f'"{value / 1000:g}"' for value in figures_["table"]) for figures_ in (FROM_0, FROM_1))
    path.write_text(text.replace(rise, "SWAP").replace(fall, rise).replace("SWAP", fall))
    lines = disable_lines(read_ebufn(folder), waves, disable_text())
    gates = [line for line in lines if line.figure.endswith("gate Vth")]
    assert [line.table for line in gates[:GATES]] == [pytest.approx(value * 1e-12) for value in FROM_1["table"]]
    assert not any(line.passed for line in gates)


@pytest.mark.parametrize("drop, replace, status", [
    ("delay 0 5 3", None, 0),
    ("conductance 1 2 1", None, 0),
    (None, ("delay 0 5 1", "delay 0 5 1 = nan"), 0),
    (None, ("delay 1 0 1", "delay 1 0 1 = "), 0),
    (None, ("rest 0 5 3", "rest 0 5 3 = 1e-13 1e-13"), 0),
    (None, ("rest 0 5 3", "rest 0 5 3 is 1e-13"), 0),
    (None, None, 1),
])
def test_missing_or_garbled_disable_result_fails(ebufn, waves, drop, replace, status):
    lines = disable_lines(ebufn, waves, disable_text(drop, replace), status)
    assert len(lines) == 16
    assert not any(line.passed for line in lines)
    assert all(line.failure for line in lines)
    assert all(three_state.format_line(line).endswith(line.failure) for line in lines)


@pytest.mark.parametrize("key, rest, verdicts", [
    # A tenth of the head's enabled 1.02861 mS
    ("1 5 3", "1.028e-4", ALL), ("1 5 3", "1.029e-4", failing((1, "move"))),
    ("1 2 1", "1.029e-4", failing((1, 2))),
    ("0 5 1", "3.475e-4", failing(*[(0, position) for position in range(GATES)], (0, "agreement"), (0, "move"))),
])
def test_fingers_left_on_fail_their_run(ebufn, waves, key, rest, verdicts):
    lines = disable_lines(ebufn, waves, disable_text(replace=(f"rest {key}", f"rest {key} = {rest}")))
    assert passed(lines) == verdicts
    for line in lines:
        if not line.passed:
            assert "still conduct" in line.failure


@pytest.mark.parametrize("key, verdicts", [
    ("0 5 1", failing(*[(0, position) for position in range(GATES)], (0, "agreement"), (0, "move"))),
    ("0 2 1", failing((0, 2))),
    ("1 5 3", failing((1, "move"))),
])
@pytest.mark.parametrize("conductance", ["0", "-3.474e-3"])
def test_missing_enabled_conductance_fails_its_run(ebufn, waves, key, verdicts, conductance):
    text = disable_text(replace=(f"conductance {key}", f"conductance {key} = {conductance}"))
    lines = disable_lines(ebufn, waves, text)
    assert passed(lines) == verdicts
    assert all("enabled conductance" in line.failure for line in lines if not line.passed)


@pytest.mark.parametrize("delay, verdicts", [
    # The move bound is 5 % of the 50.87 ps delay with the manifest's pull
    ("-48.33e-12", ALL), ("-48.32e-12", failing((1, "move"))),
    ("-53.41e-12", ALL), ("-53.42e-12", failing((1, "move"))),
])
def test_move_of_the_tripled_pull_in_percent_of_the_delay(ebufn, waves, delay, verdicts):
    lines = disable_lines(ebufn, waves, disable_text(replace=("delay 1 5 3", f"delay 1 5 3 = {delay}")))
    assert passed(lines) == verdicts


def test_move_floor_of_one_ps_on_a_small_delay(folder, tmp_path):
    cell, output, corner = read_ebufn(folder)
    waves = tmp_path / "run"
    waves.mkdir()
    write_waves(waves, cell, output, SMALL["gate"])
    tables = ((37.246, 64.0972), (-0.894501, -5.50633))
    text = results_text(tables)
    for delay, verdict in (("-4.51e-12", True), ("-4.49e-12", False), ("-6.50e-12", True), ("-6.52e-12", False)):
        replaced = "\n".join(f"delay 1 1 3 = {delay}" if line.startswith("delay 1 1 3 ") else line
                             for line in text.splitlines())
        lines = three_state.disable_lines(cell, output, corner, Outcome("disable", waves, 0, replaced),
                                     stand_in_threshold)
        assert lines[-1].verdict.limit == pytest.approx(1e-12)
        assert [line.passed for line in lines] == [True] * 7 + [verdict]


@pytest.mark.parametrize("damage", ["missing", "nan", "columns", "order", "port"])
def test_missing_or_garbled_waveform_fails_its_gate(ebufn, waves, damage):
    path = waves / three_state.wave_file(1, 5)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "nan":
        lines[len(lines) // 2] = " ".join(["nan"] * 4)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "columns":
        path.write_text(path.read_text().replace("v(xdut.TE_B_dvth_X11)", "v(xdut.a_320_309#)", 1))
    elif damage == "port":
        path.write_text(path.read_text().replace("v(xdut.TE_B_dvth_X11)", "v(TE_B)", 1))
    else:
        middle = len(lines) // 2
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
        path.write_text("\n".join(lines) + "\n")
    lines = disable_lines(ebufn, waves, disable_text())
    assert passed(lines) == failing((1, 5))
    assert str(path) in lines[2 * GATES + 1].failure


@pytest.mark.parametrize("threshold, message", [
    (lambda *arguments, **options: math.nan, "vth gave nan V"),
    (lambda *arguments, **options: 0.5, "ends at 0 V, on the conducting side"),
    (lambda *arguments, **options: -1.9, "never rises through -1.9"),
])
def test_garbled_threshold_fails_the_head_gates(ebufn, waves, threshold, message):
    lines = disable_lines(ebufn, waves, disable_text(), threshold=threshold)
    heads = lines[GATES + 2:2 * GATES + 2]
    assert not any(line.passed for line in heads) and all(message in line.failure for line in heads)


@pytest.mark.parametrize("error", [InputError, CheckError])
def test_threshold_refused_or_failed_in_vth_fails_every_gate(ebufn, waves, error):
    def refuse(device, *arguments, **options):
        raise error(vth.refusal(device))

    lines = disable_lines(ebufn, waves, disable_text(), threshold=refuse)
    assert passed(lines) == failing(*[(table, position) for table in (0, 1) for position in range(GATES)])
    assert vth.refusal(NFET) in lines[0].failure and vth.refusal(HVT) in lines[GATES + 2].failure


def test_threshold_gets_the_first_finger_one_millivolt_and_the_corner_section(ebufn, waves):
    calls = []

    def record(*arguments, **options):
        calls.append((arguments, options))
        return stand_in_threshold(*arguments, **options)

    lines = disable_lines(ebufn, waves, disable_text(), threshold=record)
    options = {"drain": 1e-3, "section": "tt"}
    assert calls == [((NFET, 25.0, pytest.approx(0.65), pytest.approx(0.15), pytest.approx(86.8545e-9)), options),
                     ((HVT, 25.0, pytest.approx(0.94), pytest.approx(0.15), pytest.approx(25.71525e-9)), options)]
    assert lines[0].point.endswith("Vth 0.8330 V at 86.85 nA")
    assert lines[GATES + 2].point.endswith("Vth -0.9402 V at 25.72 nA")


@pytest.mark.parametrize("options, message", [
    ({"drain": 0.06}, "|Vd| must lie above 0 and at most 0.05 V, not 0.06"),
    ({"drain": 0.0}, "|Vd| must lie above 0 and at most 0.05 V, not 0"),
    ({"section": "xx"}, "unknown model section 'xx'"),
])
def test_bad_section_or_drain_is_refused(options, message):
    with pytest.raises(InputError, match=re.escape(message)):
        vth.threshold_at(NFET, 25.0, 0.65, 0.15, 86.85e-9, **options)


def test_corner_section_refused_by_vth_fails_every_gate(ebufn, waves):
    _, _, corner = ebufn
    lines = disable_lines(ebufn, waves, disable_text(), threshold=vth.threshold_at,
                          corner=dataclasses.replace(corner, section="xx"))
    assert passed(lines) == failing(*[(table, position) for table in (0, 1) for position in range(GATES)])
    assert all("vth: unknown model section 'xx'" in line.failure for line in lines if not line.passed)


# ------------------------------------------------------------------------------
# Senses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, verdicts, message", [
    ("timing_sense : positive_unate ;\n                timing_type : three_state_disable",
     "timing_sense : negative_unate ;\n                timing_type : three_state_disable", [True, False],
     "timing_sense negative_unate goes against three_state (TE_B): TE_B rising disables Z, so positive_unate"),
    ("timing_sense : negative_unate ;\n                timing_type : three_state_enable",
     "timing_sense : positive_unate ;\n                timing_type : three_state_enable", [False, True],
     "timing_sense positive_unate goes against three_state (TE_B): TE_B falling enables Z, so negative_unate"),
    ("timing_sense : negative_unate ;\n                timing_type : three_state_enable",
     "timing_type : three_state_enable", [False, True], "three_state_enable from TE_B has no timing_sense"),
    ("timing_type : three_state_enable", "timing_type : combinational", [False, True],
     "0 three_state_enable timing groups from TE_B, expected one"),
])
def test_sense_against_three_state_fails_its_line(folder, old, new, verdicts, message):
    edit(folder / f"{CELL}.lib", old, new)
    _, output, _ = read_ebufn(folder)
    lines = three_state.sense_lines(output)
    assert [line.figure for line in lines] == ["Z/TE_B three_state_enable sense", "Z/TE_B three_state_disable sense"]
    assert [line.passed for line in lines] == verdicts
    assert message in next(line.failure for line in lines if not line.passed)


def test_case_senses_pass(folder):
    _, output, _ = read_ebufn(folder)
    lines = three_state.sense_lines(output)
    assert all(line.passed for line in lines)
    assert three_state.format_line(lines[1]).split()[-4:] == ["positive_unate", "-", "-", "pass"]


def capacitance_text():
    return "".join(f"capacitance {step} = 6.2e-15\n" for step in range(three_state.BIAS_STEPS + 1))


def capacitance_line(ebufn, text, status=0):
    cell, output, corner = ebufn
    return three_state.capacitance_line(cell, output, corner, Outcome("capacitance", Path("run"), status, text))


def test_stand_in_capacitance_passes(ebufn):
    line = capacitance_line(ebufn, capacitance_text())
    assert line.passed and line.second == pytest.approx(0.0062)


@pytest.mark.parametrize("text, status", [
    (capacitance_text().replace("capacitance 7 = 6.2e-15\n", ""), 0),
    (capacitance_text().replace("capacitance 7 = 6.2e-15", "capacitance 7 = nan"), 0),
    (capacitance_text().replace("capacitance 7 = 6.2e-15", "capacitance 7 = "), 0),
    (capacitance_text(), 1),
    ("", 0),
])
def test_missing_or_garbled_capacitance_result_fails(ebufn, text, status):
    line = capacitance_line(ebufn, text, status)
    assert not line.passed and line.failure


def stand_in_runs(jobs, root, workers):
    """Outcomes of stand-in runs of the case: the tables' own delays and gate crossings."""
    root = Path(root)
    cell, output, _ = read_ebufn(CASES)
    tables = [[value * 1000 for value in item.tables] for item in output.disables]
    outcomes = {}
    for job in jobs:
        folder = root / job.name
        folder.mkdir()
        if job.name.startswith("capacitance_"):
            outcomes[job.name] = Outcome(job.name, folder, 0, capacitance_text())
        else:
            write_waves(folder, cell, output, tables)
            outcomes[job.name] = Outcome(job.name, folder, 0, results_text(tables))
    return outcomes


def run_main(folder, tmp_path, monkeypatch, capsys, runner):
    runs = tmp_path / "runs"
    runs.mkdir()
    monkeypatch.setattr(three_state.tempfile, "mkdtemp", lambda prefix: str(runs))
    monkeypatch.setattr(three_state, "run_jobs", runner)
    monkeypatch.setattr(vth, "threshold_at", stand_in_threshold)
    status = three_state.main([str(folder)])
    return status, capsys.readouterr().out.splitlines(), runs


def test_stand_in_runs_of_the_case_exit_0(folder, tmp_path, monkeypatch, capsys):
    status, out, runs = run_main(folder, tmp_path, monkeypatch, capsys, stand_in_runs)
    assert status == 0, out
    assert len(out) == 13 and out[12] == "three_state: 11 comparisons pass"
    assert not runs.exists()


def test_flipped_disable_sense_exits_1(folder, tmp_path, monkeypatch, capsys):
    edit(folder / f"{CELL}.lib", "timing_sense : positive_unate ;\n                timing_type : three_state_disable",
         "timing_sense : negative_unate ;\n                timing_type : three_state_disable")
    status, out, runs = run_main(folder, tmp_path, monkeypatch, capsys, stand_in_runs)
    assert status == 1
    failed = [line for line in out[1:12] if "  pass" not in line]
    assert len(failed) == 1 and failed[0].startswith("Z/TE_B three_state_disable sense")
    assert "fail: timing_sense negative_unate goes against three_state (TE_B)" in failed[0]
    assert out[12] == f"three_state: 1 of 11 comparisons fail or miss; run folder kept: {runs}"


def test_failed_runs_exit_1(folder, tmp_path, monkeypatch, capsys):
    def broken(jobs, root, workers):
        return {job.name: Outcome(job.name, Path(root) / job.name, 1, "") for job in jobs}

    status, out, runs = run_main(folder, tmp_path, monkeypatch, capsys, broken)
    assert status == 1
    assert len(out) == 13 and all(": ngspice exited 1 in " in line for line in out[1:2] + out[4:12])
    assert out[2].endswith("pass") and out[3].endswith("pass")
    assert out[12] == f"three_state: 9 of 11 comparisons fail or miss; run folder kept: {runs}"


# ------------------------------------------------------------------------------
# Simulations on the char netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One command run on the case with the measured tables, two ngspice processes at once."""
    out = measured_tables(written_folder(tmp_path_factory.mktemp("three_state")))
    found = {}
    check = three_state.check

    def recording(*arguments, **options):
        lines, runs = check(*arguments, **options)
        found["lines"] = lines
        found["threads"] = [(path / ".spiceinit").read_text() for path in runs.iterdir() if path.is_dir()]
        return lines, runs

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(three_state, "check", recording)
        found["status"] = three_state.main([str(out), "--jobs", "2"])
    return found


def simulated_line(simulated, figure, slew):
    found = [line for line in simulated["lines"] if line.figure == figure and line.point.startswith(f"{slew:g} ns,")]
    assert len(found) == 1, figure
    return found[0]


def test_simulated_figures_pass(simulated):
    assert simulated["status"] == 0
    assert len(simulated["lines"]) == 19 and all(line.passed for line in simulated["lines"])
    assert simulated["threads"] == ["set num_threads=1\n"] * 2


def test_simulated_capacitance_is_near_the_char_value(simulated):
    line = simulated["lines"][0]
    assert line.figure == "Z driver-off capacitance"
    assert line.table == 0.006180889
    assert line.second == pytest.approx(0.006180889, rel=0.02)


@pytest.mark.parametrize("table, figures_, point", [
    ("cell_rise", FROM_0, "Vth 0.8330 V at 86.85 nA"),
    ("cell_fall", FROM_1, "Vth -0.9402 V at 25.72 nA"),
])
def test_simulated_disable_delays_match_the_measured_figures(simulated, table, figures_, point):
    for position, slew in enumerate(SLEWS):
        gate = simulated_line(simulated, f"Z/TE_B {table} gate Vth", slew)
        assert gate.point.endswith(point)
        assert gate.table == pytest.approx(figures_["table"][position] * 1e-12)

        # Measured figures carry two decimals in ps
        assert gate.second == pytest.approx(figures_["gate"][position] * 1e-12, abs=0.006e-12)
    agreement = simulated_line(simulated, f"Z/TE_B {table} pull 3e+06 ohm", 1.5)
    move = simulated_line(simulated, f"Z/TE_B {table} move to 9e+06 ohm", 1.5)
    assert agreement.second == pytest.approx(figures_["table"][-1] * 1e-12, abs=0.006e-12)
    assert move.second == pytest.approx(figures_["tripled"] * 1e-12, abs=0.006e-12)
    assert move.verdict.limit == pytest.approx(0.05 * abs(figures_["table"][-1]) * 1e-12, rel=1e-3)


def test_aged_netlist_reads_the_inner_gate_of_the_head(tmp_path):
    folder = written_folder(tmp_path)
    path = folder / "netlists" / f"{CELL}.sp"
    for finger in ("X11", "X12", "X15", "X16"):
        edit(path, f"dvth_{finger}=0.0", f"dvth_{finger}=0.04")
    cell, output, corner = read_ebufn(folder)
    job = three_state.disable_job(cell, output, corner)
    outcome = three_state.run_jobs([job], tmp_path / "runs", 2)[job.name]
    assert outcome.status == 0
    columns = three_state.wave_columns(cell, output, output.disables[1])
    wave = three_state.read_wave(outcome.folder / three_state.wave_file(1, 1), columns)
    assert np.allclose(wave["v(xdut.te_b_dvth_x11)"] - wave["v(te_b)"], 0.04, atol=1e-9, rtol=0)


def test_small_grid_output_passes_every_check(tmp_path):
    lines, _ = three_state.check(written_folder(tmp_path), workers=2)
    assert all(line.passed for line in lines), [three_state.format_line(line) for line in lines]
    assert len(lines) == 11
    gates = [[line.second for line in lines[start:start + 2]] for start in (3, 7)]
    assert gates == [[pytest.approx(value * 1e-12, abs=0.006e-12) for value in row] for row in SMALL["gate"]]
    for start, deck, tripled in zip((5, 9), SMALL["deck"], SMALL["tripled"]):
        assert lines[start].second == pytest.approx(deck * 1e-12, abs=0.006e-12)
        assert lines[start + 1].second == pytest.approx(tripled * 1e-12, abs=0.006e-12)

    # The head at 0.2 ns passes its 2 ps floor by 0.06 ps
    assert lines[8].verdict.limit == pytest.approx(2e-12)
    assert abs(lines[8].verdict.difference) == pytest.approx(1.94e-12, abs=0.01e-12)
