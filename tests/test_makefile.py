# ==============================================================================
# test_makefile.py: Makefile targets call the project's environment
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


def dry_run(folder, target, *settings):
    result = subprocess.run(["make", "-n", "-f", str(ROOT / "Makefile"), target, *settings], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("environment", [True, False])
def test_make_test_runs_the_environment_python(environment, tmp_path):
    if environment:
        (tmp_path / ".venv" / "bin").mkdir(parents=True)
        (tmp_path / ".venv" / "bin" / "python").write_text("")
    expected = ".venv/bin/python -m pytest -q" if environment else "python -m pytest -q"
    assert dry_run(tmp_path, "test") == [expected]


def test_every_recipe_calls_python_and_ilex_ager_through_the_environment():
    recipes = [line.strip() for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("\t")]
    bare = [line for line in recipes if re.search(r"(^|[\s;&|])(python3?|ilex-ager)\s", line)]
    assert recipes and bare == []
