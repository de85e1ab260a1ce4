"""Common-centroid array of hv MOS groups"""

import dataclasses
import math

import klayout.db as db

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError, snap
from ..registry import Parameter, Primitive, register
from ..rows import spread, symmetric
from . import Drawn, Pin

DEVICES = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MOST_UNITS = 120

# Drain tracks on Metal2 across the row: width, least space, and the share of the
# finger width that two tracks span at least
TRACK = 0.3
TRACK_SPACE = 0.3
TRACK_SPREAD = 0.3

# Metal1 source bar below the row, and its gap to the diffusion; a Metal2 strap of
# the same width lies on it, joined at every source strip, so that the drop along a
# long row stays small against the gate drive
SOURCE_GAP = 0.2
SOURCE_BAR = 0.8

# Poly gate bar above the row, and the row of gate contacts in it
GATE_BAR = 0.53
GATE_CONTACT_OFFSET = 0.23

# Metal3 gate tracks of an array with several gate nets, above the gate contacts
GATE_TRACK = 0.4
GATE_TRACK_PITCH = 0.8
GATE_TRACK_OFFSET = 0.8

# Width of a pin box on a bar or track
PIN = 0.4

# n+ tie stripe of a pmos row's n-well, below the source bar along the whole row
TAP_WIDTH = 0.6
TAP_GAP = 0.2
TAP_SELECT = 0.1

