"""SKY130 devices and wiring drawn from the kit's layers with klayout.db."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# TRANSISTOR GEOMETRY
SD = 0.29           # contacted source or drain: licon 0.17 and 0.06 to each gate
MID = 0.30          # uncontacted diffusion between two gates of one threshold
MID_VT = 0.50       # between an lvt and a standard gate (lvtn.3b wants 0.415)
HEAD = 0.52         # poly beyond the diffusion at the gate contact end
GATE_CONTACT = 0.35 # gate licon centre above the diffusion
ENDCAP = 0.13
STRAP = 0.30        # met2 strap width
PITCH = 0.50        # met2 strap and track pitch
STUB = 0.34         # met3 stub width
SLOT = 0.70         # met3 stub pitch


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, name, x0, y0, x1, y1):
        pin = self.layout.layer(*PINS[layer])
        text = self.layout.layer(*TEXTS[layer])
        self.cell.shapes(pin).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        position = db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.cell.shapes(pin).insert(db.DText(name, position))
        self.cell.shapes(text).insert(db.DText(name, position))

    # CONTACTS AND VIAS

    def contacts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch) / 2
        for i in range(columns):
            for j in range(rows):
                self.centred(layer, left + i * pitch, bottom + j * pitch, size, size)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.26, 0.32)
        self.centred("met2", x, y, 0.32, 0.30)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.20, 0.20)
        self.centred("met2", x, y, 0.37, 0.30)
        self.centred("met3", x, y, STUB, STUB)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.20, 0.20)
        self.centred("met3", x, y, 0.50, 0.50)
        self.centred("met4", x, y, 0.40, 0.40)

    def stack_m1_m3(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def mcon(self, x, y):
        self.centred("mcon", x, y, 0.17, 0.17)
        self.centred("li", x, y, 0.17, 0.37)
        self.centred("met1", x, y, 0.26, 0.32)

    # WIRES

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


class Stack:
    """Gates in one diffusion strip, contacted regions strapped in met2.

    regions holds a net for each contacted source or drain and None for an
    uncontacted diffusion shared by two gates in series. gates holds a
    (net, length, lvt) for each gate. Each source or drain net gets a met2
    strap below the strip, each gate net one above, and each strap a slot
    for a met3 stub in x.
    """

    def __init__(self, kind, width, regions, gates):
        assert len(regions) == len(gates) + 1 and regions[0] and regions[-1]
        self.kind, self.width, self.regions, self.gates = kind, width, regions, gates
        self.sd_nets = list(dict.fromkeys(net for net in regions if net))
        self.gate_nets = list(dict.fromkeys(net for net, _, _ in gates))
        xs, x = [], 0.0
        for i, net in enumerate(regions):
            if net:
                size = SD
            else:
                size = MID_VT if gates[i - 1][2] != gates[i][2] else MID
            xs.append((x, x + size))
            x += size
            if i < len(gates):
                x += gates[i][1]
        self.region_x = xs
        self.length = x
        self.gate_x = [(xs[i][1], xs[i + 1][0]) for i in range(len(gates))]
        slots = len(self.sd_nets) + len(self.gate_nets)
        self.footprint = max(self.length, slots * SLOT + 0.2)
        self.below = ENDCAP + 0.45 + PITCH * (len(self.sd_nets) - 1) + 0.2
        self.above = HEAD + 0.45 + PITCH * (len(self.gate_nets) - 1) + 0.2
        self.height = self.below + width + self.above

    def draw(self, drawing, x0, y0):
        """Draw with the diffusion's lower left corner at (x0, y0); return [(net, stub x, strap y)]."""
        d, w = drawing, self.width
        top = y0 + w
        d.box("diff", x0, y0, x0 + self.length, top)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.box(implant, x0 - 0.125, y0 - 0.125, x0 + self.length + 0.125, top + 0.125)

        # LOW THRESHOLD
        # one lvtn box a run of lvt gates, its edge halfway across the
        # uncontacted diffusion that parts it from a standard gate
        runs, i = [], 0
        while i < len(self.gates):
            if self.gates[i][2]:
                j = i
                while j + 1 < len(self.gates) and self.gates[j + 1][2]:
                    j += 1
                runs.append((i, j))
                i = j + 1
            else:
                i += 1
        for first, last in runs:
            if first > 0:
                left = x0 + (self.region_x[first][0] + self.region_x[first][1]) / 2
            else:
                left = x0 - 0.2
            if last < len(self.gates) - 1:
                right = x0 + (self.region_x[last + 1][0] + self.region_x[last + 1][1]) / 2
            else:
                right = x0 + self.length + 0.2
            d.box("lvtn", left, y0 - ENDCAP - 0.2, right, top + HEAD + 0.2)

        # GATES
        ends = {}
        for i, (net, length, _) in enumerate(self.gates):
            gx0, gx1 = x0 + self.gate_x[i][0], x0 + self.gate_x[i][1]
            centre = (gx0 + gx1) / 2
            d.box("poly", gx0, y0 - ENDCAP, gx1, top + HEAD)
            if length < 0.27:
                d.centred("poly", centre, top + GATE_CONTACT, 0.27, 0.33)
            d.centred("licon", centre, top + GATE_CONTACT, 0.17, 0.17)
            d.mcon(centre, top + GATE_CONTACT)
            ends.setdefault(net, []).append(centre)
        heads = [x for xs in ends.values() for x in xs]
        d.box("npc", min(heads) - 0.2, top + 0.165, max(heads) + 0.2, top + 0.535)

        # SOURCE AND DRAIN
        columns = {}
        for i, net in enumerate(self.regions):
            if not net:
                continue
            centre = x0 + (self.region_x[i][0] + self.region_x[i][1]) / 2
            d.contacts("licon", centre, y0 + 0.08, centre, top - 0.08, 0.17, 0.17)
            d.box("li", centre - 0.085, y0, centre + 0.085, top)
            d.contacts("mcon", centre, y0 + 0.1, centre, top - 0.1, 0.17, 0.19)
            columns.setdefault(net, []).append(centre)

        # STRAPS AND STUB SLOTS
        stubs, slot = [], 0
        for level, net in enumerate(self.sd_nets):
            y = y0 - ENDCAP - 0.45 - PITCH * level
            x = x0 + 0.1 + SLOT / 2 + slot * SLOT
            slot += 1
            for centre in columns[net]:
                d.box("met1", centre - 0.13, y - 0.16, centre + 0.13, top - 0.04)
                d.via1(centre, y)
            span = columns[net] + [x]
            d.hwire("met2", min(span) - 0.16, max(span) + 0.2, y, STRAP)
            d.via2(x, y)
            stubs.append((net, x, y))
        for level, net in enumerate(self.gate_nets):
            y = top + HEAD + 0.45 + PITCH * level
            x = x0 + 0.1 + SLOT / 2 + slot * SLOT
            slot += 1
            for centre in ends[net]:
                d.box("met1", centre - 0.13, top + GATE_CONTACT - 0.16, centre + 0.13, y + 0.16)
                d.via1(centre, y)
            span = ends[net] + [x]
            d.hwire("met2", min(span) - 0.16, max(span) + 0.2, y, STRAP)
            d.via2(x, y)
            stubs.append((net, x, y))
        return stubs


