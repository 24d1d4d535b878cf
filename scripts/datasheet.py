"""Writes doc/datasheet.rst and its figures doc/figures/datasheet_*.png.

The rows come from the signoff configurations and their last runs, the curves from the CSV files that
make datasheet-sweeps and make two-tone commit under doc/ and from the model's two-tone record.
"""

import argparse
import csv
import io
import json
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from PIL import Image

import simulate
from datasheet_sweeps import hardest_startups, noise_corners, worst_corners

ROOT = simulate.ROOT
WIDEBAND = "annola_wideband"
LIMITS = "signoff/annola.limits.toml"
PENDING = "signoff/pending"
BAND_GHZ = (2.40, 2.48)
DPI = 100
COLORS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
MODE_NAMES = {"normal": "normal", "lowpower": "low power"}

PORT_AT_RF_OUT = "second port DC-coupled at rf_out, whose 50 ohm also carries the follower's bias current"

# short conditions by figure; a row's samples, corners and supply or temperature points are added to them
CONDITIONS = {
    "ac.gain_normal_db": "normal mode, least in band",
    "ac.gain_lowpower_db": "low-power mode, least in band",
    "ac.s11_normal_db": "normal mode, greatest in band",
    "ac.s11_lowpower_db": "low-power mode, greatest in band",
    "ac.gain_step_db": "normal less low-power gain at 2.44 GHz",
    "ac.gain_peak_normal_ghz": "frequency of the greatest normal-mode gain",
    "noise.nf_normal_db": "normal mode, greatest in band, 290 K source",
    "model.iip3_normal_dbm": "normal mode, on the model",
    "model.gain_error_db": "model against transistors at 2.44 GHz",
    "mode.settle_us": "core current within 5 % after either mode edge",
    "mode.current_ratio": "core current, normal over low power",
    "power.power_normal_mw": "supply power, normal mode",
    "power.power_lowpower_mw": "supply power, low-power mode",
    "startup.start_error_pct": "core current after the supply ramp against its operating point",
    "startup.start_leg_na": "start-up leg current once the reference runs",
    "stability.mu_min": "mu from rf_in to the mixer input, both modes",
    "stability_out.mu_out_min": f"mu from rf_in to rf_out, no mixer input model, {PORT_AT_RF_OUT}",
    "function.gain_normal_db": "-40 dBm tone after the supply ramp, normal mode",
    "impedance.drain_real_normal_ohm": "least real part at the drain, normal mode",
    "impedance.drain_real_lowpower_ohm": "least real part at the drain, low-power mode",
    "impedance.cascode_real_normal_ohm": "least real part at the cascode gate, normal mode",
    "impedance.cascode_real_lowpower_ohm": "least real part at the cascode gate, low-power mode",
}

FUNCTION = (
    "ANNOLA is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on SKY130. It amplifies the "
    "2.40 to 2.48 GHz band from a 50 ohm source to the input of a mixer. The input stage is an inductively "
    "degenerated cascode, with M1 and M2 drawn as one dual-gate nfet_01v8 device of 120 stacks, Lg off chip, Ls in "
    "the source and Ld with poly shunts as the drain load. A constant-gm reference sets a unit current, and a "
    "switched mirror copies it into the core and into the source follower that drives the mixer input. The static "
    "pin low_power selects one of two bias ranges and opens one of the drain shunts, so the receiver can trade "
    "gain and noise for supply power."
)

DIAGRAM = r"""
                                                    vdd
                                                     |
                                                 Ld 5.5 nH
                                                     |
 rf_in -- Lg 7.1 nH -- pad -- annola_core -- drain --+-- annola_buffer -- rf_out -- mixer input
          (off chip)           |      ^                        ^
                           Ls 1.1 nH  |  core_bias,            |  buffer_bias
                               |      |  cascode_bias          |
                              vss     |                        |
 annola_bias -- pbias --------> annola_mirror -----------------+
                                      ^
                                  low_power
"""

PORTS = [
    ("rf_in", "input", "RF input from the 50 ohm source, through the off-chip Lg"),
    ("rf_out", "output", "follower output to the mixer input"),
    ("low_power", "input", "static CMOS pin, low for normal mode and high for low-power mode"),
    ("vdd", "supply", "supply, 1.62 to 1.98 V"),
    ("vss", "ground", "ground and substrate"),
]


class InputError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path, hint):
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise InputError(f"{relative(path)} is missing; {hint}")
    return path


