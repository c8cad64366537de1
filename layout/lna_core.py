import sys

from draw import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, MET5, NPC, NSDM, NWELL, POLY, PSDM, SD, VIA1, Row,
                  box, cuts, fet, gate_bar, gate_contact, join, label, layout, mim, resistor, snap,
                  strap, tap_bar, tap_ring, tap_strip, tie, via)


# FLOORPLAN (um, lower left corners)
M1_X, M1_Y = 55.0, 20.0     # M1: five rows of 20 fingers and two dummies
M1_ROWS, M1_FINGERS = 5, 20
ROW_PITCH = 4.15            # 3.5 um fingers and a 0.65 um gate band
REPLICA_X, REPLICA_Y = 58.36, 14.5   # on M1's finger grid, below its first row
STRAP_X = [56.0 + 1.5 * j for j in range(7)]   # met3 over the column: X at even j
SRC_BUS = (41.8, 9.0, 67.5, 12.5)
COLUMN_RING = (52.4, 13.2, 69.0, 43.0)     # M1's; its top side is the steering row's tap


BIAS_RING = (70.0, 2.0, 101.5, 40.0)
CB1_AT, CB0_AT, CB2_AT = (105.0, 1.5), (147.0, 1.0), (147.0, 22.0)   # VC, VB, VBSF bypass
BYPASS_PLATE = (104.8, 0.0, 167.2, 44.2)     # VSS bottom plate of the bypass MIMs


def bias(cell):
    """lna_bias: the replica row beside M1, M2R, the resistors, the VB and pfet copies,
    the VC diode and the bypass MIMs. Returns the nets' anchor boxes."""
    nets = {}

    # M1 REPLICA: six units and two dummies on M1's finger grid, gate IREF
    replica = Row(cell, REPLICA_X, REPLICA_Y, 3.5, 0.15, 6, dummies=1)
    replica.bus([0, 1, 3, 5, 7, 8], 14.6, 16.1, x1=74.0)          # YS
    replica.bus([2, 4, 6], 16.5, 17.9, x1=77.71)                  # Y
    iref = strap(cell, MET2, 56.8, 13.3, 57.6, replica.bars["top"][3])
    for bar in replica.bars.values():
        tap_bar(cell, bar, iref[0], iref[2])
    box(cell, MET2, 56.8, 13.3, 83.3, 13.7)                        # IREF line
    box(cell, MET2, 50.1, 12.6, 84.8, 13.0)                        # VB line

    # REPLICA SOURCE RESISTOR: YS to VSS
    heads = resistor(cell, 72.0, 14.4, 2.0, 0.35, kind="generic")
    via(cell, 72.0, 14.6, 74.0, 16.1, MET1, MET2)
    box(cell, MET1, BIAS_RING[0], 18.0, 72.0, 18.8)

    # M2 REPLICA: gate VC, source Y, drain IREF
    m2r = Row(cell, 76.0, 16.4, 3.5, 0.15, 3)
    m2r.bus([0, 2], 16.5, 17.9)
    m2r.bus([1, 3], 18.3, 19.8, x1=79.0)
    box(cell, MET2, 78.2, 13.3, 79.0, 19.8)
    vc = strap(cell, MET2, 71.0, 20.0, 71.8, 46.5)
    box(cell, MET2, 67.1, 45.7, 71.8, 46.5)
    bar = m2r.bars["top"]
    tap_bar(cell, bar, vc[0], vc[2])
    nets["VC"] = vc

    # VB FILTER RESISTOR: IREF above, VB below
    heads = resistor(cell, 81.5, 8.4, 0.35, 1.2)
    via(cell, 81.5, 13.3, 81.85, 13.7, MET1, MET2)
    box(cell, MET2, 80.0, 8.6, 80.8, 13.0)
    box(cell, MET2, 80.0, 8.6, 81.85, 9.4)
    via(cell, 81.5, 8.6, 81.85, 9.4, MET1, MET2)

    # IREF PIN: met3 down to the core's lower edge
    via(cell, 82.5, 13.3, 83.3, 13.7, MET2, MET3)
    nets["IREF"] = strap(cell, MET3, 82.5, 0.0, 83.3, 13.7)

    # VB COPY: two M1 units and two dummies, gate VB, drain P, sources on a tap
    copy = Row(cell, 85.0, 6.0, 3.5, 0.15, 2, dummies=1, bars="top")
    tie(cell, copy, [0, 1, 3, 4])
    box(cell, MET1, 85.0, BIAS_RING[1] + 0.45, 85.5, 4.9)
    copy.bus([2], 7.9, 9.4, x1=91.7)
    box(cell, MET2, 84.0, 9.5, 84.8, 13.0)
    bar = copy.bars["top"]
    tap_bar(cell, bar, 84.0, 84.8)
    via(cell, 84.0, 10.1, 85.6, 11.7, MET2, MET5)
    box(cell, MET5, 84.0, 10.1, 168.8, 11.7)

    # PFET MIRROR: P diode and VC copy in one row, VBSF copy above, in an n-well
    box(cell, NWELL, 89.6, 19.0, 99.4, 33.9)
    tap_ring(cell, 90.0, 19.4, 99.0, 33.5, kind="n")
    mirror = Row(cell, 92.0, 22.0, 4.0, 0.5, 6, kind="p")
    follower = Row(cell, 92.0, 26.65, 3.75, 0.5, 4, kind="p", bars="top", reach=True)
    mirror.bus([0, 2, 4, 6], 22.1, 23.6, x1=99.0)                  # VDD
    mirror.bus([1, 3], 24.3, 25.9, x0=90.9, x1=95.25)             # P
    mirror.bus([5], 24.3, 25.9, x0=95.65)                         # VC
    follower.bus([0, 2, 4], 26.75, 28.25, x1=99.0)                # VDD
    follower.bus([1, 3], 28.55, 30.3, x1=100.4)                   # VBSF
    for y0, y1 in ((22.1, 23.6), (26.75, 28.25)):
        via(cell, 98.55, y0, 99.0, y1, MET1, MET2)
    box(cell, MET2, 90.9, 7.9, 91.7, 26.3)                        # P strap
    bar = mirror.bars["bottom"]
    tap_bar(cell, bar, 90.9, 91.7)
    # VC up on met3, to M2R and the diode on met2, to its bypass on met4
    via(cell, 96.2, 24.3, 97.0, 25.9, MET2, MET3)
    box(cell, MET3, 96.2, 24.3, 97.0, 38.0)
    box(cell, MET3, 71.0, 36.7, 97.0, 37.5)
    via(cell, 71.0, 36.7, 71.8, 37.5, MET2, MET3)
    via(cell, 96.2, 37.0, 97.0, 38.0, MET3, MET4)
    box(cell, MET4, 96.2, 37.0, CB1_AT[0] + 1.0, 38.0)
    # VBSF to its bypass on met5
    via(cell, 98.8, 28.5, 100.4, 30.1, MET2, MET5)
    box(cell, MET5, 98.8, 28.5, 168.8, 30.1)
    # VDD in from above, on a wide tap strip over the ring
    box(cell, NWELL, 89.6, 33.0, 99.4, 35.5)
    tap_strip(cell, 90.0, 33.5, 99.0, 35.1, kind="n")
    via(cell, 92.0, 33.5, 93.6, 35.1, MET1, MET5)
    nets["VDD"] = (92.0, 33.5, 93.6, 35.1)

    # VC DIODE: long and narrow, source on a tap
    diode = Row(cell, 74.0, 24.0, 1.3, 1.0, 1, bars="top")
    tie(cell, diode, [1])
    box(cell, MET1, BIAS_RING[0] + 0.45, 22.9, 74.0, 23.35)
    diode.bus([0], 24.1, 25.2, x0=71.0, x1=74.6)
    bar = diode.bars["top"]
    tap_bar(cell, bar, 71.0, 71.8)

    tap_ring(cell, *BIAS_RING)

    # BYPASS: VC, VB and VBSF on a common VSS bottom plate. Magic's DRC crashed with
    # a via4 over a MIM, so VB and VBSF land on met4 tabs beside their plates.
    mim(cell, *CB1_AT, 40.0, 40.0)
    mim(cell, *CB0_AT, 20.0, 20.0)
    mim(cell, *CB2_AT, 20.0, 20.0)
    for y in (10.1, 28.5):
        box(cell, MET4, CB0_AT[0] + 20.0, y, 168.8, y + 1.6)
        via(cell, 167.2, y, 168.8, y + 1.6, MET4, MET5)
    box(cell, MET3, *BYPASS_PLATE)
    box(cell, MET3, BIAS_RING[2] - 0.45, 4.0, BYPASS_PLATE[0], 36.0)
    via(cell, BIAS_RING[2] - 0.45, 4.0, BIAS_RING[2], 36.0, MET1, MET3)
    nets["VSS"] = (BYPASS_PLATE[0], 0.0, BYPASS_PLATE[2], 0.8)
    # bridges to the column's ring
    for y in (20.0, 30.0):
        box(cell, MET1, COLUMN_RING[2] - 0.45, y, BIAS_RING[0] + 0.45, y + 2.0)
    return nets


