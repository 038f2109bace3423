#!/usr/bin/env python3
"""Output offset at rest over the mismatch samples of a startup run, from each sample's offset_na."""

import argparse
import math
import os
import re
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402

FIGURE = re.compile(r"^offset_na\s*=\s*(\S*)\s*$")


class OffsetError(Exception):
    pass


def read_sample(folder):
    """offset_na as the startup bench's measurement printed it in one sample's folder."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            found = [match.group(1) for match in map(FIGURE.match, handle) if match]
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error.strerror}")
    if len(found) != 1:
        raise OffsetError(f"{path}: offset_na printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetError(f"{path}: offset_na reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise OffsetError(f"{path}: offset_na is not finite")
    return value


def read_run(folder, count):
    """Samples 1 to count of one corner, from the run folders signoff leaves."""
    return [read_sample(path) for path in mismatch.sample_folders(folder, count, OffsetError)]


def summary(values):
    if len(values) < 2:
        raise OffsetError("at least two samples are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {
        "samples": len(values),
        "offset_mean_na": mean,
        "offset_sigma_na": sigma,
        "offset_min_na": min(values),
        "offset_max_na": max(values),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the startup bench's run folders of one corner")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        figures = summary(read_run(args.folder, args.samples))
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    mismatch.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