def read_csv(path, hint, columns):
    """A CSV file as rows, which must hold the named columns and at least one row."""
    with open(need(path, hint), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise InputError(f"{relative(path)} holds no rows; {hint}")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise InputError(f"{relative(path)} lacks the columns {', '.join(missing)}")
    return rows


def numbers(rows, path, *columns):
    """The named columns as floats; a cell that is not a number raises."""
    for row in rows:
        for column in columns:
            try:
                row[column] = float(row[column])
            except (TypeError, ValueError):
                raise InputError(f"{relative(path)}: {column} {row[column]!r} is not a number") from None
    return rows


def flag(text, path):
    # make two-tone writes a reason after the word, as in "yes, in the longest run ..."
    value = str(text).strip().lower().split(",")[0]
    if value in ("1", "true", "yes"):
        return True
    if value in ("0", "false", "no"):
        return False
    raise InputError(f"{relative(path)}: in_fit {text!r} is neither true nor false")


# configurations and their runs

def read_configuration(path):
    """One configuration with the rows and corners of the file it includes."""
    config = tomllib.loads(path.read_text())
    specs, corners = [], []
    if "include" in config:
        included = tomllib.loads(need(config["include"], "the configuration includes it").read_text())
        specs += included.get("spec", [])
        corners += included.get("corner", [])
    specs += config.get("spec", [])
    corners += config.get("corner", [])
    library = config.get("library", {})
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn += library.get("cells", [])
    return {"name": path.stem, "path": relative(path), "include": config.get("include"),
            "specs": specs, "corners": corners, "drawn": drawn, "cells": library.get("cells", [])}


def configurations():
    """Every configuration of the 2.4 GHz amplifier in signoff/, the whole circuit's first."""
    paths = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml") and not path.stem.startswith(WIDEBAND))
    paths.sort(key=lambda path: path.stem != "annola")
    configs = [read_configuration(path) for path in paths]
    if not configs or configs[0]["name"] != "annola":
        raise InputError("signoff/annola.toml is missing")

    # the block configurations in the order of the whole circuit's cells
    order = configs[0]["cells"]
    configs[1:] = sorted(configs[1:], key=lambda config: min(
        [order.index(cell) for cell in config["cells"] if cell in order] or [len(order)]))
    return configs


def signoff_run(config):
    """A configuration's last run: its values by row and its report."""
    folder = ROOT / "build/signoff" / config["name"]
    hint = f"run signoff run {config['path']}"
    path = need(folder / "spec/values.csv", hint)
    values = {}
    for row in read_csv(path, hint, ["row", "where", "value"]):
        if row["value"].strip():
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    report = json.loads(need(folder / "report.json", hint).read_text())
    return values, report


def pending():
    entries = {}
    for line in need(PENDING, "the open items are listed there").read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def short_condition(config, spec):
    condition = CONDITIONS.get(spec["figure"]) or spec.get("about") or spec["name"]
    parts = [condition]
    if spec.get("statistic") == "3sigma":
        parts.append(f"mean plus 3 sigma of {spec['samples']} mismatch samples at tt")
    elif "samples" in spec:
        parts.append(f"{spec['samples']} mismatch samples at tt")
    elif spec.get("corners") == ["tt"]:
        parts.append("tt only")
    at = spec.get("at", {})
    points = []
    if "vdd" in at:
        points.append(" and ".join(f"{value:g}" for value in listed(at["vdd"])) + " V")
    if "temp" in at:
        points.append(" and ".join(f"{value:g}" for value in listed(at["temp"])) + " C")
    if points:
        parts.append("at " + ", ".join(points))
    if config["name"] != "annola":
        parts.append(f"{', '.join(config['drawn'])} alone extracted")
    return ", ".join(parts)


def listed(value):
    return value if isinstance(value, list) else [value]


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"{spec['min']} min"
    return f"{spec['max']} max"


def number(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.4g}"


def source_text(config, spec):
    if spec["figure"].startswith("model."):
        kind = "model"
    elif config["drawn"]:
        kind = "extracted"
    else:
        kind = "schematic"
    return f"{kind}, signoff run {config['path']}"


def results(configs, runs, open_items):
    """The results table's rows, and the rows that are open or that miss as stretch rows."""
    table, notes = [], []
    for config in configs:
        values = runs[config["name"]][0]
        for spec in config["specs"]:
            name = spec["name"] if config["name"] == "annola" else f"{config['name']}: {spec['name']}"
            label = f"{name} (stretch)" if spec.get("stretch") else name
            found = values.get(spec["name"], [])
            if found:
                spread = [value for _, value in found]
                nominal = [value for where, value in found if where == "tt"]
                if nominal:
                    typical = number(nominal[0])
                elif "samples" in spec:
                    typical = number(sum(spread) / len(spread))
                else:
                    typical = ""
                cells = [number(min(spread)), typical, number(max(spread))]
            else:
                key = f"{config['name']}:spec:{spec['name']}"
                if key not in open_items:
                    raise InputError(f"{spec['name']} has no value in the run of {config['path']} "
                                     f"and no entry {key} in {PENDING}")
                cells = ["", "open", ""]
                notes.append((label, "open", open_items[key]))
            stretch_key = f"stretch:{spec['name']}"
            if spec.get("stretch") and stretch_key in open_items and config["name"] == "annola":
                notes.append((label, "stretch, missed", open_items[stretch_key]))
            table.append([label, short_condition(config, spec), *cells, limit_text(spec), spec.get("unit", ""),
                          source_text(config, spec)])
    return table, notes


def definitions(configs):
    rows = []
    for config in configs:
        for spec in config["specs"]:
            name = spec["name"] if config["name"] == "annola" else f"{config['name']}: {spec['name']}"
            about = spec.get("about")
            if not about:
                base = next((other["name"] for other in config["specs"]
                             if other["figure"] == spec["figure"] and "samples" not in other), None)
                about = f"as {base}" if base else spec["figure"]
                if "samples" in spec:
                    about += f", over {spec['samples']} fixed-seed mismatch samples at tt"
            rows.append([name, about])
    return rows


def areas(configs, runs):
    rows = []
    for config in configs:
        if config["name"] == "annola":
            continue
        figures = runs[config["name"]][1].get("figures", {})
        for cell in config["drawn"]:
            key = f"{cell}.area_um2"
            if key not in figures:
                raise InputError(f"build/signoff/{config['name']}/report.json has no figure {key}")
            rows.append([cell, f"{figures[key]:.0f}", f"signoff run {config['path']}"])
    if not rows:
        raise InputError("no block configuration reports an area")
    return rows


# curves

def band(axis, span=BAND_GHZ):
    axis.axvspan(*span, color="0.85", zorder=0)


def limit_line(axis, value, text, where=0.64, below=False):
    axis.axhline(value, color="0.4", linewidth=0.8, linestyle=":")
    axis.annotate(text, (where, value), xycoords=("axes fraction", "data"), xytext=(0, -2 if below else 2),
                  textcoords="offset points", ha="left", va="top" if below else "bottom", fontsize=7, color="0.3")


def save(figure, path):
    """Saves a figure as a PNG of 256 colors, about a third of the size of matplotlib's own."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def spec_of(configs, name):
    return next(spec for spec in configs[0]["specs"] if spec["name"] == name)


def plot_ac(rows, corners, limits, path, span=BAND_GHZ, peak=False, legend="lower center"):
    """Gain and S11 against frequency in both modes, with each limit as (row, "min" or "max", value, label)."""
    figure, (gain_axis, s11_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5.6))
    for corner in corners:
        for mode, style in (("normal", "-"), ("lowpower", "--")):
            curve = [row for row in rows if row["corner"] == corner and row["mode"] == mode]
            frequency = [row["frequency_ghz"] for row in curve]
            label = f"{corner}, {MODE_NAMES[mode]}"
            gain_axis.plot(frequency, [row["gain_db"] for row in curve], style, color=COLORS[corner], label=label)
            s11_axis.plot(frequency, [row["s11_db"] for row in curve], style, color=COLORS[corner], label=label)
    if peak:
        peak_rows = [row for row in rows if row["corner"] == "tt" and row["mode"] == "normal"]
        top = max(peak_rows, key=lambda row: row["gain_db"])
        gain_axis.plot(top["frequency_ghz"], top["gain_db"], "v", color=COLORS["tt"])
        gain_axis.annotate(f"tt normal peak {top['frequency_ghz']:.2f} GHz", (top["frequency_ghz"], top["gain_db"]),
                           xytext=(6, 4), textcoords="offset points", fontsize=7, color=COLORS["tt"])
    for name, value, label in limits:
        limit_line(gain_axis if name.startswith("gain") else s11_axis, value, label)
    for axis in (gain_axis, s11_axis):
        band(axis, span)
        axis.grid(True, alpha=0.4)
    gain_axis.set_ylabel("gain (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize=7, ncol=3, loc=legend)
    save(figure, path)


def plot_noise(rows, corners, limit, path, span=BAND_GHZ):
    figure, axis = pyplot.subplots(figsize=(8, 4))
    for corner, mode in [(corner, "normal") for corner in corners] + [("tt", "lowpower")]:
        curve = [row for row in rows if row["corner"] == corner and row["mode"] == mode]
        axis.plot([row["frequency_ghz"] for row in curve], [row["nf_db"] for row in curve],
                  "-" if mode == "normal" else "--", color=COLORS[corner], label=f"{corner}, {MODE_NAMES[mode]}")
    limit_line(axis, limit, "nf_normal max", where=0.42, below=True)
    band(axis, span)
    axis.grid(True, alpha=0.4)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=8)
    save(figure, path)


def intercept(points, fundamental, im3):
    """IIP3 from the input level and the output fundamental and IM3 at the smallest input."""
    point = min(points, key=lambda row: row["input_dbm"])
    return point["input_dbm"] + (point[fundamental] - point[im3]) / 2


def plot_two_tone(rows, model, configs, path):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axes = pyplot.subplots(1, len(corners), sharey=True, figsize=(8, 4.4), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        record = sorted((row for row in model if row["corner"] == corner and row["mode"] == "normal"),
                        key=lambda row: row["input_dbm"])
        level = [row["input_dbm"] for row in record]
        model_iip3 = intercept(record, "fundamental_dbm", "im3_dbm")
        axis.plot(level, [row["fundamental_dbm"] for row in record], "-", color="0.3",
                  label=f"model fundamental, IIP3 {model_iip3:.1f} dBm")
        axis.plot(level, [row["im3_dbm"] for row in record], "--", color="0.3", label="model IM3")
        for spacing, color in zip(sorted({row["spacing_mhz"] for row in rows if row["corner"] == corner}),
                                  ("tab:blue", "tab:orange", "tab:green", "tab:red")):
            points = sorted((row for row in rows if row["corner"] == corner and row["spacing_mhz"] == spacing),
                            key=lambda row: row["input_dbm"])
            fitted = [row["iip3_level_dbm"] for row in points if row["in_fit"]]
            text = f", IIP3 {sum(fitted) / len(fitted):.1f} dBm" if fitted else ", no level in the fit"
            for row in points:
                face = color if row["in_fit"] else "none"
                axis.plot(row["input_dbm"], row["fundamental_dbm"], "o", color=color, markerfacecolor=face)
                axis.plot(row["input_dbm"], max(row["im3_low_dbm"], row["im3_high_dbm"]), "s", color=color,
                          markerfacecolor=face)
            axis.plot([], [], "o", color=color, label=f"extracted {spacing:g} MHz fundamental{text}")
            axis.plot([], [], "s", color=color, label=f"extracted {spacing:g} MHz IM3, worse side")
        axis.axvline(spec_of(configs, "iip3_normal")["min"], color="0.4", linewidth=0.8, linestyle=":")
        axis.set_title(f"{corner}, normal mode", fontsize=9)
        axis.set_xlabel("input per tone (dBm)")
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=6, loc="lower right")
    axes[0][0].set_ylabel("output per tone (dBm)")
    save(figure, path)


def plot_mode(rows, path):
    figure, (pin_axis, core_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 4.8),
                                                   gridspec_kw={"height_ratios": [1, 3]})
    time = [row["time_us"] for row in rows]
    pin_axis.plot(time, [row["low_power_v"] for row in rows], color="0.3")
    core_axis.plot(time, [row["core_ma"] for row in rows], color=COLORS["tt"])
    pin_axis.set_ylabel("low_power (V)")
    core_axis.set_ylabel("core current (mA)")
    core_axis.set_xlabel("time (us)")
    for axis in (pin_axis, core_axis):
        axis.grid(True, alpha=0.4)
    save(figure, path)


def plot_startup(rows, path):
    figure, (core_axis, voltage_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 6),
                                                        gridspec_kw={"height_ratios": [3, 2]})
    supplies = {}
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for leg, style in (("on", "-"), ("off", ":")):
            curve = [row for row in rows if row["corner"] == corner and row["start_leg"] == leg]
            time = [row["time_us"] for row in curve]
            core_axis.plot(time, [row["core_ma"] for row in curve], style, color=COLORS[corner],
                           label=f"{corner}, leg {leg}")
            voltage_axis.plot(time, [row["pbias_v"] for row in curve], style, color=COLORS[corner],
                              label=f"{corner} pbias, leg {leg}")
            supplies.setdefault(curve[-1]["supply_v"], (time, [row["supply_v"] for row in curve]))
        core_axis.axhline(curve[0]["reference_ma"], color=COLORS[corner], linewidth=0.7, linestyle="--")
    for final, (time, supply) in supplies.items():
        voltage_axis.plot(time, supply, color="0.5", linewidth=0.8)
        voltage_axis.annotate(f"vdd {final:g} V", (time[-1], final), xytext=(-4, 3), textcoords="offset points",
                              ha="right", fontsize=7, color="0.3")
    voltage_axis.set_ylim(top=max(supplies) + 0.3)
    core_axis.set_ylabel("core current (mA)")
    voltage_axis.set_ylabel("voltage (V)")
    voltage_axis.set_xlabel("time (us)")
    core_axis.legend(fontsize=7, ncol=3, loc="center right")
    voltage_axis.legend(fontsize=6, ncol=3, loc="center right")
    for axis in (core_axis, voltage_axis):
        axis.grid(True, alpha=0.4)
    save(figure, path)


# the document

def grid(headers, rows, widths):
    """An rst grid table whose cells are wrapped to the given widths."""
    wrapped = [[textwrap.wrap(str(cell), width, break_long_words=False, break_on_hyphens=False) or [""]
                for cell, width in zip(row, widths)] for row in [headers, *rows]]
    widths = [max(len(line) for row in wrapped for line in row[column]) for column in range(len(headers))]

    def rule(character):
        return "+" + "+".join(character * (width + 2) for width in widths) + "+"

    lines = [rule("-")]
    for index, row in enumerate(wrapped):
        for depth in range(max(len(cell) for cell in row)):
            lines.append("| " + " | ".join((cell[depth] if depth < len(cell) else "").ljust(width)
                                            for cell, width in zip(row, widths)) + " |")
        lines.append(rule("=" if index == 0 else "-"))
    return "\n".join(lines)


def heading(text, character):
    return f"{text}\n{character * len(text)}\n"


def figure_block(path, output, caption):
    target = os.path.relpath(path, output)
    return f".. figure:: {target}\n   :width: 100%\n\n" + textwrap.fill(caption, 110, initial_indent="   ",
                                                                       subsequent_indent="   ") + "\n"


def sentence_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def document(inputs, output, table, notes, definition_rows, area_rows, configs, choices, two_tone_corners, run=None,
             two_tone_run=None):
    limits = configs[0]["corners"]
    supplies = [corner["vdd"] for corner in limits]
    temperatures = [corner["temp"] for corner in limits]
    gain_worst, s11_worst, startups = choices
    sections = []

    sections.append(".. Generated by scripts/datasheet.py (make datasheet); edit the generator, not this file.\n"
                    + textwrap.fill("Inputs: " + ", ".join(inputs) + ".", 110, initial_indent="   ",
                                    subsequent_indent="   ") + "\n")
    sections.append(heading("ANNOLA datasheet", "="))
    sections.append(heading("Function", "-") + "\n" + textwrap.fill(FUNCTION, 110) + "\n")
    sections.append(heading("Block diagram", "-") + "\n::\n\n" + textwrap.indent(DIAGRAM.strip("\n"), "   ")
                    + "\n\n" + textwrap.fill(
                        "annola_core, annola_bias, annola_mirror and annola_buffer are drawn in Magic. Lg is off "
                        "chip, and Ls and Ld are lumped coil models.", 110) + "\n")
    sections.append(heading("Ports", "-") + "\n" + grid(["Port", "Direction", "Function"], PORTS, [10, 10, 70])
                    + "\n")

    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typical"), corner.get("cap", "typical")] for corner in limits]
    sections.append(heading("Operating conditions", "-") + "\n" + textwrap.fill(
        f"The supply is {min(supplies):g} to {max(supplies):g} V and the temperature {min(temperatures):g} to "
        f"{max(temperatures):g} C. The source is 50 ohm, and the load is the mixer input model of the "
        "testbenches, a 2 pF series capacitor followed by 250 fF and 10 kohm to vss. Each row below is simulated "
        "at the five corners of the table unless its condition names fewer.", 110) + "\n\n"
        + grid(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"], corner_rows,
               [8, 8, 8, 12, 10, 10]) + "\n")

    spec_count = len(tomllib.loads((ROOT / LIMITS).read_text()).get("spec", []))
    runs = sentence_list(f"``signoff run {config['path']}``" for config in configs)
    sections.append(heading("Electrical characteristics", "-") + "\n" + textwrap.fill(
        f"The first {spec_count} rows are the specification's and the rest are the project's own. Min and Max "
        "are taken over the corners, the supply and temperature points and the mismatch samples of the row's last "
        "run, and Typ is the value at tt, "
        "or the mean of the samples for a mismatch row. A row taken only at the supply and temperature ends has "
        f"no Typ. The values come from {runs}{f', in {run}' if run else ''}. "
        "In the run of signoff/annola.toml the four blocks are extracted "
        "(capacitance only), with the gate resistance of M1 and of the follower estimated from the layout in the "
        "top netlist, and in each block's own run that block alone is extracted. A row marked model is judged on "
        "the real-number model.", 110) + "\n\n"
        + grid(["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source"], table,
               [26, 36, 8, 8, 8, 10, 4, 26]) + "\n")
    if notes:
        sections.append(textwrap.fill(
            "These rows are open or miss their limit. The reasons are those given in signoff/pending.", 110)
            + "\n\n" + grid(["Row", "State", "Reason"], notes, [26, 16, 64]) + "\n")
    sections.append(heading("Row definitions", "^") + "\n" + grid(["Row", "Definition"], definition_rows, [26, 80])
                    + "\n")

    sections.append(heading("Area", "-") + "\n" + textwrap.fill(
        "Area is reported and not specified. Each figure is the bounding box of the block's layout, as the "
        "block's own sign-off run reports it. The coils are not drawn.", 110) + "\n\n"
        + grid(["Block", "Area (um2)", "Run"], area_rows, [14, 10, 40]) + "\n")

    figures = output / "figures"
    sweeps = "``make datasheet-sweeps``"
    sections.append(heading("Characteristic curves", "-") + "\n" + textwrap.fill(
        f"The curves come from the extracted blocks, made by {sweeps} through "
        "the testbenches' own circuits, except where a caption names the model. In the last run of "
        f"signoff/annola.toml, {gain_worst} has the least in-band normal-mode gain and {s11_worst} the highest "
        "in-band normal-mode S11, so the RF curves are drawn there besides tt. The shaded band is 2.40 to "
        "2.48 GHz, and the dotted lines are the rows' limits.", 110) + "\n")
    sections.append(heading("Gain and input match", "^") + "\n" + figure_block(
        figures / "datasheet_gain_s11.png", output,
        f"Gain from half the source's open-circuit voltage to the mixer input (top) and S11 (bottom) against "
        f"frequency in normal mode (solid) and low-power mode (dashed), at tt, {gain_worst} and {s11_worst}, on the "
        f"extracted blocks ({sweeps}, doc/ac_sweep.csv). The triangle marks the peak of the normal-mode gain at tt, "
        "which the row gain_peak_normal holds within the band."))
    sections.append(heading("Noise figure", "^") + "\n" + figure_block(
        figures / "datasheet_noise.png", output,
        f"Noise figure against frequency with a 290 K source, in normal mode at tt, {gain_worst} and {s11_worst} "
        f"(solid) and in low-power mode at tt (dashed), on the extracted blocks ({sweeps}, doc/noise_sweep.csv)."))
    sections.append(heading("Linearity", "^") + "\n" + figure_block(
        figures / "datasheet_two_tone.png", output,
        "Two-tone output fundamental and third-order product against input power per tone in normal mode at "
        f"{sentence_list(two_tone_corners)}. The markers come from the extracted blocks"
        f"{f' of {two_tone_run}' if two_tone_run else ''} (``make two-tone``, doc/two_tone.csv), filled where the level is "
        "in the intercept fit, with the worse of the two IM3 products. The lines come from the real-number model "
        "(doc/model_two_tone.csv, gathered by make model-record from the model bench at each corner). The dotted vertical line marks the iip3_normal "
        "limit."))
    sections.append(heading("Mode switching", "^") + "\n" + figure_block(
        figures / "datasheet_mode_edges.png", output,
        "Core current through Ls at tt as low_power rises at 1 us and falls at 4 us, with 1 ns edges through "
        f"500 ohm, on the extracted blocks ({sweeps}, doc/mode_edges.csv)."))
    sections.append(heading("Start-up", "^") + "\n" + figure_block(
        figures / "datasheet_startup.png", output,
        f"Core current (top) and supply and pbias (bottom) through a 10 us supply ramp and 10 us of settling, at "
        f"tt and at {sentence_list(startups)}, the corners whose start-up ends farthest from the operating point "
        "in the startup testbench. Solid lines have the start-up leg working, dotted lines have it disabled, and "
        f"the dashed lines are the operating points. Extracted blocks ({sweeps}, doc/startup_ramp.csv)."))

    layouts = heading("Layout", "-")
    for block in [row[0] for row in area_rows]:
        layouts += "\n" + figure_block(
            ROOT / "doc/figures" / f"{block}_layout.png", output,
            f"Layout of {block}, drawn by scripts/layout_picture.py from the GDS that ``make layout`` builds.")
    sections.append(layouts)

    # the variant's section comes from its own run, so it is generated apart and included here
    sections.append(".. include:: datasheet_wideband.rst\n")
    return "\n".join(sections)


# the wideband variant's section

WIDEBAND_BAND_GHZ = (0.40, 0.96)
WIDEBAND_CONDITIONS = {
    "ac.gain_normal_db": "normal mode, least in band",
    "ac.gain_lowpower_db": "low-power mode, least in band",
    "ac.s11_normal_db": "normal mode, greatest in band",
    "ac.s11_lowpower_db": "low-power mode, greatest in band",
    "ac.gain_step_db": "normal less low-power gain, farthest from the window in band",
    "ac.input_cap_normal_pf": "input capacitance at 0.96 GHz, normal mode",
    "ac.input_cap_lowpower_pf": "input capacitance at 0.96 GHz, low-power mode",
    "noise.nf_normal_db": "normal mode, greatest in band, 290 K source",
    "model.iip3_normal_dbm": "normal mode at 0.915 GHz, on the model",
    "model.gain_error_db": "model against transistors at 0.403 and 0.915 GHz",
    "mode.settle_us": "core current within 5 % after either mode edge",
    "power.power_normal_mw": "supply power, normal mode",
    "power.power_lowpower_mw": "supply power, low-power mode",
    "stability.mu_out_min": f"mu from rf_in to rf_out, 0.01 to 10 GHz, both modes, {PORT_AT_RF_OUT}",
    "stability.phase_margin_deg": "feedback loop with rf_in open, both modes",
    "startup.start_error_pct": "core current after the supply ramp against its operating point",
    "function.gain_normal_db": "-40 dBm tone at 0.915 GHz after the supply ramp, normal mode",
}

WIDEBAND_FUNCTION = (
    "annola_wideband is the sub-GHz variant of ANNOLA for the body-area bands of 0.40 to 0.96 GHz, from the "
    "medical implant band at 402 to 405 MHz to the 950 to 958 MHz band. It has no coils. The core is a "
    "current-reuse resistive shunt-feedback stage: an nfet M1w and a pfet M3w share one bias current, M1w's gate "
    "driven from the input directly and M3w's through a MIM, each with a cascode, and the feedback resistor RF "
    "sets the input match. The reference (annola_bias) and the follower (annola_buffer) are those of ANNOLA, "
    "and a mirror of its own sets the core current in each mode. The pins and the two modes are ANNOLA's: "
    "low_power drops the core current to a little over half and shortens part of RF, so that the match holds as the gain "
    "steps down."
)

WIDEBAND_PORTS = [
    ("rf_in", "input", "RF input from the 50 ohm source, through the off-chip 100 pF DC block"),
    ("rf_out", "output", "follower output to the mixer input"),
    ("low_power", "input", "static CMOS pin, low for normal mode and high for low-power mode"),
    ("vdd", "supply", "supply, 1.62 to 1.98 V"),
    ("vss", "ground", "ground and substrate"),
]


def wideband_blocks():
    """The variant's block configurations, each with its rows' worst values and its block's area."""
    rows, layouts = [], []
    for path in sorted((ROOT / "signoff").glob(f"{WIDEBAND}_*.toml")):
        config = read_configuration(path)
        values, report = signoff_run(config)
        figures = report.get("figures", {})
        for cell in config["drawn"]:
            key = f"{cell}.area_um2"
            if key not in figures:
                raise InputError(f"build/signoff/{config['name']}/report.json has no figure {key}")
            layouts.append(cell)
            for spec in config["specs"]:
                if spec["name"] not in values:
                    raise InputError(f"build/signoff/{config['name']}/spec/values.csv has no row {spec['name']}")
                entries = values[spec["name"]]
                where, value = (max if "max" in spec else min)(entries, key=lambda entry: entry[1])
                limit = f"{spec['max']:g} max" if "max" in spec else f"{spec['min']:g} min"
                met = value <= spec["max"] if "max" in spec else value >= spec["min"]
                worst = f"{value:.4g} {spec.get('unit', '')} at {where}".replace("  ", " ")
                rows.append([cell, f"``signoff run {config['path']}``", spec["name"],
                             worst if met else f"{worst}, missed", limit, f"{figures[key]:.0f}"])
    if not rows:
        raise InputError(f"no configuration signoff/{WIDEBAND}_*.toml has a run")
    return rows, layouts


def wideband_configuration():
    path = need(f"signoff/{WIDEBAND}.toml", "the variant's configuration")
    config = tomllib.loads(path.read_text())
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell and cell["name"] in cells]
    return {"name": WIDEBAND, "path": relative(path), "specs": config.get("spec", []),
            "corners": config.get("corner", []), "cells": cells, "drawn": drawn,
            "benches": {bench["name"]: bench for bench in config.get("bench", [])}}


