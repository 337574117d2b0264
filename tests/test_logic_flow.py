# ----------------------------------------------------------------------------
# test_logic_flow.py   Known answers for the trim_sar flow figures
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import sar_flow_figures as figures  # noqa: E402
from sar_flow_figures import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def slack_case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, route, finish, drc, slack="slack_known.rpt"):
    logs = tmp_path / "logs" / figures.STAGE
    reports = tmp_path / "reports" / figures.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for source, target in ((route, logs / "5_2_route.json"),
                           (finish, logs / "6_report.json"),
                           (drc, reports / "5_route_drc.rpt"),
                           (slack, tmp_path / "slack.rpt")):
        if source is not None:
            shutil.copy(CASES / source, target)
    return tmp_path


# ============================================================================
# Slack
# ============================================================================

def test_slack_known_answer():
    setup, hold = figures.parse_slack(slack_case("slack_known.rpt"))
    assert setup == pytest.approx(41.5, abs=1e-9)
    assert hold == pytest.approx(0.1076, abs=1e-9)


def test_slack_worst_in_either_corner_and_order():
    setup, hold = figures.parse_slack(slack_case("slack_swapped.rpt"))
    assert setup == pytest.approx(12.25, abs=1e-9)
    assert hold == pytest.approx(0.4, abs=1e-9)


def test_slack_keeps_negative_sign():
    setup, hold = figures.parse_slack(slack_case("slack_negative.rpt"))
    assert setup == pytest.approx(-3.2, abs=1e-9)
    assert hold == pytest.approx(-0.25, abs=1e-9)


# en's max delay adds a group named "path delay", listed before clk at the
# slow corner and after it at the fast one, where it is smaller
def test_slack_group_name_with_space():
    setup, hold = figures.parse_slack(slack_case("slack_path_delay.rpt"))
    assert setup == pytest.approx(9.61, abs=1e-9)
    assert hold == pytest.approx(0.2401, abs=1e-9)


@pytest.mark.parametrize("case", ["slack_missing_corner.rpt", "slack_garbled.rpt",
                                  "slack_path_delay_garbled.rpt"])
def test_slack_bad_report_fails(case):
    with pytest.raises(ReportError):
        figures.parse_slack(slack_case(case))


@pytest.mark.parametrize("row", ["clk 1.0 2.0", "9.72", "path  delay 9.72", "path delay"])
def test_slack_unreadable_row_fails(row):
    text = slack_case("slack_known.rpt").replace("clk                                    41.5000", row)
    assert row in text
    with pytest.raises(ReportError):
        figures.parse_slack(text)


def test_slack_empty_report_fails():
    with pytest.raises(ReportError):
        figures.parse_slack("")


# ============================================================================
# Violations
# ============================================================================

def test_violations_clean(tmp_path):
    work = work_folder(tmp_path, "route_clean.json", "finish_clean.json", "drc_clean.rpt")
    assert figures.violations(work) == 0


def test_violations_known_answer(tmp_path):
    # 3 DRC and 1 antenna net in routing, 2 slew and 4 hold at finish
    work = work_folder(tmp_path, "route_dirty.json", "finish_dirty.json", "drc_three.rpt")
    assert figures.violations(work) == 10


def test_violations_report_disagrees_with_metrics(tmp_path):
    work = work_folder(tmp_path, "route_dirty.json", "finish_clean.json", "drc_clean.rpt")
    with pytest.raises(ReportError):
        figures.violations(work)


@pytest.mark.parametrize("route, finish, drc", [
    (None, "finish_clean.json", "drc_clean.rpt"),
    ("route_clean.json", None, "drc_clean.rpt"),
    ("route_clean.json", "finish_clean.json", None),
    ("route_garbled.json", "finish_clean.json", "drc_clean.rpt"),
    ("route_clean.json", "route_clean.json", "drc_clean.rpt"),
])
def test_violations_missing_or_garbled_input_fails(tmp_path, route, finish, drc):
    work = work_folder(tmp_path, route, finish, drc)
    with pytest.raises(ReportError):
        figures.violations(work)


# ============================================================================
# Command
# ============================================================================

def test_main_prints_figures(tmp_path, capsys):
    work = work_folder(tmp_path, "route_clean.json", "finish_clean.json", "drc_clean.rpt",
                       slack="slack_negative.rpt")
    assert figures.main(["sar_flow_figures.py", str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 0", "setup_slack_ns = -3.2000", "hold_slack_ns = -0.2500"]


def test_main_without_slack_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path, "route_clean.json", "finish_clean.json", "drc_clean.rpt",
                       slack=None)
    assert figures.main(["sar_flow_figures.py", str(work)]) != 0
    assert "=" not in capsys.readouterr().out
