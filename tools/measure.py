#!/usr/bin/env python3
"""Transient figures of the pohsi benches, read from ngspice wrdata files."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames set."""
    if not os.path.isabs(path) and not os.path.exists(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers")
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has a time column that runs backwards")
    return {name: rows[:, i] for i, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (have {', '.join(data)})")
    return data[name]


# window and resampling

def window(time, value, start, stop, points=None):
    """Uniform samples over [start, stop), the end point left out so that whole periods tile."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start} to {stop} s lies outside the run (0 to {time[-1]} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 16:
        raise MeasureError(f"only {inside} time points in the window {start} to {stop} s")
    if points is None:
        points = max(4096, 4 * inside)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop):
    """Peak amplitude of one frequency over a window of whole periods."""
    periods = (stop - start) * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{frequency} Hz does not fit a whole number of periods in {stop - start} s")
    grid, samples = window(time, value, start, stop)
    phase = 2 * math.pi * frequency * (grid - start)
    real = 2 * np.mean(samples * np.cos(phase))
    imag = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(real, imag)


def thd_pct(time, value, fundamental, start, stop, harmonics=range(2, 10)):
    base = tone(time, value, fundamental, start, stop)
    if base <= 0:
        raise MeasureError("the fundamental is absent")
    power = sum(tone(time, value, k * fundamental, start, stop) ** 2 for k in harmonics)
    return 100 * math.sqrt(power) / base


def residue_pct(time, value, fundamental, start, stop, harmonics=9):
    """What is left after the mean and harmonics 1 to `harmonics`, as rms over the fundamental's rms.

    Ringing at kilohertz on the peaks of a 10 Hz tone lies above the harmonics that THD counts, so it
    shows up here instead.
    """
    periods = (stop - start) * fundamental
    if periods < 0.999 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{fundamental} Hz does not fit a whole number of periods in {stop - start} s")
    grid, samples = window(time, value, start, stop)
    fit = np.full_like(samples, np.mean(samples))
    base = 0.0
    for k in range(1, harmonics + 1):
        phase = 2 * math.pi * k * fundamental * (grid - start)
        real = 2 * np.mean(samples * np.cos(phase))
        imag = 2 * np.mean(samples * np.sin(phase))
        fit += real * np.cos(phase) + imag * np.sin(phase)
        if k == 1:
            base = math.hypot(real, imag)
    if base <= 0:
        raise MeasureError("the fundamental is absent")
    return 100 * float(np.sqrt(np.mean((samples - fit) ** 2))) / (base / math.sqrt(2))


def rejection_db(time, value, passed, rejected, start, stop):
    high = tone(time, value, rejected, start, stop)
    low = tone(time, value, passed, start, stop)
    if high <= 0 or low <= 0:
        raise MeasureError("a tone is absent")
    return 20 * math.log10(low / high)


def overshoot_pct(time, value, before, after, end):
    """Overshoot of a step in either direction, in percent of the step.

    before: (start, stop) of the settled level ahead of the step; after: the time
    the step starts; end: (start, stop) of the settled level after it.
    """
    initial = np.mean(window(time, value, *before)[1])
    final = np.mean(window(time, value, *end)[1])
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not step")
    _, response = window(time, value, after, end[1])
    peak = np.max(response) if step > 0 else np.min(response)
    return max(0.0, 100 * (peak - final) / step)


def step_gain(time, value, before, end, size):
    """Settled change of the output over the input step `size`, both in the signal's unit."""
    if size == 0:
        raise MeasureError("the input step is zero")
    initial = np.mean(window(time, value, *before)[1])
    final = np.mean(window(time, value, *end)[1])
    return float((final - initial) / size)


def excursion(time, value, before, start, stop):
    """Largest distance from the mean over the window `before`, within [start, stop]."""
    reference = np.mean(window(time, value, *before)[1])
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples in the excursion window")
    return float(np.max(np.abs(value[mask] - reference)))


def settle_time(time, value, target, band):
    """Start of the last stretch that stays within target +- band to the run's end.

    Returns None where the run ends outside the band.
    """
    outside = np.abs(value - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def toggle_response(time, value, edges, span, band):
    """Worst excursion from the level before any edge, and worst settling time after one.

    The level before an edge is the mean of the tenth of a span ahead of it. After the edge the
    signal must end within band of its mean over the last tenth of the span; the settling time is
    the start of the last stretch within that band, counted from the edge. An edge whose span runs
    past the data fails.
    """
    moved, settled = 0.0, 0.0
    for edge in edges:
        if edge - 0.1 * span < time[0] or edge + span > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the toggle at {edge:g} s and its span lie outside the run")
        before = float(np.mean(window(time, value, edge - 0.1 * span, edge)[1]))
        after_time, after = window(time, value, edge, edge + span)
        moved = max(moved, float(np.max(np.abs(after - before))))
        final = float(np.mean(window(time, value, edge + 0.9 * span, edge + span)[1]))
        start = settle_time(after_time, after, final, band)
        if start is None:
            raise MeasureError(f"the output ends outside its band after the toggle at {edge:g} s")
        settled = max(settled, start - edge)
    return moved, settled


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="figure", required=True)

    thd = sub.add_parser("thd")
    thd.add_argument("file")
    thd.add_argument("--signal", required=True)
    thd.add_argument("--f0", type=float, required=True)
    thd.add_argument("--start", type=float, required=True)
    thd.add_argument("--stop", type=float, required=True)

    rejection = sub.add_parser("rejection")
    rejection.add_argument("file")
    rejection.add_argument("--signal", required=True)
    rejection.add_argument("--passed", type=float, required=True)
    rejection.add_argument("--rejected", type=float, required=True)
    rejection.add_argument("--start", type=float, required=True)
    rejection.add_argument("--stop", type=float, required=True)

    step = sub.add_parser("step")
    step.add_argument("file")
    step.add_argument("--signal", required=True)
    step.add_argument("--reference", required=True)
    step.add_argument("--edge", type=float, required=True)
    step.add_argument("--settled", type=float, nargs=2, required=True)
    step.add_argument("--size", type=float, required=True, help="input step, in the signal's unit")
    step.add_argument("--large-edge", type=float, required=True)
    step.add_argument("--large-stop", type=float, required=True)

    startup = sub.add_parser("startup")
    startup.add_argument("file")
    startup.add_argument("--bands", required=True, help="file of 'name band' lines, one a probe")
    startup.add_argument("--final", type=float, nargs=2, required=True,
                         help="window at the end of the run whose mean is each probe's final value")
    startup.add_argument("--supply", required=True)
    startup.add_argument("--least-supply", type=float, required=True,
                         help="smallest final supply current of a circuit that has started, in A")
    startup.add_argument("--vdd", type=float, required=True)
    startup.add_argument("--i0", type=float, required=True)
    startup.add_argument("--offset", help="probe whose final value is printed as offset_na")
    startup.add_argument("--from", dest="origin", type=float, default=0.0,
                         help="time the start is counted from, such as an EN edge; earlier samples are left out")

    toggle = sub.add_parser("toggle")
    toggle.add_argument("file")
    toggle.add_argument("--signal", required=True)
    toggle.add_argument("--edges", type=float, nargs="+", required=True, help="times of the toggles")
    toggle.add_argument("--span", type=float, required=True, help="time from each edge to the next")
    toggle.add_argument("--unit", type=float, required=True, help="I0 in the signal's unit")
    toggle.add_argument("--band", type=float, required=True, help="settling band, in the signal's unit")

    args = parser.parse_args(argv)
    try:
        data = read_wrdata(args.file)
        time = next(iter(data.values()))
        if args.figure == "thd":
            signal = column(data, args.signal)
            print(f"thd_pct = {thd_pct(time, signal, args.f0, args.start, args.stop):.6g}")
            print(f"residue_pct = {residue_pct(time, signal, args.f0, args.start, args.stop):.6g}")
        elif args.figure == "rejection":
            value = rejection_db(time, column(data, args.signal), args.passed, args.rejected,
                                 args.start, args.stop)
            print(f"rejection_db = {value:.6g}")
        elif args.figure == "step":
            signal = column(data, args.signal)
            before = (args.edge * 0.5, args.edge)
            end = tuple(args.settled)
            print(f"overshoot_pct = {overshoot_pct(time, signal, before, args.edge, end):.6g}")
            print(f"step_gain = {step_gain(time, signal, before, end, args.size):.6g}")
            reference = column(data, args.reference)
            swing = excursion(time, reference, (args.large_edge * 0.9, args.large_edge),
                              args.large_edge, args.large_stop)
            print(f"vref_excursion_mv = {1e3 * swing:.6g}")
        elif args.figure == "startup":
            if args.origin > 0:
                kept = time >= args.origin
                if np.count_nonzero(kept) < 2:
                    raise MeasureError(f"no samples after {args.origin:g} s")
                data = {name: values[kept] for name, values in data.items()}
                time = next(iter(data.values()))
            print_startup(data, time, args)
        elif args.figure == "toggle":
            signal = column(data, args.signal)
            moved, settled = toggle_response(time, signal, args.edges, args.span, args.band)
            print(f"toggle_excursion_i0 = {moved / args.unit:.6g}")
            print(f"toggle_settle_ms = {1e3 * settled:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


def read_bands(path):
    if not os.path.isabs(path) and not os.path.exists(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    bands = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 2:
                    raise MeasureError(f"{path} line {number} is not 'name band'")
                try:
                    band = float(fields[1])
                except ValueError:
                    raise MeasureError(f"{path} line {number} has a band that is not a number")
                if not band > 0:
                    raise MeasureError(f"{path} line {number} has a band that is not positive")
                bands.append((fields[0], band))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not bands:
        raise MeasureError(f"{path} names no probe")
    return bands


def final_value(time, value, start, stop, band):
    """Mean over the final window, or None where the probe still drifts there.

    A probe whose two halves of the window differ by more than a tenth of its band has not been
    held long enough for its end to count as its final value.
    """
    middle = 0.5 * (start + stop)
    first = np.mean(window(time, value, start, middle)[1])
    second = np.mean(window(time, value, middle, stop)[1])
    if abs(second - first) > 0.1 * band:
        return None
    return float(np.mean(window(time, value, start, stop)[1]))


def print_startup(data, time, args):
    # a circuit that never started sits still too, so its supply current must show it running
    _, supply = window(time, column(data, args.supply), *args.final)
    drawn = abs(float(np.mean(supply)))
    started = drawn >= args.least_supply
    if not started:
        print(f"startup: the supply current ends at {drawn:.3g} A, under {args.least_supply:.3g} A, "
              "so the circuit never started", file=sys.stderr)

    # every probe must reach its own final value and stay within its band of it
    latest = 0.0 if started else math.inf
    finals = {}
    for name, band in read_bands(args.bands):
        trace = column(data, name)
        final = final_value(time, trace, *args.final, band)
        if final is None:
            latest = math.inf
            print(f"startup: {name} still drifts at the end of the run", file=sys.stderr)
            continue
        finals[name] = final
        settled = settle_time(time, trace, final, band)
        if settled is None:
            latest = math.inf
        else:
            latest = max(latest, settled)

    # a probe that never settled counts as 1000 ms; with --from the time counts from that edge
    latest -= getattr(args, "origin", 0.0)
    print(f"settle_ms = {1e3 * latest if math.isfinite(latest) else 1000.0:.6g}")

    power = args.vdd * (drawn + args.i0)
    print(f"power_nw = {1e9 * power:.6g}")

    if args.offset:
        if args.offset not in finals:
            raise MeasureError(f"the offset probe {args.offset} has no final value")
        print(f"offset_na = {finals[args.offset]:.6g}")


if __name__ == "__main__":
    sys.exit(main())
