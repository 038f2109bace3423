#!/usr/bin/env python3
"""Table of the crossed-corner figures, read from the logs that `make crossings` leaves."""

import argparse
import csv
import os
import re
import sys

# run label: (bench as printed, figures for the table)
COLUMNS = {
    "ac": ("ac", ["gain_db", "f3db_hz"]),
    "thd_mi10": ("thd", ["thd_pct"]),
    "thd_mi30": ("thd", ["thd_pct", "residue_pct"]),
    "step": ("step", ["overshoot_pct", "vref_excursion_mv"]),
    "startup": ("startup", ["settle_ms", "power_nw"]),
    "headroom": ("headroom", ["margin_v"]),
    "bias_op": ("bias_op", ["bias_iref_error_pct"]),
    "bias_vref": ("bias_vref", ["vref_dc_shift_mv", "vref_pulse_mv", "vref_overshoot_pct"]),
    "splitter_dc": ("splitter_dc", ["splitter_copy_err_pct"]),
    "splitter_step": ("splitter_step", ["splitter_overshoot_pct"]),
    "integrator_tails": ("integrator_tails", ["tail_overshoot_pct"]),
    "integrator_headroom": ("integrator_headroom", ["integrator_margin_v"]),
    "output_dc": ("output_dc", ["output_gain_error_pct", "output_headroom_mv"]),
    "junctions": ("junctions", ["junction_forward_mv"]),
    "ac_bw1": ("ac", ["gain_db", "f3db_hz"]),
    "thd_bw1+mi10": ("thd", ["thd_pct"]),
    "startup_bw1": ("startup", ["settle_ms", "power_nw"]),
    "powerdown": ("powerdown", ["en_off_idd_na"]),
    "wake_bw0": ("wake", ["settle_ms"]),
    "wake_bw1": ("wake", ["settle_ms"]),
    "toggle": ("toggle", ["toggle_excursion_i0", "toggle_settle_ms"]),
}

# Rows that the locked configuration holds at tt alone. `signoff sim --corner` judges every row at
# the corner it is given, so their misses at a crossing are listed apart and fail nothing.
TYPICAL_ONLY = {"f3db_typical", "function_typical", "noise", "power", "supply_shift", "thd_m30",
                "bw40_f3db_typical", "bw40_noise", "bw40_power", "en_off_idd_typical"}

# rows of the 40 Hz band and the power-down
MODE_ROWS = ("bw40_", "bw_", "en_", "model_bw40_")

FIGURES = re.compile(r"^(\S+) [^:]*: (.*)$")
PAIR = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
MISSED = re.compile(r"^row (\S+), missed\b(.*)$")


class CrossingError(Exception):
    pass


def read_log(path, bench):
    """Figures and missed rows of one signoff sim log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}")
    figures = None
    missed = []
    for line in lines:
        match = FIGURES.match(line)
        if match and match.group(1) == bench and figures is None:
            figures = {}
            # signoff shortens a long line to its first figures and "and N more"
            shown = re.sub(r" and \d+ more$", "", match.group(2))
            for item in shown.split(", "):
                pair = PAIR.match(item.strip())
                if not pair:
                    raise CrossingError(f"{path}: cannot read '{item}'")
                try:
                    figures[pair.group(1)] = float(pair.group(2))
                except ValueError:
                    raise CrossingError(f"{path}: {pair.group(1)} is not a number")
        match = MISSED.match(line)
        if match:
            missed.append((match.group(1), match.group(1) + match.group(2)))
    if figures is None:
        raise CrossingError(f"{path}: no figures of {bench}")
    return figures, missed


def collect(folder):
    """One row a crossing, from logs named CROSSING__LABEL.log."""
    rows = {}
    problems = []
    misses = []
    typical = []
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise CrossingError(f"cannot read {folder}: {error.strerror}")
    for name in names:
        if not name.endswith(".log") or "__" not in name:
            continue
        crossing, label = name[:-4].split("__", 1)
        if label not in COLUMNS:
            problems.append(f"{name}: unknown run {label}")
            continue
        bench, wanted = COLUMNS[label]
        row = rows.setdefault(crossing, {})
        try:
            figures, missed = read_log(os.path.join(folder, name), bench)
        except CrossingError as error:
            problems.append(str(error))
            continue
        for figure in wanted:
            if figure in figures:
                row[f"{label}.{figure}"] = figures[figure]
            else:
                problems.append(f"{name}: no {figure}")
        for row_name, text in missed:
            # a run in the 40 Hz band also judges the 150 Hz rows, which do not hold there
            if "bw1" in label and not row_name.startswith(MODE_ROWS):
                continue
            (typical if row_name in TYPICAL_ONLY else misses).append(f"{crossing}: {text}")
    if not rows:
        raise CrossingError(f"{folder} holds no crossing logs")
    columns = [f"{label}.{figure}" for label, (_, wanted) in COLUMNS.items() for figure in wanted]
    for crossing, row in rows.items():
        for column in columns:
            if column not in row:
                problems.append(f"{crossing}: {column} was not measured")
    return rows, columns, problems, misses, typical


def write(rows, columns, misses, typical, stem):
    with open(stem + ".csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing"] + columns)
        for crossing in sorted(rows):
            writer.writerow([crossing] + [rows[crossing].get(column, "") for column in columns])
    with open(stem + ".md", "w") as handle:
        handle.write("| figure | " + " | ".join(sorted(rows)) + " |\n")
        handle.write("|---" * (len(rows) + 1) + "|\n")
        for column in columns:
            cells = []
            for crossing in sorted(rows):
                value = rows[crossing].get(column)
                cells.append("missing" if value is None else f"{value:.4g}")
            handle.write(f"| {column} | " + " | ".join(cells) + " |\n")
        handle.write("\nRows missed:\n\n")
        for text in misses or ["none"]:
            handle.write(f"- {text}\n")
        if typical:
            handle.write("\nRows of the typical corner alone, outside their corner:\n\n")
            for text in typical:
                handle.write(f"- {text}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="folder of CROSSING__LABEL.log files")
    parser.add_argument("--out", required=True, help="table path without extension")
    args = parser.parse_args(argv)
    try:
        rows, columns, problems, misses, typical = collect(args.logs)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    write(rows, columns, misses, typical, args.out)
    for text in misses:
        print(f"missed {text}")
    for text in problems:
        print(f"crossings: {text}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
