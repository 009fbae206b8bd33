"""Package channel model: the RLGC ladder, its checks against the closed-form line, and the vector fit."""

import argparse
import re
import sys
import warnings
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar, nnls

ROOT = Path(__file__).resolve().parent.parent
TRACE_FILE = ROOT / "channel" / "package_trace.sp"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"
BENCH = "benches/cells/channel_tb.sp"

# Geometry and modes
LENGTH = 30e-3
SECTIONS = 50
ODD_IMPEDANCE = 50.0
EVEN_IMPEDANCE = 60.0
EFFECTIVE_PERMITTIVITY = 3.5
LIGHT = 299792458.0

# Conductor loss per metre of one line, R(f) = DC_RESISTANCE + SKIN_RESISTANCE * sqrt(f / 1 GHz)
DC_RESISTANCE = 150.0
SKIN_RESISTANCE = 701.0
SKIN_CORNERS = (30e6, 250e6, 2e9, 16e9, 130e9)
SKIN_BAND = (50e6, 50e9)

# Dielectric loss, G(f) = 2 pi f C LOSS_TANGENT
LOSS_TANGENT = 0.015
DIELECTRIC_CORNERS = (300e6, 3e9, 30e9)
DIELECTRIC_BAND = (300e6, 50e9)

# The line meets its impedances here
MATCH_FREQUENCY = 8e9

# Bench edge
PAD_CAPACITANCE = 200e-15
REFERENCE = 50.0
PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 10e-12
PULSE_DELAY = 20e-12


@dataclass(frozen=True)
class Line:
    """Per-metre constants of one line of the coupled pair."""

    self_inductance: float
    mutual_inductance: float
    ground_capacitance: float
    mutual_capacitance: float
    skin_resistances: tuple
    skin_inductances: tuple
    plain_fraction: float
    dielectric_fractions: tuple
    dielectric_times: tuple

    @property
    def coupling(self):
        return self.mutual_inductance / self.self_inductance

    @property
    def delay(self):
        """Phase delay near the match frequency, where L and C are nominal."""
        return LENGTH * np.sqrt(EFFECTIVE_PERMITTIVITY) / LIGHT

    @property
    def front_delay(self):
        """Odd-mode delay at infinite frequency, where the skin and dielectric branches drop out."""
        inductance = self.self_inductance - self.mutual_inductance
        capacitance = (self.ground_capacitance + 2 * self.mutual_capacitance) * self.plain_fraction
        return LENGTH * np.sqrt(inductance * capacitance)

    def series_impedance(self, freq, mode="odd"):
        """Series impedance per metre of one line in the odd or even mode."""
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        sign = {"odd": -1, "even": 1}[mode]
        impedance = DC_RESISTANCE + 1j * omega * (self.self_inductance + sign * self.mutual_inductance)
        for resistance, inductance in zip(self.skin_resistances, self.skin_inductances):
            impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return impedance

    def dielectric_admittance(self, freq):
        """Admittance per farad of nominal capacitance, including its loss branches."""
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        admittance = 1j * omega * self.plain_fraction
        for fraction, time in zip(self.dielectric_fractions, self.dielectric_times):
            admittance = admittance + 1j * omega * fraction / (1 + 1j * omega * time)
        return admittance

    def shunt_admittance(self, freq, mode="odd"):
        """Shunt admittance per metre of one line to the virtual ground of the mode."""
        capacitance = {
            "odd": self.ground_capacitance + 2 * self.mutual_capacitance,
            "even": self.ground_capacitance,
        }[mode]
        return capacitance * self.dielectric_admittance(freq)

    def resistance(self, freq):
        return np.real(self.series_impedance(freq))

    def conductance(self, freq, mode="odd"):
        return np.real(self.shunt_admittance(freq, mode))


