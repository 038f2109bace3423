"""Adds each n-well's edge capacitance to Magic's extracted netlist of a drawn cell, and merges its
parallel devices.

Magic writes every finger of a drawn device as a device of its own. Fingers that share all four nets
and the same W, L and NF become one line with m and mult set to their count: m multiplies the
currents and charges, and mult scales the kit's mismatch draw by 1/sqrt(count), the spread of the
mean of that many independent fingers. Each finger's drain and source areas and perimeters are
averaged in the first finger's orientation, so that m times them is the sum. A device whose four
terminals sit on one net (a dummy) is left out: it stamps nothing between two nets. The kit's
devices each carry three internal body nodes, so merging shrinks the matrix about threefold.
"""

import argparse
from collections import Counter
import sys

# Zero-bias sidewall capacitance of the kit's n-well to substrate diode
# (sky130_fd_pr__model__parasitic__diode_ps2nw: cj 9.155e-5 F/m2, cjsw 5.822e-10 F/m).
# Magic already extracts the area at 120 aF/um2 and no edge, so only the edge is added.
EDGE_F_PER_UM = 5.822e-16
GROUND = "VSS"


class WellError(Exception):
    pass


def read_wells(path):
    wells = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WellError(f"no well report: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            net, area, edge = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError) as error:
            raise WellError(f"{path}:{number}: unparsed line: {line}") from error
        if len(words) != 3 or area <= 0 or edge <= 0:
            raise WellError(f"{path}:{number}: unparsed line: {line}")
        wells.append((net, area, edge))
    if not wells:
        raise WellError(f"{path}: no well listed")
    return wells


def netlist_nets(lines):
    nets = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "Xx":
            nets.update(w for w in words[1:-1] if "=" not in w)
        elif words[0][0] in "CcRr":
            nets.update(words[1:3])
    return nets


def add_wells(netlist_text, wells):
    lines = netlist_text.splitlines()
    nets = netlist_nets(lines)
    if GROUND not in nets:
        raise WellError(f"the netlist has no {GROUND}")
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError("the netlist must hold exactly one subcircuit")
    added = []
    for number, (net, _, edge) in enumerate(wells, 1):
        if net not in nets:
            raise WellError(f"well net {net} is not in the netlist")
        added.append(f"Cwell{number} {net} {GROUND} {edge * EDGE_F_PER_UM:.6e}")
    head = ["* n-well edges added at the kit's zero-bias sidewall capacitance"]
    return "\n".join(lines[:ends[0]] + head + added + lines[ends[0]:]) + "\n"


def device(words):
    """A kit device line as (name, drain, gate, source, body, model, parameters), or None."""
    if len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith("sky130_fd_pr__"):
        return None
    params = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise WellError(f"{words[0]}: unparsed parameter {word}")
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise WellError(f"{words[0]}: no w or l")
    if "m" in params or "mult" in params:
        raise WellError(f"{words[0]}: already multiplied; only Magic's single fingers are merged")
    return (words[0], *words[1:6], params)


FLIP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merge_devices(netlist_text):
    """The netlist with parallel fingers merged and dummies left out, and a line that counts them."""
    lines = netlist_text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise WellError("continued lines are not read; Magic writes none")
    groups, order, dropped, count = {}, [], 0, 0
    for number, line in enumerate(lines):
        found = device(line.split())
        if found is None:
            order.append(line)
            continue
        count += 1
        name, drain, gate, source, body, model, params = found
        if drain == gate == source == body:
            dropped += 1
            continue
        key = (model, gate, body, frozenset((drain, source)), params["w"], params["l"], params.get("nf", "1"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(found)
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, gate, source, body, model, params = fingers[0]
        sums = Counter()
        for finger in fingers:
            flipped = finger[1] != drain
            for key in FLIP:
                sums[key] += float(finger[6].get(FLIP[key] if flipped else key, 0))
        words = [name, drain, gate, source, body, model]
        words += [f"{key}={value}" for key, value in params.items() if key not in FLIP]
        words += [f"{key}={sums[key] / len(fingers):.6g}" for key in ("ad", "as", "pd", "ps")]
        if len(fingers) > 1:
            words += [f"m={len(fingers)}", f"mult={len(fingers)}"]
        out.append(" ".join(words))
    merged = sum(1 for item in order if not isinstance(item, str))
    note = (f"* {count} transistors: {dropped} with all four terminals on one net left out, the rest merged "
            f"into {merged} lines of parallel fingers (m and mult)")
    head = next((k for k, line in enumerate(out) if line.lower().startswith(".subckt")), None)
    if head is None:
        raise WellError("the netlist has no subcircuit")
    return "\n".join(out[:head] + [note] + out[head:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("wells")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = merge_devices(add_wells(text, read_wells(args.wells)))
    except (OSError, WellError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
