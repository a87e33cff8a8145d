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

    def via2(self, x, y):
        """m2 to m3: 0.2 cut, m2 0.085 and m3 0.065 round it (m3 pad 0.5 for its area rule)."""
        self.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.rect("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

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
    """The discriminator (cells/disc.spice, subckt figtoa_disc)."""
    d = Drawer(layout, "figtoa_disc")
    raise NotImplementedError("figtoa_disc is not drawn yet")


# ============================================================================
# figtoa_dac
# ============================================================================
def draw_dac(layout):
    """The threshold DAC (cells/dac.spice, subckt figtoa_dac)."""
    d = Drawer(layout, "figtoa_dac")
    raise NotImplementedError("figtoa_dac is not drawn yet")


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
