# ==============================================================================
# test_char_outputs.py: whole outputs, refusals and stops of char
# ==============================================================================

import hashlib
import os
import shutil
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ilex_ager import outputs
from ilex_ager.char import run as char_run
from ilex_ager.cli import main
from ilex_ager.errors import CheckError

from conftest import ngspice_under, wait_for_end, wait_for_start

CASES   = Path(__file__).parent / "cases" / "char"
CORNER  = "tt_1v80_25C"
CLKINV  = "sky130_fd_sc_hd__clkinv_8"
A21OI   = "sky130_fd_sc_hd__a21oi_2"
GRID    = CASES / "small_grid.toml"


def snapshot(folder):
    """Path, mode and digest of every file under a folder."""
    folder = Path(folder)
    if not folder.exists():
        return None
    return {str(path.relative_to(folder)): (path.stat().st_mode & 0o777, hashlib.sha256(path.read_bytes()).hexdigest())
            for path in sorted(folder.rglob("*")) if path.is_file()}


def leftovers(parent):
    """Staging folders that a run left beside its output."""
    return sorted(path.name for path in Path(parent).iterdir() if ".ilex-ager-" in path.name)


def char(cells, out, *options):
    return main(["char", str(cells), "--corner", CORNER, "-o", str(out), "--grids", str(GRID), *options])


@pytest.fixture
def earlier(small_char, tmp_path):
    """A copy of a finished two-cell run, as an earlier output folder."""
    out = tmp_path / "out"
    shutil.copytree(small_char, out)
    return out


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(char_run, "run_jobs", refuse)


# ------------------------------------------------------------------------------
# One run's results
# ------------------------------------------------------------------------------

def test_second_run_replaces_the_earlier_folder(earlier, capsys):
    assert (earlier / f"{A21OI}.lib").is_file()

    # Staging folder of a run that was killed
    stale = earlier.parent / ".out.ilex-ager-killed"
    stale.mkdir()
    (stale / "manifest.toml").write_text("partial\n")

    assert char(CASES / "one_cell.toml", earlier) == 0
    assert sorted(path.name for path in earlier.glob("*.lib")) == [f"{CLKINV}.lib"]
    assert sorted(path.name for path in (earlier / "netlists").iterdir()) == [f"{CLKINV}.sp"]
    assert not [path for path in (earlier / "runs").iterdir() if "a21oi" in path.name]
    manifest = tomllib.loads((earlier / "manifest.toml").read_text())
    assert manifest["cells"] == [CLKINV] and manifest["written"] == [CLKINV]
    assert leftovers(earlier.parent) == []

    # Progress and summary
    err = capsys.readouterr().err
    assert "ngspice: 1/1 decks, 4/4 points, " in err
    assert [line.split(", ")[0] for line in err.splitlines() if " points, " in line and "decks" not in line] == \
        ["ngspice: 1/4 points", "ngspice: 2/4 points", "ngspice: 3/4 points", "ngspice: 4/4 points",
         "ngspice: 4/4 points"]
    assert f"(arc_{CLKINV}_Y_A, side state 0 of gate-source set 0 done)" in err
    assert f"char: wrote {earlier / f'{CLKINV}.lib'}" in err
    assert " s wall, " in err and "CPU-s of ngspice" in err

    # What was replaced, and counts in the singular
    assert (f"char: replaced the earlier output in {earlier} (a char run of corner {CORNER} with 2 of 2 "
            f"listed cells written)") in err.splitlines()
    assert "char: simulated 1 of 1 listed cell" in err.splitlines()
    assert f", 1 netlist in {earlier / 'netlists'} and the run folders" in err
    assert "char: 4 table points in 1 arc deck, " in err
    assert not (earlier.parent / ".out.ilex-ager.lock").exists()


