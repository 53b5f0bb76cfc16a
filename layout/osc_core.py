"""osc_core layout (IHP SG13G2): the oscillator core without its coil, drawn by this script.

    make layout        (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
                        -r layout/osc_core.py -rd out=build/layout/osc_core.gds)
    make layout_plot   the same, and the picture docs/osc_core_layout.png (-rd png=...),
                       which this script generates

Devices: each is a PCell of the kit's SG13_dev library with the schematic's sizes
(circuits/osc_core.spice): one PCell a schematic device, with its w, l and ng, and m copies
of it where the schematic has m > 1. The coil stays outside (coil_pi is a model); it lands on
the ports outp, outn. Wires are straight boxes drawn here; every port is labelled on its metal
in the top cell. Coordinates in um, x = 0 the axis of symmetry of the two tank sides: outp,
and everything that belongs to it, on the left; outn and its mirror image on the right.

Floorplan, bottom to top (134.65 x 275.6 um = 37 110 um2)
  y -26.1 .. -2  under the coupling columns, the fixed MIM: xcfixa (left, 22.5 x 22.5 um,
                 top plate outp, bottom plate vss) and xcfixb (right, its mirror image, top
                 plate outn), MIM at 23.1 < |x| < 45.6, 0.8 um of Metal5 space below the
                 columns' plates. Each top plate takes TopVia2 to its own side's TopMetal2
                 strap over the column (the tank node's spine down the column), extended down
                 over it; each bottom plate has a Metal5 tab along its lower edge, stacked
                 down to a Metal1 vss rail under both caps, which rises to the left vss trunk.
                 The port inj runs down on Metal2 over that rail to the bottom edge.
  y -8.5 .. 4    bias of the coupling nodes: xrip, xrin (pi, ni to vbi) below the two
                 bridges, the divider xrbb / xrbt across the axis.
  |x| > 20       the coupling caps: xcip (left) and xcin (right), 4 x 41.25 x 55 um each
                 (41.25 across the column), in two columns from y -0.6 to 223.6, MIM at
                 20.6 < |x| < 61.85. Their bottom plates (Metal5, pi and ni) are one plate a
                 column; a TopMetal2 strap joins the top plates to the tank. They are the
                 block's largest parasitic: 108 / 111 fF from pi / ni to the substrate (131
                 with the earlier 55 um columns), in series with 13.6 pF, so on the tank.
  y 4 .. 66      the injection switch xmi on the axis between the columns, its fingers across
                 the axis: drains (pi) to the left, sources (ni) to the right, each to a
                 collector and a Metal5 bridge straight into its column's plate. The loop
                 outp - xcip - pi - xmi - ni - xcin - outn is 40 um wide and no longer than
                 the switch. Gate bars on both ends of the fingers, a contact at every other
                 finger; the gate's Metal2 keeps 0.8 um from the collectors' Metal2.
  y 70 .. 160    the band bank: 16 rows [xcp xcp | two switches | xcn xcn], mirrored, under
                 the tank's TopMetal2 spines (one TopVia2 on each top plate). The units of a
                 bit sit in one block of rows (bit 4 at the bottom, bit 0 at the top), so that
                 their bottom plates (ap(k), an(k)) join by abutment and no wire is added to
                 the switch nodes, whose capacitance the tank sees at code 0. Each unit is the
                 same cap, switch and wiring (the bank stays binary with its parasitics).
                 The gate lines g(k) run up the centre (Metal3); rp(k), rn(k) stand in strips
                 beside the bank with the substrate ties (latch-up distance of the switches).
  y 161 .. 180   a channel of Metal4 tracks (g(k), nb(k)) and the band inverters in two rows
                 like standard cells (shared vdd rail and NWell; b(k) enters each first
                 stage, its 2^k second stages beside it); the inputs b0..b4 leave on Metal4
                 lanes up the left strip to the top edge.
  y 181 .. 201   the varactors xv1, xv2 at 13.5 < |x| < 18.7 with their gate bars facing
                 the spines (a stack from Metal2 to TopMetal2 onto each spine); vtune from
                 their outer strips up the strips and across the top. Between the spines the
                 row is empty: a fixed MIM of 22.5 um a side does not fit between the
                 columns (40 um in all) twice, so it went under them.
  y 201 .. 217   the tail mirror: three rows (10, 12 and the diode, 10 units), the diode xmd
                 at the centre of the middle row and the 32 units of xmt around it (common
                 centroid: the outer rows are the middle row less its two end units), sharing their
                 vss rails; the units' gate straps (tg) are joined at both ends, the diode's
                 own strap (ibias) is cut out of its row and leaves on Metal5 up the left
                 strip; the top row's collector is the pair's source bar.
  y 215 .. 225   the pair xm1 (left) and xm2 (right), mirrored on the axis, one 30-finger
                 device a side. Gate bars on the source side, so that the drains' side holds
                 the drains and their risers alone (outp-outn 20 -> 6 fF); the gates cross
                 over to the other side through the 1 um gap on the axis, both the same way:
                 Metal3 on the strap and a leg up, a Metal4 bridge over the axis, a Metal3
                 leg up into the other drain riser; the two bridges at two heights.
  top edge       outp, outn on TopMetal2 where the coil lands, 6 um either side of the axis;
                 vtune, b0..b4, vdd, vss.
  y 225 .. 250   above the left column, the tail gate's filter: xrf (rhigh 0.5u x 20u, 16
                 stripes, both ends at its bottom) and xcib (36 x 22 um, top plate tg on the
                 TopMetal1 strap from the tail straps' riser, bottom plate vss); ibias comes
                 along the Metal5 lane under them (port ibias on Metal5) to xrf's right end,
                 and tg leaves its left end on Metal3 for the riser.
Matching: the tail mirror is a common centroid; the pair, the fixed MIM, the varactors, the
bank and the injection path are mirror images about the axis, and so are the route lengths of
outp and outn by layer; the pair's two gate crossings differ only in the heights at which they
cross. The bank's MIM units need no centroid: their steps are many MIM units of one size, and
their parasitics are the same. The left strip holds the lanes of b0..b4, ibias and tg and the
tail filter above the left column; the right strip the vdd trunk and, as the left lanes'
mirror images, vss dummies: five Metal4 lanes where b0..b4 run (joined at the top edge) and a
Metal5 lane with its branch under the tail where ibias runs, tied to the top tail row's vss
rail (they add 0.81 fF to outn, extraction below). tg is a DC node held by xcib (1.2 pF to vss):
what a tank node couples to it is capacitance to an AC ground, which counts in that node's
total below like its capacitance to vss, and the difference of the two sides' coupling,
about 1.4 fF, puts the fundamental on tg at about 1.4 fF / 1.2 pF = 0.1 % of a side's swing
(well under a millivolt), below the tail's own second harmonic there (5 mV, schematic).
The filter's place does not move a tank node's total by more than that difference; a
mirror-image tg riser beside xm2 and a mirror-image tg lane above the right column were
tried and removed: they moved outn's coupling to tg by 0.22 and 0.08 fF only (the rest is
xcib and its strap above the left column, extraction of 2026-12-21).
Parasitics (signoff's extraction, `make extract`, capacitance only, 2026-12-21; the sums of the
merged netlist's capacitors on each net): 1074.4 fF of wiring in all. On the tank: outp 100.36,
outn 99.91 fF in all (41.20 / 43.64 to vss, 5.73 outp-outn, 11.40 / 11.42 to the tail, 2.11 /
0.75 to tg); pi 181.19, ni 182.61 fF (108.13 / 111.49 to vss, mostly the coupling caps' Metal5
bottom plates, 28.82 between them in the switch's own alternating finger strips); ap4 / an4
66.86 / 70.48 fF (21.99 between them, the switches' finger strips). The drawing before this one
(coupling caps 4 x 55 x 55 um, fixed MIM 26.61 um, 36 tail units) read outp 105.49, outn 105.03,
pi 207.0, ni 208.3 fF. The sides differ by 0.45 fF: outp keeps the left strip's lanes (b0..b4,
ibias, tg), outn the right side's larger share to vss; the vss dummies of the right strip
halve that difference (1.22 fF without them, an earlier extraction). The extracted core against
its schematic and the band placement: osc_core's header and the failure note "osc_core: the
extracted core misses core_fmax at every corner".
"""
import os

