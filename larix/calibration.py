"""The calibration hardware on transistors: replica, reference and StrongARM, code by code."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from larix import spice, waveform

CODES = 64
RATIO = 4

# The pad sees the termination in parallel with the driving stack, so it is trimmed above 50 ohm.
TERMINATION_TARGET_OHM = 51.0

# The external precision resistor is four pad sides and does not move with rfac.
REFERENCE_OHM = TERMINATION_TARGET_OHM * RATIO
REFERENCE_CURRENT = 100e-6
REFERENCE_PAD_F = 200e-15

# The comparator clock, one code a period, and when the outputs are read inside it
CLOCK_PERIOD = 4e-9
SAMPLE_AT = 0.95
CMOS_EDGE = 20e-12
CMOS_SOURCE_OHM = 100
CODE_SOURCE_OHM = 1000

# The kickback through the vrep capacitor leaves the trip within 2 mV of zero, and mismatch moves
# it by 6 to 7 mV at 3 sigma, so a 12 mV margin holds it to beyond 4 sigma. The transient runs
# every code whose DC difference lies inside the margin, the first code outside it on each side
# and two spare codes beyond, and the codes further out take the sign of the DC difference.
TRIP_MARGIN_V = 0.012
SPARE_CODES = 2

# Mismatch: threshold sigma of 30 mV over the root of the fin count
SIGMA_VT = 0.030
MISMATCH_CELLS = ("replica", "strongarm")

# The bench's copy of the replica's sink, which carries the reference current through the
# precision resistor
SINK_STACK = 12
SINK_FINS = 600

FIN_AREA = 7.3e-16
FIN_PERIMETER = 5.4e-8


class TableError(ValueError):
    pass


@dataclass
class ReplicaTable:
    codes: list
    difference_v: list
    up: list
    resistance_ohm: list
    replica_current_a: list = field(default_factory=list)
    reference_current_a: list = field(default_factory=list)
    corner: str = ""
    window: tuple = ()


def _device(name, drain, gate, source, bulk, model, fins):
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={fins * FIN_AREA:.4e} adej={fins * FIN_AREA:.4e} "
            f"psej={fins * FIN_PERIMETER:.4e} pdej={fins * FIN_PERIMETER:.4e}")


def reference_copy():
    lines = []
    for index in range(SINK_STACK):
        drain = "vref" if index == 0 else f"ref{index}"
        source = "0" if index == SINK_STACK - 1 else f"ref{index + 1}"
        lines.append(_device(f"Nref{index + 1}", drain, "iref", source, "0", "nmos_lvt", SINK_FINS))
    for index in range(1, SINK_STACK):
        lines.append(f"Cwref{index} ref{index} 0 {{0.15f*cfac*wireload}}")
    return lines


# Mismatch

def subcircuit_devices(cells, name):
    """(instance, fins) of every device in one subcircuit, in file order."""
    body = _subcircuit_body(cells, name)
    devices = []
    for line in body:
        if line[:1].upper() == "N":
            fins = re.search(r"\bnfin\s*=\s*(\d+)", line)
            if not fins:
                raise ValueError(f"device '{line.split()[0]}' in {name} has no plain nfin")
            devices.append((line.split()[0], int(fins.group(1))))
    if not devices:
        raise ValueError(f"subcircuit {name} has no devices")
    return devices


def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subcircuit_body(cells, name):
    lines = _joined_lines(cells)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
            break
    if start is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return lines[start + 1:index]
    raise ValueError(f"subcircuit {name} has no .ends")


def cell_offsets(generator, cells, names):
    """delvtrand for every device of the named cells, drawn from generator in file order."""
    offsets = {}
    for cell in names:
        for device, fins in subcircuit_devices(cells, cell):
            offsets[(cell, device)] = float(generator.normal(0.0, SIGMA_VT / math.sqrt(fins)))
    return offsets


def draw_offsets(seed, cells):
    """delvtrand for every device of the mismatch cells and of the bench's reference copy.

    A positive delvtrand lowers the magnitude of the threshold by the same number of volts,
    in NMOS and PMOS alike; the sign does not matter for a symmetric draw.
    """
    generator = np.random.default_rng(seed)
    offsets = cell_offsets(generator, cells, MISMATCH_CELLS)
    for index in range(SINK_STACK):
        offsets[("bench", f"Nref{index + 1}")] = float(generator.normal(0.0, SIGMA_VT / math.sqrt(SINK_FINS)))
    return offsets


def apply_offsets(cells, offsets):
    """The netlist with delvtrand written on each listed device of each listed cell."""
    lines = _joined_lines(cells)
    current = None
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current and (current, words[0]) in offsets:
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={offsets[(current, words[0])]:.6e}"
        out.append(line)
    written = sum(1 for key in offsets if key[0] != "bench")
    found = sum(1 for line in out if "delvtrand=" in line)
    if found != written:
        raise ValueError(f"delvtrand written on {found} devices, expected {written}")
    return "\n".join(out) + "\n"


# Decks

def _pin_level(code, bit, vdd):
    # active low, like term
    return 0.0 if (code >> bit) & 1 else vdd


def _replica_nodes():
    nodes = ["iref", "vrep", "vref"] + [f"xreplica.s{bit}" for bit in range(6)]
    for index in range(1, SINK_STACK):
        nodes += [f"xreplica.d{index}", f"xreplica.m{index}", f"ref{index}"]
    return nodes


def _nodesets(vdd, comparator, start=None, pin_drop=0.005, code=0):
    """Starting guesses for the operating point.

    From all nodes at zero the operating point of the twelve-high stacks only converged by gmin
    stepping, which now and then reported a singular matrix on the first iterations, so every
    stack node starts at its share of the drain voltage and the code pins near their levels at
    the first code. The transient starts from the DC run's own values at that code instead,
    where they are given.
    """
    top = vdd - 0.2
    pins = [_pin_level(code, bit, vdd) for bit in range(6)]
    lines = [".nodeset " + " ".join(f"v({supply})={vdd}" for supply in ("vddrep", "vddref", "vddcmp", "vddbias")),
             ".nodeset " + " ".join(f"v(c{bit})={level - pin_drop if level else pin_drop:.4f}"
                                    for bit, level in enumerate(pins))]
    if start:
        lines += [f".nodeset v({node})={value:.6f}" for node, value in start.items()]
    else:
        lines.append(f".nodeset v(iref)={top:.3f} v(vref)={top:.3f} v(vrep)={top:.3f} "
                     + " ".join(f"v(xreplica.s{bit})={top:.3f}" for bit in range(6)))
        for index in range(1, SINK_STACK):
            level = top * (SINK_STACK - index) / SINK_STACK
            lines.append(f".nodeset v(xreplica.d{index})={level:.3f} v(xreplica.m{index})={level:.3f} "
                         f"v(ref{index})={level:.3f}")
    if comparator:
        # precharged, with the SR latch holding a down decision
        nodes = ["x", "y", "p", "q", "set"]
        lines.append(".nodeset " + " ".join(f"v(xcomparator.{node})={vdd}" for node in nodes)
                     + f" v(xcomparator.reset)=0 v(outp)=0 v(outn)={vdd}")
    return lines


def _circuit(setup, cells, offsets, comparator=True, start=None, pin_drop=0.005, code=0):
    reference = reference_copy()
    if offsets:
        reference = [line + f" delvtrand={offsets[('bench', line.split()[0])]:.6e}"
                     if line.startswith("Nref") else line for line in reference]
    return "\n".join([
        setup.header.rstrip(),
        ".param wireload=1",
        # The first iterations met a zero pivot on a stack device's inner drain node at some
        # seeds. A 1 Gohm shunt on every node removes it and leaks under 1 nA a node.
        ".options rshunt=1e9",
        cells.rstrip(),
        "",
        "* supplies, one a part",
        "Vddrep vddrep 0 {vdd}",
        "Vddref vddref 0 {vdd}",
        "Vddcmp vddcmp 0 {vdd}",
        "Vddbias vddbias 0 {vdd}",
        "",
        "* reference current",
        f"Iref vddbias iref {REFERENCE_CURRENT}",
        "Rrefout vddbias iref 1meg",
        "",
        "Xreplica vrep c0 c1 c2 c3 c4 c5 iref vddrep 0 replica",
        "",
        "* precision resistor on its pad and the matched copy of the sink",
        f"Rext vddref vref {REFERENCE_OHM}",
        f"Cpad vref 0 {{{REFERENCE_PAD_F}*cfac}}",
        *reference,
        "",
        *(_comparator() if comparator else []),
        *_nodesets(setup.vdd, comparator, start, pin_drop, code),
        "",
    ]) + "\n"


def _comparator():
    return [
        "Xcomparator vref vrep clk outp outn vddcmp 0 strongarm",
        "",
        "* synchroniser flop inputs",
        _device("Nloadpp", "loadp", "outp", "vddcmp", "vddcmp", "pmos_lvt", 4),
        _device("Nloadpn", "loadp", "outp", "0", "0", "nmos_lvt", 4),
        _device("Nloadnp", "loadn", "outn", "vddcmp", "vddcmp", "pmos_lvt", 4),
        _device("Nloadnn", "loadn", "outn", "0", "0", "nmos_lvt", 4),
        "Cwoutp outp 0 {0.15f*cfac*wireload}",
        "Cwoutn outn 0 {0.15f*cfac*wireload}",
        "Cwclk clk 0 {1f*cfac*wireload}",
        "",
    ]


def dc_deck(setup, cells, offsets=None, pin_drop=0.005):
    vdd = setup.vdd
    # The comparator draws only gate current from its inputs, and with clk low its latch holds
    # either state and its tail floats, which tripled the time of every operating point. It is
    # left out here.
    text = "* Replica and reference drops at every code\n" + _circuit(setup, cells, offsets, comparator=False, pin_drop=pin_drop)

    # One sweep of the register value, each pin its bit through the logic's output resistance.
    # A separate operating point a code started from zero every time, and its gmin stepping
    # now and then reported a singular matrix; the sweep starts each code from the last.
    text += "Vcode code 0 0\n"
    for bit in range(6):
        value = f"floor(v(code)/{2 ** bit}+0.5/{2 ** bit})-2*floor(v(code)/{2 ** (bit + 1)}+0.5/{2 ** (bit + 1)})"
        text += f"Bc{bit} c{bit}src 0 v={vdd}*(1-({value}))\nRc{bit} c{bit}src c{bit} {CODE_SOURCE_OHM}\n"
    text += (".control\n"
             f"dc vcode 0 {CODES - 1} 1\n"
             "let difference = v(vrep) - v(vref)\n"
             "let replica = -i(vddrep)\n"
             "let reference = -i(vddref)\n"
             "let drop = v(vddrep) - v(vrep)\n"
             "set wr_vecnames\n"
             "set wr_singlescale\n"
             "wrdata replica_dc.dat difference replica reference drop v(c0) v(c5)\n"
             "wrdata replica_nodes.dat " + " ".join(f"v({node})" for node in _replica_nodes()) + "\n"
             "echo \"larix run complete\"\n.endc\n.end\n")
    return text


def _code_pwl(bit, vdd, window=(0, CODES - 1)):
    first, last = window
    points = [(0.0, _pin_level(first, bit, vdd))]
    for code in range(first + 1, last + 1):
        before, after = _pin_level(code - 1, bit, vdd), _pin_level(code, bit, vdd)
        if before != after:
            start = (code - first) * CLOCK_PERIOD
            points += [(start, before), (start + CMOS_EDGE, after)]
    return " ".join(f"{time * 1e9:.4f}n {level:.4f}" for time, level in points)


def transient_deck(setup, cells, offsets=None, ceiling=50e-12, start=None, pin_drop=0.005, window=(0, CODES - 1)):
    vdd = setup.vdd
    first, last = window
    half = CLOCK_PERIOD / 2
    stop = (last - first + 1) * CLOCK_PERIOD
    text = ("* StrongARM decisions with the code stepped once a clock\n"
            + _circuit(setup, cells, offsets, start=start, pin_drop=pin_drop, code=first))
    # Trapezoidal integration rang on the latch nodes. With gear and the default reltol the run
    # still stopped on the clock edge of the code nearest the trip in about one seed of three.
    text += ".options method=gear reltol=1e-4\n"

    # clk rises half a period after each code change and falls with the next one
    text += (f"Vclk clksrc 0 pulse(0 {vdd} {half * 1e9:.4f}n {CMOS_EDGE * 1e12:.1f}p {CMOS_EDGE * 1e12:.1f}p "
             f"{(half - CMOS_EDGE) * 1e9:.4f}n {CLOCK_PERIOD * 1e9:.4f}n)\n"
             f"Rclk clksrc clk {CMOS_SOURCE_OHM}\n")
    for bit in range(6):
        text += f"Vc{bit} c{bit}src 0 pwl({_code_pwl(bit, vdd, window)})\nRc{bit} c{bit}src c{bit} {CODE_SOURCE_OHM}\n"
    text += f".control\ntran 2p {stop * 1e9:.4f}n 0 {ceiling * 1e12:.0f}p\n"
    for code in range(first, last + 1):
        at = (code - first + SAMPLE_AT) * CLOCK_PERIOD
        text += (f"meas tran outp_{code} find v(outp) at={at * 1e9:.4f}n\n"
                 f"meas tran outn_{code} find v(outn) at={at * 1e9:.4f}n\n")
    text += "echo \"larix run complete\"\n.endc\n.end\n"
    return text


# Reading the runs

def _series(figures, name, codes=range(CODES)):
    try:
        return [figures[f"{name}_{code}"] for code in codes]
    except KeyError as error:
        raise spice.SimulationError(f"the run printed no {error.args[0]}") from None


def decisions(outp, outn, vdd, first=0):
    """True where outp is high and outn low, False for the reverse; anything else fails.

    The readings are of consecutive codes from first.
    """
    if len(outp) != len(outn):
        raise TableError("outp and outn differ in length")
    up = []
    for code, (high, low) in enumerate(zip(outp, outn), first):
        if high > 0.9 * vdd and low < 0.1 * vdd:
            up.append(True)
        elif low > 0.9 * vdd and high < 0.1 * vdd:
            up.append(False)
        else:
            raise TableError(f"comparator undecided at code {code}: outp {high:.3f} V, outn {low:.3f} V")
    return up


# The transient's window

def decision_window(difference):
    """First and last code of the transient, around the code at which the DC difference turns
    positive; the whole range when it never changes sign."""
    difference = np.asarray(difference, dtype=float)
    if difference.size != CODES:
        raise TableError(f"difference_v has {difference.size} entries, not {CODES}")
    if not np.all(np.diff(difference) > 0):
        raise TableError("the DC difference does not rise with the code")
    above_zero = np.flatnonzero(difference > 0)
    if above_zero.size == 0 or above_zero[0] == 0:
        return 0, CODES - 1
    crossing = int(above_zero[0])

    far_below = np.flatnonzero(difference[:crossing] <= -TRIP_MARGIN_V)
    far_above = np.flatnonzero(difference[crossing:] >= TRIP_MARGIN_V)
    first = int(far_below[-1]) - SPARE_CODES if far_below.size else 0
    last = crossing + int(far_above[0]) + SPARE_CODES if far_above.size else CODES - 1
    return max(first, 0), min(last, CODES - 1)


def _named(up):
    return "up" if up else "down"


def merge_decisions(difference, window, decided):
    """up at every code, the transient's decisions inside the window and the DC sign outside it.

    A window end that borders codes taken from the DC sign must agree with that sign, and the
    decisions inside the window must be up, then down, with one flip at most.
    """
    first, last = window
    if not 0 <= first <= last < CODES:
        raise TableError(f"window {first} to {last} lies outside codes 0 to {CODES - 1}")
    decided = [bool(value) for value in decided]
    if len(decided) != last - first + 1:
        raise TableError(f"{len(decided)} decisions for the {last - first + 1} codes {first} to {last}")
    sign = [value < 0 for value in difference]

    for code, bounded in ((first, first > 0), (last, last < CODES - 1)):
        if bounded and decided[code - first] != sign[code]:
            raise TableError(
                f"the comparator decided {_named(decided[code - first])} at code {code}, the end of its "
                f"window {first} to {last}, where the DC difference of {1e3 * difference[code]:+.2f} mV "
                f"says {_named(sign[code])}, so the trip lies outside the window")

    flips = [first + index for index in range(1, len(decided)) if decided[index] != decided[index - 1]]
    if len(flips) > 1 or (flips and decided[flips[0] - first]):
        raise TableError(f"the decisions in the window {first} to {last} are not up, then down: flips at {flips}")
    return sign[:first] + decided + sign[last + 1:]


# BSIM-CMG now and then stops the transient with "timestep too small" on a clock edge, and the
# first iterations of an operating point now and then report a singular matrix on a code pin
# or an inner node of a switch, at a seed and corner that look like any other. Each attempt
# starts from other values or steps on other time points, and the table fails when all of
# them stop. An attempt is (step ceiling, start of the stacks, code pins under the supply).
ATTEMPTS = ((50e-12, "dc", 0.005), (23e-12, "dc", 0.0), (11e-12, "guess", 0.02))


def _stopped(error, log):
    text = log.read_text(errors="replace").lower() if log.is_file() else ""
    if "timestep too small" not in text and "singular matrix" not in text:
        raise error


def _sweep_run(setup, cells, offsets, folder):
    stops = []
    for attempt, (_, _, pin_drop) in enumerate(ATTEMPTS):
        deck = folder / f"replica_dc{attempt or ''}.sp"
        for name in ("replica_dc.dat", "replica_nodes.dat"):
            (folder / name).unlink(missing_ok=True)
        deck.write_text(dc_deck(setup, cells, offsets, pin_drop))
        try:
            spice.run(deck, folder)
            return
        except spice.SimulationError as error:
            _stopped(error, deck.with_suffix(".log"))
            stops.append(str(error))
    raise spice.SimulationError("every attempt stopped: " + "; ".join(stops))


def _decisions_run(setup, cells, offsets, folder, start, window):
    stops = []
    for attempt, (ceiling, begin, pin_drop) in enumerate(ATTEMPTS):
        tran = folder / f"replica_tran{attempt or ''}.sp"
        tran.write_text(transient_deck(setup, cells, offsets, ceiling, start if begin == "dc" else None, pin_drop,
                                       window))
        try:
            return spice.read_figures(spice.run(tran, folder))
        except spice.SimulationError as error:
            _stopped(error, tran.with_suffix(".log"))
            stops.append(str(error))
    raise spice.SimulationError("every attempt stopped: " + "; ".join(stops))


def replica_table(setup, folder, offsets=None):
    """Comparator input, decision and replica resistance at every code at the setup's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = apply_offsets(setup.cells, offsets) if offsets else setup.cells

    _sweep_run(setup, cells, offsets, folder)
    sweep = waveform.read_wrdata(folder / "replica_dc.dat", ["difference", "replica", "reference", "drop"])
    if not np.allclose(sweep["v-sweep"], np.arange(CODES)):
        raise spice.SimulationError(f"the sweep in {folder} does not hold codes 0 to {CODES - 1}")
    difference, replica, reference, drop = (
        [float(value) for value in sweep[name]] for name in ("difference", "replica", "reference", "drop"))

    # DC columns, checked before the transient
    table = ReplicaTable(
        codes=list(range(CODES)),
        difference_v=difference,
        up=[True] * CODES,
        resistance_ohm=[volts / amps / RATIO for volts, amps in zip(drop, replica)],
        replica_current_a=replica,
        reference_current_a=reference,
        corner=setup.corner,
    )
    check_table(table)
    window = decision_window(difference)
    first, last = window

    # start at the window's first code
    nodes = _replica_nodes()
    start = waveform.read_wrdata(folder / "replica_nodes.dat", [f"v({node})" for node in nodes])
    if not np.allclose(start["v-sweep"], np.arange(CODES)):
        raise spice.SimulationError(f"the node sweep in {folder} does not hold codes 0 to {CODES - 1}")
    start = {node: float(start[f"v({node})"][first]) for node in nodes}

    figures = _decisions_run(setup, cells, offsets, folder, start, window)
    codes = range(first, last + 1)
    decided = decisions(_series(figures, "outp", codes), _series(figures, "outn", codes), setup.vdd, first)
    table.up = merge_decisions(difference, window, decided)
    table.window = window
    check_table(table)
    return table