# TANK over the steering row's lines, drivers and MIMs; its sheet reaches the row's tank
# bus on the riser left of the row and the gate stopper on the right
CF_AT, CF_SIDE = [(2.0, 116.0), (27.0, 116.0)], 24.0   # fixed tank MIMs
BANK_AT = [(54.0, 122.0), (73.0, 122.0), (91.3, 122.0)]   # bit 0, bit 1 (two), 17.3 um
RL_AT = [(2.0 + 7.0 * i, 103.2) for i in range(4)]        # load resistors
TANK_SHEET = [(2.0, 116.0, 108.6, 140.0), (-4.0, 117.0, 2.0, 126.0), (2.0, 103.0, 30.0, 116.0),
              (102.5, 92.9, 108.6, 116.0)]
VDD_PLATE = [(1.8, 115.8, 51.2, 144.0), (1.8, 109.5, 30.0, 115.8)]
N0_ROUTE = [(60.0, 118.8, 62.0, 121.8), (60.0, 118.8, 143.6, 120.3), (142.8, 118.8, 143.6, 121.42)]
N1_ROUTE = [(72.8, 121.8, 108.8, 139.5), (108.8, 128.3, 137.8, 139.5), (137.8, 129.5, 143.6, 131.0),
            (142.8, 129.5, 143.6, 130.42)]
PU_RING = (141.0, 117.5, 151.0, 135.5)
B0_LINE, B1_LINE = (112.0, 123.6, 172.0, 124.1), (112.0, 133.1, 172.0, 133.55)


