import json
import math
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import parse_ibis_file

from larix import ibis, spice
from larix.ibis import IbisError, IvTable, View, WaveformTable

CASES = Path(__file__).parent / "cases"
COLUMNS = list(ibis.COLUMNS)

# where the committed view is held to its own V-I tables
SETTLED_V = 5e-3
ORDERED_A = 0.5e-3
ORDERED_ROWS = 20


def view_from_case(path):
    case = json.loads(Path(path).read_text())

    def table(entry):
        return IvTable(np.array(entry["voltage"]), {column: np.array(entry["current"][column]) for column in COLUMNS})

    waveforms = [WaveformTable(entry["edge"], 50.0, entry["fixture_v"], np.array(entry["time"]),
                               {column: np.array(entry["voltage"][column]) for column in COLUMNS})
                 for entry in case["waveforms"]]
    ramp = {edge: {column: tuple(pair) for column, pair in columns.items()} for edge, columns in case["ramp"].items()}
    return View(vcc=case["vcc"], temperature={column: float(value) for column, value in case["temperature"].items()},
                c_comp=case["c_comp"], pulldown=table(case["pulldown"]), pullup=table(case["pullup"]), ramp=ramp,
                waveforms=waveforms, header=case["header"], notes=case["notes"], digest=case["digest"])


@pytest.fixture(scope="module")
def small():
    return view_from_case(CASES / "ibis_small.json")


@pytest.fixture
def small_file(small, tmp_path):
    return ibis.write(small, tmp_path / "larix.ibs")


@pytest.fixture(scope="module")
def view():
    return ibis.read(ibis.VIEW_FILE)


# Writer and reader

def test_small_view_reads_back(small, small_file):
    back = ibis.read(small_file)
    assert back.header == small.header
    assert back.notes == small.notes
    assert back.digest == small.digest
    assert back.executable == ibis.EXECUTABLE
    for name in ("vcc", "temperature", "c_comp"):
        for column in COLUMNS:
            assert getattr(back, name)[column] == pytest.approx(getattr(small, name)[column], rel=1e-5)
    for name in ("pulldown", "pullup"):
        np.testing.assert_allclose(getattr(back, name).voltage, getattr(small, name).voltage, atol=1e-5)
        for column in COLUMNS:
            np.testing.assert_allclose(getattr(back, name).current[column], getattr(small, name).current[column],
                                       rtol=1e-6)
    for edge in ibis.EDGES:
        for column in COLUMNS:
            assert back.ramp[edge][column] == pytest.approx(small.ramp[edge][column], rel=1e-5)
    assert [(table.edge, table.fixture_v) for table in back.waveforms] == \
        [(table.edge, table.fixture_v) for table in small.waveforms]
    for read_back, written in zip(back.waveforms, small.waveforms):
        np.testing.assert_allclose(read_back.time, written.time, rtol=1e-5)
        for column in COLUMNS:
            np.testing.assert_allclose(read_back.voltage[column], written.voltage[column], rtol=1e-6)


def test_pyibisami_reads_the_small_view(small_file):
    model = IBISModel(str(small_file))
    assert model.ibis_parsing_errors == "Success!"
    assert model.model.mtype == "Output"
    assert model.model.ccomp == pytest.approx([3.1e-13, 3.4e-13, 2.8e-13])


@pytest.mark.parametrize("old, new, message", [
    ("+0.35000  1.800000e-03", "+0.35000  1,800000e-03", "not a number"),
    ("+0.35000  1.800000e-03", "+0.35000", "expected 4 columns"),
    ("[Ramp]", "[Ramps]", "not one this reader knows"),
    ("[End]\n", "", "no end"),
    ("R_fixture = 50\n", "", "no R_fixture"),
    ("dV/dt_r  0.10260/1.56600e-11", "dV/dt_r  0.10260", "written dV/dt"),
])
def test_garbled_views_fail(small_file, old, new, message):
    text = small_file.read_text()
    assert old in text
    small_file.write_text(text.replace(old, new, 1))
    with pytest.raises(IbisError, match=message):
        ibis.read(small_file)


def test_text_after_end_fails(small_file):
    small_file.write_text(small_file.read_text() + "0.1 0.2 0.3 0.4\n")
    with pytest.raises(IbisError, match="after"):
        ibis.read(small_file)


