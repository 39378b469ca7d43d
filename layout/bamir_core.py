# =============================================================================
# bamir_core.py  drawn BAMIR core, multipliers, level shifters and OTAs
# =============================================================================
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet, new_layout, write  # noqa: E402

OUT = "build/gds/bamir_core.gds"

# ---------------------------------------------------------------- floorplan
# Half-cell x runs outwards from the centre line. Channel 2 is the half cell
# as drawn and channel 1 its mirror image. The multiplier stands above the
# level shifter, the OTA below it, and the level shifter's drain switch shares
# a PMOS row with the quad bleeds between them. lop and lon are shared by both
# halves and run on the centre tracks at x = -3 and +3, and the LO dummy's
# lo1p and lo1n on the outer tracks at x = -6 and +6.
ROW_X     = 7.5                                                  # first device column
ROW_GAP   = 1.5                                                  # between rows
MIXER_GAP = 2.0                                                  # switch row to multiplier
CENTRE    = {"en": -4.5, "vbp": -1.5, "vbn": 0.0, "vcm_ref": 1.5, "en_n": 4.5}
LO        = {"lop": -3.0, "lon": 3.0}
LO_DUMMY  = {"lo1p": -6.0, "lo1n": 6.0}
SUPPLY    = ("vdd", "vss")
TRUNKS    = ["vdd", "vss", "outp", "outn", "d1", "d2", "tail", "etail", "vcmc", "erefd", "vsen"]

layout, top = new_layout("bamir_core")
half = layout.create_cell("bamir_core_half")
sheet = Sheet(layout, half)
rect, wire, via, pcell = sheet.rect, sheet.wire, sheet.via, sheet.pcell
bus, buses, centres = sheet.bus, sheet.buses, sheet.centres


# ---------------------------------------------------------------- buses and trunks
# A bus is [net, y, x1, x2, width] on Metal2, drawn last once trunks and ports
# have stretched it. Trunks are vertical Metal3 lines in a channel outside the
# rows, wide and with double cuts for the supplies.
trunks = {}


def trunk(net, entries, reach=(), x=None):
    x, cuts = trunks[net] if x is None else x, 2 if net in SUPPLY else 1
    ys = [entry[1] for entry in entries] + list(reach)
    wire("Metal3", x, min(ys), x, max(ys), 1.0 if net in SUPPLY else 0.3)
    for entry in entries:
        bus(net, entry[1], x)
        via(x, entry[1], 2, 3, cuts)
    return x


# ---------------------------------------------------------------- MOS rows
def unit(kind, ws, l, ng, gate, drain, source):
    strips = [(source, drain)[index % 2] for index in range(ng + 1)]
    return {"kind": kind, "ws": ws, "l": l, "ng": ng, "gate": gate, "strips": strips}


def dummy(kind, ws, l, ng, supply):
    # Gate, drain and source on one supply, so LVS drops the device.
    return unit(kind, ws, l, ng, supply, supply, supply)


def depths(nets):
    # The last bus runs along the tie, which needs more room.
    return [0.9 + 0.7 * index + 0.4 * (index == len(nets) - 1) for index in range(len(nets))]


