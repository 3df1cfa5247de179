# Flow report parsing tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

RULE = "=" * 74
DASHES = "-" * 74


def path_report(group, corner, slack):
    """One report_checks path, trimmed to the lines around its slack."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (
        f"Startpoint: en (input port clocked by clk)\n"
        f"Endpoint: rst_n (recovery check against rising-edge clock clk)\n"
        f"Path Group: {group}\nPath Type: max\nCorner: {corner}\n\n"
        f"                                  0.27   data required time\n"
        f"                                 -0.42   data arrival time\n"
        f"-----------------------------------------------------------------------------\n"
        f"{slack:>38.2f}   slack ({verdict})\n\n\n"
    )


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n{body}"


def final_report(setup, hold):
    """A final report with one path for each slack given, in the order given."""
    groups = ["asynchronous", "clk", "other"]
    return (
        section("report_worst_slack", "worst slack max 999.00\n")
        + section("report_checks -path_delay min",
                  "".join(path_report(groups[i], "fast", value) for i, value in enumerate(hold)))
        + section("report_checks -path_delay max",
                  "".join(path_report(groups[i], "slow", value) for i, value in enumerate(setup)))
        + section("report_checks -unconstrained", path_report("clk", "slow", 5.0))
    )


def route_log(counts):
    lines = []
    for count in counts:
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    return "\n".join(lines) + "\n"


# Slack sections

@pytest.mark.parametrize("setup, hold", [([797.56, -0.12], [0.31, -0.04]), ([-0.12, 797.56], [-0.04, 0.31])])
def test_worst_slack_in_either_order(setup, hold):
    report = final_report(setup, hold)
    assert run_flow.section_slack(report, "finish report_checks -path_delay max") == pytest.approx(-0.12)
    assert run_flow.section_slack(report, "finish report_checks -path_delay min") == pytest.approx(-0.04)


def test_positive_slacks_keep_their_sign():
    report = final_report([3.5, 1.25], [0.2, 0.1])
    assert run_flow.section_slack(report, "finish report_checks -path_delay max") == pytest.approx(1.25)
    assert run_flow.section_slack(report, "finish report_checks -path_delay min") == pytest.approx(0.1)


def test_missing_section_fails():
    report = final_report([1.0], [0.1]).replace("report_checks -path_delay min", "report_checks -path_min")
    with pytest.raises(run_flow.FlowError):
        run_flow.section_slack(report, "finish report_checks -path_delay min")


@pytest.mark.parametrize("garbled", ["0.1O   slack (MET)", "   slack (MET)", "nan   slack (MET)"])
def test_garbled_slack_fails(garbled):
    report = final_report([1.0, 2.0], [0.3]).replace("                                  0.30   slack (MET)", garbled)
    assert garbled in report
    with pytest.raises(run_flow.FlowError):
        run_flow.section_slack(report, "finish report_checks -path_delay min")


def test_section_without_paths_fails():
    report = section("report_checks -path_delay min", "No paths found.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.section_slack(report, "finish report_checks -path_delay min")


# Route violations

@pytest.mark.parametrize("counts, expected", [([66, 15, 0], 0), ([0, 15, 3], 3), ([7], 7)])
def test_last_violation_count(counts, expected):
    assert run_flow.route_violations(route_log(counts)) == expected


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many.\n", "Completing 100% with 0 violations.\n"])
def test_missing_violation_count_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text)


# Corners and files

def test_corners_loaded():
    log = "read_liberty -corner slow $PDK_ROOT/ss.lib\nread_liberty -corner fast $PDK_ROOT/ff.lib\n"
    assert run_flow.corners_loaded(log) == {"slow", "fast"}
    assert run_flow.corners_loaded("read_liberty $PDK_ROOT/tt.lib\n") == set()


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)


def test_figures_from_a_work_folder(tmp_path):
    tail = Path("sky130hd") / "cal_fsm" / "base"
    (tmp_path / "logs" / tail).mkdir(parents=True)
    (tmp_path / "reports" / tail).mkdir(parents=True)
    (tmp_path / "logs" / tail / "6_report.log").write_text("read_liberty -corner slow ss.lib\nread_liberty -corner fast ff.lib\n")
    (tmp_path / "logs" / tail / "5_2_route.log").write_text(route_log([12, 0]))
    (tmp_path / "reports" / tail / "6_finish.rpt").write_text(final_report([797.56, 798.18], [0.16, 0.1]))
    assert run_flow.figures(tmp_path) == {"route_violations": 0, "setup_slack_ns": 797.56, "hold_slack_ns": 0.1}

    # Drop a corner
    (tmp_path / "logs" / tail / "6_report.log").write_text("read_liberty -corner slow ss.lib\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)


# Whole script

def run_script(tmp_path, makefile):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    environment = {**os.environ, "FLOW_HOME": str(flow_home), "PDK_ROOT": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "work")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_failed_make_prints_no_figures(tmp_path):
    result = run_script(tmp_path, "clean_all:\n\t@true\nfinish:\n\t@echo Running route.tcl\n\t@exit 2\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make finish failed" in result.stderr


def test_flow_without_reports_prints_no_figures(tmp_path):
    result = run_script(tmp_path, "clean_all:\n\t@true\nfinish:\n\t@true\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr
