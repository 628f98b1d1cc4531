# ==============================================================================
# test_inputs.py: binary, garbled and unknown inputs of every command
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from ilex_ager import cli
from ilex_ager.checks import load, pending, three_state
from ilex_ager.device import vth
from ilex_ager.errors import CheckError, key_line
from ilex_ager.outputs import MANIFEST_TITLE
from ilex_ager.report import disable, histograms

CASES       = Path(__file__).parent / "cases"
CHAR        = CASES / "char"
REPORT      = CASES / "report"
LOAD        = CASES / "inputs" / "load.toml"
EBUFN       = CASES / "checks" / "ebufn_4_double_counted.lib"
WRITTEN     = CASES / "checks" / "three_state"
OWN         = REPORT / "disable_own.lib"
KIT         = REPORT / "disable_kit.lib"
CELL        = "sky130_fd_sc_hd__ebufn_4"
CORNER      = "tt_1v80_25C"
BINARY      = b"\xff\xd8\xff\xe0\x00\x10JFIF\x00"
TOOL_ROW    = f"ilex:arcs:{CELL}/{CORNER}/delay/A-Z/rise   tool: sign-off places the index as the external load\n"
NO_ARCS     = '{"checks": {"arcs": {"items": []}}}'


def refused(main, argv, capsys):
    """The one line on stderr of a command that must exit 2, and what it printed on stdout."""
    code = main([str(value) for value in argv])
    captured = capsys.readouterr()
    assert code == 2, captured.err
    assert len(captured.err.splitlines()) == 1 and "Traceback" not in captured.err, captured.err
    return captured.err.strip(), captured.out


def no_simulation(*arguments, **options):
    raise AssertionError("bad input reached a simulation")


# ------------------------------------------------------------------------------
# Inputs of each command
# ------------------------------------------------------------------------------

def load_project(root, monkeypatch, pending_text=""):
    """The load check's case configuration, its library and a pending list in root, the current folder."""
    monkeypatch.chdir(root)
    shutil.copy(LOAD, root / "ilex.toml")
    shutil.copy(EBUFN, root / "ebufn_4.lib")
    (root / "pending").write_text(pending_text)
    (root / "netlists").mkdir()
    return ["ilex.toml", "--pending", "pending", "-o", "load.json"]


def char_cells(root, monkeypatch):
    return cli.main, ["char", root / "cells.toml", "--corner", CORNER, "-o", root / "out"], root / "cells.toml"


def char_grids(root, monkeypatch):
    return (cli.main, ["char", CHAR / "one_cell.toml", "--corner", CORNER, "-o", root / "out",
                       "--grids", root / "grids.toml"], root / "grids.toml")


def merge_library(root, monkeypatch):
    return cli.main, ["merge", root / "a.lib", "-o", root / "out.lib"], root / "a.lib"


def load_configuration(root, monkeypatch):
    (root / "pending").write_text("")
    return load.main, [root / "ilex.toml", "--pending", root / "pending", "-o", root / "load.json"], root / "ilex.toml"


def load_included(root, monkeypatch):
    (root / "pending").write_text("")
    (root / "ilex.toml").write_text(f'include = "{root / "limits.toml"}"\n')
    argv = [root / "ilex.toml", "--pending", root / "pending", "-o", root / "load.json"]
    return load.main, argv, root / "limits.toml"


def load_pending(root, monkeypatch):
    argv = load_project(root, monkeypatch)
    return load.main, argv, "pending"


def load_report(root, monkeypatch):
    argv = load_project(root, monkeypatch, TOOL_ROW)
    return load.main, [*argv, "--report", "report.json"], "report.json"


def load_netlist(root, monkeypatch):
    argv = load_project(root, monkeypatch)
    monkeypatch.setattr(load, "run_sta", no_simulation)
    return load.main, argv, f"netlists/{CELL}.sp"


def pending_list(root, monkeypatch):
    return pending.main, [root / "pending"], root / "pending"


def pending_report(root, monkeypatch):
    (root / "pending").write_text(TOOL_ROW)
    return (pending.main, [root / "pending", "--report", root / "report.json", "--load", root / "load.json"],
            root / "report.json")


def pending_load(root, monkeypatch):
    (root / "pending").write_text(TOOL_ROW)
    (root / "report.json").write_text(NO_ARCS)
    return (pending.main, [root / "pending", "--report", root / "report.json", "--load", root / "load.json"],
            root / "load.json")


def written_folder(root, monkeypatch, name):
    monkeypatch.setattr(three_state, "run_jobs", no_simulation)
    shutil.copytree(WRITTEN, root / "out")
    return three_state.main, [root / "out"], root / "out" / name


