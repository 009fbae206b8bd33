"""Training traces of larix_top from the logic bench, NRZ and PAM4, and their plots."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ["cycle", "rst_n", "state", "status_code", "bias_ready", "write", "addr", "cal_busy", "comp_clk",
           "comp_up", "decision", "cal_code", "cal_fail", "term", "ffe", "data_enable", "locked"]
NOTES = ["corner", "tables", "test"]
PAM4_COLUMNS = ["cycle", "rst_n", "state", "status_code", "bias_ready", "write", "addr", "mode", "cal_busy", "cal_code",
                "term", "level_busy", "level_clk", "level_swap", "level_high", "search", "decision", "trim",
                "first_code", "second_code", "level_fail", "data_enable", "locked"]
PAM4_NOTES = ["corner", "tables", "level_tables", "test"]
STATES = ["IDLE", "BIAS", "CALIBRATE", "LOCK", "RUN", "FAIL", "LEVEL", "SWITCH"]
DIGITAL = ["bias_ready", "comp_clk", "comp_up", "data_enable", "locked"]
PAM4_DIGITAL = ["bias_ready", "mode", "cal_busy", "level_busy", "level_clk", "level_swap", "level_high", "data_enable",
                "locked"]
CONTROL, FFE, MODE = 0, 2, 7
WORD_NS = 2.0


class TraceError(ValueError):
    pass


@dataclass
class Trace:
    notes: dict
    signals: dict  # column name to an integer array, one entry a word clock; decision is -1 where none

    def __len__(self):
        return len(self.signals["cycle"])

    def decisions(self):
        """(cycle, code, up) for every comparator answer that the search acted on."""
        picked = np.flatnonzero(self.signals["decision"] >= 0)
        return [(int(i), int(self.signals["cal_code"][i]), bool(self.signals["decision"][i])) for i in picked]

    def writes(self, address):
        """Word clocks in which the bus wrote the register at address."""
        return [int(i) for i in np.flatnonzero((self.signals["write"] == 1) & (self.signals["addr"] == address))]

    def entries(self):
        """(cycle, state) at reset and at every change of the sequencer state."""
        state = self.signals["state"]
        changes = [0] + [int(i) for i in np.flatnonzero(np.diff(state)) + 1]
        return [(i, STATES[state[i]]) for i in changes]


def _integer(text, name, line):
    try:
        return int(text)
    except ValueError:
        raise TraceError(f"line {line}: {name} is {text!r}, not an integer") from None


@dataclass
class Pam4Trace(Trace):
    def decisions(self):
        """(cycle, search, trim code, answer) for every comparator answer that the training acted on."""
        s = self.signals
        picked = np.flatnonzero(s["decision"] >= 0)
        return [(int(i), int(s["search"][i]), int(s["trim"][i]), bool(s["decision"][i])) for i in picked]


def _read(path, columns, expected_notes):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    lines = path.read_text().splitlines()
    notes = {}
    while lines and lines[0].startswith("#"):
        key, colon, text = lines.pop(0)[1:].partition(":")
        if not colon or not key.strip() or not text.strip():
            raise TraceError(f"{path}: unreadable note {key!r}")
        notes[key.strip()] = text.strip()
    missing = [key for key in expected_notes if key not in notes]
    if missing:
        raise TraceError(f"{path}: notes {missing} missing")

    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise TraceError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise TraceError(f"{path}: no word clock recorded")
    first = len(notes) + 2
    values = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=first):
        if len(row) != len(columns):
            raise TraceError(f"line {number}: {len(row)} fields, expected {len(columns)}")
        for name, text in zip(columns, row):
            if name == "decision" and text == "":
                values[name].append(-1)
            else:
                values[name].append(_integer(text, name, number))
    signals = {name: np.array(column, dtype=int) for name, column in values.items()}

    if not np.array_equal(signals["cycle"], np.arange(len(rows) - 1)):
        raise TraceError(f"{path}: word clocks are not numbered 0, 1, 2 and on")
    if not np.isin(signals["state"], np.arange(len(STATES))).all():
        raise TraceError(f"{path}: sequencer state outside 0 to {len(STATES) - 1}")
    if not np.isin(signals["decision"], [-1, 0, 1]).all():
        raise TraceError(f"{path}: comparator decision other than 0 or 1")
    return notes, signals


def _check(path, signals, ranges, flags):
    for name, top in ranges:
        if signals[name].min() < 0 or signals[name].max() > top:
            raise TraceError(f"{path}: {name} outside 0 to {top}")
    for name in flags:
        if not np.isin(signals[name], [0, 1]).all():
            raise TraceError(f"{path}: {name} is not 0 or 1")


def read_trace(path):
    """The trace that benches/logic.py --trace wrote; anything it does not expect fails."""
    notes, signals = _read(path, COLUMNS, NOTES)
    _check(path, signals, [("cal_code", 63), ("term", 63), ("ffe", 7), ("addr", 15)],
           ["rst_n", "bias_ready", "write", "cal_busy", "comp_clk", "comp_up", "cal_fail", "data_enable", "locked"])
    return Trace(notes, signals)


def read_pam4_trace(path):
    """The trace that benches/logic.py --pam4-trace wrote; anything it does not expect fails."""
    notes, signals = _read(path, PAM4_COLUMNS, PAM4_NOTES)
    _check(path, signals, [("cal_code", 63), ("term", 63), ("addr", 15), ("search", 2), ("trim", 31),
                           ("first_code", 31), ("second_code", 31)],
           ["rst_n", "bias_ready", "write", "mode", "cal_busy", "level_busy", "level_clk", "level_swap", "level_high",
            "level_fail", "data_enable", "locked"])
    deciding = signals["decision"] >= 0
    if np.any(deciding & (signals["search"] == 0)):
        raise TraceError(f"{path}: a comparator decision outside both searches")
    return Pam4Trace(notes, signals)


# Plot

def quiet_stretch(trace, longest=40, margin=6):
    """(first, last) word clocks of the longest run in which no signal changes, if it is longer than longest."""
    signals = np.array([trace.signals[name] for name in COLUMNS if name != "cycle"])
    changes = np.concatenate([[0], np.flatnonzero(np.any(np.diff(signals, axis=1) != 0, axis=0)) + 1, [len(trace)]])
    gaps = np.diff(changes)
    widest = int(np.argmax(gaps))
    if gaps[widest] <= longest:
        return None
    return int(changes[widest]) + margin, int(changes[widest + 1]) - margin


def _draw(axes, trace, starts, ffe_writes, bias_rise):
    s = trace.signals
    cycles = s["cycle"]

    # sequencer
    ax = axes[0]
    ax.step(cycles, s["state"], where="post", color="black")
    ax.set_yticks(range(len(STATES)), STATES)
    ax.set_ylim(-0.5, len(STATES) - 0.3)
    for cycle, state in trace.entries()[1:]:
        near_end = cycle > len(trace) - 15
        ax.annotate(f"{state} at {cycle}", (cycle, s["state"][cycle]), xytext=(-3 if near_end else 3, 4),
                    textcoords="offset points", fontsize=8, ha="right" if near_end else "left")

    # calibration search
    ax = axes[1]
    ax.step(cycles, s["cal_code"], where="post", color="tab:blue", label="cal_code (replica)")
    ax.step(cycles, s["term"], where="post", color="tab:gray", linestyle="--", label="term (register)")
    decisions = trace.decisions()
    for label, up, marker, color in [("comparator asks for more", True, "^", "tab:green"),
                                     ("comparator asks for less", False, "v", "tab:red")]:
        picked = [(cycle, code) for cycle, code, answer in decisions if answer == up]
        if picked:
            ax.plot(*zip(*picked), linestyle="none", marker=marker, color=color, markersize=7, label=label)
    codes = [code for _, code, _ in decisions] + list(s["term"]) + list(s["cal_code"])
    ax.set_ylim(min(codes) - 3, max(codes) + 2)
    if decisions:
        last = decisions[-1][0]
        ax.annotate(f"{len(decisions)} decisions, term = {s['term'][-1]}", (last, s["term"][-1]),
                    xytext=(-40, 10), textcoords="offset points", fontsize=8)

    # handshakes
    ax = axes[2]
    for index, name in enumerate(DIGITAL):
        ax.step(cycles, 1.5 * (len(DIGITAL) - 1 - index) + s[name], where="post", color="black", linewidth=1)
    ax.set_yticks([1.5 * (len(DIGITAL) - 1 - index) + 0.5 for index in range(len(DIGITAL))], DIGITAL)
    ax.set_ylim(-0.3, 1.5 * len(DIGITAL))

    # FFE code
    ax = axes[3]
    ax.step(cycles, s["ffe"], where="post", color="tab:purple")
    ax.set_ylim(-0.5, 7.5)
    ax.set_yticks([0, 3, 7])
    for cycle in ffe_writes:
        after = s["ffe"][min(cycle + 1, len(trace) - 1)]
        ax.annotate(f"FFE write, code {after}", (cycle, after), xytext=(-20, 10), textcoords="offset points",
                    fontsize=8, color="tab:purple")

    for ax in axes:
        ax.grid(True, alpha=0.3)
        for cycle in starts:
            ax.axvline(cycle, color="tab:orange", linewidth=0.8)
        for cycle in ffe_writes:
            ax.axvline(cycle, color="tab:purple", linewidth=0.8, linestyle="--")
        for cycle in bias_rise:
            ax.axvline(cycle, color="tab:olive", linewidth=0.8, linestyle=":")
    for cycle in starts:
        axes[0].annotate("start", (cycle, len(STATES) - 1), xytext=(3, 0), textcoords="offset points",
                         color="tab:orange", fontsize=8, va="center")


def plot(trace, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = trace.signals
    starts, ffe_writes = trace.writes(CONTROL), trace.writes(FFE)
    bias_rise = [int(i) for i in np.flatnonzero(np.diff(s["bias_ready"]) > 0) + 1]
    cut = quiet_stretch(trace)
    columns = 1 if cut is None else 2
    ratios = [1] if cut is None else [cut[0] + 1, len(trace) - cut[1]]
    figure, grid = plt.subplots(4, columns, sharex="col", sharey="row", figsize=(11, 8), squeeze=False,
                                layout="constrained",
                                gridspec_kw={"height_ratios": [1.3, 2.2, 1.6, 0.9], "width_ratios": ratios})
    figure.get_layout_engine().set(wspace=0.01, w_pad=0.02)
    for column in range(columns):
        _draw(grid[:, column], trace, starts, ffe_writes, bias_rise)

    # A long wait with nothing changing is cut out of the time axis, so the search stays readable
    if cut is None:
        grid[-1, 0].set_xlim(0, len(trace))
    else:
        grid[-1, 0].set_xlim(0, cut[0])
        grid[-1, 1].set_xlim(cut[1], len(trace))
        for row in grid:
            row[0].spines["right"].set_visible(False)
            row[1].spines["left"].set_visible(False)
            row[1].tick_params(left=False)
            for ax in row:
                ax.plot([0, 1], [0, 0], [0, 1], [1, 1], transform=ax.transAxes, color="black", linewidth=0.8,
                        clip_on=False)
            for ax, x, width in [(row[0], 1, 1 / ratios[0]), (row[1], 0, 1 / ratios[1])]:
                for y in (0, 1):
                    ax.plot([x - 0.8 * width, x + 0.8 * width], [y - 0.04, y + 0.04], transform=ax.transAxes,
                            color="black", linewidth=1, clip_on=False)
        grid[1, 1].legend(loc="lower left", fontsize=8)
        grid[-1, 0].set_xticks(range(0, cut[0] + 1, 5))
    if cut is None:
        grid[1, 0].legend(loc="lower left", fontsize=8)
    for row, label in zip(grid, ["sequencer", "code", "", "ffe"]):
        row[0].set_ylabel(label)
    figure.supxlabel(f"word clock ({WORD_NS:g} ns)" + ("" if cut is None else
                                                          f", word clocks {cut[0]} to {cut[1]} left out"),
                     fontsize=10)
    corner = trace.notes["corner"]
    figure.suptitle(f"Bring-up of larix_top at {corner}, benches/logic.py --trace {corner} "
                    f"({trace.notes['test']})\ncomparator table of {corner} from {trace.notes['tables']}",
                    fontsize=10)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return Path(path)


def _pam4_draw(axes, trace):
    s = trace.signals
    cycles = s["cycle"]

    # sequencer
    ax = axes[0]
    ax.step(cycles, s["state"], where="post", color="black")
    ax.set_yticks(range(len(STATES)), STATES)
    ax.set_ylim(-0.5, len(STATES) - 0.3)
    for cycle, state in trace.entries()[1:]:
        near_end = cycle > 0.85 * len(trace)
        ax.annotate(f"{state} at {cycle}", (cycle, s["state"][cycle]), xytext=(-3 if near_end else 3, 4),
                    textcoords="offset points", fontsize=8, ha="right" if near_end else "left")

    # trim code and the answers the two searches acted on
    ax = axes[1]
    ax.step(cycles, s["trim"], where="post", color="tab:blue", label="trim (pins)")
    decisions = trace.decisions()
    swapped = bool(np.any(s["level_swap"][s["search"] == 2]))
    second = "search 2, 3, 1, 1, 1 swapped" if swapped else "search 2, 0, 2, 2, 2"
    for search, color, name in [(1, "tab:green", "search 1, 3, 1, 1, 1"), (2, "tab:red", second)]:
        for lower, marker, verb in [(True, "v", "lower"), (False, "^", "higher")]:
            # the second search inverts the answer, so a 0 asks for a lower code there
            picked = [(cycle, code) for cycle, number, code, answer in decisions
                      if number == search and (answer != (search == 2)) == lower]
            if picked:
                ax.plot(*zip(*picked), linestyle="none", marker=marker, color=color, markersize=7,
                        label=f"{name}: asks for a {verb} code")
    done = [int(i) for i in np.flatnonzero(np.diff(s["level_busy"]) < 0) + 1]
    for cycle in done:
        ax.annotate(f"searches {s['first_code'][cycle]} and {s['second_code'][cycle]}, trim {s['trim'][cycle]}",
                    (cycle, s["trim"][cycle]), xytext=(6, 10), textcoords="offset points", fontsize=8)
    codes = list(s["trim"]) + [code for _, _, code, _ in decisions]
    ax.set_ylim(max(min(codes) - 3, -1), min(max(codes) + 3, 32))
    ax.legend(loc="upper left", fontsize=7, ncols=2)

    # handshakes
    ax = axes[2]
    for index, name in enumerate(PAM4_DIGITAL):
        ax.step(cycles, 1.5 * (len(PAM4_DIGITAL) - 1 - index) + s[name], where="post", color="black", linewidth=1)
    ax.set_yticks([1.5 * (len(PAM4_DIGITAL) - 1 - index) + 0.5 for index in range(len(PAM4_DIGITAL))], PAM4_DIGITAL)
    ax.set_ylim(-0.3, 1.5 * len(PAM4_DIGITAL))

    for ax in axes:
        ax.grid(True, alpha=0.3)
        for cycle in trace.writes(CONTROL):
            ax.axvline(cycle, color="tab:orange", linewidth=0.8)
        for cycle in trace.writes(MODE):
            ax.axvline(cycle, color="tab:purple", linewidth=0.8, linestyle="--")
    for cycle in trace.writes(CONTROL):
        axes[0].annotate("start", (cycle, len(STATES) - 1), xytext=(3, 0), textcoords="offset points",
                         color="tab:orange", fontsize=8, va="center")


def plot_pam4(trace, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(11, 8), layout="constrained",
                                gridspec_kw={"height_ratios": [1.3, 2.4, 2.2]})
    _pam4_draw(axes, trace)
    axes[-1].set_xlim(0, len(trace))
    for ax, label in zip(axes, ["sequencer", "trim code", ""]):
        ax.set_ylabel(label)
    figure.supxlabel(f"word clock ({WORD_NS:g} ns)", fontsize=10)
    corner = trace.notes["corner"]
    figure.suptitle(f"PAM4 bring-up of larix_top at {corner}, benches/logic.py --pam4-trace {corner} "
                    f"({trace.notes['test']})\ncomparator table from {trace.notes['tables']}\n"
                    f"levels from {trace.notes['level_tables']}", fontsize=9)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="training.csv from benches/logic.py --trace, or training_pam4.csv with --pam4")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--pam4", action="store_true", help="the trace is a PAM4 bring-up from --pam4-trace")
    args = parser.parse_args(argv)
    try:
        trace = read_pam4_trace(args.trace) if args.pam4 else read_trace(args.trace)
    except TraceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (plot_pam4 if args.pam4 else plot)(trace, args.plot)
    for cycle, state in trace.entries():
        print(f"{cycle:4d} {state}")
    s = trace.signals
    if args.pam4:
        print(f"{len(trace.decisions())} comparator decisions, searches {s['first_code'][-1]} and "
              f"{s['second_code'][-1]}, trim {s['trim'][-1]}")
    else:
        print(f"{len(trace.decisions())} comparator decisions, term {s['term'][-1]}, ffe {s['ffe'][-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
