# ==============================================================================
# outputs.py: output folders, staging, lock and install
# ==============================================================================

import fcntl
import glob
import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

from ilex_ager.errors import CheckError, InputError, Interrupted, read_toml, stops_held

TITLE          = "# manifest.toml: written by ilex-ager {command}"
MANIFEST_TITLE = TITLE.format(command="char")
OWN_ENTRIES    = {
    "char": ("manifest.toml", "netlists", "runs", "grids.toml"),
    "age":  ("manifest.toml", "netlists", "aging.csv", "aging_report.md", "runs"),
}
KEPT           = "install-failed.txt"
EARLIER        = ".old"
LOCK_TRIES     = 3


class InstallError(CheckError):
    """A finished run that could not be put in place; its results are kept and named."""


def failure(error):
    """Paths and reason of an OSError, for a one-line message."""
    paths = " -> ".join(str(path) for path in (error.filename, error.filename2) if path is not None)
    return f"{paths}: {error.strerror}" if paths else str(error.strerror or error)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def manifest_title(command):
    return TITLE.format(command=command)


def a_run(command):
    return f"{'an' if command[0] in 'aeiou' else 'a'} {command} run"


def writer(folder):
    """Command whose run wrote a folder, told by its manifest's title; None for any other folder."""
    titles = {manifest_title(command).encode(): command for command in OWN_ENTRIES}
    try:
        with open(Path(folder) / "manifest.toml", "rb") as manifest:
            line = manifest.readline(max(map(len, titles)) + 2).rstrip(b"\r\n")
    except OSError:
        return None
    return titles.get(line)


def is_output_folder(folder, command):
    """True for a folder that an earlier run of the command wrote."""
    return writer(folder) == command


def foreign_entries(folder, command):
    """Entries of an earlier output folder that its run did not write."""
    written = read_toml(folder / "manifest.toml", "manifest").get("written", [])
    own = set(OWN_ENTRIES[command]) | {f"{name}.lib" for name in written if isinstance(name, str)}
    return sorted(entry.name for entry in folder.iterdir() if entry.name not in own)


def earlier_run(out, command):
    """What an earlier run of the command left in an output folder, for the line that says it was
    replaced."""
    if not is_output_folder(out, command):
        return None
    manifest = read_toml(out / "manifest.toml", "manifest")
    written = manifest.get("written", [])
    cells = manifest.get("cells", [])
    count = len(written) if isinstance(written, list) else 0
    listed = len(cells) if isinstance(cells, list) else 0
    run = f"{a_run(command)} of corner {manifest.get('corner', 'unknown')}"
    if manifest.get("netlists_only") is True:
        return f"{run} with the aged netlists of {listed} listed cell{'' if listed == 1 else 's'}"
    return f"{run} with {count} of {listed} listed cell{'' if listed == 1 else 's'} written"


def check_target(out, command):
    """Refuse an output path that a run of the command cannot replace whole."""
    if out.is_symlink():
        raise InputError(f"{out}: is a symbolic link; give the folder it points to")
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: is a file, not an output folder")
    target = out.resolve()
    if not target.name:
        raise InputError(f"{out}: not a folder that a run can replace")
    if os.path.ismount(out):
        raise InputError(f"{out}: is a mount point, which a run cannot replace by a rename; "
                         f"give a folder inside it")
    here = Path.cwd().resolve()
    if here == target or target in here.parents:
        raise InputError(f"{out}: holds the current folder, which a run cannot replace; run from outside it")
    if out.is_dir() and any(out.iterdir()):
        other = writer(out)
        if other is None:
            raise InputError(f"{out}: holds files that no {command} run wrote (no ilex-ager manifest.toml); "
                             f"give a new or empty folder")
        if other != command:
            raise InputError(f"{out}: holds the output of {a_run(other)}, which {command} never replaces; "
                             f"give another folder")
        extra = foreign_entries(out, command)
        if extra:
            raise InputError(f"{out}: holds {', '.join(extra)} beside an earlier {command} run's files; "
                             f"move them out first, because a run replaces the whole folder")