def tank(cell):
    """lna_tank: RL and the fixed MIMs from TANK to VDD, the bank to VSS through its
    switches with their pull-ups. Returns the nets' anchor boxes."""
    nets = {}

    # FIXED MIMS AND BANK: top plates on one TANK sheet
    for x, y in CF_AT:
        mim(cell, x, y, CF_SIDE, CF_SIDE)
    for x, y in BANK_AT:
        mim(cell, x, y, 17.3, 17.3)
    for b in TANK_SHEET:
        box(cell, MET4, *b)
    for b in VDD_PLATE:
        box(cell, MET3, *b)
    for b in N0_ROUTE + N1_ROUTE:
        box(cell, MET3, *b)
    nets["TANK"] = TANK_SHEET[1]

    # LOAD RESISTORS: TANK below, VDD above
    for x, y in RL_AT:
        low, high = resistor(cell, x, y, 5.73, 5.0)
        via(cell, low[0], low[1], low[2], low[3], MET1, MET4)
        via(cell, high[0], high[1], high[2], high[3], MET1, MET3)

    # SWITCHES: drains on the bottom plates, sources on taps, gates on B0 and B1
    sw0 = Row(cell, 112.0, 118.5, 5.0, 0.15, 24, bars="top")
    sw1 = [Row(cell, x, 128.0, 5.0, 0.15, 24, bars="top") for x in (112.0, 125.0)]
    for row, line, route_y in ((sw0, B0_LINE, (118.8, 120.3)), (sw1[0], B1_LINE, (128.3, 132.9)), (sw1[1], B1_LINE, (128.3, 132.9))):
        n = len(row.strips)
        tie(cell, row, list(range(0, n, 2)))
        row.bus(list(range(1, n, 2)), row.y0 + 0.5, row.y1 - 0.3)
        join(cell, (row.x0, row.y0 + 0.5, row.x1, row.y1 - 0.3), (row.x0, route_y[0], row.x1, route_y[1]), MET2, MET3)
        bar = row.bars["top"]
        yc = (bar[1] + bar[3]) / 2
        for x in (bar[0], bar[2] - 1.0):
            box(cell, MET1, x, yc - 0.175, x + 1.0, yc + 0.175)
            via(cell, x, max(yc - 0.175, line[1]), x + 1.0, min(yc + 0.175, line[3]), MET1, MET2)
    box(cell, MET1, sw1[0].bars["top"][2], 133.21, sw1[1].bars["top"][0], 133.44)
    # source taps to the VSS spine in metal
    for row in (sw0, sw1[0], sw1[1]):
        via(cell, row.x0, row.y0 - 1.1, row.x1, row.y0 - 0.65, MET1, MET2)
    for row in (sw0, sw1[0]):
        box(cell, MET2, row.x0, row.y0 - 1.1, VSS_SPINE[2], row.y0 - 0.65)
        via(cell, VSS_SPINE[0], row.y0 - 1.1, VSS_SPINE[2], row.y0 - 0.65, MET2, MET3)
    box(cell, MET2, *B0_LINE)
    box(cell, MET2, *B1_LINE)
    nets["B0"] = (170.0, B0_LINE[1], 172.0, B0_LINE[3])
    nets["B1"] = (170.0, B1_LINE[1], 172.0, B1_LINE[3])

    # PULL-UPS: weak pfets from the bank's bottom plates to VDD, in one n-well
    box(cell, NWELL, PU_RING[0] - 0.4, PU_RING[1] - 0.4, PU_RING[2] + 0.4, PU_RING[3] + 0.4)
    tap_ring(cell, *PU_RING, kind="n")
    for y, line in ((121.0, B0_LINE), (130.0, B1_LINE)):
        pu = Row(cell, 144.0, y, 0.42, 1.0, 1, kind="p", bars="top")
        box(cell, MET1, 142.8, y, pu.strips[0] + 0.13, y + 0.42)
        via(cell, 142.8, y, 143.6, y + 0.42, MET1, MET3)
        box(cell, MET1, pu.strips[1] - 0.13, y, PU_RING[2] - 0.45, y + 0.42)
        bar = pu.bars["top"]
        yc = tap_bar(cell, bar, 146.0, 146.8)
        box(cell, MET2, 146.0, yc - 0.175, 146.8, line[3])
    via(cell, 144.0, PU_RING[3] - 0.45, 148.0, PU_RING[3], MET1, MET4)
    box(cell, MET4, 144.0, PU_RING[3] - 0.45, 148.0, 140.5)
    return nets


# BUFFER over the MIMs of bits 3 and 2, on their VSS sheet
BUFFER_RING = (109.3, 81.5, 159.45, 96.0)
M3_X, M4_X, BUFFER_Y = 111.0, 123.0, 84.0
OUT_BUS = (110.5, 97.0, 158.0, 99.0)
VSS_SPINE = (163.0, 44.2, 167.0, 148.0)


