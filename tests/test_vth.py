# ==============================================================================
# test_vth.py: constant-current threshold and recovered shifts
# ==============================================================================

import math
import os
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ilex_ager.cli import main
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError
from ilex_ager.spice import Outcome, default_workers

from conftest import ngspice_under, wait_for_end, wait_for_start

CASES   = Path(__file__).parent / "cases" / "vth"
PFET    = "sky130_fd_pr__pfet_01v8"
HVT     = "sky130_fd_pr__pfet_01v8_hvt"
NFET    = "sky130_fd_pr__nfet_01v8"
SWEEP   = -np.arange(1801) * vth.STEP


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

def result_of(differences, fresh=-1.0):
    """A result whose rows recover each injected shift with the given difference in V."""
    shifts = [0.01 * (index + 1) for index in range(len(differences))]
    rows = tuple(vth.Row(shift, fresh - shift - difference, fresh) for shift, difference in zip(shifts, differences))
    item = vth.Request(PFET, 25.0, 1.0, 0.15, tuple(shifts))
    return vth.Result(item, fresh, rows)


@pytest.mark.parametrize("difference", [0.9999e-3, -0.9999e-3, 0.0])
def test_difference_just_inside_the_bound_passes(difference):
    assert vth.within_bound(difference)
    vth.check(result_of([difference]))


@pytest.mark.parametrize("difference", [1.0001e-3, -1.0001e-3])
def test_difference_just_past_the_bound_fails(difference):
    assert not vth.within_bound(difference)
    with pytest.raises(CheckError, match="1 of 2 shifts miss the 1 mV bound"):
        vth.check(result_of([0.0, difference]))


def test_row_recovers_a_larger_magnitude_as_a_positive_shift():
    row = vth.Row(0.03, -1.2305, -1.2)
    assert row.recovered == pytest.approx(0.0305)
    assert row.difference == pytest.approx(0.0005)


@pytest.mark.parametrize("differences, largest", [
    ([0.2e-3, -0.5e-3, 0.4e-3], -0.5e-3), ([0.4e-3, -0.5e-3, 0.2e-3], -0.5e-3),
    ([-0.2e-3, 0.5e-3, -0.4e-3], 0.5e-3), ([-0.4e-3, 0.5e-3, -0.2e-3], 0.5e-3),
])
def test_largest_difference_in_both_orders(differences, largest):
    assert result_of(differences).largest().difference == pytest.approx(largest)


# ------------------------------------------------------------------------------
# Extraction against hand calculations
# ------------------------------------------------------------------------------

def test_crossing_of_an_exponential_curve():
    # 80 mV a decade from 1 nA: 2 µA is reached at 0.08 * log10(2000) = 0.2640824 V
    current = 1e-9 * 10 ** (-SWEEP / 0.08)
    assert vth.threshold(SWEEP, current, 2e-6) == pytest.approx(-0.08 * math.log10(2000), abs=1e-9)


def test_interpolation_is_in_log_current():
    # Between 1 µA and 4 µA, 2 µA lies half way in log |Id|, a third of the way in |Id|
    gate = np.array([0.0, -0.001, -0.002, -0.003])
    current = -np.array([1e-8, 1e-6, 4e-6, 5e-6])
    assert vth.threshold(gate, current, 2e-6) == pytest.approx(-0.0015, abs=1e-12)


def test_crossing_read_from_a_sweep_file():
    gate, current = vth.read_sweep(CASES / "five_points.txt", 5, vth.PMOS)
    # 5 nA between 4 nA at -2 mV and 8 nA at -3 mV: log2(5/4) of the step
    assert vth.threshold(gate, current, 5e-9) == pytest.approx(-0.002 - 0.001 * math.log2(1.25), abs=1e-12)


