# =============================================================================
# bamir_s2d.py  drawn BAMIR converter, splitter and crossbars
# =============================================================================
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet, new_layout, write  # noqa: E402

OUT = "build/gds/bamir_s2d.gds"

layout, top = new_layout("bamir_s2d")
sheet = Sheet(layout, top)
rect, wire, via, pcell = sheet.rect, sheet.wire, sheet.via, sheet.pcell
bus, buses, centres = sheet.bus, sheet.buses, sheet.centres

# ---------------------------------------------------------------- floorplan
# The source side of the splitter is drawn on the left and the drain side on
# the right, as mirror images: XC4 over XC2 on the left, XC5 over XC3 on the
# right. The centre column holds, from the bottom, the rf crossbar, XC1 over
# the bias replica, the splitter and the LO crossbar. Every Metal4 line runs
# the whole width, so it passes under both columns alike.
XC1_MIM  = (36.0, 37.0)                                         # w, l
RF_MIM   = (36.0, 37.0)                                         # XC2 XC3
LO_MIM   = (52.0, 52.0)                                         # XC4 XC5
ENCLOSE  = 0.6                                                  # Metal5 around MIM
INNER    = XC1_MIM[0] / 2 + 2 * ENCLOSE                         # side plates' inner edge
EDGE     = INNER + 2 * ENCLOSE + LO_MIM[0]                      # cell half width
ROW_GAP  = 1.0                                                  # between XC2 and XC4
HEIGHT   = RF_MIM[1] + LO_MIM[1] + 4 * ENCLOSE + ROW_GAP
RF_ROW   = 5.7                                                  # rf crossbar devices
XC1_Y    = 18.9                                                 # XC1 MIM bottom
SPLIT_Y  = 60.7                                                 # XM1 and R_D, R_S
LO_ROW   = 79.6                                                 # LO crossbar devices
SPINES   = {"vss": 0.5, "vdd": 1.2, "rel_n": 1.9}               # in from the cell edge

lines, cuts, reach = {}, [], {}


def line(net, y, *xs):
    """Metal4 line of net at y across the cell, dropped to Metal2 at each x."""
    for other, net_other in lines.items():
        assert abs(other - y) > 0.6 or (abs(other - y) < 1e-6 and net_other == net), f"{net} at {y} meets {net_other}"
    lines[y] = net
    for x in xs:
        via(x, y, 2, 4)


def footprint(kind, ws, l, ng):
    name = "nmosHV" if kind == "n" else "pmosHV"
    return layout.create_cell(name, "SG13_dev", {"w": f"{ws * ng:g}u", "l": f"{l:g}u", "ng": ng}).dbbox()


