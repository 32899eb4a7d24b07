"""jb_cdac drawn from the kit's PCells (blocks/jb_cdac.sp): the one-bit charge DAC.

Floorplan (um, origin at the X-side PMOS's diffusion):
  y 13 .. 55   the 4 x 4 cap_cmim array (8.94 um units, pitch 10.94): the 2 x 2 core (t) in the middle,
               a ring of twelve dummies around it. The MIM's top plate is TopMetal1 (PLUS), its bottom
               plate Metal5 (MINUS). Every bottom plate is joined on Metal5 (vss); every top plate is
               reached from TopMetal2 through one TopVia2: the core's four at their inner corners from one
               TopMetal2 square on the array's centre (the same length and one via each), the dummies' at
               their centres from a TopMetal2 ring on vss, open at the bottom where t's trunk leaves.
  y  6 .. 11   the rppd series resistor (m to m2), bent by its PCell (b), lying between the array and the
               tracks, its pins at its left end.
  y  1.6 .. 6  Metal3 tracks: m, m2, t, vref, vdda, vss (drains and sources come up on Metal2 stubs).
  y  0 .. 1    one row of devices: X-side PMOS (n-well on vref) at the left edge, where the port x is
               labelled on its drain's stub; the vdda well (shunt PMOS, plate-side PMOS); the NMOS
               (shunt, plate-side, discharge) and the substrate tie.
  y -4.5 .. -1 Metal3 tracks of the gates: conb, con, cf, cfb, dis (the ports), below the row and away
               from x's stub above it.
"""
import kit


P = 10.94                 # unit pitch: 8.94 um MIM + 2.0 um (MIM.b 0.6; TopMetal1 plates 2.25 apart, TM1.b 1.64)
U = 8.94                  # unit MIM side (blocks/jb_cdac.sp)
AX, AY = 0.0, 13.0        # lower-left MIM corner of unit (0, 0)
CX = AX + 2 * P - (P - U) / 2   # array centre: the core's common centroid
CY = AY + 2 * P - (P - U) / 2

# Metal3 tracks (y) above and below the device row
TRK = {"m": 2.0, "m2": 2.7, "t": 3.4, "vref": 4.1, "vdda": 4.8, "vss": 5.5,
       "conb": -1.5, "con": -2.2, "cf": -2.9, "cfb": -3.6, "dis": -4.3}
TW = {"vref": 0.4, "vdda": 0.4, "vss": 0.4}   # supplies a little wider; signals 0.3
GATE_Y = -0.55            # gate contacts, below the diffusions

# the series resistor: 0.5 um wide, b = 5 bends (six stripes), lying below the array (rotated 270)
RS_W, RS_B, RS_L = "0.5u", 5, "24.39u"
RS_X0, RS_Y0 = 23.0, 11.0

# the four core units and the twelve dummies, (column, row)
CORE = [(1, 1), (2, 1), (1, 2), (2, 2)]
# which core unit's top-plate via is drawn (all four; tests/faults/layout_cdac_unit_via.patch drops one)
CORE_VIA = [(1, 1), (2, 1), (1, 2), (2, 2)]


def stub(b, x, y0, y1, net=None):
    """A drain's, source's or gate's connection: Metal1 -> Metal2 at (x, y0), a Metal2 line to y1, and
    Metal2 -> Metal3 there onto the track."""
    b.via(x, y0, "Metal1", "Metal2")
    b.vwire("Metal2", x, min(y0, y1) - 0.1, max(y0, y1) + 0.1, 0.2)
    b.via(x, y1, "Metal2", "Metal3")


def track(b, net, x1, x2):
    b.hwire("Metal3", x1, x2, TRK[net], TW.get(net, 0.3))


def mos(b, dev, x, w, left, gate, right):
    """A one-finger MOS (l = 0.13 um) with its diffusion's lower-left corner at (x, 0): its left and right
    diffusions come up to their tracks, its gate goes down to its own through a poly contact."""
    b.device(dev, x, 0, w=f"{w}u", l="0.13u", ng=1)
    xs, xd, xg = x + 0.15, x + 0.66, x + 0.405
    for xx, net in ((xs, left), (xd, right)):
        if net in TRK:
            stub(b, xx, w / 2, TRK[net])
    b.box("GatPoly", xg - 0.065, GATE_Y, xg + 0.065, -0.18)
    b.poly_contact(xg, GATE_Y)
    stub(b, xg, GATE_Y, TRK[gate])
    return xs, xd, xg


def tap(b, dev, x, net):
    """A 1 x 1 um ntap1 / ptap1 (1 um wide for NBL.a) at (x, 0), tied up to its track."""
    b.device(dev, x, 0, w="1u", l="1u")
    stub(b, x + 0.5, 0.5, TRK[net])


def unit(b, i, j):
    """Unit (i, j) of the array: the kit's cap_cmim with its MIM's lower-left corner at its place."""
    x, y = AX + i * P, AY + j * P
    b.device("cmim", x, y, w=f"{U}u", l=f"{U}u")
    return x, y


