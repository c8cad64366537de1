import klayout.db as db

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
CAPM = (89, 44)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# CUTS: size and spacing
CUT = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
    VIA4: (0.80, 0.80),
}
STACK = [LI, MET1, MET2, MET3, MET4, MET5]
VIA_BETWEEN = {(LI, MET1): MCON, (MET1, MET2): VIA1, (MET2, MET3): VIA2, (MET3, MET4): VIA3, (MET4, MET5): VIA4}
# metal enclosure of the cut below and above it, all round
ENCLOSE = {MCON: (0.0, 0.06), VIA1: (0.085, 0.085), VIA2: (0.085, 0.065), VIA3: (0.09, 0.065), VIA4: (0.19, 0.31)}

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def cuts(cell, layer, x0, y0, x1, y1):
    # an array of cuts centred in the box, as many as fit
    size, space = CUT[layer]
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for a cut of {layer} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx = snap(sx + i * (size + space))
            cy = snap(sy + j * (size + space))
            box(cell, layer, cx, cy, cx + size, cy + size)


def snap(value):
    return round(value * 200) / 200


def via(cell, x0, y0, x1, y1, bottom, top):
    # metal on every level from bottom to top over the box, with the cuts between
    low = STACK.index(bottom)
    high = STACK.index(top)
    for level in range(low, high + 1):
        box(cell, STACK[level], x0, y0, x1, y1)
    for level in range(low, high):
        cut = VIA_BETWEEN[(STACK[level], STACK[level + 1])]
        margin = max(ENCLOSE[cut])
        cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def label(cell, layer, text, x, y, x0=None, y0=None, x1=None, y1=None):
    # a port: the pin shape and its text on the same metal
    if x0 is not None:
        box(cell, PIN[layer], x0, y0, x1, y1)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# MOS FINGER ROW
