import math
from pathlib import Path

import numpy as np
import pytest

from larix import calibration, spice
from larix.calibration import ReplicaTable, TableError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def table(difference, up, resistance=None):
    if resistance is None:
        resistance = [60.0 / (1 + 0.01 * code) for code in range(64)]
    return ReplicaTable(codes=list(range(64)), difference_v=list(difference), up=list(up),
                        resistance_ohm=list(resistance))


def ramp(trip_v):
    """1 mV a code from -20.5 mV at code 0, up wherever the input is below the trip."""
    difference = [(code - 20.5) * 1e-3 for code in range(64)]
    return table(difference, [value < trip_v for value in difference])


# delvtrand on the kit's model

DEVICE_DECK = """* delvtrand on one device
.include {model}
.temp 25
Vg g 0 0.4
Vd0 d0 0 0.45
N0 d0 g 0 0 nmos_lvt l=20n nfin=4
Vd1 d1 0 0.45
N1 d1 g 0 0 nmos_lvt l=20n nfin=4 delvtrand={shift}
Vs s 0 0.7
Vpg pg 0 0.3
Vpd0 pd0 0 0.25
Np0 pd0 pg s s pmos_lvt l=20n nfin=4
Vpd1 pd1 0 0.25
Np1 pd1 pg s s pmos_lvt l=20n nfin=4 delvtrand={shift}
.control
dc vg 0.15 0.55 0.0005
meas dc ngate0 find v(g) when i(vd0)=-5u
meas dc ngate1 find v(g) when i(vd1)=-5u
dc vpg 0.55 0.15 -0.0005
meas dc pgate0 find v(pg) when i(vpd0)=5u
meas dc pgate1 find v(pg) when i(vpd1)=5u
echo "larix run complete"
.endc
.end
"""


@pytest.mark.parametrize("shift", [0.010, -0.007])
def test_delvtrand_lowers_the_threshold_magnitude_by_its_value_in_volts(tmp_path, shift):
    model = spice.PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    deck = tmp_path / "device.sp"
    deck.write_text(DEVICE_DECK.format(model=model, shift=shift))
    figures = spice.read_figures(spice.run(deck, tmp_path))
    # gate voltage for the same current, NMOS from ground and PMOS from 0.7 V
    assert figures["ngate1"] - figures["ngate0"] == pytest.approx(-shift, abs=5e-5)
    assert figures["pgate1"] - figures["pgate0"] == pytest.approx(shift, abs=5e-5)


# Draws

def test_every_device_of_both_cells_gets_its_own_draw():
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    offsets = calibration.draw_offsets(11, cells)
    written = calibration.apply_offsets(cells, offsets)
    wanted = sum(len(calibration.subcircuit_devices(cells, name)) for name in calibration.MISMATCH_CELLS)
    assert written.count("delvtrand=") == wanted
    assert not any("delvtrand" in line for line in calibration._subcircuit_body(written, "term"))
    assert len([key for key in offsets if key[0] == "bench"]) == calibration.SINK_STACK


def test_draws_are_fixed_by_the_seed_and_scale_with_fins():
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    assert calibration.draw_offsets(11, cells) == calibration.draw_offsets(11, cells)
    assert calibration.draw_offsets(11, cells) != calibration.draw_offsets(23, cells)
    fins = {(cell, name): count for cell in calibration.MISMATCH_CELLS
            for name, count in calibration.subcircuit_devices(cells, cell)}
    standard = [value * math.sqrt(fins[key]) / calibration.SIGMA_VT
                for seed in range(40) for key, value in calibration.draw_offsets(seed, cells).items()
                if key in fins]
    assert np.std(standard) == pytest.approx(1.0, abs=0.1)


def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit strongarm"):
        calibration.draw_offsets(11, ".subckt replica a b\nN1 a b 0 0 nmos_lvt nfin=4\n.ends\n")


# Decisions and the table

def test_decisions_read_both_outputs():
    assert calibration.decisions([0.69, 0.01], [0.0, 0.7], 0.7) == [True, False]


def test_an_undecided_comparator_fails():
    with pytest.raises(TableError, match="undecided at code 1"):
        calibration.decisions([0.69, 0.35], [0.0, 0.35], 0.7)


def test_offset_of_a_known_trip():
    # the flip lies between 2.5 and 3.5 mV, so the offset reads 3.0 mV
    assert calibration.comparator_offset_v(ramp(3.2e-3)) == pytest.approx(3.0e-3, abs=1e-9)
    assert calibration.comparator_offset_v(ramp(-4.7e-3)) == pytest.approx(-5.0e-3, abs=1e-9)
    assert calibration.trip_index(ramp(-4.7e-3)) == 16


def test_swapped_decisions_fail():
    swapped = ramp(3.2e-3)
    swapped.up = [not value for value in swapped.up]
    with pytest.raises(TableError, match="not up at low codes"):
        calibration.comparator_offset_v(swapped)


