# ==============================================================================
# test_pending_guard.py: CI guard on accuracy rows of the pending list
# ==============================================================================

import hashlib
import io
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ilex_ager.checks import pending

ROOT     = Path(__file__).parent.parent
PENDING  = ROOT / "signoff" / "pending"

EBUFN    = "sky130_fd_sc_hd__ebufn_4/tt_1v80_25C"
RISE     = f"{EBUFN}/delay/A-Z/rise"
FALL     = f"{EBUFN}/delay/A-Z/fall"
BETWEEN  = f"{EBUFN}/slew/TE_B-Z~neg/fall/between"
UNRUN    = f"{EBUFN}/slew/A-Z/rise"
UNPAIRED = f"{EBUFN}/delay/TE_B-Z~neg/rise"
CLKINV   = "sky130_fd_sc_hd__clkinv_8/tt_1v80_25C/delay/A-Y/rise"
ABSENT   = f"{EBUFN}/delay/A-Z/rise/between"

TOOL     = "tool: sign-off places the index as the external load; the own load check stands in"


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

def _report():
    names = [RISE, FALL, BETWEEN, UNRUN, UNPAIRED, CLKINV, f"{EBUFN}/capacitance/A"]
    items = [{"name": name, "status": "fail", "text": "outside 5% or 2 ps"} for name in names]
    return {"verdict": "SIGNOFF OPEN", "checks": {"arcs": {"status": "open", "items": items}}}


def _point(item, passed):
    return {"library": "libraries/tt_1v80_25C.lib", "corner": "tt_1v80_25C", "cell": "sky130_fd_sc_hd__ebufn_4",
            "output": "Z", "related_pin": "A", "timing_type": "combinational", "table": "cell_rise",
            "slew": 0.1, "load": 0.01, "external": 0.0079, "sta": 0.2, "ngspice": 0.2, "limit": 0.01,
            "passed": passed, "failure": "" if passed else "3.1 ps past the bound", "item": item}


def _load(report_bytes):
    items = {
        RISE:     {"passed": True, "ratio": 0.42, "failure": ""},
        BETWEEN:  {"passed": True, "ratio": 0.18, "failure": ""},
        FALL:     {"passed": False, "ratio": 1.55, "failure": "3.1 ps past the bound"},
        ABSENT:   {"passed": True, "ratio": 0.3, "failure": ""},
        UNPAIRED: {"passed": True, "ratio": 0.2, "failure": ""},
    }
    points = [_point(RISE, True), _point(BETWEEN, True), _point(FALL, False), _point(ABSENT, True)]
    return {"report_sha256": hashlib.sha256(report_bytes).hexdigest(), "points": points, "items": items}


@pytest.fixture
def run(tmp_path):
    """Write the pending rows, report.json and load JSON, then run the guard."""
    report_path, load_path = tmp_path / "report.json", tmp_path / "load.json"
    report_path.write_text(json.dumps(_report(), indent=1))
    load_path.write_text(json.dumps(_load(report_path.read_bytes())))

    def run(*rows, report=report_path, load=load_path):
        path = tmp_path / "pending"
        path.write_text("# open items\n" + "".join(f"{key}    {reason}\n" for key, reason in rows))
        out = io.StringIO()
        code = pending.guard(path, report, load, out=out)
        return code, out.getvalue().removeprefix(path.read_text()).splitlines()

    run.report, run.load = report_path, load_path
    return run


# ------------------------------------------------------------------------------
# Rows that stand
# ------------------------------------------------------------------------------

def current_items():
    """Items of the tool rows of the committed pending list."""
    rows = pending.read_rows(PENDING.read_text(), PENDING)
    return [row.key.removeprefix(pending.ARCS_PREFIX) for row in rows if row.key.startswith(pending.ARCS_PREFIX)]


def passed_evidence(folder, items):
    """report.json holding the items and a load JSON of that report in which each of them passed."""
    report = folder / "report.json"
    report.write_text(json.dumps({"checks": {"arcs": {"items": [{"name": item, "status": "fail"} for item in items]}}}))
    load = folder / "load.json"
    load.write_text(json.dumps({"report_sha256": hashlib.sha256(report.read_bytes()).hexdigest(),
                                "points": [_point(item, True) for item in items],
                                "items": {item: {"passed": True, "ratio": 0.1, "failure": None} for item in items}}))
    return report, load


def test_current_pending_list_holds_tool_rows_that_need_the_own_check():
    items = current_items()
    assert items and all(item.startswith(f"{EBUFN}/") for item in items)
    out = io.StringIO()
    assert pending.guard(PENDING, out=out) == 2
    verdicts = out.getvalue().removeprefix(PENDING.read_text()).splitlines()
    assert len(verdicts) == len(items) and all(": fail ilex:arcs:" in line and "cannot be judged" in line
                                               for line in verdicts)


def test_current_pending_list_passes_with_its_items_passed(tmp_path):
    report, load = passed_evidence(tmp_path, current_items())
    out = io.StringIO()
    assert pending.guard(PENDING, report, load, out=out) == 0
    assert out.getvalue().startswith(PENDING.read_text())


