# ==============================================================================
# test_second.py: second simulations of the three-state figures
# ==============================================================================

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilex_ager.char import second
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError
from ilex_ager.spice import Outcome

CASES = Path(__file__).parent / "cases" / "second"
CELL  = "sky130_fd_sc_hd__ebufn_4"
NFET  = "sky130_fd_pr__nfet_01v8"
HVT   = "sky130_fd_pr__pfet_01v8_hvt"

# Hand figures at 1.5 ns and 5.7 fF, tt, 25 C, in ps: gds event, gate crossing, gds event with the tripled pull
FROM_0 = {"table": 67.18,  "gate": 63.70,  "tripled": 67.08}
FROM_1 = {"table": -86.13, "gate": -88.53, "tripled": -55.79}
RAMP   = 2500.0

# Stand-in results of the disable deck
CONDUCTANCE = {"0": 3.464e-3, "1": 1.021e-3}
DELAYS      = {"0 1": 67.18e-12, "0 3": 67.08e-12, "1 1": -86.13e-12, "1 3": -55.79e-12}
STOP        = 4.52e-9


def written_folder(root):
    """The char output of tests/cases/second, copied."""
    out = root / "out"
    shutil.copytree(CASES, out)
    return out


def hand_point(folder):
    """Rewrite both disable tables as the single point 1.5 ns, 0.0057 pF holding the hand figures."""
    path = folder / f"{CELL}.lib"
    head, tail = path.read_text().split("timing_type : three_state_disable ;")
    for table, figures in (("cell_rise", FROM_0), ("cell_fall", FROM_1)):
        tail, count = re.subn(
            rf'{table} \("delay_2x2"\) \{{.*?\}}',
            f'{table} ("scalar") {{ index_1 ("1.5") ; index_2 ("0.0057") ; values ("{figures["table"] / 1000:g}") ; }}',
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
    assert second.capacitance_verdict(liberty, ac).passed is passed


@pytest.mark.parametrize("liberty, ac", [(math.nan, 1.0), (1.0, math.nan), (-1.0, -1.0), (0.0, 0.0),
                                         (math.inf, math.inf)])
def test_capacitance_not_a_positive_number_misses(liberty, ac):
    assert not second.capacitance_verdict(liberty, ac).passed


@pytest.mark.parametrize("table, second_value, passed", [
    (119.9, 100.0, True), (80.1, 100.0, True),
    (120.1, 100.0, False), (79.9, 100.0, False),
    (-119.9, -100.0, True), (-80.1, -100.0, True),
    (-120.1, -100.0, False), (-79.9, -100.0, False),
    # The bound follows the second value, so the two orders differ
    (100.0, 83.4, True), (100.0, 83.3, False),
    (83.4, 100.0, True), (83.3, 100.0, True),
    (-100.0, -83.4, True), (-100.0, -83.3, False),
    # Across zero the bound stays a fifth of the magnitude
    (1.9, -1.0, False), (0.19, -1.0, False), (-0.81, -1.0, True),
])
def test_gate_bound_is_twenty_percent_of_the_second_value(table, second_value, passed):
    assert second.gate_verdict(table * 1e-12, second_value * 1e-12).passed is passed


def test_gate_verdict_on_negative_delays():
    assert second.gate_verdict(-86.13e-12, -88.53e-12).passed
    assert not second.gate_verdict(86.13e-12, -88.53e-12).passed


def test_gate_bound_separates_swapped_and_doubled_tables():
    assert second.gate_verdict(FROM_0["table"], FROM_0["gate"]).passed
    assert second.gate_verdict(FROM_1["table"], FROM_1["gate"]).passed
    assert not second.gate_verdict(FROM_1["table"], FROM_0["gate"]).passed
    assert not second.gate_verdict(FROM_0["table"], FROM_1["gate"]).passed
    for scale in (0.5, 2.0):
        assert not second.gate_verdict(scale * FROM_0["table"], FROM_0["gate"]).passed
        assert not second.gate_verdict(scale * FROM_1["table"], FROM_1["gate"]).passed


@pytest.mark.parametrize("deck, table, passed", [
    # Half a percent of the table is the larger part above 20 ps
    (100.49, 100.0, True), (99.51, 100.0, True),
    (100.51, 100.0, False), (99.49, 100.0, False),
    (-86.56, -86.13, True), (-85.70, -86.13, True),
    (-86.57, -86.13, False), (-85.69, -86.13, False),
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
    assert second.agreement_verdict(deck * 1e-12, table * 1e-12).passed is passed


@pytest.mark.parametrize("tripled, delay, passed", [
    # 5 % of the 2.5 ns ramp of a 1.5 ns slew is 125 ps
    (224.9, 100.0, True), (-24.9, 100.0, True),
    (225.1, 100.0, False), (-25.1, 100.0, False),
    (38.77, -86.13, True), (-210.93, -86.13, True),
    (38.97, -86.13, False), (-211.33, -86.13, False),
    # The bound follows the ramp only, so both orders give one verdict
    (100.0, 224.9, True), (100.0, 225.1, False),
    (-86.13, 38.77, True), (-86.13, 38.97, False),
])
def test_move_bound_is_five_percent_of_the_ramp(tripled, delay, passed):
    assert second.move_verdict(tripled * 1e-12, delay * 1e-12, RAMP * 1e-12).passed is passed


def test_move_bound_scales_with_the_ramp_not_the_delay():
    assert second.move_verdict(FROM_0["tripled"], FROM_0["table"], RAMP).passed
    assert second.move_verdict(FROM_1["tripled"], FROM_1["table"], RAMP).passed
    assert second.move_verdict(FROM_1["tripled"], FROM_1["table"], RAMP).limit == pytest.approx(125.0)
    assert not second.move_verdict(FROM_1["tripled"], FROM_1["table"], 600.0).passed
    assert not second.move_verdict(2716.0, 653.0, 16.7).passed


@pytest.mark.parametrize("ramp", [0.0, -2.5e-9, math.nan, math.inf])
def test_move_without_a_ramp_misses(ramp):
    assert not second.move_verdict(67.08e-12, 67.18e-12, ramp).passed


@pytest.mark.parametrize("verdict", [
    second.gate_verdict, second.agreement_verdict,
    lambda value, reference: second.move_verdict(value, reference, RAMP * 1e-12)])
@pytest.mark.parametrize("value, reference", [(math.nan, 1e-10), (1e-10, math.nan), (math.inf, 1e-10)])
def test_delay_that_is_not_a_number_misses(verdict, value, reference):
    assert not verdict(value, reference).passed


def test_threshold_current_is_a_tenth_of_one_finger_at_fifty_millivolts():
    assert second.threshold_current(3.464e-3, 4) == pytest.approx(4.330e-6)
    assert second.threshold_current(1.021e-3, 4) == pytest.approx(1.276e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert second.crossing(time, np.array([0.0, 0.4, 1.2, 1.8]), 0.9, "rise") == pytest.approx(1.625)
    assert second.crossing(time, np.array([1.8, 1.0, 0.2, 0.0]), 0.6, "fall") == pytest.approx(1.5)


def test_crossing_takes_the_first_or_the_last():
    time = np.arange(5.0)
    values = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    assert second.crossing(time, values, 0.5, "fall") == pytest.approx(0.5)
    assert second.crossing(time, values, 0.5, "fall", last=True) == pytest.approx(2.5)


def test_no_crossing_fails():
    with pytest.raises(CheckError, match="never rises through 2"):
        second.crossing(np.arange(3.0), np.array([0.0, 1.0, 1.8]), 2.0, "rise")


def test_gate_left_conducting_fails():
    time = np.arange(4.0)
    enable = np.array([0.0, 0.9, 1.8, 1.8])
    gate_source = np.array([1.8, 0.2, 0.3, 0.9])
    with pytest.raises(CheckError, match="conducting side"):
        second.gate_delay(time, enable, 0.9, "rise", gate_source, 0.64, is_pmos=False)


def test_head_gate_rises_through_its_negative_threshold():
    time = np.arange(4.0)
    enable = np.array([0.0, 0.6, 1.2, 1.8])
    gate_source = enable - 1.8
    assert second.gate_delay(time, enable, 0.9, "rise", gate_source, -0.79, is_pmos=True) == pytest.approx(
        (1.8 - 0.79) / 0.6 - 1.5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def no_simulation(*arguments, **options):
    raise AssertionError("bad input reached a simulation")


def refused(folder, monkeypatch, capsys, *options):
    monkeypatch.setattr(second, "run_jobs", no_simulation)
    assert second.main([str(folder), *options]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("second: ") and "\n" not in message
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
    ("pull_ohm = 300000.0", "", "no pull_ohm"),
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
    ('"0.0372601, 0.0373869"', '"nan, 0.0373869"', "expected a number in the table, found 'nan'"),
    ('"0.0372601, 0.0373869"', '"0.0372601"', "values row has 1 numbers"),
    ("timing_type : three_state_disable ;", "timing_type : combinational ;", "0 timing groups, expected one"),
    ('three_state : "(TE_B)" ;', 'three_state : "(TE_B & A)" ;', "three_state must name one pin"),
    ('three_state : "(TE_B)" ;', "", "[[disable]] sky130_fd_sc_hd__ebufn_4/Z/TE_B names no three-state output"),
])
def test_garbled_liberty_value_is_bad_input(folder, monkeypatch, capsys, old, new, message):
    edit(folder / f"{CELL}.lib", old, new)
    assert message in refused(folder, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Missing or garbled results
# ------------------------------------------------------------------------------

def stand_in_threshold(device, temp, width, length, current):
    return -0.9637 if "pfet" in device else 0.8587


def disable_text(drop=None, replace=None):
    lines = []
    for key, delay in DELAYS.items():
        lines += [f"conductance {key} = {CONDUCTANCE[key[0]]!r}", f"delay {key} = {delay!r}",
                  f"rest {key} = 1e-13"]
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


def write_waves(folder):
    """Waveforms of the two disable runs at a 2.5 ns ramp: the foot's gate falls through 0.8587 V
    62.57 ps after the enable's middle, and the enable reaches VDD - 0.9637 V 88.47 ps before it."""
    time = np.arange(0.0, STOP, 1e-12)
    enable = np.interp(time, [0.0, 20e-12, 2.52e-9, STOP], [0.0, 0.0, 1.8, 1.8])
    fall = 0.33257e-9 / (1.0 - 0.8587 / 1.8)
    gate = np.interp(time, [0.0, 1.0e-9, 1.0e-9 + fall, STOP], [1.8, 1.8, 0.0, 0.0])
    columns = {0: ("v(te_b) v(xdut.a_214_47#) v(vgnd) v(xdut.a_393_47#)", [enable, gate, 0 * time, 0 * time]),
               1: ("v(te_b) v(vpwr) v(xdut.a_320_309#)", [enable, 0 * time + 1.8, 0 * time + 1.8])}
    for index, (names, values) in columns.items():
        rows = np.column_stack([time, *values])
        np.savetxt(folder / second.wave_file(index), rows, fmt="%.8e", header=f"time {names}", comments="")


def read_ebufn(folder):
    manifest, corner = second.read_manifest(folder)
    cell = second.read_cell(folder, CELL, manifest)
    return cell, cell.outputs[0], corner


@pytest.fixture
def ebufn(folder):
    return read_ebufn(hand_point(folder))


@pytest.fixture
def waves(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    write_waves(folder)
    return folder


def disable_lines(ebufn, waves, text, status=0, threshold=stand_in_threshold):
    cell, output, corner = ebufn
    return second.disable_lines(cell, output, corner, Outcome("disable", waves, status, text), threshold)


def test_case_reads_as_char_wrote_it(folder):
    cell, output, _ = read_ebufn(folder)
    rise, fall = output.disables
    assert (rise.slew, rise.load, fall.slew, fall.load) == (0.2, 0.005, 0.2, 0.005)
    assert rise.devices == ["X0", "X5", "X7", "X10"] and fall.devices == ["X11", "X12", "X15", "X16"]
    assert rise.table > 0 > fall.table
    assert second.ramp_time(cell, output, rise) == pytest.approx(0.2e-9 / 0.6)


def test_hand_point_has_a_ramp_of_two_and_a_half_ns(ebufn):
    cell, output, _ = ebufn
    rise, fall = output.disables
    assert (rise.slew, rise.load, rise.table) == (1.5, 0.0057, 0.06718)
    assert (fall.slew, fall.load, fall.table) == (1.5, 0.0057, -0.08613)
    assert second.ramp_time(cell, output, fall) == pytest.approx(RAMP * 1e-12)


def test_disable_deck_reads_the_summed_gds_of_the_fingers(ebufn):
    cell, output, corner = ebufn
    deck = second.disable_job(cell, output, corner).deck
    foot = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[gds]" for name in ("x0", "x5", "x7", "x10"))
    head = " + ".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8_hvt[gds]" for name in ("x11", "x12", "x15", "x16"))
    assert deck.count(f"let channel = {foot}\n") == 2 and deck.count(f"let channel = {head}\n") == 2
    assert "abs(" not in deck
    assert deck.count("alter rpull = 300000.0\n") == 2 and deck.count("alter rpull = 900000.0\n") == 2


def test_stand_in_results_pass(ebufn, waves):
    lines = disable_lines(ebufn, waves, disable_text())
    assert [line.figure for line in lines] == [
        "Z/TE_B cell_rise gate Vth", "Z/TE_B cell_rise pull 300000 ohm", "Z/TE_B cell_rise move to 900000 ohm",
        "Z/TE_B cell_fall gate Vth", "Z/TE_B cell_fall pull 300000 ohm", "Z/TE_B cell_fall move to 900000 ohm"]
    assert all(line.passed for line in lines), [second.format_line(line) for line in lines]
    assert lines[0].second == pytest.approx(62.57e-12, abs=0.01e-12)
    assert lines[3].second == pytest.approx(-88.47e-12, abs=0.01e-12)
    assert lines[5].verdict.limit == pytest.approx(125e-12)


@pytest.mark.parametrize("old, new, passed", [
    ('values ("-0.08613")', 'values ("0.08613")', [True, True, True, False, False, True]),
    ('values ("0.06718")', 'values ("-0.06718")', [False, False, True, True, True, True]),
])
def test_sign_of_a_disable_table_decides_its_gate_and_agreement(folder, waves, old, new, passed):
    edit(hand_point(folder) / f"{CELL}.lib", old, new)
    lines = disable_lines(read_ebufn(folder), waves, disable_text())
    assert [line.passed for line in lines] == passed


def test_swapped_disable_tables_fail_the_gate(folder, waves):
    hand_point(folder)
    path = folder / f"{CELL}.lib"
    text = path.read_text()
    path.write_text(text.replace('values ("0.06718")', 'values ("swap")').replace(
        'values ("-0.08613")', 'values ("0.06718")').replace('values ("swap")', 'values ("-0.08613")'))
    lines = disable_lines(read_ebufn(folder), waves, disable_text())
    gates = [line for line in lines if line.figure.endswith("gate Vth")]
    assert [line.table for line in gates] == [pytest.approx(-86.13e-12), pytest.approx(67.18e-12)]
    assert not any(line.passed for line in gates)


@pytest.mark.parametrize("drop, replace, status", [
    ("delay 0 3", None, 0),
    ("conductance 1 1", None, 0),
    (None, ("delay 0 1", "delay 0 1 = nan"), 0),
    (None, ("delay 1 1", "delay 1 1 = "), 0),
    (None, ("rest 0 3", "rest 0 3 = 1e-13 1e-13"), 0),
    (None, ("rest 0 3", "rest 0 3 is 1e-13"), 0),
    (None, None, 1),
])
def test_missing_or_garbled_disable_result_fails(ebufn, waves, drop, replace, status):
    lines = disable_lines(ebufn, waves, disable_text(drop, replace), status)
    assert len(lines) == 6
    assert not any(line.passed for line in lines)
    assert all(line.failure for line in lines)
    assert all(second.format_line(line).endswith(line.failure) for line in lines)


@pytest.mark.parametrize("rest, passed", [("1.020e-4", True), ("1.022e-4", False)])
def test_fingers_left_on_fail_their_table(ebufn, waves, rest, passed):
    lines = disable_lines(ebufn, waves, disable_text(replace=("rest 1 3", f"rest 1 3 = {rest}")))
    assert [line.passed for line in lines] == [True, True, True, True, True, passed]
    if not passed:
        assert "still conduct 0.0001022 S" in lines[5].failure


@pytest.mark.parametrize("conductance", ["0", "-3.464e-3"])
def test_missing_enabled_conductance_fails_every_line_of_its_table(ebufn, waves, conductance):
    lines = disable_lines(ebufn, waves, disable_text(replace=("conductance 0 1", f"conductance 0 1 = {conductance}")))
    assert [line.passed for line in lines] == [False, False, False, True, True, True]
    assert "enabled conductance" in lines[0].failure


@pytest.mark.parametrize("delay, passed", [
    # The move bound is 125 ps at the 2.5 ns ramp
    ("38.86e-12", True), ("39.0e-12", False), ("-211.1e-12", True), ("-211.3e-12", False),
])
def test_move_of_the_tripled_pull_in_ps_of_the_ramp(ebufn, waves, delay, passed):
    lines = disable_lines(ebufn, waves, disable_text(replace=("delay 1 3", f"delay 1 3 = {delay}")))
    assert [line.passed for line in lines] == [True, True, True, True, True, passed]


@pytest.mark.parametrize("damage", ["missing", "nan", "columns", "order"])
def test_missing_or_garbled_waveform_fails_the_gate(ebufn, waves, damage):
    path = waves / second.wave_file(0)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "nan":
        lines[2000] = " ".join(["nan"] * 4)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "columns":
        path.write_text(path.read_text().replace("v(xdut.a_214_47#)", "v(xdut.a_27_47#)", 1))
    else:
        lines[2000], lines[2001] = lines[2001], lines[2000]
        path.write_text("\n".join(lines) + "\n")
    lines = disable_lines(ebufn, waves, disable_text())
    assert [line.passed for line in lines] == [False, True, True, True, True, True]
    assert str(path) in lines[0].failure


@pytest.mark.parametrize("threshold, message", [
    (lambda *arguments: math.nan, "vth gave nan V"),
    (lambda *arguments: 0.8587, "ends at 0 V, on the conducting side"),
    (lambda *arguments: 2.0, "ends at 0 V, on the conducting side"),
])
def test_garbled_threshold_fails_the_gate(ebufn, waves, threshold, message):
    lines = disable_lines(ebufn, waves, disable_text(), threshold=threshold)
    assert not lines[3].passed and message in lines[3].failure


@pytest.mark.parametrize("error", [InputError, CheckError])
def test_threshold_refused_or_failed_in_vth_fails_the_gate(ebufn, waves, error):
    def refuse(device, *arguments):
        raise error(vth.refusal(device))

    lines = disable_lines(ebufn, waves, disable_text(), threshold=refuse)
    assert [line.passed for line in lines] == [False, True, True, False, True, True]
    assert vth.refusal(NFET) in lines[0].failure and vth.refusal(HVT) in lines[3].failure


def test_threshold_gets_the_first_finger_and_a_tenth_of_one_finger_at_fifty_millivolts(ebufn, waves):
    calls = []

    def record(*arguments):
        calls.append(arguments)
        return stand_in_threshold(*arguments)

    lines = disable_lines(ebufn, waves, disable_text(), threshold=record)
    assert calls == [(NFET, 25.0, pytest.approx(0.65), pytest.approx(0.15), pytest.approx(4.330e-6)),
                     (HVT, 25.0, pytest.approx(0.94), pytest.approx(0.15), pytest.approx(1.27625e-6))]
    assert lines[0].point.endswith("Vth 0.8587 V at 4.33 uA")
    assert lines[3].point.endswith("Vth -0.9637 V at 1.276 uA")


def capacitance_text():
    return "".join(f"capacitance {step} = 6.2e-15\n" for step in range(second.BIAS_STEPS + 1))


def capacitance_line(ebufn, text, status=0):
    cell, output, corner = ebufn
    return second.capacitance_line(cell, output, corner, Outcome("capacitance", Path("run"), status, text))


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


def test_failed_runs_exit_1(folder, tmp_path, monkeypatch, capsys):
    def broken(jobs, root, workers):
        return {job.name: Outcome(job.name, Path(root) / job.name, 1, "") for job in jobs}

    runs = tmp_path / "runs"
    runs.mkdir()
    monkeypatch.setattr(second.tempfile, "mkdtemp", lambda prefix: str(runs))
    monkeypatch.setattr(second, "run_jobs", broken)
    monkeypatch.setattr(vth, "threshold_at", stand_in_threshold)
    assert second.main([str(folder)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 9 and all(": ngspice exited 1 in " in line for line in out[1:8])
    assert out[8] == f"second: 7 of 7 comparisons fail or miss; run folder kept: {runs}"


# ------------------------------------------------------------------------------
# Simulations on the char netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One command run on the case with the hand point, two ngspice processes at once."""
    out = hand_point(written_folder(tmp_path_factory.mktemp("second")))
    found = {}
    check = second.check

    def recording(*arguments, **options):
        lines, runs = check(*arguments, **options)
        found["lines"] = {line.figure: line for line in lines}
        found["threads"] = [(path / ".spiceinit").read_text() for path in runs.iterdir() if path.is_dir()]
        return lines, runs

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(second, "check", recording)
        found["status"] = second.main([str(out), "--jobs", "2"])
    return found


def test_simulated_figures_pass(simulated):
    assert simulated["status"] == 0
    assert len(simulated["lines"]) == 7 and all(line.passed for line in simulated["lines"].values())
    assert simulated["threads"] == ["set num_threads=1\n"] * 2


def test_simulated_capacitance_is_near_the_char_value(simulated):
    line = simulated["lines"]["Z driver-off capacitance"]
    assert line.table == 0.006180889
    assert line.second == pytest.approx(0.006180889, rel=0.02)


@pytest.mark.parametrize("table, figures, point", [
    ("cell_rise", FROM_0, "Vth 0.8587 V at 4.33 uA"),
    ("cell_fall", FROM_1, "Vth -0.9637 V at 1.276 uA"),
])
def test_simulated_disable_delays_match_the_hand_figures(simulated, table, figures, point):
    lines = simulated["lines"]
    gate = lines[f"Z/TE_B {table} gate Vth"]
    agreement = lines[f"Z/TE_B {table} pull 300000 ohm"]
    move = lines[f"Z/TE_B {table} move to 900000 ohm"]
    assert gate.table == agreement.table == pytest.approx(figures["table"] * 1e-12)
    assert gate.point.endswith(point)

    # Hand figures carry two decimals in ps
    assert agreement.second == pytest.approx(figures["table"] * 1e-12, abs=0.01e-12)
    assert gate.second == pytest.approx(figures["gate"] * 1e-12, abs=0.01e-12)
    assert move.second == pytest.approx(figures["tripled"] * 1e-12, abs=0.01e-12)
    assert move.verdict.limit == pytest.approx(125e-12)


# ------------------------------------------------------------------------------
# Listed miss: the head at a fast edge
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss ilex-ager:second:sky130_fd_sc_hd__ebufn_4/Z/TE_B/cell_fall-fast "
                                       "on signoff/pending: at 0.2 ns the head's conductance lags its gate crossing")
def test_small_grid_output_passes_every_check(tmp_path):
    lines, _ = second.check(written_folder(tmp_path), workers=2)
    assert all(line.passed for line in lines), [second.format_line(line) for line in lines]