def buffer(cell):
    """lna_buffer: the gate stopper, M3 and the M4 array with M4R in its first row.
    Returns the nets' anchor boxes."""
    nets = {}

    # GATE STOPPER: TANK above, M3's gate below; n+ poly, 5.73 um by 1.2 um
    low, high = resistor(cell, 102.5, 90.0, 5.73, 1.2, kind="generic")
    via(cell, high[0], high[1] + 0.2, high[2], high[3], MET1, MET4)
    box(cell, MET4, high[0], high[1] + 0.2, 109.0, 96.0)
    via(cell, low[0], 90.4, low[2], 91.2, MET1, MET2)
    g3 = strap(cell, MET2, 109.9, 83.4, 110.7, 95.3)
    box(cell, MET2, low[0], 90.4, g3[2], 91.2)

    # M3: two rows of 20 fingers of 5 um, drains on VDD, sources on OUT
    m3 = [Row(cell, M3_X, BUFFER_Y + k * 5.65, 5.0, 0.15, 20) for k in range(2)]
    for row in m3:
        row.bus(list(range(0, 21, 2)), row.y0 + 0.1, row.y0 + 2.3)        # OUT
        row.bus(list(range(1, 21, 2)), row.y0 + 2.6, row.y1 - 0.1)        # VDD
    for bar in [m3[0].bars["bottom"]] + [row.bars["top"] for row in m3]:
        tap_bar(cell, bar, g3[0], g3[2])

    # M4: two rows of 41 fingers of 2 um / 0.5 um, gate VBSF; fingers 20 and 21 of the
    # first row are M4R, whose drain strip is tied to the gate bar above it
    m4 = [Row(cell, M4_X, BUFFER_Y + k * 2.65, 2.0, 0.5, 41) for k in range(2)]
    for k, row in enumerate(m4):
        row.bus(list(range(0, 42, 2)), row.y0 + 0.1, row.y0 + 0.85)     # VSS
        if k == 0:
            row.bus([i for i in range(1, 21, 2)], row.y0 + 1.15, row.y1 - 0.1, x1=row.strips[20] + 0.2)
            row.bus([i for i in range(23, 42, 2)], row.y0 + 1.15, row.y1 - 0.1, x0=row.strips[22] - 0.2)
            x = row.strips[21]
            box(cell, MET1, x - 0.13, row.y1, x + 0.13, row.y1 + 0.3)
        else:
            row.bus(list(range(1, 42, 2)), row.y0 + 1.15, row.y1 - 0.1)
    vbsf = strap(cell, MET2, 157.7, 82.0, 158.5, m4[1].bars["top"][3])
    for bar in [m4[0].bars["bottom"]] + [row.bars["top"] for row in m4]:
        tap_bar(cell, bar, vbsf[0], vbsf[2])
    # VBSF from its bypass plate, on met4 past the MIMs of bit 2 and down
    box(cell, MET4, 157.7, CB2_AT[1] + 20.0, 160.0, 83.6)
    via(cell, 157.7, 82.0, 160.0, 83.6, MET2, MET4)

    # MET3 STRAPS: OUT up to the OUT bus, VDD up to met4, VSS down to the MIMs' VSS sheet
    box(cell, MET3, *OUT_BUS)
    for j in range(6):
        xc = M3_X + 0.8 + 1.6 * j
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, BUFFER_Y + 0.1, xc + 0.4, OUT_BUS[3])
            for row in m3:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 2.3), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, BUFFER_Y + 2.6, xc + 0.4, 96.3)
            for row in m3:
                join(cell, s, (row.x0, row.y0 + 2.6, row.x1, row.y1 - 0.1), MET2, MET3)
            via(cell, xc - 0.4, 95.3, xc + 0.4, 96.3, MET3, MET4)
    box(cell, MET4, M3_X - 0.5, 95.0, M3_X + 9.5, 140.5)
    for j in range(21):
        xc = M4_X + 0.8 + 1.6 * j
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, BUFFER_Y + 1.15, xc + 0.4, OUT_BUS[3])
            for k, row in enumerate(m4):
                if k == 0 and row.strips[20] - 0.1 < xc + 0.4 and xc - 0.4 < row.strips[22] + 0.1:
                    continue
                join(cell, s, (row.x0, row.y0 + 1.15, row.x1, row.y1 - 0.1), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, LINE_VSS[3] - 0.5, xc + 0.4, m4[1].y0 + 0.85)
            for row in m4:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 0.85), MET2, MET3)
            via(cell, xc - 0.4, BUFFER_RING[1], xc + 0.4, BUFFER_RING[1] + 0.45, MET1, MET3)
    tap_ring(cell, *BUFFER_RING)

    # RF_OUT: the OUT bus up to met4 and out to the right edge
    via(cell, 150.0, OUT_BUS[1], 158.0, OUT_BUS[3], MET3, MET4)
    nets["RF_OUT"] = strap(cell, MET4, 150.0, OUT_BUS[1], 172.0, OUT_BUS[3])
    return nets


DECAP_AT = [(2.0 + 26.0 * i, 146.0 + 26.0 * j) for j in range(6) for i in range(6)]
CORE = (-4.0, -4.0, 176.0, 305.2)
FRAME = 1.0       # VSS met3 ring on the core's edge


def decoupling(cell):
    """The VDD decoupling of lna_tank: 36 MIMs, VSS below on one met3 sheet, VDD above on
    one met4 sheet that also collects the supply of every block."""
    for x, y in DECAP_AT:
        mim(cell, x, y, 25.0, 25.0)
    box(cell, MET3, 1.8, 145.8, VSS_SPINE[2], CORE[3])
    box(cell, MET3, *VSS_SPINE)
    box(cell, MET4, 2.0, 140.5, 157.0, 301.0)
    box(cell, MET4, CORE[0], 148.0, 2.0, 158.0)
    via(cell, 2.0, 141.0, 51.0, 143.5, MET3, MET4)
    # the bias's VDD up on met5, right of the steering row, to the sheet
    box(cell, MET5, 92.0, 33.5, VDD_RISER[1], 35.1)
    box(cell, MET5, VDD_RISER[0], 33.5, VDD_RISER[1], 143.1)
    via(cell, VDD_RISER[0], 141.5, VDD_RISER[1], 143.1, MET4, MET5)


