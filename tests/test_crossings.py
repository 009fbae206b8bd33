import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = [
    {"name": "pam4_eye_height", "figure": "pam4.eye_height_mv", "min": 25},
    {"name": "pam4_rlm", "figure": "pam4.rlm", "min": 0.95},
    {"name": "pam4_eye_stretch", "figure": "pam4.eye_height_mv", "min": 40, "stretch": True},
    {"name": "rout_high", "figure": "blocks.rout_max_ohm", "max": 55, "corners": ["ss"]},
    {"name": "switched_fraction", "figure": "static.switched_fraction_min", "min": 0.98, "corners": ["tt", "ss", "ff"]},
]


def run(bench, corner, text, exit_code=0, held=None, stderr=""):
    return crossings.CrossingRun(bench, corner, held or {}, f"/made/up/{bench}_{corner}", exit_code, 60.0, 120.0,
                                 text, stderr)


def test_a_figure_that_misses_a_row_is_bold_and_listed():
    runs = [run("pam4", "ss_cold", "eye_height_mv = 30.5\nrlm = 0.931\n")]
    text = crossings.table_text(runs, ROWS, "made-up command")
    assert "**0.931**" in text
    assert "pam4 at ss_cold: rlm = 0.931 (pam4_rlm)" in text
    # a stretch row does not count, so 30.5 mV is no miss
    assert "| 30.5 |" in text
    assert "eye_height_mv = 30.5" not in text


def test_a_row_of_one_locked_corner_holds_at_every_crossing():
    runs = [run("blocks", "ff_high_r", "rout_max_ohm = 56.1\n")]
    text = crossings.table_text(runs, ROWS, "made-up command")
    assert "blocks at ff_high_r: rout_max_ohm = 56.1 (rout_high)" in text


def test_a_failed_bench_and_low_headroom_are_listed():
    runs = [run("lane", "ss_low_r", "", exit_code=1, stderr="error: the lane stalled\n"),
            run("blocks", "ss_cold", "cs_low_v = 0.081\n")]
    text = crossings.table_text(runs, ROWS, "made-up command")
    assert "lane at ss_low_r: bench failed, exit code 1: error: the lane stalled" in text
    assert "blocks at ss_cold: cs_low_v = 0.081 V, under the 0.1 V budget" in text
    assert "blocks at ss_cold: fb1_vds_low_v not printed" in text


def test_the_static_bench_is_held_to_its_rows_at_every_crossing():
    runs = [run("static", "ss_low_r", "switched_fraction_min = 0.8301\npad_current_min_ma = 7.246\n"),
            run("static", "ss_cold", "switched_fraction_min = 0.9999\n")]
    text = crossings.table_text(runs, ROWS, "made-up command")
    assert "**0.8301**" in text and "| 7.246 |" in text
    assert "static at ss_low_r: switched_fraction_min = 0.8301 (switched_fraction)" in text
    assert "static at ss_cold: switched_fraction_min" not in text


def test_held_codes_come_from_a_trained_run_only():
    trained = run("pam4", "ff_room", "term_code = 12\ntrim_code = 17\nlevel_fail = 0\n")
    assert crossings.held_codes(trained) == {"term": 12, "trim": 17}
    with pytest.raises(ValueError):
        crossings.held_codes(run("pam4", "ff_room", "term_code = 12\ntrim_code = 31\nlevel_fail = 1\n"))
    with pytest.raises(ValueError):
        crossings.held_codes(run("pam4", "ff_room", "", exit_code=1))


def test_runs_are_recorded_and_read_back(tmp_path):
    runs = [run("pam4", "ff_cold", "rlm = 0.97\n", held={"term": 12, "trim": 17})]
    crossings.save_runs(runs, "made-up command", tmp_path / "runs.json")
    command, loaded = crossings.load_runs(tmp_path / "runs.json")
    assert command == "made-up command" and loaded == runs
    (tmp_path / "empty.json").write_text("{}")
    with pytest.raises(ValueError):
        crossings.load_runs(tmp_path / "empty.json")


def test_only_some_benches_run_again_and_the_others_are_kept(tmp_path, monkeypatch):
    earlier = [run("lane", "ss_cold", "bit_errors = 0\n"), run("pam4", "ss_cold", "rlm = 0.90\n")]
    crossings.save_runs(earlier, "first command", tmp_path / "runs.json")
    again = [run("pam4", "ss_cold", "rlm = 0.97\n")]
    monkeypatch.setattr(crossings, "run_all", lambda folder, benches, at_once: again)
    assert crossings.main([str(tmp_path / "table.md"), "--run", str(tmp_path), "--only", "pam4"]) == 0
    command, runs = crossings.load_runs(tmp_path / "runs.json")
    assert command.startswith("first command, then ")
    assert [(entry.bench, entry.stdout) for entry in runs] == [("lane", "bit_errors = 0\n"), ("pam4", "rlm = 0.97\n")]
