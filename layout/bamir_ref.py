# =============================================================================
# bamir_ref.py  drawn BAMIR reference, bias lines and clamp release
# =============================================================================
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet, new_layout, write  # noqa: E402

OUT = "build/gds/bamir_ref.gds"

# ---------------------------------------------------------------- floorplan
# The resistors stand in one band at the top and the MOS rows below it, all
# drawn against one right edge, with the trunks in a channel right of both.
# The divider and the delay resistor sit at the band's right end and the
# release inverters at the right end of their rows, so vcm_ref and ndly stay
# short; the vcm_hi boost leg's trunks stand first in the channel, away from
# the bias lines. The capacitors cover the rest.
ROW_X     = 1.0
ROW_GAP   = 1.5
WELL_GAP  = 3.0                                                  # PMOS row to NMOS row
STRIP_GAP = 1.0                                                  # between resistor strips
SUPPLY    = ("vdd", "vss")
TRUNKS    = ["nboost", "nb", "nbg", "rel_b", "rel", "ndly", "ncharge", "nrel1", "ndiv", "nrel2", "en", "rel_n", "en_n",
             "nstart", "vcm_lo", "vcm_hi", "vbn", "vbp", "ncore", "ntail", "nquad", "vss", "vdd"]

layout, top = new_layout("bamir_ref")
sheet = Sheet(layout, top)
rect, wire, via, pcell = sheet.rect, sheet.wire, sheet.via, sheet.pcell
bus, buses, centres = sheet.bus, sheet.buses, sheet.centres


# ---------------------------------------------------------------- buses and trunks
# A bus is [net, y, x1, x2, width] on Metal2, drawn last once trunks and caps
# have stretched it. Trunks are vertical Metal3 lines in the channel.
trunks = {}


def trunk(net, entries, reach=(), x=None):
    x, cuts = trunks[net] if x is None else x, 2 if net in SUPPLY else 1
    ys = [entry[1] for entry in entries] + list(reach)
    wire("Metal3", x, min(ys), x, max(ys), 1.0 if net in SUPPLY else 0.3)
    for entry in entries:
        bus(net, entry[1], x)
        via(x, entry[1], 2, 3, cuts)


# ---------------------------------------------------------------- MOS rows
def unit(kind, ws, l, ng, gate, drain, source):
    strips = [(source, drain)[index % 2] for index in range(ng + 1)]
    return {"kind": kind, "ws": ws, "l": l, "ng": ng, "gate": gate, "strips": strips}


def dummy(kind, ws, l, ng, supply):
    # Gate, drain and source on one supply, so LVS drops the device.
    return unit(kind, ws, l, ng, supply, supply, supply)


def depths(nets):
    return [0.9 + 0.7 * index + 0.4 * (index == len(nets) - 1) for index in range(len(nets))]


def device_cell(part):
    kind = "nmosHV" if part["kind"] == "n" else "pmosHV"
    return kind, {"w": f"{part['ws'] * part['ng']:g}u", "l": f"{part['l']:g}u", "ng": part["ng"]}


def row_width(units):
    return sum(layout.create_cell(kind, "SG13_dev", params).dbbox().width() for kind, params in map(device_cell, units))


def mos_row(top_edge, units, below, above, tie):
    """Units left to right under top_edge and against RIGHT, source and drain buses below, gate buses above."""
    start = RIGHT - row_width(units)
    height = max(part["ws"] for part in units)
    y = top_edge - height - 1.3 - 0.7 * len(above)
    low = {net: y - depth for net, depth in zip(below, depths(below))}
    high = {net: y + height + 1.3 + 0.7 * index for index, net in enumerate(above)}
    levels, x = {}, start
    for part in units:
        kind, params = device_cell(part)
        device = pcell(kind, x, y, **params)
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
        x += device.dbbox().width()

    # tie under the supply bus
    level = low[below[-1]]
    bus(below[-1], level, start, 0.8)
    if tie == "ptap1":
        pcell(tie, start, level - 0.39, w=f"{x - start:g}u", l="0.78u")
    else:
        pcell(tie, start, level - 0.5, w=f"{x - start:g}u", l="1u")
    return {"levels": levels, "start": start, "end": x, "y": y, "height": height, "top": top_edge,
            "bottom": level - 0.9}


