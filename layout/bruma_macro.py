"""BRUMA hard macro: the drawn leaves and the routed logic block joined in one channel, written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ROOT / "build" / "layout"
LOGIC = ROOT / "build" / "flow" / "results" / "sky130hd" / "bruma_seq" / "base" / "6_final.gds"

# FLOORPLAN
# The core lies along the bottom with its ports on its upper edge. The channel above it holds
# bruma_fb, under the comparator and the reset, and every wire between blocks. The upper row
# holds, from the left, the comparator, the power-on reset, the pass leaf under the VIN, VSS and
# VOUT pins, the power-down network and the logic block, which sits over Cc, farthest from the
# amplifier's input pair.
ROW_Y = 152.0       # lower edge of the upper row
GAP = 1.0           # between leaves in the row
X_UVLO = 0.0
X_POR = 63.25
X_SENSE = 115.25    # VOUT's Kelvin sense, in the slot between the reset and the pass leaf, over the
                    # divider's VOUT pin
X_PASS = 115.5
X_FB = X_SENSE + 1.2 - 90.725   # bruma_fb (90.7 um) turned so that its VOUT pin, 1.2 um from its
                                # Cf end, lies under the sense
Y_FB = 131.2        # over the core's upper band, where the core has met2 and met3 below 133.1
STRAP = 0.6         # supply straps from the pins: 4 mA each at 90 C, each carrying under 1 mA
X_VIN_CORE = 145.0  # the analog leaves' VIN, right of the pass leaf's VIN bus
X_VIN_LOGIC = 146.0
X_VSS_CORE = 147.0
X_VSS_LOGIC = 148.0
X_PWR = 148.65

# CHANNEL
WIRE = 0.4          # met3 tracks and met4 drops
SPACE = 0.3         # met3.2; a drop's via3 lies within its track, so the tracks keep this pitch
LOW_PG = 136.6      # under the OUT band, where PG reaches the core's met3 plate band


# PLACEMENT

def load(layout, path):
    """Copy the top cell of a GDS, with its subcells, into the macro's layout."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    # Only the macro's own labels name its nets: a leaf's port labels would give one net two names
    for index in layout.layer_indexes():
        for child in [cell] + [layout.cell(i) for i in cell.called_cells()]:
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)
    return source, cell


def pins(source):
    """Each port label of a leaf's top cell: its net, centre and layer, in the leaf's own um."""
    found = {}
    top = source.top_cell()
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype == 16:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.dtext.string] = (shape.dtext.x, shape.dtext.y, info.layer)
    return found


def placed(source, cell, top, orient, x, y):
    """Place a leaf with its bounding box's lower left corner at (x, y); return its pins in macro um."""
    box = source.top_cell().dbbox()
    if orient == "R0":
        trans = db.DTrans(db.DTrans.R0, db.DVector(x - box.left, y - box.bottom))
    elif orient == "MX":    # upside down, ports on the lower edge
        trans = db.DTrans(db.DTrans.M0, db.DVector(x - box.left, y + box.top))
    elif orient == "MY":    # left for right
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + box.right, y - box.bottom))
    else:                   # R180
        trans = db.DTrans(db.DTrans.R180, db.DVector(x + box.right, y + box.top))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {net: (trans * db.DPoint(px, py), layer) for net, (px, py, layer) in pins(source).items()}, trans


# WIRES

