import sys

import lna_core
from draw import (nm, LI, LICON, MCON, MET1, MET2, MET3, MET4, MET5, NPC, NWELL, POLY, SD, VIA1, Row,
                  box, cuts, fet, gate_contact, label, layout, mim, strap, tap_bar, tap_ring, tap_strip, tie, via)

# GAIN DECODE AND GATE DRIVERS: one column a gate net, an nfet below and a pfet above on
# one poly line, contacted between them; (gate, (nfet W, S, D), (pfet W, S, D))
LOGIC = [
    ("G1", (1.0, "VSS", "NA"), (1.0, "VDD", "ENAB")),        # NAND of G1 G0
    ("G0", (1.0, "NA", "ENAB"), (1.0, "VDD", "ENAB")),
    ("ENAB", (0.5, "VSS", "ENA"), (1.0, "VDD", "ENA")),
    ("G1", (0.5, "VSS", "ENBB"), (1.0, "VDD", "ENBB")),
    ("ENBB", (0.5, "VSS", "ENB"), (1.0, "VDD", "ENB")),
    ("G1", (0.5, "VSS", "ENCB"), (2.0, "VDD", "NC")),         # NOR of G1 G0
    ("G0", (0.5, "VSS", "ENCB"), (2.0, "NC", "ENCB")),
    ("ENCB", (0.5, "VSS", "ENC"), (1.0, "VDD", "ENC")),
]
# the drivers' pfets; their long pull-downs are drawn beside the line MIMs (line_side)
DRIVERS = [
    ("ENAB", None, (2.0, "VC", "TA")),
    ("ENA", None, (2.0, "VC", "DA")),
    ("ENBB", None, (2.0, "VC", "TB")),
    ("ENB", None, (2.0, "VC", "DB")),
    ("ENCB", None, (2.0, "VC", "TC")),
    ("ENC", None, (2.0, "VC", "DC")),
]
# a column whose two drains sit on different nets needs the nfet's track below the pfet's
TRACKS = ["G1", "G0", "NA", "ENAB", "ENA", "ENBB", "ENB", "ENCB", "NC", "ENC",
          "TA", "DA", "TB", "DB", "TC", "DC", "VB", "VC"]
PITCH = 2.5            # columns
TRACK = (0.32, 0.7)    # met2 track width and pitch in the gap
WELL_GAP = 3.0         # between the decode's VDD well and the drivers' VC well


def logic(cell, x0, y0):
    """The decode gates and the six gate drivers in one row of columns: VSS tap below,
    nfets, the gap with one met2 track a net, pfets, the n-well taps (VDD over the
    decode, VC over the drivers, whose supply it is). Returns the tracks' boxes and rails."""
    n_w = 1.0
    n_y = y0 + 1.0
    gap0 = n_y + n_w
    tracks = {net: gap0 + 0.5 + i * TRACK[1] for i, net in enumerate(TRACKS)}
    p_y = gap0 + 0.5 + len(TRACKS) * TRACK[1] + 0.6
    p_w = 2.0
    columns = [(x0 + 0.5 + i * PITCH, spec) for i, spec in enumerate(LOGIC)]
    x_drv = columns[-1][0] + PITCH + WELL_GAP
    columns += [(x_drv + i * PITCH, spec) for i, spec in enumerate(DRIVERS)]
    x1 = columns[-1][0] + PITCH
    edge_decode = columns[len(LOGIC) - 1][0] + 2 * SD + 0.15 + 1.0
    edge_drivers = x_drv - 1.0

    # RAILS: substrate tap below, n-well taps above
    tap_strip(cell, x0, y0, x1, y0 + 0.45)
    rail_top = p_y + p_w + 0.6
    box(cell, NWELL, x0 - 0.2, p_y - 0.6, edge_decode, rail_top + 0.65)
    box(cell, NWELL, edge_drivers, p_y - 0.6, x1 + 0.2, rail_top + 0.65)
    tap_strip(cell, x0, rail_top, edge_decode - 0.4, rail_top + 0.45, kind="n")
    tap_strip(cell, edge_drivers + 0.4, rail_top, x1, rail_top + 0.45, kind="n")
    rails = {"VSS": (y0, y0 + 0.45), "VDD": (rail_top, rail_top + 0.45), "VC": (rail_top, rail_top + 0.45)}

    boxes = {net: strap(cell, MET2, x0, y - TRACK[0] / 2, x1, y + TRACK[0] / 2) for net, y in tracks.items()}
    for x, (gate, nfet, pfet) in columns:
        # GATE: one poly line through both devices, contacted on the gate's track
        l = 0.15
        gx = x + SD
        yc = tracks[gate]
        box(cell, POLY, gx, n_y - 0.13 if nfet else yc - 0.165, gx + l, p_y + p_w + 0.13)
        gate_contact(cell, gx, yc)
        # DEVICES: each strip to its rail, or across the gap to its net's track
        for device, y, kind in ((nfet, n_y, "n"), (pfet, p_y, "p")):
            if device is None:
                continue
            w, source, drain = device
            for cx, net in zip(fet(cell, x, y, w, l, kind), (source, drain)):
                if net in rails:
                    r0, r1 = rails[net]
                    box(cell, MET1, cx - 0.13, min(y, r0), cx + 0.13, max(y + w, r1))
                else:
                    ty = tracks[net]
                    box(cell, MET1, cx - 0.13, min(y, ty - 0.165), cx + 0.13, max(y + w, ty + 0.165))
                    cuts(cell, VIA1, cx - 0.075, ty - 0.075, cx + 0.075, ty + 0.075)
    return boxes, (x0, y0, x1, rail_top + 0.45, edge_decode)