PARAMETERS = (
    Parameter("kind", "choice", "nmos", choices=("nmos", "pmos"), about="sg13_hv_nmos or sg13_hv_pmos"),
    Parameter("w", "length", 10.0, grid=GRID_UM, key="w", about="total gate width of each unit"),
    Parameter("l", "length", 1.0, grid=GRID_UM, key="l", about="gate length"),
    Parameter("fingers", "int", 2, low=2, step=2, key="f",
              about="fingers of each unit, even so that neighbouring units share their sources"),
    Parameter("groups", "counts", (1, 4), key="u", about="units of each group, each group with its own drain"),
    Parameter("gates", "counts", (), key="g", about="gate net of each group, counted from 0; all on one gate when empty"),
    Parameter("rows", "int", 1, low=1, high=8, key="r", about="rows of units, 1 or an even number"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of each row"),
)

# Space between rows, and the pitch and width of the straps that join them at the sides;
# the pitch leaves each strap a column of its own for a via stack and a wire above it
ROW_GAP = 1.0
JOIN_GAP = 0.8
JOIN_PITCH = 1.6
JOIN = 0.4


@dataclasses.dataclass
class Slot:
    """One placed device of the row: its group (None for a dummy), its x, and whether it is a half unit."""

    group: object
    x: float
    half: bool = False


@dataclasses.dataclass
class Routing:
    """What one drawn row offers its caller: the drain tracks, gate bars, source bar and extent, before any label."""

    tracks: dict
    gates: dict
    source: Box
    area: Box
    well: object = None


@dataclasses.dataclass
class Strip:
    """One source or drain strip of the row: its centre, role ('s' or 'd') and its group (None for a dummy)."""

    x: float
    role: str
    group: object


def gate_nets(groups, gates):
    """The gate net of each group; all groups share gate 0 when none are given."""
    return tuple(gates) if gates else (0,) * len(groups)


def least_finger_width(count):
    """The least finger width that leaves room for the drain tracks of `count` groups across the row."""
    return max((TRACK + TRACK_SPACE) / TRACK_SPREAD, (count - 1) * (TRACK + TRACK_SPACE) + TRACK + 2 * TRACK_SPACE)


def check(kit, values):
    groups, finger = values["groups"], values["w"] / values["fingers"]
    kit.check(DEVICES[values["kind"]], w=values["w"], l=values["l"], ng=values["fingers"])
    if len(groups) < 2 or min(groups) < 1:
        raise ParameterError(f"mos_array: groups = {groups!r} must hold at least two groups of at least one unit")
    nets = gate_nets(groups, values["gates"])
    if len(nets) != len(groups) or sorted(set(nets)) != list(range(len(set(nets)))):
        raise ParameterError(f"mos_array: gates = {values['gates']!r} must give each of the {len(groups)} groups "
                             f"a gate net, counted from 0 without a gap")
    if finger < least_finger_width(len(groups)) - 1e-9:
        raise ParameterError(f"mos_array: w = {values['w']:g} um over {values['fingers']} fingers gives {finger:g} um "
                             f"per finger, which leaves no room for {len(groups)} drain tracks; "
                             f"{least_finger_width(len(groups)):g} um per finger is the least")
    if values["rows"] != 1 and values["rows"] % 2:
        raise ParameterError(f"mos_array: rows = {values['rows']} must be 1 or even, so that the rows can be "
                             "point reflections of each other")
    if sum(groups) > MOST_UNITS:
        raise ParameterError(f"mos_array: groups = {groups!r} need {sum(groups)} units in one row; {MOST_UNITS} is the most")


def plan(groups):
    """The core row, the same from both ends, and the groups drawn as two half units on their own diffusion.

    A group of an odd count keeps one unit at the centre of the row; when more than
    one group is odd, the first sits at the centre and each other odd group's
    leftover unit is split into two halves of the same finger width, one at each end.
    """
    return symmetric(groups)


def plan_rows(groups, rows):
    """(core, left halves, right halves) of each row, bottom up, for an array that is its own point reflection.

    The lower half of the rows holds half of every group's pairs of units, spread
    row after row, and each upper row is a lower row turned end for end. Slots left
    over are dummies. Every odd group's leftover unit is split into two halves at the
    two point-reflected row ends.
    """
    if rows == 1:
        row, halved = plan(groups)
        return [(row, list(halved), list(halved))]
    pairs = [count // 2 for count in groups]
    lower = rows // 2
    width = math.ceil(sum(pairs) / lower)
    counts = pairs + [width * lower - sum(pairs)]
    filled = [None if group == len(groups) else group for group in spread(counts, width * lower)]
    cores = [filled[row * width:(row + 1) * width] for row in range(lower)]
    cores += [core[::-1] for core in reversed(cores)]
    left, right = [[] for _ in range(rows)], [[] for _ in range(rows)]
    for index, group in enumerate(group for group, count in enumerate(groups) if count % 2):
        row = index % rows
        left[row].append(group)
        right[rows - 1 - row].append(group)
    return list(zip(cores, left, right))


def place(canvas, cells, geometries, core, left, right, dummies):
    """Place the dummies and the core from x = 0, and the halves outside them, their boxes abutting.

    left and right list the halves' groups from the core outwards. Returns the slots, left to right.
    """
    unit, halfcell = cells
    unit_geometry, half_geometry = geometries
    slots = [Slot(group, index * unit_geometry.pitch) for index, group in enumerate([None] * dummies + core + [None] * dummies)]
    left_edge = unit_geometry.box.left
    right_edge = slots[-1].x + unit_geometry.box.right
    width = half_geometry.box.width
    for index, group in enumerate(left):
        slots.insert(0, Slot(group, left_edge - (index + 1) * width - half_geometry.box.left, True))
    for index, group in enumerate(right):
        slots.append(Slot(group, right_edge + index * width - half_geometry.box.left, True))
    for slot in slots:
        canvas.place(halfcell if slot.half else unit, slot.x, 0.0)
    return slots


def strips_of(slots, unit_geometry, half_geometry):
    """Every source and drain strip of the row, a shared strip once."""
    found, seen = [], set()
    for slot in slots:
        geometry = half_geometry if slot.half else unit_geometry
        for index, strip in enumerate(geometry.strips):
            key = round(slot.x + strip.center[0], 4)
            if key not in seen:
                seen.add(key)
                found.append(Strip(slot.x + strip.center[0], "s" if index % 2 == 0 else "d", slot.group))
    return found


class UnitGeometry:
    """Strips and gates of one hv MOS variant, read from the kit's PCell."""

    def __init__(self, canvas, unit):
        self.box = Box.from_dbox(unit.dbbox())
        strips = [Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("Metal1")).each()]
        self.strips = sorted(strips, key=lambda box: box.left)
        gates = [Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("GatPoly")).each()]
        self.gates = sorted(gates, key=lambda box: box.left)
        activ = db.Region(unit.begin_shapes_rec(canvas.layer_index("Activ")))
        activ.merge()
        self.activ = Box.from_dbox(activ.bbox().to_dtype(canvas.layout.dbu))
        if len(self.strips) != len(self.gates) + 1:
            raise ParameterError("mos_array: the hv MOS PCell strips and gates do not alternate")
        self.pitch = snap(self.strips[-1].center[0] - self.strips[0].center[0])
        well = db.Region(unit.begin_shapes_rec(canvas.layer_index("NWell")))
        self.well = None if well.is_empty() else Box.from_dbox(well.bbox().to_dtype(canvas.layout.dbu))
        oxide = db.Region(unit.begin_shapes_rec(canvas.layer_index("ThickGateOx")))
        self.oxide = Box.from_dbox(oxide.bbox().to_dtype(canvas.layout.dbu))


