# =============================================================================
# bamir_mfb.py  drawn MFB filter network, both halves
# =============================================================================
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet, new_layout, write  # noqa: E402

OUT = "build/gds/bamir_mfb.gds"

# ---------------------------------------------------------------- floorplan
# The C1 units stand in a ring about the C2 quad, C1P at the corners and C1N
# at the edges, so that both share the centroid of the array. Every C1 bottom
# plate is vss, and one Metal5 sheet joins them and covers all that lies
# beneath: the resistors under the lower row and the xp, xn and fb lines.
# The P half is right of the centre line and the N half its mirror image.
C1_SIDE  = 59.9                     # XC1PA to XC1ND
C2_SIDE  = 30.97                    # XC2PA to XC2NB
C2_GAP   = 1.9                      # bottom plates of different nets
RING_GAP = 2.33                     # C2 quad to the C1 ring

QUAD  = C2_SIDE + C2_GAP / 2
INNER = QUAD + RING_GAP
OUTER = INNER + C1_SIDE
EDGE  = OUTER + 0.6
GAP   = (INNER + C1_SIDE / 2) / 2   # centre line of the gaps in the ring

layout, top = new_layout("bamir_mfb")
sheet = Sheet(layout, top)
rect, wire, via, pcell, label = sheet.rect, sheet.wire, sheet.via, sheet.pcell, sheet.label


def box(x1, y1, x2, y2):
    return pya.Region(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(layout.dbu))


# ---------------------------------------------------------------- C1 ring
corner = {-1: -OUTER, 0: -C1_SIDE / 2, 1: INNER}
for column in (-1, 0, 1):
    for row in (-1, 0, 1):
        if column or row:
            pcell("cmim", corner[column], corner[row], w=f"{C1_SIDE:g}u", l=f"{C1_SIDE:g}u")

# ---------------------------------------------------------------- C2 quad
# C2P at the top left and bottom right, C2N at the other two. The bottom
# plates of each pair meet across the centre, sump on Metal4 and sumn on
# Metal3, and each pair leaves on Metal3 from its lower unit.
for sx in (-1, 1):
    for sy in (-1, 1):
        unit = pcell("cmim", -QUAD if sx < 0 else C2_GAP / 2, -QUAD if sy < 0 else C2_GAP / 2,
                     w=f"{C2_SIDE:g}u", l=f"{C2_SIDE:g}u")
C2_PLATE = QUAD - unit.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"])).left

via(-2.0, 2.0, 4, 5)
via(2.0, -2.0, 4, 5)
for x1, y1, x2, y2 in ((-2.0, 2.0, -2.0, 0.0), (-2.0, 0.0, 2.0, 0.0), (2.0, 0.0, 2.0, -2.0)):
    wire("Metal4", x1, y1, x2, y2)
via(2.0, 2.0, 3, 5)
via(-2.0, -2.0, 3, 5)
for x1, y1, x2, y2 in ((2.0, 2.0, 0.0, 2.0), (0.0, 2.0, 0.0, -2.0), (0.0, -2.0, -2.0, -2.0)):
    wire("Metal3", x1, y1, x2, y2)

SUM_X, SUM_Y = 9.0, -28.0
for side in (-1, 1):
    via(side * SUM_X, SUM_Y, 3, 5)

# ---------------------------------------------------------------- plate drops
# A top plate reaches the lower metals through a Metal5 island in a hole of
# the vss sheet, in a gap beside its unit. Each C1N edge unit drops at both
# ends, so that xn is wired as symmetrically about the centre line as xp.
# A C2 pad meets its plate at a corner, where a square of full TopMetal1
# width is added to avoid a narrow joint.
C1P_DROP = (32.6, 40.0)             # corner units, in the column gaps
C1N_DROP = (31.4, 36.0)             # top and bottom units, in the column gaps
C1N_SIDE = (38.0, GAP)              # left and right units, in the row gaps
C2_DROP  = (34.0, GAP)              # C2 units, in the row gaps

holes = box(-QUAD - 1.2, -QUAD - 1.2, QUAD + 1.2, QUAD + 1.2)


def drop(x, y, low, reach_x=None, reach_y=None):
    """Via stack from TopMetal1 down to metal low, its pad stretched onto the plate."""
    global holes
    via(x, y, low, 6)
    if reach_x is not None:
        rect("TopMetal1", x, y - 0.82, reach_x, y + 0.82)
    else:
        rect("TopMetal1", x - 0.82, y, x + 0.82, reach_y)
    rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    holes += box(x - 0.61, y - 0.61, x + 0.61, y + 0.61)