@lru_cache(maxsize=None)
def package_line():
    """Build the line from the constants above. The branch values come from two small NNLS fits."""
    velocity = LIGHT / np.sqrt(EFFECTIVE_PERMITTIVITY)
    odd_inductance = ODD_IMPEDANCE / velocity
    even_inductance = EVEN_IMPEDANCE / velocity
    odd_capacitance = 1 / (ODD_IMPEDANCE * velocity)
    even_capacitance = 1 / (EVEN_IMPEDANCE * velocity)

    # skin branches against (1 + j) sqrt(f), so the internal inductance comes with the resistance
    freq = np.geomspace(*SKIN_BAND, 300)
    omega = 2 * np.pi * freq
    corner = 2 * np.pi * np.array(SKIN_CORNERS)
    basis = (1j * omega[:, None] / corner) / (1 + 1j * omega[:, None] / corner)
    target = (1 + 1j) * np.sqrt(freq / 1e9)
    weight = 1 / np.abs(target)[:, None]
    matrix = np.vstack([basis.real * weight, basis.imag * weight])
    rhs = np.concatenate([target.real * weight[:, 0], target.imag * weight[:, 0]])
    scale, _ = nnls(matrix, rhs)
    skin_resistances = SKIN_RESISTANCE * scale
    skin_inductances = skin_resistances / corner

    # dielectric branches against a constant loss tangent
    freq = np.geomspace(*DIELECTRIC_BAND, 300)
    omega = 2 * np.pi * freq
    times = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    basis = omega[:, None] * times / (1 + (omega[:, None] * times) ** 2)
    fractions, _ = nnls(basis, np.full(freq.size, LOSS_TANGENT))

    # plain capacitance chosen so that the total is nominal at the match frequency
    omega_match = 2 * np.pi * MATCH_FREQUENCY
    branch = np.sum(fractions / (1 + (omega_match * times) ** 2))
    plain_fraction = 1 - branch

    # The skin branches add internal inductance, so it is taken out of the external inductance
    # to keep both mode impedances nominal at the match frequency.
    internal = np.sum(skin_inductances * skin_resistances**2 / (skin_resistances**2 + (omega_match * skin_inductances) ** 2))
    odd_inductance -= internal
    even_inductance -= internal

    return Line(
        self_inductance=(even_inductance + odd_inductance) / 2,
        mutual_inductance=(even_inductance - odd_inductance) / 2,
        ground_capacitance=even_capacitance,
        mutual_capacitance=(odd_capacitance - even_capacitance) / 2,
        skin_resistances=tuple(skin_resistances),
        skin_inductances=tuple(skin_inductances),
        plain_fraction=float(plain_fraction),
        dielectric_fractions=tuple(fractions),
        dielectric_times=tuple(times),
    )


# Two-port algebra

def series_abcd(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one = np.ones_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([0 * one, one], -1)], -2)


def shunt_abcd(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one = np.ones_like(admittance)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([admittance, one], -1)], -2)


def s21_from_abcd(abcd, reference=REFERENCE):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def s11_from_abcd(abcd, reference=REFERENCE):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a + b / reference - c * reference - d) / (a + b / reference + c * reference + d)


def ladder_abcd(freq, mode="odd", sections=SECTIONS, pads=0.0):
    """ABCD of the generated ladder in one mode: pi sections with half shunts at both ends."""
    line = package_line()
    step = LENGTH / sections
    series = series_abcd(line.series_impedance(freq, mode) * step)
    half_shunt = shunt_abcd(line.shunt_admittance(freq, mode) * step / 2)
    section = half_shunt @ series @ half_shunt
    return _with_pads(freq, np.linalg.matrix_power(section, sections), pads)


def _with_pads(freq, abcd, pads):
    """Pads on both ends. pads is a capacitance, or True for the nominal one."""
    if pads is True:
        pads = PAD_CAPACITANCE
    if not pads:
        return abcd
    pad = shunt_abcd(1j * 2 * np.pi * np.asarray(freq, dtype=float) * pads)
    return pad @ abcd @ pad


def line_abcd(freq, mode="odd", pads=0.0):
    """ABCD of the continuous line with the same per-metre impedance and admittance."""
    line = package_line()
    impedance = line.series_impedance(freq, mode)
    admittance = line.shunt_admittance(freq, mode)
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    angle = gamma * LENGTH
    cosh, sinh = np.cosh(angle), np.sinh(angle)
    total = np.stack([np.stack([cosh, characteristic * sinh], -1), np.stack([sinh / characteristic, cosh], -1)], -2)
    return _with_pads(freq, total, pads)


def sdd21_ladder(freq, pads=0.0, sections=SECTIONS):
    """SDD21 in a 100 ohm differential system. The odd mode of one line carries it exactly."""
    return s21_from_abcd(ladder_abcd(freq, "odd", sections, pads))


