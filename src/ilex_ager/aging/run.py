# ==============================================================================
# run.py: aged netlists and ageing report of a char output
# ==============================================================================

import math
import sys
import time
from pathlib import Path

from ilex_ager import kit
from ilex_ager.aging import model as nbti
from ilex_ager.aging import stress as stress_analysis
from ilex_ager.char.decks import PULL_OHM
from ilex_ager.device.vth import TEMP_MAX, TEMP_MIN
from ilex_ager.errors import CheckError, InputError, read_text, read_toml
from ilex_ager.kit.header import read_shipped
from ilex_ager.options import counted
from ilex_ager.outputs import (check_target, failure, keep, manifest_title, quote, quoted_list, staged,
                               writer)
from ilex_ager.report.aging import Conditions, Row, csv_text, report_text
from ilex_ager.spice import child_cpu, default_workers, ngspice

UNBUILT = ("re-characterisation is not built yet (step 4b); --netlists-only writes the aged netlists and the "
           "ageing report")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def check_options(years, temp, duty, probability):
    if not (math.isfinite(years) and years > 0):
        raise InputError(f"--years {years:g}: must be a finite number above 0")
    if duty is None and probability is None:
        raise InputError("give the stress as --duty D or --signal-probability P")
    if duty is not None and probability is not None:
        raise InputError("--duty and --signal-probability exclude each other; give one of them")
    for option, value in (("--duty", duty), ("--signal-probability", probability)):
        if value is not None and not 0 <= value <= 1:
            raise InputError(f"{option} {value:g}: must lie from 0 to 1")
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise InputError(f"--temp {temp:g}: the stress temperature must lie from {TEMP_MIN:g} to {TEMP_MAX:g} C")


def check_folders(fresh, out):
    target = out.resolve()
    source = fresh.resolve()
    if target == source or source in target.parents:
        raise InputError(f"{out}: is the fresh folder {fresh} or inside it; give another output folder")


def read_fresh(fresh):
    """Corner and listed cells of a char output folder."""
    if not fresh.is_dir():
        raise InputError(f"{fresh}: no such folder; give the output folder of a char run")
    where = fresh / "manifest.toml"
    if not where.is_file():
        raise InputError(f"{fresh}: holds no manifest.toml, so no char run wrote it")
    made_by = writer(fresh)
    if made_by != "char":
        wrote = (f"an ilex-ager {made_by} run wrote it" if made_by
                 else "its first line is not the title that char writes")
        raise InputError(f"{where}: not the manifest of a char run ({wrote}); give the output folder of a char run")
    manifest = read_toml(where, "manifest")

    # Kit, corner and cells
    expected = f"{kit.PDK_VARIANT}/{kit.LIBRARY}"
    if manifest.get("kit") != expected:
        raise InputError(f"{where}: kit {manifest.get('kit')!r}, age runs on {expected}")
    name = manifest.get("corner")
    if not isinstance(name, str) or not name:
        raise InputError(f"{where}: no corner")
    try:
        corner = kit.corner(name)
    except InputError as error:
        raise InputError(f"{where}: {error}") from None
    cells = manifest.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise InputError(f"{where}: no cells list of cell names")
    for position, cell in enumerate(cells):
        if cell in cells[:position]:
            raise InputError(f"{where}: cell {cell} is listed twice")
        if not kit.has_cell(cell):
            raise InputError(f"{where}: unknown cell {cell}, not in {kit.cell_spice().name}")
    return corner, cells


def read_netlists(fresh, cells):
    """Kit subcircuit of each cell, once its fresh netlist is found to be the one char writes."""
    subcircuits = {}
    for cell in cells:
        path = fresh / "netlists" / f"{cell}.sp"
        subcircuits[cell] = kit.read_subcircuit(cell)
        if read_text(path) != kit.write_subcircuit(subcircuits[cell]):
            raise InputError(f"{path}: not the fresh netlist of {cell} that char writes from the kit; "
                             f"run char again")
    return subcircuits


# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------

