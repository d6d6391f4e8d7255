"""BRUMA core layout: bias, error amplifier, supply-ripple injector, release boost and compensation,
written to the GDS named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, ResistorChain, Stack, mim  # noqa: E402
from plan import Plan, Section  # noqa: E402

BIAS_X = 0.0
EA_X = 47.0
CC_SIDE = 59.0      # um, as XCC of bruma_comp
CS_SIDE = 67.0      # um, as XCS of bruma_src
WELL_GAP = 2.0      # between two wells of different nets: the rings' nwell reaches past them (nwell.2a)


# BIAS

def beta_multiplier():
    """The 1 unit between two groups of four, each unit an lvt over a standard device."""
    lower = ("ngate", 2, False)
    upper = ("ngate", 0.5, True)
    group = Stack("n", 4, ["rs", None, "pgate", None, "rs", None, "pgate", None, "rs"],
                  [lower, upper, upper, lower, lower, upper, upper, lower])
    unit = Stack("n", 4, ["VSS", None, "ngate"], [lower, upper])
    return [group, unit, group]


def sink_reference():
    """IBP1 and IBP2 units in pairs that share VSS, the diode unit first."""
    lower = ("sink_gate", 4, False)
    upper = ("sink_gate", 0.5, True)
    diode = Stack("n", 2, ["VSS", None, "sink_gate"], [lower, upper])
    pair = Stack("n", 2, ["IBP1", None, "VSS", None, "IBP2"], [upper, lower, lower, upper])
    return diode, pair


def bias_pmos():
    """The pgate mirror: MP1, MP2, MP3 and five units each of IBN1, IBN2 and IBL."""
    gate = ("pgate", 2, False)
    first = Stack("p", 2, ["ngate", "VIN", "IBN1", "VIN", "IBN2", "VIN", "IBL", "VIN", "pgate"], [gate] * 8)
    second = Stack("p", 2, ["sink_gate", "VIN", "IBN1", "VIN", "IBN2", "VIN", "IBL", "VIN", "IBN1"], [gate] * 8)
    third = Stack("p", 2, ["IBN2", "VIN", "IBL"], [gate] * 2)
    return first, second, third


def bias_switches():
    """Power-down switches, the enable inverter and the start-up devices."""
    park = ("disable", 0.5, False)
    nmos = [
        Stack("n", 0.42, ["ngate", "VSS", "sink_gate"], [park, park]),
        Stack("n", 0.42, ["IBN1", "VSS", "IBN2"], [park, ("hold", 0.5, False)]),
        Stack("n", 0.42, ["IBL", "VSS", "disable"], [park, ("BIAS_EN", 0.5, False)]),
        Stack("n", 4, ["start", "VSS"], [("ngate", 1, False)]),
        Stack("n", 0.42, ["pgate", None, "VSS"], [("start", 8, False), ("BIAS_EN", 0.5, False)]),
    ]
    enable = ("BIAS_EN", 0.5, False)
    pmos = [
        Stack("p", 0.84, ["disable", "VIN"], [enable]),
        Stack("p", 0.42, ["pgate", "VIN", "IBP1"], [enable, enable]),
        Stack("p", 0.42, ["IBP2", "VIN", "start"], [enable, ("BIAS_EN", 0.15, False)]),
    ]
    return nmos, pmos


def hold_inverter():
    """SS_EN inverted: its output parks IBN2, so the cascodes wait for soft start."""
    gate = ("SS_EN", 0.5, False)
    return Stack("n", 0.42, ["hold", "VSS"], [gate]), Stack("p", 0.84, ["hold", "VIN"], [gate])


# ERROR AMPLIFIER

def sinks():
    """Folded sinks interleaved pair by pair, the IBN1 diode at one end.

    The last three gates of each row are bruma_src's sense bias units, three on
    each folding node, among the amplifier's own so that they share its gradients.
    """
    gate = ("IBN1", 4, False)
    first = Stack("n", 6, ["IBN1", "VSS", "FOLDP", "VSS", "FOLDN", "VSS", "FOLDP", "VSS", "FOLDN", "VSS",
                           "FOLDP", "VSS", "FOLDN", "VSS", "FOLDP"], [gate] * 14)
    second = Stack("n", 6, ["VSS", "FOLDN", "VSS", "FOLDP", "VSS", "FOLDN", "VSS", "FOLDP", "VSS", "FOLDN",
                            "VSS", "FOLDP", "VSS", "FOLDN"], [gate] * 13)
    return first, second


def input_pair():
    """Common centroid ABBA BAAB, three fingers a unit, a dummy at each end, all in the TAIL well."""
    a = Stack("p", 15, ["FOLDP", "TAIL", "FOLDP", "TAIL"], [("INP", 0.35, True)] * 3)
    b = Stack("p", 15, ["FOLDN", "TAIL", "FOLDN", "TAIL"], [("INN", 0.35, True)] * 3)
    dummy = Stack("p", 15, ["TAIL", "TAIL"], [("TAIL", 0.35, True)])
    return [dummy, a, b, b, a, b, a, a, b, dummy]


def amplifier_pmos():
    tail = Stack("p", 5, ["IBP1"] + ["VIN", "TAIL"] * 5 + ["VIN"], [("IBP1", 2, False)] * 11)
    mirror = Stack("p", 10, ["VIN", "UPP", "VIN", "UPN"] * 4 + ["VIN"], [("MIRROR", 1, False)] * 16)
    cascode = ("IBP2", 0.5, False)
    positive = Stack("p", 10, ["UPP", "MIRROR"] * 4 + ["UPP"], [cascode] * 8)
    negative = Stack("p", 10, ["UPN", "PG"] * 4 + ["UPN"], [cascode] * 8)
    diode = Stack("p", 5, ["IBP2", "VIN"], [("IBP2", 2, False)])
    return tail, mirror, positive, negative, diode


def amplifier_cascodes():
    return [
        Stack("n", 10, ["VSS"] * 5, [("IBN2", 8, False)] * 4),  # IBN2 bypass, about 2.7 pF
        Stack("n", 1, ["IBN2", "VSS"], [("IBN2", 8, False)]),
        Stack("n", 10, ["MIRROR", "FOLDP"], [("IBN2", 0.5, False)]),
        Stack("n", 10, ["PG", "FOLDN"], [("IBN2", 0.5, False)]),
    ]


# SUPPLY-RIPPLE INJECTOR

def injector_switches():
    """The enable switch from the sense node to FOLDN, two fingers, and the PMOS park."""
    enable = ("SRC_EN", 0.5, False)
    return Stack("n", 5, ["SENSE", "FOLDN", "SENSE"], [enable, enable]), Stack("p", 0.84, ["SENSE", "VIN"], [enable])


# RELEASE BOOST

def boost_nmos():
    """Tail, the offset pair (W 4 on FB, 5.5 on REF), the TRIP diode and the device that pulls MIRROR down."""
    tail = ("IBL", 2, False)
    trip = ("TRIP", 0.5, False)
    return [
        Stack("n", 1, ["BTAIL", "VSS", "BTAIL", "VSS", "BTAIL"], [tail] * 4),
        Stack("n", 4, ["BDIODE", "BTAIL"], [("INP", 1, False)]),
        Stack("n", 5.5, ["TRIP", "BTAIL"], [("INN", 1, False)]),
        Stack("n", 0.42, ["TRIP", "VSS"], [trip]),
        Stack("n", 6, ["MIRROR", "VSS", "MIRROR"], [trip, trip]),
    ]


def boost_loads():
    """The lvt load mirror, sourced from OUT in its own well."""
    gate = ("BDIODE", 1, True)
    return Stack("p", 2, ["BDIODE", "OUT", "TRIP"], [gate, gate])


# ASSEMBLY

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "bruma_core")
    plan = Plan(d, 0.0, 0.0)

    diode, pair = sink_reference()
    first_sink, second_sink = sinks()
    nmos_switches, pmos_switches = bias_switches()
    first_mirror, second_mirror, third_mirror = bias_pmos()
    tail, mirror, positive, negative, diode_p = amplifier_pmos()

    hold_n, hold_p = hold_inverter()
    switch, park = injector_switches()
    tail_section = Section("p", "VIN", [tail, park])

    plan.row([(BIAS_X, Section("n", "VSS", [diode, pair, pair] + nmos_switches[:3])),
              (EA_X, Section("n", "VSS", [first_sink]))])
    plan.row([(BIAS_X, Section("n", "VSS", [pair, pair, pair])),
              (EA_X, Section("n", "VSS", [second_sink]))])
    plan.row([(BIAS_X, Section("n", "VSS", beta_multiplier() + nmos_switches[3:4])),
              (EA_X, Section("n", "VSS", nmos_switches[4:] + amplifier_cascodes() + [hold_n, switch]))])
    plan.row([(BIAS_X, Section("n", None, [ResistorChain(0.35, 36, 5, ["rs", "VSS"])])),
              (EA_X, Section("p", "TAIL", input_pair()))])
    # The boost's NMOS sit beside its loads, so that TRIP and its diode node stay short
    loads_section = Section("p", "OUT", [boost_loads()])
    loads_x = EA_X + tail_section.width + WELL_GAP
    plan.row([(BIAS_X, Section("p", "VIN", [first_mirror, second_mirror, hold_p])),
              (EA_X, tail_section),
              (loads_x, loads_section),
              (loads_x + loads_section.width + WELL_GAP, Section("n", "VSS", boost_nmos()))])
    plan.row([(BIAS_X, Section("p", "VIN", [third_mirror] + pmos_switches)),
              (EA_X, Section("p", "VIN", [mirror, positive, negative, diode_p]))])

    # SPINES
    # Nets of the bias alone take spines left of the bias column, the rest
    # spines right of the amplifier, so that no track crosses both columns
    # without need. The pgate and ngate loop of the beta multiplier is slowed
    # by every femtofarad on it.
    ports = ["BIAS_EN", "SS_EN", "SRC_EN", "IBL", "VIN", "INP", "INN", "VSS", "OUT"]
    last = ["start", "PG", "SENSE"]  # next to the capacitors
    shared = sorted(net for net, tracks in plan.tracks.items() if len(tracks) > 1 and net not in ports + last)
    left = [net for net in shared if max(high for _, _, _, high in plan.tracks[net]) < EA_X]
    right = [net for net in shared if net not in left]
    top = plan.y + 2.0
    bottom = -3.0
    extend = {net: [top] for net in ports + ["PG"]}
    extend["start"] = [bottom - 1.0]
    extend["VIN"] = [top, bottom]
    sense_bottom = top - CC_SIDE - 0.2 - 1.7 - CS_SIDE
    sense_y = sense_bottom + CS_SIDE / 2
    extend["SENSE"] = [sense_y]
    where = plan.spines([(left, BIAS_X - 2.0, -1.0),
                         (right + ports + last, plan.right + 2.0, 1.0)], extend)
    for net in ports:
        if net != "OUT":
            d.label("met4", net, where[net] - 0.2, top - 0.2, where[net] + 0.2, top + 0.2)

    # COMPENSATION
    # Cc's bottom plate is PG, reached by a met3 band above every channel so
    # that no other met3 comes within 1.2 um of the plate (capm.2b)
    cc_x = where["SENSE"] + 3.0
    cc_y = top - CC_SIDE - 0.2
    mim(d, cc_x, cc_y, CC_SIDE, CC_SIDE, pitch=2.0)
    d.hwire("met3", where["PG"] - 0.25, cc_x, top, 0.5)
    d.via3(where["PG"], top)
    d.label("met4", "PG", where["PG"] - 0.2, top - 0.2, where["PG"] + 0.2, top + 0.2)

    rz = ResistorChain(0.69, 5, 1, ["MID", "OUT"])
    rz_x, rz_y = cc_x + CC_SIDE / 2 - 2.0, top + 3.0
    (_, mid_x, mid_y), (_, out_x, out_y) = rz.draw(d, rz_x, rz_y)
    d.via3(mid_x, mid_y)
    d.vwire("met4", mid_x, cc_y + CC_SIDE / 2, mid_y + 0.2, 0.6)
    d.via3(out_x, out_y)
    d.centred("met4", out_x, out_y, 0.6, 0.6)
    d.label("met4", "OUT", out_x - 0.2, out_y - 0.2, out_x + 0.2, out_y + 0.2)

    # OUT reaches the release boost's well by its spine: a met4 band above Rz, clear of
    # MID's met4 and of every spine, which ends at or below top
    out_band = out_y + 1.5
    d.vwire("met4", out_x, out_y, out_band + 0.3, 0.6)
    d.hwire("met4", where["OUT"] - 0.2, out_x + 0.3, out_band, 0.6)
    d.vwire("met4", where["OUT"], top, out_band + 0.3, 0.4)

    # START-UP CAPACITOR
    # Below the spines, right of the start spine: bottom plate VIN by a met3
    # band, top plate start by a short met4 band under it
    cs_x, cs_y = where["start"] + 1.5, bottom - 6.0
    mim(d, cs_x, cs_y, 3.0, 3.0)
    d.hwire("met3", where["VIN"] - 0.25, cs_x + 1.75, bottom, 0.5)
    d.via3(where["VIN"], bottom)
    d.vwire("met3", cs_x + 1.5, cs_y + 3.0, bottom, 0.5)
    d.hwire("met4", where["start"] - 0.2, cs_x + 1.8, bottom - 1.0, 0.6)
    d.vwire("met4", cs_x + 1.5, cs_y + 1.5, bottom - 1.0, 0.6)

    # SENSE CAPACITOR
    # 1.7 um under Cc, right of the start-up capacitor: bottom plate VIN by the start-up
    # capacitor's met3 band and a riser, top plate SENSE by a met4 band from the
    # rightmost spine. Each capacitor's plate then stays 1.5 um from the other, and
    # Cs must end at least 1.34 um above the band (capm.11, unrelated met3).
    sense_x = where["start"] + 7.0
    mim(d, sense_x, sense_bottom, CS_SIDE, CS_SIDE, pitch=2.0)
    d.hwire("met3", where["start"] + 2.5, sense_x + 1.75, bottom, 0.5)
    d.vwire("met3", sense_x + 1.5, bottom, sense_bottom + 1.0, 0.5)
    d.hwire("met4", where["SENSE"] - 0.2, sense_x + 1.0, sense_y, 0.6)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
