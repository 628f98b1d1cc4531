# ==============================================================================
# spice: deck templates, run folders and the ngspice runner
# ==============================================================================

import math
import os
import shutil
import string
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ilex_ager.errors import CheckError, InputError

SPICEINIT = "set num_threads=1\n"
RESULTS   = "results.txt"


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

class DeckTemplate(string.Template):
    """Placeholders are @name, because $ and braces are ngspice syntax."""

    delimiter = "@"


def template(name):
    text = resources.files("ilex_ager.decks").joinpath(name).read_text()
    return DeckTemplate(text)


def number(value):
    """Plain SPICE number text, with no unit suffix to misread."""
    if not math.isfinite(value):
        raise InputError(f"not a finite number for a deck: {value}")
    return repr(float(value))


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    name:  str
    deck:  str
    files: dict = field(default_factory=dict)


@dataclass
class Outcome:
    name:    str
    folder:  Path
    status:  int
    results: str


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise CheckError("ngspice is not on PATH")
    return path


def prepare(job, root):
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # ngspice ignores OMP_NUM_THREADS and starts two threads by default
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    return folder


def run_one(job, root):
    folder = prepare(job, root)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    results = folder / RESULTS
    text = results.read_text() if results.is_file() else ""
    return Outcome(job.name, folder, status, text)


def run_jobs(jobs, root, workers=None):
    """Run every job, one ngspice process a worker, and return outcomes by name."""
    workers = workers or os.cpu_count() or 1
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, job, root) for job in jobs]
        for count, future in enumerate(futures, start=1):
            outcome = future.result()
            outcomes[outcome.name] = outcome
            print(f"ngspice: {count}/{len(jobs)} decks done ({outcome.name})", file=sys.stderr)
    return outcomes


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_results(outcome, expected):
    """Values of `key = number` lines by key; every expected key must hold one number."""
    if outcome.status != 0:
        raise CheckError(f"ngspice exited {outcome.status} in {outcome.folder}")
    values = {}
    for number_line, line in enumerate(outcome.results.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{outcome.folder}/{RESULTS}:{number_line}"
        key, equals, text = line.partition(" = ")
        key = " ".join(key.split())
        fields = text.split()
        if not equals or not key:
            raise CheckError(f"{where}: unreadable line '{line.strip()}'")
        if len(fields) != 1:
            raise CheckError(f"{where}: measure '{key}' has no single value: '{line.strip()}'")
        try:
            value = float(fields[0])
        except ValueError:
            raise CheckError(f"{where}: measure '{key}' is not a number: '{fields[0]}'") from None
        if not math.isfinite(value):
            raise CheckError(f"{where}: measure '{key}' is {fields[0]}")
        if key in values:
            raise CheckError(f"{where}: measure '{key}' written twice")
        values[key] = value
    missing = [key for key in expected if key not in values]
    if missing:
        raise CheckError(f"{outcome.folder}: {len(missing)} measures missing, first '{missing[0]}'")
    return values