def test_run_into_a_new_folder_names_nothing_replaced(tmp_path, quick_run, capsys):
    assert char(CASES / "one_cell.toml", tmp_path / "out") == 0
    assert "replaced" not in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_written_files_follow_the_umask(small_char):
    for path in [*small_char.glob("*.lib"), small_char / "manifest.toml"]:
        assert path.stat().st_mode & 0o777 == 0o666 & ~current_umask(), path
    for path in [small_char, small_char / "netlists", small_char / "runs"]:
        assert path.stat().st_mode & 0o777 == 0o777 & ~current_umask(), path


def current_umask():
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def test_failed_run_keeps_the_earlier_folder(earlier, monkeypatch, capsys):
    before = snapshot(earlier)

    def broken(*arguments, **options):
        raise CheckError("ngspice run broke")

    monkeypatch.setattr(char_run, "run_jobs", broken)
    assert char(CASES / "one_cell.toml", earlier) == 1
    assert snapshot(earlier) == before
    assert leftovers(earlier.parent) == []
    assert capsys.readouterr().err.strip() == "ilex-ager char: ngspice run broke"


def test_foreign_folder_is_refused(tmp_path, no_simulation, capsys):
    out = tmp_path / "notes"
    out.mkdir()
    (out / "notes.txt").write_text("kept\n")
    before = snapshot(out)
    assert char(CASES / "one_cell.toml", out) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith(f"ilex-ager char: {out}: holds files that no char run wrote") and "\n" not in message
    assert snapshot(out) == before
    assert leftovers(tmp_path) == []


def test_foreign_entry_beside_an_earlier_run_is_refused(earlier, no_simulation, capsys):
    (earlier / "merged.lib").write_text("kept\n")
    before = snapshot(earlier)
    assert char(CASES / "one_cell.toml", earlier) == 2
    message = capsys.readouterr().err.strip()
    assert message == (f"ilex-ager char: {earlier}: holds merged.lib beside an earlier char run's files; "
                       "move them out first, because a run replaces the whole folder")
    assert snapshot(earlier) == before


def test_symbolic_link_is_refused(earlier, no_simulation, capsys):
    link = earlier.parent / "link"
    link.symlink_to(earlier)
    before = snapshot(earlier)
    assert char(CASES / "one_cell.toml", link) == 2
    assert capsys.readouterr().err.strip() == (f"ilex-ager char: {link}: is a symbolic link; "
                                               "give the folder it points to")
    assert link.is_symlink() and snapshot(earlier) == before


@pytest.mark.parametrize("where", ["itself", "inside"])
def test_folder_holding_the_current_one_is_refused(where, earlier, no_simulation, monkeypatch, capsys):
    before = snapshot(earlier)
    monkeypatch.chdir(earlier if where == "itself" else earlier / "netlists")
    target = "." if where == "itself" else ".."
    assert char(CASES / "one_cell.toml", target) == 2
    assert "holds the current folder, which a run cannot replace" in capsys.readouterr().err
    assert snapshot(earlier) == before


