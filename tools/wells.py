"""Adds each n-well's edge capacitance to Magic's extracted netlist of a drawn cell."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("wells")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = add_wells(text, read_wells(args.wells))
    except (OSError, WellError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
