# ==============================================================================
# test_aging_stress.py: stress criterion, |Vgs| and duty of every pMOS
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ilex_ager import kit
from ilex_ager.aging import stress
from ilex_ager.char import logic
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, InputError
from ilex_ager.kit.header import CellFacts, read_shipped
from ilex_ager.spice import Outcome, number, run_one

CASES   = Path(__file__).parent / "cases" / "aging"
HVT     = "sky130_fd_pr__pfet_01v8_hvt"
NFET    = "sky130_fd_pr__nfet_01v8"
CELLS   = [f"sky130_fd_sc_hd__{name}"
           for name in ("clkinv_8", "a21oi_2", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_4", "nand2_1")]
CLKINV  = "sky130_fd_sc_hd__clkinv_8"
A21OI   = "sky130_fd_sc_hd__a21oi_2"
EBUFN   = "sky130_fd_sc_hd__ebufn_4"
WORKERS = 2

# One pMOS and one nMOS, for the results cases
INVERTER = kit.Subcircuit("stress_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [
    kit.Device("X0", ["Y", "A", "VPWR", "VPB"], HVT, ["w=1e+06u", "l=150000u"]),
    kit.Device("X1", ["Y", "A", "VGND", "VNB"], NFET, ["w=650000u", "l=150000u"]),
])
INVERTER_FACTS = CellFacts("stress_inv", ["A"], {"Y": "(!A)"})
INVERTER_VTH   = {stress.Size(HVT, 1.0, 0.15): 0.7}


@pytest.fixture(scope="session")
def cells():
    _, facts = read_shipped(kit.shipped_liberty(kit.corner("tt_1v80_25C")), CELLS)
    return {name: kit.read_subcircuit(name) for name in CELLS}, facts


@pytest.fixture(scope="session")
def typical(cells, tmp_path_factory):
    """The seven cells at tt, 1.8 V and 125 C."""
    return stress.analyse(*cells, "tt", 1.8, 125.0, workers=WORKERS, root=tmp_path_factory.mktemp("stress_tt"))


def device_of(levels, threshold=0.7):
    return stress.DeviceStress("cell", "X0", HVT, "A", 1.0, 0.15, threshold, tuple(levels))


def vector_index(cell, **levels):
    return cell.vectors.index({pin: bool(level) for pin, level in levels.items()})


def states(result):
    return [(device, index) for cell in result.values() for device in cell.devices
            for index in range(len(device.levels))]


# ------------------------------------------------------------------------------
# Criterion and mean
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels, stressed", [
    ((0.701, 0.699), (True, False)),
    ((0.699, 0.701), (False, True)),
    ((0.7,), (False,)),
])
def test_level_just_past_the_threshold(levels, stressed):
    device = device_of(levels)
    assert device.stressed == stressed
    assert device.vgs == (0.701 if any(stressed) else None)


@pytest.mark.parametrize("levels", [(1.8, 1.7, 0.0), (0.0, 1.7, 1.8)])
def test_stress_level_is_the_mean_over_stressing_vectors(levels):
    assert device_of(levels).vgs == pytest.approx(1.75, abs=1e-12)


def test_mean_does_not_depend_on_the_order():
    assert device_of((1.8, 1.7, 0.0)).vgs == device_of((0.0, 1.7, 1.8)).vgs


# ------------------------------------------------------------------------------
# Duties
# ------------------------------------------------------------------------------

def two_input_cell():
    """P stressed with A = B = 0, Q with A = B = 1, R with A != B, S never, T always."""
    vectors = list(logic.vectors(["A", "B"]))
    high, low = 1.8, 0.0
    devices = [stress.DeviceStress("cell", name, HVT, "A", 1.0, 0.15, 0.7, levels) for name, levels in (
        ("P", (high, low, low, low)),
        ("Q", (low, low, low, high)),
        ("R", (low, high, high, low)),
        ("S", (low, low, low, low)),
        ("T", (high, high, high, high)),
    )]
    return stress.CellStress("cell", ["A", "B"], vectors, devices)