def route_sources(canvas, geometries, slots, strips):
    """Sources, dummy drains and dummy gates join a Metal1 bar below the row, strapped on Metal2."""
    unit_geometry, half_geometry = geometries
    size = canvas.rule("Cnt_a")
    bottom = unit_geometry.activ.bottom
    bar_top = bottom - SOURCE_GAP
    bar_bottom = bar_top - SOURCE_BAR
    half_strip = unit_geometry.strips[0].width / 2
    bar = canvas.rect("Metal1", strips[0].x - half_strip, bar_bottom, strips[-1].x + half_strip, bar_top)
    canvas.rect("Metal2", bar.left, bar.bottom, bar.right, bar.top)
    for strip in strips:
        if strip.role == "s" or strip.group is None:
            canvas.rect("Metal1", strip.x - half_strip, bar_top, strip.x + half_strip, bottom)
        if strip.role == "s":
            canvas.via("Metal1", "Metal2", strip.x, (bar_bottom + bar_top) / 2)

    # each dummy gate runs down into the bar and is contacted there
    contact_bottom = bar_bottom + (SOURCE_BAR - size) / 2
    for slot in slots:
        if slot.group is not None:
            continue
        for gate in unit_geometry.gates:
            canvas.rect("GatPoly", slot.x + gate.left, contact_bottom - canvas.rule("Cnt_d"), slot.x + gate.right,
                        gate.bottom)
            canvas.square("Cont", slot.x + gate.center[0], contact_bottom + size / 2, size)
    return bar


def route_gates(canvas, geometries, slots, nets):
    """Active gates join poly bars above the row; returns {net: (metal, bar)} and the top of the routing.

    With one gate net, every run of neighbouring units shares a poly bar and all
    bars are contacted to one Metal1 bar. With several, each unit has its own poly
    bar, contacted and lifted to a Metal3 track of its gate net.
    """
    unit_geometry, half_geometry = geometries
    size, cap = canvas.rule("Cnt_a"), canvas.rule("M1_c1")
    poly_bottom = unit_geometry.activ.top + canvas.rule("Gat_d")
    contact_bottom = poly_bottom + GATE_CONTACT_OFFSET
    single = len(set(nets)) == 1
    runs, previous = [], None
    for slot in slots:
        if slot.group is None:
            continue
        joined = single and runs and not slot.half and not runs[-1][-1].half and runs[-1][-1] is previous
        if joined:
            runs[-1].append(slot)
        else:
            runs.append([slot])
        previous = slot

    # a poly bar and contacts over each run
    pads = []
    for run in runs:
        first, last = run[0], run[-1]
        first_gates = (half_geometry if first.half else unit_geometry).gates
        last_gates = (half_geometry if last.half else unit_geometry).gates
        left, right = first.x + first_gates[0].left, last.x + last_gates[-1].right
        canvas.rect("GatPoly", left, poly_bottom, right, poly_bottom + GATE_BAR)
        for slot in run:
            for gate in (half_geometry if slot.half else unit_geometry).gates:
                canvas.square("Cont", slot.x + gate.center[0], contact_bottom + size / 2, size)
        pads.append((run, Box(left, contact_bottom - cap, right, contact_bottom + size + cap)))

    if single:
        bar = canvas.rect("Metal1", pads[0][1].left, pads[0][1].bottom, pads[-1][1].right, pads[0][1].top)
        return {0: ("Metal1", bar)}, poly_bottom + GATE_BAR

    # lift each unit's gate to the Metal3 track of its net
    base = contact_bottom + size / 2 + GATE_TRACK_OFFSET
    track_y = {net: snap(base + net * GATE_TRACK_PITCH) for net in sorted(set(nets))}
    ends = {}
    for run, pad in pads:
        canvas.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        net = nets[run[0].group]
        x = snap(pad.center[0])
        y = track_y[net]
        canvas.via("Metal1", "Metal2", x, pad.center[1], narrow="y")
        canvas.rect("Metal2", x - TRACK / 2, pad.center[1], x + TRACK / 2, y)
        canvas.via("Metal2", "Metal3", x, y)
        low, high = ends.get(net, (x, x))
        ends[net] = (min(low, x), max(high, x))
    left = min(low for low, _ in ends.values())
    bars = {}
    for net, (low, high) in sorted(ends.items()):
        y = track_y[net]
        bars[net] = ("Metal3", canvas.rect("Metal3", left - GATE_TRACK, y - GATE_TRACK / 2, high + GATE_TRACK / 2,
                                           y + GATE_TRACK / 2))
    return bars, max(track_y.values()) + GATE_TRACK / 2