def test_crossing_in_the_last_interval():
    # 500 mV a decade from 1 nA, with the target reached at 1.7995 V
    current = 1e-9 * 10 ** (-SWEEP / 0.5)
    assert vth.threshold(SWEEP, current, 1e-9 * 10 ** (1.7995 / 0.5)) == pytest.approx(-1.7995, abs=1e-9)


def test_crossing_on_the_last_point():
    current = 1e-9 * 10 ** (-SWEEP / 0.5)
    assert vth.threshold(SWEEP, current, current[-1]) == pytest.approx(-1.8, abs=1e-12)


def test_no_crossing_fails_and_returns_no_end_point():
    current = 1e-9 * 10 ** (-SWEEP / 0.5)
    with pytest.raises(CheckError, match="never reaches"):
        vth.threshold(SWEEP, current, 4.0e-6)


def test_current_above_the_target_at_the_first_point_fails():
    current = 1e-9 * 10 ** (-SWEEP / 0.5)
    with pytest.raises(CheckError, match="first point"):
        vth.threshold(SWEEP, current, 0.5e-9)


def test_zero_current_before_the_crossing_fails():
    gate = np.array([0.0, -0.001, -0.002])
    with pytest.raises(CheckError, match="0 A"):
        vth.threshold(gate, np.array([0.0, 0.0, 2e-6]), 1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no sweep"), ("empty.txt", "expected the columns"),
    ("wrong_column.txt", "expected the columns"), ("nan_current.txt", ":4: not a finite number"),
    ("not_a_number.txt", ":4: not a number"), ("short_row.txt", ":4: expected two numbers"),
    ("four_points.txt", "4 sweep points, expected 5"), ("gate_step.txt", ":5: gate at -0.0035 V"),
])
def test_garbled_sweep_fails(name, message):
    with pytest.raises(CheckError, match=message):
        vth.read_sweep(CASES / name, 5, vth.PMOS)


def test_gate_just_inside_the_step_tolerance_is_read():
    gate, _ = vth.read_sweep(CASES / "gate_off_inside.txt", 5, vth.PMOS)
    assert gate[3] == pytest.approx(-0.0030009, abs=1e-12)


def test_gate_just_past_the_step_tolerance_fails():
    with pytest.raises(CheckError, match=":5: gate at -0.0030011 V"):
        vth.read_sweep(CASES / "gate_off_past.txt", 5, vth.PMOS)


def mirrored(tmp_path, name):
    """A pMOS case file with its gate column negated, as an nMOS sweep writes it."""
    lines = (CASES / name).read_text().splitlines()
    rows = [f"{-float(line.split()[0]):.8e} {line.split()[1]}" for line in lines[1:]]
    path = tmp_path / name
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    return path


def test_nmos_sweep_read_with_the_gate_rising(tmp_path):
    gate, current = vth.read_sweep(mirrored(tmp_path, "five_points.txt"), 5, vth.NMOS)
    assert gate == pytest.approx([0.0, 0.001, 0.002, 0.003, 0.004], abs=1e-12)
    assert vth.threshold(gate, current, 5e-9) == pytest.approx(0.002 + 0.001 * math.log2(1.25), abs=1e-12)


def test_pmos_sweep_read_as_an_nmos_fails():
    with pytest.raises(CheckError, match=":3: gate at -0.001 V, expected 0.001 V"):
        vth.read_sweep(CASES / "five_points.txt", 5, vth.NMOS)


def test_nmos_sweep_read_as_a_pmos_fails(tmp_path):
    with pytest.raises(CheckError, match=":3: gate at 0.001 V, expected -0.001 V"):
        vth.read_sweep(mirrored(tmp_path, "five_points.txt"), 5, vth.PMOS)


@pytest.mark.parametrize("name, message", [
    ("gate_step.txt", ":5: gate at 0.0035 V, expected 0.003 V"), ("gate_off_past.txt", ":5: gate at 0.0030011 V"),
])
def test_garbled_nmos_gate_fails(name, message, tmp_path):
    with pytest.raises(CheckError, match=message):
        vth.read_sweep(mirrored(tmp_path, name), 5, vth.NMOS)


