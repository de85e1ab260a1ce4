"""Placement and routing helpers"""

import klayout.db as db

from .kit import snap

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# Half size of a via pad, which holds the cut and its end caps (V1_c1, Vn_c1)
VIA_PAD = 0.15

# Side of a metal pad between stacked vias, above the least metal area (Mn_d)
STACK_PAD = 0.4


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
        self.rule = kit.rule

    def layer_index(self, name, purpose="drawing"):
        layer, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def rect(self, name, left, bottom, right, top, purpose="drawing"):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.layer_index(name, purpose)).insert(box)
        return Box.from_dbox(box)

    def square(self, name, x, y, size):
        """A cut of exactly `size` centred on (x, y): the corner is snapped, never the two edges apart."""
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        return self.rect(name, left, bottom, left + size, bottom + size)

    def place(self, child, x, y, mirror_x=False):
        transform = db.DTrans(db.DTrans.M0 if mirror_x else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def label(self, text, metal, x, y, box=None):
        """Label a pin on metal: the text on the metal's text layer and the pin shape under it."""
        self.cell.shapes(self.layer_index(metal, "text")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if box is not None:
            self.rect(metal, box.left, box.bottom, box.right, box.top, purpose="pin")

    def cut(self, name):
        """Size and space of a via cut, by the kit's rules."""
        prefix = "V1" if name == "Via1" else "Vn"
        return self.rule(f"{prefix}_a"), self.rule(f"{prefix}_b")

    def enclosure(self, cut):
        """Least enclosure of a cut by the metals below and above it."""
        lower = self.rule("V1_c" if cut == "Via1" else "Vn_c")
        return max(lower, self.rule("Mn_c"))

    def via(self, lower, upper, x, y, columns=1, rows=1, pad=None, narrow=None):
        """A via array from one metal to the next, with equal pads on both metals.

        The pads reach VIA_PAD from the centre, which meets the end-cap rules on
        every side. Along a narrow axis ("x" or "y") they keep only the least
        enclosure, to land on a narrow strip. A pad alone is below the least metal
        area, so it must land on a wire.
        """
        cut = VIAS[(lower, upper)]
        size, space = self.cut(cut)
        enclosure = self.enclosure(cut)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, bottom = snap(x - width / 2), snap(y - height / 2)
        for column in range(columns):
            for row in range(rows):
                cut_left = left + column * (size + space)
                cut_bottom = bottom + row * (size + space)
                self.rect(cut, cut_left, cut_bottom, cut_left + size, cut_bottom + size)
        if pad is None:
            least = size / 2 + enclosure
            pad = (least if narrow == "x" else VIA_PAD, least if narrow == "y" else VIA_PAD)
        half_x = max(pad[0], width / 2 + enclosure)
        half_y = max(pad[1], height / 2 + enclosure)
        for metal in (lower, upper):
            self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        return Box(x - half_x, y - half_y, x + half_x, y + half_y)

    def via_stack(self, lower, upper, x, y):
        """Stacked single vias; the metals between get pads above the least metal area."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for index in range(start, stop):
            self.via(METALS[index], METALS[index + 1], x, y)
        for index in range(start + 1, stop):
            self.rect(METALS[index], x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)

    def contact_rules(self):
        """Size and space of a contact, and its enclosure by Activ."""
        return self.rule("Cnt_a"), self.rule("Cnt_b"), self.rule("Cnt_c")

    def contacts(self, left, bottom, right, top, pitch=None):
        """A row or column of contacts along the longer side of a box on Activ, with Metal1 over them."""
        size, space, enclosure = self.contact_rules()
        pitch = pitch or size + space
        horizontal = (right - left) >= (top - bottom)
        length = (right - left) if horizontal else (top - bottom)
        count = max(1, int((length - 2 * enclosure - size) // pitch) + 1)
        span = (count - 1) * pitch + size
        start = snap((left if horizontal else bottom) + (length - span) / 2)
        middle = (bottom + top) / 2 if horizontal else (left + right) / 2
        for index in range(count):
            along = start + index * pitch + size / 2
            if horizontal:
                self.square("Cont", along, middle, size)
            else:
                self.square("Cont", middle, along, size)
        return count
