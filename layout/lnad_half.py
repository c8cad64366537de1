from draw import (MET1, MET2, MET3, MET4, MET5, Row, box, gate_bar, join, layout, mim,
                  resistor, strap, tap_bar, tap_ring, via)


TOP = 85.0

# INPUT: DC block left, M1 right of it with its source bus on the top edge
DC_AT = [(-79.6, 37.5), (-56.3, 37.5), (-79.6, 60.8), (-56.3, 60.8)]   # 22.3 um each
M1_X, M1_Y = -27.6, 60.2
ROW_PITCH = 4.15
M1_RING = (-30.2, M1_Y - 1.5, -13.6, M1_Y + 21.45)
SRC_BUS = (-30.2, TOP - 3.0, -13.6, TOP)
X_PLATE = (-30.5, M1_Y - 3.3, -17.2, M1_Y - 1.8)
CEX_AT = (-21.5, 44.0)

# STEERING ROW: 16 units of 6 fingers and a dummy at each end
S_X, S_Y = -53.0, 31.5
S_RING = (-54.5, S_Y - 3.8, -4.4, S_Y + 4.45)
D_BAND = (S_Y + 0.1, S_Y + 1.5)      # tank bus over the drains
X_BAND = (S_Y + 2.0, S_Y + 3.4)      # X over the sources
# pairs A B A C D A B A: tank unit (T) first on the left half, last on the right,
# so every group's tank and dump units are centred; C and D tank units in the middle
ORDER = ["TA", "DA", "TB", "DB", "TA", "DA", "DC", "TC",
         "VC", "VSS", "DA", "TA", "DB", "TB", "DA", "TA"]
TANK = {"TA", "TB", "TC", "VC"}
LINES = ["VC", "TA", "DA", "TB", "DB", "TC", "DC"]   # met3, from the row down
LINE_Y = {name: 27.0 - k for k, name in enumerate(LINES)}
VB_LINE = (19.9, 20.5)
VDD_SHEET = (-52.0, 18.3, 0.0, 30.2)   # met5

# FOLLOWER: stopper, M3 and M4 in one ring, OUT bus on the bottom edge
F_X = -51.2
F_RING = (F_X, 3.5, F_X + 50.15, 18.0)
F_Y = 6.0
M3_X, M4_X = F_X + 1.7, F_X + 13.7
OUT_BUS = (M3_X - 0.5, 0.5, M4_X + 35.0, 2.5)
RB_AT = (-62.0, 19.0)