import klayout.db as db

OUT = globals().get("out", "build/layout/osc_core.gds")
PNG = globals().get("png", "")

LY = db.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001
TOP = LY.create_cell("osc_core")

# GDS layers
L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
     "v1": (19, 0), "v2": (29, 0), "m3": (30, 0), "nw": (31, 0), "v3": (49, 0), "m4": (50, 0),
     "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]          # VIAS[i] joins METALS[i] and METALS[i+1]
# cuts: size, space, enclosure (by both metals; for cont, by Activ or GatPoly)
CUT = {"cont": (0.16, 0.2, 0.07), **{v: (0.19, 0.29, 0.05) for v in VIAS[:4]},
       "tv1": (0.42, 0.42, 0.42), "tv2": (0.9, 1.06, 0.5)}
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Frame:
    """A local coordinate frame: rotation/mirror and a shift, applied to every shape drawn in it."""

    def __init__(self, x=0.0, y=0.0, rot=0, mirror=False):
        self.t = db.DTrans(rot, mirror, db.DVector(x, y))

    def box(self, layer, x1, y1, x2, y2):
        b = self.t * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        b = db.DBox(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))
        TOP.shapes(LY.layer(*L[layer])).insert(b)
        return b

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in _CELLS:
            cell = LY.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"osc_core.py: the kit has no PCell {name} (is KLAYOUT_PATH set?)")
            _CELLS[key] = cell
        TOP.insert(db.DCellInstArray(_CELLS[key].cell_index(), self.t))
        return _CELLS[key]

    def mirrored(self):
        """The same frame seen in a mirror at the axis x = 0."""
        f = Frame()
        f.t = db.DTrans.M90 * self.t
        return f


_CELLS = {}
G = Frame()


def box(layer, x1, y1, x2, y2):
    """A box in the top cell; its corners may come in any order."""
    return G.box(layer, x1, y1, x2, y2)


def side(b, s):
    """The box b (x1, y1, x2, y2) on side s: as it is (s > 0) or mirrored about the axis (s < 0)."""
    return b if s > 0 else (-b[2], b[1], -b[0], b[3])


def both(layer, *b):
    """A box and its mirror image about the axis."""
    for s in (1, -1):
        box(layer, *side(b, s))


