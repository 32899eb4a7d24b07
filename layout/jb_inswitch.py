"""jb_inswitch drawn from the kit's PCells (blocks/jb_inswitch.sp): the input switches on X.

Floorplan (um, y up):
  the passives: the two rhigh R_r (bent by their PCell, pins at their feet), C_r and C_rb (11.5 um
      cap_cmim) and the two 3 x 3 um caps on sa and sab; every top plate (TopMetal1) is reached through
      one TopVia2 and a TopMetal2 drop onto its Metal3 track, every bottom plate (Metal5) drops to vss.
  Metal3 tracks of the drains' and sources' nets (and the passives' pins), packed by their extent.
  one row of devices, y 0 .. 2: the vref well (its tie, the electrode shunt, the test path's inner PMOS,
      the electrode PMOS pairs A and B), the NMOS (electrode NMOS A and B next to the PMOS, so that X's
      track is short; the test path's outer NMOS and shunt NMOS; the gate logic; the substrate tie), the
      vdda well (test path's outer PMOS and shunt PMOS, the gate logic's PMOS, its tie).
  Metal3 tracks of the gates' nets below the row (ckb, eo, eob, tst, tstb and the logic's own nets).
  A net with both drains and gates (sa, sab, sr, r, rb) joins its two tracks with a Metal4 bridge.
Drains and sources come up on Metal2 stubs, gates go down on Metal2 stubs from a poly contact.
"""
import pya
import kit


GATE_Y = -0.55          # poly contacts, below the diffusions
UP0, DN0, PITCH = 3.0, -1.5, 0.7   # first upper / lower Metal3 track, track pitch
TW = 0.3                # track width

# the row: (kind, name, w, l, ng, [nets of the diffusion strips, left to right], gate net)
# kind "tapn"/"tapp": a 1 x 1 um ntap1 / ptap1 on the net in the strip list; "gap": space (um)
ROW = [
    ("gap", 0.4),
    # vref well
    ("tapn", "vref"),
    ("pmos", "xes", 0.5, 0.13, 1, ["we", "vref"], "eob"),
    ("pmos", "xtip", 0.5, 0.13, 1, ["x", "mt"], "tstb"),
    ("pmos", "xea", 4, 0.13, 2, ["we", "x", "we"], "sa"),
    ("pmos", "xeb", 4, 0.13, 2, ["we", "x", "we"], "r"),
    ("well", "vref"),
    ("gap", 1.5),
    # NMOS
    ("nmos", "xean", 4, 0.13, 2, ["we", "x", "we"], "sab"),
    ("nmos", "xebn", 4, 0.13, 2, ["we", "x", "we"], "rb"),
    ("nmos", "xton", 0.5, 0.13, 1, ["rt", "mt"], "tst"),
    ("nmos", "xtsn", 0.5, 0.13, 1, ["mt", "vref"], "tstb"),
    ("nmos", "xsb2", 0.3, 0.5, 1, ["sab", "vss"], "ckb"),
    ("tapp", "vss"),
    ("nmos", "xsb3", 0.3, 0.5, 1, ["sab", "vss"], "eo"),
    ("nmos", "xsa2", 0.3, 0.5, 1, ["sa", "vss"], "sab"),
    ("nmos", "xsr3", 0.6, 0.5, 1, ["sr", "srn"], "ckb"),
    ("nmos", "xsr4", 0.6, 0.5, 1, ["srn", "vss"], "eob"),
    ("nmos", "xsrb2", 0.3, 0.5, 1, ["srb", "vss"], "sr"),
    ("gap", 1.5),
    # vdda well
    ("pmos", "xtop", 2, 0.13, 1, ["rt", "mt"], "tstb"),
    ("pmos", "xtsp", 0.5, 0.13, 1, ["mt", "vref"], "tst"),
    ("pmos", "xsb1", 1.2, 0.5, 1, ["sab", "sbn"], "ckb"),
    ("pmos", "xsb0", 1.2, 0.5, 1, ["sbn", "vdda"], "eo"),
    ("tapn", "vdda"),
    ("pmos", "xsa1", 0.6, 0.5, 1, ["sa", "vdda"], "sab"),
    ("pmos", "xsr1", 0.6, 0.5, 1, ["sr", "vdda"], "ckb"),
    ("pmos", "xsr2", 0.6, 0.5, 1, ["sr", "vdda"], "eob"),
    ("pmos", "xsrb1", 0.6, 0.5, 1, ["srb", "vdda"], "sr"),
    ("well", "vdda"),
]
GAP = 1.0               # between neighbours in a group

