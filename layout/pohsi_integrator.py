"""Draws the pohsi Sinh integrator with klayout.db, every size read from its schematic."""

import math
import sys

from primitives import (END, GAP, MIM, NFET, PFET, SPACE, TAP_REACH, TAP_X, WELL, Drawing,
                        body_tap, fingers, mim_unit, mos_strip, read_schematic, snap,
                        strip_length, substrate_ring)

CELL = "pohsi_integrator"

# Floorplan: rows from top to bottom, each a list of wells (PMOS) or groups (NMOS).
# A well is (net, first column, [device names]). Every well starts with a tap. "dummy" is an off
# device beside its neighbour, "tap" is one more well tap, and "|" moves to the next column. The
# top row's wells set the columns, so that each divider's and E-cell's tail and shifter sit under
# its well and the loop wires stay short. A device named in two wells is split evenly between
# them, as parallel fingers.
# A "mirror" row repeats the row above reflected about that row's centre line, so the two loop
# rows form one common-centroid array: U and L swap sides of B from one row to the next, and every
# divider and E-cell device has its centroid at the middle of the array.
# The E-cell halves get a tap at each end instead of dummies, which makes each half symmetric in
# its own well. Dummies there added 14 fF to sl and su and took the E-cell tail loop to 25%
# overshoot at fast.
LOOPS = [("sau", 0, ["dummy", "xa1u", "xa2u", "dummy"]),
         ("sl", 1, ["xq1", "xq2", "tap"]),
         ("sb", 2, ["dummy", "xb1", "xb2", "dummy"]),
         ("su", 3, ["xq4", "xq3", "tap"]),
         ("sal", 4, ["dummy", "xa1l", "xa2l", "dummy"])]

FLOORPLAN = [
    ("p", LOOPS),
    ("mirror", LOOPS),
    ("p", [("gau", 0, ["xlsau"]), ("gl", 1, ["xls1"]), ("gb", 2, ["xlsb"]), ("gu", 3, ["xls2"]),
           ("gal", 4, ["xlsal"])]),
    ("p", [("VDD", 0, ["xtau", "xpau", "|", "xt1", "xp1", "|", "xtb", "xpb", "xpcas", "|",
                       "xt2", "xp2", "|", "xtal", "xpal"])]),
    ("p", [("aud", 2, ["xcu"]), ("ald", 2, ["xcl"])]),
    ("n", [("VSS", None, ["dummy", "xmc0", "xmu0", "xml0", "xmu1", "xml1", "xmuc", "xmlc",
                          "xml2", "xmu2", "xml3", "xmu3", "xmc1", "dummy"])]),
    ("n", [("VSS", None, ["xn1", "xmcc0", "xncas", "xfn", "xfs", "xmcc1", "xn2"])]),
]

# floorplan (um)
UNIT_MAX = 11.0       # widest strip before it gets a tap at each end
WELL_GAP = 1.60
TRACK_PITCH = 0.50
TRACK_WIDTH = 0.30
STRAP = 0.26
TRUNK_PITCH = 0.90
TRUNK_BERTH = 2.0
TRUNK_WIDTH = 0.40
MIM_GAP = 2.0
MIM_STRAP = 0.60