def calibrate(setup, folder, reset_code=32):
    """The replica table at the setup's corner, and the code that the calibration RTL finds on it."""
    from larix import rtl

    folder = Path(folder)
    table = replica_table(setup, folder)
    return table, rtl.calibrate(table.up, folder, reset_code=reset_code)


# Checks and figures

def check_table(table):
    """A table that is not monotonic in code, or not one clean flip from up to down, fails."""
    columns = {"codes": table.codes, "difference_v": table.difference_v,
               "up": table.up, "resistance_ohm": table.resistance_ohm}
    for name, column in columns.items():
        if len(column) != CODES:
            raise TableError(f"{name} has {len(column)} entries, not {CODES}")
    if list(table.codes) != list(range(CODES)):
        raise TableError("codes are not 0 to 63 in order")
    difference = np.asarray(table.difference_v, dtype=float)
    resistance = np.asarray(table.resistance_ohm, dtype=float)
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(resistance))):
        raise TableError("the table holds a value that is not a number")
    if not np.all(resistance > 0):
        raise TableError("a resistance is not positive")
    if not np.all(np.diff(difference) > 0):
        code = int(np.argmin(np.diff(difference)))
        raise TableError(f"the comparator input does not rise with the code at code {code + 1}")
    if not np.all(np.diff(resistance) < 0):
        code = int(np.argmax(np.diff(resistance)))
        raise TableError(f"the replica resistance does not fall with the code at code {code + 1}")
    flips = [code for code in range(1, CODES) if table.up[code] != table.up[code - 1]]
    if any(not isinstance(value, (bool, np.bool_)) for value in table.up):
        raise TableError("up holds a value that is not a decision")
    if len(flips) > 1 or (flips and table.up[flips[0]]):
        raise TableError(f"the decisions are not up at low codes and down above one code: flips at {flips}")