# the passives: rhigh 0.5 um wide, b = 9 (ten stripes of 32.39 um: the kit's model reads leff = 330.0 um)
RH_W, RH_B, RH_L = "0.5u", 9, "32.39u"
# (kind, net of the top plate or (net of pin nearer the origin, net of the far pin), x offset)
PASSIVES = [
    ("rhigh", ("sr", "r"), 0.0),
    ("rhigh", ("srb", "rb"), 9.0),
    ("cmim", "r", 19.0, 11.5),
    ("cmim", "rb", 34.0, 11.5),
    ("cmim", "sa", 49.0, 3.0),
    ("cmim", "sab", 55.0, 3.0),
]
PORTS = ["vdda", "vss", "we", "rt", "x", "vref", "tst", "tstb", "eo", "eob", "ckb"]


class Router:
    """Collects the pins of each net (x on the upper or lower track set), then packs the tracks."""

    def __init__(self, b):
        self.b = b
        self.up, self.dn = {}, {}
        self.m2 = []          # (x, y0, y1, net): Metal2 stubs, checked for clashes
        self.m4 = []          # (x, y0, y1): Metal4 pads and bridges

    def pin(self, side, net, x):
        (self.up if side == "up" else self.dn).setdefault(net, []).append(x)

    def pack(self, pins, y0, step):
        spans = sorted((min(xs) - 0.4, max(xs) + 0.4, net) for net, xs in pins.items())
        levels, y = [], {}
        for x1, x2, net in spans:
            for k, end in enumerate(levels):
                if end + 0.6 < x1:
                    levels[k] = x2
                    y[net] = (k, x1, x2)
                    break
            else:
                levels.append(x2)
                y[net] = (len(levels) - 1, x1, x2)
        return {net: (y0 + step * k, x1, x2) for net, (k, x1, x2) in y.items()}


def mos(b, r, kind, x, w, l, ng, nets, gate):
    """A MOS with its diffusion's lower-left corner at (x, 0); returns its diffusion's right edge."""
    cell, _ = b.device(kind, x, 0, w=f"{w}u", l=f"{l}u", ng=ng)
    strips = sorted(pya.Region(cell.begin_shapes_rec(b.layer("Metal1"))).merged().each(),
                    key=lambda p: p.bbox().left)
    fingers = sorted(pya.Region(cell.begin_shapes_rec(b.layer("GatPoly"))).merged().each(),
                     key=lambda p: p.bbox().left)
    act = pya.Region(cell.begin_shapes_rec(b.layer("Activ"))).bbox().to_dtype(0.001)
    assert len(strips) == len(nets), (nets, len(strips))
    wf = w / ng
    for s, net in zip(strips, nets):
        bb = s.bbox().to_dtype(0.001)
        xs = x + bb.center().x
        # M1.d: 0.09 um2 at least, which a 0.16 um strip of a narrow device does not have with its via
        b.box("Metal1", xs - 0.145, min(0, wf / 2 - 0.17), xs + 0.145, max(wf, wf / 2 + 0.17))
        r.stubs.append(("up", net, xs, wf / 2))
    gx = []
    for f in fingers:
        bb = f.bbox().to_dtype(0.001)
        b.box("GatPoly", x + bb.left, GATE_Y - 0.15, x + bb.right, -0.18)
        gx.append(x + bb.center().x)
    xg = sum(gx) / len(gx)
    if len(gx) > 1:
        b.box("GatPoly", gx[0] - 0.065, GATE_Y - 0.15, gx[-1] + 0.065, GATE_Y + 0.15)
    b.poly_contact(xg, GATE_Y)
    r.stubs.append(("dn", gate, xg, GATE_Y))
    return x + act.right


