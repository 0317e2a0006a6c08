"""int1: the drawn first integrator (int1_caps | ota1 | bias), from the SKY130 kit's layers.

Run with $PYTHON_EXE (klayout.db) from the project's root (`make layout`): writes
build/gds/int1_caps.gds, ota1.gds, bias.gds (one cell each, judged alone by signoff) and the top
int1.gds, in which they abut: int1_caps at (0, 0), ota1 at (WC, 30), bias at (WC + WO, 30), WC and WO
the widths of their prBoundary boxes. Every wire between two leaves is a pin pair on met2 that meets
at the shared edge, so nothing between leaves is left unextracted. Shared-edge pins, y in the
ota1 / bias frame (int1_caps adds 30 um):
  int1_caps | ota1: vss 3 (2 um high), p1 6, p1b 8, p2 10, p2b 12, vcm 15, vss 18, sump|inn 20,
                    vss 22, sumn|inp 24, vss 26, outp 29, outn 32, vdd 35 (2 um high)
  ota1 | bias:      vss 3 (2 um high), vbn 6, vbnc 9, vbp 12, vbpc 15, vdd 35 (2 um high)
The summing-node pins run between vss met2 shields, over vss met1 and under vss met3.

Primitives: mos (a transistor row with fingers), tap, via (stack between two metals), mim (one
cap_mim_m3_1 unit), wire, pin, boundary. Units are um; every coordinate is on the 5 nm grid.
"""
import os

import klayout.db as db

# GDS (layer, datatype) from the kit's layer table
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         npc=(95, 20), li1=(67, 20), mcon=(67, 44), met1=(68, 20), via=(68, 44),
         met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
         capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), bound=(235, 4),
         via4=(71, 44), met5=(72, 20))
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
         "met5": (72, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
       "met5": (72, 16)}

G = 0.005  # manufacturing grid