def sdd21_line(freq, pads=0.0):
    return s21_from_abcd(line_abcd(freq, "odd", pads))


def decibel(value):
    return 20 * np.log10(np.abs(value))


# Netlist generator

def _number(value):
    return f"{value:.6g}"


def trace_netlist(sections=SECTIONS):
    line = package_line()
    step = LENGTH / sections
    lines = [
        "* Generated by larix/channel.py from its line constants; do not edit by hand.",
        f"* {LENGTH * 1e3:g} mm coupled pair, {sections} pi sections, odd {ODD_IMPEDANCE:g} ohm, "
        f"even {EVEN_IMPEDANCE:g} ohm, delay {line.delay * 1e12:.1f} ps",
        ".subckt package_trace inp inn outp outn vss",
    ]

    def node(side, index):
        if index == 0:
            return f"in{side}"
        if index == sections:
            return f"out{side}"
        return f"{side}{index}"

    # series arms
    for index in range(1, sections + 1):
        lines.append("")
        lines.append(f"* section {index}")
        for side in "pn":
            start, end = node(side, index - 1), node(side, index)
            chain = [start, f"{side}{index}r", f"{side}{index}l"]
            chain += [f"{side}{index}s{k}" for k in range(1, len(line.skin_resistances))] + [end]
            lines.append(f"Rdc{side}{index} {chain[0]} {chain[1]} {_number(DC_RESISTANCE * step)}")
            lines.append(f"L{side}{index} {chain[1]} {chain[2]} {_number(line.self_inductance * step)}")
            for k, (resistance, inductance) in enumerate(zip(line.skin_resistances, line.skin_inductances)):
                lines.append(f"Rskin{side}{index}_{k} {chain[2 + k]} {chain[3 + k]} {_number(resistance * step)}")
                lines.append(f"Lskin{side}{index}_{k} {chain[2 + k]} {chain[3 + k]} {_number(inductance * step)}")
        lines.append(f"K{index} Lp{index} Ln{index} {_number(line.coupling)}")

    # shunt arms, halved at both ends
    lines.append("")
    lines.append("* shunt capacitance and dielectric loss")
    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0
        pairs = [
            ("gp", node("p", index), "vss", line.ground_capacitance),
            ("gn", node("n", index), "vss", line.ground_capacitance),
            ("m", node("p", index), node("n", index), line.mutual_capacitance),
        ]
        for tag, top, bottom, capacitance in pairs:
            nominal = capacitance * step * share
            lines.append(f"C{tag}{index} {top} {bottom} {_number(nominal * line.plain_fraction)}")
            for k, (fraction, time) in enumerate(zip(line.dielectric_fractions, line.dielectric_times)):
                branch = nominal * fraction
                middle = f"{tag}{index}d{k}"
                lines.append(f"C{tag}{index}_{k} {top} {middle} {_number(branch)}")
                lines.append(f"R{tag}{index}_{k} {middle} {bottom} {_number(time / branch)}")
    lines.append(".ends package_trace")
    return "\n".join(lines) + "\n"


def write_trace(path=TRACE_FILE):
    Path(path).write_text(trace_netlist())
    return Path(path)


# Pulse response

def trapezoid_spectrum(freq, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_DELAY):
    """Spectrum of a unit pulse whose first edge starts at start, 50 % width and linear edges."""
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_by_fft(transfer, step=0.25e-12, points=16384, **pulse):
    """Time response to the trapezoid pulse of a transfer function given as a callable of frequency."""
    freq = np.fft.rfftfreq(points, step)
    spectrum = transfer(freq) * trapezoid_spectrum(freq, **pulse)
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def channel_transfer(freq, pads=PAD_CAPACITANCE):
    """Far-end differential voltage over the differential source voltage, 100 ohm at both ends."""
    return sdd21_ladder(freq, pads=pads) / 2


# Vector fit

@dataclass(frozen=True)
class ChannelFit:
    """S21(s) = constant + sum(residues / (s - poles)), delayed by delay. Conjugate pairs are both listed."""

    poles: np.ndarray
    residues: np.ndarray
    constant: float
    delay: float
    rms_error: float


