"""The lane deck: the transmitter with its phase, clock, lane and code sources, the channel and the receiver."""

from pathlib import Path

import numpy as np

from larix import codes, prbs
from larix.spice import MUX4

ROOT = Path(__file__).resolve().parent.parent

BIT_RATE = 16e9
UI = 1 / BIT_RATE
LANE_PERIOD = 8 * UI
CLOCK_PERIOD = 2 * UI

# Bench timing, all from the first rise of c0 at the bench's phase sources
FIRST_PHASE = 200e-12

# The lanes change at the rise of c90, in the middle of the mux4's launch window
LANE_LAUNCH = 125e-12

# One clock delay serves every corner, as a fixed clock phase would on silicon. E and O reach
# the retiming latches 41 to 69 ps after a phase edge from ff to ss, and the delays that run
# error-free at all three corners span 62.5 to 99.4 ps (make phasescan at 90 ps), so the clock
# sits at their middle.
CLOCK_DELAY = 81e-12

# The transient's largest time step. Against 1 ps, 2 ps moved a pulse run's far-end eye by
# 0.2 mV, the step's rise time by 0.02 ps and de-emphasis by 0.003 dB at tt, and saves 40 % of
# the run time.
MAX_STEP = 2e-12

LEAD_BITS = 24
CHECKED_BITS = 127
MAX_LATENCY = 16

CMOS_EDGE = 20e-12
CLOCK_EDGE = 15e-12
CMOS_SOURCE_OHM = 100
CLOCK_SOURCE_OHM = 50
CODE_SOURCE_OHM = 1000
CLOCK_SWING = 0.25
REFERENCE_CURRENT = 100e-6

SUPPLIES = ["bias", "qbuf", "mux4", "cmos2cml", "ckbuf", "latch", "mux2", "dly", "gm", "fb", "shift", "out",
            "lsb"]

# The LSB serializer of PAM4, with its own phase and clock buffers, has a supply of its own
LSB_SUPPLY = "lsb"

# Ground returns, one a block and one for tap_dac, whose current is the pad current. fb_gm
# draws its tails through the gm_stage loads, so energy by block is taken from the returns.
RETURNS = SUPPLIES + ["dac"]

TOP = ROOT / "tx" / "larix_tx.sp"
DRIVER = ROOT / "tx" / "larix_driver.sp"

# The whole transmitter's decks reach the driver's nodes through its instance
DRIVER_PATH = "xtx.xdriver"

# stack nodes under the pads (DR1, DR13), the MSB stack's and then the LSB stack's
STACK_NODES = ["mtail", "ftail", "midp", "midn", "ltail", "lftail", "lmidp", "lmidn"]
PROBES = [f"v({DRIVER_PATH}.{node})" for node in STACK_NODES]

# The driver alone has no quarter-rate muxes and no phase buffers
DRIVER_SUPPLIES = [name for name in SUPPLIES if name not in ("qbuf", "mux4")]
DRIVER_RETURNS = DRIVER_SUPPLIES + ["dac"]

# E and O as the mux4 cells send them at tt, where each bit holds for one 8 GHz clock period and
# crosses vdd/2 about 50 ps after a phase edge, 6 ps from 20 to 80 %. The retiming latches take
# them on the 8 GHz clock, so the pads do not follow this timing.
SERIAL_DELAY = 45e-12
SERIAL_EDGE = 10e-12

# The lanes hold word 0 until the first launch, so the serializer sends it once before bit 0,
# and it repeats the last word after the pattern, as the lanes hold it.
LEAD_WORDS = 1
TAIL_WORDS = 32
CHANNEL = [ROOT / "channel" / "package_trace.sp", ROOT / "channel" / "pads.sp"]

# what a deck includes for the whole transmitter and for the driver alone
TOP_FILES = [MUX4, DRIVER, TOP]
DRIVER_FILES = [DRIVER]


def pwl_bits(name, node, bits, start, period, edge, low, high):
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + index * period
            points.append((t, level))
            points.append((t + edge, target))
            level = target
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})\n"