def test_second_run_at_once_is_refused(earlier, no_simulation, capsys):
    import fcntl
    before = snapshot(earlier)
    with open(earlier.parent / ".out.ilex-ager.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert char(CASES / "one_cell.toml", earlier) == 2
    assert capsys.readouterr().err.strip() == f"ilex-ager char: {earlier}: another char run is writing this folder"
    assert snapshot(earlier) == before and leftovers(earlier.parent) == []
    assert (earlier.parent / ".out.ilex-ager.lock").exists()


def test_lock_file_removed_by_a_run_that_was_ending_is_taken_again(earlier, quick_run, monkeypatch):
    import fcntl
    lock_path = earlier.parent / ".out.ilex-ager.lock"
    lock_path.write_text("")
    flock = fcntl.flock
    calls = []

    # The first lock is taken on a file that an ending run removes just before
    def after_removal(handle, operation):
        if not calls:
            lock_path.unlink()
        calls.append(operation)
        return flock(handle, operation)

    monkeypatch.setattr(fcntl, "flock", after_removal)
    assert char(CASES / "one_cell.toml", earlier) == 0
    assert len(calls) == 2 and not lock_path.exists()


def test_lock_file_that_keeps_being_replaced_is_refused(earlier, no_simulation, monkeypatch, capsys):
    import fcntl
    lock_path = earlier.parent / ".out.ilex-ager.lock"
    flock = fcntl.flock

    def replaced(handle, operation):
        lock_path.unlink(missing_ok=True)
        lock_path.write_text("")
        return flock(handle, operation)

    monkeypatch.setattr(fcntl, "flock", replaced)
    assert char(CASES / "one_cell.toml", earlier) == 2
    assert capsys.readouterr().err.strip() == f"ilex-ager char: {earlier}: another char run is writing this folder"


def test_stop_while_the_lock_is_taken_leaves_a_lock_that_the_next_run_takes(earlier, quick_run, monkeypatch,
                                                                            capsys):
    import fcntl
    flock = fcntl.flock
    stops = []

    def stop_first(handle, operation):
        if not stops:
            stops.append(operation)
            os.kill(os.getpid(), signal.SIGINT)
        return flock(handle, operation)

    monkeypatch.setattr(fcntl, "flock", stop_first)
    assert char(CASES / "one_cell.toml", earlier) == 130
    assert "stopped by SIGINT" in capsys.readouterr().err
    assert char(CASES / "one_cell.toml", earlier) == 0
    assert not (earlier.parent / ".out.ilex-ager.lock").exists()


def test_stopped_run_removes_its_lock_file(earlier, monkeypatch, capsys):
    def stopped(*arguments, **options):
        os.kill(os.getpid(), signal.SIGINT)

    monkeypatch.setattr(char_run, "_run", stopped)
    assert char(CASES / "one_cell.toml", earlier) == 130
    assert "stopped by SIGINT" in capsys.readouterr().err
    assert not (earlier.parent / ".out.ilex-ager.lock").exists()


def test_stop_while_the_output_is_put_in_place(earlier, monkeypatch, capsys):
    rename = os.rename

    def rename_then_stop(source, target):
        result = rename(source, target)
        if Path(target) == earlier and not str(source).endswith(outputs.EARLIER):
            os.kill(os.getpid(), signal.SIGINT)
        return result

    monkeypatch.setattr(os, "rename", rename_then_stop)
    assert char(CASES / "one_cell.toml", earlier) == 130
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines[-2:] == [f"char: replaced the earlier output in {earlier} (a char run of corner {CORNER} with "
                          f"2 of 2 listed cells written)",
                          "ilex-ager char: stopped by SIGINT; the run had ended and its output is in place"]
    assert sorted(path.name for path in earlier.glob("*.lib")) == [f"{CLKINV}.lib"]
    assert leftovers(earlier.parent) == []


# ------------------------------------------------------------------------------
# Committed grids
# ------------------------------------------------------------------------------

class Simulated(Exception):
    """Raised where the first deck would run."""


@pytest.fixture
def planned(monkeypatch):
    """Grids of the arc plans of a char run, which stops where the first deck would run."""
    grids_by_key = {}
    arc_plans = char_run.arc_plans

    def recorded(facts, stored, *rest):
        plans = arc_plans(facts, stored, *rest)
        grids_by_key.update({plan.key: plan.grid for plan in plans})
        return plans

    def simulated(*arguments, **options):
        raise Simulated()

    monkeypatch.setattr(char_run, "arc_plans", recorded)
    monkeypatch.setattr(char_run, "run_jobs", simulated)
    return grids_by_key


def test_committed_grids_found_from_any_folder(tmp_path, planned, monkeypatch):
    cells = tmp_path / "elsewhere" / "kit2.toml"
    cells.parent.mkdir()
    cells.write_text(f'[[cell]]\nname = "{CLKINV}"\n')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(Simulated):
        main(["char", str(cells), "--corner", CORNER, "-o", str(tmp_path / "out")])
    committed = char_run.grids.read_grids(char_run.grids.packaged(CORNER))
    key = f"{CLKINV}/Y/A"
    assert planned[key].index_1 == committed[key].index_1 and len(planned[key].index_1) > 7


def test_grids_option_overrides_the_committed_grids(tmp_path, planned):
    with pytest.raises(Simulated):
        char(CASES / "one_cell.toml", tmp_path / "out")
    small = char_run.grids.read_grids(GRID)
    key = f"{CLKINV}/Y/A"
    assert planned[key].index_1 == small[key].index_1 and planned[key].index_2 == small[key].index_2


def test_missing_grids_file_names_both_remedies(tmp_path, no_simulation, capsys):
    missing = tmp_path / "none.toml"
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(tmp_path / "out"),
                 "--grids", str(missing)]) == 2
    message = capsys.readouterr().err.strip()
    assert message == (f"ilex-ager char: {missing}: no grids file of corner {CORNER}; search the missing grids "
                       f"with `ilex-ager char {CASES / 'one_cell.toml'} --corner {CORNER} -o DIR --refine --grids "
                       f"{missing}`, which writes the searched grids into {missing} and DIR/grids.toml, then give "
                       f"--grids {missing}")
    assert not (tmp_path / "out").exists()


