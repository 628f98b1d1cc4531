# ==============================================================================
# test_load_check.py: three-state tables through OpenSTA against ngspice
# ==============================================================================

import hashlib
import json
import math
import sys
from pathlib import Path

import pytest

from ilex_ager import kit
from ilex_ager.checks import load
from ilex_ager.errors import CheckError, InputError
from ilex_ager.liberty.parser import parse_library
from ilex_ager.liberty.writer import write_file
from ilex_ager.spice import Outcome

CASES          = Path(__file__).parent / "cases" / "checks"
DOUBLE_COUNTED = CASES / "ebufn_4_double_counted.lib"
INVERTER       = CASES / "clkinv_8.lib"
CELL           = "sky130_fd_sc_hd__ebufn_4"
CORNER         = load.Corner("tt_1v80_25C", "tt", 1.8, 25.0)

# Written capacitance of Z and the first load index above it in the 322d6b0 library, pF
OWN            = 0.006180889
FIRST_ABOVE    = 0.00658256

LIMITS = """kind = "models"
kit  = "{kit}"

[[corner]]
name    = "tt_1v80_25C"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "tt_1v80_25C_aged"
process = "tt"
vdd     = 1.8
temp    = 25
"""

CONFIGURATION = """include = "limits.toml"

[[corner]]
name = "tt_1v80_25C"
lib  = ["{lib}"]

[library]
netlist = "netlists/{{corner}}/{{cell}}.sp"
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / f"{CELL}.sp"
    path.write_text(kit.write_subcircuit(kit.read_subcircuit(CELL)))
    return path


def target(library, netlist_path):
    return load.Target(CORNER, Path(library), str(netlist_path))


def project(root, library, kit_name="sky130hd", pending="", report=None):
    """A sign-off configuration, limits and pending list in root, for the command."""
    (root / "limits.toml").write_text(LIMITS.format(kit=kit_name))
    (root / "ilex.toml").write_text(CONFIGURATION.format(lib=library))
    (root / "pending").write_text(pending)
    if report is not None:
        (root / "report.json").write_text(json.dumps(report))
    return root


def arc_of(library, related_pin):
    found = [arc for arc in load.read_library(library).arcs if arc.related_pin == related_pin]
    assert len(found) == 1
    return found[0]


# ------------------------------------------------------------------------------
# Bound and side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sta, spice, passed", [
    (104.9, 100.0, True), (105.1, 100.0, False),
    (95.1, 100.0, True), (94.9, 100.0, False),
])
def test_bound_is_five_percent_of_the_ngspice_value(sta, spice, passed):
    assert load.verdict(sta * 1e-12, spice * 1e-12).passed is passed


@pytest.mark.parametrize("sta, spice, passed", [
    (21.9, 20.0, True), (22.1, 20.0, False),
    (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_bound_is_two_ps_below_forty_ps(sta, spice, passed):
    result = load.verdict(sta * 1e-12, spice * 1e-12)
    assert result.limit == load.FLOOR
    assert result.passed is passed


def test_value_that_is_not_a_number_misses():
    assert not load.verdict(math.nan, 20e-12).passed
    assert not load.verdict(20e-12, math.inf).passed


def test_slowest_state_is_taken_in_either_order():
    assert load.slowest({"A=0": 0.12, "A=1": 0.15}) == (0.15, "A=1")
    assert load.slowest({"A=1": 0.15, "A=0": 0.12}) == (0.15, "A=1")


def test_state_that_failed_fails_the_point_rather_than_leaving_the_other():
    with pytest.raises(CheckError, match="A=1"):
        load.slowest({"A=0": 0.12, "A=1": "ngspice exited 1"})
    with pytest.raises(CheckError):
        load.slowest({})


def test_side_states_follow_the_functions(netlist):
    library = target(DOUBLE_COUNTED, netlist)
    data = arc_of(library, "A")
    enable = arc_of(library, "TE_B")
    assert load.side_states(data, "rise") == [{"TE_B": False}]
    assert load.side_states(enable, "rise") == [{"A": True}]
    assert load.side_states(enable, "fall") == [{"A": False}]
    assert enable.input_edge("rise") == enable.input_edge("fall") == "fall"


def fake_outcomes(by_state, folder):
    """run_jobs that gives each deck the delay, transition and level of its side state."""

    def run_jobs(jobs, root, workers):
        outcomes = {}
        for job in jobs:
            text = by_state[job.name.rsplit("_", 1)[1]]
            outcomes[job.name] = Outcome(job.name, folder, 0, text)
        return outcomes

    return run_jobs


def two_state_decks(arc, points, order):
    places = list(dict.fromkeys((point.slew, point.external) for point in points))
    return [load.Deck(arc, "rise", {"X": level}, places, f"{position:03d}_deck_X{int(level)}")
            for position, level in enumerate(order)]


@pytest.mark.parametrize("order", [(False, True), (True, False)])
def test_delay_and_transition_each_take_their_slowest_state(netlist, tmp_path, monkeypatch, order):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    points = [load.point_at(arc, table, 0.0531329, 0.0156857) for table in ("cell_rise", "rise_transition")]
    monkeypatch.setattr(load, "run_jobs", fake_outcomes({
        "X0": "delay 0 = 1.2e-10\ntransition 0 = 4e-11\nlevel 0 = 1.8\n",
        "X1": "delay 0 = 1.1e-10\ntransition 0 = 5e-11\nlevel 0 = 1.79\n"}, tmp_path))
    load.run_decks(two_state_decks(arc, points, order), points, tmp_path, 1)
    delay, transition = points
    assert (delay.ngspice, delay.state) == (pytest.approx(0.12), "X=0")
    assert (transition.ngspice, transition.state) == (pytest.approx(0.05), "X=1")


# ------------------------------------------------------------------------------
# Fixed points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis, expected", [
    ([1.0, 2.0, 3.0, 4.0], 2.5), ([1.0, 2.0, 4.0], 3.0), ([1.0, 3.0], 2.0), ([2.0, 4.0, 8.0, 16.0, 32.0], 12.0),
])
def test_between_point_is_the_centre_of_the_middle_interval(axis, expected):
    assert load.between(axis) == expected


def test_points_of_a_small_table(netlist):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    table = load.Table("cell_rise", [0.01, 0.1, 1.0], [0.007, 0.01, 0.05, 0.2])
    places = [(point.slew, point.load) for point in load.table_points(arc, table)]
    assert places[:-1] == [(0.01, 0.007), (0.01, 0.01), (0.01, 0.05), (0.01, 0.2), (0.1, 0.007), (1.0, 0.007)]
    assert places[-1] == pytest.approx((0.55, 0.03))


def test_points_place_the_index_less_the_written_capacitance(netlist):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    assert arc.own == OWN
    point = load.point_at(arc, "cell_rise", 0.02, 0.006680889)
    assert point.external == pytest.approx(0.0005)
    assert not point.failure


def test_point_at_or_below_the_written_capacitance_fails(netlist):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    for index in (OWN, 0.0057039):
        assert "not above 0" in load.point_at(arc, "cell_rise", 0.01, index).failure


# ------------------------------------------------------------------------------
# Sign-off items
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, slew, capacitance", [
    ("the table gives 111.9 ps at slew 53.13 ps (a straight ramp), load 7.794 fF; ngspice 111.9 ps",
     53.13e-12, 7.794e-15),
    ("the table gives 1.2 ns at slew 1.5 ns (a straight ramp), load 0.2249 pF; ngspice 1.2 ns", 1.5e-9,
     0.2249e-12),
    ("the table gives 900.5 ps at slew 10 ps (a straight ramp), load 1382 fF; ngspice 902.1 ps", 10e-12,
     1382e-15),
    ("the table gives 152.3 ps at slew 282.3 ps (a straight ramp), load 6.583 fF, Z starting at 0 V; "
     "ngspice 149.3 ps", 282.3e-12, 6.583e-15),
])
def test_item_text_gives_its_point(text, slew, capacitance):
    found = load.item_point(text)
    assert found == (pytest.approx(slew), pytest.approx(capacitance))


@pytest.mark.parametrize("text", [
    "capacitance is 2.053 fF; charge over swing in ngspice is 2.054 to 2.056 fF",
    "the table gives 111.9 ps at slew 53.13 ms, load 7.794 fF",
    "",
    None,
])
def test_item_text_without_a_point_fails(text):
    with pytest.raises(CheckError):
        load.item_point(text)


def test_wildcard_tool_row_fails_and_other_rows_are_not_taken(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "# rows\n"
        f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/*   tool: every delay\n"
        f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/rise   tool: one delay\n"
        f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/fall   a reason that is not a tool row\n"
        "ilex-ager:tool:signoff-disable-sense   tool: the project's own row\n"
        "ilex:liberty:tt_1v80_25C/opensta   tool: another check\n"
        "ilex:arcs   tool: the whole check\n")
    items, failures = load.requested_items(load.tool_rows(pending), "ilex")
    assert items == [f"{CELL}/tt_1v80_25C/delay/A-Z/rise"]
    assert sorted(failures) == ["ilex:arcs", f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/*"]


def test_items_that_are_not_three_state_delay_or_slew_items_fail(netlist):
    targets = [target(DOUBLE_COUNTED, netlist), target(INVERTER, netlist)]
    text = "the table gives 111.9 ps at slew 53.13 ps (a straight ramp), load 7.794 fF; ngspice 111.9 ps"
    items = {"sky130_fd_sc_hd__clkinv_8/tt_1v80_25C/delay/A-Y/rise": text,
             f"{CELL}/tt_1v80_25C/capacitance/A": "capacitance is 2.053 fF",
             f"{CELL}/tt_1v80_25C/delay/TE_B-Z~pos/rise": text,
             f"{CELL}/tt_1v80_25C/delay/A-Z/rise": "the table gives 111.9 ps",
             f"{CELL}/tt_1v80_25C/delay/A-Z/fall": CheckError("report.json has no arcs item of this name"),
             f"{CELL}/ff_1v95_n40C/delay/A-Z/rise": text}
    points, failures = load.plan(targets, items)
    assert sorted(failures) == sorted(items)
    assert "not a three-state output" in failures["sky130_fd_sc_hd__clkinv_8/tt_1v80_25C/delay/A-Y/rise"]
    assert "delay or slew item" in failures[f"{CELL}/tt_1v80_25C/capacitance/A"]
    assert "0 combinational or three_state_enable groups" in failures[f"{CELL}/tt_1v80_25C/delay/TE_B-Z~pos/rise"]
    assert not any(point.item for point in points)
    verdicts = load.summarise_items(points, failures)
    assert not any(entry["passed"] for entry in verdicts.values())


def test_bend_item_is_placed_like_a_grid_item(netlist):
    name = f"{CELL}/tt_1v80_25C/delay/A-Z/rise/bend2"
    text = "the table gives 111.9 ps at slew 53.13 ps (a straight ramp), load 7.794 fF; ngspice 111.9 ps"
    points, failures = load.plan([target(DOUBLE_COUNTED, netlist)], {name: text})
    assert not failures
    (point,) = [point for point in points if point.item == name]
    assert (point.related_pin, point.table) == ("A", "cell_rise")
    assert point.external == pytest.approx(0.007794 - OWN)


def test_item_point_is_placed_at_its_load_less_the_written_capacitance(netlist):
    name = f"{CELL}/tt_1v80_25C/slew/TE_B-Z~neg/rise/between"
    text = ("the table gives 94.62 ps at slew 38.09 ps (a straight ramp), load 14.02 fF, Z starting at 0 V; "
            "ngspice 94.69 ps")
    points, failures = load.plan([target(DOUBLE_COUNTED, netlist)], {name: text})
    assert not failures
    found = [point for point in points if point.item == name]
    assert len(found) == 1
    point = found[0]
    assert (point.timing_type, point.table) == ("three_state_enable", "rise_transition")
    assert point.slew == pytest.approx(0.03809)
    assert point.external == pytest.approx(0.01402 - OWN)


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------

REPORT = """Library: ilex_sky130_fd_sc_hd__tt_1v80_25C_fresh
Cell: sky130_fd_sc_hd__ebufn_4
Arc sense: positive_unate
Arc type: combinational
A ^ -> Z ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.020000
|       total_output_net_capacitance = 0.006681
|        0.006583     0.007794
v      --------------------
0.010000 | 0.090748     0.096073
0.023051 | 0.095576     0.100897
Table value = 0.094879
PVT scale factor = 1.000000
Delay = 0.094879

