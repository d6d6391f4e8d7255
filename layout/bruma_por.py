"""BRUMA power-on reset layout: delay, detector and output inverters in one row, CD and CY above,
written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, Stack, mim  # noqa: E402
from plan import Plan, Section  # noqa: E402

WELL_GAP = 2.0      # NMOS ring to the PMOS ring's nwell
CD_SIDE = 36.0      # um, as XCD
CY_SIDE = 5.0       # um, as XCY
CAP_CLEAR = 1.6     # capm to unrelated met3 (capm.11 wants 1.34)
CAP_GAP = 1.8       # capm of CD to capm of CY, clear of each other's bottom plate


# DEVICES

def nmos():
    """MRA, MD1 and the output pull-downs MO1, MO3, MO5."""
    return [
        Stack("n", 1, ["X", "VIN"], [("X", 0.15, True)]),
        Stack("n", 0.5, ["Y", "VSS"], [("X", 0.5, False)]),
        Stack("n", 0.42, ["Z", "VSS", "W"], [("Y", 0.5, False), ("Z", 0.5, False)]),
        Stack("n", 0.84, ["POR_N", "VSS"], [("W", 0.5, False)]),
    ]


def pmos():
    """MCH and MD2 sharing VIN, then the output pull-ups MO2, MO4, MO6."""
    return [
        Stack("p", 0.42, ["X", "VIN", "Y"], [("X", 8, False), ("X", 8, False)]),
        Stack("p", 0.84, ["Z", "VIN", "W"], [("Y", 0.5, False), ("Z", 0.5, False)]),
        Stack("p", 1.68, ["POR_N", "VIN"], [("W", 0.5, False)]),
    ]


# ASSEMBLY

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_por")
    plan = Plan(d, 0.0, 0.0)

    pull_down = Section("n", "VSS", nmos())
    pull_up = Section("p", "VIN", pmos())
    plan.row([(0.0, pull_down), (pull_down.width + WELL_GAP, pull_up)])

    # CAPACITOR PLACES
    cd_x, cd_y = 0.6, plan.y + CAP_CLEAR
    cy_x = cd_x + CD_SIDE + CAP_GAP
    cy_y = cd_y + CD_SIDE - CY_SIDE
    top = cd_y + CD_SIDE + 0.2
    x_band = cd_y + 4.0
    vss_band = cd_y + 1.0
    y_band = cy_y + CY_SIDE / 2
    vin_band = cy_y + 1.0

    # SPINES
    # X stops at its band under CY, so that Y's band can cross above it
    ports = ["VIN", "VSS", "POR_N"]
    spine_x = max(plan.right, cy_x + CY_SIDE + 0.2) + 2.0
    extend = {"X": [x_band], "Y": [y_band]}
    extend.update({net: [top] for net in ports})
    where = plan.spines([(["X", "Y"] + ports, spine_x, 1.0)], extend)
    for net in ports:
        d.label("met4", net, where[net] - 0.2, top - 0.2, where[net] + 0.2, top + 0.2)

    # DELAY CAPACITOR
    # Top plate X by a met4 band from its spine, bottom plate VSS by a met3 band
    mim(d, cd_x, cd_y, CD_SIDE, CD_SIDE, pitch=2.0)
    d.hwire("met4", cd_x + CD_SIDE - 1.0, where["X"] + 0.2, x_band, 0.6)
    d.hwire("met3", cd_x + CD_SIDE - 0.2, where["VSS"] + 0.25, vss_band, 0.5)
    d.via3(where["VSS"], vss_band)

    # DETECTOR CAPACITOR
    # Top plate Y, bottom plate VIN, both reached from the right
    mim(d, cy_x, cy_y, CY_SIDE, CY_SIDE)
    d.hwire("met4", cy_x + CY_SIDE - 1.0, where["Y"] + 0.2, y_band, 0.6)
    d.hwire("met3", cy_x + CY_SIDE - 0.2, where["VIN"] + 0.25, vin_band, 0.5)
    d.via3(where["VIN"], vin_band)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
