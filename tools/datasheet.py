#!/usr/bin/env python3
"""Datasheet plots of pohsi, drawn from the run folders of `signoff sim`."""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100

# bench/step.sp: a step of I0 at 1 ms, back to zero at 15 ms
STEP_EDGE_S = 1e-3
STEP_BACK_S = 15e-3
I0_NA = 0.5

# scales of the start-up plot start five ramp times in
STARTUP_SCALE_MS = 0.5

# the outputs read 1 V per nA
NA_PER_VOLT = 1.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNER_LINE = re.compile(r"^\*\s*run at\s+(.+?)\s*$")
EXTRACTED_LINE = re.compile(r"^\*\s*(\S+), extracted\b")
MI_FOLDER = re.compile(r"_mi_([0-9.eE+-]+)$")


class DatasheetError(Exception):
    pass


# run folders

class Run:
    """One run folder of `signoff sim`: its data file, printed figures, corner and netlists."""

    def __init__(self, folder, data_name):
        self.folder = folder.rstrip("/")
        if not os.path.isdir(self.folder):
            raise DatasheetError(f"no run folder {self.folder}")
        self.names, self.rows = read_columns(os.path.join(self.folder, data_name))
        self.figures = read_figures(self.folder)
        self.corner = read_corner(self.folder)
        self.source = read_source(self.folder)

    def column(self, name):
        if self.names.count(name) != 1:
            raise DatasheetError(f"{self.folder}: no single column {name} (have {' '.join(self.names)})")
        return self.rows[:, self.names.index(name)]

    def complex_column(self, name):
        """ngspice writes a complex vector as two columns of one name, real then imaginary."""
        places = [i for i, each in enumerate(self.names) if each == name]
        if len(places) != 2 or places[1] != places[0] + 1:
            raise DatasheetError(f"{self.folder}: {name} is not a complex column pair")
        return self.rows[:, places[0]] + 1j * self.rows[:, places[1]]

    def figure(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{self.folder}: the run printed no {name}")
        return self.figures[name]


def read_columns(path):
    """Names and rows of a file written by wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path} has a line that is not numbers")
    except TypeError:
        raise DatasheetError(f"{path} has rows of unequal length")
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DatasheetError(f"{path} has {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DatasheetError(f"{path} has a first column that does not rise")
    return names, rows


def read_figures(folder):
    """Every `name = number` line that ngspice (run.log, or command.log of a command bench) and the
    bench's post step (post.log) print."""
    figures = {}
    first = "command.log" if os.path.exists(os.path.join(folder, "command.log")) else "run.log"
    for log in (first, "post.log"):
        path = os.path.join(folder, log)
        if log == "post.log" and not os.path.exists(path):
            continue
        if not os.path.exists(path):
            raise DatasheetError(f"{folder} holds no {log}")
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if math.isfinite(value):
                    figures[match.group(1)] = value
    return figures


def read_corner(folder):
    """The corner as signoff names it, e.g. `tt, 1.8 V, 27 C`: from the deck's first line, or for a
    command bench from its header's title, supply and temperature."""
    if not os.path.exists(os.path.join(folder, "run.sp")) and os.path.exists(os.path.join(folder, "header.spice")):
        return header_corner(os.path.join(folder, "header.spice"))
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    match = CORNER_LINE.match(first)
    if not match:
        raise DatasheetError(f"{path} does not begin with its corner")
    return match.group(1)


def header_corner(path):
    with open(path) as handle:
        text = handle.read()
    title = re.match(r"^\*\s*(\S+)", text)
    supply = re.findall(r"^\.param vdd=(\S+)\s*$", text, re.M)
    temperature = re.findall(r"^\.temp (\S+)\s*$", text, re.M)
    if not title or len(supply) != 1 or len(temperature) != 1:
        raise DatasheetError(f"{path} does not name its corner, supply and temperature")
    try:
        return f"{title.group(1)}, {float(supply[0]):g} V, {float(temperature[0]):g} C"
    except ValueError:
        raise DatasheetError(f"{path} has a supply or temperature that is not a number") from None


def read_source(folder):
    """Which netlists the run simulated, from the labels signoff writes into cells.spice."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            extracted = sorted({m.group(1) for m in map(EXTRACTED_LINE.match, handle) if m})
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not extracted:
        return "schematic netlists"
    if extracted == ["pohsi_integrator"]:
        return "schematic netlists, drawn integrator extracted"
    return "schematic netlists, " + ", ".join(extracted) + " extracted"


def common_source(runs):
    sources = {run.source for run in runs}
    if len(sources) != 1:
        raise DatasheetError("the runs simulated different netlists: " + "; ".join(sorted(sources)))
    return sources.pop()


def modulation_index(folder):
    match = MI_FOLDER.search(folder.rstrip("/"))
    if not match:
        raise DatasheetError(f"{folder} does not name its modulation index (..._mi_M)")
    try:
        return float(match.group(1))
    except ValueError:
        raise DatasheetError(f"{folder} has a modulation index that is not a number")


def read_model_thd(path):
    """Two columns, m and thd_pct; lines starting with # are comments."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2 or any(len(line) != 2 for line in lines):
        raise DatasheetError(f"{path} needs two or more lines of two columns, m and thd_pct")
    try:
        rows = np.array([[float(x) for x in line] for line in lines])
    except ValueError:
        raise DatasheetError(f"{path} has a line that is not numbers")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 0] <= 0) or np.any(rows[:, 1] < 0):
        raise DatasheetError(f"{path} needs positive m and a THD of zero or more")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DatasheetError(f"{path} has an m column that does not rise")
    return rows[:, 0], rows[:, 1]