def input_stage(cell, nets):
    """DC block, RB, M1 and Cex."""
    # M1: five rows of 20 unit fingers, sources below in each row, drains above
    rows = [Row(cell, M1_X, M1_Y + k * ROW_PITCH, 3.5, 0.15, 20, dummies=1, bridge=k < 4) for k in range(5)]
    n = len(rows[0].strips)
    for row in rows:
        row.bus([0] + list(range(1, n - 1, 2)) + [n - 1], row.y0 + 0.1, row.y0 + 1.6)
        row.bus(list(range(2, n - 2, 2)), row.y0 + 1.9, row.y1 - 0.1)
    bars = [rows[0].bars["bottom"]] + [row.bars["top"] for row in rows]
    left = strap(cell, MET2, M1_X - 1.6, bars[0][1], M1_X - 0.8, bars[-1][3])
    right = strap(cell, MET2, M1_X + 11.6, bars[0][1], M1_X + 12.4, bars[-1][3])
    for bar in bars:
        for side in (left, right):
            tap_bar(cell, bar, side[0], side[2])
    tap_ring(cell, *M1_RING)

    # MET3 STRAPS: X down to a plate under M1, SRC up to the source bus on the top edge
    box(cell, MET3, *X_PLATE)
    box(cell, MET3, *SRC_BUS)
    for j in range(7):
        xc = M1_X + 1.0 + 1.5 * j
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, X_PLATE[1], xc + 0.4, rows[-1].y1 - 0.1)
            for row in rows:
                join(cell, s, (row.x0, row.y0 + 1.9, row.x1, row.y1 - 0.1), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, rows[0].y0 + 0.1, xc + 0.4, TOP)
            for row in rows:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 1.6), MET2, MET3)
    # SRC pin: met4 over the source bus, out to Cex's strap
    via(cell, M1_X, SRC_BUS[1], SRC_BUS[2] - 0.2, TOP, MET3, MET4)
    nets["SRC"] = (MET4, strap(cell, MET4, M1_X, SRC_BUS[1], -10.6, TOP))
    # X: one strap from the plate down to the steering row's X band
    box(cell, MET3, X_PLATE[0], X_BAND[0], X_PLATE[0] + 6.0, X_PLATE[3])

    # DC BLOCK: top plates on G, bottom plates on RFIN; RFIN up to the top edge on met4
    for x, y in DC_AT:
        mim(cell, x, y, 22.3, 22.3)
    box(cell, MET3, -79.8, 37.3, -33.8, TOP)
    box(cell, MET4, -79.6, 37.5, -34.0, 83.1)
    via(cell, -79.8, 83.5, -34.0, TOP, MET3, MET4)
    nets["RFIN"] = (MET4, (-79.8, 83.5, -34.0, TOP))
    # G from the top plates to M1's left strap
    box(cell, MET4, -34.0, 68.0, M1_X - 0.8, 70.0)
    via(cell, M1_X - 2.4, 68.0, M1_X - 0.8, 70.0, MET2, MET4)

    # CEX: top plate to M1's right strap, bottom plate to the SRC pin on met4
    x, y = CEX_AT
    mim(cell, x, y, 9.2, 9.2)
    box(cell, MET2, right[0], 55.0, right[2], right[1])
    via(cell, right[0] - 0.4, 55.0, right[2] + 0.4, 56.6, MET2, MET4)
    box(cell, MET4, right[0] - 0.4, y + 9.0, right[2] + 0.4, 56.6)
    box(cell, MET3, x + 9.0, y - 0.2, -10.6, y + 1.8)
    via(cell, -11.6, y, -10.6, y + 1.6, MET3, MET4)
    box(cell, MET4, -11.6, y, -10.6, TOP)

    # GATE BIAS RESISTOR: below the DC block, VB below, G above to the top plates
    heads = resistor(cell, *RB_AT, 0.35, 12.0)
    top = heads[1]
    box(cell, MET1, RB_AT[0] - 1.7, top[1] + 0.4, top[2], top[1] + 2.0)
    via(cell, RB_AT[0] - 1.7, top[1] + 0.4, RB_AT[0] - 0.4, top[1] + 2.0, MET1, MET4)
    box(cell, MET4, RB_AT[0] - 1.7, top[1] + 0.4, RB_AT[0] - 0.4, 38.5)
    via(cell, RB_AT[0] - 0.1, VB_LINE[0], RB_AT[0] + 0.45, VB_LINE[1] + 0.1, MET1, MET2)
    box(cell, MET2, RB_AT[0] - 0.1, VB_LINE[0], 0.0, VB_LINE[1])
    nets["VB"] = (MET2, (-1.0, VB_LINE[0], 0.0, VB_LINE[1]))

    # VSS: M1's ring down to the steering row's ring
    box(cell, MET1, M1_RING[2] - 0.45, M1_RING[1], -9.5, M1_RING[1] + 0.45)
    box(cell, MET1, -10.0, S_RING[3] - 0.45, -9.5, M1_RING[1] + 0.45)