def run_netlists(folder, config):
    """Each bench's cells as the run simulated them, from its cells.spice files, by bench."""
    found = {}
    for bench in config["benches"]:
        files = sorted((folder / "spec" / bench).glob("*/cells.spice"))
        if not files:
            raise InputError(f"{relative(folder)}/spec/{bench} holds no cells.spice; run signoff run {config['path']}")
        extracted, listed_cells = set(), set()
        for path in files:
            for match in re.finditer(r"^\* (\w+)(, extracted by Magic)?$", path.read_text(), re.M):
                if match[1] in config["cells"]:
                    listed_cells.add(match[1])
                    if match[2]:
                        extracted.add(match[1])
        if listed_cells != set(config["cells"]):
            raise InputError(f"{relative(files[0])} lists {sorted(listed_cells)}, not the cells {config['cells']}")
        if extracted != set(config["drawn"]):
            raise InputError(f"bench {bench} ran {sorted(extracted) or 'no cell'} extracted, while "
                             f"{config['path']} gives layout keys to {sorted(config['drawn']) or 'no cell'}")
        found[bench] = sorted(extracted, key=config["cells"].index)
    return found


def netlist_source(config, extracted):
    if len(extracted) == len(config["cells"]):
        return "extracted"
    if not extracted:
        return "schematic"
    return f"schematic, {sentence_list(extracted)} extracted"