def test_duty_goes_to_every_device_stressed_in_a_vector():
    assert stress.duties(two_input_cell(), duty=0.8) == {"P": 0.8, "Q": 0.8, "R": 0.8, "S": 0.0, "T": 0.8}


def test_probability_sums_the_stressing_vectors_in_both_orders():
    found = stress.duties(two_input_cell(), probability=0.8)
    assert found["P"] == pytest.approx(0.2 * 0.2, abs=1e-15)
    assert found["Q"] == pytest.approx(0.8 * 0.8, abs=1e-15)
    assert found["R"] == pytest.approx(2 * 0.2 * 0.8, abs=1e-15)
    assert found["S"] == 0.0
    assert found["T"] == 1.0


def test_device_stressed_in_every_vector_has_duty_exactly_1():
    # The rounded products of 0.02 and 0.98 sum to 0.9999999999999999
    for percent in range(1, 100):
        assert stress.duties(two_input_cell(), probability=percent / 100)["T"] == 1.0


@pytest.mark.parametrize("options", [{}, {"duty": 0.5, "probability": 0.5}])
def test_exactly_one_option(options):
    with pytest.raises(InputError, match="exactly one"):
        stress.duties(two_input_cell(), **options)


@pytest.mark.parametrize("option", ["duty", "probability"])
@pytest.mark.parametrize("value", [-0.01, 1.01, float("nan")])
def test_option_outside_0_to_1_is_refused(option, value):
    with pytest.raises(InputError, match="within 0 to 1"):
        stress.duties(two_input_cell(), **{option: value})


@pytest.mark.parametrize("option", ["duty", "probability"])
@pytest.mark.parametrize("value", [0, 1])
def test_option_at_0_and_1_is_taken(option, value):
    found = stress.duties(two_input_cell(), **{option: value})
    assert found["S"] == 0.0
    assert found["T"] == (1.0 if option == "probability" else float(value))


# ------------------------------------------------------------------------------
# Sizes and inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fields, size", [
    (["w=1e+06u", "l=150000u"], (1.0, 0.15)),
    (["w=420000u", "l=150000u"], (0.42, 0.15)),
    (["l=150000u", "w=940000u"], (0.94, 0.15)),
    (["w=0.42", "l=0.15"], (0.42, 0.15)),
])
def test_device_size_in_um(fields, size):
    assert stress.device_size("cell", kit.Device("X3", ["D", "G", "S", "B"], HVT, fields)) == size


@pytest.mark.parametrize("fields, message", [
    (["w=1e+06u"], "X3 has no l"),
    (["l=150000u"], "X3 has no w"),
    (["w=1e+06u", "l=150000u", "m=2"], "X3 has 'm=2'"),
    (["w=1e+06u", "l=150000u", "nf"], "X3 has 'nf'"),
    (["w=1e+06u", "w=1e+06u", "l=150000u"], "X3 gives w twice"),
    (["w=1e+06x", "l=150000u"], "X3 has w = '1e"),
    (["w=0", "l=150000u"], "X3 has w = '0'"),
])
def test_device_size_refused(fields, message):
    with pytest.raises(InputError, match=message):
        stress.device_size("cell", kit.Device("X3", ["D", "G", "S", "B"], HVT, fields))


@pytest.mark.parametrize("section, vdd, temp, message", [
    ("nokit", 1.8, 125.0, "unknown model section 'nokit'"),
    ("tt", 0.0, 125.0, "supply must be above 0 V"),
    ("tt", float("nan"), 125.0, "supply must be a finite number"),
    ("tt", 1.8, 151.0, "temperature 151 C is outside"),
])
def test_analysis_conditions_refused(section, vdd, temp, message):
    with pytest.raises(InputError, match=message):
        stress.analyse({"stress_inv": INVERTER}, {"stress_inv": INVERTER_FACTS}, section, vdd, temp)


