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
  columns, y >= 15.5: above each stage, p_k's capacitors (left), the switch strip (middle) and n_k's
      capacitors (right). A band unit is 2 x 4 MIM sub-units (the cell mim_unit) on one met3
      bottom plate, its 200 kohm bleeder snaked in poly under its own plate, its switch (one
      finger, w 4, drain toward the plate) right beside it; the BAND lines in the strip's middle,
      VDD from the strip's centre line by a met3 bar.
      The vernier's sub-units are single mim_unit cells on their own plates right above the
      column's own units (4 in columns 0 and 1, 3 in columns 2 and 3), under the node's spine,
      each with its switch (w 0.5) beside it as a band unit's.
      The node reaches its capacitors by one met4 spine straight up from its drain line.
      An off unit leaves its plate's net on the node: switch drains, bleeder contacts and the RUN
      clamps' drains carry met1 only where their via or strap lands (li carries the rest).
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
         psdm=(94, 20), npc=(95, 20), urpm=(79, 20), boundary=(235, 4))
LABEL = dict(li=(67, 5), m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
PIN = dict(li=(67, 16), m1=(68, 16), m2=(69, 16), m3=(70, 16), m4=(71, 16))

S = 17.8            # stage pitch: p plate 4.32 | 0.4 | strip 6.76 | 0.4 | n plate 4.32 | 1.6 gap (VSS line)
X0 = 12.0           # stage 0 origin; RUN clamp and inverter to its left
PW, PH = 4.32, 9.2  # band-unit plate: 2 x 4 sub-units of 1.6 um at 2.44 um pitch, 0.14 met3 margin
UNIT_PITCH = 10.8   # plate 9.2 + 1.6 (plate-to-plate >= 1.2, capm to other met3 >= 1.34)
VP = 1.88           # vernier plate: one sub-unit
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
    """The one MIM sub-unit of the ring: capm 1.6 x 1.6 (the top plate), 3 x 3 via3, met4 pad.
    The met3 bottom plate belongs to the parent (a band unit's shared plate or a vernier plate)."""
    c = ly.create_cell("ring_mim_unit")
    d = Draw(ly, c)
    d.box("capm", 0, 0, 1.6, 1.6)
    for i in range(3):
        for j in range(3):
            x, y = 0.3 + 0.4 * i, 0.3 + 0.4 * j
            d.box("via3", x, y, x + 0.2, y + 0.2)
    d.box("m4", 0.2, 0.2, 1.4, 1.4)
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


def bleeder(d, px, y0, mirror):
    """200 kohm xhigh-poly bleeder (w 0.35, body 35 um) snaked in six legs under a plate at px.
    Contacts at the bottom of legs 0 (VSS, the outer side) and 5 (cb, the strip side).
    Returns (x of the VSS contact, x of the cb contact)."""
    def X(x):  # position in the plate, mirrored for n plates
        return px + (PW - x if mirror else x)
    legs = [0.6 + 0.7 * i for i in range(6)]
    yc, yb = y0 + 2.3, y0 + 0.5
    # centreline 36.75 um: Magic takes w (0.35) off for each of the five bends and extracts l = 35
    yt = (35.0 + 5 * 0.35 - 3.5 + 2 * (yc - y0) + 4 * (yb - y0)) / 6 + y0
    body = db.Region()
    poly = db.Region()

    def R(x1, y1, x2, y2):
        a, b = sorted((X(x1), X(x2)))
        return db.Region(db.Box(int(round(g(a) * 1000)), int(round(g(y1) * 1000)),
                                int(round(g(b) * 1000)), int(round(g(y2) * 1000))))
    for i, x in enumerate(legs):
        lo = yc if i in (0, 5) else yb - 0.175
        body += R(x - 0.175, lo, x + 0.175, yt + 0.175)
    for i in range(5):
        a, b = legs[i], legs[i + 1]
        yy = yt if i % 2 == 0 else yb
        body += R(a - 0.175, yy - 0.175, b + 0.175, yy + 0.175)
    poly += body
    ends = []
    for i in (0, 5):
        x = legs[i]
        poly += R(x - 0.175, yc - 2.08, x + 0.175, yc)
        xc = X(x)
        d.box("licon", xc - 0.095, yc - 2.0, xc + 0.095, yc)
        d.box("li", xc - 0.175, yc - 2.16, xc + 0.175, yc + 0.08)
        # met1 only where the strap at y0 + 1.1 .. 1.5 lands (the li carries the contact's length):
        # less metal on the plate's net, which an off unit leaves on the stage node
        for k in (2, 3):
            yy = yc - 0.07 - 0.17 - 0.36 * k
            d.box("mcon", xc - 0.085, yy, xc + 0.085, yy + 0.17)
        d.box("m1", xc - 0.125, yc - 0.07 - 0.17 - 0.36 * 3 - 0.06, xc + 0.125, yc - 0.07 - 0.36 * 2 + 0.06)
        ends.append(xc)
    body.merge()
    poly.merge()
    d.c.shapes(d.idx["polyres"]).insert(body)
    d.c.shapes(d.idx["poly"]).insert(poly)
    bb = poly.bbox()
    x1, y1, x2, y2 = bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000
    d.box("urpm", x1 - 0.46, y1 - 0.2, x2 + 0.46, y2 + 0.2)
    d.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    d.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    return ends[0], ends[1]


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
            # main PMOS: S D S, 2 x 3.6, drain at 2.96 (under the column's met4 spine)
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
            d.stack(xd, track_y(node_t[me]), 4)       # the node up to its met4 spine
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
    ytop_col = YCOL + 4 * UNIT_PITCH + 2 * (VP + 1.6)
    Y_TOP = ytop_col + 1.2
    n_units = [len([i for i in range(k, 14, 4)]) for k in range(4)]   # 4, 4, 3, 3
    y_vern = [YCOL + n * UNIT_PITCH for n in n_units]   # each column's vernier rows, right above its units
    for k in range(5):                        # VSS lines between the stages' columns, up to the top bleeder
        x = X0 + k * S
        nu = max(n_units[j] for j in (k - 1, k) if 0 <= j < 4)
        d.box("m1", x - 0.2, Y_VSS[0], x + 0.2, YCOL + (nu - 1) * UNIT_PITCH + 1.6)
    pins = []
    for k in range(4):
        xcen = X0 + k * S + S / 2             # strip centre (9.1)
        # BAND lines in the strip's middle at a 0.42 um pitch, clear of the switches beside the
        # plates and of the VDD via stacks on the strip's centre; the BAND_V lines outside, next
        # to the vernier switches' gate pads
        lines_l = [xs(k, x) for x in (7.94, 8.36, 7.1, 7.52)]
        lines_r = [xm(k, x) for x in (7.94, 8.36, 7.1, 7.52)]
        names_l = [f"BAND_T{k}", f"BAND_T{k + 4}", f"BAND_V{2 * k}", f"BAND_V{2 * k + 8}"]
        names_r = [f"BAND_T{k + 8}", f"BAND_T{k + 12}" if k + 12 <= 13 else None,
                   f"BAND_V{2 * k + 1}", f"BAND_V{2 * k + 9}"]
        line_y0 = {}
        # strip nwell and VDD met3 line (down into the core to the VDD rail)
        ytop_k = y_vern[k] + 2 * (VP + 1.6)
        d.box("nwell", xs(k, 5.42), YCOL - 0.3, xm(k, 5.42), ytop_k - 0.2)
        d.box("m3", xcen - 0.2, (Y_VDD[0] + Y_VDD[1]) / 2 - 0.25, xcen + 0.2, ytop_k - 0.5)
        d.stack(xcen, (Y_VDD[0] + Y_VDD[1]) / 2, 3)
        # met4 spines of p_k and n_k
        for half, X in (("p", xs), ("n", xm)):
            xsp = X(k, 2.96)
            # up to the last vernier sub-unit's pad (which it crosses), no further
            d.box("m4", xsp - 0.2, track_y(node_t[f"{half}{k}"]) - 0.25, xsp + 0.2,
                  y_vern[k] + (VP + 1.6) + 0.14 + 1.4)
        for u in range(4):
            i = k + 4 * u
            if i > 13:
                continue
            y0 = YCOL + u * UNIT_PITCH
            cb = {}
            for half, X in (("p", xs), ("n", xm)):
                mirror = half == "n"
                px = X(k, 0.8) if not mirror else X(k, 0.8) - PW
                d.box("m3", px, y0, px + PW, y0 + PH)
                for a in range(2):
                    for b in range(4):
                        place_mim(px + 0.14 + 2.44 * a, y0 + 0.14 + 2.44 * b)
                # met4: rows of pads joined across to the spine
                for b in range(4):
                    yy = y0 + 0.14 + 0.8 + 2.44 * b
                    d.box("m4", px + 0.34, yy - 0.2, px + PW - 0.34, yy + 0.2)
                vss_x, cb_x = bleeder(d, px, y0, mirror)
                # bleeder's VSS end to the VSS line between the stages
                xv = X0 + k * S if not mirror else X0 + (k + 1) * S
                d.box("m1", min(vss_x, xv), y0 + 1.1, max(vss_x, xv), y0 + 1.5)
                # the plate's switch right beside it (w 4, one finger, drain toward the plate): the
                # plate's net is the tab, one via stack on the drain and 0.85 um of met1 to the
                # bleeder, with no strap across the strip. Drain met1 only where the stack lands
                # (the li carries 4 um; the switch is off at the top); gate pad away from the plate.
                # (diffusion 0.6 um from the plate: its implant 0.39 from the bleeder's)
                xdn = X(k, 5.865)
                stub = (y0 + 1.0, y0 + 1.6)
                if not mirror:
                    sw, _ = d.mos("p", X(k, 5.72), y0 + 1.0, 4.0, 0.15, 1, "top", pads=X(k, 6.82),
                                  stubs={0: stub})
                else:
                    sw, _ = d.mos("p", X(k, 6.45), y0 + 1.0, 4.0, 0.15, 1, "top", pads=X(k, 6.82),
                                  stubs={1: stub})
                d.box("m3", min(xdn, X(k, 4.9)) - 0.25, y0 + 0.95, max(xdn, X(k, 4.9)) + 0.25, y0 + 1.65)
                d.stack(xdn, y0 + 1.3, 3)
                d.box("m1", min(xdn, cb_x), y0 + 1.1, max(xdn, cb_x), y0 + 1.5)
                # source to the VDD bar: via1 on the source, a met2 jog, via2 where the bar's met3
                # keeps 1.34 um from the plate's capm (capm.11)
                d.via12(X(k, 6.305), y0 + 3.0)
                d.box("m2", min(X(k, 6.305), X(k, 6.62)) - 0.16, y0 + 2.87,
                      max(X(k, 6.305), X(k, 6.62)) + 0.16, y0 + 3.13)
                d.via23(X(k, 6.62), y0 + 3.0)
            # VDD: one met3 bar across the strip from the two sources to the strip's VDD line
            d.box("m3", xs(k, 6.62) - 0.25, y0 + 2.75, xm(k, 6.62) + 0.25, y0 + 3.25)
            # n-tap of the strip's n-well at its centre, up to the VDD line
            tap_strip(d, "n", xcen - 0.5, xcen + 0.5, y0 + 0.2)
            d.box("m1", xcen - 0.13, y0 + 0.25, xcen + 0.13, y0 + 1.2)
            d.stack(xcen, y0 + 1.0, 3)
            # both gates to their BAND_T line, one met1 across the strip
            left = u < 2
            name = names_l[u] if left else names_r[u - 2]
            lx = lines_l[u] if left else lines_r[u - 2]
            yg = y0 + 5.0 + 0.275
            d.box("m1", xs(k, 6.82) - 0.145, yg - 0.145, xm(k, 6.82) + 0.145, yg + 0.145)
            d.via12(lx, yg)
            line_y0[name] = (lx, yg)
        # vernier rows
        for v in range(2):
            yv = y_vern[k] + v * (VP + 1.6)
            for half, X in (("p", xs), ("n", xm)):
                mirror = half == "n"
                # the sub-unit straight under the node's spine (whose met4 is its top plate's pad),
                # so that the spine runs over no bare field
                px = X(k, 2.96 - VP / 2) if not mirror else X(k, 2.96 - VP / 2) - VP
                d.box("m3", px, yv, px + VP, yv + VP)
                place_mim(px + 0.14, yv + 0.14)
                # its switch beside it as a band unit's (w 0.5, one finger, drain toward the plate):
                # tab, one via stack on the drain; gate pad away from the plate, to its BAND_V line
                xdn = X(k, 5.865)
                if not mirror:
                    d.mos("p", X(k, 5.72), yv + 0.7, 0.5, 0.15, 1, "top", pads=X(k, 6.82))
                else:
                    d.mos("p", X(k, 6.45), yv + 0.7, 0.5, 0.15, 1, "top", pads=X(k, 6.82))
                d.box("m3", min(xdn, X(k, 3.5)) - 0.25, yv + 0.6, max(xdn, X(k, 3.5)) + 0.25, yv + 1.3)
                d.stack(xdn, yv + 0.95, 3)
                # source: met1 up past the gate bar, via1 and a met2 jog clear of the drain's
                # stack, via2 under the row's VDD bar (0.3 um of met3 spacing above the tab)
                xsrc, xv2 = X(k, 6.305), X(k, 6.55)
                d.box("m1", xsrc - 0.13, yv + 0.9, xsrc + 0.13, yv + 1.96)
                d.via12(xsrc, yv + 1.8)
                d.box("m2", min(xsrc, xv2) - 0.16, yv + 1.65, max(xsrc, xv2) + 0.2, yv + 2.05)
                d.via23(xv2, yv + 1.85)
                names, lines = (names_l, lines_l) if not mirror else (names_r, lines_r)
                name, lx = names[2 + v], lines[2 + v]
                yg = yv + 1.2 + 0.275
                d.box("m1", min(lx, X(k, 6.82)) - 0.145, yg - 0.145, max(lx, X(k, 6.82)) + 0.145, yg + 0.145)
                d.via12(lx, yg)
                line_y0[name] = (lx, yg)
            d.box("m3", xs(k, 6.55) - 0.25, yv + 1.6, xm(k, 6.55) + 0.25, yv + 2.1)   # VDD bar
            # n-tap of the strip's n-well on the centre, up to the VDD line
            tap_strip(d, "n", xcen - 0.5, xcen + 0.5, yv - 0.35)
            d.box("m1", xcen - 0.13, yv - 0.3, xcen + 0.13, yv + 0.6)
            d.stack(xcen, yv + 0.4, 3)
        for name, (lx, yy) in line_y0.items():
            d.box("m2", lx - 0.1, yy - 0.13, lx + 0.1, Y_TOP)
            d.box("m2", lx - 0.14, Y_TOP - 0.6, lx + 0.14, Y_TOP)
            d.label("m2", name, lx, Y_TOP - 0.3)
            pins.append(name)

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
    while not it.at_end():                      # the boundary's hatch would hide the drawing
        lp = it.current()
        if (lp.source_layer, lp.source_datatype) == L["boundary"]:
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