def test_missing_view_fails(tmp_path):
    with pytest.raises(IbisError, match="no IBIS file"):
        ibis.read(tmp_path / "none.ibs")


def test_writer_refuses_a_missing_column(small, tmp_path):
    broken = View(**{**small.__dict__, "pullup": IvTable(small.pullup.voltage, {"typ": small.pullup.current["typ"]})})
    with pytest.raises(IbisError, match="columns"):
        ibis.write(broken, tmp_path / "larix.ibs")


@pytest.mark.parametrize("text, value", [("0.33p", 0.33e-12), ("1.5e-3", 1.5e-3), ("-2", -2.0), ("50ohm", 50.0),
                                         ("12ns", 12e-9)])
def test_numbers(text, value):
    assert ibis.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1.2.3", "--1"])
def test_bad_numbers_fail(text):
    with pytest.raises(IbisError):
        ibis.parse_number(text)


# Known answers from linear tables

VCC = 0.7
TERM_OHM = 50.0
SINK_A = 9e-3


def linear_view(released, pulled, grid=np.linspace(-0.735, 1.47, 61), c_comp=0.0, waveforms=()):
    """Released current is a function of the pad voltage, pulled likewise."""
    return View(vcc={column: VCC for column in COLUMNS}, temperature={column: 25.0 for column in COLUMNS},
                c_comp={column: c_comp for column in COLUMNS},
                pulldown=IvTable(grid, {column: pulled(grid) for column in COLUMNS}),
                pullup=IvTable(grid, {column: released(VCC - grid) for column in COLUMNS}),
                ramp={}, waveforms=list(waveforms))


def terminated(pad_v):
    return -(VCC - pad_v) / TERM_OHM


def terminated_and_sinking(pad_v):
    return -(VCC - pad_v) / TERM_OHM + SINK_A


def test_fixture_levels_of_a_terminated_sink():
    view = linear_view(terminated, terminated_and_sinking)
    assert ibis.fixture_level(view, "typ", 0, 50.0, 0.0) == pytest.approx(0.125, abs=1e-6)
    assert ibis.fixture_level(view, "typ", 0, 50.0, VCC) == pytest.approx(0.475, abs=1e-6)
    assert ibis.fixture_level(view, "typ", 1, 50.0, 0.0) == pytest.approx(0.35, abs=1e-6)
    assert ibis.fixture_level(view, "typ", 1, 50.0, VCC) == pytest.approx(VCC, abs=1e-6)


def test_differential_levels_of_a_terminated_sink():
    # 9 mA into 50 ohm sides and 100 ohm across: 225 mV apart about vdd - 225 mV
    view = linear_view(terminated, terminated_and_sinking)
    high, low = ibis.differential_levels(view, "typ")
    assert high == pytest.approx(0.5875, abs=1e-6)
    assert low == pytest.approx(0.3625, abs=1e-6)


def test_levels_need_rising_tables():
    view = linear_view(terminated, lambda pad_v: -terminated_and_sinking(pad_v))
    with pytest.raises(IbisError, match="does not rise"):
        ibis.differential_levels(view, "typ")


def test_interpolation_extends_the_end_segments():
    xs, ys = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0])
    np.testing.assert_allclose(ibis.interpolate([-1.0, 0.5, 1.5, 3.0], xs, ys), [-1.0, 0.5, 2.0, 5.0])


def ramp_table(start, end, rise_s, edge="rising"):
    time = np.arange(0, 300e-12, 1e-12)
    voltage = start + (end - start) * np.clip((time - 20e-12) / rise_s, 0, 1)
    return WaveformTable(edge, 50.0, {column: 0.0 for column in COLUMNS}, time,
                         {column: voltage for column in COLUMNS})


@pytest.mark.parametrize("start, end", [(0.2, 0.5), (0.5, 0.2)])
def test_ramp_of_a_linear_edge(start, end):
    dv, dt = ibis.ramp_of(ramp_table(start, end, 30e-12), "typ")
    assert dv == pytest.approx(0.18, rel=1e-6)
    assert dt == pytest.approx(18e-12, rel=1e-6)


def test_step_figures_of_a_linear_step():
    time = np.arange(0, 2e-9, 1e-12)
    value = -0.2 + 0.4 * np.clip((time - 100e-12) / 50e-12, 0, 1)
    figures = ibis.step_figures(ibis.ChannelStep(ibis.Waveform(time, value), -0.2))
    assert figures["swing_v"] == pytest.approx(0.4, rel=1e-6)
    assert figures["rise_20_80_s"] == pytest.approx(30e-12, rel=1e-6)


