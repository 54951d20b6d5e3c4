# =============================================================================
# draw.py  layers, kit PCells, devices and wiring for the stage layout
# =============================================================================

import json
import os
import subprocess
import tempfile

import gdstk

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
ACTIV    = (1, 0)
POLY     = (5, 0)
CONT     = (6, 0)
M1       = (8, 0)
M2       = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
M3       = (30, 0)
NWELL    = (31, 0)
VIA3     = (49, 0)
M4       = (50, 0)
VIA4     = (66, 0)
M5       = (67, 0)
TOPVIA1  = (125, 0)
TM1      = (126, 0)

METALS = [M1, M2, M3, M4, M5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]
PIN    = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
TEXT   = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
SUBSTRATE_TEXT = (40, 25)

# -----------------------------------------------------------------------------
# Rules used by the drawing
# -----------------------------------------------------------------------------
GRID       = 0.005
VIA        = 0.19      # Via1 to Via4
VIA_PAD    = 0.29      # metal around a via, 0.05 on every side
STACK_PAD  = 0.40      # Metal3 and Metal4 islands in a via stack, minimum area
CONT_SIZE  = 0.16
CONT_PAD   = 0.32      # poly and metal around a gate contact, meets Metal1 area
WIRE       = 0.20      # Metal2 to Metal4
PITCH      = 0.50      # track pitch on Metal2 to Metal4
TOP_WIRE   = 1.64      # TopMetal1
TOP_VIA    = 0.42
NTAP_OVER  = 0.24      # NWell beyond n+ tap active


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# -----------------------------------------------------------------------------
# Kit PCells
# -----------------------------------------------------------------------------
# Every PCell is made once into build/gds/pcells, one klayout process for all
# missing ones, which makes them one at a time.

