# Flow figure tests

import json
import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "corner_slack.rpt").read_text()
DRC = (CASES / "route_drc.rpt").read_text()


def blocks(text):
    """The report split into its corner blocks."""
    parts = text.split("corner ")
    return ["corner " + part for part in parts if part.strip()]


def test_worst_slack_of_each_corner():
    found = figures.corner_slacks(REPORT)
    assert found["slow"] == {"setup": pytest.approx(197.25), "hold": pytest.approx(0.25)}
    assert found["fast"] == {"setup": pytest.approx(-2.125), "hold": pytest.approx(-0.05)}


def test_worst_slack_in_either_group_order():
    """The case lists the worse group second at slow and first at fast; reversed, the same."""
    reversed_report = ""
    for block in blocks(REPORT):
        title, body = block.split("\n", 1)
        groups = ["m" + group for group in ("\n" + body).split("\nm")[1:]]
        setup = [group for group in groups if group.startswith("max_delay")]
        hold = [group for group in groups if group.startswith("min_delay")]
        reversed_report += title + "\n" + "\n".join(setup[::-1] + hold[::-1]) + "\n"
    assert reversed_report != REPORT
    assert figures.corner_slacks(reversed_report) == figures.corner_slacks(REPORT)


def test_corners_in_either_order():
    slow, fast = blocks(REPORT)
    assert figures.corner_slacks(fast + slow) == figures.corner_slacks(REPORT)


def test_slack_that_disagrees_with_its_times_fails():
    flipped = REPORT.replace("0.230    0.480    0.250 (MET)", "0.230    0.480   -0.250 (VIOLATED)")
    assert flipped != REPORT
    with pytest.raises(ValueError, match="does not match"):
        figures.corner_slacks(flipped)
    doubled = REPORT.replace("301.750  197.250", "301.750  394.500")
    with pytest.raises(ValueError, match="does not match"):
        figures.corner_slacks(doubled)


def test_state_that_disagrees_with_the_sign_fails():
    with pytest.raises(ValueError, match="marked"):
        figures.corner_slacks(REPORT.replace("-2.125 (VIOLATED)", "-2.125 (MET)"))


@pytest.mark.parametrize("text", [
    "",
    REPORT.split("corner fast")[0],
    REPORT.replace("min_delay/hold group clk", "min_delay/hold group clk\nNo paths found."),
    REPORT.replace("(MET)", "MET", 1),
    REPORT + "corner slow\n",
    "max_delay/setup group clk\n" + REPORT,
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(ValueError):
        figures.corner_slacks(text)


def test_route_violations_counted_twice():
    assert figures.route_violations({"detailedroute__route__drc_errors": 2}, DRC) == 2
    assert figures.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": 1},
                                     {"detailedroute__route__drc_errors": "2"}])
def test_missing_or_disagreeing_route_count_fails(metrics):
    with pytest.raises(ValueError):
        figures.route_violations(metrics, DRC)


def work_folder(root, setup_ws=-2.125, hold_ws=-0.05):
    """A flow work folder holding the case reports."""
    reports = root / "reports" / figures.DESIGN
    logs = root / "logs" / figures.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup_ws,
                                                    "finish__timing__hold__ws": hold_ws}))
    return root


def test_figures_of_a_work_folder(tmp_path, capsys):
    work = work_folder(tmp_path)
    assert figures.figures(work) == {
        "setup_slack_slow_ns": pytest.approx(197.25), "hold_slack_slow_ns": pytest.approx(0.25),
        "setup_slack_fast_ns": pytest.approx(-2.125), "hold_slack_fast_ns": pytest.approx(-0.05),
        "route_violations": 2}
    assert figures.main([str(work)]) == 0
    assert "setup_slack_fast_ns = -2.125" in capsys.readouterr().out


def test_worst_slack_must_match_the_flow(tmp_path):
    with pytest.raises(ValueError, match="differs from the flow"):
        figures.figures(work_folder(tmp_path, setup_ws=2.125))


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / figures.DESIGN / "6_corner_slack.rpt").unlink()
    assert figures.main([str(work)]) == 1
    assert figures.main([str(tmp_path / "nowhere")]) == 1
