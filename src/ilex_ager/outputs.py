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

from ilex_ager.errors import CheckError, InputError, read_toml, stops_held

MANIFEST_TITLE = "# manifest.toml: written by ilex-ager char"
OWN_ENTRIES    = ("manifest.toml", "netlists", "runs", "grids.toml")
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

def is_output_folder(folder):
    """True for a folder that an earlier char run wrote, told by its manifest's title."""
    title = MANIFEST_TITLE.encode()
    try:
        with open(Path(folder) / "manifest.toml", "rb") as manifest:
            return manifest.readline(len(title) + 2).rstrip(b"\r\n") == title
    except OSError:
        return False


def foreign_entries(folder):
    """Entries of an earlier output folder that its run did not write."""
    written = read_toml(folder / "manifest.toml", "manifest").get("written", [])
    own = set(OWN_ENTRIES) | {f"{name}.lib" for name in written if isinstance(name, str)}
    return sorted(entry.name for entry in folder.iterdir() if entry.name not in own)


def earlier_run(out):
    """What an earlier char run left in an output folder, for the line that says it was replaced."""
    if not is_output_folder(out):
        return None
    manifest = read_toml(out / "manifest.toml", "manifest")
    written = manifest.get("written", [])
    cells = manifest.get("cells", [])
    count = len(written) if isinstance(written, list) else 0
    listed = len(cells) if isinstance(cells, list) else 0
    return (f"a char run of corner {manifest.get('corner', 'unknown')} with {count} of {listed} listed "
            f"cell{'' if listed == 1 else 's'} written")


def check_target(out):
    """Refuse an output path that a run cannot replace whole."""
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
        if not is_output_folder(out):
            raise InputError(f"{out}: holds files that no char run wrote (no ilex-ager manifest.toml); "
                             f"give a new or empty folder")
        extra = foreign_entries(out)
        if extra:
            raise InputError(f"{out}: holds {', '.join(extra)} beside an earlier char run's files; "
                             f"move them out first, because a run replaces the whole folder")


# ------------------------------------------------------------------------------
# Lock and staging folder
# ------------------------------------------------------------------------------

def staging_prefix(out):
    return f".{out.resolve().name}.ilex-ager-"


def lock_path(out):
    target = out.resolve()
    return target.with_name(f".{target.name}.ilex-ager.lock")


def _take_lock(out, path):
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
        raise InputError(f"{out}: another char run is writing this folder") from None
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
def locked(out):
    """One char run at a time into one output folder, or exit 2.

    The lock file is removed while it is still held, so a run that opened it just before
    finds another file or none under its name and opens it again.
    """
    path = lock_path(out)
    for _ in range(LOCK_TRIES):
        handle = _take_lock(out, path)
        if handle is not None:
            break
    else:
        raise InputError(f"{out}: another char run is writing this folder")
    with handle:
        try:
            yield
        finally:
            try:
                path.unlink(missing_ok=True)
            except OSError as error:
                print(f"char: left the lock file {path} in place ({failure(error)})", file=sys.stderr)


def clear_stale(out):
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
        print(f"char: put the earlier output back in place from {newest}", file=sys.stderr)
        stale.remove(newest)

    for folder in stale:
        try:
            shutil.rmtree(folder)
        except OSError as error:
            print(f"char: left {folder} in place, it cannot be removed ({failure(error)})", file=sys.stderr)


def make_staging(out):
    """New staging folder beside the output, after clearing what earlier runs left."""
    clear_stale(out)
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


def install(staging, out, grids_path=None):
    """Put a finished run in place of the earlier output; a stop waits until it is done.

    With grids_path, the run's grids.toml then replaces that file.
    """
    with stops_held():
        try:
            check_target(out)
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