# ---------------------------------------------------------------- devices
def mos(kind, x, y, ws, l, ng, terminals, gate, gate_at, sd, up=True, gate_top=2):
    """A MOS whose bounding box starts at x, channel from y. terminals names
    the source and drain strips left to right; the gate contacts face up (or
    down) towards gate_at, and the strips run the other way to sd."""
    box = footprint(kind, ws, l, ng)
    x -= box.left
    device = pcell("nmosHV" if kind == "n" else "pmosHV", x, y, w=f"{ws * ng:g}u", l=f"{l:g}u", ng=ng)
    xs, fingers = centres(device, "Metal1", x), centres(device, "GatPoly", x)
    assert len(xs) == len(terminals), f"{kind} {ws}/{l}: {len(xs)} strips"
    sign = 1 if up else -1
    edge, far = (y + ws, y) if up else (y, y + ws)

    # gate bar
    rect("GatPoly", fingers[0] - l / 2, edge + sign * 0.14, fingers[-1] + l / 2, edge + sign * 0.52)
    for centre in fingers:
        rect("Cont", centre - 0.08, edge + sign * 0.29, centre + 0.08, edge + sign * 0.45)
    rect("Metal1", fingers[0] - 0.13, edge + sign * 0.27, fingers[-1] + 0.13, edge + sign * 0.47)
    middle = fingers[len(fingers) // 2]
    wire("Metal1", middle, edge + sign * 0.37, middle, gate_at, 0.2)
    via(middle, gate_at, 1, gate_top)
    if gate is not None:
        bus(gate, gate_at, middle)

    # source and drain stubs
    for centre, net in zip(xs, terminals):
        rect("Metal1", centre - 0.08, sd[net], centre + 0.08, far + sign * 0.1)
        via(centre, sd[net], 1, 2)
        cuts.append((centre, sd[net]))
        bus(net, sd[net], centre)
    return {"left": x + box.left, "right": x + box.right, "gate": middle}


def tie(kind, x1, x2, y, net):
    """ptap1 or ntap1 centred on y, joined to its Metal2 bus."""
    height = 0.78 if kind == "ptap1" else 1.0
    pcell(kind, x1, y - height / 2, w=f"{x2 - x1:g}u", l=f"{height:g}u")
    count = max(2, int((x2 - x1) / 2.0) + 1)
    for step in range(count):
        xv = x1 + 0.5 + (x2 - x1 - 1.0) * step / (count - 1)
        if all(abs(xv - xc) > 0.8 or abs(y - yc) > 0.1 for xc, yc in cuts):
            via(xv, y, 1, 2)
        bus(net, y, xv, 0.6)


def resistors(kind, xs, y, w, l):
    for x in xs:
        pcell(kind, x - w / 2, y, w=f"{w:g}u", l=f"{l:g}u", b=0)


def chain(kind, x0, y, count, w, l, pitch, ends_up):
    """count equal strips in series, joined on Metal1 at alternate ends. Both
    free ends are on the side ends_up names; returns their x."""
    xs = [x0 + pitch * index for index in range(count)]
    resistors(kind, xs, y, w, l)
    for index in range(count - 1):
        upper = (index % 2 == 1) == ends_up
        level = res_top(y, l) if upper else res_bottom(y)
        rect("Metal1", xs[index] - w / 2 + 0.02, level - 0.13, xs[index + 1] + w / 2 - 0.02, level + 0.13)
    return xs[0], xs[-1]


def end(x, y, level, low=1, high=2):
    """Metal1 from a resistor end at y to level, and a stack up to high."""
    wire("Metal1", x, y, x, level, 0.4)
    via(x, level, low, high)


def res_top(y, l):
    return y + l + 0.28


def res_bottom(y):
    return y - 0.28


# ---------------------------------------------------------------- crossbar
# In a crossbar a and b are the coupling nodes, p and n the outputs and v the
# clamp level. It is one row: the clamps and nmos switches between two
# sections of pmos switches. Each half is the mirror of the other with a and b,
# p and n exchanged, so a and b see the same wiring and p and n nearly so.
# Source and drain buses run below the row, gate buses above it, and the
# outputs leave on Metal3 trunks in the gaps between the sections.
SWAP = {"a": "b", "b": "a", "p": "n", "n": "p", "v": "v"}
SECTION_GAP = 3.0


def crossbar(y, nets, gates, switch_n, switch_p, exit_y):
    """nets maps a, b, p, n, v and rel_n to the block's nets and gates maps
    each switch class to its gate; switch_n is (w, l), switch_p (w, l, ng)
    with w per finger."""
    p_strips = {"ap": ["p", "a", "p"], "an": ["a", "n", "a"]} if switch_p[2] == 2 else \
               {"ap": ["p", "a"], "an": ["a", "n"]}
    left = [("p", "ap", p_strips["ap"]), ("p", "an", p_strips["an"]), None,
            ("n", "clamp", ["v", "a"]), ("n", "ap", ["p", "a"]), ("n", "an", ["a", "n"])]
    centre = ("n", "clamp", ["a", "b"])
    size = {"n": switch_n + (1,), "p": switch_p, "clamp": (1.0, 0.45, 1)}

    def shape(part):
        return size["clamp"] if part[1] == "clamp" else size[part[0]]

    # placement from the centre outwards
    places = []
    width = footprint(centre[0], *shape(centre)).width()
    places.append((centre, -width / 2))
    right_edge = -width / 2
    for part in reversed(left):
        if part is None:
            right_edge -= SECTION_GAP
            continue
        width = footprint(part[0], *shape(part)).width()
        places.append((part, right_edge - width))
        places.append(((part[0], part[1], [SWAP[s] for s in reversed(part[2])]), -right_edge))
        right_edge -= width
    half = -right_edge
    n_half = max(abs(x) for part, x in places if part[0] == "n" and x < 0)
    trunk_x = n_half + SECTION_GAP / 2

    # levels
    tall = max(shape(part)[0] for part, _ in places)
    sd = {"a": y - 0.9, "b": y - 0.9, "p": y - 1.6, "n": y - 2.3, "v": y - 3.7}
    shield = y - 3.0
    ground = y - 4.8
    gate_level = {"clamp": y + tall + 1.3}
    for index, net in enumerate(dict.fromkeys(gates.values())):
        gate_level[net] = y + tall + 2.0 + 0.7 * index
    supply = y + tall + 3.6

    levels = {nets[key]: level for key, level in sd.items()}
    for part, x in places:
        kind, role, names = part
        gate = nets["rel_n"] if role == "clamp" else gates[(kind, role)]
        at = gate_level["clamp"] if role == "clamp" else gate_level[gate]
        mos(kind, x, y, *shape(part), [nets[name] for name in names], gate, at, levels)

    # ties, wells and oxide
    tie("ptap1", -n_half, n_half, ground, "vss")
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (n_half + SECTION_GAP), sign * half))
        tie("ntap1", x1, x2, supply, "vdd")
        rect("NWell", x1 - 0.7, y - 0.7, x2 + 0.7, supply + 1.2)
    rect("ThickGateOx", -half - 0.3, ground - 0.7, half + 0.3, supply + 0.8)

    # coupling nodes to the plates
    # a and b run twice, above p and below n, so that both outputs have the
    # same neighbours. They reach the plates on Metal5.
    for sign, key in ((-1, "a"), (1, "b")):
        x = sign * (half + 1.0)
        bus(nets[key], sd[key], x)
        bus(nets[key], shield, x)
        bus(nets[key], shield, bus(nets[key], sd[key], x)[3 if sign < 0 else 2])
        via(x, shield, 2, 3)
        wire("Metal3", x, shield, x, sd[key], 0.4)
        via(x, sd[key], 2, 5)
        wire("Metal5", x, sd[key], sign * (INNER + 0.5), sd[key], 1.0)

    # outputs on Metal3 trunks
    for sign, key in ((-1, "p"), (1, "n")):
        x = sign * trunk_x
        bus(nets[key], sd[key], x)
        via(x, sd[key], 2, 3)
        wire("Metal3", x, sd[key], x, exit_y, 0.4)

    # Metal4 lines, dropped at both ends of each bus
    drops = [(nets["v"], sd["v"]), ("vss", ground), ("vdd", supply)]
    drops += [(net, level) for net, level in gate_level.items() if net != "clamp"]
    for net, level in drops:
        entry = bus(net, level, 0.0)
        line(net, level, entry[2], entry[3])

    # The clamp gates' bus runs on Metal2 out to both rel_n spines, under a
    # vss line. As a Metal4 line of its own, rel_n put 5.6 fF on each
    # coupling node above it, and its step at the release left the LO pair's
    # common mode relaxing through the first reading.
    clamp = gate_level["clamp"]
    for sign in (-1, 1):
        x = sign * (EDGE - SPINES["rel_n"])
        bus(nets["rel_n"], clamp, x)
        via(x, clamp, 2, 3)
    line("vss", clamp)
    return {"trunk": trunk_x, "sd": sd, "clamp": clamp}


