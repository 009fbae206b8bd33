import importlib.util
from pathlib import Path

import numpy as np
import pytest

from larix import lane

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("phasescan", ROOT / "benches" / "phasescan.py")
phasescan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phasescan)

UI = lane.UI
PS = 1e-12
WORKING = 90.0


def nrz(bits, start, edge=0.2, step=UI / 50, amplitude=0.2):
    """Bit k from start + k UI, with linear edges of edge UI centred on the boundaries."""
    levels = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    time = np.arange(0, start + (len(bits) + 1) * UI, step)
    position = (time - start) / UI
    index = np.clip(np.floor(position + 0.5 * edge).astype(int), 0, len(bits) - 1)
    previous = np.clip(index - 1, 0, len(bits) - 1)
    fraction = np.clip((position - index + 0.5 * edge) / edge, 0, 1)
    return time, levels[previous] + (levels[index] - levels[previous]) * fraction


def grid(passing):
    return {float(delay): delay in passing for delay in range(30, 151, 5)}


# Margins

def test_margin_is_the_distance_to_the_first_failing_delay():
    points = grid(range(70, 111, 5))
    assert phasescan.bracket(points, WORKING, -1) == (70, 65)
    assert phasescan.bracket(points, WORKING, 1) == (110, 115)
    assert phasescan.margin(points, WORKING, -1) == pytest.approx(25)
    assert phasescan.margin(points, WORKING, 1) == pytest.approx(25)


def test_walk_stops_at_the_first_failure_whatever_lies_beyond():
    points = grid([80, 85, 90, 95, 130, 135])
    assert phasescan.bracket(points, WORKING, 1) == (95, 100)
    assert phasescan.margin(points, WORKING, -1) == pytest.approx(15)


def test_failing_working_point_has_no_margin():
    points = grid([60, 65, 70])
    assert phasescan.bracket(points, WORKING, 1) == (None, None)
    assert phasescan.margin(points, WORKING, -1) is None


def test_side_without_a_failure_has_no_failing_delay():
    points = grid(range(30, 151, 5))
    assert phasescan.bracket(points, WORKING, 1) == (150, None)
    assert phasescan.margin(points, WORKING, 1) is None


def test_bisection_takes_a_fixed_count_of_steps_and_keeps_the_edge():
    edge = 113.3
    calls = []

    def judge(delay):
        calls.append(delay)
        return delay < edge

    passing, failing = phasescan.bisect(judge, 110, 115)
    assert len(calls) == phasescan.BISECTIONS
    assert passing < edge <= failing
    assert failing - passing == pytest.approx(5.0 / 2 ** phasescan.BISECTIONS)


def test_bisection_works_towards_earlier_delays():
    passing, failing = phasescan.bisect(lambda delay: delay > 66.1, 70, 65)
    assert failing < 66.1 < passing
    assert passing - failing == pytest.approx(0.625)


def test_summary_reads_refined_points():
    working = phasescan.WORKING_PS
    points = [phasescan.Point("tt", delay, 0 if working - 20 <= delay <= working + 21.25 else 5, 64)
              for delay in phasescan.GRID_PS + [working + 21.25, working + 21.875]]
    summary = phasescan.summarise(points, "tt")
    assert (summary.late_pass_ps, summary.late_fail_ps) == (working + 21.25, working + 21.875)
    assert summary.late_margin_ps == pytest.approx(21.875)
    assert summary.early_margin_ps == pytest.approx(25.0)


def test_run_that_could_not_be_judged_fails():
    point = phasescan.Point("tt", 90.0, None, 64, reason="ngspice exited 1")
    assert not point.passed
    assert not phasescan.Point("tt", 90.0, 0, 64, reason="ngspice exited 1").passed


# Bit check

@pytest.fixture(scope="module")
def bits():
    return phasescan.sent_bits()


def first_instant():
    return lane.FIRST_PHASE + phasescan.LEAD_BITS * UI


def test_clean_waveform_has_no_errors_and_its_latency(bits):
    time, wave = nrz(bits, lane.FIRST_PHASE + 10.3 * UI)
    errors, latency, centre = phasescan.check_bits(time, wave, bits, first_instant())
    assert errors == 0
    assert latency == pytest.approx(10.8, abs=0.05)
    assert centre == pytest.approx(first_instant() + latency * UI)


