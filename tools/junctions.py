#!/usr/bin/env python3
"""Largest forward bias of any MOS source or drain junction, from ngspice's `show m : vbs vds`."""

import argparse
import os
import re
import sys


class JunctionError(Exception):
    pass


# ngspice messages of an operating point not found, or found only by the transient fallback
FALLBACK = re.compile(r"transient op|source stepping failed|simulation\(s\) aborted|iteration limit|timestep too small", re.IGNORECASE)


def locate(path):
    # A run's own folder comes first, so a stale file in the project root is never read.
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_text(path):
    try:
        with open(locate(path)) as handle:
            return handle.read()
    except OSError as error:
        raise JunctionError(f"cannot read {path}: {error.strerror}")


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise JunctionError(f"{what} reads {word!r}, not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise JunctionError(f"{what} is not finite")
    return value


def parse(text):
    """Cases in file order, each a list of (device, vbs, vds) in volts.

    ngspice cuts device names to 21 characters, so two devices can print alike, and a device is
    known by its place in the list.
    """
    cases = {}
    case = None
    block = None

    def finish(block, count):
        if block is not None and len(block["rows"]) != 2:
            raise JunctionError(f"line {count}: a device block without both vbs and vds")
        return None

    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].endswith(":"):
            block = finish(block, count)
        elif words[0] == "case":
            block = finish(block, count)
            if len(words) != 2 or words[1] in cases:
                raise JunctionError(f"line {count}: bad or repeated case marker {line.strip()!r}")
            case = words[1]
            cases[case] = []
        elif words[0] == "device":
            block = finish(block, count)
            if case is None:
                raise JunctionError(f"line {count}: devices before any case marker")
            if len(words) < 2:
                raise JunctionError(f"line {count}: a device line with no names")
            block = {"names": words[1:], "rows": {}}
        elif block is not None and words[0] in ("vbs", "vds"):
            values = words[1:]
            if words[0] in block["rows"] or len(values) != len(block["names"]):
                raise JunctionError(f"line {count}: {len(values)} values of {words[0]} for {len(block['names'])} devices")
            block["rows"][words[0]] = [number(value, f"line {count}, {words[0]}") for value in values]
            if len(block["rows"]) == 2:
                for index, name in enumerate(block["names"]):
                    cases[case].append((name, block["rows"]["vbs"][index], block["rows"]["vds"][index]))
        elif block is not None and words[0] == "model":
            continue
        else:
            raise JunctionError(f"line {count}: unexpected line {line.strip()!r}")
    finish(block, "end")
    return cases


def forward_biases(vbs, vds):
    """Source and drain junction forward bias of one device, from its polarity-normalised vbs and vds."""
    return {"source": vbs, "drain": vbs - vds}


def junctions(cases, required):
    """Every junction as (forward volts, case, device, terminal), worst first."""
    missing = [name for name in required if name not in cases]
    if missing:
        raise JunctionError(f"no operating point for case {', '.join(missing)}")
    devices = None
    found = []
    for case, table in cases.items():
        if not table:
            raise JunctionError(f"case {case} lists no device")
        names = [device for device, _, _ in table]
        if devices is not None and names != devices:
            raise JunctionError(f"case {case} lists other devices than the first case")
        devices = names
        for device, vbs, vds in table:
            for terminal, volts in forward_biases(vbs, vds).items():
                found.append((volts, case, device, terminal))
    found.sort(key=lambda item: -item[0])
    return found


def check_log(path):
    text = read_text(path)
    if not text.strip():
        raise JunctionError(f"{path} is empty")
    hit = FALLBACK.search(text)
    if hit:
        raise JunctionError(f"{path}: an operating point did not converge ({hit.group(0)!r})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="file of case markers and `show m : vbs vds` blocks")
    parser.add_argument("--cases", nargs="+", required=True, help="case names that must be present")
    parser.add_argument("--log", help="ngspice log to check for operating points that fell back")
    parser.add_argument("--report-above", type=float, default=50.0, help="list every junction above this, in mV")
    args = parser.parse_args(argv)
    try:
        if args.log:
            check_log(args.log)
        found = junctions(parse(read_text(args.data)), args.cases)
    except JunctionError as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1

    volts, case, device, terminal = found[0]
    devices = len(found) // (2 * len(args.cases))
    # A junction at zero or reverse bias has no forward bias, so the figure never goes under zero.
    print(f"junction_forward_mv = {max(volts, 0.0) * 1000:.4f}")
    print(f"junction_devices = {devices}")
    print(f"largest: {terminal} junction of {device}, case {case}, {volts * 1000:.1f} mV")
    for volts, case, device, terminal in found:
        if volts * 1000 <= args.report_above:
            break
        print(f"above {args.report_above:g} mV: {terminal} junction of {device}, case {case}, {volts * 1000:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
