# ==============================================================================
# conftest.py: a small characterisation and a deck runner for ngspice tests
# ==============================================================================

import subprocess

import pytest

from ilex_ager import kit
from ilex_ager.char.run import characterise

SMALL_ARCS = [("sky130_fd_sc_hd__clkinv_8", "A"), ("sky130_fd_sc_hd__a21oi_2", "A1"),
              ("sky130_fd_sc_hd__a21oi_2", "A2"), ("sky130_fd_sc_hd__a21oi_2", "B1")]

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
    root = tmp_path_factory.mktemp("small_char")
    cells = root / "cells.toml"
    cells.write_text("".join(f'[[cell]]\nname = "{cell}"\n\n' for cell in dict.fromkeys(
        cell for cell, _ in SMALL_ARCS)))
    grids = root / "grids.toml"
    grids.write_text("".join(
        f'[[table]]\ncell = "{cell}"\noutput = "Y"\nrelated_pin = "{pin}"\n'
        f"index_1 = [0.05, 0.2]\nindex_2 = [0.005, 0.05]\nadded_1 = 0\nadded_2 = 0\n"
        f"verdict = \"pass\"\nworst_ps = 0.0\nworst_pct = 0.0\nworst_ratio = 0.0\n\n" for cell, pin in SMALL_ARCS))
    out = root / "out"
    assert characterise(cells, "tt_1v80_25C", out, grids_path=grids) == 0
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