# ---------------------------------------------------------------- enable, switches and release
switch_n = [
    unit("n", 1, 0.45, 1, "en_n", "vbn", "vss"),      # XM22
    unit("n", 1, 0.45, 1, "en_n", "nstart", "vss"),   # XM25
    unit("n", 1, 0.45, 1, "en_n", "vcm_lo", "vss"),   # XM27
    unit("n", 1, 0.45, 1, "en_n", "vcm_hi", "vss"),   # XM28
    unit("n", 2, 0.45, 1, "en", "en_n", "vss"),       # XM20
    unit("n", 2, 0.45, 1, "nrel2", "rel_n", "vss"),   # XM35
    unit("n", 1, 0.45, 1, "nrel1", "nrel2", "vss"),   # XM33
    unit("n", 1, 4.0, 1, "ndly", "nrel1", "vss"),     # XM31
    unit("n", 1, 0.45, 1, "en_n", "ndly", "vss"),     # XM30
]
# the vcm_hi boost's switches and the rel inverter left of the release chain,
# and two units of the boost diode XM40 (below) at the row's left end
switch_n = [
    unit("n", 1, 0.45, 1, "rel_n", "rel", "vss"),     # XM43
    unit("n", 1, 2.0, 1, "rel", "nb", "vss"),         # XM41
    unit("n", 1, 0.45, 1, "rel", "rel_b", "vss"),     # XM45
] + switch_n
switch_p = [
    unit("p", 4, 0.4, 1, "en", "en_n", "vdd"),        # XM21
    unit("p", 1, 0.4, 1, "en", "vbp", "vdd"),         # XM23
    unit("p", 5, 0.4, 2, "en_n", "ndiv", "vdd"),      # XM26
    unit("p", 1, 0.4, 1, "en_n", "ncharge", "vdd"),   # XM29
    unit("p", 4, 0.4, 1, "nrel2", "rel_n", "vdd"),    # XM36
    unit("p", 2, 0.4, 1, "nrel1", "nrel2", "vdd"),    # XM34
    unit("p", 2, 4.0, 1, "ndly", "nrel1", "vdd"),     # XM32
]
switch_p = [
    unit("p", 2, 0.4, 1, "rel_n", "rel", "vdd"),      # XM44
    unit("p", 2, 0.4, 1, "rel_b", "nbg", "vdd"),      # XM39
    unit("p", 2, 0.4, 1, "rel", "rel_b", "vdd"),      # XM46
    unit("p", 2, 0.4, 1, "nrel2", "nbg", "vbp"),      # XM38
    unit("p", 5, 0.4, 2, "rel", "nb", "vcm_hi"),      # XM42
] + switch_p

# ---------------------------------------------------------------- start-up
supply_switch = [unit("p", 1, 0.4, 1, "en_n", "nsup", "vdd")]       # XM24
pull_up = [unit("p", 1, 100.0, 1, "vbn", "nstart", "nsup")]        # XM5
startup = [
    unit("n", 2, 2, 1, "vbn", "nstart", "vss"),       # XM6
    unit("n", 2, 2, 1, "nstart", "vbp", "vss"),       # XM7
]

# ---------------------------------------------------------------- mirrors
# XM3 and XM4 side by side as a b b a, the replica sources XM10 and XM8 at
# the ends, and a dummy at each end of the row. The boost source XM37, five
# units of XM10's, has a row of its own above, so that its gate bus, which
# steps by 1.2 V at the release, runs beside no bias line.
XM3, XM4 = (unit("p", 8, 2, 2, "vbp", drain, "vdd") for drain in ("vbp", "vbn"))
XM8, XM10 = (unit("p", 8, 2, 2, "vbp", drain, "vdd") for drain in ("vcm_lo", "vcm_hi"))
XM37 = unit("p", 8, 2, 2, "nbg", "nb", "vdd")
p_dummy = dummy("p", 8, 2, 1, "vdd")
mirror_units = [p_dummy, XM10, XM3, XM4, XM4, XM3, XM10, XM8, p_dummy]
boost_p_units = [p_dummy] + [XM37] * 5 + [p_dummy]

# ---------------------------------------------------------------- core
# XM1 (K = 1) and XM2 (K = 4) in units of two fingers, common-centroid as
# b b a b b b b a b b. The vcm_lo diode XM9 leads in two units.
XM1 = unit("n", 2, 2, 2, "vbn", "vbn", "vss")
XM2 = unit("n", 2, 2, 2, "vbn", "vbp", "ncore")
XM9 = unit("n", 6, 0.5, 4, "vcm_lo", "vcm_lo", "ntail")
n_dummy = dummy("n", 2, 2, 1, "vss")
core_units = [dummy("n", 6, 0.5, 1, "vss"), XM9, XM9, n_dummy]
core_units += [{"a": XM1, "b": XM2}[name] for name in "bbabbbbabb"] + [n_dummy] + startup