def _check_response(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.ndim != 1:
        raise ValueError("frequency and response must be one-dimensional")
    if freq.size != response.size:
        raise ValueError(f"{freq.size} frequencies against {response.size} response points")
    if freq.size < 8:
        raise ValueError("too few frequency points to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds NaN or infinity")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError("frequencies must be non-negative and rising")
    return freq, response


def _vector_fit(freq, response, real_poles, complex_poles):
    import skrf
    from skrf.vectorFitting import VectorFitting

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=response[:, None, None])
    fitter = VectorFitting(network)

    # The fitter warns about conditioning on almost every call. We judge the fit by its own error.
    # No constant term, so the fit rolls off above the data as the line does.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(
            n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="log",
            fit_constant=False, fit_proportional=False, enforce_dc=False,
        )
    poles, residues = [], []
    for pole, residue in zip(fitter.poles, fitter.residues[0]):
        poles.append(pole)
        residues.append(residue)
        if np.imag(pole) != 0:
            poles.append(np.conj(pole))
            residues.append(np.conj(residue))
    return np.array(poles), np.array(residues), float(np.real(fitter.constant_coeff[0]))


def _rational(freq, poles, residues, constant):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return constant + np.sum(residues / (s[:, None] - poles), axis=1)


def evaluate_fit(fit, freq):
    """S21 of a fit at the given frequencies, delay included."""
    freq = np.asarray(freq, dtype=float)
    return _rational(freq, fit.poles, fit.residues, fit.constant) * np.exp(-2j * np.pi * freq * fit.delay)


def _fit_at(freq, response, delay, real_poles, complex_poles):
    undelayed = response * np.exp(2j * np.pi * freq * delay)
    poles, residues, constant = _vector_fit(freq, undelayed, real_poles, complex_poles)
    error = _rational(freq, poles, residues, constant) - undelayed
    return poles, residues, constant, float(np.sqrt(np.mean(np.abs(error) ** 2)))


def _best_delay(freq, s21, real_poles, complex_poles):
    phase = np.unwrap(np.angle(s21))
    upper = freq >= freq[-1] / 2
    slope = -np.polyfit(2 * np.pi * freq[upper], phase[upper], 1)[0]
    if not slope > 0:
        raise ValueError("response has no delay to take out")

    def cost(value):
        return _fit_at(freq, s21, value, real_poles, complex_poles)[3]

    # scan first, because the error has side minima where poles trade against delay
    candidates = np.linspace(0.6 * slope, 1.1 * slope, 21)
    errors = [cost(value) for value in candidates]
    best = int(np.argmin(errors))
    spacing = candidates[1] - candidates[0]
    result = minimize_scalar(cost, bounds=(candidates[best] - spacing, candidates[best] + spacing),
                             method="bounded", options={"xatol": 1e-14})
    return float(result.x) if result.fun <= errors[best] else float(candidates[best])