def test_unknown_pmos_model_is_refused_with_its_device():
    odd = kit.Subcircuit("stress_inv", INVERTER.ports, [
        kit.Device("X0", ["Y", "A", "VPWR", "VPB"], "sky130_fd_pr__pfet_nokit", ["w=1e+06u", "l=150000u"]),
        INVERTER.devices[1]])
    with pytest.raises(InputError, match="stress_inv: device X0: unknown device 'sky130_fd_pr__pfet_nokit'"):
        stress.analyse({"stress_inv": odd}, {"stress_inv": INVERTER_FACTS}, "tt", 1.8, 125.0)


def test_input_that_is_no_port_is_refused():
    facts = CellFacts("stress_inv", ["A", "B"], {"Y": "(!A)"})
    with pytest.raises(InputError, match="pin B is not a port"):
        stress.analyse({"stress_inv": INVERTER}, {"stress_inv": facts}, "tt", 1.8, 125.0)


# ------------------------------------------------------------------------------
# Threshold sweep
# ------------------------------------------------------------------------------

SIZES = [stress.Size(HVT, 1.0, 0.15), stress.Size(HVT, 0.42, 0.15)]
GATE  = -np.arange(1801) * vth.STEP


def write_sweep(folder, columns, lines=None):
    """A shared sweep with one current column per size; lines, when given, replace the text's lines."""
    text = [" ".join(stress.sweep_header(len(columns)))]
    text += [" ".join(f"{value:.15e}" for value in row) for row in zip(GATE, *columns)]
    if lines is not None:
        text = lines(text)
    (folder / stress.SWEEP).write_text("\n".join(text) + "\n")
    return Outcome(stress.SWEEP_JOB, folder, 0, "")


def exponential(size, crossing):
    """A current that reaches the size's target at |Vg| = crossing, 80 mV a decade."""
    return -size.target * 10 ** ((-GATE - crossing) / 0.08)


def test_sweep_deck_shares_one_gate_source():
    deck = stress.sweep_job(SIZES, "tt", 125.0).deck
    assert deck.count("vg gate 0 0") == 1
    assert f"vd1 drain1 0 {number(-vth.DRAIN)}" in deck
    assert f"x1 drain1 gate 0 0 {HVT} w=0.42 l=0.15" in deck
    assert "dc vg 0 -1.8 -0.001" in deck
    assert "wrdata sweep.txt i(vd0) i(vd1)" in deck


def test_thresholds_of_a_shared_sweep(tmp_path):
    outcome = write_sweep(tmp_path, [exponential(SIZES[0], 0.7), exponential(SIZES[1], 0.6505)])
    found = stress.sweep_thresholds(outcome, SIZES)
    assert found[SIZES[0]] == pytest.approx(0.7, abs=1e-9)
    assert found[SIZES[1]] == pytest.approx(0.6505, abs=1e-9)


@pytest.mark.parametrize("lines, message", [
    (lambda text: text[:-1], "1800 sweep points, expected 1801"),
    (lambda text: text[:5] + ["-0.004 1e-9 abc"] + text[6:], "sweep.txt:6: not a number"),
    (lambda text: text[:5] + ["-0.004 1e-9"] + text[6:], "sweep.txt:6: expected 3 numbers"),
    (lambda text: text[:5] + ["-0.004 1e-9 nan"] + text[6:], "sweep.txt:6: not a finite number"),
    (lambda text: ["v-sweep i(vd0)"] + text[1:], "sweep.txt:1: expected the columns"),
])
def test_garbled_sweep_fails(tmp_path, lines, message):
    outcome = write_sweep(tmp_path, [exponential(SIZES[0], 0.7), exponential(SIZES[1], 0.7)], lines)
    with pytest.raises(CheckError, match=message):
        stress.sweep_thresholds(outcome, SIZES)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CheckError, match=f"{tmp_path}/sweep.txt: no sweep was written"):
        stress.sweep_thresholds(Outcome(stress.SWEEP_JOB, tmp_path, 0, ""), SIZES)


