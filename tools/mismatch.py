#!/usr/bin/env python3
"""Yield, f3db spread and worst sample of a mismatch run of the ac bench.

A sample whose log carries a simulator error or was cut before ngspice finished counts as a miss
and is listed; a missing sample, or a missing or garbled figure in a finished log without an
error, fails the whole record."""

import argparse
import math
import os
import re
import sys

GAIN_DB = (-1.0, 1.0)
F3DB_HZ = (110.0, 200.0)
FIGURE = re.compile(r"^(gain_db|f3db_hz)\s*=\s*(\S*)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")
FINISHED = "Note: Simulation executed from .control section"


class MismatchError(Exception):
    pass


def read_sample(path):
    """gain_db and f3db_hz printed in one run's log, or None where the simulator reported an error
    or never finished (a log cut by the time limit)."""
    figures = {}
    failed = False
    finished = False
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("Error:"):
                    failed = True
                if line.startswith(FINISHED):
                    finished = True
                match = FIGURE.match(line.strip())
                if not match:
                    continue
                name, word = match.groups()
                if name in figures:
                    raise MismatchError(f"{path}: {name} printed twice")
                figures[name] = word
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}")
    if failed or not finished:
        return None
    values = []
    for name in ("gain_db", "f3db_hz"):
        if name not in figures:
            raise MismatchError(f"{path}: no {name}")
        try:
            value = float(figures[name])
        except ValueError:
            raise MismatchError(f"{path}: {name} reads {figures[name]!r}")
        if not math.isfinite(value):
            raise MismatchError(f"{path}: {name} is not finite")
        values.append(value)
    return tuple(values)


def sample_log(folder):
    """ngspice's log of one sample: run.log, which the settled command bench also writes for its
    deck, or its power-up's log where the deck never ran."""
    for name in ("run.log", "powerup.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            return path
    return os.path.join(folder, "run.log")


def sample_folders(folder, count, failure=None):
    """The run folders of samples 1 to count of one corner, as signoff leaves them; failure is the
    exception class raised for an unreadable folder or a missing sample."""
    failure = failure or MismatchError
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise failure(f"cannot read {folder}: {error.strerror}")
    found = {}
    for name in names:
        match = SAMPLE.search(name)
        if match:
            found[int(match.group(1))] = os.path.join(folder, name)
    missing = [index for index in range(1, count + 1) if index not in found]
    if missing:
        raise failure(f"{folder}: {len(missing)} of {count} samples missing")
    return [found[index] for index in range(1, count + 1)]


def read_run(folder, count):
    """Samples 1 to count of one corner, from the run folders signoff leaves."""
    return [read_sample(sample_log(path)) for path in sample_folders(folder, count)]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def meets(gain, f3db):
    return GAIN_DB[0] <= gain <= GAIN_DB[1] and F3DB_HZ[0] <= f3db <= F3DB_HZ[1]


def summary(samples):
    """Yield and f3db statistics. A sample the simulator failed (None) is a miss and is named; the
    worst measured sample is the one nearest a window edge."""
    measured = [(index, sample) for index, sample in enumerate(samples, 1) if sample is not None]
    if len(measured) < 2:
        raise MismatchError("at least two measured samples are needed")
    f3db = [value for _, (_, value) in measured]
    mean = sum(f3db) / len(f3db)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in f3db) / (len(f3db) - 1))

    def room(entry):
        gain, corner = entry[1]
        return min(gain - GAIN_DB[0], GAIN_DB[1] - gain,
                   (corner - F3DB_HZ[0]) / F3DB_HZ[0], (F3DB_HZ[1] - corner) / F3DB_HZ[1])

    worst, (worst_gain, worst_f3db) = min(measured, key=room)
    failed = [index for index, sample in enumerate(samples, 1) if sample is None]
    return {
        "samples": len(samples),
        "met": sum(meets(*sample) for _, sample in measured),
        "failed": len(failed),
        "failed_samples": " ".join(str(index) for index in failed) or "none",
        "f3db_mean_hz": mean,
        "f3db_sigma_hz": sigma,
        "f3db_sigma_pct": 100 * sigma / mean,
        "f3db_min_hz": min(f3db),
        "f3db_max_hz": max(f3db),
        "worst_sample": worst,
        "worst_gain_db": worst_gain,
        "worst_f3db_hz": worst_f3db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the ac bench's run folders of one corner")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        figures = summary(read_run(args.folder, args.samples))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