class Row:
    """Units placed left to right on one baseline, their terminals strapped down to a channel."""

    def __init__(self, drawing, kind, base, height, cursor):
        self.drawing, self.kind, self.base, self.height = drawing, kind, base, height
        self.cursor = cursor
        self.taps, self.actives = [], []
        self.straps = []      # (x, top, net)
        self.wells = []       # (net, x0, x1)

    def tap(self, left, width, net):
        right, strap = body_tap(self.drawing, self.kind, left, self.base, width, net)
        self.straps.append(strap)
        self.taps.append((left, right))
        return right

    def place(self, count, width, length, drain, gate, source, tap_net, start=None):
        """One strip of fingers, with a tap ahead of it at a start and for every NMOS strip."""
        span = strip_length(count, length)
        x0 = self.cursor + SPACE
        if start is not None or self.kind == "n":
            left = max(self.cursor + SPACE, start if start is not None else -1e9)
            self.tap(left, width, tap_net)
            x0 = left - TAP_X[0]
        elif x0 + span - self.taps[-1][1] > TAP_REACH:
            x0 = self.tap(self.cursor + SPACE, width, tap_net) + SPACE
        self.cursor, straps = mos_strip(self.drawing, self.kind, x0, self.base, count, width,
                                        length, drain, gate, source)
        self.straps += straps
        self.actives.append((x0, self.cursor))
        if span > UNIT_MAX:
            self.cursor = self.tap(self.cursor + SPACE, width, tap_net)
        return x0

    def close(self, width, tap_net):
        """A tap at the end of a well whose far end is out of reach of the last one."""
        if self.cursor - self.taps[-1][1] > TAP_REACH:
            self.cursor = self.tap(self.cursor + SPACE, width, tap_net)

    def check_reach(self):
        """Latch-up: every point of every diffusion within TAP_REACH of a tap."""
        taps = sorted(self.taps)
        for x0, x1 in self.actives:
            points = [x0, x1] + [(a[1] + b[0]) / 2 for a, b in zip(taps, taps[1:])
                                 if x0 < (a[1] + b[0]) / 2 < x1]
            worst = max(min(max(t0 - x, x - t1, 0) for t0, t1 in taps) for x in points)
            if worst > TAP_REACH:
                raise SystemExit(f"diffusion at {x0:.2f} to {x1:.2f} is {worst:.2f} um from a tap")

    def device(self, name, device, tap_net, start=None, share=1):
        drain, gate, source, body = device["nodes"]
        if body != tap_net:
            raise SystemExit(f"{name}: body on {body}, its place in the floorplan needs {tap_net}")
        count, width = fingers(device["w"] / share)
        per_unit = max(1, int((UNIT_MAX - 2 * END + GAP) / (device["l"] + GAP)))
        left = None
        while count > 0:
            here = min(count, per_unit)
            x0 = self.place(here, width, device["l"], drain, gate, source, tap_net, start)
            left = x0 if left is None else left
            start, count = None, count - here
        return left

    def reflect(self, axis):
        """Takes the records of a row drawn mirrored into the mirrored frame."""
        def flip(x):
            return 2 * axis - x
        self.straps = [(flip(x), top, net) for x, top, net in self.straps]
        self.taps = [(flip(x1), flip(x0)) for x0, x1 in self.taps]
        self.actives = [(flip(x1), flip(x0)) for x0, x1 in self.actives]
        self.wells = [(net, flip(x1), flip(x0)) for net, x0, x1 in self.wells]
        self.cursor = max(x1 for _, _, x1 in self.wells) - WELL


def place_rows(drawing, mosfets, x_start):
    shares = {}
    for _, wells in FLOORPLAN:
        for name in (n for _, _, names in wells for n in names if n in mosfets):
            shares[name] = shares.get(name, 0) + 1

    def finger_width(name):
        return fingers(mosfets[name]["w"] / shares[name])[1]

    heights = [max([0.42] + [finger_width(n) for _, _, names in wells for n in names
                             if n in mosfets]) for _, wells in FLOORPLAN]
    rows, columns, base = [], [], 0.0
    for number, (kind, wells) in enumerate(FLOORPLAN):
        row = Row(drawing, "n" if kind == "n" else "p", base, heights[number], x_start)
        if kind == "mirror":
            above = rows[-1].wells
            drawing.axis = snap((above[0][1] + above[-1][2]) / 2)
        for well_net, column, names in wells:
            start, first_tap = None, None
            if row.kind == "p":
                start = row.cursor + 2 * WELL + WELL_GAP if row.wells else x_start
                if rows:
                    start = max(start, columns[column] + WELL)
            for position, name in enumerate(names):
                if name == "|":
                    column += 1
                    start = max(row.cursor + SPACE, columns[column] + WELL)
                    continue
                if name == "tap":
                    row.cursor = row.tap(row.cursor + SPACE, heights[number], well_net)
                    continue
                if name == "dummy":
                    neighbour = names[position + 1] if position == 0 else names[position - 1]
                    row.place(1, finger_width(neighbour), mosfets[neighbour]["l"], well_net,
                              well_net, well_net, well_net, start)
                else:
                    row.device(name, mosfets[name], well_net, start, shares[name])
                if first_tap is None:
                    first_tap = row.taps[-1][0]
                start = None
            if row.kind == "p":
                row.close(heights[number], well_net)
                row.wells.append((well_net, first_tap - WELL, row.cursor + WELL))
                if not rows:
                    columns.append(first_tap - WELL)
        if drawing.axis is not None:
            row.reflect(drawing.axis)
            drawing.axis = None
        row.check_reach()
        rows.append(row)
        row.bottom = base - 1.2 - TRACK_PITCH * len({s[2] for s in row.straps})
        if number + 1 < len(FLOORPLAN):
            base = row.bottom - 1.5 - heights[number + 1]
    return rows


