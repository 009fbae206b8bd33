import importlib.util
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "flow_timing_slow.txt").read_text()


def corner(setup, hold, **changes):
    figures = flow.parse_figures(SLOW, "slow", flow.CORNER_FIGURES)
    figures.update(setup_slack_ns=setup, hold_slack_ns=hold, **changes)
    return figures


def script(path, text):
    path.write_text("#!/usr/bin/env bash\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# Timing report

def test_timing_report_known_answer():
    figures = flow.parse_figures(SLOW, "slow", flow.CORNER_FIGURES)
    assert figures["setup_slack_ns"] == 0.0156
    assert figures["hold_slack_ns"] == 0.0508
    assert figures["cells"] == 1775
    assert figures["period_clk_ns"] == 2.0 and figures["period_c90_ns"] == 0.5


def test_timing_report_negative_and_exponent():
    text = SLOW.replace("setup_slack_ns = 0.0156", "setup_slack_ns = -1.25e-1")
    assert flow.parse_figures(text, "slow", flow.CORNER_FIGURES)["setup_slack_ns"] == -0.125


def test_timing_report_unparsed_line_fails():
    with pytest.raises(flow.BenchError, match="unparsed line"):
        flow.parse_figures((CASES / "flow_timing_garbled.txt").read_text(), "slow", flow.CORNER_FIGURES)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("hold_slack_ns = 0.0508\n", ""),
    SLOW + "hold_slack_ns = 0.0508\n",
    SLOW + "other_ns = 1\n",
    SLOW.replace("0.0156", "nan"),
])
def test_timing_report_incomplete_or_doubled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_figures(text, "slow", flow.CORNER_FIGURES)


# Worst over the corners

def test_worst_slack_in_both_orders():
    one = flow.worst_over_corners({"slow": corner(0.015, 0.050), "fast": corner(0.120, 0.021)})
    assert one["setup_slack_ns"] == 0.015 and one["hold_slack_ns"] == 0.021
    other = flow.worst_over_corners({"slow": corner(0.120, 0.021), "fast": corner(0.015, 0.050)})
    assert other["setup_slack_ns"] == 0.015 and other["hold_slack_ns"] == 0.021
    assert other["setup_slack_fast_ns"] == 0.015 and other["hold_slack_slow_ns"] == 0.021


def test_negative_slack_is_kept():
    figures = flow.worst_over_corners({"slow": corner(-1.4, 0.05), "fast": corner(0.1, -0.002)})
    assert figures["setup_slack_ns"] == -1.4 and figures["hold_slack_ns"] == -0.002


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="corners timed"):
        flow.worst_over_corners({"slow": corner(0.1, 0.1)})


def test_unannotated_nets_fail():
    with pytest.raises(flow.BenchError, match="parasitics"):
        flow.worst_over_corners({"slow": corner(0.1, 0.1), "fast": corner(0.1, 0.1, unannotated_nets=3)})


def test_corners_of_different_layouts_fail():
    with pytest.raises(flow.BenchError, match="cells differs"):
        flow.worst_over_corners({"slow": corner(0.1, 0.1), "fast": corner(0.1, 0.1, cells=1774)})


# Router DRC

def test_drc_markers_known_answer():
    assert flow.count_markers((CASES / "flow_route_drc.rpt").read_text(), "drc") == 3
    assert flow.count_markers("", "drc") == 0


def test_router_count_is_the_last():
    assert flow.router_count((CASES / "flow_route_log.txt").read_text(), "log") == 3


@pytest.mark.parametrize("cut", [
    lambda lines: lines[:-1],
    lambda lines: lines[:3] + ["violation: Short"] + lines[4:],
    lambda lines: lines[:1] + ["\tsource: net:_0541_"] + lines[2:],
])
def test_drc_report_garbled_fails(cut):
    lines = (CASES / "flow_route_drc.rpt").read_text().splitlines()
    with pytest.raises(flow.BenchError):
        flow.count_markers("\n".join(cut(lines)) + "\n", "drc")


