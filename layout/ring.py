"""SECAL ring (cells/ring.spice) drawn with klayout.db on SKY130's GDS layers.

Floorplan (x to the right, y up; um):
  core, y 0..14.8: VDD n-tap rail, PMOS row (diff top at 5.2, gate bars toward the channel),
      channel of eight met2 tracks at a 0.48 um pitch (the eight stage nodes in the order of their
      phases; RUN, runb, b1, b2 and CK reuse tracks where no node runs), NMOS row (diff bottom at
      9.89), VSS p-tap rail. Stage k sits at X0 + k*S: its true half (p_k) on the left, its
      complement half (n_k) mirrored on the right; every inverter's PMOS and NMOS drains share one
      vertical met1 line, every gate pair one vertical met1 line. RUN inverter and XMRP (own
      n-wells) left of stage 0, XMRN in stage 0's middle; B1 and D1 in stage 3's middle, B2 and
      B3 right of it, so that no ring node leaves the span of the stages it joins.
  columns, y >= 15.5: above each stage, p_k's plates (left), the gate strip (middle) and n_k's
      plates (right). A band unit is 2 x 4 MIM sub-units (the cell mim_unit) on one met3 bottom
      plate (cb); a vernier sub-unit is one mim_unit on a plate of its own. Every top plate is VSS:
      met4 over the plates, down to the VSS rail under each column.
      The strip holds one row per plate row: two vernier rows at the bottom, then the band units.
      A row has its NMOS below its PMOS, each node's transmission gate (a band unit's in two
      fingers round a shared node column, a sub-unit's in one, NMOS low-Vt), each bit's two
      inverters (one diffusion pair) and the taps in the middle, and poly bars (nband under the
      NMOS, pband over the PMOS) across to the gates. VSS and VR run up the middle in met3, VDD
      in met2 between them (down from a met4 run along the left and top edges), the BAND lines
      in met2 beside them.
      Each node leaves its latch drain by a met2 jog under the VSS rail and runs up its strip as
      one met1 line over its gates' node-side columns; p_k and n_k are 5.6 um apart.
      The RUN clamps' drains carry met1 only where they leave for the track (li carries the rest).
  BAND_T*/BAND_V* pins: met2 lines from the strips to the top edge. VDD, VSS, VR, RUN, CK: on the
      core's rails and tracks.

Run: $PYTHON_EXE layout/ring.py [--gds build/layout/ring.gds] [--png docs/img/ring_layout.png]
"""
import argparse
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SKY130 GDS layers (layer, datatype)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), polyres=(66, 13),
         licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20),
         via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
         psdm=(94, 20), npc=(95, 20), urpm=(79, 20), lvtn=(125, 44), boundary=(235, 4))