def test_missing_grid_of_the_installed_file_points_at_a_file_of_your_own(tmp_path, no_simulation, monkeypatch,
                                                                         capsys):
    installed = char_run.grids.packaged(CORNER)
    cells = tmp_path / "cells.toml"
    cells.write_text('[[cell]]\nname = "sky130_fd_sc_hd__nor2_1"\n')
    assert main(["char", str(cells), "--corner", CORNER, "-o", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err.strip()
    assert message == (f"ilex-ager char: {installed}: no grid for table sky130_fd_sc_hd__nor2_1/Y/A; copy "
                       f"{installed} to a file of your own (grids.toml), search the missing cells with "
                       f"`ilex-ager char {cells} --corner {CORNER} -o DIR --refine --grids grids.toml "
                       f"--only CELLS`, which writes the searched grids into grids.toml and DIR/grids.toml, "
                       f"then give --grids grids.toml")
    assert f"--grids {installed}" not in message
    assert not (tmp_path / "out").exists()

    # The installed file named by another spelling is still not offered as the file to write
    spelled = Path(os.path.relpath(installed, tmp_path))
    monkeypatch.chdir(tmp_path)
    assert main(["char", str(cells), "--corner", CORNER, "-o", "out", "--grids", str(spelled)]) == 2
    message = capsys.readouterr().err.strip()
    assert f"copy {spelled} to a file of your own (grids.toml)" in message
    assert "--refine --grids grids.toml --only CELLS" in message


# ------------------------------------------------------------------------------
# Outputs that a rename cannot replace
# ------------------------------------------------------------------------------

def test_mount_point_is_refused_before_simulation(tmp_path, no_simulation, monkeypatch, capsys):
    out = tmp_path / "romnt"
    out.mkdir()
    ismount = os.path.ismount
    monkeypatch.setattr(os.path, "ismount", lambda path: Path(path) == out or ismount(path))
    assert char(CASES / "one_cell.toml", out) == 2
    message = capsys.readouterr().err.strip()
    assert message == (f"ilex-ager char: {out}: is a mount point, which a run cannot replace by a rename; "
                       "give a folder inside it")
    assert list(out.iterdir()) == [] and leftovers(tmp_path) == []


def test_parent_that_fails_a_rename_is_refused_before_simulation(tmp_path, no_simulation, monkeypatch, capsys):
    out = tmp_path / "out"
    failing_renames(monkeypatch, lambda source, target: True)
    assert char(CASES / "one_cell.toml", out) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith(f"ilex-ager char: {out}: a rename beside it fails ({tmp_path}/.out.ilex-ager-")
    assert "Device or resource busy), so a run could not be put in place" in message and "\n" not in message
    assert not out.exists() and leftovers(tmp_path) == []


def failing_renames(monkeypatch, fails, number=16, reason="Device or resource busy"):
    """Make os.rename raise where fails(source, target) holds, and return the real rename."""
    rename = os.rename

    def patched(source, target):
        if fails(Path(source), Path(target)):
            raise OSError(number, reason, str(source), None, str(target))
        return rename(source, target)

    monkeypatch.setattr(os, "rename", patched)
    return rename


@pytest.fixture
def quick_run(monkeypatch):
    """char with its simulation replaced by an empty result, so only the install is real."""
    state = {"simulated": False}

    def simulated(names, corner, context, plans_by_cell, staging, *rest):
        (staging / "netlists").mkdir()
        state["simulated"] = True
        return {}, []

    monkeypatch.setattr(char_run, "_run", simulated)
    return state


@pytest.mark.parametrize("before", ["none", "earlier"])
def test_install_error_keeps_the_results(before, earlier, quick_run, monkeypatch, capsys):
    out = earlier if before == "earlier" else earlier.parent / "new"
    kept = snapshot(out)
    rename = failing_renames(monkeypatch,
                             lambda source, target: quick_run["simulated"] and out in (source, target))
    assert char(CASES / "one_cell.toml", out) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    assert message.startswith("ilex-ager char: cannot put the run in place: ")
    assert "Device or resource busy; the run's results are kept in " in message
    staging = Path(message.rpartition(" kept in ")[2])
    assert staging.parent == out.parent and (staging / "manifest.toml").is_file()
    assert (staging / outputs.KEPT).is_file()
    assert snapshot(out) == kept

    # The next run leaves the kept folder alone
    monkeypatch.setattr(os, "rename", rename)
    assert char(CASES / "one_cell.toml", out) == 0
    assert staging.is_dir() and (out / "manifest.toml").is_file()


def test_stop_during_an_install_that_fails_is_named(earlier, quick_run, monkeypatch, capsys):
    stops = []

    # The new output's rename fails once after the stop, and the earlier one is put back
    def stop_then_fail(source, target):
        if quick_run["simulated"] and target == earlier and not stops:
            os.kill(os.getpid(), signal.SIGINT)
            stops.append(source)
            return True
        return False

    failing_renames(monkeypatch, stop_then_fail)
    assert char(CASES / "one_cell.toml", earlier) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    assert message.startswith("ilex-ager char: cannot put the run in place: ")
    assert message.endswith("; SIGINT came meanwhile and was held until this failure")
    assert (earlier / "manifest.toml").is_file()


def test_failed_undo_leaves_the_earlier_output_for_the_next_run(earlier, quick_run, monkeypatch, capsys):
    kept = snapshot(earlier)

    # The new output and the undo both fail, so the earlier output stays aside
    rename = failing_renames(monkeypatch, lambda source, target: quick_run["simulated"] and target == earlier)
    assert char(CASES / "one_cell.toml", earlier) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message and f"the next run into {earlier} puts it back" in message
    aside = Path(message.split("the earlier output is in ")[1].split(",")[0])
    assert not earlier.exists() and snapshot(aside) == kept

    # A refused run puts it back first
    quick_run["simulated"] = False
    failing_renames(monkeypatch, lambda source, target: target.name.endswith(".probe"))
    assert char(CASES / "one_cell.toml", earlier) == 2
    err = capsys.readouterr().err
    assert f"char: put the earlier output back in place from {aside}" in err
    assert snapshot(earlier) == kept and not aside.exists()

    # The next run replaces the output put back, and says so
    monkeypatch.setattr(os, "rename", rename)
    rename(earlier, aside)
    assert char(CASES / "one_cell.toml", earlier) == 0
    err = capsys.readouterr().err
    assert f"char: put the earlier output back in place from {aside}" in err
    assert (f"char: replaced the earlier output in {earlier} (a char run of corner {CORNER} with 2 of 2 listed "
            f"cells written)") in err.splitlines()


def test_earlier_output_that_cannot_be_removed(earlier, quick_run, monkeypatch, capsys):
    rmtree = shutil.rmtree

    stuck_paths = []

    def stuck(path, *arguments, **options):
        if str(path).endswith(outputs.EARLIER) and (not stuck_paths or str(path) in stuck_paths):
            stuck_paths.append(str(path))
            raise OSError(13, "Permission denied", str(path))
        return rmtree(path, *arguments, **options)

    monkeypatch.setattr(shutil, "rmtree", stuck)
    assert char(CASES / "one_cell.toml", earlier) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    assert message.startswith("ilex-ager char: the output is in place, but the earlier output in ")
    assert message.endswith("Permission denied")
    assert (earlier / "manifest.toml").is_file()

    # The next run says what it cannot remove and goes on
    assert char(CASES / "one_cell.toml", earlier) == 0
    assert f"char: left {stuck_paths[0]} in place, it cannot be removed (" in capsys.readouterr().err


def test_manifest_that_cannot_be_written_keeps_the_results(earlier, quick_run, monkeypatch, capsys):
    kept = snapshot(earlier)

    def full(*arguments, **options):
        raise OSError(28, "No space left on device", "manifest.toml")

    monkeypatch.setattr(char_run, "write_manifest", full)
    assert char(CASES / "one_cell.toml", earlier) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("ilex-ager char: cannot finish the run: manifest.toml: No space left on device; "
                              "the run's results are kept in ")
    staging = Path(message.rpartition(" kept in ")[2])
    assert (staging / "netlists").is_dir() and (staging / outputs.KEPT).is_file()
    assert snapshot(earlier) == kept


def test_earlier_output_that_cannot_be_renamed_is_refused_before_simulation(earlier, no_simulation,
                                                                           monkeypatch, capsys):
    kept = snapshot(earlier)
    failing_renames(monkeypatch, lambda source, target: source == earlier, 1, "Operation not permitted")
    assert char(CASES / "one_cell.toml", earlier) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith(f"ilex-ager char: {earlier}: a rename beside it fails ({earlier} -> ")
    assert snapshot(earlier) == kept and leftovers(earlier.parent) == []


def test_refine_install_error_keeps_the_searched_grids(tmp_path, quick_run, monkeypatch, capsys):
    grids_path = tmp_path / "grids" / "grids.toml"
    grids_path.parent.mkdir()
    shutil.copy(GRID, grids_path)
    before = grids_path.read_bytes()
    out = tmp_path / "out"
    failing_renames(monkeypatch, lambda source, target: quick_run["simulated"] and target == out)
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(out), "--grids",
                 str(grids_path), "--refine"]) == 1
    staging = Path(capsys.readouterr().err.strip().rpartition(" kept in ")[2])
    assert (staging / "grids.toml").is_file() and (staging / outputs.KEPT).is_file()
    assert grids_path.read_bytes() == before and sorted(grids_path.parent.iterdir()) == [grids_path]


