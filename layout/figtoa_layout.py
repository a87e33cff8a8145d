"""figtoa_disc and figtoa_dac drawn on sky130A with klayout.db.

    python3 layout/figtoa_layout.py OUT_DIR [--png DOCS_DIR] [--only CELL,...]

writes OUT_DIR/figtoa_disc.gds and OUT_DIR/figtoa_dac.gds (and, with --png,
a picture of each into DOCS_DIR). Only what these two cells need is here:
one MOS template, a res_high_po, a MIM, taps, vias and straight wires.

Every MOS is drawn the same way, so that the cells' wiring can rely on it:
vertical poly fingers over a horizontal diffusion; the gate joined by a poly
bar above the diffusion, contacted to a first-metal bar (terminal "g");
the source regions (even regions, counting from the left) strapped on first
metal to a bar below the diffusion ("s"); the drain regions (odd) carried on
second metal across the middle of the device ("d"). Inter-device wiring runs
on third metal (vertical) and second metal (horizontal) in the channels
between device rows; fourth metal is kept for the MIM top plates.

Rules followed (sky130 periphery rules; the kit's KLayout deck and Magic's
full rules are run by signoff): diffusion beyond a gate 0.29 (0.055 licon to
gate, 0.17 licon, 0.06 enclosure), poly end cap 0.13, licon on poly 0.235
from p-diffusion, npc 0.1 around poly contacts, implants 0.125 around
diffusion and taps, n-well 0.18 around p-diffusion and n-taps, lvtn 0.18
around the gate, every diffusion within 15 um of a tap of the other kind.
"""
import sys
import os
import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "resid": (66, 13),
    "capm": (89, 44),
}
PIN = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# rule values (um)
SD = 0.29          # source/drain region beside a gate: licon 0.17 + 0.06 each side
ENDCAP = 0.13      # poly past diffusion
GBAR_GAP = 0.16    # diffusion to the gate's poly bar: its licon lands 0.24 from diffusion
GBAR_H = 0.33      # poly bar: licon 0.17 + 0.08 each side
IMP = 0.125        # nsdm / psdm around diffusion or tap
NW = 0.18          # n-well around p-diffusion and n-tap
LVT = 0.18         # lvtn around the gate
CUT = 0.17         # licon and mcon
VIA1 = 0.15
VIA2 = 0.20
VIA3 = 0.20


def snap(v):
    return round(v / 0.005) * 0.005


class Box:
    """An axis-aligned rectangle in um with the layer it was drawn on."""

    def __init__(self, layer, x1, y1, x2, y2):
        self.layer = layer
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def __repr__(self):
        return "Box(%s %.3f %.3f %.3f %.3f)" % (self.layer, self.x1, self.y1, self.x2, self.y2)


