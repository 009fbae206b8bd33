#!/usr/bin/env python3
"""Writes the datasheet's electrical, energy and code tables from one sign-off run."""

import argparse
import importlib.util
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix.spice import shown_folder  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet_tables.rst"
RUN = ROOT / "build" / "signoff" / "larix"
COMMAND = "signoff run signoff/larix.toml"

CORNERS = ("tt", "ss", "ff")
BENCH_CORNERS = {"lane": CORNERS, "blocks": CORNERS, "mismatch": CORNERS, "pam4": CORNERS, "logic": ("tt",)}
VERDICTS = ("PASS", "OPEN", "FAIL")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

SCHEMATIC = "transistor schematic"
MODEL = "model, an estimate"
AGREEMENT = "model against schematic"
VIEWS = "IBIS-AMI views"
VIEWS_AGREEMENT = "views against schematic"
MISMATCH = "transistor schematic, 30 seeds"


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    label: str
    bench: str
    figure: str
    decimals: int
    source: str
    rows: tuple = ()  # [[spec]] rows whose limits apply
    planned: str = ""  # a plan's figure where no row of the specification applies
    corners: tuple = CORNERS  # where the bench prints it


ELECTRICAL = [
    Row("PRBS7 bits compared", "lane", "bits_checked", 0, SCHEMATIC, ("prbs7_bits",)),
    Row("PRBS7 bits in error", "lane", "bit_errors", 0, SCHEMATIC, ("prbs7_errors",)),
    Row("Far-end eye height (mVppd)", "lane", "eye_height_mv", 0, SCHEMATIC, ("eye_height",)),
    Row("Far-end eye width (UI)", "lane", "eye_width_ui", 2, SCHEMATIC, ("eye_width",)),
    Row("Energy, 4:1 muxes to pad (pJ/bit)", "lane", "energy_pj_per_bit", 2, SCHEMATIC,
        ("energy", "energy_stretch")),
    Row("Pad current at the lane's codes (mA)", "lane", "pad_current_ma", 2, SCHEMATIC, planned="7.5 planned"),
    Row("Step overshoot, tap off (%)", "blocks", "overshoot_pct", 2, SCHEMATIC, ("overshoot",)),
    Row("Rise time 20–80 %, tap off (ps)", "blocks", "rise_ps", 1, SCHEMATIC, ("rise_time",)),
    Row("Rout after calibration, lowest (Ω)", "blocks", "rout_min_ohm", 1, SCHEMATIC, ("rout_low",)),
    Row("Rout after calibration, highest (Ω)", "blocks", "rout_max_ohm", 1, SCHEMATIC, ("rout_high",)),
    Row("Rout at the reset code 32, lowest (Ω)", "blocks", "rout_untrimmed_min_ohm", 1, SCHEMATIC,
        ("rout_untrimmed_low",)),
    Row("Rout at the reset code 32, highest (Ω)", "blocks", "rout_untrimmed_max_ohm", 1, SCHEMATIC,
        ("rout_untrimmed_high",)),
    Row("Return loss to 8 GHz, worst (dB)", "blocks", "rl_min_db", 2, SCHEMATIC, ("return_loss",)),
    Row("De-emphasis at FFE code 7 (dB)", "blocks", "deemph_range_db", 2, SCHEMATIC, ("deemph_range",)),
    Row("FFE codes rising from code 0", "blocks", "deemph_monotonic_codes", 0, SCHEMATIC, ("deemph_steps",)),
    Row("Tap skew at the output gates (ps)", "blocks", "tap_skew_ps", 2, SCHEMATIC, planned="±6 planned"),
    Row("Calibrated R moved by the comparator's 3σ (%)", "mismatch", "cal_shift_pct", 2, MISMATCH,
        ("cal_offset",)),
    Row("Comparator input offset, 3σ (mV)", "mismatch", "offset_3sigma_mv", 1, MISMATCH),
    Row("Reference mirror error, 3σ (%)", "mismatch", "mirror_error_pct", 2, MISMATCH, planned="3 planned"),
    Row("Model eye width at 1e-12 (UI)", "blocks", "model_eye_width_ui", 3, MODEL,
        ("model_eye_width", "model_eye_width_stretch")),
    Row("Model eye height at 1e-12 (mV)", "blocks", "model_eye_height_mv", 0, MODEL),
    Row("Model eye height error (%)", "lane", "model_height_error_pct", 1, AGREEMENT, ("model_height_agreement",),
        corners=("ss",)),
    Row("Model eye width error (%)", "lane", "model_width_error_pct", 1, AGREEMENT, ("model_width_agreement",),
        corners=("ss",)),
    Row("IBIS-AMI eye height (mVppd)", "lane", "ami_height_mv", 0, VIEWS),
    Row("IBIS-AMI eye width (UI)", "lane", "ami_width_ui", 3, VIEWS),
    Row("IBIS-AMI eye height error (%)", "lane", "ami_height_error_pct", 1, VIEWS_AGREEMENT, ("ami_height_agreement",)),
    Row("IBIS-AMI eye width error (%)", "lane", "ami_width_error_pct", 1, VIEWS_AGREEMENT, ("ami_width_agreement",)),
]