def track_places(geometry, count):
    """The y of each group's drain track, group 0 on top, spread about the middle of the fingers."""
    span = geometry.activ.height
    pitch = max(TRACK + TRACK_SPACE, TRACK_SPREAD * span / max(count - 1, 1))
    middle = geometry.activ.bottom + span / 2
    return [snap(middle + ((count - 1) / 2 - group) * pitch) for group in range(count)]


def route_drains(canvas, geometry, strips, count):
    """Each group's drains on a Metal2 track across the row; returns {group: track}."""
    track_y = track_places(geometry, count)
    drains = [strip for strip in strips if strip.role == "d" and strip.group is not None]
    left, right = min(strip.x for strip in drains), max(strip.x for strip in drains)
    tracks = {group: canvas.rect("Metal2", left - TRACK / 2, y - TRACK / 2, right + TRACK / 2, y + TRACK / 2)
              for group, y in enumerate(track_y)}
    for strip in drains:
        canvas.via("Metal1", "Metal2", strip.x, track_y[strip.group], narrow="x")
    return tracks


def tie_well(canvas, geometry, left_edge, right_edge, source_bar):
    """Tie a pmos row's n-well to the sources through an n+ stripe below the source bar; returns the well's extent.

    The stripe runs along the whole row, so no p+ diffusion lies farther from a
    tie than the finger width and the source bar, however long the row.
    """
    top = source_bar.bottom - TAP_GAP
    bottom = top - TAP_WIDTH
    canvas.rect("Activ", left_edge, bottom, right_edge, top)
    canvas.rect("nSD", left_edge - TAP_SELECT, bottom - TAP_SELECT, right_edge + TAP_SELECT, top + TAP_SELECT)
    canvas.contacts(left_edge, bottom, right_edge, top)
    canvas.rect("Metal1", left_edge, bottom, right_edge, source_bar.bottom)
    margin = canvas.rule("NW_e1")
    well = Box(left_edge - margin, bottom - margin, right_edge + margin, geometry.well.top)
    canvas.rect("NWell", well.left, well.bottom, well.right, well.top)

    # keep the stripe under the row's thick gate oxide, which may not end beside a diffusion (TGO.b)
    canvas.rect("ThickGateOx", well.left, well.bottom, well.right, geometry.oxide.bottom)
    return well