class Drawer:
    """Draws plain shapes into one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.pidx = {k: layout.layer(*v) for k, v in PIN.items()}

    def rect(self, layer, x1, y1, x2, y2):
        b = Box(layer, snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.idx[layer]).insert(db.DBox(b.x1, b.y1, b.x2, b.y2))
        return b

    def label(self, layer, text, x, y):
        """A port or probe label on metal; a shape of that metal must lie under (x, y)."""
        self.cell.shapes(self.pidx[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # ---- contacts and vias (centred at x, y) ------------------------------
    def cut_row(self, layer, x1, x2, y, size, space):
        """Cuts of `size` along x between x1 and x2, centred in the span."""
        n = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
        span = n * size + (n - 1) * space
        x = (x1 + x2 - span) / 2
        for _ in range(n):
            self.rect(layer, x, y - size / 2, x + size, y + size / 2)
            x += size + space

    def cut_col(self, layer, y1, y2, x, size, space):
        n = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
        span = n * size + (n - 1) * space
        y = (y1 + y2 - span) / 2
        for _ in range(n):
            self.rect(layer, x - size / 2, y, x + size / 2, y + size)
            y += size + space

    def cut_array(self, layer, x1, y1, x2, y2, size, space):
        nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
        sx = (x1 + x2 - (nx * size + (nx - 1) * space)) / 2
        sy = (y1 + y2 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        """m1 to m2: 0.15 cut, 0.085 metal all round."""
        self.rect("via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y, m3=0.5):
        """m2 to m3: 0.2 cut, m2 0.085 and m3 0.065 round it. The m3 pad is 0.5 for its
        area rule, or m3 = 0.33 where a third-metal line carries on from the via."""
        self.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.rect("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("m3", x - m3 / 2, y - m3 / 2, x + m3 / 2, y + m3 / 2)

    def via3(self, x, y):
        """m3 to m4: 0.2 cut, 0.1 metal round it (m4 pad 0.5 for its area rule)."""
        self.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # ---- transform for the device templates -------------------------------
    def at(self, x0, y0, flip=False):
        """Later template shapes are drawn at (x0, y0), mirrored about y0 with flip."""
        self.ox, self.oy, self.fy = x0, y0, flip
        return self

    def lrect(self, layer, x1, y1, x2, y2):
        if self.fy:
            return self.rect(layer, self.ox + x1, self.oy - y1, self.ox + x2, self.oy - y2)
        return self.rect(layer, self.ox + x1, self.oy + y1, self.ox + x2, self.oy + y2)

    def lcuts(self, layer, x1, y1, x2, y2, size, space):
        """An array of square cuts centred in a local box."""
        nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
        sx = (x1 + x2 - (nx * size + (nx - 1) * space)) / 2
        sy = (y1 + y2 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.lrect(layer, x, y, x + size, y + size)

    # ---- MOS ---------------------------------------------------------------
    def mos(self, x0, y0, kind, w, l, nf=1, lvt=False, flip=False, gate_bar=True):
        """A MOS of nf fingers of width w, length l; diffusion's lower left at (x0, y0).

        Returns a dict: g (m1 bar above), s (m1 bar below), d (m2 bar across),
        box (the whole footprint), and the diffusion's extent.
        With flip the device is mirrored: gate bar below, source bar above.
        """
        self.at(x0, y0, flip)
        L = nf * l + (nf + 1) * SD
        self.lrect("diff", 0, 0, L, w)
        self.lrect("nsdm" if kind == "n" else "psdm", -IMP, -IMP, L + IMP, w + IMP)
        gates = []
        for i in range(nf):
            gx = SD + i * (l + SD)
            gates.append(gx)
            self.lrect("poly", gx, -ENDCAP, gx + l, w + GBAR_GAP + (0.01 if gate_bar else ENDCAP - GBAR_GAP))
        if lvt:
            self.lrect("lvtn", SD - LVT, -LVT, SD + nf * l + (nf - 1) * SD + LVT, w + LVT)
        # source / drain contacts
        c_lo, c_hi = 0.06, w - 0.06
        src, drn = [], []
        for j in range(nf + 1):
            cx = j * (l + SD) + SD / 2
            self.lcuts("licon", cx - 0.085, c_lo, cx + 0.085, c_hi, CUT, CUT)
            self.lrect("li", cx - 0.085, c_lo - 0.02, cx + 0.085, c_hi + 0.02)
            self.lcuts("mcon", cx - 0.085, c_lo, cx + 0.085, c_hi, CUT, 0.19)
            (src if j % 2 == 0 else drn).append(cx)
        # licon column's li: extend 0.08 past the cuts at both ends
        n = max(1, int((c_hi - c_lo - CUT) / (2 * CUT) + 1e-9) + 1)
        span = n * CUT + (n - 1) * CUT
        ylo = (c_lo + c_hi - span) / 2
        for cx in src + drn:
            self.lrect("li", cx - 0.085, ylo - 0.08, cx + 0.085, ylo + span + 0.08)
        nm = max(1, int((c_hi - c_lo - CUT) / (CUT + 0.19) + 1e-9) + 1)
        mspan = nm * CUT + (nm - 1) * 0.19
        mlo = (c_lo + c_hi - mspan) / 2
        mhi = mlo + mspan
        sbar = self.lrect("m1", 0.015, -0.55, L - 0.015, -0.25)
        for cx in src:
            self.lrect("m1", cx - 0.13, -0.55, cx + 0.13, mhi + 0.06)
        yc = w / 2
        for cx in drn:
            self.lrect("m1", cx - 0.13, min(mlo - 0.06, yc - 0.16), cx + 0.13, max(mhi + 0.06, yc + 0.16))
            self.lrect("via", cx - VIA1 / 2, yc - VIA1 / 2, cx + VIA1 / 2, yc + VIA1 / 2)
            self.lrect("m1", cx - 0.13, yc - 0.16, cx + 0.13, yc + 0.16)
        dbar = None
        if drn:
            dbar = self.lrect("m2", drn[0] - 0.16, yc - 0.16, drn[-1] + 0.16, yc + 0.16)
        gbar = None
        if gate_bar:
            bx1, bx2 = gates[0], gates[-1] + l
            if bx2 - bx1 < 0.27:
                m = (bx1 + bx2) / 2
                bx1, bx2 = m - 0.135, m + 0.135
            gy = w + GBAR_GAP
            self.lrect("poly", bx1, gy, bx2, gy + GBAR_H)
            cy1, cy2 = gy + 0.08, gy + 0.08 + CUT
            self.lcuts("licon", bx1 + 0.05, cy1, bx2 - 0.05, cy2, CUT, CUT)
            self.lrect("npc", bx1 - 0.05, cy1 - 0.1, bx2 + 0.05, cy2 + 0.1)
            self.lrect("li", bx1 - 0.03, cy1, bx2 + 0.03, cy2)
            self.lcuts("mcon", bx1, cy1, bx2, cy2, CUT, 0.19)
            gbar = self.lrect("m1", min(0.015, bx1 - 0.09), cy1 - 0.03, max(L - 0.015, bx2 + 0.09), cy2 + 0.03)
        top = w + GBAR_GAP + GBAR_H + 0.11 if gate_bar else w + ENDCAP
        box = self.lrect("diff", 0, 0, 0, 0) if False else None
        if flip:
            box = Box("box", x0 - IMP, y0 - top, x0 + L + IMP, y0 + 0.55)
        else:
            box = Box("box", x0 - IMP, y0 - 0.55, x0 + L + IMP, y0 + top)
        return {"g": gbar, "s": sbar, "d": dbar, "box": box, "L": L, "w": w,
                "src": [x0 + c for c in src], "drn": [x0 + c for c in drn]}

    # ---- taps ----------------------------------------------------------------
    def tap(self, kind, x1, y1, x2, y2):
        """A contacted tap strip (kind 'p': p+ in the substrate, 'n': n+ in an n-well).
        Horizontal if wider than tall. Returns its m1 strip."""
        self.at(0, 0)
        self.lrect("tap", x1, y1, x2, y2)
        self.lrect("psdm" if kind == "p" else "nsdm", x1 - IMP, y1 - IMP, x2 + IMP, y2 + IMP)
        if kind == "n":
            self.lrect("nwell", x1 - NW, y1 - NW, x2 + NW, y2 + NW)
        if x2 - x1 >= y2 - y1:
            cy = (y1 + y2) / 2
            self.cut_row("licon", x1 + 0.12, x2 - 0.12, cy, CUT, CUT)
            self.rect("li", x1 + 0.04, cy - 0.085, x2 - 0.04, cy + 0.085)
            self.cut_row("mcon", x1 + 0.12, x2 - 0.12, cy, CUT, 0.19)
            return self.rect("m1", x1 + 0.04, cy - 0.145, x2 - 0.04, cy + 0.145)
        cx = (x1 + x2) / 2
        self.cut_col("licon", y1 + 0.12, y2 - 0.12, cx, CUT, CUT)
        self.rect("li", cx - 0.085, y1 + 0.04, cx + 0.085, y2 - 0.04)
        self.cut_col("mcon", y1 + 0.12, y2 - 0.12, cx, CUT, 0.19)
        return self.rect("m1", cx - 0.145, y1 + 0.04, cx + 0.145, y2 - 0.04)

    # ---- res_high_po: body from (x0, y0), w across, l along; vertical, or horizontal ----
    def res_high_po(self, x0, y0, w, l, horizontal=False):
        """Returns the two heads' m1 ("lo": bottom or left, "hi": top or right) and "box"."""
        self.at(0, 0)

        def r(layer, a1, b1, a2, b2):
            # a: across the body (from x0 or y0), b: along it
            if horizontal:
                return self.rect(layer, x0 + b1, y0 + a1, x0 + b2, y0 + a2)
            return self.rect(layer, x0 + a1, y0 + b1, x0 + a2, y0 + b2)

        hd = 2.08
        r("poly", 0, -hd, w, l + hd)
        r("resid", 0, 0, w, l)
        rh = max(w / 2 + 0.2, 0.635)      # rpm 0.2 round the poly, and 1.27 wide at least
        r("rpm", w / 2 - rh, -hd - 0.2, w / 2 + rh, l + hd + 0.2)
        r("psdm", -0.11, -hd - 0.11, w + 0.11, l + hd + 0.11)
        r("npc", -0.095, -hd - 0.095, w + 0.095, l + hd + 0.095)
        m = w / 2
        slots = [(m - 0.095, m + 0.095)] if w < 1.0 else [(m - 0.45, m - 0.26), (m + 0.26, m + 0.45)]
        ncut = max(1, int((w - 0.12 - CUT) / (CUT + 0.19) + 1e-9) + 1)
        cspan = ncut * CUT + (ncut - 1) * 0.19
        heads = []
        for (ba, bb) in ((-2.0, 0.0), (l, l + 2.0)):
            for (sa, sb) in slots:
                r("licon", sa, ba, sb, bb)
            r("li", 0, ba - 0.08, w, bb + 0.08)
            for k in range(6):                      # mcon 0.17 on a 0.36 pitch along the head
                b1 = ba + k * 0.36
                for i in range(ncut):
                    a1 = (w - cspan) / 2 + i * (CUT + 0.19)
                    r("mcon", a1, b1, a1 + CUT, b1 + CUT)
            heads.append(r("m1", 0.03, ba - 0.07, w - 0.03, bb + 0.07))
        box = r("resid", 0, 0, 0, 0) if False else None
        if horizontal:
            box = Box("box", x0 - hd - 0.2, y0 + w / 2 - rh, x0 + l + hd + 0.2, y0 + w / 2 + rh)
        else:
            box = Box("box", x0 + w / 2 - rh, y0 - hd - 0.2, x0 + w / 2 + rh, y0 + l + hd + 0.2)
        return {"lo": heads[0], "hi": heads[1], "box": box}

    # ---- cap_mim_m3_1 (capm from (x0, y0), w x l; top plate m4 is the first terminal) ----
    def mim(self, x0, y0, w, l):
        self.at(0, 0)
        self.rect("capm", x0, y0, x0 + w, y0 + l)
        bot = self.rect("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
        top = self.rect("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
        # via3 0.2 on a 0.4 pitch, 0.3 inside capm (capm 0.14 and m4 0.065 round each)
        self.cut_array("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, VIA3, 0.2)
        return {"top": top, "bot": bot, "box": Box("box", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)}

    # ---- wires -------------------------------------------------------------------
    def wire(self, layer, pts, width):
        """Straight segments through pts (Manhattan), square ends."""
        self.at(0, 0)
        h = width / 2
        out = []
        for (xa, ya), (xb, yb) in zip(pts[:-1], pts[1:]):
            out.append(self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))
        return out

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y): lo, hi in 1..4."""
        for k in range(lo, hi):
            (self.via1, self.via2, self.via3)[k - 1](x, y)


def new_layout():
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def save_png(gds, png, w=900, h=700):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, w, h)


# ============================================================================
# figtoa_disc
# ============================================================================
def draw_disc(layout):
    """The discriminator (cells/disc.spice, subckt figtoa_disc).

    Floorplan, from the bottom: the p-tap rail (vss); the NMOS row, every
    diffusion's top edge at y = 0, gates contacted above; the routing channel
    (second-metal tracks); the PMOS row in one n-well, mirrored so that its
    gates face the channel; the n-tap rail (vdd); above it the MIM that holds
    the tail's gate (XCT), the preamp's loads and the stage-2 loads side by
    side. Left to right: the tail and its diode, the input quad, stage 2,
    stage 2's tail, the OTA with its bleeds beside its pair, the output
    mirror and the inverters; the hysteresis switches sit over stage 2,
    between the preamp's outputs and the inverters.
    Input pair XM1 / XM2: a cross-coupled quad of 2-finger lvt devices
    (A = XM1 upper left and lower right, B = XM2 upper right and lower
    left), the lower row mirrored so that both rows' sources meet in one
    strap (tp) between them; a dummy at each end of both rows. Each load is
    two halves in series, the pair's halves interleaved A B B A between
    dummy resistors. Stage-2 pair XM21 / XM22 as single fingers in the
    order A B B A between dummies.
    Channel: pa_n and pa_p run on tracks 3 and 5 with vbp between them;
    s2_n and s2_p on 6 and 8 with vbn between them; the output's cb and hit
    on 10 and 12, with a vdd track below cb and a vss track between cb and
    hit (they swing in opposite directions); dp and dn on 2 and 0.
    """
    d = Drawer(layout, "figtoa_disc")
    used = []          # (layer, x1, y1, x2, y2, net) of the wiring, for the overlap check below

    def note(b, net):
        used.append((b.layer, b.x1, b.y1, b.x2, b.y2, net))
        return b

    # ---- routing channel: track k at TY(k), second metal 0.37 wide on a 0.55 pitch ----
    T0 = 1.2

    def TY(k):
        return T0 + 0.55 * k

    track_of = {"tg": 0, "t2": 0, "dn": 0,
                "tp": 1, "hs": 1, "ts": 1,
                "inp": 2, "inn": 2, "dp": 2,
                "pa_n": 3, "co": 3,
                "vbp": 4,
                "pa_p": 5, "nd": 5,
                "s2_n": 6,
                "vbn": 7,
                "s2_p": 8,
                "vdd": 9,
                "cb": 10,
                "vss": 11,
                "hit": 12}
    NT = 13
    YP = TY(NT - 1) + 1.05          # PMOS diffusions' bottom edge
    span = {}                       # net -> [xmin, xmax] on its track

    def reach(net, x):
        a = span.setdefault(net, [x, x])
        a[0], a[1] = min(a[0], x), max(a[1], x)

    def gate(dev, x, net, up=True):
        """First-metal jog from a gate bar to the net's track, via1 there."""
        ty = TY(track_of[net])
        g = dev["g"]
        if up:
            note(d.rect("m1", x - 0.13, g.y1, x + 0.13, ty), net)
        else:
            note(d.rect("m1", x - 0.13, ty, x + 0.13, g.y2), net)
        d.via1(x, ty)
        note(Box("m1", x - 0.16, ty - 0.16, x + 0.16, ty + 0.16), net)
        reach(net, x)

    def vert(x, y_from, net, from_layer):
        """Third-metal line from a bar at (x, y_from) to the net's track."""
        ty = TY(track_of[net])
        if from_layer == "m1":
            d.stack(x, y_from, 1, 3)
        else:
            d.via2(x, y_from)
        note(d.rect("m3", x - 0.15, min(y_from, ty), x + 0.15, max(y_from, ty)), net)
        note(Box("m3", x - 0.25, y_from - 0.25, x + 0.25, y_from + 0.25), net)
        d.via2(x, ty, m3=0.33)
        note(Box("m3", x - 0.165, ty - 0.165, x + 0.165, ty + 0.165), net)
        reach(net, x)

    def drain(dev, x, net):
        db_ = dev["d"]
        if x < db_.x1 + 0.16 or x > db_.x2 - 0.16:      # carry the drain bar to x
            d.rect("m2", min(x - 0.16, db_.x1), db_.y1, max(x + 0.16, db_.x2), db_.y2)
        vert(x, db_.cy, net, "m2")

    def source(dev, x, net):
        vert(x, dev["s"].cy, net, "m1")

    def bridge(layer, b1, b2):
        """Joins two bars at the same height."""
        d.rect(layer, min(b1.x2, b2.x2), max(b1.y1, b2.y1), max(b1.x1, b2.x1), min(b1.y2, b2.y2))

    # ---- NMOS row: diffusion tops at y = 0 ------------------------------------------
    def nmos(x, w, l, nf=1, lvt=False):
        return d.mos(x, -w, "n", w, l, nf, lvt)

    RAIL_Y = -12.55                 # p-tap rail (vss): its m1 from RAIL_Y - 0.3 to RAIL_Y + 0.3
    to_rail = []                    # source bars tied down to the vss rail

    # tail XM3 (20 fingers of 10 um) and its diode XMT2 (2 of 10), gates joined
    MT2 = nmos(0.0, 10, 0.5, 2)
    M3 = nmos(2.5, 10, 0.5, 20)
    bridge("m1", MT2["g"], M3["g"])
    to_rail += [M3, MT2]
    drain(MT2, MT2["drn"][0], "tg")
    gate(M3, 5.0, "tg")
    drain(M3, M3["drn"][-1], "tp")            # the quad's tp joins this drain bar

    # input quad: 2 fingers of 5 um per quadrant, lvt; upper row at y = -5, lower row mirrored
    q0 = 19.2
    qx = [q0, q0 + 1.53, q0 + 3.70, q0 + 5.87]    # dummy, column 1, column 2, dummy
    UL = d.mos(qx[1], -5.0, "n", 5, 0.35, 2, lvt=True)                 # A: XM1 (inp, pa_n)
    UR = d.mos(qx[2], -5.0, "n", 5, 0.35, 2, lvt=True)                 # B: XM2 (inn, pa_p)
    LL = d.mos(qx[1], -5.8, "n", 5, 0.35, 2, lvt=True, flip=True)      # B
    LR = d.mos(qx[2], -5.8, "n", 5, 0.35, 2, lvt=True, flip=True)      # A
    DUL = d.mos(qx[0], -5.0, "n", 5, 0.35, 1, lvt=True)
    DLL = d.mos(qx[0], -5.8, "n", 5, 0.35, 1, lvt=True, flip=True)
    DUR = d.mos(qx[3], -5.0, "n", 5, 0.35, 1, lvt=True)
    DLR = d.mos(qx[3], -5.8, "n", 5, 0.35, 1, lvt=True, flip=True)
    d.rect("lvtn", qx[0] + SD - LVT, -10.8 - LVT, qx[3] + 0.93 - SD + LVT, LVT)
    # tp: both rows' source bars are one strap
    bridge("m1", UL["s"], UR["s"])
    note(Box("m1", UL["s"].x1, UL["s"].y1, UR["s"].x2, UR["s"].y2), "tp")
    # dummies: gate, source and drain on vss through a first-metal strap outside
    for dev_u, dev_l, xs in ((DUL, DLL, qx[0] - 0.3), (DUR, DLR, qx[3] + 0.93 - 0.25)):
        d.rect("m1", xs, RAIL_Y, xs + 0.55, dev_u["g"].y2)
        for dv in (dev_u, dev_l):
            if xs < qx[1]:          # the left dummies' drains are on their right: carry them over
                d.rect("m2", xs + 0.1, dv["d"].y1, dv["d"].x2, dv["d"].y2)
                d.via1(xs + 0.275, dv["d"].cy)
        note(Box("m1", xs, RAIL_Y, xs + 0.55, dev_u["g"].y2), "vss")
    # upper gates to the channel; drains up on third metal (a, b, c, d); tp up between the columns
    gate(UL, q0 + 2.0, "inp")
    gate(UR, q0 + 4.6, "inn")
    drain(UL, q0 + 1.7, "pa_n")
    drain(LL, q0 + 2.95, "pa_p")
    drain(UR, q0 + 3.85, "pa_p")
    drain(LR, q0 + 5.1, "pa_n")
    # tp leaves the strap on second metal to the left, into the tail's drain bar, so that
    # no tp line runs between the pa lines
    xt = M3["drn"][-1]
    note(d.rect("m2", xt - 0.16, -5.16, q0 + 1.86, -4.84), "tp")
    d.via1(q0 + 1.7, -5.3)
    # lower gates: inp on a line through LR's bar, inn on a line below; both up at the sides
    yl1 = LR["g"].cy
    yl2 = LR["g"].y1 - 0.55
    xi, xn = q0 - 0.8, q0 + 7.6
    d.via1(q0 + 4.5, yl1)
    note(d.rect("m2", xi - 0.15, yl1 - 0.15, q0 + 4.66, yl1 + 0.15), "inp")
    d.rect("m1", q0 + 2.0 - 0.13, yl2, q0 + 2.0 + 0.13, LL["g"].y1 + 0.05)
    d.via1(q0 + 2.0, yl2)
    note(d.rect("m2", q0 + 1.84, yl2 - 0.15, xn + 0.15, yl2 + 0.15), "inn")
    d.via2(xi, yl1)
    d.via2(xn, yl2)
    note(d.rect("m3", xi - 0.15, yl1, xi + 0.15, TY(track_of["inp"])), "inp")
    note(d.rect("m3", xn - 0.15, yl2, xn + 0.15, TY(track_of["inn"])), "inn")
    d.via2(xi, TY(track_of["inp"]))
    d.via2(xn, TY(track_of["inn"]))
    reach("inp", xi)
    reach("inn", xn)
    d.label("m3", "inp", xi, yl1 + 0.6)
    d.label("m3", "inn", xn, yl2 + 0.6)

    # stage-2 pair, A B B A (A = XM21: pa_p -> s2_n, B = XM22: pa_n -> s2_p), dummies at the ends
    sx = [27.7 + 1.43 * i for i in range(6)]
    S2 = [nmos(x, 2, 0.25, 1) for x in sx]
    DS1, A1, B1, B2, A2, DS2 = S2
    for a, b in zip(S2[1:4], S2[2:5]):
        bridge("m1", a["s"], b["s"])
    note(Box("m1", A1["s"].x1, A1["s"].y1, A2["s"].x2, A2["s"].y2), "t2")
    gate(A1, A1["box"].x1 + 0.5, "pa_p")
    gate(A2, A2["box"].x1 + 0.5, "pa_p")
    gate(B1, B1["box"].x1 + 0.5, "pa_n")
    gate(B2, B2["box"].x1 + 0.5, "pa_n")
    drain(A1, A1["drn"][0], "s2_n")
    drain(A2, A2["drn"][0], "s2_n")
    drain(B1, B1["drn"][0], "s2_p")
    drain(B2, B2["drn"][0], "s2_p")
    source(A1, (A1["drn"][0] + B1["drn"][0]) / 2, "t2")
    for dv in (DS1, DS2):           # dummies: all on vss
        d.rect("m1", dv["s"].x1, dv["s"].y1, dv["s"].x1 + 0.26, dv["g"].y2)
        d.rect("m2", dv["s"].x1, dv["d"].y1, dv["d"].x2, dv["d"].y2)
        d.via1(dv["s"].x1 + 0.16, dv["d"].cy)
        to_rail.append(dv)
    M23 = nmos(36.3, 6, 1, 2)
    to_rail.append(M23)
    drain(M23, M23["drn"][0], "t2")
    gate(M23, 36.6, "vbn")

    # OTA: bleed XB1 (dp), pair XM5 (s2_p -> dp) / XM6 (s2_n -> dn) on ts, bleed XB2 (dn), tail XM7
    B1_ = nmos(39.8, 2, 1, 1)
    M5 = nmos(42.0, 2, 0.15, 2)
    M6 = nmos(43.8, 2, 0.15, 2)
    B2_ = nmos(45.6, 2, 1, 1)
    M7 = nmos(47.8, 4, 1, 2)
    bridge("m1", M5["s"], M6["s"])
    bridge("m1", B2_["g"], M7["g"])
    note(Box("m1", M5["s"].x1, M5["s"].y1, M6["s"].x2, M6["s"].y2), "ts")
    to_rail += [B1_, B2_, M7]
    gate(B1_, 41.1, "vbn")
    drain(B1_, 40.885, "dp")              # in line with XP5x's drain
    gate(M5, 42.9, "s2_p")
    gate(M6, 44.7, "s2_n")
    drain(M5, M5["drn"][0], "dp")
    drain(M6, M6["drn"][0], "dn")
    source(M5, 43.5, "ts")
    drain(B2_, B2_["drn"][0], "dn")
    drain(M7, M7["drn"][0], "ts")
    gate(M7, 50.3, "vbn")
    # output mirror XN9 (diode) / XN10, inverters XN14 / XN15
    N9 = nmos(51.3, 1, 0.15, 1)
    N10 = nmos(52.65, 2, 0.15, 1)
    bridge("m1", N9["g"], N10["g"])
    N14 = nmos(54.0, 1.5, 0.15, 1)
    N15 = nmos(55.35, 1.3, 0.15, 1)
    to_rail += [N9, N10, N14, N15]
    gate(N9, 51.45, "nd")
    drain(N9, N9["drn"][0], "nd")
    drain(N10, N10["drn"][0], "co")
    gate(N14, 54.15, "co")
    drain(N14, N14["drn"][0], "cb")
    gate(N15, 55.5, "cb")
    drain(N15, N15["drn"][0], "hit")

    # vss rail: p-tap under a wide first-metal strap; sources tied down to it
    XR = 57.4
    d.tap("p", -1.4, RAIL_Y - 0.145, XR, RAIL_Y + 0.145)
    d.rect("m1", -1.4, RAIL_Y - 0.3, XR, RAIL_Y + 0.3)
    for dv in to_rail:
        d.rect("m1", dv["s"].x1, RAIL_Y, dv["s"].x2, dv["s"].y2)
    d.label("m1", "vss", 30.0, RAIL_Y)
    d.rect("nsdm", -0.2, -10.8 - IMP, XR - 0.5, IMP)        # one n+ implant over the row

    # ---- PMOS row, mirrored: diffusion bottoms at YP, gates below facing the channel ----
    def pmos(x, w, l, nf=1, lvt=False):
        return d.mos(x, YP + w, "p", w, l, nf, lvt, flip=True)

    MT1 = pmos(12.0, 6, 1, 2)
    gate(MT1, 12.5, "vbp", up=False)
    drain(MT1, MT1["drn"][0], "tg")
    # hysteresis: XP11 (Ih from vbp into hs), XP12 (hit: hs -> pa_n), XP13 (cb: hs -> pa_p)
    # their drain lines fall between stage 2's drain lines (29.8, 31.2, 32.7, 34.1)
    P11 = pmos(27.465, 0.7, 1, 1)
    P12 = pmos(29.945, 0.42, 0.15, 1)
    P13 = pmos(31.375, 0.42, 0.15, 1)
    gate(P11, 27.77, "vbp", up=False)
    drain(P11, P11["drn"][0], "hs")
    gate(P12, 30.1, "hit", up=False)
    gate(P13, 31.53, "cb", up=False)
    drain(P12, P12["drn"][0], "pa_n")
    drain(P13, P13["drn"][0], "pa_p")
    bridge("m1", P12["s"], P13["s"])
    hx = 33.39
    d.rect("m1", P13["s"].x1, P13["s"].y1, hx + 0.16, P13["s"].y2)
    source(dict(P13, s=Box("m1", hx - 0.16, P13["s"].y1, hx + 0.16, P13["s"].y2)), hx, "hs")
    # OTA loads over their pair: XP5x (dp), XP5 (dp diode), XP6 (dn diode), XP6x (dn); XP7, XP8
    P5x = pmos(40.3, 0.42, 0.15, 1)
    P5 = pmos(42.0, 2, 0.15, 1)
    P6 = pmos(43.8, 2, 0.15, 1)
    P6x = pmos(45.5, 0.42, 0.15, 1)
    P7 = pmos(47.3, 4, 0.15, 1)
    P8 = pmos(48.7, 2, 0.15, 1)
    P14 = pmos(52.0, 0.42, 0.15, 1)
    P15 = pmos(53.4, 3.2, 0.15, 1)
    gate(P5x, 40.45, "dn", up=False)
    drain(P5x, P5x["drn"][0], "dp")
    gate(P5, 42.15, "dp", up=False)
    drain(P5, P5["drn"][0], "dp")
    gate(P6, 43.95, "dn", up=False)
    drain(P6, P6["drn"][0], "dn")
    gate(P6x, 45.65, "dp", up=False)
    drain(P6x, P6x["drn"][0], "dn")
    gate(P7, 47.45, "dp", up=False)
    drain(P7, P7["drn"][0], "co")
    gate(P8, 48.85, "dn", up=False)
    drain(P8, P8["drn"][0], "nd")
    gate(P14, 52.15, "co", up=False)
    drain(P14, P14["drn"][0], "cb")
    gate(P15, 53.55, "cb", up=False)
    drain(P15, P15["drn"][0], "hit")
    to_vdd = [MT1, P11, P5x, P5, P6, P6x, P7, P8, P14, P15]

    # vdd rail: n-tap under a wide first-metal strap over the PMOS row
    VR = YP + 6.9
    d.rect("nwell", 11.6, YP - NW, XR, VR + 0.6)
    d.tap("n", 11.8, VR - 0.145, XR - 0.2, VR + 0.145)
    d.rect("m1", -1.4, VR - 0.3, XR, VR + 0.3)
    for dv in to_vdd:
        d.rect("m1", dv["s"].x1, dv["s"].y1, dv["s"].x2, VR)
    d.rect("psdm", 11.8, YP - IMP, XR - 0.5, YP + 6 + IMP)      # one p+ implant over the row
    d.label("m1", "vdd", 30.0, VR)

    # ---- loads above the vdd rail, each resistor as two halves in series, the halves of a
    #      pair interleaved A B B A between dummy rows (both heads of a dummy on vdd) ----
    def load_group(x0, y0, w, l, pitch, out_x, outs, join_left, vdd_x):
        """Rows D A2 B2 B1 A1 D from y0 up (A B B A). The A1 and B1 halves run from vdd, the A2 and
        B2 halves end at outs = (net of A, net of B); heads on the out side: vdd (A1, B1,
        dummies) on a second-metal strap at vdd_x, outputs up on third metal at
        out_x = (x of A, x of B); heads on the other side: A1-A2 on second metal,
        B1-B2 on first metal."""
        rows = [d.res_high_po(x0, y0 + pitch * i, w, l, horizontal=True) for i in range(6)]
        group_implants(d, rows)
        out = "lo" if not join_left else "hi"
        jn = "hi" if not join_left else "lo"
        D1, A2, B2, B1, A1, D2 = rows              # the outputs' rows lowest, nearest the channel
        for r in (D1, D2):                          # dummies: heads joined along the body
            d.rect("m1", r["lo"].x2 - 0.1, r["lo"].cy - 0.15, r["hi"].x1 + 0.1, r["lo"].cy + 0.15)
        top = D2[out].cy
        d.rect("m2", vdd_x - 0.2, VR, vdd_x + 0.2, top + 0.16)
        for r in (D1, A1, B1, D2):
            d.via1(vdd_x, r[out].cy)
        d.via1(vdd_x, VR)
        vert(out_x[0], A2[out].cy, outs[0], "m1")
        vert(out_x[1], B2[out].cy, outs[1], "m1")
        jx = A1[jn].cx
        d.rect("m1", B1[jn].x1 + 0.1, B1[jn].cy, B1[jn].x2 - 0.1, B2[jn].cy)      # B1-B2
        d.via1(jx + (0.5 if not join_left else -0.5), A1[jn].cy)
        d.via1(jx + (0.5 if not join_left else -0.5), A2[jn].cy)
        d.rect("m2", jx + (0.3 if not join_left else -0.7), A1[jn].cy,
               jx + (0.7 if not join_left else -0.3), A2[jn].cy)                 # A1-A2
        return rows

    #      Preamp: XR1a/b (pa_n) = A, XR2a/b (pa_p) = B; outputs at the left heads, in line
    #      with the quad's drain lines; vdd on a strap at the left; halves joined at the right.
    load_group(q0 + 3.0, VR + 1.0, 1.41, 5.4, 2.2, (q0 + 1.7, q0 + 2.95), ("pa_n", "pa_p"), False, q0 + 1.1)
    #      Stage 2: XR21a/b (s2_n) = A, XR22a/b (s2_p) = B; outputs at the left heads, down
    #      over stage 2's tail, between stage 2 and the OTA; joined at the right.
    load_group(38.7, VR + 1.0, 0.69, 11.94, 1.75, (37.55, 38.35), ("s2_n", "s2_p"), False, 36.95)

    # ---- XCT: 16 x 16 um MIM over the tail, above the rail; top plate (tg) on fourth
    #      metal down to the channel, bottom plate (vss) on third metal down the left edge ----
    C = d.mim(0.6, VR + 0.9, 16, 16)
    d.rect("m4", 7.75, TY(track_of["tg"]) - 0.25, 8.25, C["top"].y1 + 0.5)
    d.via3(8.0, TY(track_of["tg"]))
    d.via2(8.0, TY(track_of["tg"]))
    reach("tg", 8.0)
    d.rect("m3", -1.35, C["bot"].y1, C["bot"].x1 + 0.1, C["bot"].y1 + 0.6)
    d.rect("m3", -1.35, RAIL_Y, -0.85, C["bot"].y1 + 0.6)
    d.stack(-1.1, RAIL_Y, 1, 3)

    # ---- shields: the bias tracks run on between the sensitive pairs of tracks (vbp
    #      between pa_n and pa_p, vbn between s2_n and s2_p); a vdd track keeps cb off s2_p,
    #      a vss track keeps cb and hit apart ----
    reach("vbp", q0 + 1.0)
    reach("vbp", 34.6)
    reach("vbn", 28.6)
    reach("vdd", 28.6)
    reach("vdd", XR - 0.6)
    vert(25.0, VR, "vdd", "m1")
    reach("vss", 29.6)
    reach("vss", XR - 0.1)
    d.rect("m3", XR - 0.35, RAIL_Y, XR + 0.15, TY(track_of["vss"]) + 0.165)
    d.stack(XR - 0.1, RAIL_Y, 1, 3)
    d.via2(XR - 0.1, TY(track_of["vss"]), m3=0.33)
    note(Box("m3", XR - 0.35, RAIL_Y, XR + 0.15, TY(track_of["vss"]) + 0.165), "vss")

    # ---- the channel's tracks ----
    for net, (x1, x2) in span.items():
        ty = TY(track_of[net])
        note(d.rect("m2", x1 - 0.2, ty - 0.185, x2 + 0.2, ty + 0.185), net)
    d.label("m2", "pa_n", q0 + 6.0, TY(track_of["pa_n"]))
    d.label("m2", "pa_p", q0 + 6.0, TY(track_of["pa_p"]))
    d.label("m2", "tp", q0, TY(track_of["tp"]))
    d.label("m2", "hit", span["hit"][1], TY(track_of["hit"]))
    d.label("m2", "vbn", span["vbn"][1], TY(track_of["vbn"]))
    d.label("m2", "vbp", span["vbp"][0], TY(track_of["vbp"]))

    check_overlaps(used)
    return d


def group_implants(d, group):
    """One rpm, psdm and npc over a group of resistors side by side (rpm spacing 0.84)."""
    x1 = min(r["box"].x1 for r in group)
    x2 = max(r["box"].x2 for r in group)
    y1 = min(r["box"].y1 for r in group)
    y2 = max(r["box"].y2 for r in group)
    d.rect("rpm", x1, y1, x2, y2)
    d.rect("psdm", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
    d.rect("npc", x1 + 0.105, y1 + 0.105, x2 - 0.105, y2 - 0.105)


def check_overlaps(used):
    """Fails on two wiring shapes of different nets on one layer closer than its spacing."""
    space = {"m1": 0.14, "m2": 0.14, "m3": 0.3}
    bad = []
    for i, a in enumerate(used):
        for b in used[i + 1:]:
            if a[0] != b[0] or a[5] == b[5]:
                continue
            s = space[a[0]] - 1e-6
            if a[1] < b[3] + s and b[1] < a[3] + s and a[2] < b[4] + s and b[2] < a[4] + s:
                bad.append((a, b))
    for a, b in bad:
        print("too close: %s %s and %s %s" % (a[5], a[1:5], b[5], b[1:5]), file=sys.stderr)
    if bad:
        raise SystemExit("figtoa_disc: %d wiring conflicts" % len(bad))


# ============================================================================
# figtoa_dac
# ============================================================================
# Floorplan (y up):
#
#   drivers: the twelve inverters in one row over the middle of the switch
#     strip, each output going down to its bus on third metal between two
#     unit tracks
#   switch strip: one dump switch XD over one steering switch XS on each unit's
#     own third-metal track; the sd and sr buses (second metal) run between the
#     two rows of switches, the ref strap below them, the vss strap above
#   PMOS array: 24 x 3 units (63 switched, 8 of the diode, 1 dummy) in a ring of
#     dummies, every unit and dummy one finger 8/4; an n-tap row in each channel
#     where source bars face, an n-tap ring
#   NMOS array: 8 x 4 units (8 reference, 24 pedestal) in a ring of dummies,
#     a p-tap row every two rows, a p-tap ring  | cascode XMCP, XMCD, XMCB; MIM XCCP
#
# Rows of units alternate upright and turned over, so that the gate bars of a
# pair of rows face each other across a gate channel (the gate line: vgp or
# vbr on a second-metal strap) and their source bars face the next pair's
# across a tap channel (the tap row and the supply on first metal).
#
# A PMOS unit is drawn as the schematic's one device, 8/4 in one finger
# (4.58 x 8 of diffusion): Magic extracts one transistor per unit, and the
# kit's bin for w = 8 is the one the schematic was simulated with. The dummies
# have the same outline, so the edge units see the same neighbours as the
# inner ones, and one net on all four terminals, so the simulated netlist
# leaves them out (layout/reduce_extracted.py). Three rows of units put a
# column's three drain tracks, and so its three switch pairs, on a 1.66 um
# pitch (a switch's diffusion is 1.08 um at most).

# The PMOS array's map, top row first: a unit's bit, R a unit of the vgp diode,
# X a dummy. It is point-symmetric about the array's centre (every cell's
# mirror holds the same symbol, but bit 0's, which is the dummy X), so every
# bit and the diode have their centroid there and a linear gradient cancels in
# each. The cells were dealt (a search over the left half, the right half its
# mirror) so that each bit's and the diode's mean squared distance from the
# centre along the rows is close to the array's, 1190 um^2: 1197 (bit 5), 1203
# (bit 4), 1246 (bit 3), 1209 (diode), 1395 (bits 2 and 1). A bowl-shaped
# gradient then moves every bit by about the same fraction as the whole, which
# keeps the steps equal. Across the rows the array's is 57 um^2: bits 5, 4, 3
# and the diode have 59, 54, 64 and 64. No two units of bit 5 sit side by side
# in a row; bit 0 is next to the centre.
DAC_PMAP = (
    "4 5 R 5 3 5 4 5 3 5 R 5 X 2 5 4 5 4 5 4 5 R 5 3",
    "5 2 4 5 1 5 4 5 R 4 5 3 3 5 4 R 5 4 5 1 5 4 2 5",
    "3 5 R 5 4 5 4 5 4 5 2 0 5 R 5 3 5 4 5 3 5 R 5 4",
)
# The NMOS array's map, top row first: R a reference unit (drain vgp), P a
# pedestal unit (drain dp). Point-symmetric; one R in every column, two in
# every row.
DAC_NMAP = (
    "P R P P P R P P",
    "R P P P R P P P",
    "P P P R P P P R",
    "P P R P P P R P",
)

DAC_PU = (8.0, 4.0, 1)    # PMOS unit 8/4 in one finger, as in the schematic: one extracted device per unit
DAC_NU = (2.88, 8.0, 1)   # NMOS unit 2.88/8 in one finger (wn of the bias diode; L = 8 for matching)
DAC_PCOLS, DAC_PROWS = 24, 3   # the PMOS units' grid, inside its ring of dummies
DAC_NCOLS, DAC_NROWS = 8, 4    # the NMOS units' grid, inside its ring of dummies
DAC_PPX = 4.98            # PMOS column pitch: 4.58 of diffusion and 0.4 between
DAC_NPX = 8.98            # NMOS column pitch: 8.58 of diffusion and 0.4 between
DAC_TAPCH = 1.2           # tap channel: 0.5 tap row, 0.35 from each diffusion
DAC_GATECH = 1.3          # gate channel: the two gate bars' npc 0.28 apart
DAC_SLOT = 1.66           # = DAC_PPX / DAC_PROWS: the tracks, and so the switch pairs, on one even pitch
DAC_SLOT0 = 0.65          # a unit's drain track: column x + DAC_SLOT0 + (row - 1) * DAC_SLOT, on its drain bar (0.3 to 4.28)
DAC_INV = 2 * DAC_SLOT    # inverter pitch in the driver row: every output over a gap between two tracks
DAC_INV_OUT = 0.585       # an inverter's output (its drain column) right of its diffusion's left edge
DAC_TRACK = 0.4           # a unit's drain track (m3)


def dac_check_maps():
    """The maps hold the netlist's units, symmetric about the arrays' centres."""
    assert abs(DAC_SLOT * DAC_PROWS - DAC_PPX) < 1e-9, "a column's tracks on the slot pitch"
    rows = [r.split() for r in DAC_PMAP]
    assert len(rows) == DAC_PROWS and all(len(r) == DAC_PCOLS for r in rows), "PMOS map shape"
    flat = "".join("".join(r) for r in rows)
    want = {"5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "R": 8, "X": 1}
    assert all(flat.count(k) == n for k, n in want.items()) and len(flat) == sum(want.values()), "PMOS map counts"
    for r, row in enumerate(rows):
        for c, s in enumerate(row):
            m = rows[DAC_PROWS - 1 - r][DAC_PCOLS - 1 - c]
            assert m == s or {s, m} == {"0", "X"}, "PMOS map not point-symmetric at %d,%d" % (c, r)
    nrows = [r.split() for r in DAC_NMAP]
    assert len(nrows) == DAC_NROWS and all(len(r) == DAC_NCOLS for r in nrows), "NMOS map shape"
    assert "".join("".join(r) for r in nrows).count("R") == 8
    for r, row in enumerate(nrows):
        for c, s in enumerate(row):
            assert nrows[DAC_NROWS - 1 - r][DAC_NCOLS - 1 - c] == s, "NMOS map not point-symmetric"


def dac_rows(n, y0, w):
    """Diffusion bottoms of n rows of units w tall: row 0 turned over, then
    alternating; a tap channel above each turned-over row, a gate channel above
    each upright one."""
    ys = [y0]
    for k in range(n - 1):
        ys.append(ys[-1] + w + (DAC_TAPCH if k % 2 == 0 else DAC_GATECH))
    return ys


def dac_dev(d, x, yb, kind, w, l, nf=1, up=True, lvt=False):
    """Drawer.mos with the diffusion's lower left at (x, yb) either way up:
    up puts the gate bar above, else below (and the source bar above)."""
    dev = d.mos(x, yb if up else yb + w, kind, w, l, nf=nf, lvt=lvt, flip=not up)
    dev.update(x=x, yb=yb, mid=yb + w / 2, kind=kind)
    return dev


def dac_tie(d, dev):
    """A dummy: gate, drain and source joined on first metal down the drain column."""
    cx = dev["drn"][0]
    d.rect("m1", cx - 0.13, min(dev["g"].y1, dev["s"].y1), cx + 0.13, max(dev["g"].y2, dev["s"].y2))


def dac_vias(d, lo, x1, y1, x2, y2):
    """Vias from metal lo to lo + 1 filling a box, both metals drawn over it."""
    a, cut, b, size, space = {1: ("m1", "via", "m2", VIA1, 0.17), 2: ("m2", "via2", "m3", VIA2, 0.2),
                              3: ("m3", "via3", "m4", VIA3, 0.2)}[lo]
    d.rect(a, x1, y1, x2, y2)
    d.rect(b, x1, y1, x2, y2)
    d.cut_array(cut, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, size, space)


def dac_ring(d, kind, x1, y1, x2, y2, t=0.5):
    """A tap ring t wide whose outer edge is the box; returns its bars' m1 strips."""
    bars = [d.tap(kind, x1, y1, x2, y1 + t), d.tap(kind, x1, y2 - t, x2, y2),
            d.tap(kind, x1, y1 + t, x1 + t, y2 - t), d.tap(kind, x2 - t, y1 + t, x2, y2 - t)]
    for xa in (x1, x2 - t):       # join the bars' m1 at the corners
        d.rect("m1", xa + 0.06, y1 + 0.06, xa + t - 0.06, y1 + t + 0.2)
        d.rect("m1", xa + 0.06, y2 - t - 0.2, xa + t - 0.06, y2 - 0.06)
    return bars


def dac_array(d, kind, cols, rows, px, x0, y0, unit, sym):
    """A grid of units (outer ring of dummies included), diffusion of column 0
    at x0, of row 0 at y0. sym(col, row) gives a unit's symbol, None for a dummy.
    Returns the units by (col, row) and the rows' diffusion bottoms."""
    w, l, nf = unit
    ys = dac_rows(rows, y0, w)
    units = {}
    for g in range(cols):
        for r in range(rows):
            dev = dac_dev(d, x0 + g * px, ys[r], kind, w, l, nf=nf, up=r % 2 == 1)
            dev["sym"] = sym(g, r)
            if dev["sym"] in (None, "X"):
                dac_tie(d, dev)
            else:       # the drain bar across the unit, for the via to its own track
                d.rect("m2", dev["x"] + 0.3, dev["mid"] - 0.16, dev["x"] + dev["L"] - 0.3, dev["mid"] + 0.16)
            units[g, r] = dev
    for r in range(rows):
        dac_implant(d, [units[g, r] for g in range(cols)])
    return units, ys


def dac_implant(d, devs):
    """One implant over a row of devices of one kind: their own stop 0.25 apart,
    under the 0.38 that nsdm and psdm need."""
    a, b = devs[0], devs[-1]
    lay = "nsdm" if a["kind"] == "n" else "psdm"
    d.rect(lay, a["x"] - IMP, a["yb"] - IMP, b["x"] + b["L"] + IMP, a["yb"] + a["w"] + IMP)


def dac_tap_channels(d, kind, units, ys, cols, rows, w, xr1, xr2):
    """Tap rows in the channels where source bars face, with the supply's m1
    band across the array from ring bar to ring bar. Returns the bands' y."""
    out = []
    x1 = units[0, 0]["x"]
    x2 = units[cols - 1, 0]["x"] + units[cols - 1, 0]["L"]
    for k in range(0, rows - 1, 2):
        ya = ys[k + 1]
        d.tap(kind, x1, ya - 0.85, x2, ya - 0.35)
        d.rect("psdm" if kind == "p" else "nsdm", xr1, ya - 0.85 - IMP, xr2, ya - 0.35 + IMP)   # into the ring's
        d.rect("m1", xr1, ya - DAC_TAPCH + 0.25, xr2, ya - 0.25)
        out.append(ya - DAC_TAPCH / 2)
    return out


def dac_gate_channels(d, units, ys, cols, rows, w, sx1, sx2):
    """Gate channels: each row's gate bars joined on first metal (dummies left
    out), vias every few um up to a second-metal strap from sx1 to sx2.
    Returns the straps' centre y."""
    out = []
    for k in range(1, rows - 1, 2):
        lo, hi = ys[k] + w, ys[k + 1]
        for r in (k, k + 1):
            run = []
            for g in range(cols + 1):
                dev = units.get((g, r))
                if dev is not None and dev["sym"] not in (None, "X"):
                    run.append(dev)
                    continue
                if run:
                    gb = run[0]["g"]
                    d.rect("m1", run[0]["x"] + 0.015, gb.y1, run[-1]["x"] + run[-1]["L"] - 0.015, gb.y2)
                    for u in run:
                        for fx in (0.12, 0.5, 0.88):
                            d.via1(u["x"] + fx * u["L"], gb.cy)
                    run = []
        d.rect("m2", sx1, lo + 0.12, sx2, hi - 0.12)
        out.append((lo + hi) / 2)
    return out


def dac_inverter(d, x, yn):
    """A driver inverter: nfet 0.84/0.15 upright at (x, yn), pfet 1.68/0.15
    turned over above it with its gate bar on the nfet's (one poly bar), the
    output on a second-metal strap from drain to drain. Gate bar extended 0.6
    to the left for the input's via at x - 0.45."""
    n = dac_dev(d, x, yn, "n", 0.84, 0.15, up=True)    # 0.84/1.68 at L 0.15: ~0.1 ns into 32 switch gates
    p = dac_dev(d, x, yn + 0.84 + 0.65, "p", 1.68, 0.15, up=False)
    ox = n["drn"][0]
    assert abs(ox - x - DAC_INV_OUT) < 1e-6
    d.rect("m2", ox - 0.16, n["mid"] - 0.16, ox + 0.16, p["mid"] + 0.16)
    gb = n["g"]
    d.rect("m1", x - 0.61, gb.y1, gb.x2, gb.y2)
    d.via1(x - 0.45, gb.cy)
    return {"n": n, "p": p, "out": ox, "in": x - 0.45, "gy": gb.cy}


def dac_drivers(d, bits, x0, ytap, vdd_xs):
    """The two inverters of each bit in `bits`, left to right from x0 on the
    DAC_INV pitch: a p-tap row (vss) at ytap, the nfets above it, the pfets
    above them and an n-tap row (vdd) on top, its m1 carried out to the vdd
    straps (m3) at vdd_xs. Returns the outputs' x by net, the inputs' x by
    bit, the nfets' drain y, the gate y and the two tap rows."""
    n_inv = 2 * len(bits)
    xs = [x0 + k * DAC_INV for k in range(n_inv)]
    yn = ytap + 0.85
    ptap = d.tap("p", xs[0] - 0.9, ytap, xs[-1] + 1.6, ytap + 0.5)
    ntap = d.tap("n", xs[0] - 0.9, yn + 3.52, xs[-1] + 1.6, yn + 4.02)
    d.rect("nwell", xs[0] - 1.1, yn + 1.31, xs[-1] + 1.8, yn + 4.2)
    d.rect("m1", min([xs[0] - 0.9] + [v - 0.5 for v in vdd_xs]), ntap.y1,
           max([xs[-1] + 1.6] + [v + 0.5 for v in vdd_xs]), ntap.y2)
    for vx in vdd_xs:
        d.stack(vx, ntap.cy, 1, 3)
    outs, ins = {}, {}
    for i, b in enumerate(bits):
        a = dac_inverter(d, xs[2 * i], yn)        # first inverter: sr = not d
        c = dac_inverter(d, xs[2 * i + 1], yn)    # second: sd = not sr
        d.rect("m2", a["out"] - 0.16, a["gy"] - 0.16, c["in"] + 0.16, a["gy"] + 0.16)
        d.stack(a["in"], a["gy"], 2, 3)
        outs["sr%d" % b], outs["sd%d" % b], ins[b] = a["out"], c["out"], a["in"]
        for inv in (a, c):
            d.stack(inv["out"], inv["n"]["mid"], 2, 3)
    return outs, ins, yn + 0.42, yn + 1.165, ptap, ntap


def draw_dac(layout):
    """The threshold DAC (cells/dac.spice, subckt figtoa_dac)."""
    d = Drawer(layout, "figtoa_dac")
    dac_check_maps()
    pw, nw = DAC_PU[0], DAC_NU[0]

    # ---- NMOS array: 10 x 6 with its dummies, p-tap ring -------------------------------
    ncol, nrow = DAC_NCOLS + 2, DAC_NROWS + 2
    nsym = lambda g, r: (DAC_NMAP[DAC_NROWS - r].split()[g - 1]
                         if 1 <= g <= DAC_NCOLS and 1 <= r <= DAC_NROWS else None)
    nun, nys = dac_array(d, "n", ncol, nrow, DAC_NPX, 0.0, 1.6, DAC_NU, nsym)
    nx2 = (ncol - 1) * DAC_NPX + nun[ncol - 1, 0]["L"]
    nring = dac_ring(d, "p", -0.9, nys[0] - 1.4, nx2 + 0.9, nys[-1] + nw + 1.4)
    dac_tap_channels(d, "p", nun, nys, ncol, nrow, nw, -0.86, nx2 + 0.86)
    # drain lines in the tap channels: vgp 0.3 and dp 0.9 under the upper row
    xd = nun[ncol - 1, 0]["x"]    # the right dummy column
    vgp_x = (1.0, 3.0)            # vgp strap (m3) over the left dummy columns, up into the PMOS array
    vbr_x = (xd + 1.2, xd + 2.7)  # vbr strap (m3) over the right dummy column
    dp_x = (xd + 4.7, xd + 6.2)   # dp strap (m3) beside it
    lines = {}
    for k in range(0, nrow - 1, 2):
        ya = nys[k + 1]
        lines[k, "vgp"] = ya - 0.3
        lines[k, "dp"] = ya - 0.9
        d.rect("m2", vgp_x[0], ya - 0.5, nun[ncol - 2, 0]["x"] + nun[ncol - 2, 0]["L"], ya - 0.1)
        d.rect("m2", nun[1, 0]["x"], ya - 1.1, dp_x[1], ya - 0.7)
        dac_vias(d, 2, vgp_x[0], ya - 0.5, vgp_x[1], ya - 0.1)
        dac_vias(d, 2, dp_x[0], ya - 1.1, dp_x[1], ya - 0.7)
    for (g, r), u in nun.items():
        if u["sym"] is None:
            continue
        k = r - 1 if r % 2 == 1 else r      # upright rows use the tap channel below, the others the one above
        sx = u["x"] + (3.0 if r <= 2 else 5.5)
        ly = lines[k, "vgp" if u["sym"] == "R" else "dp"]
        d.via2(sx, u["mid"])
        d.via2(sx, ly)
        d.wire("m3", [(sx, u["mid"]), (sx, ly)], DAC_TRACK)
    vbr_y = dac_gate_channels(d, nun, nys, ncol, nrow, nw, nun[1, 0]["x"], vbr_x[1])
    for yc in vbr_y:
        dac_vias(d, 2, vbr_x[0], yc - 0.5, vbr_x[1], yc + 0.5)
    ntop = nys[-1] + nw + 1.4

    # ---- PMOS array: 26 x 5 with its dummies, n-tap ring, one n-well with the strip ----------
    pcol, prow = DAC_PCOLS + 2, DAC_PROWS + 2
    psym = lambda g, r: (DAC_PMAP[DAC_PROWS - r].split()[g - 1]
                         if 1 <= g <= DAC_PCOLS and 1 <= r <= DAC_PROWS else None)
    py0 = ntop + 1.2 + 0.18 + 1.4
    pun, pys = dac_array(d, "p", pcol, prow, DAC_PPX, 0.0, py0, DAC_PU, psym)
    px2 = (pcol - 1) * DAC_PPX + pun[pcol - 1, 0]["L"]
    pr1, pr2 = pys[0] - 1.4, pys[-1] + pw + 1.4
    pring = dac_ring(d, "n", -0.9, pr1, px2 + 0.9, pr2)
    dac_tap_channels(d, "n", pun, pys, pcol, prow, pw, -0.86, px2 + 0.86)
    top = prow - 1
    if top % 2 == 0:              # the top row is turned over: its source bars onto the ring's top bar (vdd)
        d.rect("m1", 0.015, pys[top] + pw + 0.25, px2 - 0.015, pr2 - 0.25)
    xd = pun[pcol - 1, 0]["x"]    # the right dummy column (4.58 wide)
    ref_x = (xd + 0.2, xd + 1.9)  # ref strap (m3) from the switch strip down to the cascode
    vgpr_x = (xd + 2.4, xd + 4.38)   # the second vgp strap (within the array)
    vdd_xs = (2.29, xd + 3.1)     # the drivers' vdd straps (m3, above the array) over the dummy columns
    vgp_y = dac_gate_channels(d, pun, pys, pcol, prow, pw, vgp_x[0], vgpr_x[1])
    for yc in vgp_y:
        for xa, xb in (vgp_x, vgpr_x):
            dac_vias(d, 2, xa, yc - 0.45, xb, yc + 0.45)
    d.rect("m3", vgp_x[0], lines[0, "vgp"] - 0.2, vgp_x[1], vgp_y[-1] + 0.45)
    d.rect("m3", vgpr_x[0], vgp_y[0] - 0.45, vgpr_x[1], vgp_y[-1] + 0.45)

    # ---- switch strip above the PMOS array ---------------------------------------------------
    ys0 = pr2 + 2.0               # XS diffusion bottom
    ybd = ys0 + 9.4               # XD diffusion bottom
    sr_y = {b: ys0 + 1.85 + 0.6 * b for b in range(6)}
    sd_y = {b: ys0 + 5.45 + 0.6 * b for b in range(6)}
    switches = []                 # (x of the track, bit)
    row_s, row_d = [], []
    for (g, r), u in pun.items():
        s = u["sym"]
        if s in (None, "X"):
            continue
        sx = u["x"] + DAC_SLOT0 + (r - 1) * DAC_SLOT
        d.via2(sx, u["mid"])
        if s == "R":              # a diode unit: its drain straight onto the vgp strap of its gate channel
            yc = vgp_y[(r - 1) // 2]
            d.wire("m3", [(sx, u["mid"]), (sx, yc)], DAC_TRACK)
            d.via2(sx, yc)
            continue
        b = int(s)
        switches.append((sx, b))
        d.wire("m3", [(sx, u["mid"]), (sx, ybd + 0.21)], DAC_TRACK)
        # XS: steers the unit to ref while sr is low (lvt 0.84/0.35: ~30 mV at 2.5 uA)
        xs = dac_dev(d, sx - 0.785, ys0, "p", 0.84, 0.35, up=True, lvt=True)
        d.via2(sx, xs["mid"])
        rx = xs["x"] + 0.25
        d.rect("m1", rx - 0.13, xs["g"].y1, rx + 0.13, sr_y[b] + 0.16)
        d.via1(rx, sr_y[b])
        # XD: dumps it to vss while sd is low (0.42/0.5: its Vsg holds the drain near ref's level)
        xd_ = dac_dev(d, sx - 0.935, ybd, "p", 0.42, 0.5, up=False)
        d.via2(sx, xd_["mid"])
        rx = xd_["x"] + 0.25
        d.rect("m1", rx - 0.13, sd_y[b] - 0.16, rx + 0.13, xd_["g"].y2)
        d.via1(rx, sd_y[b])
        row_s.append(xs)
        row_d.append(xd_)
    row_s.sort(key=lambda u: u["x"])
    row_d.sort(key=lambda u: u["x"])
    dac_implant(d, row_s)
    dac_implant(d, row_d)
    sw_lo = min(x for x, _ in switches)
    sw_hi = max(x for x, _ in switches)
    sw_x1 = sw_lo - 1.0
    # ref strap under the XS row (their source bars sit on it), m1 and m2, out to the ref strap (m3)
    dac_vias(d, 1, sw_x1, ys0 - 1.5, ref_x[1], ys0 - 0.25)
    dac_vias(d, 2, ref_x[0], ys0 - 1.5, ref_x[1], ys0 - 0.25)
    d.rect("m3", ref_x[0], pr1 - 6.0, ref_x[1], ys0 - 0.25)
    # n-well of the array, the ring and the switches
    d.rect("nwell", -1.08, pr1 - 0.18, px2 + 1.08, ybd + 0.72)

    # ---- drivers: one row over the middle of the strip, bits 5 to 0 left to right --------------
    # The outputs sit on every other gap between two tracks (gap j at the first
    # track + (j + 0.5) * DAC_SLOT, 0.43 clear of the tracks' via pads), so each
    # goes straight down on m3 to its bus between the switch pairs.
    n_inv = 12
    j0 = int(round((sw_hi - sw_lo) / 2 / DAC_SLOT - 0.5 - (n_inv - 1)))
    x0 = sw_lo + (j0 + 0.5) * DAC_SLOT - DAC_INV_OUT
    ytap = ybd + 1.8
    outs, ins, ydl, gyl, ptl, ntl = dac_drivers(d, (5, 4, 3, 2, 1, 0), x0, ytap, vdd_xs)
    # vss strap over the XD row (their source bars sit on it), under the drivers' p-tap row
    vss_x = (px2 + 1.3, px2 + 3.3)   # vss strap (m3) down the right side to the MIM and the NMOS ring
    dac_vias(d, 1, min(sw_x1, ptl.x1), ybd + 0.67, vss_x[1], ybd + 2.0)
    dac_vias(d, 2, vss_x[0], ybd + 0.67, vss_x[1], ybd + 2.0)
    # buses: each bit's line across its switches and its driver's output
    for b in range(6):
        xs_b = [x for x, bb in switches if bb == b]
        for net, y, off in (("sr%d" % b, sr_y[b], 0.535), ("sd%d" % b, sd_y[b], 0.685)):
            ox = outs[net]
            d.rect("m2", min(ox, min(xs_b) - off) - 0.16, y - 0.16, max(ox, max(xs_b) - off) + 0.16, y + 0.16)
            d.via2(ox, y, m3=0.33)
            d.wire("m3", [(ox, y), (ox, ydl)], 0.3)
    # drivers' vdd: m3 straps from the n-tap ring's top bar up to their n-tap row
    for vx in vdd_xs:
        d.stack(vx, pr2 - 0.25, 1, 3)
        d.rect("m3", vx - 0.5, pr2 - 0.5, vx + 0.5, ntl.cy + 0.25)
    # code inputs: m3 from each first inverter's gate up to the top edge
    ytop = ntl.y2 + 0.6
    for b, x in ins.items():
        d.wire("m3", [(x, gyl), (x, ytop)], 0.3)
        d.label("m3", "d%d" % b, x, ytop - 0.3)

    # ---- cascode, its bias and the MIM, right of the NMOS array --------------------------------
    # XMCP 10/0.5 as two 5 um fingers: ref to dp, holds the pedestal's drains at ~0.3 V
    # (the nfets within 10 um of the NMOS ring's p-taps, XMCB under the PMOS ring's n-taps)
    cx0 = nx2 + 0.9               # the NMOS ring's outer edge
    dpy = lines[2, "dp"]          # its source bar on the middle dp line, carried on out of the array
    mcp = dac_dev(d, cx0 + 2.2, dpy + 0.4, "n", 5.0, 0.5, nf=2, up=True)
    # XMCD 0.42/4: the weak diode that sets vcp ~1.1 V
    mcd = dac_dev(d, cx0 + 5.7, 3.0, "n", 0.42, 4.0, up=True)
    # XMCB 1.5/1 in the array's n-well: 1/8 copy of the vbp diode, ~3 uA into XMCD
    mcb = dac_dev(d, cx0 + 14.7, pr1 - 0.6 - 1.5, "p", 1.5, 1.0, up=False)
    d.rect("nwell", mcb["x"] - 0.7, mcb["yb"] - 0.5, mcb["x"] + mcb["L"] + 0.7, pr1)
    d.rect("m1", mcb["s"].x1, mcb["s"].y1, mcb["s"].x2, pr1 + 0.3)        # source to the ring (vdd)
    # MIM XCCP 16 x 16 (0.5 pF): holds vcp; its bottom plate (m3) runs into the vss strap
    mx = vss_x[1] - 17.0
    mim = d.mim(mx, 2.0, 16.0, 16.0)
    d.rect("m3", vss_x[0], mim["bot"].y2 - 3.0, vss_x[1], ybd + 2.0)
    # dp: strap to XMCP's source bar
    d.rect("m3", dp_x[0], lines[0, "dp"] - 0.2, dp_x[1], lines[nrow - 2, "dp"] + 0.2)
    d.rect("m2", dp_x[0], dpy - 0.2, mcp["s"].x2, dpy + 0.2)
    for fx in (0.3, 0.9, 1.5):
        d.via1(mcp["x"] + fx, dpy)
    # ref: strap down to 2.8 over the MIM (m3 keeps 1.2 from its plate), across on m2, down onto XMCP's drain
    ry = mim["box"].y2 + 2.8
    rdx = mcp["drn"][0]
    d.rect("m3", ref_x[0], ry - 0.5, ref_x[1], pr1)
    d.rect("m2", rdx - 0.25, ry - 0.5, ref_x[1], ry + 0.5)
    dac_vias(d, 2, ref_x[0], ry - 0.5, ref_x[1], ry + 0.5)
    d.via2(rdx, ry)
    d.via2(rdx, mcp["mid"])
    d.wire("m3", [(rdx, mcp["mid"]), (rdx, ry)], 0.5)
    # vcp: a m2 line from XMCP's gate to the MIM's top plate, under the ref line
    vy = ry - 1.5
    d.rect("m2", mcp["x"] + 0.2, vy - 0.2, mx - 1.75, vy + 0.2)
    gx = mcp["x"] + 0.4
    d.via1(gx, mcp["g"].cy)
    d.rect("m2", gx - 0.16, mcp["g"].cy, gx + 0.16, vy)
    cdx = mcd["drn"][0]
    d.via1(cdx, mcd["g"].cy)                       # XMCD's gate onto its drain
    d.rect("m2", cdx - 0.16, mcd["mid"] - 0.16, cdx + 0.16, vy)
    bdx = mcb["drn"][0]
    d.via2(bdx, mcb["mid"])
    d.via2(bdx, vy)
    d.wire("m3", [(bdx, vy), (bdx, mcb["mid"])], 0.4)
    d.rect("m2", mx - 2.2, mim["top"].y2 - 0.7, mx - 1.8, vy + 0.2)
    d.stack(mx - 2.0, mim["top"].y2 - 0.5, 2, 4)     # up to m4 1.6 clear of the plate, then in on m4
    d.rect("m4", mx - 2.25, mim["top"].y2 - 1.0, mim["top"].x1 + 0.5, mim["top"].y2)
    # vss: XMCD's source and the ring's bottom bar out to the MIM's plate
    d.rect("m1", nring[3].x1, mcd["s"].y1, mcd["s"].x2, mcd["s"].y2)
    d.rect("m1", nring[0].x2 - 0.5, nring[0].y1, mx + 1.0, nring[0].y2)
    d.rect("m3", mx, nring[0].y1, mx + 1.0, mim["bot"].y1 + 0.5)
    d.stack(mx + 0.5, nring[0].cy, 1, 3)
    # vbp: XMCB's gate, up to m3 and down to the bottom edge
    vbx = mcb["g"].x1 - 0.4
    d.rect("m1", vbx - 0.16, mcb["g"].y1, mcb["g"].x2, mcb["g"].y2)
    d.stack(vbx, mcb["g"].cy, 1, 3)
    d.rect("m3", vbx - 0.2, nring[0].y1, vbx + 0.2, mcb["g"].cy)
    # vbr: its strap down to the bottom edge
    d.rect("m3", vbr_x[0], nring[0].y1, vbr_x[1], vbr_y[-1] + 0.5)

    # ---- ports ------------------------------------------------------------------------------------
    d.label("m1", "vdd", pring[2].cx, pring[2].cy)
    d.label("m1", "vss", nring[2].cx, nring[2].cy)
    d.label("m3", "ref", sum(ref_x) / 2, ry + 2.0)
    d.label("m3", "vbr", sum(vbr_x) / 2, nring[0].y1 + 0.3)
    d.label("m3", "vbp", vbx, nring[0].y1 + 0.3)
    return d.cell


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    out = argv[1]
    png = argv[argv.index("--png") + 1] if "--png" in argv else None
    only = argv[argv.index("--only") + 1].split(",") if "--only" in argv else ["figtoa_disc", "figtoa_dac"]
    os.makedirs(out, exist_ok=True)
    for name, draw in (("figtoa_disc", draw_disc), ("figtoa_dac", draw_dac)):
        if name not in only:
            continue
        ly = new_layout()
        draw(ly)
        gds = os.path.join(out, name + ".gds")
        ly.write(gds)
        print("wrote", gds)
        if png:
            os.makedirs(png, exist_ok=True)
            save_png(gds, os.path.join(png, name + ".png"))


if __name__ == "__main__":
    main(sys.argv)
