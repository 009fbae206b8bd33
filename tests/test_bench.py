import importlib.util
import re
from pathlib import Path

import pytest

from larix import lane

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench", ROOT / "benches" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t.rstrip("p")), float(v)) for t, v in zip(body[::2], body[1::2])]


def test_pwl_edges_land_on_bit_boundaries():
    line = lane.pwl_bits("x", "x", [1, 0, 0, 1], 100e-12, 500e-12, 20e-12, 0.0, 0.7)
    assert points(line) == [(0.0, 0.7), (600.0, 0.7), (620.0, 0.0), (1600.0, 0.0), (1620.0, 0.7)]


def test_pwl_starts_low_for_a_zero():
    line = lane.pwl_bits("x", "x", [0, 1], 0.0, 100e-12, 10e-12, 0.0, 0.7)
    assert points(line)[0] == (0.0, 0.0)
    assert points(line)[-1] == (110.0, 0.7)


def rises(text, period=500.0):
    found = []
    for start, end, delay, edge, _, width, _ in re.findall(
            r"pulse\(([0-9.]+) ([0-9.]+) ([0-9.]+)p ([0-9.]+)p ([0-9.]+)p ([0-9.]+)p ([0-9.]+)p\)", text):
        delay, edge, width = float(delay), float(edge), float(width)
        rise = delay if float(end) > float(start) else delay + edge + width
        found.append(round((rise + edge / 2) % period, 3))
    return found


def test_phases_rise_a_quarter_period_apart_after_the_first_c0():
    first = lane.FIRST_PHASE * 1e12
    assert rises(lane.phase_sources(0.7)) == [(first + k * 125.0) % 500.0 for k in range(4)]


def test_phases_start_in_a_consistent_state():
    starts = [float(s) for s in re.findall(r"pulse\(([0-9.]+) ", lane.phase_sources(0.7))]
    assert starts[0] != starts[2] and starts[1] != starts[3]


def test_code_pins_follow_the_codes():
    from larix import codes
    settings = codes.defaults()
    settings["ffe"] = 5
    text = lane.code_sources(settings, 0.7)
    assert "Vcode_ffe_t0 ffe_t0_src 0 0.7" in text
    assert "Vcode_ffe_t1 ffe_t1_src 0 0" in text
    assert "Vcode_ffe_t2 ffe_t2_src 0 0.7" in text


def test_a_code_too_wide_fails():
    from larix import codes
    settings = codes.defaults()
    settings["ffe"] = 8
    with pytest.raises(ValueError):
        lane.code_sources(settings, 0.7)


def test_termination_pins_are_active_low():
    from larix import codes
    settings = codes.defaults()
    settings["term"] = 0b000101
    pins = dict(codes.code_nodes(settings))
    assert [pins[f"term_c{bit}"] for bit in range(6)] == [0, 1, 0, 1, 1, 1]


def test_headroom_takes_the_worst_side_inside_the_window():
    import numpy as np
    time = np.linspace(0, 10e-9, 11)
    data = {
        "time": time,
        "v(padp)": np.full(11, 0.45), "v(padn)": np.full(11, 0.40),
        "v(xtx.xdriver.mtail)": np.full(11, 0.10), "v(xtx.xdriver.ftail)": np.full(11, 0.12),
        "v(xtx.xdriver.midp)": np.full(11, 0.30), "v(xtx.xdriver.midn)": np.full(11, 0.25),
        "v(xtx.xdriver.ltail)": np.full(11, 0.10), "v(xtx.xdriver.lftail)": np.full(11, 0.13),
        "v(xtx.xdriver.lmidp)": np.full(11, 0.29), "v(xtx.xdriver.lmidn)": np.full(11, 0.25),
    }
    data["v(padn)"][0] = 0.20  # outside the window, so never the worst
    figures = bench.headroom(data, (1e-9, 9e-9))
    assert figures["pad_low_v"] == pytest.approx(0.40)
    assert figures["cs_vds_low_v"] == pytest.approx(0.15)
    assert figures["cg_vds_low_v"] == pytest.approx(0.15)
    assert figures["tap_tail_low_v"] == pytest.approx(0.12)
    assert figures["main_tail_low_v"] == pytest.approx(0.10)
    data["v(xtx.xdriver.lmidn)"] = np.full(11, 0.18)
    assert bench.headroom(data, (1e-9, 9e-9))["cs_vds_low_v"] == pytest.approx(0.08)
    data["v(xtx.xdriver.lmidn)"] = np.full(11, 0.25)
    data["v(padp)"], data["v(padn)"] = data["v(padn)"], data["v(padp)"]
    data["v(xtx.xdriver.midp)"], data["v(xtx.xdriver.midn)"] = data["v(xtx.xdriver.midn)"], data["v(xtx.xdriver.midp)"]
    assert bench.headroom(data, (1e-9, 9e-9))["cs_vds_low_v"] == pytest.approx(0.15)


def test_headroom_with_an_empty_window_fails():
    import numpy as np
    time = np.linspace(0, 1e-9, 5)
    data = {name: np.zeros(5) for name in ["v(padp)", "v(padn)"] + bench.PROBES}
    data["time"] = time
    with pytest.raises(ValueError):
        bench.headroom(data, (2e-9, 3e-9))


class Flat:
    vdd = 0.7


def supply_data(draws_ma, returns_ma, samples=21):
    """Flat supply and return currents in mA, as ngspice signs them."""
    import numpy as np
    time = np.linspace(0, 10e-9, samples)
    data = {"time": time}
    for name in lane.SUPPLIES:
        data[f"i(vdd_{name})"] = np.full(samples, -draws_ma.get(name, 0.1) * 1e-3)
    for name in lane.RETURNS:
        data[f"i(vss_{name})"] = np.full(samples, returns_ma.get(name, 0.1) * 1e-3)
    return data


def test_energy_charges_each_block_with_its_own_return():
    # the feedback draws 0.6 mA through the gm loads, so its supply reads nothing
    data = supply_data({"gm": 5.4, "fb": 1e-6, "out": 9.0}, {"gm": 4.8, "fb": 0.6, "out": 0.07, "dac": 8.93})
    figures = bench.energy(Flat, data, (1e-9, 9e-9))
    per_ma = 0.7 / 16e9 * 1e12 * 1e-3
    assert figures["fb"] == pytest.approx(0.6 * per_ma)
    assert figures["gm"] == pytest.approx(4.8 * per_ma)
    assert figures["out"] == pytest.approx(9.0 * per_ma)
    assert figures["total"] == pytest.approx(figures["returns_total"])


def test_energy_with_a_return_of_the_wrong_sign_fails():
    data = supply_data({}, {"fb": -0.6})
    with pytest.raises(ValueError):
        bench.energy(Flat, data, (1e-9, 9e-9))


def test_mean_current_over_the_window_only():
    import numpy as np
    data = supply_data({}, {"dac": 9.0})
    data["i(vss_dac)"][0] = 1.0  # outside the window
    data["i(vss_dac)"][10] += 2e-3
    mean = bench.mean_current_ma(data, "i(vss_dac)", (0.75e-9, 9.25e-9))
    assert mean == pytest.approx(9.0 + 2.0 * 0.5e-9 / 8e-9)
    assert mean != pytest.approx(9.0)
    with pytest.raises(ValueError):
        bench.mean_current_ma(data, "i(vss_dac)", (20e-9, 30e-9))
    with pytest.raises(KeyError):
        bench.mean_current_ma(data, "i(vss_pad)", (1e-9, 9e-9))
    assert np.isfinite(mean)
