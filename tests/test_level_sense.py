import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from larix import calibration, level_sense, spice
from larix.level_sense import TripError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
VDD = 0.7


def bisection_text(trip, swap=False, vdd=VDD):
    """Decision lines as the bisection deck prints them, for an ideal comparator."""
    lines = []
    low, high = -level_sense.TRIP_RANGE_V, level_sense.TRIP_RANGE_V
    for step in range(-2, level_sense.HALVINGS):
        middle = low if step == -2 else high if step == -1 else (low + high) / 2
        above = middle > trip
        outp = above != swap
        lines.append(f"decision {step} {middle:.6g} {vdd if outp else 1e-6:g} {1e-6 if outp else vdd:g}")
        if step >= 0:
            if above:
                high = middle
            else:
                low = middle
    return "\n".join(lines + ["larix run complete"]) + "\n"


class Setup:
    corner = "tt"
    vdd = VDD
    header = "* tt\n.param vdd=0.7\n"
    cells = CELLS


# Cell

def level_body():
    return calibration._subcircuit_body(CELLS, "level_sense")


def test_ports_are_the_ones_the_logic_and_benches_use():
    header = next(line for line in CELLS.splitlines() if line.startswith(".subckt level_sense"))
    assert header.split()[2:] == ["padp", "padn", "clk", "swap", "outp", "outn", "vdd", "vss"]


def test_devices_passives_and_wire_loads_follow_the_cell_rules():
    body = [line for line in level_body() if line.strip() and not line.startswith("*")]
    nets = set()
    loaded = set()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            assert re.search(r"\bnfin=\d+\b", line) and "l=20n" in line and "$" in line, line
            nets.update(words[1:4])
        elif kind == "R":
            assert re.search(r"\{\d+(\.\d+)?k\*rfac\}", line) and "$" in line, line
            nets.update(words[1:3])
        elif kind == "C" and words[0].startswith("Cw"):
            assert words[2] == "vss" and "*cfac*wireload}" in words[3], line
            loaded.add(words[1])
        elif kind == "C":
            assert re.search(r"\{\d+f\*cfac\}", line) and "$" in line, line
            nets.add(words[1])
        elif kind == "X":
            assert words[-1] == "strongarm"
            nets.update(words[1:-1])
    assert nets - {"vdd", "vss", "outp", "outn"} <= loaded


def test_level_cells_gives_level_sense_a_comparator_of_its_own():
    named = level_sense.level_cells(CELLS)
    names = re.findall(r"^\.subckt (\S+)", named, re.MULTILINE)
    assert names.count("strongarm") == 1 and names.count(level_sense.COMPARATOR) == 1
    assert (calibration._subcircuit_body(named, level_sense.COMPARATOR)
            == calibration._subcircuit_body(named, "strongarm"))
    instance = [line for line in calibration._subcircuit_body(named, "level_sense") if line.startswith("X")]
    assert instance == ["Xcomparator inp inn clk outp outn vdd vss level_strongarm"]
    with pytest.raises(ValueError, match="already holds"):
        level_sense.level_cells(named)


def test_a_level_sense_without_its_comparator_fails():
    cells = CELLS.replace("Xcomparator inp inn clk outp outn vdd vss strongarm", "")
    with pytest.raises(ValueError, match="0 times"):
        level_sense.level_cells(cells)


def instance(line):
    return [word for word in line.split()[1:] if "=" not in word][-1]


