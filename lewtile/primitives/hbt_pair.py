"""Common-centroid npn13G2 pair"""

import dataclasses

import klayout.db as db

from ..draw import STACK_PAD, Box, Canvas
from ..kit import ParameterError, snap
from ..registry import Parameter, Primitive, register
from . import Drawn, Pin

# Collector and base tracks on Metal3, and the wire of the row joins on Metal4
WIRE = 0.4
SPACE = 0.3

# Space between the near and the far track of one terminal in a one-row pair
APART = 1.5


# Clearance of a track from the unit's collector or base strip beneath it
TRACK_CLEARANCE = 0.2

# Half width of the Metal1 strap over each contacted ring segment, and of a dummy's tie
RING_STRAP = 0.15
DUMMY_TIE = 0.2

# Cuts of a collector's or base's drop to its track, at most, which keep the drop's
# resistance under a tenth of a single cut's (R26)
MOST_DROP_CUTS = 8

PARAMETERS = (
    Parameter("pattern", "choice", "1d", choices=("1d", "2d"), about="ABBA in one row, or AB/BA in two"),
    Parameter("units", "choice", 4, choices=(2, 4, 8), key="u", about="npn13G2 units per side"),
    Parameter("nx_a", "int", 2, key="nxa", device=("npn13G2", "Nx"), about="emitters of each unit of side A"),
    Parameter("nx_b", "int", 2, key="nxb", device=("npn13G2", "Nx"), about="emitters of each unit of side B"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of a row"),
)


@dataclasses.dataclass
class Unit:
    """One placed npn13G2: its side ('A', 'B' or 'D' for a dummy), place and terminal strips."""

    side: str
    row: int
    column: int
    x: float
    y: float
    mirror: bool
    collector: Box
    base: Box
    emitter: Box
    ring: Box
    hole: Box
    fingers: tuple


@dataclasses.dataclass
class Row:
    """The routed tracks of one row: the y of each net's track, its Metal3 bar, and the emitter strap."""

    track_y: dict
    bars: dict
    strap: Box


def sequence(units, pattern):
    """Rows of unit sides, 'A' or 'B', for one pair; dummies are added by the caller."""
    if pattern == "1d":
        return [list("ABBA" * (units // 2))]
    row = list("AB" * (units // 2))
    return [row, [("B" if side == "A" else "A") for side in row]]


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

    def placed(self, side, row, column, x, y, mirror):
        def flip(box):
            if mirror:
                box = Box(box.left, -box.top, box.right, -box.bottom)
            return box.moved(x, y)

        return Unit(side, row, column, x, y, mirror, flip(self.collector), flip(self.base), flip(self.emitter),
                    flip(self.ring), flip(self.hole), tuple(x + finger for finger in self.fingers))


def check(kit, values):
    if values["pattern"] == "2d" and values["nx_a"] != values["nx_b"]:
        raise ParameterError("hbt_pair: a 2d pair needs one Nx on both sides, so that its two rows keep one column pitch; "
                             f"nx_a = {values['nx_a']} and nx_b = {values['nx_b']} differ")


def place(canvas, cells, geometries, rows, dummies):
    """Place the units and dummies, neighbours sharing one upright segment of their substrate rings.

    The second row is mirrored about its own axis; a dummy is drawn as a side A unit.
    Returns the placed units and the extent of the array.
    """
    first = geometries["A"]
    row_pitch = snap(2 * first.ring.top - (first.ring.top - first.hole.top))
    placed = []
    for row_index, row in enumerate(rows):
        mirror = row_index == 1
        y = row_pitch if mirror else 0.0
        sides = ["D"] * dummies + row + ["D"] * dummies
        x = 0.0
        for column, side in enumerate(sides):
            geometry = geometries[side]
            if column:
                previous = geometries[sides[column - 1]]
                x = snap(x + previous.ring.right - previous.thickness - geometry.ring.left)
            canvas.place(cells[side], x, y, mirror_x=mirror)
            placed.append(geometry.placed(side, row_index, column, x, y, mirror))
    last = max(placed, key=lambda unit: unit.x)
    right = last.x + geometries[last.side].box.right
    top = first.box.top if len(rows) == 1 else row_pitch - first.box.bottom
    return placed, Box(first.box.left, first.box.bottom, right, top)


def contact_rings(canvas, placed, row_count):
    """Contact every upright segment of the units' substrate rings; returns their Metal1 straps."""
    size = canvas.rule("Cnt_a")
    straps = []
    for row_index in range(row_count):
        in_row = [unit for unit in placed if unit.row == row_index]
        hole = in_row[0].hole
        thickness = in_row[0].hole.left - in_row[0].ring.left
        edges = [unit.ring.left for unit in in_row] + [in_row[-1].ring.right - thickness]
        for left in edges:
            middle = left + thickness / 2
            canvas.contacts(middle - size / 2, hole.bottom, middle + size / 2, hole.top)
            straps.append(canvas.rect("Metal1", middle - RING_STRAP, hole.bottom, middle + RING_STRAP, hole.top))
    return straps


def tie_dummies(canvas, placed, dummies):
    """Tie each dummy's collector, base and emitter to the substrate ring on its outer side."""
    for unit in placed:
        if unit.side != "D":
            continue
        outer_left = unit.column < dummies
        thickness = unit.hole.left - unit.ring.left
        tie = unit.ring.left + thickness / 2 if outer_left else unit.ring.right - thickness / 2
        for strip in (unit.collector, unit.base):
            end = strip.left if outer_left else strip.right
            canvas.rect("Metal1", tie, strip.bottom, end, strip.top)
        finger = unit.fingers[0] if outer_left else unit.fingers[-1]
        middle = unit.emitter.center[1]
        canvas.rect("Metal1", tie, middle - DUMMY_TIE, finger, middle + DUMMY_TIE)


def feed_emitters(canvas, active):
    """A Metal2 emitter bar along the row, fed through a Metal4 strap between each A-B neighbour pair.

    The feed sits halfway between the two units of the pair, so that the tail
    current reaches an A and a B unit through equal lengths of bar.
    """
    first, last = active[0], active[-1]
    top, bottom = first.emitter.top, first.emitter.bottom
    bar = canvas.rect("Metal2", first.emitter.left, bottom, last.emitter.right, top)
    feeds = []
    for index in range(0, len(active), 2):
        left_unit, right_unit = active[index], active[index + 1]
        if {left_unit.side, right_unit.side} != {"A", "B"}:
            raise ParameterError("hbt_pair: the pattern does not pair each A unit with a B neighbour")
        feeds.append((left_unit.emitter.center[0] + right_unit.emitter.center[0]) / 2)
    for x in feeds:
        canvas.via_stack("Metal2", "Metal4", x, bar.center[1])
    return canvas.rect("Metal4", feeds[0] - STACK_PAD / 2, bottom, feeds[-1] + STACK_PAD / 2, top)


def route_row(canvas, placed, row_index, two_rows):
    """Collector and base tracks of one row on Metal3, inside the units' own rings, with each unit dropped on them.

    The second row of a 2-D pair gives side B the tracks nearer its strips, so
    that each side's nets run once near and once far from the strips they pass.
    """
    active = [unit for unit in placed if unit.row == row_index and unit.side != "D"]
    strap = feed_emitters(canvas, active)
    first = active[0]
    away = -1 if first.mirror else 1
    collector = (min if first.mirror else max)(unit.collector.bottom if first.mirror else unit.collector.top
                                               for unit in active)
    base = (max if first.mirror else min)(unit.base.top if first.mirror else unit.base.bottom for unit in active)
    near_c = collector + away * (TRACK_CLEARANCE + WIRE / 2)
    near_b = base - away * (TRACK_CLEARANCE + WIRE / 2)
    near, far = ("1", "2") if row_index == 0 else ("2", "1")
    # one row keeps its two sides' tracks apart, out over the units' rings, because
    # their coupling counts twice for a differential signal; two rows keep them inside
    gap = WIRE + (SPACE if two_rows else APART)
    track_y = {"c" + near: near_c, "c" + far: near_c + away * gap,
               "b" + near: near_b, "b" + far: near_b - away * gap}
    for net, y in track_y.items():
        inside = first.hole.bottom <= y - WIRE / 2 and y + WIRE / 2 <= first.hole.top
        if not inside and (two_rows or net[1] == near):
            raise ParameterError("hbt_pair: the tracks do not fit inside the unit's ring")
    row = [unit for unit in placed if unit.row == row_index]
    left, right = row[0].hole.left, row[-1].hole.right
    bars = {net: canvas.rect("Metal3", left, y - WIRE / 2, right, y + WIRE / 2) for net, y in track_y.items()}

    # drop each unit onto its tracks through a row of cuts as long as its strip allows
    for unit in active:
        suffix = "1" if unit.side == "A" else "2"
        for terminal, strip in (("c", unit.collector), ("b", unit.base)):
            x, y = strip.center
            target = track_y[terminal + suffix]
            columns = drop_cuts(canvas, strip.width)
            for lower, upper, at in (("Metal1", "Metal2", y), ("Metal2", "Metal3", target)):
                pad = canvas.via(lower, upper, x, at, columns=columns, pad=drop_pad(canvas, columns))
            canvas.rect("Metal2", pad.left, min(y, target), pad.right, max(y, target))
    return Row(track_y, bars, strap)


def drop_pad(canvas, columns):
    """Half sizes of the pads of a one-row drop: the end caps along the row, the least enclosure across it."""
    size, space = canvas.cut("Via1")
    span = columns * size + (columns - 1) * space
    return span / 2 + canvas.rule("V1_c1"), size / 2 + canvas.enclosure("Via1")


def drop_cuts(canvas, length):
    """Cuts in one row along a strip of this length, with the end caps, at most MOST_DROP_CUTS."""
    size, space = canvas.cut("Via1")
    cap = canvas.rule("V1_c1")
    fits = int((length - 2 * cap + space) // (size + space))
    return max(1, min(MOST_DROP_CUTS, fits))


def join_rows(canvas, placed, routed):
    """Join the two rows of a 2-D pair at both ends on Metal4, the sides' joins in mirrored order at the two ends."""
    row0 = [unit for unit in placed if unit.row == 0 and unit.side != "D"]
    pitch = WIRE + SPACE
    ends = ((row0[-1].emitter.right + SPACE + WIRE / 2, pitch, ["e", "c1", "c2", "b1", "b2"]),
            (row0[0].emitter.left - SPACE - WIRE / 2, -pitch, ["e", "c2", "c1", "b2", "b1"]))
    for start, step, order in ends:
        for index, net in enumerate(order):
            x = start + index * step
            reach = []
            for row in routed:
                if net == "e":
                    strap = row.strap
                    canvas.rect("Metal4", min(x, strap.left), strap.bottom, max(x, strap.right), strap.top)
                    reach.append(strap.center[1])
                else:
                    canvas.via("Metal3", "Metal4", x, row.track_y[net])
                    reach.append(row.track_y[net])
            canvas.rect("Metal4", x - WIRE / 2, min(reach), x + WIRE / 2, max(reach))


def label_pins(canvas, first_row, ring_strap):
    """Pins on the first row: collectors and bases on Metal3, the emitter on Metal4, sub on a ring strap."""
    pins = {}
    for net in ("c1", "c2", "b1", "b2"):
        bar = first_row.bars[net]
        box = Box(bar.left, bar.bottom, bar.left + WIRE, bar.top)
        canvas.label(net, "Metal3", *box.center, box=box)
        pins[net] = Pin(net, "Metal3", box)
    strap = first_row.strap
    middle = strap.center[0]
    box = Box(middle - WIRE / 2, strap.bottom, middle + WIRE / 2, strap.top)
    canvas.label("e", "Metal4", *box.center, box=box)
    pins["e"] = Pin("e", "Metal4", box)
    canvas.label("sub", "Metal1", *ring_strap.center, box=ring_strap)
    pins["sub"] = Pin("sub", "Metal1", ring_strap)
    return pins


def hbt_pair(kit, layout, name, pattern, units, nx_a, nx_b, dummies):
    """Draw an npn13G2 pair with `units` devices per side, of nx_a and nx_b emitters, in common centroid."""
    rows = sequence(units, pattern)
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    cells = {side: kit.device(layout, "npn13G2", Nx=nx) for side, nx in (("A", nx_a), ("B", nx_b), ("D", nx_a))}
    geometries = {side: UnitGeometry(canvas, unit) for side, unit in cells.items()}

    placed, area = place(canvas, cells, geometries, rows, dummies)
    straps = contact_rings(canvas, placed, len(rows))
    tie_dummies(canvas, placed, dummies)
    routed = [route_row(canvas, placed, row_index, len(rows) == 2) for row_index in range(len(rows))]
    if len(rows) == 2:
        join_rows(canvas, placed, routed)
    else:
        # the far tracks of one row reach out past the units
        bars = list(routed[0].bars.values())
        area = Box(area.left, min(area.bottom, min(bar.bottom for bar in bars)), area.right,
                   max(area.top, max(bar.top for bar in bars)))
    pins = label_pins(canvas, routed[0], straps[0])

    parameters = {"pattern": pattern, "units": units, "nx_a": nx_a, "nx_b": nx_b, "dummies": dummies}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(pattern, units, nx_a, nx_b, dummies):
    """`units` npn13G2 on each side, of nx_a and nx_b emitters; dummies are left out, because LVS drops them as shorted."""
    lines = []
    for side, collector, base, nx in (("A", "c1", "b1", nx_a), ("B", "c2", "b2", nx_b)):
        for index in range(1, units + 1):
            lines.append(f"XQ{side}{index} {collector} {base} e sub npn13G2 Nx={nx}")
    return ("c1", "c2", "b1", "b2", "e", "sub"), lines


register(Primitive("hbt_pair", PARAMETERS, hbt_pair, reference, check))