def draw(path):
    b = kit.Block("jb_cdac")

    # ---- device row ----
    # X-side PMOS in its own n-well on vref: its left diffusion is x, labelled on its stub at the edge
    xs, xd, _ = mos(b, "pmos", 0.0, 1.0, "x", "conb", "m")
    b.via(xs, 0.5, "Metal1", "Metal2")
    b.vwire("Metal2", xs, 0.4, 1.5, 0.2)
    b.label("Metal2", "x", xs, 1.3)
    tap(b, "ntap1", 2.0, "vref")
    b.box("NWell", -0.4, -0.4, 3.3, 1.4)
    # the vdda well: its tie, the shunt PMOS (m to vref), the plate-side PMOS (m2 to t); 3.4 um from the
    # vref well, as the ties' buried layers ask (NBL.c 3.2 um between two nets' nBuLay, NBL.d 2.2 to a well)
    tap(b, "ntap1", 7.0, "vdda")
    mos(b, "pmos", 9.0, 0.5, "m", "cf", "vref")
    mos(b, "pmos", 11.0, 1.0, "m2", "conb", "t")
    b.box("NWell", 6.7, -0.4, 12.2, 1.4)
    # NMOS: shunt (m to vref), plate-side (m2 to t), discharge (t to vss); the substrate tie
    mos(b, "nmos", 13.4, 0.5, "m", "cfb", "vref")
    mos(b, "nmos", 15.4, 0.5, "m2", "con", "t")
    mos(b, "nmos", 17.4, 0.5, "t", "dis", "vss")
    tap(b, "ptap1", 19.4, "vss")

    # ---- the series resistor, m (upper terminal) to m2 (lower) ----
    rcell, _ = b.device("rppd", RS_X0, RS_Y0, rot=270, w=RS_W, l=RS_L, b=RS_B)
    import pya
    pins = []
    for sh in rcell.each_shape(b.layer("Metal1")):
        bb = sh.dbbox().transformed(pya.DCplxTrans(1, 270, False, RS_X0, RS_Y0))
        pins.append(bb)
    pins.sort(key=lambda bb: -bb.center().y)
    (pp, pm) = pins[0].center(), pins[1].center()
    # m: from its pin 1 um to the left on Metal2, then down to the track
    b.via(pp.x, pp.y, "Metal1", "Metal2")
    b.hwire("Metal2", pp.x - 1.1, pp.x + 0.1, pp.y, 0.2)
    b.vwire("Metal2", pp.x - 1.0, TRK["m"] - 0.1, pp.y + 0.1, 0.2)
    b.via(pp.x - 1.0, TRK["m"], "Metal2", "Metal3")
    stub(b, pm.x, pm.y, TRK["m2"])

    # ---- Metal3 tracks ----
    track(b, "m", 0.5, pp.x - 0.8)
    track(b, "m2", 11.0, pm.x + 0.2)
    track(b, "t", 11.5, CX + 0.2)
    track(b, "vref", -0.4, 14.2)
    track(b, "vdda", -0.4, 7.7)
    track(b, "vss", -0.4, 20.1)
    for g, xe in (("conb", 11.3), ("con", 15.7), ("cf", 9.3), ("cfb", 13.7), ("dis", 17.7)):
        track(b, g, -0.4, xe + 0.1)
    for net in ("vref", "vdda", "vss", "conb", "con", "cf", "cfb", "dis"):
        b.label("Metal3", net, -0.2, TRK[net])

    # ---- the array ----
    for i in range(4):
        for j in range(4):
            unit(b, i, j)
    # bottom plates joined on Metal5: a 2 um bridge across every 0.8 um gap between neighbours
    for i in range(4):
        for j in range(4):
            x, y = AX + i * P, AY + j * P
            if i < 3:
                b.box("Metal5", x + U, y + U / 2 - 1, x + P, y + U / 2 + 1)
            if j < 3:
                b.box("Metal5", x + U / 2 - 1, y + U, x + U / 2 + 1, y + P)
    # t: one TopMetal2 square on the centroid, one TopVia2 at each core unit's inner corner (0.95 um in
    # from its top plate's corner), then a trunk down the array's middle column to the t track
    d = (P - U) / 2 + 0.125 + 0.95
    for (i, j) in CORE_VIA:
        sx = 1 if i == 2 else -1
        sy = 1 if j == 2 else -1
        b.box("TopVia2", CX + sx * d - 0.45, CY + sy * d - 0.45, CX + sx * d + 0.45, CY + sy * d + 0.45)
    b.box("TopMetal2", CX - 3.1, CY - 3.1, CX + 3.1, CY + 3.1)
    b.vwire("TopMetal2", CX, TRK["t"] - 1.0, CY, 2.0)
    b.via(CX, TRK["t"], "Metal3", "TopMetal2")
    b.box("Metal4", CX - 0.2, TRK["t"] - 0.2, CX + 0.2, TRK["t"] + 0.2)     # M4.d: 0.144 um2 at least
    # dummies: a TopMetal2 ring through their centres, one TopVia2 each, open at the bottom for the trunk
    c0, c3 = AX + U / 2, AX + 3 * P + U / 2
    r0, r3 = AY + U / 2, AY + 3 * P + U / 2
    for i in range(4):
        for j in range(4):
            if (i, j) in CORE:
                continue
            x, y = AX + i * P + U / 2, AY + j * P + U / 2
            b.box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    b.box("TopMetal2", c0 - 1, r3 - 1, c3 + 1, r3 + 1)               # top
    b.box("TopMetal2", c0 - 1, r0 - 1, c0 + 1, r3 + 1)               # left
    b.box("TopMetal2", c3 - 1, r0 - 1, c3 + 1, r3 + 1)               # right
    b.box("TopMetal2", c0 - 1, r0 - 1, c0 + P + 1, r0 + 1)           # bottom, left half
    b.box("TopMetal2", c3 - P - 1, r0 - 1, c3 + 1, r0 + 1)           # bottom, right half
    # the ring and the bottom plates down to the vss track, at the bottom-left dummy's column
    b.vwire("TopMetal2", c0, TRK["vss"] - 1.0, r0, 2.0)
    b.vwire("Metal5", c0, TRK["vss"], AY - 0.6, 1.0)
    b.via(c0, TRK["vss"], "Metal3", "TopMetal2")
    b.box("Metal4", c0 - 0.2, TRK["vss"] - 0.2, c0 + 0.2, TRK["vss"] + 0.2)

    b.write(path)