def wideband_results(config, values, netlists, open_items):
    table, notes = [], []
    for spec in config["specs"]:
        found = values.get(spec["name"], [])
        if found:
            spread = [value for _, value in found]
            nominal = [value for where, value in found if where == "tt"]
            typical = number(nominal[0]) if nominal else number(sum(spread) / len(spread)) if "samples" in spec else ""
            cells = [number(min(spread)), typical, number(max(spread))]
        else:
            cells = ["", "open", ""]
        key = f"{WIDEBAND}:spec:{spec['name']}"
        if key in open_items:
            notes.append((spec["name"], "open" if not found else "misses its limit", open_items[key]))
        elif not found:
            raise InputError(f"{spec['name']} has no value in the run and no entry {key} in {PENDING}")
        bench = spec["figure"].split(".")[0]
        source = netlist_source(config, netlists[bench])
        if bench == "model":
            source = f"model, fitted on the transistors ({source})"
        condition = WIDEBAND_CONDITIONS.get(spec["figure"]) or spec.get("about") or spec["name"]
        if "samples" in spec:
            condition += f", {spec['samples']} mismatch samples at tt"
        elif spec.get("corners") == ["tt"]:
            condition += ", tt only"
        if "at" in spec:
            condition += ", at the supply and temperature ends"
        table.append([spec["name"], condition, *cells, limit_text(spec), spec.get("unit", ""), source])
    return table, notes