for sx in (-1, 1):
    for sy in (-1, 1):
        drop(sx * C1P_DROP[0], sy * C1P_DROP[1], 4 if sy > 0 else 3, reach_x=sx * (INNER + 1.0))
        drop(sx * C1N_DROP[0], sy * C1N_DROP[1], 3, reach_x=sx * (C1_SIDE / 2 - 1.0))
        drop(sx * C1N_SIDE[0], sy * C1N_SIDE[1], 4, reach_y=sy * (C1_SIDE / 2 - 1.0))
        drop(sx * C2_DROP[0], sy * C2_DROP[1], 3, reach_x=sx * (C2_PLATE - 1.66))
        rect("TopMetal1", sx * (C2_PLATE - 1.66), sy * (C2_PLATE - 1.66), sx * C2_PLATE, sy * (GAP + 0.82))
        holes += box(sx * (QUAD + 1.0), sy * (GAP - 0.61), sx * (C2_DROP[0] + 0.61), sy * (GAP + 0.61))

top.shapes(layout.layer(*LAYERS["Metal5"])).insert(box(-EDGE, -EDGE, EDGE, EDGE) - holes)

# ---------------------------------------------------------------- resistor sizes
# Each resistor is a few series strips, w = 2 um, shortened by the head
# resistance that the joints add so that the value is the netlist's. LVS
# compares the summed length within 1%, which more strips would exceed.
#          strips  length
RES = {
    "R1": (2, 32.365),              # 8.4k
    "R2": (5, 30.585),              # 20k
    "R3": (4, 32.8),                # 17.2k
}
LONGEST     = max(length for count, length in RES.values())
RISO_LENGTH = 7.5                   # 1k
STRIP_PITCH = 3.0

# R3 in the middle, R2 and R1 split about it, a dummy at each end. P and N
# strips alternate, so the array is its own mirror image with the halves
# exchanged. A chain runs from its first net to its last, P chains right to
# left and N chains left to right, and its joints alternate between the top
# and the bottom of the array.
order = ["dummy"] + ["R1"] * 2 + ["R2"] * 5 + ["R3"] * 8 + ["R2"] * 5 + ["R1"] * 2 + ["dummy"]
middle = (len(order) - 1) / 2

#           first   last  first end
CHAINS = {
    "R1P": ("inp",  "xp", "top"),
    "R1N": ("inn",  "xn", "top"),
    "R2P": ("fbn",  "xp", "bottom"),
    "R2N": ("fbp",  "xn", "bottom"),
    "R3P": ("sump", "xp", "top"),
    "R3N": ("sumn", "xn", "top"),
}


def chain(name):
    found = [index for index, entry in enumerate(order) if entry == name[:2] and index % 2 == (name[2] == "N")]
    assert len(found) == RES[name[:2]][0], f"{name}: {len(found)} strips"
    return sorted(found, reverse=name[2] == "P")


# ---------------------------------------------------------------- resistor levels
# Metal2 tracks above and below the strips for the joints of each half and
# the long joints across the middle, then xp, xn and the output buses.
Y_STRIP = -79.0
TOP_PAD = Y_STRIP + LONGEST + 0.28
LOW_PAD = Y_STRIP - 0.28
ABOVE   = {"P": 1.0, "N": 1.7, "R2P": 2.4, "R2N": 3.1, "xp": 3.8, "xn": 4.5, "pads": 5.4}
BELOW   = {"P": 1.0, "N": 1.7, "R1P": 2.4, "R1N": 3.1, "fbn": 4.0, "fbp": 5.0}
ABOVE   = {key: TOP_PAD + step for key, step in ABOVE.items()}
BELOW   = {key: LOW_PAD - step for key, step in BELOW.items()}

# Lines drawn last, once every stub has stretched them: [layer, y, x1, x2].
lines = {}


def stretch(net, layer, y, x):
    entry = lines.setdefault(net, [layer, y, x, x])
    entry[2], entry[3] = min(entry[2], x), max(entry[3], x)


def strip_x(index):
    return (index - middle) * STRIP_PITCH


def strip_end(index, upper, level, high=2):
    """Metal1 from a strip's contact to level, and a via stack there."""
    x = strip_x(index)
    length = RES[order[index]][1] if order[index] in RES else LONGEST
    wire("Metal1", x, Y_STRIP + length + 0.28 if upper else LOW_PAD, x, level)
    via(x, level, 1, high)
    return x


def port(net, x, y_from):
    wire("Metal3", x, y_from, x, -EDGE + 0.15)
    label(net, x, -EDGE + 0.5, "Metal3")


# ---------------------------------------------------------------- resistor array
for index, name in enumerate(order):
    length = RES[name][1] if name in RES else LONGEST
    pcell("rppd", strip_x(index) - 1.0, Y_STRIP, w="2u", l=f"{length:g}u", b=0)

# dummies to the vss sheet at both ends
for index in (0, len(order) - 1):
    for level in (TOP_PAD, LOW_PAD):
        via(strip_x(index), level, 1, 5)

