"""BRUMA VIN-good comparator layout: interleaved divider and bias string, NMOS and PMOS rows,
written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, Stack  # noqa: E402
from plan import Plan, Section  # noqa: E402

UNIT = 50.0         # um, every divider and bias unit
UPPER_UNITS = 18
LOWER_UNITS = 14
BIAS_UNITS = 20
SPINE_STEP = 0.8    # met4 spines; via3 landings on neighbouring tracks keep 0.3 um apart


# RESISTOR ARRAY

def interleave():
    """Upper (U) and lower (L) units bottom to top, mirrored about the centre so both centroids meet."""
    half, units = [], UPPER_UNITS + LOWER_UNITS
    lower_half = LOWER_UNITS // 2
    for i in range(units // 2):
        step = (i + 1) * lower_half // (units // 2) > i * lower_half // (units // 2)
        half.append("L" if step else "U")
    return half + half[::-1]


class ResistorArray:
    """res_high_po strips lying in x at a tight pitch under one rpm, stacked in y.

    Each strip is named by its left and right nets. Routes join pads of one side
    in met2 at a column, and links join adjacent pads in met1. Columns are counted
    outward from the body's end, 0.7 um apart, so that met3 stubs rising from
    them never meet.
    """

    def __init__(self, width, length, pitch, strips):
        self.width, self.length, self.pitch, self.strips = width, length, pitch, strips
        self.routes = []    # (side, column, net, strip indices)
        self.links = []     # (side, lower strip index)
        self.ends = []      # (side, column, net, strip index)
        self.reach = 4.0    # left pads' met1 runs this far out for the outer columns
        self.footprint = self.reach + 0.2 + length + 2.5
        self.below = 0.9
        self.above = (len(strips) - 1) * pitch + 0.9
        self.height = self.below + self.above

    def column(self, side, k):
        if side == "left":
            return self.body - 0.3 - 0.7 * k
        return self.body + self.length + 0.3 + 0.7 * k

    def draw(self, drawing, x0, y0):
        """The first strip's centre line is y0; returns the stubs."""
        d, w, length = drawing, self.width, self.length
        self.body = body = x0 + self.reach + 0.2
        ys = [y0 + k * self.pitch for k in range(len(self.strips))]

        # BODIES AND END CONTACTS
        for y in ys:
            d.box("poly", body - 2.08, y - w / 2, body + length + 2.08, y + w / 2)
            d.box("polyres", body, y - w / 2, body + length, y + w / 2)
            for slot in (body - 2.0, body + length):
                d.box("licon", slot, y - 0.095, slot + 2.0, y + 0.095)
                d.box("li", slot - 0.08, y - w / 2, slot + 2.08, y + w / 2)
                d.contacts("mcon", slot, y, slot + 2.0, y, 0.17, 0.19)
            d.box("met1", body - self.reach, y - 0.125, body + 0.05, y + 0.125)
            d.box("met1", body + length - 0.055, y - 0.125, body + length + 2.05, y + 0.125)
        low, high = ys[0], ys[-1]
        d.box("rpm", body - 2.28, low - 0.635, body + length + 2.28, high + 0.635)
        d.box("psdm", body - 2.19, low - w / 2 - 0.11, body + length + 2.19, high + w / 2 + 0.11)
        d.box("npc", body - 2.175, low - w / 2 - 0.095, body + length + 2.175, high + w / 2 + 0.095)

        # MET1 LINKS BETWEEN NEIGHBOURS
        for side, k in self.links:
            x = body - 1.0 if side == "left" else body + length + 1.0
            d.vwire("met1", x, ys[k], ys[k + 1], 0.3)

        # MET2 ROUTES
        for side, column, net, indices in self.routes:
            x = self.column(side, column)
            for k in indices:
                d.via1(x, ys[k])
            d.vwire("met2", x, min(ys[k] for k in indices), max(ys[k] for k in indices), 0.2)

        # STUBS
        stubs = []
        for side, column, net, k in self.ends:
            x = self.column(side, column)
            d.stack_m1_m3(x, ys[k])
            stubs.append((net, x, ys[k]))
        return stubs


def chain(array, indices, nets, first_side, columns=None):
    """Units in series through the strips at indices, entering the first from first_side.

    Turns are met2 routes at columns (left, right), or met1 links where columns is None.
    Returns the side that the last unit leaves from.
    """
    other = {"left": "right", "right": "left"}
    side = first_side
    for k, index in enumerate(indices):
        pads = {side: nets[k], other[side]: nets[k + 1]}
        array.strips[index] = (pads["left"], pads["right"])
        side = other[side]
        if k + 1 == len(indices):
            break
        if columns:
            column = columns[0] if side == "left" else columns[1]
            array.routes.append((side, column, nets[k + 1], [index, indices[k + 1]]))
        else:
            array.links.append((side, min(index, indices[k + 1])))
    return side