def input_stage(cell):
    """Cc, RB, Cex and M1 (lna_input), and the replica row of lna_bias beside M1.
    Returns the nets' anchor boxes."""
    nets = {}

    # M1 ROWS
    rows = [Row(cell, M1_X, M1_Y + k * ROW_PITCH, 3.5, 0.15, M1_FINGERS, dummies=1, bridge=k < M1_ROWS - 1)
            for k in range(M1_ROWS)]
    n = len(rows[0].strips)
    for row in rows:
        row.bus([0] + list(range(1, n - 1, 2)) + [n - 1], row.y0 + 0.1, row.y0 + 1.6)
        row.bus(list(range(2, n - 2, 2)), row.y0 + 1.9, row.y1 - 0.1)
    bars = [rows[0].bars["bottom"]] + [row.bars["top"] for row in rows]

    # M1 GATE: bars joined by met2 straps at both ends
    left = strap(cell, MET2, 53.4, bars[0][1], 54.2, bars[-1][3])
    right = strap(cell, MET2, 66.6, bars[0][1], 67.4, bars[-1][3])
    for bar in bars:
        for side in (left, right):
            tap_bar(cell, bar, side[0], side[2])
    nets["G"] = left

    # MET3 STRAPS: X from M1's drains up to the steering row's X band; SRC below
    src_bus = strap(cell, MET3, *SRC_BUS)
    for j, xc in enumerate(STRAP_X):
        if j % 2 == 0:
            s = strap(cell, MET3, xc - 0.4, rows[0].y0 + 1.9, xc + 0.4, X_BAND[1])
            for row in rows:
                join(cell, s, (row.x0, row.y0 + 1.9, row.x1, row.y1 - 0.1), MET2, MET3)
        else:
            s = strap(cell, MET3, xc - 0.4, SRC_BUS[1], xc + 0.4, rows[-1].y0 + 1.6)
            for row in rows:
                join(cell, s, (row.x0, row.y0 + 0.1, row.x1, row.y0 + 1.6), MET2, MET3)
    nets["SRC"] = src_bus
    tap_ring(cell, *COLUMN_RING)

    # DC BLOCK: four MIMs, top plates on G, bottom plates on RFIN
    for cx, cy in ((3.0, 20.0), (26.3, 20.0), (3.0, 43.3), (26.3, 43.3)):
        mim(cell, cx, cy, 22.3, 22.3)
    box(cell, MET3, 2.8, 19.8, 48.8, 65.8)
    box(cell, MET4, 3.0, 20.0, 48.6, 65.6)
    nets["RFIN"] = (0.0, 19.8, 2.8, 65.8)
    box(cell, MET3, *nets["RFIN"])
    # G from the top plates to M1's left strap
    box(cell, MET4, 48.6, 29.0, 54.2, 31.0)
    via(cell, 52.6, 29.0, 54.2, 31.0, MET2, MET4)

    # CEX: gate to source, bottom plate merged with the source bus
    mim(cell, 42.2, 1.0, 9.2, 9.2)
    box(cell, MET4, 44.0, 10.2, 46.0, 20.0)

    # GATE BIAS RESISTOR: VB below, G above
    heads = resistor(cell, 50.2, 21.0, 0.35, 12.0)
    top = heads[1]
    box(cell, MET1, top[0], top[1], top[2], top[3])
    via(cell, 50.1, top[1] + 0.3, 50.65, top[1] + 1.2, MET1, MET2)
    box(cell, MET2, 50.1, top[1] + 0.3, 54.2, top[1] + 1.2)
    bottom = heads[0]
    via(cell, 50.1, bottom[1] + 0.2, 50.65, bottom[1] + 1.4, MET1, MET2)
    nets["VB"] = strap(cell, MET2, 50.1, 12.6, 50.9, bottom[1] + 1.4)
    return nets

# STEERING ROW (M2 and the gain trim): 81 fingers of 3.5 um over M1's column, sources on
# X below, drains above; 40 pairs, each on a shared drain strip, and bit 0's dump finger
# alone on the right end strip (31 dump fingers: one end strip takes one alone), a dummy
# at each end, the left one on X, the right one on VDD
S_X, S_Y = 55.0, 47.5
X_BAND = (S_Y + 0.1, S_Y + 1.5)      # X on met2 and met3 over the sources; M1's straps reach it from below
D_BAND = (S_Y + 2.0, S_Y + 3.4)      # the tank bus on met3 over the drains
VDD_BAR = (S_Y + 4.1, S_Y + 5.4)     # met2 and met3 over the gate bars, for the dump drains
TANK_RISER = (52.5, 54.5)            # met4 from the tank bus to the tank sheet, left of the row:
#                                      the lines, drivers and MIMs stay right of it
VDD_RISER = (98.0, 99.6)             # met5 from the bias's VDD to the sheet, right of the row
VC_RISER = (96.2, 97.0)              # met4 from the bias's VC bypass plate up to the VC line
# PAIRS, left to right: each half places every group's tank and dump units about the
# half's middle, the right half mirrors the left, so every group is centred on the row's
# middle; the odd counts meet there: VC's ninth pair, bit 1's two pairs (tank left, dump
# right) and bit 0's tank finger on the drain strip of VC's nineteenth finger (TG0 VC)
HALF = ["VC", "TG4", "DG4", "TG3", "DG3", "VC", "TG4", "DG4", "TG2", "DG2",
        "DG4", "TG4", "VC", "DG3", "TG3", "DG4", "TG4", "VC"]
PAIRS = HALF + ["VC", "TG1", "DG1", "TG0 VC"] + HALF[::-1]
GATES = [g for pair in PAIRS for g in (pair.split() * 2)[:2]] + ["DG0"]
# GATE LINES: met2 above the VDD bar, VC at the bottom next to its riser
LINES = ["VC", "TG0", "DG0", "TG1", "DG1", "TG2", "DG2", "TG3", "DG3", "TG4", "DG4"]
LINE_Y = {name: S_Y + 5.8 + 0.7 * k for k, name in enumerate(LINES)}
LINE_W = 0.34


def runs(gates):
    # (net, first finger, last finger) of each run of neighbouring fingers on one gate line
    out = []
    for f, net in enumerate(gates):
        if out and out[-1][0] == net:
            out[-1][2] = f
        else:
            out.append([net, f, f])
    return out


def line_stop(cell, x0, y, x1):
    # a via2 landing of width x1 - x0 on the line at y, 0.03 over its edges
    via(cell, x0, y - 0.03, x1, y + LINE_W + 0.03, MET2, MET3)


