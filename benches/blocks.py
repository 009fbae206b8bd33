#!/usr/bin/env python3
"""Larix blocks bench: the transmitter's block figures at one corner, then the model."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, prbs, spice, waveform  # noqa: E402
from larix.lane import (CHANNEL, DRIVER_FILES, FIRST_PHASE, LANE_LAUNCH, MAX_STEP, REFERENCE_CURRENT, UI,
                        deck_head, driver)  # noqa: E402

RESET_CODE = 32
FFE_CODES = range(8)
STEADY_RUN = 5

# step pattern: lead, a run of ones, a run of zeros
LEAD_BITS = 8
STEP_BITS = 12
LEVEL_BITS = 4

# PRBS stretch at code 7 for the skew and the headroom
PRBS_BITS = 40

# The PAM4 FFE code is chosen on the model at ss, so only ss runs the eight PAM4 pulses
PAM4_MODEL_CORNERS = ("ss",)

# The first bit reaches the pads about 0.5 ns after its launch at tt, so runs end 16 UI
# after the last launch to leave room for the slower corners.
TAIL_BITS = 16

PAD_PROBES = ["v(padp)", "v(padn)"]
STACK_PROBES = [f"v(xtx.{node})" for node in ("mtail", "ftail", "midp", "midn", "ltail", "lftail", "lmidp", "lmidn")]
GATE_PROBES = [f"v(xtx.{node})" for node in ("g3p", "g3n", "tapp", "tapn", "lg3p", "lg3n")]

# The operating point lands in one data state whatever the lanes hold, because the latches
# that hold while the clocks stand still keep a state of either sign, and the gmin stepping
# that the whole transmitter needs drops every nodeset. So the return loss and the feedback
# headroom come from that one state, and Rout is read in a transient with the clocks running
# and the lanes held, once in each data state.
CLEAN_STATE_V = 0.05
TILT_A = 60e-6


def deck(setup, title, bits, settings, control, extra="", start_tilt=True):
    """The driver on E and O sources, driving the pads into the far-end 100 ohm. A deck that
    tilts the latches in extra takes no start tilt."""
    return f"""{deck_head(setup, f"Larix blocks, {title}", [*DRIVER_FILES, CHANNEL[1]])}
{driver(setup, bits, settings, start_tilt=start_tilt)}
* pads and the receiving chip's input, no channel
Cpadp padp 0 {{200f*cfac}}
Cpadn padn 0 {{200f*cfac}}
Xreceiver padp padn 0 receiver_input
{extra}
.control
{control}
echo "larix run complete"
.endc
.end
"""


def transient_deck(setup, title, bits, settings, stop, data, probes):
    control = f"""tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {data} {" ".join(probes)}"""
    return deck(setup, title, bits, settings, control)


def run_transient(setup, name, bits, settings, probes):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    stop = FIRST_PHASE + LANE_LAUNCH + (len(bits) + TAIL_BITS) * UI
    path = folder / f"{name}.sp"
    path.write_text(transient_deck(setup, name, bits, settings, stop, f"{name}.dat", probes))
    spice.run(path, folder)
    return waveform.read_wrdata(folder / f"{name}.dat", probes)


def step(setup, settings):
    """Worst overshoot and 20-80 % time of a rising and a falling step, tap off."""
    bits = [0] * LEAD_BITS + [1] * STEP_BITS + [0] * STEP_BITS
    data = run_transient(setup, "step", bits, dict(settings, ffe=0), PAD_PROBES)
    time, pad = data["time"], data["v(padp)"] - data["v(padn)"]
    centres = measure.bit_centres(time, pad, bits, UI)

    overshoot, rise = [], []
    for first in (LEAD_BITS, LEAD_BITS + STEP_BITS):
        edge = centres[first] - UI / 2
        before = (edge - LEVEL_BITS * UI, edge - UI / 2)
        after = (edge + (STEP_BITS - LEVEL_BITS) * UI, edge + (STEP_BITS - 0.5) * UI)
        keep = (time >= before[0] - UI) & (time <= after[1] + UI)
        overshoot.append(measure.step_overshoot_pct(time[keep], pad[keep], before, after))
        rise.append(measure.rise_time_20_80(time[keep], pad[keep], before, after) * 1e12)
    return {
        "overshoot_pct": max(overshoot),
        "overshoot_rise_pct": overshoot[0],
        "overshoot_fall_pct": overshoot[1],
        "rise_ps": max(rise),
        "rise_rising_ps": rise[0],
        "rise_falling_ps": rise[1],
    }


# each unit of tap_dac is two sinks, two thirds and one third
UNIT_PROBES = [f"v(xtx.xdac.{part}{index})" for part in ("unit", "third") for index in range(1, 8)]
CURRENT_PROBES = ["i(vss_dac)"]


def stack_drops(data):
    """Drain-source voltage of every current source and stack device under the pads, by name."""
    padp, padn = data["v(padp)"], data["v(padn)"]
    node = {name: data[f"v(xtx.{name})"] for name in ("mtail", "ftail", "midp", "midn", "ltail", "lmidp", "lmidn")}
    return {
        "pad": {"padp": (padp, 0.0), "padn": (padn, 0.0)},
        "main_sink": {"mtail": (node["mtail"], 0.0), "ltail": (node["ltail"], 0.0)},
        "unit_sink": {probe: (data[probe], 0.0) for probe in UNIT_PROBES},
        "tap_tail": {"ftail": (node["ftail"], 0.0)},
        "cs": {"p": (node["midp"], node["mtail"]), "n": (node["midn"], node["mtail"]),
               "lsb_p": (node["lmidp"], node["ltail"]), "lsb_n": (node["lmidn"], node["ltail"])},
        "cg": {"p": (padp, node["midp"]), "n": (padn, node["midn"]),
               "lsb_p": (padp, node["lmidp"]), "lsb_n": (padn, node["lmidn"])},
        "tap_pair": {"p": (padp, node["ftail"]), "n": (padn, node["ftail"])},
    }


def stack_run(setup, settings, code):
    """The stack under the pads over a PRBS7 stretch at one FFE code: the lowest drop across each
    device anywhere, edges included, and the pad current. Code 0 also gives the gm3 levels and
    the main mux's amplitude, and code 7 the tap skew at the output gates and the tap levels."""
    bits = [0] * LEAD_BITS + [int(bit) for bit in prbs.prbs7(PRBS_BITS)]
    probes = PAD_PROBES + STACK_PROBES + GATE_PROBES + UNIT_PROBES + CURRENT_PROBES + MUX_PROBES
    data = run_transient(setup, f"code{code}", bits, dict(settings, ffe=code), probes)
    time = data["time"]
    pad = data["v(padp)"] - data["v(padn)"]
    centres = measure.bit_centres(time, pad, bits, UI)
    start, stop = centres[LEAD_BITS] - UI / 2, centres[-1] + UI / 2

    figures = {}
    main = data["v(xtx.g3p)"] - data["v(xtx.g3n)"]
    if code == 7:
        tap = data["v(xtx.tapp)"] - data["v(xtx.tapn)"]
        figures["tap_skew_ps"] = measure.tap_skew(time, main, tap, UI, start - UI, stop) * 1e12
    else:
        # In NRZ both segments carry the main mux's bit, so their gm3 outputs cross together
        lsb = data["v(xtx.lg3p)"] - data["v(xtx.lg3n)"]
        figures["nrz_segment_skew_ps"] = measure.crossing_delay(time, main, lsb, UI, start, stop) * 1e12

    # high and low levels from the outer tenths, so the edges do not count
    inside = (time >= start) & (time <= stop)
    node = "g3" if code == 0 else "tap"
    both = np.concatenate([data[f"v(xtx.{node}p)"][inside], data[f"v(xtx.{node}n)"][inside]])
    figures[f"{node}_high_v"], figures[f"{node}_low_v"] = np.percentile(both, 90), np.percentile(both, 10)

    drops = stack_drops(data)
    if code == 0:
        # the tap pair and its tail carry no current at code 0
        del drops["tap_tail"], drops["tap_pair"]
        figures["mux_amplitude_v"] = mux_amplitude(time, data["v(xtx.mainp)"], data["v(xtx.mainn)"], start, stop)
    for group, pairs in drops.items():
        figures[f"{group}_edge_low_v_code{code}"] = measure.lowest_drop(pairs, time, start, stop)[0]
    figures[f"pad_current_ma_prbs_code{code}"] = measure.window_mean(time, data["i(vss_dac)"], start, stop) * 1e3
    return figures