class PCells:
    def __init__(self, folder):
        self.folder = folder
        self.cache = {}
        os.makedirs(folder, exist_ok=True)

    @staticmethod
    def key(kind, params):
        words = [kind] + [f"{name}{params[name]}" for name in sorted(params)]
        return "_".join(words).replace(".", "p")

    def make(self, wanted):
        missing = []
        for kind, params in wanted:
            name = self.key(kind, params)
            if not os.path.exists(os.path.join(self.folder, name + ".gds")) and name not in [m[0] for m in missing]:
                missing.append([name, kind, params])
        if missing:
            with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as spec:
                json.dump(missing, spec)
            environment = dict(os.environ)
            environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
            script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
            subprocess.run(["klayout", "-zz", "-rd", f"spec={spec.name}", "-rd", f"out={self.folder}", "-r", script],
                           check=True, env=environment)
            os.unlink(spec.name)
            for name, _, _ in missing:
                if not os.path.exists(os.path.join(self.folder, name + ".gds")):
                    raise SystemExit(f"draw.py: PCell {name} was not written")

    def polygons(self, kind, params):
        name = self.key(kind, params)
        if name not in self.cache:
            self.make([(kind, params)])
            library = gdstk.read_gds(os.path.join(self.folder, name + ".gds"))
            top = library.top_level()[0]
            self.cache[name] = [p for p in top.polygons]
        return self.cache[name]


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Canvas:
    """A gdstk cell with the drawing primitives the layout uses."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """A straight horizontal or vertical wire between two centre points."""
        if abs(x0 - x1) < 1e-9:
            self.rect(layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)
        elif abs(y0 - y1) < 1e-9:
            self.rect(layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
        else:
            raise ValueError("wire must be straight")

    def via(self, lower, x, y):
        """Via from metal index lower (1 = Metal1) to the next metal, with pads."""
        self.box(METALS[lower - 1], x, y, VIA_PAD)
        self.box(VIAS[lower - 1], x, y, VIA)
        self.box(METALS[lower], x, y, VIA_PAD)

    def stack(self, lower, upper, x, y):
        """Vias from metal lower to metal upper; the metals between get pads of minimum area."""
        for level in range(lower, upper):
            self.via(level, x, y)
        for level in range(lower + 1, upper):
            self.box(METALS[level - 1], x, y, STACK_PAD)

    def place(self, polygons, dx, dy):
        for polygon in polygons:
            copy = polygon.copy()
            copy.translate(dx, dy)
            self.cell.add(copy)

    def label(self, layer, text, x, y, size=None):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        side = size or WIRE
        self.box(PIN[layer], x, y, side)

    def substrate_label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=SUBSTRATE_TEXT[0], texttype=SUBSTRATE_TEXT[1]))


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every device is drawn in its own frame with its terminals brought out as
# Metal2 drops that run straight up to the row's channel: source at the far
# left, gate next to it, drain and bulk tap at the right.

DROP_SOURCE = -1.15
DROP_GATE   = -0.50


class Drop:
    def __init__(self, net, x, y, metal=2):
        self.net, self.x, self.y, self.metal = net, snap(x), snap(y), metal


class Unit:
    """A drawn device: its drops, its extent and its Metal4 pads."""

    def __init__(self, drops, x0, x1, y0, y1, pads=()):
        self.drops, self.x0, self.x1, self.y0, self.y1 = drops, x0, x1, y0, y1
        self.pads = list(pads)


def _bbox(polygons, layer):
    return [p.bounding_box() for p in polygons if (p.layer, p.datatype) == layer]


def mos(canvas, pcells, x, y, kind, w, l, ng, drain, gate, source, bulk):
    """Draw one sg13_lv MOS with its own tap at (x, y), the active's lower left."""
    finger = w / ng
    if abs(round(finger * 100) - finger * 100) > 1e-6:
        raise SystemExit(f"draw.py: finger width {finger} um is no multiple of 10 nm")
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": f"{ng}"}
    polygons = [p for p in pcells.polygons("nmos" if kind == "n" else "pmos", params)
                if (p.layer, p.datatype) in (ACTIV, POLY, CONT, M1, PSD, NWELL)]
    canvas.place(polygons, x, y)
    actives = _bbox(polygons, ACTIV)
    width = max(b[1][0] for b in actives)
    height = max(b[1][1] for b in actives)
    gates = sorted(b[0][0] for b in _bbox(polygons, POLY))
    gates = [g for i, g in enumerate(gates) if i == 0 or g - gates[i - 1] > 0.01]
    strips = sorted({round((b[0][0] + b[1][0]) / 2, 4) for b in _bbox(polygons, M1)})

    # sources joined under the active
    sources, drains = strips[0::2], strips[1::2]
    for xs in sources:
        canvas.rect(M1, x + xs - 0.08, y - 0.55, x + xs + 0.08, y + 0.05)
    canvas.rect(M1, x + DROP_SOURCE - 0.15, y - 0.55, x + sources[-1] + 0.08, y - 0.25)
    canvas.via(1, x + DROP_SOURCE, y - 0.40)

    # gates joined above the active
    canvas.rect(POLY, x + DROP_GATE - 0.20, y + height + 0.10, x + gates[-1] + l, y + height + 0.60)
    canvas.box(CONT, x + DROP_GATE, y + height + 0.40, CONT_SIZE)
    canvas.box(M1, x + DROP_GATE, y + height + 0.40, CONT_PAD)
    canvas.via(1, x + DROP_GATE, y + height + 0.40)

    # drains joined on Metal2 across the middle
    for xd in drains:
        canvas.via(1, x + xd, y + height / 2)
        canvas.box(M1, x + xd, y + height / 2, VIA_PAD, 0.40)
    right = width + 0.50
    canvas.rect(M2, x + drains[0] - VIA_PAD / 2, y + height / 2 - VIA_PAD / 2, x + right + WIRE / 2, y + height / 2 + VIA_PAD / 2)

    # own tap
    tap_x0, tap_x1 = width + 0.95, width + 1.65
    tap_height = max(height, 0.60)
    canvas.rect(ACTIV, x + tap_x0, y, x + tap_x1, y + tap_height)
    count = int((tap_height - 0.14 - CONT_SIZE) / 0.36) + 1
    start = (tap_height - (count - 1) * 0.36) / 2
    for index in range(count):
        canvas.box(CONT, x + (tap_x0 + tap_x1) / 2, y + start + index * 0.36, CONT_SIZE)
    canvas.rect(M1, x + tap_x0 + 0.17, y + start - 0.13, x + tap_x1 - 0.17, y + start + (count - 1) * 0.36 + 0.13)
    tap_drop = (tap_x0 + tap_x1) / 2
    canvas.via(1, x + tap_drop, y + start + (count - 1) * 0.36)
    if kind == "n":
        canvas.rect(PSD, x + tap_x0 - 0.03, y - 0.03, x + tap_x1 + 0.03, y + tap_height + 0.03)
        x0, x1 = DROP_SOURCE - 0.30, tap_x1 + 0.05
    else:
        canvas.rect(NWELL, x + DROP_SOURCE - 0.45, y - 0.75, x + tap_x1 + NTAP_OVER + 0.1, y + height + 0.85)
        x0, x1 = DROP_SOURCE - 0.45, tap_x1 + NTAP_OVER + 0.1
    drops = [Drop(source, x + DROP_SOURCE, y - 0.40), Drop(gate, x + DROP_GATE, y + height + 0.40),
             Drop(drain, x + right, y + height / 2), Drop(bulk, x + tap_drop, y + start + (count - 1) * 0.36)]
    return Unit(drops, x + x0, x + x1, y - 0.75, y + height + 0.85)