def test_router_without_count_fails():
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.router_count("[INFO DRT-0198] Complete detail routing.\n", "log")


def folders(tmp_path, report, log):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    return {"REPORTS_DIR": str(reports), "LOG_DIR": str(logs)}


def test_drc_from_the_flow_folders(tmp_path):
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route_log.txt").read_text()
    assert flow.drc_violations(folders(tmp_path, report, log)) == 3


@pytest.mark.parametrize("report, log", [
    (None, "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", None),
    ("", "[INFO DRT-0199]   Number of violations = 3.\n"),
])
def test_drc_missing_or_disagreeing_fails(tmp_path, report, log):
    with pytest.raises(flow.BenchError):
        flow.drc_violations(folders(tmp_path, report, log))


# Flow variables

def test_variables_are_read_by_name():
    text = "RESULTS_DIR: /w/results\nLOG_DIR: /w/logs\nSLOW_LIB_FILES: /a.lib /b.lib.gz\nother line\n"
    found = flow.parse_variables(text, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES"])
    assert found["SLOW_LIB_FILES"] == "/a.lib /b.lib.gz"


@pytest.mark.parametrize("text", ["RESULTS_DIR: /w\n", "RESULTS_DIR: /w\nLOG_DIR: \n"])
def test_variables_missing_or_empty_fail(text):
    with pytest.raises(flow.BenchError, match="no value"):
        flow.parse_variables(text, ["RESULTS_DIR", "LOG_DIR"])


# Runs that cannot give a figure

def routed(tmp_path, openroad):
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.odb").write_bytes(b"\x81odb")
    (results / "6_final.spef").write_text("*SPEF\n")
    return {"RESULTS_DIR": str(results), "OPENROAD_EXE": str(openroad),
            "SLOW_LIB_FILES": "/slow.lib", "FAST_LIB_FILES": "/fast.lib"}


def test_timing_session_that_writes_no_report_fails(tmp_path):
    variables = routed(tmp_path, script(tmp_path / "openroad", "exit 0\n"))
    with pytest.raises(flow.BenchError, match="no fast timing report"):
        flow.time_corner("fast", variables, tmp_path)


def test_timing_session_that_fails_fails(tmp_path):
    variables = routed(tmp_path, script(tmp_path / "openroad", 'echo "Error: STA-0100"\nexit 1\n'))
    with pytest.raises(flow.BenchError, match="timing at slow failed"):
        flow.time_corner("slow", variables, tmp_path)


def test_timing_session_reads_its_own_corner(tmp_path):
    text = SLOW.replace("cells = 1775", "cells = 1")
    body = f'[ "$LARIX_LIBERTY" = /slow.lib ] || exit 3\ncat > "$LARIX_REPORT" <<EOF\n{text}EOF\n'
    variables = routed(tmp_path, script(tmp_path / "openroad", body))
    assert flow.time_corner("slow", variables, tmp_path)["cells"] == 1


def test_timing_without_the_routed_result_fails(tmp_path):
    variables = routed(tmp_path, script(tmp_path / "openroad", "exit 0\n"))
    os.remove(Path(variables["RESULTS_DIR"]) / "6_final.spef")
    with pytest.raises(flow.BenchError, match="6_final.spef"):
        flow.time_corner("slow", variables, tmp_path)


@pytest.mark.parametrize("body", ["echo 'Error: floorplan failed'\nexit 2\n", "echo done\nexit 0\n"])
def test_failed_flow_step_or_silent_flow_fails(tmp_path, monkeypatch, body):
    folder = tmp_path / "flow"
    folder.mkdir()
    script(folder / "run_flow.sh", body)
    monkeypatch.setattr(flow, "FLOW", folder)
    with pytest.raises(flow.BenchError):
        flow.run_flow(tmp_path)


def test_bench_on_an_empty_folder_fails(tmp_path, capsys):
    assert flow.main(["--run", str(tmp_path), "--timing-only"]) == 1
    assert "slack" not in capsys.readouterr().out