def write_sweeps(folder, item, count=None):
    """Made-up sweeps of 200 mV a decade from 1 nA, each shifted by its injected shift."""
    levels = (0.0, *item.shifts)[:count]
    for index, shift in enumerate(levels):
        gate = -np.arange(item.sweep_points(shift)) * vth.STEP
        rows = "\n".join(f"{value:.8e} {1e-9 * 10 ** (-(value + shift) / 0.2):.8e}" for value in gate)
        (folder / vth.sweep_file(index)).write_text(f"v-sweep i(vd)\n{rows}\n")


def test_failed_ngspice_run_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("Circuit: test\nError: unknown model nokit\n")
    item = vth.request(PFET, 25.0)
    with pytest.raises(CheckError, match="exited 1.*unknown model nokit"):
        vth.evaluate(item, Outcome("case", tmp_path, 1, ""))


def test_missing_sweep_of_a_shift_fails(tmp_path):
    item = vth.request(PFET, 25.0, shifts_mv=[30.0])
    write_sweeps(tmp_path, item, count=1)
    with pytest.raises(CheckError, match="no sweep"):
        vth.evaluate(item, Outcome("case", tmp_path, 0, ""))


def fake_run(count=None, status=0):
    """A stand-in for ngspice that writes made-up sweeps into the job's run folder."""
    def run_one(job, root):
        folder = root / job.name
        folder.mkdir()
        write_sweeps(folder, vth.request(PFET, 25.0, shifts_mv=[30.0]), count)
        return Outcome(job.name, folder, status, "")
    return run_one


def test_run_folder_removed_after_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(vth.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setattr(vth, "run_one", fake_run())
    result = vth.measure(vth.request(PFET, 25.0, shifts_mv=[30.0]))
    assert result.rows[0].recovered == pytest.approx(0.03, abs=1e-6)
    assert list(tmp_path.iterdir()) == []


def test_run_folder_kept_and_named_after_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(vth.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setattr(vth, "run_one", fake_run(count=1))
    with pytest.raises(CheckError, match="no sweep") as failure:
        vth.measure(vth.request(PFET, 25.0, shifts_mv=[30.0]))
    (kept,) = tmp_path.iterdir()
    assert f"run folder kept: {kept}" in str(failure.value)
    assert (kept / f"vth_{PFET}" / vth.sweep_file(0)).is_file()


# ------------------------------------------------------------------------------
# Requests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, length", [
    ("sky130_fd_pr__pfet_01v8", 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 0.35),
    ("sky130_fd_pr__pfet_01v8_hvt", 0.15), ("sky130_fd_pr__pfet_g5v0d10v5", 0.5), (NFET, 0.15),
])
def test_default_length_is_the_device_minimum(device, length):
    item = vth.request(device, 25.0)
    assert (item.width, item.length) == (1.0, length)
    assert item.shifts == pytest.approx((0.01, 0.0123456, 0.03, 0.05))
    assert item.current == pytest.approx(1e-6 / length)


def test_sweep_covers_each_device_range():
    assert vth.request("sky130_fd_pr__pfet_g5v0d10v5", 25.0).sweep_points(0.0) == 5001
    assert vth.request(PFET, 25.0).sweep_points(0.0) == 1801
    assert vth.request(NFET, 25.0).sweep_points(0.0) == 1801
    assert vth.request(NFET, 25.0).sweep_stop(0.0) == pytest.approx(1.8, abs=1e-12)


@pytest.mark.parametrize("device, shift, stop, points", [
    (PFET, 0.01, -1.81, 1811), (PFET, 0.0123456, -1.813, 1814), (PFET, 1.7999, -3.6, 3601),
    (NFET, 0.01, 1.81, 1811),  (NFET, 0.0123456, 1.813, 1814),  (NFET, 1.7999, 3.6, 3601),
])
def test_shifted_sweep_reaches_the_device_range_at_the_inner_gate(device, shift, stop, points):
    item = vth.request(device, 25.0)
    assert item.sweep_stop(shift) == pytest.approx(stop, abs=1e-12)
    assert item.sweep_points(shift) == points