def test_grids_file_that_cannot_be_replaced_after_the_install(tmp_path, quick_run, monkeypatch, capsys):
    grids_path = tmp_path / "grids.toml"
    shutil.copy(GRID, grids_path)
    before = grids_path.read_bytes()
    out = tmp_path / "out"

    def full(source, target):
        raise OSError(28, "No space left on device", str(target))

    monkeypatch.setattr(shutil, "copyfile", full)
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(out), "--grids",
                 str(grids_path), "--refine"]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("ilex-ager char: the output is in place, but the grids file cannot be written: ")
    assert message.endswith(f"No space left on device; the searched grids are in {out / 'grids.toml'}")
    assert (out / "grids.toml").is_file() and grids_path.read_bytes() == before
    assert sorted(tmp_path.iterdir()) == sorted([grids_path, out])


def test_refine_needs_a_grids_file(tmp_path, no_simulation, capsys):
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(tmp_path / "out"),
                 "--refine"]) == 2
    assert capsys.readouterr().err.strip() == (
        "ilex-ager char: --refine needs --grids FILE, the grids file to write; the committed grids are "
        "searched again with `make grids CORNER=tt_1v80_25C` in a clone")


def test_output_that_is_a_file_is_refused(tmp_path, no_simulation, capsys):
    out = tmp_path / "out.lib"
    out.write_text("kept\n")
    assert char(CASES / "one_cell.toml", out) == 2
    assert capsys.readouterr().err.strip() == f"ilex-ager char: {out}: is a file, not an output folder"
    assert out.read_text() == "kept\n"
    assert leftovers(tmp_path) == []


