import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MADE_UP = ROOT / "tests" / "cases" / "made_up_replica_tables.json"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def made_up_levels(tmp_path, change=None):
    """Level tables in the bench's format, evenly spaced at code 10 and made up for these tests."""
    rows = [[-150.0 - code, -50.0 + 2.0 * (code - 10), 50.0 - 2.0 * (code - 10), 150.0 + code] for code in range(32)]
    tables = {"generator": "made-up levels for the logic bench's reader tests", "codes": 32,
              "corners": {corner: {"levels_mv": [list(row) for row in rows]} for corner in ["tt", "ss", "ff"]}}
    if change:
        change(tables)
    path = tmp_path / "levels.json"
    path.write_text(json.dumps(tables))
    return path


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


def test_made_up_level_tables_are_accepted(tmp_path):
    path, generator = logic.write_level_tables(tmp_path, made_up_levels(tmp_path))
    assert "made-up" in generator
    copied = json.loads(path.read_text())
    assert path.parent == tmp_path and len(copied["corners"]["ss"]["levels_mv"]) == 32


def _set(tables, corner, code, index, value):
    tables["corners"][corner]["levels_mv"][code][index] = value


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables["corners"].pop("ff"), "cover"),
    (lambda tables: tables["corners"]["tt"]["levels_mv"].pop(), "rows"),
    (lambda tables: tables.update(codes=16), "codes"),
    (lambda tables: tables.pop("generator"), "generator"),
    (lambda tables: _set(tables, "ss", 3, 1, float("nan")), "four numbers"),
    (lambda tables: _set(tables, "ss", 3, 1, True), "four numbers"),
    (lambda tables: _set(tables, "ss", 3, 1, "-40"), "four numbers"),
    (lambda tables: tables["corners"]["ff"]["levels_mv"][5].pop(), "four numbers"),
    (lambda tables: _set(tables, "ff", 31, 2, -60.0), "do not rise"),
])
def test_bad_level_tables_cannot_run(tmp_path, change, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.write_level_tables(tmp_path, made_up_levels(tmp_path, change))


def test_missing_or_garbled_level_tables_cannot_run(tmp_path):
    with pytest.raises(logic.BenchError, match="no level tables"):
        logic.write_level_tables(tmp_path, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generator": "x", "codes": 32, "corners": {')
    with pytest.raises(logic.BenchError, match="not JSON"):
        logic.write_level_tables(tmp_path, garbled)


def test_the_bench_fails_without_level_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "LEVEL_TABLES", tmp_path / "absent.json")
    monkeypatch.setattr(logic, "run_cocotb", lambda folder, tables, environment: [("top.case", True)])
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP)]) == 1
    assert "no level tables" in capsys.readouterr().err


# Sources and tools

def test_package_compiles_first_and_harnesses_stay_out():
    names = [path.name for path in logic.sources()]
    assert names[0] == "larix_pkg.sv"
    assert "larix_top.sv" in names and "larix_level_cal.sv" in names
    assert "larix_cal_harness.sv" not in names and "larix_level_cal_harness.sv" not in names


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    levels = made_up_levels(tmp_path)
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--level-tables", str(levels)]) == 1
    assert "iverilog is not on the PATH" in capsys.readouterr().err


# Training trace

def test_a_trace_that_was_not_written_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "run_cocotb", lambda folder, tables, environment: [("top.case", True)])
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    levels = made_up_levels(tmp_path)
    for option in ["--trace", "--pam4-trace"]:
        assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--level-tables", str(levels),
                           option, "ss"]) == 1
        assert "wrote no trace" in capsys.readouterr().err


def test_the_trace_is_asked_of_the_named_corner_with_the_table_source(tmp_path, monkeypatch, capsys):
    asked = {}

    def run_cocotb(folder, tables, environment):
        asked.update(environment)
        Path(environment["LARIX_TRACE"]).write_text("# corner: ff\n")
        return [("top.case", True)]

    monkeypatch.setattr(logic, "run_cocotb", run_cocotb)
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    levels = made_up_levels(tmp_path)
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--level-tables", str(levels),
                       "--trace", "ff"]) == 0
    assert asked["LARIX_TRACE_CORNER"] == "ff" and "made-up" in asked["LARIX_TABLE_SOURCE"]
    assert Path(asked["LARIX_TRACE"]) == (tmp_path / "run" / "training.csv").resolve()
    assert "LARIX_PAM4_TRACE" not in asked
    assert Path(asked["LARIX_LEVEL_TABLES"]) == (tmp_path / "run" / "level_tables.json").resolve()
    assert capsys.readouterr().out.splitlines()[-3:-1] == ["failures = 0", "tests = 2"]


def test_the_pam4_trace_is_asked_of_the_named_corner_with_both_sources(tmp_path, monkeypatch, capsys):
    asked = {}

    def run_cocotb(folder, tables, environment):
        asked.update(environment)
        Path(environment["LARIX_PAM4_TRACE"]).write_text("# corner: ss\n")
        return [("top.case", True)]

    monkeypatch.setattr(logic, "run_cocotb", run_cocotb)
    monkeypatch.setattr(logic, "run_reset", lambda folder: [("reset.outputs_known_after_reset", True)])
    levels = made_up_levels(tmp_path)
    assert logic.main(["--run", str(tmp_path / "run"), "--tables", str(MADE_UP), "--level-tables", str(levels),
                       "--pam4-trace", "ss"]) == 0
    assert asked["LARIX_PAM4_TRACE_CORNER"] == "ss" and "LARIX_TRACE" not in asked
    assert "made-up" in asked["LARIX_TABLE_SOURCE"] and "made-up levels" in asked["LARIX_LEVEL_SOURCE"]
    assert Path(asked["LARIX_PAM4_TRACE"]) == (tmp_path / "run" / "training_pam4.csv").resolve()
    out = capsys.readouterr().out.splitlines()
    assert "level tables from made-up levels for the logic bench's reader tests" in out