def test_current_that_never_reaches_the_target_fails(tmp_path):
    outcome = write_sweep(tmp_path, [exponential(SIZES[0], 0.7), np.full(GATE.size, -1e-9)])
    with pytest.raises(CheckError, match=f"{tmp_path}: {HVT}, W 0.42 um, L 0.15 um: .*never reaches"):
        stress.sweep_thresholds(outcome, SIZES)


def test_failed_sweep_session_fails(tmp_path):
    with pytest.raises(CheckError, match=f"ngspice exited 1 in {tmp_path}"):
        stress.sweep_thresholds(Outcome(stress.SWEEP_JOB, tmp_path, 1, ""), SIZES)


# ------------------------------------------------------------------------------
# Results of a cell deck
# ------------------------------------------------------------------------------

def inverter_outcome(folder, case, status=0):
    return Outcome("cell_stress_inv", folder, status, (CASES / case).read_text())


def test_results_give_the_level_from_the_higher_diffusion(tmp_path):
    cell = stress.read_cell(inverter_outcome(tmp_path, "stress_results.txt"), INVERTER, INVERTER_FACTS,
                            INVERTER_VTH)
    device = cell.device("X0")
    assert cell.vectors == [{"A": False}, {"A": True}]
    assert device.levels == pytest.approx((1.8, 0.5), abs=1e-12)
    assert device.stressed == (True, False)
    assert (device.gate, device.width, device.length, device.threshold) == ("A", 1.0, 0.15, 0.7)


@pytest.mark.parametrize("case, message", [
    ("stress_results_missing.txt", "1 measures missing, first 'source X0 1'"),
    ("stress_results_garbled.txt", "results.txt:5: measure 'drain X0 1' is not a number"),
])
def test_missing_or_garbled_results_fail(tmp_path, case, message):
    with pytest.raises(CheckError, match=message) as error:
        stress.read_cell(inverter_outcome(tmp_path, case), INVERTER, INVERTER_FACTS, INVERTER_VTH)
    assert str(tmp_path) in str(error.value)


def test_failed_ngspice_run_fails(tmp_path):
    job = stress.cell_job(INVERTER, INVERTER_FACTS, "tt", 1.8, 125.0)
    job.files = {}
    outcome = run_one(job, tmp_path)
    with pytest.raises(CheckError, match="ngspice exited 1 in") as error:
        stress.read_cell(outcome, INVERTER, INVERTER_FACTS, INVERTER_VTH)
    assert str(outcome.folder) in str(error.value)


# ------------------------------------------------------------------------------
# Seven cells at tt, 1.8 V and 125 C
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0.0, 0.8, 1.0])
def test_clkinv_8_duty(typical, value):
    cell = typical[CLKINV]
    assert len(cell.devices) == 12
    assert set(stress.duties(cell, duty=value).values()) == {value}
    assert set(stress.duties(cell, probability=value).values()) == {1 - value}


def test_clkinv_8_pmos_sit_at_the_rail(typical):
    # With A low every pMOS has its gate at 0 V and its source on VPWR, so |Vgs| is 1.8 V
    for device in typical[CLKINV].devices:
        assert device.stressed == (True, False)
        assert abs(device.vgs - 1.8) <= 1e-3


def test_a21oi_2_b1_pmos_in_two_vectors(cells, typical):
    subcircuits, _ = cells
    assert [device.nodes[1] for device in subcircuits[A21OI].devices if device.name == "X4"] == ["B1"]
    probe = [probe for probe in stress.probes(subcircuits[A21OI]) if probe.device == "X4"][0]
    assert probe.source == "v(xdut.a_27_297#)"

    cell = typical[A21OI]
    device = cell.device("X4")
    assert device.gate == "B1"

    off = vector_index(cell, A1=1, A2=1, B1=0)
    assert 0.32 <= device.levels[off] <= 0.36 and not device.stressed[off]
    assert not any(other.stressed[off] for other in cell.devices)

    on = vector_index(cell, A1=0, A2=1, B1=0)
    assert abs(device.levels[on] - 1.8) <= 1e-3 and device.stressed[on]


