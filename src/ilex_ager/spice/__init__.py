# ==============================================================================
# spice: deck templates, run folders and the ngspice runner
# ==============================================================================

import math
import os
import resource
import shutil
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ilex_ager.errors import CheckError, InputError

SPICEINIT = "set num_threads=1\n"
RESULTS   = "results.txt"
PROGRESS  = b"ilex-progress "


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
    name:   str
    deck:   str
    files:  dict = field(default_factory=dict)
    points: int = 0


@dataclass
class Outcome:
    name:    str
    folder:  Path
    status:  int
    results: str


class Stopped(Exception):
    """A job that was not started because the run is being stopped."""


class Processes:
    """Running ngspice processes, so that a stop can end every one at once."""

    def __init__(self):
        self.lock    = threading.Lock()
        self.live    = set()
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                raise Stopped()

            # A session of its own keeps a terminal's Ctrl-C away from ngspice, which is ended here instead
            process = subprocess.Popen(command, start_new_session=True, **options)
            self.live.add(process)
        return process

    def finish(self, process):
        with self.lock:
            self.live.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            running = list(self.live)
            for process in running:
                process.kill()
        for process in running:
            process.wait()


class Progress:
    """Points done over all decks, printed at every tenth of the total and every finished side state."""

    def __init__(self, total):
        self.lock    = threading.Lock()
        self.total   = total
        self.started = time.monotonic()
        self.done    = {}
        self.tenths  = 0

    def points(self):
        return sum(self.done.values())

    def line(self, text, detail):
        print(f"ngspice: {text}, {time.monotonic() - self.started:.0f} s ({detail})", file=sys.stderr, flush=True)

    def marker(self, job, words):
        """Count one marker line that a deck printed: `point`, or `state` and the state's key."""
        with self.lock:
            if words[:1] == ["point"]:
                self.done[job.name] = min(self.done.get(job.name, 0) + 1, job.points)
                reached = self.points() * 10 // self.total if self.total else 0
                if reached > self.tenths:
                    self.tenths = reached
                    self.line(f"{self.points()}/{self.total} points", job.name)
            elif words[:1] == ["state"] and len(words) == 3:
                self.line(f"{self.points()}/{self.total} points",
                          f"{job.name}, side state {words[1]} of gate-source set {words[2]} done")

    def finished(self, job, count, decks):
        with self.lock:
            self.done[job.name] = job.points
            done = f", {self.points()}/{self.total} points" if self.total else ""
            self.line(f"{count}/{decks} decks{done}", job.name)


def child_cpu():
    """CPU seconds of the finished ngspice processes of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def default_workers():
    """Cores this process may run on, which taskset or a CI runner can hold below the machine's."""
    return len(os.sched_getaffinity(0))


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise InputError("ngspice is not on PATH")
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


def run_one(job, root, processes=None, progress=None):
    processes = processes or Processes()
    folder = prepare(job, root)
    with open(folder / "ngspice.log", "wb") as log:
        process = processes.start([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            # ngspice flushes each line, so the markers of the decks arrive as they are printed
            for line in process.stdout:
                log.write(line)
                if progress is not None and line.startswith(PROGRESS):
                    progress.marker(job, line[len(PROGRESS):].decode(errors="replace").split())
            status = process.wait()
        except BaseException:
            # A stop while waiting ends this ngspice too, also when no pool is there to do it
            process.kill()
            process.wait()
            raise
        finally:
            process.stdout.close()
            processes.finish(process)
    results = folder / RESULTS

    # A byte that is not UTF-8 fails its line in read_results, not this worker thread
    text = results.read_text(encoding="utf-8", errors="replace") if results.is_file() else ""
    return Outcome(job.name, folder, status, text)


def run_jobs(jobs, root, workers=None):
    """Run every job, one ngspice process a worker, and return outcomes by name."""
    workers = workers or default_workers()
    progress = Progress(sum(job.points for job in jobs))
    processes = Processes()
    outcomes = {}
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = {}
    try:
        futures = {pool.submit(run_one, job, root, processes, progress): job for job in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            outcome = future.result()
            outcomes[outcome.name] = outcome
            progress.finished(futures[future], count, len(jobs))
    except BaseException:
        # An interrupt or a failed job ends every running ngspice before the pool winds down
        processes.stop()
        for future in futures:
            future.cancel()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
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
