"""Runs a bench deck from the settled state of its circuit, then the bench's own post-processing.

The drawn filter has more than one operating point. Newton misses it at most corners and under
mismatch, and ngspice's fallback, a transient from wherever the failed stepping left the nodes, can
end in another state: at tt the step bench read a step gain of -1264 that way. So a deck starts from
the state its rest circuit reaches in a real power-up. Every node starts at 0 V with the supplies on,
mismatch off, and the transient runs 30 ms, six times the slowest settling the startup bench reads,
in steps of at most 100 us (20 us moved no node of the splitter step bench by 1 uV at slow); its
last point becomes the deck's .nodeset lines. A block deck may ask for a shorter power-up with
--until: the nodesets need only lie nearer the powered state than any other, since Newton then
converges to the state itself. Newton then converges from there in a few
iterations, under mismatch too, and the deck's own fallback stays for a point it still misses.

The rest circuit is the deck's own, or --rest names another deck with the same nodes (the ac deck for
the whole filter, whose input sits at 0). The state depends only on that circuit, the corner and the
cells, so it is kept in build/settled under a key of those, and every later run of the corner reads
it from there; a lock lets one run compute it while the others wait.

A deck that steps a parameter through cases (alterparam, then reset) names them with --cases, as
NAME=V1,V2,...: each case gets a power-up of its own, and the .nodeset lines choose between them by
the parameter's value, which ngspice evaluates again at each reset.

The deck's figures are printed, then those of --post, a command run in the project's root as
signoff runs a bench's post, which reads the files the deck wrote in $SIGNOFF_DIR.
"""

import argparse
import fcntl
import hashlib
import os
from pathlib import Path
import re
import subprocess
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

NOMINAL = ".param MC_MM_SWITCH=0"
CACHE = Path("build/settled")
POWER_UP_S = 30e-3
POWER_UP_STEP_S = 100e-6


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    """A SPICE number such as 5n, -15n, 0 or 2.5meg; anything else fails."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise spice.SpiceError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cases(text):
    """NAME=V1,V2,... as the name and its distinct values, sorted; a garbled list fails."""
    name, sign, values = text.partition("=")
    if not sign or not re.fullmatch(r"[A-Za-z_]\w*", name) or not values:
        raise spice.SpiceError(f"--cases {text!r} is not NAME=V1,V2,...")
    found = sorted({number(value) for value in values.split(",")})
    return name, found


def chosen(name, states):
    """.nodeset lines that take each node from the state of the case nearest the parameter's value.

    states pairs each case value (sorted) with its .nodeset lines; every case must list the same nodes.
    """
    tables = []
    for _, lines in states:
        table = {}
        for line in lines:
            match = re.fullmatch(r"\.nodeset (v\(.+\))=(\S+)", line)
            if not match:
                raise spice.SpiceError(f"a nodeset line is garbled: {line}")
            table[match.group(1)] = match.group(2)
        tables.append(table)
    if any(set(table) != set(tables[0]) for table in tables):
        raise spice.SpiceError("the cases' power-ups do not hold the same nodes")
    edges = [(low + high) / 2 for (low, _), (high, _) in zip(states, states[1:])]
    lines = []
    for node in tables[0]:
        expression = tables[-1][node]
        for edge, table in reversed(list(zip(edges, tables))):
            expression = f"{name} < {edge:.6g} ? {table[node]} : {expression}"
        lines.append(f".nodeset {node}={{{expression}}}")
    return lines


def rest_key(rest, header, netlist, setting="", until=POWER_UP_S):
    """A key of what the settled state depends on.

    That is the rest deck with every file it includes, the corner's header and the cells. A sample's
    header differs from its corner's only in its title line, its mismatch switch (which the power-up
    sets to 0) and its seed, so those are left out.
    """
    digest = hashlib.sha256()
    for line in Path(header).read_text().splitlines()[1:]:
        if line.strip().lower().startswith(".param mc_mm_switch"):
            continue
        digest.update(re.sub(r"\bseed=\d+\s*", "", line).encode() + b"\n")
    digest.update(Path(netlist).read_bytes())
    text = Path(rest).read_text()
    digest.update(text.encode())
    for name in re.findall(r"^\s*\.include\s+(\S+)\s*$", text, re.M | re.I):
        digest.update(Path(name).read_bytes())
    digest.update(f"{until:g} {POWER_UP_STEP_S:g} {setting}".encode())
    return digest.hexdigest()[:20]


def settled_state(rest, folder, header, netlist, setting="", until=POWER_UP_S):
    """.nodeset lines of the rest circuit's powered state with mismatch off, from the cache when it
    holds them. setting is a parameter line, .param NAME=VALUE, for one case of the deck, and until
    the length of the power-up in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cached = CACHE / f"{rest_key(rest, header, netlist, setting, until)}.nodeset"
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / f"{cached.stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if cached.is_file():
            return cached.read_text()
        tail = [*spice.header_params(header), *([setting] if setting else []), NOMINAL]
        lines = spice.power_up(rest, folder, "powerup", header, netlist, until=until,
                               step=POWER_UP_STEP_S, tail=tail)
        text = "\n".join(lines) + "\n"
        partial = CACHE / f"{cached.name}.{os.getpid()}"
        partial.write_text(text)
        os.replace(partial, cached)
        return text


def post(command):
    """Figures of a post command; a non-zero exit fails."""
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SpiceError(f"the post command failed: {(done.stderr or done.stdout).strip()[-300:]}")
    return spice.figures(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--rest", help="a deck with the same nodes whose circuit sets the rest state (default: the deck)")
    parser.add_argument("--post", help="a command that reads what the deck wrote and prints more figures")
    parser.add_argument("--cases", help="NAME=V1,V2,...: the values the deck steps a parameter through")
    parser.add_argument("--until", default="30m", help="length of the power-up, 30m unless given")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist):
        parser.error("needs a run folder, the corner's header and its netlist")
    folder = Path(args.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        rest = args.rest or args.deck
        until = number(args.until)
        if not until > 0:
            raise spice.SpiceError(f"--until {args.until} is not a positive time")
        if args.cases:
            name, values = cases(args.cases)
            states = [(value, settled_state(rest, folder, args.header, args.netlist, f".param {name}={value:.9g}",
                                            until).splitlines()) for value in values]
            text = "\n".join(chosen(name, states)) + "\n"
        else:
            text = settled_state(rest, folder, args.header, args.netlist, until=until)
        (folder / "rest.nodeset").write_text(text)
        # the deck itself, with this run's mismatch and the row's parameters over the deck's defaults
        tail = [*spice.header_params(args.header), ".include rest.nodeset"]
        output = spice.run(args.deck, folder, "run", args.header, args.netlist, tail=tail)
        found = spice.figures(output)
        if args.post:
            found += post(args.post)
    except (spice.SpiceError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    if not found:
        print("settled: the deck printed no figure", file=sys.stderr)
        return 1
    if "Transient op started" in output:
        print("settled: Newton missed an operating point even from the settled state; the deck's fallback ran",
              file=sys.stderr)
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