def three_state_manifest(root, monkeypatch):
    return written_folder(root, monkeypatch, "manifest.toml")


def three_state_library(root, monkeypatch):
    return written_folder(root, monkeypatch, f"{CELL}.lib")


def three_state_netlist(root, monkeypatch):
    return written_folder(root, monkeypatch, f"netlists/{CELL}.sp")


def histograms_csv(root, monkeypatch):
    return (histograms.main, [root / "reference.csv", "--corner", CORNER, "-o", root / "figures", "--run", "test"],
            root / "reference.csv")


def disable_library(root, monkeypatch):
    return (disable.main, [root / "own.lib", "--corner", CORNER, "-o", root / "figures", "--run", "test"],
            root / "own.lib")


def disable_reference(root, monkeypatch):
    monkeypatch.setattr(disable.kit, "shipped_liberty", lambda corner: KIT)
    return (disable.main, [OWN, "--corner", CORNER, "-o", root / "figures", "--run", "test",
                           "--reference", root / "reference.csv"], root / "reference.csv")


COMMANDS = [char_cells, char_grids, merge_library, load_configuration, load_included, load_pending,
            load_report, load_netlist, pending_list, pending_report, pending_load, three_state_manifest,
            three_state_library, three_state_netlist, histograms_csv, disable_library, disable_reference]


# ------------------------------------------------------------------------------
# Files that are not UTF-8 text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS, ids=[command.__name__ for command in COMMANDS])
def test_binary_input_exits_2_with_one_line(command, tmp_path, monkeypatch, capsys):
    main, argv, bad = command(tmp_path, monkeypatch)
    (tmp_path / bad).write_bytes(BINARY)
    line, _ = refused(main, argv, capsys)
    assert str(bad) in line and "utf-8" in line.lower()
    for output in ("out.lib", "figures"):
        assert not (tmp_path / output).exists()
    if command in (char_cells, char_grids):
        assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command", [char_cells, merge_library, load_pending, pending_list, three_state_netlist,
                                     histograms_csv, disable_reference])
def test_binary_input_names_the_first_byte_that_is_not_text(command, tmp_path, monkeypatch, capsys):
    main, argv, bad = command(tmp_path, monkeypatch)
    (tmp_path / bad).write_bytes(BINARY)
    line, _ = refused(main, argv, capsys)
    assert line.endswith(f"{bad}: byte 0 is not UTF-8 text")


def test_binary_manifest_of_an_earlier_output_folder_exits_2(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "manifest.toml").write_bytes(MANIFEST_TITLE.encode() + b"\n" + BINARY)
    line, _ = refused(cli.main, ["char", CHAR / "one_cell.toml", "--corner", CORNER, "-o", out], capsys)
    assert line.endswith(f"{out / 'manifest.toml'}: byte {len(MANIFEST_TITLE) + 1} is not UTF-8 text")
    assert [path.name for path in out.iterdir()] == ["manifest.toml"]


def test_binary_library_of_the_load_check_is_bad_input(tmp_path, monkeypatch, capsys):
    load_project(tmp_path, monkeypatch)
    (tmp_path / "ebufn_4.lib").write_bytes(BINARY)
    assert load.main(["ilex.toml", "--pending", "pending", "-o", "load.json"]) == 2
    assert "ebufn_4.lib: byte 0 is not UTF-8 text" in capsys.readouterr().out
    (point,) = json.loads((tmp_path / "load.json").read_text())["points"]
    assert point["failure"] == "ebufn_4.lib: byte 0 is not UTF-8 text"


def test_binary_waveform_or_sweep_of_a_run_fails_its_check(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b"time v(z)\n0.0 1.8\n" + BINARY + b"\n")
    with pytest.raises(CheckError, match="wave.txt:3: not a number"):
        three_state.read_wave(path, ["v(z)"])
    path.write_bytes(b"v-sweep i(vd)\n" + BINARY + b"\n")
    with pytest.raises(CheckError, match="wave.txt:2: expected two numbers"):
        vth.read_sweep(path, 1, vth.NMOS)


# ------------------------------------------------------------------------------
# Unknown keys of the cell list and the grids file
# ------------------------------------------------------------------------------

GRID_KEYS = ("cell, output, related_pin, index_1, index_2, added_1, added_2, verdict, worst_ps, worst_pct, "
             "worst_ratio")


def char_argv(cells, tmp_path):
    return ["char", cells, "--corner", CORNER, "-o", tmp_path / "out"]


