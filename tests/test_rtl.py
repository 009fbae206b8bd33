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


# Level training

def above(code_at):
    """Comparator answers 1 from code_at upward, as with the pattern 3, 1, 1, 1."""
    return [code >= code_at for code in range(32)]


def below(code_at):
    """Comparator answers 1 below code_at, as with the pattern 0, 2, 2, 2."""
    return [code < code_at for code in range(32)]


def test_level_training_searches_twice_and_takes_the_mean(tmp_path):
    result = rtl.level_train(above(12), below(14), tmp_path)
    assert (result.code, result.level_fail, result.first_code, result.second_code, result.steps) == (13, False, 12, 13, 32)

    # each search's first decision waits FIRST_SETTLE, every other one SETTLE, and each holds
    # level_clk high for 4 word clocks, and done comes one word clock after the last answer
    assert result.word_clocks == 2 * (128 + 4) + 30 * (32 + 4) + 1
    assert result.trace == ([(1, code, code >= 12) for code in range(13)]
                            + [(2, code, code < 14) for code in range(31, 12, -1)])


def test_level_training_rounds_a_tie_up(tmp_path):
    # crossings at 11.5 and 14.5 meet at 13, at 11.5 and 13.5 they tie between 12 and 13
    assert rtl.level_train(above(12), below(15), tmp_path / "odd").code == 13
    assert rtl.level_train(above(12), below(14), tmp_path / "even").code == 13


def test_searches_start_at_the_ends_whatever_the_start_code(tmp_path):
    result = rtl.level_train(above(5), below(7), tmp_path, start_code=20)
    assert (result.code, result.first_code, result.second_code) == (6, 5, 6)
    assert result.trace[0] == (1, 0, False) and result.trace[-1] == (2, 6, True)


def test_first_search_saturating_keeps_the_start_code(tmp_path):
    result = rtl.level_train([True] * 32, below(14), tmp_path, start_code=9)
    assert (result.code, result.level_fail, result.first_code, result.second_code, result.steps) == (9, True, 0, None, 1)


def test_first_search_reaching_the_top_fails(tmp_path):
    result = rtl.level_train([False] * 32, below(14), tmp_path, start_code=9)
    assert (result.code, result.level_fail, result.first_code, result.steps) == (9, True, 31, 32)


def test_second_search_saturating_raises_level_fail(tmp_path):
    result = rtl.level_train(above(12), [True] * 32, tmp_path)
    assert (result.code, result.level_fail, result.first_code, result.second_code) == (rtl.TRIM_RESET, True, 12, 31)
    assert result.trace[-1] == (2, 31, True)


def offset_tables(ideal, offset):
    """Answers of a comparator with an offset on a signal that crosses zero at ideal, rising with code."""
    signal = [code - ideal for code in range(32)]
    return {"high_a": [value + offset > 0 for value in signal],
            "high_b": [-value + offset > 0 for value in signal],
            "swapped_a": [-value + offset > 0 for value in signal]}


@pytest.mark.parametrize("offset", [-4.0, 4.0])
def test_planted_offset_cancels_in_both_methods(tmp_path, offset):
    tables = offset_tables(12.3, offset)
    complement = rtl.level_train(tables["high_a"], tables["high_b"], tmp_path / "complement")
    chopped = rtl.level_search(tables["high_a"], tables["high_b"], tmp_path / "chop", chop=True,
                               swapped_a=tables["swapped_a"])
    # the searches' mean is 12.5 either way, and a tie goes to the upper code
    assert complement.code == chopped.code == 13
    # each search ends on the first code past its crossing, 8.3 or 16.3
    expected = (17, 8) if offset < 0 else (9, 16)
    assert (complement.first_code, complement.second_code) == expected


def test_chopping_without_swapped_tables_sees_no_offset_to_cancel(tmp_path):
    tables = offset_tables(12.3, 4.0)
    result = rtl.level_search(tables["high_a"], tables["high_b"], tmp_path, chop=True)
    assert (result.first_code, result.second_code) == (9, 8)


def test_hung_level_training_fails(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.level_train(above(30), below(30), tmp_path, limit=200)


@pytest.mark.parametrize("high_a, high_b", [
    ([True] * 31, below(12)),
    (above(12), [True] * 33),
    (above(12), [1] * 16 + [0.0] * 16),
    ([None] * 32, below(12)),
])
def test_bad_level_tables_fail(tmp_path, high_a, high_b):
    with pytest.raises(ValueError):
        rtl.level_train(high_a, high_b, tmp_path)


@pytest.mark.parametrize("arguments", [{"start_code": 32}, {"start_code": -1}, {"start_code": 8.0},
                                       {"chop": 1.0}, {"swapped_a": [True] * 31}])
def test_bad_level_arguments_fail(tmp_path, arguments):
    with pytest.raises(ValueError):
        rtl.level_search(above(12), below(14), tmp_path, **arguments)


def test_parse_level_reads_trace_and_result():
    text = ("step 1 search 1 code 8 high 0\nstep 2 search 1 code 9 high 1\nstep 3 search 2 code 9 high 0\n"
            "step 4 search 2 code 8 high 1\nresult code 8 level_fail 0 first 9 second 9 steps 4 clocks 1380\n")
    result = rtl.parse_level(text)
    assert (result.code, result.level_fail, result.first_code, result.second_code, result.steps) == (8, False, 9, 9, 4)
    assert result.trace == [(1, 8, False), (1, 9, True), (2, 9, False), (2, 8, True)]


@pytest.mark.parametrize("text", [
    "",
    "step 1 search 1 code 8 high 1\n",
    "step 1 search 1 code 8 high 1\ntimeout clocks 4096\n",
    "step 1 search 1 code 8 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 2 clocks 1380\n",
    "step 2 search 1 code 8 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 1 clocks 1380\n",
    "step 1 search 2 code 8 high 1\nstep 2 search 1 code 8 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 2 clocks 1380\n",
    "step 1 search 1 code 32 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 1 clocks 1380\n",
    "step 1 search 3 code 8 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 1 clocks 1380\n",
    "step 1 search 1 code 8 high 1\nresult code 8 level_fail 0 first 7 second 0 steps 1 clocks 1380\n",
    "step 1 search 1 code 8 high 1\nresult code 8 level_fail 1 first 7 second 5 steps 1 clocks 1380\n",
    "step 1 search 1 code 8 high 1\nresult code 8 level_fail 1 first 7 second 0 steps 1 clocks 1380\nwarning: x\n",
    "error word 0000000000000000 is neither pattern\n",
])
def test_parse_level_rejects_garbled_output(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_level(text)