PAM4 = [
    Row("Symbols compared", "pam4", "symbols_checked", 0, SCHEMATIC, ("pam4_symbols",)),
    Row("Symbols in error", "pam4", "symbol_errors", 0, SCHEMATIC, ("pam4_symbol_errors",)),
    Row("Worst far-end eye height (mV)", "pam4", "eye_height_mv", 1, SCHEMATIC, ("pam4_eye_height",)),
    Row("Worst far-end eye width (UI)", "pam4", "eye_width_ui", 3, SCHEMATIC, ("pam4_eye_width",)),
    Row("RLM at the far end", "pam4", "rlm", 3, SCHEMATIC, ("pam4_rlm",)),
    Row("Energy at 32 Gb/s (pJ/bit)", "pam4", "energy_pj_per_bit", 3, SCHEMATIC,
        ("pam4_energy", "pam4_energy_stretch")),
    Row("Level training failed", "pam4", "level_fail", 0, SCHEMATIC, ("pam4_level_trained",)),
    Row("Trained LSB trim code", "pam4", "trim_code", 0, SCHEMATIC, planned="5 bits"),
    Row("Level comparator decisions, both searches", "pam4", "level_steps", 0, SCHEMATIC),
    Row("Level training time (µs)", "pam4", "level_training_us", 2, SCHEMATIC),
    Row("Held level of symbol 0 at the pads (mV)", "pam4", "dc_level0_mv", 1, SCHEMATIC),
    Row("Held level of symbol 1 at the pads (mV)", "pam4", "dc_level1_mv", 1, SCHEMATIC),
    Row("Held level of symbol 2 at the pads (mV)", "pam4", "dc_level2_mv", 1, SCHEMATIC),
    Row("Held level of symbol 3 at the pads (mV)", "pam4", "dc_level3_mv", 1, SCHEMATIC),
    Row("Static RLM at the trained code", "pam4", "dc_rlm", 3, SCHEMATIC),
    Row("Static RLM with no trim, code 15", "pam4", "untrimmed_rlm", 3, SCHEMATIC, ("pam4_untrimmed_rlm",)),
    Row("Held outer level at the pads (mV)", "pam4", "outer_level_mv", 1, SCHEMATIC),
    Row("Held outer level against its design value (%)", "pam4", "outer_level_error_pct", 1, SCHEMATIC,
        ("pam4_outer_level",)),
    Row("Superposition error of the segments (%)", "pam4", "superposition_error_pct", 2, SCHEMATIC,
        ("pam4_superposition",)),
    Row("Skew of the LSB segment after the MSB (ps)", "pam4", "segment_skew_ps", 2, SCHEMATIC, ("pam4_segment_skew",)),
    Row("LSB weight moved by the boost loops, 3σ (%)", "mismatch", "loop_weight_error_pct", 2, MISMATCH,
        ("loop_weight_offset",)),
    Row("Held outer level moved by the bias replica and the loops, 3σ (%)", "mismatch",
        "loop_outer_level_error_pct", 1, MISMATCH, ("pad_current_offset",)),
    Row("Level comparator offset, 3σ (mV)", "mismatch", "level_offset_3sigma_mv", 2, MISMATCH),
    Row("Static RLM trained with the comparator's 3σ offset", "mismatch", "level_rlm_at_3sigma", 3, MISMATCH),
    Row("Model worst eye width at 1e-6 (UI)", "blocks", "pam4_model_eye_width_ui", 3, MODEL,
        ("pam4_model_eye_width", "pam4_model_eye_width_stretch"), corners=("ss",)),
    Row("Model eye height error (%)", "pam4", "model_height_error_pct", 1, AGREEMENT,
        ("pam4_model_height_agreement",), corners=("ss",)),
    Row("Model eye width error (%)", "pam4", "model_width_error_pct", 1, AGREEMENT,
        ("pam4_model_width_agreement",), corners=("ss",)),
    Row("IBIS-AMI worst eye height (mV)", "pam4", "ami_height_mv", 1, VIEWS),
    Row("IBIS-AMI worst eye width (UI)", "pam4", "ami_width_ui", 3, VIEWS),
    Row("IBIS-AMI RLM at the far end", "pam4", "ami_rlm", 3, VIEWS),
    Row("IBIS-AMI eye height error (%)", "pam4", "ami_height_error_pct", 1, VIEWS_AGREEMENT,
        ("pam4_ami_height_agreement",)),
    Row("IBIS-AMI eye width error (%)", "pam4", "ami_width_error_pct", 1, VIEWS_AGREEMENT,
        ("pam4_ami_width_agreement",)),
]

