"""BRUMA feedback divider and its feedforward capacitor, written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import TAP, Drawing, mim, resistor_body, ring  # noqa: E402

UNIT_LENGTH = 73.0  # um, as the four units of bruma_fb
UNIT_WIDTH = 0.69
ROW_PITCH = 2.2
CF_SIDE = 10.0      # um, as XCF
RING_GAP = 0.8      # rpm to the ring's inner edge

# ROWS
# Upper units (A) outside, lower units (B) inside, a shorted dummy at each end.
# Each row gives its left and right net and its body length.
ROWS = [
    ("dummy", "VSS", "VSS", UNIT_LENGTH),
    ("XRU1", "VOUT", "DU", UNIT_LENGTH),
    ("XRL1", "FB", "DL", UNIT_LENGTH),
    ("XRL2", "VSS", "DL", UNIT_LENGTH),
    ("XRU2", "FB", "DU", UNIT_LENGTH),
    ("dummy", "VSS", "VSS", UNIT_LENGTH),
]


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_fb")

    # RING
    ring_x0 = CF_SIDE + 0.6
    chain_x = ring_x0 + TAP + RING_GAP
    first_y = TAP + RING_GAP + 0.635
    last_y = first_y + ROW_PITCH * (len(ROWS) - 1)
    ring_x1 = chain_x + 2.3 + UNIT_LENGTH + 2.28 + RING_GAP + TAP
    ring_y1 = last_y + 0.635 + RING_GAP + TAP
    ring(d, "n", ring_x0, 0.0, ring_x1, ring_y1)
    top = ring_y1

    # UNITS
    # Bodies end flush on the right, so every left pad is taken from its own row
    chain_end = chain_x + 2.3 + UNIT_LENGTH
    rows_y = [first_y + ROW_PITCH * k for k in range(len(ROWS))]
    slots = [resistor_body(d, chain_end - length, y, UNIT_WIDTH, length) for (_, _, _, length), y in zip(ROWS, rows_y)]

    # SERIES LINKS
    # Neighbours are joined in met1 at the pad centre, others in met2 past the rows between
    for side in (0, 1):
        nets = [row[1 + side] for row in ROWS]
        for net in dict.fromkeys(nets):
            rows = [k for k, name in enumerate(nets) if name == net]
            if net == "VSS" or len(rows) < 2:
                continue
            x = max(slots[k][side] for k in rows)
            if rows[-1] - rows[0] == 1:
                d.vwire("met1", x + 1.0, rows_y[rows[0]], rows_y[rows[-1]], 0.3)
                continue
            for k in rows:
                d.via1(x + 0.4, rows_y[k])
            d.vwire("met2", x + 0.4, rows_y[rows[0]], rows_y[rows[-1]], 0.3)

    # VSS TO THE RING
    ring_sides = (ring_x0 + TAP / 2, ring_x1 - TAP / 2)
    for k, row in enumerate(ROWS):
        for side in (0, 1):
            if row[1 + side] != "VSS":
                continue
            pad = slots[k][side] + 1.0
            if k == 0:
                d.vwire("met1", pad, TAP / 2, rows_y[k], 0.3)
            elif k == len(ROWS) - 1:
                d.vwire("met1", pad, rows_y[k], ring_y1 - TAP / 2, 0.3)
            else:
                d.hwire("met1", ring_sides[side], pad, rows_y[k], 0.3)

    # FEEDFORWARD CAPACITOR
    # Cf sits left of the ring, centred on the units. Its met3 plate (VOUT) reaches
    # XRU1 and its met4 plate (FB) the outer FB row.
    vout_row = next(k for k, row in enumerate(ROWS) if row[1] == "VOUT")
    fb_row = max(k for k, row in enumerate(ROWS) if row[1] == "FB")
    vout_stub = slots[vout_row][0] + 1.5
    fb_stub = slots[fb_row][0] + 1.5
    d.stack_m1_m3(vout_stub, rows_y[vout_row])
    d.stack_m1_m3(fb_stub, rows_y[fb_row])
    cf_x = 0.2
    cf_y = (first_y + last_y) / 2 - CF_SIDE / 2
    mim(d, cf_x, cf_y, CF_SIDE, CF_SIDE)
    d.hwire("met3", cf_x, vout_stub + 0.17, rows_y[vout_row], 0.5)
    d.via3(fb_stub, rows_y[fb_row])
    d.hwire("met4", cf_x + CF_SIDE / 2, fb_stub + 0.2, rows_y[fb_row], 0.4)

    # PINS
    vout_x = cf_x + 1.0
    fb_x = cf_x + CF_SIDE / 2
    vss_x = ring_x0 + 2.5
    d.vwire("met3", vout_x, cf_y, top, 0.5)
    d.vwire("met4", fb_x, cf_y + CF_SIDE / 2, top, 0.5)
    d.stack_m1_m3(vss_x, top - TAP / 2)
    d.vwire("met3", vss_x, top - 0.9, top, 0.34)  # met3.6
    d.label("met3", "VOUT", vout_x - 0.25, top - 0.5, vout_x + 0.25, top)
    d.label("met4", "FB", fb_x - 0.25, top - 0.5, fb_x + 0.25, top)
    d.label("met3", "VSS", vss_x - 0.17, top - 0.3, vss_x + 0.17, top)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
