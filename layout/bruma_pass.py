import math
import sys
from collections import namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent

# PASS DEVICE
FINGERS = 280
ROWS = 7
FINGER = 5.0            # um of width a finger
GATE = 0.25
CONTACTED = 0.29        # as devices.SD
HEAD = 0.52             # as devices.HEAD
ENDCAP = 0.13           # as devices.ENDCAP
GATE_CONTACT = 0.35     # as devices.GATE_CONTACT
POLY_SPACE = 0.21
GATE_CAP = 3.0e-12      # F, the pass gate's own capacitance

# BLEED
BLEED_WIDTH = 1.0
BLEED_LENGTH = 2.0

# FLOORPLAN
TAP = 0.41              # as devices.TAP
RING_GAP = 0.9          # ptap ring to ntap ring
EDGE = 0.2              # leaf edge to bus
BUS = 2.9               # VIN and VOUT buses, met3 and met4
NET_SPACE = 0.4         # between met3 or met4 of two nets (m3.3cd, m4.5ab)
STRIP = (FINGER - NET_SPACE) / 2
SPINE = 0.6             # PG spines and bottom bar, met2
BAR = (0.19, 0.51)      # PG bar in met1, above the diffusion
PG_WIDTH = 0.5          # PG riser to its pin, met3
PIN = 1.0
ARRAY_X = 3.5
SPINE_X = 2.6
BLEED_X = 2.5
BLEED_Y = 2.7
NTAP_Y = 5.9
PG_BAR_Y = 7.0
FIRST_ROW = 7.8
VOUT_BUS_BOTTOM = 0.8
MARGIN = 0.1            # cut arrays inside their straps

# KIT FIGURES
# DC limits at 90 C (mA per um of width, or per cut) and resistances (Ohm per
# square, or per cut) from the tech LEF. The diffusion and poly contacts and
# the poly sheet come from Magic's tech file, which the LEF lacks.
LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8,
         "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