def test_missing_ngspice_writes_nothing(tmp_path, monkeypatch, no_simulation, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "out"
    assert char(CASES / "one_cell.toml", out) == 2
    assert capsys.readouterr().err.strip() == "ilex-ager char: ngspice is not on PATH"
    assert not out.exists() and leftovers(tmp_path) == []


# ------------------------------------------------------------------------------
# Refusals before any simulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells, message", [
    ("sequential.toml", "sequential.toml:7: sky130_fd_sc_hd__dfxtp_1 is sequential (ff(IQ,IQ_N)); "
                        "sequential cells are not in this release"),
    ("no_grid.toml", "small_grid.toml: no grid for table sky130_fd_sc_hd__nand2_1/Y/A; search the missing "
                     "cells with `ilex-ager char "),
    ("repeated.toml", "repeated.toml:10: cell sky130_fd_sc_hd__clkinv_8 is listed twice (first at line 4)"),
    ("unknown.toml", "unknown.toml:7: unknown cell sky130_fd_sc_hd__nokit_1, not in sky130_fd_sc_hd.spice"),
])
def test_cell_refused_before_simulation(cells, message, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    assert char(CASES / cells, out) == 2
    err = capsys.readouterr().err.strip()
    assert "\n" not in err and message in err
    assert not out.exists() and leftovers(tmp_path) == []


# ------------------------------------------------------------------------------
# Stops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("number, before", [(signal.SIGINT, "none"), (signal.SIGINT, "earlier"),
                                            (signal.SIGTERM, "earlier"), (signal.SIGHUP, "none")])
