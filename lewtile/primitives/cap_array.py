"""Binary-weighted cap_cmim array in common centroid"""

import dataclasses
import math

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError, snap
from ..registry import Parameter, Primitive, register
from . import Drawn, Pin

# Keeps a tab clear of its top plate's edges, so that no notch forms
MARGIN = 0.1

# Metal4 bit buses at the left, their pitch and width
BUS_PITCH = 1.0
BUS = 0.4

# Half size of the Metal5 pad under a TopVia1 landing, and of the pads of its stacked vias
LANDING_PAD = 0.4
STACK_PAD = 0.2

# Half width of a Metal3 bit track
TRACK = 0.15

# Metal5 bars that join the columns' bottom plates below and above the array, and the bus ends
BAR = 1.0
BUS_END = 0.3

# The least spacing of bit landings along a unit, which keeps their TopMetal1 tabs apart
LANDING_STEP = 0.8

PARAMETERS = (
    Parameter("bits", "int", 5, low=2, high=7, key="b", about="binary bits, 2**bits - 1 units"),
    Parameter("unit_ff", "number", 100.0, low=1e-3, key="u", about="unit capacitance at the typical corner, in fF"),
)


@dataclasses.dataclass
class Floorplan:
    """Sizes of one array: the unit side, pitches, channel, and where a unit's bit landings start and step."""

    side: float
    plate: float
    landing: float
    channel: float
    pitch_x: float
    pitch_y: float
    lowest: float
    step: float
    rows: int
    columns: int


def unit_side(unit_ff, kit_constants):
    """Side in um of a square MIM unit of unit_ff at the typical corner, on the 5 nm grid."""
    if isinstance(unit_ff, bool) or not isinstance(unit_ff, (int, float)) or not math.isfinite(unit_ff) or unit_ff <= 0:
        raise ParameterError(f"cap_array: unit_ff = {unit_ff!r} must be a positive number")
    area = kit_constants.cmim_area["typ"]
    perimeter = kit_constants.cmim_perimeter
    target = unit_ff * 1e-15
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * target)) / (2 * area)
    return snap(side)


def grid(bits):
    """Rows and columns, both odd, of the smallest near-square core that holds 2**bits - 1 units."""
    needed = 2 ** bits - 1
    best = None
    for rows in range(1, 64, 2):
        for columns in range(rows, 64, 2):
            if rows * columns >= needed:
                key = (rows + columns, rows * columns)
                if best is None or key < best[0]:
                    best = (key, rows, columns)
                break
    return best[1], best[2]


