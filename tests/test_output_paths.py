# ==============================================================================
# test_output_paths.py: an output that is one of the inputs is refused
# ==============================================================================

import os
from pathlib import Path

import pytest

from ilex_ager.cli import main
from ilex_ager.errors import InputError
from ilex_ager.liberty import format_group, parse_library
from ilex_ager.liberty.writer import check_output

CASES = Path(__file__).parent / "cases" / "liberty"
TINY  = CASES / "tiny.lib"


@pytest.fixture
def inputs(tmp_path):
    """tiny.lib split into a.lib, holding tiny_inv, and c.lib, holding tiny_latch."""
    first, second = tmp_path / "a.lib", tmp_path / "c.lib"
    first.write_text(format_group(parse_library(TINY, cells=["tiny_inv"])))
    second.write_text(format_group(parse_library(TINY, cells=["tiny_latch"])))
    return first, second


def contents(folder):
    """Name and bytes of every entry of a folder, links as their targets."""
    return {path.name: (os.readlink(path) if path.is_symlink() else path.read_bytes())
            for path in sorted(Path(folder).iterdir())}


def refused(arguments, folder, capsys):
    before = contents(folder)
    assert main(["merge", *map(str, arguments)]) == 2
    assert contents(folder) == before
    return capsys.readouterr().err.strip()


# ------------------------------------------------------------------------------
# Through the command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("position", [0, 1])
def test_output_that_is_an_input_is_refused(inputs, tmp_path, capsys, position):
    output = inputs[position]
    message = refused([*inputs, "-o", output], tmp_path, capsys)
    assert message == f"ilex-ager merge: {output}: is the input {output}, give another file to write"


def test_output_named_another_way_is_refused(inputs, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    first, second = inputs
    message = refused([first, second, "-o", "sub/../a.lib"], tmp_path, capsys)
    assert message == f"ilex-ager merge: sub/../a.lib: is the input {first}, give another file to write"


@pytest.mark.parametrize("side", ["output", "input"])
def test_symbolic_link_to_an_input_is_refused(inputs, tmp_path, capsys, side):
    first, second = inputs
    link = tmp_path / "link.lib"
    link.symlink_to(first.name)
    if side == "output":
        arguments, named = [first, second, "-o", link], (link, first)
    else:
        arguments, named = [link, second, "-o", first], (first, link)
    message = refused(arguments, tmp_path, capsys)
    assert message == f"ilex-ager merge: {named[0]}: is the input {named[1]}, give another file to write"
    assert link.is_symlink()


def test_hard_link_to_an_input_is_refused(inputs, tmp_path, capsys):
    first, second = inputs
    hard = tmp_path / "hard.lib"
    os.link(first, hard)
    message = refused([first, second, "-o", hard], tmp_path, capsys)
    assert message == f"ilex-ager merge: {hard}: is the input {first}, give another file to write"
    assert hard.stat().st_nlink == 2


def test_refused_before_any_input_is_read(tmp_path, capsys):
    garbled = tmp_path / "unclosed.lib"
    garbled.write_bytes((CASES / "unclosed.lib").read_bytes())
    message = refused([garbled, "-o", garbled], tmp_path, capsys)
    assert message == f"ilex-ager merge: {garbled}: is the input {garbled}, give another file to write"


def test_other_output_is_written(inputs, tmp_path):
    first, second = inputs
    before = contents(tmp_path)
    output = tmp_path / "merged.lib"
    assert main(["merge", str(first), str(second), "-o", str(output)]) == 0
    assert [cell.names[0] for cell in parse_library(output).groups("cell")] == ["tiny_inv", "tiny_latch"]
    assert contents(tmp_path) == {**before, "merged.lib": output.read_bytes()}


# ------------------------------------------------------------------------------
# The shared check
# ------------------------------------------------------------------------------

def test_copy_with_the_same_text_is_not_the_input(inputs, tmp_path):
    first, second = inputs
    copy = tmp_path / "copy.lib"
    copy.write_bytes(first.read_bytes())
    check_output(copy, inputs)
    check_output(tmp_path / "absent.lib", inputs)


def test_groups_among_the_inputs_are_passed_over(inputs):
    first, second = inputs
    check_output(first, [parse_library(TINY, cells=[]), second])
    with pytest.raises(InputError, match=r"a\.lib: is the input .*a\.lib, give another file to write"):
        check_output(first, [parse_library(TINY, cells=[]), str(first)])
