# ==============================================================================
# test_char.py: a recorded grid miss leaves its cell out
# ==============================================================================

from ilex_ager.char.run import characterise

CELL = "sky130_fd_sc_hd__clkinv_8"


def test_recorded_miss_leaves_cell_out(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[[cell]]\nname = "{CELL}"\n')
    grids = tmp_path / "grids.toml"
    grids.write_text(f'[[table]]\ncell = "{CELL}"\noutput = "Y"\nrelated_pin = "A"\n'
                     "index_1 = [0.05, 0.2]\nindex_2 = [0.005, 0.05]\nadded_1 = 6\nadded_2 = 6\n"
                     'verdict = "miss"\nworst_ps = 2.6\nworst_pct = 5.4\nworst_ratio = 2.2\n')
    out = tmp_path / "out"
    assert characterise(cells, "tt_1v80_25C", out, grids_path=grids) == 1
    assert not (out / f"{CELL}.lib").exists()
    assert "by 2.60 ps (5.4 %" in capsys.readouterr().err
    assert not any(path.name.startswith("arc_") for path in (out / "runs").iterdir())