# The stack on its own at its static worst: the CS gates held at the gm3 levels that the code-0
# run saw, every unit on the pulled pad, the tap pair driving the same pad at code 7 as it does
# on a transition bit, and the pad current at its design value and 10 % over. The reference is
# scaled until the pads carry the 10 % over, because the sinks do not follow it exactly.
STATIC_SOURCE_OHM = 100
DESIGN_PAD_MA = 7.5
OVER_CURRENT = 1.1
STATIC_NODES = ["padp", "padn", "midp", "midn", "mtail", "ftail", "cgate", "lmidp", "lmidn", "ltail", "lcgate"] + [f"xdac.{part}{index}" for part in ("unit", "third")
                                                                               for index in range(1, 8)]


def static_stack_deck(setup, settings, levels, code, scale):
    vdd = setup.vdd
    gate_high, gate_low, tap_high, tap_low = levels
    bits = dict(settings, ffe=code)
    pins = "".join(f"Vcode_{pin} {pin} 0 {vdd * bit}\n" for pin, bit in codes.code_nodes(bits)
                   if pin.startswith(("term", "ffe", "mode", "trim")))
    term = " ".join(f"term_c{bit}" for bit in range(6))
    control = ["op"]
    control += [f'echo "{node.replace(".", "_")}_v = $&v({node})"' for node in STATIC_NODES]
    control += ['echo "pad_current_ma = $&i(vdacret)"' ]
    control += ["ac lin 1 1meg 1meg", "let rstack = -real(v(padn) / (i(vprobecgn) + i(vprobelegn)))",
                'echo "stack_rout_ohm = $&rstack"']
    return f"""* Larix blocks, static stack at FFE code {code}, reference x{scale:g}
{setup.header}
.param wireload=1
.options rshunt=1e9
{setup.cells}
.include {CHANNEL[1]}
Vdd vdd 0 {vdd}
Vdacret dacret 0 0
Iref vdd iref {REFERENCE_CURRENT * scale:g}
Xbias iref nbias pbias nswing vdd 0 bias
{pins}
* CS gates of both stacks at the MSB gm3 levels, so padn is the pulled side; the tap pulls padn too
Vinp inp_src 0 {gate_high:.5f}
Rinp inp_src inp {STATIC_SOURCE_OHM}
Vinn inn_src 0 {gate_low:.5f}
Rinn inn_src inn {STATIC_SOURCE_OHM}
Vtapp tapp_src 0 {tap_low:.5f}
Rtapp tapp_src tapp {STATIC_SOURCE_OHM}
Vtapn tapn_src 0 {tap_high:.5f}
Rtapn tapn_src tapn {STATIC_SOURCE_OHM}
Xcscg inp inn inp inn midp midn lmidp lmidn cgp cgn mtail ltail cgate lcgate nbias pbias vdd 0 cscg wiring={setup.wiring}
Vprobecgp cgp padp 0
Vprobecgn cgn padn 0
Xleg tapp tapn legp legn ftail vdd 0 ffe_leg wiring={setup.wiring}
Vprobelegp legp padp 0
Vprobelegn legn padn 0
* the LSB leg of PAM4, off in NRZ with its gates at ground as lsb_enable holds them
Xlegl 0 0 padp padn lftail vdd 0 ffe_leg fins=133 wiring={setup.wiring}
Xdac ffe_t0 ffe_t1 ffe_t2 mode mtail ltail ftail lftail iref vdd dacret tap_dac wiring={setup.wiring}
Xtrim trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 ltail iref dacret lsb_trim wiring={setup.wiring}
Xtermp padp {term} vdd term wiring={setup.wiring}
Xtermn padn {term} vdd term wiring={setup.wiring}
Cpadp padp 0 {{200f*cfac}}
Cpadn padn 0 {{200f*cfac}}
Xreceiver padp padn 0 receiver_input
Iinj 0 padn dc 0 ac 1
.control
{chr(10).join(control)}
echo "larix run complete"
.endc
.end
"""


