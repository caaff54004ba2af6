"""Drawing helpers shared by the layout scripts: the kit's PCells, boxes, via stacks, labels and the picture."""

import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK, PDK + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

VIA = 0.19
PAD = 0.40
# TopVia1 is larger and wants wide enclosures on both sides
TOP_VIA = 0.42
TOP_PAD = {"Metal5": 1.0, "TopMetal1": 2.0}

# pictures: capacitor layers as outlines, so the rows under a MIM stay visible
OUTLINED = ((36, 0), (67, 0), (125, 0), (126, 0))
HIDDEN = ((129, 0),)


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One top cell of a new sg13g2 layout."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, name, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from metal `low` to metal `high` at one point, with a pad on each metal between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            upper = METALS[level + 1]
            if upper == "TopMetal1":
                self.square("TopVia1", x, y, TOP_VIA)
                self.square("Metal5", x, y, TOP_PAD["Metal5"])
                self.square(upper, x, y, TOP_PAD[upper])
                continue
            self.square(VIAS[level], x, y, VIA)
            self.square(METALS[level], x, y, PAD)
            self.square(upper, x, y, PAD)

    def place(self, name, params, x, y, rotation=0, mirror=False):
        """One kit PCell at (x, y); rotation in degrees, counter-clockwise. Returns its placed box."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DTrans(rotation // 90, mirror, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def label(self, net, x, y, metal):
        """A port label in the top cell, on the label datatype of the metal under it."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def write(self, gds, png, width=800):
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        bbox = self.top.dbbox()
        print(f"{self.top.name} {bbox.width():.2f} x {bbox.height():.2f} um, {gds}")

        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.max_hier()
        for properties in view.each_layer():
            source = (properties.source_layer, properties.source_datatype)
            if source in OUTLINED:
                properties.dither_pattern = 1
            if source in HIDDEN:
                properties.visible = False
        view.zoom_fit()
        view.save_image(png, width, round(width * bbox.height() / bbox.width()))
