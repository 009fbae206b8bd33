from pathlib import Path

import pytest

from larix import training

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "training_trace.csv"
PAM4_CASE = ROOT / "tests" / "cases" / "training_pam4_trace.csv"


def garbled(tmp_path, old, new, count=1, case=CASE):
    path = tmp_path / "garbled.csv"
    text = case.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


# Reading the made-up trace

def test_notes_and_length():
    trace = training.read_trace(CASE)
    assert trace.notes["corner"] == "tt" and "made-up" in trace.notes["tables"]
    assert len(trace) == 30


def test_decisions_carry_their_code_and_answer_in_order():
    assert training.read_trace(CASE).decisions() == [(14, 32, True), (18, 33, True), (22, 34, False)]


def test_state_entries_and_writes():
    trace = training.read_trace(CASE)
    assert trace.entries() == [(0, "IDLE"), (6, "BIAS"), (9, "CALIBRATE"), (23, "LOCK"), (27, "RUN")]
    assert trace.writes(training.FFE) == [3]
    assert trace.writes(training.CONTROL) == [5]


def test_the_longest_quiet_stretch_is_cut_only_past_its_limit():
    trace = training.read_trace(CASE)
    assert training.quiet_stretch(trace) is None
    assert training.quiet_stretch(trace, longest=3, margin=1) is None
    assert training.quiet_stretch(trace, longest=2, margin=1) == (1, 2)


def test_plot_is_written(tmp_path):
    path = training.plot(training.read_trace(CASE), tmp_path / "training.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# What the reader refuses

def test_missing_trace_fails(tmp_path):
    with pytest.raises(training.TraceError, match="no trace"):
        training.read_trace(tmp_path / "absent.csv")


@pytest.mark.parametrize("old, new, message", [
    ("# corner: tt\n", "", "notes"),
    ("# corner: tt", "# corner:", "unreadable note"),
    ("cycle,rst_n,state", "cycle,state,rst_n", "header"),
    ("\n14,1,2,", "\n14,1,x,", "not an integer"),
    ("\n14,1,2,", "\n15,1,2,", "numbered"),
    ("\n14,1,2,", "\n14,1,8,", "state"),
    (",1,32,0,32,5,0,0\n", ",2,32,0,32,5,0,0\n", "decision"),
    ("\n14,1,2,0,1,0,4,1,1,1,1,32,", "\n14,1,2,0,1,0,4,1,1,1,1,64,", "cal_code"),
    ("\n14,1,2,0,1,0,4,1,1,1,1,32,0,32,5,0,0", "\n14,1,2,0,1,0,4,1,1,1,1,32,0,32,5,0", "fields"),
    ("\n14,1,2,0,1,0,4,1,1,1,", "\n14,1,2,0,1,0,4,1,2,1,", "comp_clk"),
])
def test_garbled_trace_fails(tmp_path, old, new, message):
    with pytest.raises(training.TraceError, match=message):
        training.read_trace(garbled(tmp_path, old, new))


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("".join(CASE.read_text().splitlines(keepends=True)[:4]))
    with pytest.raises(training.TraceError, match="no word clock"):
        training.read_trace(path)


def test_command_line_reports_an_unreadable_trace(tmp_path, capsys):
    assert training.main([str(tmp_path / "absent.csv"), str(tmp_path / "out.png")]) == 1
    assert "no trace" in capsys.readouterr().err


# PAM4 trace

def test_pam4_notes_decisions_and_entries():
    trace = training.read_pam4_trace(PAM4_CASE)
    assert trace.notes["corner"] == "ss" and "made-up" in trace.notes["level_tables"]
    assert len(trace) == 31
    assert trace.decisions() == [(16, 1, 8, False), (19, 1, 9, True), (22, 2, 9, False), (25, 2, 8, True)]
    assert trace.entries() == [(0, "IDLE"), (6, "BIAS"), (10, "CALIBRATE"), (14, "LEVEL"), (27, "LOCK"), (28, "RUN")]
    assert trace.writes(training.MODE) == [3] and trace.writes(training.CONTROL) == [5]


def test_pam4_plot_is_written(tmp_path):
    path = training.plot_pam4(training.read_pam4_trace(PAM4_CASE), tmp_path / "training_pam4.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_an_nrz_trace_is_not_a_pam4_trace():
    with pytest.raises(training.TraceError, match="notes"):
        training.read_pam4_trace(CASE)
    with pytest.raises(training.TraceError, match="notes|header"):
        training.read_trace(PAM4_CASE)


@pytest.mark.parametrize("old, new, message", [
    ("# level_tables: made-up, not from a simulation\n", "", "notes"),
    (",decision,trim,", ",trim,decision,", "header"),
    ("\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,1,9,", "\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,1,32,", "trim"),
    ("\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,1,9,", "\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,3,1,9,", "search"),
    ("\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,1,9,", "\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,0,1,9,", "outside both"),
    ("\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,", "\n19,1,6,0,1,0,0,1,0,33,33,1,1,2,1,", "level_swap"),
    ("\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,1,9,", "\n19,1,6,0,1,0,0,1,0,33,33,1,1,0,1,1,2,9,", "decision"),
    ("\n26,1,6,0,1,0,0,1,0,33,33,0,0,0,0,0,,8,9,9", "\n26,1,6,0,1,0,0,1,0,33,33,0,0,0,0,0,,8,9,40", "second_code"),
])
def test_garbled_pam4_trace_fails(tmp_path, old, new, message):
    with pytest.raises(training.TraceError, match=message):
        training.read_pam4_trace(garbled(tmp_path, old, new, case=PAM4_CASE))


def test_command_line_plots_a_pam4_trace(tmp_path, capsys):
    assert training.main(["--pam4", str(PAM4_CASE), str(tmp_path / "out.png")]) == 0
    out = capsys.readouterr().out
    assert "4 comparator decisions, searches 9 and 9, trim 8" in out and "  14 LEVEL" in out
