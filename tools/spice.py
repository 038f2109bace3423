"""ngspice runs for the command benches: a deck with the corner's models and cells, checked for errors."""

from pathlib import Path
import re
import subprocess

DONE = "Note: Simulation executed from .control section"


class SpiceError(Exception):
    pass


def run(deck, folder, name, header, netlist, extra=()):
    """Runs deck (a path) in folder with the corner's header and netlist, then extra lines.

    The corner's includes go right after the title line. Any ngspice error, a non-zero exit or a
    control section that never finished fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]
    (folder / f"{name}.cir").write_text("\n".join(text) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or DONE not in output:
        raise SpiceError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    return output


def figures(output):
    """The "name = number" lines a deck echoes, in order; one that is not a number fails."""
    found = []
    for line in output.splitlines():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", line)
        if not match:
            continue
        try:
            float(match.group(2))
        except ValueError:
            raise SpiceError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        found.append((match.group(1), match.group(2)))
    return found


def nodesets(listing):
    """.nodeset lines from ngspice's `print all` after an operating point.

    Branch currents and the internal nodes of the kit's device subcircuits are left out. A listing
    with no node voltage, or a value that is not a number, fails.
    """
    lines = []
    for row in listing.splitlines():
        if not row.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", row)
        if not match:
            raise SpiceError(f"an operating-point line is garbled: {row.strip()}")
        node, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise SpiceError(f"{node} is not a number: {value}") from None
        if "#" in node or node.startswith(("m.", "@")):
            continue
        lines.append(f".nodeset v({node})={volts:.10e}")
    if not lines:
        raise SpiceError("the operating point holds no node voltage")
    return lines