LABEL = dict(li=(67, 5), m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
PIN = dict(li=(67, 16), m1=(68, 16), m2=(69, 16), m3=(70, 16), m4=(71, 16))

S = 17.8            # stage pitch: 1.3 | p plate 3.82 | strip 7.56 | n plate 3.82 | 1.3
X0 = 12.0           # stage 0 origin; RUN clamp and inverter to its left
MIM, MIM_P = 1.35, 2.19    # MIM sub-unit (capm) and its pitch in a band unit (capm.2a 0.84 apart)
PW, PH = 2 * MIM_P - 0.56, 4 * MIM_P - 0.56   # band-unit plate, 3.82 x 8.2: 2 x 4 sub-units, 0.14 met3 margin
X_BPLATE = 5.12 - PW    # band plate's outer edge, its inner edge at the gate's cb stack
VP = MIM + 0.28     # vernier plate: one sub-unit
# core rows
Y_PTOP = 5.2        # PMOS diff top (all PMOS), gate bars above it
TRACK0, TRACK_P = 5.75, 0.48  # met2 tracks (0.26 wide) in the channel, 0.22 apart
N_TRACK = 8         # the eight stage nodes; the local nets at the ends reuse tracks free there
Y_NBOT = TRACK0 + N_TRACK * TRACK_P + 0.3   # NMOS diff bottom (gate bars below it), above the tracks
DY = Y_NBOT - 11.4  # everything above the NMOS row moves with it
YCOL = 17.0 + DY    # first plate's bottom
# local nets on tracks that no stage node uses at that end
T_RUN, T_RUNB = 1, 2            # left of stage 0 (n1 and p2 begin at stage 1)
T_B1, T_B2, T_CK = 0, 1, 2      # right of stage 3 (p0, n1, p2 end before it)
Y_VDD = (0.0, 0.6)  # VDD met1 rail over the n-tap strip
Y_VR = (0.9, 1.3)   # VR met2 rail over the PMOS sources
Y_VSS = (15.7 + DY, 16.3 + DY)
# columns (x in stage coordinates of the p half; the n half mirrors them about S / 2)
XN = 6.085          # node line over the gates' node-side column
GAP = 0.7           # NMOS row to PMOS row of a strip row (n-well, implants)
V_PITCH = 3.2       # vernier rows: gate bars 0.26 apart
YB0 = YCOL + V_PITCH + 3.2     # first band plate, its gate row's bars 0.26 over the vernier's
UNIT_PITCH = PH + 1.2     # bottom plates >= 1.2 apart (capm.2b)
X_VPLATE = 3.3      # vernier plate's left edge, its met4 pad under the VSS spine
CB_OUT = 0.35       # cb contact of a gate out from its cb column
X_SPINE = 3.6       # met4 (VSS) over both plate sizes
X_VSS, X_VR = 8.68, 9.4         # the strip's VSS and VR (met3)
X_VDD = 9.04        # the strip's VDD (met2, 0.14 wide), between the VSS and VR stacks
X_VDD_UP = X0 - 3.25            # VDD up the left edge (met4), between two wells
X_PAIR_P, X_PAIR_N = 6.9, 10.0   # left edge of a vernier bit's inverter pair, p side and n side
X_PAIR_B = 8.315    # a band bit's pair, centred in the strip, 2.2 um from either node line
V_LEN = 0.15        # vernier gates' length
B_WN, B_WP, B_NF = 2.0, 1.5, 2   # band gates: NMOS and PMOS finger widths, fingers
Y_JOG = 13.6        # node's met2 jog from its latch drain, under the VSS rail
Y_NODE = 15.1       # node's via onto its met1 line, over the VSS rail
Y_SPINE = 14.0      # met4 down to the VSS rail, 1.2 from the first plate
# BAND lines (met2), from the node lines inward; the lines that start highest run outermost
SLOTS_L = (6.7, 7.12, 7.54, 7.96)
SLOTS_R = (11.1, 10.68, 10.26, 9.84)


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Draw:
    def __init__(self, layout, cell):
        self.ly, self.c = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in {**L}.items()}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        (cell or self.c).shapes(self.idx[layer]).insert(db.DBox(g(x1), g(y1), g(x2), g(y2)))

    def label(self, layer, text, x, y):
        self.c.shapes(self.ly.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(g(x), g(y))))

    # --- contacts and vias (centred at x, y) ---
    def via12(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via23(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via34(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def stack(self, x, y, top):
        """met1 up to met2, met3 or met4 at one point."""
        self.via12(x, y)
        if top >= 3:
            self.via23(x, y)
        if top >= 4:
            self.via34(x, y)

    def sd_column(self, xc, y1, y2, m1=None):
        """licon column on diffusion y1..y2, li strap, mcon column and a met1 strap over the diff.
        m1 = (ya, yb): met1 (and mcons) only there, the li strap carrying the rest (for switches,
        whose drain metal beside the source metal would load an off plate)."""
        w = y2 - y1
        n = max(1, int((w - 0.24 + 0.17) / 0.34 + 1e-6))
        span = n * 0.34 - 0.17
        y0 = g(y1 + (w - span) / 2)
        for i in range(n):
            yy = y0 + i * 0.34
            self.box("licon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
        ext = max(0.08, (0.36 - span) / 2)          # li.6: area >= 0.0561 um^2
        lil, lih = y0 - ext, y0 + span + ext
        self.box("li", xc - 0.085, lil, xc + 0.085, lih)
        if m1 is not None:
            ya, yb = max(m1[0], lil), min(m1[1], lih)
            nm = max(1, int((yb - ya - 0.17) / 0.36 + 1e-6) + 1)
            mspan = nm * 0.36 - 0.19
            m0 = g((ya + yb) / 2 - mspan / 2)
            for i in range(nm):
                yy = m0 + i * 0.36
                self.box("mcon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
            self.box("m1", xc - 0.13, min(m0 - 0.06, ya), xc + 0.13, max(m0 + mspan + 0.06, yb))
            return
        nm = max(1, int((lih - lil - 0.17) / 0.36 + 1e-6) + 1)
        mspan = nm * 0.36 - 0.19
        m0 = g((lil + lih) / 2 - mspan / 2)
        for i in range(nm):
            yy = m0 + i * 0.36
            self.box("mcon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
        self.box("m1", xc - 0.13, min(m0 - 0.06, y1 + 0.02), xc + 0.13, max(m0 + mspan + 0.06, y2 - 0.02))

    def poly_contact(self, xc, yc):
        """licon on poly (the poly itself is drawn by the caller), npc, li pad, mcon, met1 pad."""
        self.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.box("li", xc - 0.175, yc - 0.085, xc + 0.175, yc + 0.085)
        self.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box("m1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)

    def mos(self, kind, x0, yb, w, l, nf, bar, pads=None, bars=None, stubs=None):
        """A MOS of nf vertical fingers of width w, diff from x0, bottom yb.
        bar: 'top' or 'bot', the side where all gates join in one poly bar with a contact at pads
        (x of the contact, left or right of the diffusion). bars: per-gate list of (side, pad x)
        for separate gates. stubs: {column index: (ya, yb)}, met1 only there on that column.
        Returns the sd column centres (S D S D ... from the left)."""
        sd = 0.29
        xs, gates, x = [], [], x0
        for i in range(nf + 1):
            xs.append(x + sd / 2)
            x += sd
            if i < nf:
                gates.append((x, x + l))
                x += l
        x1 = x
        yt = yb + w
        self.box("diff", x0, yb, x1, yt)
        imp = "nsdm" if kind == "n" else "psdm"
        self.box(imp, x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)
        for i, xc in enumerate(xs):
            self.sd_column(xc, yb, yt, (stubs or {}).get(i))
        if bars is None:
            bars = [(bar, pads)] * nf
            joined = True
        else:
            joined = False
        for i, (ga, gb) in enumerate(gates):
            side, px = bars[i]
            if side == "top":
                self.box("poly", ga, yb - 0.13, gb, yt + 0.44)
            else:
                self.box("poly", ga, yb - 0.44, gb, yt + 0.13)
        groups = [(bar, pads, gates[0][0], gates[-1][1])] if joined else \
            [(s, p, ga, gb) for (s, p), (ga, gb) in zip(bars, gates)]
        for side, px, ga, gb in groups:
            by = (yt + 0.11, yt + 0.44) if side == "top" else (yb - 0.44, yb - 0.11)
            lo, hi = min(ga, px - 0.165), max(gb, px + 0.165)
            self.box("poly", lo, by[0], hi, by[1])
            self.poly_contact(px, (by[0] + by[1]) / 2)
        return xs, x1


def mim_unit_cell(ly):
    """The one MIM sub-unit of the ring: capm 1.35 x 1.35 (the top plate), 3 x 3 via3, met4 pad.
    The met3 bottom plate belongs to the parent (a band unit's shared plate or a vernier plate)."""
    c = ly.create_cell("ring_mim_unit")
    d = Draw(ly, c)
    d.box("capm", 0, 0, MIM, MIM)
    v0 = (MIM - 1.0) / 2
    for i in range(3):
        for j in range(3):
            x, y = v0 + 0.4 * i, v0 + 0.4 * j
            d.box("via3", x, y, x + 0.2, y + 0.2)
    d.box("m4", v0 - 0.1, v0 - 0.1, MIM - v0 + 0.1, MIM - v0 + 0.1)
    return c


def tap_strip(d, kind, x1, x2, y1):
    """n- or p-tap strip 0.41 tall from y1, contacted every 0.34 um, li and met1 over it."""
    d.box("tap", x1, y1, x2, y1 + 0.41)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + 0.535)
    n = int((x2 - x1 - 0.24 + 0.17) / 0.34)
    x0 = g(x1 + (x2 - x1 - (n * 0.34 - 0.17)) / 2)
    for i in range(n):
        xx = x0 + i * 0.34
        d.box("licon", xx, y1 + 0.12, xx + 0.17, y1 + 0.29)
    d.box("li", x1 + 0.04, y1 + 0.12, x2 - 0.04, y1 + 0.29)
    m = int((x2 - x1 - 0.3 + 0.19) / 0.36)
    x0 = g(x1 + (x2 - x1 - (m * 0.36 - 0.19)) / 2)
    for i in range(m):
        xx = x0 + i * 0.36
        d.box("mcon", xx, y1 + 0.12, xx + 0.17, y1 + 0.29)
    d.box("m1", x0 - 0.06, y1 + 0.09, x0 + m * 0.36 - 0.19 + 0.06, y1 + 0.32)


def track_y(t):
    return TRACK0 + 0.13 + TRACK_P * t


def track(d, t, xa, xb):
    y = track_y(t)
    d.box("m2", min(xa, xb) - 0.16, y - 0.13, max(xa, xb) + 0.16, y + 0.13)


def licon_column(d, xc, y1, y2):
    """licon column on diffusion y1..y2 at xc and its li strap; returns the strap's (bottom, top)."""
    w = y2 - y1
    n = max(1, int((w - 0.24 + 0.17) / 0.34 + 1e-6))
    span = n * 0.34 - 0.17
    y0 = g(y1 + (w - span) / 2)
    for i in range(n):
        yy = y0 + i * 0.34
        d.box("licon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
    ext = max(0.08, (0.36 - span) / 2)
    return y0 - ext, y0 + span + ext


def mcon_column(d, xc, ya, yb):
    """mcons along an li strap ya..yb."""
    nm = max(1, int((yb - ya - 0.17) / 0.36 + 1e-6) + 1)
    mspan = nm * 0.36 - 0.19
    m0 = g((ya + yb) / 2 - mspan / 2)
    for i in range(nm):
        yy = m0 + i * 0.36
        d.box("mcon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
    return m0, m0 + mspan


def tgate(d, M, yA, wn, wp, l, nf, lvt):
    """Transmission gate of one stage node: NMOS (yA..yA+wn) under PMOS (yB..yB+wp), nf fingers
    each (1 or 2) in the same columns. One finger: cb toward the plate, the node column inward at
    XN under the node's met1 line. Two: cb | node | cb, the node column shared by both fingers, so
    it carries half the junction of one finger; the two cb columns meet in li between the rows,
    under the node line. lvt: the NMOS under LVTN. Returns the x of the cb contact (stage
    coordinates)."""
    yB = yA + wn + GAP
    xc = XN - l - 0.29
    cols = [xc] if nf == 1 else [xc, XN + l + 0.29]
    xr = cols[-1] if nf == 2 else XN
    for y, w, imp in ((yA, wn, "nsdm"), (yB, wp, "psdm")):
        d.box("diff", M(xc - 0.145), y, M(xr + 0.145), y + w)
        d.box(imp, M(xc - 0.27), y - 0.125, M(xr + 0.27), y + w + 0.125)
        lo, hi = licon_column(d, M(XN), y, y + w)
        d.box("li", M(XN) - 0.085, lo, M(XN) + 0.085, hi)
        ma, mb = mcon_column(d, M(XN), lo, hi)
        d.box("m1", M(XN) - 0.115, min(lo, ma - 0.06), M(XN) + 0.115, max(hi, mb + 0.06))
    # cb: an li strap over each cb column's two devices
    for x in cols:
        lo, _ = licon_column(d, M(x), yA, yA + wn)
        _, hi = licon_column(d, M(x), yB, yB + wp)
        d.box("li", M(x) - 0.085, lo, M(x) + 0.085, hi)
    # its mcon (and the stack to the plate) 0.35 further out, away from the node line
    yt = yA + wn + GAP / 2
    xs = xc - CB_OUT
    d.box("li", min(M(xs), M(cols[-1])) - 0.085, yt - 0.085, max(M(xs), M(cols[-1])) + 0.085, yt + 0.085)
    d.box("mcon", M(xs) - 0.085, yt - 0.085, M(xs) + 0.085, yt + 0.085)
    # gates: the NMOS's down to the nband bar, the PMOS's up to the pband bar
    gates = [(XN - 0.145 - l, XN - 0.145)] + ([(XN + 0.145, XN + 0.145 + l)] if nf == 2 else [])
    for ga, gb in gates:
        xa, xb = sorted((M(ga), M(gb)))
        d.box("poly", xa, yA - 0.7, xb, yA + wn + 0.13)
        d.box("poly", xa, yB - 0.13, xb, yB + wp + 0.7)
    if lvt:
        # lvtn.4b: 0.18 round the gates; the PMOS gates stay 0.52 clear of it
        xa, xb = sorted((M(gates[0][0] - 0.18), M(gates[-1][1] + 0.18)))
        d.box("lvtn", xa, yA - 0.18, xb, yA + wn + 0.18)
    return xs


def tap(d, kind, x1, x2, y, xs=None, narrow=False):
    """p- or n-tap 0.41 tall at y, one licon, li, and an mcon with a via stack to met3 at xs
    (narrow: met2 pads 0.28 wide, beside the VR line)."""
    x1, x2 = sorted((x1, x2))
    xm = (x1 + x2) / 2
    d.box("tap", x1, y, x2, y + 0.41)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    d.box("licon", xm - 0.085, y + 0.12, xm + 0.085, y + 0.29)
    d.box("li", x1 + 0.04, y + 0.12, x2 - 0.04, y + 0.29)
    if xs is not None:
        d.box("mcon", xs - 0.085, y + 0.12, xs + 0.085, y + 0.29)
        if narrow:
            via12n(d, xs, y + 0.205)
            via23n(d, xs, y + 0.205)
        else:
            d.stack(xs, y + 0.205, 3)


def via12n(d, x, y):
    """via with its met2 pad 0.26 wide in x, for the VR line between other met2."""
    d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via23n(d, x, y):
    """via2 with its met2 pad 0.28 wide in x and a met3 pad 0.33 square."""
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def bar_contact(d, x, y):
    """licon from an li strap onto a poly bar centred at y."""
    d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)


def bit_pair(d, xl, flip, yA, yP, nets):
    """A bit's two inverters, 0.42/0.15 each, sharing their source: the NMOS pair at yA, the PMOS
    pair at yP. From the left D2 G2 S G1 D1, or mirrored (flip). The first inverter's gate (G1)
    takes BAND through a contact on the inner side, 0.35 under the PMOS; its drain (D1, nband)
    goes down to the nband bar under the NMOS, which the second gate (G2) joins; the second drain
    (D2, pband) goes up to the pband bar over the PMOS. Returns the source's x and the contact's
    (x, y); the caller draws the bars and the supply wiring."""
    if flip:
        xd1, g1, xs, g2, xd2, xg = xl + 0.145, xl + 0.29, xl + 0.585, xl + 0.73, xl + 1.025, xl - 0.205
    else:
        xd2, g2, xs, g1, xd1, xg = xl + 0.145, xl + 0.29, xl + 0.585, xl + 0.73, xl + 1.025, xl + 1.375
    xr = xl + 1.17
    for y, imp in ((yA, "nsdm"), (yP, "psdm")):
        d.box("diff", xl, y, xr, y + 0.42)
        d.box(imp, xl - 0.125, y - 0.125, xr + 0.125, y + 0.545)
        for x in (xd1, xs, xd2):
            lo, hi = licon_column(d, x, y, y + 0.42)
            if x == xs:
                d.box("li", x - 0.085, lo, x + 0.085, hi)
                mcon_column(d, x, lo, hi)
    yn, yp = yA - 0.535, yP + 0.42 + 0.535
    bar_contact(d, xd1, yn)
    d.box("li", xd1 - 0.085, yn, xd1 + 0.085, yP + 0.39)
    bar_contact(d, xd2, yp)
    d.box("li", xd2 - 0.085, yA + 0.03, xd2 + 0.085, yp)
    d.label("li", nets[0], xd1, (yA + yP) / 2 + 0.21)
    d.label("li", nets[1], xd2, (yA + yP) / 2 + 0.21)
    d.box("poly", g2, yA - 0.45, g2 + 0.15, yP + 0.55)
    d.box("poly", g1, yA - 0.13, g1 + 0.15, yP + 0.55)
    yg = yP - 0.35
    d.box("poly", min(g1, xg - 0.165), yg - 0.165, max(g1 + 0.15, xg + 0.165), yg + 0.165)
    d.box("licon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    d.box("npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    d.box("li", xg - 0.085, yg - 0.175, xg + 0.085, yg + 0.175)
    d.box("mcon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    d.box("m1", xg - 0.145, yg - 0.115, xg + 0.145, yg + 0.115)
    return xs, xd1, xd2, (xg, yg)


def band_line(d, xg, yg, x, name, y_top):
    """A BAND pin's met2 line from its inverter's gate contact (met1 across to it) to the top edge."""
    d.box("m1", min(x, xg) - 0.13, yg - 0.115, max(x, xg) + 0.13, yg + 0.115)
    d.via12(x, yg)
    d.box("m2", x - 0.1, yg - 0.13, x + 0.1, y_top)
    d.box("m2", x - 0.14, y_top - 0.6, x + 0.14, y_top)
    d.label("m2", name, x, y_top - 0.3)


def build():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ring")
    mim = mim_unit_cell(ly)
    d = Draw(ly, top)

    def place_mim(x, y):
        top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(g(x), g(y)))))

    XL = X0 - 6.8                   # block's left edge
    XR = X0 + 4 * S + 7.0           # block's right edge
    xs = lambda k, x: X0 + k * S + x            # p half (left) of stage k
    xm = lambda k, x: X0 + k * S + (S - x)      # its mirror: n half (right)

    # ------------------------------------------------------------------ rails and wells
    tap_strip(d, "n", X0 + 2.0, XR - 0.6, 0.1)               # VDD n-tap strip in the main nwell
    d.box("m1", X0 + 0.6, Y_VDD[0], XR - 0.5, Y_VDD[1])
    d.box("nwell", X0 + 1.8, -0.4, XR - 0.2, Y_PTOP + 0.25)   # main nwell: ring PMOS, buffer
    d.box("m2", X0 - 2.4, Y_VR[0], X0 + 4 * S - 0.5, Y_VR[1])   # VR rail
    tap_strip(d, "p", XL + 0.4, XR - 0.4, 15.8 + DY)        # VSS p-tap strip
    d.box("m1", XL + 0.3, Y_VSS[0], XR - 0.3, Y_VSS[1])
    # one implant over each core row (devices closer than the implant spacing)
    d.box("psdm", XL + 0.2, Y_PTOP - 4.125, XR - 0.2, Y_PTOP + 0.125)
    d.box("nsdm", XL + 0.2, Y_NBOT - 0.125, XR - 0.2, Y_NBOT + 4.125)

    def pmos_src_vr(x):
        d.box("m1", x - 0.13, Y_VR[0], x + 0.13, Y_PTOP - 0.5)
        d.via12(x, (Y_VR[0] + Y_VR[1]) / 2)

    def pmos_src_vdd(x, yb):
        d.box("m1", x - 0.13, Y_VDD[0], x + 0.13, yb + 0.3)

    def nmos_src_vss(x, yt):
        d.box("m1", x - 0.13, yt - 0.3, x + 0.13, Y_VSS[1])

    def drain_line(x, y1=Y_PTOP - 0.3, y2=Y_NBOT + 0.3):
        d.box("m1", x - 0.13, y1, x + 0.13, y2)

    def gate_line(x, y1=Y_PTOP + 0.275, y2=Y_NBOT - 0.275):
        d.box("m1", x - 0.145, y1 - 0.145, x + 0.145, y2 + 0.145)

    def tap_to(t, x):
        """met1 line at x onto track t."""
        d.via12(x, track_y(t))

    PBAR, NBAR = "top", "bot"
    # tracks in the order of the nodes' phases (p_k lags p_(k-1) by 225 degrees): each track's
    # neighbours swing 45 degrees from it, never in anti-phase (no Miller doubling)
    node_t = {n: t for t, n in enumerate(["p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3"])}
    t_ends = {n: [] for n in node_t}

    # ------------------------------------------------------------------ the four stages
    for k in range(4):
        for half, X in (("p", xs), ("n", xm)):
            me = f"{half}{k}"
            other = f"{'n' if half == 'p' else 'p'}{k}"
            if k == 0:
                inp = "n3" if half == "p" else "p3"
            else:
                inp = f"{half}{k - 1}"
            sgn = 1 if half == "p" else -1
            # main PMOS: S D S, 2 x 3.6, drain at 2.96
            xd = X(k, 2.96)
            x0 = xd - 0.585
            ps, _ = d.mos("p", x0, Y_PTOP - 3.6, 3.6, 0.15, 2, PBAR, pads=X(k, 1.95))
            for x in (ps[0], ps[2]):
                pmos_src_vr(x)
            # main NMOS: S D (L 0.25), drain at 2.96
            if sgn > 0:
                nx0 = xd - 0.145 - 0.25 - 0.29
                ns, _ = d.mos("n", nx0, Y_NBOT, 3.6, 0.25, 1, NBAR, pads=X(k, 1.95))
                nmos_src_vss(ns[0], Y_NBOT + 3.6)
            else:
                nx0 = xd - 0.145
                ns, _ = d.mos("n", nx0, Y_NBOT, 3.6, 0.25, 1, NBAR, pads=X(k, 1.95))
                nmos_src_vss(ns[1], Y_NBOT + 3.6)
            drain_line(xd)
            gate_line(X(k, 1.95))
            # latch pair: D S (PMOS 3.0, NMOS 1.5 L 0.25), drain at 4.2, gate = the other node
            xl = X(k, 4.2)
            if sgn > 0:
                ls, _ = d.mos("p", xl - 0.145, Y_PTOP - 3.0, 3.0, 0.15, 1, PBAR, pads=X(k, 5.2))
                pmos_src_vr(ls[1])
                ln, _ = d.mos("n", xl - 0.145, Y_NBOT, 1.5, 0.25, 1, NBAR, pads=X(k, 5.2))
                nmos_src_vss(ln[1], Y_NBOT + 1.5)
            else:
                ls, _ = d.mos("p", xl - 0.145 - 0.44, Y_PTOP - 3.0, 3.0, 0.15, 1, PBAR, pads=X(k, 5.2))
                pmos_src_vr(ls[0])
                ln, _ = d.mos("n", xl - 0.145 - 0.54, Y_NBOT, 1.5, 0.25, 1, NBAR, pads=X(k, 5.2))
                nmos_src_vss(ln[0], Y_NBOT + 1.5)
            drain_line(xl)
            gate_line(X(k, 5.2))
            # onto the tracks
            tap_to(node_t[me], xl)
            t_ends[me] += [xd, xl]
            tap_to(node_t[me], xd)
            tap_to(node_t[inp], X(k, 1.95))
            t_ends[inp].append(X(k, 1.95))
            tap_to(node_t[other], X(k, 5.2))
            t_ends[other].append(X(k, 5.2))

    # ------------------------------------------------------------------ RUN inverter and clamps
    # Left to right: the RUN inverter (its own VDD n-well), XMRP in its n-well tied to VR right
    # beside stage 0 (n0 runs 1.4 um left of X0, not 10), and XMRN in stage 0's free middle (p0
    # does not leave the stage); runb, static, runs to it on a track free there.
    # XMRP: PMOS 3 x 4.0 in its own nwell tied to VR (bulk VR), drains n0, gate RUN
    # the clamps hold a static state: their drains (ring nodes) carry met1 only at the end where it
    # leaves for the track, so that the node's metal does not run beside the sources' (li carries 4 um)
    dstub = (Y_PTOP - 0.6, Y_PTOP)
    rp, _ = d.mos("p", X0 - 2.0, Y_PTOP - 4.0, 4.0, 0.15, 3, PBAR, pads=X0 - 2.3,
                  stubs={1: dstub, 3: dstub})
    for x in (rp[0], rp[2]):
        pmos_src_vr(x)
    for x in (rp[1], rp[3]):
        d.box("m1", x - 0.13, Y_PTOP - 0.3, x + 0.13, track_y(node_t["n0"]) + 0.2)
        tap_to(node_t["n0"], x)
        t_ends["n0"].append(x)
    d.box("nwell", X0 - 2.6, -0.4, X0 + 0.5, Y_PTOP + 0.25)     # 1.3 from each VDD n-well
    tap_strip(d, "n", X0 - 2.2, X0 - 0.4, 0.1)
    d.box("m1", X0 - 2.5, Y_VDD[0], X0 + 0.3, Y_VDD[1])
    d.box("m1", rp[2] - 0.13, Y_VDD[0], rp[2] + 0.13, Y_VR[0] + 0.1)   # its n-tap on VR
    gate_line(X0 - 2.3, Y_PTOP + 0.275, track_y(T_RUN))
    # XMIP / XMIN: RUN inverter (VDD, its own n-well and tap), output runb
    ip, _ = d.mos("p", X0 - 5.3, Y_PTOP - 1.0, 1.0, 0.15, 1, PBAR, pads=X0 - 5.6)
    d.box("nwell", X0 - 6.2, -0.4, X0 - 3.9, Y_PTOP + 0.25)
    tap_strip(d, "n", X0 - 5.8, X0 - 4.1, 0.1)
    d.box("m1", X0 - 5.9, Y_VDD[0], X0 - 4.0, Y_VDD[1])
    d.box("m2", X0 - 4.3 - 0.16, 0.05, X0 + 0.9 + 0.16, 0.55)   # VDD over XMRP's tap to the main rail
    d.via12(X0 - 4.3, (Y_VDD[0] + Y_VDD[1]) / 2)
    d.via12(X0 + 0.9, (Y_VDD[0] + Y_VDD[1]) / 2)
    pmos_src_vdd(ip[0], Y_PTOP - 1.0)
    inn, _ = d.mos("n", X0 - 5.3, Y_NBOT, 0.5, 0.15, 1, NBAR, pads=X0 - 5.6)
    nmos_src_vss(inn[0], Y_NBOT + 0.5)
    drain_line(ip[1])
    gate_line(X0 - 5.6)
    tap_to(T_RUN, X0 - 5.6)
    tap_to(T_RUN, X0 - 2.3)
    track(d, T_RUN, XL + 0.1, X0 - 2.3)
    d.label("m2", "RUN", XL + 0.2, track_y(T_RUN))
    tap_to(T_RUNB, ip[1])
    # XMRN: NMOS 2 x 3.0, drain p0, gate runb, in stage 0's middle
    rn, _ = d.mos("n", X0 + 6.6, Y_NBOT, 3.0, 0.15, 2, NBAR, pads=X0 + 6.3,
                  stubs={1: (Y_NBOT, Y_NBOT + 0.6)})
    nmos_src_vss(rn[0], Y_NBOT + 3.0)
    nmos_src_vss(rn[2], Y_NBOT + 3.0)
    d.box("m1", rn[1] - 0.13, track_y(node_t["p0"]) - 0.2, rn[1] + 0.13, Y_NBOT + 0.3)
    tap_to(node_t["p0"], rn[1])
    t_ends["p0"].append(rn[1])
    gate_line(X0 + 6.3, track_y(T_RUNB), Y_NBOT - 0.275)
    tap_to(T_RUNB, X0 + 6.3)
    track(d, T_RUNB, ip[1], X0 + 6.3)

    # ------------------------------------------------------------------ output buffer
    B = X0 + 4 * S
    # B1: p3 -> b1 (PMOS 2, NMOS 2); D1: n3 -> d1 (dummy): in stage 3's free middle, so that p3 and
    # n3 end inside stage 3; b1 (not a ring node) runs on to B2
    bx, dx = X0 + 3 * S + 6.2, X0 + 3 * S + 10.0
    b1p, _ = d.mos("p", bx, Y_PTOP - 2.0, 2.0, 0.15, 1, PBAR, pads=bx - 0.3)
    b1n, _ = d.mos("n", bx, Y_NBOT, 2.0, 0.15, 1, NBAR, pads=bx - 0.3)
    pmos_src_vdd(b1p[0], Y_PTOP - 2.0)
    nmos_src_vss(b1n[0], Y_NBOT + 2.0)
    drain_line(b1p[1])
    gate_line(bx - 0.3)
    tap_to(node_t["p3"], bx - 0.3)
    t_ends["p3"].append(bx - 0.3)
    d1p, _ = d.mos("p", dx, Y_PTOP - 2.0, 2.0, 0.15, 1, PBAR, pads=dx - 0.3)
    d1n, _ = d.mos("n", dx, Y_NBOT, 2.0, 0.15, 1, NBAR, pads=dx - 0.3)
    pmos_src_vdd(d1p[0], Y_PTOP - 2.0)
    nmos_src_vss(d1n[0], Y_NBOT + 2.0)
    drain_line(d1p[1])
    gate_line(dx - 0.3)
    tap_to(node_t["n3"], dx - 0.3)
    t_ends["n3"].append(dx - 0.3)
    B -= 3.0                                    # B2 and B3 right of stage 3
    # B2: b1 -> b2 (PMOS 2 x 3.0, NMOS 4.0)
    b2p, _ = d.mos("p", B + 4.3, Y_PTOP - 3.0, 3.0, 0.15, 2, PBAR, pads=B + 4.0)
    b2n, _ = d.mos("n", B + 4.3, Y_NBOT, 4.0, 0.15, 1, NBAR, pads=B + 4.0)
    for x in (b2p[0], b2p[2]):
        pmos_src_vdd(x, Y_PTOP - 3.0)
    nmos_src_vss(b2n[0], Y_NBOT + 4.0)
    drain_line(b2p[1])
    gate_line(B + 4.0)
    tap_to(T_B1, b1p[1])
    tap_to(T_B1, B + 4.0)
    track(d, T_B1, b1p[1], B + 4.0)
    # B3: b2 -> CK (PMOS 5 x 4.0, NMOS 3 x 3.335)
    b3p, _ = d.mos("p", B + 6.3, Y_PTOP - 4.0, 4.0, 0.15, 5, PBAR, pads=B + 6.0)
    b3n, _ = d.mos("n", B + 6.3, Y_NBOT, 3.335, 0.15, 3, NBAR, pads=B + 6.0)
    for x in (b3p[0], b3p[2], b3p[4]):
        pmos_src_vdd(x, Y_PTOP - 4.0)
    for x in (b3n[0], b3n[2]):
        nmos_src_vss(x, Y_NBOT + 3.335)
    drain_line(b3p[1])
    drain_line(b3p[3])
    d.box("m1", b3p[5] - 0.13, Y_PTOP - 0.3, b3p[5] + 0.13, track_y(T_CK) + 0.2)
    for x in (b3p[1], b3p[3], b3p[5]):
        tap_to(T_CK, x)
    track(d, T_CK, b3p[1], XR - 0.3)
    d.label("m2", "CK", XR - 0.4, track_y(T_CK))
    gate_line(B + 6.0)
    tap_to(T_B2, b2p[1])
    tap_to(T_B2, B + 6.0)
    track(d, T_B2, b2p[1], B + 6.0)

    # node tracks
    for n, t in node_t.items():
        track(d, t, min(t_ends[n]), max(t_ends[n]))

    # ------------------------------------------------------------------ columns
    # stage k's strip, drawn for the p half in stage coordinates (x from X0 + k*S) and mirrored for
    # the n half; rows from the bottom: two vernier rows, then the band units
    n_units = [len(range(k, 14, 4)) for k in range(4)]       # 4, 4, 3, 3
    y_band = lambda u: YB0 + u * UNIT_PITCH
    y_vern = lambda v: YCOL + v * V_PITCH
    Y_TOP = y_band(max(n_units) - 1) + PH + 1.2
    Y_VDD_TOP = Y_TOP - 0.65
    for k in range(4):
        base = X0 + k * S
        Mp = lambda x, b=base: b + x
        Mn = lambda x, b=base: b + S - x
        rows = []                             # (yA, wn, wp, l, nf, kind, index)
        for v in range(2):
            rows.append((y_vern(v) + 0.5, 0.42, 0.42, V_LEN, 1, "v", v))
        for u in range(n_units[k]):
            rows.append((y_band(u) + 0.5, B_WN, B_WP, 0.15, B_NF, "b", u))
        y_last = rows[-1][0] + rows[-1][1] + rows[-1][2] + GAP
        vdd_low = [Y_TOP]
        # BAND lines: the units' from the top one down, outermost first and alternating sides, so
        # that the lines beside the node lines run beside them for the fewest rows
        slot = {"vp1": SLOTS_L[2], "vp0": SLOTS_L[3], "vn1": SLOTS_R[2], "vn0": SLOTS_R[3]}
        for m, u in enumerate(reversed(range(n_units[k]))):
            slot[f"t{u}"] = (SLOTS_L, SLOTS_R)[m % 2][m // 2]

        # supplies of the strip: VSS and VR on met3 from the core's rails
        y_vss, y_vr = (Y_VSS[0] + Y_VSS[1]) / 2, (Y_VR[0] + Y_VR[1]) / 2
        d.box("m3", Mp(X_VSS) - 0.165, Y_VSS[0] + 0.05, Mp(X_VSS) + 0.165, y_last)
        via12n(d, Mp(X_VSS), y_vss)
        via23n(d, Mp(X_VSS), y_vss)
        d.box("m3", Mp(X_VR) - 0.2, y_vr - 0.25, Mp(X_VR) + 0.2, y_last)
        d.box("via2", Mp(X_VR) - 0.1, y_vr - 0.1, Mp(X_VR) + 0.1, y_vr + 0.1)
        for half, M in (("p", Mp), ("n", Mn)):
            node = f"{half}{k}"
            # the node from its latch drain up to the strip: met1 over the NMOS row, a met2 jog
            # over the VSS rail, then one met1 line over the node-side columns of its gates
            xl = M(4.2)
            d.box("m1", xl - 0.13, Y_NBOT + 0.3, xl + 0.13, Y_JOG + 0.16)
            d.via12(xl, Y_JOG)
            d.box("m2", min(xl, M(XN)) - 0.16, Y_JOG - 0.13, max(xl, M(XN)) + 0.16, Y_JOG + 0.13)
            d.box("m2", M(XN) - 0.13, Y_JOG - 0.13, M(XN) + 0.13, Y_NODE + 0.13)
            d.via12(M(XN), Y_NODE)
            d.box("m1", M(XN) - 0.085, Y_NODE - 0.16, M(XN) + 0.085, y_last - 0.1)
            d.label("m1", node, M(XN), Y_NODE + 0.5)
            # met4 over the plates (the MIMs' VSS side) down to the VSS rail, clear of the plates
            xsp = M(X_SPINE)
            d.stack(xsp, Y_SPINE, 4)
            d.box("m1", xsp - 0.13, Y_SPINE, xsp + 0.13, Y_VSS[1])
            d.box("m4", xsp - 0.2, Y_SPINE - 0.25, xsp + 0.2, y_band(n_units[k] - 1) + PH - 0.6)

        for yA, wn, wp, l, nf, kind, r in rows:
            yB = yA + wn + GAP
            for half, M in (("p", Mp), ("n", Mn)):
                xcb = tgate(d, M, yA, wn, wp, l, nf, True)
                # the plate, its tab to the gate's cb column
                if kind == "b":
                    i = k + 4 * r
                    net = f"cb{i}{half}{k}"
                    p1, p2, py = M(X_BPLATE), M(X_BPLATE + PW), yA - 0.5
                    pa, pb = min(p1, p2), max(p1, p2)
                    d.box("m3", pa, py, pb, py + PH)
                    for a in range(2):
                        for b in range(4):
                            place_mim(pa + 0.14 + MIM_P * a, py + 0.14 + MIM_P * b)
                    for b in range(4):
                        yy = py + 0.14 + MIM / 2 + MIM_P * b
                        d.box("m4", pa + 0.34, yy - 0.2, pb - 0.34, yy + 0.2)
                    edge = M(X_BPLATE + PW)
                else:
                    j = 2 * k + (half == "n") + 8 * r
                    net = f"cbv{j}"
                    p1, p2, py = M(X_VPLATE), M(X_VPLATE + VP), yA - 0.5
                    pa, pb = min(p1, p2), max(p1, p2)
                    d.box("m3", pa, py, pb, py + VP)
                    place_mim(pa + 0.14, py + 0.14)
                    edge = M(X_VPLATE + VP)
                yt = yA + wn + GAP / 2
                d.stack(M(xcb), yt, 3)          # cb contact up to the plate's tab
                d.box("m3", edge, yt - 0.25, M(xcb) + (0.25 if M(xcb) > edge else -0.25), yt + 0.25)
                d.label("m3", net, (pa + pb) / 2, py + 0.3)
            # n-well of the row over every PMOS
            xw = XN - l - 0.29 - 0.145 - 0.2
            d.box("nwell", Mp(xw), yB - 0.21, Mn(xw), yB + wp + 0.21)
            # inverter pairs, their supplies and the gate bars
            xg0 = XN - 0.145 - l             # the gates' outer edge
            yP = yB + wp - 0.42
            yn, yp = (yA - 0.7, yA - 0.37), (yB + wp + 0.37, yB + wp + 0.7)

            def supplies(xs, x_from=None, over=False):
                """the sources in met1 to the row's VSS stack (NMOS) and VR stack (PMOS); over:
                the VR stack 0.72 over the PMOS, clear of the n-tap's via"""
                ym = yA + 0.21
                xa = min(xs, Mp(X_VSS), x_from or xs)
                d.box("m1", xa - 0.145, ym - 0.12, max(xs, Mp(X_VSS)) + 0.145, ym + 0.12)
                via12n(d, Mp(X_VSS), ym)
                via23n(d, Mp(X_VSS), ym)
                ym = yP + 0.21
                d.box("m1", xs - 0.145, ym - 0.115, xs + 0.145, ym + 0.115)
                if over:
                    d.box("m1", xs - 0.07, ym, xs + 0.07, yP + 0.79)
                    ym = yP + 0.72
                    d.box("m1", min(xs, Mp(X_VR)) - 0.07, ym - 0.07, max(xs, Mp(X_VR)) + 0.07, ym + 0.07)
                else:
                    d.box("m1", min(xs, Mp(X_VR)) - 0.145, ym - 0.115, max(xs, Mp(X_VR)) + 0.145, ym + 0.115)
                via12n(d, Mp(X_VR), ym)
                via23n(d, Mp(X_VR), ym)

            def ntap(x1, y):
                """the row's n-tap, in met1 to a via on the VDD line"""
                tap(d, "n", x1, x1 + 0.5, y)
                xm, ym = x1 + 0.25, y + 0.205
                d.box("mcon", xm - 0.085, ym - 0.085, xm + 0.085, ym + 0.085)
                d.box("m1", min(xm, Mp(X_VDD)) - 0.145, ym - 0.12, max(xm, Mp(X_VDD)) + 0.145, ym + 0.12)
                via12n(d, Mp(X_VDD), ym)
                vdd_low[0] = min(vdd_low[0], ym)

            if kind == "b":
                # the pair in the middle, its p-tap beside its NMOS
                i = k + 4 * r
                xs_, xd1, xd2, (xg, yg) = bit_pair(d, Mp(X_PAIR_B), True, yA, yP,
                                                   (f"nband_t{i}", f"pband_t{i}"))
                tap(d, "p", Mp(7.5), Mp(8.0), yA)
                d.box("mcon", Mp(7.75) - 0.085, yA + 0.12, Mp(7.75) + 0.085, yA + 0.29)
                supplies(xs_, Mp(7.75))
                ntap(Mp(9.8), yB)
                d.box("poly", Mp(xg0), yn[0], Mn(xg0), yn[1])
                d.box("poly", Mp(xg0), yp[0], Mn(xg0), yp[1])
                band_line(d, xg, yg, base + slot[f"t{r}"], f"BAND_T{i}", Y_TOP)
            else:
                # a pair each side, the p-tap under the n-tap between them
                jp, jn = 2 * k + 8 * r, 2 * k + 1 + 8 * r
                xs_, xd1, xd2, (xg, yg) = bit_pair(d, Mp(X_PAIR_P), False, yA, yP,
                                                   (f"nband_v{jp}", f"pband_v{jp}"))
                tap(d, "p", Mp(X_VSS - 0.25), Mp(X_VSS + 0.25), yA)
                d.box("mcon", Mp(X_VSS) - 0.085, yA + 0.12, Mp(X_VSS) + 0.085, yA + 0.29)
                ntap(Mp(X_VDD - 0.25), yP)
                supplies(xs_, over=True)
                d.box("poly", Mp(xg0), yn[0], xd1 + 0.165, yn[1])
                d.box("poly", Mp(xg0), yp[0], xd2 + 0.165, yp[1])
                band_line(d, xg, yg, base + slot[f"vp{r}"], f"BAND_V{jp}", Y_TOP)
                xs_, xd1, xd2, (xg, yg) = bit_pair(d, Mp(X_PAIR_N), True, yA, yP,
                                                   (f"nband_v{jn}", f"pband_v{jn}"))
                supplies(xs_, over=True)
                # one implant from the pair to the n side's gate
                for y, imp in ((yA, "nsdm"), (yP, "psdm")):
                    d.box(imp, Mp(X_PAIR_N + 1.17), y - 0.125, Mn(XN + 0.27), y + 0.545)
                d.box("poly", Mn(xg0), yn[0], xd1 - 0.165, yn[1])
                d.box("poly", Mn(xg0), yp[0], xd2 - 0.165, yp[1])
                band_line(d, xg, yg, base + slot[f"vn{r}"], f"BAND_V{jn}", Y_TOP)

        # the strip's VDD line, down from the VDD run over the top edge to the lowest n-tap
        x = Mp(X_VDD)
        d.box("m2", x - 0.07, vdd_low[0] - 0.16, x + 0.07, Y_VDD_TOP)
        via23n(d, x, Y_VDD_TOP)
        d.box("via3", x - 0.1, Y_VDD_TOP - 0.1, x + 0.1, Y_VDD_TOP + 0.1)
        d.box("m3", x - 0.2, Y_VDD_TOP - 0.3, x + 0.2, Y_VDD_TOP + 0.3)

    # VDD to the strips' n-taps, away from every node: on met4 from the VDD bridge up the left edge
    # and along the top edge
    y = (Y_VDD[0] + Y_VDD[1]) / 2
    via23n(d, X_VDD_UP, y)
    d.box("via3", X_VDD_UP - 0.1, y - 0.1, X_VDD_UP + 0.1, y + 0.1)
    d.box("m3", X_VDD_UP - 0.2, y - 0.3, X_VDD_UP + 0.2, y + 0.3)
    d.box("m4", X_VDD_UP - 0.165, y - 0.165, X_VDD_UP + 0.165, Y_VDD_TOP + 0.165)
    d.box("m4", X_VDD_UP - 0.165, Y_VDD_TOP - 0.165, X0 + 3 * S + X_VDD + 0.165, Y_VDD_TOP + 0.165)

    d.label("m1", "VDD", X0 + 2.5, (Y_VDD[0] + Y_VDD[1]) / 2)
    d.label("m1", "VSS", XL + 0.5, (Y_VSS[0] + Y_VSS[1]) / 2)
    d.label("m2", "VR", X0 - 2.2, (Y_VR[0] + Y_VR[1]) / 2)
    d.box("boundary", XL, -0.6, XR, Y_TOP)
    return ly, top


def png(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    it = view.begin_layers()
    hidden = (L["boundary"], LABEL["li"], LABEL["m3"])   # the boundary's hatch, the inner nets' names
    while not it.at_end():
        lp = it.current()
        if (lp.source_layer, lp.source_datatype) in hidden:
            lp.visible = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 680)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "ring.gds"))
    ap.add_argument("--png", default=None, help="also write a picture, e.g. docs/img/ring_layout.png")
    a = ap.parse_args()
    os.makedirs(os.path.dirname(os.path.abspath(a.gds)), exist_ok=True)
    ly, top = build()
    ly.write(a.gds)
    bb = top.dbbox()
    print(f"wrote {a.gds}: {bb.width():.2f} x {bb.height():.2f} um")
    if a.png:
        png(a.gds, a.png)
        print(f"wrote {a.png}")


if __name__ == "__main__":
    main()