def static_stack(setup, settings, levels, code, scale):
    name = f"static_code{code}_x{scale:g}"
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(static_stack_deck(setup, settings, levels, code, scale))
    values = spice.read_figures(spice.run(path, folder))
    node = {name: values[f"{name.replace('.', '_')}_v"] for name in STATIC_NODES}
    drops = {
        "pad": {"padn": (node["padn"], 0.0)},
        "main_sink": {"mtail": (node["mtail"], 0.0), "ltail": (node["ltail"], 0.0)},
        "unit_sink": {f"{part}{index}": (node[f"xdac.{part}{index}"], 0.0) for part in ("unit", "third")
                      for index in range(1, 8)},
        "cs": {"n": (node["midn"], node["mtail"]), "lsb_n": (node["lmidn"], node["ltail"])},
        "cg": {"n": (node["padn"], node["midn"]), "lsb_n": (node["padn"], node["lmidn"])},
    }
    if code:
        drops.update(tap_tail={"ftail": (node["ftail"], 0.0)}, tap_pair={"n": (node["padn"], node["ftail"])})
    tag = f"code{code}" + ("" if scale == 1 else "_over")
    figures = {f"{group}_low_v_{tag}": measure.lowest_drop(pairs)[0] for group, pairs in drops.items()}
    figures[f"pad_current_ma_{tag}"] = values["pad_current_ma"] * 1e3
    figures[f"stack_rout_ohm_{tag}"] = values["stack_rout_ohm"]
    if scale != 1:
        figures[f"reference_scale_{tag}"] = scale
    return figures


