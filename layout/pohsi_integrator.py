"""Draws the pohsi Sinh integrator cell from ip/pohsi_integrator.sp with klayout.db.

Every size comes from the schematic when the script runs, so a resized device needs only a rerun.
Usage: $PYTHON_EXE layout/pohsi_integrator.py SCHEMATIC OUT.gds WELLS.txt
"""

import math
import re
import sys

import klayout.db as db

CELL = "pohsi_integrator"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
    "met3_pin": (70, 16),
}

# Floorplan: rows from top to bottom, each a list of wells (PMOS) or groups (NMOS).
# A well is (well net, [device names]); "dummy" stands for an off device at that end.
FLOORPLAN = [
    ("p", [("sau", ["dummy", "xa1u", "xa2u", "dummy"]),
           ("sl", ["xq1", "xq2"]),
           ("sb", ["dummy", "xb1", "xb2", "dummy"]),
           ("su", ["xq4", "xq3"]),
           ("sal", ["dummy", "xa1l", "xa2l", "dummy"])]),
    ("p", [("gau", ["xlsau"]), ("gl", ["xls1"]), ("gb", ["xlsb"]), ("gu", ["xls2"]),
           ("gal", ["xlsal"])]),
    ("p", [("VDD", ["xtau", "xpau", "xt1", "xp1", "xtb", "xpb", "xpcas", "xt2", "xp2", "xtal",
                    "xpal"])]),
    ("n", [("VSS", ["dummy", "xmc0", "xmu0", "xml0", "xmu1", "xml1", "xmuc", "xmlc", "xml2",
                    "xmu2", "xml3", "xmu3", "xmc1", "dummy"])]),
    ("n", [("VSS", ["xn1", "xmcc0", "xncas", "xmcc1", "xn2"])]),
]

# device rules (um), see the kit's DRC decks
FINGER_MAX = 5.0      # widest finger
UNIT_MAX = 11.0       # widest strip between taps, for the latch-up distance
END = 0.30            # diffusion past the outer gates
GAP = 0.30            # gate to gate, one contact column
BAR = (-0.50, -0.20)  # gate bar below the diffusion
PAD_X = -0.60         # gate contact centre
TAP_X = (-1.85, -1.44)
IMPLANT = 0.125
WELL = 0.35
WELL_GAP = 1.60
TRACK_PITCH = 0.50
TRACK_WIDTH = 0.30
STRAP = 0.26
TRUNK_PITCH = 0.90
TRUNK_WIDTH = 0.40
MIM_GAP = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


def parse_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"unparsed number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path):
    ports, devices, inside = None, {}, False
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0].lower().startswith("x"):
                raise SystemExit(f"{path}: only kit devices can be drawn, not {words[0]}")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1],
                                 "w": parse_number(params["w"]), "l": parse_number(params["l"])}
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {CELL}")
    return ports, devices