def test_a_second_flip_fails():
    twice = ramp(3.2e-3)
    twice.up[40] = True
    with pytest.raises(TableError, match="flips at"):
        calibration.check_table(twice)


def test_no_flip_has_no_offset():
    with pytest.raises(TableError, match="does not change"):
        calibration.comparator_offset_v(ramp(1.0))


def test_a_table_that_is_not_monotonic_fails():
    bent = ramp(3.2e-3)
    bent.difference_v[30] = bent.difference_v[29] - 1e-4
    with pytest.raises(TableError, match="does not rise with the code at code 30"):
        calibration.check_table(bent)
    flat = ramp(3.2e-3)
    flat.resistance_ohm[12] = flat.resistance_ohm[11]
    with pytest.raises(TableError, match="does not fall with the code at code 12"):
        calibration.check_table(flat)


def test_a_short_or_garbled_table_fails(tmp_path):
    short = ramp(3.2e-3)
    short.up = short.up[:63]
    with pytest.raises(TableError, match="63 entries"):
        calibration.check_table(short)
    with pytest.raises(TableError, match="garbled.txt:4: not a number"):
        calibration.read_table(CASES / "replica_table_garbled.txt")
    with pytest.raises(TableError, match="no table"):
        calibration.read_table(tmp_path / "none.txt")


def test_a_table_survives_writing_and_reading(tmp_path):
    known = ramp(-4.7e-3)
    known.replica_current_a = [1e-3] * 64
    known.reference_current_a = [1.001e-3] * 64
    calibration.write_table(known, tmp_path / "table.txt")
    again = calibration.read_table(tmp_path / "table.txt")
    assert again.up == known.up
    assert again.difference_v == pytest.approx(known.difference_v, rel=1e-8)
    assert again.reference_current_a == pytest.approx(known.reference_current_a)


# Spread over seeds

def test_three_sigma_of_known_deviations_in_both_orders():
    values = [0.01, -0.01, 0.02, -0.02]
    assert calibration.three_sigma(values) == pytest.approx(3 * math.sqrt(2.5e-4))
    assert calibration.three_sigma(values[::-1]) == pytest.approx(3 * math.sqrt(2.5e-4))
    assert calibration.three_sigma([0.03, 0.0]) == pytest.approx(calibration.three_sigma([0.0, 0.03]))
    assert calibration.three_sigma([0.03, 0.0]) == pytest.approx(3 * math.sqrt(4.5e-4))


def test_a_common_shift_counts_in_three_sigma():
    assert calibration.three_sigma([0.01] * 30) == pytest.approx(0.03)


def test_three_sigma_needs_real_values():
    with pytest.raises(ValueError):
        calibration.three_sigma([0.01])
    with pytest.raises(ValueError):
        calibration.three_sigma([0.01, float("nan")])


def test_shift_of_the_calibrated_resistance():
    resistance = [60.0 / (1 + 0.01 * code) for code in range(64)]
    # one code up is 1/1.28 of a step lower in resistance than at code 27
    assert calibration.calibrated_shift(resistance, 28, 27) == pytest.approx(1.27 / 1.28 - 1)
    assert calibration.calibrated_shift(resistance, 24, 27) == pytest.approx(1.27 / 1.24 - 1)
    assert calibration.calibrated_shift(resistance, 27, 27) == 0.0
    with pytest.raises(ValueError):
        calibration.calibrated_shift(resistance, 64, 27)


def test_the_typical_table_from_a_run():
    typical = calibration.read_table(CASES / "replica_table_tt.txt")
    # the comparator still asks for more at code 26 (+0.26 mV) and stops at code 27 (+2.16 mV)
    assert calibration.trip_index(typical) == 27
    assert calibration.comparator_offset_v(typical) == pytest.approx(1.2104e-3, abs=1e-6)
    assert typical.resistance_ohm[27] == pytest.approx(49.457, abs=1e-3)
    assert typical.replica_current_a[27] == pytest.approx(1.0029e-3, rel=1e-3)


# The transient's window

def slope(crossing_code, step_v=2e-3):
    """DC difference rising by step_v a code, turning positive at crossing_code."""
    return [(code - crossing_code + 0.5) * step_v for code in range(64)]


def test_the_window_around_a_typical_crossing():
    # -13 mV at code 18 is the first code out below and +13 mV at code 31 the first above,
    # and two spare codes go on each side
    assert calibration.decision_window(slope(25)) == (16, 33)
    # at 1.5 mV a code the margin takes more codes
    assert calibration.decision_window(slope(41, 1.5e-3)) == (30, 51)


def test_a_window_near_either_end_of_the_range_stops_there():
    assert calibration.decision_window(slope(5)) == (0, 13)
    assert calibration.decision_window(slope(59)) == (50, 63)


def test_without_a_crossing_the_whole_range_runs():
    assert calibration.decision_window(slope(70)) == (0, 63)
    assert calibration.decision_window(slope(-3)) == (0, 63)
    assert calibration.decision_window(slope(0)) == (0, 63)


