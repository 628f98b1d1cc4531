# ==============================================================================
# test_age.py: aged netlists, ageing report and refusals of age
# ==============================================================================

import contextlib
import csv
import fcntl
import io
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from ilex_ager import kit, outputs
from ilex_ager.aging import model as nbti
from ilex_ager.aging import run as age_run
from ilex_ager.aging import stress
from ilex_ager.char import run as char_run
from ilex_ager.cli import main
from ilex_ager.errors import InputError
from ilex_ager.report import aging as report

from conftest import run_standalone

CASES  = Path(__file__).parent / "cases" / "aging"
CHAR   = Path(__file__).parent / "cases" / "char"
MODEL  = Path(__file__).parents[1] / "models" / "nbti.toml"
CORNER = "tt_1v80_25C"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
A21OI  = "sky130_fd_sc_hd__a21oi_2"
YEARS  = 10.0
TEMP   = 125.0
VDD    = 1.8

# Type-C exponent of the default model, and one that gives a shift far above VDD
EXPONENT_LINE = "exponent   = { value = 0.17,"
RUNAWAY_LINE  = "exponent   = { value = 1.7,"


def age(fresh, out, *options, stress_option=("--duty", "0.5"), model=MODEL, netlists_only=True):
    return main(["age", str(fresh), "--model", str(model), "--years", str(YEARS), "--temp", str(TEMP),
                 *stress_option, "-o", str(out), *(["--netlists-only"] if netlists_only else []),
                 "--jobs", "2", *options])


def quiet_age(*arguments, **options):
    """Exit code and standard error of an age run outside a test's capture."""
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        code = age(*arguments, **options)
    return code, err.getvalue()


def leftovers(parent):
    return sorted(path.name for path in Path(parent).iterdir() if ".ilex-ager-" in path.name)


def tree(folder):
    """Relative path and bytes of every file under a folder."""
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(Path(folder).rglob("*"))
            if path.is_file()}