def mos_row(y, units, below, above, tie, gap=0.0, start=ROW_X):
    """Units left to right, source and drain buses below, gate buses above."""
    height = max(part["ws"] for part in units if "ws" in part)
    low = {net: y - depth for net, depth in zip(below, depths(below))}
    high = {net: y + height + 1.3 + 0.7 * index for index, net in enumerate(above)}
    levels, x = {}, start
    for part in units:
        if "space" in part:
            x += part["space"]
            continue
        kind = "nmosHV" if part["kind"] == "n" else "pmosHV"
        device = pcell(kind, x, y, w=f"{part['ws'] * part['ng']:g}u", l=f"{part['l']:g}u", ng=part["ng"])
        strips, fingers = centres(device, "Metal1", x), centres(device, "GatPoly", x)
        edge = y + part["ws"]

        # gate bar
        rect("GatPoly", fingers[0] - part["l"] / 2, edge + 0.14, fingers[-1] + part["l"] / 2, edge + 0.52)
        for centre in fingers:
            rect("Cont", centre - 0.08, edge + 0.29, centre + 0.08, edge + 0.45)
        left = fingers[0] - 0.13
        if part["gate"] == part["strips"][0]:
            rect("Metal1", strips[0] - 0.08, edge - 0.1, strips[0] + 0.08, edge + 0.47)
            left = strips[0] - 0.08
        else:
            middle, level = fingers[len(fingers) // 2], high[part["gate"]]
            wire("Metal1", middle, edge + 0.37, middle, level, 0.2)
            via(middle, level, 1, 2)
            levels[("gate", part["gate"])] = bus(part["gate"], level, middle)
        rect("Metal1", left, edge + 0.27, fingers[-1] + 0.13, edge + 0.47)

        # source and drain stubs
        for centre, net in zip(strips, part["strips"]):
            rect("Metal1", centre - 0.08, low[net], centre + 0.08, y + 0.1)
            via(centre, low[net], 1, 2)
            levels[("sd", net)] = bus(net, low[net], centre)
        x += device.dbbox().width() + gap
    end = x - gap

    # tie under the supply bus
    level = low[below[-1]]
    bus(below[-1], level, start, 0.8)
    if tie == "ptap1":
        pcell(tie, start, level - 0.39, w=f"{end - start:g}u", l="0.78u")
    else:
        pcell(tie, start, level - 0.5, w=f"{end - start:g}u", l="1u")
    top_edge = y + height + 1.3 + 0.7 * len(above)
    return {"levels": levels, "end": end, "y": y, "top": top_edge, "bottom": level - 0.9}


# ---------------------------------------------------------------- level shifter
follower = [unit("n", 5, 0.5, 2, gate, "drain", out) for gate, out in (("mixp", "lsp"), ("mixn", "lsn"))]
shifter_units = [unit("n", 2, 2, 5, "vbn", "lsp", "vss"), dummy("n", 5, 0.5, 2, "vss")]
shifter_units += [follower[index] for index in [0, 1, 1, 0] * 5]
shifter_units += [dummy("n", 5, 0.5, 2, "vss"), unit("n", 2, 2, 5, "vbn", "lsn", "vss")]

# ---------------------------------------------------------------- OTA NMOS
nmos_units = [
    unit("n", 5, 0.6, 8, "d1", "outp", "vss"),     # XM7
    unit("n", 2, 2, 1, "vbn", "d1", "vss"),        # XM3
    unit("n", 2, 2, 2, "vcmc", "d1", "vss"),       # XM5
    unit("n", 2, 2, 1, "vcmc", "vss", "vcmc"),     # XM14
    unit("n", 1, 0.45, 1, "en_n", "vcmc", "vss"),  # XM18
    unit("n", 2, 2, 1, "erefd", "vss", "erefd"),   # XM15
    unit("n", 2, 2, 2, "vcmc", "d2", "vss"),       # XM6
    unit("n", 2, 2, 1, "vbn", "d2", "vss"),        # XM4
    unit("n", 5, 0.6, 8, "d2", "outn", "vss"),     # XM8
]

# ---------------------------------------------------------------- OTA PMOS
pair = [unit("p", 10, 1, 2, gate, drain, "tail") for gate, drain in (("sump", "d1"), ("sumn", "d2"))]
error = [unit("p", 10, 1, 1, gate, drain, "etail") for gate, drain in (("vsen", "vcmc"), ("vcm_ref", "erefd"))]

# XM16 and XM17 flank the pair. XM17 is drawn drain first, so the two are
# mirror images with both drains next to the pair dummies.
pull_up = [unit("p", 1, 0.4, 1, "en", "d1", "vdd"), unit("p", 1, 0.4, 1, "en", "vdd", "d2")]
input_units = [pull_up[0], dummy("p", 10, 1, 2, "vdd")] + [pair[index] for index in [0, 1, 1, 0] * 2]
input_units += [dummy("p", 10, 1, 2, "vdd"), pull_up[1], {"space": 2.0}, dummy("p", 10, 1, 1, "vdd")]
input_units += [error[index] for index in [0, 1, 1, 0]] + [dummy("p", 10, 1, 1, "vdd")]

source_units = [
    unit("p", 8, 2, 12, "vbp", "outp", "vdd"),     # XM9
    unit("p", 8, 2, 6, "vbp", "tail", "vdd"),      # XM0
    unit("p", 8, 2, 2, "vbp", "etail", "vdd"),     # XM11
    unit("p", 8, 2, 12, "vbp", "outn", "vdd"),     # XM10
]

# ---------------------------------------------------------------- rows
rows, y = [], 0.0
for units, below, above, tie in (
    (shifter_units, ["lsp", "lsn", "drain", "vss"], ["mixp", "mixn", "vbn"], "ptap1"),
    (nmos_units, ["outp", "outn", "d1", "d2", "vcmc", "erefd", "vss"], ["d1", "d2", "vbn", "vcmc", "en_n"], "ptap1"),
    (input_units, ["d1", "d2", "tail", "etail", "vcmc", "erefd", "vdd"], ["sump", "sumn", "vsen", "vcm_ref", "en"], "ntap1"),
    (source_units, ["outp", "outn", "tail", "etail", "vdd"], ["vbp"], "ntap1"),
):
    height = max(part["ws"] for part in units if "ws" in part)
    rows.append(mos_row(y - height - 1.3 - 0.7 * len(above), units, below, above, tie))
    y = rows[-1]["bottom"] - ROW_GAP
shifter, nmos, inputs, sources = rows
lines = {name: row["levels"] for name, row in zip(("shifter", "nmos", "inputs", "sources"), rows)}

rows_right = max(row["end"] for row in rows)
rect("ThickGateOx", ROW_X - 1.0, sources["bottom"] - 1.0, rows_right + 1.0, shifter["y"] + 6.0)
rect("NWell", ROW_X - 1.0, lines["sources"][("sd", "vdd")][1] - 1.5, rows_right + 1.0, inputs["y"] + 11.0)

for index, net in enumerate(TRUNKS):
    trunks[net] = rows_right + 2.5 + 1.5 * min(index, 2) + 1.0 * max(index - 2, 0)
EDGE = trunks[TRUNKS[-1]] + 1.5

# ---------------------------------------------------------------- CM sense resistors
# RS1 and RS2 in ten series segments each, interdigitated, with a dummy at
# each end. Segment ends are joined on Metal2 above and below the array.
RS_SEGMENTS, RS_LENGTH, RS_PITCH = 10, 58.0, 2.0
rs_top = sources["bottom"] - 4.0
rs_bottom = rs_top - RS_LENGTH
top_level = {"a": rs_top + 1.0, "b": rs_top + 1.7, "vss": rs_top + 2.4}
bottom_level = {"a": rs_bottom - 1.0, "b": rs_bottom - 1.7, "vss": rs_bottom - 2.4,
                "vsen": rs_bottom - 3.1, "cmp": rs_bottom - 3.8, "cmn": rs_bottom - 4.5}


def rs_x(strip):
    return ROW_X + 0.5 + strip * RS_PITCH


def rs_end(strip, upper, level):
    x, pad = rs_x(strip), rs_top + 0.28 if upper else rs_bottom - 0.28
    wire("Metal1", x, pad, x, level)
    via(x, level, 1, 2)
    return x


for strip in range(2 * RS_SEGMENTS + 2):
    pcell("rppd", rs_x(strip) - 0.5, rs_bottom, w="1u", l=f"{RS_LENGTH:g}u", b=0)
rs_vss = [bus("vss", level, rs_end(strip, upper, level)) for strip in (0, 2 * RS_SEGMENTS + 1)
          for upper, level in ((True, top_level["vss"]), (False, bottom_level["vss"]))]
for name, first, terminal in (("a", 1, "cmp"), ("b", 2, "cmn")):
    strips = [first + 2 * segment for segment in range(RS_SEGMENTS)]
    for segment in range(RS_SEGMENTS - 1):
        upper = segment % 2 == 0
        bridge = (top_level if upper else bottom_level)[name]
        left, right = rs_end(strips[segment], upper, bridge), rs_end(strips[segment + 1], upper, bridge)
        wire("Metal2", left, bridge, right, bridge, 0.4)
    bus(terminal, bottom_level[terminal], rs_end(strips[0], False, bottom_level[terminal]))
    rs_vsen = bus("vsen", bottom_level["vsen"], rs_end(strips[-1], False, bottom_level["vsen"]))

# ---------------------------------------------------------------- CM sense capacitors
# The bottom plates are both vsen, so the Metal5 plates abut. Each top plate
# drops to its own bus under the resistor array.
CS_SIDE = 18.3
cs_top = bottom_level["cmn"] - 2.0
for index, (x, net) in enumerate(((ROW_X + 1.0, "cmp"), (ROW_X + 2.2 + CS_SIDE, "cmn"))):
    pcell("cmim", x, cs_top - CS_SIDE, w=f"{CS_SIDE:g}u", l=f"{CS_SIDE:g}u")
    landing = x + 5.0 + 8.0 * index
    wire("TopMetal1", landing, cs_top - CS_SIDE / 2, landing, bottom_level[net], 1.64)
    via(landing, bottom_level[net], 2, 6)
    bus(net, bottom_level[net], landing)
plates = ROW_X + 1.6 + CS_SIDE
wire("Metal5", plates, cs_top, plates, bottom_level["vsen"], 1.0)
via(plates, bottom_level["vsen"], 2, 5)
bus("vsen", bottom_level["vsen"], plates)

# ---------------------------------------------------------------- Miller compensation
# Each RZ stands beside its Cc. The top plate is strapped to RZ on TopMetal1
# and the bottom plate runs on Metal5 to the output trunk.
CC_SIDE = 25.8
cc_left = rs_x(2 * RS_SEGMENTS + 1) + 11.0
miller = {}
for index, (drain, out) in enumerate((("d1", "outp"), ("d2", "outn"))):
    cc_bottom = rs_top - 1.5 - CC_SIDE - index * (CC_SIDE + 2.0)
    pcell("cmim", cc_left, cc_bottom, w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u")
    strap = cc_bottom + CC_SIDE / 2
    rz_x = cc_left - 8.0 + 4.0 * index
    pcell("rppd", rz_x - 1.0, strap - 0.28 - 11.0, w="2u", l="11u", b=0)
    foot = strap - 11.0 - 2 * 0.28
    via(rz_x, strap, 1, 6)
    wire("TopMetal1", rz_x, strap, cc_left + 5.0, strap, 1.64)
    via(rz_x, foot, 1, 2)
    miller[drain] = bus(drain, foot, rz_x)
    wire("Metal5", cc_left + CC_SIDE, strap, trunks[out], strap, 1.0)
    via(trunks[out], strap, 3, 5)
    miller[out] = strap

# ---------------------------------------------------------------- multiplier sizes
# Sizes as in the multiplier netlist, w and l in um. Each MOS is drawn as
# equal parallel units and each rppd as series segments of SEGMENT length.
#            kind     w      l    fingers
MOS_SIZES = {
    "rf":    ("n",   48.0,  0.5,   8),       # XM1 XM2
    "quad":  ("n",  100.0,  1.0,  20),       # XM3 to XM6
    "bleed": ("p",    6.0,  2.0,   1),       # XM9 XM10
}
#              w      l    segments
RES_SIZES = {
    "source": (1.0, 110.0,  2),              # XR1 to XR4
    "load":   (1.0, 220.0,  4),              # XR5 XR6
}
CAP_SIDE = 17.0                              # XC1 XC2
SEGMENT  = 55.0


def units(group, gates, drains, sources, count):
    """Equal parallel units for each device of a group, in the order given."""
    kind, w, l, fingers = MOS_SIZES[group]
    assert fingers % count == 0, f"{group}: {fingers} fingers in {count} units"
    return [unit(kind, w / fingers, l, fingers // count, gate, drain, source)
            for gate, drain, source in zip(gates, drains, sources)]


def row_from(bottom, parts, below, above, tie, start=ROW_X):
    return mos_row(bottom + depths(below)[-1] + 0.9, parts, below, above, tie, start=start)


# ---------------------------------------------------------------- switch and bleeds
# The level shifter's drain switch XM5 and the quad bleeds share one PMOS row
# above the level shifter. XM10 is drawn drain first, so the bleeds are mirror
# images between their dummies.
bleed_a, bleed_b = units("bleed", ("vbp", "vbp"), ("tail_a", "vdd"), ("vdd", "tail_b"), 1)
bleed_dummy = dummy("p", bleed_a["ws"], bleed_a["l"], 1, "vdd")
switch = row_from(shifter["top"] + ROW_GAP, [
    unit("p", 5, 0.4, 4, "en_n", "drain", "vdd"),  # XM5
    bleed_dummy, bleed_a, bleed_b, bleed_dummy,
], ["tail_a", "tail_b", "drain", "vdd"], ["vbp", "en_n"], "ntap1")
rect("NWell", ROW_X - 1.0, switch["levels"][("sd", "vdd")][1] - 1.5, switch["end"] + 1.0, switch["y"] + bleed_a["ws"] + 1.0)

# ---------------------------------------------------------------- multiplier rows
# Quad units A to D are XM3 to XM6. Both rows are palindromes and the second
# reverses the first, so every device has one outer and one inner pair and all
# four share the centroid of the array.
rf_a, rf_b = units("rf", ("rfp", "rfn"), ("tail_a", "tail_b"), ("src_a", "src_b"), 4)
quad = dict(zip("ABCD", units("quad", ("lop", "lon", "lon", "lop"), ("mixn", "mixp", "mixn", "mixp"),
                              ("tail_a", "tail_a", "tail_b", "tail_b"), 4)))
rf_dummy = dummy("n", rf_a["ws"], rf_a["l"], 1, "vss")
quad_dummy = dummy("n", quad["A"]["ws"], quad["A"]["l"], 1, "vss")

mixer_rows, bottom = [], switch["top"] + MIXER_GAP
for order in ("ABCDDCBA", "DCBAABCD"):
    parts = [quad_dummy] + [quad[name] for name in order] + [quad_dummy]
    mixer_rows.append(row_from(bottom, parts, ["mixp", "tail_a", "tail_b", "mixn", "vss"], ["lop", "lon"], "ptap1"))
    bottom = mixer_rows[-1]["top"] + ROW_GAP
quad_low, quad_high = mixer_rows

# ---------------------------------------------------------------- LO dummy
# Half of bamir_lo_dummy above the quads, in their unit shape, orientation and
# order, so that the Vin converter's LO sees the gate load of the two quads
# that the Vout converter drives. The drains go to vdd. The two tail sinks
# open the second row at the centre line, so their vbn bus stays short and
# adds no load to lo1n.
dummy_quad = dict(zip("ABCD", units("quad", ("lo1p", "lo1n", "lo1n", "lo1p"), ("vdd",) * 4,
                                    ("pair_a", "pair_a", "pair_b", "pair_b"), 4)))
sinks = [unit("n", 2, 2, 1, "vbn", pair, "vss") for pair in ("pair_a", "pair_b")]
dummy_rows = []
for order, above, head in (("ABCDDCBA", ["lo1p", "lo1n"], []), ("DCBAABCD", ["lo1p", "lo1n", "vbn"], sinks)):
    parts = head + [quad_dummy] + [dummy_quad[name] for name in order] + [quad_dummy]
    dummy_rows.append(row_from(bottom, parts, ["vdd", "pair_a", "pair_b", "vss"], above, "ptap1"))
    bottom = dummy_rows[-1]["top"] + ROW_GAP
dummy_lines = [row["levels"] for row in dummy_rows]

# ---------------------------------------------------------------- multiplier resistors
# Segments are joined by Metal2 bridges, above and below the strips by turns.
# Every other resistor bridges on a second level, so that its bridges can
# overlap those of its neighbours. A dummy strip has one end on each vss bus.
STRIP_PITCH = 2.0
terminals = ["mixp", "vdd", "mixn", "src_a", "vss", "src_b"]
res_bottom = bottom + 2.4 + 0.7 * len(terminals)
res_top = res_bottom + SEGMENT
res_below = {net: res_bottom - 2.4 - 0.7 * index for index, net in enumerate(terminals)}
res_above = {"vss": res_top + 2.4}


def strip_end(x, upper, level):
    wire("Metal1", x, res_top + 0.28 if upper else res_bottom - 0.28, x, level)
    via(x, level, 1, 2)
    return x


def resistor_array(left, order, ends):
    """Strips left to right, order naming the resistor of each; ends gives its two nets."""
    xs = [left + 0.5 + strip * STRIP_PITCH for strip in range(len(order))]
    for x in xs:
        pcell("rppd", x - 0.5, res_bottom, w="1u", l=f"{SEGMENT:g}u", b=0)
    for rank, (name, (first, last)) in enumerate(ends.items()):
        strips = [xs[index] for index, entry in enumerate(order) if entry == name]
        for step, (x1, x2) in enumerate(zip(strips, strips[1:])):
            upper = step % 2 == 0
            level = res_top + 1.0 + 0.7 * (rank % 2) if upper else res_bottom - 1.0 - 0.7 * (rank % 2)
            wire("Metal2", strip_end(x1, upper, level), level, strip_end(x2, upper, level), level, 0.4)
        bus(first, res_below[first], strip_end(strips[0], False, res_below[first]))
        levels = res_above if len(strips) % 2 else res_below
        bus(last, levels[last], strip_end(strips[-1], len(strips) % 2 == 1, levels[last]))
    return xs[-1] + 0.5


# Source resistors XR1 to XR4 as a b b a a b b a, loads XR5 and XR6 as p n n p
# p n n p, with a dummy at each end of both arrays.
dummies = {"left": ("vss", "vss"), "right": ("vss", "vss")}
source_order = ["left", "XR1", "XR3", "XR3", "XR1", "XR2", "XR4", "XR4", "XR2", "right"]
load_order = ["left", "XR5", "XR6", "XR6", "XR5", "XR5", "XR6", "XR6", "XR5", "right"]
for group, order in (("source", source_order), ("load", load_order)):
    width, length, segments = RES_SIZES[group]
    assert width == 1.0 and length == segments * SEGMENT, f"{group}: {length:g} um in {segments} segments"
    assert all(order.count(name) == segments for name in order if name not in dummies), group
array_end = resistor_array(ROW_X, load_order, {"XR5": ("mixp", "vdd"), "XR6": ("mixn", "vdd"), **dummies})
array_end = resistor_array(array_end + 2.0, source_order,
                           {"XR1": ("src_a", "vss"), "XR3": ("src_b", "vss"), "XR2": ("src_a", "vss"),
                            "XR4": ("src_b", "vss"), **dummies})

# ---------------------------------------------------------------- rf pair
# Next to the source resistors, common-centroid with a dummy at each end.
# The source nodes set the phase of the rf transconductance, so their buses
# are kept short and apart.
rf_start = array_end + 3.0
rf_row = row_from(res_bottom, [rf_dummy, rf_a, rf_b, rf_b, rf_a, rf_a, rf_b, rf_b, rf_a, rf_dummy],
                  ["src_a", "tail_a", "tail_b", "src_b", "vss"], ["rfp", "rfn"], "ptap1", start=rf_start)
mixer_rows.append(rf_row)
mixer_right = max(row["end"] for row in mixer_rows + dummy_rows)
rect("ThickGateOx", ROW_X - 1.0, switch["bottom"], mixer_right + 1.0, dummy_rows[-1]["y"] + quad["A"]["ws"] + 1.0)
rect("ThickGateOx", rf_start - 1.0, rf_row["bottom"], rf_row["end"] + 1.0, rf_row["y"] + rf_a["ws"] + 1.0)
mixer = {name: row["levels"] for name, row in zip(("quad_low", "quad_high", "rf"), mixer_rows)}

# ---------------------------------------------------------------- multiplier trunks
# Own Metal3 trunks right of the rows, the source lines between the source
# resistors and the rf pair. The supply trunks of the level shifter are
# carried up through the multiplier, and its follower drains join XM5 on the
# last trunk. The plates trunk is a second vdd trunk, for the loads and the
# bottom plates of XC1 and XC2.
for index, net in enumerate(["tail_a", "mixp", "plates", "mixn", "tail_b", "drain", "pair_a", "pair_b"]):
    trunks[net] = mixer_right + 2.5 + 1.0 * index
trunks["src_a"], trunks["src_b"] = array_end + 1.0, array_end + 2.0


def res_lines(net, levels=res_below):
    return [entry for entry in buses if entry[0] == net and abs(entry[1] - levels[net]) < 1e-6]


# XC1 and XC2 above the rf pair, mirrored about the plates trunk, where their
# bottom plates (Metal5) abut. Each top plate (TopMetal1) drops to a landing
# 2 um out from that trunk and jogs back in to its output trunk, because the
# output trunks are too close for two TopMetal1 landings side by side.
cap_landing = rf_row["top"] + 2.0
cap_bottom = cap_landing + 2.5
for side, net in ((-1, "mixp"), (1, "mixn")):
    centre = trunks["plates"] + side * (0.6 + CAP_SIDE / 2)
    pcell("cmim", centre - CAP_SIDE / 2, cap_bottom, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    landing = trunks["plates"] + 2.0 * side
    wire("Metal3", trunks[net], cap_landing, landing, cap_landing)
    via(landing, cap_landing, 3, 6)
    wire("TopMetal1", landing, cap_landing, landing, cap_bottom + 3.0, 1.64)
via(trunks["plates"], cap_bottom + 1.0, 3, 5)

for net in ("mixp", "mixn"):
    trunk(net, [lines["shifter"][("gate", net)]] + [mixer[row][("sd", net)] for row in ("quad_low", "quad_high")]
          + res_lines(net), reach=[cap_landing])
for net in ("tail_a", "tail_b"):
    trunk(net, [switch["levels"][("sd", net)]] + [mixer[row][("sd", net)] for row in mixer])
for net in ("src_a", "src_b"):
    trunk(net, [mixer["rf"][("sd", net)]] + res_lines(net))
trunk("drain", [lines["shifter"][("sd", "drain")], switch["levels"][("sd", "drain")]])
for net in ("pair_a", "pair_b"):
    trunk(net, [levels[("sd", net)] for levels in dummy_lines])
trunk("vdd", [switch["levels"][("sd", "vdd")]] + [levels[("sd", "vdd")] for levels in dummy_lines] + res_lines("vdd"),
      reach=[cap_bottom + 1.0], x=trunks["plates"])
trunk("vss", [lines["shifter"][("sd", "vss")]] + [mixer[row][("sd", "vss")] for row in ("quad_low", "quad_high", "rf")]
      + [levels[("sd", "vss")] for levels in dummy_lines]
      + res_lines("vss") + res_lines("vss", res_above))
mixer_top = res_above["vss"] + 1.0

# ---------------------------------------------------------------- trunks
trunk("vdd", [switch["levels"][("sd", "vdd")], lines["inputs"][("sd", "vdd")], lines["sources"][("sd", "vdd")]])
trunk("vss", [lines["shifter"][("sd", "vss")], lines["nmos"][("sd", "vss")]] + rs_vss)
for out in ("outp", "outn"):
    trunk(out, [lines["nmos"][("sd", out)], lines["sources"][("sd", out)]], reach=[miller[out]])
for drain in ("d1", "d2"):
    trunk(drain, [lines["nmos"][("gate", drain)], lines["nmos"][("sd", drain)], lines["inputs"][("sd", drain)], miller[drain]])
for net in ("tail", "etail"):
    trunk(net, [lines["inputs"][("sd", net)], lines["sources"][("sd", net)]])
trunk("vcmc", [lines["nmos"][("gate", "vcmc")], lines["nmos"][("sd", "vcmc")], lines["inputs"][("sd", "vcmc")]])
trunk("erefd", [lines["nmos"][("sd", "erefd")], lines["inputs"][("sd", "erefd")]])
trunk("vsen", [lines["inputs"][("gate", "vsen")], rs_vsen])

# ---------------------------------------------------------------- ports
# Channel ports leave at the outer edge, and the shared lines cross the
# centre line.
ports = []
for net, row, side in (("lsp", "shifter", "sd"), ("lsn", "shifter", "sd"), ("sump", "inputs", "gate"),
                       ("sumn", "inputs", "gate"), ("outp", "nmos", "sd"), ("outn", "nmos", "sd")):
    ports.append((net, EDGE - 0.3, bus(net, lines[row][(side, net)][1], EDGE)[1]))
for net in ("cmp", "cmn"):
    ports.append((net, EDGE - 0.3, bus(net, bottom_level[net], EDGE)[1]))
for net in ("rfp", "rfn"):
    ports.append((net, EDGE - 0.3, bus(net, mixer["rf"][("gate", net)][1], EDGE)[1]))
for net in LO:
    for row in ("quad_low", "quad_high"):
        bus(net, mixer[row][("gate", net)][1], 0.0)
for net in LO_DUMMY:
    for levels in dummy_lines:
        bus(net, levels[("gate", net)][1], 0.0)

shared = [lines["sources"][("sd", "vdd")], switch["levels"][("sd", "vdd")], lines["nmos"][("sd", "vss")],
          lines["shifter"][("sd", "vss")], lines["shifter"][("gate", "vbn")], lines["nmos"][("gate", "vbn")],
          lines["sources"][("gate", "vbp")], lines["inputs"][("gate", "vcm_ref")], switch["levels"][("gate", "vbp")],
          lines["inputs"][("gate", "en")],
          switch["levels"][("gate", "en_n")], lines["nmos"][("gate", "en_n")], dummy_lines[1][("gate", "vbn")]]
for entry in shared:
    bus(entry[0], entry[1], 0.0)

for net, y, x1, x2, width in buses:
    wire("Metal2", x1, y, x2, y, width)

# ---------------------------------------------------------------- assembly
shift = -half.dbbox().bottom
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, shift)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, shift)))