# ------------------------------------------------------------------------------
# Lock and staging folder
# ------------------------------------------------------------------------------

def staging_prefix(out):
    return f".{out.resolve().name}.ilex-ager-"


def lock_path(out):
    target = out.resolve()
    return target.with_name(f".{target.name}.ilex-ager.lock")


def _take_lock(out, path, command):
    """Open and lock the lock file, or None when a run that was ending removed it meanwhile."""
    try:
        out.resolve().parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a")
    except OSError as error:
        raise InputError(f"{out}: cannot make the output folder beside it ({error.strerror})") from None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        same = os.stat(path).st_ino == os.fstat(handle.fileno()).st_ino
    except BlockingIOError:
        handle.close()
        raise InputError(f"{out}: another {command} run is writing this folder") from None
    except FileNotFoundError:
        same = False
    except BaseException:
        handle.close()
        raise
    if same:
        return handle
    handle.close()
    return None


@contextmanager
def locked(out, command):
    """One run at a time into one output folder, or exit 2.

    The lock file is removed while it is still held, so a run that opened it just before
    finds another file or none under its name and opens it again.
    """
    path = lock_path(out)
    for _ in range(LOCK_TRIES):
        handle = _take_lock(out, path, command)
        if handle is not None:
            break
    else:
        raise InputError(f"{out}: another {command} run is writing this folder")
    with handle:
        try:
            yield
        finally:
            try:
                path.unlink(missing_ok=True)
            except OSError as error:
                print(f"{command}: left the lock file {path} in place ({failure(error)})", file=sys.stderr)


def clear_stale(out, command):
    """Put back an earlier output left aside by a broken install, and remove killed runs' folders."""
    target = out.resolve()
    stale = sorted(folder for folder in target.parent.glob(f"{glob.escape(staging_prefix(out))}*")
                   if folder.is_dir() and not (folder / KEPT).exists())

    # An earlier output set aside is put back, never removed, while the output is missing
    earlier = [folder for folder in stale if folder.name.endswith(EARLIER)]
    if earlier and not out.exists():
        newest = max(earlier, key=lambda folder: folder.stat().st_mtime)
        try:
            os.rename(newest, out)
        except OSError as error:
            raise InputError(f"{out}: the earlier output is in {newest} and cannot be put back "
                             f"({failure(error)}); move it back first") from None
        print(f"{command}: put the earlier output back in place from {newest}", file=sys.stderr)
        stale.remove(newest)

    for folder in stale:
        try:
            shutil.rmtree(folder)
        except OSError as error:
            print(f"{command}: left {folder} in place, it cannot be removed ({failure(error)})",
                  file=sys.stderr)


def make_staging(out, command):
    """New staging folder beside the output, after clearing what earlier runs left."""
    clear_stale(out, command)
    staging = Path(tempfile.mkdtemp(prefix=staging_prefix(out), dir=out.resolve().parent))

    # mkdtemp gives 0700, and the folder becomes the output
    mask = os.umask(0)
    os.umask(mask)
    staging.chmod(0o777 & ~mask)
    return staging


def probe_rename(out, staging):
    """Refuse an output that the install's renames would fail on, before anything is simulated.

    The earlier output is moved to the name the install gives it, so a run that dies before
    moving it back leaves it where the next run puts it back.
    """
    probes = [(staging, staging.with_name(f"{staging.name}.probe"))]
    if out.exists():
        probes.append((out, staging.with_name(f"{staging.name}{EARLIER}")))
    with stops_held(finished=False):
        for source, probe in probes:
            try:
                os.rename(source, probe)
            except OSError as error:
                raise InputError(f"{out}: a rename beside it fails ({failure(error)}), so a run could not "
                                 f"be put in place; give a folder where renames work") from None
            try:
                os.rename(probe, source)
            except OSError as error:
                raise InputError(f"{out}: a trial rename could not be undone ({failure(error)}); {source} "
                                 f"is now {probe}") from None