def steering(cell, nets):
    """The 16 cascode units in one row: sources on X, drains on the tank bus or on VDD,
    each unit's gate bar down to its gate line."""
    row = Row(cell, S_X, S_Y, 3.5, 0.15, 96, dummies=1, bars="none", reach=True)
    n = len(row.strips)
    # X: every source strip and both dummies' strips, met2 and met3 along the row
    row.bus([0] + list(range(1, n - 1, 2)) + [n - 1], *X_BAND)
    via(cell, row.x0, X_BAND[0], row.x1, X_BAND[1], MET2, MET3)
    # D: the tank bus on met3 over the drains, to the stopper on the left and to the
    # D strap on the right edge
    box(cell, MET3, S_X - 5.0, D_BAND[0], 0.0, D_BAND[1])
    via(cell, -4.0, D_BAND[0], 0.0, D_BAND[1], MET3, MET4)
    nets["D"] = (MET4, strap(cell, MET4, -4.0, D_BAND[0], 0.0, TOP))
    via(cell, S_X - 5.0, D_BAND[0], S_X - 3.0, D_BAND[1], MET3, MET4)

    for u, net in enumerate(ORDER):
        g = row.real[6 * u]
        gate_bar(cell, g, row.real[6 * u + 5] + 0.15, S_Y - 0.49)
        # drains: three strips on a met2 segment, up to the tank bus or down to VDD
        x0, x1 = row.strips[6 * u + 2] - 0.2, row.strips[6 * u + 6] + 0.2
        row.bus([6 * u + 2, 6 * u + 4, 6 * u + 6], *D_BAND, x0=x0, x1=x1)
        if net in TANK:
            via(cell, x0, D_BAND[0], x1, D_BAND[1], MET2, MET3)
        else:
            box(cell, MET2, x1 - 1.5, S_Y - 3.2, x1, D_BAND[0] + 0.4)
            via(cell, x1 - 1.5, S_Y - 3.2, x1, S_Y - 1.7, MET2, MET5)
        # gate: a met1 pad below the bar, met2 down to the line (VSS: to the ring)
        box(cell, MET1, g, S_Y - 1.3, g + 0.5, S_Y - 0.21)
        via(cell, g, S_Y - 1.3, g + 0.5, S_Y - 0.8, MET1, MET2)
        if net == "VSS":
            box(cell, MET2, g, S_RING[1], g + 0.5, S_Y - 0.8)
            via(cell, g, S_RING[1], g + 0.5, S_RING[1] + 0.45, MET1, MET2)
        else:
            y = LINE_Y[net]
            box(cell, MET2, g, y, g + 0.5, S_Y - 0.8)
            via(cell, g, y, g + 0.5, y + 0.5, MET2, MET3)
    tap_ring(cell, *S_RING)

    # GATE LINES out to the right edge
    for name, y in LINE_Y.items():
        box(cell, MET3, S_X, y, 0.0, y + 0.5)
        nets[name] = (MET3, (-1.0, y, 0.0, y + 0.5))

    # VDD: one met5 sheet under the row for the dump units and M3
    box(cell, MET5, *VDD_SHEET)
    nets["VDD"] = (MET5, (-2.0, VDD_SHEET[1], 0.0, VDD_SHEET[3]))
    # VSS: the row's ring down to the follower's ring
    box(cell, MET1, S_RING[2] - 0.45, F_RING[3] - 0.45, S_RING[2], S_RING[1] + 0.45)
    return row