def test_stop_ends_ngspice_and_writes_nothing(number, before, small_char, tmp_path):
    out = tmp_path / "out"
    if before == "earlier":
        shutil.copytree(small_char, out)
    expected = snapshot(out)
    command = [sys.executable, "-m", "ilex_ager.cli", "char", str(CASES / "one_cell.toml"), "--corner", CORNER,
               "-o", str(out), "--grids", str(CASES / "busy_grid.toml"), "--jobs", "1"]
    process = subprocess.Popen(command, stderr=subprocess.PIPE, text=True, cwd=tmp_path)

    # Wait for the busy arc deck, after the cell deck has finished
    wait_for_start(process, lambda: ngspice_under(tmp_path) and any(
        path.name.startswith("arc_") for path in tmp_path.glob(".out.ilex-ager-*/runs/*")), "the arc deck")

    # The signal goes to the command alone, not to its ngspice
    process.send_signal(number)
    _, err = wait_for_end(process)
    assert process.returncode == 130
    assert err.strip().splitlines()[-1] == (f"ilex-ager char: stopped by {signal.Signals(number).name}; every "
                                            "ngspice run was ended and no output was written")
    assert "Traceback" not in err
    assert ngspice_under(tmp_path) == []
    assert snapshot(out) == expected
    assert leftovers(tmp_path) == []


def one_round(plans, context):
    """One doubled-grid round on two points an axis, standing in for the search."""
    for plan in plans:
        plan.grid = char_run.grids.Grid([0.05, 0.3], [0.004, 0.04])
    results, failures = char_run.simulate_arcs(plans, context, "search")
    return {plan.key: (plan, results[plan.key]) for plan in plans if plan.key in results}, failures


def test_search_keeps_the_tables_of_other_cells(tmp_path, monkeypatch):
    grids_path = tmp_path / "grids.toml"
    shutil.copy(GRID, grids_path)

    monkeypatch.setattr(char_run, "refine", one_round)
    out = tmp_path / "out"
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(out), "--grids",
                 str(grids_path), "--refine"]) == 0
    stored = char_run.grids.read_grids(grids_path)
    assert sorted(stored) == sorted(f"{A21OI}/Y/{pin}" for pin in ("A1", "A2", "B1")) + [f"{CLKINV}/Y/A"]
    assert stored[f"{CLKINV}/Y/A"].index_1 == [0.05, 0.3] and stored[f"{A21OI}/Y/B1"].index_1 == [0.05, 0.2]
    assert grids_path.read_text().splitlines()[1] == "# grids.toml: refined index grids of corner tt_1v80_25C"
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".tmp")]