def test_current_pending_list_passes_from_the_command_line(tmp_path):
    report, load = passed_evidence(tmp_path, current_items())
    result = subprocess.run([sys.executable, "-m", "ilex_ager.checks.pending", str(PENDING),
                             "--report", str(report), "--load", str(load)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(PENDING.read_text())


def test_current_pending_list_fails_when_one_of_its_items_is_missing_from_the_own_check(tmp_path):
    items = current_items()
    report, load = passed_evidence(tmp_path, items)
    data = json.loads(load.read_text())
    del data["items"][items[-1]]
    load.write_text(json.dumps(data))
    out = io.StringIO()
    assert pending.guard(PENDING, report, load, out=out) == 1
    assert f"fail ilex:arcs:{items[-1]}: the own check did not run this item" in out.getvalue()


@pytest.mark.parametrize("item", [RISE, BETWEEN])
def test_tool_row_passed_in_own_check_stands(run, item):
    code, lines = run((f"ilex:arcs:{item}", TOOL))
    assert code == 0
    assert len(lines) == 1 and f": pass ilex:arcs:{item}: passed in the own check (ratio " in lines[0]


@pytest.mark.parametrize("key", ["ilex-ager:build:arcsine", "ilex-ager:reference-grid",
                                 "ilex-ager:accuracy-notes:clkinv_8", "ilex:liberty:arcs-table/present"])
def test_key_near_an_accuracy_field_is_no_accuracy_row(run, key, tmp_path):
    code, lines = run((key, "not characterised yet"), report=tmp_path / "none", load=tmp_path / "none")
    assert (code, lines) == (0, [])


def test_reason_after_tabs_still_starts_with_tool(tmp_path, run):
    path = tmp_path / "tabs"
    path.write_text(f"ilex:arcs:{RISE}\t \t{TOOL}\n")
    assert pending.guard(path, run.report, run.load, out=io.StringIO()) == 0


# ------------------------------------------------------------------------------
# Rows that fail CI
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, reason, why", [
    # Evidence of the own check
    (f"ilex:arcs:{CLKINV}", TOOL, "the own check did not run this item"),
    (f"ilex:arcs:{UNRUN}", TOOL, "the own check did not run this item"),
    (f"ilex:arcs:{FALL}", TOOL, "failed in the own check (3.1 ps past the bound)"),
    (f"ilex:arcs:{ABSENT}", TOOL, "sign-off's report has no arcs item of this name"),
    (f"ilex:arcs:{UNPAIRED}", TOOL, "the own check passed the item without a passed point of it"),

    # Reasons
    (f"ilex:arcs:{RISE}", "sign-off places the index as the external load", "does not start with 'tool:'"),
    (f"ilex:arcs:{RISE}", "tool sign-off places the index as the external load", "does not start with 'tool:'"),
    (f"ilex:arcs:{RISE}", "Tool: sign-off places the index as the external load", "does not start with 'tool:'"),
    (f"ilex:arcs:{RISE}", "| tool: sign-off places the index as the external load", "does not start with 'tool:'"),

    # Wildcards
    (f"ilex:arcs:{EBUFN.split('/')[0]}/*", TOOL, "wildcard"),
    (f"ilex*:arcs:{RISE}", TOOL, "wildcard"),
    (f"*:arcs:{RISE}", TOOL, "wildcard"),
    (f"ilex:arcs:{RISE.replace('rise', 'r*')}", TOOL, "wildcard"),

    # Keys that no tool row can have
    (f"ilex:reference:{EBUFN}", TOOL, "the reference median can never stand"),
    ("ilex:reference", TOOL, "the reference median can never stand"),
    ("ilex-ager:accuracy:ebufn_4/Z", TOOL, "the project's own accuracy rows can never stand"),
    ("ilex-ager:accuracy", TOOL, "the project's own accuracy rows can never stand"),
    ("ilex:arcs", TOOL, "only an ilex:arcs:ITEM row can stand"),
    (f"ilex-tt:arcs:{RISE}", TOOL, "only an ilex:arcs:ITEM row can stand"),
    (f"ilex-ager:arcs:{RISE}", TOOL, "only an ilex:arcs:ITEM row can stand"),

    # Item names
    (f"ilex:arcs:{EBUFN}/capacitance/A", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{EBUFN}/delay/A-Z", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{RISE}/between/1", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{RISE}/bend", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{RISE}/bend1/between", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{EBUFN}/delay/TE_B-Z~both/rise", TOOL, "not the name of one delay or slew item"),
    (f"ilex:arcs:{EBUFN}/delays/A-Z/rise", TOOL, "not the name of one delay or slew item"),
    ("ilex:arcs:", TOOL, "not the name of one delay or slew item"),
])
def test_accuracy_row_without_leave_fails(run, key, reason, why):
    code, lines = run((key, reason))
    assert code == 1
    assert len(lines) == 1 and f": fail {key}: " in lines[0] and why in lines[0]


def test_load_json_of_another_report_fails(run):
    run.report.write_text(run.report.read_text() + "\n")
    code, lines = run((f"ilex:arcs:{RISE}", TOOL))
    assert code == 1 and "another sign-off run" in lines[0]


def test_load_json_that_read_no_report_fails(run):
    load = json.loads(run.load.read_text())
    run.load.write_text(json.dumps(load | {"report_sha256": None}))
    code, lines = run((f"ilex:arcs:{RISE}", TOOL))
    assert code == 1 and "read no sign-off report" in lines[0]


# ------------------------------------------------------------------------------
# Several rows, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [
    [(f"ilex:arcs:{RISE}", TOOL), (f"ilex:arcs:{FALL}", TOOL)],
    [(f"ilex:arcs:{RISE}", TOOL), (f"ilex:arcs:{RISE}", "sign-off places the index as the external load")],
    [(f"ilex:arcs:{RISE}", TOOL), ("ilex:reference", TOOL)],
])
@pytest.mark.parametrize("order", [1, -1])
def test_one_failing_row_fails_in_either_order(run, rows, order):
    code, lines = run(*rows[::order])
    assert code == 1
    assert [line.split(": ")[1].split()[0] for line in lines] == ["pass", "fail"][::order]