def discard(staging):
    """Remove a staging folder and its rename probe after a refusal or a stop."""
    for folder in (staging, staging.with_name(f"{staging.name}.probe")):
        shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Install
# ------------------------------------------------------------------------------

def keep(staging, message):
    """InstallError naming the kept staging folder, which later runs leave alone."""
    kept = f"{message}; the run's results are kept in {staging}"
    try:
        (staging / KEPT).write_text(message + "\n")
    except OSError as error:
        kept += f", which the next run into the folder removes unless they are moved ({failure(error)})"
    return InstallError(kept)


def install(staging, out, command, grids_path=None):
    """Put a finished run in place of the earlier output; a stop waits until it is done.

    With grids_path, the run's grids.toml then replaces that file.
    """
    with stops_held():
        try:
            check_target(out, command)
        except InputError as error:
            raise keep(staging, f"cannot put the run in place: {error}") from None
        earlier = staging.with_name(f"{staging.name}{EARLIER}")
        try:
            if out.exists():
                os.rename(out, earlier)
            os.rename(staging, out)
        except OSError as error:
            message = f"cannot put the run in place: {failure(error)}"
            if earlier.exists() and not out.exists():
                try:
                    os.rename(earlier, out)
                except OSError as undo:
                    message += (f"; the earlier output is in {earlier}, and the next run into {out} puts it "
                                f"back ({failure(undo)})")
            raise keep(staging, message) from None
        try:
            if earlier.exists():
                shutil.rmtree(earlier)
        except OSError as error:
            raise InstallError(f"the output is in place, but the earlier output in {earlier} cannot be "
                               f"removed: {failure(error)}") from None
        if grids_path is not None:
            _replace_grids(out / "grids.toml", grids_path)


def _replace_grids(searched, grids_path):
    temporary = grids_path.with_name(f".{grids_path.name}.{searched.parent.name}.tmp")
    try:
        grids_path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(searched, temporary)
        os.replace(temporary, grids_path)
    except OSError as error:
        if temporary.exists():
            temporary.unlink()
        raise InstallError(f"the output is in place, but the grids file cannot be written: {failure(error)}; "
                           f"the searched grids are in {searched}") from None


# ------------------------------------------------------------------------------
# Staged run
# ------------------------------------------------------------------------------

class Staging:
    """Staging folder of one locked run and the earlier output it replaces."""

    def __init__(self, out, command, folder, earlier):
        self.out     = out
        self.command = command
        self.folder  = folder
        self.earlier = earlier

    def install(self, grids_path=None):
        try:
            install(self.folder, self.out, self.command, grids_path)
        except Interrupted:
            if not self.folder.exists():
                self.report_replaced()
            raise

    def report_replaced(self):
        if self.earlier:
            print(f"{self.command}: replaced the earlier output in {self.out} ({self.earlier})", file=sys.stderr)


@contextmanager
def staged(out, command):
    """Lock the output, refuse what a run cannot replace and give a staging folder beside it.

    The staging folder is removed on any error or stop that leaves the block, except an InstallError,
    whose message names the folder where the results are kept.
    """
    with locked(out, command):
        check_target(out, command)
        staging = make_staging(out, command)
        try:
            run = Staging(out, command, staging, earlier_run(out, command))
            probe_rename(out, staging)
            yield run
        except InstallError:
            raise
        except BaseException:
            discard(staging)
            raise


# ------------------------------------------------------------------------------
# Manifest text
# ------------------------------------------------------------------------------

def pair(values):
    return f"{{ rise = {values['rise']!r}, fall = {values['fall']!r} }}"


def quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def quoted_list(texts):
    return f"[{', '.join(quote(text) for text in texts)}]"