def test_state_levels(typical):
    # Levels are binned at the 10 mV to which the bands are given
    levels = [round(device.levels[index], 2) for device, index in states(typical)]
    counts = {
        "states":        len(levels),
        "1.75 to 1.80":  sum(1.75 <= level <= 1.80 for level in levels),
        "below 0.07":    sum(level < 0.07 for level in levels),
        "0.32 to 0.35":  sum(0.32 <= level <= 0.35 for level in levels),
        "0.36 to 1.74":  sum(0.36 <= level <= 1.74 for level in levels),
    }
    assert counts == {"states": 352, "1.75 to 1.80": 159, "below 0.07": 180, "0.32 to 0.35": 13,
                      "0.36 to 1.74": 0}


def test_every_pmos_is_stressed_and_unstressed_somewhere(typical):
    devices = [device for cell in typical.values() for device in cell.devices]
    assert [f"{device.cell}/{device.device}" for device in devices if not any(device.stressed)] == []
    assert [f"{device.cell}/{device.device}" for device in devices if all(device.stressed)] == []


def test_shared_sweep_threshold_matches_a_second_extraction(typical):
    device = typical[A21OI].device("X4")
    assert (device.model, device.width, device.length) == (HVT, 1.0, 0.15)
    second = -vth.threshold_at(HVT, 125.0, 1.0, 0.15, stress.STRESS_CURRENT * 1.0 / 0.15)
    assert abs(device.threshold - second) <= 1e-4
    assert device.threshold == pytest.approx(0.699, abs=2e-3)


def test_thresholds_are_swept_once(cells, typical, tmp_path):
    subcircuits, facts = cells
    again = stress.analyse({CLKINV: subcircuits[CLKINV]}, facts, "tt", 1.8, 125.0, workers=WORKERS, root=tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"cell_{CLKINV}"]
    assert again[CLKINV] == typical[CLKINV]


def test_disabled_output_level_decides_the_output_stage(cells, typical, tmp_path):
    subcircuits, facts = cells
    subcircuit = subcircuits[EBUFN]
    output_stage = [device.name for device in subcircuit.pmos() if "Z" in (device.nodes[0], device.nodes[2])]
    held = typical[EBUFN]
    disabled = vector_index(held, A=1, TE_B=1)
    assert held.held == ("Z",)
    assert output_stage
    for name in output_stage:
        device = held.device(name)
        assert abs(device.levels[disabled] - 1.8) <= 1e-3 and device.stressed[disabled]

    # The same deck with Z held low
    job = stress.cell_job(subcircuit, facts[EBUFN], "tt", 1.8, 125.0)
    line = f"vholdZ holdZ 0 {number(1.8)}"
    assert job.deck.count(line) == 1
    job.deck = job.deck.replace(line, f"vholdZ holdZ 0 {number(0.0)}")
    thresholds = {stress.Size(device.model, device.width, device.length): device.threshold
                  for device in held.devices}
    low = stress.read_cell(run_one(job, tmp_path), subcircuit, facts[EBUFN], thresholds)
    for name in output_stage:
        device = low.device(name)
        assert 0.29 <= device.levels[disabled] <= 0.35 and not device.stressed[disabled]


# ------------------------------------------------------------------------------
# Lowest supply of the kit's corners
# ------------------------------------------------------------------------------

def test_every_pmos_stressed_at_ss_1v28(cells, tmp_path):
    result = stress.analyse(*cells, "ss", 1.28, 125.0, workers=WORKERS, root=tmp_path)
    above = min(device.levels[index] - device.threshold for device, index in states(result)
                if device.stressed[index])
    below = min(device.threshold - device.levels[index] for device, index in states(result)
                if not device.stressed[index])
    devices = [device for cell in result.values() for device in cell.devices]
    missing = [f"{device.cell}/{device.device}" for device in devices if not any(device.stressed)]
    assert not missing, (f"unstressed in every vector: {', '.join(missing)}; least margin {above * 1e3:.1f} mV "
                         f"above |Vth|, {below * 1e3:.1f} mV below it")