def static_over(setup, settings, levels, code):
    """The static stack with the reference raised until the pads carry 10 % over the design
    current, from the pad current that a first run at 10 % over gives."""
    first = static_stack(setup, settings, levels, code, OVER_CURRENT)
    scale = OVER_CURRENT * OVER_CURRENT * DESIGN_PAD_MA / first[f"pad_current_ma_code{code}_over"]
    return static_stack(setup, settings, levels, code, scale)


# Rout by injection: the lanes held, a small current into one pad and then the other, each
# level averaged over one 8 GHz clock period so the clock's ripple on the pads cancels.
INJECTION_A = 200e-6
SETTLE_S = 2.0e-9
WINDOW_S = 250e-12
AVERAGE_S = 125e-12
INJECTION_EDGE_S = 10e-12


def injection_sources():
    text = ""
    for index, side in enumerate("pn"):
        start = SETTLE_S + index * WINDOW_S
        stop = start + WINDOW_S
        points = [(0, 0), (start, 0), (start + INJECTION_EDGE_S, INJECTION_A), (stop, INJECTION_A),
                  (stop + INJECTION_EDGE_S, 0)]
        text += f"Iinj{side} 0 pad{side} pwl(" + " ".join(f"{t * 1e12:.1f}p {i:.6g}" for t, i in points) + ")\n"
    return text


def rout_held(setup, settings, term, state):
    """Z at the two pads with the lanes held at one level, from the injected current steps."""
    name = f"rout_term{term}_state{state}"
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    stop = SETTLE_S + 2 * WINDOW_S
    control = f"""tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.dat {" ".join(PAD_PROBES)}"""
    path = folder / f"{name}.sp"
    bits = [state] * (int(stop / UI) + 8)
    path.write_text(deck(setup, f"Rout at term code {term}, lanes held at {state}", bits,
                         dict(settings, term=term), control, extra=injection_sources()))
    spice.run(path, folder)
    data = waveform.read_wrdata(folder / f"{name}.dat", PAD_PROBES)

    def level(probe, end):
        return measure.window_mean(data["time"], data[probe], end - AVERAGE_S, end)

    base = {probe: level(probe, SETTLE_S) for probe in PAD_PROBES}
    if (base["v(padp)"] - base["v(padn)"]) * (1 if state else -1) < CLEAN_STATE_V:
        raise ValueError(f"{name}: the pads hold no clean data state "
                         f"(padp {base['v(padp)']:.3f} V, padn {base['v(padn)']:.3f} V)")
    z = np.empty((1, 2, 2))
    for column in range(2):
        end = SETTLE_S + (column + 1) * WINDOW_S
        for row, probe in enumerate(PAD_PROBES):
            z[0, row, column] = (level(probe, end) - base[probe]) / INJECTION_A
    return measure.output_resistance(z)


# Nodes read at the operating points of the feedback cells
# Nodes read at the operating points of the feedback cells, the MSB segment's and the LSB's
SEGMENTS = {"": "msb", "l": "lsb"}
FEEDBACK_NODES = [f"{prefix}{node}" for prefix in SEGMENTS
                  for node in ("g1p", "g1n", "g2p", "g2n", "shiftp", "shiftn")]
FEEDBACK_NODES += [f"xfb{stage}{prefix}.{node}" for prefix in SEGMENTS for stage in (1, 2) for node in ("sp", "sn", "sd")]


