# ==============================================================================
# test_spice.py: run folders and result files
# ==============================================================================

from pathlib import Path

import pytest

from ilex_ager.errors import CheckError
from ilex_ager.spice import Job, Outcome, prepare, read_results

CASES = Path(__file__).parent / "cases" / "results"


def outcome_of(text, status=0):
    return Outcome("case", Path("runs/case"), status, text)


def test_spiceinit_holds_one_thread(tmp_path):
    folder = prepare(Job("arc_x", "* title\n.end\n", {"cell.sp": "* cell\n"}), tmp_path)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert (folder / "cell.sp").is_file()


def test_results_read():
    values = read_results(outcome_of("delay 0 1 = 1.5e-11\nslew 0 1 = 2e-11\n"), ["delay 0 1", "slew 0 1"])
    assert values == {"delay 0 1": 1.5e-11, "slew 0 1": 2e-11}


def test_failed_measure_names_run_folder():
    text = (CASES / "garbled.txt").read_text()
    with pytest.raises(CheckError, match="runs/case.*delay_second 0 0 0 0"):
        read_results(outcome_of(text), [])


def test_non_number_fails():
    with pytest.raises(CheckError, match="slew_first"):
        read_results(outcome_of((CASES / "not_a_number.txt").read_text()), [])


def test_missing_measure_fails():
    with pytest.raises(CheckError, match="missing"):
        read_results(outcome_of("delay 0 = 1e-11\n"), ["delay 0", "slew 0"])


def test_empty_results_fail():
    with pytest.raises(CheckError):
        read_results(outcome_of(""), ["delay 0"])


def test_ngspice_exit_status_fails():
    with pytest.raises(CheckError, match="exited 1"):
        read_results(outcome_of("delay 0 = 1e-11\n", status=1), ["delay 0"])


def test_every_run_folder_has_one_thread(small_char):
    folders = [path for path in (small_char / "runs").iterdir() if path.is_dir()]
    assert len(folders) == 6
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
