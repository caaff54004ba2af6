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

    def mos(self, kind, x, y, w, l, ng, d, g, s, rails, pins, track):
        """One nmosHV/pmosHV with its gates and strips wired. NMOS face the channel above them and
        PMOS the channel below, so the gate heads are drawn on that side; a source or drain on a
        rail net drops straight onto that rail, and every other net gets a pin in `pins` for its
        spine. Returns the Activ box."""
        box, square = self.box, self.square
        finger = w / ng
        pitch = l + 0.38
        width = ng * pitch + 0.30
        self.place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        side = 1 if kind == "n" else -1
        edge = y + finger if side > 0 else y
        far = y if side > 0 else y + finger

        # gate heads, one contact each, joined by a Metal1 bar
        for index in range(ng):
            gx = x + index * pitch + 0.34
            box("GatPoly", gx, edge, gx + l, edge + side * 0.53)
            square("Cont", gx + l / 2, edge + side * 0.38, 0.16)
        bar = edge + side * 0.39
        box("Metal1", x, bar - 0.17, x + width, bar + 0.17)

        # source and drain strips
        rows = {"s": snap(y + finger * (0.3 if side > 0 else 0.7)), "d": snap(y + finger * (0.65 if side > 0 else 0.35))}
        for terminal, net in (("s", s), ("d", d)):
            strips = [x + index * pitch + 0.15 for index in range(ng + 1) if index % 2 == (terminal == "d")]
            if net in rails:
                for sx in strips:
                    box("Metal1", sx - 0.15, far + side * 0.3, sx + 0.15, rails[net])
                continue
            for sx in strips:
                square("Metal1", sx, rows[terminal], 0.29)
                square("Via1", sx, rows[terminal], VIA)
            box("Metal2", x, rows[terminal] - track / 2, x + width, rows[terminal] + track / 2)

        # spines toward the channel
        for net, fraction, row, metal in ((g, 0.2, bar, "Metal1"), (s, 0.5, rows["s"], "Metal2"), (d, 0.8, rows["d"], "Metal2")):
            if net not in rails:
                pins.append((net, snap(x + fraction * width), row, metal))
        return db.DBox(x, y, x + width, y + finger)

    def channel(self, pins, track_y, spine, track, clear, reach=None, drawn=()):
        """Route every pin up or down its own spine (Metal3, or Metal4 for a Metal4 pin) to its net's
        Metal2 track at track_y, and run each track across its pins. Spines on one metal must keep
        `clear` apart wherever their spans overlap; two of one net that nearly meet leave a notch,
        so they count too, as do the spines already `drawn`, (metal, net, x, y0, y1). Stops the
        script on a clash. Returns each net's (left, right) reach."""
        reach = dict(reach or {})
        spines = list(drawn)
        for net, px, py, metal in pins:
            ty = track_y[net]
            layer = "Metal4" if metal == "Metal4" else "Metal3"
            self.stack(px, py, metal, layer)
            self.stack(px, ty, "Metal2", layer)
            self.box(layer, px - spine / 2, min(py, ty) - PAD / 2, px + spine / 2, max(py, ty) + PAD / 2)
            spines.append((layer, net, px, min(py, ty), max(py, ty)))
            if layer == "Metal4":
                spines.append(("Metal3", net, px, ty, ty))
            low, high = reach.get(net, (px, px))
            reach[net] = (min(low, px), max(high, px))
        for net, (low, high) in reach.items():
            self.box("Metal2", low - PAD / 2, track_y[net] - track / 2, high + PAD / 2, track_y[net] + track / 2)

        clash = [(a, b) for index, a in enumerate(spines) for b in spines[index + 1:]
                 if a[0] == b[0] and (a[1] != b[1] or abs(a[2] - b[2]) > 0.001) and abs(a[2] - b[2]) < clear
                 and a[3] - PAD < b[4] and b[3] - PAD < a[4]]
        for a, b in clash:
            print("clash", a, b)
        if clash:
            sys.exit(1)
        return reach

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
