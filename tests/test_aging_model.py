# ==============================================================================
# test_aging_model.py: NBTI trap-type model, its loader and the kit's toxe
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from ilex_ager import kit
from ilex_ager.aging import model as nbti
from ilex_ager.errors import CheckError, InputError

REPO_ROOT = Path(__file__).resolve().parents[1]
MODEL     = REPO_ROOT / "models" / "nbti.toml"
CASES     = Path(__file__).parent / "cases" / "aging"
HVT       = "sky130_fd_pr__pfet_01v8_hvt"
TOXE      = 4.23e-9
TEN_YEARS = 10 * nbti.YEAR_S
DC        = dict(vgs=1.8, temp=125.0, toxe=TOXE)


@pytest.fixture(scope="module")
def model():
    return nbti.load(MODEL)


# ------------------------------------------------------------------------------
# Time dependence
# ------------------------------------------------------------------------------

def test_type_c_slope_over_each_decade(model):
    for decade in range(2, 9):
        low = model.shift(seconds=10.0 ** decade, duty=1.0, **DC).c
        high = model.shift(seconds=10.0 ** (decade + 1), duty=1.0, **DC).c
        assert math.log10(high / low) == pytest.approx(0.17, abs=0.001), f"decade 1e{decade} s"


def test_type_a_saturates_early(model):
    early = model.shift(seconds=1e4, duty=1.0, **DC).a
    late = model.shift(seconds=1e8, duty=1.0, **DC).a
    assert 0 < early <= late < early * 1.01


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_duty_1_equals_the_dc_shift_exactly(model):
    assert model.shift(seconds=TEN_YEARS, duty=1.0, **DC) == model.stress(1.8, 125.0, TEN_YEARS, TOXE)
    assert model.survival(1.0) == 1.0


def test_shift_grows_with_duty(model):
    totals = [model.shift(seconds=TEN_YEARS, duty=duty, **DC).total for duty in (0.0, 0.25, 0.5, 0.75, 1.0)]
    assert all(low < high for low, high in zip(totals, totals[1:])), totals


def test_duty_0_gives_exactly_no_shift(model):
    shift = model.shift(seconds=TEN_YEARS, duty=0.0, **DC)
    assert (shift.a, shift.b1, shift.b2, shift.c) == (0.0, 0.0, 0.0, 0.0)


def test_recovery_below_duty_1(model):
    # Types A, B1 and B2 keep exp(-((0.5 * 1 ms) / 10 ms) ^ 0.3) of their shift at d·t, type C keeps all of it
    survival = math.exp(-(0.5 * 0.001 / 0.01) ** 0.3)
    half = model.shift(seconds=TEN_YEARS, duty=0.5, **DC)
    stressed = model.stress(1.8, 125.0, 0.5 * TEN_YEARS, TOXE)
    assert model.survival(0.5) == pytest.approx(survival, rel=1e-12)
    assert half.b2 == pytest.approx(stressed.b2 * survival, rel=1e-12)
    assert half.c == stressed.c
    assert 0 < model.survival(0.999999) < 1.0


@pytest.mark.parametrize("given, message", [
    (dict(duty=-1e-9), "duty must lie from 0 to 1"), (dict(duty=1.000001), "duty must lie from 0 to 1"),
    (dict(seconds=0.0), "time must be a finite number above 0"), (dict(vgs=0.0), "|Vgs| must be"),
    (dict(vgs=-1.8), "|Vgs| must be"), (dict(toxe=0.0), "toxe must be"), (dict(seconds=math.inf), "time must be"),
    (dict(temp=-273.15), "temperature must be"),
])
def test_stress_outside_its_range_is_refused(model, given, message):
    stress = dict(vgs=1.8, temp=125.0, seconds=TEN_YEARS, duty=0.5, toxe=TOXE) | given
    with pytest.raises(InputError, match=message.replace("|", r"\|")):
        model.shift(**stress)