@pytest.mark.parametrize("cells, grids, message", [
    ("unknown_key.toml", None, "unknown_key.toml:10: unknown key 'size' in a [[cell]] entry (a cell takes: name)"),
    ("unknown_top_key.toml", None,
     "unknown_top_key.toml:5: unknown key 'corner' at the top level (the file takes: [[cell]])"),
    ("unknown_table.toml", None,
     "unknown_table.toml:8: unknown key 'cells' at the top level (the file takes: [[cell]])"),
    ("one_cell.toml", "unknown_grid_key.toml",
     f"unknown_grid_key.toml:17: unknown key 'checked_by' in a [[table]] entry (a table takes: {GRID_KEYS})"),
    ("one_cell.toml", "unknown_grid_table.toml",
     "unknown_grid_table.toml:5: unknown key 'corner' at the top level (the file takes: [[table]])"),
])
def test_unknown_key_exits_2_with_its_line_and_the_keys_taken(cells, grids, message, tmp_path, capsys):
    argv = ["char", CHAR / cells, "--corner", CORNER, "-o", tmp_path / "out"]
    line, _ = refused(cli.main, argv + (["--grids", CHAR / grids] if grids else []), capsys)
    assert line.endswith(message)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, line_number", [('cell = "sky130_fd_sc_hd__clkinv_8"\n', 1), ("cell = [1, 2]\n", 1),
                                               ('# cells\n[cell]\nname = "sky130_fd_sc_hd__clkinv_8"\n', 2)])
def test_cell_entries_that_are_not_tables_exit_2(text, line_number, tmp_path, capsys):
    (tmp_path / "cells.toml").write_text(text)
    line, _ = refused(cli.main, char_argv(tmp_path / "cells.toml", tmp_path), capsys)
    assert line.endswith(f"cells.toml:{line_number}: cell must be [[cell]] entries, each with a name")


def test_unknown_key_of_an_inline_cell_array_names_its_line(tmp_path, capsys):
    (tmp_path / "cells.toml").write_text('# cells\ncell = [{name = "sky130_fd_sc_hd__clkinv_8", size = 4}]\n')
    line, _ = refused(cli.main, char_argv(tmp_path / "cells.toml", tmp_path), capsys)
    assert line.endswith("cells.toml:2: unknown key 'size' in a [[cell]] entry (a cell takes: name)")


def test_grids_file_entry_lines_are_found_in_one_pass(monkeypatch):
    from ilex_ager import errors
    from ilex_ager.char import grid
    calls = []
    monkeypatch.setattr(errors, "key_line", lambda *arguments: calls.append(arguments))
    assert grid.read_grids(CHAR / "small_grid.toml")
    assert calls == []


@pytest.mark.parametrize("option", ["cells", "--grids"])
def test_folder_given_as_a_file_exits_2(option, tmp_path, capsys):
    folder = tmp_path / "folder"
    folder.mkdir()
    cells = folder if option == "cells" else CHAR / "one_cell.toml"
    grids = [] if option == "cells" else ["--grids", folder]
    line, _ = refused(cli.main, ["char", cells, "--corner", CORNER, "-o", tmp_path / "out", *grids], capsys)
    what = "cell list" if option == "cells" else "grids file"
    assert line == f"ilex-ager char: {folder}: is a folder, not a {what}"


def test_byte_order_mark_is_taken_and_counted(tmp_path, capsys):
    text = (CHAR / "unknown.toml").read_text()
    (tmp_path / "cells.toml").write_bytes(b"\xef\xbb\xbf" + text.encode())
    line, _ = refused(cli.main, char_argv(tmp_path / "cells.toml", tmp_path), capsys)
    assert line.endswith("cells.toml:7: unknown cell sky130_fd_sc_hd__nokit_1, not in sky130_fd_sc_hd.spice")
    (tmp_path / "bad.toml").write_bytes(b"\xef\xbb\xbf# x\n\xff\n")
    line, _ = refused(cli.main, char_argv(tmp_path / "bad.toml", tmp_path), capsys)
    assert line.endswith("bad.toml: byte 7 is not UTF-8 text")


def test_key_line_finds_keys_of_the_chosen_entry():
    text = ('name = "top"\n\n[[cell]]\nname = "a"\n\n[[cell]]\nname = "b"\n"size" = 4\nshape.x = 1\n'
            "\n[cell.extra]\nfield = 1\n")
    assert key_line(text, "name") == 1
    assert key_line(text, "name", "cell", 0) == 4
    assert (key_line(text, "size", "cell", 1), key_line(text, "shape", "cell", 1)) == (8, 9)
    assert key_line(text, "extra", "cell", 1) == 11
    assert key_line(text, "size", "cell", 0) == 3
    assert key_line(text, None, "cell", 1) == 6