def bias():
    """lnad_bias: lna's bias as lna_core draws it, and the second pfet copy for the second
    follower's reference in the free corner left of lna's bias ring. In lna_core's
    coordinates; returns the cell and the nets' anchor boxes."""
    cell = layout.create_cell("lnad_bias_cell")
    nets = lna_core.bias(cell)
    nets["VB"] = (50.1, 12.6, 50.9, 13.0)

    # VB COPY: two M1 units, gate VB from lna's VB line above, drain P2, sources on a tap
    copy = Row(cell, 52.0, 3.0, 3.5, 0.15, 2, bars="top")
    tie(cell, copy, [0, 2])
    copy.bus([1], 4.9, 6.4, x1=57.4)
    bar = copy.bars["top"]
    tap_bar(cell, bar, bar[0], bar[2])
    box(cell, MET2, bar[0], bar[1], bar[0] + 0.8, 13.0)
    tap_ring(cell, 50.4, 0.4, 55.6, 8.2)
    box(cell, MET1, 52.0, 0.85, 52.5, 1.9)
    # the ring's VSS over the pfet copy's well to lna's bias ring
    box(cell, MET1, 55.15, 8.2, 55.6, 12.3)
    box(cell, MET1, 55.15, 11.8, 70.45, 12.3)

    # PFET COPY: the P2 diode below, the VBSF copy above, sharing one gate band
    box(cell, NWELL, 57.0, 0.0, 68.6, 12.0)
    tap_ring(cell, 57.4, 0.4, 68.2, 11.6, kind="n")
    diode = Row(cell, 60.0, 1.8, 4.0, 0.5, 4, kind="p", bars="top")
    follower = Row(cell, 60.0, 6.45, 3.75, 0.5, 3, kind="p", bars="none", reach=True)
    diode.bus([0, 2, 4], 1.9, 3.4, x1=68.2)                      # VDD
    diode.bus([1, 3], 4.1, 5.7, x0=57.4)                         # P2
    follower.bus([0, 2], 6.55, 8.05, x1=68.2)                    # VDD
    follower.bus([1, 3], 8.35, 10.1, x1=66.8)                    # VBSF
    for y0, y1 in ((1.9, 3.4), (6.55, 8.05)):
        via(cell, 67.75, y0, 68.2, y1, MET1, MET2)
    box(cell, MET2, 57.4, 4.9, 58.2, 6.4)
    bar = diode.bars["top"]
    tap_bar(cell, bar, 58.6, 59.4)
    box(cell, MET2, 58.6, 4.1, 59.4, bar[3])
    # VBSF up on met3 to lna's VBSF line on met5; VDD up on met4 to lna's VDD stack
    box(cell, MET2, 66.0, 8.35, 66.8, 12.0)
    via(cell, 66.0, 11.0, 66.8, 12.0, MET2, MET3)
    box(cell, MET3, 66.0, 11.0, 66.8, 30.1)
    via(cell, 65.6, 28.5, 67.2, 30.1, MET3, MET5)
    box(cell, MET5, 65.6, 28.5, 98.8, 30.1)
    nets["VBSF_LINE"] = (65.6, 28.5, 168.8, 30.1)
    via(cell, 67.75, 9.0, 68.2, 11.0, MET1, MET4)
    box(cell, MET4, 67.6, 9.0, 68.4, 35.1)
    box(cell, MET4, 67.6, 33.5, 93.6, 35.1)
    box(cell, MET5, 92.0, 33.5, 93.6, 36.2)
    vc_branch(cell, nets)
    return cell, nets