def lane_sources(bits, vdd, lsb_bits=None):
    """The eight MSB lanes from bits, and the eight LSB lanes from lsb_bits, held low in NRZ."""
    lanes = list(prbs.lanes_from_serial(bits, 8))
    if lsb_bits is None:
        lanes += [[0] * len(lanes[0])] * 8
    else:
        if len(lsb_bits) != len(bits):
            raise ValueError(f"{len(bits)} MSB bits and {len(lsb_bits)} LSB bits")
        lanes += list(prbs.lanes_from_serial(lsb_bits, 8))
    text = ""
    for index, lane in enumerate(lanes):
        # The first value holds until the first launch, so the lane starts settled
        text += pwl_bits(f"lane{index}", f"lane{index}_src", lane, FIRST_PHASE + LANE_LAUNCH, LANE_PERIOD,
                         CMOS_EDGE, 0.0, vdd)
        text += f"Rlane{index} lane{index}_src l{index} {CMOS_SOURCE_OHM}\n"
    return text


def serial_sources(bits, vdd, lsb_bits=None):
    """E and O of the MSB path from bits and of the LSB path from lsb_bits, held low in NRZ,
    in place of the quarter-rate muxes."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or bits.size % 8:
        raise ValueError(f"{bits.size} serial bits do not fill whole words")
    if lsb_bits is None:
        lsb_bits = np.zeros_like(bits)
    lsb_bits = np.asarray(lsb_bits, dtype=int)
    if lsb_bits.shape != bits.shape:
        raise ValueError(f"{bits.size} MSB bits and {lsb_bits.size} LSB bits")
    text = ""
    for (even, odd), stream in ((("e", "o"), bits), (("le", "lo"), lsb_bits)):
        sent = np.concatenate([np.tile(stream[:8], LEAD_WORDS), stream, np.tile(stream[-8:], TAIL_WORDS)])
        for node, half in ((even, sent[0::2]), (odd, sent[1::2])):
            for name, low, high in ((node, 0.0, vdd), (f"{node}b", vdd, 0.0)):
                text += pwl_bits(f"serial_{name}", f"{name}_src", half, FIRST_PHASE + SERIAL_DELAY, CLOCK_PERIOD,
                                 SERIAL_EDGE, low, high)
                text += f"Rserial_{name} {name}_src {name} {CMOS_SOURCE_OHM}\n"
    return text


def phase_sources(vdd):
    """The four phases, each starting at the level it has in steady state, so the muxes start consistent."""
    text = ""
    width = (LANE_PERIOD / 2 - CMOS_EDGE) * 1e12
    for index, degrees in enumerate((0, 90, 180, 270)):
        rise = (FIRST_PHASE + index * LANE_PERIOD / 4 - CMOS_EDGE / 2) % LANE_PERIOD
        fall = (rise + LANE_PERIOD / 2) % LANE_PERIOD
        first, start, end = (rise, 0, vdd) if rise < fall else (fall, vdd, 0)
        text += (f"Vphase{degrees} p{degrees}_src 0 pulse({start} {end} {first * 1e12:.3f}p {CMOS_EDGE * 1e12:.1f}p "
                 f"{CMOS_EDGE * 1e12:.1f}p {width:.3f}p {LANE_PERIOD * 1e12:.1f}p)\n")
        text += f"Rphase{degrees} p{degrees}_src p{degrees} {CMOS_SOURCE_OHM}\n"
    return text


def clock_sources(vdd, clock_delay=CLOCK_DELAY):
    high, low = vdd, vdd - CLOCK_SWING
    delay = FIRST_PHASE + clock_delay - CLOCK_EDGE / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    text = (f"Vckp ckp_src 0 pulse({low} {high} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\n")
    text += (f"Vckn ckn_src 0 pulse({high} {low} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
             f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\n")
    text += f"Rckp ckp_src ckinp {CLOCK_SOURCE_OHM}\nRckn ckn_src ckinn {CLOCK_SOURCE_OHM}\n"
    return text


def code_sources(settings, vdd):
    text = ""
    for node, bit in codes.code_nodes(settings):
        text += f"Vcode_{node} {node}_src 0 {vdd if bit else 0}\nRcode_{node} {node}_src {node} {CODE_SOURCE_OHM}\n"
    return text


def deck_head(setup, title, includes, wireload=1):
    """Title, corner header, the cells and the levels above them."""
    files = "".join(f".include {path}\n" for path in includes)
    return f"""* {title}
{setup.header}
.param wireload={wireload}
* The operating point of the whole lane fails to converge at ff, although no node lacks a DC
* path, so 1 Gohm to ground is added on every node. It leaks under 1 nA a node.
.options rshunt=1e9
{setup.cells}
{files}"""


def supply_sources(vdd, supplies, returns):
    text = "".join(f"Vdd_{name} vdd_{name} 0 {vdd}\n" for name in supplies)
    text += "".join(f"Vss_{name} vss_{name} 0 0\n" for name in returns)
    # The reference current comes from the bias block's own supply, so energy counts it
    text += f"Iref vdd_bias iref {REFERENCE_CURRENT}\nRref vdd_bias iref 1meg\n"
    return text


def supply_ports(supplies, returns):
    return " ".join(f"vdd_{name}" for name in supplies) + " " + " ".join(f"vss_{name}" for name in returns)


# A current into one output of each CML latch at the operating point, gone 20 ps into the
# transient. Without it the operating point can land with the latches and the main mux balanced,
# and the output cell's slow gate-level loop then starts about 0.1 V off and stays there for the
# whole run (seen at ss_cold and ff_hot_low). 60 uA still left three of eight pulse runs at ff in
# that state, with the pads 15 % high to the end of the run. Decks that hold states carry their
# own tilts.
START_TILT_A = 300e-6
START_LATCHES = ["ern", "orn", "e2n", "o2n", "lern", "lorn", "le2n", "lo2n"]


def start_tilts(path):
    return "".join(f"Istart_{node} 0 {path}.{node} pwl(0 {START_TILT_A:g} 20p 0)\n" for node in START_LATCHES)


def transmitter(setup, bits, settings, clock_delay=CLOCK_DELAY, lsb_bits=None):
    """Supplies, ground returns and reference, the phase, clock, lane and code sources, and the transmitter."""
    vdd = setup.vdd
    ports = " ".join(f"l{i}" for i in range(16)) + " p0 p90 p180 p270 ckinp ckinn iref " + codes.top_ports()
    ports += " padp padn " + supply_ports(SUPPLIES, RETURNS)
    return (f"{supply_sources(vdd, SUPPLIES, RETURNS)}\n{phase_sources(vdd)}{clock_sources(vdd, clock_delay)}"
            f"{lane_sources(bits, vdd, lsb_bits)}{code_sources(settings, vdd)}\n"
            f"Xtx {ports} larix_tx wiring={setup.wiring}\n{start_tilts(DRIVER_PATH)}")


def driver(setup, bits, settings, clock_delay=CLOCK_DELAY, lsb_bits=None, start_tilt=True):
    """The driver alone, from E and O to the pads, on the same clock and code sources as the
    transmitter. Its instance is named as the transmitter's, so its nodes are xtx.NODE."""
    vdd = setup.vdd
    ports = "e eb o ob le leb lo lob ckinp ckinn iref " + codes.top_ports()
    ports += " padp padn " + supply_ports(DRIVER_SUPPLIES, DRIVER_RETURNS)
    return (f"{supply_sources(vdd, DRIVER_SUPPLIES, DRIVER_RETURNS)}\n{clock_sources(vdd, clock_delay)}"
            f"{serial_sources(bits, vdd, lsb_bits)}{code_sources(settings, vdd)}\n"
            f"Xtx {ports} larix_driver wiring={setup.wiring}\n{start_tilts('xtx') if start_tilt else ''}")


def lane_deck(setup, bits, settings, stop, wireload=1, lsb_bits=None, data="lane.dat", extra_vectors=(),
              title="Larix lane, PRBS7 through the package channel"):
    currents = " ".join(f"i(vdd_{name})" for name in SUPPLIES)
    currents += " " + " ".join(f"i(vss_{name})" for name in RETURNS)
    vectors = " ".join(["vfar", "v(padp)", "v(padn)", *PROBES, *extra_vectors])
    return f"""{deck_head(setup, title, [*TOP_FILES, *CHANNEL], wireload)}
{transmitter(setup, bits, settings, lsb_bits=lsb_bits)}Xchannel padp padn farp farn 0 package_channel
Xreceiver farp farn 0 receiver_input

.control
tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
let vfar = v(farp) - v(farn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {data} {vectors} {currents}
echo "larix run complete"
.endc
.end
"""