# Tail nodes of the resistor-loaded and CML stages, each a current source to vss
TAIL_NODES = {
    "gm1": "xgm1.source", "gm2": "xgm2.source", "gm3": "xgm3.source",
    "gm1_lsb": "xgm1l.source", "gm2_lsb": "xgm2l.source", "gm3_lsb": "xgm3l.source",
    "cmos2cml_even": "xtoe.source", "cmos2cml_odd": "xtoo.source", "ckbuf": "xck.source",
    "latch_er": "xer.tail", "latch_or": "xor.tail", "latch_e2": "xe2.tail", "latch_o2": "xo2.tail",
    "mux2_main": "xmain.tail", "mux2_post": "xpost.tail",
    "dly1": "xdly.tail1", "dly2": "xdly.tail2", "dly3": "xdly.tail3",
}


def operating_deck(setup, settings, term_codes, fb_codes):
    """Return loss at each term code, then the fb operating points, with the clocks standing still."""
    vdd = setup.vdd
    injection = "Iinjp 0 padp dc 0 ac 0\nIinjn 0 padn dc 0 ac 0\n"
    # A holding latch with equal inputs has a balanced solution too, and the operating point
    # can land on it. A current into one output of each latch tips it into a data state and
    # moves that output by about 20 mV.
    injection += "".join(f"Itilt_{latch} 0 xtx.{latch}n {TILT_A}\n" for latch in ("er", "or", "e2", "o2"))

    def levels(changes, prefix):
        chosen = dict(settings, **changes)
        return "\n".join(f"alter vcode_{node} = {vdd * bit}" for node, bit in codes.code_nodes(chosen)
                         if node.startswith(prefix))

    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for term in term_codes:
        lines += [levels({"term": term}, "term"), "op",
                  f'echo "term{term}_padp_v = $&v(padp)"', f'echo "term{term}_padn_v = $&v(padn)"']
        for side in "pn":
            other = "n" if side == "p" else "p"
            lines += [f"alter @iinj{side}[acmag] = 1", f"alter @iinj{other}[acmag] = 0",
                      "ac lin 80 0.1G 8G", f"wrdata ac_term{term}_{side}.dat v(padp) v(padn)"]
    lines += [levels({"term": settings["term"]}, "term")]
    for fb in fb_codes:
        lines += [levels({"fb1": fb, "fb2": fb}, "fb"), "op"]
        lines += [f'echo "fb{fb}_{node.replace(".", "_")}_v = $&v(xtx.{node})"' for node in FEEDBACK_NODES]
    lines += [f'echo "tail_{name}_v = $&v(xtx.{node})"' for name, node in TAIL_NODES.items()]
    return deck(setup, "operating points", [0] * 8, settings, "\n".join(lines), extra=injection, start_tilt=False)


def operating_points(setup, settings, term_codes, fb_codes):
    folder = setup.folder / "operating"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "operating.sp"
    path.write_text(operating_deck(setup, settings, term_codes, fb_codes))
    figures = spice.read_figures(spice.run(path, folder))

    result = {"z": {}, "feedback": {}}
    for term in term_codes:
        padp, padn = figures[f"term{term}_padp_v"], figures[f"term{term}_padn_v"]
        if abs(padp - padn) < CLEAN_STATE_V:
            raise ValueError(f"the operating point at term code {term} holds no data state "
                             f"(padp {padp:.3f} V, padn {padn:.3f} V)")
        columns = {side: waveform.read_wrdata(folder / f"ac_term{term}_{side}.dat", ["v(padp)", "v(padn)"])
                   for side in "pn"}
        freq = columns["p"]["frequency"]
        z = np.empty((freq.size, 2, 2), dtype=complex)
        for column, side in enumerate("pn"):
            z[:, 0, column] = columns[side]["v(padp)"]
            z[:, 1, column] = columns[side]["v(padn)"]
        result["z"][term] = (freq, z)
    for fb in fb_codes:
        result["feedback"][fb] = {node: figures[f"fb{fb}_{node.replace('.', '_')}_v"] for node in FEEDBACK_NODES}
    result["tails"] = {name: figures[f"tail_{name}_v"] for name in TAIL_NODES}
    return result