def test_survival_refuses_a_duty_above_1(model):
    with pytest.raises(InputError, match="duty must lie from 0 to 1"):
        model.survival(1.5)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_pfet_01v8_hvt_after_ten_years_of_dc_stress(model):
    kt = 8.617333262e-5 * (125.0 + 273.15)
    seconds = 10 * 365.25 * 86400
    field = 1.8 / 4.23e-9 / 1e8
    assert kit.device_toxe(HVT, 1.0, 0.15) == TOXE

    # Types B1, B2 and C: prefactor, t^n, field factor and Arrhenius factor, in mV
    def power_law(prefactor, exponent, gamma, activation):
        growth = seconds ** exponent
        acceleration = math.exp(gamma * field)
        arrhenius = math.exp(-activation / kt)
        return prefactor * growth * acceleration * arrhenius

    b1 = power_law(0.05, 0.2, 0.6, 0.1)
    b2 = power_law(0.18, 0.25, 0.6, 0.08)
    c = power_law(0.394, 0.17, 0.5, 0.1)

    # Type A saturated: 3 mV times 1 / (1 + exp(ΔE/kT)), averaged over both Gaussians on a trapezoid grid
    level = np.linspace(-0.1 - 8 * 0.1, -0.1 + 8 * 0.1, 4001)
    relaxation = np.linspace(4.0 - 8 * 0.4, 4.0 + 8 * 0.4, 801)
    offset = level - 0.5 * 1.8 / 4.23
    occupancy = 1 / (1 + np.exp(offset / kt))
    density_level = np.exp(-0.5 * ((level + 0.1) / 0.1) ** 2) / (0.1 * math.sqrt(2 * math.pi))
    density_relaxation = np.exp(-0.5 * ((relaxation - 4.0) / 0.4) ** 2) / (0.4 * math.sqrt(2 * math.pi))
    inner = np.trapezoid(np.outer(occupancy * density_level, density_relaxation), relaxation, axis=1)
    a = 3.0 * np.trapezoid(inner, level)

    shift = model.shift(1.8, 125.0, seconds, 1.0, TOXE)
    for name, computed, hand in (("A", shift.a, a), ("B1", shift.b1, b1), ("B2", shift.b2, b2), ("C", shift.c, c),
                                 ("sum", shift.total, a + b1 + b2 + c)):
        assert computed * 1e3 == pytest.approx(hand, rel=0.01), name
    assert 20e-3 < shift.total < 80e-3
    assert shift.b2 == max(shift.a, shift.b1, shift.b2, shift.c)
    assert shift.a < 5e-3


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_shift_1_mv_above_vdd_is_refused():
    with pytest.raises(CheckError, match=rf"^{HVT}: computed shift 1801.0000 mV is above VDD 1.8 V"):
        nbti.check_supply(nbti.Shift(0.001, 0.0, 1.8, 0.0), 1.8, HVT)


def test_shift_1_mv_below_vdd_is_accepted():
    nbti.check_supply(nbti.Shift(0.0, 0.0, 1.799, 0.0), 1.8, HVT)


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def planted(tmp_path, table, key, line_text):
    """A copy of the committed model with one parameter line replaced (None removes it), and that line's number."""
    lines = MODEL.read_text().splitlines()
    start = lines.index(f"[{table}]")
    number = next(index for index in range(start + 1, len(lines)) if lines[index].split("=")[0].strip() == key)
    if line_text is None:
        del lines[number]
    else:
        lines[number] = line_text
    path = tmp_path / "nbti.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, number + 1


def refused(path, line, message):
    with pytest.raises(InputError) as caught:
        nbti.load(path)
    text = str(caught.value)
    assert text.startswith(f"{path}:{line}: ") if line else text.startswith(f"{path}: "), text
    assert message in text, text


def test_committed_model_loads(model):
    assert model.path == MODEL
    assert model.type_c.exponent == 0.17 and model.recovery.beta == 0.3


@pytest.mark.parametrize("table, key, unit", [
    ("type_b1", "exponent", "1"), ("type_c", "exponent", "1"), ("recovery", "beta", "1"), ("recovery", "tau", "s"),
    ("recovery", "period", "s"), ("type_a", "level_sigma", "eV"), ("type_a", "relaxation_sigma", "eV"),
    ("type_a", "attempt_frequency", "1/s"),
])
@pytest.mark.parametrize("value", ["0.0", "-0.1"])
def test_zero_or_negative_exponent_time_or_width_is_refused(tmp_path, table, key, unit, value):
    path, line = planted(tmp_path, table, key, f'{key} = {{ value = {value}, unit = "{unit}", source = "assumption" }}')
    refused(path, line, f"{table}.{key} must be above 0, not {float(value):g}")


@pytest.mark.parametrize("table, key", [("type_a", "amplitude"), ("type_b2", "prefactor"), ("type_c", "prefactor")])
def test_negative_prefactor_is_refused(tmp_path, table, key):
    unit = "mV"
    path, line = planted(tmp_path, table, key, f'{key} = {{ value = -1e-9, unit = "{unit}", source = "assumption" }}')
    refused(path, line, f"{table}.{key} must not be negative")


def test_zero_prefactor_and_small_exponent_are_taken(tmp_path):
    path, _ = planted(tmp_path, "type_b1", "prefactor", 'prefactor = { value = 0, unit = "mV", source = "assumption" }')
    assert nbti.load(path).type_b1.prefactor == 0.0
    path, _ = planted(tmp_path, "type_b1", "exponent", 'exponent = { value = 1e-9, unit = "1", source = "assumption" }')
    assert nbti.load(path).type_b1.exponent == 1e-9