------- input_net_transition = 0.020000
|       total_output_net_capacitance = 0.006681
|        0.006583     0.007794
v      --------------------
0.010000 | 0.054529     0.061072
0.023051 | 0.054502     0.061075
Table value = 0.055041
PVT scale factor = 1.000000
Slew = 0.055041
Driver waveform slew = 0.055041

.............................................
"""


@pytest.fixture
def point_at_half_ff(netlist):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    return lambda table: load.point_at(arc, table, 0.02, 0.0005 + OWN)


def test_opensta_block_gives_delay_and_slew(point_at_half_ff):
    assert load.read_dcalc(point_at_half_ff("cell_rise"), REPORT) == 0.094879
    assert load.read_dcalc(point_at_half_ff("rise_transition"), REPORT) == 0.055041


@pytest.mark.parametrize("table, old, new", [
    ("cell_rise", "Delay = 0.094879", "Delay = -"),
    ("cell_rise", "Delay = 0.094879", ""),
    ("rise_transition", "Slew = 0.055041", "Slew = nan"),
    ("cell_rise", "A ^ -> Z ^", "A v -> Z v"),
    ("cell_rise", "Arc type: combinational", "Arc type: tristate enable"),
    ("cell_fall", "", ""),
])
def test_unparsed_opensta_block_fails(point_at_half_ff, table, old, new):
    with pytest.raises(CheckError):
        load.read_dcalc(point_at_half_ff(table), REPORT.replace(old, new) if old else REPORT)


def test_opensta_net_load_without_the_written_capacitance_fails(point_at_half_ff):
    text = REPORT.replace("total_output_net_capacitance = 0.006681", "total_output_net_capacitance = 0.000500")
    with pytest.raises(CheckError, match="written capacitance"):
        load.read_dcalc(point_at_half_ff("cell_rise"), text)


def test_opensta_that_prints_no_report_fails_every_point(point_at_half_ff, tmp_path, monkeypatch):
    script = tmp_path / "sta"
    script.write_text(f"#!{sys.executable}\nprint('ilex-point 0')\nprint('Error: nothing to report')\n")
    script.chmod(0o755)
    monkeypatch.setattr(load, "sta", lambda: str(script))
    points = [point_at_half_ff("cell_rise"), point_at_half_ff("fall_transition")]
    load.run_sta(points[0].arc.target, points, tmp_path / "sta_0")
    assert all(point.sta is None for point in points)
    assert "printed 0" in points[0].failure
    assert "no report" in points[1].failure


# ------------------------------------------------------------------------------
# ngspice results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("results, message", [
    ("delay 0 = \ntransition 0 = 4e-11\nlevel 0 = 1.8\n", "no single value"),
    ("delay 0 = 1.2e-10\ntransition 0 = 4e-11\n", "missing"),
    ("delay 0 = 1.2e-10\ntransition 0 = 4e-11\nlevel 0 = 1.7\n", "not within 2 %"),
])
def test_unparsed_or_unsettled_ngspice_result_fails(netlist, tmp_path, monkeypatch, results, message):
    arc = arc_of(target(DOUBLE_COUNTED, netlist), "A")
    points = [load.point_at(arc, table, 0.0531329, 0.0156857) for table in ("cell_rise", "rise_transition")]
    monkeypatch.setattr(load, "run_jobs", fake_outcomes({"X0": results}, tmp_path))
    load.run_decks(two_state_decks(arc, points, (False,)), points, tmp_path, 1)
    for point in points:
        point.sta = 0.1
        point.judge()
        assert point.ngspice is None and not point.passed
        assert message in point.failure


def test_missing_netlist_is_bad_input(tmp_path):
    arc = arc_of(target(DOUBLE_COUNTED, tmp_path / "none" / "{cell}.sp"), "A")
    points = [load.point_at(arc, "cell_rise", 0.0531329, 0.0156857)]
    with pytest.raises(InputError, match="netlist not found"):
        load.run_decks(load.plan_decks(points), points, tmp_path, 1)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run_command(root, monkeypatch, *options):
    monkeypatch.chdir(root)
    code = load.main(["ilex.toml", "--pending", "pending", "--jobs", "1", "-o", "load.json", *options])
    return code, json.loads((root / "load.json").read_text())


def test_missing_library_is_bad_input(tmp_path, monkeypatch, capsys):
    code, result = run_command(project(tmp_path, "libraries/none.lib"), monkeypatch)
    assert code == 2
    assert [point["passed"] for point in result["points"]] == [False]
    assert "no such file" in result["points"][0]["failure"]
    assert "corner tt_1v80_25C_aged has no lib" in capsys.readouterr().out


def test_garbled_library_is_bad_input(tmp_path, monkeypatch):
    text = DOUBLE_COUNTED.read_text()
    (tmp_path / "garbled.lib").write_text(text[:len(text) // 2])
    code, result = run_command(project(tmp_path, "garbled.lib"), monkeypatch)
    assert code == 2
    assert result["points"] and not any(point["passed"] for point in result["points"])


def test_configuration_of_another_kit_is_bad_input(tmp_path, monkeypatch):
    code, result = run_command(project(tmp_path, str(DOUBLE_COUNTED), kit_name="nokit"), monkeypatch)
    assert code == 2
    assert "nokit" in result["error"]


@pytest.mark.parametrize("where, text, key", [
    ("ilex.toml", '\n[spice]\noptions = "gmin=1e-9"\n', "[spice]"),
    ("ilex.toml", '\n[[cell]]\nname = "sky130_fd_sc_hd__ebufn_4"\nnetlist = "aged/{corner}/{cell}.sp"\n',
     "cell.netlist"),
    ("ilex.toml", '\n[models]\nwaveform = [[0, 0], [1, 0.7], [3, 1]]\n', "models.waveform"),
    ("limits.toml", 'params = "mc=1"\n', "corner.params"),
])
def test_configuration_that_sign_off_simulates_otherwise_is_bad_input(tmp_path, monkeypatch, where, text, key):
    project(tmp_path, str(DOUBLE_COUNTED))
    with open(tmp_path / where, "a") as handle:
        handle.write(text)
    code, result = run_command(tmp_path, monkeypatch)
    assert code == 2
    assert key in result["error"] and "the load check does not model it" in result["error"]


def test_library_keys_that_change_nothing_simulated_are_taken(tmp_path, monkeypatch):
    project(tmp_path, "a.lib")
    with open(tmp_path / "ilex.toml", "a") as handle:
        handle.write('cells = ["sky130_fd_sc_hd__ebufn_4"]\n')
    monkeypatch.chdir(tmp_path)
    name, targets, skipped = load.read_configuration("ilex.toml")
    assert name == "ilex" and len(targets) == 1 and skipped == ["tt_1v80_25C_aged"]


def test_corners_merge_by_name_and_one_without_lib_is_skipped(tmp_path, monkeypatch):
    project(tmp_path, "a.lib")
    monkeypatch.chdir(tmp_path)
    name, targets, skipped = load.read_configuration(tmp_path / "ilex.toml")
    assert name == "ilex"
    assert skipped == ["tt_1v80_25C_aged"]
    assert targets == [load.Target(CORNER, Path("a.lib"), "netlists/{corner}/{cell}.sp")]
    assert targets[0].netlist_for(CELL) == Path(f"netlists/tt_1v80_25C/{CELL}.sp")


def test_command_fails_items_it_cannot_judge_and_records_the_report(tmp_path, monkeypatch):
    inverter = "sky130_fd_sc_hd__clkinv_8/tt_1v80_25C/delay/A-Y/rise"
    report = {"name": "ilex", "checks": {"arcs": {"items": [
        {"name": inverter, "status": "pass",
         "text": "the table gives 117.3 ps at slew 863.1 ps (a straight ramp), load 1.873 fF; ngspice 117.4 ps"}]}}}
    pending = (f"ilex:arcs:{inverter}   tool: an inverter item\n"
               f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/rise   tool: not in the report\n"
               f"ilex:arcs:{CELL}/*   tool: every item\n")
    root = project(tmp_path, str(INVERTER), pending=pending, report=report)
    code, result = run_command(root, monkeypatch, "--report", "report.json")
    assert code == 1
    assert result["report_sha256"] == hashlib.sha256((root / "report.json").read_bytes()).hexdigest()
    assert sorted(result["items"]) == sorted([inverter, f"{CELL}/tt_1v80_25C/delay/A-Z/rise", f"ilex:arcs:{CELL}/*"])
    assert not any(entry["passed"] for entry in result["items"].values())
    assert "not a three-state output" in result["items"][inverter]["failure"]


def test_tool_rows_without_a_report_fail(tmp_path, monkeypatch):
    pending = f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/rise   tool: a row\n"
    code, result = run_command(project(tmp_path, str(INVERTER), pending=pending), monkeypatch,
                               "--report", "none.json")
    assert code == 1
    assert result["report_sha256"] is None
    assert not result["items"][f"{CELL}/tt_1v80_25C/delay/A-Z/rise"]["passed"]


# ------------------------------------------------------------------------------
# Libraries through OpenSTA and ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def double_counted(netlist, tmp_path_factory):
    runs = tmp_path_factory.mktemp("double_counted")
    return load.check([target(DOUBLE_COUNTED, netlist)], workers=2, runs=runs)


def test_double_counted_library_fails(double_counted):
    """The 322d6b0 library fails: its smallest-load column lies at or below the written capacitance of Z,
    and at small loads OpenSTA reads every table about one Z capacitance too slow."""
    assert double_counted.exit_code() == 1
    points = double_counted.points
    assert len(points) == 164 and not any(point.bad_input for point in points)

    # Load index below the written capacitance: the smallest-load column and two row points of each table
    below = [point for point in points if point.load < OWN]
    assert len(below) == 4 * 9 + 4 * 11
    assert all("not above 0" in point.failure and point.sta is None for point in below)

    # First load above it, smallest slew: every table slow by more than its bound
    first = [point for point in points if point.load == FIRST_ABOVE and point.slew == 0.01]
    assert len(first) == 8
    for point in first:
        assert point.failure == "outside the bound"
        assert point.verdict.difference > point.verdict.limit

    # A to Z rise at 0.01 ns, 0.40 fF: the table holds the delay at 6.58 fF more
    rise = next(point for point in first if point.related_pin == "A" and point.table == "cell_rise")
    assert 25 < rise.verdict.difference * 1e12 < 33


def test_double_counted_library_has_no_table_that_passes(double_counted):
    tables = {}
    for point in double_counted.points:
        tables.setdefault((point.related_pin, point.table), []).append(point.passed)
    assert len(tables) == 8
    assert not any(all(passed) for passed in tables.values())


def test_result_json_holds_every_point(double_counted, tmp_path):
    load.write_json(tmp_path / "load.json", load.result_json(double_counted))
    data = json.loads((tmp_path / "load.json").read_text())
    assert data["report_sha256"] is None and data["items"] == {}
    assert len(data["points"]) == 164
    point = next(entry for entry in data["points"] if entry["passed"] is False and entry["sta"] is not None)
    assert set(point) == {"library", "corner", "cell", "output", "related_pin", "timing_type", "table", "slew",
                          "load", "external", "sta", "ngspice", "limit", "passed", "failure", "item"}
    assert point["external"] == pytest.approx(point["load"] - OWN)


@pytest.fixture(scope="module")
def indexed(tmp_path_factory):
    """The 322d6b0 library with every Z load index raised by the written capacitance of Z, so that each
    index is the whole net load that its values were simulated at."""
    library = parse_library(DOUBLE_COUNTED)
    pin = library.group("cell", CELL).group("pin", "Z")
    for timing in pin.groups("timing"):
        for table in timing.groups():
            for index in table.complexes("index_2"):
                index.values = index.values + OWN
    path = tmp_path_factory.mktemp("indexed") / "ebufn_4_indexed.lib"
    write_file(library, path)
    return path


def test_correctly_indexed_library_agrees_at_one_grid_point(indexed, netlist, tmp_path):
    library = target(indexed, netlist)
    points = []
    for arc in load.read_library(library).arcs:
        for name, table in arc.tables.items():
            assert table.loads[0] == pytest.approx(0.0057039 + OWN)
            points.append(load.point_at(arc, name, table.slews[2], table.loads[4]))
    assert len(points) == 8
    load.measure(points, workers=2, runs=tmp_path)
    for point in points:
        assert point.passed, load.format_point(point)
        assert point.external == pytest.approx(0.00900533)


# ------------------------------------------------------------------------------
# Drawn points: the repair's probe of A to Z
# ------------------------------------------------------------------------------

# Slew in ns and external load in pF at which the probe of commit 322d6b0 read OpenSTA against ngspice
PROBE     = ((0.02, 0.0005), (0.5, 0.005), (0.02, 0.05))
COMMITTED = Path(__file__).parent.parent / "libraries" / "tt_1v80_25C" / f"{CELL}.lib"


@pytest.mark.parametrize("text, point", [("0.02:0.0005", (0.02, 0.0005)), ("1.5:2e-1", (1.5, 0.2))])
def test_drawn_point_reads_slew_and_load(text, point):
    assert load.drawn_point(text) == point


@pytest.mark.parametrize("text", ["0.02", "0.02,0.0005", "a:0.1", "0:0.1", "0.1:-0.001", "0.1:inf", "nan:0.1", ":"])
def test_drawn_point_that_is_not_two_numbers_above_zero_is_refused(text):
    with pytest.raises(load.argparse.ArgumentTypeError):
        load.drawn_point(text)


def at_probe(point, place):
    return point.slew == place[0] and math.isclose(point.external, place[1], rel_tol=1e-9)


def test_drawn_points_place_the_set_load_and_read_the_index_above_it(netlist):
    points, _ = load.plan([target(DOUBLE_COUNTED, netlist)], drawn=PROBE)
    drawn = [point for point in points if point.arc is not None and any(at_probe(point, place) for place in PROBE)]
    assert len(drawn) == 8 * len(PROBE)
    for point in drawn:
        assert point.load == pytest.approx(point.external + OWN) and point.placed


@pytest.fixture(scope="module")
def probe(netlist, tmp_path_factory):
    """A to Z of the committed library and of the 322d6b0 library at the probe's points."""
    results = {}
    for name, library in (("committed", COMMITTED), ("double_counted", DOUBLE_COUNTED)):
        points, _ = load.plan([target(library, netlist)])
        arcs = {point.arc.key: point.arc for point in points if point.arc is not None and point.related_pin == "A"}
        (arc,) = arcs.values()
        chosen = [load.point_at(arc, table, slew, external + arc.own) for table in arc.tables for slew, external in PROBE]
        load.measure(chosen, workers=2, runs=tmp_path_factory.mktemp(name))
        results[name] = chosen
    return results


def test_committed_library_agrees_at_the_probe_points(probe):
    assert len(probe["committed"]) == 12
    for point in probe["committed"]:
        assert point.passed, load.format_point(point)


def test_double_counted_library_misses_at_the_smallest_probe_load(probe):
    # OpenSTA 94.88 ps against ngspice 65.88 ps for A to Z rise at 0.02 ns and 0.5 fF
    missed = [point for point in probe["double_counted"] if at_probe(point, PROBE[0])]
    assert len(missed) == 4 and not any(point.passed for point in missed)
    rise = next(point for point in missed if point.table == "cell_rise")
    assert rise.sta == pytest.approx(0.09488, abs=2e-5) and rise.ngspice == pytest.approx(0.06588, abs=1e-4)


def test_pending_row_without_a_reason_is_bad_input(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"ilex:arcs:{CELL}/tt_1v80_25C/delay/A-Z/rise   tool: one delay\nilex:arcs:{CELL}/x\n")
    with pytest.raises(InputError, match="pending:2: .* has no reason"):
        load.tool_rows(pending)