def feedback_headroom(by_code, vdd):
    """Lowest drain-source voltage of the fb devices that carry current at each code, both sides
    and both segments."""
    pairs = {"fb1": {}, "fb2": {}, "fb_shift": {}}
    for fb, node in by_code.items():
        for prefix, segment in SEGMENTS.items():
            for cell, outputs in (("fb1", ("g1p", "g1n")), ("fb2", ("g2p", "g2n"))):
                tag = f"{cell}_{segment}_code{fb}"
                instance = f"x{cell}{prefix}"
                low = min(node[prefix + outputs[0]], node[prefix + outputs[1]])
                # code 0 sends the whole tail through the dummy quad, code 7 through the pair
                if fb == 0:
                    pairs[cell][f"{tag}_dummy"] = (low, node[f"{instance}.sd"])
                    pairs[cell][f"{tag}_dummy_tail"] = (node[f"{instance}.sd"], 0.0)
                else:
                    for output, side in zip(outputs, "pn"):
                        pairs[cell][f"{tag}_pair_{side}"] = (node[prefix + output], node[f"{instance}.s{side}"])
                        pairs[cell][f"{tag}_tail_{side}"] = (node[f"{instance}.s{side}"], 0.0)
            for side in "pn":
                shift = node[f"{prefix}shift{side}"]
                pairs["fb_shift"][f"follower_{segment}_{side}_code{fb}"] = (shift, 0.0)
                pairs["fb_shift"][f"source_{segment}_{side}_code{fb}"] = (vdd, shift)
    return {f"{cell}_vds_low_v": measure.lowest_drop(group)[0] for cell, group in pairs.items()}


# DC transfer from the main mux to the pads. A current drawn out of mainn and into mainp walks
# the mux's own output from one state to the other at a constant common mode, because the
# mux's on-device is a current source into its 330 ohm loads. The sweep runs both ways from
# no drive, because the operating point of the held mux may land in either state.
TRANSFER_STEPS = 120
TRANSFER_FULL_A = 1.2e-3
MUX_PROBES = ["v(xtx.mainp)", "v(xtx.mainn)"]


def transfer_deck(setup, settings):
    injection = "Idrive xtx.mainn xtx.mainp dc 0\n"
    injection += "".join(f"Itilt_{latch} 0 xtx.{latch}n {TILT_A}\n" for latch in ("er", "or", "e2", "o2"))
    control = f"""set wr_singlescale
set wr_vecnames
option numdgt=7
dc Idrive {-TRANSFER_FULL_A:g} {TRANSFER_FULL_A:g} {2 * TRANSFER_FULL_A / TRANSFER_STEPS:g}
let vin = v(xtx.mainp) - v(xtx.mainn)
let vout = v(padp) - v(padn)
wrdata transfer.dat vin vout"""
    return deck(setup, "DC transfer from the main mux to the pads", [0] * 8, dict(settings, ffe=0), control,
                extra=injection, start_tilt=False)


def transfer_levels(vin, vout, amplitude):
    """Pad levels at the inputs -A, -A/3, A/3 and A, from a monotonic DC sweep."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the DC sweep of the mux output is not monotonic")
    targets = amplitude * np.array([-1.0, -1 / 3, 1 / 3, 1.0])
    if targets[0] < vin[0] or targets[-1] > vin[-1]:
        raise ValueError(f"the sweep spans {vin[0]:.3f} to {vin[-1]:.3f} V, short of +-{amplitude:.3f} V")
    return np.interp(targets, vin, vout)


def transfer_sweep(setup, settings):
    folder = setup.folder / "transfer"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "transfer.sp"
    path.write_text(transfer_deck(setup, settings))
    spice.run(path, folder)
    data = waveform.read_wrdata(folder / "transfer.dat", ["vin", "vout"])
    return data["vin"], data["vout"]


def mux_amplitude(time, mainp, mainn, start, stop):
    """Settled differential output of the main mux while it carries data: the 90th percentile
    of its magnitude, which the edges do not reach."""
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if not inside.any():
        raise ValueError("no samples of the main mux inside the window")
    return float(np.percentile(np.abs(np.asarray(mainp) - np.asarray(mainn))[inside], 90))


def dc_transfer(vin, vout, amplitude):
    """Four static pad levels at the mux's own NRZ amplitude and its thirds, and their compression."""
    levels = transfer_levels(vin, vout, amplitude)
    result = measure.outer_compression(levels)
    figures = {f"transfer_level{index}_mv": level * 1e3 for index, level in enumerate(levels)}
    figures.update(transfer_input_mv=amplitude * 1e3, transfer_compression_pct=result.worst_pct)
    figures.update(linear_range(vin, vout, amplitude, levels[3]))
    return figures


