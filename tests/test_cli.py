# ==============================================================================
# test_cli.py: exit codes and messages of the command line
# ==============================================================================

from pathlib import Path

import pytest

from ilex_ager.cli import main

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.mark.parametrize("name, position", [("unclosed.lib", ":9:1:"), ("bad_table_number.lib", ":")])
def test_garbled_library_exits_2_with_line_and_column(name, position, tmp_path, capsys):
    output = tmp_path / "out.lib"
    assert main(["merge", str(CASES / name), "-o", str(output)]) == 2
    message = capsys.readouterr().err
    assert name + position in message
    assert not output.exists()


def test_empty_library_exits_2(tmp_path, capsys):
    assert main(["merge", str(CASES / "empty.lib"), "-o", str(tmp_path / "out.lib")]) == 2
    assert "empty.lib" in capsys.readouterr().err


def test_merge_of_two_cells(tmp_path):
    output = tmp_path / "merged.lib"
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    text = (CASES / "tiny.lib").read_text()
    first.write_text(text)
    second.write_text(text.replace("tiny_inv", "tiny_buf").replace("tiny_latch", "tiny_hold"))
    assert main(["merge", str(first), str(second), "-o", str(output)]) == 0
    assert "tiny_inv" in output.read_text() and "tiny_buf" in output.read_text()


def test_repeated_cell_exits_2(tmp_path):
    assert main(["merge", str(CASES / "tiny.lib"), str(CASES / "tiny.lib"),
                 "-o", str(tmp_path / "out.lib")]) == 2


def test_unknown_corner_exits_2(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text('[[cell]]\nname = "sky130_fd_sc_hd__clkinv_8"\n')
    assert main(["char", str(cells), "--corner", "nokit_1v80_25C", "-o", str(tmp_path / "out")]) == 2
    assert "unknown corner" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_cell_exits_2(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text('[[cell]]\nname = "sky130_fd_sc_hd__nokit_1"\n')
    assert main(["char", str(cells), "--corner", "tt_1v80_25C", "-o", str(tmp_path / "out")]) == 2
    assert "nokit_1" in capsys.readouterr().err


def test_missing_cell_list_exits_2(tmp_path):
    assert main(["char", str(tmp_path / "none.toml"), "--corner", "tt_1v80_25C",
                 "-o", str(tmp_path / "out")]) == 2