def test_a_window_needs_a_rising_difference():
    bent = slope(25)
    bent[40] = bent[39]
    with pytest.raises(TableError, match="does not rise"):
        calibration.decision_window(bent)
    with pytest.raises(TableError, match="63 entries"):
        calibration.decision_window(slope(25)[:63])


def test_decisions_outside_the_window_follow_the_dc_sign():
    difference = slope(25)
    decided = [code < 27 for code in range(16, 34)]
    up = calibration.merge_decisions(difference, (16, 33), decided)
    assert up == [code < 27 for code in range(64)]
    merged = table(difference, up)
    # the flip and both codes around it (+3 mV and +5 mV) come from the transient
    assert calibration.trip_index(merged) == 27
    assert calibration.comparator_offset_v(merged) == pytest.approx(4.0e-3, abs=1e-9)


def test_a_window_end_that_disagrees_with_the_dc_sign_fails():
    difference = slope(25)
    with pytest.raises(TableError, match=r"decided down at code 16, the end of its window 16 to 33.*-17.00 mV says up"):
        calibration.merge_decisions(difference, (16, 33), [False] * 18)
    with pytest.raises(TableError, match=r"decided up at code 33.*\+17.00 mV says down"):
        calibration.merge_decisions(difference, (16, 33), [True] * 18)


def test_window_decisions_that_flip_twice_or_the_wrong_way_fail():
    difference = slope(25)
    twice = [code < 27 or code == 30 for code in range(16, 34)]
    with pytest.raises(TableError, match=r"window 16 to 33 are not up, then down: flips at \[27, 30, 31\]"):
        calibration.merge_decisions(difference, (16, 33), twice)
    with pytest.raises(TableError, match=r"not up, then down: flips at \[20\]"):
        calibration.merge_decisions(slope(70), (0, 63), [code >= 20 for code in range(64)])


def test_an_end_at_the_edge_of_the_range_is_not_held_to_the_dc_sign():
    # no code lies beyond code 0, so its decision is the transient's alone, as in a full run
    assert calibration.merge_decisions(slope(5), (0, 13), [False] * 14) == [False] * 64
    assert calibration.merge_decisions(slope(70), (0, 63), [True] * 64) == [True] * 64


def test_a_window_and_its_decisions_must_fit():
    with pytest.raises(TableError, match="17 decisions for the 18 codes 16 to 33"):
        calibration.merge_decisions(slope(25), (16, 33), [True] * 17)
    with pytest.raises(TableError, match="outside codes 0 to 63"):
        calibration.merge_decisions(slope(25), (16, 64), [True] * 49)


def test_decisions_name_the_code_of_a_window():
    with pytest.raises(TableError, match="undecided at code 17"):
        calibration.decisions([0.69, 0.35], [0.0, 0.35], 0.7, first=16)


class DeckSetup:
    header = "* tt\n.param vdd=0.7\n"
    cells = ".subckt replica a\n.ends\n.subckt strongarm a\n.ends\n"
    vdd = 0.7


def test_a_windowed_deck_starts_at_its_first_code():
    start = {"vrep": 0.5123, "xreplica.s0": 0.6}
    deck = calibration.transient_deck(DeckSetup(), DeckSetup.cells, start=start, window=(16, 33))
    # code 16 drives c4 low, and its pin starts 5 mV above ground
    assert "v(c0)=0.6950 v(c1)=0.6950 v(c2)=0.6950 v(c3)=0.6950 v(c4)=0.0050 v(c5)=0.6950" in deck
    assert ".nodeset v(vrep)=0.512300" in deck
    assert "Vc4 c4src 0 pwl(0.0000n 0.0000 " in deck
    assert "Vc0 c0src 0 pwl(0.0000n 0.7000 4.0000n 0.7000 4.0200n 0.0000 " in deck
    assert "tran 2p 72.0000n 0 50p" in deck
    assert "meas tran outp_16 find v(outp) at=3.8000n" in deck
    assert "meas tran outn_33 find v(outn) at=71.8000n" in deck
    assert "outp_15 " not in deck and "outp_34 " not in deck


def test_the_whole_range_deck_is_unchanged():
    deck = calibration.transient_deck(DeckSetup(), DeckSetup.cells)
    assert " ".join(f"v(c{bit})=0.6950" for bit in range(6)) in deck
    assert "tran 2p 256.0000n 0 50p" in deck
    assert deck.count("meas tran outp_") == 64
    assert "meas tran outp_63 find v(outp) at=255.8000n" in deck


def test_a_written_table_names_its_window(tmp_path):
    known = ramp(-4.7e-3)
    known.replica_current_a = [1e-3] * 64
    known.reference_current_a = [1.001e-3] * 64
    known.window = (8, 25)
    calibration.write_table(known, tmp_path / "table.txt")
    assert "# up from the transient at codes 8 to 25" in (tmp_path / "table.txt").read_text()
    assert calibration.read_table(tmp_path / "table.txt").up == known.up