ends = {}
for name, (first, last, side) in CHAINS.items():
    strips = chain(name)
    upper = side == "top"
    ends[first] = strips[0]
    for left, right in zip(strips, strips[1:]):
        upper = not upper
        level = (ABOVE if upper else BELOW)[name if abs(left - right) > 2 else name[2]]
        wire("Metal2", strip_end(left, upper, level), level, strip_end(right, upper, level), level, 0.4)
    assert not upper, f"{name} ends below the array"
    stretch(last, "Metal2", ABOVE[last], strip_end(strips[-1], True, ABOVE[last]))

# ---------------------------------------------------------------- xp and xn loops
# Metal4 across the top, Metal3 down both sides, Metal2 along the resistors
LOOP = {"xp": 42.5, "xn": 44.5}
for net, reach in LOOP.items():
    wire("Metal4", -reach, reach, reach, reach)
    for side in (-1, 1):
        via(side * reach, reach, 3, 4)
        wire("Metal3", side * reach, reach, side * reach, ABOVE[net])
        via(side * reach, ABOVE[net], 2, 3)
        stretch(net, "Metal2", ABOVE[net], side * reach)

for sx in (-1, 1):
    x, y = C1P_DROP
    wire("Metal4", sx * x, y, sx * x, LOOP["xp"])
    wire("Metal3", sx * x, -y, sx * x, ABOVE["xp"])
    via(sx * x, ABOVE["xp"], 2, 3)
    stretch("xp", "Metal2", ABOVE["xp"], sx * x)

    x, y = C1N_DROP
    wire("Metal3", sx * x, y, sx * x, LOOP["xn"])
    via(sx * x, LOOP["xn"], 3, 4)
    wire("Metal3", sx * x, -y, sx * x, ABOVE["xn"])
    via(sx * x, ABOVE["xn"], 2, 3)
    stretch("xn", "Metal2", ABOVE["xn"], sx * x)

    x, y = C1N_SIDE
    for sy in (-1, 1):
        wire("Metal4", sx * x, sy * y, sx * LOOP["xn"], sy * y)
        via(sx * LOOP["xn"], sy * y, 3, 4)

# ---------------------------------------------------------------- inputs and summing nodes
# Each summing line runs straight down from its C2 pair, past R3, to its
# port, so it is short and the two halves are mirror images.
for net, side, x in (("sump", 1, SUM_X), ("sumn", -1, SUM_X), ("inp", 1, 33.5), ("inn", -1, 33.5)):
    start = strip_end(ends[net], True, ABOVE["pads"])
    wire("Metal2", start, ABOVE["pads"], side * x, ABOVE["pads"], 0.4)
    via(side * x, ABOVE["pads"], 2, 3)
    port(net, side * x, SUM_Y if net.startswith("sum") else ABOVE["pads"])

# ---------------------------------------------------------------- OTA outputs
# Metal3 down the channels beside the quad to a Metal4 bus for each output,
# the upper units in the outer channel
for sx in (-1, 1):
    for sy in (-1, 1):
        net = "fbn" if sx * sy < 0 else "fbp"
        x = sx * (39.0 if sy > 0 else 36.0)
        wire("Metal3", sx * C2_DROP[0], sy * C2_DROP[1], x, sy * C2_DROP[1])
        wire("Metal3", x, sy * C2_DROP[1], x, BELOW[net])
        via(x, BELOW[net], 3, 4)
        stretch(net, "Metal4", BELOW[net], x)

for net in ("fbn", "fbp"):
    stretch(net, "Metal4", BELOW[net], strip_end(ends[net], False, BELOW[net], 4))

# ---------------------------------------------------------------- output isolation
# XRISOP and XRISON beside the array
RISO_X = 47.0
riso_top = BELOW["fbp"] - 1.5
for net, output, side in (("fbn", "vdcn", 1), ("fbp", "vdcp", -1)):
    x = side * RISO_X
    pcell("rppd", x - 1.0, riso_top - RISO_LENGTH, w="2u", l=f"{RISO_LENGTH:g}u", b=0)
    wire("Metal1", x, riso_top + 0.28, x, BELOW[net])
    via(x, BELOW[net], 1, 4)
    stretch(net, "Metal4", BELOW[net], x)
    via(x, riso_top - RISO_LENGTH - 0.28, 1, 3)
    port(output, x, riso_top - RISO_LENGTH - 0.28)

# ---------------------------------------------------------------- ports
FB_PORT = 27.0
for net, side in (("fbn", 1), ("fbp", -1)):
    via(side * FB_PORT, BELOW[net], 3, 4)
    stretch(net, "Metal4", BELOW[net], side * FB_PORT)
    port(net, side * FB_PORT, BELOW[net])

# substrate tie under the ports, strapped to the sheet
TAP_Y = -EDGE + 1.0
pcell("ptap1", -6.0, TAP_Y, w="12u", l="1u")
via(0.0, TAP_Y + 0.5, 1, 5)
label("vss", 0.0, -EDGE + 0.4, "Metal5")

for net, (layer, y, x1, x2) in lines.items():
    wire(layer, x1, y, x2, y, 0.4)

write(layout, OUT)
