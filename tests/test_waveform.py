from pathlib import Path

import numpy as np
import pytest

from larix.waveform import check_trace, read_wrdata, resample

CASES = Path(__file__).parent / "cases"

# Written by ngspice 45 from a 0-to-1 V pulse (10 ps delay, 5 ps rise) into 50 ohm, then
# 100 fF and 100 ohm to ground, the 100 ohm in series with a 0 V source v2.
TRAN = CASES / "measure_tran.txt"
AC = CASES / "measure_ac.txt"
# The same pulse into 50 ohm and 100 fF only, written without wr_singlescale
PAIRS = CASES / "measure_tran_pairs.txt"


def pulse(time):
    return np.interp(time, [0, 10e-12, 15e-12, 1], [0, 0, 1, 1])


def test_single_scale_transient():
    data = read_wrdata(TRAN, ["v(in)", "v(out)", "i(v2)"])
    assert set(data) == {"time", "v(in)", "v(out)", "i(v2)"}
    assert data["time"][-1] / 1e-12 == pytest.approx(30)
    assert np.allclose(data["v(in)"], pulse(data["time"]), atol=1e-7)
    assert data["v(out)"][-1] > 0.3
    assert np.allclose(data["i(v2)"], data["v(out)"] / 100, rtol=1e-6, atol=1e-12)


def test_names_in_any_case_and_order():
    data = read_wrdata(TRAN, ["I(V2)", "v(in)"])
    assert set(data) == {"time", "I(V2)", "v(in)"}
    assert data["I(V2)"][-1] > 3e-3


def test_complex_ac():
    data = read_wrdata(AC, ["v(out)", "i(v2)"])
    freq = data["frequency"]
    assert np.allclose(freq, [1e9, 10 ** 9.5, 1e10])
    shunt = 100 / (1 + 2j * np.pi * freq * 100 * 100e-15)
    assert np.allclose(data["v(out)"], shunt / (50 + shunt), rtol=1e-6)
    assert np.allclose(data["i(v2)"], data["v(out)"] / 100, rtol=1e-6)


def test_scale_per_vector():
    data = read_wrdata(PAIRS, ["v(out)", "v(in)"])
    assert np.allclose(data["v(in)"], pulse(data["time"]), atol=1e-7)
    assert 0 < data["v(out)"][-1] < 1


def test_headerless(tmp_path):
    lines = TRAN.read_text().splitlines()[1:]
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(lines) + "\n")
    data = read_wrdata(path, ["v(in)", "v(out)", "i(v2)"])
    assert np.allclose(data["v(in)"], pulse(data["time"]), atol=1e-7)
    with pytest.raises(ValueError, match="differs"):
        read_wrdata(path, ["v(in)", "v(out)"])
    with pytest.raises(ValueError, match="no header"):
        read_wrdata(path, ["v(in)"] * 4)


def garble(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    edit(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_column(lines):
    lines[10] = " ".join(lines[10].split()[:-1])


def put_text(lines):
    fields = lines[10].split()
    fields[2] = "1.0e-3x"
    lines[10] = " ".join(fields)


def put_nan(lines):
    fields = lines[10].split()
    fields[2] = "nan"
    lines[10] = " ".join(fields)


def swap_rows(lines):
    lines[10], lines[11] = lines[11], lines[10]


def repeat_row(lines):
    lines[11] = lines[10]


def spaced_name(lines):
    lines[0] = lines[0].replace("v(out)", "v(out) * 2")


def header_only(lines):
    del lines[1:]


def shift_second_scale(lines):
    fields = lines[10].split()
    fields[2] = "9.9e-12"
    lines[10] = " ".join(fields)


@pytest.mark.parametrize("source, edit, message", [
    (TRAN, drop_column, "columns"),
    (TRAN, put_text, "not a number"),
    (TRAN, put_nan, "NaN"),
    (TRAN, swap_rows, "does not rise"),
    (TRAN, repeat_row, "does not rise"),
    (TRAN, header_only, "no data"),
    (TRAN, spaced_name, "with spaces"),
    (PAIRS, shift_second_scale, "differs"),
])
def test_garbled_files_fail(tmp_path, source, edit, message):
    path = garble(tmp_path, source, edit)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["v(in)"] if source is TRAN else ["v(out)"])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(empty, ["v(out)"])
    with pytest.raises(ValueError, match="not in"):
        read_wrdata(TRAN, ["v(out)", "v(pad)"])
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(TRAN, [])


def test_resample_ramp():
    grid, value = resample([0, 1e-9, 3e-9], [0, 1, 5], 0.5e-9)
    assert np.allclose(grid, np.arange(7) * 0.5e-9)
    assert np.allclose(value, [0, 0.5, 1, 2, 3, 4, 5])
    grid, value = resample([0, 1e-9, 3e-9], [0, 1, 5], 1e-9, start=0.5e-9, stop=2.5e-9)
    assert np.allclose(value, [0.5, 2, 4])


@pytest.mark.parametrize("call", [
    lambda: resample([0, 1, 2], [0, 1, 2], 0),
    lambda: resample([0, 1, 2], [0, 1, 2], 0.5, start=-1),
    lambda: resample([0, 1, 2], [0, 1, 2], 0.5, stop=3),
    lambda: check_trace([0, 1, 2], [0, np.nan, 2]),
    lambda: check_trace([0, 1, 2], [0, 1]),
    lambda: check_trace([0, 2, 1], [0, 1, 2]),
    lambda: check_trace([0, 1], [0, 1j]),
])
def test_bad_traces_fail(call):
    with pytest.raises(ValueError):
        call()
