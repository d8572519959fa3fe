import argparse
import os
import re

import klayout.db as db

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
PIN = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# every length below is in nm
SD = 290
FINGER_MAX = 10000
ITEM_GAP = 2000
WELL_GAP = 6000
TRACK = 400
TRACK_PITCH = 800
STUB = 340
STUB_PITCH = 700

# gate and drain bars above the diffusion, source bar and rail below; the poly gate bar clears
# the dummies' end caps so that it can run over them
POLY_BAR = 350
GATE_BAR = (760, 1080)
DRAIN_BAR = (1460, 1780)
SOURCE_BAR = (-650, -300)
RAIL = (-2100, -1000)
RAIL_TAP = (-1900, -1200)


def grid(value, step=5):
    return int(round(value / step)) * step


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def fit(lo, hi, size, space):
    """Centres of the most cuts of one size that fit between lo and hi."""
    count = max(1, (hi - lo - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    start = lo + (hi - lo - span) // 2 + size // 2
    return [grid(start + i * (size + space)) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    for x in fit(x0, x1, size, space):
        for y in fit(y0, y1, size, space):
            box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via1_row(cell, x0, x1, y0, y1):
    cuts(cell, VIA1, x0 + 55, y0 + 85, x1 - 55, y1 - 85, 150, 170)


def tap_strip(cell, x0, y0, x1, y1, implant):
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    box(cell, LI, x0, y0, x1, y1)
    cuts(cell, LICON, x0 + 120, y0 + 120, x1 - 120, y1 - 120, 170, 170)
    cuts(cell, MCON, x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)


class Pin:
    def __init__(self, net, x0, x1, y, via=True):
        self.net, self.x0, self.x1, self.y = net, min(x0, x1), max(x0, x1), y
        self.via = via


class Item:
    """One placed block: its own cell, its pins (met2 bars at y) and its outline."""

    def __init__(self, cell, pins, bbox, kind, well=False):
        self.cell, self.pins, self.bbox, self.kind = cell, pins, bbox, kind
        self.well = well
        self.trans = db.Trans()
        self.partner = None

    def placed_pins(self):
        out = []
        for pin in self.pins:
            a = self.trans * db.Point(pin.x0, pin.y)
            b = self.trans * db.Point(pin.x1, pin.y)
            out.append(Pin(pin.net, a.x, b.x, a.y, pin.via))
        return out

    def placed_bbox(self):
        return self.bbox.transformed(self.trans)


# devices

def parse_device(words):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return {"model": plain[-1], "nets": plain[:-1],
            "w": float(params.get("w", 0)), "l": float(params.get("l", 0))}


def read_schematic(path, name="cestra_ota"):
    devices = {}
    ports = None
    inside = False
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            devices[words[0]] = parse_device(words)
    if ports is None:
        raise ValueError(f"{path} has no subcircuit {name}")
    return ports, devices


def fingers(width_um, least=1, step=1):
    """Fewest fingers under the widest finger. Fingers of 7 um and more share the model bin of
    the wide schematic device, so they are kept that wide where the width allows."""
    width = width_um * 1000
    count = least
    while width / count > FINGER_MAX:
        count += step
    return count, grid(width / count)


def mos(layout, name, polarity, lvt, length, finger, segments, source, rail=False, dummies=False, span=0):
    """Fingers on one diffusion. segments holds (gate, drain, fingers) in order, and the source
    columns between them are shared. Dummy fingers at both ends tie to the source."""
    cell = layout.create_cell(name)
    pitch = length + SD
    gates = []
    for gate, drain, count in segments:
        gates += [(gate, drain)] * count
    if dummies and len(gates) % 2:
        raise ValueError(f"{name}: end dummies need an even number of fingers")
    if dummies:
        gates = [(None, source)] + gates + [(None, source)]
    total = len(gates)
    columns = [source]
    for gate, drain in gates:
        columns.append(drain if columns[-1] == source else source)
    width = (total + 1) * SD + total * length
    pad = max(0, (span - width) // 2)
    top = finger
    centres = [index * pitch + SD // 2 for index in range(total + 1)]
    drains = []
    for net in columns:
        if net != source and net not in drains:
            drains.append(net)
    drain_rows = {net: top + DRAIN_BAR[0] + row * 700 for row, net in enumerate(drains)}

    box(cell, DIFF, 0, 0, width, top)
    box(cell, NSDM if polarity == "n" else PSDM, -125, -125, width + 125, top + 125)
    if lvt:
        box(cell, LVTN, -180, -180, width + 180, top + 180)

    # source and drain columns
    licon_y = fit(80, top - 80, 170, 170)
    mcon_y = fit(30, top - 30, 170, 190)
    for x, net in zip(centres, columns):
        box(cell, LI, x - 85, 0, x + 85, top)
        for y in licon_y:
            box(cell, LICON, x - 85, y - 85, x + 85, y + 85)
        for y in mcon_y:
            box(cell, MCON, x - 85, y - 85, x + 85, y + 85)
        if net == source:
            box(cell, MET1, x - 130, RAIL[1] if rail else SOURCE_BAR[0], x + 130, mcon_y[-1] + 145)
        else:
            row = drain_rows[net]
            box(cell, MET1, x - 130, mcon_y[0] - 145, x + 130, row + 320)
            box(cell, VIA1, x - 75, row + 85, x + 75, row + 235)

    # gate fingers, and one bar for each run of fingers on the same gate
    bars = []
    for index, (gate, drain) in enumerate(gates):
        x0 = index * pitch + SD
        if gate is None:
            middle = x0 + length // 2
            box(cell, POLY, x0, -270, x0 + length, top + 130)
            box(cell, POLY, middle - 165, -600, middle + 165, -270)
            box(cell, NPC, middle - 185, -620, middle + 185, -250)
            box(cell, LICON, middle - 85, -520, middle + 85, -350)
            box(cell, LI, middle - 85, -600, middle + 85, -270)
            box(cell, MCON, middle - 85, -520, middle + 85, -350)
            continue
        box(cell, POLY, x0, -130, x0 + length, top + POLY_BAR)
        if bars and bars[-1][0] == gate and bars[-1][2] == x0 - pitch:
            bars[-1][2] = x0
        else:
            bars.append([gate, x0, x0])

    pins = []
    for gate, first, last in bars:
        x0, x1 = first, last + length
        if len(bars) == 1:
            x0, x1 = 0, width
        base = top + POLY_BAR
        box(cell, POLY, x0, base, x1, base + 350)
        licons = fit(x0 + 80, x1 - 80, 170, 170)
        for x in licons:
            box(cell, LICON, x - 85, base + 110, x + 85, base + 280)
        box(cell, NPC, licons[0] - 185, base + 10, licons[-1] + 185, base + 380)
        box(cell, LI, x0, base + 110, x1, base + 280)
        risers = [x for x, net in zip(centres, columns) if net == source and x0 + 85 <= x <= x1 - 85]
        if not risers:
            raise ValueError(f"{name}: the gate bar of {gate} has no source column to rise from")
        for x in risers:
            box(cell, MCON, x - 85, base + 110, x + 85, base + 280)
            box(cell, MET1, x - 130, base + 50, x + 130, top + GATE_BAR[1])
            box(cell, VIA1, x - 75, top + GATE_BAR[0] + 85, x + 75, top + GATE_BAR[1] - 85)
        if len(bars) == 1:
            x0, x1 = -pad, width + pad
        box(cell, MET2, x0, top + GATE_BAR[0], x1, top + GATE_BAR[1])
        pins.append(Pin(gate, x0, x1, top + (GATE_BAR[0] + GATE_BAR[1]) // 2))

    for net, row in drain_rows.items():
        box(cell, MET2, -pad, row, width + pad, row + 320)
        pins.append(Pin(net, -pad, width + pad, row + 160))

    # source bar, or the rail itself
    if rail:
        box(cell, MET1, 0, RAIL[1], width, SOURCE_BAR[1])
    else:
        box(cell, MET1, 0, SOURCE_BAR[0], width, SOURCE_BAR[1])
        box(cell, MET2, -pad, SOURCE_BAR[0], width + pad, SOURCE_BAR[1])
        for x, net in zip(centres, columns):
            if net == source:
                box(cell, VIA1, x - 75, -550, x + 75, -400)
        pins.append(Pin(source, -pad, width + pad, (SOURCE_BAR[0] + SOURCE_BAR[1]) // 2))

    high = top + DRAIN_BAR[0] + (len(drains) - 1) * 700 + 320
    outline = db.Box(-300 - pad, RAIL[1] if rail else SOURCE_BAR[0], width + 300 + pad, high)
    return Item(cell, pins, outline, polarity)


def group(layout, name, parts, gap):
    cell = layout.create_cell(name)
    pins = []
    x = 0
    for part in parts:
        shift = db.Trans(x - part.bbox.left, 0)
        cell.insert(db.CellInstArray(part.cell.cell_index(), shift))
        part.trans = shift
        pins += part.placed_pins()
        x += part.bbox.width() + gap
    outline = db.Box(0, min(p.bbox.bottom for p in parts), x - gap, max(p.bbox.top for p in parts))
    return Item(cell, pins, outline, "n")


def isolated(layout, name, inner, body, source_is_body):
    """An nfet in its own p-well over deep n-well: body rail below, n-well ring tied to vdd."""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans()))
    pins = list(inner.pins)
    inner_box = inner.bbox
    x0, x1 = inner_box.left, inner_box.right

    # body rail
    tap_strip(cell, x0 + 200, -1300, x1 - 200, -900, PSDM)
    box(cell, MET1, x0 + 200, -1420, x1 - 200, -820)
    if source_is_body:
        box(cell, MET1, 0, -820, inner_box.right - 300, SOURCE_BAR[1])
    else:
        box(cell, MET2, x0 + 200, -1420, x1 - 200, -1100)
        via1_row(cell, x0 + 200, x1 - 200, -1420, -1100)
        pins.append(Pin(body, x0 + 200, x1 - 200, -1260))

    hole = db.Box(x0 - 800, -2200, x1 + 800, inner_box.top + 800)
    deep = hole.enlarged(1030, 1030)
    outer = deep.enlarged(400, 400)
    box(cell, DNWELL, deep.left, deep.bottom, deep.right, deep.top)
    ring = db.Region(outer) - db.Region(hole)
    cell.shapes(layout.layer(*NWELL)).insert(ring)

    # ring tap on n-well, with met1 all round
    tap_in = hole.enlarged(400, 400)
    tap_out = hole.enlarged(1030, 1030)
    for (a, b, c, d) in [
            (tap_out.left, tap_in.top, tap_out.right, tap_out.top),
            (tap_out.left, tap_out.bottom, tap_out.right, tap_in.bottom),
            (tap_out.left, tap_in.bottom, tap_in.left, tap_in.top),
            (tap_in.right, tap_in.bottom, tap_out.right, tap_in.top)]:
        box(cell, TAP, a, b, c, d)
        box(cell, LI, a, b, c, d)
        box(cell, MET1, a, b, c, d)
        cuts(cell, LICON, a + 80, b + 80, c - 80, d - 80, 170, 340)
        cuts(cell, MCON, a + 60, b + 60, c - 60, d - 60, 170, 500)
    ntap = db.Region(tap_out) - db.Region(tap_in)
    cell.shapes(layout.layer(*NSDM)).insert(ntap.sized(125) & db.Region(outer))
    box(cell, MET2, tap_out.left, tap_in.top, tap_out.right, tap_out.top)
    via1_row(cell, tap_out.left, tap_out.right, tap_in.top, tap_out.top)
    pins.append(Pin("vdd", tap_out.left, tap_out.right, (tap_in.top + tap_out.top) // 2))

    return Item(cell, pins, outer, "n", well=True)


def resistor(layout, name, width_um, length_um, nets):
    """High-resistance poly along x, with its two heads of 2 um contact slots."""
    cell = layout.create_cell(name)
    width, length = grid(width_um * 1000), grid(length_um * 1000)
    head = 2080
    total = length + 2 * head
    box(cell, POLY, 0, 0, total, width)
    box(cell, POLYRES, head, 0, head + length, width)
    side = max(200, (1270 - width) // 2)
    box(cell, RPM, -200, -side, total + 200, width + side)
    box(cell, PSDM, -110, -110, total + 110, width + 110)
    box(cell, NPC, -95, -95, total + 95, width + 95)
    slots = [width // 2] if width < 1000 else fit(285 - 95, width - 285 + 95, 190, 520)
    pins = []
    middle = width // 2
    for net, (a, b) in zip(nets, [(0, head + 80), (head + length - 80, total)]):
        for y in slots:
            box(cell, LICON, a + 80, y - 95, b - 80, y + 95)
        box(cell, LI, a, 0, b, width)
        mcon_x = fit(a + 95, b - 95, 170, 190)
        for y in fit(90, width - 90, 170, 190):
            for x in mcon_x:
                box(cell, MCON, x - 85, y - 85, x + 85, y + 85)
        low, high = (middle - 200, middle + 200) if width < 1000 else (20, width - 20)
        box(cell, MET1, a + 25, low, b - 25, high)
        reach = min(4000, (length - 1000) // 2)
        bar = (a + 25, b - 25 + reach) if a == 0 else (a + 25 - reach, b - 25)
        box(cell, MET2, bar[0], middle - 160, bar[1], middle + 160)
        via1_row(cell, a + 25, b - 25, middle - 160, middle + 160)
        pins.append(Pin(net, bar[0], bar[1], middle))
    outline = db.Box(-200, -side, total + 200, width + side)
    return Item(cell, pins, outline, "r")


def mim(layout, name, width_um, length_um, nets):
    """Metal3-capm-metal4 capacitor; both plates leave on the top side towards the channel."""
    cell = layout.create_cell(name)
    width, length = grid(width_um * 1000), grid(length_um * 1000)
    top_net, bottom_net = nets
    box(cell, CAPM, 0, 0, width, length)
    box(cell, MET3, -200, -200, width + 200, length + 200)
    box(cell, MET4, 195, 195, width - 195, length - 195)
    cuts(cell, VIA3, 300, 300, width - 300, length - 300, 200, 200)

    # bottom plate tab on the left, top plate tab on the right
    tab = max(2000, grid(width * 0.4))
    landing = (length + 1700, length + 2700)
    box(cell, MET3, -200, length + 200, -200 + tab, landing[1])
    a, b = width - tab, width - 195
    box(cell, MET4, a, length - 600, b, landing[1])
    box(cell, MET3, a, landing[0], b, landing[1])
    cuts(cell, VIA3, a + 90, landing[0] + 90, b - 90, landing[1] - 90, 200, 200)
    pins = [Pin(bottom_net, -200, -200 + tab, landing[1] - 170, via=False),
            Pin(top_net, a, b, landing[1] - 170, via=False)]
    outline = db.Box(-200, -200, width + 200, landing[1])
    return Item(cell, pins, outline, "c")


# floorplan, read from the centre of each row outwards; a pair is (left, right), drawn as mirror
# images, and a tuple in a centre or end list is a matched pair drawn as ABBA
N_CENTRE = [("xinp", "xinn")]
N_PAIRS = [("xtail", "xtail"), ("xnkp", "xnkn"), ("xnsp", "xnsn"), ("xn2p", "xn2n")]
N_LEFT = ["xnvn", "xnvp", "xnpb", "xswb", "xnbx", "xnb", "xne3", ("xm3", "xm4")]
N_RIGHT = ["xne1", ("xm1", "xm2"), "xne2", "xrd1", "xrd2", "xcl", "xrl"]
P_CENTRE = ["xppb", "xpvp", "xpvn", "xpc", "xpck", "xpd"]
P_PAIRS = [("xpcp", "xpcn"), ("xpkp", "xpkn"), ("xp2p", "xp2n"),
           ("xrzp", "xrzn"), ("xccp", "xccn"), ("xcxp", "xcxn"), ("xrsp", "xrsn"),
           ("xcsp", "xcsn")]
SPLIT = {"xtail": 2}
NET_PAIRS = [("inp", "inn"), ("fp", "fn"), ("gp", "gn"), ("kp", "kn"), ("zp", "zn"), ("outp", "outn")]


class Builder:
    def __init__(self, devices, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = devices
        self.drawn = set()
        self.count = 0

    def unique(self, name):
        self.count += 1
        return f"{name}_{self.count}"

    def lookup(self, name):
        if name not in self.devices:
            raise ValueError(f"the floorplan places {name}, which the schematic does not have")
        self.drawn.add(name)
        return self.devices[name]

    def device(self, name, pieces=1):
        device = self.lookup(name)
        model = device["model"]
        if "cap_mim" in model:
            return mim(self.layout, self.unique(name), device["w"], device["l"], device["nets"][:2])
        if "res_high_po" in model:
            size = re.search(r"res_high_po_(\d+)p(\d+)", model)
            width = float(f"{size.group(1)}.{size.group(2)}")
            return resistor(self.layout, self.unique(name), width, device["l"], device["nets"][:2])
        drain, gate, source, body = device["nets"]
        polarity = "p" if "pfet" in model else "n"
        rail = {"n": "vss", "p": "vdd"}[polarity]
        stubs = 2 + (source != rail) + (body != rail) + (body not in (rail, source))
        count, finger = fingers(device["w"] / pieces)
        span = 2 * stubs * STUB_PITCH + 600
        if body != rail:
            inner = mos(self.layout, self.unique(name), polarity, "lvt" in model, grid(device["l"] * 1000),
                        finger, [(gate, drain, count)], source, span=span)
            return isolated(self.layout, self.unique(name + "_well"), inner, body, source == body)
        return mos(self.layout, self.unique(name), polarity, "lvt" in model, grid(device["l"] * 1000),
                   finger, [(gate, drain, count)], source, rail=source == rail, span=span)

    def centroid(self, first, second):
        """Two matched nfets as ABBA with dummies at every end, in one isolated well when their
        bodies are one net. A shared source shares the diffusion as well."""
        a, b = self.lookup(first), self.lookup(second)
        if a["model"] != b["model"] or a["l"] != b["l"] or a["w"] != b["w"] or a["nets"][3] != b["nets"][3]:
            return None
        drain_a, gate_a, source_a, body = a["nets"]
        drain_b, gate_b, source_b = b["nets"][:3]
        lvt, length = "lvt" in a["model"], grid(a["l"] * 1000)
        # an even count keeps a source column at both ends of a quarter, and a shared diffusion
        # needs one inside each quarter too for the gate contact
        count, finger = fingers(a["w"] / 2, 4 if source_a == source_b else 2, 2)
        order = [(gate_a, drain_a, source_a), (gate_b, drain_b, source_b),
                 (gate_b, drain_b, source_b), (gate_a, drain_a, source_a)]
        if source_a == source_b:
            inner = mos(self.layout, self.unique(first + second), "n", lvt, length, finger,
                        [(gate, drain, count) for gate, drain, source in order], source_a, dummies=True)
        else:
            parts = [mos(self.layout, self.unique(first + second), "n", lvt, length, finger,
                         [(gate, drain, count)], source, dummies=True, span=6 * STUB_PITCH + 600)
                     for gate, drain, source in order]
            inner = group(self.layout, self.unique(first + second), parts, 700)
        if body == "vss":
            return inner
        return isolated(self.layout, self.unique(first + second + "_well"), inner, body,
                        source_a == source_b == body)

    def entry(self, spec):
        if isinstance(spec, tuple):
            item = self.centroid(*spec)
            if item is not None:
                return [item]
            return [self.device(name) for name in spec]
        return [self.device(spec)]

    def row(self, centre, pairs, left=(), right=()):
        """Items of one row from the centre outwards, with their x set."""
        middle = [item for spec in centre for item in self.entry(spec)]
        x = 0
        previous = None
        for item in middle:
            x += WELL_GAP if item.well and previous is not None and previous.well else 0
            item.trans = db.Trans(x - item.bbox.left, 0)
            x += item.bbox.width() + ITEM_GAP
            previous = item
        shift = -(x - ITEM_GAP) // 2
        for item in middle:
            item.trans = db.Trans(item.trans.disp.x + shift, 0)
        placed = list(middle)
        low, high = (shift - ITEM_GAP, -shift + ITEM_GAP) if middle else (-ITEM_GAP // 2, ITEM_GAP // 2)

        for first, second in pairs:
            pieces = SPLIT.get(first, 1)
            a = self.device(first, pieces)
            b = self.device(second, pieces)
            gap = WELL_GAP if a.well else 0
            a.trans = db.Trans(low - gap - a.bbox.right, 0)
            b.trans = db.Trans(db.Trans.M90, -(low - gap - b.bbox.right), 0)
            a.partner, b.partner = b, a
            low -= a.bbox.width() + gap + ITEM_GAP
            high += b.bbox.width() + gap + ITEM_GAP
            placed = [a] + placed + [b]

        for specs, step in ((left, -1), (right, 1)):
            previous = (placed[0] if step < 0 else placed[-1]) if placed else None
            for spec in specs:
                for item in self.entry(spec):
                    gap = WELL_GAP if item.well and previous is not None and previous.well else 0
                    if step < 0:
                        item.trans = db.Trans(low - gap - item.bbox.right, 0)
                        low -= item.bbox.width() + gap + ITEM_GAP
                        placed.insert(0, item)
                    else:
                        item.trans = db.Trans(high + gap - item.bbox.left, 0)
                        high += item.bbox.width() + gap + ITEM_GAP
                        placed.append(item)
                    previous = item
        return placed

    def stubs(self, nrow, prow):
        """One stub column for every pin, none closer than the stub pitch to another; a mirrored
        item takes the mirror of its partner's columns where they are free."""
        used = []
        chosen = {}

        def free(x):
            return all(abs(x - other) >= STUB_PITCH for other in used)

        stubs = []
        for item in nrow + prow:
            for index, pin in enumerate(item.placed_pins()):
                low, high = pin.x0 + 250, pin.x1 - 250
                preferred = (low + high) // 2
                if item.partner is not None and (id(item.partner), index) in chosen:
                    preferred = -chosen[(id(item.partner), index)]
                x = pick(low, high, preferred, free)
                used.append(x)
                chosen[(id(item), index)] = x
                stubs.append((pin.net, item, index, x))

        # isolated wells take vdd from the pfet rail, through the run of pfets nearest the centre
        if prow and any(pin.net == "vdd" for item in nrow for pin in item.pins):
            run = min(wells(prow), key=lambda run: 0 if run[0] <= 0 <= run[1] else min(abs(run[0]), abs(run[1])))
            stubs.append(("vdd", None, 0, pick(run[0] + 1000, run[1] - 1000, 0, free)))
        return stubs

    @staticmethod
    def tracks(spans):
        """Track index of every net, packed greedily by span. The two nets of a pair take one
        track or two neighbours."""
        partner = {}
        for first, second in NET_PAIRS:
            if first in spans and second in spans:
                partner[first], partner[second] = second, first
        tracks = []
        row_of = {}

        def fits(index, net):
            low, high = spans[net]
            return index >= len(tracks) or all(high + 1200 < a or low - 1200 > b for a, b in tracks[index])

        def take(index, net):
            while len(tracks) <= index:
                tracks.append([])
            tracks[index].append(spans[net])
            row_of[net] = index

        for net in sorted(spans, key=lambda net: (spans[net][1] - spans[net][0], net), reverse=True):
            if net in row_of:
                continue
            other = partner.get(net)
            if other is None:
                other, step = net, 0
            else:
                apart = spans[net][1] + 1200 < spans[other][0] or spans[other][1] + 1200 < spans[net][0]
                step = 0 if apart else 1
            index = 0
            while not (fits(index, net) and fits(index + step, other)):
                index += 1
            take(index, net)
            if other != net:
                take(index + step, other)
        return row_of, len(tracks)

    def build(self, nrow, prow, ports):
        top = self.top

        # n row sits on the vss rail; isolated wells and passives clear it
        for item in nrow:
            if item.kind in "rc" or item.well:
                item.trans = db.Trans(item.trans.rot, item.trans.is_mirror(),
                                      db.Vector(item.trans.disp.x, -item.bbox.bottom))
        n_top = max([item.placed_bbox().top for item in nrow], default=0)

        # channel
        stubs = self.stubs(nrow, prow)
        spans = {}
        for net, item, index, x in stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        left_edge = min([stub[3] for stub in stubs], default=0)
        for net in ports:
            if net not in spans and net not in ("vss", "vdd"):
                spans[net] = (left_edge - 3000, left_edge - 1000)
        for net, (low, high) in spans.items():
            if high - low < 2000:
                spans[net] = ((low + high) // 2 - 1000, (low + high) // 2 + 1000)
        row_of, count = self.tracks(spans)
        channel = n_top + 1500
        track_y = {net: channel + row * TRACK_PITCH + TRACK // 2 for net, row in row_of.items()}
        p_base = channel + count * TRACK_PITCH + 1100

        # p row hangs mirrored under its rail
        rail_y = p_base + max([item.bbox.top for item in prow if item.kind == "p"], default=0)
        for item in prow:
            y = rail_y if item.kind == "p" else p_base + item.bbox.top
            turn = db.Trans.R180 if item.trans.is_mirror() else db.Trans.M0
            item.trans = db.Trans(turn, db.Vector(item.trans.disp.x, y))

        for item in nrow + prow:
            top.insert(db.CellInstArray(item.cell.cell_index(), item.trans))

        # rails
        rails = {}
        n_span = [item.placed_bbox() for item in nrow]
        if n_span:
            x0, x1 = min(b.left for b in n_span), max(b.right for b in n_span)
            box(top, MET1, x0, RAIL[0], x1, RAIL[1])
            tap_strip(top, x0 + 200, RAIL_TAP[0], x1 - 200, RAIL_TAP[1], PSDM)
            rails["vss"] = (x0, RAIL[0], x1, RAIL[1])
        runs = wells(prow)
        if runs:
            x0, x1 = runs[0][0], runs[-1][1]
            box(top, MET1, x0, rail_y - RAIL[1], x1, rail_y - RAIL[0])
            rails["vdd"] = (x0, rail_y - RAIL[1], x1, rail_y - RAIL[0])
        for x0, x1, low in runs:
            tap_strip(top, x0 + 200, rail_y - RAIL_TAP[1], x1 - 200, rail_y - RAIL_TAP[0], NSDM)
            box(top, NWELL, x0 - 500, low - 300, x1 + 500, rail_y - RAIL[0] + 400)

        # stubs and their vias
        for net, item, index, x in stubs:
            if item is None:
                y = rail_y - (RAIL[0] + RAIL[1]) // 2
                box(top, MET2, x - 400, y - 400, x + 400, y + 400)
                via1_row(top, x - 400, x + 400, y - 400, y + 400)
                via = True
            else:
                pin = item.placed_pins()[index]
                y, via = pin.y, pin.via
            end = track_y[net]
            box(top, MET3, x - STUB // 2, min(y, end) - 170, x + STUB // 2, max(y, end) + 170)
            if via:
                box(top, VIA2, x - 100, y - 100, x + 100, y + 100)
            box(top, VIA2, x - 100, end - 100, x + 100, end + 100)

        # tracks and labels
        for net, y in track_y.items():
            low, high = spans[net]
            box(top, MET2, low - 300, y - TRACK // 2, high + 300, y + TRACK // 2)
        for net in ports:
            if net in track_y:
                y = track_y[net]
                low, high = spans[net]
                label(top, MET2, net, low - 300, y - TRACK // 2, high + 300, y + TRACK // 2)
            elif net in rails:
                label(top, MET1, net, *rails[net])
            else:
                raise ValueError(f"port {net} has no metal to carry its label")


def wells(prow):
    """Left, right and bottom of every run of neighbouring pfets, which share one n-well."""
    runs = []
    previous = None
    for item in prow:
        if item.kind == "p":
            outline = item.placed_bbox()
            if previous == "p":
                x0, x1, low = runs[-1]
                runs[-1] = (x0, outline.right, min(low, outline.bottom))
            else:
                runs.append((outline.left, outline.right, outline.bottom))
        previous = item.kind
    return runs


def pick(low, high, preferred, free):
    if high < low:
        low = high = (low + high) // 2
    step = 50
    preferred = min(max(grid(preferred, step), grid(low, step)), grid(high, step))
    for offset in range(0, high - low + step, step):
        for x in (preferred - offset, preferred + offset):
            if low - step < x < high + step and free(x):
                return x
    raise ValueError(f"no free stub column between {low} and {high}")


def label(cell, layer, net, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    x, y = (x0 + x1) // 2, (y0 + y1) // 2
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(net, db.Trans(x, y)))
    cell.shapes(cell.layout().layer(*PIN[layer])).insert(db.Text(net, db.Trans(x, y)))


# test cells, one primitive or matched structure each
PRIMITIVES = {
    "prim_nfet": ("""
xa da ga vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb db gb sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58""",
                  {"n_ends": ["xa", "xb"]}),
    "prim_nfet_lvt": ("""
xa da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58""",
                      {"n_ends": ["xa"]}),
    "prim_pfet_lvt": ("""
xa da ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb db gb sb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58""",
                      {"p_ends": ["xa", "xb"]}),
    "prim_pfet": ("""
xa da ga vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xb db gb sb vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58""",
                  {"p_ends": ["xa", "xb"]}),
    "prim_isolated": ("""
xa da ga s s sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xb db gb s s sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc dc gc sc bc sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58""",
                      {"n_centre": [("xa", "xb")], "n_ends": ["xc"]}),
    "prim_isolated_split": ("""
xa da ga sa b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xb db gb sb b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58""",
                            {"n_centre": [("xa", "xb")]}),
    "prim_passives": ("""
xr ra rb vss sky130_fd_pr__res_high_po_0p35 l=7
xs sa sb vss sky130_fd_pr__res_high_po_5p73 l=4
xc ct cb sky130_fd_pr__cap_mim_m3_1 w=10 l=10""",
                      {"n_ends": ["xr", "xs", "xc"]}),
}


def primitives(folder):
    os.makedirs(folder, exist_ok=True)
    netlist = []
    for name, (body, rows) in PRIMITIVES.items():
        lines = body.strip().splitlines()
        devices = {line.split()[0]: parse_device(line.split()) for line in lines}
        ports = list(dict.fromkeys(net for device in devices.values() for net in device["nets"]))
        builder = Builder(devices, name)
        nrow, prow = [], []
        if "n_centre" in rows or "n_ends" in rows:
            nrow = builder.row(rows.get("n_centre", []), [], rows.get("n_ends", []))
            ports += ["vss"] if "vss" not in ports else []
        if "p_ends" in rows:
            prow = builder.row([], [], rows["p_ends"])
        if any(item.well for item in nrow) and "vdd" not in ports:
            ports.append("vdd")
        builder.build(nrow, prow, ports)
        builder.layout.write(os.path.join(folder, name + ".gds"))
        netlist += [f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}", ""]
    with open(os.path.join(folder, "primitives.spice"), "w") as handle:
        handle.write("\n".join(netlist))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="spice/cestra_ota.spice")
    parser.add_argument("--output", default="build/layout/cestra_ota.gds")
    parser.add_argument("--primitives", metavar="FOLDER", help="write the test cells of every primitive")
    args = parser.parse_args()
    if args.primitives:
        primitives(args.primitives)
        return
    ports, devices = read_schematic(args.schematic)
    builder = Builder(devices, "cestra_ota")
    nrow = builder.row(N_CENTRE, N_PAIRS, N_LEFT, N_RIGHT)
    prow = builder.row(P_CENTRE, P_PAIRS)
    missing = sorted(set(devices) - builder.drawn)
    if missing:
        raise ValueError(f"the floorplan places no {', '.join(missing)}")
    builder.build(nrow, prow, ports)
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    builder.layout.write(args.output)


if __name__ == "__main__":
    main()
