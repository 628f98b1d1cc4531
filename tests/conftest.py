# ==============================================================================
# conftest.py: a small characterisation shared by the ngspice tests
# ==============================================================================

import pytest

from ilex_ager.char.run import characterise

SMALL_GRID = """
[[table]]
cell = "sky130_fd_sc_hd__clkinv_8"
output = "Y"
related_pin = "A"
index_1 = [0.05, 0.2]
index_2 = [0.005, 0.05]

[[table]]
cell = "sky130_fd_sc_hd__a21oi_2"
output = "Y"
related_pin = "A1"
index_1 = [0.05, 0.2]
index_2 = [0.005, 0.05]

[[table]]
cell = "sky130_fd_sc_hd__a21oi_2"
output = "Y"
related_pin = "A2"
index_1 = [0.05, 0.2]
index_2 = [0.005, 0.05]

[[table]]
cell = "sky130_fd_sc_hd__a21oi_2"
output = "Y"
related_pin = "B1"
index_1 = [0.05, 0.2]
index_2 = [0.005, 0.05]
"""


@pytest.fixture(scope="session")
def small_char(tmp_path_factory):
    """clkinv_8 and a21oi_2 at tt_1v80_25C on a 2 x 2 grid."""
    root = tmp_path_factory.mktemp("small_char")
    cells = root / "cells.toml"
    cells.write_text('[[cell]]\nname = "sky130_fd_sc_hd__clkinv_8"\n\n'
                     '[[cell]]\nname = "sky130_fd_sc_hd__a21oi_2"\n')
    grids = root / "grids.toml"
    grids.write_text(SMALL_GRID)
    out = root / "out"
    status = characterise(cells, "tt_1v80_25C", out, grids_path=grids)
    assert status == 0
    return out
