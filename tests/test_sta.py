import importlib.util
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sta_bench", ROOT / "benches" / "sta.py")
sta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sta)

REPORT = """setup_slack_ns = 0.0318
lane_setup_slack_ns = 0.1146
cells = 3032
period_clk_ns = 2.0000
period_c90_ns = 0.5000
"""


def script(path, text):
    path.write_text("#!/usr/bin/env bash\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def parsed(text):
    return sta.checked(sta.parse_figures(text, "timing_synth.txt", sta.FIGURES), "timing_synth.txt")


# Timing report

def test_report_known_answer():
    figures = parsed(REPORT)
    assert figures["setup_slack_ns"] == 0.0318
    assert figures["lane_setup_slack_ns"] == 0.1146
    assert figures["cells"] == 3032
    assert figures["period_clk_ns"] == 2.0 and figures["period_c90_ns"] == 0.5


def test_negative_slack_is_kept():
    assert parsed(REPORT.replace("0.0318", "-1.3912"))["setup_slack_ns"] == -1.3912


@pytest.mark.parametrize("slack", ["1000000.0000", "-1e30"])
def test_untimed_slack_fails(slack):
    with pytest.raises(sta.BenchError, match="no timed path"):
        parsed(REPORT.replace("0.0318", slack))


def test_empty_netlist_fails():
    with pytest.raises(sta.BenchError, match="no cells"):
        parsed(REPORT.replace("cells = 3032", "cells = 0"))


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("cells = 3032\n", ""),
    REPORT + "cells = 3032\n",
    REPORT + "hold_slack_ns = 0.01\n",
    REPORT.replace("cells = 3032", "Error: sta.tcl, 12 STA-0100"),
    REPORT.replace("0.0318", "inf"),
])
def test_garbled_or_incomplete_report_fails(text):
    with pytest.raises(sta.BenchError):
        parsed(text)


# Timing session

def synthesised(tmp_path, openroad):
    results = tmp_path / "results"
    results.mkdir()
    (results / "1_synth.odb").write_bytes(b"\x81odb")
    return {"RESULTS_DIR": str(results), "OPENROAD_EXE": str(openroad),
            "SLOW_LIB_FILES": "/slow.lib", "FAST_LIB_FILES": "/fast.lib"}


def test_session_reads_the_slow_corner_on_one_thread(tmp_path):
    body = ('[ "$LARIX_LIBERTY" = /slow.lib ] || exit 3\n'
            '[ "$3 $4" = "-threads 1" ] || exit 4\n'
            f'cat > "$LARIX_REPORT" <<EOF\n{REPORT}EOF\n')
    variables = synthesised(tmp_path, script(tmp_path / "openroad", body))
    assert sta.time_netlist(variables, tmp_path)["setup_slack_ns"] == 0.0318


def test_session_that_writes_no_report_fails(tmp_path):
    variables = synthesised(tmp_path, script(tmp_path / "openroad", "exit 0\n"))
    with pytest.raises(sta.BenchError, match="no synthesis timing report"):
        sta.time_netlist(variables, tmp_path)


def test_session_that_fails_fails(tmp_path):
    variables = synthesised(tmp_path, script(tmp_path / "openroad", 'echo "Error: STA-0100"\nexit 1\n'))
    with pytest.raises(sta.BenchError, match="timing failed"):
        sta.time_netlist(variables, tmp_path)


def test_old_report_is_not_read_again(tmp_path):
    (tmp_path / "timing_synth.txt").write_text(REPORT)
    variables = synthesised(tmp_path, script(tmp_path / "openroad", "exit 0\n"))
    with pytest.raises(sta.BenchError, match="no synthesis timing report"):
        sta.time_netlist(variables, tmp_path)


def test_session_without_the_netlist_fails(tmp_path):
    variables = synthesised(tmp_path, script(tmp_path / "openroad", "exit 0\n"))
    (Path(variables["RESULTS_DIR"]) / "1_synth.odb").unlink()
    with pytest.raises(sta.BenchError, match="1_synth.odb"):
        sta.time_netlist(variables, tmp_path)


# Synthesis

def fake_flow(tmp_path, monkeypatch, body):
    home = tmp_path / "orfs"
    tools = tmp_path / "tools"
    home.mkdir()
    tools.mkdir()
    (home / "Makefile").write_text("")
    script(tools / "make", body)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_synthesis_runs_alone_on_one_core(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, 'echo "$@" > "$(dirname "$0")/arguments"\n')
    work = tmp_path / "work"
    (work / "results").mkdir(parents=True)
    (work / "results" / "1_synth.odb").write_text("old")
    sta.run_synth(work)
    arguments = (tmp_path / "tools" / "arguments").read_text().split()
    assert arguments[-2:] == ["NUM_CORES=1", "synth"]
    assert f"WORK_HOME={work}" in arguments
    assert not (work / "results").exists()


def test_failed_synthesis_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "echo 'ERROR: yosys failed'\nexit 2\n")
    with pytest.raises(sta.BenchError, match="synthesis failed"):
        sta.run_synth(tmp_path)


def test_synthesis_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(sta.BenchError, match="FLOW_HOME"):
        sta.run_synth(tmp_path)


# Bench

def test_bench_on_an_empty_folder_fails(tmp_path, capsys):
    assert sta.main(["--run", str(tmp_path), "--timing-only"]) == 1
    output = capsys.readouterr()
    assert "slack" not in output.out and "error:" in output.err
