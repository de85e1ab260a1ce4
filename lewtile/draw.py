"""Placement and routing helpers"""

import klayout.db as db

from .kit import snap

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom = min(left, right), min(bottom, top)
        self.right, self.top = max(left, right), max(bottom, top)

    @classmethod
    def from_dbox(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


class Canvas:
    """Draws snapped shapes into one cell with the kit's layer numbers."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.rules = _Rules(kit)

    def layer_index(self, name, purpose="drawing"):
        layer, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def rect(self, name, left, bottom, right, top, purpose="drawing"):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.layer_index(name, purpose)).insert(box)
        return Box.from_dbox(box)

    def place(self, child, x, y, mirror_x=False):
        transform = db.DTrans(db.DTrans.M0 if mirror_x else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def label(self, text, metal, x, y, box=None):
        """Label a pin on metal: the text on the metal's text layer and the pin shape under it."""
        self.cell.shapes(self.layer_index(metal, "text")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if box is not None:
            self.rect(metal, box.left, box.bottom, box.right, box.top, purpose="pin")

    def via(self, lower, upper, x, y, columns=1, rows=1, pad=(0.15, 0.15)):
        """A via array from one metal to the next, with pads of the given half size around the array.

        The default pad of 0.3 um square meets the end-cap rules on every side,
        but is below the minimum metal area on its own, so it must land on a wire.
        """
        cut = VIAS[(lower, upper)]
        size, space = self.rules.via(cut)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, bottom = snap(x - width / 2), snap(y - height / 2)
        for column in range(columns):
            for row in range(rows):
                cut_left = left + column * (size + space)
                cut_bottom = bottom + row * (size + space)
                self.rect(cut, cut_left, cut_bottom, cut_left + size, cut_bottom + size)
        half_x = max(pad[0], width / 2 + 0.005)
        half_y = max(pad[1], height / 2 + 0.005)
        for metal in (lower, upper):
            self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        return Box(x - half_x, y - half_y, x + half_x, y + half_y)

    def via_stack(self, lower, upper, x, y):
        """Stacked single vias; the metals between get pads of the minimum area."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for index in range(start, stop):
            self.via(METALS[index], METALS[index + 1], x, y)
        half = self.rules.min_pad / 2
        for index in range(start + 1, stop):
            self.rect(METALS[index], x - half, y - half, x + half, y + half)

    def contacts(self, left, bottom, right, top, pitch=None):
        """A row or column of contacts along the longer side of a box on Activ, with Metal1 over them."""
        size, space, enclosure = self.rules.contact()
        pitch = pitch or size + space
        horizontal = (right - left) >= (top - bottom)
        length = (right - left) if horizontal else (top - bottom)
        count = max(1, int((length - 2 * enclosure - size) // pitch) + 1)
        span = (count - 1) * pitch + size
        start = snap((left if horizontal else bottom) + (length - span) / 2)
        middle = (bottom + top) / 2 if horizontal else (left + right) / 2
        for index in range(count):
            low = start + index * pitch
            if horizontal:
                self.rect("Cont", low, middle - size / 2, low + size, middle + size / 2)
            else:
                self.rect("Cont", middle - size / 2, low, middle + size / 2, low + size)
        return count


class _Rules:
    """Cut sizes, spacings and enclosures from the kit's technology file."""

    def __init__(self, kit):
        tech = kit.tech
        self.tech = tech
        self.min_pad = 0.4

    def via(self, cut):
        tech = self.tech
        if cut == "Via1":
            return float(tech["V1_a"]), float(tech["V1_b"])
        return float(tech["Vn_a"]), float(tech["Vn_b"])

    def contact(self):
        tech = self.tech
        return float(tech["Cnt_a"]), float(tech["Cnt_b"]), float(tech["Cnt_c"])