def steering(cell, nets):
    """M2 of lna_input as the steering row: the tank bus out to the riser, the dump drains
    up to the VDD bar, a gate bar a run of fingers on one line with a met1 riser to it."""
    row = Row(cell, S_X, S_Y, 3.5, 0.15, len(GATES), dummies=1, bars="none")
    n = len(row.strips)
    # X: the source strips (odd) and the left dummy's, met2 and met3 along the row
    row.bus([0] + list(range(1, n - 2, 2)), *X_BAND)
    via(cell, row.x0, X_BAND[0], row.x1, X_BAND[1], MET2, MET3)
    # TANK: the bus over the drains on met3 and met4 (all of M1's current at its left
    # end), to the riser left of the row
    via(cell, TANK_RISER[0], D_BAND[0], row.x1, D_BAND[1], MET3, MET4)
    nets["TANK"] = strap(cell, MET4, TANK_RISER[0], D_BAND[0], TANK_RISER[1], TANK_SHEET[0][1])

    # DRAINS: a met2 segment a drain strip; a via2 up to the tank bus, or a riser to the
    # VDD bar for a dump pair and for the right end's strips (bit 0's dump finger, dummy)
    drains = [([2 * p + 2], pair.startswith("DG")) for p, pair in enumerate(PAIRS)] + [([n - 2, n - 1], True)]
    for strips, dump in drains:
        x0, x1 = row.strips[strips[0]] - 0.2, row.strips[strips[-1]] + 0.2
        row.bus(strips, *D_BAND, x0=x0, x1=x1)
        xc = row.strips[strips[0]]
        if dump:
            box(cell, MET2, xc - 0.15, D_BAND[0], xc + 0.15, VDD_BAR[1])
        else:
            via(cell, x0, D_BAND[0], x1, D_BAND[1], MET2, MET3)
    via(cell, row.x0, VDD_BAR[0], VDD_RISER[0] - 0.4, VDD_BAR[1], MET2, MET3)
    for layer in (MET2, MET3):
        box(cell, layer, VDD_RISER[0] - 0.4, VDD_BAR[0], VDD_RISER[0], VDD_BAR[1])
    via(cell, VDD_RISER[0], VDD_BAR[0] - 0.2, VDD_RISER[1], VDD_BAR[1], MET2, MET5)

    # GATES: the fingers' poly up to the bars on one NPC band; a bar a run (0.33 for a
    # finger alone, 0.24 from its neighbours' bars), a met1 riser from its middle, under
    # the VDD bar and the lower lines, to its own line
    y1 = row.y1
    for g in row.real:
        box(cell, POLY, g, y1, g + 0.15, y1 + 0.2)
    box(cell, NPC, row.real[0] - 0.2, y1 + 0.14, row.real[-1] + 0.35, y1 + 0.51)
    for net, f0, f1 in runs(GATES):
        x0, x1 = row.real[f0], row.real[f1] + 0.15
        if f0 == f1:
            x0, x1 = x0 - 0.09, x1 + 0.09
        gate_bar(cell, x0, x1, y1 + 0.16)
        xc = snap((x0 + x1) / 2)
        ly = LINE_Y[net]
        box(cell, MET1, xc - 0.13, y1 + 0.21, xc + 0.13, ly + LINE_W)
        via(cell, xc - 0.16, ly, xc + 0.16, ly + LINE_W, MET1, MET2)

    # LINES: from the row's left end to the last riser, the VC riser or their MIM's tab
    ends = {net: tx + 0.7 for net, x, y, side, tx in LINE_MIMS}
    for net, y in LINE_Y.items():
        box(cell, MET2, row.x0 + 0.3, y, max(ends.get(net, 0.0), VC_RISER[1], row.x1 + 0.2), y + LINE_W)
    # VC: from the bias's bypass plate (met4) up to its line
    box(cell, MET4, VC_RISER[0], CB1_AT[1] + 35.5, VC_RISER[1], LINE_Y["VC"] + LINE_W)
    via(cell, VC_RISER[0], LINE_Y["VC"] - 0.03, VC_RISER[1], LINE_Y["VC"] + LINE_W + 0.03, MET2, MET4)
    # VSS: a tap along the row's lower side, on from M1's ring
    tap_strip(cell, COLUMN_RING[2], COLUMN_RING[3] - 0.45, row.x1 + 1.5, COLUMN_RING[3])
    return row


# TRIM DRIVERS between the lines and the MIMs of bit 4 (ip/lnad_drivers.sp): a column
# each, the ten gate drivers in the VC well (pfet on top, its 16 um pull-down hanging
# below it on the same poly line), the five inverters in the VDD well right of them,
# one met2 track a net between the nfets and the pfets
DRV_X, DRV_Y = 56.0, 61.3            # lower left: the VSS tap under the pull-downs
COL = 2.0                            # column pitch in a well
PD = (0.42, 16.0)                    # the pull-downs' W and L
DRIVER_COLS = [(f"T{n}", f"TG{n}") if k == 0 else (f"TB{n}", f"DG{n}") for n in range(5) for k in range(2)]
TRACK_NETS = [f"T{n}" for n in range(5)] + [f"TB{n}" for n in range(5)]
T_X = [101.9 + 0.5 * n for n in range(5)]   # the bits' met2 down to the lower edge, right of the bias