@pytest.mark.parametrize("line_text, message", [
    ('tau = { value = 0.01, unit = "s" }', "recovery.tau has no source"),
    ('tau = { value = 0.01, unit = "s", source = " " }', "recovery.tau has an empty source"),
    ('tau = { value = 0.01, unit = "s", source = "a paper" }', "source must be 'assumption' or a document title"),
    ('tau = { value = 0.01, unit = "s", source = "Section" }', "source must be 'assumption' or a document title"),
    ('tau = { value = 0.01, unit = "s", source = "Section IV-A" }', "source must be 'assumption' or a document title"),
    ('tau = { value = 0.01, unit = "ms", source = "assumption" }', "recovery.tau has the unknown unit 'ms'"),
    ('tau = { value = 0.01, unit = "eV", source = "assumption" }', "recovery.tau takes the unit s, not eV"),
    ('tau = { value = 0.01, unit = 1, source = "assumption" }', "recovery.tau has the unknown unit 1"),
    ('tau = { value = 0.01, source = "assumption" }', "recovery.tau has no unit"),
    ('tau = { unit = "s", source = "assumption" }', "recovery.tau has no value"),
    ('tau = { value = inf, unit = "s", source = "assumption" }', "value must be a finite number, not inf"),
    ('tau = { value = nan, unit = "s", source = "assumption" }', "value must be a finite number, not nan"),
    ('tau = { value = true, unit = "s", source = "assumption" }', "value must be a finite number, not True"),
    ('tau = { value = "0.01", unit = "s", source = "assumption" }', "value must be a finite number, not '0.01'"),
    ('tau = 0.01', "recovery.tau must be an inline table of value, unit and source"),
    ('tau = { value = 0.01, unit = "s", source = "assumption", note = "x" }', "(unknown key 'note')"),
    ('slope = { value = 0.01, unit = "s", source = "assumption" }', "unknown key 'slope' in [recovery]"),
])
def test_bad_parameter_is_refused_at_its_line(tmp_path, line_text, message):
    path, line = planted(tmp_path, "recovery", "tau", line_text)
    refused(path, line, message)


def test_document_source_is_taken(tmp_path):
    source = "On the understanding of PMOS NBTI degradation in advance nodes, Section IV-A"
    path, _ = planted(tmp_path, "recovery", "tau", f'tau = {{ value = 0.01, unit = "s", source = "{source}" }}')
    assert nbti.load(path).recovery.tau == 0.01


def test_missing_parameter_is_refused_at_its_table(tmp_path):
    path, _ = planted(tmp_path, "recovery", "beta", None)
    header = MODEL.read_text().splitlines().index("[recovery]") + 1
    refused(path, header, "[recovery] has no beta")


def test_missing_table_is_refused(tmp_path):
    text = MODEL.read_text()
    path = tmp_path / "nbti.toml"
    path.write_text(text[:text.index("# Recovery")])
    refused(path, None, "no [recovery] table")


def test_unknown_table_is_refused_at_its_header(tmp_path):
    path = tmp_path / "nbti.toml"
    lines = MODEL.read_text().splitlines()
    path.write_text("\n".join([*lines, "", "[type_d]", 'prefactor = { value = 1, unit = "mV", source = "assumption" }']))
    refused(path, len(lines) + 2, "unknown table 'type_d'")


def test_top_level_value_for_a_table_is_refused_at_its_line(tmp_path):
    text = MODEL.read_text()
    path = tmp_path / "nbti.toml"
    path.write_text("recovery = 3\n" + text[:text.index("# Recovery")])
    refused(path, 1, "recovery must be a [recovery] table")


@pytest.mark.parametrize("sigma", [0.61, 2.0])
def test_relaxation_width_reaching_zero_is_refused(tmp_path, sigma):
    # The lowest of the 16 nodes lies 4.6887 × √2 widths below the mean of 4 eV
    path, line = planted(tmp_path, "type_a", "relaxation_sigma",
                         f'relaxation_sigma = {{ value = {sigma}, unit = "eV", source = "assumption" }}')
    refused(path, line, "lowest quadrature node of the relaxation energy")


def test_relaxation_width_just_inside_is_taken(tmp_path):
    path, _ = planted(tmp_path, "type_a", "relaxation_sigma",
                      'relaxation_sigma = { value = 0.60, unit = "eV", source = "assumption" }')
    assert nbti.load(path).type_a.relaxation_sigma == 0.60


def test_garbled_toml_is_refused():
    refused(CASES / "model_garbled.toml", None, "Unclosed inline table (at line 4")


def test_binary_file_is_refused():
    refused(CASES / "model_binary.toml", None, "is not UTF-8 text")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="model file not found"):
        nbti.load(tmp_path / "nbti.toml")


# ------------------------------------------------------------------------------
# Oxide thickness of the kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, length", [(1.0, 0.15), (0.42, 0.15), (7.0, 8.0)])
def test_toxe_of_pfet_01v8_hvt(width, length):
    assert kit.device_toxe(HVT, width, length) == 4.23e-9


def test_toxe_where_no_bin_holds_w_and_l_is_refused():
    with pytest.raises(InputError, match=f"no model bin of {HVT} holds W = 0.3 um, L = 0.15 um"):
        kit.device_toxe(HVT, 0.3, 0.15)


def test_toxe_read_from_the_bin_that_holds_w_and_l():
    assert kit.device_toxe("nokit_pfet", 0.5, 0.1, CASES / "model_bins.spice") == 4.1e-9


@pytest.mark.parametrize("width, length", [(2.0, 0.3), (2.0, 0.6)])
def test_bin_without_a_plain_toxe_is_refused(width, length):
    with pytest.raises(InputError, match=r"nokit_model\.[12] has no plain toxe"):
        kit.device_toxe("nokit_pfet", width, length, CASES / "model_bins.spice")