def fingers(width):
    """Smallest finger count that keeps each finger under FINGER_MAX and on the grid."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count, snap(width / count)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(round(snap(min(x0, x1)) * 1000), round(snap(min(y0, y1)) * 1000),
                     round(snap(max(x0, x1)) * 1000), round(snap(max(y0, y1)) * 1000))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        trans = db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))
        self.top.shapes(self.index[layer]).insert(db.Text(text, trans))


class Row:
    """Units placed left to right on one baseline, their terminals strapped down to a channel."""

    def __init__(self, drawing, kind, base, height, cursor):
        self.drawing, self.kind, self.base, self.height = drawing, kind, base, height
        self.cursor = cursor
        self.straps = []      # (x, top, net)
        self.wells = []       # (net, x0, x1)

    def column(self, x, y0, y1, net, enclosure):
        """Contact column: licons in active, li1 over them, one mcon and a met1 strap."""
        d = self.drawing
        count = int((y1 - y0 - 2 * enclosure + 0.17) / 0.34 + 1e-9)
        if count < 1:
            raise SystemExit(f"active of {y1 - y0:.3f} um is too narrow for a contact")
        start = snap(y0 + (y1 - y0 - (count * 0.34 - 0.17)) / 2)
        for k in range(count):
            d.square("licon", x, start + 0.085 + 0.34 * k, 0.17)
        top = start + count * 0.34 - 0.17
        d.box("li", x - 0.085, start - 0.085, x + 0.085, top + 0.085)
        d.square("mcon", x, top - 0.085, 0.17)
        self.straps.append((x, top + 0.06, net))

    def unit(self, x0, model, fingers_count, width, length, drain, gate, source, tap):
        d, y = self.drawing, self.base
        span = 2 * END + fingers_count * length + (fingers_count - 1) * GAP
        d.box("diff", x0, y, x0 + span, y + width)
        implant, tap_implant = ("psdm", "nsdm") if model == PFET else ("nsdm", "psdm")
        d.box(implant, x0 - IMPLANT, y - IMPLANT, x0 + span + IMPLANT, y + width + IMPLANT)

        # gates and their bar
        for k in range(fingers_count):
            gx = x0 + END + k * (length + GAP)
            d.box("poly", gx, y + BAR[0], gx + length, y + width + 0.13)
        last = x0 + END + (fingers_count - 1) * (length + GAP) + length
        d.box("poly", x0 + PAD_X - 0.185, y + BAR[0], last, y + BAR[1])
        pad_y = y + (BAR[0] + BAR[1]) / 2
        d.square("poly", x0 + PAD_X, pad_y, 0.37)
        d.square("licon", x0 + PAD_X, pad_y, 0.17)
        d.square("npc", x0 + PAD_X, pad_y, 0.37)
        d.box("li", x0 + PAD_X - 0.085, pad_y - 0.165, x0 + PAD_X + 0.085, pad_y + 0.165)
        d.square("mcon", x0 + PAD_X, pad_y, 0.17)
        self.straps.append((x0 + PAD_X, pad_y + 0.145, gate))

        # source and drain columns
        for k in range(fingers_count + 1):
            if k == 0:
                x = x0 + END - 0.15
            elif k == fingers_count:
                x = last + 0.15
            else:
                x = x0 + END + k * (length + GAP) - GAP / 2
            self.column(x, y, y + width, source if k % 2 == 0 else drain, 0.06)

        # taps on the left, and on the right too for a long strip (latch-up distance)
        edges = [x0 + TAP_X[0]]
        if span > UNIT_MAX:
            edges.append(x0 + span + 0.70)
        for left in edges:
            right = left + TAP_X[1] - TAP_X[0]
            tap_top = y + max(width, 0.42)
            d.box("tap", left, y, right, tap_top)
            d.box(tap_implant, left - IMPLANT, y - IMPLANT, right + IMPLANT, tap_top + IMPLANT)
            self.column((left + right) / 2, y, tap_top, tap, 0.06)
        return max(x0 + span, right)

    def device(self, name, device, well_net):
        drain, gate, source, body = device["nodes"]
        expected = well_net if device["model"] == PFET else "VSS"
        if body != expected:
            raise SystemExit(f"{name}: body on {body}, its place in the floorplan needs {expected}")
        count, width = fingers(device["w"])
        per_unit = max(1, int((UNIT_MAX - 2 * END + GAP) / (device["l"] + GAP)))
        while count > 0:
            here = min(count, per_unit)
            self.place(device["model"], here, width, device["l"], drain, gate, source, well_net)
            count -= here

    def place(self, model, count, width, length, drain, gate, source, well_net):
        x0 = self.cursor + 0.70 - TAP_X[0]
        tap = well_net if model == PFET else "VSS"
        self.cursor = self.unit(x0, model, count, width, length, drain, gate, source, tap)


def draw(schematic, gds_path, wells_path):
    ports, devices = read_schematic(schematic)
    mosfets = {n: d for n, d in devices.items() if d["model"] in (PFET, NFET)}
    caps = [d for d in devices.values() if d["model"] == MIM]
    others = [n for n, d in devices.items() if d["model"] not in (PFET, NFET, MIM)]
    if others:
        raise SystemExit(f"no drawing for {', '.join(others)}")

    placed = [n for _, wells in FLOORPLAN for _, names in wells for n in names if n != "dummy"]
    missing = sorted(set(mosfets) - set(placed))
    unknown = sorted(set(placed) - set(mosfets))
    if missing or unknown or len(placed) != len(set(placed)):
        raise SystemExit(f"floorplan and schematic differ: missing {missing}, unknown {unknown}")

    drawing = Drawing()
    nets = set(ports)
    for d in mosfets.values():
        nets.update(d["nodes"])
    for d in caps:
        nets.update(d["nodes"][:2])

    # device rows, top row first
    heights = [max([0.42] + [fingers(mosfets[n]["w"])[1] for _, names in wells for n in names
                             if n != "dummy"]) for _, wells in FLOORPLAN]
    rows, base = [], 0.0
    x_start = 4.0 + TRUNK_PITCH * len(nets)
    for number, (kind, wells) in enumerate(FLOORPLAN):
        row = Row(drawing, kind, base, heights[number], x_start)
        for well_net, names in wells:
            left = row.cursor
            for position, name in enumerate(names):
                if name == "dummy":
                    neighbour = mosfets[names[position + 1] if position == 0 else names[position - 1]]
                    count, width = fingers(neighbour["w"])
                    off = well_net if kind == "p" else "VSS"
                    row.place(neighbour["model"], 1, width, neighbour["l"], off, off, off, well_net)
                else:
                    row.device(name, mosfets[name], well_net)
            if kind == "p":
                row.wells.append((well_net, left + 0.70 - WELL, row.cursor + WELL))
                row.cursor += WELL + WELL_GAP + WELL - 0.70
        rows.append(row)
        row.bottom = base - 1.2 - TRACK_PITCH * len({s[2] for s in row.straps})
        if number + 1 < len(FLOORPLAN):
            base = row.bottom - 1.5 - heights[number + 1]

    # wells and the report of each
    report = []
    for row in rows:
        for net, x0, x1 in row.wells:
            y0, y1 = row.base - WELL, row.base + row.height + WELL
            drawing.box("nwell", x0, y0, x1, y1)
            report.append((net, (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))))

    # channels: one met2 track for each net under its row
    channels = []
    for row in rows:
        order = sorted({s[2] for s in row.straps}, key=lambda n: min(s[0] for s in row.straps
                                                                       if s[2] == n))
        top = row.base - 1.2
        tracks = {net: top - TRACK_PITCH * k for k, net in enumerate(order)}
        channels.append(tracks)
        for x, strap_top, net in row.straps:
            y = tracks[net]
            drawing.box("met1", x - STRAP / 2, strap_top, x + STRAP / 2, y - 0.16)
            drawing.square("via", x, y, 0.15)
        row.right = max(s[0] for s in row.straps)

    # trunks on met3 at the left for ports, the capacitor's nets and nets of several rows
    users = {}
    for tracks in channels:
        for net in tracks:
            users[net] = users.get(net, 0) + 1
    mim_nets = {d["nodes"][0] for d in caps} | {d["nodes"][1] for d in caps}
    trunked = sorted(n for n in nets if n in ports or n in mim_nets or users.get(n, 0) > 1)
    trunk_x = {net: 2.0 + TRUNK_PITCH * k for k, net in enumerate(trunked)}
    trunk_top = rows[0].base + rows[0].height + 2.0

    for row, tracks in zip(rows, channels):
        for net, y in tracks.items():
            xs = [s[0] for s in row.straps if s[2] == net]
            left = min(xs) - 0.3
            if net in trunk_x:
                left = trunk_x[net] - 0.20
                drawing.square("via2", trunk_x[net], y, 0.20)
            drawing.box("met2", left, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    for net, x in trunk_x.items():
        ys = [tracks[net] for tracks in channels if net in tracks]
        low = min(ys) - 0.3 if ys else trunk_top - 4.0
        drawing.box("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, trunk_top)
        if net in ports:
            drawing.box("met3_pin", x - TRUNK_WIDTH / 2, trunk_top - 1.0, x + TRUNK_WIDTH / 2,
                        trunk_top)
            drawing.label("met3_pin", net, x, trunk_top - 0.5)

    # substrate ring around the NMOS rows
    right = max(row.right for row in rows) + 3.0
    nmos = [row for row in rows if row.kind == "n"]
    ring = (x_start - 1.0, nmos[-1].bottom - 1.0, right, nmos[0].base + nmos[0].height + 1.2)
    ring_tap(drawing, ring)

    # capacitor array above the rows: met3 bottom plate, capm top plates reached on met4
    if caps:
        top_plate, bottom_plate = caps[0]["nodes"][:2]
        sizes = {(d["w"], d["l"]) for d in caps}
        if len(sizes) != 1 or any(d["nodes"][:2] != [top_plate, bottom_plate] for d in caps):
            raise SystemExit("capacitor units differ in size or nets")
        side_x, side_y = sizes.pop()
        columns = math.ceil(len(caps) / 2)
        x0 = x_start
        y0 = trunk_top + 3.0
        for k in range(len(caps)):
            cx = x0 + (k % columns) * (side_x + MIM_GAP)
            cy = y0 + (k // columns) * (side_y + MIM_GAP)
            drawing.box("capm", cx, cy, cx + side_x, cy + side_y)
            steps_x = int((side_x - 1.0) / 2.0)
            steps_y = int((side_y - 1.0) / 2.0)
            for i in range(steps_x + 1):
                for j in range(steps_y + 1):
                    drawing.square("via3", cx + 0.6 + i * (side_x - 1.2) / steps_x,
                                   cy + 0.6 + j * (side_y - 1.2) / steps_y, 0.2)
        x1 = x0 + columns * (side_x + MIM_GAP) - MIM_GAP
        y1 = y0 + 2 * (side_y + MIM_GAP) - MIM_GAP
        plate_left = min(trunk_x[bottom_plate], trunk_x[top_plate]) - 1.0
        drawing.box("met3", plate_left, y0 - 1.0, x1 + 1.0, y1 + 1.0)
        drawing.box("met3", trunk_x[bottom_plate] - TRUNK_WIDTH / 2, trunk_top - 0.5,
                    trunk_x[bottom_plate] + TRUNK_WIDTH / 2, y0)
        drawing.box("met4", x0, y0, x1, y1)
        xv = trunk_x[top_plate]
        drawing.square("via3", xv, trunk_top - 0.3, 0.2)
        drawing.box("met4", xv - 0.3, trunk_top - 0.7, xv + 0.3, y0 + 3.0)
        drawing.box("met4", xv - 0.3, y0 + 2.0, x0 + 1.0, y0 + 3.0)

    drawing.layout.write(gds_path)
    with open(wells_path, "w") as out:
        out.write("# net area_um2 edge_um\n")
        for net, area, edge in report:
            out.write(f"{net} {area:.3f} {edge:.3f}\n")


def ring_tap(drawing, box):
    x0, y0, x1, y1 = box
    for side in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1),
                 (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)):
        sx0, sy0, sx1, sy1 = side
        drawing.box("tap", *side)
        drawing.box("psdm", sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        drawing.box("li", sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12)
        horizontal = sx1 - sx0 > sy1 - sy0
        length = (sx1 - sx0) if horizontal else (sy1 - sy0)
        for k in range(int((length - 1.0) / 2.0)):
            if horizontal:
                drawing.square("licon", sx0 + 1.0 + 2.0 * k, (sy0 + sy1) / 2, 0.17)
            else:
                drawing.square("licon", (sx0 + sx1) / 2, sy0 + 1.0 + 2.0 * k, 0.17)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: pohsi_integrator.py SCHEMATIC OUT.gds WELLS.txt")
    draw(*sys.argv[1:])