VC_COPIES, VC_DIODES = 14, 7     # the VC branch's extra pfet fingers and diodes


def vc_branch(cell, nets):
    """VC made low impedance: more of lna's VC copy pfets (gate P2) and VC diodes on the
    same node, left of the bias, under half P. In lna_core's coordinates."""
    # PFETS: VDD and VC strips in an n-well, the gate bar tapped for P2
    box(cell, NWELL, 21.5, 2.0, 37.2, 11.6)
    tap_strip(cell, 21.9, 2.4, 36.8, 2.85, kind="n")
    tap_strip(cell, 21.9, 2.85, 22.35, 9.6, kind="n")
    tap_strip(cell, 36.35, 2.85, 36.8, 9.6, kind="n")
    tap_strip(cell, 21.9, 9.6, 36.8, 11.2, kind="n")
    copies = Row(cell, 23.4, 3.4, 4.0, 0.5, VC_COPIES, kind="p", bars="top")
    n = len(copies.strips)
    copies.bus(list(range(0, n, 2)), 3.5, 5.0, x1=36.8)                 # VDD
    copies.bus(list(range(1, n, 2)), 5.5, 7.2, x0=20.2)                 # VC
    via(cell, 36.35, 3.5, 36.8, 5.0, MET1, MET2)
    bar = copies.bars["top"]
    tap_bar(cell, bar, bar[2] - 1.0, bar[2])
    # P2 from the copy's P2 bus, round the well's corner to the gate bar
    box(cell, MET2, 37.9, 4.9, 52.0, 6.4)
    box(cell, MET2, 37.9, 4.9, 38.7, 8.8)
    box(cell, MET2, bar[2] - 1.0, 8.0, 38.7, 8.8)
    box(cell, MET2, bar[2] - 1.0, bar[1], bar[2], 8.8)
    nets["VDD_BRANCH"] = (23.0, 9.6, 24.6, 11.2)
    via(cell, *nets["VDD_BRANCH"], MET1, MET5)

    # DIODES: VSS and VC strips, the gate bar on VC
    tap_ring(cell, 21.9, 12.0, 34.9, 17.0)
    diodes = Row(cell, 23.4, 13.5, 1.3, 1.0, VC_DIODES, bars="top")
    n = len(diodes.strips)
    diodes.bus(list(range(0, n, 2)), 13.52, 14.07, x1=34.9)              # VSS
    diodes.bus(list(range(1, n, 2)), 14.22, 14.78, x0=20.2)              # VC
    via(cell, 34.45, 13.52, 34.9, 14.07, MET1, MET2)
    bar = diodes.bars["top"]
    tap_bar(cell, bar, bar[0], bar[0] + 1.0)
    box(cell, MET2, bar[0], 14.22, bar[0] + 1.0, bar[3])
    # VSS down the right side to the frame below the bias
    via(cell, 34.45, 14.6, 34.9, 16.5, MET1, MET3)
    box(cell, MET3, 34.1, -3.0, 34.9, 16.5)

    # VC up on met3 and across on met2 to lna's VC strap
    via(cell, 20.2, 5.5, 21.0, 7.2, MET2, MET3)
    via(cell, 20.2, 14.22, 21.0, 14.78, MET2, MET3)
    box(cell, MET3, 20.2, 5.5, 21.0, 30.8)
    via(cell, 20.2, 30.0, 21.0, 30.8, MET2, MET3)
    box(cell, MET2, 20.2, 30.0, 71.8, 30.8)