def test_nmos_gate_source_lowers_the_inner_gate():
    text = vth.netlist(vth.request(NFET, 25.0, 0.65, 0.15))
    assert "+ dvth_X0=0.0" in text.splitlines()
    assert "X0 D G_dvth_X0 S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text.splitlines()
    assert "Vdvth_X0 G_dvth_X0 G dc {-dvth_X0}" in text.splitlines()


@pytest.mark.parametrize("width, length", [(0.42, 0.15), (1010.0, 20.2), (1.0, 20.2)])
def test_bin_edges_are_taken(width, length):
    assert vth.request(PFET, 25.0, width, length).length == length


def test_shift_just_below_the_gate_range_is_taken():
    assert vth.request(PFET, 25.0, shifts_mv=[1799.9]).shifts == pytest.approx((1.7999,))


@pytest.mark.parametrize("temp", [-40.0, 150.0])
def test_temperature_at_the_range_ends_is_taken(temp):
    assert vth.request(PFET, temp).temp == temp


@pytest.mark.parametrize("arguments, message", [
    (["--device", "nokit", "--temp", "25"], "unknown device 'nokit'; vth takes the kit nMOS sky130_fd_pr__nfet_01v8 "
                                            "and the kit pMOS sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt, "
                                            "sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__pfet_g5v0d10v5"),
    (["--device", "sky130_fd_pr__nfet_01v8_lvt", "--temp", "25"],
     "vth takes the kit nMOS sky130_fd_pr__nfet_01v8 and the kit pMOS sky130_fd_pr__pfet_01v8, "
     "sky130_fd_pr__pfet_01v8_lvt, sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__pfet_g5v0d10v5, "
     "not the kit device 'sky130_fd_pr__nfet_01v8_lvt'"),
    (["--device", "pfet_01v8_lvt", "--temp", "25"], "unknown device 'pfet_01v8_lvt'"),
    (["--device", PFET, "--temp", "150.001"], "outside -40 to 150"),
    (["--device", PFET, "--temp", "-40.001"], "outside -40 to 150"),
    (["--device", PFET, "--temp", "nan"], "argument --temp: not a finite number: nan"),
    (["--device", PFET, "--temp", "25", "--w", "inf"], "argument --w: not a finite number: inf"),
    (["--device", PFET, "--temp", "25", "--w", "nan"], "argument --w: not a finite number: nan"),
    (["--device", PFET, "--temp", "25", "--w", "1e400"],
     "argument --w: not a finite number: 1e400 overflows to inf as a float"),
    (["--device", PFET, "--temp", "25", "--w=-1e400"],
     "argument --w: not a finite number: -1e400 overflows to -inf as a float"),
    (["--device", PFET, "--temp", "25", "--w", "wide"], "argument --w: not a number: wide"),
    (["--device", PFET, "--temp", "25", "--w", "1e-400"], "argument --w: 1e-400 underflows to 0 as a float"),
    (["--device", PFET, "--temp", "25", "--l", "0.0"], "L must be above 0"),
    (["--device", PFET, "--temp", "25", "--l=-inf"], "argument --l: not a finite number: -inf"),
    (["--device", PFET, "--temp", "25", "--shift", "inf"], "argument --shift: not a finite number: inf"),
    (["--device", PFET, "--temp", "25", "--w", "0"], "W must be above 0"),
    (["--device", PFET, "--temp", "25", "--l", "-0.15"], "L must be above 0"),
    (["--device", PFET, "--temp", "25", "--l", "0.1"], "no model bin"),
    (["--device", PFET, "--temp", "25", "--w", "0.4199"], "no model bin"),
    (["--device", PFET, "--temp", "25", "--w", "1010.01"], "no model bin"),
    (["--device", PFET, "--temp", "25", "--l", "20.21"], "no model bin"),
    (["--device", PFET, "--temp", "25", "--shift", "0"], "a shift must lie above 0"),
    (["--device", PFET, "--temp", "25", "--shift", "1800"], "below 1800 mV"),
])
def test_bad_input_exits_2(arguments, message, capsys):
    assert main(["vth", *arguments]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "usage:" not in captured.err


@pytest.mark.parametrize("given, message", [
    (dict(temp=math.nan), "temperature must be a finite number, not nan"),
    (dict(temp=25.0, width=math.inf), "W must be a finite number, not inf"),
    (dict(temp=25.0, length=-math.inf), "L must be a finite number, not -inf"),
    (dict(temp=25.0, shifts_mv=[math.inf]), "a shift must be a finite number, not inf"),
])
def test_request_refuses_a_value_that_is_not_finite(given, message):
    with pytest.raises(InputError) as caught:
        vth.request(PFET, **given)
    assert str(caught.value) == message


def test_a_miss_exits_1_after_the_table(monkeypatch, capsys):
    monkeypatch.setattr(vth, "measure", lambda item: result_of([0.0, 1.0001e-3]))
    assert main(["vth", "--device", PFET, "--temp", "25"]) == 1
    captured = capsys.readouterr()
    assert "+1.00010  no" in captured.out
    assert "miss the 1 mV bound" in captured.err


# ------------------------------------------------------------------------------
# Threshold at a given current
# ------------------------------------------------------------------------------

def fake_fresh_run(device):
    """A stand-in for ngspice that writes one made-up fresh sweep of 80 mV a decade from 1 nA."""
    sign = vth.DEVICES[device][0]

    def run_one(job, root):
        folder = root / job.name
        folder.mkdir()
        gate = sign * np.arange(1801) * vth.STEP
        rows = "\n".join(f"{value:.8e} {-sign * 1e-9 * 10 ** (sign * value / 0.08):.8e}" for value in gate)
        (folder / vth.sweep_file(0)).write_text(f"v-sweep i(vd)\n{rows}\n")
        return Outcome(job.name, folder, 0, "")
    return run_one


@pytest.mark.parametrize("device, width", [(NFET, 0.65), (HVT, 0.94)])
@pytest.mark.parametrize("offset", [-1e-4, 0.0, 1e-4])
def test_threshold_at_either_side_of_a_sweep_point(device, width, offset, tmp_path, monkeypatch):
    # 1 nA × 10^((0.5 V + offset) / 80 mV) is reached at |Vgs| = 0.5 V + offset, by the 500th step
    monkeypatch.setattr(vth.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setattr(vth, "run_one", fake_fresh_run(device))
    current = 1e-9 * 10 ** ((0.5 + offset) / 0.08)
    value = vth.threshold_at(device, 25.0, width, 0.15, current)
    assert value == pytest.approx(vth.DEVICES[device][0] * (0.5 + offset), abs=1e-9)
    assert list(tmp_path.iterdir()) == []


def test_threshold_at_a_current_below_the_first_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vth.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setattr(vth, "run_one", fake_fresh_run(NFET))
    with pytest.raises(CheckError, match=r"already above 5e-10 A \(run folder kept"):
        vth.threshold_at(NFET, 25.0, 0.65, 0.15, 0.5e-9)


@pytest.mark.parametrize("device, width, length, current, message", [
    (NFET, 0.65, 0.15, 0.0, "current must be above 0 A, not 0"),
    (NFET, 0.65, 0.15, -1e-6, "current must be above 0 A, not -1e-06"),
    (NFET, 0.65, 0.15, math.nan, "current must be a finite number, not nan"),
    (HVT, 0.94, 0.15, math.inf, "current must be a finite number, not inf"),
    ("nokit", 0.65, 0.15, 1e-6, "unknown device 'nokit'"),
    (NFET, 0.65, 0.1, 1e-6, "no model bin of sky130_fd_pr__nfet_01v8 holds W = 0.65 um, L = 0.1 um"),
    (HVT, 0.4, 0.15, 1e-6, "no model bin of sky130_fd_pr__pfet_01v8_hvt holds W = 0.4 um, L = 0.15 um"),
])
def test_threshold_at_refuses_bad_input(device, width, length, current, message, monkeypatch):
    monkeypatch.setattr(vth, "run_one", lambda job, root: pytest.fail("ngspice was started"))
    with pytest.raises(InputError, match=message):
        vth.threshold_at(device, 25.0, width, length, current)


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured():
    """Each device at 25 C with a 30 mV shift and one that lies between sweep points."""
    items = [vth.request(device, 25.0, shifts_mv=[30.0, 12.3456]) for device in vth.DEVICES]
    with ThreadPoolExecutor(max_workers=min(len(items), default_workers())) as pool:
        return dict(zip(vth.DEVICES, pool.map(vth.measure, items)))


@pytest.mark.parametrize("device", list(vth.DEVICES))
def test_shift_makes_the_threshold_larger(device, measured):
    result = measured[device]
    shifted = result.rows[0]
    assert shifted.shift == pytest.approx(0.03)
    assert math.copysign(1, result.fresh) == result.request.sign and abs(shifted.vth) > abs(result.fresh)
    assert shifted.recovered == pytest.approx(0.03, abs=vth.BOUND)
    assert all(row.within for row in result.rows)


@pytest.mark.parametrize("device", list(vth.DEVICES))
def test_operating_point_at_the_threshold(device, measured):
    # A pMOS drives its channel current into the drain source's positive node, an nMOS draws it out
    result = measured[device]
    sign = result.request.sign
    point = vth.operating_point(result.request, result.fresh)
    assert point["drain_current"] == pytest.approx(-sign * result.request.current, rel=0.01)
    assert point["drain_level"] == pytest.approx(sign * vth.DRAIN, abs=1e-9)
    assert point["temperature"] == pytest.approx(25.0, abs=1e-9)


@pytest.mark.parametrize("device", [HVT, NFET])
def test_shift_between_sweep_points_recovered_at_125_c(device):
    result = vth.measure(vth.request(device, 125.0, shifts_mv=[12.3456]))
    row = result.rows[0]
    assert row.shift == pytest.approx(12.3456e-3)
    assert abs(row.vth) > abs(result.fresh) and row.within
    assert row.recovered == pytest.approx(12.3456e-3, abs=vth.BOUND)


def test_command_prints_the_table(capsys, measured):
    assert main(["vth", "--device", "sky130_fd_pr__pfet_01v8_lvt", "--temp", "-40", "--shift", "30"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("vth: sky130_fd_pr__pfet_01v8_lvt, tt, -40 C, W 1 um, L 0.35 um")
    assert lines[3].split()[0] == "30" and lines[3].split()[-1] == "yes"
    assert lines[-1].startswith("vth: largest difference")

    # Colder is higher: 828 mV at -40 C against 795 mV at 25 C
    cold = float(lines[2].split()[1])
    assert abs(cold) - abs(measured["sky130_fd_pr__pfet_01v8_lvt"].fresh) > 0.02


def test_threshold_at_equals_the_fresh_value_of_the_command(capsys):
    assert main(["vth", "--device", NFET, "--temp", "25", "--w", "0.65", "--l", "0.15", "--shift", "30"]) == 0
    fresh = capsys.readouterr().out.splitlines()[2].split()[1]
    assert f"{vth.threshold_at(NFET, 25.0, 0.65, 0.15, 1e-6 * 0.65 / 0.15):.6f}" == fresh


@pytest.fixture(scope="module")
def output_stage():
    """The nMOS and hvt pMOS of an output stage at 25 C, at 10 nA, 1 µA × W/L and 10 µA."""
    cases = [(device, width, current) for device, width in ((NFET, 0.65), (HVT, 0.94))
             for current in (1e-8, 1e-6 * width / 0.15, 1e-5)]
    with ThreadPoolExecutor(max_workers=min(len(cases), default_workers())) as pool:
        values = pool.map(lambda case: vth.threshold_at(case[0], 25.0, case[1], 0.15, case[2]), cases)
        return dict(zip(cases, values))


@pytest.mark.parametrize("device, width, reference", [(NFET, 0.65, 0.8588), (HVT, 0.94, -1.3451)])
def test_threshold_at_across_the_current_range(device, width, reference, output_stage):
    # Reference thresholds at 1 µA × W/L, tt, 25 C
    sign = vth.DEVICES[device][0]
    low, square, high = (output_stage[device, width, current] for current in (1e-8, 1e-6 * width / 0.15, 1e-5))
    assert square == pytest.approx(reference, abs=1e-4)
    assert 0 < sign * low < sign * square < sign * high < vth.DEVICES[device][1]


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

def test_bins_read_in_um():
    from ilex_ager import kit
    bins = kit.device_bins("nokit_pfet", CASES / "models.spice")
    assert bins == (kit.Bin(0.1, 0.2, 0.5, 1.0), kit.Bin(0.2, 0.4, 1.0, 3.0))
    assert bins[1].holds(1.0, 0.4) and not bins[1].holds(0.999, 0.3) and not bins[0].holds(0.5, 0.2001)


@pytest.mark.parametrize("device, message", [
    ("nokit_missing", "unknown device 'nokit_missing'"), ("nokit_no_instance", "no MOSFET instance"),
    ("nokit_no_bins", "no model bins of nokit_other"), ("nokit_no_lmax", "has no lmax"),
])
def test_garbled_model_bins_fail(device, message):
    from ilex_ager import kit
    with pytest.raises(InputError, match=message):
        kit.device_bins(device, CASES / "models.spice")


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_stop_ends_ngspice_and_removes_the_run_folder(number, tmp_path):
    command = [sys.executable, "-m", "ilex_ager.cli", "vth", "--device", "sky130_fd_pr__pfet_g5v0d10v5",
               "--temp", "25", "--shift", *[str(shift) for shift in range(10, 210, 10)]]
    environment = {**os.environ, "TMPDIR": str(tmp_path)}
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)
    wait_for_start(process, lambda: ngspice_under(tmp_path), "ngspice")
    process.send_signal(number)
    out, err = wait_for_end(process)
    assert process.returncode == 130
    assert err.strip() == (f"ilex-ager vth: stopped by {signal.Signals(number).name}; every ngspice run was "
                           "ended and no output was written")
    assert out == "" and ngspice_under(tmp_path) == [] and list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Shift from the NBTI model
# ------------------------------------------------------------------------------

MODEL = Path(__file__).resolve().parents[1] / "models" / "nbti.toml"
AGED  = ["--device", HVT, "--temp", "125", "--model", str(MODEL), "--years", "10"]


def test_model_sum_injected_and_recovered_at_125_c(capsys):
    from ilex_ager.aging import model as nbti
    assert main(["vth", *AGED, "--duty", "0.5"]) == 0
    lines = capsys.readouterr().out.splitlines()
    shift = nbti.load(MODEL).shift(1.8, 125.0, 10 * nbti.YEAR_S, 0.5, 4.23e-9)
    assert lines[0] == f"nbti: {MODEL}, |Vgs| 1.8 V, 125 C, 10 years, duty 0.5, toxe 4.23 nm"
    printed = {line.split()[0]: float(line.split()[1]) for line in lines[2:7]}
    expected = {"A": shift.a, "B1": shift.b1, "B2": shift.b2, "C": shift.c, "sum": shift.total}
    assert printed == {name: pytest.approx(value * 1e3, abs=5e-5) for name, value in expected.items()}
    assert 20 < printed["sum"] < 30

    # Only the sum is injected, and it lies between sweep points
    assert lines[7].startswith(f"vth: {HVT}, tt, 125 C, W 1 um, L 0.15 um")
    (row,) = lines[10:-1]
    injected, _, recovered, difference, within = row.split()
    assert float(injected) == pytest.approx(shift.total * 1e3, rel=1e-5)
    assert float(recovered) == pytest.approx(shift.total * 1e3, abs=1.0)
    assert abs(float(difference)) <= 1.0 and within == "yes"


def test_model_sum_joins_the_given_shifts(monkeypatch, capsys):
    from ilex_ager.aging import model as nbti
    measured = []

    def measure(item):
        measured.append(item)
        return result_of([0.0] * len(item.shifts))
    monkeypatch.setattr(vth, "measure", measure)
    assert main(["vth", *AGED, "--duty", "1", "--vgs", "1.5", "--shift", "30"]) == 0
    shift = nbti.load(MODEL).shift(1.5, 125.0, 10 * nbti.YEAR_S, 1.0, 4.23e-9)
    assert measured[0].shifts == (pytest.approx(0.03), shift.total)
    assert "|Vgs| 1.5 V, 125 C, 10 years, duty 1," in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--device", HVT, "--temp", "125", "--years", "10"], "--years needs --model"),
    (["--device", HVT, "--temp", "125", "--duty", "0.5"], "--duty needs --model"),
    (["--device", HVT, "--temp", "125", "--vgs", "1.8"], "--vgs needs --model"),
    (["--device", HVT, "--temp", "125", "--model", str(MODEL), "--duty", "0.5"], "--model needs --years and --duty"),
    ([*AGED], "--model needs --years and --duty"),
    ([*AGED, "--duty", "0"], "--duty 0 gives exactly no shift"),
    ([*AGED, "--duty", "1.001"], "--duty must lie above 0 and at most 1, not 1.001"),
    ([*AGED, "--duty", "-0.5"], "--duty must lie above 0 and at most 1, not -0.5"),
    ([*AGED, "--duty", "nan"], "argument --duty: not a finite number: nan"),
    ([*AGED[:-1], "0", "--duty", "0.5"], "--years must be above 0, not 0"),
    ([*AGED, "--duty", "0.5", "--vgs", "1.801"], "--vgs must lie above 0 and at most 1.8 V"),
    ([*AGED, "--duty", "0.5", "--vgs", "0"], "--vgs must lie above 0 and at most 1.8 V"),
    (["--device", NFET, *AGED[2:], "--duty", "0.5"], "--model takes a kit pMOS"),
    (["--device", HVT, "--temp", "125", "--model", "nokit.toml", "--years", "10", "--duty", "0.5"],
     "model file not found: nokit.toml"),
])
def test_bad_model_options_exit_2(arguments, message, monkeypatch, capsys):
    monkeypatch.setattr(vth, "run_one", lambda job, root: pytest.fail("ngspice was started"))
    assert main(["vth", *arguments]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""
    assert len(captured.err.splitlines()) == 1


def test_model_sum_above_the_gate_range_exits_1_before_ngspice(tmp_path, monkeypatch, capsys):
    path = tmp_path / "nbti.toml"
    text = MODEL.read_text().replace("prefactor  = { value = 0.394,", "prefactor  = { value = 394.0,")
    assert "394.0" in text
    path.write_text(text)
    monkeypatch.setattr(vth, "run_one", lambda job, root: pytest.fail("ngspice was started"))
    assert main(["vth", "--device", HVT, "--temp", "125", "--model", str(path), "--years", "10", "--duty", "1"]) == 1
    captured = capsys.readouterr()
    assert f"ilex-ager vth: {HVT}: computed shift" in captured.err and "is above VDD 1.8 V" in captured.err
