"""Device primitives that every drawn pohsi cell shares."""

import math
import re

import klayout.db as db

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
    "met2_pin": (69, 16), "met3_pin": (70, 16),
}

# device rules (um), see the kit's DRC decks
GRID = 0.005
FINGER_MAX = 5.0      # widest finger
TAP_REACH = 14.5      # latch-up: every diffusion within 15 of a tap
END = 0.30            # diffusion past the outer gates
GAP = 0.30            # gate to gate, one contact column
BAR = (-0.50, -0.20)  # gate bar below the diffusion
PAD_Y = -0.65         # gate contact, under the first gate
TAP_X = (-0.71, -0.30)  # tap ahead of a strip
SPACE = 0.30          # active to active, implants meet half way
IMPLANT = 0.125
WELL = 0.20


def snap(value):
    return round(value / GRID) * GRID


def parse_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"unparsed number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path, cell):
    """Ports and kit devices of one subcircuit, each device with its nodes, W and L."""
    ports, devices, inside = None, {}, False
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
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
        raise SystemExit(f"{path}: no subcircuit {cell}")
    return ports, devices


def fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    # finger widths on the grid only, so the fingers sum to the schematic W
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count, snap(width / count)


def strip_length(count, length):
    return 2 * END + count * length + (count - 1) * GAP


class Drawing:
    """One top cell drawn in um on the grid, optionally mirrored about a vertical axis."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.axis = None

    def flip(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = self.flip(x0), self.flip(x1)
        box = db.Box(round(snap(min(x0, x1)) * 1000), round(snap(min(y0, y1)) * 1000),
                     round(snap(max(x0, x1)) * 1000), round(snap(max(y0, y1)) * 1000))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        trans = db.Trans(round(snap(self.flip(x)) * 1000), round(snap(y) * 1000))
        self.top.shapes(self.index[layer]).insert(db.Text(text, trans))


# The contacts below return their straps as (x, y, net): the point where a met1 strap leaves the
# mcon, for the cell to run down to its own wiring.

def contact_column(drawing, x, y0, y1, net):
    """Licons in active, li1 over them, one mcon at the top."""
    count = int((y1 - y0 - 2 * 0.06 + 0.17) / 0.34 + 1e-9)
    if count < 1:
        raise SystemExit(f"active of {y1 - y0:.3f} um is too narrow for a contact")
    start = snap(y0 + (y1 - y0 - (count * 0.34 - 0.17)) / 2)
    for k in range(count):
        drawing.square("licon", x, start + 0.085 + 0.34 * k, 0.17)
    top = start + count * 0.34 - 0.17
    drawing.box("li", x - 0.085, start - 0.085, x + 0.085, top + 0.085)
    drawing.square("mcon", x, top - 0.085, 0.17)
    return (x, top + 0.06, net)


def body_tap(drawing, kind, left, y, width, net):
    """Tap to the body of a PMOS ("p", in its n-well) or NMOS ("n") strip of the given width.

    Returns the tap's right edge and its strap.
    """
    right, top = left + TAP_X[1] - TAP_X[0], y + max(width, 0.42)
    implant = "nsdm" if kind == "p" else "psdm"
    drawing.box("tap", left, y, right, top)
    drawing.box(implant, left - SPACE / 2, y - IMPLANT, right + SPACE / 2, top + IMPLANT)
    return right, contact_column(drawing, (left + right) / 2, y, top, net)


def mos_strip(drawing, kind, x0, y, count, width, length, drain, gate, source):
    """Fingers of one MOS in a row of diffusion, sources at both ends.

    Returns the strip's right edge and its straps, the gate's first.
    """
    span = strip_length(count, length)
    drawing.box("diff", x0, y, x0 + span, y + width)
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.box(implant, x0 - SPACE / 2, y - IMPLANT, x0 + span + SPACE / 2, y + width + IMPLANT)

    # gates and their bar
    for k in range(count):
        gx = x0 + END + k * (length + GAP)
        drawing.box("poly", gx, y + BAR[0], gx + length, y + width + 0.13)
    last = x0 + END + (count - 1) * (length + GAP) + length
    drawing.box("poly", x0 + END, y + BAR[0], last, y + BAR[1])
    pad_x, pad_y = x0 + END + length / 2, y + PAD_Y
    drawing.square("poly", pad_x, pad_y, 0.37)
    drawing.square("licon", pad_x, pad_y, 0.17)
    drawing.square("npc", pad_x, pad_y, 0.37)
    drawing.box("li", pad_x - 0.085, pad_y - 0.165, pad_x + 0.085, pad_y + 0.165)
    drawing.square("mcon", pad_x, pad_y, 0.17)
    straps = [(pad_x, pad_y + 0.145, gate)]

    # source and drain columns
    for k in range(count + 1):
        if k == 0:
            x = x0 + END - 0.15
        elif k == count:
            x = last + 0.15
        else:
            x = x0 + END + k * (length + GAP) - GAP / 2
        straps.append(contact_column(drawing, x, y, y + width, source if k % 2 == 0 else drain))
    return x0 + span, straps


def substrate_ring(drawing, box):
    """P-tap ring on li1 around the box (x0, y0, x1, y1), contacted every 2 um."""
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


def mim_unit(drawing, x, y, side_x, side_y):
    """One MIM top plate with via3 every 2 um along its two centre lines.

    The met4 that joins units belongs over these via rows only, and the met3 bottom plate is the
    caller's.
    """
    drawing.box("capm", x, y, x + side_x, y + side_y)
    for offset in range(1, int(side_x / 2.0)):
        drawing.square("via3", x + 2.0 * offset, y + side_y / 2, 0.20)
    for offset in range(1, int(side_y / 2.0)):
        if abs(2.0 * offset - side_y / 2) > 0.6:
            drawing.square("via3", x + side_x / 2, y + 2.0 * offset, 0.20)