LINEAR_LIMIT_PCT = 5.0


def linear_range(vin, vout, amplitude, full_level):
    """Largest drive whose outer levels stay within 5 % of the line through the inner ones, and
    its outer pad level as a fraction of the full NRZ level."""
    fitting = [scale for scale in np.linspace(0.02, 1.0, 50)
               if abs(measure.outer_compression(transfer_levels(vin, vout, scale * amplitude)).worst_pct)
               <= LINEAR_LIMIT_PCT]
    if not fitting:
        raise ValueError("no drive keeps the outer levels within 5 % of the line")
    scale = max(fitting)
    outer = transfer_levels(vin, vout, scale * amplitude)[3]
    return {"linear_input_mv": scale * amplitude * 1e3, "linear_outer_fraction": float(outer / full_level)}


def deemphasis(pulses):
    """De-emphasis of each FFE code on the wave that the model's pulse runs launch into the channel.

    The pad voltage itself creeps up for several bits after each edge while the lossy trace
    charges, so it reads a steady bit higher than it is. The launched wave, (v + 100 ohm * i) / 2
    at the pads, is the voltage that the driver gives into a matched 100 ohm load.
    """
    figures = {}
    for code in FFE_CODES:
        pulse = pulses[code]
        centres = measure.bit_centres(pulse.time, pulse.launched_v, pulse.bits, pulse.ui)
        figures[f"deemph_code{code}_db"] = measure.deemphasis_of_bits(pulse.time, pulse.launched_v, pulse.bits,
                                                                       centres, STEADY_RUN).db
    figures["deemph_range_db"] = figures["deemph_code7_db"]
    figures["deemph_monotonic_codes"] = measure.monotonic_count([figures[f"deemph_code{code}_db"]
                                                                 for code in FFE_CODES])
    return figures


def pam4_model_figures(result, committed):
    """The PAM4 model's worst eye at the committed code, each code's, and the choice."""
    if committed not in result.eyes:
        raise ValueError(f"committed PAM4 FFE code {committed} was not run")
    eye = result.eyes[committed]
    figures = {"pam4_model_eye_width_ui": eye.width, "pam4_model_eye_height_mv": eye.height * 1e3}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"the model gives {name} = {value}")
    for code, found in sorted(result.eyes.items()):
        figures[f"pam4_model_width_code{code}_ui"] = found.width
        figures[f"pam4_model_height_code{code}_mv"] = found.height * 1e3
    figures.update(pam4_model_choice=result.choice, pam4_model_committed_code=committed,
                   pam4_model_choice_moved=int(result.choice != committed))
    return figures