# GUARD RINGS

TAP = 0.41


def ring(drawing, kind, x0, y0, x1, y1):
    """A tap ring whose outer edge is the box; p taps for "n" devices, n taps for "p"."""
    d = drawing
    implant = "psdm" if kind == "n" else "nsdm"
    sides = ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1))
    for bx0, by0, bx1, by1 in sides:
        d.box("tap", bx0, by0, bx1, by1)
        d.box("li", bx0, by0, bx1, by1)
        d.box("met1", bx0, by0, bx1, by1)
        d.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
    for bx0, by0, bx1, by1 in ((x0 + TAP, y0, x1 - TAP, y0 + TAP), (x0 + TAP, y1 - TAP, x1 - TAP, y1)):
        d.contacts("licon", bx0 + 0.1, by0, bx1 - 0.1, by1, 0.17, 0.17)
        d.contacts("mcon", bx0 + 0.1, by0, bx1 - 0.1, by1, 0.17, 0.19)
    for bx0, by0, bx1, by1 in ((x0, y0 + TAP, x0 + TAP, y1 - TAP), (x1 - TAP, y0 + TAP, x1, y1 - TAP)):
        d.contacts("licon", bx0, by0 + 0.1, bx1, by1 - 0.1, 0.17, 0.17)
        d.contacts("mcon", bx0, by0 + 0.1, bx1, by1 - 0.1, 0.17, 0.19)
    if kind == "p":
        d.box("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# POLY RESISTORS

def resistor_body(drawing, body, y, width, length):
    """One res_high_po body from x = body, with its head contacts and met1 pads; returns the two contact slots' x."""
    d = drawing
    d.box("poly", body - 2.08, y - width / 2, body + length + 2.08, y + width / 2)
    d.box("polyres", body, y - width / 2, body + length, y + width / 2)
    d.box("rpm", body - 2.28, y - 0.635, body + length + 2.28, y + 0.635)
    d.box("psdm", body - 2.19, y - width / 2 - 0.11, body + length + 2.19, y + width / 2 + 0.11)
    d.box("npc", body - 2.175, y - width / 2 - 0.095, body + length + 2.175, y + width / 2 + 0.095)
    slots = (body - 2.0, body + length)
    for slot in slots:
        d.box("licon", slot, y - 0.095, slot + 2.0, y + 0.095)
        d.box("li", slot - 0.08, y - width / 2, slot + 2.08, y + width / 2)
        d.contacts("mcon", slot, y, slot + 2.0, y, 0.17, 0.19)
        pad = max(0.125, width / 2 - 0.05)
        d.box("met1", slot - 0.055, y - pad, slot + 2.05, y + pad)
    return slots


class ResistorChain:
    """res_high_po bodies lying in x, stacked in y and joined end to end in series."""

    def __init__(self, width, length, count, ends, spacing=2.2):
        self.width, self.length, self.count, self.ends, self.spacing = width, length, count, ends, spacing
        self.footprint = length + 2 * 2.4 + 0.4
        self.below = 0.9
        self.above = (count - 1) * spacing + 0.9
        self.height = self.below + self.above

    def draw(self, drawing, x0, y0):
        """Bodies start 2.3 um right of x0; the first body's centre line is y0."""
        d, w, length = drawing, self.width, self.length
        body = x0 + 2.3
        pads = []
        for k in range(self.count):
            y = y0 + k * self.spacing
            pads.append([(slot + 1.0, y) for slot in resistor_body(d, body, y, w, length)])

        # SERIES LINKS
        for k in range(self.count - 1):
            side = 1 if k % 2 == 0 else 0
            x = pads[k][side][0]
            d.vwire("met1", x, pads[k][side][1], pads[k + 1][side][1], 0.3)
        first = pads[0][0]
        last = pads[-1][1 if self.count % 2 else 0]
        stubs = []
        for net, (x, y) in zip(self.ends, (first, last)):
            d.stack_m1_m3(x + 0.5, y)
            stubs.append((net, x + 0.5, y))
        return stubs


# MIM CAPACITORS

def mim(drawing, x0, y0, width, length, pitch=0.8):
    """cap_mim_m3_1 with its capm at (x0, y0); met4 top plate, met3 bottom plate with 0.2 um margin."""
    d = drawing
    d.box("capm", x0, y0, x0 + width, y0 + length)
    d.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
    d.box("met4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)
    d.contacts("via3", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + length - 0.3, 0.2, pitch - 0.2)
