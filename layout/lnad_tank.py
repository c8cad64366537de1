import klayout.db as db

from draw import (MET1, MET2, MET3, MET4, MET5, NWELL, Row, box, layout, mim, resistor,
                  tap_bar, tap_strip, via)

# lnad_tank without its VDD decoupling, on the core's axis. Local frame: axis at x = 0,
# bottom at y = 0. The left half holds everything on TANKP (RL, XCF0, the bank MIMs on
# N0P and N1P, their plate pairs) and is reflected for TANKN; the switch rows, the
# crossing of the fixed MIMs' bottom plates and the VDD and VSS spines are drawn once
# on the axis.

# FLOORPLAN (um; left half, lower left corners unless said)
MIM_Y = (26.4, 45.7)                 # capm bottoms of the lower and upper MIM rows
OUTER_X, INNER_X = -48.0, -28.7      # bank MIM columns, 17.3 um capm
CF_X = -28.4                         # XCF0, 17.0 um, inner edge with the bank's
CAPM_INNER = -11.4                   # inner capm edge; unrelated met3 stays 1.34 inside it
RL_X, RL_Y = [-48.0 + 7.0 * i for i in range(4)], 64.5
N1_ROUTE = (-48.2, 23.0, -8.6, 24.8)     # outer plate to the bit 1 rows, under the MIMs
N1_COLLECT = (-10.0, 10.1, -8.6, 24.8)   # down the side of the bit 1 rows
B1_STRAP, B0_STRAP = (-7.0, -6.2), (-8.2, -7.4)
SW1_Y, SW0_Y = (10.0, 17.0), (28.0, 35.0)    # switch rows: bit 1 (24 fingers), bit 0 (12)
TAP_Y = (8.6, 15.78, 24.5, 41.0)            # substrate taps between the rows, 0.45 high
SPINE = (-0.8, 0.8)                          # VSS on met4, VDD on met5
PAIR_X = (-15.0, -21.0)                      # plate pairs of bit 0 and bit 1
PD_Y, PU_Y = 3.0, 7.0
WELL = (-25.4, 5.0, -10.6, 11.4)
VSS_BAR = (-50.0, 0.0, 50.0, 1.2)
VDD_LINE = (6.0, 7.6)                        # met5 from the pull-ups' ring to the spine
TANK_STUB = (-52.0, 40.0, -48.0, 50.0)
TAB_Y = ((49.0, 54.5), (56.0, 61.5))         # XCF0's bottom plate to TANKN, XCF1's to TANKP


def half(cell):
    """The left half: TANKP's load, its MIMs and the plate pairs of N0P and N1P."""
    # MIMS: top plates on the TANKP sheet; N1P's two share one bottom plate
    for y in MIM_Y:
        mim(cell, OUTER_X, y, 17.3, 17.3)
    mim(cell, INNER_X, MIM_Y[0], 17.3, 17.3)
    mim(cell, CF_X, MIM_Y[1], 17.0, 17.0)
    box(cell, MET3, OUTER_X - 0.2, N1_ROUTE[1], OUTER_X + 17.5, MIM_Y[1] + 17.5)
    box(cell, MET3, *N1_ROUTE)
    box(cell, MET3, *N1_COLLECT)
    box(cell, MET4, OUTER_X, MIM_Y[0], CAPM_INNER, MIM_Y[1] + 17.3)
    box(cell, MET4, CAPM_INNER, MIM_Y[1], -8.2, MIM_Y[1] + 17.0)
    box(cell, MET4, *TANK_STUB)

    # LOAD: TANKP below on the sheet, VDD above on met5
    for x in RL_X:
        low, high = resistor(cell, x, RL_Y, 5.73, 5.0)
        via(cell, *low, MET1, MET4)
        via(cell, *high, MET1, MET5)
    box(cell, MET4, OUTER_X, MIM_Y[1] + 17.3, RL_X[-1] + 5.73, RL_Y + 2.13)
    box(cell, MET5, -50.0, RL_Y + 7.03, 0.0, RL_Y + 9.13)

    # GATE STRAPS of the switch rows, down to the lower edge
    box(cell, MET2, B1_STRAP[0], 0.0, B1_STRAP[1], SW1_Y[1] + 5.49)
    box(cell, MET2, B0_STRAP[0], 0.0, B0_STRAP[1], SW0_Y[1] + 5.49)

    # PLATE PAIRS: pull-down on a substrate tap, pull-up in an n-well, gates joined
    tap_strip(cell, -22.6, 1.6, -11.4, 2.05)
    via(cell, -17.6, 0.3, -16.6, 2.05, MET1, MET3)
    box(cell, NWELL, *WELL)
    x0, y0, x1, y1 = WELL[0] + 0.4, WELL[1] + 0.4, WELL[2] - 0.4, WELL[3] - 0.4
    tap_strip(cell, x0, y0, x1, y0 + 0.45, kind="n")
    tap_strip(cell, x0, y1 - 0.45, x1, y1, kind="n")
    tap_strip(cell, x0, y0 + 0.45, x0 + 1.6, y1 - 0.45, kind="n")
    tap_strip(cell, x1 - 0.45, y0 + 0.45, x1, y1 - 0.45, kind="n")
    via(cell, x0, VDD_LINE[0], x0 + 1.6, VDD_LINE[1], MET1, MET5)
    box(cell, MET5, x0, VDD_LINE[0], SPINE[1], VDD_LINE[1])
    for xb in PAIR_X:
        down = Row(cell, xb, PD_Y, 0.42, 1.0, 1, bars="top")
        up = Row(cell, xb, PU_Y, 0.42, 1.0, 1, kind="p", bars="top")
        for row in (down, up):
            tap_bar(cell, row.bars["top"], xb + 2.2, xb + 3.0)
            box(cell, MET1, xb - 1.4, row.y0, row.strips[0] + 0.13, row.y1)
            via(cell, xb - 1.4, row.y0, xb - 0.6, row.y1, MET1, MET2)
        box(cell, MET1, down.strips[1] - 0.13, 1.6, down.strips[1] + 0.13, down.y1)
        box(cell, MET1, up.strips[1] - 0.13, y0, up.strips[1] + 0.13, up.y1)
        box(cell, MET2, xb + 2.2, down.bars["top"][1] - 0.01, xb + 3.0, up.bars["top"][3] + 0.01)
    # N0P from its plate, N1P from its route, down to the drains
    xb = PAIR_X[0]
    box(cell, MET2, xb - 1.4, PD_Y, xb - 0.6, 26.0)
    via(cell, xb - 1.4, 25.2, xb - 0.6, 26.0, MET2, MET3)
    box(cell, MET3, xb - 1.4, 25.2, xb - 0.6, MIM_Y[0])
    xb = PAIR_X[1]
    box(cell, MET2, xb - 1.4, PD_Y, xb - 0.6, N1_ROUTE[3])
    via(cell, xb - 1.4, N1_ROUTE[1] + 0.2, xb - 0.6, N1_ROUTE[3] - 0.2, MET2, MET3)
    # B0 on met2 to the bit 0 pair; B1 on met1 under the B0 strap to the bit 1 pair
    box(cell, MET2, PAIR_X[0] + 2.2, 4.3, B0_STRAP[1], 4.7)
    box(cell, MET1, PAIR_X[1] + 2.2, 4.3, B1_STRAP[1], 4.6)
    for x in (PAIR_X[1] + 2.2, B1_STRAP[0]):
        via(cell, x, 4.25, x + 0.8, 4.65, MET1, MET2)