# ---------------------------------------------------------------- vcm_hi diodes
# The boost diode XM40 is ten units of XM11's: two rows of four below it and
# two units in the free left end of the switch_n row.
XM11 = unit("n", 5, 1, 20, "vcm_hi", "vcm_hi", "nquad")
XM40 = unit("n", 5, 1, 20, "nb", "nb", "nboost")
quad_dummy = dummy("n", 5, 1, 1, "vss")
quad_units = [quad_dummy, XM11, XM11, XM11, XM11, quad_dummy]
boost_units = [quad_dummy] + [XM40] * 4 + [quad_dummy]
switch_n = [quad_dummy, XM40, XM40, quad_dummy] + switch_n

# ---------------------------------------------------------------- row table
#        name        units                  buses below, supply last     gate buses above     tie      gap below
ROWS = (
    ("switch_n", switch_n, ["nrel2", "vbn", "nrel1", "vcm_lo", "rel_n", "nstart", "ndly", "vcm_hi", "en_n", "nb",
                            "rel", "rel_b", "nboost", "vss"],
     ["nrel1", "en_n", "nrel2", "en", "ndly", "rel", "rel_n", "nb"], "ptap1", WELL_GAP),
    ("switch_p", switch_p, ["nrel2", "ndiv", "nrel1", "en_n", "rel_n", "ncharge", "rel", "rel_b", "nbg", "nb", "vcm_hi",
                            "vbp", "vdd"],
     ["nrel1", "en_n", "nrel2", "en", "ndly", "rel_n", "rel", "rel_b"], "ntap1", ROW_GAP),
    ("pull_up", supply_switch + pull_up, ["nstart", "nsup", "vdd"], ["vbn", "en_n"], "ntap1", ROW_GAP),
    ("boost_p", boost_p_units, ["nb", "vdd"], ["nbg"], "ntap1", ROW_GAP),
    ("mirror", mirror_units, ["vcm_hi", "vbp", "vbn", "vcm_lo", "vdd"], ["vbp"], "ntap1", WELL_GAP),
    ("core", core_units, ["vbn", "vbp", "nstart", "ncore", "vcm_lo", "ntail", "vss"], ["vbn", "nstart", "vcm_lo"],
     "ptap1", ROW_GAP),
    ("quad", quad_units, ["vcm_hi", "nquad", "vss"], ["vcm_hi"], "ptap1", ROW_GAP),
    ("boost_a", boost_units, ["nb", "nboost", "vss"], ["nb"], "ptap1", ROW_GAP),
    ("boost_b", boost_units, ["nb", "nboost", "vss"], ["nb"], "ptap1", ROW_GAP),
)
ROW_UNITS = [entry[1] for entry in ROWS]

# ---------------------------------------------------------------- resistor band
# Every resistor is drawn as series strips from one bottom line, joined by
# Metal2 bridges above and below the strips by turns, on two levels so that
# the bridges of interleaved resistors can overlap. Terminal buses run under
# the band, the boost leg's nboost last, below vss and beside no other line.
# The divider's inner nodes share levels with the delay resistor's nets,
# which lie right of the divider.
#              w      l     strips
RES_SIZES = {
    "R1":      (1.0,  30.0,   2),                 # XR1A to XR1D
    "XR8":     (2.0,  27.5,   4),
    "XR9":     (4.0,  45.0,   5),
    "XR12":    (4.0,  45.0,   2),
    "divider": (0.5,  50.0,   4),                 # XR2 to XR7
    "XR10":    (0.5,  48.0,  10),
}
BAND_TOP = max(length for _, length, _ in RES_SIZES.values())
BELOW = [["ncore"], ["ntail"], ["nquad"], ["ndiv"], ["vcm_ref"], ["ntop", "ndly"], ["nmid", "ncharge"],
         ["nlow"], ["nbot"], ["vss"], ["nboost"]]
band_below = {net: -2.4 - 0.7 * index for index, nets in enumerate(BELOW) for net in nets}
band_above = {"vss": BAND_TOP + 2.4}