class Channel:
    """Tracks in met3 along the channel and drops in met4 across it.

    Each net's track runs over its taps. Tracks are packed onto levels from the channel's top
    down, two nets sharing a level where their tracks are 1 um apart, and a net never goes below
    its floor. Every met4 drop is kept, and two drops of different nets must clear each other.
    """

    def __init__(self, drawing, top, bottom, edge, top_left, left_of):
        self.d = drawing
        self.top = top
        self.bottom = bottom
        self.edge = edge            # the macro's upper edge, where the straps end
        self.top_left = top_left    # higher levels, for tracks that end left of x = left_of
        self.left_of = left_of
        self.keepouts = []
        self.nets = {}
        self.drops = []
        self.y = {}

    def net(self, name, floor=None, edges=()):
        self.nets[name] = {"floor": floor if floor is not None else self.bottom, "taps": [], "edges": list(edges)}

    def tap(self, name, x, y_end, width=WIRE):
        """A met4 drop from y_end to the net's track, with its via there."""
        self.nets[name]["taps"].append((snap(x), y_end, width))

    def wire(self, name, x, y0, y1, width):
        """A met4 wire of the net's that crosses the channel apart from any track."""
        self.drops.append((name, snap(x), min(y0, y1), max(y0, y1), width))
        self.d.vwire("met4", x, y0, y1, width)

    def keep_out(self, x0, x1, y0, y1):
        """No track within the box, as around a MIM plate (capm.11: 1.34 um to unrelated met3)."""
        self.keepouts.append((x0, x1, y0, y1))

    def span(self, name):
        xs = [x for x, _, _ in self.nets[name]["taps"]] + self.nets[name]["edges"]
        return min(xs), max(xs)

    def route(self):
        levels = []
        y = self.top_left
        while y >= self.bottom:
            levels.append([snap(y), []])
            y -= WIRE + SPACE
        # the nets that must stay above bruma_fb take their levels first
        for name in sorted(self.nets, key=lambda name: -self.nets[name]["floor"]):
            net = self.nets[name]
            x0, x1 = self.span(name)
            for level in levels:
                if level[0] < net["floor"]:
                    raise SystemExit(f"bruma_macro: no level left for {name} above {net['floor']} um")
                if level[0] > self.top and x1 > self.left_of:
                    continue
                if any(x1 + 0.25 > k0 and x0 - 0.25 < k1 and k0_y - WIRE / 2 < level[0] < k1_y + WIRE / 2
                       for k0, k1, k0_y, k1_y in self.keepouts):
                    continue
                if all(x1 + 1.0 < other0 or x0 > other1 + 1.0 for other0, other1 in level[1]):
                    level[1].append((x0, x1))
                    self.y[name] = level[0]
                    break
            else:
                raise SystemExit(f"bruma_macro: no level left for {name}")
        for name, net in self.nets.items():
            y = self.y[name]
            x0, x1 = self.span(name)
            left = x0 if x0 in net["edges"] else x0 - 0.25
            right = x1 if x1 in net["edges"] else x1 + 0.25
            self.d.hwire("met3", left, right, y, WIRE)
            for x, y_end, width in net["taps"]:
                self.wire(name, x, min(y_end, y) - 0.2, min(max(y_end, y) + 0.2, self.edge), width)
                self.d.centred("via3", x, y, 0.20, 0.20)
        for i, (net_a, xa, a0, a1, wa) in enumerate(self.drops):
            for net_b, xb, b0, b1, wb in self.drops[i + 1:]:
                if net_a != net_b and abs(xa - xb) < (wa + wb) / 2 + 0.3 and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                    raise SystemExit(f"bruma_macro: met4 of {net_a} at {xa} meets {net_b} at {xb}")
        return min(self.y.values()), max(self.y.values())


def via_stack_m2_m4(d, x, y):
    d.via2(x, y)
    d.via3(x, y)