# -----------------------------------------------------------------------------
# Rows and channels
# -----------------------------------------------------------------------------
# A row is a line of units. Its channel above holds one Metal3 track for every
# net that the row's drops carry, and each drop runs up on Metal2 to its track.
# Nets that reach other rows rise on Metal4, which no device uses.

GAP = 0.80


class Row:
    def __init__(self, canvas, pcells, x, y):
        self.canvas, self.pcells = canvas, pcells
        self.x, self.y = x, y
        self.units = []
        self.through = []   # Metal4 drops that rise from a row below

    def mos(self, kind, w, l, ng, drain, gate, source, bulk):
        cursor = self.cursor
        offset = -DROP_SOURCE + (0.45 if kind == "p" else 0.30)
        self.units.append(mos(self.canvas, self.pcells, cursor + offset, self.y, kind, w, l, ng, drain, gate, source, bulk))

    def add(self, unit):
        self.units.append(unit)

    @property
    def cursor(self):
        return self.x if not self.units else self.units[-1].x1 + GAP

    @property
    def top(self):
        return max(unit.y1 for unit in self.units)

    @property
    def right(self):
        return max(unit.x1 for unit in self.units)

    @property
    def left(self):
        return min(unit.x0 for unit in self.units)

    def drops(self):
        return [drop for unit in self.units for drop in unit.drops] + self.through

    def track_order(self, shield, shielded, pairs=()):
        """Tracks from the bottom up, with a shield either side of every
        shielded net. The halves of a pair that are both in the row are
        shielded too and take neighbouring tracks, so each sees the same
        shields and neither couples to the other."""
        partner = {}
        for first, second in pairs:
            partner[first], partner[second] = (first, second), (first, second)
        nets = []
        for drop in sorted(self.drops(), key=lambda d: d.x):
            if drop.net not in nets:
                nets.append(drop.net)
        order = []
        for net in nets:
            if net in order:
                continue
            group = partner.get(net, (net,))
            paired = len(group) == 2 and all(n in nets for n in group)
            if net in shielded or paired:
                if not order or order[-1] != shield:
                    order.append(shield)
                for member in group:
                    order += [member, shield]
            elif net != shield or shield not in order:
                order.append(net)
        return order

    def channel_height(self, shield, shielded, pairs=()):
        return 0.40 + len(self.track_order(shield, shielded, pairs)) * PITCH

    def tracks(self, shield, shielded, pairs=()):
        """{net: [track y]}, the first of them the one its drops land on."""
        base = self.top + 0.40
        tracks = {}
        for index, net in enumerate(self.track_order(shield, shielded, pairs)):
            tracks.setdefault(net, []).append(snap(base + index * PITCH))
        return tracks

    def channel(self, shield, shielded, reach, pairs=()):
        """Draw the channel. A track spans its drops and the x of every riser
        in reach; the shields span the row and are joined at its left end."""
        drops = self.drops()
        tracks = self.tracks(shield, shielded, pairs)
        for net, ys in tracks.items():
            xs = [drop.x for drop in drops if drop.net == net] + reach.get(net, [])
            for index, y in enumerate(ys):
                if net == shield and index > 0:
                    self.canvas.wire(M3, self.left, y, self.right, y, VIA_PAD)
                    continue
                low, high = min(xs + ([self.left] if net == shield else [])), max(xs + ([self.right] if net == shield else []))
                self.canvas.wire(M3, low, y, max(high, low + 0.80), y, VIA_PAD)
        if len(tracks.get(shield, [])) > 1:
            ys = tracks[shield]
            self.canvas.wire(M4, self.left, ys[0], self.left, ys[-1])
            for y in ys:
                self.canvas.via(3, self.left, y)
        for drop in drops:
            y = tracks[drop.net][0]
            if drop.metal == 2:
                self.canvas.wire(M2, drop.x, drop.y, drop.x, y)
                self.canvas.via(2, drop.x, y)
            else:
                self.canvas.wire(M4, drop.x, drop.y, drop.x, y)
                self.canvas.via(3, drop.x, y)
        return tracks


