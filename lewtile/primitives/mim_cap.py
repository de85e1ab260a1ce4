"""One cap_cmim with both plates brought out on Metal5"""

from ..draw import Box, Canvas
from ..kit import GRID_UM, snap
from ..registry import Parameter, Primitive, register
from . import Drawn, Pin

# Half size of the Metal5 pad under the top plate's TopVia1 landing
LANDING_PAD = 0.4

# Length of the Metal5 tab that brings the bottom plate out at the left, and its half height
BOTTOM_TAB = 1.0
TAB = 0.5

PARAMETERS = (
    Parameter("w", "length", 7.0, grid=GRID_UM, key="w", device=("cmim", "w"), about="width of the MIM"),
    Parameter("l", "length", 7.0, grid=GRID_UM, key="l", device=("cmim", "l"), about="length of the MIM"),
)


def plates(kit, unit):
    """The PCell's Metal5 bottom plate and TopMetal1 top plate."""
    found = {}
    for name in ("Metal5", "TopMetal1"):
        layer = unit.layout().layer(*kit.layer(name))
        shapes = [Box.from_dbox(shape.dbbox()) for shape in unit.shapes(layer).each()]
        if len(shapes) != 1:
            raise ValueError(f"mim_cap: the cmim PCell does not have one {name} plate")
        found[name] = shapes[0]
    return found["Metal5"], found["TopMetal1"]


def mim_cap(kit, layout, name, w, l):
    """Draw one MIM; the bottom plate leaves at the left on Metal5 (pin bot) and the top plate
    through a TopMetal1 tab and a TopVia1 to a Metal5 landing at the right (pin top)."""
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "cmim", w=w, l=l)
    canvas.place(unit, 0.0, 0.0)
    bottom, top = plates(kit, unit)
    middle = snap((bottom.bottom + bottom.top) / 2)

    # the bottom plate's tab
    tab = canvas.rect("Metal5", bottom.left - BOTTOM_TAB, middle - TAB, bottom.left, middle + TAB)
    pins = {"bot": Pin("bot", "Metal5", tab)}
    canvas.label("bot", "Metal5", *tab.center, box=tab)

    # the top plate's tab reaches a landing one Metal5 space beyond the bottom plate
    landing_x = snap(bottom.right + canvas.rule("Mn_e") + LANDING_PAD)
    half = kit.rule("TM1_a") / 2
    canvas.rect("TopMetal1", top.right - half, middle - half, landing_x + half, middle + half)
    cut = canvas.rule("TV1_a") / 2
    canvas.rect("TopVia1", landing_x - cut, middle - cut, landing_x + cut, middle + cut)
    landing = canvas.rect("Metal5", landing_x - LANDING_PAD, middle - LANDING_PAD, landing_x + LANDING_PAD,
                          middle + LANDING_PAD)
    pins["top"] = Pin("top", "Metal5", landing)
    canvas.label("top", "Metal5", *landing.center, box=landing)

    area = Box(tab.left, bottom.bottom, landing_x + half, bottom.top)
    return Drawn(cell=cell, area=area, pins=pins, parameters={"w": w, "l": l})


def reference(w, l):
    """One cap_cmim, top plate first."""
    return ("top", "bot"), [f"XC0 top bot cap_cmim w={w:g}u l={l:g}u"]


register(Primitive("mim_cap", PARAMETERS, mim_cap, reference))
