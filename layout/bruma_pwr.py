"""BRUMA power-down and soft-start network, written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, ResistorChain, Stack, mim  # noqa: E402
from plan import SECTION_GAP, Plan, Section  # noqa: E402

CSS_SIDE = 37.0     # um, as XCSS
# RSS's two 95 um units are drawn as five straight 38 um segments. LVS merges
# series resistors, and the three extra contact ends add about 1.8 kOhm (1%).
RSS_SEGMENTS = 5
RSS_LENGTH = 38.0
PLATE_GAP = 2.0     # Css's capm to the first RSS body, for capm.2b
POLY_GAP = 1.0      # RSS's rpm to the ring


# SWITCHES

def nmos():
    enable = ("SS_EN", 0.5, False)
    done = ("SS_DONE", 0.5, False)
    park = ("ENB", 0.5, False)
    return [
        Stack("n", 0.42, ["ENB", "VSS", "DONEB"], [enable, done]),      # XMIE1, XMID1
        Stack("n", 1, ["VOUT", "VSS"], [park]),                         # XMPD
        Stack("n", 1, ["VREF", "RIN"], [enable]),                       # XMSN
        Stack("n", 0.42, ["VREF_SS", "VSS"], [park]),                   # XMDIS
        Stack("n", 5, ["VREF", "VREF_SS", "VREF_SS"],
              [("SS_DONE", 0.35, False), ("DONEB", 0.35, False)]),      # XMBN, XMBD
    ]


def pmos():
    enable = ("SS_EN", 0.5, False)
    return [
        Stack("p", 0.84, ["ENB", "VIN", "DONEB"], [enable, ("SS_DONE", 0.5, False)]),  # XMIE2, XMID2
        Stack("p", 0.42, ["PG", "VIN"], [("SS_EN", 2, False)]),                         # XMPU
        Stack("p", 1, ["VREF", "RIN"], [("ENB", 0.5, False)]),                          # XMSP
    ]


# ASSEMBLY

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_pwr")

    # SOFT-START CAPACITOR AND RESISTOR
    # Css at the bottom, RSS above it with VREF_SS at the end nearest Css and RIN
    # at the far end, next to the spines
    css_x, css_y = 0.2, 0.2
    mim(d, css_x, css_y, CSS_SIDE, CSS_SIDE, pitch=2.0)
    rss = ResistorChain(0.35, RSS_LENGTH, RSS_SEGMENTS, ["VREF_SS", "RIN"])
    rss_y = css_y + CSS_SIDE + PLATE_GAP
    (_, vref_ss_x, vref_ss_y), (_, rin_x, rin_y) = rss.draw(d, 0.0, rss_y)
    d.via3(vref_ss_x, vref_ss_y)
    d.vwire("met4", vref_ss_x, css_y + CSS_SIDE - 1.0, vref_ss_y, 0.4)

    # SWITCH ROW
    plan = Plan(d, 0.0, rss_y + rss.above + POLY_GAP)
    n_section = Section("n", "VSS", nmos())
    p_section = Section("p", "VIN", pmos())
    plan.row([(0.0, n_section), (n_section.width + SECTION_GAP, p_section)])

    # SPINES
    # VREF_SS lands on Css's top plate, RIN reaches the far end of RSS, and VSS
    # runs down past Css to a met3 finger of its bottom plate
    spine_nets = ["VREF_SS", "PG", "VOUT", "VREF", "SS_EN", "SS_DONE", "VIN", "RIN", "VSS"]
    top = plan.y + 1.0
    vss_y = css_y + 2.0
    extend = {net: [top] for net in spine_nets}
    extend["VREF_SS"] = [top, css_y + CSS_SIDE - 1.0]
    extend["RIN"] = [rin_y]
    extend["VSS"] = [top, vss_y]
    where = plan.spines([(spine_nets, plan.right + 2.0, 1.0)], extend)
    assert where["VREF_SS"] + 0.2 < css_x + CSS_SIDE - 0.2, "VREF_SS spine misses Css"

    d.hwire("met3", rin_x - 0.17, where["RIN"] + 0.25, rin_y, 0.34)
    d.via3(where["RIN"], rin_y)
    d.hwire("met3", css_x + CSS_SIDE, where["VSS"] + 0.25, vss_y, 0.5)
    d.via3(where["VSS"], vss_y)

    # PINS
    for net in spine_nets:
        if net != "RIN":
            d.label("met4", net, where[net] - 0.2, top - 0.4, where[net] + 0.2, top)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