# ---------------------------------------------------------------- rf crossbar
# Held straight: the off switches stay in place so that the rf outputs see the
# same crossbar load as the LO outputs.
rf = crossbar(RF_ROW, {"a": "rf_pos", "b": "rf_neg", "p": "rfp", "n": "rfn", "v": "vcm_lo", "rel_n": "rel_n"},
              {("n", "ap"): "vdd", ("n", "an"): "vss", ("p", "ap"): "vss", ("p", "an"): "vdd"},
              (4.0, 0.45), (8.0, 0.4, 1), 0.0)

# ---------------------------------------------------------------- LO crossbar
lo = crossbar(LO_ROW, {"a": "lo_pos", "b": "lo_neg", "p": "lop", "n": "lon", "v": "vcm_hi", "rel_n": "rel_n"},
              {("n", "ap"): "pol", ("n", "an"): "pol_n", ("p", "ap"): "pol_n", ("p", "an"): "pol"},
              (2.4, 0.45), (8.0, 0.4, 2), HEIGHT)

# ---------------------------------------------------------------- bias replica
# Under XC1, whose bottom plate is the gate, so only the gate's own bias lies
# beneath it: XR1, the replica leg and the clamps XM12 and XM13.
REPLICA_X, REPLICA_Y = -3.5, 23.5
BIAS_X = 4.0
replica_sd = {"gate": REPLICA_Y - 0.9, "bias": REPLICA_Y - 1.6, "rep": REPLICA_Y - 2.3, "vss": REPLICA_Y - 3.4}
replica_gates = {"rel_n": REPLICA_Y + 6.9, "en_n": REPLICA_Y + 7.6, "bias": REPLICA_Y + 8.3}
x = REPLICA_X
replica = []
for ws, l, names, gate in ((1.0, 0.45, ["gate", "bias"], "rel_n"),       # XM13
                           (1.0, 0.45, ["bias", "vss"], "en_n"),         # XM12
                           (5.6, 0.5, ["bias", "rep"], "bias")):         # XM11
    replica.append(mos("n", x, REPLICA_Y, ws, l, 1, names, gate, replica_gates[gate], replica_sd))
    x = replica[-1]["right"]