def device_rows(cell, subcircuit, cell_stress, model, temp, seconds, duty, probability, vdd):
    """Report row of every pMOS of one cell, in netlist order."""
    found = {device.device: device for device in cell_stress.devices}
    expected = [device.name for device in subcircuit.pmos()]
    if sorted(found) != sorted(expected):
        raise CheckError(f"{cell}: the stress analysis gives devices {', '.join(sorted(found)) or 'none'}, "
                         f"the netlist has pMOS {', '.join(sorted(expected)) or 'none'}")
    duties = stress_analysis.duties(cell_stress, duty=duty, probability=probability)
    rows = []
    for name in expected:
        device = found[name]
        device_duty = duties[name]
        vgs = device.vgs
        if vgs is not None and device_duty > 0:
            toxe = kit.device_toxe(device.model, device.width, device.length)
            try:
                shift = model.shift(vgs, temp, seconds, device_duty, toxe)
            except CheckError as error:
                raise CheckError(f"{cell} {name}: {error}") from None
        else:
            shift = nbti.Shift(0.0, 0.0, 0.0, 0.0)
        nbti.check_supply(shift, vdd, f"{cell} {name}")
        rows.append(Row(cell, name, device.gate, device_duty, vgs, shift))
    return rows


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def manifest_text(corner, fresh, model_path, years, temp, duty, probability, cells):
    stress = f"duty               = {duty!r}" if duty is not None else f"signal_probability = {probability!r}"
    lines = [
        manifest_title("age"),
        "",
        f'kit                = "{kit.PDK_VARIANT}/{kit.LIBRARY}"',
        f'corner             = "{corner.name}"',
        f'section            = "{corner.section}"',
        f"vdd                = {corner.vdd!r}",
        f"fresh              = {quote(str(fresh.resolve()))}",
        f"model              = {quote(str(Path(model_path).resolve()))}",
        f"years              = {float(years)!r}",
        f"temp               = {float(temp)!r}",
        stress,
        "netlists_only      = true",
        f"cells              = {quoted_list(cells)}",
        "written            = []",
    ]
    return "\n".join(lines) + "\n"


def write_outputs(folder, subcircuits, rows, conditions, manifest):
    shifts = {}
    for row in rows:
        shifts.setdefault(row.cell, {})[row.device] = row.shift.total
    try:
        (folder / "netlists").mkdir()
        for cell, subcircuit in subcircuits.items():
            (folder / "netlists" / f"{cell}.sp").write_text(kit.write_subcircuit(subcircuit, shifts.get(cell)))
        (folder / "aging.csv").write_text(csv_text(rows))
        (folder / "aging_report.md").write_text(report_text(rows, conditions))
        (folder / "manifest.toml").write_text(manifest)
    except OSError as error:
        raise CheckError(f"cannot write the run: {failure(error)}") from None


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def age(fresh_dir, model_path, years, temp, out_dir, duty=None, probability=None, netlists_only=False,
        workers=None):
    started = time.monotonic()
    cpu_before = child_cpu()
    fresh = Path(fresh_dir)
    out = Path(out_dir)

    # Refusals, before anything is simulated or written
    check_options(years, temp, duty, probability)
    check_folders(fresh, out)
    corner, cells = read_fresh(fresh)
    model = nbti.load(model_path)
    subcircuits = read_netlists(fresh, cells)
    check_target(out, "age")
    if not netlists_only:
        raise InputError(UNBUILT)
    ngspice()
    _, facts = read_shipped(kit.shipped_liberty(corner), cells)

    with staged(out, "age") as run:
        # A failed ngspice run names its folder, so the staging folder is kept with it
        try:
            analysed = stress_analysis.analyse(subcircuits, facts, corner.section, corner.vdd, temp,
                                               workers or default_workers(), root=run.folder / "runs")
        except CheckError as error:
            raise keep(run.folder, f"the stress analysis failed: {error}") from None
        rows = []
        for cell in cells:
            rows += device_rows(cell, subcircuits[cell], analysed[cell], model, temp, years * nbti.YEAR_S, duty,
                                probability, corner.vdd)
        held = tuple(f"{cell} {output}" for cell in cells for output in analysed[cell].held)
        conditions = Conditions(Path(model_path), years, temp, duty, probability, corner.name, corner.section,
                                corner.vdd, PULL_OHM, held)
        write_outputs(run.folder, subcircuits, rows, conditions,
                      manifest_text(corner, fresh, model_path, years, temp, duty, probability, cells))
        run.install()

    # Summary
    run.report_replaced()
    if rows:
        largest = max(rows, key=lambda row: row.shift.total)
        print(f"age: {counted(len(rows), 'pMOS', 'pMOS')} in {counted(len(cells), 'listed cell')}, largest "
              f"shift {largest.shift.total * 1e3:.3f} mV on {largest.cell} {largest.device}", file=sys.stderr)
    print(f"age: wrote {out / 'aging.csv'} and {out / 'aging_report.md'}", file=sys.stderr)
    print(f"age: wrote {out / 'manifest.toml'}, {counted(len(cells), 'aged netlist')} in {out / 'netlists'} "
          f"and the run folders in {out / 'runs'}; {time.monotonic() - started:.0f} s wall, "
          f"{child_cpu() - cpu_before:.1f} CPU-s of ngspice", file=sys.stderr)
    return 0
