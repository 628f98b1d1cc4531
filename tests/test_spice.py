# ==============================================================================
# test_spice.py: run folders and result files
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ilex_ager.errors import CheckError
from ilex_ager.spice import Job, Outcome, Progress, prepare, read_results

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


# ------------------------------------------------------------------------------
# Default number of workers
# ------------------------------------------------------------------------------

AFFINITY_PROBE = """
import ilex_ager.spice as spice
sizes = []
class Pool(spice.ThreadPoolExecutor):
    def __init__(self, max_workers):
        sizes.append(max_workers)
        super().__init__(max_workers=max_workers)
spice.ThreadPoolExecutor = Pool
spice.run_jobs([], ".")
print(spice.default_workers(), sizes[0])
"""


def test_default_workers_follow_the_affinity_of_a_child(tmp_path):
    core = min(os.sched_getaffinity(0))
    result = subprocess.run([sys.executable, "-c", AFFINITY_PROBE], capture_output=True, text=True,
                            cwd=tmp_path, preexec_fn=lambda: os.sched_setaffinity(0, {core}))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "1"]


def test_default_workers_of_this_process():
    from ilex_ager.spice import default_workers
    assert default_workers() == len(os.sched_getaffinity(0))


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

def test_progress_prints_each_tenth_and_each_side_state(capsys):
    first, second = Job("arc_a", "", points=30), Job("arc_b", "", points=70)
    progress = Progress(100)
    for _ in range(30):
        progress.marker(first, ["point"])
    progress.marker(first, ["state", "0", "0"])
    for _ in range(70):
        progress.marker(second, ["point"])
    lines = capsys.readouterr().err.splitlines()
    counted = [line.split(", ")[0] for line in lines]
    assert counted == [f"ngspice: {tenth}0/100 points" for tenth in (1, 2, 3)] + ["ngspice: 30/100 points"] + \
                      [f"ngspice: {tenth}0/100 points" for tenth in range(4, 11)]
    assert lines[3].endswith("(arc_a, side state 0 of gate-source set 0 done)")


def test_progress_never_counts_a_deck_past_its_points(capsys):
    job = Job("arc_a", "", points=2)
    progress = Progress(4)
    for _ in range(5):
        progress.marker(job, ["point"])
    progress.marker(job, ["garbled"])
    assert progress.points() == 2
    progress.finished(job, 1, 2)
    assert capsys.readouterr().err.splitlines()[-1].startswith("ngspice: 1/2 decks, 2/4 points, ")
