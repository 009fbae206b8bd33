import re

import pytest

from larix import calibration, codes, spice
from larix.lane import REFERENCE_CURRENT

CELLS = "\n".join(path.read_text() for path in spice.cell_files())

# The sinks carry 7.5 mA for the 100 uA reference.
SINK_RATIO = 75


def body(cell):
    return calibration._subcircuit_body(CELLS, cell)


def device(cell, name):
    found = [line.split() for line in body(cell) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times in {cell}"
    return found[0]


def fins(words):
    return int(re.search(r"\bnfin=(\d+)", " ".join(words)).group(1))


def resistance(cell, name):
    value = re.fullmatch(r"\{([\d.]+)k\*rfac\}", device(cell, name)[3])
    assert value, f"{name} is not written as a number of kilohms times rfac"
    return float(value.group(1)) * 1e3


def sink_fins():
    """Fins of every tap_dac sink and of the lsb_trim sinks on at the reset code, all gated by iref."""
    total = sum(fins(line.split()) for line in body("tap_dac") if line[:1] == "N" and line.split()[2] == "nbias")
    trim = codes.DEFAULTS["trim"]
    total += sum(fins(device("lsb_trim", f"Nsink{bit}")) for bit in range(5) if trim >> bit & 1)
    return total


# Ratios

def test_the_sinks_carry_75_times_the_reference():
    replica = fins(device("bias", "Nrsink"))
    copied = 1 + resistance("bias", "Rsense") / resistance("bias", "Rcopy")
    assert sink_fins() * copied / replica == pytest.approx(SINK_RATIO)


def test_the_replica_sink_is_a_tap_dac_sink_and_reads_iref():
    words = device("bias", "Nrsink")
    assert words[1:6] == ["rtail", "iref", "vss", "vss", "nmos_lvt"]
    assert device("tap_dac", "Nmain")[5] == "nmos_lvt"
    assert "l=20n" in words


def test_the_reference_and_the_copy_meet_at_the_cascode():
    assert device("bias", "Rsense")[1:3] == ["iref", "rin"]
    assert device("bias", "Rcopy")[1:3] == ["copy", "rin"]
    assert device("bias", "Nrcas")[1:4] == ["rin", "rcgate", "rtail"]


# Operating point

def bias_deck(corner, analysis):
    vdd = spice.corners()[corner]["vdd"]
    if analysis == "op":
        supply = f"Vdd vdd 0 {vdd}\nIref vdd iref {REFERENCE_CURRENT:g}"
        run = "op"
    else:
        supply = f"Vdd vdd 0 PWL(0 0 200n {vdd})\nIref vdd iref PWL(0 0 200n {REFERENCE_CURRENT:g})"
        run = "tran 1n 2u 0 2n uic"
    prints = []
    for node in ("iref", "xbias.rin", "xbias.copy", "xbias.rtail", "nbias", "pbias", "nswing"):
        name = node.removeprefix("xbias.") + "_v"
        # a transient gives its last point
        value = f"v({node})" if analysis == "op" else f"v({node})[length(v({node})) - 1]"
        prints += [f"let {name} = {value}", f'echo "{name} = $&{name}"']
    prints = "\n".join(prints)
    return f"""* bias cell alone
{spice.header_text(corner)}
.param wireload=1
.options rshunt=1e9
{CELLS}
{supply}
Xbias iref nbias pbias nswing vdd 0 bias
.control
{run}
{prints}
echo "larix run complete"
.endc
.end
"""


def levels(tmp_path, corner, analysis):
    text = bias_deck(corner, analysis)
    deck = tmp_path / f"{analysis}_{corner}.sp"
    deck.write_text(text)
    return spice.read_figures(spice.run(deck, tmp_path)), corner


def check_replica(figures, corner):
    vdd = spice.corners()[corner]["vdd"]
    rfac = spice.corners()[corner]["params"]["rfac"]
    target = resistance("cscg", "Rtarget2") / (resistance("cscg", "Rtarget1") + resistance("cscg", "Rtarget2"))
    reference = (figures["iref_v"] - figures["rin_v"]) / (resistance("bias", "Rsense") * rfac)
    copy = (figures["copy_v"] - figures["rin_v"]) / (resistance("bias", "Rcopy") * rfac)
    assert reference == pytest.approx(REFERENCE_CURRENT, rel=1e-3)
    assert copy / reference == pytest.approx(resistance("bias", "Rsense") / resistance("bias", "Rcopy"), rel=3e-3)
    assert figures["rtail_v"] == pytest.approx(target * vdd, abs=0.5e-3)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_copy_loop_and_the_drain_loop_settle(tmp_path, corner):
    check_replica(*levels(tmp_path, corner, "op"))


# The other cells were sized on these levels at tt.
SIZED_ON = {"nbias_v": 0.4049, "pbias_v": 0.2714, "nswing_v": 0.4119}


def test_the_bias_nets_stay_where_the_cells_were_sized(tmp_path):
    figures, _ = levels(tmp_path, "tt", "op")
    for name, value in SIZED_ON.items():
        assert figures[name] == pytest.approx(value, rel=0.01), name


def test_the_cell_starts_from_power_up_at_ss(tmp_path):
    check_replica(*levels(tmp_path, "ss", "tran"))