def q(v):
    """um -> database units (1 nm), snapped to the 5 nm grid."""
    return int(round(v / G)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    ly = cell.layout()
    cell.shapes(ly.layer(*L[layer])).insert(db.Box(q(x0), q(y0), q(x1), q(y1)))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in the box (x0, y0, x1, y1); at least one a side."""
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    px, py = size + space, size + space
    sx = (x0 + x1) / 2 - ((nx - 1) * px + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * py + size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * px, sy + j * py, sx + i * px + size, sy + j * py + size)


def wire(cell, layer, x0, y0, x1, y1, w):
    """A straight wire of width w from (x0, y0) to (x1, y1), horizontal or vertical, square ends."""
    h = w / 2
    if abs(y0 - y1) < 1e-9:
        rect(cell, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    else:
        rect(cell, layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)


# cut layer between metal i and i+1: (cut, size, space, lower pad, upper pad)
VIA = {"li1": ("mcon", 0.17, 0.19, 0.33, 0.29),
       "met1": ("via", 0.15, 0.17, 0.32, 0.32),
       "met2": ("via2", 0.20, 0.20, 0.37, 0.50),
       "met3": ("via3", 0.20, 0.20, 0.50, 0.50),
       "met4": ("via4", 0.80, 0.80, 1.18, 1.60)}   # met4 0.19 and met5 0.31 around; met5 >= 1.6


def via(cell, x, y, lo, hi, nx=1, ny=1):
    """Via stack centred at (x, y) from metal lo up to metal hi (names in METALS), nx by ny cuts a
    level, with square landing pads that meet every enclosure rule (incl. the minimum areas)."""
    for m in METALS[METALS.index(lo):METALS.index(hi)]:
        cut, s, sp, plo, phi = VIA[m]
        ax, ay = (nx - 1) * (s + sp), (ny - 1) * (s + sp)
        up = METALS[METALS.index(m) + 1]
        rect(cell, m, x - (plo + ax) / 2, y - (plo + ay) / 2, x + (plo + ax) / 2, y + (plo + ay) / 2)
        rect(cell, up, x - (phi + ax) / 2, y - (phi + ay) / 2, x + (phi + ax) / 2, y + (phi + ay) / 2)
        cuts(cell, cut, x - (s + ax) / 2, y - (s + ay) / 2, x + (s + ax) / 2, y + (s + ay) / 2, s, sp)


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: metal, its pin shape and its label (at the centre) on the metal's label layer."""
    rect(cell, layer, x0, y0, x1, y1)
    ly = cell.layout()
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.shapes(ly.layer(*PIN[layer])).insert(db.Box(q(x0), q(y0), q(x1), q(y1)))
    cell.shapes(ly.layer(*LABEL[layer])).insert(db.Text(name, db.Trans(q((x0 + x1) / 2), q((y0 + y1) / 2))))


def boundary(cell, w, h):
    """prBoundary from (0, 0): the abutment box of the floorplan."""
    rect(cell, "bound", 0, 0, w, h)


# --- transistor ---------------------------------------------------------------------------------
SD = 0.29      # diffusion between gates: licon 0.17 + 2 x 0.06 to the gate
SDE = 0.29     # diffusion beyond the outer gates (licon + 0.06 each side)
M1W = 0.26     # met1 column over each S/D: takes a via1 (0.15 + 2 x 0.055)
GB = 0.35      # gate bar's poly starts this far beyond the diffusion (over other gates' 0.13 end caps
               # plus 0.21 poly space), so fingers contacted on the other side may pass beneath


def mos(cell, x, y, kind, w, l, nf=1, gates=None, sides=None, dummies=False):
    """Draw a MOSFET row; (x, y) is the lower-left corner of its diffusion (outer diffusion edge).

    kind: nfet, nfet_lvt, pfet, pfet_lvt (sky130_fd_pr__*_01v8*). w: total width (as in SPICE),
    nf fingers of w/nf each; l: gate length.
    gates: one letter a finger for rows of several devices ("AABBBBAA"), default all "A";
    sides: letter -> "T" (gate bar above the diffusion) or "B" (below), default all "T".
    dummies: one extra finger at each end whose gate is tied on li1 to the outer S/D column.

    Returns dict: sd = x centres of the S/D met1 columns, left to right (with dummies the outer two
    columns are first and last); m1 = (y0, y1) of those columns (they span the diffusion: straps
    on met2 with via1 go anywhere in it); g = {letter: (x0, x1, yc)} the gate bar on met1
    (0.23 high, centred at yc; li1 and poly beneath it); pitch = l + SD; box = (x0, y0, x1, y1)."""
    gates = gates or "A" * nf
    sides = sides or {}
    nfet = kind.startswith("n")
    wf = round(w / nf / G) * G
    fingers = ("d" if dummies else "") + gates + ("d" if dummies else "")
    n = len(fingers)
    pitch = l + SD
    xs = [x + SDE + i * pitch for i in range(n)]          # left edge of each gate
    # S/D column centres: each licon 0.06 from its gate and (outer ones) from the diffusion edge
    cols = [xs[0] - 0.145] + [g + l + 0.145 for g in xs]
    x1 = xs[-1] + l + SDE
    y0, y1 = y, y + wf
    rect(cell, "diff", x, y0, x1, y1)
    imp = "nsdm" if nfet else "psdm"
    rect(cell, imp, x - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if not nfet:
        rect(cell, "nwell", x - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    # S/D columns: licon (0.06 from the diffusion's ends), li1, mcon, met1
    lc0, lc1 = y0 + 0.06, y1 - 0.06
    for c in cols:
        cuts(cell, "licon", c - 0.085, lc0, c + 0.085, lc1, 0.17, 0.17)
        rect(cell, "li1", c - 0.085, y0 - 0.02, c + 0.085, y1 + 0.02)
        cuts(cell, "mcon", c - 0.085, lc0, c + 0.085, lc1, 0.17, 0.19)
        rect(cell, "met1", c - M1W / 2, min(y0, lc0 - 0.01), c + M1W / 2, max(y1, lc1 + 0.01))
    # gates and their bars
    bars = {}
    dside = sides.get(gates[0], "T")                      # dummies' heads beside the first bar
    for i, (g, gx) in enumerate(zip(fingers, xs)):
        side = dside if g == "d" else sides.get(g, "T")
        top = y1 + (GB + 0.27 if side == "T" else 0.13)
        bot = y0 - (GB + 0.27 if side == "B" else 0.13)
        rect(cell, "poly", gx, bot, gx + l, top)
        if g == "d":
            # dummy: its own head, tied on li1 to the outer column (gate to source, shorted device)
            oc = cols[0] if i == 0 else cols[-1]
            hx0, hx1 = min(gx, gx + l / 2 - 0.165), max(gx + l, gx + l / 2 + 0.165)
            hy = y1 + GB if side == "T" else y0 - GB - 0.27    # head's poly bottom
            rect(cell, "poly", hx0, hy, hx1, hy + 0.27)
            rect(cell, "licon", gx + l / 2 - 0.085, hy + 0.05, gx + l / 2 + 0.085, hy + 0.22)
            rect(cell, "li1", min(oc - 0.085, gx + l / 2 - 0.165), hy + 0.05,
                 max(oc + 0.085, gx + l / 2 + 0.165), hy + 0.22)
            if side == "T":
                rect(cell, "li1", oc - 0.085, y1 - 0.1, oc + 0.085, hy + 0.22)
            else:
                rect(cell, "li1", oc - 0.085, hy + 0.05, oc + 0.085, y0 + 0.1)
        else:
            bars.setdefault(g, []).append((gx, side))
    gout = {}
    for g, fl in bars.items():
        side = fl[0][1]
        bx0, bx1 = fl[0][0], fl[-1][0] + l
        cx = [gx + l / 2 for gx, _ in fl]
        bx0, bx1 = min(bx0, cx[0] - 0.165), max(bx1, cx[-1] + 0.165)
        pb = (y1 + GB, y1 + GB + 0.27) if side == "T" else (y0 - GB - 0.27, y0 - GB)
        yc = (pb[0] + pb[1]) / 2
        rect(cell, "poly", bx0, pb[0], bx1, pb[1])
        for c in cx:
            rect(cell, "licon", c - 0.085, yc - 0.085, c + 0.085, yc + 0.085)
            rect(cell, "mcon", c - 0.085, yc - 0.085, c + 0.085, yc + 0.085)
        rect(cell, "li1", cx[0] - 0.165, yc - 0.085, cx[-1] + 0.165, yc + 0.085)
        e = 0.185 if len(cx) == 1 else 0.145     # a lone bar keeps met1's minimum area
        rect(cell, "met1", cx[0] - e, yc - 0.115, cx[-1] + e, yc + 0.115)
        gout[g] = (cx[0] - e, cx[-1] + e, yc)
    # npc (poly-contact implant) as one strip a side, so that no two npc shapes come close
    used = {(dside if g == "d" else sides.get(g, "T")) for g in fingers}
    for side in used:
        yb = y1 + GB - 0.05 if side == "T" else y0 - GB - 0.32
        rect(cell, "npc", x, yb, x1, yb + 0.37)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x - 0.18, y0 - 0.18 - (GB + 0.27 if "B" in sides.values() else 0.13),
             x1 + 0.18, y1 + 0.18 + GB + 0.27)
    return dict(sd=cols, m1=(min(y0, lc0 - 0.01), max(y1, lc1 + 0.01)), g=gout, pitch=pitch,
                box=(x - 0.18, y0 - 0.75, x1 + 0.18, y1 + 0.75), wf=wf)


def tap(cell, x0, y0, x1, y1, kind="p"):
    """Substrate (p) or well (n) tap: tap diffusion with licons, li1, mcons and a met1 strip over
    it, box (x0, y0)-(x1, y1), at least 0.41 across. An n tap gets its nwell (0.18 around)."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(cell, "li1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
    rect(cell, "met1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)


# --- MIM capacitor ---------------------------------------------------------------------------------
MIM = 3.4      # unit side (um): every CMFB capacitor is m units of 3.4 x 3.4 (ratios by count)


def mim(cell, x, y, s=MIM):
    """One cap_mim_m3_1 unit with its capm at (x, y)-(x+s, y+s): the bottom plate (second terminal)
    is met3 0.2 beyond the capm (reach it there, with via2 at least 0.2 outside the capm); the top
    plate (first terminal) is met4 over the capm through a via3 array."""
    rect(cell, "met3", x - 0.2, y - 0.2, x + s + 0.2, y + s + 0.2)
    rect(cell, "capm", x, y, x + s, y + s)
    cuts(cell, "via3", x + 0.2, y + 0.2, x + s - 0.2, y + s - 0.2, 0.2, 0.2)
    rect(cell, "met4", x + 0.1, y + 0.1, x + s - 0.1, y + s - 0.1)


# --- routing helpers: met2 runs horizontally, met3 vertically ------------------------------------
def strap(cell, xs, y, ext=(), w=0.3):
    """met2 strap at height y over the met1 columns at xs (a via1 on each), stretched to ext."""
    pts = list(xs) + list(ext)
    wire(cell, "met2", min(pts), y, max(pts), y, w)
    for x in xs:
        via(cell, x, y, "met1", "met2")


def trunk(cell, x, ys, w=0.5):
    """met3 trunk at x from min(ys) to max(ys), a via2 down to met2 at each y."""
    wire(cell, "met3", x, min(ys), x, max(ys), w)
    for y in ys:
        via(cell, x, y, "met2", "met3")


def pair_nets(pattern, a, b, src, outer=None):
    """Nets of the S/D columns of a row of finger pairs that share their drain: sources on even
    columns, pair p's drain on column 2p+1 (a for letter A, b for B); outer dummy columns first
    and last (default: the source net)."""
    nets = [src]
    for p in pattern:
        nets += [a if p == "A" else b, src]
    o = outer or src
    return [o] + nets + [o]


# --- ota1 -----------------------------------------------------------------------------------------
def draw_ota1(ly):
    """ota1, 65.0 x 38.4 um. Left: the core, mirrored about x = XC (p half left, n half right);
    right: the SC CMFB (switch rows about a track field, MIM units above) beside the bias edge."""
    c = ly.create_cell("ota1")
    W, H, XC = 65.0, 38.4, 20.8
    # ---- supplies, substrate and well taps
    rect(c, "met2", 0, 2.0, W, 4.0)                       # vss rail = vss pins of both edges
    tap(c, 0.5, 2.3, W - 0.5, 3.7, "p")
    cuts(c, "via", 0.6, 2.4, W - 0.6, 3.6, 0.15, 0.17)
    rect(c, "met2", 0, 34.0, W, 36.0)                     # vdd line = vdd pins of both edges
    tap(c, 3.5, 37.2, 38.1, 37.61, "n")                   # core nwell tap, met1 down to the vdd line
    for x in (XC - 3.5, XC + 3.5):
        rect(c, "met1", x - 0.3, 34.2, x + 0.3, 37.4)
        cuts(c, "via", x - 0.2, 34.3, x + 0.2, 35.8, 0.15, 0.17)
    rect(c, "nwell", 3.3, 24.6, 38.3, 37.8)
    tap(c, XC - 9.0, 16.9, XC + 9.0, 17.31, "p")          # substrate tap beside the input pair
    for s in (-1, 1):                                      # vss trunks (rail -> tap, straps)
        trunk(c, XC + s * 7.1, [3.0, 5.6, 11.0])
        wire(c, "met3", XC + s * 7.1, 3.0, XC + s * 7.1, 17.1, 0.5)
        via(c, XC + s * 7.1, 17.1, "met1", "met3")
    trunk(c, XC - 7.1, [18.0])
    wire(c, "met3", XC - 7.1, 17.1, XC - 7.1, 18.0, 0.5)

    # ---- N1: output sinks MN9/MN10 (AABBBBAA, common centroid, end dummies gate to vss) with the
    # nMOS cascodes MN7 (left) and MN8 (right) mirrored at its ends
    r = mos(c, XC - 6.595, 5.2, "nfet", 24, 1, nf=8, sides={"A": "B"}, dummies=True)
    nets = pair_nets("ABBA", "sn", "sp", "vss")
    col = lambda n: [x for x, m in zip(r["sd"], nets) if m == n]
    strap(c, col("vss"), 5.6, ext=[XC - 7.1, XC + 7.1])
    m7 = mos(c, XC - 9.465, 5.2, "nfet", 6, 0.5, nf=2)
    m8 = mos(c, XC + 7.595, 5.2, "nfet", 6, 0.5, nf=2)
    strap(c, col("sn") + [m7["sd"][0], m7["sd"][2]], 6.2)
    strap(c, col("sp") + [m8["sd"][0], m8["sd"][2]], 6.8)
    strap(c, [m7["sd"][1]], 7.5, ext=[XC - 10.2])             # outn
    strap(c, [m8["sd"][1]], 7.5, ext=[38.4])                  # outp
    gx = r["g"]["A"]
    strap(c, [(gx[0] + gx[1]) / 2], gx[2], ext=[42.4])        # cmfb -> CMFB block
    g7, g8 = m7["g"]["A"], m8["g"]["A"]                       # vbnc -> right edge pin (y 9)
    strap(c, [(g7[0] + g7[1]) / 2, (g8[0] + g8[1]) / 2], g7[2], ext=[W])
    pin(c, "met2", "vbnc", W - 1.0, 8.75, W, 9.25)

    # ---- N2: tail MT, 6 fingers between end dummies (gate to vss)
    r = mos(c, XC - 5.305, 10.4, "nfet", 25, 1, nf=6, sides={"A": "B"}, dummies=True)
    nets = pair_nets("AAA", "tail", "tail", "vss")
    col = lambda n: [x for x, m in zip(r["sd"], nets) if m == n]
    strap(c, col("vss"), 11.0, ext=[XC - 7.1, XC + 7.1])
    strap(c, col("tail"), 12.0, ext=[XC - 8.0, XC + 8.0])
    gx = r["g"]["A"]
    strap(c, [(gx[0] + gx[1]) / 2], gx[2], ext=[39.2])        # vbn
    for s in (-1, 1):
        trunk(c, XC + s * 8.0, [12.0, 20.9])

    # ---- N3: input pair, lvt, 2 x 8 fingers ABBAABBA by pairs (common centroid), end dummies
    # (gate to tail). Gate bars face the summing-node pins: inn below at y 20, inp above at y 24.
    pat = "ABBAABBA"
    r = mos(c, XC - 7.255, 20.485, "nfet_lvt", 48, 0.5, nf=16,
            gates="".join(p * 2 for p in pat), sides={"A": "T", "B": "B"}, dummies=True)
    nets = pair_nets(pat, "fn", "fp", "tail")
    col = lambda n: [x for x, m in zip(r["sd"], nets) if m == n]
    strap(c, col("tail"), 20.9, ext=[XC - 8.0, XC + 8.0])
    strap(c, col("fn"), 21.6, ext=[XC - 6.2])
    strap(c, col("fp"), 22.3, ext=[XC + 6.2])
    xa = r["g"]["A"][0] + 0.145                                # first A finger centre
    xb = r["g"]["B"][0] + 0.145
    via(c, xa, r["g"]["A"][2], "met1", "met2")
    wire(c, "met2", 0, 24.0, xa, 24.0, 0.5)
    pin(c, "met2", "inp", 0, 23.75, 1.0, 24.25)
    via(c, xb, r["g"]["B"][2], "met1", "met2")
    wire(c, "met2", 0, 20.0, xb, 20.0, 0.5)
    pin(c, "met2", "inn", 0, 19.75, 1.0, 20.25)
    # summing-node shields: vss met2 beside, met1 below and met3 above near the edge
    for y, x1 in ((18.0, XC - 7.1), (22.0, 10.0), (26.0, 3.6)):
        wire(c, "met2", 0, y, x1, y, 0.5)
        pin(c, "met2", "vss", 0, y - 0.25, 1.0, y + 0.25)
    rect(c, "met3", 0.4, 17.6, 8.0, 26.3)             # wide met3: 0.4 from the edge
    rect(c, "met1", 0.35, 17.6, 10.0, 24.69)          # 0.35 from the edge: wide-metal space
    rect(c, "met1", 10.0, 24.39, XC + 7.5, 24.69)         # vss between the inp bar and vbp's
    for x in (1.5, 4.5, 7.5):
        for y in (18.0, 22.0):
            via(c, x, y, "met1", "met3")
        via(c, x, 26.0, "met2", "met3")

    # ---- P1: fold sources MP3 (fn) / MP4 (fp), 24 fingers by pairs ABBAABBAABBA, end dummies
    pat = "ABBAABBAABBA"
    r = mos(c, XC - 16.915, 25.6, "pfet", 93.6, 1, nf=24, sides={"A": "B"}, dummies=True)
    nets = pair_nets(pat, "fn", "fp", "vdd")
    col = lambda n: [x for x, m in zip(r["sd"], nets) if m == n]
    strap(c, col("vdd"), 26.7)
    strap(c, col("fn"), 27.4)
    strap(c, col("fp"), 28.1)
    gx = r["g"]["A"]
    strap(c, [gx[1] - 0.145], gx[2], ext=[40.0])               # vbp
    for x in (XC - 12.0, XC - 2.5, XC + 2.5, XC + 12.0):       # vdd to the sources
        trunk(c, x, [26.7, 35.0])
    trunk(c, XC - 6.2, [21.6, 27.4, 31.0])                     # fn: pair -> fold -> MP5
    trunk(c, XC + 6.2, [22.3, 28.1, 31.0])                     # fp: pair -> fold -> MP6
    wire(c, "met2", 0, 29.0, 38.4, 29.0, 0.5)                  # outp from its pin to its trunk
    pin(c, "met2", "outp", 0, 28.75, 1.0, 29.25)

    # ---- P2: pMOS cascodes MP5 (left, fn -> outn) and MP6 (right, fp -> outp), mirrored
    m5 = mos(c, XC - 16.915, 30.6, "pfet", 24, 0.5, nf=4, sides={"A": "B"})
    m6 = mos(c, XC + 16.915 - 3.45, 30.6, "pfet", 24, 0.5, nf=4, sides={"A": "B"})
    s5, s6 = m5["sd"], m6["sd"]
    strap(c, [s5[0], s5[2], s5[4]], 31.0, ext=[XC - 6.2])
    strap(c, [s6[0], s6[2], s6[4]], 31.0, ext=[XC + 6.2])
    strap(c, [s5[1], s5[3]], 32.0, ext=[0, XC - 10.2])         # outn, its pin at the left edge
    pin(c, "met2", "outn", 0, 31.75, 1.0, 32.25)
    strap(c, [s6[1], s6[3]], 33.0, ext=[38.4])
    g5, g6 = m5["g"]["A"], m6["g"]["A"]
    strap(c, [(g5[0] + g5[1]) / 2, (g6[0] + g6[1]) / 2], g5[2], ext=[40.8])   # vbpc
    trunk(c, XC - 10.2, [7.5, 16.0, 32.0])                     # outn: MN7, CMFB line, MP5, pin
    wire(c, "met2", XC - 10.2, 16.0, 48.205, 16.0, 0.3)

    # ---- bias edge: trunks from the right-edge pins
    trunk(c, 38.4, [7.5, 22.5, 29.0, 33.0])                    # outp: MN8, CMFB, pin line, MP6
    for net, x, y, ys in (("vbn", 39.2, 6.0, [9.915, 21.95]), ("vbp", 40.0, 12.0, [25.115]),
                          ("vbpc", 40.8, 15.0, [30.115])):
        trunk(c, x, [y] + ys)
        wire(c, "met2", x, y, W, y, 0.5)
        pin(c, "met2", net, W - 1.0, y - 0.25, W, y + 0.25)
    for y in (3.0, 35.0):
        pin(c, "met2", "vss" if y < 10 else "vdd", 0, y - 1.0, 1.0, y + 1.0)
        pin(c, "met2", "vss" if y < 10 else "vdd", W - 1.0, y - 1.0, W, y + 1.0)

    draw_cmfb(c, W)
    # clocks and vcm from the left-edge pins: up to met4, down to the bottom, along the vss rail
    # (shielded by it from the core) to the CMFB, nested so that no two met4 runs cross
    for net, y, x, t, X in (("p1", 6.0, 0.7, 0.35, 60.5), ("p1b", 8.0, 1.6, 1.0, 59.6),
                            ("p2", 10.0, 2.5, 1.65, 58.7), ("p2b", 12.0, 3.4, 2.3, 57.8),
                            ("vcm", 15.0, 4.3, 2.95, 46.625)):
        wire(c, "met2", 0, y, x, y, 0.5)
        pin(c, "met2", net, 0, y - 0.25, 1.0, y + 0.25)
        via(c, x, y, "met2", "met4")
        wire(c, "met4", x, t, x, y, 0.3)
        wire(c, "met4", x, t, X, t, 0.3)
        wire(c, "met4", X, t, X, CLK_END[net], 0.3)
    boundary(c, W, H)
    return c


# the CMFB's clock lines (met2): below the pMOS switch row and above the nMOS switch row
CLK_BOT = {"p1": 16.55, "p2b": 17.15, "p1b": 17.75}
CLK_TOPL = {"p1b": 25.6, "p2": 26.2, "p1": 26.8}
CLK_END = {"p1": 26.8, "p1b": 25.6, "p2": 26.2, "p2b": 17.15, "vcm": 23.0}   # met4 runs' ends
CLK_X = {"p1": 60.5, "p1b": 59.6, "p2": 58.7, "p2b": 57.8}


def draw_cmfb(c, W):
    """SC CMFB: transmission gates as nMOS rows (gate bars up) above pMOS rows (gate bars down),
    their S/D columns joined on met1 through a field of met2 tracks; 8 MIM units above."""
    # rows: x, S/D nets, gate letters, n gates, p gates, width per finger
    rows = [(44.9, ["outp", "ap", "vcm", "an", "outn"], "ABBC", "p1 p2 p2 p1", "p1b p2b p2b p1b", 0.5),
            (49.35, ["bp", "vbn", "bn"], "AA", "p2 p2", "p2b p2b", 0.5),
            (52.22, ["bp", "cmfb", "bn"], "AA", "p1 p1", "p1b p1b", 0.84),
            (55.09, ["cmfb", "cmfb", "cmfb"], "AA", "p1b p1b", "p1 p1", 0.42)]
    track = {"bp": 20.3, "bn": 20.85, "cmfb": 21.4, "vbn": 21.95, "outp": 22.5}
    on_track, on_line = {}, {}                  # net -> x of its columns; (net, line y) -> x
    for x, nets, gl, gn, gp, wf in rows:
        nf = len(gl)
        n = mos(c, x, 24.3 - wf, "nfet_lvt", wf * nf, 0.5, nf=nf, gates=gl)
        p = mos(c, x, 18.8, "pfet_lvt", wf * nf, 0.5, nf=nf, gates=gl, sides={k: "B" for k in gl})
        for xc_, net in zip(n["sd"], nets):
            wire(c, "met1", xc_, 18.9, xc_, 24.2, 0.26)            # the gate pair's common S/D
            if net in track:
                on_track.setdefault(net, []).append(xc_)
        # gate bars to the clock lines with met1 jogs (a lone finger's bar is 0.37 long)
        for m, gates, lines in ((n, gn.split(), CLK_TOPL), (p, gp.split(), CLK_BOT)):
            for letter, (x0, x1, yc) in m["g"].items():
                net = gates[gl.index(letter)]
                xm = (x0 + x1) / 2
                wire(c, "met1", xm, yc, xm, lines[net], 0.23)
                via(c, xm, lines[net], "met1", "met2")
                on_line.setdefault((net, lines[net]), []).append(xm)
    for (net, y), xs in on_line.items():                    # clock lines to their met4 runs
        wire(c, "met2", min(xs), y, CLK_X[net], y, 0.3)
        via(c, CLK_X[net], y, "met2", "met4")
    for net, xs in on_track.items():                        # tracks, out to the trunks
        ext = {"cmfb": [42.4], "vbn": [39.2], "outp": [38.4]}.get(net, [])
        strap(c, xs, track[net], ext=ext)
    # supplies of the switch rows: n tap (vdd trunk) left of the pMOS row, p tap (vss trunk)
    rect(c, "nwell", 42.82, 17.95, 57.14, 20.05)
    tap(c, 43.0, 18.4, 43.41, 19.8, "n")
    trunk(c, 43.2, [35.0])
    wire(c, "met3", 43.2, 19.15, 43.2, 35.0, 0.5)
    via(c, 43.2, 19.15, "met1", "met3")
    tap(c, 41.4, 23.4, 41.81, 24.4, "p")
    wire(c, "met3", 41.6, 3.0, 41.6, 23.9, 0.5)
    via(c, 41.6, 3.0, "met2", "met3")
    via(c, 41.6, 23.9, "met1", "met3")
    # cmfb trunk: sink gates (y 4.715) -> field track -> top plates of Cc (met4 strip on top)
    trunk(c, 42.4, [4.715, 21.4])
    wire(c, "met3", 42.4, 4.715, 42.4, 37.1, 0.5)
    via(c, 42.4, 37.1, "met3", "met4")
    # vcm: its met4 line ends on column 2 of the A rows
    via(c, 46.625, 23.0, "met1", "met4")
    # MIM units: columns Ccp (outp), Csp (ap), Csn (an), Ccn (outn), two units each (m=2) on one
    # bottom plate; plates 1.2 apart and other met3 1.34 from the capm (capm.2b, capm.11); the
    # bottom plates reached from the switch columns by nested met3 jogs below the array
    xs = [44.9 + 5.0 * k for k in range(4)]
    for x in xs:
        mim(c, x, 28.6)
        mim(c, x, 33.0)
        rect(c, "met3", x - 0.2, 28.4, x + 3.6, 36.6)           # one bottom plate per column
        rect(c, "met4", x + 0.1, 31.9, x + 3.3, 33.1)           # one top plate per column
    cols = dict(outp=45.045, ap=45.835, an=47.415, outn=48.205)
    trunk(c, 45.045, [22.5])                                   # outp: up into Ccp's plate
    wire(c, "met3", 45.045, 22.5, 45.045, 28.5, 0.3)
    via(c, cols["outn"], 16.0, "met2", "met3")
    via(c, cols["outn"], 23.0, "met1", "met3")
    for net, y0, yj, xt in (("ap", 20.4, 26.3, xs[1] + 1.7), ("an", 20.4, 25.6, xs[2] + 1.7),
                            ("outn", 16.0, 24.9, xs[3] + 1.7)):
        if y0 > 20:
            via(c, cols[net], y0, "met1", "met3")
        wire(c, "met3", cols[net], y0, cols[net], yj, 0.3)
        wire(c, "met3", cols[net], yj, xt, yj, 0.3)
        wire(c, "met3", xt, yj, xt, 28.5, 0.3)
    # top plates: bp / bn from their tracks on met4; Cc's (cmfb) joined by the met4 strip on top
    via(c, 50.8, 20.3, "met2", "met4")
    wire(c, "met4", 50.8, 20.3, 50.8, 28.9, 0.3)
    wire(c, "met2", 53.9, 20.85, 55.6, 20.85, 0.3)
    via(c, 55.6, 20.85, "met2", "met4")
    wire(c, "met4", 55.6, 20.85, 55.6, 28.9, 0.3)
    for x in (xs[0], xs[3]):
        rect(c, "met4", x + 0.1, 36.2, x + 3.3, 37.3)
    rect(c, "met4", 42.15, 36.9, xs[3] + 3.3, 37.3)
    pin(c, "met4", "cmfb", 42.15, 36.9, 43.0, 38.4)
    # a second substrate tap right of the nMOS switches (latch-up distance), joined on met2
    tap(c, 57.5, 23.4, 57.91, 24.4, "p")
    via(c, 57.7, 23.9, "met1", "met2")
    wire(c, "met2", 41.6, 23.9, 57.7, 23.9, 0.3)


# --- bias -----------------------------------------------------------------------------------------
def draw_bias(ly):
    """bias, 23.4 x 38.4 um: nMOS mirror row at the bottom (vss rail), pMOS rows above, the
    metal-1 jumper R0 (ibias -> vbn) on top; trunks for vbn, vbnc, vbp, vbpc along the ota1 edge."""
    c = ly.create_cell("bias")
    W, H = 23.4, 38.4
    T = dict(vbn=0.6, vbnc=1.4, vbp=2.2, vbpc=3.0)            # met3 trunks by the left edge
    rect(c, "met2", 0, 2.0, W, 4.0)                           # vss rail (pins on the left edge)
    tap(c, 0.3, 2.3, W - 0.3, 3.7, "p")
    cuts(c, "via", 4.0, 2.4, W - 0.6, 3.6, 0.15, 0.17)
    rect(c, "met2", 0, 34.0, W, 36.0)                         # vdd line
    pin(c, "met2", "vss", 0, 2.0, 1.0, 4.0)
    pin(c, "met2", "vdd", 0, 34.0, 1.0, 36.0)
    # nMOS row, L = 1, 2 um fingers: MN0 (diode, vbn) and MNB (vbp) 4 fingers each by pairs ABBA
    # (common centroid), then MND (vbpc); end dummies, gate to their outer column
    r = mos(c, 3.8, 5.5, "nfet", 18, 1, nf=9, dummies=True)
    nets = pair_nets("ABBA", "vbn", "vbp", "vss")[:-1] + ["vbpc", "vbpc"]
    for x, n in zip(r["sd"], nets):
        if n == "vss":
            wire(c, "met1", x, 3.5, x, 5.6, 0.26)             # sources straight down to the rail
    col = lambda n: [x for x, m in zip(r["sd"], nets) if m == n]
    strap(c, col("vbn"), 6.0, ext=[0])
    pin(c, "met2", "vbn", 0, 5.75, 1.0, 6.25)
    strap(c, col("vbp"), 6.6, ext=[T["vbp"]])
    strap(c, col("vbpc"), 7.2, ext=[T["vbpc"]])
    gx = r["g"]["A"]
    strap(c, [gx[0] + 0.145], gx[2], ext=[T["vbn"]])
    # MNA: vbnc diode, 0.5 / 3, gate bar joined to its drain column on met1
    a = mos(c, 19.2, 5.5, "nfet", 0.5, 3)
    wire(c, "met1", a["sd"][0], 3.5, a["sd"][0], 5.6, 0.26)
    rect(c, "met1", a["g"]["A"][0], a["g"]["A"][2] - 0.115, a["sd"][1] + 0.13, a["g"]["A"][2] + 0.115)
    rect(c, "met1", a["sd"][1] - 0.13, 5.6, a["sd"][1] + 0.13, a["g"]["A"][2])
    via(c, a["sd"][1], 5.8, "met1", "met3")
    trunk(c, a["sd"][1], [9.0])
    wire(c, "met3", a["sd"][1], 5.8, a["sd"][1], 9.0, 0.5)
    # pin lines from the ota1 edge to the trunks
    for net, y, x1 in (("vbnc", 9.0, a["sd"][1]), ("vbp", 12.0, T["vbp"]), ("vbpc", 15.0, T["vbpc"])):
        wire(c, "met2", 0, y, x1, y, 0.5)
        pin(c, "met2", net, 0, y - 0.25, 1.0, y + 0.25)
    # pMOS row 1, L = 1, 4 um fingers, gate vbp: MPC (xc) then MPB (xb) 4 fingers, end dummies
    rect(c, "nwell", 3.3, 15.8, 14.3, 27.2)
    p = mos(c, 3.8, 16.8, "pfet", 20, 1, nf=5, sides={"A": "B"}, dummies=True)
    nets = ["xc", "xc", "vdd", "xb", "vdd", "xb", "vdd", "vdd"]
    col = lambda n: [x for x, m in zip(p["sd"], nets) if m == n]
    strap(c, col("vdd"), 17.2, ext=[10.345])
    strap(c, col("xb"), 17.9, ext=[5.0])
    strap(c, col("xc"), 18.6, ext=[8.345])
    gx = p["g"]["A"]
    strap(c, [gx[0] + 0.145], gx[2], ext=[T["vbp"]])
    # pMOS row 2, L = 0.5 cascodes (gate vbpc): MPBC (xb -> vbp), MPCC (xc -> vbnc); MPA (L = 3)
    b = mos(c, 3.8, 22.0, "pfet", 16, 0.5, nf=4, sides={"A": "B"})
    cc = mos(c, 8.2, 22.0, "pfet", 4, 0.5, nf=1, sides={"A": "B"})
    pa = mos(c, 10.2, 22.0, "pfet", 1.5, 3, nf=1, sides={"A": "B"})
    strap(c, [b["sd"][0], b["sd"][2], b["sd"][4]], 22.4)
    strap(c, [b["sd"][1], b["sd"][3]], 23.1, ext=[T["vbp"]])
    strap(c, [cc["sd"][0]], 22.4)
    strap(c, [cc["sd"][1]], 23.8, ext=[T["vbnc"]])
    gb, gc, ga = b["g"]["A"], cc["g"]["A"], pa["g"]["A"]
    strap(c, [(gb[0] + gb[1]) / 2, (gc[0] + gc[1]) / 2, (ga[0] + ga[1]) / 2], gb[2],
          ext=[T["vbpc"], pa["sd"][1]])
    via(c, pa["sd"][1], 22.6, "met1", "met2")                  # MPA's drain to its gate (diode)
    wire(c, "met2", pa["sd"][1], gb[2], pa["sd"][1], 22.6, 0.3)
    trunk(c, 5.0, [17.9, 22.4])                               # xb
    trunk(c, 8.345, [18.6, 22.4])                             # xc
    tap(c, 3.8, 26.5, 13.8, 26.91, "n")
    trunk(c, 10.345, [17.2, 35.0])                            # vdd: sources, MPA, well tap
    via(c, 10.345, 22.8, "met1", "met3")
    via(c, 10.345, 26.7, "met1", "met3")
    # trunks
    trunk(c, T["vbn"], [6.0, r["g"]["A"][2], 30.0])
    trunk(c, T["vbnc"], [9.0, 23.8])
    trunk(c, T["vbp"], [6.6, 12.0, p["g"]["A"][2], 23.1])
    trunk(c, T["vbpc"], [7.2, 15.0, gb[2]])
    # R0: the kit's metal-1 jumper (res_generic_m1, w = l = 1 um, marker 68/13) from vbn to ibias
    via(c, T["vbn"], 30.0, "met1", "met3")
    rect(c, "met1", T["vbn"], 29.5, W, 30.5)
    c.shapes(ly.layer(68, 13)).insert(db.Box(q(W - 3.0), q(29.5), q(W - 2.0), q(30.5)))
    pin(c, "met1", "ibias", W - 1.0, 29.5, W, 30.5)
    boundary(c, W, H)
    return c


# --- int1_caps ------------------------------------------------------------------------------------
def path(cell, layer, pts, w):
    """A Manhattan path of width w through the points [(x, y), ...]."""
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        wire(cell, layer, x0, y0, x1, y1, w)


def put(cell, layer, reg):
    cell.shapes(cell.layout().layer(*L[layer])).insert(reg)


def region(boxes):
    r = db.Region()
    for x0, y0, x1, y1 in boxes:
        r.insert(db.Box(q(x0), q(y0), q(x1), q(y1)))
    return r.merged()


# --- the capacitor array ---------------------------------------------------------------------------
# Unit map, top row first. 15 x 16 sites at pitch P: a ring of dummies (D, both plates on vss) around
# the n half (upper 7 rows) and the p half (lower 7 rows), mirrored about the centre line.
# In each half of 13 x 7: G = Cg at the half's centre, C = the 12 Cs1 units placed point-symmetric
# about it (so Cs1's centroid, and with it Cint1's, sits on Cg: common centroid), . = the 78 Cint1
# units. Cs1 takes four columns (2, 5, 9, 12) so that its bottom plates (met2 beneath) and top plates
# (met5 above) run in straight column straps to the switch row; Cg's row holds no Cs1, so all four
# of Cg's neighbours are Cint1 units and its bottom-plate strap runs under Cint1 plates only.
MAP = """
D D D D D D D D D D D D D D D
D . C . . . . . . . . . C . D
D . . . . C . . . C . . . . D
D . C . . . . . . . . . C . D
D . . . . . . G . . . . . . D
D . C . . . . . . . . . C . D
D . . . . C . . . C . . . . D
D . C . . . . . . . . . C . D
D . C . . . . . . . . . C . D
D . . . . C . . . C . . . . D
D . C . . . . . . . . . C . D
D . . . . . . G . . . . . . D
D . C . . . . . . . . . C . D
D . . . . C . . . C . . . . D
D . C . . . . . . . . . C . D
D D D D D D D D D D D D D D D
"""
P = 5.5        # site pitch: 1.2 um between bottom plates (capm.2b), room for a via2 in each plate's margin
CU = 3.4       # capm side: one cap_mim_m3_1 w = l = 3.4 (25.2 fF)
CI = (P - CU) / 2          # capm inset in its site (1.05)
PI = CI - 0.45             # met3 bottom plate inset (0.6): 0.45 beyond the capm, 1.2 between plates
M4I = CI + 0.1             # met4 top-plate inset (1.15): 0.1 inside the capm
V2 = (PI + 0.1, PI + 0.3)  # a via2 in a plate's margin: 0.15 from the capm (Magic's capm.8)
NX, NY = 15, 16

# Placement (um): the left margin holds the phase bus, the bottom the p switch row and its bus
X0 = 8.5                   # array's left edge
Y0 = 15.0                  # array's bottom edge
YC = Y0 + 8 * P            # centre line between the p and the n half
XR = X0 + NX * P           # array's right edge; the right margin (to ota1) follows
WC = XR + 5.0              # cell width
HC = 2 * YC                # cell height


def sx(i):
    return X0 + i * P


def sy(j):
    return Y0 + j * P


def xc(i):
    return X0 + (i + 0.5) * P


def yc(j):
    return Y0 + (j + 0.5) * P


def site_map():
    """{(i, j): letter}, i = column from the left, j = row from the bottom."""
    rows = [r.split() for r in MAP.strip().splitlines()]
    assert len(rows) == NY and all(len(r) == NX for r in rows)
    return {(i, j): rows[NY - 1 - j][i] for j in range(NY) for i in range(NX)}


def mim_unit(cell, x, y):
    """One cap_mim_m3_1 unit in the site whose lower-left corner is (x, y): capm 3.4 x 3.4 (top plate,
    first terminal) with an 8 x 8 via3 array to a met4 plate 0.1 inside it, and the met3 bottom plate
    (second terminal) 0.45 beyond it. Every unit, dummies included, is this same drawing, so that
    the plate-to-plate strays scale with the unit count and leave the ratios alone."""
    rect(cell, "met3", x + PI, y + PI, x + P - PI, y + P - PI)
    rect(cell, "capm", x + CI, y + CI, x + CI + CU, y + CI + CU)
    cuts(cell, "via3", x + CI + 0.2, y + CI + 0.2, x + CI + CU - 0.2, y + CI + CU - 0.2, 0.2, 0.2)
    rect(cell, "met4", x + M4I, y + M4I, x + P - M4I, y + P - M4I)


def bottom_via(cell, x, j):
    """via2 from a bottom plate of row j, in its lower margin, down to met2 at x."""
    cuts(cell, "via2", x - 0.1, sy(j) + V2[0], x + 0.1, sy(j) + V2[1], 0.2, 0.2)


def draw_half_array(cell, sites):
    """The p half of the array with the dummy sites below and beside it (rows j = 0..7) and its
    routing inside the array. Returns where its nets leave the array."""
    half = {(i, j): k for (i, j), k in sites.items() if j <= 7}
    for (i, j) in half:
        mim_unit(cell, sx(i), sy(j))
    cint = {s for s, k in half.items() if k == "."}
    cs1 = sorted(s for s, k in half.items() if k == "C")
    (gi, gj), = [s for s, k in half.items() if k == "G"]

    # Dummy ring (vss): each dummy is a whole unit with both plates on vss, a shorted device that
    # LVS drops (the schematic lists none). met3 and met4 are each one solid ring over the dummy
    # sites, whose inner edges keep the same gaps to the units (1.2 um met3, 2.2 um met4) as the
    # units keep among themselves; via3 ties the two between the capms. It shields the routing
    # channels under and over the edge rows. Slots in the met4 ring let the summing node out: down
    # beside the right column (to the switch row) and right between rows 6 and 7 (to the OTA).
    dum = [s for s, k in half.items() if k == "D"]
    sites_r = region([(sx(i), sy(j), sx(i) + P, sy(j) + P) for i, j in dum])
    slots = region([(sx(14) - 0.7, sy(0) - 1, sx(14) + 0.7, sy(1) + M4I + 0.7),
                    (sx(14) - M4I - 0.7, sy(7) - 0.7, sx(15) + 1, sy(7) + 0.7)])
    put(cell, "met3", sites_r.sized(-q(PI)))
    put(cell, "met4", sites_r.sized(-q(M4I)) - slots)
    for i, j in dum:
        for di, dj in ((1, 0), (0, 1)):
            if half.get((i + di, j + dj)) == "D":
                x, y = (sx(i + 1), yc(j)) if di else (xc(i), sy(j + 1))
                if (slots & region([(x - 0.5, y - 0.5, x + 0.5, y + 0.5)])).is_empty():
                    cuts(cell, "via3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.2, 0.2)

    # Cint1 bottom plates (outp): met3 bridges between every pair of neighbouring Cint1 plates, 0.8
    # wide, 1.0 below (rows) or left of (columns) the site's centre line: under them run the
    # bottom-plate straps of Cs1 and Cg (met2), which the bridges shield from the top plates.
    for i, j in cint:
        if (i + 1, j) in cint:
            rect(cell, "met3", sx(i + 1) - PI - 0.05, yc(j) - 1.4, sx(i + 1) + PI + 0.05, yc(j) - 0.6)
        if (i, j + 1) in cint:
            rect(cell, "met3", xc(i) - 1.4, sy(j + 1) - PI - 0.05, xc(i) - 0.6, sy(j + 1) + PI + 0.05)

    # Cint1 top plates (sump): met4 links, 0.5 wide, 1.0 above or right of the centre lines (clear of
    # the bridges). A link puts ~0.1 fF of sump-outp beside Cint1 alone, so there are just enough
    # to join the plates: along the rows, then between rows in the columns farthest from Cg first
    # (never in Cg's column, under which its bottom-plate strap runs).
    parent = {s: s for s in cint}

    def root(s):
        while parent[s] != s:
            s = parent[s]
        return s

    links = [((i, j), (i + 1, j)) for i, j in sorted(cint) if (i + 1, j) in cint]
    links += sorted([((i, j), (i, j + 1)) for i, j in cint if (i, j + 1) in cint and i != gi],
                    key=lambda l: (-abs(l[0][0] - gi), l[0][1], l[0][0]))
    for a, b in links:
        if root(a) != root(b):
            parent[root(a)] = root(b)
            i, j = a
            if b[1] == j:
                rect(cell, "met4", sx(i + 1) - M4I - 0.05, yc(j) + 0.75, sx(i + 1) + M4I + 0.05, yc(j) + 1.25)
            else:
                rect(cell, "met4", xc(i) + 0.75, sy(j + 1) - M4I - 0.05, xc(i) + 1.25, sy(j + 1) + M4I + 0.05)
    assert len({root(s) for s in cint}) == 1, "Cint1 top plates not joined"

    # Summing-node exits on met4, between vss met4 and over the vss met3 ring: from plate (13, 1) down
    # the gap beside the right column (to the td and reset switches), and from plate (13, 7) along
    # the gap under it to the right edge (to the OTA).
    path(cell, "met4", [(sx(14) - M4I, yc(1) + 1.0), (sx(14), yc(1) + 1.0), (sx(14), Y0 - 2.4)], 0.5)
    path(cell, "met4", [(xc(13) + 1.0, sy(7) + M4I), (xc(13) + 1.0, sy(7)), (XR, sy(7))], 0.5)

    # Bottom plates of Cs1 (bsp) and Cg (bgp): a via2 in each plate's lower margin, met2 straps 1.0
    # left of the column's centre (under the bridges) down to the channel under the dummy row; the
    # Cs1 straps end on a met1 collector there, which Cg's strap crosses.
    cols = sorted({i for i, j in cs1})
    for col in cols:
        js = [j for i, j in cs1 if i == col]
        x = xc(col) - 1.0
        for j in js:
            bottom_via(cell, x, j)
        wire(cell, "met2", x, sy(max(js)) + V2[1], x, yc(0), 0.4)
        via(cell, x, yc(0), "met1", "met2")
    wire(cell, "met1", xc(cols[0]) - 1.0, yc(0), xc(cols[-1]) - 1.0, yc(0), 0.5)
    bottom_via(cell, xc(gi) - 1.0, gj)
    wire(cell, "met2", xc(gi) - 1.0, sy(gj) + V2[1], xc(gi) - 1.0, Y0 - 0.5, 0.4)

    # Top plates of Cs1 and Cg (tp): via4 on each unit's met4 plate, met5 straps over the Cs1 columns
    # and over Cg's row, joined by a met5 strap over the bottom dummy row (over vss met4 there).
    for i, j in cs1 + [(gi, gj)]:
        via(cell, xc(i), yc(j), "met4", "met5")
    for col in cols:
        wire(cell, "met5", xc(col), yc(max(j for i, j in cs1 if i == col)), xc(col), yc(0), 1.6)
    wire(cell, "met5", xc(cols[1]), yc(gj), xc(cols[2]), yc(gj), 1.6)
    wire(cell, "met5", xc(cols[0]), yc(0), xc(cols[-1]), yc(0), 1.6)

    # Cint1 bottom plate (outp): to the OTA, a via2 in the right margin of plate (13, 7) and met2
    # under the right dummy column; to the reset switch, a via2 under plate (13, 1) and met2 down.
    cuts(cell, "via2", sx(14) - V2[1], yc(7) - 0.1, sx(14) - V2[0], yc(7) + 0.1, 0.2, 0.2)
    wire(cell, "met2", sx(14) - PI - 0.2, yc(7), xc(14), yc(7), 0.4)
    bottom_via(cell, xc(13) + 1.0, 1)
    wire(cell, "met2", xc(13) + 1.0, sy(1) + V2[1], xc(13) + 1.0, Y0 - 0.5, 0.4)

    # vss: met2 risers from the ring's corner sites down to the switch row's vss rail
    for x in (X0 + PI + 0.2, XR - PI - 0.2):
        cuts(cell, "via2", x - 0.1, yc(0) - 0.1, x + 0.1, yc(0) + 0.1, 0.2, 0.2)
    return dict(tp=(xc(cols[0]), xc(cols[-1]), yc(0)), bsp=(xc(cols[0]) - 1.0, xc(cols[-1]) - 1.0, yc(0)),
                bgp=(xc(gi) - 1.0, Y0 - 0.5), outp=(xc(13) + 1.0, Y0 - 0.5), sump=(sx(14), Y0 - 2.4),
                vss=(X0 + PI + 0.2, XR - PI - 0.2, yc(0)))


# --- the switch row --------------------------------------------------------------------------------
# Phase bus under the row (met2, 0.3 wide at 0.6 pitch, p1 lowest). p1 p1b p2 p2b vcm also go on up
# the right margin to ota1; every line turns up the left margin to the n row's bus (nested, so no
# line crosses another on met2). Gate, tap and input stubs come down to it on met1.
BUS = ["p1", "p1b", "p2", "p2b", "vcm", "p1d", "p1db", "p2d", "p2db", "rst", "rstb"]
YBUS = {n: 0.6 + 0.6 * k for k, n in enumerate(BUS)}
YBUS["vdd"] = 7.35         # rail for the nwell taps
YVSS = 8.05                # rail for the substrate taps (met2), tied to the dummy ring
YD = 9.2                   # bottom of the switch diffusions; the gate bars are beneath
XBUS = {n: 0.6 + 0.6 * k for k, n in enumerate(BUS)}
XBUS["vdd"] = 7.35
XRB = {"vcm": XR + 0.6, "p2b": XR + 1.2, "p2": XR + 1.8, "p1b": XR + 2.4, "p1": XR + 3.0}

# The transmission gates of one side (p names), nfet and pfet nf fingers of wf each, L = 0.5:
# (name, n gate, p gate, terminal A (input side), terminal B (array side), W, nf)
TGS = [("s1", "p1d", "p1db", "xp", "bsp", 2, 4, 1, 2),     # tb: Cs1 bottom <- x
       ("s2", "p2d", "p2db", "dacp", "bsp", 2, 4, 1, 2),   # tb: Cs1 bottom <- DAC
       ("s5", "p1d", "p1db", "v2n", "bgp", 1, 1, 1, 1),    # ta: Cg bottom <- v2 (crossed)
       ("s6", "p2d", "p2db", "vcm", "bgp", 1, 1, 1, 1),    # ta: Cg bottom <- vcm
       ("s3", "p1", "p1b", "vcm", "tp", 4, 4, 2, 2),       # tc: top plates <- vcm
       ("s4", "p2", "p2b", "sump", "tp", 6, 6, 3, 3),      # td: top plates -> summing node
       ("sr", "rst", "rstb", "sump", "outp", 2, 2, 1, 1)]  # tr: Cint1 reset
# x of each gate's ptap (its left end); groups sit under their nets: bsp left, bgp in the middle
# (Cg's column), tp / sump / outp at the right, away from bgp and v2
XTG = {"s1": 14.0, "s2": 20.5, "s5": 34.0, "s6": 39.6, "s3": 57.0, "s4": 64.0, "sr": 73.6}


def tg(cell, x, gate):
    """One CMOS transmission gate at x: ptap, nfet, pfet and ntap in a row, gate bars underneath.
    A strap (met2, low) joins the A columns, B strap (high) the B columns. Returns the points to
    connect: A strap (x0, x1, y), B strap (x0, x1, y), gate bar centres, tap centres."""
    name, gn, gp, a, b, wn, wp, nfn, nfp = gate
    x = X0 + x
    tap(cell, x, YD, x + 0.5, YD + 1.0, "p")
    rn = mos(cell, x + 0.9, YD, "nfet_lvt", wn, 0.5, nf=nfn, sides={"A": "B"})
    xp = rn["sd"][-1] + 0.145 + 0.9
    rp = mos(cell, xp, YD, "pfet_lvt", wp, 0.5, nf=nfp, sides={"A": "B"})
    xt = rp["sd"][-1] + 0.145 + 0.4
    tap(cell, xt, YD, xt + 0.5, YD + 1.0, "n")
    wf = max(rn["wf"], rp["wf"])
    rect(cell, "nwell", xp - 0.18, YD - 0.18, xt + 0.68, YD + wf + 0.18)
    rect(cell, "lvtn", x + 0.72, YD - 0.8, rp["sd"][-1] + 0.325, YD + wf + 0.18)
    ya, yb = YD + 0.2, YD + wf - 0.2
    acols = rn["sd"][0::2] + rp["sd"][0::2]
    bcols = rn["sd"][1::2] + rp["sd"][1::2]
    for c in acols:
        via(cell, c, ya, "met1", "met2")
    for c in bcols:
        via(cell, c, yb, "met1", "met2")
    xa = min(acols) if a == "sump" else x - 0.4            # an input comes in at x - 0.4
    wire(cell, "met2", xa, ya, max(acols), ya, 0.3)
    wire(cell, "met2", min(bcols), yb, max(bcols), yb, 0.3)
    gbar = {gn: (rn["g"]["A"][0] + rn["g"]["A"][1]) / 2, gp: (rp["g"]["A"][0] + rp["g"]["A"][1]) / 2}
    return dict(a=(xa, max(acols), ya), b=(min(bcols), max(bcols), yb), g=gbar,
                ptap=x + 0.25, ntap=xt + 0.25)


def stub(cell, x, y_from, y_to, via_at=None):
    """A met1 stub at x from y_from to y_to, with a via1 up to met2 at via_at."""
    wire(cell, "met1", x, y_from, x, y_to, 0.26)
    if via_at is not None:
        via(cell, x, via_at, "met1", "met2")


def draw_half_row(cell, ex):
    """The p switch row, its bus and its connections to the array's exits ex (draw_half_array)."""
    ybar = YD - 0.485
    used = {}
    t = {}
    for gate in TGS:
        name, a = gate[0], gate[3]
        r = t[name] = tg(cell, XTG[name], gate)
        for g, x in r["g"].items():                        # gates: met1 down to their bus line
            stub(cell, x, ybar, YBUS[g], YBUS[g])
            used[g] = max(used.get(g, 0), x)
        stub(cell, r["ptap"], YD + 0.5, YVSS, YVSS)         # substrate tap to the vss rail
        stub(cell, r["ntap"], YD + 0.5, YBUS["vdd"], YBUS["vdd"])
        used["vdd"] = max(used.get("vdd", 0), r["ntap"])
        ax0, ax1, ya = r["a"]
        if a == "vcm":                                     # vcm from its bus line
            stub(cell, ax0, YBUS["vcm"], ya, YBUS["vcm"])
            via(cell, ax0, ya, "met1", "met2")
            used["vcm"] = max(used.get("vcm", 0), ax0)
        elif a != "sump":                                  # inputs from the bottom edge
            stub(cell, ax0, 0.13, ya)
            via(cell, ax0, ya, "met1", "met2")
    # bus lines: from the left margin to their last stub; the five for ota1 on to the right margin
    for n in BUS + ["vdd"]:
        x1 = XRB.get(n, used[n])
        wire(cell, "met2", XBUS[n], YBUS[n], x1, YBUS[n], 0.5 if n == "vdd" else 0.3)
        wire(cell, "met2", XBUS[n], YBUS[n], XBUS[n], YC, 0.5 if n == "vdd" else 0.3)
    wire(cell, "met2", ex["vss"][0], YVSS, ex["vss"][1], YVSS, 0.5)
    for x in ex["vss"][:2]:
        wire(cell, "met2", x, YVSS, x, ex["vss"][2], 0.4)

    def up(name, y_to, x=None):
        """met2 from gate name's B strap up to y_to (at one of its B columns, or x)."""
        b0, b1, yb = t[name]["b"]
        x = b0 if x is None else x
        wire(cell, "met2", min(x, b0), yb, max(x, b1), yb, 0.3)
        wire(cell, "met2", x, yb, x, y_to, 0.4)
        return x

    # bsp: both tb gates up to the met1 collector under the dummy row
    for name in ("s1", "s2"):
        x = up(name, ex["bsp"][2])
        via(cell, x, ex["bsp"][2], "met1", "met2")
    # bgp: both ta gates joined at 13.0 and up into Cg's strap
    xg, yg = ex["bgp"]
    x5, x6 = up("s5", 13.0), up("s6", 13.0)
    wire(cell, "met2", x5, 13.0, max(x6, xg), 13.0, 0.4)
    wire(cell, "met2", xg, 13.0, xg, yg, 0.4)
    # tp: from the met5 strap over the dummy row down a via stack to met2 at 13.8, to tc and td
    xt = X0 + 61.8
    wire(cell, "met5", xt, ex["tp"][2], xt, 13.8, 1.6)
    via(cell, xt, 13.8, "met2", "met5")
    x3, x4 = up("s3", 13.8), up("s4", 13.8)
    wire(cell, "met2", x3, 13.8, x4, 13.8, 0.4)
    # outp: the reset gate's B up to the met2 from plate (13, 1)
    xo, yo = ex["outp"]
    up("sr", yo, xo)
    # sump: met4 down the right gap to 12.4, met3 over to the A straps of td and reset (via2)
    xs, ys = ex["sump"]
    wire(cell, "met4", xs, ys, xs, 12.4, 0.5)
    via(cell, xs, 12.4, "met3", "met4")
    for name in ("s4", "sr"):
        x = t[name]["a"][1]
        wire(cell, "met3", x, 12.4, xs, 12.4, 0.5)
        wire(cell, "met3", x, 12.4, x, t[name]["a"][2], 0.5)
        via(cell, x, t[name]["a"][2], "met2", "met3")
    return t


def draw_int1_caps(layout):
    """The int1_caps cell (flat): the array, both switch rows, the phase bus and the pins."""
    top = layout.create_cell("int1_caps")
    half = layout.create_cell("int1_caps_half")
    ex = draw_half_array(half, site_map())
    t = draw_half_row(half, ex)
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M0, 0, 2 * q(YC))))
    top.flatten(-1, True)
    # the two halves of the dummy ring meet at the centre line in the side columns
    for i in (0, NX - 1):
        rect(top, "met3", sx(i) + PI, YC - 1, sx(i) + P - PI, YC + 1)
        rect(top, "met4", sx(i) + M4I, YC - 1.5, sx(i) + P - M4I, YC + 1.5)
        cuts(top, "via3", xc(i) - 0.3, YC - 0.3, xc(i) + 0.3, YC + 0.3, 0.2, 0.2)

    def mir(y):
        return HC - y

    # --- pins at the outer edges: bus lines, vss and the inputs on met1 at the bottom and top edges
    for n in BUS + ["vdd"]:
        stub(top, XBUS[n], 0.13, YBUS[n], YBUS[n])
        pin(top, "met1", n, XBUS[n] - 0.13, 0.0, XBUS[n] + 0.13, 0.3)
    stub(top, ex["vss"][0], 0.13, YVSS, YVSS)
    pin(top, "met1", "vss", ex["vss"][0] - 0.13, 0.0, ex["vss"][0] + 0.13, 0.3)
    for name, sp, sn in (("s1", "xp", "xn"), ("s2", "dacp", "dacn"), ("s5", "v2n", "v2p")):
        x = t[name]["a"][0]
        pin(top, "met1", sp, x - 0.13, 0.0, x + 0.13, 0.3)
        pin(top, "met1", sn, x - 0.13, HC - 0.3, x + 0.13, HC)

    # --- the right edge (pins at ota1's heights + 30 um, see the docstring)
    yo = 30.0
    # p1 p1b p2 p2b vcm up the right margin (nested: the lowest line turns outermost)
    for n, y in (("p1", 6.0), ("p1b", 8.0), ("p2", 10.0), ("p2b", 12.0), ("vcm", 15.0)):
        wire(top, "met2", XRB[n], YBUS[n], XRB[n], yo + y, 0.3)
        pin(top, "met2", n, XRB[n] - 0.15, yo + y - 0.25, WC, yo + y + 0.25)
    xv = XR - PI - 0.2                                   # via2 spot in the right column's margin
    # vss 2 um high at 33: from the ring, under the phase lines on met1
    cuts(top, "via2", xv - 0.1, yo + 2.9, xv + 0.1, yo + 3.1, 0.2, 0.2)
    rect(top, "met2", xv - 0.2, yo + 2.8, xv + 0.2, yo + 3.2)
    via(top, xv, yo + 3.0, "met1", "met2")
    wire(top, "met1", xv, yo + 3.0, WC - 0.6, yo + 3.0, 0.5)
    via(top, WC - 0.6, yo + 3.0, "met1", "met2")
    pin(top, "met2", "vss", WC - 1.2, yo + 2.0, WC, yo + 4.0)
    # vss shields at 48, 52, 56 (met2), with met1 below and met3 above the summing-node pins
    for y in (18.0, 22.0, 26.0):
        cuts(top, "via2", xv - 0.1, yo + y - 0.1, xv + 0.1, yo + y + 0.1, 0.2, 0.2)
        rect(top, "met2", xv - 0.2, yo + y - 0.25, WC, yo + y + 0.25)
        pin(top, "met2", "vss", WC - 1.0, yo + y - 0.25, WC, yo + y + 0.25)
    x1, x2 = XR + 1.0, XR + 2.5
    rect(top, "met1", x1 - 0.3, yo + 17.75, WC, yo + 26.25)
    rect(top, "met3", x2 + 0.6, yo + 17.6, WC, yo + 26.4)
    rect(top, "met3", x2 - 0.5, yo + 25.6, x2 + 0.6, yo + 32.6)    # under sumn where outp/outn cross
    for y in (18.0, 22.0, 26.0):
        cuts(top, "via", WC - 0.5, yo + y - 0.075, WC - 0.35, yo + y + 0.075, 0.15, 0.17)
        cuts(top, "via2", WC - 0.5, yo + y - 0.1, WC - 0.3, yo + y + 0.1, 0.2, 0.2)
    # summing nodes: met4 from the array's exits down the margin, a via stack to the met2 pins
    for x, ya, y in ((x1, sy(7), 20.0), (x2, mir(sy(7)), 24.0)):
        path(top, "met4", [(XR, ya), (x, ya), (x, yo + y)], 0.5)
        via(top, x, yo + y, "met2", "met4")
        pin(top, "met2", "sump" if y == 20.0 else "sumn", x, yo + y - 0.25, WC, yo + y + 0.25)
    # outputs: met2 on under the right dummy column, then out at 59 and 62
    path(top, "met2", [(xc(14), yc(7)), (xc(14), yo + 29.0)], 0.4)
    pin(top, "met2", "outp", xc(14) - 0.2, yo + 28.75, WC, yo + 29.25)
    path(top, "met2", [(xc(14), mir(yc(7))), (xc(14), yo + 32.0)], 0.4)
    pin(top, "met2", "outn", xc(14) - 0.2, yo + 31.75, WC, yo + 32.25)
    # vdd from the n row's rail down the margin to 65 (2 um high)
    x3 = XR + 4.0
    yv = mir(YBUS["vdd"])
    path(top, "met2", [(X0 + XTG["sr"] + 4.0, yv), (x3, yv), (x3, yo + 35.0)], 0.5)
    pin(top, "met2", "vdd", x3 - 0.25, yo + 34.0, WC, yo + 36.0)
    boundary(top, WC, HC)
    return top


