# ----------------------------------------------------------------------------
# test_flow.py  --  report readers of the logic's flow script
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import (SDC, FlowError, check_constraints, read_derate_pct,  # noqa: E402
                      read_route_violations, read_slack)

DRC_ENTRY = """violation type: Short
\tsrcs: net{0} net{1}
\tbbox = ( 10.2, 20.4 ) - ( 10.6, 20.8 ) on Layer Metal2
"""

FOUR_DERATES = """set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def paths(report):
    """The path blocks of a report, each ending with its slack line."""
    text = report.read_text()
    starts = [index for index in range(len(text)) if text.startswith("Startpoint:", index)]
    return [text[start:end] for start, end in zip(starts, starts[1:] + [len(text)])]


# ---- slack
def test_setup_slack_is_the_worst_group():
    assert read_slack(CASES / "setup.rpt") == pytest.approx(0.8179, abs=1e-9)


def test_setup_slack_in_either_order(tmp_path):
    blocks = paths(CASES / "setup.rpt")
    assert len(blocks) == 2
    swapped = write(tmp_path, "swapped.rpt", "".join(reversed(blocks)))
    assert read_slack(swapped) == pytest.approx(0.8179, abs=1e-9)


def test_violated_slack_keeps_its_sign():
    assert read_slack(CASES / "hold.rpt") == pytest.approx(-0.0123, abs=1e-9)


def test_violated_slack_wins_over_met(tmp_path):
    text = (CASES / "setup.rpt").read_text() + (CASES / "hold.rpt").read_text()
    assert read_slack(write(tmp_path, "both.rpt", text)) == pytest.approx(-0.0123, abs=1e-9)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_slack(tmp_path / "none.rpt")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    "Startpoint: a\nEndpoint: b\n             slack (MET)\n",
    "Startpoint: a\nEndpoint: b\n   0.1200   slack (MET)\nStartpoint: c\nEndpoint: d\n",
    "Startpoint: a\nEndpoint: b\n   0.12ns   slack (MET)\n",
])
def test_garbled_slack_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        read_slack(write(tmp_path, "garbled.rpt", text))


# ---- route violations
def metrics(tmp_path, value):
    return write(tmp_path, "5_2_route.json",
                 json.dumps({"detailedroute__route__drc_errors__iter:0": 40,
                             "detailedroute__route__drc_errors": value}))


def test_route_violations_counted(tmp_path):
    report = write(tmp_path, "drc.rpt", DRC_ENTRY.format(1, 2) + DRC_ENTRY.format(3, 4))
    assert read_route_violations(metrics(tmp_path, 2), report) == 2


def test_clean_route_has_an_empty_report(tmp_path):
    assert read_route_violations(metrics(tmp_path, 0), write(tmp_path, "drc.rpt", "")) == 0


@pytest.mark.parametrize("value, entries", [(0, 1), (3, 2), ("0", 0), (-1, 0), (None, 0), (True, 1)])
def test_route_count_disagreeing_or_bad_fails(tmp_path, value, entries):
    report = write(tmp_path, "drc.rpt", "".join(DRC_ENTRY.format(i, i + 1) for i in range(entries)))
    with pytest.raises(FlowError):
        read_route_violations(metrics(tmp_path, value), report)


def test_route_metrics_missing_or_garbled_fails(tmp_path):
    report = write(tmp_path, "drc.rpt", "")
    with pytest.raises(FlowError):
        read_route_violations(tmp_path / "none.json", report)
    with pytest.raises(FlowError):
        read_route_violations(write(tmp_path, "a.json", '{"detailedroute__route__drc_errors": '), report)
    with pytest.raises(FlowError):
        read_route_violations(write(tmp_path, "b.json", '{"globalroute__drc": 0}'), report)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_route_violations(metrics(tmp_path, 0), tmp_path / "none.rpt")


# ---- derate
def test_derate_of_cells_and_nets(tmp_path):
    assert read_derate_pct(write(tmp_path, "a.sdc", FOUR_DERATES)) == pytest.approx(5.0)


def test_product_sdc_derate():
    assert read_derate_pct(SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("swap", [False, True])
def test_smaller_derate_is_taken_in_either_order(tmp_path, swap):
    lines = ["set_timing_derate -early 0.90", "set_timing_derate -late 1.025"]
    if swap:
        lines.reverse()
    assert read_derate_pct(write(tmp_path, "a.sdc", "\n".join(lines))) == pytest.approx(2.5)


def test_nets_without_derate_give_zero(tmp_path):
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert read_derate_pct(write(tmp_path, "a.sdc", text)) == pytest.approx(0.0)


def test_clock_paths_without_derate_give_zero(tmp_path):
    text = FOUR_DERATES + "set_timing_derate -late -net_delay -clock 1.0\n"
    assert read_derate_pct(write(tmp_path, "a.sdc", text)) == pytest.approx(0.0)


def test_derate_the_wrong_way_is_negative(tmp_path):
    text = FOUR_DERATES.replace("-early -cell_delay 0.95", "-early -cell_delay 1.05")
    assert read_derate_pct(write(tmp_path, "a.sdc", text)) == pytest.approx(-5.0)


def test_later_derate_line_wins(tmp_path):
    text = FOUR_DERATES + "set_timing_derate -late -cell_delay \\\n    1.03\n"
    assert read_derate_pct(write(tmp_path, "a.sdc", text)) == pytest.approx(3.0)


def test_commented_derate_is_not_applied(tmp_path):
    text = FOUR_DERATES.replace("set_timing_derate -late  -net_delay", "# set_timing_derate -late  -net_delay")
    assert read_derate_pct(write(tmp_path, "a.sdc", text)) == pytest.approx(0.0)


@pytest.mark.parametrize("line", [
    "set_timing_derate -early",
    "set_timing_derate 0.95",
    "set_timing_derate -early -late 0.95",
    "set_timing_derate -early 0.95 1.05",
    "set_timing_derate -early -cell_delay 0.95 [get_cells u_dfe*]",
    "set_timing_derate -early -cell_delay five",
])
def test_unread_derate_line_fails(tmp_path, line):
    with pytest.raises(FlowError):
        read_derate_pct(write(tmp_path, "a.sdc", FOUR_DERATES + line + "\n"))


def test_sdc_without_derate_or_missing_fails(tmp_path):
    with pytest.raises(FlowError):
        read_derate_pct(write(tmp_path, "a.sdc", "create_clock -name CK -period 10 [get_ports CK]\n"))
    with pytest.raises(FlowError):
        read_derate_pct(tmp_path / "none.sdc")


# ---- constraint and parasitic checks
def parasitics(loaded, partial):
    return (f"Found 84 unannotated drivers.\n clkload0/Y\nFound {partial} partially unannotated drivers.\n"
            f"loaded_unannotated_drivers = {loaded}\n")


def test_clean_checks_pass(tmp_path):
    check_constraints(write(tmp_path, "check.rpt", "\n"), write(tmp_path, "par.rpt", parasitics(0, 0)))


@pytest.mark.parametrize("check, annotation", [
    ("Warning: There are 3 unclocked register/latch pins.\n", parasitics(0, 0)),
    ("", parasitics(2, 0)),
    ("", parasitics(0, 1)),
    ("", "Found 0 partially unannotated drivers.\n"),
    ("", ""),
])
def test_failed_checks_raise(tmp_path, check, annotation):
    with pytest.raises(FlowError):
        check_constraints(write(tmp_path, "check.rpt", check), write(tmp_path, "par.rpt", annotation))


def test_missing_check_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        check_constraints(tmp_path / "none.rpt", write(tmp_path, "par.rpt", parasitics(0, 0)))
    with pytest.raises(FlowError):
        check_constraints(write(tmp_path, "check.rpt", ""), tmp_path / "none.rpt")