xm13 = replica[0]
replica_right = x
tie("ptap1", REPLICA_X, replica_right, replica_sd["vss"], "vss")

VBP_Y = REPLICA_Y + 9.0
XM10_Y = VBP_Y + 1.3
xm10_sd = {"bias": XM10_Y + 8.9, "vdd": XM10_Y + 10.0}
xm10 = mos("p", REPLICA_X + 0.5, XM10_Y, 8.0, 2.0, 2, ["vdd", "bias", "vdd"], "vbp", VBP_Y, xm10_sd, up=False)
tie("ntap1", xm10["left"], xm10["right"], xm10_sd["vdd"], "vdd")
rect("NWell", xm10["left"] - 0.7, XM10_Y - 0.7, xm10["right"] + 0.7, xm10_sd["vdd"] + 1.2)
rect("ThickGateOx", REPLICA_X - 0.3, replica_sd["vss"] - 0.7, max(replica_right, xm10["right"]) + 0.3,
     xm10_sd["vdd"] + 0.8)

# XR1 left of the replica, 220u as 8 x 27.5u, both ends at the top
XR1_Y = 22.3
gate_end, bias_end = chain("rhigh", -16.5, XR1_Y, 8, 0.5, 27.5, 1.5, True)
end(gate_end, res_top(XR1_Y, 27.5), res_top(XR1_Y, 27.5) + 0.8, 1, 5)
BIAS_TOP = res_top(XR1_Y, 27.5) + 1.5
end(bias_end, res_top(XR1_Y, 27.5), BIAS_TOP)
bus("bias", BIAS_TOP, bias_end)

# XR11 right of the replica, 112u as 4 x 28u, both ends at the bottom
XR11_Y = 22.1
rep_end, ground_end = chain("rppd", 8.0, XR11_Y, 4, 1.0, 28.0, 2.0, False)
end(rep_end, res_bottom(XR11_Y), replica_sd["rep"])
end(ground_end, res_bottom(XR11_Y), replica_sd["vss"])
bus("rep", replica_sd["rep"], rep_end)
bus("vss", replica_sd["vss"], ground_end, 0.6)

# bias trunk, and the gate up into the plate of XC1
for level in (replica_sd["bias"], replica_gates["bias"], xm10_sd["bias"], BIAS_TOP):
    bus("bias", level, BIAS_X)
    via(BIAS_X, level, 2, 3)
wire("Metal3", BIAS_X, replica_sd["bias"], BIAS_X, BIAS_TOP, 0.4)
bus("gate", replica_sd["gate"], REPLICA_X - 1.0)
via(REPLICA_X - 1.0, replica_sd["gate"], 2, 5)

for net, level in (("vss", replica_sd["vss"]), ("en_n", replica_gates["en_n"]), ("vbp", VBP_Y),
                   ("vdd", xm10_sd["vdd"])):
    entry = bus(net, level, 0.0)
    line(net, level, entry[2], entry[3])

