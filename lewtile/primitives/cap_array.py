"""Binary-weighted cap_cmim array in common centroid"""

import math

from ..draw import Box, Canvas
from ..kit import ParameterError, snap
from . import Drawn, Pin

PLATE = 0.6          # Metal5 bottom plate beyond the MIM
LANDING = 1.64       # TopMetal1 width and space
MARGIN = 0.1         # keeps a tab clear of its top plate's edges, so that no notch forms
BUS_PITCH = 1.0
BUS = 0.4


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
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 7:
        raise ParameterError(f"cap_array: bits = {bits!r} must be a whole number from 2 to 7")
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


def cap_array(kit, layout, bits=5, unit_ff=100.0, name=None):
    """Draw 2**bits - 1 MIM units in binary groups that share one centroid, inside a ring of dummies.

    Every bottom plate joins the pin bot. Each top plate leaves its unit through a
    TopMetal1 tab into the channel to its right, drops to a Metal3 track of its bit,
    and the tracks of a bit meet on a Metal4 bus at the left, pinned top<bit>.
    """
    from ..sizing import read_kit

    side = unit_side(unit_ff, read_kit())
    kit.check("cmim", w=side, l=side)
    places, rows, columns = assignment(bits)
    name = name or f"cap_array_b{bits}_u{unit_ff:g}"
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "cmim", w=side, l=side)

    # The PCell insets its TopMetal1 plate by an amount that depends on the size, so
    # the pitches keep TopMetal1 plates, tabs and landings 1.64 um apart from it.
    plate = [Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("TopMetal1")).each()]
    if len(plate) != 1:
        raise ParameterError("cap_array: the cmim PCell does not have one TopMetal1 plate")
    inset = plate[0].left
    channel = snap(2 * (LANDING + MARGIN + LANDING / 2 - PLATE - inset) + 0.01)
    pitch_x = snap(side + 2 * PLATE + channel)
    pitch_y = snap(max(side + 2 * PLATE, side - 2 * inset + LANDING + MARGIN))
    lowest = inset + LANDING / 2 + MARGIN
    step = (side - 2 * lowest) / max(bits - 1, 1)
    if step < 0.8:
        raise ParameterError(f"cap_array: unit_ff = {unit_ff:g} is too small for {bits} bit tracks in a row")

    # place the core and the dummy ring around it
    full_rows, full_columns = rows + 2, columns + 2
    units = {}
    for row in range(full_rows):
        for column in range(full_columns):
            core = (row - 1, column - 1)
            bit = places.get(core) if 0 < row < full_rows - 1 and 0 < column < full_columns - 1 else None
            x, y = column * pitch_x, row * pitch_y
            canvas.place(unit, x, y)
            units[(row, column)] = (x, y, bit)

    # join each column's bottom plates, which the pitch may part
    height = (full_rows - 1) * pitch_y + side
    for column in range(full_columns):
        x = column * pitch_x
        canvas.rect("Metal5", x - PLATE, -PLATE, x + side + PLATE, height + PLATE)

    # tab each top plate into the channel on its right
    tracks = {}
    for (row, column), (x, y, bit) in units.items():
        landing_x = snap(x + side + PLATE + channel / 2)
        if bit is None:
            landing_y = snap(y + side / 2)
        else:
            landing_y = snap(y + lowest + bit * step)
        canvas.rect("TopMetal1", x + side / 2, landing_y - LANDING / 2, landing_x + LANDING / 2, landing_y + LANDING / 2)
        canvas.rect("TopVia1", landing_x - 0.21, landing_y - 0.21, landing_x + 0.21, landing_y + 0.21)
        if bit is None:
            # a dummy's top plate lands on its own bottom plate
            canvas.rect("Metal5", x + side, landing_y - 0.4, landing_x + 0.4, landing_y + 0.4)
            continue
        canvas.rect("Metal5", landing_x - 0.4, landing_y - 0.4, landing_x + 0.4, landing_y + 0.4)
        canvas.via("Metal4", "Metal5", landing_x, landing_y, pad=(0.2, 0.2))
        canvas.via("Metal3", "Metal4", landing_x, landing_y, pad=(0.2, 0.2))
        tracks.setdefault((row, bit), []).append(landing_x)

    # bit tracks on Metal3 under each row, buses on Metal4 at the left
    left = -PLATE
    bus_x = {bit: left - (bits - bit) * BUS_PITCH for bit in range(bits)}
    bus_ends = {}
    for (row, bit), xs in tracks.items():
        y = snap(row * pitch_y + lowest + bit * step)
        canvas.rect("Metal3", bus_x[bit] - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        canvas.via("Metal3", "Metal4", bus_x[bit], y, pad=(0.2, 0.2))
        low, high = bus_ends.get(bit, (y, y))
        bus_ends[bit] = (min(low, y), max(high, y))
    pins = {}
    for bit, (low, high) in sorted(bus_ends.items()):
        bus = canvas.rect("Metal4", bus_x[bit] - BUS / 2, low - 0.3, bus_x[bit] + BUS / 2, high + 0.3)
        pin = Box(bus.left, bus.bottom, bus.right, bus.bottom + 0.4)
        canvas.label(f"top{bit}", "Metal4", *pin.center, box=pin)
        pins[f"top{bit}"] = Pin(f"top{bit}", "Metal4", pin)

    # join the columns' bottom plates below and above the array
    right = (full_columns - 1) * pitch_x + side + PLATE + channel / 2 + LANDING / 2
    for y_low, y_high in ((-PLATE - 1.0, -PLATE), ((full_rows - 1) * pitch_y + side + PLATE,
                                                   (full_rows - 1) * pitch_y + side + PLATE + 1.0)):
        bar = canvas.rect("Metal5", left, y_low, right, y_high)
    pin = Box(bar.left, bar.bottom, bar.left + 1.0, bar.top)
    canvas.label("bot", "Metal5", *pin.center, box=pin)
    pins["bot"] = Pin("bot", "Metal5", pin)

    # extent from the floorplan: the buses on the left, the bars below and above
    area = Box(bus_x[0] - BUS / 2, -PLATE - 1.0, right, (full_rows - 1) * pitch_y + side + PLATE + 1.0)
    counts = {bit: sum(1 for value in places.values() if value == bit) for bit in range(bits)}
    parameters = {"bits": bits, "unit_ff": unit_ff, "side": side, "rows": rows, "columns": columns, "counts": counts,
                  "pitch_x": pitch_x, "pitch_y": pitch_y}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)
