"""jb_comp drawn from the kit's PCells: every device of blocks/jb_comp.sp (read from the schematic, so
the sizes cannot drift apart), placed in rows and wired through one routing channel.

Floor plan (bottom to top):
  caps B   the MIMs of the preamp outputs (an/ap), of the hold (m, qi) and of e1/e2, top plate up
  NMOS row every NMOS turned by 90 degrees (gates horizontal), tops aligned to the channel
  channel  one horizontal Metal3 track per net (nets whose spans do not overlap share a track row)
  PMOS row every PMOS, in one NWell tied by ntap1 to vdda, bottoms aligned to the channel
  caps A   the latch's MIMs (d1/d2 and their 1 pF between them, x1/x2), top plate down

Every terminal has a column of its own: NMOS terminals rise on Metal2, PMOS terminals and MIM plates
come down on Metal4 (PMOS) or Metal5 (MIM), and each column drops a via onto its net's track. Metal2
and Metal4 never share a layer, so NMOS and PMOS columns may cross; columns of one layer keep 0.55 um.

Matching (the schematic's comments): the input pair xm1/xm2 side by side in one orientation at the
channel's left end; the diode and cross-coupled loads xmd1 xmc1 | xmc2 xmd2 mirrored; the latch
(xe1n xln1 xl1 | tail | xl2 xln2 xe2n, and xr/xlp/xe1p on the PMOS side) mirrored about its tail; the
equal capacitors on an/ap, d1/d2, x1/x2 and e1/e2 drawn as mirrored pairs. The clock gate
(xgn*/xgp*) sits at the far right end, the inputs at the far left; lclk and clkb reach no column left
of the latch. docs/jb_comp_layout.png shows the drawing.

Figures (`signoff run signoff/core.toml`, worktree wt-comp at commit 9ba014c): DRC clean, LVS match
(27 nets), 6307.8 um^2, 313.2 fF of wiring; comp_decide_1mv 443.0 / 595.5 / 411.7 ns extracted at
tt / ss_cold / ff_hot (`signoff sim signoff/core.toml comp --schematic`: 424.4 / 553.0 / 397.3 ns),
threshold 12.53 mV at tt (schematic 12.60 mV)."""
import os
import re

from kit import Block

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "blocks", "jb_comp.sp")
PORTS = ["vdda", "vss", "inp", "inn", "clkb", "q", "qb", "ib", "pd"]

# row orders; '*' = mirrored (terminal columns on the right), 'T' = ptap1, 'N' = ntap1
NROW = ["T", "xm1", "xm2", "xts", "xmt", "xmb", "xpd1", "T", "xian", "xipn", "T",
        "xe1n", "xln1", "xl1", "xlt", "xlts", "xl2*", "xln2*", "xe2n*", "T",
        "xhn", "xtn", "xhd", "xqbn", "xoqn", "T", "xgn1", "xgn2", "T"]
PROW = ["N", "xmd1", "xmc1", "xmc2*", "xmd2*", "N", "xiap", "xipp", "N",
        "xe1p", "xr1", "xr3", "xlp1", "xeqd", "xeqx", "xlp2*", "xr4*", "xr2*", "xe2p*", "N",
        "xhp", "xtp", "xqbp", "xoqp", "N", "xgp1", "xgp2", "N"]
# capacitors: (name, x offset from the previous one's plate edge); row B below the NMOS, A above the PMOS
CAPS_B = ["xcan", "xcap", "xce1", "xce2", "xcm", "xcqi"]
CAPS_A = ["xcd1", "xcx1", "xcdd", "xcx2", "xcd2"]
# matched pairs: equal tracks side by side, shielded by vss rows from the other nets
PAIRS = [("an", "ap"), ("d1", "d2"), ("x1", "x2"), ("e1", "e2")]

# geometry (um)
COL = 0.55          # pitch of columns on one layer
TRACK = 0.5         # pitch of the channel's Metal3 tracks
WT = 0.2            # width of tracks and columns
GAP_DEV = 0.45      # between two devices' outermost shapes (NMOS row)
GAP_P = 0.9         # the same in the PMOS row: room for the MIMs' Metal4 pads between PMOS columns
CAP_GAP = 1.2       # between two MIMs' Metal5 plates
XD, XS, XG = 0.35, 0.9, 0.4   # drain and source columns left of the active, gate column right of it