BIAS_PORTS = ["ibias", "vbn", "vbnc", "vbp", "vbpc"]   # labelled on the bias cell's pins


def schematic_ports(path, name):
    """Port names of .subckt name in a SPICE file, continuation lines joined."""
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise SystemExit("no .subckt %s in %s" % (name, path))


def leaf_pin(cell, name):
    """The pin shape (metal name, box in um) under the leaf's label name; the lowest if several."""
    ly = cell.layout()
    found = []
    for metal in METALS:
        labels = [t.text for t in cell.shapes(ly.layer(*LABEL[metal])).each()
                  if t.is_text() and t.text.string == name]
        for shape in cell.shapes(ly.layer(*PIN[metal])).each():
            box = shape.box
            if any(box.contains(db.Point(t.x, t.y)) for t in labels):
                found.append((box.bottom, box.left, metal, box.to_dtype(ly.dbu)))
    assert found, "no pin %s in %s" % (name, cell.name)
    return min(found)[2:]


def width(cell):
    """Width of a leaf's prBoundary (235/4)."""
    box = cell.bbox_per_layer(cell.layout().layer(*L["bound"]))
    return box.width() * cell.layout().dbu if not box.empty() else 0.0


def main():
    os.makedirs("build/gds", exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    ota = draw_ota1(ly)
    ota.write("build/gds/ota1.gds")
    bias = draw_bias(ly)
    bias.write("build/gds/bias.gds")
    caps = draw_int1_caps(ly)
    caps.write("build/gds/int1_caps.gds")
    # top: int1_caps | ota1 | bias, abutting at their boundaries
    top = ly.create_cell("int1")
    wc, wo, yo = width(caps), width(ota), 30.0
    for cell, x, y in ((caps, 0, 0), (ota, wc, yo), (bias, wc + wo, yo)):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(q(x), q(y))))
    for port in schematic_ports("netlist/int1.spice", "int1"):
        leaf, x, y = (bias, wc + wo, yo) if port in BIAS_PORTS else (caps, 0, 0)
        layer, box = leaf_pin(leaf, port)
        pin(top, layer, port, box.left + x, box.bottom + y, box.right + x, box.top + y)
    top.write("build/gds/int1.gds")
    print("int1: int1_caps %.3f, ota1 %.3f, bias %.3f um wide" % (wc, wo, width(bias)))


if __name__ == "__main__":
    main()
