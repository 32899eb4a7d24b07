"""jb_integ: the integrator (blocks/jb_integ.sp) drawn from the kit's PCells.

Floorplan (x to the right, y up; um):
  P band (top)    P1 folding sources xmp1/xmp2 interdigitated (A B A B ...), the 9u/4u vbp copies xmpb and
                  xmb3 at its ends; P2 cascodes and cascode bias (one gate net, vbpc); P6 control inverters and
                  PMOS pd clamps; P5 the reset switch's PMOS halves (S1p on X at its right end)
  N band (bottom) N3 bias mirror: the 1u/4u diode xmnb between its copies xmb1, xmb2, flanked by the two
                  6-finger halves of the 12-finger tail xmnt; N5 control inverters and NMOS pd clamps; N2 the
                  NMOS mirror (xmn1 xmn2 side by side in the middle of xmn4 xmn3 .. xmn3 xmn4); N4 the reset
                  switch's NMOS halves (S1n on X at its right end, source/drain straps facing the channel); N1 the
                  input pair in common centroid (xm2 xm1 xm1 xm2), its X gate strap facing the channel
  right           C_INT (3 pF) above C_X (1 pF), their TopMetal1 top plates (X) joined at their left edge and
                  taken down to Metal4 right beside N1/N4/P5, so X's wiring stays short (37 um)
Every transistor is drawn finger by finger (one PCell a finger, or a multi-finger PCell where no interleaving is
asked); the schematic is unchanged: LVS merges the parallel fingers. Each group takes its fingers' source and
drain columns down on Metal1 to Metal2 straps (one a net) below it, its gates up through poly contacts to Metal2
straps above it, and its body through a ptap1 (vss) or ntap1 (vdda) strip under the straps. The straps are
joined by the wires written out in WIRES, net by net: Metal3 runs vertical from a strap to its net's Metal4
track, which runs horizontal under the N band, in the channel or over the P band. X is first and short, in the
channel beside N1/N4/P5; rst, rstb, pd and pdb run over the P band and come no nearer to it than 2.1 um.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Block  # noqa: E402

P = 0.7            # strap row pitch (um); the straps end on its grid
GAP = 0.5          # Activ gap between the fingers of a group
WIRE = 0.2         # wire width (Metal3, Metal4)
PAD = 0.4          # via pad (Metal3, Metal4); 0.16 um2, above the 0.144 um2 minimum area
STRAP = 0.38       # Metal2 strap width (under 0.39: no wide-metal spacing)


def gr(y):
    """Nearest grid coordinate."""
    return round(y / P) * P


class Group:
    """A row of transistor fingers of one type. units: (name, w_finger, l, ng, d, g, s); the local frame has
    the gates above the Activ (y 0..w) and the source/drain straps and the body tap below. flip mirrors it
    about its Activ bottom line (gates below). sd_order / g_order: strap nets nearest the devices first."""

    def __init__(self, kind, units, sd_order=None, flip=False):
        self.kind, self.units, self.flip = kind, units, flip
        self.body = "vdda" if kind == "pmos" else "vss"
        x = 0.0
        self.cols, self.gates, self.pcells = [], [], []   # cols: (x, net, w); gates: (x, net, w, l)
        for (name, wf, l, ng, d, g, s) in units:
            self.pcells.append((x, wf, l, ng))
            for k in range(ng + 1):
                self.cols.append((x + 0.15 + k * (l + 0.38), s if k % 2 == 0 else d, wf))
            for k in range(ng):
                self.gates.append((x + 0.34 + k * (l + 0.38) + l / 2, g, wf, l))
            x += ng * (l + 0.38) + 0.3 + GAP
        self.width = x - GAP
        self.wmax = max(u[1] for u in self.units)
        sd = []
        for _, n, _ in self.cols:
            if n not in sd and n != self.body:
                sd.append(n)
        if sd_order:
            sd = [n for n in sd_order if n in sd] + [n for n in sd if n not in sd_order]
        self.sd_nets = sd
        gn = []
        for _, n, _, _ in self.gates:
            if n not in gn:
                gn.append(n)
        self.g_nets = gn
        # local rows (multiples of P): S/D straps at -P, -2P, ...; the body tap two rows below the last;
        # gate straps from the first row 0.45 um above the highest gate pad
        self.sd_row = {n: -(i + 1) * P for i, n in enumerate(sd)}
        self.tap_row = -(len(sd) + 2) * P
        g0 = (int((self.wmax + 0.4 + 0.155 + 0.3) / P) + 1) * P
        self.g_row = {n: g0 + i * P for i, n in enumerate(gn)}
        self.top = g0 + (len(gn) - 1) * P + 0.5
        self.bottom = self.tap_row - (0.75 if kind == "pmos" else 0.5)

    def extent(self):
        """Local y extent (low, high) once flipped or not."""
        if self.flip:
            return -self.top, -self.bottom
        return self.bottom, self.top

    def draw(self, b, x0, y0, straps):
        """Draw with the local origin at (x0, y0); y0 on the grid. Appends (net, y, x1, x2) to straps."""
        sgn = -1 if self.flip else 1

        def box(layer, x1, y1, x2, y2):
            b.box(layer, x0 + x1, y0 + sgn * y1, x0 + x2, y0 + sgn * y2)

        def via1(x, y):
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

        for (ux, wf, l, ng) in self.pcells:
            cell = b.pcell(self.kind, w=f"{wf * ng:.3f}u", l=f"{l:.3f}u", ng=ng)
            b.place(cell, x0 + ux, y0, 0, self.flip)
        # source/drain columns down to their straps (body: to the tap strip)
        for (cx, n, wf) in self.cols:
            yb = self.tap_row if n == self.body else self.sd_row[n]
            box("Metal1", cx - 0.08, yb, cx + 0.08, 0.0)
            if n != self.body:
                via1(cx, yb)
        # gates: poly up to a contact, Metal1 riser to the gate strap
        for (gx, n, wf, l) in self.gates:
            box("GatPoly", gx - l / 2, wf, gx + l / 2, wf + 0.3)
            yc = wf + 0.4
            box("GatPoly", gx - 0.15, yc - 0.15, gx + 0.15, yc + 0.15)
            box("Cont", gx - 0.08, yc - 0.08, gx + 0.08, yc + 0.08)
            box("Metal1", gx - 0.155, yc - 0.155, gx + 0.155, yc + 0.155)
            box("Metal1", gx - 0.1, yc, gx + 0.1, self.g_row[n])
            via1(gx, self.g_row[n])
        # straps: one a net, source/drain below, gates above
        rows = [(n, r, [c[0] for c in self.cols if c[1] == n]) for n, r in self.sd_row.items()]
        rows += [(n, r, [g[0] for g in self.gates if g[1] == n]) for n, r in self.g_row.items()]
        for n, row, xs in rows:
            x1 = (int((x0 + min(xs)) / P)) * P - x0 - 0.2
            x2 = (int((x0 + max(xs)) / P) + 1) * P - x0 + 0.2
            box("Metal2", x1, row - STRAP / 2, x2, row + STRAP / 2)
            straps.append((n, y0 + sgn * row, x0 + x1, x0 + x2))
        # body tap strip with its own strap
        tx1, tx2 = -0.2, self.width + 0.2
        if self.kind == "pmos":
            cell = b.pcell("ntap1", w=f"{tx2 - tx1:.3f}u", l="1u")
            ty = self.tap_row - 0.5
        else:
            cell = b.pcell("ptap1", w=f"{tx2 - tx1:.3f}u", l="0.6u")
            ty = self.tap_row - 0.3
        if self.flip:
            b.place(cell, x0 + tx1, y0 - ty, 0, True)
        else:
            b.place(cell, x0 + tx1, y0 + ty)
        sx1 = (int((x0 + tx1 + 0.4) / P) + 1) * P - x0 - 0.2
        sx2 = (int((x0 + tx2 - 0.4) / P)) * P - x0 + 0.2
        box("Metal2", sx1, self.tap_row - STRAP / 2, sx2, self.tap_row + STRAP / 2)
        xv = sx1 + 0.35
        while xv < sx2 - 0.3:
            box("Via1", xv - 0.095, self.tap_row - 0.095, xv + 0.095, self.tap_row + 0.095)
            xv += 1.4
        straps.append((self.body, y0 + sgn * self.tap_row, x0 + sx1, x0 + sx2))
        if self.kind == "pmos":
            # one NWell over the fingers and the tap, one pSD over the fingers
            box("NWell", -0.31, self.tap_row - 0.75, self.width + 0.31, self.wmax + 0.31)
            box("pSD", -0.18, -0.3, self.width + 0.18, self.wmax + 0.3)


def n(name, wf, l, ng, d, g, s):
    return (name, wf, l, ng, d, g, s)


def groups():
    A = lambda: n("xmp1", 9, 4, 1, "f1", "vbp", "vdda")   # noqa: E731
    B = lambda: n("xmp2", 9, 4, 1, "f2", "vbp", "vdda")   # noqa: E731
    p1 = [n("xmpb", 9, 4, 1, "sbp", "vbp", "vdda")] + [A() if i % 2 == 0 else B() for i in range(14)] \
        + [n("xmb3", 9, 4, 1, "vbnc", "vbp", "vdda")]
    p2 = [n("xmp3", 6, 2, 4, "out", "vbpc", "f1"), n("xmp4", 6, 2, 4, "o1", "vbpc", "f2"),
          n("xmpbc", 6, 2, 2, "vbp", "vbpc", "sbp"), n("xmpc", 1.5, 3, 1, "vbpc", "vbpc", "vdda")]
    p6 = [n("xirp", 0.6, 0.13, 1, "rstb", "rst", "vdda"), n("xipp", 0.6, 0.13, 1, "pdb", "pd", "vdda"),
          n("xpd3", 0.3, 0.13, 1, "vbp", "pdb", "vdda"), n("xpd4", 0.3, 0.13, 1, "vbpc", "pdb", "vdda")]
    # reset switch PMOS halves, X (inn) last: its strap outermost, facing the channel
    p5 = [n("xpcp", 0.3, 0.13, 1, "m", "pdb", "inp"), n("xshp", 0.5, 0.13, 1, "m", "rst", "inp"),
          n("xs2p", 1, 0.13, 1, "m", "rstb", "cfb"), n("xs1p", 0.3, 0.13, 1, "inn", "rstb", "m")]
    n3 = [n("xmnt", 1, 4, 6, "tail", "ib", "vss"), n("xmb1", 1, 4, 1, "vbp", "ib", "vss"),
          n("xmnb", 1, 4, 1, "ib", "ib", "vss"), n("xmb2", 1, 4, 1, "vbpc", "ib", "vss"),
          n("xmnt", 1, 4, 6, "tail", "ib", "vss"), n("xmnc", 0.5, 8, 1, "vbnc", "vbnc", "vss")]
    n5 = [n("xirn", 0.3, 0.13, 1, "rstb", "rst", "vss"), n("xipn", 0.3, 0.13, 1, "pdb", "pd", "vss"),
          n("xpd1", 0.3, 0.13, 1, "ib", "pd", "vss"), n("xpd2", 0.3, 0.13, 1, "vbnc", "pd", "vss")]
    n2 = [n("xmn4", 5, 2, 1, "out", "vbnc", "n2"), n("xmn3", 5, 2, 1, "o1", "vbnc", "n1"),
          n("xmn1", 2, 4, 1, "n1", "o1", "vss"), n("xmn2", 2, 4, 1, "n2", "o1", "vss"),
          n("xmn3", 5, 2, 1, "o1", "vbnc", "n1"), n("xmn4", 5, 2, 1, "out", "vbnc", "n2")]
    n4 = [n("xpcn", 0.3, 0.13, 1, "m", "pd", "inp"), n("xshn", 0.5, 0.13, 1, "m", "rstb", "inp"),
          n("xs2n", 1, 0.13, 1, "m", "rst", "cfb"), n("xs1n", 0.3, 0.13, 1, "inn", "rst", "m")]
    n1 = [n("xm2", 8, 3, 1, "f2", "inp", "tail"), n("xm1", 8, 3, 1, "f1", "inn", "tail"),
          n("xm1", 8, 3, 1, "f1", "inn", "tail"), n("xm2", 8, 3, 1, "f2", "inp", "tail")]
    # P1: the fold nodes' straps three rows apart (adjacent, 70 um of parallel Metal2 coupled f1 to f2 by 11 fF)
    top = [Group("pmos", p1, sd_order=["f1", "sbp", "vbnc", "f2"]), Group("pmos", p2), Group("pmos", p6),
           Group("pmos", p5, sd_order=["m", "cfb", "inp", "inn"])]
    bot = [Group("nmos", n3), Group("nmos", n5), Group("nmos", n2),
           Group("nmos", n4, sd_order=["m", "cfb", "inp", "inn"], flip=True), Group("nmos", n1)]
    # N1: the X gate strap outermost (toward the channel)
    bot[-1].g_row = {"inp": bot[-1].g_row[bot[-1].g_nets[0]], "inn": bot[-1].g_row[bot[-1].g_nets[0]] + P}
    return top, bot


# The wiring, net by net, as polylines of (x, y) in um: a vertical run is Metal3, a horizontal one Metal4.
# A point on a Metal2 strap of the run's net takes a Via2; a turn, the end of a vertical run off a strap and
# the end of a horizontal run (on its net's Metal3, a stack or a capacitor's pin) take a Via3; a lone point
# is a Via2-Via3 stack from a strap to the Metal4 above it. Metal4 tracks (y): under the N band vss 4.9,
# f1 11.2, f2 13.3, tail 14.7; in the channel ib and inp 30.1, f2 and m 30.8, vbnc 31.5, X 32.2, f1 and
# cfb 33.6, vdda 35.0; over the P band vbp 50.4, vbpc 51.1, sbp 51.8, pd 52.5, pdb 53.2, rst 53.9, rstb 54.6.
# Columns through N5 (x 85..91) and N4 (118..124) are one net each, 0.7 um apart.
WIRES = [
    # X first: N4's S1 diffusion, the pair's gate strap and P5's S1 diffusion to the capacitors' pin,
    # 37 um in all; no switching net comes within 2.1 um of it (rst's column at x 121.1 is the nearest)
    ("inn", [(123.2, 28.0), (123.2, 32.2), (149.1, 32.2)]),
    ("inn", [(134.0, 29.4), (134.0, 32.2)]),
    ("inn", [(142.45, 36.4), (142.45, 32.2)]),
    # fold nodes apart: f1 under the N band 2.1 um below f2 (side by side only for 12 um), in the channel
    # 2.8 um above it; f1 down the gap between N3 and N5, f2 down the gap between N2 and N4
    ("f1", [(84.0, 38.5), (84.0, 11.2), (135.8, 11.2), (135.8, 17.5)]),
    ("f1", [(97.3, 40.6), (97.3, 33.6), (84.0, 33.6)]),
    ("f2", [(117.5, 39.2), (117.5, 13.3), (130.0, 13.3), (130.0, 18.2)]),
    ("f2", [(89.6, 36.4), (89.6, 30.8), (117.5, 30.8)]),
    ("tail", [(69.3, 25.9), (69.3, 14.7), (126.0, 14.7), (126.0, 18.9)]),
    # the output branch straight across the channel: out and o1 from N2 to P2
    ("out", [(99.4, 21.0), (99.4, 39.9)]),
    ("o1", [(110.0, 19.6), (110.0, 38.5)]),
    ("o1", [(107.1, 19.6), (107.1, 29.4)]),
    # the reset switch's other nodes, in the channel under (inp, m) and over (cfb) X's track
    ("inp", [(118.3, 27.3), (118.3, 30.1), (138.6, 30.1), (138.6, 37.1)]),
    ("inp", [(128.0, 28.7), (128.0, 30.1)]),
    ("m", [(122.5, 25.9), (122.5, 30.8), (141.4, 30.8), (141.4, 38.5)]),
    ("cfb", [(120.4, 26.6), (120.4, 33.6), (147.0, 33.6), (147.0, 72.1)]),
    ("cfb", [(140.0, 37.8), (140.0, 33.6)]),
    # bias: ib's diode drain to its gate strap, the gate strap to N5's clamp; vbnc in the channel
    ("ib", [(41.0, 24.5), (41.0, 28.7)]),
    ("ib", [(71.4, 28.7), (71.4, 30.1), (88.5, 30.1), (88.5, 25.2)]),
    ("vbnc", [(78.0, 29.4), (78.0, 31.5), (94.4, 31.5)]),
    ("vbnc", [(94.4, 28.7), (94.4, 37.1)]),
    ("vbnc", [(82.6, 23.1), (82.6, 31.5)]),
    ("vbnc", [(90.3, 24.5), (90.3, 31.5)]),
    # the PMOS bias nets over the P band: vbp from xmb1 straight up to P1's gate strap
    ("vbp", [(36.0, 25.2), (36.0, 49.7)]),
    ("vbp", [(92.4, 49.7), (92.4, 50.4), (133.0, 50.4), (133.0, 37.1)]),
    ("vbp", [(120.4, 37.1), (120.4, 50.4)]),
    ("vbpc", [(45.9, 23.8), (45.9, 51.1), (135.1, 51.1), (135.1, 36.4)]),
    ("vbpc", [(127.4, 36.4), (127.4, 51.1)]),
    ("vbpc", [(112.0, 48.3), (112.0, 51.1)]),
    ("sbp", [(16.5, 37.8), (16.5, 51.8), (122.5, 51.8), (122.5, 37.8)]),
    # supplies: vss under the N band to C_X's bottom plate, vdda over the four ntap straps
    ("vss", [(75.0, 21.7), (75.0, 4.9), (147.0, 4.9)]),
    ("vss", [(89.6, 23.1), (89.6, 4.9)]),
    ("vss", [(104.0, 18.2), (104.0, 4.9)]),
    ("vss", [(121.8, 29.4), (121.8, 4.9)]),
    ("vss", [(127.0, 16.1), (127.0, 4.9)]),
    ("vdda", [(60.0, 35.0), (139.3, 35.0)]),
    ("vdda", [(104.0, 35.0)]),
    ("vdda", [(132.6, 35.0)]),
    # switching nets over the P band, down to N5 and to N4 left of X, up from P6 and P5's gates
    ("pd", [(87.5, 29.4), (87.5, 52.5), (131.6, 52.5), (131.6, 42.0)]),
    ("pd", [(119.0, 23.1), (119.0, 52.5)]),
    ("pdb", [(86.8, 25.9), (86.8, 53.2), (137.9, 53.2), (137.9, 41.3)]),
    ("pdb", [(132.3, 37.8), (132.3, 53.2)]),
    ("pdb", [(134.4, 42.7), (134.4, 53.2)]),
    ("rst", [(85.4, 28.7), (85.4, 53.9), (139.3, 53.9), (139.3, 42.0)]),
    ("rst", [(121.1, 21.7), (121.1, 53.9)]),
    ("rst", [(130.2, 41.3), (130.2, 53.9)]),
    ("rstb", [(86.1, 26.6), (86.1, 54.6), (140.7, 54.6), (140.7, 42.7)]),
    ("rstb", [(119.7, 22.4), (119.7, 54.6)]),
    ("rstb", [(130.9, 38.5), (130.9, 54.6)]),
]


def draw(path):
    b = Block("jb_integ")
    top, bot = groups()
    straps = []
    # ---- placement: N band groups with their top edges aligned, P band above a 4.2 um channel
    xgap = 2.8
    x = 4.2
    ntop = 30.0
    for g in bot:
        lo, hi = g.extent()
        y0 = gr(ntop - hi) - (P if gr(ntop - hi) + hi > ntop else 0)
        g.draw(b, gr(x), y0, straps)
        x = gr(x) + g.width + xgap
    xn_end = x
    ptop_base = ntop + 4.2
    # P band: right-align P5 (the switch halves) with N4 below it
    widths = [g.width for g in top]
    total = sum(widths) + xgap * (len(top) - 1)
    x = max(4.2, xn_end - total - xgap)
    for g in top:
        lo, hi = g.extent()
        y0 = gr(ptop_base - lo) + (P if gr(ptop_base - lo) + lo < ptop_base else 0)
        g.draw(b, gr(x), y0, straps)
        x = gr(x) + g.width + xgap
    xmax_t = max(x, xn_end)
    # ---- capacitors at the right: C_INT (top plate X, bottom cfb) above C_X (top X, bottom vss)
    cx0 = gr(xmax_t + 4.0)
    cxb = 2.0                        # C_X's bottom edge (MIM)
    cint_l, cx_l = 44.67, 25.5
    cx_cell = b.pcell("cmim", w="25.5u", l="25.5u")
    b.place(cx_cell, cx0 + 3.0, cxb)
    cint_y = cxb + cx_l + 3.0
    ci_cell = b.pcell("cmim", w="44.67u", l="44.67u")
    b.place(ci_cell, cx0 + 3.0, cint_y)
    # TopMetal1: tabs from both top plates to a bar at their left, and down to Metal4 there
    bar_x1, bar_x2 = cx0 - 0.9, cx0 + 0.9
    b.box("TopMetal1", cx0 + 5.0, cxb + 2.0, cx0 - 0.9, cxb + 4.0)
    b.box("TopMetal1", cx0 + 5.0, cint_y + 2.0, cx0 - 0.9, cint_y + 4.0)
    b.box("TopMetal1", bar_x1, cxb + 2.0, bar_x2, cint_y + 4.0)
    # X down to Metal4 in the N/P channel (its pin, 32.2)
    xy = gr(ntop + 2.1)
    xv = b.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    b.place(xv, cx0, xy)
    b.box("TopMetal1", bar_x1, xy - 0.9, bar_x2, xy + 0.9)
    b.box("Metal4", cx0 - PAD / 2, xy - PAD / 2, cx0 + PAD / 2, xy + PAD / 2)
    pins = {"inn": [(cx0, xy)]}
    # bottom plates: Metal5 tabs out of the left edge (under the TopMetal1 bar), Metal4 at their ends
    for net, ty in (("cfb", gr(cint_y + cint_l - 3.0)), ("vss", gr(cxb + 3.0))):
        tx = gr(cx0 - 2.1)
        b.box("Metal5", cx0 + 3.0, ty - 0.5, tx - 0.4, ty + 0.5)
        vs = b.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=1, vn_rows=1)
        b.place(vs, tx, ty)
        b.box("Metal4", tx - PAD / 2, ty - PAD / 2, tx + PAD / 2, ty + PAD / 2)
        pins.setdefault(net, []).append((tx, ty))
    # ---- the wiring of WIRES
    def on_strap(net, x, y):
        return any(s[0] == net and abs(s[1] - y) < 0.01 and s[2] + 0.2 - 1e-6 <= x <= s[3] - 0.2 + 1e-6
                   for s in straps)

    def via(v, x, y):
        b.box(v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in ("Metal3", "Metal4") if v == "Via3" else ("Metal3",):
            b.box(m, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    for net, pts in WIRES:
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            assert x1 == x2 or y1 == y2, (net, pts)
            b.box("Metal3" if x1 == x2 else "Metal4", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2,
                  max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)
        for k, (x, y) in enumerate(pts):
            on, end = on_strap(net, x, y), k in (0, len(pts) - 1)
            hend = end and len(pts) > 1 and pts[1 if k == 0 else -2][1] == y
            pin = any(abs(px - x) < 0.01 and abs(py - y) < 0.01 for px, py in pins.get(net, []))
            if on:
                via("Via2", x, y)
            if not end or len(pts) == 1 or (hend and not pin) or (not hend and not on):
                via("Via3", x, y)
            assert on or len(pts) > 1, (net, x, y)
    # ---- port labels on Metal2 straps
    done = set()
    for (net, y, x1, x2) in straps:
        if net in ("vdda", "vss", "inp", "inn", "out", "cfb", "rst", "ib", "pd") and net not in done:
            b.label("Metal2", net, (x1 + x2) / 2, y)
            done.add(net)
    b.write(path)
    bb = b.top.dbbox()
    print(f"jb_integ: {len(WIRES)} wires, {bb.width():.1f} x {bb.height():.1f} um")
