# ==============================================================================
# pending.py: CI guard on accuracy rows of the pending list
# ==============================================================================

import hashlib
import json
import re
import sys
from pathlib import Path
from typing import NamedTuple

from ilex_ager.errors import InputError, read_text
from ilex_ager.options import ArgumentError, Parser, parsed

ACCURACY_FIELDS = ("arcs", "reference", "accuracy")
TOOL_PREFIX     = "tool:"
ARCS_PREFIX     = "ilex:arcs:"

# CELL/CORNER/(delay|slew)/PIN-OUTPUT[~pos|~neg]/(rise|fall)[/between|/bendN]
_NAME = r"[^/:*\s~-]+"
ITEM  = re.compile(rf"{_NAME}/{_NAME}/(delay|slew)/{_NAME}-{_NAME}(~pos|~neg)?/(rise|fall)(/between|/bend[1-9])?")


class Row(NamedTuple):
    line: int
    key: str
    reason: str


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def read_rows(text, where):
    """Rows of the list, split as sign-off splits them: the first word, then the reason."""
    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise InputError(f"{where}:{number}: {words[0]} has no reason")
        rows.append(Row(number, words[0], words[1].strip()))
    return rows


def is_accuracy(key):
    return any(field in ACCURACY_FIELDS for field in key.split(":"))


def rule_failure(row):
    """Why the row can't stand by its text alone, or None when only the own check can tell."""
    fields = row.key.split(":")
    if "accuracy" in fields:
        return "the project's own accuracy rows can never stand"
    if "reference" in fields:
        return "the reference median can never stand"
    if "*" in row.key:
        return "the key holds a wildcard (*), so it covers more than one checked item"
    if not row.key.startswith(ARCS_PREFIX):
        return f"only an {ARCS_PREFIX}ITEM row can stand"
    if not row.reason.startswith(TOOL_PREFIX):
        return f"its reason does not start with '{TOOL_PREFIX}'"
    if not ITEM.fullmatch(row.key.removeprefix(ARCS_PREFIX)):
        return "its item is not the name of one delay or slew item"
    return None


# ------------------------------------------------------------------------------
# Sign-off report and own check result
# ------------------------------------------------------------------------------

