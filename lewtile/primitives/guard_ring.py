"""Substrate guard ring"""

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError, snap
from ..registry import Parameter, Primitive, lookup, register
from . import Drawn, Pin

# Select beyond the ring's diffusion, above the least pSD enclosure (pSD_c)
SELECT_MARGIN = 0.2

# Least gap to the enclosed cell, which keeps the ring's select clear of the cell's own
GAP_MIN = 0.4

PARAMETERS = (
    Parameter("enclosed", "cell", about="the drawn primitive inside the ring"),
    Parameter("width", "length", 0.6, grid=GRID_UM, key="w", about="width of the ring's diffusion"),
    Parameter("gap", "length", 0.6, low=GAP_MIN, grid=GRID_UM, key="g", about="space from the enclosed cell's extent"),
    Parameter("pitch", "length", 0.36, grid=GRID_UM, key="p", about="pitch of the ring's contacts"),
)


def check(kit, values):
    size, space, enclosure = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    if values["width"] < size + 2 * enclosure - 1e-9:
        raise ParameterError(f"guard_ring: width = {values['width']:g} um cannot hold a contact; "
                             f"{size + 2 * enclosure:g} um is the least")
    if values["pitch"] < size + space - 1e-9:
        raise ParameterError(f"guard_ring: pitch = {values['pitch']:g} um is below the contact pitch {size + space:g} um")
    if SELECT_MARGIN < kit.rule("pSD_c"):
        raise ParameterError("guard_ring: the select margin is below the kit's pSD enclosure")


def sides_of(inner, width, gap):
    """The ring's outer box and its four sides, corners on the bottom and top sides."""
    left, bottom = snap(inner.left - gap - width), snap(inner.bottom - gap - width)
    right, top = snap(inner.right + gap + width), snap(inner.top + gap + width)
    sides = {
        "bottom": Box(left, bottom, right, bottom + width),
        "top": Box(left, top - width, right, top),
        "left": Box(left, bottom + width, left + width, top - width),
        "right": Box(right - width, bottom + width, right, top - width),
    }
    return Box(left, bottom, right, top), sides


def guard_ring(kit, layout, name, enclosed, width, gap, pitch):
    """Enclose a drawn primitive in a closed p+ ring, contacted on every side, and lift its pins."""
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    canvas.place(enclosed.cell, 0, 0)
    outer, sides = sides_of(enclosed.area, width, gap)
    area = Box(outer.left - SELECT_MARGIN, outer.bottom - SELECT_MARGIN,
               outer.right + SELECT_MARGIN, outer.top + SELECT_MARGIN)

    # diffusion, contacts and metal on each side
    space = canvas.rule("Cnt_b")
    for side, box in sides.items():
        canvas.rect("Activ", box.left, box.bottom, box.right, box.top)
        canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
        if side in ("bottom", "top"):
            canvas.contacts(box.left, box.bottom, box.right, box.top, pitch=pitch)
        else:
            canvas.contacts(box.left, box.bottom + space, box.right, box.top - space, pitch=pitch)

    # select over each side
    inner_bottom, inner_top = outer.bottom + width + SELECT_MARGIN, outer.top - width - SELECT_MARGIN
    canvas.rect("pSD", area.left, area.bottom, area.right, inner_bottom)
    canvas.rect("pSD", area.left, inner_top, area.right, area.top)
    canvas.rect("pSD", area.left, area.bottom, outer.left + width + SELECT_MARGIN, area.top)
    canvas.rect("pSD", outer.right - width - SELECT_MARGIN, area.bottom, area.right, area.top)

    # join the enclosed cell's ties to the ring side beside them
    for tie in enclosed.ties:
        if abs(tie.left - enclosed.area.left) < GRID_UM / 2:
            canvas.rect("Metal1", sides["left"].left, tie.bottom, tie.right, tie.top)
        elif abs(tie.right - enclosed.area.right) < GRID_UM / 2:
            canvas.rect("Metal1", tie.left, tie.bottom, sides["right"].right, tie.top)
        else:
            raise ParameterError(f"guard_ring: a tie of {enclosed.cell.name} lies on neither side edge")

    # lift the enclosed pins and label the ring
    pins = {}
    for pin in enclosed.pins.values():
        if pin.name == "sub":
            continue
        canvas.label(pin.name, pin.metal, *pin.box.center, box=pin.box)
        pins[pin.name] = pin
    ring_pin = sides["left"]
    canvas.label("sub", "Metal1", *ring_pin.center, box=ring_pin)
    pins["sub"] = Pin("sub", "Metal1", ring_pin)

    parameters = {"enclosed": enclosed, "width": width, "gap": gap, "pitch": pitch}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(enclosed, width, gap, pitch):
    """A ring adds no device, so its netlist is that of the enclosed primitive."""
    return lookup(enclosed.primitive).reference(**enclosed.parameters)


register(Primitive("guard_ring", PARAMETERS, guard_ring, reference, check))