@pytest.mark.parametrize("order", [1, -1])
def test_two_passed_tool_rows_stand_in_either_order(run, order):
    code, lines = run(*[(f"ilex:arcs:{RISE}", TOOL), (f"ilex:arcs:{BETWEEN}", TOOL)][::order])
    assert code == 0 and len(lines) == 2


# ------------------------------------------------------------------------------
# Missing or garbled report and load JSON
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("which, text", [
    ("load", None),
    ("load", "{"),
    ("load", "[]"),
    ("load", '{"report_sha256": null, "points": []}'),
    ("load", '{"report_sha256": 7, "points": [], "items": {}}'),
    ("load", f'{{"report_sha256": null, "points": [], "items": {{"{RISE}": {{"passed": "true"}}}}}}'),
    ("load", '{"report_sha256": null, "points": [{"item": null}], "items": {}}'),
    ("report", None),
    ("report", "not json"),
    ("report", '{"checks": []}'),
    ("report", '{"checks": {"arcs": {"items": [{"status": "fail"}]}}}'),
])
def test_missing_or_garbled_evidence_fails_when_a_tool_row_stands(run, which, text):
    path = run.load if which == "load" else run.report
    path.unlink() if text is None else path.write_text(text)
    code, lines = run((f"ilex:arcs:{RISE}", TOOL))
    assert code == 2
    assert len(lines) == 1 and ": fail " in lines[0] and "cannot be judged" in lines[0]


@pytest.mark.parametrize("which", ["report", "load"])
def test_evidence_not_given_fails_when_a_tool_row_stands(run, which):
    given = {"report": run.report, "load": run.load} | {which: None}
    code, lines = run((f"ilex:arcs:{RISE}", TOOL), **given)
    assert code == 2 and "must be given" in lines[0]


def test_non_utf8_load_json_fails(run):
    run.load.write_bytes(b'{"items": "\xff"}')
    code, _ = run((f"ilex:arcs:{RISE}", TOOL))
    assert code == 2


def test_rows_failing_by_text_need_no_evidence(run, tmp_path):
    code, lines = run((f"ilex:arcs:{RISE}", "no tool prefix here"), report=tmp_path / "none", load=None)
    assert code == 1 and "does not start with 'tool:'" in lines[0]


# ------------------------------------------------------------------------------
# Garbled pending list
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("content", [
    b"ilex-ager:build:hci\n",
    b"# open items\nilex-ager:build:hci   \t \n",
    b"ilex-ager:build:hci    HCI beside NBTI \xe9\n",
])
def test_garbled_pending_list_is_bad_input(tmp_path, capsys, content):
    path = tmp_path / "pending"
    path.write_bytes(content)
    assert pending.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("pending: ")


def test_missing_pending_list_is_bad_input(tmp_path, capsys):
    assert pending.main([str(tmp_path / "pending")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_list_is_printed_as_it_stands_before_the_verdicts(run, tmp_path):
    path = tmp_path / "unterminated"
    path.write_text(f"# open items\n\n  ilex:arcs:{RISE}   {TOOL}")
    out = io.StringIO()
    assert pending.guard(path, run.report, run.load, out=out) == 0
    assert out.getvalue().startswith(path.read_text() + "\n")
    assert out.getvalue().endswith(f"{path}:3: pass ilex:arcs:{RISE}: passed in the own check (ratio 0.420)\n")


@pytest.mark.parametrize("item", [f"{RISE}/bend1", f"{EBUFN}/slew/TE_B-Z~neg/fall/bend3"])
def test_bend_item_is_a_delay_or_slew_item_name(item):
    assert pending.rule_failure(pending.Row(1, f"ilex:arcs:{item}", TOOL)) is None