def _read_json(path, what, option):
    if path is None:
        raise InputError(f"a tool row stands, so {option} must be given")
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise InputError(f"{what} {path}: no such file") from None
    except OSError as error:
        raise InputError(f"{what} {path}: cannot read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError(f"{what} {path}: byte {error.start} is not UTF-8 text") from None
    try:
        return data, json.loads(text)
    except ValueError as error:
        raise InputError(f"{what} {path}: not JSON ({error})") from None


def _require(condition, what, path, text):
    if not condition:
        raise InputError(f"{what} {path}: {text}")


class Evidence:
    """report.json of the sign-off run beside the own check's load JSON."""

    def __init__(self, report_path, load_path):
        data, report = _read_json(report_path, "sign-off report", "--report")
        self.report_sha256 = hashlib.sha256(data).hexdigest()
        self.arcs = self._arcs(report, report_path)
        _, load = _read_json(load_path, "own check result", "--load")
        self.load_sha256, self.items, self.points = self._load(load, load_path)

    @staticmethod
    def _arcs(report, path):
        what = "sign-off report"
        _require(isinstance(report, dict) and isinstance(report.get("checks"), dict), what, path, "no checks")
        arcs = report["checks"].get("arcs")
        if arcs is None:
            return set()
        items = arcs.get("items") if isinstance(arcs, dict) else None
        _require(isinstance(items, list), what, path, "the arcs check has no list of items")
        _require(all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in items),
                 what, path, "an arcs item has no name")
        return {item["name"] for item in items}

    @staticmethod
    def _load(load, path):
        what = "own check result"
        _require(isinstance(load, dict), what, path, "not a JSON object")
        _require("report_sha256" in load and isinstance(load["report_sha256"], (str, type(None))),
                 what, path, "report_sha256 is missing or not a string or null")
        items, points = load.get("items"), load.get("points")
        _require(isinstance(items, dict), what, path, "items is missing or not an object")
        _require(isinstance(points, list), what, path, "points is missing or not a list")
        for name, entry in items.items():
            _require(isinstance(entry, dict) and isinstance(entry.get("passed"), bool),
                     what, path, f"item {name} has no true or false passed")
            _require(isinstance(entry.get("failure"), (str, type(None))),
                     what, path, f"item {name} has a failure that is not text")
        for point in points:
            _require(isinstance(point, dict) and isinstance(point.get("passed"), bool),
                     what, path, "a point has no true or false passed")
        return load["report_sha256"], items, points

    def failure(self, item):
        """Why the own check does not clear the item, or None when it does."""
        if self.load_sha256 is None:
            return "the own check read no sign-off report"
        if self.load_sha256 != self.report_sha256:
            return "the own check result comes from another sign-off run (report_sha256 differs)"
        if item not in self.arcs:
            return "sign-off's report has no arcs item of this name"
        if item not in self.items:
            return "the own check did not run this item"
        if self.items[item]["passed"] is not True:
            return f"failed in the own check ({self.items[item].get('failure') or 'no failure given'})"

        # The summary must agree with the points it was drawn from.
        points = [point for point in self.points if point.get("item") == item]
        if not points or not all(point["passed"] is True for point in points):
            return "the own check passed the item without a passed point of it"
        return None

    def ratio(self, item):
        ratio = self.items[item].get("ratio")
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
            return "no ratio"
        return f"ratio {ratio:.3f}"


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def judge(rows, report_path=None, load_path=None):
    """Verdict lines of the accuracy rows, the exit code, and why the evidence could not be read.

    The report and the load JSON are read only when a row passes its text rules,
    so the guard can run before sign-off has made them.
    """
    accuracy = [(row, rule_failure(row)) for row in rows if is_accuracy(row.key)]
    evidence, trouble = None, None
    if any(failure is None for _, failure in accuracy):
        try:
            evidence = Evidence(report_path, load_path)
        except InputError as error:
            trouble = str(error)

    lines, failed = [], False
    for row, failure in accuracy:
        item = row.key.removeprefix(ARCS_PREFIX)
        if failure is None:
            failure = f"cannot be judged, {trouble}" if trouble else evidence.failure(item)
        if failure is None:
            lines.append((row, "pass", f"passed in the own check ({evidence.ratio(item)})"))
        else:
            lines.append((row, "fail", failure))
            failed = True
    return lines, 2 if trouble else 1 if failed else 0, trouble


def guard(pending, report_path=None, load_path=None, out=None):
    out = out or sys.stdout
    text = read_text(pending)
    rows = read_rows(text, pending)
    lines, code, trouble = judge(rows, report_path, load_path)
    if trouble:
        print(f"pending: {trouble}", file=sys.stderr)

    out.write(text if not text or text.endswith("\n") else text + "\n")
    for row, verdict, why in lines:
        print(f"{pending}:{row.line}: {verdict} {row.key}: {why}", file=out)
    return code


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = Parser(
        prog="python -m ilex_ager.checks.pending",
        description="Fail CI when an accuracy row stands on the pending list without leave.")
    parser.add_argument("pending", metavar="PENDING", help="the pending list, signoff/pending")
    parser.add_argument("--report", metavar="JSON", help="report.json of the sign-off run")
    parser.add_argument("--load", metavar="JSON", help="result of python -m ilex_ager.checks.load on that report")
    return parser


def main(argv=None):
    arguments = parsed(_parser(), argv)
    if arguments is None:
        return ArgumentError.exit_code
    try:
        return guard(arguments.pending, arguments.report, arguments.load)
    except InputError as error:
        print(f"pending: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())
