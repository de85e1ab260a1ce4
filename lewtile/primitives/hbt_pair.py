"""Common-centroid npn13G2 pair"""

import klayout.db as db

from ..draw import Box, Canvas
from ..kit import ParameterError, snap
from . import Drawn, Pin

PATTERNS = ("1d", "2d")
UNITS = (2, 4, 8)
WIRE = 0.4
SPACE = 0.3


def sequence(units, pattern):
    """Rows of unit sides, 'A' or 'B', for one pair; dummies are added by the caller."""
    if units not in UNITS:
        raise ParameterError(f"hbt_pair: units = {units!r} per side must be one of {UNITS}")
    if pattern == "1d":
        return [list("ABBA" * (units // 2))]
    if pattern == "2d":
        row = list("AB" * (units // 2))
        return [row, [("B" if side == "A" else "A") for side in row]]
    raise ParameterError(f"hbt_pair: pattern = {pattern!r} must be one of {PATTERNS}")


class UnitGeometry:
    """Extents of one npn13G2 variant, read from the kit's PCell."""

    def __init__(self, canvas, unit):
        layout = canvas.layout
        self.box = Box.from_dbox(unit.dbbox())
        activ = db.Region(unit.begin_shapes_rec(canvas.layer_index("Activ")))
        activ.merge()
        ring = max(activ.each(), key=lambda polygon: polygon.bbox().area())
        if ring.holes() != 1:
            raise ParameterError("hbt_pair: the npn13G2 PCell has no closed substrate ring")
        self.ring = Box.from_dbox(ring.bbox().to_dtype(layout.dbu))
        self.hole = Box.from_dbox(db.Polygon(list(ring.each_point_hole(0))).bbox().to_dtype(layout.dbu))
        self.thickness = self.ring.right - self.hole.right
        pins = {"Metal1": [], "Metal2": []}
        for metal in pins:
            for shape in unit.shapes(canvas.layer_index(metal, "pin")).each():
                pins[metal].append(Box.from_dbox(shape.dbbox()))
        if len(pins["Metal1"]) != 2 or len(pins["Metal2"]) != 1:
            raise ParameterError("hbt_pair: the npn13G2 PCell pins are not the expected C, B and E")
        self.collector, self.base = sorted(pins["Metal1"], key=lambda box: -box.bottom)
        self.emitter = pins["Metal2"][0]
        windows = unit.shapes(canvas.layer_index("EmWind")).each()
        self.fingers = sorted(Box.from_dbox(shape.dbbox()).center[0] for shape in windows)
        if not self.fingers:
            raise ParameterError("hbt_pair: the npn13G2 PCell has no emitter window")


def _flip(box, mirror_x, dx, dy):
    if mirror_x:
        box = Box(box.left, -box.top, box.right, -box.bottom)
    return box.moved(dx, dy)


def hbt_pair(kit, layout, nx=2, units=4, dummies=1, pattern="1d", name=None):
    """Draw an npn13G2 pair with `units` devices of `nx` emitters per side, in common centroid."""
    rows = sequence(units, pattern)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"hbt_pair: dummies = {dummies!r} per end must be a whole number of at least 1")
    kit.check("npn13G2", Nx=nx)
    if nx % 2:
        raise ParameterError(f"hbt_pair: Nx = {nx} per unit must be even, so that a halved emitter stays a legal device")
    name = name or f"hbt_pair_{pattern}_u{units}_nx{nx}_d{dummies}"
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "npn13G2", Nx=nx)
    geometry = UnitGeometry(canvas, unit)

    # floorplan
    pitch_x = snap(geometry.ring.width - geometry.thickness)
    row_pitch = snap(2 * geometry.ring.top - (geometry.ring.top - geometry.hole.top))
    columns = len(rows[0]) + 2 * dummies
    area = Box(geometry.box.left, geometry.box.bottom,
               geometry.box.right + (columns - 1) * pitch_x,
               geometry.box.top if len(rows) == 1 else row_pitch - geometry.box.bottom)

    # place units and dummies
    placed = []
    for row_index, row in enumerate(rows):
        mirror = row_index == 1
        y = row_pitch if mirror else 0.0
        for column in range(columns):
            side = row[column - dummies] if dummies <= column < columns - dummies else "D"
            x = column * pitch_x
            canvas.place(unit, x, y, mirror_x=mirror)
            placed.append({
                "side": side, "row": row_index, "column": column, "x": x, "y": y, "mirror": mirror,
                "collector": _flip(geometry.collector, mirror, x, y),
                "base": _flip(geometry.base, mirror, x, y),
                "emitter": _flip(geometry.emitter, mirror, x, y),
                "ring": _flip(geometry.ring, mirror, x, y),
                "hole": _flip(geometry.hole, mirror, x, y),
            })

    # contact every upright ring segment for the substrate
    rings = []
    for row_index in range(len(rows)):
        in_row = [device for device in placed if device["row"] == row_index]
        hole = in_row[0]["hole"]
        edges = [device["ring"].left for device in in_row] + [in_row[-1]["ring"].right - geometry.thickness]
        for left in edges:
            right = left + geometry.thickness
            middle = (left + right) / 2
            canvas.contacts(middle - 0.08, hole.bottom, middle + 0.08, hole.top)
            rings.append(canvas.rect("Metal1", middle - 0.15, hole.bottom, middle + 0.15, hole.top))

    # tie dummies to the substrate on their outer side
    for device in placed:
        if device["side"] != "D":
            continue
        outer_left = device["column"] < dummies
        ring = device["ring"]
        tie = ring.left + geometry.thickness / 2 if outer_left else ring.right - geometry.thickness / 2
        for strip in (device["collector"], device["base"]):
            end = strip.left if outer_left else strip.right
            canvas.rect("Metal1", tie, strip.bottom, end, strip.top)
        finger = device["x"] + (geometry.fingers[0] if outer_left else geometry.fingers[-1])
        middle = device["emitter"].center[1]
        canvas.rect("Metal1", tie, middle - 0.2, finger, middle + 0.2)

    # route each row
    pins = {}
    tracks = []
    for row_index in range(len(rows)):
        active = [device for device in placed if device["row"] == row_index and device["side"] != "D"]
        mirror = active[0]["mirror"]
        away = -1 if mirror else 1
        first, last = active[0], active[-1]

        # emitter bar on Metal2
        top_e, bottom_e = first["emitter"].top, first["emitter"].bottom
        emitter_bar = canvas.rect("Metal2", first["emitter"].left, bottom_e, last["emitter"].right, top_e)

        # Feed the emitter bar halfway between the units of each A-B neighbour pair, so that
        # the tail current reaches an A and a B unit through equal lengths of bar.
        feeds = []
        for index in range(0, len(active), 2):
            left_unit, right_unit = active[index], active[index + 1]
            if {left_unit["side"], right_unit["side"]} != {"A", "B"}:
                raise ParameterError("hbt_pair: the pattern does not pair each A unit with a B neighbour")
            feeds.append((left_unit["emitter"].center[0] + right_unit["emitter"].center[0]) / 2)
        for x in feeds:
            canvas.via_stack("Metal2", "Metal4", x, emitter_bar.center[1])
        strap = canvas.rect("Metal4", feeds[0] - 0.2, bottom_e, feeds[-1] + 0.2, top_e)

        # collector and base tracks on Metal3, inside the units' own rings
        collector = first["collector"]
        base = first["base"]
        near_c = (collector.top if not mirror else collector.bottom) + away * (0.2 + WIRE / 2)
        near_b = (base.bottom if not mirror else base.top) - away * (0.2 + WIRE / 2)
        track_y = {
            "c1": near_c, "c2": near_c + away * (WIRE + SPACE),
            "b1": near_b, "b2": near_b - away * (WIRE + SPACE),
        }
        limit = active[0]["hole"]
        for y in track_y.values():
            if not limit.bottom <= y - WIRE / 2 and y + WIRE / 2 <= limit.top:
                raise ParameterError("hbt_pair: the tracks do not fit inside the unit's ring")
        left = placed[0]["x"] + geometry.hole.left
        right = placed[-1]["x"] + geometry.hole.right
        bars = {}
        for net, y in track_y.items():
            bars[net] = canvas.rect("Metal3", left, y - WIRE / 2, right, y + WIRE / 2)
        tracks.append((track_y, bars, strap))

        # drop each unit onto its tracks
        for device in active:
            suffix = "1" if device["side"] == "A" else "2"
            for terminal, strip in (("c", device["collector"]), ("b", device["base"])):
                x = strip.center[0]
                y = strip.center[1]
                target = track_y[terminal + suffix]
                canvas.via("Metal1", "Metal2", x, y, pad=(0.15, 0.105))
                canvas.rect("Metal2", x - 0.15, min(y, target), x + 0.15, max(y, target))
                canvas.via("Metal2", "Metal3", x, target)

    # join the two rows at both ends on Metal4
    if len(rows) == 2:
        row0 = [device for device in placed if device["row"] == 0 and device["side"] != "D"]
        inner_right = row0[-1]["emitter"].right + SPACE + 0.2
        inner_left = row0[0]["emitter"].left - SPACE - 0.2
        order = ["e", "c1", "c2", "b1", "b2"]
        for index, net in enumerate(order):
            for x in (inner_right + index * (WIRE + SPACE), inner_left - index * (WIRE + SPACE)):
                ends = []
                for track_y, bars, strap in tracks:
                    if net == "e":
                        y = strap.center[1]
                        canvas.rect("Metal4", min(x, strap.left), strap.bottom, max(x, strap.right), strap.top)
                    else:
                        y = track_y[net]
                        canvas.via("Metal3", "Metal4", x, y)
                    ends.append(y)
                canvas.rect("Metal4", x - WIRE / 2, min(ends), x + WIRE / 2, max(ends))

    # label the pins on the first row
    track_y, bars, strap = tracks[0]
    for net in ("c1", "c2", "b1", "b2"):
        bar = bars[net]
        box = Box(bar.left, bar.bottom, bar.left + WIRE, bar.top)
        canvas.label(net, "Metal3", *box.center, box=box)
        pins[net] = Pin(net, "Metal3", box)
    middle = strap.center[0]
    box = Box(middle - WIRE / 2, strap.bottom, middle + WIRE / 2, strap.top)
    canvas.label("e", "Metal4", *box.center, box=box)
    pins["e"] = Pin("e", "Metal4", box)
    box = rings[0]
    canvas.label("sub", "Metal1", *box.center, box=box)
    pins["sub"] = Pin("sub", "Metal1", box)

    parameters = {"nx": nx, "units": units, "dummies": dummies, "pattern": pattern}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)