# XM13's gate leaves the plate of XC1 on Metal2 and runs on under XC2, as a
# narrow Metal2 line under vss on Metal3 and Metal4, to the left rel_n spine.
# A rel_n line across the cell put 3 fF on the gate, and its step at the
# release unbalanced the LO pair through the splitter; a rel_n Metal4 line
# under XC2 put 3.7 fF on rf_pos, whose step at the release left the rf
# common mode relaxing through the first reading.
GATE_EXIT = -(XC1_MIM[0] / 2 + 1.5)
REL_SPINE = -(EDGE - SPINES["rel_n"])
REL_Y = replica_gates["rel_n"]
bus("rel_n", REL_Y, GATE_EXIT)
wire("Metal2", GATE_EXIT, REL_Y, REL_SPINE, REL_Y, 0.2)
via(REL_SPINE, REL_Y, 2, 3)
SHIELD_END = REL_SPINE + 1.0
wire("Metal3", GATE_EXIT, REL_Y, SHIELD_END, REL_Y, 0.6)
for x in (GATE_EXIT, (GATE_EXIT + SHIELD_END) / 2, SHIELD_END):
    via(x, REL_Y, 3, 4)
line("vss", REL_Y)
reach[REL_Y] = GATE_EXIT

# ---------------------------------------------------------------- splitter
# XM1 between R_S and R_D, each split in two 7u segments: the array reads
# dummy, D, S, XM1, S, D, dummy, so both resistors share the centroid of XM1.
# Source and drain leave at the left and right edges for XC2, XC4 and XC3,
# XC5, and the gate drops straight into the plate of XC1 below.
R_PITCH, R_LENGTH = 3.0, 7.0
split_levels = {"drain": SPLIT_Y + 8.2, "source": SPLIT_Y + 8.9, "vss": SPLIT_Y + 9.6, "vdd": SPLIT_Y + 10.3}
GATE_Y = SPLIT_Y - 2.3
BRIDGE = {"r_d": SPLIT_Y - 1.6, "r_s": SPLIT_Y - 0.9}
TIE_Y = SPLIT_Y - 3.2

box = footprint("n", 4.5, 0.5, 20)
xm1 = mos("n", -box.width() / 2, SPLIT_Y, 4.5, 0.5, 20, ["source", "drain"] * 10 + ["source"], None, GATE_Y,
          split_levels, up=False, gate_top=5)
rect("ThickGateOx", xm1["left"], SPLIT_Y - 0.9, xm1["right"], SPLIT_Y + 5.2)
tie("ptap1", xm1["left"], xm1["right"], TIE_Y, "vss")
wire("Metal5", xm1["gate"], XC1_Y + XC1_MIM[1], xm1["gate"], GATE_Y, 1.0)

inner = box.width() / 2 + 1.0 + 1.0
r_x = {"s": inner, "d": inner + R_PITCH, "dummy": inner + 2 * R_PITCH}
resistors("rppd", [sign * x for x in r_x.values() for sign in (-1, 1)], SPLIT_Y, 2.0, R_LENGTH)
upper, lower = res_top(SPLIT_Y, R_LENGTH), res_bottom(SPLIT_Y)
for x, net in ((-r_x["d"], "vdd"), (-r_x["s"], "source"), (r_x["s"], "vss"), (r_x["d"], "drain"),
               (-r_x["dummy"], "vss"), (r_x["dummy"], "vss")):
    end(x, upper, split_levels[net])
    bus(net, split_levels[net], x)
for name, key in (("r_d", "d"), ("r_s", "s")):
    for sign in (-1, 1):
        end(sign * r_x[key], lower, BRIDGE[name])
    wire("Metal2", -r_x[key], BRIDGE[name], r_x[key], BRIDGE[name], 0.4)
for sign in (-1, 1):
    end(sign * r_x["dummy"], lower, TIE_Y)
    bus("vss", TIE_Y, sign * r_x["dummy"])

LANDING = INNER - 1.1
bus("source", split_levels["source"], -LANDING)
bus("drain", split_levels["drain"], LANDING)
line("vss", TIE_Y, -box.width() / 2 + 1.0, box.width() / 2 - 1.0)
line("vss", split_levels["vss"], -(r_x["dummy"] - 1.2), r_x["dummy"] - 1.2)
line("vdd", split_levels["vdd"], -r_x["d"])

# ---------------------------------------------------------------- capacitors
# The coupling capacitors' bottom plates are rf_pos, rf_neg, lo_pos and lo_neg
# themselves, so only the bias resistors of each node lie beneath its plate.
# Top plates are joined on TopMetal1: XC2 and XC4 to the source, XC3 and XC5
# to the drain.
XC2_Y = ENCLOSE
XC4_Y = XC2_Y + RF_MIM[1] + 2 * ENCLOSE + ROW_GAP
for sign in (-1, 1):
    for (w, l), y in ((RF_MIM, XC2_Y), (LO_MIM, XC4_Y)):
        x = INNER + ENCLOSE if sign > 0 else -(INNER + ENCLOSE) - w
        pcell("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")
