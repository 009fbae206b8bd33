import re
from pathlib import Path

import pytest

from larix import codes, lane, prbs, spice


def write(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    return deck


def test_a_complete_run_gives_its_figures(tmp_path):
    deck = write(tmp_path, """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
echo "divider = $&half"
echo "larix run complete"
.endc
.end
""")
    figures = spice.read_figures(spice.run(deck, tmp_path))
    assert figures["divider"] == pytest.approx(0.75)


def test_every_run_is_counted_in_the_ledger(tmp_path):
    deck = write(tmp_path, """* divider
V1 a 0 1
R1 a 0 1k
.control
op
echo "larix run complete"
.endc
.end
""")
    before = len(spice.LEDGER)
    spice.run(deck, tmp_path)
    figures = spice.cpu_figures(tmp_path)
    assert len(spice.LEDGER) == before + 1
    name, cpu, wall = spice.LEDGER[-1]
    assert name == "deck" and 0 <= cpu and 0 < wall
    assert figures["ngspice_runs"] == len(spice.LEDGER)
    assert figures["cpu_seconds"] >= figures["ngspice_cpu_seconds"] >= cpu
    rows = (tmp_path / "cpu.tsv").read_text().splitlines()
    assert rows[0] == "deck\tcpu_s\twall_s"
    assert rows[-1].startswith("deck\t") and len(rows) == len(spice.LEDGER) + 1


def test_a_bench_prints_its_figures_then_its_cpu_time(tmp_path, capsys):
    assert spice.print_figures(lambda: {"eye_height_mv": 148.25}, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "eye_height_mv = 148.25"
    assert [line.split(" = ")[0] for line in lines[1:]] == ["cpu_seconds", "ngspice_cpu_seconds", "ngspice_runs"]


def test_a_bench_that_cannot_measure_prints_no_figure(tmp_path, capsys):
    def broken():
        raise spice.SimulationError("ngspice exited 1")

    assert spice.print_figures(broken, tmp_path) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.strip() == "error: ngspice exited 1"


def test_a_deck_that_stops_short_fails(tmp_path):
    deck = write(tmp_path, """* no end marker
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
""")
    with pytest.raises(spice.SimulationError, match="stopped before the end"):
        spice.run(deck, tmp_path)


def test_a_failed_measure_fails_even_with_the_end_marker(tmp_path):
    deck = write(tmp_path, """* measure that never crosses
V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 a 0 1k
.control
tran 0.1n 10n
meas tran late when v(a)=2 rise=1
echo "larix run complete"
.endc
.end
""")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_a_missing_subcircuit_fails(tmp_path):
    deck = write(tmp_path, """* missing cell
X1 a 0 nosuchcell
V1 a 0 1
.control
op
echo "larix run complete"
.endc
.end
""")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


# Cells

def test_every_cell_file_is_a_listed_leaf_or_mux4():
    assert set((spice.ROOT / "cells").glob("*.sp")) == {*spice.cell_files(), spice.MUX4}


def test_a_local_lane_deck_defines_every_subcircuit_once(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    deck = lane.lane_deck(setup, prbs.prbs7(16), codes.defaults(), 1e-9)
    included = [Path(path) for path in re.findall(r"^\.include (\S+)$", deck, re.MULTILINE)]
    text = deck + "".join(path.read_text() for path in included if spice.ROOT in path.parents)
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert {"cmos_latch", "mux4", "larix_tx"} <= set(names)
    assert len(names) == len(set(names))


def test_a_driver_deck_holds_no_quarter_rate_mux(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    deck = lane.deck_head(setup, "driver", lane.DRIVER_FILES) + lane.driver(setup, prbs.prbs7(16), codes.defaults())
    included = [Path(path) for path in re.findall(r"^\.include (\S+)$", deck, re.MULTILINE)]
    text = deck + "".join(path.read_text() for path in included if spice.ROOT in path.parents)
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert "larix_driver" in names and "mux4" not in names and "larix_tx" not in names
    assert len(names) == len(set(names))
    assert re.search(r"^Xtx e eb o ob le leb lo lob ckinp ckinn iref .* larix_driver wiring=2$", deck, re.MULTILINE)


def test_the_transmitter_is_its_serializers_and_the_driver():
    top = lane.TOP.read_text()
    instances = [line.split()[0] for line in top.splitlines() if line.startswith("X")]
    assert instances == ["Xqbuf", "Xeven", "Xodd", "Xqbufl", "Xevenl", "Xoddl", "Xdriver"]
    assert lane.DRIVER_PATH == "xtx.xdriver"


def test_header_follows_the_corner():
    text = spice.header_text("ss")
    assert "7nm_SS.pm" in text
    assert ".temp 105" in text
    assert ".param vdd=0.665" in text
    assert ".param rfac=1.15" in text


# Singular-matrix warnings and gmin stepping

RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xtx.xbias.nreff#t and vss_bias#branch

Note: Dynamic gmin stepping completed
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


def test_a_warning_that_gmin_stepping_recovered_from_is_taken_out():
    assert "singular" not in spice.without_recovered_steps(RECOVERED_LOG)
    assert "Dynamic gmin stepping completed" in spice.without_recovered_steps(RECOVERED_LOG)


def test_a_singular_matrix_outside_a_completed_pass_stays():
    unfinished = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
    assert spice.FATAL.search(spice.without_recovered_steps(unfinished))
    alone = "Warning: singular matrix:  check node a\nDoing analysis at TEMP = 27\n"
    assert spice.FATAL.search(spice.without_recovered_steps(alone))
    after = RECOVERED_LOG + "Warning: singular matrix:  check node b\n"
    assert spice.FATAL.search(spice.without_recovered_steps(after))


def test_a_pass_that_never_completed_keeps_its_warning():
    failed = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
    assert spice.FATAL.search(spice.without_recovered_steps(failed + RECOVERED_LOG))
    assert not spice.FATAL.search(spice.without_recovered_steps(RECOVERED_LOG + RECOVERED_LOG))


def test_a_recorded_command_names_no_folder_of_the_machine(tmp_path):
    inside = spice.ROOT / "build" / "crossings"
    words = ["python3", "benches/crossings.py", "--run", str(tmp_path / "run"), "doc/crossings.md"]
    assert spice.recorded_command(words) == "python3 benches/crossings.py --run RUN doc/crossings.md"
    assert spice.recorded_command(["python3", "x.py", f"--run={inside}"]) == "python3 x.py --run=build/crossings"
    assert spice.shown_folder(inside) == "build/crossings"


FALLBACK_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xbias.nturn7#di

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_a_warning_of_an_operating_point_that_source_stepping_found_is_taken_out():
    assert not spice.FATAL.search(spice.without_recovered_steps(FALLBACK_LOG))
    assert not spice.FATAL.search(spice.without_recovered_steps(RECOVERED_LOG + FALLBACK_LOG))


def test_a_warning_stays_where_every_fallback_failed():
    failed = FALLBACK_LOG.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert spice.FATAL.search(spice.without_recovered_steps(failed))
    assert spice.FATAL.search(spice.without_recovered_steps(failed + FALLBACK_LOG))
    no_failed_pass = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n" \
                     "Note: Source stepping completed\n"
    assert spice.FATAL.search(spice.without_recovered_steps(no_failed_pass))