def label(name, x, y):
    sheet.label(name, x, y + shift, cell=top)


for net, x, y in ports:
    label(f"{net[:-1]}1{net[-1]}", -x, y)
    label(f"{net[:-1]}2{net[-1]}", x, y)

# bias lines along the centre
for net, x in CENTRE.items():
    crossings = [entry[1] for entry in shared if entry[0] == net]
    wire("Metal3", x, sources["bottom"] + shift, x, mixer_top + shift, cell=top)
    for y in crossings:
        via(x, y + shift, 2, 3, cell=top)
    label(net, x, crossings[0])

# LO lines on their own tracks
lo_gates = {net: [mixer[row][("gate", net)][1] for row in ("quad_low", "quad_high")] for net in LO}
lo_gates.update({net: [levels[("gate", net)][1] for levels in dummy_lines] for net in LO_DUMMY})
for net, x in {**LO, **LO_DUMMY}.items():
    crossings = lo_gates[net]
    wire("Metal3", x, min(crossings) + shift, x, mixer_top + shift, cell=top)
    for y in crossings:
        via(x, y + shift, 2, 3, cell=top)
    label(net, x, crossings[0])

label("vdd", -3.0, lines["sources"][("sd", "vdd")][1])
label("vss", -3.0, lines["nmos"][("sd", "vss")][1])

write(layout, OUT)
