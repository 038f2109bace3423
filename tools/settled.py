"""Runs a whole-filter deck from the operating point of its own corner with mismatch switched off.

Newton fails on most mismatch samples of the drawn filter, and ngspice's transient fallback then
costs about 30 s of CPU a run. Started from the nominal solution of the same corner, which sits
within about 10 mV of every sample's, Newton converges in a few iterations. The nominal operating
point itself keeps the deck's own fallback (optran), so a corner where Newton fails nominally still
settles. The deck then runs unchanged with those nodesets, and its figures are passed on.

The samples of one corner share that nominal operating point, so it is kept in build/settled under a
key of everything it depends on, and each later sample of the corner reads it from there.
"""

import argparse
import hashlib
import os
from pathlib import Path
import re
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

NOMINAL = ".param MC_MM_SWITCH=0"
CACHE = Path("build/settled")


def rest_deck(deck, folder):
    """The deck's circuit with a control section that takes the operating point alone."""
    lines = spice.circuit(deck)
    rest = Path(deck).read_text().splitlines()[len(lines):]
    fallback = [line for line in rest if line.strip().lower().startswith("optran")]
    control = [".control", "set num_threads=1", *fallback, "op", "print all > rest.txt", ".endc", ".end"]
    path = Path(folder) / "rest.sp"
    path.write_text("\n".join(lines + control) + "\n")
    return path


def rest_key(rest, header, netlist):
    """A key of what the nominal operating point depends on.

    That is the rest deck with every file it includes, the corner's header and the cells. A sample's
    header differs from its corner's only in its title line, its mismatch switch (which the rest deck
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
    return digest.hexdigest()[:20]


def nominal(deck, folder, header, netlist):
    """.nodeset lines of the corner's operating point with mismatch off, from the cache when it holds them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rest = rest_deck(deck, folder)
    cached = CACHE / f"{rest_key(rest, header, netlist)}.nodeset"
    if cached.is_file():
        return cached.read_text()
    spice.run(rest, folder, "rest", header, netlist, extra=[NOMINAL])
    listing = folder / "rest.txt"
    if not listing.is_file():
        raise spice.SpiceError("the nominal operating point was not written")
    text = "\n".join(spice.nodesets(listing.read_text())) + "\n"
    CACHE.mkdir(parents=True, exist_ok=True)
    partial = CACHE / f"{cached.name}.{os.getpid()}"
    partial.write_text(text)
    os.replace(partial, cached)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist):
        parser.error("needs a run folder, the corner's header and its netlist")
    folder = Path(args.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)

        # nominal operating point of this corner
        (folder / "rest.nodeset").write_text(nominal(args.deck, folder, args.header, args.netlist))

        # the deck itself, with this run's mismatch
        output = spice.run(args.deck, folder, "deck", args.header, args.netlist,
                           extra=[".include rest.nodeset"])
        found = spice.figures(output)
    except (spice.SpiceError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    if not found:
        print("settled: the deck printed no figure", file=sys.stderr)
        return 1
    if "Transient op started" in output:
        print("settled: Newton missed even from the nominal solution; the deck's fallback settled it",
              file=sys.stderr)
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