def trip_index(table):
    """The first code at which the comparator stops asking for a higher code."""
    check_table(table)
    for code, value in enumerate(table.up):
        if not value:
            if code == 0:
                break
            return code
    raise TableError("the comparator does not change its decision over the code range")


def comparator_offset_v(table):
    """Input difference at which the decision flips, read halfway between the two codes around it."""
    code = trip_index(table)
    return 0.5 * (table.difference_v[code - 1] + table.difference_v[code])


def three_sigma(deviations):
    """Three times the rms of deviations from the nominal, so a bias counts as well as the spread."""
    values = np.asarray(list(deviations), dtype=float)
    if values.size < 2:
        raise ValueError("need two values at least")
    if not np.all(np.isfinite(values)):
        raise ValueError("a deviation is not a number")
    return float(3.0 * math.sqrt(np.mean(values ** 2)))


def calibrated_shift(resistance_ohm, code, nominal_code):
    """Fractional shift of the termination at the code a seed found, against the nominal code."""
    if not (0 <= code < len(resistance_ohm) and 0 <= nominal_code < len(resistance_ohm)):
        raise ValueError(f"code {code} or {nominal_code} is outside the table")
    return resistance_ohm[code] / resistance_ohm[nominal_code] - 1.0


# Tables as text

def write_table(table, path, source=""):
    lines = [f"# Written by larix.calibration.write_table{' from ' + source if source else ''}, corner {table.corner or 'unknown'}"]
    if table.window:
        lines.append(f"# up from the transient at codes {table.window[0]} to {table.window[1]}, "
                     "from the sign of difference_v elsewhere")
    lines.append("# code difference_v up resistance_ohm replica_current_a reference_current_a")
    for code in table.codes:
        lines.append(f"{code} {table.difference_v[code]:.9e} {int(table.up[code])} "
                     f"{table.resistance_ohm[code]:.9e} {table.replica_current_a[code]:.9e} "
                     f"{table.reference_current_a[code]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) not in (4, 6):
            raise TableError(f"{path}:{number}: expected 4 or 6 columns")
        try:
            code = int(words[0])
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
        if words[2] not in ("0", "1"):
            raise TableError(f"{path}:{number}: up must be 0 or 1")
        rows.append((code, values))
    table = ReplicaTable(
        codes=[code for code, _ in rows],
        difference_v=[values[0] for _, values in rows],
        up=[values[1] == 1.0 for _, values in rows],
        resistance_ohm=[values[2] for _, values in rows],
        replica_current_a=[values[3] for _, values in rows if len(values) == 5],
        reference_current_a=[values[4] for _, values in rows if len(values) == 5],
    )
    check_table(table)
    return table
