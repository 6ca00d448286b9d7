# =============================================================================
# test_flow.py : figures read from the flow's reports and metrics
# =============================================================================

import shutil
from pathlib import Path

import pytest

from flow.run import FlowError, figures, main, read_corner_slack, read_drc, run_flow, worst_slack

CASE = Path(__file__).parent / "cases" / "flow"
BASE = Path("ihp-sg13g2") / "talvo_seq" / "base"


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def read_case(root):
    return figures(root / "reports", root / "logs")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Known numbers
# -----------------------------------------------------------------------------

def test_figures_of_the_case(case):
    values, waived = read_case(case)
    # 3 routing, 1 antenna pin, 4 unrouted, 2 slew and 1 fanout, 2 DRC markers
    assert values["violations"] == 13
    assert waived == 2
    assert values["setup_slow_ns"] == pytest.approx(12.5)
    assert values["hold_slow_ns"] == pytest.approx(0.31)
    assert values["setup_fast_ns"] == pytest.approx(15.2)
    assert values["hold_fast_ns"] == pytest.approx(-0.07)
    assert values["slack_ns"] == pytest.approx(-0.07)


def test_density_markers_are_waived_and_others_counted(case):
    assert read_drc(case / "reports" / "6_drc.lyrdb") == (2, 2)


def test_each_violation_metric_adds(case):
    edit(case / "logs" / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 10')
    assert read_case(case)[0]["violations"] == 20
    edit(case / "logs" / "6_report.json", '"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": 5')
    assert read_case(case)[0]["violations"] == 25


def test_clean_run_reads_zero(case):
    for name in ("5_2_route.json", "6_report.json"):
        path = case / "logs" / name
        text = path.read_text()
        for count in ("3", "2", "1"):
            text = text.replace(f'__drc_errors": {count}', '__drc_errors": 0')
            text = text.replace(f'__pins": {count}', '__pins": 0')
            text = text.replace(f'__max_slew": {count}', '__max_slew": 0')
            text = text.replace(f'__max_fanout": {count}', '__max_fanout": 0')
        path.write_text(text)
    edit(case / "reports" / "6_corner_slack.rpt", "unrouted_nets 4", "unrouted_nets 0")
    edit(case / "reports" / "6_drc.lyrdb", "'M2.b'", "'M1.j/k'")
    values, waived = read_case(case)
    assert values["violations"] == 0
    assert waived == 4


# -----------------------------------------------------------------------------
# Worst slack
# -----------------------------------------------------------------------------

def test_worst_slack_in_both_orders():
    assert worst_slack({("setup", "slow"): 2.0, ("hold", "fast"): 0.3}) == pytest.approx(0.3)
    assert worst_slack({("hold", "fast"): 0.3, ("setup", "slow"): 2.0}) == pytest.approx(0.3)
    assert worst_slack({("setup", "slow"): -1.5, ("hold", "fast"): 0.3}) == pytest.approx(-1.5)
    assert worst_slack({("hold", "fast"): 0.3, ("setup", "slow"): -1.5}) == pytest.approx(-1.5)


def test_worst_slack_follows_the_report(case):
    report = case / "reports" / "6_corner_slack.rpt"
    edit(report, "setup  slow   12.5000", "setup  slow   -0.5000")
    assert read_case(case)[0]["slack_ns"] == pytest.approx(-0.5)
    edit(report, "setup  slow   -0.5000", "setup  slow   0.9000")
    assert read_case(case)[0]["slack_ns"] == pytest.approx(-0.07)


def test_corner_lines_in_any_order(case):
    report = case / "reports" / "6_corner_slack.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(reversed(lines)) + "\n")
    slack, unrouted = read_corner_slack(report)
    assert slack[("hold", "fast")] == pytest.approx(-0.07)
    assert slack[("setup", "fast")] == pytest.approx(15.2)
    assert unrouted == 4


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["logs/5_2_route.json", "logs/6_report.json", "reports/6_corner_slack.rpt",
                                  "reports/6_drc.lyrdb"])
def test_missing_file_fails(case, name):
    (case / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        read_case(case)


@pytest.mark.parametrize("name, old, new", [
    ("logs/5_2_route.json", '"detailedroute__route__drc_errors": 3,', ""),
    ("logs/5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "n/a"'),
    ("logs/6_report.json", '"finish__timing__drv__max_slew": 2', '"finish__timing__drv__max_slew": -1'),
    ("logs/6_report.json", '"finish__timing__drv__max_fanout": 1', '"finish__timing__drv__max_fanout": 1.5'),
    ("logs/6_report.json", "}", ""),
    ("reports/6_corner_slack.rpt", "hold   fast   -0.0700", "hold   fast   abc"),
    ("reports/6_corner_slack.rpt", "hold   fast   -0.0700", ""),
    ("reports/6_corner_slack.rpt", "hold   fast   -0.0700", "hold   fast   1e30"),
    ("reports/6_corner_slack.rpt", "hold   fast   -0.0700", "hold   typical   -0.0700"),
    ("reports/6_corner_slack.rpt", "hold   fast   -0.0700", "hold   fast   nan"),
    ("reports/6_corner_slack.rpt", "unrouted_nets 4", ""),
    ("reports/6_drc.lyrdb", "</report-database>", ""),
    ("reports/6_drc.lyrdb", "'M2.b'", "'M9.z'"),
])
def test_garbled_input_fails(case, name, old, new):
    edit(case / name, old, new)
    with pytest.raises(FlowError):
        read_case(case)


def test_empty_slack_fails():
    with pytest.raises(FlowError):
        worst_slack({})


def test_command_prints_no_figure_on_a_missing_report(case, tmp_path, capsys):
    work = tmp_path / "work"
    shutil.copytree(case / "reports", work / "reports" / BASE)
    shutil.copytree(case / "logs", work / "logs" / BASE)
    assert main(["--read", "--work", str(work)]) == 0
    assert "violations = 13" in capsys.readouterr().out

    (work / "reports" / BASE / "6_corner_slack.rpt").unlink()
    assert main(["--read", "--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_corner_slack.rpt" in captured.err


def test_missing_flow_or_tool_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        run_flow(tmp_path / "work", 1)

    flow_home = tmp_path / "orfs"
    (flow_home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (flow_home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FlowError, match="make is not installed"):
        run_flow(tmp_path / "work", 1)
    assert not (tmp_path / "work").exists()