def wideband_definitions(config):
    rows = []
    for spec in config["specs"]:
        about = spec.get("about")
        if not about:
            base = next((other for other in config["specs"] if other["figure"] == spec["figure"] and "samples" not in other), {})
            about = f"as {base['name']}" if base else spec["figure"]
            if "samples" in spec:
                about += f", over {spec['samples']} fixed-seed mismatch samples at tt"
        rows.append([spec["name"], about])
    return rows


def wideband_limit(config, name, key):
    return next(spec[key] for spec in config["specs"] if spec["name"] == name)





def sweep_netlist(rows, path):
    """The one netlist statement that every row of a sweep carries."""
    texts = {row["netlist"] for row in rows}
    if len(texts) != 1:
        raise InputError(f"{relative(path)} mixes netlists: {sorted(texts)}")
    return texts.pop()


def wideband_document(inputs, output, config, folder, run, table, notes, definition_rows, rf_corners, nf_corners, sweeps,
                      blocks):
    ac_netlist, noise_netlist, feedback_plot = sweeps
    supplies = [corner["vdd"] for corner in config["corners"]]
    temperatures = [corner["temp"] for corner in config["corners"]]
    drawn = config["drawn"]
    schematic = [cell for cell in config["cells"] if cell not in drawn]
    sections = [".. Generated by scripts/datasheet.py --variant annola_wideband; edit the generator, not this file.\n"
                + textwrap.fill("Inputs: " + ", ".join(inputs) + ".", 110, initial_indent="   ",
                                subsequent_indent="   ") + "\n"]
    sections.append(heading("annola_wideband datasheet", "="))
    sections.append(heading("Function", "-") + "\n" + textwrap.fill(WIDEBAND_FUNCTION, 110) + "\n")
    state = []
    if drawn:
        state.append(f"{sentence_list(drawn)} {'is' if len(drawn) == 1 else 'are'} drawn in Magic and simulated "
                     f"from {'its' if len(drawn) == 1 else 'their'} extraction")
    if schematic:
        state.append(f"{sentence_list(schematic)} {'is' if len(schematic) == 1 else 'are'} simulated as "
                     f"{'a schematic' if len(schematic) == 1 else 'schematics'}")
    sections.append(textwrap.fill("In the run below, " + "; ".join(state) + ". The DC block and the pad are "
                                  "lumped models.", 110) + "\n")
    sections.append(heading("Ports", "-") + "\n" + grid(["Port", "Direction", "Function"], WIDEBAND_PORTS,
                                                        [10, 10, 70]) + "\n")
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typical"), corner.get("cap", "typical")] for corner in config["corners"]]
    sections.append(heading("Operating conditions", "-") + "\n" + textwrap.fill(
        f"The supply is {min(supplies):g} to {max(supplies):g} V and the temperature {min(temperatures):g} to "
        f"{max(temperatures):g} C. The source is 50 ohm behind a 100 pF DC block, and the load is ANNOLA's mixer "
        "input model. The band is 0.40 to 0.96 GHz. Each row below is simulated at the five corners of the table "
        "unless its condition names fewer.", 110) + "\n\n"
        + grid(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"], corner_rows,
               [8, 8, 8, 12, 10, 10]) + "\n")
    sections.append(heading("Electrical characteristics", "-") + "\n" + textwrap.fill(
        f"The values come from ``signoff run {config['path']}``{f', in {run}' if run else ''}, read from "
        f"{relative(folder)}. Min and Max are taken over the corners, the supply and temperature points and the "
        "mismatch samples of the row's run, and Typ is the value at tt, or the mean of the samples for a "
        "mismatch row. The source column names the netlist that each row's bench simulated, as its cells.spice "
        "shows it. A row marked model is judged on the real-number model, whose a1 and a3 come from a "
        "single-tone sweep of that netlist at the same corner and carrier.", 110) + "\n\n"
        + grid(["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source"], table,
               [16, 36, 8, 8, 8, 10, 4, 30]) + "\n")
    if notes:
        sections.append(textwrap.fill(
            "These rows are open or miss their limit. The reasons are those given in signoff/pending.", 110)
            + "\n\n" + grid(["Row", "State", "Reason"], notes, [16, 16, 74]) + "\n")
    sections.append(heading("Row definitions", "^") + "\n" + grid(["Row", "Definition"], definition_rows, [20, 86])
                    + "\n")

    figures = output / "figures"
    sweeps_target = "``scripts/datasheet_sweeps.py --variant annola_wideband``"
    sections.append(heading("Characteristic curves", "-") + "\n" + textwrap.fill(
        f"The gain, S11 and NF curves are made by {sweeps_target} through the variant's testbench circuits. In the "
        f"run above, {rf_corners[1]} has the least in-band normal-mode gain and {rf_corners[2]} the highest in-band "
        "normal-mode S11, so the curves are drawn there besides tt. The shaded band is 0.40 to 0.96 GHz, and the "
        "dotted lines are the rows' limits.", 110) + "\n")
    sections.append(heading("Gain and input match", "^") + "\n" + figure_block(
        figures / "datasheet_wideband_gain_s11.png", output,
        "Gain from half the source's open-circuit voltage to the mixer input (top) and S11 (bottom) from 0.1 to "
        f"2 GHz in normal mode (solid) and low-power mode (dashed), at {sentence_list(rf_corners)}; "
        f"{ac_netlist} (doc/wideband_ac_sweep.csv)."))
    sections.append(heading("Noise figure", "^") + "\n" + figure_block(
        figures / "datasheet_wideband_noise.png", output,
        f"Noise figure over the band with a 290 K source, in normal mode at {sentence_list(nf_corners)} (solid) "
        f"and in low-power mode at tt (dashed); {noise_netlist} (doc/wideband_noise_sweep.csv)."))
    sections.append(heading("Feedback sweep", "^") + "\n" + figure_block(
        feedback_plot, output,
        "The sweep that chose M1w's share of the pair's width, from ``make feedback-sweep`` on the core's "
        "schematic (doc/feedback_sweep.csv): the open-loop stage's a2 over a1, the closed loop's two-tone IIP3 "
        "beside the shunt-feedback formula's, and NF, against the width ratio at each bias current and corner. "
        "The star marks the chosen ratio."))

    block_rows, layouts = blocks
    text = heading("Blocks and layout", "-") + "\n" + textwrap.fill(
        "Each drawn block of the variant has a configuration of its own, which judges one row with that block "
        f"alone extracted and checks its DRC and LVS{f', in {run}' if run else ''}. The worst value is taken over "
        "the five corners, and the area is the bounding box that the run reports.", 110) + "\n\n" + grid(
        ["Block", "Run", "Row", "Worst", "Limit", "Area (um2)"], block_rows, [22, 36, 12, 22, 8, 10]) + "\n"
    for cell in layouts:
        text += "\n" + figure_block(ROOT / "doc/figures" / f"{cell}_layout.png", output,
                                    f"Layout of {cell}, drawn by scripts/layout_picture.py from the GDS that "
                                    "``make layout`` builds.")
    sections.append(text)
    return "\n".join(sections)


