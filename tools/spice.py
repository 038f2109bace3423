"""ngspice runs for the command benches: a deck with the corner's models and cells, checked for errors."""

from pathlib import Path
import re
import subprocess

DONE = "Note: Simulation executed from .control section"


class SpiceError(Exception):
    pass


def run(deck, folder, name, header, netlist, extra=(), tail=()):
    """Runs deck (a path) in folder with the corner's header and netlist, then extra lines.

    The corner's includes go right after the title line, and the tail lines after the deck's circuit,
    before its control section, where a .param overrides the deck's own. Any ngspice error, a
    non-zero exit or a control section that never finished fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    body = circuit(deck) if tail else lines
    text = [lines[0], f".include {header}", f".include {netlist}", *extra, *body[1:], *tail, *lines[len(body):]]
    (folder / f"{name}.cir").write_text("\n".join(text) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or DONE not in output:
        raise SpiceError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    return output


def header_params(header):
    """The .param lines of a corner's header, to restate after a deck's own defaults."""
    return [line for line in Path(header).read_text().splitlines() if line.strip().lower().startswith(".param ")]


def circuit(deck):
    """The lines of a deck before its control section; a deck without one fails."""
    lines = Path(deck).read_text().splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise SpiceError(f"{deck} has no control section") from None
    return lines[:start]


def power_up(deck, folder, name, header, netlist, until=10e-3, step=20e-6, tail=()):
    """.nodeset lines for the state the deck's circuit reaches after a power-up.

    Every node starts at 0 V with the supplies on (uic), and the transient runs until `until` with
    steps of at most `step`; only its last point is kept. Started from it, Newton finds that state
    rather than another solution of the same circuit. Tail lines go after the circuit, as in run().
    """
    control = [".control", "set num_threads=1", "set filetype=ascii",
               f"tran {step:g} {until:g} {until - step:g} {step:g} uic", f"write {name}.raw all",
               ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(circuit(deck) + control) + "\n")
    run(path, folder, name, header, netlist, tail=tail)
    raw = Path(folder) / f"{name}.raw"
    if not raw.is_file():
        raise SpiceError(f"{name}: the power-up wrote no rawfile")
    return raw_nodesets(raw.read_text(errors="replace"))


def raw_nodesets(text):
    """.nodeset lines from the last point of an ASCII rawfile.

    Node voltages only, as in nodesets(). A rawfile that is not real, lacks its variable or value
    section, or holds a point that is short or not a number fails.
    """
    head, found, values = text.partition("Values:\n")
    counts = dict(re.findall(r"^No\. (Variables|Points): *(\d+) *$", head, re.M))
    if not found or set(counts) != {"Variables", "Points"} or not re.search(r"^Flags: *real *$", head, re.M):
        raise SpiceError("the rawfile lacks its flags, counts or values")
    size, points = int(counts["Variables"]), int(counts["Points"])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+(\S+)\s*$", head.partition("Variables:\n")[2], re.M)
    fields = values.split()
    if len(names) != size or points < 1 or len(fields) != points * (size + 1):
        raise SpiceError("the rawfile's variables or values do not match its counts")
    try:
        last = [float(value) for value in fields[-size:]]
    except ValueError:
        raise SpiceError("a value of the rawfile's last point is not a number") from None
    lines = []
    for (label, kind), volts in zip(names, last):
        match = re.match(r"^v\((.+)\)$", label)
        if kind != "voltage" or not match:
            continue
        node = match.group(1)
        if "#" in node or node.startswith(("m.", "@")):
            continue
        if volts != volts or abs(volts) == float("inf"):
            raise SpiceError(f"{node} is not finite at the end of the power-up")
        lines.append(f".nodeset v({node})={volts:.10e}")
    if not lines:
        raise SpiceError("the rawfile holds no node voltage")
    return lines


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