# FLOORPLAN (um): the axis at x = 0, half P left of it as drawn, half N reflected
AXIS = 62.0            # the halves' inner edges
HALF_Y = 60.0
TANK_Y = 71.0
BIAS_AT = (-109.4, 3.0)    # lna_core's bias drawing moved here
LOGIC_AT = (-19.25, 50.5)
TOP = 147.0
FRAME = 1.0
CHANNEL = {net: 52.8 + k for k, net in enumerate(["VC", "TA", "DA", "TB", "DB", "TC", "DC", "VB"])}
VBSF_X = 60.9
PINS_X = {"B1": -50.5, "B0": -49.4, "G1": -47.0, "G0": -45.9}
OUT_X = -68.5              # RF_OUTP's met4 down to the lower edge
DECAP_X, DECAP_Y = 150.0, 8.0   # the decoupling MIMs outside each half: 4 columns of 5
CORE = (-255.0, 0.0, 255.0, TOP)


def moved(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def mirrored(b):
    return (-b[2], b[1], -b[0], b[3])


def both(cell, layer, x0, y0, x1, y1):
    # a shape on the left and its twin on the right of the axis
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, -x1, y0, -x0, y1)


def both_via(cell, x0, y0, x1, y1, bottom, top):
    via(cell, x0, y0, x1, y1, bottom, top)
    via(cell, -x1, y0, -x0, y1, bottom, top)


PULL_DOWN = (0.42, 16.0)    # the drivers' weak pull-downs, W and L
SIDES = {-1: [("TA", "ENAB"), ("TB", "ENBB"), ("TC", "ENCB")],
         1: [("DA", "ENA"), ("DB", "ENB"), ("DC", "ENC")]}


def line_side(top, side, tracks, logic_edge):
    """Under one half: three gate lines' MIMs in a row on a VSS plate, and their drivers'
    long pull-downs below, each line on a met3 jog from its channel and each pull-down's
    gate on its input track, extended under the half. Drawn for x < 0 and turned by side."""
    def at(x0, y0, x1, y1):
        return (x0, y0, x1, y1) if side < 0 else (-x1, y0, -x0, y1)

    def put(layer, *b):
        box(top, layer, *at(*b))

    def stack(bottom, upper, *b):
        via(top, *at(*b), bottom, upper)

    y_fet, w, l = 28.0, *PULL_DOWN
    put(MET3, -149.8, 38.3, -96.3, 54.2)
    tap = (-147.5, y_fet - 1.1, -91.6, y_fet - 0.65)
    b = at(*tap)
    tap_strip(top, *b)
    stack(MET1, MET3, -147.5, tap[1], -146.6, tap[3])
    put(MET3, -149.8, tap[1], -146.6, tap[3])
    for k, (line, gate) in enumerate(SIDES[side]):
        # MIM: top plate up to the jog on a met4 tab
        right = -96.5 - 17.0 * k
        cx, cy = at(right - 15.5, 38.5, right, 54.0)[:2]
        mim(top, cx, cy, 15.5, 15.5)
        jog = (55.5 + 0.8 * k, 56.0 + 0.8 * k)
        put(MET4, right - 1.0, 53.5, right - 0.2, jog[1])
        stack(MET3, MET4, right - 1.0, jog[0], right - 0.2, jog[1])
        # PULL-DOWN: drain left, source right on the tap, gate contacted near its right end
        x = -92.1 - 18.5 * k - (2 * SD + l)
        fx = at(x, y_fet, x + 2 * SD + l, y_fet + w)[0]
        drain, source = fet(top, fx, y_fet, w, l, "n")
        if side > 0:
            drain, source = source, drain
        put(POLY, x + SD, y_fet - 0.13, x + SD + l, y_fet + w + 0.13)
        xp = x + SD + l - 1.2
        put(POLY, xp, y_fet + w, xp + 0.33, y_fet + w + 0.49)
        put(NPC, xp - 0.02, y_fet + 0.56, xp + 0.35, y_fet + 0.93)
        put(LICON, xp + 0.08, y_fet + 0.66, xp + 0.25, y_fet + 0.83)
        put(LI, xp, y_fet + 0.58, xp + 0.33, y_fet + 0.91)
        put(MCON, xp + 0.08, y_fet + 0.66, xp + 0.25, y_fet + 0.83)
        put(MET1, xp, y_fet + 0.55, xp + 0.33, y_fet + 0.95)
        put(VIA1, xp + 0.09, y_fet + 0.675, xp + 0.24, y_fet + 0.825)
        t = tracks[gate]
        put(MET2, xp, y_fet + 0.55, xp + 0.33, t[3])
        put(MET2, xp, t[1], logic_edge, t[3])
        sx = (source - 0.13, source + 0.13)
        box(top, MET1, sx[0], tap[1], sx[1], y_fet + w)
        box(top, VIA1, drain - 0.075, y_fet + 0.135, drain + 0.075, y_fet + 0.285)
        box(top, MET2, drain - 0.15, y_fet + 0.05, drain + 0.15, jog[1])
        via(top, drain - 0.25, jog[0], drain + 0.25, jog[1], MET2, MET3)
        # JOG: from the line's channel down to its MIM and its pull-down's drain
        channel = CHANNEL[line]
        put(MET3, x, jog[0], -channel, jog[1])
        stack(MET3, MET4, -channel - 0.6, jog[0], -channel, jog[1])
        put(MET4, -channel - 0.6, jog[0], -channel, tracks[line][3])