def test_no_bench_lists_a_cell_beside_one_that_instantiates_it():
    # signoff writes a listed parent's children into its netlist, so a child listed beside it
    # would be defined twice
    with open(spice.CONFIG, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    for bench in benches:
        listed = set(bench.get("cell", []))
        for cell in listed:
            text = (ROOT / "cells" / f"{cell}.sp").read_text()
            children = {instance(line) for line in text.splitlines() if line[:1].upper() == "X"}
            assert not children & listed, f"{bench['name']} lists {cell} and {children & listed}"


def test_the_mismatch_netlist_holds_both_comparators_once():
    # each listed cell with the cells it instantiates in front of it, as signoff writes them
    with open(spice.CONFIG, "rb") as handle:
        bench = next(entry for entry in tomllib.load(handle)["bench"] if entry["name"] == "mismatch")
    parts = []
    for cell in bench["cell"]:
        text = (ROOT / "cells" / f"{cell}.sp").read_text()
        children = [instance(line) for line in text.splitlines() if line[:1].upper() == "X"]
        parts += [(ROOT / "cells" / f"{child}.sp").read_text() for child in children] + [text]
    netlist = "\n".join(parts)
    names = re.findall(r"^\.subckt (\S+)", netlist, re.MULTILINE)
    assert len(names) == len(set(names))
    assert {"level_sense", "replica", "strongarm"} <= set(names)
    assert calibration.draw_offsets(11, netlist) and level_sense.draw_offsets(11, netlist)


# Draws

def test_level_draws_are_fixed_by_the_seed_and_cover_both_cells():
    first = level_sense.draw_offsets(11, CELLS)
    assert first == level_sense.draw_offsets(11, CELLS)
    assert first != level_sense.draw_offsets(23, CELLS)
    named = level_sense.level_cells(CELLS)
    wanted = {(cell, device) for cell in level_sense.MISMATCH_CELLS
              for device, _ in calibration.subcircuit_devices(named, cell)}
    assert set(first) == wanted


def test_level_draws_scale_with_fins():
    named = level_sense.level_cells(CELLS)
    fins = {(cell, device): count for cell in level_sense.MISMATCH_CELLS
            for device, count in calibration.subcircuit_devices(named, cell)}
    standard = [value * math.sqrt(fins[key]) / calibration.SIGMA_VT
                for seed in range(40) for key, value in level_sense.draw_offsets(seed, CELLS).items()]
    assert np.std(standard) == pytest.approx(1.0, abs=0.1)


def test_level_draws_share_nothing_with_the_calibration_draws():
    pairs = [(calibration.draw_offsets(seed, CELLS)[("strongarm", "Ninp")],
              level_sense.draw_offsets(seed, CELLS)[(level_sense.COMPARATOR, "Ninp")]) for seed in range(200)]
    calibration_side, level_side = np.array(pairs).T
    assert not np.any(calibration_side == level_side)
    assert abs(np.corrcoef(calibration_side, level_side)[0, 1]) < 0.2


def test_level_offsets_land_only_on_the_level_devices():
    named = level_sense.level_cells(CELLS)
    written = calibration.apply_offsets(named, level_sense.draw_offsets(11, CELLS))
    assert not any("delvtrand" in line for line in calibration._subcircuit_body(written, "strongarm"))
    for cell in level_sense.MISMATCH_CELLS:
        devices = [line for line in calibration._subcircuit_body(written, cell) if line.startswith("N")]
        assert devices and all("delvtrand=" in line for line in devices)


# Decks

def test_the_bisection_deck_holds_the_pads_swap_and_latch():
    deck = level_sense.trip_deck(Setup(), level_sense.level_cells(CELLS), 0.5, swap=True)
    assert deck.startswith("* Level comparator trip")
    assert "Vpadp padp 0 0.5" in deck and "Vpadn padn 0 0.5" in deck
    assert "Vswap swap 0 0.7" in deck
    assert f"while step < {level_sense.HALVINGS}" in deck
    assert "if answern > answerp" in deck
    assert re.search(r"^\.ic v\(xlevel\.xcomparator\.set\)=0 v\(xlevel\.xcomparator\.reset\)=0\.7", deck, re.MULTILINE)
    assert "larix run complete" in deck
    after_high = level_sense.trip_deck(Setup(), level_sense.level_cells(CELLS), 0.5, after_high=True)
    assert "Vswap swap 0 0" in after_high and "if answerp > answern" in after_high
    assert re.search(r"^\.ic v\(xlevel\.xcomparator\.set\)=0\.7 v\(xlevel\.xcomparator\.reset\)=0 ", after_high, re.MULTILINE)


def test_the_staircase_deck_steps_both_pads_and_reads_each_period():
    levels = [-1e-3, 0.0, 1e-3]
    deck = level_sense.staircase_deck(Setup(), level_sense.level_cells(CELLS), 0.5, levels, 64e-9)
    padp = re.search(r"^Vpadp padp 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    padn = re.search(r"^Vpadn padn 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert padp[:2] == ["0", "0.4995000"] and padp[-1] == "0.5005000" and padn[-1] == "0.4995000"
    assert "tran 1p 192.0000n" in deck
    reads = re.findall(r"meas tran answerp find v\(outp\) at=(\S+)n", deck)
    assert [float(at) for at in reads] == pytest.approx([63.8, 127.8, 191.8])


# Reading

@pytest.mark.parametrize("trip", [1.234e-3, -6.1e-3, 0.0])
@pytest.mark.parametrize("swap", [False, True])
def test_a_bisection_reads_back_its_trip(trip, swap):
    resolution = 2 * level_sense.TRIP_RANGE_V / 2 ** level_sense.HALVINGS
    assert level_sense.read_trip(bisection_text(trip, swap), VDD, swap) == pytest.approx(trip, abs=resolution)


def test_a_run_that_prints_no_decision_fails():
    with pytest.raises(TripError, match="printed no decision"):
        level_sense.read_trip("larix run complete\n", VDD)
    with pytest.raises(TripError, match="printed no decision"):
        level_sense.read_staircase("", VDD, [0.0, 1e-3])


def test_a_short_bisection_fails():
    text = "\n".join(bisection_text(1e-3).splitlines()[:-3])
    with pytest.raises(TripError, match="expected -2 to"):
        level_sense.read_trip(text, VDD)


def test_an_undecided_or_garbled_decision_fails():
    lines = bisection_text(1e-3).splitlines()
    lines[5] = re.sub(r"\S+ \S+$", "0.35 0.35", lines[5])
    with pytest.raises(TripError, match="undecided"):
        level_sense.read_trip("\n".join(lines), VDD)
    lines = bisection_text(1e-3).splitlines()
    lines[5] = re.sub(r"\S+$", "nan?", lines[5])
    with pytest.raises(TripError):
        level_sense.read_trip("\n".join(lines), VDD)


def test_a_trip_outside_the_range_or_the_wrong_sense_fails():
    with pytest.raises(TripError, match="outside"):
        level_sense.read_trip(bisection_text(0.03), VDD)
    with pytest.raises(TripError, match="outside"):
        level_sense.read_trip(bisection_text(1e-3, swap=True), VDD, swap=False)


def test_a_step_off_the_bracket_fails():
    lines = bisection_text(1e-3).splitlines()
    step, middle, *rest = lines[6].split()[1:]
    lines[6] = " ".join(["decision", step, f"{float(middle) + 1e-3:.6g}", *rest])
    with pytest.raises(TripError, match="not the middle"):
        level_sense.read_trip("\n".join(lines), VDD)


def staircase_text(levels, answers):
    return "\n".join(f"decision {index} {level:.9e} {VDD if up else 1e-6} {1e-6 if up else VDD}"
                     for index, (level, up) in enumerate(zip(levels, answers))) + "\nlarix run complete\n"


def test_a_staircase_reads_its_single_flip():
    levels = [0.8e-3, 0.82e-3, 0.84e-3, 0.86e-3]
    assert level_sense.read_staircase(staircase_text(levels, [False, False, True, True]), VDD, levels) == pytest.approx(0.83e-3)
    with pytest.raises(TripError, match="2 times"):
        level_sense.read_staircase(staircase_text(levels, [False, True, False, False]), VDD, levels)
    with pytest.raises(TripError, match="0 times"):
        level_sense.read_staircase(staircase_text(levels, [True] * 4), VDD, levels)
    with pytest.raises(TripError, match="3 decisions for 4"):
        level_sense.read_staircase(staircase_text(levels[:3], [False, True, True]), VDD, levels)


def test_trip_v_fails_when_every_run_prints_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "larix run complete\n")
    with pytest.raises(TripError, match="printed no decision"):
        level_sense.trip_v(Setup(), tmp_path, 0.5)


# The bench's figures

def test_level_figures_of_known_trips():
    trips = [1e-3 + delta for delta in (2e-3, -2e-3, 1e-3, -1e-3)]
    figures = mismatch.level_figures(1e-3, -1e-3, trips)
    assert figures["level_offset_3sigma_mv"] == pytest.approx(3 * math.sqrt(2.5))
    assert figures["level_nominal_offset_mv"] == pytest.approx(1.0)
    assert figures["level_offset_max_mv"] == pytest.approx(2.0)
    assert figures["level_seeds"] == 4
    assert figures["level_hysteresis_mv"] == pytest.approx(1.0)


# On the kit's models

def test_chopping_turns_the_trip_round_at_tt(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    straight = level_sense.trip_v(setup, tmp_path / "straight", 0.5)
    swapped = level_sense.trip_v(setup, tmp_path / "swapped", 0.5, swap=True)
    assert abs(straight) < 2e-3
    assert straight + swapped == pytest.approx(0.0, abs=0.1e-3)
