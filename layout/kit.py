"""Jabot-redox layout helpers: the kit's PCells (library SG13_dev) placed one at a time, contacts,
wires and port labels. Coordinates in um; the layout's grid is 1 nm (dbu 0.001).

Used by the block scripts (layout/jb_*.py) that layout/core.py runs inside KLayout."""
import pya

# the kit's GDS layers (layer, datatype), from libs.tech/klayout/tech/sg13g2.map
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "MIM": (36, 0), "Vmim": (129, 0),
}
# a port's label goes on the text datatype of its metal (25), as the kit's LVS reads it
TEXT = {m: (LAYER[m][0], 25) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
LIB = "SG13_dev"


def um(v):
    """um -> database units (1 nm)."""
    return int(round(v * 1000))


class Block:
    """One block's top cell in its own layout."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.ly.layer(*LAYER[name])

    def pcell(self, device, **params):
        """A kit PCell variant; parameters as the kit's strings ('2u'); ints and floats pass as given."""
        cell = self.ly.create_cell(device, LIB, {k: v for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {device} with {params}")
        return cell

    def place(self, cell, x, y, rot=0, mirror=False):
        """Place a cell with its origin at (x, y) um, rotated by rot degrees (multiple of 90), mirrored
        about the x axis first when mirror. Returns the instance's bounding box in um (pya.DBox)."""
        t = pya.Trans(rot // 90, mirror, um(x), um(y))
        inst = self.top.insert(pya.CellInstArray(cell.cell_index(), t))
        return inst.dbbox()

    def device(self, device, x, y, rot=0, mirror=False, **params):
        """A kit device placed at (x, y): returns (cell, its placed bounding box in um)."""
        cell = self.pcell(device, **params)
        return cell, self.place(cell, x, y, rot, mirror)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, w):
        """A horizontal wire of width w centred on y."""
        self.box(layer, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, layer, x, y1, y2, w):
        """A vertical wire of width w centred on x."""
        self.box(layer, x - w / 2, y1, x + w / 2, y2)

    def via(self, x, y, bottom="Metal1", top="Metal2", cols=1, rows=1):
        """The kit's via stack centred on (x, y), from bottom to top metal."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows)
        bb = cell.dbbox()
        self.place(cell, x - bb.center().x, y - bb.center().y)
        return cell.dbbox().moved(x - bb.center().x, y - bb.center().y)

    def poly_contact(self, x, y):
        """A gate contact centred on (x, y): 0.16 um Cont in 0.30 um of GatPoly (Cnt.d 0.07 enclosure)
        and 0.31 x 0.31 um of Metal1 (M1.d: 0.09 um2 at least)."""
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, metal, name, x, y):
        """A port's label on metal (the text datatype of that metal), at a point on its metal."""
        self.top.shapes(self.ly.layer(*TEXT[metal])).insert(pya.DText(name, x, y))

    def write(self, path):
        self.ly.write(path)