pcell("cmim", -XC1_MIM[0] / 2, XC1_Y, w=f"{XC1_MIM[0]:g}u", l=f"{XC1_MIM[1]:g}u")

for sign, level in ((-1, split_levels["source"]), (1, split_levels["drain"])):
    plate = sign * (INNER + ENCLOSE + 0.36)
    rect("TopMetal1", plate, XC2_Y + RF_MIM[1] - 1.0, plate + sign * 3.0, XC4_Y + 1.0)
    rect("TopMetal1", plate + sign * 1.0, level - 0.82, sign * LANDING, level + 0.82)
    via(sign * LANDING, level, 2, 6)

# ---------------------------------------------------------------- bias resistors
# Each lies under the plate of the node it biases, mirrored on the drain side,
# in strips of 30u: XR6 and XR7 as 10 each and each half of XR8 as 2, ends at
# the top; XR4 and XR5 as 4 each, ends at the bottom. The plate ends rise on
# the level of p in the crossbar beside them, where no Metal4 line runs.
STRIP, STRIP_PITCH = 30.0, 1.5
HI_Y, LOW_Y = 43.5, 4.0
MID_Y = lo["sd"]["v"] - 1.8


def chains(outer, y, count, ends_up):
    """A chain under each column, mirror images; per side the x of the outer
    and of the inner free end."""
    for sign in (-1, 1):
        start = -outer if sign < 0 else outer - (count - 1) * STRIP_PITCH
        first, last = chain("rhigh", start, y, count, 0.5, STRIP, STRIP_PITCH, ends_up)
        yield (first, last) if sign < 0 else (last, first)


for node_end, vcm_end in chains(EDGE - 4.5, HI_Y, 10, True):                # XR6 XR7
    end(node_end, res_top(HI_Y, STRIP), lo["sd"]["p"], 1, 5)
    end(vcm_end, res_top(HI_Y, STRIP), lo["sd"]["v"], 1, 4)
for node_end, mid_end in chains(EDGE - 22.0, HI_Y, 2, True):               # XR8
    end(node_end, res_top(HI_Y, STRIP), lo["sd"]["p"], 1, 5)
    end(mid_end, res_top(HI_Y, STRIP), MID_Y, 1, 4)
line("xr8_mid", MID_Y)
for node_end, vcm_end in chains(INNER + ENCLOSE + 30.0, LOW_Y, 4, False):  # XR4 XR5
    end(node_end, res_bottom(LOW_Y), rf["sd"]["n"], 1, 5)
    end(vcm_end, res_bottom(LOW_Y), rf["sd"]["v"], 1, 4)

# ---------------------------------------------------------------- buses and lines
for net, y, x1, x2, width in buses:
    wire("Metal2", x1, y, x2, y, width)
for y, net in lines.items():
    wire("Metal4", -EDGE, y, reach.get(y, EDGE), y, 0.3)
for net, offset in SPINES.items():
    for sign in (-1, 1):
        x = sign * (EDGE - offset)
        wire("Metal3", x, 0.0, x, HEIGHT, 0.4)
        for y, line_net in lines.items():
            if line_net == net:
                via(x, y, 3, 4)

# ---------------------------------------------------------------- ports
for net, offset in SPINES.items():
    sheet.label(net, -(EDGE - offset), HEIGHT / 2, layer="Metal3")
for y, net in lines.items():
    if net in ("vcm_lo", "vcm_hi", "vbp", "en_n", "pol", "pol_n"):
        sheet.label(net, -EDGE + 0.2, y, layer="Metal4")
sheet.label("rfp", -rf["trunk"], 0.3, layer="Metal3")
sheet.label("rfn", rf["trunk"], 0.3, layer="Metal3")
sheet.label("lop", -lo["trunk"], HEIGHT - 0.3, layer="Metal3")
sheet.label("lon", lo["trunk"], HEIGHT - 0.3, layer="Metal3")
sheet.label("in", 0.0, XC1_Y + XC1_MIM[1] / 2, layer="TopMetal1")

write(layout, OUT)