# -----------------------------------------------------------------------------
# MIM capacitors and resistors
# -----------------------------------------------------------------------------

def mim(canvas, pcells, x, y, side):
    """A cap_cmim of side x side um with its MIM's lower left at (x, y)."""
    params = {"w": f"{side:g}u", "l": f"{side:g}u"}
    canvas.place(pcells.polygons("cmim", params), x, y)


def top_plate_via(canvas, x, y):
    """TopVia1 from TopMetal1 onto a Metal5 island at (x, y)."""
    canvas.box(TOPVIA1, x, y, TOP_VIA)
    canvas.box(M5, x, y, TOP_VIA + 0.20)
    canvas.box(TM1, x, y, TOP_WIRE)


def cap(canvas, pcells, x, y, side, top, bottom):
    """A cap_cmim with its top plate brought out at the left and its bottom plate at the right."""
    mim(canvas, pcells, x, y, side)
    middle = y + side / 2
    canvas.rect(TM1, x - 2.40, middle - TOP_WIRE / 2, x + 0.50, middle + TOP_WIRE / 2)
    top_plate_via(canvas, x - 1.75, middle)
    canvas.stack(2, 5, x - 1.75, middle)
    canvas.stack(2, 5, x + side + 0.30, middle)
    drops = [Drop(top, x - 1.75, middle), Drop(bottom, x + side + 0.30, middle)]
    return Unit(drops, x - 2.50, x + side + 0.80, y - 0.60, y + side + 0.60, [(d.x, d.y) for d in drops])


def rppd(canvas, pcells, x, y, width, length, first, second):
    """A straight rppd laid along x, its body's lower left at (x, y)."""
    params = {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}
    for polygon in pcells.polygons("rppd", params):
        if (polygon.layer, polygon.datatype) == PIN[M1]:
            continue
        copy = polygon.copy()
        copy.rotate(-1.5707963267948966)
        copy.translate(x, y + width)
        canvas.cell.add(copy)
    middle = y + width / 2
    canvas.via(1, x - 0.28, middle)
    canvas.via(1, x + length + 0.28, middle)
    drops = [Drop(first, x - 0.28, middle), Drop(second, x + length + 0.28, middle)]
    return Unit(drops, x - 0.75, x + length + 0.75, y - 0.70, y + width + 0.70)