def fit_channel(freq, s21, real_poles=2, complex_poles=10, delay=None):
    """Vector fit of S21 with a pure delay taken out. Without a delay given, the one that fits best is used."""
    freq, s21 = _check_response(freq, s21)
    if delay is None:
        delay = _best_delay(freq, s21, real_poles, complex_poles)
    elif not (np.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay {delay} is not a time")
    poles, residues, constant, error = _fit_at(freq, s21, delay, real_poles, complex_poles)
    return ChannelFit(poles=poles, residues=residues, constant=constant, delay=float(delay), rms_error=error)


# ngspice results

def read_wrdata(path, name):
    """Scale and value of one vector that wrdata wrote with its names. A complex vector comes back complex."""
    path = Path(path)
    with open(path) as handle:
        names = handle.readline().split()
    if len(names) < 2 or names[1] != name:
        raise ValueError(f"{path} does not hold {name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no usable curve")
    if len(names) == 3 and names[2] == name:
        return data[:, 0], data[:, 1] + 1j * data[:, 2]
    return data[:, 0], data[:, 1]


def read_ac(run, tag):
    return read_wrdata(Path(run) / f"{tag}_ac.txt", f"{tag}_sdd21")


def read_pulse(run, tag):
    return read_wrdata(Path(run) / f"{tag}_pulse.txt", f"{tag}_pulse")


def compare_run(run):
    """Figures of a bench run against the Python ladder, the closed-form line, the FFT pulse and the fit."""
    from larix import spice

    pad = PAD_CAPACITANCE * spice.corners()[run_corner(run)]["params"]["cfac"]
    figures = {}
    for tag, pads in (("trace", 0.0), ("channel", pad)):
        freq, spice = read_ac(run, tag)
        ladder = sdd21_ladder(freq, pads=pads)
        line = sdd21_line(freq, pads=pads)
        nyquist = freq <= 8e9
        figures[f"{tag}_ladder_error_db"] = float(np.max(np.abs(decibel(spice) - decibel(ladder))))
        figures[f"{tag}_ladder_error_deg"] = float(np.max(np.abs(np.angle(spice / ladder, deg=True))))
        figures[f"{tag}_line_error_8ghz_db"] = float(np.max(np.abs(decibel(spice) - decibel(line))[nyquist]))
        figures[f"{tag}_line_error_20ghz_db"] = float(np.max(np.abs(decibel(spice) - decibel(line))))

    time, spice = read_pulse(run, "channel")
    fft_time, fft_pulse = pulse_by_fft(lambda f: channel_transfer(f, pad))
    reference = np.interp(time, fft_time, fft_pulse)
    peak = np.max(np.abs(reference))
    figures["pulse_peak_mv"] = float(np.max(spice) * 1e3)
    figures["pulse_peak_time_ps"] = float(time[np.argmax(spice)] * 1e12)
    figures["pulse_error_pct"] = float(np.max(np.abs(spice - reference)) / peak * 100)

    freq, sdd21 = read_ac(run, "channel")
    every = max(1, freq.size // 400)
    fit = fit_channel(freq[::every], sdd21[::every])
    figures["fit_poles"] = float(fit.poles.size)
    figures["fit_delay_ps"] = fit.delay * 1e12
    figures["fit_rms_error"] = fit.rms_error
    figures["fit_error_db"] = float(np.max(np.abs(decibel(evaluate_fit(fit, freq)) - decibel(sdd21))))
    fit_time, fit_pulse = pulse_by_fft(lambda f: evaluate_fit(fit, f) / 2)
    figures["fit_pulse_error_pct"] = float(np.max(np.abs(spice - np.interp(time, fit_time, fit_pulse))) / peak * 100)
    return figures


def run_bench(folder, corner="tt"):
    from larix import spice

    includes = [ROOT / "channel" / "package_trace.sp", ROOT / "channel" / "pads.sp"]
    text = spice.standalone(ROOT / BENCH, corner, folder, includes)
    figures = spice.read_figures(text)
    for label, key in (("AC analysis time", "ac_cpu_s"), ("Transient analysis time", "tran_cpu_s")):
        match = re.search(rf"{label}\s*=\s*([0-9.eE+-]+)", text)
        if match:
            figures[key] = float(match.group(1))
    return figures


def run_corner(run):
    """Corner of a bench run, from the header line that larix.spice puts under the title."""
    deck = Path(run) / Path(BENCH).name
    lines = deck.read_text().splitlines()
    if len(lines) < 2 or not lines[1].startswith("* "):
        raise ValueError(f"{deck} has no corner header")
    return lines[1][2:].strip()


def plot_loss(run, target=PLOT_FILE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for tag, label in (("trace", "trace alone"), ("channel", "with 200 fF pads")):
        freq, sdd21 = read_ac(run, tag)
        at_nyquist = np.interp(8e9, freq, decibel(sdd21))
        axes.plot(freq / 1e9, decibel(sdd21), label=f"{label}, {at_nyquist:.2f} dB at 8 GHz")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    axes.set_title(f"Package channel insertion loss, ngspice .ac of {BENCH} at {run_corner(run)}", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    plt.close(figure)
    return Path(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="package channel model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("generate", help="write channel/package_trace.sp")
    check = commands.add_parser("check", help="run the channel bench and compare it with the model")
    check.add_argument("run")
    check.add_argument("--corner", default="tt")
    plot = commands.add_parser("plot", help="plot the insertion loss of a bench run")
    plot.add_argument("run")
    plot.add_argument("--output", default=str(PLOT_FILE))
    args = parser.parse_args(argv)

    if args.command == "generate":
        print(f"wrote {write_trace()}")
    elif args.command == "check":
        figures = run_bench(args.run, args.corner)
        figures.update(compare_run(args.run))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        print(f"wrote {plot_loss(args.run, args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
