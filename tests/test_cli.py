# ==============================================================================
# test_cli.py: exit codes and messages of the command line
# ==============================================================================

import re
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


# ------------------------------------------------------------------------------
# Argument errors and commands of later steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["char", "cells.toml", "--corner", "tt_1v80_25C", "-o", "out", "--jobs", "0"],
     "ilex-ager char: argument --jobs: must be at least 1: 0 (see ilex-ager char --help)"),
    (["char", "cells.toml", "--corner", "tt_1v80_25C", "-o", "out", "--jobs", "two"],
     "ilex-ager char: argument --jobs: not a whole number: two (see ilex-ager char --help)"),
    (["char", "cells.toml", "--corner", "tt_1v80_25C", "-o", "out", "--bogus"],
     "ilex-ager char: unrecognized arguments: --bogus (see ilex-ager char --help)"),
    (["merge", "a.lib"], "ilex-ager merge: the following arguments are required: -o/--output "
                         "(see ilex-ager merge --help)"),
    ([], "ilex-ager: the following arguments are required: COMMAND (see ilex-ager --help)"),
])
def test_argument_error_is_one_line(arguments, message, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.err == message + "\n" and captured.out == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, step", [
    (["subset", "build/aged", "--cells", "sky130_fd_sc_hd__fa_1", "-o", "fa.lib"], 5),
    (["scale", "fresh.lib", "--arc-class", "cell_rise", "--by", "1.03", "-o", "check.lib"], 5),
    (["roundtrip", "fresh.lib"], 5),
    (["roundtrip"], 5),
])
def test_command_of_a_later_step_is_not_built_yet(arguments, step, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.err == f"ilex-ager {arguments[0]}: not built yet (step {step})\n" and captured.out == ""
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Help, version and the README
# ------------------------------------------------------------------------------

def subparsers():
    from ilex_ager.cli import _parser
    parser = _parser()
    (commands,) = [action for action in parser._actions if action.choices and action.dest == "command"]
    return parser, commands.choices


def test_every_option_has_help():
    parser, commands = subparsers()
    for name, command in [("ilex-ager", parser), *commands.items()]:
        for action in command._actions:
            assert action.help, f"{name} {action.option_strings or action.dest} has no help"


def test_corner_help_lists_known_corners(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["char", "--help"])
    assert stop.value.code == 0
    assert "known: tt_1v80_25C" in capsys.readouterr().out


def test_version(capsys):
    from ilex_ager import __version__
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert capsys.readouterr().out.strip() == f"ilex-ager {__version__}"


def readme():
    return (Path(__file__).parents[1] / "README.md").read_text()


def test_readme_commands_parse():
    from ilex_ager.cli import _parser
    # Indented code lines, possibly joined by &&, and code spans without optional parts
    commands = [part.strip() for line in readme().splitlines() if line.startswith("    ")
                for part in line.split("&&") if part.strip().startswith((".venv/bin/ilex-ager ", "ilex-ager "))]
    commands += [span for span in re.findall(r"`(ilex-ager [^`]*)`", readme()) if "[" not in span]
    assert commands
    for command in commands:
        words = command.split()[1:]
        if words == ["--version"]:
            continue
        _parser().parse_args(words)


def test_readme_options_table_matches_the_cli():
    from ilex_ager.cli import UNBUILT
    _, commands = subparsers()
    text = readme()
    for name, command in commands.items():
        if name in UNBUILT:
            continue
        rows = [line for line in text.splitlines() if line.startswith(f"| `ilex-ager {name} ")]
        assert len(rows) == 1, name
        shown = set(re.findall(r"(?<![\w-])(--?[a-z][\w-]*)", rows[0]))
        options = {option for action in command._actions for option in action.option_strings
                   if option.startswith("--") or option == "-o"} - {"--help", "--output"}
        assert shown == options, (name, shown, options)


def test_merge_into_a_folder_exits_2(tmp_path, capsys):
    folder = tmp_path / "out"
    folder.mkdir()
    assert main(["merge", str(CASES / "tiny.lib"), "-o", str(folder)]) == 2
    message = capsys.readouterr().err.strip()
    assert message == f"ilex-ager merge: {folder}: is a folder, give a file name to write"
    assert list(folder.iterdir()) == [] and sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_repeated_cell_names_both_files(tmp_path, capsys):
    first = tmp_path / "first.lib"
    first.write_text((CASES / "tiny.lib").read_text())
    assert main(["merge", str(first), str(CASES / "tiny.lib"), "-o", str(tmp_path / "out.lib")]) == 2
    message = capsys.readouterr().err
    assert f"{first}:" in message and f"{CASES / 'tiny.lib'}:" in message
    assert not (tmp_path / "out.lib").exists()


def test_readme_device_row_names_what_vth_takes():
    from ilex_ager.device.vth import DEVICES
    (row,) = [line for line in readme().splitlines() if line.startswith("| `--device D` |")]
    words = set(re.findall(r"[\w]+", row.split("|")[2]))
    named = {word for word in words if "pfet" in word or "nfet" in word}
    assert named == set(DEVICES)


def test_counts_agree_in_number():
    from ilex_ager.options import counted, passing
    assert [counted(number, "netlist") for number in (0, 1, 2)] == ["0 netlists", "1 netlist", "2 netlists"]
    assert counted(1, "miss", "misses") == "1 miss" and counted(3, "miss", "misses") == "3 misses"
    assert [passing(passed, total, "point") for passed, total in ((1, 1), (0, 1), (1, 2), (2, 2))] == \
        ["1 of 1 point passes", "0 of 1 point pass", "1 of 2 points passes", "2 of 2 points pass"]