def core():
    import klayout.db as db
    import lnad_half
    import lnad_tank
    top = layout.create_cell("lnad_core")

    # BLOCKS
    half_cell, half_nets = lnad_half.half()
    tank_cell, tank_nets = lnad_tank.tank()
    bias_cell, bias_nets = bias()
    top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(db.Trans.R0, nm(-AXIS), nm(HALF_Y))))
    top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(db.Trans.M90, nm(AXIS), nm(HALF_Y))))
    top.insert(db.CellInstArray(tank_cell.cell_index(), db.Trans(0, nm(TANK_Y))))
    top.insert(db.CellInstArray(bias_cell.cell_index(), db.Trans(nm(BIAS_AT[0]), nm(BIAS_AT[1]))))
    tracks, outline = logic(top, *LOGIC_AT)
    for side, edge in ((-1, outline[0]), (1, outline[2])):
        line_side(top, side, tracks, edge if side < 0 else -edge)
    half = {net: moved(b, -AXIS, HALF_Y) for net, (layer, b) in half_nets.items()}
    tank = {net: moved(b, 0, TANK_Y) for net, (layer, b) in tank_nets.items()}
    bias_at = {net: moved(b, *BIAS_AT) for net, b in bias_nets.items()}

    # TANK to each half's D strap
    b = tank["TANKP"]
    both(top, MET4, half["D"][0], b[1], b[2], b[3])

    # GATE LINES, VB AND VC: their tracks out to the channels beside the halves, up on
    # met4, and over on met3 (met2 for VB) to each half's stub
    for net, x in CHANNEL.items():
        t = tracks[net]
        yc = (t[1] + t[3]) / 2
        both(top, MET2, -x - 0.6, t[1], t[0], t[3])
        both_via(top, -x - 0.6, yc - 0.3, -x, yc + 0.3, MET2, MET4)
        stub = half[net]
        layer = MET2 if net == "VB" else MET3
        sy = (stub[1] + stub[3]) / 2
        both(top, MET4, -x - 0.6, yc - 0.3, -x, sy + 0.3)
        both_via(top, -x - 0.6, sy - 0.3, -x, sy + 0.3, layer, MET4)
        both(top, layer, stub[2], stub[1], -x, stub[3])
        both(top, layer, -x - 0.6, min(stub[1], sy - 0.3), -x, max(stub[3], sy + 0.3))

    # VB from the bias's VB line, VC from its VC strap, each up on met3 to its track
    vb = bias_at["VB"]
    x = -40.6
    via(top, x, vb[1], x + 0.6, vb[3], MET2, MET3)
    t = tracks["VB"]
    box(top, MET3, x, vb[1], x + 0.6, t[3] + 0.14)
    via(top, x, t[1] - 0.14, x + 0.6, t[3] + 0.14, MET2, MET3)
    box(top, MET2, x, t[1], t[0], t[3])
    vc = bias_at["VC"]
    via(top, vc[0], vc[3] - 0.8, vc[2], vc[3], MET2, MET3)
    t = tracks["VC"]
    box(top, MET3, vc[0], vc[3] - 0.8, vc[2], t[3] + 0.14)
    via(top, vc[0], t[1] - 0.14, vc[2], t[3] + 0.14, MET2, MET3)
    box(top, MET2, vc[0], t[1], t[0], t[3])
    # the drivers' supply rail down to the VC track, past the last driver
    rail = outline[3]
    box(top, MET1, outline[2] - 0.6, t[1] - 0.1, outline[2] - 0.34, rail)
    box(top, MET1, outline[2] - 0.6, t[1] - 0.1, outline[2] - 0.2, t[3] + 0.1)
    cuts(top, VIA1, outline[2] - 0.55, t[1] + 0.085, outline[2] - 0.25, t[3] - 0.085)

    # VBSF: the bias's met5 line out to both channels, then up on met4 to each stub
    vbsf = bias_at["VBSF_LINE"]
    box(top, MET5, -VBSF_X - 1.5, vbsf[1], VBSF_X + 1.5, vbsf[3])
    both_via(top, -VBSF_X - 1.5, vbsf[1], -VBSF_X, vbsf[3], MET4, MET5)
    stub = half["VBSF"]
    both(top, MET4, -VBSF_X - 0.6, vbsf[1], -VBSF_X, stub[3])
    both_via(top, stub[2], stub[1], -VBSF_X, stub[3], MET2, MET4)

    # GAIN AND BANK BITS to the lower edge on met4, left of the bias's met4
    for net, level in (("G1", -1), ("G0", 1)):
        t = tracks[net]
        x = PINS_X[net]
        y0, y1 = (t[1] - 0.5, t[3]) if level < 0 else (t[1], t[3] + 0.5)
        box(top, MET2, x, t[1], t[0], t[3])
        via(top, x, y0, x + 0.6, y1, MET2, MET4)
        box(top, MET4, x, 0.0, x + 0.6, y1)
    for net, y in (("B0", 68.0), ("B1", 68.9)):
        b = tank[net]
        x = PINS_X[net]
        box(top, MET2, b[0], y, b[2], b[3])
        via(top, b[0], y, b[2], y + 0.6, MET2, MET4)
        box(top, MET4, x, y, b[2], y + 0.6)
        box(top, MET4, x, 0.0, x + 0.6, y + 0.6)

    # IREF to the lower edge
    b = bias_at["IREF"]
    via(top, b[0], b[1], b[2], b[1] + 1.2, MET3, MET4)
    box(top, MET4, b[0], 0.0, b[2], b[1] + 1.2)

    # RF_OUT to the lower edge
    b = half["OUT"]
    both(top, MET4, OUT_X, 0.0, OUT_X + 4.0, b[3])

    # VSS: each half's to the tank's bar, the bar and the logic's rail down the axis's right
    # side to the bias's plate, and the plate to the frame
    bar = tank["VSS"]
    b = half["VSS"]
    both(top, MET3, b[0], b[1], -61.0, b[3])
    both(top, MET3, -61.8, b[1], -61.0, bar[3])
    both(top, MET3, -61.8, bar[1], bar[0], bar[3])
    box(top, MET3, 50.5, 44.0, 51.5, bar[1])
    via(top, outline[2], outline[1], outline[2] + 1.0, outline[1] + 0.45, MET1, MET3)
    box(top, MET1, outline[2] - 0.5, outline[1], outline[2] + 1.0, outline[1] + 0.45)
    box(top, MET3, outline[2], outline[1], 51.5, outline[1] + 0.45)
    plate = bias_at["VSS"]
    box(top, MET3, plate[0], CORE[1], plate[2], plate[1] + 0.5)

    # VDD: the tank's strap, the bias's stack and the logic's rail, the halves' sheets and
    # the decoupling on met5
    strap_ = tank["VDD"]
    both(top, MET5, -61.0, half["VDD"][1], -56.0, strap_[3])
    both(top, MET5, half["VDD"][0], half["VDD"][1], -56.0, half["VDD"][3])
    both(top, MET5, -61.0, strap_[1], strap_[0], strap_[3])
    b = bias_at["VDD"]
    box(top, MET5, b[0], b[1], b[2], TANK_Y + 7.6)
    pad = (outline[4] - 2.0, outline[3] - 0.45, outline[4] - 0.4, outline[3] + 1.15)
    via(top, *pad, MET1, MET5)
    box(top, MET5, pad[0], pad[1], pad[2], TANK_Y + 7.6)
    box(top, MET5, -2.0, strap_[1], 2.0, TOP)
    b = bias_at["VDD_BRANCH"]
    box(top, MET5, b[0], b[1], b[2], half["VDD"][3])

    # DECOUPLING: 18 MIMs a side, VSS bottom plates on one met3 sheet joined to the
    # frame, VDD top plates on one met4 sheet, on met5 from the half's VDD sheet
    for side in (-1, 1):
        count = 0
        for c in range(4):
            for r in range(5):
                if count == 18:
                    break
                x = DECAP_X + 26.0 * c
                x0 = x if side > 0 else -x - 25.0
                mim(top, x0, DECAP_Y + 26.0 * r, 25.0, 25.0)
                count += 1
    both(top, MET3, -CORE[2], DECAP_Y - 1.0, -DECAP_X + 0.2, DECAP_Y + 26.0 * 5)
    both(top, MET4, -DECAP_X - 4 * 26.0, DECAP_Y, -DECAP_X + 3.0, DECAP_Y + 26.0 * 5 - 1.0)
    both_via(top, -DECAP_X + 1.0, half["VDD"][1], -DECAP_X + 2.6, half["VDD"][3], MET4, MET5)
    both(top, MET5, -DECAP_X + 1.0, half["VDD"][1], half["VDD"][0], half["VDD"][3])

    # FRAME: a VSS met3 ring round the core, as lna_core's
    x0, y0, x1, y1 = CORE
    for b in ((x0, y0, x1, y0 + FRAME), (x0, y1 - FRAME, x1, y1), (x0, y0, x0 + FRAME, y1), (x1 - FRAME, y0, x1, y1)):
        box(top, MET3, *b)

    # PINS, labelled on metal in the top cell
    for net, name in (("RFIN", "RFIN"), ("SRC", "SRC"), ("D", "TANK")):
        b = half[net]
        both(top, MET4, b[0], b[3], b[2], TOP)
    pins = {}
    for net, name in (("RFIN", "RFIN"), ("SRC", "SRC"), ("D", "TANK")):
        b = half[net]
        pins[name + "P"] = (MET4, (b[0], TOP - FRAME, b[2], TOP))
        pins[name + "N"] = (MET4, mirrored((b[0], TOP - FRAME, b[2], TOP)))
    pins["RF_OUTP"] = (MET4, (OUT_X, 0.0, OUT_X + 4.0, FRAME))
    pins["RF_OUTN"] = (MET4, mirrored((OUT_X, 0.0, OUT_X + 4.0, FRAME)))
    for net, x in PINS_X.items():
        pins[net] = (MET4, (x, 0.0, x + 0.6, FRAME))
    b = bias_at["IREF"]
    pins["IREF"] = (MET4, (b[0], 0.0, b[2], FRAME))
    pins["VDD"] = (MET5, (-2.0, TOP - FRAME, 2.0, TOP))
    pins["VSS"] = (MET3, (-4.0, 0.0, 4.0, FRAME))
    for name, (layer, b) in pins.items():
        label(top, layer, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, *b)
    return top


if __name__ == "__main__":
    core()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lnad_core.gds")