def draw(path):
    b = kit.Block("jb_inswitch")
    r = Router(b)
    r.stubs = []            # (side, net, x, y of the Metal1 end)

    # ---- the device row ----
    x = 0.0
    group0 = None
    wells = []
    hmax = 0.0
    prev_gap = True
    for item in ROW:
        kind = item[0]
        if kind == "gap":
            x += item[1]
            prev_gap = True
            continue
        if kind == "well":
            wells.append((item[1], group0, x))
            group0 = None
            continue
        if not prev_gap:
            x += GAP
        prev_gap = False
        if group0 is None:
            group0 = x
        if kind in ("tapn", "tapp"):
            b.device("ntap1" if kind == "tapn" else "ptap1", x, 0, w="1u", l="1u")
            r.stubs.append(("up", item[1], x + 0.5, 0.5))
            x += 1.0
            hmax = max(hmax, 1.0)
        else:
            _, name, w, l, ng, nets, gate = item
            x = mos(b, r, kind, x, w, l, ng, nets, gate)
            hmax = max(hmax, w / ng)
            if kind == "nmos":
                group0 = None
    row_end = x
    for net, x1, x2 in wells:
        b.box("NWell", x1 - 0.45, -0.45, x2 + 0.45, hmax + 0.45)

    # ---- the passives, above the upper tracks (their base is set once the tracks are packed) ----
    for side, net, xs, y in r.stubs:
        r.pin(side, net, xs)
    # the passives' pins, at their x (their y is known after packing)
    pas = []
    for p in PASSIVES:
        if p[0] == "rhigh":
            cell = b.pcell("rhigh", w=RH_W, l=RH_L, b=RH_B)
            pins = sorted((s.bbox().to_dtype(0.001) for s in
                           pya.Region(cell.begin_shapes_rec(b.layer("Metal1"))).merged().each()),
                          key=lambda bb: bb.center().x)
            for bb, net in zip(pins, p[1]):
                r.pin("up", net, p[2] + bb.center().x)
            pas.append(("rhigh", cell, pins, p))
        else:
            _, net, px, side = p
            r.pin("up", net, px + side / 2)            # TopMetal2 drop from the plate's centre
            r.pin("up", "vss", px - 0.1)               # Metal5 drop from the bottom plate
            pas.append(("cmim", None, None, p))

    # nets on both sets of tracks: a Metal4 bridge, right of the row, one 0.8 um apart each
    both = sorted(set(r.up) & set(r.dn))
    bridges = {}
    xb0 = max(row_end, max(p[2] + (p[3] if p[0] == "cmim" else 7.0) for p in PASSIVES)) + 1.5
    for k, net in enumerate(both):
        xb = xb0 + 0.8 * k
        bridges[net] = xb
        r.pin("up", net, xb)
        r.pin("dn", net, xb)

    up = r.pack(r.up, UP0, PITCH)
    dn = r.pack(r.dn, DN0, -PITCH)
    for tracks in (up, dn):
        for net, (y, x1, x2) in tracks.items():
            b.hwire("Metal3", x1, x2, y, TW)
    top = max(y for y, _, _ in up.values())

    # ---- stubs: Metal1 -> Metal2 at the device, a Metal2 line to the track, Metal2 -> Metal3 ----
    def stub(x, y0, y1, net):
        b.via(x, y0, "Metal1", "Metal2")
        b.vwire("Metal2", x, min(y0, y1) - 0.1, max(y0, y1) + 0.1, 0.2)
        b.via(x, y1, "Metal2", "Metal3")
        r.m2.append((x, min(y0, y1) - 0.15, max(y0, y1) + 0.15, net))

    for side, net, xs, y in r.stubs:
        stub(xs, y, (up if side == "up" else dn)[net][0], net)
    for net, xb in bridges.items():
        yu, yd = up[net][0], dn[net][0]
        b.via(xb, yu, "Metal3", "Metal4")
        b.via(xb, yd, "Metal3", "Metal4")
        b.vwire("Metal4", xb, yd - 0.15, yu + 0.15, 0.2)

    # ---- passives ----
    base = top + 3.5
    for kind, cell, pins, p in pas:
        if kind == "rhigh":
            # the PCell's pins lie 0.3 um below its origin: its feet at base
            b.place(cell, p[2], base + 0.7)
            for bb, net in zip(pins, p[1]):
                xp = p[2] + bb.center().x
                stub(xp, base + 0.7 + bb.center().y, up[net][0], net)
        else:
            _, net, px, side = p
            py = base + 0.6
            b.device("cmim", px, py, w=f"{side}u", l=f"{side}u")
            cx, cy = px + side / 2, py + side / 2
            b.box("TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
            b.vwire("TopMetal2", cx, up[net][0] - 1.0, cy + 1.0, 2.0)
            b.via(cx, up[net][0], "Metal3", "TopMetal2")
            b.box("Metal4", cx - 0.2, up[net][0] - 0.2, cx + 0.2, up[net][0] + 0.2)   # M4.d
            b.vwire("Metal5", px - 0.1, up["vss"][0] - 0.4, py, 0.8)
            b.via(px - 0.1, up["vss"][0], "Metal3", "Metal5")
            b.box("Metal4", px - 0.3, up["vss"][0] - 0.2, px + 0.1, up["vss"][0] + 0.2)

    # ---- Metal2 clashes (stubs of two nets on one x) ----
    for i, (x1, a1, b1, n1) in enumerate(r.m2):
        for (x2, a2, b2, n2) in r.m2[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.5 and a1 < b2 and a2 < b1:
                raise RuntimeError(f"jb_inswitch: Metal2 stubs of {n1} and {n2} clash at x = {x1:.2f}, {x2:.2f}")

    # ---- port labels, on their tracks ----
    for net in PORTS:
        y, x1, x2 = up[net] if net in up else dn[net]
        b.label("Metal3", net, x1 + 0.2, y)
    b.write(path)