def place_trunks(rows, channels, nets):
    """A met3 trunk near each net that spans several rows, clear of the others.

    The wells' nets (loop sources and tail gates) go first and keep a wide berth from every other
    trunk where there is room, because coupling onto them slows the tail loops.
    """
    wells = {net for row in rows for net, _, _ in row.wells}
    trunks = {}
    for net in sorted(nets, key=lambda name: (name not in wells, name)):
        ys = [tracks[net] for tracks in channels if net in tracks]
        if len(ys) < 2 and net not in nets[net]:
            continue
        xs = sorted(s[0] for row in rows for s in row.straps if s[2] == net)
        centre = sum(xs) / len(xs)
        low, high = min(ys) - 0.30, max(ys) + 0.30

        def clear(x, berth):
            return all(abs(x - other_x) >= (berth if wells & {net, other} else TRUNK_PITCH)
                       or high < other_low or low > other_high
                       for other, (other_x, other_low, other_high) in trunks.items())

        for berth in (TRUNK_BERTH, TRUNK_PITCH):
            spot = next((x for x in sorted(xs, key=lambda value: abs(value - centre))
                         if clear(x, berth)), None)
            if spot is not None:
                trunks[net] = (spot, low, high)
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
    return trunks


def draw(schematic, gds_path, wells_path):
    ports, devices = read_schematic(schematic, CELL)
    mosfets = {n: d for n, d in devices.items() if d["model"] in (PFET, NFET)}
    caps = {n: d for n, d in devices.items() if d["model"] == MIM}
    others = [n for n, d in devices.items() if d["model"] not in (PFET, NFET, MIM)]
    if others:
        raise SystemExit(f"no drawing for {', '.join(others)}")

    placed = {n for _, wells in FLOORPLAN for _, _, names in wells for n in names
              if n not in ("dummy", "tap", "|")}
    missing = sorted(set(mosfets) - placed)
    unknown = sorted(placed - set(mosfets))
    if missing or unknown:
        raise SystemExit(f"floorplan and schematic differ: missing {missing}, unknown {unknown}")

    # the largest group of equal units is the integrating capacitor, the rest are compensation
    groups = {}
    for name, d in caps.items():
        groups.setdefault((tuple(d["nodes"][:2]), d["w"], d["l"]), []).append(name)
    array = max(groups.values(), key=len) if groups else []
    compensation = [caps[n] for n in sorted(caps) if n not in array]
    caps = [caps[n] for n in array]

    drawing = Drawing(CELL)
    x_start = 2.0
    rows = place_rows(drawing, mosfets, x_start)

    # wells and the report of each
    report = []
    for row in rows:
        for net, x0, x1 in row.wells:
            y0, y1 = row.base - WELL, row.base + row.height + WELL
            drawing.box("nwell", x0, y0, x1, y1)
            report.append((net, (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))))

    # channels: one met2 track for each net under its row, in the order of first use
    channels = []
    for row in rows:
        order = sorted({s[2] for s in row.straps},
                       key=lambda n: min(s[0] for s in row.straps if s[2] == n))
        top = row.base - 1.2
        tracks = {net: top - TRACK_PITCH * k for k, net in enumerate(order)}
        channels.append(tracks)
        for x, strap_top, net in row.straps:
            y = tracks[net]
            drawing.box("met1", x - STRAP / 2, strap_top, x + STRAP / 2, y - 0.16)
            drawing.square("via", x, y, 0.15)

    # trunks between channels; the capacitor's nets get one even within a row
    top_plate, bottom_plate = (caps[0]["nodes"][:2]) if caps else (None, None)
    forced = {top_plate, bottom_plate}
    nets = {net: (forced if net in forced else set()) for tracks in channels for net in tracks}
    trunks = place_trunks(rows, channels, nets)
    reach = draw_compensation(drawing, compensation, rows, channels, trunks)
    for number, (row, tracks) in enumerate(zip(rows, channels)):
        for net, y in tracks.items():
            xs = [s[0] for s in row.straps if s[2] == net] + reach.get((number, net), [])
            if net in trunks:
                xs.append(trunks[net][0])
                drawing.square("via2", trunks[net][0], y, 0.20)
            drawing.box("met2", min(xs) - 0.30, y - TRACK_WIDTH / 2, max(xs) + 0.30,
                        y + TRACK_WIDTH / 2)
            if net in ports and net not in trunks:
                drawing.box("met2_pin", min(xs) - 0.30, y - TRACK_WIDTH / 2, min(xs) + 0.30,
                            y + TRACK_WIDTH / 2)
                drawing.label("met2_pin", net, min(xs), y)
    for net, (x, low, high) in trunks.items():
        drawing.box("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        if net in ports:
            drawing.box("met3_pin", x - TRUNK_WIDTH / 2, high - 0.60, x + TRUNK_WIDTH / 2, high)
            drawing.label("met3_pin", net, x, high - 0.30)
    unlabelled = set(ports) - set(trunks) - {n for tracks in channels for n in tracks}
    if unlabelled:
        raise SystemExit(f"ports with no device: {sorted(unlabelled)}")

    # substrate ring around the NMOS rows
    right = max(s[0] for row in rows for s in row.straps) + 3.0
    nmos = [row for row in rows if row.kind == "n"]
    ring = (x_start - 1.0, nmos[-1].bottom - 1.0, right, nmos[0].base + nmos[0].height + 1.2)
    substrate_ring(drawing, ring)

    if caps:
        draw_capacitor(drawing, caps, trunks, x_start, rows[0].base + rows[0].height + 3.0)

    outline = drawing.top.dbbox()
    drawing.box("boundary", outline.left, outline.bottom, outline.right, outline.top)
    drawing.layout.write(gds_path)
    with open(wells_path, "w") as out:
        out.write("# net area_um2 edge_um\n")
        for net, area, edge in report:
            out.write(f"{net} {area:.3f} {edge:.3f}\n")


def draw_capacitor(drawing, caps, trunks, x0, y0):
    """MIM units in two rows over one met3 bottom plate, top plates joined by met4 straps."""
    top_plate, bottom_plate = caps[0]["nodes"][:2]
    sizes = {(d["w"], d["l"]) for d in caps}
    if len(sizes) != 1 or any(d["nodes"][:2] != [top_plate, bottom_plate] for d in caps):
        raise SystemExit("capacitor units differ in size or nets")
    side_x, side_y = sizes.pop()
    columns = math.ceil(len(caps) / 2)
    pitch_x, pitch_y = side_x + MIM_GAP, side_y + MIM_GAP
    x1 = x0 + columns * pitch_x - MIM_GAP
    y1 = y0 + 2 * pitch_y - MIM_GAP
    for k in range(len(caps)):
        mim_unit(drawing, x0 + (k % columns) * pitch_x, y0 + (k // columns) * pitch_y, side_x,
                 side_y)

    # met4 only over the via rows: Magic counts met4 over capm as coupling to the bottom plate
    for j in range(2):
        y = y0 + j * pitch_y + side_y / 2
        drawing.box("met4", x0 + 1.0, y - MIM_STRAP / 2, x1 - 1.0, y + MIM_STRAP / 2)
    for i in range(columns):
        x = x0 + i * pitch_x + side_x / 2
        drawing.box("met4", x - MIM_STRAP / 2, y0 + 1.0, x + MIM_STRAP / 2, y1 - 1.0)

    plate_x, plate_low, _ = trunks[bottom_plate]
    link_x, link_low, link_high = trunks[top_plate]
    if not (x0 < plate_x < x1 and x0 + 1.0 < link_x < x1 - 1.0):
        raise SystemExit("the capacitor's trunks lie outside its array")
    drawing.box("met3", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    drawing.box("met3", plate_x - TRUNK_WIDTH / 2, plate_low, plate_x + TRUNK_WIDTH / 2, y0)
    drawing.square("via3", link_x, link_high - 0.20, 0.20)
    drawing.box("met4", link_x - MIM_STRAP / 2, link_high - 0.50, link_x + MIM_STRAP / 2,
                y0 + side_y / 2)


def draw_compensation(drawing, caps, rows, channels, trunks):
    """Small MIMs in a row beside the first channel that holds all their nets.

    Each bottom plate joins one met3 plate, which drops to its net's track. Each top plate reaches
    its own track through met4 and a met3 pad below the plate. Returns the x of every drop, by
    (row, net), so that the tracks are drawn out to it.
    """
    if not caps:
        return {}
    nets = {net for d in caps for net in d["nodes"][:2]}
    bottoms = {d["nodes"][1] for d in caps}
    if len(bottoms) != 1:
        raise SystemExit("compensation capacitors need one common bottom plate net")
    number = next((k for k, tracks in enumerate(channels) if nets <= set(tracks)), None)
    if number is None:
        raise SystemExit(f"no channel holds all of {sorted(nets)}")
    row, tracks = rows[number], channels[number]

    # clear of every trunk and of the device rows, above the channel
    x0 = max([t[0] for t in trunks.values()] + [r.cursor for r in rows if r.kind == "p"]) + 3.0
    y0 = row.base + 1.3
    plate = 0.5
    reach = {}
    cx = x0 + plate
    for d in caps:
        side_x, side_y = d["w"], d["l"]
        drawing.box("capm", cx, y0, cx + side_x, y0 + side_y)
        x = cx + side_x / 2
        count = int(side_y - 2.0) + 1
        for k in range(count):
            drawing.square("via3", x, y0 + 1.0 + k, 0.20)
        y = tracks[d["nodes"][0]]
        drawing.box("met4", x - MIM_STRAP / 2, y - 0.30, x + MIM_STRAP / 2,
                    y0 + 1.0 + count - 1 + 0.30)
        drawing.square("met3", x, y, 0.50)
        drawing.square("via3", x, y, 0.20)
        drawing.square("via2", x, y, 0.20)
        reach.setdefault((number, d["nodes"][0]), []).append(x)
        cx += side_x + MIM_GAP
    x1 = cx - MIM_GAP + plate
    y1 = y0 + max(d["l"] for d in caps) + plate
    drawing.box("met3", x0, y0 - plate, x1, y1)

    # bottom plate drop at the left edge, away from the pads
    bottom = bottoms.pop()
    x, y = x0 + 0.25, tracks[bottom]
    drawing.box("met3", x - 0.25, y - 0.25, x + 0.25, y0 - plate)
    drawing.square("via2", x, y, 0.20)
    reach.setdefault((number, bottom), []).append(x)
    return reach


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: pohsi_integrator.py SCHEMATIC OUT.gds WELLS.txt")
    draw(*sys.argv[1:])