def strip_end(x, length, upper, level):
    wire("Metal1", x, length + 0.28 if upper else -0.28, x, level)
    via(x, level, 1, 2)
    return x


def resistor_array(left, group, order, ends):
    """Strips left to right, order naming the resistor of each; ends gives its two nets."""
    width, length, segments = RES_SIZES[group]
    xs = [left + width / 2 + strip * (width + STRIP_GAP) for strip in range(len(order))]
    for x in xs:
        pcell("rppd", x - width / 2, 0.0, w=f"{width:g}u", l=f"{length:g}u", b=0)
    for rank, (name, (first, last)) in enumerate(ends.items()):
        strips = [xs[index] for index, entry in enumerate(order) if entry == name]
        assert name in DUMMIES or len(strips) == segments, f"{name}: {len(strips)} strips"
        for step, (x1, x2) in enumerate(zip(strips, strips[1:])):
            upper = step % 2 == 0
            level = length + 1.0 + 0.7 * (rank % 2) if upper else -1.0 - 0.7 * (rank % 2)
            wire("Metal2", strip_end(x1, length, upper, level), level, strip_end(x2, length, upper, level), level, 0.4)
        bus(first, band_below[first], strip_end(strips[0], length, False, band_below[first]))
        upper = len(strips) % 2 == 1
        level = (band_above if upper else band_below)[last]
        bus(last, level, strip_end(strips[-1], length, upper, level))
    return xs[-1] + width / 2 + STRIP_GAP


# R1 units side by side between dummies. The divider pairs an upper unit with
# a lower one in each group of eight strips, a b b a a b b a, so the upper
# three and the lower three share one centroid.
DUMMIES = {"left": ("vss", "vss"), "right": ("vss", "vss")}
r1_order = ["left"] + [name for name in ("XR1A", "XR1B", "XR1C", "XR1D") for _ in range(2)] + ["right"]
r1_ends = {**{name: ("ncore", "vss") for name in r1_order[1:-1]}, **DUMMIES}
divider_pairs = [("XR2", "XR7"), ("XR3", "XR6"), ("XR4", "XR5")]
divider_order = ["left"] + [name for upper, lower in divider_pairs
                            for name in (upper, lower, lower, upper, upper, lower, lower, upper)] + ["right"]
divider_nodes = {"XR2": ("ndiv", "ntop"), "XR3": ("ntop", "nmid"), "XR4": ("nmid", "vcm_ref"),
                 "XR5": ("vcm_ref", "nlow"), "XR6": ("nlow", "nbot"), "XR7": ("nbot", "vss")}
divider_ends = {name: divider_nodes[name] for pair in divider_pairs for name in pair}

arrays = [("R1", r1_order, r1_ends), ("XR8", ["XR8"] * 4, {"XR8": ("ntail", "vss")}),
          ("XR9", ["XR9"] * 5, {"XR9": ("nquad", "vss")}), ("XR12", ["XR12"] * 2, {"XR12": ("nboost", "vss")}),
          ("divider", divider_order, {**divider_ends, **DUMMIES}),
          ("XR10", ["XR10"] * 10, {"XR10": ("ncharge", "ndly")})]
band_width = sum(len(order) * (RES_SIZES[group][0] + STRIP_GAP) for group, order, _ in arrays) + len(arrays) - 1
RIGHT = ROW_X + max([band_width - STRIP_GAP] + [row_width(units) for units in ROW_UNITS])

x = RIGHT - band_width + STRIP_GAP
for group, order, ends in arrays:
    x = resistor_array(x, group, order, ends) + 1.0
band = {entry[0]: entry for entry in buses if abs(entry[1] - band_below.get(entry[0], 1e9)) < 1e-6}
band_vss_above = [entry for entry in buses if entry[0] == "vss" and entry[1] > 0]
band_bottom = min(band_below.values()) - 0.9

# ---------------------------------------------------------------- rows
rows, row_top = {}, band_bottom - ROW_GAP
for name, units, below, above, tie, gap in ROWS:
    rows[name] = mos_row(row_top, units, below, above, tie)
    row_top = rows[name]["bottom"] - gap

lines = {name: row["levels"] for name, row in rows.items()}

# wells
pmos_rows = [rows[name] for name in ("switch_p", "pull_up", "boost_p", "mirror")]
rect("NWell", min(row["start"] for row in pmos_rows) - 1.0, lines["mirror"][("sd", "vdd")][1] - 1.5,
     RIGHT + 1.0, rows["switch_p"]["y"] + rows["switch_p"]["height"] + 1.0)