def drivers(cell):
    """lnad_gate_driver and lnad_inv for each bit, their T inputs down to the lower edge
    past the bias, their outputs down to the lines on met3."""
    l = 0.15
    pd_y = DRV_Y + 0.9
    n_top = pd_y + 1.4 + PD[1]               # the pull-downs' drains and the inverters' nfets end here
    track = {net: n_top + 0.55 + 0.7 * k for k, net in enumerate(TRACK_NETS)}
    p_y = track[TRACK_NETS[-1]] + 0.85
    rail = p_y + 2.35
    cols = [DRV_X + 0.7 + COL * j for j in range(len(DRIVER_COLS))]
    vc_well = (cols[0] - 0.4, cols[-1] + 1.95)
    invs = [vc_well[1] + 1.8 + COL * n for n in range(5)]
    vdd_well = (invs[0] - 0.4, invs[-1] + 1.95)
    x_end = vdd_well[1] + 0.4

    # VSS: the tap under the pull-downs, a tap column beside each of them (17 um tall,
    # and latch-up wants a tap within 15 um) and one under the inverters, out to the VSS
    # sheet right of the drivers
    tap_strip(cell, DRV_X, DRV_Y, x_end, DRV_Y + 0.45)
    for c in cols:
        tap_strip(cell, c + 1.8, DRV_Y + 0.45, c + 2.25, n_top)
    tap_strip(cell, x_end - 0.45, DRV_Y + 0.45, x_end, n_top - 1.35)
    tap_strip(cell, invs[0] - 0.3, n_top - 1.35, x_end, n_top - 0.9)
    box(cell, MET1, x_end, DRV_Y, T_X[0] - 0.2, DRV_Y + 0.45)
    via(cell, T_X[0] - 0.9, DRV_Y, T_X[0] - 0.2, DRV_Y + 0.45, MET1, MET3)
    box(cell, MET3, T_X[0] - 0.9, DRV_Y, T_X[0] - 0.1, LINE_VSS[1] + 0.2)

    # WELLS: VC over the drivers, VDD over the inverters, each with its tap rail on top
    for (x0, x1) in (vc_well, vdd_well):
        box(cell, NWELL, x0, p_y - 0.6, x1, rail + 0.75)
        tap_strip(cell, x0 + 0.2, rail, x1 - 0.2, rail + 0.45, kind="n")
    # VC from its line on met3 left of the drivers; VDD from the met5 riser
    box(cell, MET1, LINE_X0, rail, vc_well[0] + 0.2, rail + 0.45)
    via(cell, LINE_X0, rail, LINE_X0 + 0.4, rail + 0.45, MET1, MET3)
    box(cell, MET3, LINE_X0, LINE_Y["VC"] - 0.03, LINE_X0 + 0.4, rail + 0.45)
    line_stop(cell, LINE_X0, LINE_Y["VC"], LINE_X0 + 0.4)
    box(cell, MET1, vdd_well[1] - 0.2, rail, VDD_RISER[1], rail + 0.45)
    via(cell, VDD_RISER[0], rail - 0.6, VDD_RISER[1], rail + 1.0, MET1, MET5)

    # DRIVERS: pfet from VC, pull-down to VSS, both drains on the output's met3 to its line
    for c, (gate, out) in zip(cols, DRIVER_COLS):
        gx = c + SD
        dx = gx + l + 0.14                   # the pull-down's diffusion, right of the poly line
        box(cell, DIFF, dx, pd_y, dx + PD[0], n_top)
        box(cell, NSDM, dx - 0.125, pd_y - 0.125, dx + PD[0] + 0.125, n_top + 0.125)
        box(cell, POLY, gx, pd_y + 0.7, dx + PD[0] + 0.13, pd_y + 0.7 + PD[1])
        box(cell, POLY, gx, pd_y + 0.7, gx + l, p_y + 2.13)
        source, drain = fet(cell, c, p_y, 2.0, l, "p")
        for y0 in (pd_y, n_top - 0.7):
            cuts(cell, LICON, drain - 0.085, y0 + 0.06, drain + 0.085, y0 + 0.64)
            box(cell, LI, drain - 0.085, y0, drain + 0.085, y0 + 0.7)
            cuts(cell, MCON, drain - 0.085, y0 + 0.06, drain + 0.085, y0 + 0.64)
            box(cell, MET1, drain - 0.13, y0, drain + 0.13, y0 + 0.7)
        box(cell, MET1, drain - 0.13, DRV_Y, drain + 0.13, pd_y + 0.7)
        box(cell, MET1, source - 0.13, p_y, source + 0.13, rail + 0.45)
        box(cell, MET1, drain - 0.13, n_top - 0.7, drain + 0.13, p_y + 2.0)
        gate_contact(cell, gx, track[gate])
        via(cell, drain - 0.2, n_top - 0.66, drain + 0.2, n_top - 0.06, MET1, MET3)
        box(cell, MET3, drain - 0.2, LINE_Y[out] - 0.03, drain + 0.2, n_top - 0.06)
        line_stop(cell, drain - 0.2, LINE_Y[out], drain + 0.2)

    # INVERTERS: nfet to VSS, pfet from VDD, drains on the TB track
    for n, c in enumerate(invs):
        gx = c + SD
        box(cell, POLY, gx, n_top - 0.63, gx + l, p_y + 1.13)
        source, drain = fet(cell, c, n_top - 0.5, 0.5, l, "n")
        fet(cell, c, p_y, 1.0, l, "p")
        box(cell, MET1, source - 0.13, n_top - 1.35, source + 0.13, n_top)
        box(cell, MET1, source - 0.13, p_y, source + 0.13, rail + 0.45)
        box(cell, MET1, drain - 0.13, n_top - 0.5, drain + 0.13, p_y + 1.0)
        cuts(cell, VIA1, drain - 0.075, track[f"TB{n}"] - 0.075, drain + 0.075, track[f"TB{n}"] + 0.075)
        gate_contact(cell, gx, track[f"T{n}"])

    # IMPLANTS: one box a device row; the fingers' own, 2 um apart, leave gaps under 0.38
    box(cell, PSDM, cols[0] - 0.125, p_y - 0.125, cols[-1] + 1.675, p_y + 2.125)
    box(cell, PSDM, invs[0] - 0.125, p_y - 0.125, invs[-1] + 1.675, p_y + 1.125)
    box(cell, NSDM, invs[0] - 0.125, n_top - 0.625, invs[-1] + 1.675, n_top + 0.125)

    # TRACKS: TB from its inverter to its driver; T from its driver past its inverter out
    # to its met2 down to the lower edge, the lowest track turning down first
    for n in range(5):
        t, tb = track[f"T{n}"], track[f"TB{n}"]
        box(cell, MET2, cols[2 * n] + 0.575, t - 0.16, T_X[n] + 0.2, t + 0.16)
        box(cell, MET2, cols[2 * n + 1] + 0.575, tb - 0.16, invs[n] + 1.4, tb + 0.16)
        # under the lines on met1, from just above the highest line that runs past here
        y_hi, y_lo = LINE_Y["DG3"] + 0.7, VDD_BAR[0] + 0.5
        box(cell, MET2, T_X[n], y_hi, T_X[n] + 0.2, t + 0.16)
        via(cell, T_X[n] - 0.06, y_hi, T_X[n] + 0.26, y_hi + 0.32, MET1, MET2)
        box(cell, MET1, T_X[n], y_lo, T_X[n] + 0.2, y_hi + 0.32)
        via(cell, T_X[n] - 0.06, y_lo, T_X[n] + 0.26, y_lo + 0.32, MET1, MET2)
        box(cell, MET2, T_X[n], CORE[1], T_X[n] + 0.2, y_lo + 0.32)