def assignment(bits):
    """{(row, column): bit or None} of the core. The centre holds bit 0, and every other bit
    holds whole pairs of places that mirror each other through the centre, so every bit's
    centroid is the centre. Pairs are handed out from the centre outwards."""
    rows, columns = grid(bits)
    centre = ((rows - 1) // 2, (columns - 1) // 2)
    places = {(row, column): None for row in range(rows) for column in range(columns)}
    places[centre] = 0
    pairs = []
    for (row, column) in sorted(places):
        mirror = (2 * centre[0] - row, 2 * centre[1] - column)
        if (row, column) < mirror:
            pairs.append(((row, column), mirror))
    pairs.sort(key=lambda pair: (math.hypot(pair[0][0] - centre[0], pair[0][1] - centre[1]), pair[0]))
    needed = {bit: 2 ** (bit - 1) for bit in range(1, bits)}
    given = {bit: 0 for bit in needed}
    for pair in pairs:
        open_bits = [bit for bit in needed if given[bit] < needed[bit]]
        if not open_bits:
            break
        bit = max(open_bits, key=lambda bit: ((needed[bit] - given[bit]) / needed[bit], bit))
        given[bit] += 1
        for place in pair:
            places[place] = bit
    return places, rows, columns


def side_of(kit, unit_ff):
    from .. import models

    side = unit_side(unit_ff, models.read())
    kit.check("cmim", w=side, l=side)
    return side


def plate_inset(kit, unit):
    """How far the PCell insets its TopMetal1 plate from the MIM, which depends on the size."""
    layer = unit.layout().layer(*kit.layer("TopMetal1"))
    plates = [Box.from_dbox(shape.dbbox()) for shape in unit.shapes(layer).each()]
    if len(plates) != 1:
        raise ParameterError("cap_array: the cmim PCell does not have one TopMetal1 plate")
    return plates[0].left


def landings(kit, side, bits, inset):
    """The lowest bit landing on a unit and the step between landings; the step must keep the tabs apart."""
    lowest = inset + kit.rule("TM1_a") / 2 + MARGIN
    step = (side - 2 * lowest) / max(bits - 1, 1)
    if step < LANDING_STEP:
        raise ParameterError(f"cap_array: unit_ff is too small for {bits} bit tracks on a unit of {side:g} um")
    return lowest, step


def check(kit, values):
    """The unit must be a legal cmim whose side holds a landing for every bit; its PCell is drawn aside to see."""
    from ..kit import new_layout

    side = side_of(kit, values["unit_ff"])
    scratch = new_layout(kit)
    landings(kit, side, values["bits"], plate_inset(kit, kit.device(scratch, "cmim", w=side, l=side)))


def least_units(kit, bits, resolution=0.1):
    """The least unit capacitance that an array of `bits` accepts, and the least from which every larger one is.

    Both lie on a grid of `resolution` fF. The PCell's plate inset changes with
    the size, so a few sizes between the two are refused. The scan for refused
    sizes runs from the least value to twice it.
    """
    def accepted(step):
        try:
            check(kit, {"bits": bits, "unit_ff": step * resolution})
        except ParameterError:
            return False
        return True

    low, high = 0, 1
    while not accepted(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if accepted(middle) else (middle, high)
    least = high
    settled = least
    for step in range(least, 2 * least + 1):
        if not accepted(step):
            settled = step + 1
    return round(least * resolution, 6), round(settled * resolution, 6)


def floorplan(kit, unit, side, bits):
    """Pitches and bit landings from the unit's PCell.

    The PCell insets its TopMetal1 plate by an amount that depends on the size, so
    the pitches keep TopMetal1 plates, tabs and landings a TopMetal1 space apart.
    """
    inset = plate_inset(kit, unit)
    plate, landing, space = kit.rule("Mim_c"), kit.rule("TM1_a"), kit.rule("TM1_b")
    channel = snap(2 * (space + MARGIN + landing / 2 - plate - inset) + 2 * GRID_UM)
    pitch_x = snap(side + 2 * plate + channel)
    pitch_y = snap(max(side + 2 * plate, side - 2 * inset + space + MARGIN))
    lowest, step = landings(kit, side, bits, inset)
    rows, columns = grid(bits)
    return Floorplan(side, plate, landing, channel, pitch_x, pitch_y, lowest, step, rows, columns)


def place(canvas, unit, plan, places):
    """Place the core and the dummy ring around it; returns {(row, column): (x, y, bit or None)}."""
    units = {}
    full_rows, full_columns = plan.rows + 2, plan.columns + 2
    for row in range(full_rows):
        for column in range(full_columns):
            inside = 0 < row < full_rows - 1 and 0 < column < full_columns - 1
            bit = places.get((row - 1, column - 1)) if inside else None
            x, y = column * plan.pitch_x, row * plan.pitch_y
            canvas.place(unit, x, y)
            units[(row, column)] = (x, y, bit)

    # join each column's bottom plates, which the pitch may part
    height = (full_rows - 1) * plan.pitch_y + plan.side
    for column in range(full_columns):
        x = column * plan.pitch_x
        canvas.rect("Metal5", x - plan.plate, -plan.plate, x + plan.side + plan.plate, height + plan.plate)
    return units


def tab_top_plates(canvas, plan, units):
    """Tab each top plate into the channel on its right; returns the landings of each (row, bit)."""
    tracks = {}
    cut = canvas.rule("TV1_a") / 2
    for (row, column), (x, y, bit) in units.items():
        landing_x = snap(x + plan.side + plan.plate + plan.channel / 2)
        landing_y = snap(y + plan.side / 2) if bit is None else snap(y + plan.lowest + bit * plan.step)
        canvas.rect("TopMetal1", x + plan.side / 2, landing_y - plan.landing / 2,
                    landing_x + plan.landing / 2, landing_y + plan.landing / 2)
        canvas.rect("TopVia1", landing_x - cut, landing_y - cut, landing_x + cut, landing_y + cut)
        if bit is None:
            # a dummy's top plate lands on its own bottom plate
            canvas.rect("Metal5", x + plan.side, landing_y - LANDING_PAD, landing_x + LANDING_PAD, landing_y + LANDING_PAD)
            continue
        canvas.rect("Metal5", landing_x - LANDING_PAD, landing_y - LANDING_PAD,
                    landing_x + LANDING_PAD, landing_y + LANDING_PAD)
        canvas.via("Metal4", "Metal5", landing_x, landing_y, pad=(STACK_PAD, STACK_PAD))
        canvas.via("Metal3", "Metal4", landing_x, landing_y, pad=(STACK_PAD, STACK_PAD))
        tracks.setdefault((row, bit), []).append(landing_x)
    return tracks


def route_bits(canvas, plan, tracks, bits):
    """Bit tracks on Metal3 under each row, and a Metal4 bus for each bit at the left, pinned top<bit>."""
    bus_x = {bit: -plan.plate - (bits - bit) * BUS_PITCH for bit in range(bits)}
    bus_ends = {}
    for (row, bit), xs in tracks.items():
        y = snap(row * plan.pitch_y + plan.lowest + bit * plan.step)
        canvas.rect("Metal3", bus_x[bit] - TRACK, y - TRACK, max(xs) + TRACK, y + TRACK)
        canvas.via("Metal3", "Metal4", bus_x[bit], y, pad=(STACK_PAD, STACK_PAD))
        low, high = bus_ends.get(bit, (y, y))
        bus_ends[bit] = (min(low, y), max(high, y))
    pins = {}
    for bit, (low, high) in sorted(bus_ends.items()):
        bus = canvas.rect("Metal4", bus_x[bit] - BUS / 2, low - BUS_END, bus_x[bit] + BUS / 2, high + BUS_END)
        pin = Box(bus.left, bus.bottom, bus.right, bus.bottom + BUS)
        canvas.label(f"top{bit}", "Metal4", *pin.center, box=pin)
        pins[f"top{bit}"] = Pin(f"top{bit}", "Metal4", pin)
    return pins, bus_x[0] - BUS / 2


def join_bottom_plates(canvas, plan):
    """Metal5 bars below and above the array join the columns' bottom plates; the upper one is pinned bot."""
    left = -plan.plate
    right = (plan.columns + 1) * plan.pitch_x + plan.side + plan.plate + plan.channel / 2 + plan.landing / 2
    top = (plan.rows + 1) * plan.pitch_y + plan.side + plan.plate
    canvas.rect("Metal5", left, -plan.plate - BAR, right, -plan.plate)
    bar = canvas.rect("Metal5", left, top, right, top + BAR)
    pin = Box(bar.left, bar.bottom, bar.left + BAR, bar.top)
    canvas.label("bot", "Metal5", *pin.center, box=pin)
    return Pin("bot", "Metal5", pin), Box(left, -plan.plate - BAR, right, top + BAR)


def cap_array(kit, layout, name, bits, unit_ff):
    """Draw 2**bits - 1 MIM units in binary groups that share one centroid, inside a ring of dummies.

    Every bottom plate joins the pin bot. Each top plate leaves its unit through a
    TopMetal1 tab into the channel to its right, drops to a Metal3 track of its bit,
    and the tracks of a bit meet on a Metal4 bus at the left, pinned top<bit>.
    """
    side = side_of(kit, unit_ff)
    places, _, _ = assignment(bits)
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "cmim", w=side, l=side)

    plan = floorplan(kit, unit, side, bits)
    units = place(canvas, unit, plan, places)
    tracks = tab_top_plates(canvas, plan, units)
    pins, bus_left = route_bits(canvas, plan, tracks, bits)
    pins["bot"], extent = join_bottom_plates(canvas, plan)

    # extent from the floorplan: the buses on the left, the bars below and above
    area = Box(bus_left, extent.bottom, extent.right, extent.top)
    return Drawn(cell=cell, area=area, pins=pins, parameters={"bits": bits, "unit_ff": unit_ff})


def reference(bits, unit_ff):
    """Bit k is one cap_cmim of 2**k units, top plate first; dummies are left out, because LVS drops them.

    The unit side is computed again here from the model's coefficients, apart from
    the drawing's own arithmetic.
    """
    from .. import models

    constants = models.read()
    area, perimeter = constants.cmim_area["typ"], constants.cmim_perimeter
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * unit_ff * 1e-15)) / (2 * area)
    side = round(round(side / GRID_UM) * GRID_UM, 6)
    ports = tuple(f"top{bit}" for bit in range(bits)) + ("bot",)
    return ports, [f"XC{bit} top{bit} bot cap_cmim w={side:g}u l={side:g}u m={2 ** bit}" for bit in range(bits)]


register(Primitive("cap_array", PARAMETERS, cap_array, reference, check))