# figures of the response

def magnitude_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise DatasheetError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)


def group_delay(frequency, response):
    """-d(phase)/d(omega) of the unwrapped phase, in seconds."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise DatasheetError("group delay needs three or more points of frequency and response")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError("group delay needs positive, rising frequencies")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * math.pi * frequency)


# drawing

def new_figure(title, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35", ha="left", va="bottom")
    axes.grid(True, which="both", linewidth=0.4, color="0.85")
    return figure, axes


def save(figure, folder, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def corner_name(run):
    return MI_FOLDER.sub("", os.path.basename(run.folder))


def corner_label(run):
    """`slow (ss, 1.62 V, 0 °C, cap high)`: the run folder's corner, then the deck's own line.

    The IP has no resistor, so the kit's resistor corner is left out.
    """
    parts = [part.strip() for part in run.corner.split(",")]
    parts = [part.replace(" C", " \u00b0C") for part in parts if not part.startswith("res ")]
    if parts[0] == corner_name(run):
        parts = parts[1:]
    return f"{corner_name(run)} ({', '.join(parts)})"


def names(runs):
    listed = [corner_name(run) for run in runs]
    return listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]


def draw_ac(runs, folder):
    source = f"Transistors: {common_source(runs)}. Corners {names(runs)}."
    responses = [(run, run.column("frequency"), run.complex_column("response")) for run in runs]
    paths = []

    figure, axes = new_figure("Magnitude response", source)
    lowest = 0.0
    for run, frequency, response in responses:
        gain = magnitude_db(response)
        lowest = min(lowest, float(np.min(gain)))
        axes.semilogx(frequency, gain,
                      label=f"{corner_label(run)}: f3dB {run.figure('f3db_hz'):.1f} Hz")
    axes.axhline(-3, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlim(1, 1e4)
    axes.set_ylim(20 * math.floor(lowest / 20), 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output over input current (dB)")
    axes.legend(fontsize=8, loc="lower left")
    paths.append(save(figure, folder, "ac_magnitude.png"))

    figure, axes = new_figure("Group delay", source)
    for run, frequency, response in responses:
        axes.semilogx(frequency, 1e3 * group_delay(frequency, response), label=corner_label(run))
    axes.set_xlim(1, 1e4)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Group delay (ms)")
    axes.legend(fontsize=8, loc="lower left")
    paths.append(save(figure, folder, "ac_group_delay.png"))
    return paths


def overlay_thd(axes, modulation, thd, label, annotate=False):
    """Adds one THD curve against modulation index to the THD plot."""
    modulation = np.asarray(modulation, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if modulation.shape != thd.shape or modulation.size == 0:
        raise DatasheetError(f"{label}: m and THD differ in length or are empty")
    axes.plot(modulation, thd, marker="o", markersize=4, label=label)
    if not annotate:
        return
    for m, value in zip(modulation, thd):
        axes.annotate(f"{value:.2f}", (m, value), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7)


def thd_points(runs):
    """Modulation index and THD of each run, in rising m."""
    points = sorted(((modulation_index(run.folder), run.figure("thd_pct")) for run in runs),
                    key=lambda point: point[0])
    modulation = np.array([point[0] for point in points])
    if np.any(np.diff(modulation) == 0):
        raise DatasheetError("two THD runs share one modulation index")
    return modulation, np.array([point[1] for point in points])


def draw_thd(runs, folder, model=None):
    modulation, thd = thd_points(runs)
    corners = {run.corner for run in runs}
    if len(corners) != 1:
        raise DatasheetError("the THD runs are at different corners: " + "; ".join(sorted(corners)))

    source = f"Transistors: {common_source(runs)}, {corner_label(runs[0])}."
    if model is not None:
        source += " Model: model/pohsi_model.py."
    figure, axes = new_figure("THD of a 10 Hz tone", source)
    overlay_thd(axes, modulation, thd, f"transistors, {corner_label(runs[0])}", annotate=True)
    if model is not None:
        overlay_thd(axes, model[0], model[1], "model")
    axes.axhline(2, color="0.5", linewidth=0.8, linestyle="--", label="2% limit")
    axes.set_xscale("log")
    top = max(modulation.max(), model[0].max()) if model is not None else modulation.max()
    axes.set_xlim(7, 1.4 * top)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Modulation index m (peak input over I0)")
    axes.set_ylabel("THD (%)")
    axes.legend(fontsize=8)
    return [save(figure, folder, "thd.png")]


def draw_noise(run, folder):
    frequency = run.column("frequency")
    density = run.column("inoise_spectrum")
    total = run.figure("in_rms_pa")
    source = f"Transistors: {run.source}, {corner_label(run)}. From .noise."
    figure, axes = new_figure("Input-referred noise current density", source)
    axes.semilogx(frequency, 1e12 * density,
                  label=f"{corner_label(run)}: {total:.2f} pA rms over 1 to 150 Hz")
    axes.set_xlim(1, 150)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (pA/\u221aHz)")
    axes.legend(fontsize=8)
    return [save(figure, folder, "noise.png")]


def draw_step(run, folder):
    time = run.column("time")
    output = NA_PER_VOLT * run.column("out")
    shown = time <= STEP_BACK_S
    if np.count_nonzero(time > STEP_EDGE_S) < 2 or time[-1] < STEP_BACK_S:
        raise DatasheetError(f"{run.folder}: the run does not cover the I0 step")
    source = f"Transistors: {run.source}, {corner_label(run)}."
    figure, axes = new_figure("Response to an input step of I0", source)
    edge = [0, STEP_EDGE_S * 1e3, STEP_EDGE_S * 1e3, STEP_BACK_S * 1e3]
    axes.plot(edge, [0, 0, I0_NA, I0_NA], color="0.6", linewidth=0.8, label="input, 0.5 nA step")
    axes.plot(1e3 * time[shown], output[shown],
              label=f"output, {corner_label(run)}: overshoot {run.figure('overshoot_pct'):.2f}%")
    axes.set_xlim(0, STEP_BACK_S * 1e3)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Current (nA)")
    axes.legend(fontsize=8, loc="lower right")
    return [save(figure, folder, "step.png")]


def draw_startup(run, folder):
    time = 1e3 * run.column("time")
    output = NA_PER_VOLT * run.column("out")
    supply = 1e9 * np.abs(run.column("supply"))
    settled = run.figure("settle_ms")
    source = f"Transistors: {run.source}, {corner_label(run)}. Supply ramped from 0 in 100 us."

    # the ramp itself draws microamps, so the scales follow what comes after it
    after = time > STARTUP_SCALE_MS
    if np.count_nonzero(after) < 2:
        raise DatasheetError(f"{run.folder}: the run ends within the supply ramp")
    final = float(np.median(supply[time > time[-1] / 2]))
    low, high = float(np.min(output[after])), float(np.max(output[after]))
    margin = 0.1 * max(high - low, 0.05)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    top.set_title("Start-up after the supply ramp", fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35", ha="left", va="bottom")
    top.plot(time, supply, label=f"supply current, all bias branches, {corner_name(run)}")
    top.set_ylim(0, 3 * final)
    bottom.plot(time, output, color="C1", label=f"output current, {corner_name(run)}")
    bottom.set_ylim(low - margin, high + margin)
    for axes in (top, bottom):
        axes.axvline(settled, color="0.5", linewidth=0.8, linestyle="--")
        axes.grid(True, which="both", linewidth=0.4, color="0.85")
        axes.set_ylabel("Current (nA)")
    top.legend(fontsize=8, loc="upper right")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.set_xlabel(f"Time (ms), settled within 5% at {settled:.1f} ms (dashed)")
    bottom.set_xlim(0, time[-1])
    return [save(figure, folder, "startup.png")]


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--ac", nargs="+", required=True, help="ac run folders, one a corner")
    parser.add_argument("--thd", nargs="+", required=True, help="thd run folders, one an m (..._mi_M)")
    parser.add_argument("--noise", required=True, help="noise run folder")
    parser.add_argument("--step", required=True, help="step run folder")
    parser.add_argument("--startup", required=True, help="startup run folder")
    parser.add_argument("--model-thd", help="the model's THD: two columns, m and thd_pct")
    args = parser.parse_args(argv)

    try:
        # read everything first
        ac = [Run(folder, "ac.txt") for folder in args.ac]
        thd = [Run(folder, "thd.txt") for folder in args.thd]
        noise = Run(args.noise, "noise.txt")
        step = Run(args.step, "step.txt")
        startup = Run(args.startup, "startup.txt")
        model = None
        if args.model_thd:
            model = (*read_model_thd(args.model_thd), args.model_thd)

        # draw aside and move in only when every plot is drawn
        os.makedirs(args.out, exist_ok=True)
        staging = tempfile.mkdtemp(dir=args.out)
        try:
            drawn = draw_ac(ac, staging)
            drawn += draw_thd(thd, staging, model)
            drawn += draw_noise(noise, staging)
            drawn += draw_step(step, staging)
            drawn += draw_startup(startup, staging)
            paths = []
            for path in drawn:
                paths.append(os.path.join(args.out, os.path.basename(path)))
                os.replace(path, paths[-1])
        finally:
            shutil.rmtree(staging)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for path in paths:
        print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