def diode(d, x, y):
    """A kit antenna diode (pw2nd, 1 x 1 um n+ in the substrate) whose contact stack ends on met3 at (x, y)."""
    d.box("diff", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    d.box("nsdm", x - 0.625, y - 0.625, x + 0.625, y + 0.625)
    d.box("diode", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    d.contacts("licon", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.17, 0.17)
    d.box("li", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    d.contacts("mcon", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.17, 0.19)
    d.box("met1", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    d.via1(x, y)
    d.via2(x, y)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_macro")
    d.index["diode"] = layout.layer(81, 23)
    top = d.cell

    # LEAVES
    core_source, core = load(layout, LEAVES / "bruma_core.gds")
    core_pins, _ = placed(core_source, core, top, "R0", 0.0, 0.0)
    uvlo_source, uvlo = load(layout, LEAVES / "bruma_uvlo.gds")
    uvlo_pins, _ = placed(uvlo_source, uvlo, top, "MX", X_UVLO, ROW_Y)
    row_top = ROW_Y + uvlo_source.top_cell().dbbox().height()
    por_source, por = load(layout, LEAVES / "bruma_por.gds")
    por_pins, _ = placed(por_source, por, top, "MX", X_POR, ROW_Y)
    pass_source, pass_leaf = load(layout, LEAVES / "bruma_pass.gds")
    pass_box = pass_source.top_cell().dbbox()
    pass_pins, pass_trans = placed(pass_source, pass_leaf, top, "MY", X_PASS, row_top - pass_box.height())
    pwr_source, pwr = load(layout, LEAVES / "bruma_pwr.gds")
    pwr_pins, _ = placed(pwr_source, pwr, top, "R180", X_PWR, ROW_Y)
    fb_source, fb = load(layout, LEAVES / "bruma_fb.gds")
    fb_pins, fb_trans = placed(fb_source, fb, top, "MY", X_FB, Y_FB)
    fb_top = Y_FB + fb_source.top_cell().dbbox().height()
    x_logic = X_PWR + pwr_source.top_cell().dbbox().width() + GAP
    logic_source, logic = load(layout, LOGIC)
    logic_box = logic_source.top_cell().dbbox()
    logic_y = row_top - logic_box.height()
    placed(logic_source, logic, top, "R0", x_logic, logic_y)
    width = x_logic + logic_box.width()

    def x_of(leaf_pins, net):
        return snap(leaf_pins[net][0].x)

    # The flow writes its pins on the pin purpose alone, so each gets its drawing too
    # The ring's met4 sides are labelled VDD and VSS on its left side
    logic_pin_x = {}
    logic_ring = {}
    for index in logic_source.layer_indexes():
        info = logic_source.get_info(index)
        for shape in logic_source.top_cell().shapes(index).each():
            if (info.layer, info.datatype) == (69, 5) and shape.is_text():
                logic_pin_x[shape.dtext.string] = snap(x_logic + shape.dtext.x)
            elif (info.layer, info.datatype) == (71, 5) and shape.is_text():
                logic_ring[shape.dtext.string] = snap(x_logic + shape.dtext.x)
            elif (info.layer, info.datatype) == (69, 16) and shape.is_box():
                box = shape.dbox.moved(db.DVector(x_logic, logic_y))
                d.box("met2", box.left, box.bottom, box.right, box.top)

    # CHANNEL
    # Right of bruma_fb the tracks clear the core's OUT band. Over bruma_fb they run above its
    # Cf and pins, and the comparator's and the reset's nets cross there to the right half.
    stack_y = snap(logic_y - 0.95)
    # Left of the logic block the tracks rise to 1.2 um under the leaves' lower edge, which keeps
    # them 1.34 um from the power-on reset's capacitor (capm.11). Under the logic block they stay
    # under its pin stacks.
    ch = Channel(d, snap(stack_y - 0.8), 141.6, row_top, snap(ROW_Y - 1.2), min(logic_pin_x.values()) - 1.0)
    above_fb = snap(fb_top + 0.45)
    cf = (fb_trans * db.DBox(0.2, 2.345, 10.2, 12.345))   # bruma_fb's Cf plate
    ch.keep_out(cf.left - 1.34, cf.right + 1.34, cf.bottom - 1.34, cf.top + 1.34)
    core_x = {net: x_of(core_pins, net) for net in core_pins}
    core_top = snap(core_pins["VIN"][0].y + 0.2)
    pass_bottom = (pass_trans * db.DPoint(0.0, -0.125)).y
    pass_via_y = snap(pass_bottom - 0.9)

    # REFERENCE AND ENABLE
    # VREF from the left edge, EN, CLK and READY from the right edge
    ch.net("VREF", above_fb, edges=[0.0])
    ch.tap("VREF", x_of(uvlo_pins, "VREF"), ROW_Y)
    ch.tap("VREF", x_of(pwr_pins, "VREF"), ROW_Y)
    ch.net("EN", above_fb, edges=[width])
    ch.tap("EN", x_of(uvlo_pins, "EN"), ROW_Y)
    ch.net("VGOOD", above_fb)
    ch.tap("VGOOD", x_of(uvlo_pins, "VGOOD"), ROW_Y)
    ch.net("POR_N", above_fb)
    ch.tap("POR_N", x_of(por_pins, "POR_N"), ROW_Y)
    ch.net("CLK", edges=[width])
    ch.net("READY", edges=[width])

    # ANALOG SUPPLY
    # Straps of their own from the pins down the slot right of the pass leaf, then along the
    # channel to every analog leaf. The pass leaf's bleed returns through its ring, reached by a
    # stack on the ring's met1.
    ch.net("VIN", above_fb)
    ch.net("VSS", above_fb)
    ch.tap("VIN", X_VIN_CORE, row_top, STRAP)
    ch.tap("VSS", X_VSS_CORE, row_top, STRAP)
    for leaf_pins in (uvlo_pins, por_pins, pwr_pins):
        ch.tap("VIN", x_of(leaf_pins, "VIN"), ROW_Y)
        ch.tap("VSS", x_of(leaf_pins, "VSS"), ROW_Y)
    ch.tap("VIN", core_x["VIN"], core_top)
    ch.tap("VSS", core_x["VSS"], core_top)
    ring = pass_trans * db.DPoint(17.0, 0.2)
    d.via1(ring.x, ring.y)
    d.via2(ring.x, ring.y)
    d.via3(ring.x, ring.y)
    ch.tap("VSS", ring.x, ring.y)
    fb_vss = fb_pins["VSS"][0]
    d.via3(fb_vss.x, fb_top - 0.45)
    d.vwire("met3", fb_vss.x, fb_top - 0.7, fb_top - 0.125, 0.34)
    ch.tap("VSS", fb_vss.x, fb_top - 0.45)

    # LOGIC SUPPLY
    # Straps of their own from the pins to the logic block's ring, so that its switching
    # current does not flow in the analog supply
    ch.net("VIN_LOGIC")
    ch.net("VSS_LOGIC")
    ch.tap("VIN_LOGIC", X_VIN_LOGIC, row_top, STRAP)
    ch.tap("VSS_LOGIC", X_VSS_LOGIC, row_top, STRAP)
    ch.tap("VIN_LOGIC", logic_ring["VDD"], logic_y + 1.0, 0.5)
    ch.tap("VSS_LOGIC", logic_ring["VSS"], logic_y + 2.0, 0.5)

    # LOGIC BLOCK PINS
    # Each met2 pin runs down out of the block to a via stack under its ring
    for pin, net in [("bias_en", "BIAS_EN"), ("ss_en", "SS_EN"), ("ss_done", "SS_DONE"), ("por_n", "POR_N"),
                     ("vgood", "VGOOD"), ("en", "EN"), ("clk", "CLK"), ("ready", "READY")]:
        x = logic_pin_x[pin]
        d.vwire("met2", x, stack_y - 0.15, logic_y + 0.5, 0.28)
        via_stack_m2_m4(d, x, stack_y)
        if net not in ch.nets:
            ch.net(net)
        ch.tap(net, x, stack_y)

    # ENABLES
    ch.tap("BIAS_EN", core_x["BIAS_EN"], core_top)
    ch.tap("SS_EN", core_x["SS_EN"], core_top)
    ch.tap("SS_EN", core_x["SRC_EN"], core_top)
    ch.tap("SS_EN", x_of(pwr_pins, "SS_EN"), ROW_Y)
    ch.tap("SS_DONE", x_of(pwr_pins, "SS_DONE"), ROW_Y)

    # PASS GATE
    # From the pass leaf's met3 pin down to the channel and on to the power-down network's
    # pull-up. Under the OUT band, PG reaches the core's met3 plate band in met3.
    pg = pass_pins["PG"][0]
    d.vwire("met3", pg.x, pass_bottom - 1.2, pg.y, 0.5)
    d.via3(pg.x, pass_via_y)
    ch.net("PG")
    ch.tap("PG", pg.x, pass_via_y)
    ch.tap("PG", x_of(pwr_pins, "PG"), ROW_Y)
    ch.tap("PG", pg.x, LOW_PG)
    d.via3(pg.x, LOW_PG)
    d.hwire("met3", pg.x - 0.25, core_x["PG"] + 0.5, LOW_PG, WIRE)
    d.box("met3", core_x["PG"] - 0.25, core_top - 0.45, core_x["PG"] + 0.5, LOW_PG + 0.2)

    # BLEED BIAS
    ibl = pass_pins["IBL"][0]
    d.vwire("met3", ibl.x, pass_bottom - 1.2, ibl.y, 0.4)
    d.via3(ibl.x, pass_via_y)
    ch.net("IBL")
    ch.tap("IBL", ibl.x, pass_via_y)
    ch.tap("IBL", core_x["IBL"], core_top)

    # SOFT-START REFERENCE
    ch.net("VREF_SS")
    ch.tap("VREF_SS", core_x["INN"], core_top)
    ch.tap("VREF_SS", x_of(pwr_pins, "VREF_SS"), ROW_Y)

    # OUTPUT
    # The pass leaf's VOUT bus carries the load to the pin. The core's OUT band (Cc and the
    # release boost) and the power-down pull-down join it from the bus's lower end.
    vout_bus = pass_trans * db.DPoint(26.2, 0.8)    # the bus's right side, clear of Cf
    ch.net("VOUT")
    ch.tap("VOUT", vout_bus.x, vout_bus.y + 0.5, 0.8)
    ch.tap("VOUT", 144.0, core_pins["OUT"][0].y + 1.2, 0.6)
    ch.tap("VOUT", x_of(pwr_pins, "VOUT"), ROW_Y)

    # DIVIDER
    # The divider's top is sensed at the VOUT pin by a straight wire of its own
    sense = fb_pins["VOUT"][0]
    assert abs(sense.x - X_SENSE) < 0.01, "the sense wire misses the divider's VOUT pin"
    d.vwire("met3", sense.x, fb_top - 0.7, fb_top - 0.125, 0.5)
    d.via3(sense.x, fb_top - 0.45)
    ch.wire("SENSE", X_SENSE, fb_top - 0.65, row_top, WIRE)
    ch.net("FB", above_fb)
    ch.tap("FB", fb_pins["FB"][0].x, fb_top - 0.3, 0.5)
    ch.tap("FB", core_x["INP"], core_top)

    lowest, highest = ch.route()
    print(f"bruma_macro: channel tracks from {lowest:.2f} to {highest:.2f} um")

    # PINS
    # VIN takes the pass leaf's VIN bus and both VIN straps, VSS both VSS straps, VOUT the pass
    # leaf's VOUT bus and the sense. The signal pins are met3 at the channel's ends. Each pin is
    # printed with its width's DC limit at 90 C (met3 and met4 6.8 mA/um).
    vin_left = (pass_trans * db.DPoint(3.1, 0.0)).x
    vout_left = X_SENSE - WIRE / 2
    vout_right = (pass_trans * db.DPoint(25.79, 0.0)).x
    pin_bottom = row_top - 0.7
    pins = [("VIN", "met4", "top", vin_left, pin_bottom, X_VIN_LOGIC + STRAP / 2, row_top),
            ("VSS", "met4", "top", X_VSS_CORE - STRAP / 2, pin_bottom, X_VSS_LOGIC + STRAP / 2, row_top),
            ("VOUT", "met4", "top", vout_left, pin_bottom, vout_right, row_top)]
    pins += [(net, "met3", "left" if x0 == 0.0 else "right", x0, ch.y[net] - WIRE / 2, x1, ch.y[net] + WIRE / 2)
             for net, x0, x1 in [("VREF", 0.0, 1.0), ("EN", width - 1.0, width), ("CLK", width - 1.0, width),
                                 ("READY", width - 1.0, width)]]
    for net, layer, side, x0, y0, x1, y1 in pins:
        d.box(layer, x0, y0, x1, y1)
        d.label(layer, net, x0, y0, x1, y1)
        across = (x1 - x0) if side == "top" else (y1 - y0)
        where = f"x {x0:.2f} to {x1:.2f}" if side == "top" else f"y {(y0 + y1) / 2:.2f}"
        print(f"bruma_macro: pin {net} {layer} {side} {where}, {across:.2f} um, {across * 6.8:.1f} mA at 90 C")

    # ANTENNA DIODES
    # One beside each input pin that reaches a gate, on the pin's own track
    diode(d, 3.0, ch.y["VREF"])
    diode(d, width - 2.5, ch.y["EN"])
    diode(d, width - 5.0, ch.y["CLK"])

    layout.write(path)
    box = top.dbbox()
    print(f"bruma_macro: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    draw(sys.argv[1])
