import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MADE_UP = ROOT / "tests" / "cases" / "made_up_replica_tables.json"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def results_file(tmp_path, cases):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')
    return path


# cocotb results

def test_results_pass_and_fail_by_name(tmp_path):
    path = results_file(tmp_path, '<testcase name="b_second"/><testcase name="a_first"><failure message="x"/></testcase>')
    assert logic.read_results(path, "gearbox") == [("gearbox.b_second", True), ("gearbox.a_first", False)]


@pytest.mark.parametrize("tag", ["failure", "error", "skipped"])
def test_results_anything_but_a_pass_fails(tmp_path, tag):
    path = results_file(tmp_path, f'<testcase name="one"><{tag}/></testcase><testcase name="two"/>')
    assert logic.read_results(path, "cal") == [("cal.one", False), ("cal.two", True)]


@pytest.mark.parametrize("cases", ["", '<testcase classname="x"/>'])
def test_results_without_a_named_test_cannot_run(tmp_path, cases):
    with pytest.raises(logic.BenchError):
        logic.read_results(results_file(tmp_path, cases), "regs")


def test_results_missing_or_garbled_cannot_run(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "absent.xml", "regs")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.read_results(garbled, "regs")


# Reset test output

def test_reset_pass_and_fail():
    assert logic.parse_reset("reset test passed, 3000 word clocks checked\n") is True
    failed = "reset test failed at 1001 ps: clk rise lanes=xxxxxxxx\nreset test failed at 1126 ps: c90 fall lanes=x\n"
    assert logic.parse_reset(failed) is False


@pytest.mark.parametrize("text", [
    "",
    "reset test passed, 0 word clocks checked\n",
    "reset test passed, 3000 word clocks checked\nwarning: something\n",
    "reset test failed at 1001 ps: lanes=x\nreset test passed, 3000 word clocks checked\n",
    "reset test passed\n",
])
def test_reset_output_it_cannot_read_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# Comparator tables

def test_made_up_tables_are_accepted(tmp_path):
    path, source = logic.write_tables(tmp_path, MADE_UP)
    assert "made-up" in source
    assert sorted(json.loads(path.read_text())["corners"]) == ["ff", "ss", "tt"]


@pytest.mark.parametrize("corners", [
    {"tt": [True] * 64, "ss": [True] * 64},
    {"tt": [True] * 64, "ss": [True] * 64, "ff": [True] * 63},
    {"tt": [True] * 64, "ss": [True] * 64, "ff": [1.0] + [True] * 63},
])
def test_bad_tables_cannot_run(tmp_path, corners):
    given = tmp_path / "given.json"
    given.write_text(json.dumps({"corners": corners}))
    with pytest.raises(logic.BenchError):
        logic.write_tables(tmp_path, given)


# Sources and tools

def test_package_compiles_first_and_harnesses_stay_out():
    names = [path.name for path in logic.sources()]
    assert names[0] == "larix_pkg.sv"
    assert "larix_top.sv" in names and "larix_cal_harness.sv" not in names


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP)]) == 1
    assert "iverilog is not on the PATH" in capsys.readouterr().err


# Training trace

def test_a_trace_that_was_not_written_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "run_cocotb", lambda folder, tables, environment: [("top.case", True)])
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--trace", "ss"]) == 1
    assert "wrote no trace" in capsys.readouterr().err


def test_the_trace_is_asked_of_the_named_corner_with_the_table_source(tmp_path, monkeypatch, capsys):
    asked = {}

    def run_cocotb(folder, tables, environment):
        asked.update(environment)
        Path(environment["LARIX_TRACE"]).write_text("# corner: ff\n")
        return [("top.case", True)]

    monkeypatch.setattr(logic, "run_cocotb", run_cocotb)
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--trace", "ff"]) == 0
    assert asked["LARIX_TRACE_CORNER"] == "ff" and "made-up" in asked["LARIX_TABLE_SOURCE"]
    assert Path(asked["LARIX_TRACE"]) == (tmp_path / "run" / "training.csv").resolve()
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 0", "tests = 2"]