def read_csv(folder):
    with open(folder / "aging.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def copy_fresh(small_char, target, cells=None):
    """Manifest and netlists of the shared char output, with the cells line cut to `cells`."""
    target.mkdir(parents=True)
    shutil.copytree(small_char / "netlists", target / "netlists")
    text = (small_char / "manifest.toml").read_text()
    if cells is not None:
        listed = ", ".join(f'"{cell}"' for cell in cells)
        text, count = re.subn(r"^cells(\s*)= \[.*\]$", rf"cells\1= [{listed}]", text, flags=re.M)
        assert count == 1
    (target / "manifest.toml").write_text(text)
    return target


@pytest.fixture
def fresh(small_char, tmp_path):
    return copy_fresh(small_char, tmp_path / "fresh")


@pytest.fixture(scope="module")
def clkinv_fresh(small_char, tmp_path_factory):
    """A char output folder that lists clkinv_8 alone."""
    return copy_fresh(small_char, tmp_path_factory.mktemp("clkinv") / "fresh", [CLKINV])


@pytest.fixture(scope="module")
def aged(small_char, tmp_path_factory):
    """Both cells aged ten years at 125 C and duty 0.5."""
    out = tmp_path_factory.mktemp("aged") / "out"
    code, err = quiet_age(small_char, out)
    assert code == 0, err
    return out


@pytest.fixture(scope="module")
def aged_by_probability(small_char, tmp_path_factory):
    """Both cells aged ten years at 125 C with every input high at probability 0.3."""
    out = tmp_path_factory.mktemp("aged_by_probability") / "out"
    code, err = quiet_age(small_char, out, stress_option=("--signal-probability", "0.3"))
    assert code == 0, err
    return out


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(stress, "analyse", refuse)
    monkeypatch.setattr(char_run, "run_jobs", refuse)


# ------------------------------------------------------------------------------
# Aged netlists
# ------------------------------------------------------------------------------

OFFSET_DECK = """xdut {ports} {cell}
{sources}
.control
set numdgt=12
op
{offsets}
.endc
.end
"""


def test_aged_netlist_gate_offsets_equal_the_report_sums(aged_by_probability, tmp_path):
    rows = [row for row in read_csv(aged_by_probability) if row["cell"] == A21OI]
    subcircuit = kit.read_subcircuit(A21OI)
    assert [row["device"] for row in rows] == [device.name for device in subcircuit.pmos()]

    # One vector, with both input levels among the gates
    levels = {"A1": 0.0, "A2": VDD, "B1": 0.0}
    sources = "\n".join(f"v{pin} {pin} 0 {level}" for pin, level in levels.items())
    offsets = []
    for row in rows:
        inner = f"xdut.{row['gate']}_dvth_{row['device']}"
        outer = row["gate"] if row["gate"] in subcircuit.ports else f"xdut.{row['gate']}"
        offsets += [f"let offset_{row['device']} = v({inner}) - v({outer})", f"print offset_{row['device']}"]
    body = OFFSET_DECK.format(ports=" ".join(subcircuit.ports), cell=A21OI, sources=sources,
                              offsets="\n".join(offsets))
    printed = run_standalone(tmp_path, f"{A21OI} aged alone, one operating point",
                             aged_by_probability / "netlists" / f"{A21OI}.sp", body)

    for row in rows:
        found = re.search(rf"^offset_{row['device'].lower()}\s*=\s*(\S+)", printed, re.M)
        assert found, (row["device"], printed[-2000:])
        offset = float(found.group(1))
        expected = float(row["sum_mv"]) * 1e-3

        # The inner gate sits above the driving net by the shift, so |Vgs| falls
        assert abs(offset - expected) <= 1e-6, (row["device"], offset, expected)
        assert offset >= 0
    assert max(float(row["sum_mv"]) for row in rows) > 10


def test_every_listed_cell_gets_an_aged_netlist(aged):
    for cell in (CLKINV, A21OI):
        subcircuit = kit.read_subcircuit(cell)
        shifts = {row["device"]: row for row in read_csv(aged) if row["cell"] == cell}
        text = (aged / "netlists" / f"{cell}.sp").read_text()
        assert text != kit.write_subcircuit(subcircuit)
        for device in subcircuit.pmos():
            written = float(re.search(rf"\bdvth_{device.name}=(\S+)", text).group(1))
            assert abs(written * 1e3 - float(shifts[device.name]["sum_mv"])) <= 1e-6


# ------------------------------------------------------------------------------
# aging.csv and aging_report.md
# ------------------------------------------------------------------------------

def test_csv_has_one_row_per_pmos_with_the_four_terms(aged):
    with open(aged / "aging.csv", newline="") as handle:
        assert next(csv.reader(handle)) == list(report.COLUMNS)
    rows = read_csv(aged)
    expected = [(cell, device.name) for cell in (CLKINV, A21OI) for device in kit.read_subcircuit(cell).pmos()]
    assert [(row["cell"], row["device"]) for row in rows] == expected
    for row in rows:
        terms = [float(row[name]) for name in ("a_mv", "b1_mv", "b2_mv", "c_mv")]
        assert all(term > 0 for term in terms), row
        assert abs(math.fsum(terms) - float(row["sum_mv"])) <= 3e-6, row


def test_clkinv_rows_at_duty_half(aged):
    model = nbti.load(MODEL)
    rows = [row for row in read_csv(aged) if row["cell"] == CLKINV]
    devices = {device.name: device for device in kit.read_subcircuit(CLKINV).pmos()}
    assert len(rows) == len(devices) == 12
    for row in rows:
        device = devices[row["device"]]
        vgs = float(row["vgs_v"])
        assert float(row["duty"]) == 0.5
        assert abs(vgs - VDD) <= 1e-3
        width, length = stress.device_size(CLKINV, device)
        shift = model.shift(vgs, TEMP, YEARS * nbti.YEAR_S, 0.5, kit.device_toxe(device.model, width, length))
        for name, value in zip(("a_mv", "b1_mv", "b2_mv", "c_mv", "sum_mv"),
                               (shift.a, shift.b1, shift.b2, shift.c, shift.total)):
            assert abs(float(row[name]) - value * 1e3) <= 2e-6, (row["device"], name)


def test_report_gives_the_conditions_and_every_device(aged):
    text = (aged / "aging_report.md").read_text()
    lines = text.splitlines()
    assert lines[0] == f"# Ageing report of corner {CORNER}"
    assert f"| Model file | {MODEL} |" in lines
    assert "| Stress time | 10 years |" in lines and "| Stress temperature | 125 °C |" in lines
    assert any(line.startswith("| Stress duty | 0.5 ") for line in lines)
    assert f"| Corner | {CORNER}, model section tt, VDD 1.8 V |" in lines
    assert "held at VDD through the 3 MΩ pull" in text and "no listed cell has a three-state output" in text
    devices = [line for line in lines if line.startswith(f"| {CLKINV} |") or line.startswith(f"| {A21OI} |")]
    assert len(devices) == len(read_csv(aged))
    assert lines[-1] == "The model file gives the source of every parameter of the Type-A, B1, B2 and C terms."


def test_manifest_names_the_run(aged, small_char):
    text = (aged / "manifest.toml").read_text()
    assert text.splitlines()[0] == "# manifest.toml: written by ilex-ager age"
    manifest = tomllib.loads(text)
    assert manifest["kit"] == "sky130A/sky130_fd_sc_hd" and manifest["corner"] == CORNER
    assert manifest["fresh"] == str(small_char.resolve()) and manifest["model"] == str(MODEL.resolve())
    assert manifest["years"] == YEARS and manifest["temp"] == TEMP and manifest["duty"] == 0.5
    assert "signal_probability" not in manifest
    assert manifest["cells"] == [CLKINV, A21OI] and manifest["written"] == []
    assert sorted(path.name for path in aged.iterdir()) == ["aging.csv", "aging_report.md", "manifest.toml",
                                                            "netlists", "runs"]


def test_probability_run_records_its_stress(aged_by_probability):
    manifest = tomllib.loads((aged_by_probability / "manifest.toml").read_text())
    assert manifest["signal_probability"] == 0.3 and "duty" not in manifest
    assert any(line.startswith("| Signal probability | 0.3 ")
               for line in (aged_by_probability / "aging_report.md").read_text().splitlines())

    # clkinv_8's pMOS are stressed with A low
    assert {float(row["duty"]) for row in read_csv(aged_by_probability) if row["cell"] == CLKINV} == {0.7}


# ------------------------------------------------------------------------------
# Report writer
# ------------------------------------------------------------------------------

CONDITIONS = report.Conditions(Path("nbti.toml"), 10.0, 125.0, None, 0.25, CORNER, "tt", 1.8, 3e6,
                               ("sky130_fd_sc_hd__ebufn_4 Z",))


def test_csv_writes_each_term_to_a_nanovolt():
    rows = [report.Row("cell", "X1", "A", 0.25, 1.7999994, nbti.Shift(1.23456789e-3, 2e-9, 0.0, 4.5e-3)),
            report.Row("cell", "X2", "a_27_47#", 0.0, None, nbti.Shift(0.0, 0.0, 0.0, 0.0))]
    lines = report.csv_text(rows).splitlines()
    assert lines[1] == "cell,X1,A,0.25,1.799999,1.234568,0.000002,0.000000,4.500000,5.734570"
    assert lines[2] == "cell,X2,a_27_47#,0,,0.000000,0.000000,0.000000,0.000000,0.000000"


def test_report_names_the_outputs_held_and_the_probability():
    text = report.report_text([], CONDITIONS)
    assert ("A disabled three-state output was held at VDD through the 3 MΩ pull in the stress analysis, "
            "which is the pessimistic bus level. The outputs held were sky130_fd_sc_hd__ebufn_4 Z.") in text
    assert "| Signal probability | 0.25 for every input" in text


# ------------------------------------------------------------------------------
# Output folders
# ------------------------------------------------------------------------------

def test_second_run_replaces_the_first(aged, clkinv_fresh, tmp_path, capsys):
    out = tmp_path / "out"
    shutil.copytree(aged, out)
    assert age(clkinv_fresh, out) == 0
    err = capsys.readouterr().err.splitlines()
    assert (f"age: replaced the earlier output in {out} (an age run of corner {CORNER} with the aged netlists "
            f"of 2 listed cells)") in err
    assert f"age: wrote {out / 'aging.csv'} and {out / 'aging_report.md'}" in err
    assert sorted(path.name for path in (out / "netlists").iterdir()) == [f"{CLKINV}.sp"]
    assert {row["cell"] for row in read_csv(out)} == {CLKINV}
    assert leftovers(tmp_path) == [] and not (tmp_path / ".out.ilex-ager.lock").exists()


def test_char_refuses_an_age_folder(aged, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    shutil.copytree(aged, out)
    before = tree(out)
    assert main(["char", str(CHAR / "one_cell.toml"), "--corner", CORNER, "-o", str(out),
                 "--grids", str(CHAR / "small_grid.toml")]) == 2
    assert capsys.readouterr().err == (f"ilex-ager char: {out}: holds the output of an age run, which char never "
                                       f"replaces; give another folder\n")
    assert tree(out) == before and leftovers(tmp_path) == []


def test_age_refuses_a_char_folder(fresh, small_char, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    shutil.copytree(small_char, out)
    before = tree(out)
    assert age(fresh, out) == 2
    assert capsys.readouterr().err == (f"ilex-ager age: {out}: holds the output of a char run, which age never "
                                       f"replaces; give another folder\n")
    assert tree(out) == before and leftovers(tmp_path) == []


def test_second_age_run_at_once_is_refused(fresh, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    with open(tmp_path / ".out.ilex-ager.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert age(fresh, out) == 2
    assert capsys.readouterr().err == f"ilex-ager age: {out}: another age run is writing this folder\n"
    assert not out.exists() and leftovers(tmp_path) == []


def test_folder_titles_tell_the_command():
    assert outputs.manifest_title("age") == "# manifest.toml: written by ilex-ager age"
    assert outputs.MANIFEST_TITLE == outputs.manifest_title("char")


@pytest.mark.parametrize("first_line, command", [
    ("# manifest.toml: written by ilex-ager char", "char"),
    ("# manifest.toml: written by ilex-ager age", "age"),
    ("# manifest.toml: written by ilex-ager ages", None),
    ("# manifest.toml: written by ilex-ager", None),
])
def test_writer_reads_the_title(first_line, command, tmp_path):
    (tmp_path / "manifest.toml").write_text(first_line + "\n")
    assert outputs.writer(tmp_path) == command
    assert outputs.is_output_folder(tmp_path, "age") == (command == "age")
    assert outputs.is_output_folder(tmp_path, "char") == (command == "char")


# ------------------------------------------------------------------------------
# Model errors found in the run
# ------------------------------------------------------------------------------

def test_shift_above_vdd_stops_the_run(clkinv_fresh, tmp_path, capsys):
    text = MODEL.read_text()
    assert text.count(EXPONENT_LINE) == 1
    runaway = tmp_path / "runaway.toml"
    runaway.write_text(text.replace(EXPONENT_LINE, RUNAWAY_LINE))
    out = tmp_path / "out"
    assert age(clkinv_fresh, out, model=runaway) == 1
    message = capsys.readouterr().err.strip().splitlines()[-1]
    assert message.startswith(f"ilex-ager age: {CLKINV} X0: computed shift ")
    assert message.endswith(" mV is above VDD 1.8 V")
    assert not out.exists() and leftovers(tmp_path) == []


def test_failed_ngspice_run_keeps_the_folder_it_names(clkinv_fresh, tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{shutil.os.environ['PATH']}")
    out = tmp_path / "out"
    assert age(clkinv_fresh, out) == 1
    message = capsys.readouterr().err.strip().splitlines()[-1]
    named = re.search(r"ngspice exited 1 in ([^\s;]+)", message)
    assert named, message
    assert Path(named.group(1)).is_dir() and not out.exists()


# ------------------------------------------------------------------------------
# Refusals before any simulation
# ------------------------------------------------------------------------------

def _manifest_case(name):
    def prepare(fresh, tmp_path):
        shutil.copy(CASES / name, fresh / "manifest.toml")
        return fresh, MODEL, ("--duty", "0.5"), tmp_path / "out"
    return prepare


def _options(*options):
    def prepare(fresh, tmp_path):
        return fresh, MODEL, options, tmp_path / "out"
    return prepare


def _missing_folder(fresh, tmp_path):
    return tmp_path / "none", MODEL, ("--duty", "0.5"), tmp_path / "out"


def _no_manifest(fresh, tmp_path):
    (fresh / "manifest.toml").unlink()
    return fresh, MODEL, ("--duty", "0.5"), tmp_path / "out"


def _age_folder(fresh, tmp_path):
    text = (fresh / "manifest.toml").read_text()
    (fresh / "manifest.toml").write_text(text.replace(outputs.manifest_title("char"), outputs.manifest_title("age")))
    return fresh, MODEL, ("--duty", "0.5"), tmp_path / "out"


def _model(path):
    def prepare(fresh, tmp_path):
        return fresh, (tmp_path / path if path == "none.toml" else path), ("--duty", "0.5"), tmp_path / "out"
    return prepare


def _output(where):
    def prepare(fresh, tmp_path):
        return fresh, MODEL, ("--duty", "0.5"), (fresh if where == "itself" else fresh / "netlists" / "aged")
    return prepare


def _netlist(change):
    def prepare(fresh, tmp_path):
        path = fresh / "netlists" / f"{A21OI}.sp"
        if change == "missing":
            path.unlink()
        else:
            path.write_text(path.read_text().replace("dvth_X1=0.0", "dvth_X1=0.04"))
        return fresh, MODEL, ("--duty", "0.5"), tmp_path / "out"
    return prepare


REFUSALS = {
    "missing folder":       (_missing_folder, "none: no such folder; give the output folder of a char run"),
    "no manifest":          (_no_manifest, "fresh: holds no manifest.toml, so no char run wrote it"),
    "untitled manifest":    (_manifest_case("age_manifest_untitled.toml"),
                             "manifest.toml: not the manifest of a char run (its first line is not the title "
                             "that char writes); give the output folder of a char run"),
    "age folder":           (_age_folder, "manifest.toml: not the manifest of a char run (an ilex-ager age run "
                                          "wrote it)"),
    "garbled manifest":     (_manifest_case("age_manifest_garbled.toml"), "manifest.toml: Illegal character"),
    "no corner":            (_manifest_case("age_manifest_no_corner.toml"), "manifest.toml: no corner"),
    "no cells":             (_manifest_case("age_manifest_no_cells.toml"), "manifest.toml: no cells list"),
    "unknown corner":       (_manifest_case("age_manifest_unknown_corner.toml"),
                             "manifest.toml: unknown corner 'nokit_1v80_25C' (known: tt_1v80_25C)"),
    "unknown cell":         (_manifest_case("age_manifest_unknown_cell.toml"),
                             "manifest.toml: unknown cell sky130_fd_sc_hd__nokit_1"),
    "missing model":        (_model("none.toml"), "not found: "),
    "garbled model":        (_model(CASES / "age_model_garbled.toml"), "age_model_garbled.toml: "),
    "years zero":           (_options("--duty", "0.5", "--years", "0"), "--years 0: must be a finite number above 0"),
    "years negative":       (_options("--duty", "0.5", "--years", "-0.001"), "--years -0.001: must be a finite"),
    "years not finite":     (_options("--duty", "0.5", "--years", "inf"), "argument --years: not a finite number"),
    "duty below":           (_options("--duty", "-0.001"), "--duty -0.001: must lie from 0 to 1"),
    "duty above":           (_options("--duty", "1.001"), "--duty 1.001: must lie from 0 to 1"),
    "probability below":    (_options("--signal-probability", "-0.001"),
                             "--signal-probability -0.001: must lie from 0 to 1"),
    "probability above":    (_options("--signal-probability", "1.001"),
                             "--signal-probability 1.001: must lie from 0 to 1"),
    "both":                 (_options("--duty", "0.5", "--signal-probability", "0.5"),
                             "--duty and --signal-probability exclude each other; give one of them"),
    "neither":              (_options(), "give the stress as --duty D or --signal-probability P"),
    "temperature below":    (_options("--duty", "0.5", "--temp", "-40.01"),
                             "--temp -40.01: the stress temperature must lie from -40 to 150 C"),
    "temperature above":    (_options("--duty", "0.5", "--temp", "150.01"),
                             "--temp 150.01: the stress temperature must lie from -40 to 150 C"),
    "output is the input":  (_output("itself"), "fresh: is the fresh folder "),
    "output inside input":  (_output("inside"), "aged: is the fresh folder "),
    "netlist missing":      (_netlist("missing"), f"{A21OI}.sp: no such file"),
    "netlist changed":      (_netlist("changed"),
                             f"{A21OI}.sp: not the fresh netlist of {A21OI} that char writes from the kit; "
                             f"run char again"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_bad_input_is_refused_before_simulation(case, fresh, tmp_path, no_simulation, capsys):
    prepare, message = REFUSALS[case]
    folder, model, options, out = prepare(fresh, tmp_path)
    before = tree(tmp_path)

    # A later option of the same name overrides the default years or temperature
    assert main(["age", str(folder), "--model", str(model), "--years", str(YEARS), "--temp", str(TEMP),
                 "-o", str(out), "--netlists-only", *options]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("ilex-ager age: ") and message in err, err
    assert (out == folder or not out.exists()) and tree(tmp_path) == before and leftovers(out.parent) == []


def test_age_without_netlists_only_is_not_built_yet(fresh, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    assert age(fresh, out, netlists_only=False) == 2
    assert capsys.readouterr().err == ("ilex-ager age: re-characterisation is not built yet (step 4b); "
                                       "--netlists-only writes the aged netlists and the ageing report\n")
    assert not out.exists()


@pytest.mark.parametrize("years, temp, duty, probability", [
    (1e-9, -40.0, 0.0, None), (YEARS, 150.0, 1.0, None), (YEARS, TEMP, None, 0.0), (YEARS, TEMP, None, 1.0),
])
def test_options_at_their_limits_are_taken(years, temp, duty, probability):
    age_run.check_options(years, temp, duty, probability)


def test_years_not_a_number_is_refused():
    with pytest.raises(InputError, match="--years nan: must be a finite number above 0"):
        age_run.check_options(math.nan, TEMP, 0.5, None)