def wideband_main(arguments, output):
    folder = Path(arguments.run_folder or f"build/signoff/{WIDEBAND}")
    folder = (folder if folder.is_absolute() else ROOT / folder).resolve()
    try:
        config = wideband_configuration()
        hint = f"run signoff run {config['path']}"
        path = need(folder / "spec/values.csv", hint)
        values = {}
        for row in read_csv(path, hint, ["row", "where", "value"]):
            if row["value"].strip():
                values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
        netlists = run_netlists(folder, config)
        table, notes = wideband_results(config, values, netlists, pending())
        definition_rows = wideband_definitions(config)
        flat = [{"row": row, "where": where, "value": value} for row, entries in values.items() for where, value in entries]
        gain_worst, s11_worst = worst_corners(flat)
        rf_corners = ["tt", gain_worst, s11_worst]
        nf_corners = noise_corners(flat, rf_corners)

        sweeps_hint = "run scripts/datasheet_sweeps.py --variant annola_wideband"
        ac = numbers(read_csv(arguments.ac, sweeps_hint,
                              ["corner", "mode", "frequency_ghz", "gain_db", "s11_db", "netlist"]),
                     arguments.ac, "frequency_ghz", "gain_db", "s11_db")
        noise = numbers(read_csv(arguments.noise, sweeps_hint, ["corner", "mode", "frequency_ghz", "nf_db", "netlist"]),
                        arguments.noise, "frequency_ghz", "nf_db")
        for source, rows, wanted in ((arguments.ac, ac, {(corner, mode) for corner in rf_corners
                                                         for mode in ("normal", "lowpower")}),
                                     (arguments.noise, noise, {(corner, "normal") for corner in nf_corners}
                                      | {("tt", "lowpower")})):
            found = {(row["corner"], row["mode"]) for row in rows}
            if found != wanted:
                raise InputError(f"{source} holds {sorted(found)}, not the corners of the run {sorted(wanted)}; "
                                 f"{sweeps_hint}")
        netlist = simulate.netlist_text(config["cells"], config["drawn"])
        for source, rows in ((arguments.ac, ac), (arguments.noise, noise)):
            if sweep_netlist(rows, source) != netlist:
                raise InputError(f"{source} was simulated on {sweep_netlist(rows, source)}, not on {netlist}; "
                                 f"{sweeps_hint}")
        feedback_plot = need(arguments.feedback_plot, "run make feedback-sweep")
        blocks = wideband_blocks()
    except InputError as error:
        sys.exit(f"datasheet: {error}")

    inputs = [config["path"], PENDING, relative(path),
              *(relative(next((folder / "spec" / bench).glob("*/cells.spice"))) for bench in config["benches"]),
              relative(need(arguments.ac, "")), relative(need(arguments.noise, "")), relative(feedback_plot)]
    figures = output / "figures"
    figures.mkdir(parents=True, exist_ok=True)
    limits = [(name, wideband_limit(config, name, key), f"{name} {key}") for name, key in
              (("gain_normal", "min"), ("gain_lowpower", "min"), ("s11_normal", "max"), ("s11_lowpower", "max"))]
    plot_ac(ac, rf_corners, limits, figures / "datasheet_wideband_gain_s11.png", WIDEBAND_BAND_GHZ, legend="lower left")
    plot_noise(noise, nf_corners, wideband_limit(config, "nf_normal", "max"), figures / "datasheet_wideband_noise.png",
               WIDEBAND_BAND_GHZ)
    text = wideband_document(inputs, output, config, folder, arguments.run, table, notes, definition_rows, rf_corners,
                             nf_corners,
                             (sweep_netlist(ac, arguments.ac), sweep_netlist(noise, arguments.noise), feedback_plot),
                             blocks)
    (output / "datasheet_wideband.rst").write_text(text)
    print(f"wrote {relative(output / 'datasheet_wideband.rst')} and two figures in {relative(figures)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="doc", help="folder for datasheet.rst and figures/")
    parser.add_argument("--ac", help="doc/ac_sweep.csv, or doc/wideband_ac_sweep.csv for the variant")
    parser.add_argument("--noise", help="doc/noise_sweep.csv, or doc/wideband_noise_sweep.csv for the variant")
    parser.add_argument("--mode-edges", default="doc/mode_edges.csv")
    parser.add_argument("--startup", default="doc/startup_ramp.csv")
    parser.add_argument("--two-tone", default="doc/two_tone.csv")
    parser.add_argument("--model-two-tone", default="doc/model_two_tone.csv")
    parser.add_argument("--run", help="the sign-off run that build/signoff holds, as the datasheet names it")
    parser.add_argument("--two-tone-run", help="the design that doc/two_tone.csv was simulated on, where it is not the present one")
    parser.add_argument("--variant", default="annola", choices=["annola", WIDEBAND],
                        help="annola_wideband writes the variant's own section, datasheet_wideband.rst")
    parser.add_argument("--run-folder", help="the variant's sign-off run folder, build/signoff/annola_wideband unless given")
    parser.add_argument("--feedback-plot", default="doc/figures/feedback_sweep.png")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output = (output if output.is_absolute() else ROOT / output).resolve()
    prefix = "wideband_" if arguments.variant == WIDEBAND else ""
    arguments.ac = arguments.ac or f"doc/{prefix}ac_sweep.csv"
    arguments.noise = arguments.noise or f"doc/{prefix}noise_sweep.csv"
    if arguments.variant == WIDEBAND:
        wideband_main(arguments, output)
        return

    # every input before anything is written
    try:
        configs = configurations()
        runs = {config["name"]: signoff_run(config) for config in configs}
        open_items = pending()
        table, notes = results(configs, runs, open_items)
        definition_rows = definitions(configs)
        area_rows = areas(configs, runs)

        values = [{"row": row, "where": where, "value": value}
                  for row, entries in runs["annola"][0].items() for where, value in entries]
        gain_worst, s11_worst = worst_corners(values)
        startups = hardest_startups(values)
        rf_corners = ["tt", gain_worst, s11_worst]

        sweeps_hint = "run make datasheet-sweeps"
        ac = numbers(read_csv(arguments.ac, sweeps_hint, ["corner", "mode", "frequency_ghz", "gain_db", "s11_db"]),
                     arguments.ac, "frequency_ghz", "gain_db", "s11_db")
        noise = numbers(read_csv(arguments.noise, sweeps_hint, ["corner", "mode", "frequency_ghz", "nf_db"]),
                        arguments.noise, "frequency_ghz", "nf_db")
        mode = numbers(read_csv(arguments.mode_edges, sweeps_hint, ["corner", "time_us", "low_power_v", "core_ma"]),
                       arguments.mode_edges, "time_us", "low_power_v", "core_ma")
        startup = numbers(read_csv(arguments.startup, sweeps_hint,
                                   ["corner", "start_leg", "time_us", "supply_v", "pbias_v", "core_ma",
                                    "reference_ma"]),
                          arguments.startup, "time_us", "supply_v", "pbias_v", "core_ma", "reference_ma")
        for path, rows, wanted in ((arguments.ac, ac, {(corner, mode) for corner in rf_corners
                                                       for mode in ("normal", "lowpower")}),
                                   (arguments.noise, noise, {(corner, "normal") for corner in rf_corners}
                                    | {("tt", "lowpower")})):
            found = {(row["corner"], row["mode"]) for row in rows}
            if found != wanted:
                raise InputError(f"{path} holds {sorted(found)}, not the corners of the last sign-off run "
                                 f"{sorted(wanted)}; {sweeps_hint}")
        if {(row["corner"], row["start_leg"]) for row in startup} != {(corner, leg) for corner in ["tt", *startups]
                                                                      for leg in ("on", "off")}:
            raise InputError(f"{arguments.startup} does not hold tt, {', '.join(startups)} with the leg on and off; "
                             f"{sweeps_hint}")
        if {row["corner"] for row in mode} != {"tt"}:
            raise InputError(f"{arguments.mode_edges} does not hold tt alone; {sweeps_hint}")

        two_tone_hint = "run make two-tone"
        two_tone = numbers(read_csv(arguments.two_tone, two_tone_hint,
                                    ["corner", "spacing_mhz", "input_dbm", "fundamental_dbm", "im3_low_dbm",
                                     "im3_high_dbm", "im3_slope", "iip3_level_dbm", "in_fit", "core_current_ma"]),
                           arguments.two_tone, "spacing_mhz", "input_dbm", "fundamental_dbm", "im3_low_dbm",
                           "im3_high_dbm")
        for row in two_tone:
            row["in_fit"] = flag(row["in_fit"], arguments.two_tone)
            if row["in_fit"]:
                numbers([row], arguments.two_tone, "iip3_level_dbm")
        model_hint = "the model bench writes it"
        model = numbers(read_csv(arguments.model_two_tone, model_hint,
                                 ["corner", "mode", "input_dbm", "fundamental_dbm", "im3_dbm"]),
                        arguments.model_two_tone, "input_dbm", "fundamental_dbm", "im3_dbm")
        for corner in {row["corner"] for row in two_tone}:
            if not any(row["corner"] == corner and row["mode"] == "normal" for row in model):
                raise InputError(f"{arguments.model_two_tone} has no normal-mode record at {corner}")

        layouts = [need(ROOT / "doc/figures" / f"{row[0]}_layout.png", "run scripts/layout_picture.py on its GDS")
                   for row in area_rows]
    except InputError as error:
        sys.exit(f"datasheet: {error}")

    inputs = [*(config["path"] for config in configs), *(config["include"] for config in configs if config["include"]),
              PENDING,
              *(f"build/signoff/{config['name']}/spec/values.csv" for config in configs),
              *(f"build/signoff/{config['name']}/report.json" for config in configs if config["name"] != "annola"),
              *(relative(need(path, "")) for path in (arguments.ac, arguments.noise, arguments.mode_edges,
                                                      arguments.startup, arguments.two_tone,
                                                      arguments.model_two_tone)),
              *(relative(path) for path in layouts)]

    figures = output / "figures"
    figures.mkdir(parents=True, exist_ok=True)
    limits = [("gain_normal", spec_of(configs, "gain_normal")["min"], "gain_normal min"),
              ("gain_lowpower", spec_of(configs, "gain_lowpower")["min"], "gain_lowpower min"),
              ("s11_normal", spec_of(configs, "s11_normal")["max"], "s11_normal max"),
              ("s11_lowpower", spec_of(configs, "s11_lowpower")["max"], "s11_lowpower max (stretch)")]
    plot_ac(ac, rf_corners, limits, figures / "datasheet_gain_s11.png", peak=True)
    plot_noise(noise, rf_corners, spec_of(configs, "nf_normal")["max"], figures / "datasheet_noise.png")
    plot_two_tone(two_tone, model, configs, figures / "datasheet_two_tone.png")
    plot_mode(mode, figures / "datasheet_mode_edges.png")
    plot_startup(startup, figures / "datasheet_startup.png")
    text = document(inputs, output, table, notes, definition_rows, area_rows, configs,
                    (gain_worst, s11_worst, startups), list(dict.fromkeys(row["corner"] for row in two_tone)),
                    arguments.run, arguments.two_tone_run)
    (output / "datasheet.rst").write_text(text)
    print(f"wrote {relative(output / 'datasheet.rst')} and five figures in {relative(figures)}")


if __name__ == "__main__":
    main()