class Row:
    """Fingers sharing one diffusion: strips 0..n between and beside the gates.

    Real fingers are joined by gate bars 0.16 past the diffusion (bottom, top or both).
    Dummy fingers at each end are tied to the strip beside them through a poly head;
    in a stack of rows (bridge) each dummy reaches the head of the row above. A row
    that reaches down joins the top bar of the row below without a bar of its own.
    """

    def __init__(self, cell, x, y, w, l, nf, kind="n", bars="both", dummies=0, strip=0.33, bridge=False, reach=False):
        self.cell = cell
        self.w, self.l, self.nf, self.kind = w, l, nf, kind
        end = 0.30
        pitch = l + strip
        total = nf + 2 * dummies
        self.x0, self.y0, self.y1 = x, y, y + w
        self.x1 = x + 2 * end + total * l + (total - 1) * strip
        box(cell, DIFF, self.x0, self.y0, self.x1, self.y1)
        box(cell, NSDM if kind == "n" else PSDM, self.x0 - 0.125, y - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        self.gates = [x + end + i * pitch for i in range(total)]
        self.strips = []
        for i in range(total + 1):
            if i == 0:
                cx0 = x + 0.06
            elif i == total:
                cx0 = self.x1 - 0.23
            else:
                cx0 = self.gates[i - 1] + l + (strip - 0.17) / 2
            cx0 = snap(cx0)
            self.strips.append(cx0 + 0.085)
            cuts(cell, LICON, cx0, y + 0.06, cx0 + 0.17, self.y1 - 0.06)
            box(cell, LI, cx0, y - 0.02, cx0 + 0.17, self.y1 + 0.02)
            cuts(cell, MCON, cx0, y + 0.09, cx0 + 0.17, self.y1 - 0.09)
            box(cell, MET1, cx0 + 0.085 - 0.13, y, cx0 + 0.085 + 0.13, self.y1)
        self.real = self.gates[dummies:total - dummies]
        self.dummy = self.gates[:dummies] + self.gates[total - dummies:]
        bottom = bars in ("both", "bottom")
        top = bars in ("both", "top")
        self.bars = {}
        for gx in self.real:
            box(cell, POLY, gx, y - (0.49 if bottom or reach else 0.13), gx + l, self.y1 + (0.49 if top else 0.13))
        if bottom:
            self.bars["bottom"] = gate_bar(cell, self.real[0], self.real[-1] + l, y - 0.49)
        if top:
            self.bars["top"] = gate_bar(cell, self.real[0], self.real[-1] + l, self.y1 + 0.16)
        # dummies: the gate and the outer strip on a poly head below the diffusion; the
        # inner strip is the row's own, so the dummy sits on one net
        for k, gx in enumerate(self.dummy):
            box(cell, POLY, gx, y - 0.49, gx + l, self.y1 + (0.16 if bridge else 0.13))
            hx = gx + l / 2
            box(cell, POLY, hx - 0.165, y - 0.49, hx + 0.165, y - 0.16)
            box(cell, LICON, hx - 0.085, y - 0.41, hx + 0.085, y - 0.24)
            near = self.real[0] if k < dummies else self.real[-1] + l
            box(cell, NPC, min(hx - 0.185, near), y - 0.51, max(hx + 0.185, near), y - 0.14)
            outer = self.strips[0] if k < dummies else self.strips[-1]
            if outer < hx:
                box(cell, LI, outer - 0.085, y - 0.41, hx + 0.165, y - 0.24)
            else:
                box(cell, LI, hx - 0.165, y - 0.41, outer + 0.085, y - 0.24)
            box(cell, LI, outer - 0.085, y - 0.41, outer + 0.085, y)

    def bus(self, indices, y0, y1, x0=None, x1=None):
        # a met2 bus over the diffusion, with via1 on the chosen strips
        box(self.cell, MET2, self.x0 if x0 is None else x0, y0, self.x1 if x1 is None else x1, y1)
        for i in indices:
            sx = self.strips[i]
            cuts(self.cell, VIA1, sx - 0.075, y0 + 0.085, sx + 0.075, y1 - 0.085)


SD = 0.7    # a single finger's source and drain regions: room for a gate contact between their straps


def fet(cell, x, y, w, l, kind):
    # one finger, its source strip left and drain strip right; returns their x centres
    box(cell, DIFF, x, y, x + 2 * SD + l, y + w)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x + 2 * SD + l + 0.125, y + w + 0.125)
    centres = (x + SD / 2 - 0.05, x + SD + l + SD / 2 + 0.05)
    for cx in centres:
        cuts(cell, LICON, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        box(cell, LI, cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        cuts(cell, MCON, cx - 0.085, y + 0.09 if w > 0.6 else y + 0.06, cx + 0.085, y + w - (0.09 if w > 0.6 else 0.06))
        box(cell, MET1, cx - 0.13, y, cx + 0.13, y + w)
    return centres


def gate_contact(cell, gx, y):
    # a single finger's poly line (0.15 at gx) contacted on a met2 track at y
    xc = gx + 0.075
    box(cell, POLY, xc - 0.165, y - 0.165, xc + 0.165, y + 0.165)
    box(cell, NPC, xc - 0.185, y - 0.185, xc + 0.185, y + 0.185)
    box(cell, LICON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    box(cell, LI, xc - 0.165, y - 0.165, xc + 0.165, y + 0.165)
    box(cell, MCON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    box(cell, MET1, xc - 0.13, y - 0.2, xc + 0.13, y + 0.2)
    cuts(cell, VIA1, xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)


def gate_bar(cell, x0, x1, y):
    # a poly bar of 0.33 contacted along its length, with li and met1 over it
    box(cell, POLY, x0, y, x1, y + 0.33)
    cuts(cell, LICON, x0 + 0.08, y + 0.08, x1 - 0.08, y + 0.25)
    box(cell, NPC, x0 - 0.02, y - 0.02, x1 + 0.02, y + 0.35)
    box(cell, LI, x0, y + 0.08, x1, y + 0.25)
    cuts(cell, MCON, x0 + 0.06, y + 0.08, x1 - 0.06, y + 0.25)
    box(cell, MET1, x0, y + 0.05, x1, y + 0.28)
    return (x0, y, x1, y + 0.33)


def tap_bar(cell, bar, x0, x1):
    # the gate bar's met1 out to a met2 strap over x0..x1, with a via1 pad there
    yc = (bar[1] + bar[3]) / 2
    box(cell, MET1, min(x0, bar[0]), yc - 0.115, max(x1, bar[2]), yc + 0.115)
    box(cell, MET1, x0, yc - 0.175, x1, yc + 0.175)
    via(cell, x0, yc - 0.175, x1, yc + 0.175, MET1, MET2)
    return yc


def tap_strip(cell, x0, y0, x1, y1, kind="p"):
    # a contacted substrate (p) or well (n) tap, li and met1 over it
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0, y0, x1, y1)
    box(cell, MET1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        m = (y1 - y0 - 0.17) / 2
        cuts(cell, LICON, x0 + 0.12, y0 + m, x1 - 0.12, y1 - m)
        cuts(cell, MCON, x0 + 0.12, y0 + m, x1 - 0.12, y1 - m)
    else:
        m = (x1 - x0 - 0.17) / 2
        cuts(cell, LICON, x0 + m, y0 + 0.12, x1 - m, y1 - 0.12)
        cuts(cell, MCON, x0 + m, y0 + 0.12, x1 - m, y1 - 0.12)


def tap_ring(cell, x0, y0, x1, y1, kind="p", width=0.45):
    # tap ring inside the box
    tap_strip(cell, x0, y0, x1, y0 + width, kind)
    tap_strip(cell, x0, y1 - width, x1, y1, kind)
    tap_strip(cell, x0, y0 + width, x0 + width, y1 - width, kind)
    tap_strip(cell, x1 - width, y0 + width, x1, y1 - width, kind)


def tie(cell, row, indices):
    # a substrate tap under a row with no bottom bar, the chosen strips' met1 down to it
    tap_strip(cell, row.x0, row.y0 - 1.1, row.x1, row.y0 - 0.65)
    for i in indices:
        x = row.strips[i]
        box(cell, MET1, x - 0.13, row.y0 - 0.9, x + 0.13, row.y0 + 0.5)


def mim(cell, x, y, w, l, pitch=1.0):
    """cap_mim_m3_1 of w x l with its lower left capm corner at (x, y).

    The bottom plate is met3, 0.2 past the capm; the top plate is met4 over the capm
    with a grid of via3. Returns the capm box.
    """
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, MET3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    box(cell, MET4, x, y, x + w, y + l)
    n_x = int((w - 0.4 - 0.2) / pitch) + 1
    n_y = int((l - 0.4 - 0.2) / pitch) + 1
    sx = x + (w - (n_x - 1) * pitch - 0.2) / 2
    sy = y + (l - (n_y - 1) * pitch - 0.2) / 2
    for i in range(n_x):
        for j in range(n_y):
            vx, vy = snap(sx + i * pitch), snap(sy + j * pitch)
            box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    return (x, y, x + w, y + l)


def resistor(cell, x, y, w, l, kind="high"):
    """res_high_po (or res_generic_po) running up from (x, y): heads of 2.08 um
    with licon slots, body of length l between them. Returns the two heads' met1
    boxes (bottom, top)."""
    head = 2.08
    y_body = y + head
    y_end = y_body + l + head
    box(cell, POLY, x, y, x + w, y_end)
    box(cell, POLYRES, x, y_body, x + w, y_body + l)
    if kind == "high":
        half = max(w + 0.4, 1.27) / 2
        box(cell, RPM, x + w / 2 - half, y - 0.2, x + w / 2 + half, y_end + 0.2)
        box(cell, PSDM, x + w / 2 - half, y - 0.2, x + w / 2 + half, y_end + 0.2)
        box(cell, NPC, x - 0.095, y - 0.095, x + w + 0.095, y_end + 0.095)
    heads = []
    for (h0, h1) in ((y, y_body), (y_body + l, y_end)):
        s0 = h0 + 0.08 if h0 == y else h0
        s1 = h1 if h0 == y else h1 - 0.08
        if kind == "high":
            # slots of 0.19 x 2.0 ending on the body's edge
            n = max(1, int((w - 0.16 - 0.19) / 0.71) + 1)
            start = x + (w - (n - 1) * 0.71 - 0.19) / 2
            for i in range(n):
                sx = snap(start + i * 0.71)
                box(cell, LICON, sx, s0, sx + 0.19, s1)
        else:
            box(cell, NPC, x - 0.1, h0 + 0.0 if h0 == y else h0 + 0.1, x + w + 0.1, h1 - 0.1 if h0 == y else h1)
            cuts(cell, LICON, x + 0.08, s0 + (0.0 if h0 == y else 0.2), x + w - 0.08, s1 - (0.2 if h0 == y else 0.0))
        li0, li1 = (y, y_body + 0.08) if h0 == y else (y_body + l - 0.08, y_end)
        box(cell, LI, x, li0, x + w, li1)
        cuts(cell, MCON, x + 0.06, li0 + 0.1, x + w - 0.06, li1 - 0.1)
        box(cell, MET1, x, li0 + 0.03, x + w, li1 - 0.03)
        heads.append((x, li0 + 0.03, x + w, li1 - 0.03))
    return heads


def strap(cell, layer, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def join(cell, a, b, bottom, top):
    # cuts from the metal of a to the metal of b where the two boxes overlap
    x0, y0 = max(a[0], b[0]), max(a[1], b[1])
    x1, y1 = min(a[2], b[2]), min(a[3], b[3])
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{a} and {b} do not overlap")
    via(cell, x0, y0, x1, y1, bottom, top)