# ------------------------------------------------------------------------------
# Inputs checked before anything is printed or drawn
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, message", [
    ("none.csv", "none.csv: no such file"),
    (REPORT / "kit_nan.csv", "kit_ps is not a finite number"),
    ("reference.ss_1v60_100C.csv", "is the reference CSV of corner ss_1v60_100C"),
])
def test_disable_report_checks_its_reference_before_any_figure(reference, message, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(disable.kit, "shipped_liberty", lambda corner: KIT)
    if reference == "reference.ss_1v60_100C.csv":
        shutil.copy(REPORT / "small.csv", tmp_path / reference)
    figures = tmp_path / "figures"
    line, printed = refused(disable.main, [OWN, "--corner", CORNER, "-o", figures, "--run", "test",
                                           "--reference", tmp_path / reference], capsys)
    assert message in line and printed == ""
    assert not figures.exists() or not any(figures.iterdir())


def test_histograms_check_the_csv_before_any_figure(tmp_path, capsys):
    figures = tmp_path / "figures"
    line, printed = refused(histograms.main, [REPORT / "short_row.csv", "--corner", CORNER, "-o", figures,
                                              "--run", "test"], capsys)
    assert "short_row.csv:" in line and printed == ""
    assert not figures.exists()


def test_pending_list_is_read_whole_before_it_is_printed(tmp_path, capsys):
    (tmp_path / "pending").write_text(f"{TOOL_ROW}ilex-ager:build:hci\n")
    line, printed = refused(pending.main, [tmp_path / "pending"], capsys)
    assert line.endswith("pending:2: ilex-ager:build:hci has no reason") and printed == ""


def test_pending_evidence_that_cannot_be_read_is_named_on_stderr(tmp_path, capsys):
    (tmp_path / "pending").write_text(TOOL_ROW)
    (tmp_path / "report.json").write_text("not json")
    line, printed = refused(pending.main, [tmp_path / "pending", "--report", tmp_path / "report.json",
                                           "--load", tmp_path / "load.json"], capsys)
    assert f"sign-off report {tmp_path / 'report.json'}: not JSON" in line
    assert printed.startswith(TOOL_ROW) and "cannot be judged" in printed


@pytest.mark.parametrize("pending_text, report, message", [
    ("ilex-ager:build:hci\n", None, "pending:1: ilex-ager:build:hci has no reason"),
    (TOOL_ROW, "not json", "sign-off report report.json: not JSON"),
    (TOOL_ROW, '{"checks": {}}', "sign-off report report.json: no checks.arcs.items list"),
])
def test_load_check_reads_every_input_before_it_prints(pending_text, report, message, tmp_path, monkeypatch,
                                                       capsys):
    argv = load_project(tmp_path, monkeypatch, pending_text)
    monkeypatch.setattr(load, "run_sta", no_simulation)
    if report is not None:
        (tmp_path / "report.json").write_text(report)
    line, printed = refused(load.main, [*argv, "--report", "report.json"], capsys)
    assert message in line and printed == ""


def test_load_check_refuses_a_missing_netlist_before_opensta(tmp_path, monkeypatch, capsys):
    argv = load_project(tmp_path, monkeypatch)
    monkeypatch.setattr(load, "run_sta", no_simulation)
    line, printed = refused(load.main, argv, capsys)
    assert line == f"load: netlist not found: netlists/{CELL}.sp" and printed == ""


# ------------------------------------------------------------------------------
# Argument errors of the module commands
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("main, argv, message", [
    (three_state.main, ["build/x", "--cell", CELL, "--jobs", "0"],
     "python -m ilex_ager.checks.three_state: argument --jobs: must be at least 1: 0"),
    (load.main, ["ilex.toml", "-o", "load.json", "--at", "1e400:1"],
     "python -m ilex_ager.checks.load: argument --at: 1e400:1: not a finite number: 1e400 overflows to inf "
     "as a float"),
    (load.main, ["ilex.toml", "-o", "load.json", "--at", "0.02:1e-400"],
     "python -m ilex_ager.checks.load: argument --at: 0.02:1e-400: 1e-400 underflows to 0 as a float"),
    (pending.main, [], "python -m ilex_ager.checks.pending: the following arguments are required: PENDING"),
    (histograms.main, ["a.csv"], "python -m ilex_ager.report.histograms: the following arguments are required: "
                                 "--corner, -o/--output, --run"),
    (disable.main, ["a.lib", "--corner"], "python -m ilex_ager.report.disable: argument --corner: expected one "
                                          "argument"),
])
def test_module_argument_error_is_one_line(main, argv, message, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    line, out = refused(main, argv, capsys)
    assert message in line and line.endswith("--help)") and out == ""
    assert list(tmp_path.iterdir()) == []
