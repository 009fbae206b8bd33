import pytest

from larix import rtl


def table(first_down):
    """Comparator asks for more below first_down."""
    return [code < first_down for code in range(64)]


# Search against known tables

def test_search_upward_ends_on_first_code_answered_down(tmp_path):
    result = rtl.calibrate(table(40), tmp_path)
    assert (result.code, result.cal_fail, result.steps) == (40, False, 9)
    assert result.trace[0] == (32, True)
    assert result.trace[-2:] == [(39, True), (40, False)]


def test_search_downward_ends_on_the_same_side_of_the_crossing(tmp_path):
    result = rtl.calibrate(table(10), tmp_path)
    assert (result.code, result.cal_fail, result.steps) == (10, False, 24)
    assert result.trace[0] == (32, False)
    assert result.trace[-2:] == [(10, False), (9, True)]


def test_crossing_next_to_the_reset_code_in_both_directions(tmp_path):
    assert rtl.calibrate(table(33), tmp_path / "above").code == 33
    assert rtl.calibrate(table(32), tmp_path / "at").code == 32


def test_reset_code_moves_the_start(tmp_path):
    result = rtl.calibrate(table(10), tmp_path, reset_code=5)
    assert result.trace == [(5, True), (6, True), (7, True), (8, True), (9, True), (10, False)]
    assert result.code == 10


def test_saturation_at_top_raises_cal_fail(tmp_path):
    result = rtl.calibrate([True] * 64, tmp_path)
    assert (result.code, result.cal_fail, result.steps) == (63, True, 32)


def test_saturation_at_bottom_raises_cal_fail(tmp_path):
    result = rtl.calibrate([False] * 64, tmp_path)
    assert (result.code, result.cal_fail, result.steps) == (0, True, 33)


def test_hung_search_fails(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.calibrate(table(60), tmp_path, limit=50)


# Bad inputs

@pytest.mark.parametrize("up", [[True] * 63, [True] * 65, [1] * 32 + [0.0] * 32, ["1"] * 64, [None] * 64])
def test_bad_table_fails(tmp_path, up):
    with pytest.raises(ValueError):
        rtl.calibrate(up, tmp_path)


@pytest.mark.parametrize("reset_code", [-1, 64, 32.0, True])
def test_bad_reset_code_fails(tmp_path, reset_code):
    with pytest.raises(ValueError):
        rtl.calibrate(table(40), tmp_path, reset_code=reset_code)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.RtlError):
        rtl.calibrate(table(40), tmp_path)


# Output parsing

def test_parse_reads_trace_and_result():
    result = rtl.parse("step 1 code 32 up 1\nstep 2 code 33 up 0\nresult code 33 cal_fail 0 steps 2\n")
    assert (result.code, result.cal_fail, result.steps, result.trace) == (33, False, 2, [(32, True), (33, False)])


@pytest.mark.parametrize("text", [
    "",
    "step 1 code 32 up 1\n",
    "step 1 code 32 up 1\ntimeout clocks 1024\n",
    "step 1 code 32 up 1\nresult code 33 cal_fail 0 steps 2\n",
    "step 2 code 32 up 1\nresult code 33 cal_fail 0 steps 1\n",
    "step 1 code 32 up x\nresult code 33 cal_fail 0 steps 1\n",
    "step 1 code 64 up 1\nresult code 33 cal_fail 0 steps 1\n",
    "result code 32 cal_fail 0 steps 0\nresult code 32 cal_fail 0 steps 0\n",
    "step 1 code 32 up 1\nresult code 33 cal_fail 0 steps 1\nwarning: something\n",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse(text)