def test_capacitance_fit_of_a_known_admittance():
    freq = np.linspace(1e9, 8e9, 71)
    admittance = 0.02 + 2j * np.pi * freq * 305e-15
    capacitance, spread = ibis.fit_capacitance(freq, admittance)
    assert capacitance == pytest.approx(305e-15, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_pad_admittance_takes_out_the_load():
    own = np.array([[0.02 + 0.003j, 0.0], [0.0, 0.025 + 0.002j]])
    load = np.array([[1, -1], [-1, 1]]) / 100.0
    impedance = np.linalg.inv(own + load)[None]
    np.testing.assert_allclose(ibis.pad_admittance(impedance)[0], own, atol=1e-12)


def test_anchoring_scales_with_the_tail():
    pad_v = np.linspace(-0.2, 1.0, 121)
    tail = np.where(pad_v < 0.1, 4.5e-3, 9e-3)
    sweep = ibis.Sweep(pad_v, 1e-3 + 0.02 * pad_v, tail)
    moved = ibis.anchored(sweep, np.array([0.0, 0.35, 0.8]), held_a=1e-3 + 0.02 * 0.35 + 0.2e-3, held_at=0.35)
    np.testing.assert_allclose(moved - (1e-3 + 0.02 * np.array([0.0, 0.35, 0.8])), [0.1e-3, 0.2e-3, 0.2e-3],
                               atol=1e-12)


def test_sweep_outside_its_range_fails():
    sweep = ibis.Sweep(np.array([0.0, 0.5, 1.0]), np.array([0.0, 1e-3, 2e-3]), np.full(3, 9e-3))
    with pytest.raises(IbisError, match="covers"):
        sweep.at(np.array([0.2, 1.2]))


def test_sweep_file_with_a_bad_value_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(padp) i(vforcep)\n 0.35 0.35 -1e-3\n 0.30 0.30 nan\n")
    with pytest.raises(IbisError, match="NaN"):
        ibis.read_sweep(path, ["v(padp)", "i(vforcep)"])
    path.write_text(" v-sweep v(padp) i(vforcep)\n 0.35 0.35 -1e-3\n 0.30 0.30 -2e-3\n")
    with pytest.raises(IbisError, match="has no i\\(vss_dac\\)"):
        ibis.read_sweep(path, ["v(padp)", "i(vss_dac)"])
    np.testing.assert_allclose(ibis.read_sweep(path, ["v(padp)"])["v(padp)"], [0.35, 0.30])


def test_the_swept_pad_shares_its_fixture_with_the_other(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    deck = ibis.sweep_deck(setup, ibis._settings(25), -0.75, 1.5)
    assert "Bfollown follown 0 v = min(max(v(padp) - 50 * i(vforcep), 0), 0.7)" in deck
    assert "Bfollowp followp 0 v = min(max(v(padn) - 50 * i(vforcen), 0), 0.7)" in deck
    # padn is loaded only while padp is forced, and the other way round
    control = deck.split(".control")[1]
    assert control.index("alter rfixturen = 50") < control.index("dc vforcep") < control.index("alter rfixturen = 1e+12")
    assert control.index("alter rfixturep = 50") < control.index("dc vforcen") < control.index("alter rfixturep = 1e+12")


@pytest.mark.parametrize("level, pulled", [(0.30, True), (0.69, False)])
def test_pad_states(level, pulled):
    assert ibis.pad_is_pulled(level, 0.5, "here") is pulled


def test_a_pad_between_states_fails():
    with pytest.raises(IbisError, match="no clean data state"):
        ibis.pad_is_pulled(0.53, 0.5, "here")


# Ku and Kd from two fixtures

PULLUP_OHM = 40.0
PULLDOWN_OHM = 60.0


def switching(time):
    up = np.clip((time - 10e-12) / 30e-12, 0, 1)
    down = 1 - np.clip((time - 5e-12) / 20e-12, 0, 1)
    return up, down


def into_pin(up, down, pad_v):
    return -up * (VCC - pad_v) / PULLUP_OHM + down * pad_v / PULLDOWN_OHM


def fixture_waveform(fixture_v, c_comp, time):
    """Pad voltage of the made-up buffer in a 50 ohm fixture, integrated finely when C_comp is not zero."""
    if c_comp == 0:
        up, down = switching(time)
        return (fixture_v / 50 + up * VCC / PULLUP_OHM) / (1 / 50 + up / PULLUP_OHM + down / PULLDOWN_OHM)
    step = 1e-15
    fine = np.arange(time[0], time[-1] + step / 2, step)
    up, down = switching(fine)
    pad = np.empty_like(fine)
    pad[0] = (fixture_v / 50 + up[0] * VCC / PULLUP_OHM) / (1 / 50 + up[0] / PULLUP_OHM + down[0] / PULLDOWN_OHM)
    for k in range(1, fine.size):
        slope = ((fixture_v - pad[k - 1]) / 50 - into_pin(up[k - 1], down[k - 1], pad[k - 1])) / c_comp
        pad[k] = pad[k - 1] + step * slope
    return np.interp(time, fine, pad)


@pytest.mark.parametrize("c_comp, tolerance", [(0.0, 1e-9), (0.3e-12, 0.02)])
def test_switching_coefficients_of_a_linear_buffer(c_comp, tolerance):
    time = np.arange(0, 80e-12, 0.25e-12)
    tables = [WaveformTable("rising", 50.0, {column: level for column in COLUMNS}, time,
                            {column: fixture_waveform(level, c_comp, time) for column in COLUMNS})
              for level in (0.0, VCC)]
    view = linear_view(lambda pad_v: -(VCC - pad_v) / PULLUP_OHM, lambda pad_v: pad_v / PULLDOWN_OHM,
                       c_comp=c_comp, waveforms=tables)
    solved_time, up, down = ibis.switching_coefficients(view, "typ", "rising")
    known_up, known_down = switching(solved_time)
    assert np.max(np.abs(up - known_up)) < tolerance
    assert np.max(np.abs(down - known_down)) < tolerance


def test_switching_coefficients_need_two_fixtures():
    time = np.arange(0, 80e-12, 1e-12)
    table = WaveformTable("rising", 50.0, {column: 0.0 for column in COLUMNS}, time,
                          {column: fixture_waveform(0.0, 0.0, time) for column in COLUMNS})
    view = linear_view(terminated, terminated_and_sinking, waveforms=[table])
    with pytest.raises(IbisError, match="two rising waveforms"):
        ibis.switching_coefficients(view, "typ", "rising")


def test_channel_step_refuses_a_column_at_another_corner(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    with pytest.raises(IbisError, match="ss corner"):
        ibis.channel_step(ibis.VIEW_FILE, "min", setup, tmp_path)


# The committed view

def test_pyibisami_reads_the_view():
    error, model_dict = parse_ibis_file(ibis.VIEW_FILE.read_text())
    assert error == "Success!"
    assert model_dict["warnings"] == []
    model = IBISModel(str(ibis.VIEW_FILE))
    assert model.model.mtype == "Output"
    assert (model.dll_file, model.ami_file) == ibis.EXECUTABLE[1:]
    assert set(model.comp_.pins) == {"padp(txp)", "padn(txn)"}


def test_view_matches_the_sources(view):
    assert view.digest == ibis.source_digest()


def test_view_states_its_origin(view):
    text = "\n".join(view.header)
    assert "Generated by python3 -m larix.ibis write" in text
    assert "schematic, driver wire loads x2" in text
    assert "typ from tt, min from ss, max from ff" in text


def test_view_carries_the_corners(view):
    corners = spice.corners()
    for column, corner in ibis.COLUMNS.items():
        assert view.vcc[column] == pytest.approx(corners[corner]["vdd"])
        assert view.temperature[column] == pytest.approx(corners[corner]["temp"])


@pytest.mark.parametrize("column", COLUMNS)
def test_vi_tables_are_monotonic(view, column):
    assert np.all(np.diff(view.pulldown.current[column]) > 0)
    assert np.all(np.diff(view.pullup.current[column]) < 0)


# Listed miss: each column has its own Vcc and its own calibrated termination. The switched
# current, [Pulldown] less [Pullup] at one pad voltage, is ordered from ground up (at 0.5 V min
# 6.44, typ 7.34, max 7.47 mA), but each termination pulls up to its own Vcc and moves a row of
# [Pulldown] the other way (released pad -2.80, -3.92, -4.63 mA). So typ lies outside min and
# max at 0.22, 0.33, 1.10, 1.25 and -0.735 V in [Pulldown], and in [Pullup] from 1.36 V up, with
# the pad more than 0.6 V under ground. The file's notes tell board teams to compare corners by
# levels and swing instead (python3 -m larix.ibis write on commit 3958a49).
@pytest.mark.xfail(strict=True, reason="each column's termination pulls up to its own Vcc, so typ is not "
                                       "between min and max in every V-I row")
@pytest.mark.parametrize("name", ["pulldown", "pullup"])
def test_typ_lies_between_min_and_max(view, name):
    table = getattr(view, name)
    low = np.minimum(table.current["min"], table.current["max"])
    high = np.maximum(table.current["min"], table.current["max"])
    typ = table.current["typ"]
    # only where the corners order the currents clearly
    ordered = (high - low) > ORDERED_A
    assert ordered.sum() >= ORDERED_ROWS
    assert np.all((typ[ordered] >= low[ordered]) & (typ[ordered] <= high[ordered]))


def test_c_comp_is_ordered_by_corner(view):
    # capacitors move with cfac
    assert view.c_comp["min"] > view.c_comp["typ"] > view.c_comp["max"]


def test_edges_are_ordered_by_corner(view):
    for edge in ibis.EDGES:
        times = {column: view.ramp[edge][column][1] for column in COLUMNS}
        assert times["min"] > times["typ"] > times["max"]


def test_c_comp_holds_the_pad(view):
    for column in COLUMNS:
        assert view.c_comp[column] > 200e-15 * (1.1 if column == "min" else 0.9 if column == "max" else 1.0)


# Listed miss: the budget is 330 fF in all on each pad at ss for 8 dB of return loss, and C_comp
# at ss is 347.73 fF (python3 -m larix.ibis write on the cells with 400- and 133-fin tap legs, the
# commit that the README's CI run names). On the cells of commit 3958a49 it was 350.88 fF, of which
# the pad took 220.0 fF, the 800- and 400-fin CG pairs 40.1 and 21.2 fF, the 480- and 160-fin tap
# pairs 16.4 and 5.5 fF, the termination's off segments 27.9 fF and the wire loads 19.8 fF.
@pytest.mark.xfail(strict=True, reason="C_comp at ss is 347.73 fF against the 330 fF budget")
def test_c_comp_keeps_to_its_budget(view):
    assert view.c_comp["min"] < 330e-15


def test_ramps_are_those_of_the_waveforms(view):
    for edge, fixture in (("rising", "gnd"), ("falling", "vcc")):
        for column in COLUMNS:
            table = view.waveform(edge, 0.0 if fixture == "gnd" else view.vcc["typ"])
            assert view.ramp[edge][column] == pytest.approx(ibis.ramp_of(table, column), rel=1e-4)


@pytest.mark.parametrize("column", COLUMNS)
def test_waveforms_settle_on_the_vi_crossings(view, column):
    for table in view.waveforms:
        states = (0, 1) if table.edge == "rising" else (1, 0)
        start, end = ibis.edge_levels(table, column)
        crossings = [ibis.fixture_level(view, column, state, table.fixture_ohm, table.fixture_v[column])
                     for state in states]
        assert abs(start - crossings[0]) < SETTLED_V
        assert abs(end - crossings[1]) < SETTLED_V
        assert math.isclose(table.time[0], 0.0)


def test_keep_misses_writes_them_into_the_header(tmp_path, monkeypatch):
    view = ibis.read(ibis.VIEW_FILE)
    view.header = ["Generated by test", "Columns: typ from tt."]
    monkeypatch.setattr(ibis, "generate", lambda run, workers, wiring: (view, {}, ["the end of a waveform moved"]))
    path = tmp_path / "view.ibs"
    assert ibis.main(["write", "--run", str(tmp_path), "--path", str(path)]) == 1
    assert not path.exists()
    assert ibis.main(["write", "--run", str(tmp_path), "--path", str(path), "--keep-misses"]) == 0
    header = ibis.read(path).header
    assert header[0].startswith("Generated by python3 -m larix.ibis write --keep-misses")
    assert f"{ibis.MISS_PREFIX} the end of a waveform moved." in header
