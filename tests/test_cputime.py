import os

import pytest

from larix import cputime


def bench_run(root, name, start, end, cpu, decks=None):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* corner\n")
    (folder / "command.log").write_text(f"eye_height_mv = 150\ncpu_seconds = {cpu}\n")
    if decks is not None:
        (folder / "cpu.tsv").write_text("deck\tcpu_s\twall_s\n" + "".join(f"{deck}\t{value}\t1.0\n"
                                                                       for deck, value in decks))
        os.utime(folder / "cpu.tsv", (end, end))
    os.utime(folder / "header.spice", (start, start))
    os.utime(folder / "command.log", (end, end))
    return folder


def test_runs_in_order_with_their_start_wall_and_cpu(tmp_path):
    bench_run(tmp_path, "spec/blocks/tt", 1000, 1600, 900.5, [("pulse", 300), ("pulse", 200), ("step", 50)])
    bench_run(tmp_path, "spec/lane/tt", 940, 1480, 517)
    bench_run(tmp_path, "faults/tap_dac_bits_crossed/spec/static/tt", 2000, 2060, 82)
    runs = cputime.read_runs(tmp_path)
    assert [run.name for run in runs] == ["spec/lane/tt", "spec/blocks/tt", "faults/tap_dac_bits_crossed/spec/static/tt"]
    assert [run.start_s for run in runs] == [0, 60, 1060]
    assert [run.wall_s for run in runs] == [540, 600, 60]
    assert runs[1].cpu_s == 900.5 and runs[1].decks == {"pulse": 500.0, "step": 50.0}
    text = cputime.table(runs)
    assert "| spec/blocks/tt | 1.0 | 10.0 | 900 |" in text
    assert "Benches 23.6 CPU-minutes, faults 1.4, total 25.0, last run ended 18.7 minutes" in text
    assert cputime.kinds_table(runs, 1).splitlines()[2:] == ["| spec/blocks/tt | pulse | 500 |",
                                                            "| spec/blocks/tt | step | 50 |"]


def test_a_log_without_its_cpu_time_or_twice_fails(tmp_path):
    folder = bench_run(tmp_path, "spec/lane/tt", 0, 10, 5)
    (folder / "command.log").write_text("eye_height_mv = 150\n")
    with pytest.raises(ValueError, match="0 times"):
        cputime.read_runs(tmp_path)
    (folder / "command.log").write_text("cpu_seconds = 5\ncpu_seconds = 6\n")
    with pytest.raises(ValueError, match="2 times"):
        cputime.read_runs(tmp_path)


def test_a_garbled_ledger_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench run"):
        cputime.read_runs(tmp_path)
    folder = bench_run(tmp_path, "spec/lane/tt", 0, 10, 5, [("lane", 4)])
    (folder / "cpu.tsv").write_text("deck\tcpu_s\twall_s\nlane 4.0\n")
    with pytest.raises(ValueError, match="unparsed line"):
        cputime.read_runs(tmp_path)
    (folder / "cpu.tsv").write_text("lane\t4.0\t1.0\n")
    with pytest.raises(ValueError, match="no header"):
        cputime.read_runs(tmp_path)