# ground return, block and the cells it holds
ENERGY = [
    ("bias", "Bias, with the 100 µA reference", "``bias``"),
    ("qbuf", "2 GHz phase buffers", "``qbuf``"),
    ("mux4", "4:1 muxes", "``mux4`` ×2"),
    ("cmos2cml", "CMOS to CML converters", "``cmos2cml`` ×2"),
    ("ckbuf", "8 GHz clock buffer", "``cml_ckbuf``"),
    ("latch", "Retiming latches", "``cml_latch`` ×4"),
    ("mux2", "2:1 muxes, main and post", "``cml_mux2`` ×2"),
    ("dly", "Tap delay", "``cml_dly``"),
    ("gm", "Gm stages of both segments", "``gm_select`` ×2, ``gm_stage`` ×4"),
    ("fb", "Feedback transconductors", "``fb_gm`` ×4"),
    ("shift", "Midpoint level shifts", "``fb_shift`` ×2"),
    ("out", "Output stage and termination", "``cscg``, ``ffe_leg`` ×2, ``tap_dac``, ``lsb_trim``, ``term`` ×2"),
    ("lsb", "LSB serializer of PAM4, in NRZ off but for its phase buffer and 4:1 muxes",
     "``lsb_enable``, ``qbuf``, ``mux4`` ×2, and the CML cells of the copy"),
]

# the two modes' benches and their bit rates' names
MODES = (("lane", "NRZ"), ("pam4", "PAM4"))

CODES = [
    ("Termination, 6 bits", "lane", "term_code", "calibration RTL on the replica at the corner"),
    ("FFE, 3 bits", "lane", "ffe_code", "the model's choice at ss, ``larix/ffe_code.toml``"),
    ("Feedback 1, 3 bits", "lane", "fb1_code", "register default"),
    ("Feedback 2, 3 bits", "lane", "fb2_code", "register default"),
    ("FFE code the model would choose", "blocks", "model_choice", "the model at the corner, in the blocks bench"),
    ("PAM4 FFE, 3 bits", "pam4", "ffe_code", "the model's choice at ss, ``larix/pam4_ffe_code.toml``"),
    ("PAM4 LSB trim, 5 bits", "pam4", "trim_code", "level training, ``larix_level_cal`` on ``level_sense``"),
]