def test_unwritable_grids_file_is_refused(tmp_path, no_simulation, capsys):
    blocker = tmp_path / "afile"
    blocker.write_text("kept\n")
    out = tmp_path / "out"
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(out), "--grids",
                 str(blocker / "grids.toml"), "--refine"]) == 2
    assert "grids.toml: cannot be written" in capsys.readouterr().err
    assert not out.exists() and blocker.read_text() == "kept\n"


def test_failed_search_keeps_the_grids_file(tmp_path, monkeypatch, capsys):
    grids_path = tmp_path / "grids.toml"
    grids_path.write_text("# kept\n")

    def broken(plans, context):
        raise CheckError("grid search broke")

    monkeypatch.setattr(char_run, "refine", broken)
    out = tmp_path / "out"
    assert main(["char", str(CASES / "one_cell.toml"), "--corner", CORNER, "-o", str(out), "--grids",
                 str(grids_path), "--refine"]) == 1
    assert capsys.readouterr().err.strip().splitlines()[-1] == "ilex-ager char: grid search broke"
    assert grids_path.read_text() == "# kept\n"
    assert not out.exists() and leftovers(tmp_path) == []


# ------------------------------------------------------------------------------
# Cells simulated with --only
# ------------------------------------------------------------------------------

def test_only_simulates_the_named_cells_and_writes_every_netlist(tmp_path):
    out = tmp_path / "out"
    assert char(CASES / "two_cells.toml", out, "--only", CLKINV) == 0
    assert sorted(path.name for path in out.glob("*.lib")) == [f"{CLKINV}.lib"]
    assert sorted(path.name for path in (out / "netlists").iterdir()) == [f"{A21OI}.sp", f"{CLKINV}.sp"]
    manifest = tomllib.loads((out / "manifest.toml").read_text())
    assert manifest["cells"] == [CLKINV, A21OI]
    assert manifest["simulated"] == manifest["written"] == [CLKINV]
    assert {arc["table"].split("/")[0] for arc in manifest["arc"]} == {CLKINV}


@pytest.mark.parametrize("options, message", [
    (["--only", "sky130_fd_sc_hd__nokit_1"], "--only: sky130_fd_sc_hd__nokit_1 is not listed in"),
    (["--only", f"{CLKINV},{CLKINV}"], f"--only: {CLKINV} is named twice"),
])
def test_only_refuses_a_bad_name_before_simulation(options, message, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    assert char(CASES / "two_cells.toml", out, *options) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("options, message", [
    (["--only", f"{CLKINV},,{A21OI}"], "argument --only: an empty name"),
    (["--only", "sky130_fd_sc_hd__nokit_1", "--only", CLKINV], "argument --only: given twice"),
])
def test_only_refuses_a_bad_list_on_the_command_line(options, message, tmp_path, no_simulation, capsys):
    out = tmp_path / "out"
    assert char(CASES / "two_cells.toml", out, *options) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_search_of_one_named_cell_keeps_the_others(tmp_path, monkeypatch):
    grids_path = tmp_path / "grids.toml"
    shutil.copy(GRID, grids_path)

    def searched(plans, context):
        assert {plan.cell for plan in plans} == {CLKINV}
        return one_round(plans, context)

    monkeypatch.setattr(char_run, "refine", searched)
    assert main(["char", str(CASES / "two_cells.toml"), "--corner", CORNER, "-o", str(tmp_path / "out"),
                 "--grids", str(grids_path), "--refine", "--only", CLKINV]) == 0
    stored = char_run.grids.read_grids(grids_path)
    assert stored[f"{CLKINV}/Y/A"].index_1 == [0.05, 0.3]
    assert all(stored[f"{A21OI}/Y/{pin}"].index_1 == [0.05, 0.2] for pin in ("A1", "A2", "B1"))