def follower(cell, nets):
    """lna_buffer: the gate stopper from D, M3 (drain VDD, source OUT) and M4 with M4R
    in its first row, as lna_core draws it but with OUT below and VDD above."""
    # GATE STOPPER: M3's gate below, D above on the met4 strap from the tank bus
    low, high = resistor(cell, F_X - 6.8, F_Y + 6.0, 5.73, 0.6)
    via(cell, high[0], high[1] + 0.2, high[2], high[3], MET1, MET4)
    box(cell, MET4, S_X - 5.0, high[1] + 0.2, S_X - 3.0, D_BAND[1])
    g3 = strap(cell, MET2, F_X + 0.6, F_Y - 0.6, F_X + 1.4, F_Y + 11.3)
    via(cell, low[0], F_Y + 6.4, low[2], F_Y + 7.2, MET1, MET2)
    box(cell, MET2, low[0], F_Y + 6.4, g3[2], F_Y + 7.2)

    # M3: two rows of 20 fingers of 5 um
    m3 = [Row(cell, M3_X, F_Y + k * 5.65, 5.0, 0.15, 20) for k in range(2)]
    for row in m3:
        row.bus(list(range(0, 21, 2)), row.y0 + 0.1, row.y0 + 2.3)        # OUT
        row.bus(list(range(1, 21, 2)), row.y0 + 2.6, row.y1 - 0.1)        # VDD
    for bar in [m3[0].bars["bottom"]] + [row.bars["top"] for row in m3]:
        tap_bar(cell, bar, g3[0], g3[2])

    # M4: two rows of 41 fingers of 2 um / 0.5 um; fingers 20 and 21 of the first row
    # are M4R, their drain strip tied to the gate bar above it
    m4 = [Row(cell, M4_X, F_Y + k * 2.65, 2.0, 0.5, 41) for k in range(2)]
    for k, row in enumerate(m4):
        row.bus(list(range(0, 42, 2)), row.y0 + 0.1, row.y0 + 0.85)     # VSS
        if k == 0:
            row.bus(list(range(1, 21, 2)), row.y0 + 1.15, row.y1 - 0.1, x1=row.strips[20] + 0.2)
            row.bus(list(range(23, 42, 2)), row.y0 + 1.15, row.y1 - 0.1, x0=row.strips[22] - 0.2)
            x = row.strips[21]
            box(cell, MET1, x - 0.13, row.y1, x + 0.13, row.y1 + 0.3)
        else:
            row.bus(list(range(1, 42, 2)), row.y0 + 1.15, row.y1 - 0.1)
    vbsf = strap(cell, MET2, F_X + 48.4, F_RING[1] + 0.5, F_X + 49.2, m4[1].bars["top"][3])
    for bar in [m4[0].bars["bottom"]] + [row.bars["top"] for row in m4]:
        tap_bar(cell, bar, vbsf[0], vbsf[2])
    box(cell, MET2, vbsf[0], vbsf[1], 0.0, vbsf[1] + 0.8)
    nets["VBSF"] = (MET2, (-1.0, vbsf[1], 0.0, vbsf[1] + 0.8))

    # MET3 STRAPS: OUT down to the OUT bus, VDD up to met5, VSS up to the ring
    box(cell, MET3, *OUT_BUS)
    for j in range(6):
        xc = M3_X + 0.8 + 1.6 * j
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, OUT_BUS[1], xc + 0.4, m3[-1].y0 + 2.3)
            for row in m3:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 2.3), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, m3[0].y0 + 2.6, xc + 0.4, 20.0)
            for row in m3:
                join(cell, s, (row.x0, row.y0 + 2.6, row.x1, row.y1 - 0.1), MET2, MET3)
            via(cell, xc - 0.4, 19.0, xc + 0.4, 20.0, MET3, MET4)
    box(cell, MET4, M3_X - 0.5, 18.4, M3_X + 9.5, 20.1)
    for x in (M3_X + 1.0, M3_X + 6.4):
        via(cell, x, 18.4, x + 1.6, 20.1, MET4, MET5)
    for j in range(21):
        xc = M4_X + 0.8 + 1.6 * j
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, OUT_BUS[1], xc + 0.4, m4[-1].y1 - 0.1)
            for k, row in enumerate(m4):
                if k == 0 and row.strips[20] - 0.1 < xc + 0.4 and xc - 0.4 < row.strips[22] + 0.1:
                    continue
                join(cell, s, (row.x0, row.y0 + 1.15, row.x1, row.y1 - 0.1), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, m4[0].y0 + 0.1, xc + 0.4, F_RING[3])
            for row in m4:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 0.85), MET2, MET3)
            via(cell, xc - 0.4, F_RING[3] - 0.45, xc + 0.4, F_RING[3], MET1, MET3)
    tap_ring(cell, *F_RING)

    # OUT: met4 over the OUT bus, on the bottom edge
    via(cell, OUT_BUS[0], OUT_BUS[1], OUT_BUS[2], OUT_BUS[3], MET3, MET4)
    nets["OUT"] = (MET4, strap(cell, MET4, OUT_BUS[0], 0.0, OUT_BUS[2], OUT_BUS[3]))
    # VSS: met3 from the ring's right side to the right edge
    box(cell, MET1, F_RING[2] - 0.45, 6.5, 0.0, 9.5)
    via(cell, F_RING[2] - 0.45, 6.5, 0.0, 9.5, MET1, MET3)
    nets["VSS"] = (MET3, (round(F_RING[2] - 0.45, 3), 6.5, 0.0, 9.5))


def half():
    """One half of lnad_core: lnad_half of ip/lnad_input.sp and one lna_buffer, placed
    twice by the core, half N reflected. Local frame: the axis side is x = 0, the bottom
    y = 0. Returns the cell and its anchors, net -> (layer, box)."""
    cell = layout.create_cell("lnad_half_cell")
    nets = {}
    input_stage(cell, nets)
    steering(cell, nets)
    follower(cell, nets)
    return cell, nets