# LINE MIMS to VSS (sky130_fd_pr__cap_mim_m3_1): (line, lower left x, y, side, tab x).
# Bit 4's over the drivers, bits 3 and 2 right of the row over the lines, bits 1 and 0
# under them, each on a met4 tab straight to its line; never over X or the tank
LINE_MIMS = [
    ("TG4", 55.1, 92.8, 22.3, 58.5), ("DG4", 78.3, 92.8, 22.3, 85.0),
    ("TG3", 101.6, 62.4, 15.5, 110.0), ("DG3", 118.0, 62.4, 15.5, 126.0),
    ("TG2", 134.4, 62.4, 11.0, 139.0), ("DG2", 146.3, 62.4, 11.0, 151.0),
    ("TG1", 104.8, 44.46, 7.7, 108.0), ("DG1", 113.4, 44.46, 7.7, 117.0),
    ("TG0", 122.0, 44.46, 5.4, 124.4), ("DG0", 128.3, 44.46, 5.4, 130.7),
]
LINE_X0 = S_X + 0.4                  # the VC line's met3 up to the drivers, left of them
LINE_VSS = (101.4, 62.2, VSS_SPINE[0], 80.3)     # VSS sheet of bits 3 and 2, under the buffer


def line_mims(cell):
    """The ten gate lines' bypass MIMs; their VSS plates on sheets joined to the bypass
    plate, the VSS spine and each other."""
    for net, x, y, side, tx in LINE_MIMS:
        mim(cell, x, y, side, side)
        ly = LINE_Y[net]
        if y > ly:
            box(cell, MET4, tx, ly - 0.03, tx + 0.6, y + 0.5)
        else:
            box(cell, MET4, tx, y + side - 0.5, tx + 0.6, ly + LINE_W + 0.03)
        via(cell, tx, ly - 0.03, tx + 0.6, ly + LINE_W + 0.03, MET2, MET4)
    box(cell, MET3, 54.9, 92.6, 100.8, 115.3)                 # bit 4's plates
    box(cell, MET3, 100.6, LINE_VSS[3] - 3.3, 101.8, 93.0)    # down to the sheet of bits 3 and 2
    box(cell, MET3, *LINE_VSS)
    box(cell, MET3, 104.6, BYPASS_PLATE[3] - 0.3, 133.9, 52.36)  # bits 1 and 0, on the bypass plate


def core():
    cell = layout.create_cell("lna_core")
    nets = {}
    for block in (input_stage, bias, tank, buffer):
        for name, anchor in block(cell).items():
            nets.setdefault(name, anchor)
    steering(cell, nets)
    drivers(cell)
    line_mims(cell)
    decoupling(cell)

    # FRAME: a VSS met3 ring round the core. Magic's DRC crashed now and then on a
    # met3 edge near a MIM that faced the plane's outer space tile; the ring closes it.
    x0, y0, x1, y1 = CORE
    for b in ((x0, y0, x1, y0 + FRAME), (x0, y1 - FRAME, x1, y1), (x0, y0, x0 + FRAME, y1), (x1 - FRAME, y0, x1, y1)):
        box(cell, MET3, *b)
    box(cell, MET3, BYPASS_PLATE[0], y0, BYPASS_PLATE[2], BYPASS_PLATE[1])

    # PINS on the core's edges: met4 or met2 across the ring, VSS on the ring
    via(cell, 0.2, 21.0, 2.4, 64.6, MET3, MET4)
    box(cell, MET4, x0, 21.0, 2.4, 64.6)
    box(cell, MET3, 55.0, 0.0, 66.0, SRC_BUS[1])
    via(cell, 55.0, 0.5, 66.0, 8.0, MET3, MET4)
    box(cell, MET4, 55.0, y0, 66.0, 8.0)
    via(cell, 82.5, 0.4, 83.3, 1.6, MET3, MET4)
    box(cell, MET4, 82.5, y0, 83.3, 1.6)
    box(cell, MET4, 150.0, OUT_BUS[1], x1, OUT_BUS[3])
    for line in (B0_LINE, B1_LINE):
        box(cell, MET2, line[2], line[1], x1, line[3])
    pins = {
        "RFIN": (MET4, (x0, 21.0, x0 + 2.0, 64.6)),
        "SRC": (MET4, (55.0, y0, 66.0, y0 + 2.0)),
        "TANK": (MET4, (x0, 117.0, x0 + 2.0, 126.0)),
        "RF_OUT": (MET4, (x1 - 2.0, OUT_BUS[1], x1, OUT_BUS[3])),
        "IREF": (MET4, (82.5, y0, 83.3, y0 + 2.0)),
        "B0": (MET2, (x1 - 2.0, B0_LINE[1], x1, B0_LINE[3])),
        "B1": (MET2, (x1 - 2.0, B1_LINE[1], x1, B1_LINE[3])),
        "VDD": (MET4, (x0, 148.0, x0 + 2.0, 158.0)),
        "VSS": (MET3, (BYPASS_PLATE[0], y0, BYPASS_PLATE[2], y0 + FRAME)),
    }
    # the trim bits on the lower edge with IREF, on their met2 past the bias
    for n, x in enumerate(T_X):
        pins[f"T{n}"] = (MET2, (x, y0, x + 0.2, y0 + 2.0))
    for name, (layer, b) in pins.items():
        label(cell, layer, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, *b)
    return cell


if __name__ == "__main__":
    core()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")