for group in (["switch_n"], ["switch_p", "pull_up", "boost_p", "mirror", "core", "quad", "boost_a", "boost_b"]):
    first, last = rows[group[0]], rows[group[-1]]
    rect("ThickGateOx", min(rows[name]["start"] for name in group) - 1.0, last["bottom"] - 0.2,
         RIGHT + 1.0, first["y"] + first["height"] + 1.0)

for index, net in enumerate(TRUNKS):
    trunks[net] = RIGHT + 2.5 + 1.0 * index + 0.5 * max(index - TRUNKS.index("vss") + 1, 0)

# ---------------------------------------------------------------- trunks
# Each trunk taps the buses named here, as (row, side) with side sd for a
# source and drain bus or gate for a gate bus.
lines["band"] = {("sd", net): entry for net, entry in band.items()}
lines["band_top"] = {("sd", "vss"): band_vss_above[0]}
TAPS = {
    "vss":     [("band", "sd"), ("band_top", "sd"), ("switch_n", "sd"), ("core", "sd"), ("quad", "sd"),
                ("boost_a", "sd"), ("boost_b", "sd")],
    "vdd":     [("switch_p", "sd"), ("pull_up", "sd"), ("boost_p", "sd"), ("mirror", "sd")],
    "vbn":     [("switch_n", "sd"), ("pull_up", "gate"), ("mirror", "sd"), ("core", "sd"), ("core", "gate")],
    "vbp":     [("switch_p", "sd"), ("mirror", "sd"), ("mirror", "gate"), ("core", "sd")],
    "en":      [("switch_n", "gate"), ("switch_p", "gate")],
    "en_n":    [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("switch_p", "gate"),
                ("pull_up", "gate")],
    "nstart":  [("switch_n", "sd"), ("pull_up", "sd"), ("core", "sd"), ("core", "gate")],
    "vcm_lo":  [("switch_n", "sd"), ("mirror", "sd"), ("core", "sd"), ("core", "gate")],
    "vcm_hi":  [("switch_n", "sd"), ("switch_p", "sd"), ("mirror", "sd"), ("quad", "sd"), ("quad", "gate")],
    "ncore":   [("band", "sd"), ("core", "sd")],
    "ntail":   [("band", "sd"), ("core", "sd")],
    "nquad":   [("band", "sd"), ("quad", "sd")],
    "ndiv":    [("band", "sd"), ("switch_p", "sd")],
    "ncharge": [("band", "sd"), ("switch_p", "sd")],
    "ndly":    [("band", "sd"), ("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "gate")],
    "nrel1":   [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("switch_p", "gate")],
    "nrel2":   [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("switch_p", "gate")],
    "rel_n":   [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("switch_p", "gate")],
    "rel":     [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("switch_p", "gate")],
    "rel_b":   [("switch_n", "sd"), ("switch_p", "sd"), ("switch_p", "gate")],
    "nbg":     [("switch_p", "sd"), ("boost_p", "gate")],
    "nb":      [("switch_n", "sd"), ("switch_n", "gate"), ("switch_p", "sd"), ("boost_p", "sd"), ("boost_a", "sd"),
                ("boost_a", "gate"), ("boost_b", "sd"), ("boost_b", "gate")],
    "nboost":  [("band", "sd"), ("switch_n", "sd"), ("boost_a", "sd"), ("boost_b", "sd")],
}
for net, taps in TAPS.items():
    trunk(net, [lines[row][(side, net)] for row, side in taps])

# ---------------------------------------------------------------- capacitors
# Each capacitor is one rectangle of its schematic area, and XC6 two equal
# units (MIM.g). XC6 stands over the right half of the rows with its top
# plate landing on the ndly trunk, its top edge on the switch_p row's ndly
# gate bus and its bottom plate reaching the vss trunk; XC1 stands over the
# channel between the vbn and vss trunks, and the others over the left end
# of the band and rows, XC4 down to the quad row's vss bus. None stands over
# the divider or the delay resistor. A top plate lands 1.2 um out from its
# capacitor on a trunk or bus of its net, which keeps the landing's Metal5
# clear of the bottom plate. A neighbour must then stand 3.8 um off, because
# TopMetal1 needs 1.64 um of space (TM1.b).
XC6_TOP  = lines["switch_p"][("gate", "ndly")][1] + 0.1
XC6_LEFT = trunks["vss"] + 1.1 - 2 * 45.0 - 1.0
QUAD_VSS = lines["quad"][("sd", "vss")][1]
#           x                           y                  w      l
CAPS = {
    "XC6A": (XC6_LEFT,                  XC6_TOP - 71.1,    45.0,  71.1),
    "XC6B": (XC6_LEFT + 46.0,           XC6_TOP - 71.1,    45.0,  71.1),
    "XC1":  (trunks["vss"] + 1.4 - 16.47, -26.4,           16.47, 78.7),
    "XC2":  (0.6,                       -4.39,             62.8,  20.64),
    "XC3":  (79.0,                      -28.5,             18.0,  18.0),
    "XC4":  (0.6,                       QUAD_VSS - 0.5,    45.9,  44.12),
    "XC5":  (0.6,                       20.05,             62.8,  32.25),
}
for name, (x, y, w, l) in CAPS.items():
    pcell("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")


def edge(name, side):
    x, y, w, l = CAPS[name]
    return {"left": x, "right": x + w, "bottom": y, "top": y + l, "middle": y + l / 2}[side]


def landing(name, side, x, low, y=None):
    """A stack from metal low to TopMetal1 beside the top or bottom side of cap name, strapped into its top plate."""
    outward = 1.0 if side == "top" else -1.0
    y = edge(name, side) + 1.2 * outward if y is None else y
    via(x, y, low, 6)
    wire("TopMetal1", x, y, x, edge(name, side) - 2.0 * outward, 1.64)
    return y


# XC2 to XC5 reach trunks of their own left of the band, tapped from the
# rows below
LEFT = {"vcm_lo": 1.5, "vbp": 2.5, "vdd": 3.5, "vcm_hi": 4.5}
ends = {"vcm_lo": landing("XC4", "top", LEFT["vcm_lo"], 3), "vdd": landing("XC2", "bottom", LEFT["vdd"], 3),
        "vcm_hi": landing("XC5", "bottom", LEFT["vcm_hi"], 3), "vbp": edge("XC2", "middle")}
via(LEFT["vbp"], ends["vbp"], 3, 5)
for net, row, side in (("vcm_lo", "core", "gate"), ("vbp", "mirror", "gate"), ("vdd", "pull_up", "sd"),
                       ("vcm_hi", "quad", "gate")):
    trunk(net, [lines[row][(side, net)]], reach=[ends[net]], x=LEFT[net])
bus("vss", QUAD_VSS, edge("XC4", "left") + 20.0)
via(edge("XC4", "left") + 20.0, QUAD_VSS, 2, 5)
bus("vss", band_vss_above[0][1], edge("XC5", "left") + 10.0)
via(edge("XC5", "left") + 10.0, band_vss_above[0][1], 2, 5)

# XC6 units and XC3 share one vss plate
landing("XC6B", "top", trunks["ndly"], 3)
wire("TopMetal1", edge("XC6A", "right") - 2.0, edge("XC6A", "middle"), edge("XC6B", "left") + 2.0,
     edge("XC6A", "middle"), 1.64)
rect("Metal5", edge("XC3", "left") + 2.0, edge("XC6A", "top"), edge("XC3", "right") - 2.0, edge("XC3", "bottom"))
via(trunks["vss"], edge("XC6B", "middle"), 3, 5, 2)
xc3_landing = edge("XC3", "left") + 14.0
bus("vcm_ref", band["vcm_ref"][1], xc3_landing)
landing("XC3", "top", xc3_landing, 2, y=band["vcm_ref"][1])

# XC1 over the channel
landing("XC1", "bottom", trunks["vbn"], 3)
via(trunks["vss"], edge("XC1", "middle"), 3, 5, 2)

# ---------------------------------------------------------------- ports
for net in ("vdd", "vss", "vbn", "vbp", "vcm_lo", "vcm_hi", "en", "en_n", "rel_n"):
    row, side = TAPS[net][-1]
    sheet.label(net, trunks[net], lines[row][(side, net)][1], layer="Metal3")
vcm_ref = band["vcm_ref"]
sheet.label("vcm_ref", (vcm_ref[2] + vcm_ref[3]) / 2, vcm_ref[1])

for net, y, x1, x2, width in buses:
    wire("Metal2", x1, y, x2, y, width)

write(layout, OUT)
