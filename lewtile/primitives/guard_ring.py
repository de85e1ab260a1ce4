"""Substrate guard ring"""

from ..draw import Box, Canvas
from ..kit import ParameterError, snap, to_um
from . import Drawn, Pin

SELECT_MARGIN = 0.2


def guard_ring(kit, layout, enclosed, width=0.6, gap=0.6, pitch=0.36, name=None):
    """Enclose a drawn primitive in a closed p+ ring, contacted on every side, and lift its pins."""
    width, gap, pitch = (to_um(value, label) for value, label in ((width, "width"), (gap, "gap"), (pitch, "pitch")))
    size, space, enclosure = Canvas(kit, layout, enclosed.cell).rules.contact()
    if width < size + 2 * enclosure:
        raise ParameterError(f"guard_ring: width = {width:g} um cannot hold a contact; {size + 2 * enclosure:g} um is the least")
    if pitch < size + space:
        raise ParameterError(f"guard_ring: pitch = {pitch:g} um is below the contact pitch {size + space:g} um")
    if gap < 0.4:
        raise ParameterError(f"guard_ring: gap = {gap:g} um leaves the select layers too close; 0.4 um is the least")

    name = name or f"{enclosed.cell.name}_ring"
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    canvas.place(enclosed.cell, 0, 0)

    # ring floorplan around the enclosed box
    inner = enclosed.area
    left, bottom = snap(inner.left - gap - width), snap(inner.bottom - gap - width)
    right, top = snap(inner.right + gap + width), snap(inner.top + gap + width)
    sides = {
        "bottom": Box(left, bottom, right, bottom + width),
        "top": Box(left, top - width, right, top),
        "left": Box(left, bottom + width, left + width, top - width),
        "right": Box(right - width, bottom + width, right, top - width),
    }
    area = Box(left - SELECT_MARGIN, bottom - SELECT_MARGIN, right + SELECT_MARGIN, top + SELECT_MARGIN)

    # diffusion, select, contacts and metal on each side
    for side, box in sides.items():
        canvas.rect("Activ", box.left, box.bottom, box.right, box.top)
        canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
        if side in ("bottom", "top"):
            canvas.contacts(box.left, box.bottom, box.right, box.top, pitch=pitch)
        else:
            canvas.contacts(box.left, box.bottom + space, box.right, box.top - space, pitch=pitch)
    canvas.rect("pSD", area.left, area.bottom, area.right, bottom + width + SELECT_MARGIN)
    canvas.rect("pSD", area.left, top - width - SELECT_MARGIN, area.right, area.top)
    canvas.rect("pSD", area.left, area.bottom, left + width + SELECT_MARGIN, area.top)
    canvas.rect("pSD", right - width - SELECT_MARGIN, area.bottom, area.right, area.top)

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

    parameters = dict(enclosed.parameters, ring_width=width, ring_gap=gap, ring_pitch=pitch)
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)