def run_blocks(setup, workers, figures):
    from larix import calibration, model

    settings = dict(codes.defaults(), ffe=model.read_code_file())

    # calibration at the corner
    _, found = calibration.calibrate(setup, setup.folder / "calibration", reset_code=RESET_CODE)
    settings["term"] = int(found.code)
    figures.update(term_code=found.code, reset_code=RESET_CODE, cal_fail=int(bool(found.cal_fail)))

    # block runs
    held = [(label, term, state) for label, term in (("rout_untrimmed", RESET_CODE), ("rout", settings["term"]))
            for state in (0, 1)]
    # The model's pulse runs share one pool with the block runs, longest first
    pam4_codes = FFE_CODES if setup.corner in PAM4_MODEL_CORNERS else ()
    with ThreadPoolExecutor(workers) as pool:
        pulse_jobs = {code: pool.submit(model.run_pulse, setup, setup.folder / "pulses" / f"ffe{code}", settings, code)
                      for code in FFE_CODES}
        pam4_jobs = {code: pool.submit(model.run_pulse, setup, setup.folder / "pam4_pulses" / f"ffe{code}", settings,
                                       code, "pam4")
                     for code in pam4_codes}
        jobs = {
            "step": pool.submit(step, setup, settings),
            "code0": pool.submit(stack_run, setup, settings, 0),
            "code7": pool.submit(stack_run, setup, settings, 7),
            "operating": pool.submit(operating_points, setup, settings, [settings["term"]], (0, 7)),
            "transfer": pool.submit(transfer_sweep, setup, settings),
        }
        jobs.update({case: pool.submit(rout_held, setup, settings, case[1], case[2]) for case in held})
        results = {name: job.result() for name, job in jobs.items()}
        pulses = {code: job.result() for code, job in pulse_jobs.items()}
        pam4_pulses = {code: job.result() for code, job in pam4_jobs.items()}
    figures.update(results["step"])

    # Rout of both sides in both data states, before and after trim
    for label, term in (("rout_untrimmed", RESET_CODE), ("rout", settings["term"])):
        sides = [value for case in held if case[:2] == (label, term) for value in results[case]]
        figures[f"{label}_min_ohm"] = min(sides)
        figures[f"{label}_max_ohm"] = max(sides)
    points = results["operating"]
    freq, z = points["z"][settings["term"]]
    loss = measure.return_loss_db(freq, measure.differential_impedance(z))
    figures.update(rl_min_db=loss.db, rl_worst_ghz=loss.freq / 1e9)

    figures.update(results["code0"])
    figures.update(results["code7"])
    levels = tuple(figures[name] for name in ("g3_high_v", "g3_low_v", "tap_high_v", "tap_low_v"))

    # the stack on its own at both codes, at the design current and 10 % over
    with ThreadPoolExecutor(min(workers, 4)) as pool:
        static = [pool.submit(static_stack, setup, settings, levels, code, 1) for code in (0, 7)]
        static += [pool.submit(static_over, setup, settings, levels, code) for code in (0, 7)]
        for job in static:
            figures.update(job.result())
    for group in ("pad", "main_sink", "unit_sink", "tap_tail", "cs", "cg", "tap_pair"):
        figures[f"{group}_low_v"] = min(value for name, value in figures.items()
                                        if name.startswith(f"{group}_low_v_code") and name.endswith("_over"))
    figures["stack_rout_ohm"] = figures["stack_rout_ohm_code0"]
    figures.update(feedback_headroom(points["feedback"], setup.vdd))
    tails = points["tails"]
    figures.update({f"tail_{name}_vds_v": value for name, value in tails.items()})
    figures["stage_tail_vds_low_v"] = measure.lowest_drop({name: (value, 0.0) for name, value in tails.items()})[0]

    # FFE codes on the model's pulse runs, then the model on the same runs
    figures.update(deemphasis(pulses))
    figures.update(dc_transfer(*results["transfer"], figures.pop("mux_amplitude_v")))
    result = model.evaluate(setup, setup.folder / "model", settings, workers=workers, pulses=pulses)
    eye_figures = {"model_eye_width_ui": result.model_eye_width_ui, "model_eye_height_mv": result.model_eye_height_mv}
    for name, value in eye_figures.items():
        if not np.isfinite(value):
            raise ValueError(f"the model gives {name} = {value}")
    figures.update(eye_figures)
    figures.update({f"model_width_code{code}_ui": width for code, width in sorted(result.widths.items())})
    figures["model_choice"] = result.choice
    figures["model_committed_code"] = settings["ffe"]

    # The code is chosen on the model at ss, where the project's row model_choice_held reads this
    figures["model_choice_moved"] = int(result.choice != settings["ffe"])

    # Step ratios only mean something while de-emphasis rises with the code. A tap of the
    # wrong sign makes it fall, and deemph_steps then fails on its own figure.
    steps = [figures[f"deemph_code{code}_db"] for code in FFE_CODES]
    figures["ffe_step_mean_db"] = (steps[-1] - steps[0]) / (len(steps) - 1)
    if figures["ffe_step_mean_db"] > 0:
        ratios = measure.step_ratios(steps)
        figures.update(ffe_step_largest_ratio=ratios.largest, ffe_step_smallest_ratio=ratios.smallest)

    # PAM4 eyes on the PAM4 pulses, at the register default of the trim code
    if pam4_pulses:
        pam4_result = model.evaluate_pam4(setup, setup.folder / "pam4_model", settings, pulses=pam4_pulses,
                                          fit=result.fit)
        figures.update(pam4_model_figures(pam4_result, model.read_pam4_code_file()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="ngspice runs at once")
    parser.add_argument("--wiring", type=float, default=spice.DRIVER_WIRING,
                        help="scale of the driver and feedback cells' wire loads")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run, wiring=args.wiring)
    figures, problem = {}, None
    try:
        run_blocks(setup, args.workers, figures)
    except spice.BENCH_ERRORS as error:
        problem = str(error)
    figures.update(spice.cpu_figures(setup.folder))

    # Figures found before a failure are printed too, to help find its cause
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