SHEET = {"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"licon": 585.0, "poly_licon": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
CUT_SIZE = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
            "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# BUDGET
LOAD = 10.0             # mA that every conductor of the load path carries
IR_LOAD = 5.0           # mA for the IR estimate
IR_LIMIT = 5.0          # mV on each side
GATE_CORNER = 200e6     # Hz

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def grid(kind, x0, y0, x1, y1):
    """Centres of square cuts in a box, as Drawing.contacts places them, on the 5 nm grid."""
    size, space = CUT_SIZE[kind]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    bottom = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    return [(snap(left + i * pitch), snap(bottom + j * pitch)) for i in range(columns) for j in range(rows)]


def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def drop_along(entry, taps, sheet, width):
    """mV at the farthest tap of a strap fed at entry, for taps [(position, mA)]."""
    taps = sorted(taps, key=lambda tap: abs(tap[0] - entry))
    total, position, remaining = 0.0, entry, sum(current for _, current in taps)
    for where, current in taps:
        total += sheet * abs(where - position) / width * remaining
        position, remaining = where, remaining - current
    return total


Item = namedtuple("Item", "side name size unit current limit drop")


class Floorplan:
    """Every position that the drawing and the budget share, in um."""

    def __init__(self, bus=BUS, rows=ROWS):
        self.bus, self.rows = bus, rows
        self.per_row = FINGERS // rows
        assert self.per_row * rows == FINGERS
        self.pitch = CONTACTED + GATE
        self.row_length = (self.per_row + 1) * CONTACTED + self.per_row * GATE
        self.row_pitch = FINGER + HEAD + POLY_SPACE + ENDCAP
        self.array_x = max(ARRAY_X, EDGE + bus + NET_SPACE)
        self.array_end = self.array_x + self.row_length
        self.width = snap(self.array_end + self.array_x)
        self.row_y = [snap(FIRST_ROW + k * self.row_pitch) for k in range(rows)]
        top = self.row_y[-1] + FINGER
        self.ntap_top = snap(top + BAR[1] + 0.6 + TAP)
        self.height = snap(self.ntap_top + RING_GAP + TAP)
        self.ntap = (TAP + RING_GAP, NTAP_Y, self.width - TAP - RING_GAP, self.ntap_top)
        self.spines = (SPINE_X, snap(self.width - SPINE_X))
        self.pg_x = snap(self.width / 2)
        self.vin_bus = (EDGE, self.row_y[0], EDGE + bus, self.height)
        self.vout_bus = (self.width - EDGE - bus, VOUT_BUS_BOTTOM, self.width - EDGE, self.height)

        # SOURCE AND DRAIN COLUMNS
        # even columns are sources (VIN), odd ones drains (VOUT)
        self.columns = [snap(self.array_x + CONTACTED / 2 + j * self.pitch) for j in range(self.per_row + 1)]

    def net(self, column):
        return "VIN" if column % 2 == 0 else "VOUT"

    def fingers_at(self, column):
        return (column > 0) + (column < self.per_row)

    def strip(self, row, net):
        """The y span of a row's source (VIN) or drain (VOUT) strip."""
        y0 = self.row_y[row]
        return (y0, y0 + STRIP) if net == "VIN" else (y0 + FINGER - STRIP, y0 + FINGER)

    def strip_box(self, row, net, layer):
        y0, y1 = self.strip(row, net)
        if layer == "met2":
            return (self.array_x - 0.1, y0, self.array_end + 0.1, y1)
        if net == "VIN":
            return (self.vin_bus[0], y0, self.array_end, y1)
        return (self.array_x, y0, self.vout_bus[2], y1)

    def strip_cuts(self, row, net, kind):
        y0, y1 = self.strip(row, net)
        return grid(kind, self.array_x + MARGIN, y0 + MARGIN, self.array_end - MARGIN, y1 - MARGIN)

    def column_cuts(self, row, column, kind):
        x, y0 = self.columns[column], self.row_y[row]
        if kind == "licon":
            return grid(kind, x, y0 + 0.08, x, y0 + FINGER - 0.08)
        if kind == "mcon":
            return grid(kind, x, y0 + 0.1, x, y0 + FINGER - 0.1)
        low, high = self.strip(row, self.net(column))
        return grid(kind, x, low + MARGIN, x, high - MARGIN)

    def bus_cuts(self, net):
        x0, y0, x1, y1 = self.vin_bus if net == "VIN" else self.vout_bus
        return grid("via3", x0 + MARGIN, y0 + MARGIN, x1 - MARGIN, y1 - MARGIN)

    def pin(self, net):
        x0, _, x1, y1 = self.vin_bus if net == "VIN" else self.vout_bus
        return (x0, y1 - PIN, x1, y1)

    # LOAD PATH

    def path(self, net):
        """Items from the net's pin to its farthest finger, each with its current at LOAD and drop at IR_LOAD."""
        scale = IR_LOAD / LOAD
        side = "source" if net == "VIN" else "drain"
        items = []
        per_row = LOAD / self.rows
        per_finger = LOAD / FINGERS

        # bus, tapped by each row's strip and fed from the pin at its top
        _, _, _, pin_top = self.pin(net)
        taps = [(sum(self.strip(row, net)) / 2, per_row * scale) for row in range(self.rows)]
        drop = drop_along(pin_top - PIN / 2, taps, parallel(SHEET["met3"], SHEET["met4"]), self.bus)
        items.append(Item(net, f"{net} bus, met3 and met4", self.bus, "um", LOAD, LIMIT["met4"] * self.bus, drop))
        cuts = len(self.bus_cuts(net))
        items.append(Item(net, f"{net} bus via3", cuts, "cuts", LOAD, LIMIT["via3"] * cuts,
                          IR_LOAD * CUT["via3"] / cuts))

        # strip, fed from the bus edge
        entry = self.vin_bus[2] if net == "VIN" else self.vout_bus[0]
        columns = [j for j in range(self.per_row + 1) if self.net(j) == net]
        taps = [(self.columns[j], per_finger * self.fingers_at(j) * scale) for j in columns]
        drop = drop_along(entry, taps, parallel(SHEET["met3"], SHEET["met4"]), STRIP)
        weakest = min(LIMIT[layer] for layer in ("met2", "met3", "met4"))
        items.append(Item(net, f"{side} strip, met2 to met4", STRIP, "um", per_row, weakest * STRIP, drop))
        for kind in ("via3", "via2"):
            cuts = len(self.strip_cuts(0, net, kind))
            items.append(Item(net, f"{side} strip {kind}", cuts, "cuts", per_row, LIMIT[kind] * cuts,
                              per_row * scale * CUT[kind] / cuts))

        # busiest column of the net
        column = max(columns, key=self.fingers_at)
        current = per_finger * self.fingers_at(column)
        cuts = {kind: len(self.column_cuts(0, column, kind)) for kind in ("via1", "mcon", "licon")}
        low, high = self.strip(0, net)
        beyond = FINGER - (high - low)
        items.append(Item(net, f"{side} column via1", cuts["via1"], "cuts", current, LIMIT["via1"] * cuts["via1"],
                          current * scale * CUT["via1"] / cuts["via1"]))
        items.append(Item(net, f"{side} column met1", 0.26, "um", current, LIMIT["met1"] * 0.26,
                          current * scale * SHEET["met1"] * beyond / 0.26))
        items.append(Item(net, f"{side} column mcon", cuts["mcon"], "cuts", current, LIMIT["mcon"] * cuts["mcon"],
                          current * scale * CUT["mcon"] / cuts["mcon"]))
        # li1 runs about half an mcon pitch from each licon to its mcon
        half_pitch = sum(CUT_SIZE["mcon"]) / 2
        items.append(Item(net, f"{side} column li1", 0.17, "um", current, None,
                          current * scale * SHEET["li"] * half_pitch / 0.17 / cuts["mcon"]))
        items.append(Item(net, f"{side} column licon", cuts["licon"], "cuts", current, None,
                          current * scale * CUT["licon"] / cuts["licon"]))
        return items

    def gate_resistance(self):
        """Ohm from the PG pin to the gates, for the RC corner."""
        finger = (SHEET["poly"] * FINGER / GATE / 3 + SHEET["poly"] * GATE_CONTACT / GATE
                  + CUT["poly_licon"] + CUT["mcon"])
        bar_length = self.spines[1] - self.spines[0]
        # each bar is fed from both ends and loaded along its length
        bars = SHEET["met1"] * bar_length / (BAR[1] - BAR[0]) / 12 / self.rows
        spine_length = self.row_y[-1] + FINGER + GATE_CONTACT - PG_BAR_Y
        spines = SHEET["met2"] * spine_length / SPINE / 2 / 2
        bottom = SHEET["met2"] * (self.pg_x - self.spines[0]) / SPINE / 2
        riser = SHEET["met3"] * PG_BAR_Y / PG_WIDTH
        return finger / FINGERS + bars + spines + bottom + riser


def budget(plan=None):
    plan = plan or Floorplan()
    return plan.path("VIN") + plan.path("VOUT")


def ir_drop(items, net):
    return sum(item.drop for item in items if item.side == net)


def gate_corner(plan=None):
    plan = plan or Floorplan()
    resistance = plan.gate_resistance()
    return resistance, 1 / (2 * math.pi * resistance * GATE_CAP)


def report(plan=None):
    plan = plan or Floorplan()
    items = budget(plan)
    print(f"bruma_pass ptap ring {plan.width:.2f} x {plan.height:.2f} um")
    print(f"load path at {LOAD:g} mA (current) and {IR_LOAD:g} mA (IR); stacked straps are each "
          "checked alone for the whole current and taken in parallel for IR")
    for net in ("VIN", "VOUT"):
        print(f"{'item':<28} {'size':>12} {'mA':>8} {'90 C limit':>10} {'IR mV':>7}")
        for item in (item for item in items if item.side == net):
            size = f"{item.size:.2f} um" if item.unit == "um" else f"{item.size} cuts"
            limit = f"{item.limit:10.3f}" if item.limit is not None else f"{'-':>10}"
            print(f"{item.name:<28} {size:>12} {item.current:8.3f} {limit} {item.drop:7.3f}")
        print(f"{net} IR estimate {ir_drop(items, net):.3f} mV (at most {IR_LIMIT:g})")
    resistance, corner = gate_corner(plan)
    print(f"gate {resistance:.2f} Ohm x {GATE_CAP * 1e12:.1f} pF: RC corner {corner / 1e9:.2f} GHz "
          f"(above {GATE_CORNER / 1e6:.0f} MHz)")


# DRAWING

def pass_row(d, plan, stack, row):
    """One row of fingers with its own strips: diffusion, gates, columns and the PG bar."""
    x0, y0 = plan.array_x, plan.row_y[row]
    top = y0 + FINGER
    d.box("diff", x0, y0, plan.array_end, top)
    d.box("psdm", x0 - 0.125, y0 - 0.125, plan.array_end + 0.125, top + 0.125)

    # GATES
    for gx0, gx1 in stack.gate_x:
        centre = x0 + (gx0 + gx1) / 2
        d.box("poly", x0 + gx0, y0 - ENDCAP, x0 + gx1, top + HEAD)
        d.centred("poly", centre, top + GATE_CONTACT, 0.27, 0.33)
        d.centred("licon", centre, top + GATE_CONTACT, 0.17, 0.17)
        d.mcon(centre, top + GATE_CONTACT)
    first, last = stack.gate_x[0], stack.gate_x[-1]
    d.box("npc", x0 + sum(first) / 2 - 0.2, top + 0.165, x0 + sum(last) / 2 + 0.2, top + 0.535)
    d.box("met1", plan.spines[0] - 0.13, top + BAR[0], plan.spines[1] + 0.13, top + BAR[1])
    for x in plan.spines:
        d.via1(x, top + GATE_CONTACT)

    # SOURCE AND DRAIN COLUMNS
    for column, x in enumerate(plan.columns):
        d.box("li", x - 0.085, y0, x + 0.085, top)
        d.box("met1", x - 0.13, y0, x + 0.13, top)
        for kind in ("licon", "mcon", "via1"):
            for cx, cy in plan.column_cuts(row, column, kind):
                d.centred(kind, cx, cy, CUT_SIZE[kind][0], CUT_SIZE[kind][0])

    # STRIPS
    for net in ("VIN", "VOUT"):
        for layer in ("met2", "met3", "met4"):
            d.box(layer, *plan.strip_box(row, net, layer))
        for kind in ("via2", "via3"):
            for cx, cy in plan.strip_cuts(row, net, kind):
                d.centred(kind, cx, cy, 0.2, 0.2)


def draw(path, plan=None):
    import klayout.db as db

    sys.path.insert(0, str(HERE))
    import devices
    from devices import Drawing, Stack, ring

    assert (devices.SD, devices.HEAD, devices.ENDCAP, devices.GATE_CONTACT, devices.TAP) == \
        (CONTACTED, HEAD, ENDCAP, GATE_CONTACT, TAP)
    plan = plan or Floorplan()
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_pass")
    w, h = plan.width, plan.height

    # PASS DEVICE
    regions = [plan.net(column) for column in range(plan.per_row + 1)]
    row = Stack("p", FINGER, regions, [("PG", GATE, False)] * plan.per_row)
    assert abs(row.length - plan.row_length) < 1e-9
    assert [snap(plan.array_x + sum(span) / 2) for span in row.region_x] == plan.columns
    for k in range(plan.rows):
        pass_row(d, plan, row, k)
    ring(d, "p", *plan.ntap)

    # VIN AND VOUT BUSES
    for net, box in (("VIN", plan.vin_bus), ("VOUT", plan.vout_bus)):
        d.box("met3", *box)
        d.box("met4", *box)
        for cx, cy in plan.bus_cuts(net):
            d.centred("via3", cx, cy, 0.2, 0.2)
        d.label("met4", net, *plan.pin(net))

    # the ntap ring reaches the VIN bus at each source strip
    ring_x = plan.ntap[0] + TAP / 2
    for k in range(plan.rows):
        y = sum(plan.strip(k, "VIN")) / 2
        d.via1(ring_x, y)
        d.via2(ring_x, y)

    # PG
    # spines at both ends of the rows, joined by a bar under the array and
    # brought down to the pin in met3
    top_bar = plan.row_y[-1] + FINGER + GATE_CONTACT
    for x in plan.spines:
        d.vwire("met2", x, PG_BAR_Y - SPINE / 2, top_bar + 0.15, SPINE)
    d.hwire("met2", plan.spines[0] - SPINE / 2, plan.spines[1] + SPINE / 2, PG_BAR_Y, SPINE)
    d.via2(plan.pg_x, PG_BAR_Y)
    d.vwire("met3", plan.pg_x, 0, PG_BAR_Y + PG_WIDTH / 2, PG_WIDTH)
    d.label("met3", "PG", plan.pg_x - PG_WIDTH / 2, 0, plan.pg_x + PG_WIDTH / 2, PIN)

    # BLEED
    # XMB0, the diode, at the IBL end and XMB1 to XMB6 from VOUT
    bleed = Stack("n", BLEED_WIDTH, ["IBL"] + ["VSS", "VOUT"] * 3 + ["VSS"], [("IBL", BLEED_LENGTH, False)] * 7)
    stubs = bleed.draw(d, BLEED_X, BLEED_Y)
    where = {}
    for net, x, y in stubs:
        where.setdefault(net, []).append((x, y))
    (ibl_x, ibl_y), (gate_x, gate_y) = where["IBL"]
    (vss_x, vss_y), = where["VSS"]
    (vout_x, vout_y), = where["VOUT"]

    # IBL gate strap down to the diode's strap, which runs on to the pin
    d.hwire("met2", ibl_x, gate_x + 0.2, ibl_y, 0.3)
    d.via2(gate_x, ibl_y)
    d.vwire("met3", gate_x, ibl_y - 0.17, gate_y + 0.17, 0.34)
    d.vwire("met3", ibl_x, 0, ibl_y + 0.17, 0.4)
    d.label("met3", "IBL", ibl_x - 0.2, 0, ibl_x + 0.2, PIN)

    # VSS to the ring, VOUT under its bus. Their stubs lead nowhere in met3, so
    # each gets a tail that brings it to the minimum met3 area (m3.6).
    d.hwire("met2", TAP / 2 - 0.16, vss_x, vss_y, 0.3)
    d.via1(TAP / 2, vss_y)
    d.vwire("met3", vss_x, vss_y - 0.17, vss_y + 0.6, 0.34)
    vout_end = snap(w - EDGE - plan.bus / 2)
    d.hwire("met2", vout_x, vout_end + 0.2, vout_y, 0.3)
    d.via2(vout_end, vout_y)
    d.vwire("met3", vout_x, vout_y - 0.6, vout_y + 0.17, 0.34)

    ring(d, "n", 0, 0, w, h)
    d.label("met1", "VSS", plan.pg_x + 2.0, 0, plan.pg_x + 4.0, TAP)

    layout.write(path)
    return plan


if __name__ == "__main__":
    report(draw(sys.argv[1]))