def parse(path):
    """The schematic's devices: name -> dict(kind, nets, w, l, ng)."""
    devs = {}
    txt = open(path).read()
    body = txt[txt.index(".subckt jb_comp"):txt.index(".ends")]
    for line in body.splitlines()[1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        name = tok[0]
        par = dict(re.findall(r"(\w+)=([\w.]+)", line))
        if "cap_cmim" in tok:
            devs[name] = dict(kind="cap", nets=tok[1:3], w=float(par["w"].rstrip("u")),
                              l=float(par["l"].rstrip("u")))
        else:
            devs[name] = dict(kind="n" if "nmos" in tok[5] else "p", nets=tok[1:5],
                              w=float(par["w"].rstrip("u")), l=float(par["l"].rstrip("u")),
                              ng=int(par.get("ng", 1)))
    return devs


class Comp:
    def __init__(self):
        self.b = Block("jb_comp")
        self.devs = parse(SCHEMATIC)
        self.pins = []        # (net, x, y, kind): kind n (Metal2 up), p (Metal4 down), cb/ca (Metal5)
        self.cols = {"M2": [], "M4": []}

    # ---- columns
    def free(self, layer, x):
        return all(abs(x - c) >= COL - 1e-6 for c in self.cols[layer])

    def take(self, layer, x):
        if not self.free(layer, x):
            raise RuntimeError(f"column {x:.3f} on {layer} is taken")
        self.cols[layer].append(x)

    # ---- MOS: extent relative to the active's left edge X
    @staticmethod
    def extent(d, mirror):
        w = d["w"] / d["ng"]
        if mirror:
            return -(XG + 0.155), w + XS + 0.145
        return -(XS + 0.145), w + XG + 0.155

    @staticmethod
    def height(d):
        return d["ng"] * (d["l"] + 0.38) + 0.3

    def mos(self, name, X, Y, mirror):
        """A MOS turned by 90 degrees: active x in [X, X + w/ng], fingers stacked upwards from Y.
        Source/drain strips are horizontal; the gates are joined by a poly bar beyond the active."""
        b, d = self.b, self.devs[name]
        ng, l = d["ng"], d["l"]
        wf = d["w"] / ng
        dn, gn, sn, _ = d["nets"]
        cell = b.pcell("nmos" if d["kind"] == "n" else "pmos", w=f"{d['w']:g}u", l=f"{l:g}u", ng=ng)
        if mirror:
            b.place(cell, X, Y, rot=90, mirror=True)
        else:
            b.place(cell, X + wf, Y, rot=90)
        pitch = l + 0.38
        strips = [Y + k * pitch + 0.15 for k in range(ng + 1)]
        gates = [Y + 0.34 + k * pitch + l / 2 for k in range(ng)]
        if mirror:
            xd, xs, xg = X + wf + XD, X + wf + XS, X - XG
            edge = X + wf
        else:
            xd, xs, xg = X - XD, X - XS, X + wf + XG
            edge = X
        kind = "n" if d["kind"] == "n" else "p"
        for k, ys in enumerate(strips):
            xc = xs if k % 2 == 0 else xd
            b.box("Metal1", xc, ys - 0.08, edge, ys + 0.08)
            self.pins.append((sn if k % 2 == 0 else dn, xc, ys, kind))
        # gates: poly bridges to a bar at the gate column, one contact at the gate nearest the channel
        gx0 = X + wf if not mirror else X
        sgn = 1 if not mirror else -1
        for yg in gates:
            b.box("GatPoly", gx0, yg - l / 2, gx0 + sgn * (XG + 0.05), yg + l / 2)
        yc = gates[-1] if kind == "n" else gates[0]
        if ng > 1:
            b.box("GatPoly", xg - 0.15, gates[0] - 0.15, xg + 0.15, gates[-1] + 0.15)
        b.poly_contact(xg, yc)
        self.pins.append((gn, xg, yc, kind))

    def row(self, order, kind, ytop=None, ybot=None):
        """Places a row from x = 0; NMOS tops at ytop, PMOS bottoms at ybot. Returns (x_end, height)."""
        x = 0.0
        gap = GAP_DEV if kind == "n" else GAP_P
        hmax = max(self.height(self.devs[n.rstrip("*")]) for n in order if n not in ("T", "N"))
        for item in order:
            if item == "T":       # substrate tie (vss), 0.8 um square
                cx = x + 0.6
                y = ytop - 0.6
                self.b.device("ptap1", cx - 0.4, y - 0.4, w="0.8u", l="0.8u")
                self.b.box("Metal1", cx - 0.25, y - 0.3, cx + 0.25, y + 0.3)
                self.pins.append(("vss", cx, y, "n"))
                x += 1.2 + gap
                continue
            if item == "N":       # NWell tie (vdda), 1 um wide (NBL.a)
                cx = x + 0.7
                y = ybot + 0.6
                self.b.device("ntap1", cx - 0.5, y - 0.5, w="1u", l="1u")
                self.pins.append(("vdda", cx, y, "p"))
                x += 1.4 + gap
                continue
            mirror = item.endswith("*")
            name = item.rstrip("*")
            d = self.devs[name]
            lo, hi = self.extent(d, mirror)
            X = x - lo
            Y = ytop - self.height(d) if kind == "n" else ybot
            self.mos(name, X, Y, mirror)
            x = X + hi + gap
        return x, hmax

    # ---- MIM
    def cap(self, name, x0, y0, up):
        """A cap_cmim with its MIM's lower-left corner at (x0, y0). up: the channel lies above (row B),
        so the plates' connections leave at the top. The top plate leaves on TopMetal1 to a TopVia1 on a
        Metal5 island beyond the bottom plate; both come to the channel on Metal5 columns."""
        b, d = self.b, self.devs[name]
        w, l = d["w"], d["l"]
        top, bot = d["nets"]
        # columns: the top plate's near the middle, the bottom plate's at least 0.9 um from it
        xc = None
        # (its TopMetal1 strap inside the plate's TopMetal1: a strap that juts out of it leaves a step
        # that fails TM1.a)
        for dx in sorted((i * 0.05 for i in range(int((w - 2.6) / 0.05 + 1e-6) + 1)),
                         key=lambda v: abs(v - (w - 2.6) / 2)):
            cand = x0 + 1.3 + dx
            if self.free("M4", cand):
                xc = cand
                break
        if xc is None:
            return False
        xb = None
        span = [x0 - 0.45 + i * 0.05 for i in range(int((w + 0.9) / 0.05) + 1)]
        for cand in sorted(span, key=lambda v: abs(v - (x0 + 0.3))):
            if abs(cand - xc) >= 0.9 and self.free("M4", cand):
                xb = cand
                break
        if xb is None:
            return False
        self.take("M4", xc)
        self.take("M4", xb)
        b.device("cmim", x0, y0, w=f"{w:g}u", l=f"{l:g}u")
        s = 1 if up else -1
        edge = y0 + l + 0.6 if up else y0 - 0.6          # the bottom plate's Metal5 edge, channel side
        yi = edge + s * 0.61                             # the island's centre
        b.box("Metal5", xc - 0.31, yi - 0.31, xc + 0.31, yi + 0.31)
        b.box("TopVia1", xc - 0.21, yi - 0.21, xc + 0.21, yi + 0.21)
        tin = y0 + l - 0.8 if up else y0 + 0.8            # inside the cap's own TopMetal1
        b.box("TopMetal1", xc - 0.82, tin, xc + 0.82, yi + s * 0.63)
        self.pins.append((top, xc, yi, "c"))
        self.pins.append((bot, xb, edge - s * 0.1, "c"))
        return True

    def caps(self, names, y, up, x=0.0):
        for n in names:
            d = self.devs[n]
            # Metal5 top edge at y (row B) or bottom edge at y (row A); moved right until the plates'
            # columns find room between the PMOS columns
            for i in range(100):
                x0 = x + 0.6 + 0.1 * i
                if self.cap(n, x0, y - 0.6 - d["l"] if up else y + 0.6, up):
                    break
            else:
                raise RuntimeError(f"{n}: no free columns")
            x = x0 - 0.6 + d["w"] + 1.2 + CAP_GAP

    # ---- the channel
    def route(self, ych):
        """Tracks from ych upwards. At the bottom the matched pairs, each pair on two rows of its own
        with equal spans, between rows of vss (a shield row under, between and over the pairs); above
        them the other nets, packed by the left-edge rule. Returns the top track's y."""
        span = {}
        for net, x, y, k in self.pins:
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        for net, (lo, hi) in span.items():   # Metal3 area: a track at least 0.8 um long
            span[net] = (lo, max(hi, lo + 0.4))
        for a, c in PAIRS:                   # a pair's tracks equally long
            lo = min(span[a][0], span[c][0])
            hi = max(span[a][1], span[c][1])
            span[a] = span[c] = (lo, hi)
        fixed = ["vss"]
        for a, c in PAIRS:
            fixed += [a, c, "vss"]
        span["vss"] = (min(v[0] for v in span.values()), max(v[1] for v in span.values()))
        track = {}
        for i, net in enumerate(fixed):
            track.setdefault(net, []).append(i)
        rows = []         # per packed row: end x of its last span
        for net in sorted((n for n in span if n not in track), key=lambda n: span[n][0]):
            lo, hi = span[net]
            for i, end in enumerate(rows):
                if lo - 0.2 > end + 0.35:
                    rows[i] = hi + 0.2
                    track[net] = [len(fixed) + i]
                    break
            else:
                rows.append(hi + 0.2)
                track[net] = [len(fixed) + len(rows) - 1]
        self.track_y = {n: [ych + i * TRACK for i in t] for n, t in track.items()}
        for net, (lo, hi) in span.items():
            for yt in self.track_y[net]:
                self.b.hwire("Metal3", lo - 0.2, hi + 0.2, yt, WT)
        return ych + (len(fixed) + len(rows) - 1) * TRACK

    def wire(self):
        """Each terminal's column from its pin to its net's farthest track, a via on each of them."""
        b = self.b
        for net, x, y, k in self.pins:
            yts = self.track_y[net]
            y0, y1 = min([y] + yts), max([y] + yts)
            if k == "n":
                b.via(x, y, "Metal1", "Metal2")
                b.vwire("Metal2", x, y0 - 0.1, y1 + 0.1, WT)
                for yt in yts:
                    b.via(x, yt, "Metal2", "Metal3")
            elif k == "p":
                b.via(x, y, "Metal1", "Metal4")
                for m in ("Metal2", "Metal3"):
                    b.box(m, x - 0.145, y - 0.28, x + 0.145, y + 0.28)
                b.vwire("Metal4", x, y0 - 0.1, y1 + 0.1, WT)
                for yt in yts:
                    b.via(x, yt, "Metal3", "Metal4")
            else:
                b.vwire("Metal5", x, y0 - 0.1, y1 + 0.1, WT)
                for yt in yts:
                    b.via(x, yt, "Metal3", "Metal5")
                    b.box("Metal4", x - 0.145, yt - 0.28, x + 0.145, yt + 0.28)

    def draw(self, path):
        b = self.b
        devs = self.devs
        hb = max(devs[n]["l"] for n in CAPS_B) + 1.2
        # caps B: Metal5 from y = 0 to hb; NMOS row from yn0
        yn0 = hb + 2.2
        hn = max(self.height(devs[n.rstrip("*")]) for n in NROW if n != "T")
        ynt = yn0 + hn
        # the columns of both rows first (the rows' x do not depend on y), then the channel's height
        # from a trial: draw the rows at their final y after counting tracks on a scratch copy
        trial = Comp()
        trial.row(NROW, "n", ytop=ynt)
        trial.row(PROW, "p", ybot=100.0)
        trial.cols["M4"] = [x for net, x, y, k in trial.pins if k == "p"]
        trial.caps(CAPS_B, hb, True)
        trial.caps(CAPS_A, 200.0, False)
        ntop = trial.route(0.0)
        ych = ynt + 1.0
        ypb = ych + ntop + 1.0
        # the real drawing
        xn, _ = self.row(NROW, "n", ytop=ynt)
        xp, hp = self.row(PROW, "p", ybot=ypb)
        for lay, x in sorted({("M2" if k == "n" else "M4", x) for net, x, y, k in self.pins}):
            self.take(lay, x)
        self.caps(CAPS_B, hb, True)
        ycap = ypb + hp + 2.2
        self.caps(CAPS_A, ycap, False)
        ytop = self.route(ych)
        assert abs(ytop - (ych + ntop)) < 1e-6
        self.wire()
        # one NWell over the PMOS row
        xs = [x for net, x, y, k in self.pins if k == "p"]
        b.box("NWell", min(xs) - 1.2, ypb - 0.6, max(xs) + 1.2, ypb + hp + 0.45)
        # ports: labels on their Metal3 tracks, at the span's left end
        for p in PORTS:
            lo = min(x for net, x, y, k in self.pins if net == p)
            b.label("Metal3", p, lo, self.track_y[p][0])
        b.write(path)


def draw(path):
    Comp().draw(path)