def draw_row(canvas, cells, geometries, plan_of_row, dummies, nets, kind, count):
    """Draw one row of the array into a canvas; returns its routing, unlabelled."""
    unit_geometry, half_geometry = geometries
    core, left, right = plan_of_row
    slots = place(canvas, cells, geometries, core, left, right, dummies)
    strips = strips_of(slots, unit_geometry, half_geometry)
    source_bar = route_sources(canvas, geometries, slots, strips)
    gates, gate_top = route_gates(canvas, geometries, slots, nets)
    tracks = route_drains(canvas, unit_geometry, strips, count)

    # extent from the floorplan: the devices, the bars above and below, and the taps' well
    first, last = slots[0], slots[-1]
    first_box = (half_geometry if first.half else unit_geometry).box
    last_box = (half_geometry if last.half else unit_geometry).box
    area = Box(first.x + first_box.left, min(unit_geometry.box.bottom, source_bar.bottom),
               last.x + last_box.right, max(unit_geometry.box.top, gate_top))
    well = None
    if kind == "pmos":
        half_strip = unit_geometry.strips[0].width / 2
        well = tie_well(canvas, unit_geometry, strips[0].x - half_strip, strips[-1].x + half_strip, source_bar)
        area = Box(min(area.left, well.left), well.bottom, max(area.right, well.right), area.top)
    return Routing(tracks, gates, source_bar, area, well)


def pin_boxes(routing):
    """The pin of each drain, gate and the source on the row's own bars, at the left end or the middle."""
    pins = {}
    for group, track in routing.tracks.items():
        pins[f"d{group}"] = Pin(f"d{group}", "Metal2", Box(track.left, track.bottom, track.left + PIN, track.top))
    for net, (metal, bar) in routing.gates.items():
        pins[f"g{net}"] = Pin(f"g{net}", metal, Box(bar.left, bar.bottom, bar.left + PIN, bar.top))
    middle = routing.source.center[0]
    pins["s"] = Pin("s", "Metal1", Box(middle - PIN / 2, routing.source.bottom, middle + PIN / 2, routing.source.top))
    return pins


def join_rows(canvas, routings, offsets, kind):
    """Join the rows' drains on Metal3 straps at the left, and their sources and gates at the right.

    Returns the pins on the straps and the extent of the joined array.
    """
    shifted = [(routing, y) for routing, y in zip(routings, offsets)]
    left = min(routing.area.left for routing in routings) - JOIN_GAP
    right = max(routing.area.right for routing in routings) + JOIN_GAP
    bottom, top = offsets[0] + routings[0].area.bottom, offsets[-1] + routings[-1].area.top
    pins = {}

    # each group's tracks run left to a Metal3 strap of that group
    for group in routings[0].tracks:
        x = left - group * JOIN_PITCH - JOIN / 2
        ys = []
        for routing, y0 in shifted:
            track = routing.tracks[group]
            y = y0 + track.center[1]
            canvas.rect("Metal2", x - JOIN / 2, y - TRACK / 2, track.left + TRACK, y + TRACK / 2)
            canvas.via("Metal2", "Metal3", x, y, pad=(JOIN / 2, JOIN / 2))
            ys.append(y)
        strap = canvas.rect("Metal3", x - JOIN / 2, min(ys) - JOIN / 2, x + JOIN / 2, max(ys) + JOIN / 2)
        pins[f"d{group}"] = Pin(f"d{group}", "Metal3", Box(strap.left, strap.bottom, strap.right, strap.bottom + PIN))

    # the sources on a Metal2 strap, then each gate net on a strap of its own
    straps = [("s", "Metal1", "Metal2", [(y0, routing.source) for routing, y0 in shifted])]
    for net in sorted(routings[0].gates):
        metal = routings[0].gates[net][0]
        upper = "Metal2" if metal == "Metal1" else "Metal4"
        straps.append((f"g{net}", metal, upper, [(y0, routing.gates[net][1]) for routing, y0 in shifted]))
    for index, (key, metal, upper, bars) in enumerate(straps):
        x = right + index * JOIN_PITCH + JOIN / 2
        ys = []
        for y0, bar in bars:
            y = y0 + bar.center[1]
            canvas.rect(metal, bar.right - TRACK, y0 + bar.bottom, x + JOIN / 2, y0 + bar.top)
            canvas.via(metal, upper, x, y, pad=(JOIN / 2, JOIN / 2))
            ys.append(y)
        strap = canvas.rect(upper, x - JOIN / 2, min(ys) - JOIN / 2, x + JOIN / 2, max(ys) + JOIN / 2)
        pins[key] = Pin(key, upper, Box(strap.left, strap.bottom, strap.right, strap.bottom + PIN))
    edge = right + len(straps) * JOIN_PITCH
    return pins, Box(left - len(routings[0].tracks) * JOIN_PITCH, bottom, edge, top)


