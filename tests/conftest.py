# ==============================================================================
# conftest.py: shared characterisation, deck runner and ngspice finder
# ==============================================================================

import os
import subprocess
import time
from pathlib import Path

import pytest

from ilex_ager import kit
from ilex_ager.char.run import characterise

CASES = Path(__file__).parent / "cases" / "char"

# Polls of a run under test, 0.1 s apart
POLLS = 1200

# Models, temperature and supplies of every stand-alone deck
DECK_HEAD = """* {title}
.lib "{models}" tt
.include "{netlist}"
.temp 25
vpwr VPWR 0 1.8
vgnd VGND 0 0
vpb VPB 0 1.8
vnb VNB 0 0
"""


@pytest.fixture(scope="session")
def small_char(tmp_path_factory):
    """clkinv_8 and a21oi_2 at tt_1v80_25C on a 2 x 2 grid."""
    out = tmp_path_factory.mktemp("small_char") / "out"
    assert characterise(CASES / "two_cells.toml", "tt_1v80_25C", out, grids_path=CASES / "small_grid.toml") == 0
    return out


@pytest.fixture(scope="session")
def three_state_char(tmp_path_factory):
    """ebufn_4 at tt_1v80_25C on a 2 x 2 grid."""
    out = tmp_path_factory.mktemp("three_state_char") / "out"
    assert characterise(CASES / "three_state.toml", "tt_1v80_25C", out,
                        grids_path=CASES / "three_state_grid.toml") == 0
    return out


def run_standalone(folder, title, netlist, body):
    """Run one stand-alone deck of a written netlist in a folder and return what ngspice printed."""
    deck = DECK_HEAD.format(title=title, models=kit.device_models(), netlist=netlist) + body
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


@pytest.fixture
def run_deck(tmp_path):
    """Run one stand-alone deck of a written netlist and return what ngspice printed."""

    def run(title, netlist, body):
        return run_standalone(tmp_path, title, netlist, body)

    return run


def ngspice_under(folder):
    """ngspice processes whose working folder is under a folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command.endswith(b"ngspice") and cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def wait_for_start(process, started, what):
    """Poll until started() holds, while the process still runs."""
    for _ in range(POLLS):
        if started():
            return
        assert process.poll() is None, process.stderr.read()
        time.sleep(0.1)
    process.kill()
    pytest.fail(f"{what} never started")


def wait_for_end(process):
    """Standard output and error of a process that must end within the polls."""
    for _ in range(POLLS):
        if process.poll() is not None:
            return process.communicate()
        time.sleep(0.1)
    process.kill()
    pytest.fail("the run did not stop")