def axis(cell):
    """Drawn once: the switch rows, their taps, the fixed MIMs' crossing and the spines.
    Row A of each bit has N*P on its even strips, row B on its odd ones, so each plate
    sees the same diffusion and the same bands."""
    for (ya, yb), nf, bstrap, plate_x in ((SW1_Y, 24, B1_STRAP, N1_COLLECT[0]),
                                          (SW0_Y, 12, B0_STRAP, CAPM_INNER)):
        width = 0.6 + nf * 0.15 + (nf - 1) * 0.33
        for k, y in enumerate((ya, yb)):
            row = Row(cell, -width / 2, y, 5.0, 0.15, nf)
            even = list(range(0, nf + 1, 2))
            odd = list(range(1, nf + 1, 2))
            low, high = (y + 0.1, y + 2.3), (y + 2.6, y + 4.9)
            row.bus(even, *low)
            row.bus(odd, *high)
            p, n = (low, high) if k == 0 else (high, low)
            via(cell, row.x0, p[0], row.x1, p[1], MET2, MET3)
            via(cell, row.x0, n[0], row.x1, n[1], MET2, MET3)
            box(cell, MET3, plate_x, p[0], row.x1, p[1])
            box(cell, MET3, row.x0, n[0], -plate_x, n[1])
            for bar in row.bars.values():
                tap_bar(cell, bar, bstrap[0], bstrap[1])
                tap_bar(cell, bar, -bstrap[1], -bstrap[0])

    # SUBSTRATE TAPS of the rows, on the VSS spine
    for y in TAP_Y:
        w = 5.9 if y < SW0_Y[0] else 3.0
        tap_strip(cell, -w, y, w, y + 0.45)
        via(cell, SPINE[0], y, SPINE[1], y + 0.45, MET1, MET4)
    box(cell, MET4, SPINE[0], 0.0, SPINE[1], TAP_Y[-1] + 0.45)
    via(cell, SPINE[0], VSS_BAR[1], SPINE[1], VSS_BAR[3], MET3, MET4)
    box(cell, MET3, *VSS_BAR)
    box(cell, MET5, SPINE[0], VDD_LINE[0], SPINE[1], RL_Y + 9.13)

    # FIXED MIMS: each bottom plate crosses to the other side's sheet, at two heights
    for (y0, y1), s in zip(TAB_Y, (1, -1)):
        box(cell, MET3, s * (CAPM_INNER - 0.2), y0, s * 9.9, y1)
        via(cell, min(s * 9.9, s * 8.2), y0, max(s * 9.9, s * 8.2), y1, MET3, MET4)


def tank():
    """Draws lnad_tank_cell; returns it and the nets' anchors, net -> (layer, box)."""
    cell = layout.create_cell("lnad_tank_cell")
    left = layout.create_cell("lnad_tank_half")
    half(left)
    for trans in (db.Trans.R0, db.Trans.M90):
        cell.insert(db.CellInstArray(left.cell_index(), db.Trans(trans)))
    cell.flatten(True)
    axis(cell)
    anchors = {
        "TANKP": (MET4, TANK_STUB),
        "TANKN": (MET4, (-TANK_STUB[2], TANK_STUB[1], -TANK_STUB[0], TANK_STUB[3])),
        "B0": (MET2, (B0_STRAP[0], 0.0, B0_STRAP[1], 1.0)),
        "B1": (MET2, (B1_STRAP[0], 0.0, B1_STRAP[1], 1.0)),
        "VDD": (MET5, (-50.0, RL_Y + 7.03, 50.0, RL_Y + 9.13)),
        "VSS": (MET3, VSS_BAR),
    }
    return cell, anchors
