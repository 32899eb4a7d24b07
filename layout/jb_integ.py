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
                  taken down to Metal4 right beside N1/N4/P5, so X's wiring stays a few um long
Every transistor is drawn finger by finger (one PCell a finger, or a multi-finger PCell where no interleaving is
asked); the schematic is unchanged: LVS merges the parallel fingers. Each group takes its fingers' source and
drain columns down on Metal1 to Metal2 straps (one a net) below it, its gates up through poly contacts to Metal2
straps above it, and its body through a ptap1 (vss) or ntap1 (vdda) strip under the straps. A small maze router
joins the straps on Metal3 (vertical) and Metal4 (horizontal) on a 0.7 um grid; X is routed first, and rst,
rstb, pd, pdb keep two grid steps (1.4 um) away from it.
"""
import heapq
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Block  # noqa: E402

P = 0.7            # routing grid pitch (um)
GAP = 0.5          # Activ gap between the fingers of a group
WIRE = 0.2         # router wire width (Metal3, Metal4)
PAD = 0.4          # router via pad (Metal3, Metal4); 0.16 um2, above the 0.144 um2 minimum area
STRAP = 0.38       # Metal2 strap width (under 0.39: no wide-metal spacing)
SWITCHING = ("rst", "rstb", "pd", "pdb")
X = "inn"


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


class Router:
    """Grid maze router on Metal3 (layer 0, vertical preferred) and Metal4 (layer 1, horizontal preferred)."""

    def __init__(self, nx, ny):
        self.nx, self.ny = nx, ny
        self.owner = {}          # (l, i, j) -> net
        self.blocked = set()
        self.halo = set()        # nodes near X: barred to switching nets
        self.paths = []          # (net, [nodes], via2 at start, via2 at end)

    def free(self, node, net):
        if node in self.blocked:
            return False
        o = self.owner.get(node)
        if o is not None and o != net:
            return False
        if net in SWITCHING and node[1:] in self.halo:
            return False
        return True

    def search(self, net, sources, targets):
        tset = set(targets)
        dist = {}
        prev = {}
        pq = []
        tx = sum(t[1] for t in targets) / len(targets)
        ty = sum(t[2] for t in targets) / len(targets)

        def h(nd):
            return abs(nd[1] - tx) + abs(nd[2] - ty)
        for s in sources:
            if self.free(s, net):
                dist[s] = 0
                heapq.heappush(pq, (h(s), 0, s))
        while pq:
            f, d, nd = heapq.heappop(pq)
            if d > dist.get(nd, 1e18):
                continue
            if nd in tset:
                path = [nd]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            l, i, j = nd
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if 0 <= ni < self.nx and 0 <= nj < self.ny:
                    pref = (l == 0 and di == 0) or (l == 1 and dj == 0)
                    steps.append(((l, ni, nj), 1.0 if pref else 3.0))
            steps.append(((1 - l, i, j), 4.0))
            for nn, c in steps:
                if not self.free(nn, net):
                    continue
                if self.owner.get(nn) is None:
                    c += 0.2      # prefer reusing the net's own wiring
                nd2 = d + c
                if nd2 < dist.get(nn, 1e18):
                    dist[nn] = nd2
                    prev[nn] = nd
                    heapq.heappush(pq, (nd2 + h(nn), nd2, nn))
        return None

    def route(self, net, terms):
        """terms: list of (kind, [nodes]); kind 'strap' (Metal3 nodes over a Metal2 strap, via2 where used)
        or 'pin' (a fixed Metal4 node). Returns False when a terminal can't be reached."""
        # start from the terminal nearest the others' centre
        cx = sum(nd[1] for _, ns in terms for nd in ns) / sum(len(ns) for _, ns in terms)
        cy = sum(nd[2] for _, ns in terms for nd in ns) / sum(len(ns) for _, ns in terms)
        order = sorted(range(len(terms)), key=lambda k: min(abs(nd[1] - cx) + abs(nd[2] - cy) for nd in terms[k][1]))
        first = terms[order[0]]
        tree = set(first[1])
        access = {nd: first[0] for nd in first[1]}   # virtual nodes: reaching one needs a via2 (strap)
        real = set()
        rest = [terms[k] for k in order[1:]]
        while rest:
            # nearest remaining terminal
            rest.sort(key=lambda t: min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in t[1] for b in list(tree)[:400]))
            kind, nodes = rest.pop(0)
            path = self.search(net, list(tree), nodes)
            if path is None:
                return False
            s, e = path[0], path[-1]
            v_start = s not in real and access.get(s) == "strap"
            v_end = kind == "strap"
            self.paths.append((net, path, v_start, v_end))
            for nd in path:
                self.owner[nd] = net
                real.add(nd)
                tree.add(nd)
            for nd in nodes:
                tree.add(nd)
                access.setdefault(nd, kind)
        return True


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
    # X down to Metal4 at the grid node nearest the N/P channel
    xy = gr(ntop + 2.1)
    xv = b.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    b.place(xv, cx0, xy)
    b.box("TopMetal1", bar_x1, xy - 0.9, bar_x2, xy + 0.9)
    b.box("Metal4", cx0 - PAD / 2, xy - PAD / 2, cx0 + PAD / 2, xy + PAD / 2)
    pins = {X: [(cx0, xy)]}
    # bottom plates: Metal5 tabs out of the left edge (under the TopMetal1 bar), Metal4 at their ends
    for net, ty in (("cfb", gr(cint_y + cint_l - 3.0)), ("vss", gr(cxb + 3.0))):
        tx = gr(cx0 - 2.1)
        b.box("Metal5", cx0 + 3.0, ty - 0.5, tx - 0.4, ty + 0.5)
        vs = b.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=1, vn_rows=1)
        b.place(vs, tx, ty)
        b.box("Metal4", tx - PAD / 2, ty - PAD / 2, tx + PAD / 2, ty + PAD / 2)
        pins.setdefault(net, []).append((tx, ty))
    # ---- router
    W = cx0 + 3.0 + cint_l + 4.0
    H = max(cint_y + cint_l + 4.0, ptop_base + max(g.extent()[1] - g.extent()[0] for g in top) + 6.0)
    r = Router(int(W / P) + 1, int(H / P) + 1)
    # the capacitors' area is barred to the router (Metal3, Metal4 stay out from under the plates)
    for i in range(round((cx0 + 1.4) / P), r.nx):
        for j in range(r.ny):
            if (i, j) not in [(round(px / P), round(py / P)) for ps in pins.values() for px, py in ps]:
                r.blocked.add((0, i, j))
                r.blocked.add((1, i, j))
    terms = {}
    for (net, y, x1, x2) in straps:
        j = round(y / P)
        # Metal3 nodes over the strap, 0.2 um in from its ends (via2 enclosure)
        ns = [(0, i, j) for i in range(int(x1 / P), int(x2 / P) + 2)
              if x1 + 0.2 - 1e-6 <= i * P <= x2 - 0.2 + 1e-6]
        assert ns, (net, y, x1, x2)
        terms.setdefault(net, []).append(("strap", ns))
    for net, ps in pins.items():
        for px, py in ps:
            nd = (1, round(px / P), round(py / P))
            terms.setdefault(net, []).append(("pin", [nd]))
    # each terminal keeps its middle access node for its own net
    for net, ts in terms.items():
        for kind, ns in ts:
            nd = ns[len(ns) // 2]
            r.owner.setdefault(nd, net)
            if kind == "pin":
                r.blocked.discard(nd)
    order = [X, "tail", "f1", "f2", "out", "o1", "n1", "n2", "m", "cfb", "inp", "vbp", "vbpc", "vbnc", "sbp",
             "ib", "vss", "vdda", "rst", "rstb", "pd", "pdb"]
    assert set(order) == set(terms), set(terms) ^ set(order)
    saved = dict(r.owner)
    for attempt in range(6):
        r.owner = dict(saved)
        r.paths = []
        r.halo = set()
        failed = None
        for net in order:
            ok = r.route(net, terms[net])
            if not ok:
                failed = net
                break
            if net == X:
                for (l, i, j), o in list(r.owner.items()):
                    if o == X:
                        for di in range(-2, 3):
                            for dj in range(-2, 3):
                                r.halo.add((i + di, j + dj))
        if failed is None:
            break
        print(f"jb_integ: net {failed} unrouted, moved to the front")
        order.remove(failed)
        order.insert(1, failed)
    else:
        raise SystemExit("jb_integ: routing failed")
    # ---- draw the routes
    lay = ("Metal3", "Metal4")
    vias = set()
    for net, pth, v0, v1 in r.paths:
        for a, c in zip(pth, pth[1:]):
            if a[0] == c[0]:
                x1, y1, x2, y2 = a[1] * P, a[2] * P, c[1] * P, c[2] * P
                b.box(lay[a[0]], min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2,
                      max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)
            else:
                vias.add(("Via3", a[1], a[2]))
        if v0:
            vias.add(("Via2", pth[0][1], pth[0][2]))
        if v1:
            vias.add(("Via2", pth[-1][1], pth[-1][2]))
    for v, i, j in vias:
        x, y = i * P, j * P
        b.box(v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        b.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        if v == "Via3":
            b.box("Metal4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    # ---- port labels on Metal2 straps
    done = set()
    for (net, y, x1, x2) in straps:
        if net in ("vdda", "vss", "inp", "inn", "out", "cfb", "rst", "ib", "pd") and net not in done:
            b.label("Metal2", net, (x1 + x2) / 2, y)
            done.add(net)
    b.write(path)
    print(f"jb_integ: {len(r.paths)} routes, area {W:.1f} x {H:.1f} um")
