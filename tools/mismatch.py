#!/usr/bin/env python3
"""Yield, f3db spread and worst sample of a mismatch run of the ac bench."""

import argparse
import math
import os
import re
import sys

GAIN_DB = (-1.0, 1.0)
F3DB_HZ = (110.0, 200.0)
FIGURE = re.compile(r"^(gain_db|f3db_hz)\s*=\s*(\S*)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class MismatchError(Exception):
    pass


def read_sample(path):
    """gain_db and f3db_hz printed in one run's log."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if not match:
                    continue
                name, word = match.groups()
                if name in figures:
                    raise MismatchError(f"{path}: {name} printed twice")
                try:
                    value = float(word)
                except ValueError:
                    raise MismatchError(f"{path}: {name} reads {word!r}")
                if not math.isfinite(value):
                    raise MismatchError(f"{path}: {name} is not finite")
                figures[name] = value
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}")
    for name in ("gain_db", "f3db_hz"):
        if name not in figures:
            raise MismatchError(f"{path}: no {name}")
    return figures["gain_db"], figures["f3db_hz"]


def read_run(folder, count):
    """Samples 1 to count of one corner, from the run folders signoff leaves."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise MismatchError(f"cannot read {folder}: {error.strerror}")
    found = {}
    for name in names:
        match = SAMPLE.search(name)
        if match:
            found[int(match.group(1))] = os.path.join(folder, name, "run.log")
    missing = [index for index in range(1, count + 1) if index not in found]
    if missing:
        raise MismatchError(f"{folder}: {len(missing)} of {count} samples missing")
    return [read_sample(found[index]) for index in range(1, count + 1)]


def meets(gain, f3db):
    return GAIN_DB[0] <= gain <= GAIN_DB[1] and F3DB_HZ[0] <= f3db <= F3DB_HZ[1]


def summary(samples):
    """Yield and f3db statistics; the worst sample is the one nearest a window edge."""
    if len(samples) < 2:
        raise MismatchError("at least two samples are needed")
    f3db = [value for _, value in samples]
    mean = sum(f3db) / len(f3db)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in f3db) / (len(f3db) - 1))

    def room(sample):
        gain, corner = sample
        return min(gain - GAIN_DB[0], GAIN_DB[1] - gain,
                   (corner - F3DB_HZ[0]) / F3DB_HZ[0], (F3DB_HZ[1] - corner) / F3DB_HZ[1])

    worst = min(range(len(samples)), key=lambda index: room(samples[index]))
    return {
        "samples": len(samples),
        "met": sum(meets(*sample) for sample in samples),
        "f3db_mean_hz": mean,
        "f3db_sigma_hz": sigma,
        "f3db_sigma_pct": 100 * sigma / mean,
        "f3db_min_hz": min(f3db),
        "f3db_max_hz": max(f3db),
        "worst_sample": worst + 1,
        "worst_gain_db": samples[worst][0],
        "worst_f3db_hz": samples[worst][1],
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