def via_array(layer, x1, y1, x2, y2):
    """Cuts of one kind filling a box with their enclosure on every side (an error if none fits)."""
    size, space, enc = CUT[layer]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = int((x2 - x1 - 2 * enc + space + 1e-6) // (size + space))
    ny = int((y2 - y1 - 2 * enc + space + 1e-6) // (size + space))
    if nx < 1 or ny < 1:
        raise SystemExit(f"osc_core.py: no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
    x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * (size + space), y0 + j * (size + space),
                x0 + i * (size + space) + size, y0 + j * (size + space) + size)


def cut(layer, x, y):
    """One cut centred at (x, y)."""
    h = CUT[layer][0] / 2
    box(layer, x - h, y - h, x + h, y + h)


def stack(x1, y1, x2, y2, lo, hi, skip=()):
    """Metals lo..hi (names in METALS) over the box, with the vias between them; the metals in
    skip are not drawn (the wire under or over the box is already there)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b + 1):
        if METALS[i] not in skip:
            box(METALS[i], x1, y1, x2, y2)
        if i < b:
            via_array(VIAS[i], x1, y1, x2, y2)


def via_at(lo, x, y, w=0.4, h=0.4):
    """One via from the metal lo to the next, with pads w x h on both, centred at (x, y)."""
    hi = METALS[METALS.index(lo) + 1]
    for m in (lo, hi):
        box(m, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cut(VIAS[METALS.index(lo)], x, y)


def rpad(x, y, turned=False):
    """The box of a resistor's contact end centred at (x, y): 0.6 x 0.35 (0.35 x 0.6 turned)."""
    w, h = (0.175, 0.3) if turned else (0.3, 0.175)
    return (x - w, y - h, x + w, y + h)


def label(layer, text, x, y):
    """A port label on a metal (its text layer, datatype 25), in the top cell."""
    TOP.shapes(LY.layer(L[layer][0], 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def ptap(x1, y1, x2, y2):
    """Substrate tie: Activ in pSD with contacts and Metal1 over the box."""
    x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    ntap(x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    """NWell tie: Activ (n+) with contacts and Metal1; the caller draws the NWell around it."""
    for layer in ("act", "m1"):
        box(layer, x1, y1, x2, y2)
    via_array("cont", x1, y1, x2, y2)


# ---- multi-finger MOS with straight wiring ------------------------------------------------
class Mos:
    """A kit nmos/pmos PCell in frame f, with its fingers wired by this script.

    In the PCell's own frame the fingers are vertical: Activ x 0..len, y 0..fw; source/drain
    strip i (Metal1, 0.16 wide) at x 0.07 + i*pitch. up[i] / down[i] say which strips run up
    to the top collector or down to the bottom one (Metal1 bars of width cw). A gate bar (poly,
    contacts, Metal1 pads and a Metal2 strap) runs across the top and/or bottom ends of the
    fingers, with its contacts between the strips that pass it."""

    def __init__(self, f, kind, w, l, ng, up, gate=("top",), cw=0.6, bar_m2=True, pad_step=1):
        self.f = f
        f.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        fw = round(w / ng, 4)
        p = round(l + 0.38, 4)
        self.len = ng * p + 0.30
        strips = range(ng + 1)
        self.x = [round(0.15 + i * p, 4) for i in strips]          # strip centres
        self.up = [i for i in strips if up(i)]
        self.down = [i for i in strips if up(i) is False]
        self.straps = {}
        # collectors (Metal1): strips sel from y1 to y2, and their bar from c1 to c2
        def collect(sel, y1, y2, c1, c2):
            for i in sel:
                f.box("m1", self.x[i] - 0.08, y1, self.x[i] + 0.08, y2)
            if sel:
                f.box("m1", self.x[sel[0]] - 0.08, c1, self.x[sel[-1]] + 0.08, c2)
                return (self.x[sel[0]] - 0.08, c1, self.x[sel[-1]] + 0.08, c2)
        ytop = fw + (0.75 if "top" in gate else 0.30)
        ybot = -(0.75 if "bottom" in gate else 0.30)
        self.top = collect(self.up, fw, ytop, ytop, ytop + cw)
        self.bot = collect(self.down, ybot, 0, ybot - cw, ybot)
        # gate bars
        for end, passing in (("top", self.up), ("bottom", self.down)):
            if end not in gate:
                continue
            y0 = fw + 0.18 if end == "top" else -0.62
            pads = [i for i in strips if i not in passing][::pad_step]
            f.box("poly", min(self.x[pads[0]] - 0.15, 0.34), y0, max(self.x[pads[-1]] + 0.15, self.len - 0.34), y0 + 0.44)
            for i in pads:
                xc = self.x[i]
                f.box("cont", xc - 0.08, y0 + 0.14, xc + 0.08, y0 + 0.30)
                f.box("m1", xc - 0.15, y0 + 0.07, xc + 0.15, y0 + 0.37)
                if bar_m2:
                    f.box("v1", xc - 0.095, y0 + 0.125, xc + 0.095, y0 + 0.315)
            bar = (self.x[pads[0]] - 0.15, y0 + 0.07, self.x[pads[-1]] + 0.15, y0 + 0.37)
            if not passing:   # nothing crosses: one Metal1 bar
                f.box("m1", *bar)
            if bar_m2:
                self.straps[end] = bar
                f.box("m2", *bar)

    def g(self, x1, y1, x2, y2):
        """A box of the device's frame in global coordinates (x1, y1, x2, y2)."""
        b = self.f.t * db.DBox(x1, y1, x2, y2)
        return (snap(b.left), snap(b.bottom), snap(b.right), snap(b.top))


def collector(col, s, cut_back):
    """A collector's outer end (x) on side s and its inner end cut back by cut_back."""
    outer = col[0] if s < 0 else col[2]
    return outer, outer - s * cut_back


# ---- injection: coupling caps xcip | switch xmi | xcin -----------------------------------
CAP_IN = 20.0                 # inner edge (|x|) of the coupling caps' Metal5 plates
CAP_GAP = 1.0                 # MIM to MIM in a column
CAP_X = CAP_IN + 0.6          # inner edge of their MIM
CAPW = 41.25                  # each MIM's width (across the column); 55 um along it
CAP_TOP = 4 * 55 + 3 * CAP_GAP + 0.6
for s in (-1, 1):
    for i in range(4):
        Frame(CAP_X if s > 0 else -CAP_X - CAPW, i * (55 + CAP_GAP)).pcell("cmim", w=f"{CAPW}u", l="55u")
    # one Metal5 plate under the column (the bottom plates, pi or ni)
    box("m5", *side((CAP_IN, -0.6, CAP_X + CAPW + 0.6, CAP_TOP), s))
# top plates (TopMetal1, outp / outn) joined by a TopMetal2 strap with TopVia2 on each
STRAP = (CAP_IN + 1.5, CAP_IN + 21.0)
for i in range(4):
    for s in (1, -1):
        via_array("tv2", *side((STRAP[0], i * (55 + CAP_GAP) + 0.41, STRAP[1], i * (55 + CAP_GAP) + 54.59), s))

# xmi 240u/0.13u ng=120, turned so that its fingers run across the axis: drain strips (pi)
# to the left collector, source strips (ni) to the right one, gate bars on both ends.
XMI_Y = 4.0
xmi = Mos(Frame(1.0, XMI_Y, rot=1), "nmos", 240, 0.13, 120, up=lambda i: i % 2 == 1,
          gate=("top", "bottom"), cw=1.0,
          pad_step=2)          # a gate contact at every other finger: less gate wiring by pi, ni
pi_col = xmi.g(*xmi.top)      # x -2.75..-1.75
ni_col = xmi.g(*xmi.bot)
g_l, g_r = xmi.g(*xmi.straps["top"]), xmi.g(*xmi.straps["bottom"])
ylo, yhi = pi_col[1], pi_col[3]
# collectors up to Metal5, and Metal5 bridges to the coupling caps' plates
for col, s in ((pi_col, -1), (ni_col, 1)):
    outer, inner = collector(col, s, 0.4)     # Metal2 keeps 0.8 from the gate strap
    via_array("v1", outer, ylo, inner, yhi)
    stack(outer + s * 1.2, ylo, inner, yhi, "m2", "m5", skip=("m5",))
    box("m5", inner, ylo, s * CAP_IN, yhi)
# gate: both straps joined below the device, and down to the port inj
gj = (g_l[0], XMI_Y - 1.3, g_r[2], XMI_Y - 0.8)
box("m2", *gj)
for g in (g_l, g_r):
    box("m2", g[0], gj[1], g[2], g[3])
# substrate ties along both sides of the switch (latch-up: every n+ within 20 um of a tie)
for s in (-1, 1):
    ptap(*side((3.1, XMI_Y, 3.7, XMI_Y + 61.5), s))

# ---- band bank: bits in blocks of rows, each row [xcp xcp | 2 switches | xcn xcn] ------------
# Units of one bit sit in one block, so that their bottom plates (ap(k), an(k)) join by
# abutment: no wire adds to the switch nodes, whose capacitance stays in the bank at code 0.
BANK_Y = XMI_Y + 61.5 + 4.5
ROW, ROW_GAP = 5.44, 6.2                # row pitch in a block, and between blocks
SW_X = 1.5                               # the switches' Activ spans |x| < 1.5
STACK_X = (2.45, 3.6)                    # collector stacks from Metal1 to Metal5
MIM_IN = STACK_X[1] + 0.6                # inner MIM edge of the bank's caps
MIM_PITCH = 4 + 1.44
BANK, y = {}, BANK_Y
for bit in (4, 3, 2, 1, 0):
    units, sws, ys = 2 ** bit, [], []
    for _ in range(max(1, units // 2)):
        ys.append(y)
        for j in range(2 if bit else 1):  # two switches a row, stacked (bit 0: one)
            sw = Mos(Frame(SW_X, y + 0.2 + j * 2.8, rot=1), "nmos", 12, 0.13, 4, up=lambda i: i % 2 == 1,
                     gate=("top", "bottom"))
            for col, s in ((sw.g(*sw.top), -1), (sw.g(*sw.bot), 1)):
                outer, inner = collector(col, s, 0.4)     # 0.4 from the gate strap
                stack(outer, col[1], inner, col[3], "m1", "m2", skip=("m1",))
            sws.append((sw.g(*sw.straps["top"]), sw.g(*sw.straps["bottom"])))
        for k in range(min(2, units)):   # caps: k = 0 inner, 1 outer
            xm = MIM_IN + k * MIM_PITCH
            for s in (-1, 1):
                Frame(xm if s > 0 else -xm - 4, y + 0.52).pcell("cmim", w="4u", l="4.4u")
                # one TopVia2 on each top plate, up to the tank's TopMetal2 spine
                cut("tv2", s * (xm + 2), y + 2.72)
        y += ROW
    y += ROW_GAP - ROW
    y1, y2 = ys[0] + 0.52 - 0.6, ys[-1] + 4.92 + 0.6
    for s in (-1, 1):
        # the block's bottom plate (ap(k) left, an(k) right) and its collector stack
        box("m5", *side((STACK_X[0], y1, MIM_IN + MIM_PITCH + 4.6, y2), s))    # bit 0 too: its edge stack
        stack(*side((STACK_X[0], y1 + 0.4, STACK_X[1], y2 - 0.4), s), "m2", "m5")
        # gate straps of the block's switches, joined along it
        gs = [g[0 if s < 0 else 1] for g in sws]
        box("m2", gs[0][0], min(g[1] for g in gs), gs[0][2], max(g[3] for g in gs))
        # its edge stack, where the bias resistor's Metal2 (ap(k) / an(k), below) lands
        stack(*side((13.7, y1 + 0.1, 14.2, y2 - 0.1), s), "m2", "m5", skip=("m5",))
    BANK[bit] = (y1, y2, sws)
BANK_TOP = ys[-1] + ROW

# ---- switch gates: one Metal3 line a bit up the bank's centre, a Metal4 stub onto each block
XG = {0: -1.1, 1: -0.55, 2: 0.0, 3: 0.55, 4: 1.1}      # g(k) lines
TRACK0 = BANK_TOP + 0.6                                 # routing channel above the bank
TRK = {(net, k): TRACK0 + dy + 0.6 * k for net, dy in (("g", 0.0), ("nb", 3.0)) for k in range(5)}


def track(name, k, x1, x2):
    """A Metal4 track of the channel from x1 to x2 (0.3 wide)."""
    box("m4", x1, TRK[name, k], x2, TRK[name, k] + 0.3)


for bit, (_, _, sws) in BANK.items():
    top_l, top_r = sws[-1]                     # the block's topmost switch's gate straps
    ys = (top_l[1] + top_l[3]) / 2
    for st in (top_l, top_r):
        xc = (st[0] + st[2]) / 2
        via_at("m2", xc, ys, 0.3, 0.5)
        via_at("m3", xc, ys, 0.3, 0.5)
    box("m4", (top_l[0] + top_l[2]) / 2 - 0.15, ys - 0.15, (top_r[0] + top_r[2]) / 2 + 0.15, ys + 0.15)
    yt = TRK["g", bit] + 0.15
    box("m3", XG[bit] - 0.15, ys - 0.15, XG[bit] + 0.15, yt + 0.15)
    cut("v3", XG[bit], ys)
    cut("v3", XG[bit], yt)

# ---- bias resistors of the switch nodes: rp(k) left, rn(k) right, in the strips beside the bank
# (column, bottom of the body, which end is ap(k)/an(k)); the other end is nb(k)
RES = {4: (-15.2, BANK_Y + 1.0, "bottom"), 3: (-15.2, BANK[3][0] + 1.3, "bottom"),
       2: (-16.7, BANK[2][0] + 0.8, "bottom"), 1: (-18.2, BANK[1][1] - 5.3 - 17.0, "top"),
       0: (-15.2, BANK[0][1] - 4.4 - 17.0, "top")}
LANE = {k: -15.2 - 0.6 * k for k in range(5)}          # nb(k) lanes (Metal4) up to the channel
for bit, (x0, yb, ap_end) in RES.items():
    for s in (-1, 1):
        fx = x0 if s < 0 else -x0 - 0.5
        Frame(fx, yb).pcell("rhigh", w="0.5u", l="17u", b=0)
        xc = fx + 0.25
        ends = {"bottom": yb - 0.325, "top": yb + 17.325}
        for yv in ends.values():
            stack(*rpad(xc, yv), "m1", "m2")
        # ap(k) / an(k): Metal2 to the block plate's edge, then Via2..Via4 up to the plate
        ya = ends[ap_end]
        box("m2", xc, ya - 0.15, s * 13.7, ya + 0.15)
        # nb(k): Via2 and a Metal3 jog to the lane, Via3, and the lane up to the channel
        yn = ends["top" if ap_end == "bottom" else "bottom"]
        xl = -s * LANE[bit]
        via_at("m2", xc, yn)
        box("m3", min(xc, xl) - 0.15, yn - 0.15, max(xc, xl) + 0.15, yn + 0.15)
        via_at("m3", xl, yn)
        box("m4", xl - 0.15, yn - 0.15, xl + 0.15, TRK["nb", bit] + 0.3)
    track("nb", bit, LANE[bit] - 0.15, -LANE[bit] + 0.15)

# ---- band inverters: two rows like standard cells, sharing their vdd rail and NWell ---------
# Unit: nmos 0.5u/0.13u at y 0 .. 0.5, pmos 1u/0.13u at y 2.2 .. 3.2, gates joined by poly with an
# input contact between them; Metal2 tracks: input at y 0.73 .. 1.03, output at 1.40 .. 1.70.
UNIT = 1.4
IN_T, OUT_T = (0.73, 1.03), (1.40, 1.70)
ROW_A = TRK["nb", 4] + 0.3 + 0.3 + 1.1          # row A's origin, above the channel
ROW_B = ROW_A + 7.9                              # row B, flipped about the shared vdd rail


def inverter(f):
    f.pcell("nmos", w="0.5u", l="0.13u", ng=1)
    fp = Frame()
    fp.t = f.t * db.DTrans(db.DVector(0, 2.2))
    fp.pcell("pmos", w="1u", l="0.13u", ng=1)
    for layer, b in (("poly", (0.34, 0.68, 0.47, 2.02)), ("poly", (0.0, 0.73, 0.47, 1.03)),
                     ("cont", (0.07, 0.80, 0.23, 0.96)), ("m1", (-0.03, 0.70, 0.33, 1.06)),
                     ("v1", (0.055, 0.785, 0.245, 0.975)), ("m1", (0.58, 0.5, 0.74, 2.2)),
                     ("m1", (0.50, 1.35, 0.80, 1.75)), ("v1", (0.555, 1.455, 0.745, 1.645)),
                     ("m1", (0.07, -0.45, 0.23, 0.0)), ("m1", (0.07, 3.2, 0.23, 3.65))):
        f.box(layer, *b)


# row A holds bits 4 and 0, row B bits 3, 2 and 1: each bit's first stage, then its 2^k second
# stages
ROWS = {"A": (ROW_A, False, (4, 0)), "B": (ROW_B, True, (3, 2, 1))}
INV = {}
for name, (y0, flip, bits) in ROWS.items():
    n = sum(1 + 2 ** bit for bit in bits)
    x0 = snap(-round((n - 1) * UNIT + 0.81, 4) / 2)
    xe = x0 + (n - 1) * UNIT + 0.81
    sgn = -1 if flip else 1
    yy = (lambda y0, sgn: lambda v: y0 + sgn * v)(y0, sgn)      # row y to global y
    for u in range(n):
        inverter(Frame(x0 + u * UNIT, y0, rot=0, mirror=flip))
    # rails: vss (ptap) below the nmos, vdd (ntap) above the pmos, NWell and pSD over the pmos
    ptap(x0 - 0.6, yy(-1.0), xe + 0.6, yy(-0.5))
    for layer in ("m1", "m2"):
        box(layer, -19.6, yy(-1.05), 19.6, yy(-0.45))
    via_array("v1", x0 - 0.6, yy(-1.05), xe + 0.6, yy(-0.45))
    ntap(x0 - 0.6, yy(3.7), xe + 0.6, yy(4.2))
    box("m1", x0 - 0.6, yy(3.65), xe + 0.6, yy(4.25))
    box("nw", x0 - 0.95, yy(1.89), xe + 0.95, yy(4.6))
    box("psd", x0 - 0.18, yy(1.9), xe + 0.18, yy(3.5))
    INV[name] = (x0, xe, bits, yy)


def ux(row, u, dx):
    return INV[row][0] + u * UNIT + dx


def seg(row, track, u1, u2, x_lo=None, x_hi=None):
    """The Metal2 of one track of a row over units u1..u2 (pads included), widened to x_lo/x_hi."""
    yy = INV[row][3]
    t = IN_T if track == "in" else OUT_T
    px = (-0.03, 0.33) if track == "in" else (0.50, 0.80)
    if u1 == u2 and x_lo is None and x_hi is None:
        px = (px[0] - 0.1, px[1] + 0.1)          # a lone pad: Metal2 area
    box("m2", ux(row, u1, px[0]) if x_lo is None else x_lo, yy(t[0]),
        ux(row, u2, px[1]) if x_hi is None else x_hi, yy(t[1]))
    return (yy(t[0]) + yy(t[1])) / 2


# groups: first stage at unit i, its m second stages at i+1 .. i+m; a Metal3 jumper between them
DROPS, B_IN = {}, {}    # (net, k) / k: (x, y of the row's track) where a Metal3 line leaves the row
for row, (x0, xe, bits, yy) in INV.items():
    u = 0
    for bit in bits:
        m = 2 ** bit
        yin_b = seg(row, "in", u, u)                                   # b(k)
        yout_nb = seg(row, "out", u, u, x_hi=ux(row, u, 1.15))          # nb(k), first stage
        yin_nb = seg(row, "in", u + 1, u + m, x_lo=ux(row, u, 0.85))    # nb(k), second stages
        yout_g = seg(row, "out", u + 1, u + m)                          # g(k)
        xj = ux(row, u, 1.0)
        box("m3", xj - 0.15, min(yin_nb, yout_nb) - 0.15, xj + 0.15, max(yin_nb, yout_nb) + 0.15)
        for yv in (yin_nb, yout_nb):
            cut("v2", xj, yv)
        DROPS["nb", bit] = (xj, yout_nb)
        B_IN[bit] = (ux(row, u, 0.15), yin_b)
        DROPS["g", bit] = (ux(row, u + 1 + (m // 2 if m > 2 else 0), 0.65), yout_g)
        u += 1 + m
# drops into the channel: nb(k) from its jumper, g(k) from its group's output track
for (net, bit), (x, y) in DROPS.items():
    yt = TRK[net, bit] + 0.15
    cut("v2", x, y)
    box("m2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    box("m3", x - 0.15, yt - 0.15, x + 0.15, y + 0.15)
    cut("v3", x, yt)
    if net == "g":
        track("g", bit, min(x, XG[bit]) - 0.15, max(x, XG[bit]) + 0.15)
# band inputs b(k): Metal3 up from the first stage's input, a Metal4 jog, then a lane at the left
BLANE = {k: -17.75 - 0.55 * (4 - k) for k in range(5)}
YJOG = {k: ROW_B + 1.5 + 0.6 * k for k in range(5)}
for bit in range(5):
    x, y = B_IN[bit]
    cut("v2", x, y)
    box("m3", x - 0.15, y - 0.15, x + 0.15, YJOG[bit] + 0.3)
    cut("v3", x, YJOG[bit] + 0.15)
    box("m4", BLANE[bit] - 0.15, YJOG[bit], x + 0.15, YJOG[bit] + 0.3)
INV_TOP = YJOG[4] + 0.6

# ---- the varactors beside the axis (the fixed MIM is drawn under the coupling columns) -------
FIX_Y = INV_TOP + 1.0                    # base of the varactors' row
# xv1/xv2 20u/0.25u ng=10: turned so that the gate bar faces the axis; all strips (vtune) outward
VAR_Y = FIX_Y + 6.0
VAR = {}
for s in (1, -1):
    f = Frame(17.75, VAR_Y, rot=1)
    v = Mos(f if s > 0 else f.mirrored(), "nmos", 20, 0.25, 10, up=lambda i: False, gate=("top",),
            cw=0.6, bar_m2=False)
    bar = v.g(0.0, 2.25, v.len, 2.55)
    st = side((13.5, bar[1], 15.5, bar[3]), s)
    via_array("v1", max(bar[0], st[0]), bar[1], min(bar[2], st[2]), bar[3])
    stack(*st, "m2", "tm2")
    VAR[s] = v.g(*v.bot)
    stack(*VAR[s], "m1", "m2", skip=("m1",))

# ---- tail: 32 x 2u/0.5u mirrored from the diode at the centre of a 3-row array (10, 12, 10) --
TAIL_Y = FIX_Y + 20.8
TROW = 4.8
tail_rows = [TAIL_Y + r * TROW for r in range(3)]      # r = 0 bottom .. 2 top (next to the pair)
for r, y in enumerate(tail_rows):
    ps = [p for p in range(-6, 7) if r == 1 or p not in (-6, 0, 6)]   # the outer rows end at |p| = 5
    for p in ps:
        xu = 1.6 * p - 0.59
        Mos(Frame(xu, y), "nmos", 2, 0.5, 1, up=(lambda i: None if i == 1 else False) if p == 0
            else (lambda i: i == 1), gate=("top",))
        if p == 0:                       # the diode: its drain to its own gate, ibias
            box("m1", xu + 0.95, y + 2.0, xu + 1.11, y + 2.3)
    # tail collector (split at the diode), vss rail with ties, gate strap (tg)
    drain = (lambda p: 1.6 * p - 0.59 + 1.03)          # a unit's drain strip
    for a, b in ((ps[0], -1), (1, ps[-1])) if r == 1 else ((ps[0], ps[-1]),):
        box("m1", drain(a) - 0.08, y + 2.75, drain(b) + 0.08, y + 3.35)
    ptap(-10.4, y - 1.0, 10.4, y - 0.5)
    box("m1", -19.6, y - 1.05, 19.6, y - 0.45)
    box("m2", -10.6, y - 1.05, 10.6, y - 0.45)
    via_array("v1", -10.4, y - 1.05, 10.4, y - 0.45)
    if r == 1:                           # tg, split about the diode, whose gate is ibias
        box("m2", -11.3, y + 2.25, -1.6, y + 2.55)
        box("m2", 0.95, y + 2.25, 11.3, y + 2.55)
    else:
        box("m2", -11.3 if r < 2 else -16.9, y + 2.25, 11.3, y + 2.55)
both("m2", 11.0, TAIL_Y + 2.25, 11.3, TAIL_Y + 2 * TROW + 2.55)       # tail gate straps (tg) joined
# the diode's gate (ibias) from its own strap up to Metal5, then left and up the strip (IB_X)
DIODE_Y = TAIL_Y + TROW + 2.4
IB_X = (-17.35, -16.95)
for lay, vl in (("v2", "m3"), ("v3", "m4"), ("v4", "m5")):
    box(vl, -0.2, DIODE_Y - 0.2, 0.2, DIODE_Y + 0.2)
    cut(lay, 0.0, DIODE_Y)
box("m5", IB_X[0], DIODE_Y - 0.25, 0.2, DIODE_Y + 0.25)
for x in (-7.0, -3.2, 3.2, 7.0):                                        # tail collectors joined
    for y in tail_rows:
        box("m2", x - 0.2, y + 2.8, x + 0.2, y + 3.35)
        cut("v1", x, y + 3.075)
        cut("v2", x, y + 3.075)
    box("m3", x - 0.2, tail_rows[0] + 2.8, x + 0.2, tail_rows[-1] + 3.35)
# substrate ties in the strips (latch-up), in three lengths: beside the bank (distance of the
# switches and the resistors' neighbours), the varactors and their neighbours, and the tail
for y1, y2 in ((BANK_Y - 0.5, BANK_TOP), (BANK_TOP, VAR_Y + 8.0), (VAR_Y + 8.0, tail_rows[-1] + 0.5)):
    for s in (-1, 1):
        ptap(*side((19.2, y1, 19.6, y2), s))

# ---- the cross-coupled pair: xm1 (left, drain outp) and xm2 (right, drain outn), mirrored ---
# Gate bars on the source side: the drains' side holds nothing but the drains and their risers,
# so that the gate wiring (the other tank node) stays away from them (20 -> 6 fF outp-outn).
PY = tail_rows[-1] + 4.4
RIS = (PY + 2.4, PY + 4.95)                     # drain risers from Metal2 to TopMetal2
pair = {}
for s in (1, -1):
    f = Frame(0.5, PY)
    m = pair[s] = Mos(f if s > 0 else f.mirrored(), "nmos", 60, 0.13, 30, up=lambda i: i % 2 == 1,
                      gate=("bottom",), cw=0.8)
    col = m.g(*m.top)
    stack(col[0], RIS[0], col[2], col[3], "m1", "m3", skip=("m1", "m3"))   # the drains' collector
    for lay in ("m3", "m4"):
        box(lay, *side((0.5, RIS[0], 16.0, RIS[1]), s))
    stack(*side((1.0, RIS[0], 16.0, RIS[1]), s), "m3", "tm2", skip=("m3", "m4"))
# cross-coupling through the gap on the axis, the two sides alike: each gate strap carries Metal3
# to an inner leg beside the axis, which rises to a Metal4 bridge across the axis, and an outer
# leg in Metal3 rises from the bridge's far end into the other side's drain riser. The bridges
# lie at two heights (xm1's gate, outn, the lower one), so that each leg's length goes to the
# other wire's leg of the same layer: both wires have the same Metal3 and Metal4 lengths
# (3.55 um of legs and 1.37 um of bridge each), and one side's is the other's mirror image but
# for the two bridges' heights.
XLEG_IN, XLEG_OUT = (0.13, 0.43), (0.64, 0.94)          # |x| of the inner and outer legs
YBR = {-1: PY + 0.32, 1: PY + 1.12}                      # bottoms of the bridges (0.3 high)
LEG_TOP = RIS[0] + 0.3
for s in (-1, 1):                    # s: the side of the gate strap (the drain it crosses to: -s)
    g = pair[s].g(*pair[s].straps["bottom"])
    inner = (s * XLEG_IN[0], s * XLEG_IN[1])
    outer = (-s * XLEG_OUT[0], -s * XLEG_OUT[1])
    yb = YBR[s]
    box("m3", min(g[0], *inner), g[1], max(g[2], *inner), g[3])           # over the strap
    via_array("v2", *g)
    box("m3", inner[0], g[1], inner[1], yb + 0.3)                          # inner leg
    box("m4", min(*inner, *outer), yb, max(*inner, *outer), yb + 0.3)      # bridge
    box("m3", outer[0], yb, outer[1], LEG_TOP)                             # outer leg
    for leg in (inner, outer):
        cut("v3", (leg[0] + leg[1]) / 2, yb + 0.15)

# ---- the tank's TopMetal2: spines over the bank, up past the varactors to the pair, ports ----
for b in ((4.9, BANK_Y - 0.2, 12.9, BANK_TOP),          # over the bank's top plates
          (9.6, BANK_TOP - 4.0, 13.5, RIS[1]),          # up to the pair's risers
          (3.0, RIS[1] - 0.5, 9.0, RIS[1] + 4.0),      # the coil's landing (port)
          (STRAP[0], 0.41, STRAP[1], CAP_TOP - 1.0),    # over the coupling caps' top plates
          (12.9, 95.0, STRAP[0] + 0.5, 105.0)):         # spine to the coupling caps
    both("tm2", *b)
PORT_Y = RIS[1] + 4.0

# ---- band inputs up the left strip; vtune across the top; ibias to xcib ----------------------
for bit in range(5):
    x = BLANE[bit]
    box("m4", x - 0.15, YJOG[bit], x + 0.15, PORT_Y)
    label("m4", f"b{bit}", x, PORT_Y - 0.3)
YV = PORT_Y - 2.0
for s in (1, -1):
    col = VAR[s]
    xc = (col[0] + col[2]) / 2
    box("m2", xc - 0.15, col[1], xc + 0.15, YV + 0.4)
    via_at("m2", xc, YV + 0.2)
box("m3", VAR[-1][0], YV, VAR[1][2], YV + 0.4)
label("m3", "vtune", 0.0, YV + 0.2)
# the tail gate's filter above the left column: xrf (rhigh, 16 stripes, both ends at its
# bottom) from ibias to tg, and xcib (tg to vss) between it and the strip
YF = CAP_TOP + 1.2                       # the filter's bottom lane, 1.2 above the column's plate
XRF = -72.0
Frame(XRF, YF + 0.45).pcell("rhigh", w="0.5u", l="20u", b=15)
RF_A, RF_B = XRF + 0.25, XRF + 10.45     # its two ends (tg, ibias), contacts at y YF .. YF + 0.26
XCIB = (-56.0, YF + 2.1)
Frame(*XCIB).pcell("cmim", w="36u", l="22u")            # top plate tg, bottom plate vss
# tg: the tail straps' riser, a TopMetal1 strap onto the cap's top plate; the resistor's end
# by Metal3 just above the ibias lane
box("m2", -16.9, tail_rows[-1] + 2.25, -16.6, PORT_Y + 2.0)
stack(-16.9, PORT_Y + 2.0, -15.2, PORT_Y + 4.0, "m2", "tm1")   # up to a TopMetal1 strap
box("tm1", XCIB[0] + 35.64 - 1.0, PORT_Y + 2.0, -15.2, PORT_Y + 4.0)
YT = YF + 0.95                           # tg's Metal3 lane
stack(RF_A - 0.3, YF - 0.2, RF_A + 0.3, YF + 0.4, "m1", "m3")
box("m3", RF_A - 0.3, YF - 0.2, RF_A + 0.3, YT + 0.3)
box("m3", RF_A - 0.3, YT, -16.6, YT + 0.3)
cut("v2", -16.75, YT + 0.15)
# ibias: Metal5 up the strip from the diode, along the bottom lane to the resistor's other end
box("m5", IB_X[0], DIODE_Y - 0.25, IB_X[1], YF + 0.4)
box("m5", RF_B - 0.3, YF - 0.2, IB_X[1], YF + 0.4)
stack(RF_B - 0.3, YF - 0.2, RF_B + 0.3, YF + 0.4, "m1", "m5")
label("m5", "ibias", -30.0, YF + 0.1)

# vss dummies in the right strip, mirror images of the left strip's lanes that run beside outp:
# the five Metal4 lanes of b0..b4 (joined at the top edge) and the Metal5 lane of ibias with its
# branch under the tail, each tied to the top tail row's vss rail. They give outn the
# capacitance to AC ground that the lanes give outp (extraction: 0.81 fF more on outn).
for bit in range(5):
    x = -BLANE[bit]
    box("m4", x - 0.15, YJOG[bit], x + 0.15, PORT_Y)
box("m4", -BLANE[4] - 0.15, PORT_Y - 0.3, -BLANE[0] + 0.15, PORT_Y)
stack(19.25, tail_rows[2] - 1.05, 19.55, tail_rows[2] - 0.45, "m1", "m4")
box("m5", 0.6, DIODE_Y - 0.25, -IB_X[0], DIODE_Y + 0.25)
box("m5", -IB_X[1], DIODE_Y - 0.25, -IB_X[0], YF + 0.4)
stack(-IB_X[1], tail_rows[2] - 1.05, -IB_X[0], tail_rows[2] - 0.45, "m1", "m5")

# ---- bias of the coupling nodes (bottom): xrip, xrin from pi, ni to vbi; divider xrbt/xrbb ---
for s in (-1, 1):
    x0 = -15.25 if s < 0 else 14.75
    Frame(x0, 0.6).pcell("rhigh", w="0.5u", l="1.3u", b=0)
    yt, yb = 0.6 + 1.3 + 0.325, 0.6 - 0.325
    stack(*rpad(x0 + 0.25, yt), "m1", "m5")
    box("m5", x0 - 0.05, yt - 0.175, x0 + 0.55, XMI_Y + 0.6)     # up into the pi / ni bridge
    stack(*rpad(x0 + 0.25, yb), "m1", "m3")
YVB = 0.6 - 0.325
box("m3", -15.3, YVB - 0.175, 15.3, YVB + 0.175)                    # vbi
RB_Y = -3.5
Frame(21.5, RB_Y, rot=1).pcell("rhigh", w="0.5u", l="20u", b=0)     # xrbt: vdd (right end) to vbi
Frame(-1.5, RB_Y, rot=1).pcell("rhigh", w="0.5u", l="6.7u", b=0)    # xrbb: vbi to vss (left end)
RB_ENDS = {"vbi_t": 1.5 - 0.325, "vdd": 21.5 + 0.325, "vbi_b": -1.5 + 0.325, "vss": -1.5 - 6.7 - 0.325}
yr = RB_Y + 0.25
for name, xv in RB_ENDS.items():
    vbi = name.startswith("vbi")
    stack(*rpad(xv, yr, turned=True), "m1", "m3" if vbi else "m2")
    if vbi:
        box("m3", xv - 0.175, yr - 0.3, xv + 0.175, YVB + 0.175)
# the switch's gate down to the port inj
box("m2", -0.25, -8.5, 0.25, gj[3])
label("m2", "inj", 0.0, -8.2)

# ---- fixed MIM: xcfixa (outp to vss, left) and xcfixb (outn to vss, right), mirrored, under the
# coupling columns. Each top plate takes TopVia2 to its own side's TopMetal2 strap over the
# column (the tank node's spine down the column), extended down onto it; each bottom plate
# (Metal5, vss) goes down at its lower edge to a Metal1 vss rail under both caps.
FIXW = 22.5
FIX_X = CAP_IN + 3.1                     # inner MIM edge (|x|), its Metal5 from CAP_IN + 2.5
FIX_TOP = -2.0                           # MIM top: its Metal5 0.8 below the column's plate
FIX_BOT = FIX_TOP - FIXW
for s in (-1, 1):
    cell = Frame(FIX_X if s > 0 else -FIX_X - FIXW, FIX_BOT).pcell("cmim", w=f"{FIXW}u", l=f"{FIXW}u")
    tm = cell.dbbox_per_layer(LY.layer(*L["tm1"]))   # the PCell's top plate (its inset depends on the size)
    box("tm2", *side((STRAP[0], FIX_BOT + tm.bottom, STRAP[1], 0.41), s))          # TopMetal2 down the column
    via_array("tv2", *side((FIX_X + tm.left, FIX_BOT + tm.bottom, STRAP[1], FIX_BOT + tm.top), s))
    tab = (FIX_X - 0.6, FIX_BOT - 1.6, FIX_X + FIXW + 0.6, FIX_BOT - 0.6)   # the plate's Metal5 tab
    stack(*side(tab, s), "m1", "m5")                                        # down to the vss rail
FIX_RAIL = (FIX_BOT - 1.6, FIX_BOT - 1.0)
box("m1", -(FIX_X + FIXW + 0.6), FIX_RAIL[0], FIX_X + FIXW + 0.6, FIX_RAIL[1])  # vss rail
box("m1", -19.6, FIX_RAIL[0], -19.2, -2.0)                       # up to the left vss trunk
BOT = FIX_BOT - 1.6                      # the block's bottom edge
box("m2", -0.25, BOT, 0.25, -8.5)        # the port inj down to it (Metal2 over the vss rail)

# ---- supplies -------------------------------------------------------------------------------
YB = -2.3                                                            # bottom rails
VSS_X, VDD_XR = RB_ENDS["vss"], RB_ENDS["vdd"]
box("m1", -19.6, YB, VSS_X + 0.175, YB + 0.3)                         # vss: left trunk to xrbb
box("m1", VSS_X - 0.175, YB, VSS_X + 0.175, yr + 0.3)
box("m1", -19.6, YB, -19.2, BANK_Y - 0.5)                             # left vss trunk, lower part
both("m1", 3.1, XMI_Y + 61.5, 19.6, XMI_Y + 62.1)                     # xmi's ties to the trunks
both("m1", 19.2, XMI_Y + 61.5, 19.6, BANK_Y - 0.5)
VDD_X = (19.9, 20.3)
box("m2", VDD_X[0], YB, VDD_X[1], PORT_Y)                             # vdd trunk, right strip
box("m2", VDD_X[0], YB, VDD_XR + 0.175, YB + 0.3)
box("m2", VDD_XR - 0.175, YB, VDD_XR + 0.175, yr + 0.3)
label("m2", "vdd", (VDD_X[0] + VDD_X[1]) / 2, PORT_Y - 0.3)
for x0, xe, bits, yy in INV.values():                                # inverter rows' vdd rails
    box("m1", xe + 0.6, yy(3.65), 19.0, yy(4.25))
    box("m2", 18.4, yy(3.65), VDD_X[1], yy(4.25))
    via_array("v1", 18.4, yy(3.65), 19.0, yy(4.25))
# vss up the left strip to the top, the port, and xcib's bottom plate
box("m1", -19.6, tail_rows[-1] + 0.5, -19.2, PORT_Y + 3.0)
stack(-19.9, PORT_Y + 1.8, -18.9, PORT_Y + 3.0, "m1", "m5")
label("m1", "vss", -19.4, PORT_Y + 2.4)
for s, name in ((-1, "outp"), (1, "outn")):
    label("tm2", name, s * 6.0, PORT_Y - 1.0)

# ---- write the GDS (and, when asked, the picture docs/osc_core_layout.png) -----------------
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
LY.write(OUT)
bb = TOP.dbbox()
print(f"osc_core.py: wrote {OUT}: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2")
if PNG:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    hidden = {(63, 0), (51, 0), (52, 0), (129, 0), (8, 2), (5, 2), (67, 2), (126, 2), (31, 2)}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) not in hidden
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(PNG, 700, int(700 * bb.height() / bb.width()))
    print("osc_core.py: wrote", PNG)