def draw_array(kit, layout, name, kind, w, l, fingers, groups, gates, dummies, rows=1, names=None):
    """Draw hv MOS groups in rows that together read the same turned about their centre, so that every group
    shares it; one row reads the same from both ends.

    Each unit has `fingers` gates of total width `w`, and neighbouring units share
    their source strips. `names` renames the pins, for a primitive built on this one.
    """
    nets = gate_nets(groups, gates)
    plans = plan_rows(groups, rows)
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, DEVICES[kind], w=w, l=l, ng=fingers)
    halved = any(left or right for _, left, right in plans)
    halfcell = kit.device(layout, DEVICES[kind], w=w / 2, l=l, ng=fingers // 2) if halved else unit
    cells = (unit, halfcell)
    geometries = (UnitGeometry(canvas, unit), UnitGeometry(canvas, halfcell))

    if rows == 1:
        routing = draw_row(canvas, cells, geometries, plans[0], dummies, nets, kind, len(groups))
        pins, area = pin_boxes(routing), routing.area
    else:
        routings, offsets, y = [], [], 0.0
        for index, plan_of_row in enumerate(plans):
            row_cell = layout.create_cell(f"{name}_row{index}")
            routing = draw_row(Canvas(kit, layout, row_cell), cells, geometries, plan_of_row, dummies, nets, kind,
                               len(groups))
            offset = snap(y - routing.area.bottom)
            canvas.place(row_cell, 0.0, offset)
            routings.append(routing)
            offsets.append(offset)
            y = offset + routing.area.top + ROW_GAP
        pins, area = join_rows(canvas, routings, offsets, kind)
        fill_between_rows(canvas, routings, offsets, kind)
    for pin in pins.values():
        canvas.label(pin.name, pin.metal, *pin.box.center, box=pin.box)
    if names:
        pins = relabel(canvas, pins, names)
    return cell, area, pins


def fill_between_rows(canvas, routings, offsets, kind):
    """Cover all the rows with one thick gate oxide, and a pmos array with one n-well, so that no notch is left."""
    left = min(routing.area.left for routing in routings)
    right = max(routing.area.right for routing in routings)
    bottom, top = offsets[0] + routings[0].area.bottom, offsets[-1] + routings[-1].area.top
    canvas.rect("ThickGateOx", left, bottom, right, top)
    if kind == "pmos":
        canvas.rect("NWell", left, bottom, right, top)


def relabel(canvas, pins, names):
    """Rename pins whose labels the caller wants under other names; the labels are drawn again."""
    renamed = {}
    for key, pin in pins.items():
        renamed[names.get(key, key)] = Pin(names.get(key, key), pin.metal, pin.box)
    layer = canvas.layer_index
    for key, new in names.items():
        pin = pins[key]
        shapes = canvas.cell.shapes(layer(pin.metal, "text"))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == key:
                shape.text_string = new
    return renamed


def mos_array(kit, layout, name, kind, w, l, fingers, groups, gates, rows, dummies):
    cell, area, pins = draw_array(kit, layout, name, kind, w, l, fingers, groups, gates, dummies, rows)
    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "groups": groups, "gates": gates, "rows": rows,
                  "dummies": dummies}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(kind, w, l, fingers, groups, gates, rows, dummies):
    """Each group as one device of m units, on its drain and gate net; a pmos body is its source.

    A group drawn partly as halves holds the same total width, which LVS merges.
    Dummies are left out, because LVS drops them as shorted devices.
    """
    nets = tuple(gates) if gates else (0,) * len(groups)
    body = "sub" if kind == "nmos" else "s"
    ports = [f"d{group}" for group in range(len(groups))] + [f"g{net}" for net in sorted(set(nets))] + ["s", "sub"]
    lines = [f"XM{group} d{group} g{nets[group]} s {body} {MODELS[kind]} w={w:g}u l={l:g}u ng={fingers} m={count}"
             for group, count in enumerate(groups)]
    return tuple(ports), lines


register(Primitive("mos_array", PARAMETERS, mos_array, reference, check))