def resistors():
    """Dummy, the interleaved divider, dummy, then the bias string above."""
    order = interleave()
    count = len(order) + 2 + BIAS_UNITS
    array = ResistorArray(0.35, UNIT, 0.6, [None] * count)
    upper = [k + 1 for k, kind in enumerate(order) if kind == "U"]
    lower = [k + 1 for k, kind in enumerate(order) if kind == "L"][::-1]
    dummies = [0, len(order) + 1]
    bias = list(range(len(order) + 2, count))

    # DIVIDER
    # Upper units climb from VIN at the bottom, lower units descend from TAP at the top
    upper_nets = ["VIN", "UPPER1"] + [f"UPPER{k}" for k in range(2, UPPER_UNITS)] + ["TAP"]
    lower_nets = ["TAP"] + [f"LOWER{k}" for k in range(1, LOWER_UNITS)] + ["BOTTOM"]
    exit_side = chain(array, upper, upper_nets, "left", (0, 0))
    chain(array, lower, lower_nets, exit_side, (1, 1))
    array.routes.append(("left", 2, "TAP", [upper[-1], lower[0]]))
    array.ends += [("left", 0, "VIN", upper[0]), ("right", 0, "UPPER1", upper[0]),
                   ("left", 2, "TAP", max(upper[-1], lower[0])), ("left", 1, "BOTTOM", lower[-1])]

    # DUMMIES
    for index in dummies:
        array.strips[index] = ("VSS", "VSS")
    array.routes += [("left", 3, "VSS", dummies), ("right", 2, "VSS", dummies)]
    array.ends += [("left", 3, "VSS", dummies[-1]), ("right", 2, "VSS", dummies[-1])]

    # BIAS STRING
    bias_nets = ["EN"] + [f"BIAS{k}" for k in range(1, BIAS_UNITS)] + ["NBIAS"]
    exit_side = chain(array, bias, bias_nets, "left")
    array.ends += [("left", 4, "EN", bias[0]), (exit_side, 5, "NBIAS", bias[-1])]
    return array


# DEVICES

def nmos():
    """Divider switch, bias diodes with the tail and sink, the input pair ABBA, output pull-downs."""
    bias = ("NBIAS", 2, False)
    pair = [("TAP", 4, True), ("VREF", 4, True), ("VREF", 4, True), ("TAP", 4, True)]
    return [
        Stack("n", 4, ["BOTTOM", "VSS"], [("EN", 0.5, False)]),
        Stack("n", 1, ["TAIL", "VSS", "NBIAS", "VSS", "NBIAS", "VSS", "STAGE2"], [bias] * 6),
        Stack("n", 5, ["MIRROR", "TAIL", "STAGE1", "TAIL", "MIRROR"], pair),
        Stack("n", 0.42, ["GOOD", "VSS", "SHORT_N"], [("STAGE2", 0.5, False), ("GOOD", 0.5, False)]),
        Stack("n", 0.84, ["VGOOD", "VSS"], [("SHORT_N", 0.5, False)]),
    ]


def pmos():
    """Hysteresis switch, the lvt load mirror and second stage, power-down parks, output pull-ups."""
    enable = ("EN", 0.5, False)
    return [
        Stack("p", 4, ["UPPER1", "VIN"], [("SHORT_N", 0.15, False)]),
        Stack("p", 2, ["MIRROR", "VIN", "STAGE1"], [("MIRROR", 8, True)] * 2),
        Stack("p", 1, ["STAGE2", "VIN", "STAGE2"], [("STAGE1", 4, True)] * 2),
        Stack("p", 0.42, ["MIRROR", "VIN", "STAGE1"], [enable, enable]),
        Stack("p", 0.42, ["STAGE2", "VIN"], [enable]),
        Stack("p", 0.84, ["GOOD", "VIN", "SHORT_N"], [("STAGE2", 0.5, False), ("GOOD", 0.5, False)]),
        Stack("p", 1.68, ["VGOOD", "VIN"], [("SHORT_N", 0.5, False)]),
    ]


# ASSEMBLY

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_uvlo")
    plan = Plan(d, 0.0, 0.0)

    pull_down = Section("n", "VSS", nmos())
    pull_up = Section("p", "VIN", pmos())
    array_stubs = plan.row([(0.0, Section("n", None, [resistors()]))])
    plan.row([(0.0, pull_down)])
    plan.row([(0.0, pull_up)])

    # SPINES
    # Spines stand right of the device rows, above the array's right end. The
    # array's nets take the outer spines, clear of the array's met3 stubs in its
    # channel, which the inner spines never reach.
    ports = ["VIN", "VSS", "EN", "VREF", "VGOOD"]
    array_nets = sorted({net for net, _, _ in array_stubs})
    shared = [net for net, tracks in plan.tracks.items() if len(tracks) > 1 or net in ports]
    devices_only = sorted(net for net in shared if net not in array_nets)
    first = max(pull_down.width, pull_up.width) + 2.0
    last_stub = max(x for _, x, _ in array_stubs)
    second = max(first + SPINE_STEP * len(devices_only), last_stub + SPINE_STEP)
    top = plan.y + 1.0
    extend = {net: [top] for net in ports}
    where = plan.spines([(devices_only, first, SPINE_STEP), (array_nets, second, SPINE_STEP)], extend)
    for net in ports:
        d.label("met4", net, where[net] - 0.2, top - 0.2, where[net] + 0.2, top + 0.2)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