def test_one_flipped_bit_counts_once(bits):
    wrong = bits.copy()
    wrong[phasescan.LEAD_BITS + 17] ^= 1
    time, wave = nrz(wrong, lane.FIRST_PHASE + 10.3 * UI)
    assert phasescan.check_bits(time, wave, bits, first_instant())[0] == 1


def test_swapped_pairs_fail_at_every_latency(bits):
    swapped = bits.reshape(-1, 2)[:, ::-1].reshape(-1)
    time, wave = nrz(swapped, lane.FIRST_PHASE + 10.3 * UI)
    errors = phasescan.check_bits(time, wave, bits, first_instant())[0]
    assert errors >= 10


def test_pattern_checks_every_lane_and_both_halves():
    lanes = phasescan.CHECKED_BITS // 8
    assert lanes >= 8 and phasescan.CHECKED_BITS % 8 == 0


# Data against the clock

def square(time, period, first_fall):
    return np.where(((time - first_fall) % period) < period / 2, -0.2, 0.2)


@pytest.mark.parametrize("offset_ps", [-11.0, 0.0, 25.0, 60.0, -60.0])
def test_data_offset_from_the_middle_of_the_low_half(offset_ps):
    period = lane.CLOCK_PERIOD
    time = np.arange(0, 4e-9, 0.1 * PS)
    clock = square(time, period, 300 * PS)
    change = 300 * PS + period / 4 + offset_ps * PS
    data = square(time, 2 * period, change)
    found, spread = phasescan.data_offset(time, data, clock)
    assert found == pytest.approx(offset_ps * PS, abs=0.2 * PS)
    assert spread < 0.2 * PS


# Deck

def test_clock_source_follows_the_delay():
    text = lane.clock_sources(0.7, 120 * PS)
    start = (lane.FIRST_PHASE + 120 * PS - lane.CLOCK_EDGE / 2) * 1e12
    assert f"{start:.3f}p" in text
    assert lane.clock_sources(0.7) == lane.clock_sources(0.7, lane.CLOCK_DELAY)


def test_grid_spans_one_clock_period_around_the_working_point():
    delays = np.array(phasescan.GRID_PS)
    assert delays[-1] - delays[0] + phasescan.GRID_STEP_PS == pytest.approx(lane.CLOCK_PERIOD * 1e12)
    assert phasescan.WORKING_PS in phasescan.GRID_PS


# Results

def scanned():
    working = phasescan.WORKING_PS
    points = [phasescan.Point("tt", delay, 0 if working - 20 <= delay <= working + 20 else 6, 64, eye_width_ui=0.98)
              for delay in phasescan.GRID_PS]
    points.append(phasescan.Point("ss", working, None, 64, reason="ngspice exited 1"))
    record = {"command": "python3 benches/phasescan.py --run x", "commit": "abc1234", "corners": ["tt", "ss"],
              "workers": 4, "run": "x", "wall_s": 60.0, "cpu_s": 240.0}
    return points, record


def test_document_names_its_generator_and_commit():
    first = phasescan.document(*scanned()).splitlines()[0]
    assert first == "Generated by `python3 benches/phasescan.py --run x` on commit abc1234; do not edit by hand."


def test_document_says_plainly_when_the_plan_is_missed():
    rows = [line for line in phasescan.document(*scanned()).splitlines() if line.startswith("| tt | 27 |")]
    working = phasescan.WORKING_PS
    assert rows == [f"| tt | 27 | {working - 20:.3f} | {working + 20:.3f} | 25.00 | 25.00 | **no** |  |  |"]


def test_run_that_could_not_be_judged_stays_in_the_document():
    text = phasescan.document(*scanned())
    assert "| ss | 43 |  |  | none, the working point fails | none, the working point fails | **no** |" in text
    assert (f"| {phasescan.WORKING_PS:.3f} | grid |  |  |  |  |  | working point; not judged, ngspice exited 1 |"
            in text)


def test_plot_is_written(tmp_path):
    points, record = scanned()
    path = phasescan.plot(points, record["corners"], tmp_path / "scan.png", record["commit"])
    assert path.stat().st_size > 1000