def load_wireloads():
    spec = importlib.util.spec_from_file_location("wireloads", ROOT / "benches" / "wireloads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Reading the run

def read_verdict(run):
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"no sign-off report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"unreadable sign-off report {path}: {error}") from error
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict not in VERDICTS:
        raise TableError(f"{path}: verdict {verdict!r} is not that of a whole sign-off run {VERDICTS}")
    if report.get("not_run"):
        raise TableError(f"{path}: checks {report['not_run']} were not run")
    return verdict


def read_log(path):
    """name = value lines of one bench's output; other lines are the bench's own text."""
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {name} = {text} is not a finite number")
        if name in figures and figures[name] != value:
            raise TableError(f"{path}: {name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_figures(run):
    """figures[bench][corner][name] from each bench's log in the run's spec folder."""
    figures = {}
    for bench, corners in BENCH_CORNERS.items():
        figures[bench] = {}
        for corner in corners:
            path = run / "spec" / bench / corner / "command.log"
            if not path.is_file():
                raise TableError(f"no {bench} bench at {corner} in the run: {path} is missing")
            figures[bench][corner] = read_log(path)
    return figures


def figure(figures, bench, name, corner):
    try:
        return figures[bench][corner][name]
    except KeyError:
        raise TableError(f"the run has no {bench}.{name} at {corner}") from None


# Formatting

def number(value, decimals):
    text = f"{value:.{decimals}f}"
    if text.startswith("-") and float(text) != 0:
        return "−" + text[1:]
    return text.lstrip("-")


def limit(row, spec):
    if not row.rows:
        return row.planned or "none"
    binding, stretch = [], []
    for name in row.rows:
        if name not in spec:
            raise TableError(f"no [[spec]] row {name} in the configuration")
        found = spec[name]
        if found.get("figure") != f"{row.bench}.{row.figure}":
            raise TableError(f"[[spec]] row {name} judges {found.get('figure')}, not {row.bench}.{row.figure}")
        if "min" in found and "max" in found:
            text = (f"±{found['max']}" if found["min"] == -found["max"]
                    else f"{number(found['min'], 2)} to {number(found['max'], 2)}")
        else:
            text = f"≥ {found['min']}" if "min" in found else f"≤ {found['max']}"
        corners = found.get("corners", CORNERS)
        if tuple(corners) != CORNERS:
            text += " at " + ", ".join(corners)
        (stretch if found.get("stretch") else binding).append(text)
    parts = binding + [f"stretch {text}" for text in stretch]
    return ", ".join(parts)


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        if any(not str(cell).strip() for cell in cells):
            raise TableError(f"{title}: a blank cell in {cells}")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def tables(figures, spec):
    electrical = []
    for row in ELECTRICAL:
        values = [number(figure(figures, row.bench, row.figure, corner), row.decimals) if corner in row.corners
                  else "not run" for corner in CORNERS]
        electrical.append([row.label, *values, limit(row, spec), row.source])

    pam4_rows = []
    for row in PAM4:
        values = [number(figure(figures, row.bench, row.figure, corner), row.decimals) if corner in row.corners
                  else "not run" for corner in CORNERS]
        pam4_rows.append([row.label, *values, limit(row, spec), row.source])

    def both_modes(name):
        return [number(figure(figures, bench, name, corner), 3) for bench, _ in MODES for corner in CORNERS]

    energy = []
    for name, block, cells in ENERGY:
        energy.append([block, cells, *both_modes(f"energy_{name}_pj_per_bit")])
    for label, name in [("Sum of the ground returns", "energy_returns_total_pj_per_bit"),
                        ("Total from the supplies", "energy_pj_per_bit")]:
        energy.append([label, "every block above", *both_modes(name)])

    codes = []
    for label, bench, name, source in CODES:
        codes.append([label, *[number(figure(figures, bench, name, corner), 0) for corner in CORNERS], source])
    return electrical, pam4_rows, energy, codes


def render(run, commit, command, verdict, figures, spec):
    electrical, pam4_rows, energy, codes = tables(figures, spec)
    failures = number(figure(figures, "logic", "failures", "tt"), 0)
    tests = number(figure(figures, "logic", "tests", "tt"), 0)
    calibration_failed = [corner for corner in CORNERS if figure(figures, "lane", "cal_fail", corner) != 0]
    parts = [
        f".. Generated by python3 doc/datasheet_tables.py from {shown_folder(run)}; do not edit by hand.",
        f".. Run: {command} on commit {commit}, SIGNOFF {verdict}.",
        "",
        textwrap.fill(f"Every figure in these tables comes from one ``{command}`` on commit ``{commit}``, whose "
                      f"verdict was SIGNOFF {verdict}, and was read from its bench logs by "
                      f"``doc/datasheet_tables.py``. In that run the logic bench ran {tests} tests, of which "
                      f"{failures} failed.", 100, break_on_hyphens=False, break_long_words=False),
        "",
        list_table("Electrical characteristics", ["Figure", "tt", "ss", "ff", "Limit", "From"], electrical,
                   [34, 8, 8, 8, 20, 22]),
        list_table("PAM4 at 16 GBd", ["Figure", "tt", "ss", "ff", "Limit", "From"], pam4_rows,
                   [34, 8, 8, 8, 20, 22]),
        list_table("Energy by block (pJ/bit)",
                   ["Block", "Cells"] + [f"{mode} {corner}" for _, mode in MODES for corner in CORNERS], energy,
                   [24, 28, 6, 6, 6, 6, 6, 6]),
        list_table("Codes at each corner", ["Code", "tt", "ss", "ff", "Where it comes from"], codes,
                   [30, 6, 6, 6, 40]),
    ]
    if calibration_failed:
        parts.append(f"Calibration raised ``cal_fail`` in the lane at {', '.join(calibration_failed)}.\n")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(RUN), help="the sign-off run's folder (report.json, spec/)")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--command", default=COMMAND, help="command that made the run")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        verdict = read_verdict(run)
        figures = read_figures(run)
        spec = {row["name"]: row for row in load_wireloads().spec_rows()}
        text = render(args.run, args.commit, args.command, verdict, figures, spec)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
