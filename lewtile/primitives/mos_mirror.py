"""Interdigitated MOS current mirror"""

import dataclasses
import math

import klayout.db as db

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError, snap
from ..registry import Parameter, Primitive, register
from . import Drawn, Pin

DEVICES = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MOST_UNITS = 80

# Drain tracks on Metal2 at these fractions of the finger width, and their width and space
TRACK = 0.3
TRACK_SPACE = 0.3
TRACK_PLACES = {"A": 0.65, "B": 0.35}

# Metal1 source bar below the row, and its gap to the diffusion
SOURCE_GAP = 0.2
SOURCE_BAR = 0.4

# Poly gate bar above the row, and the row of gate contacts in it
GATE_BAR = 0.53
GATE_CONTACT_OFFSET = 0.23

# Width of a pin box on a bar
PIN = 0.4

# n+ tie stripe of a pmos mirror's n-well, below the source bar along the whole row
TAP_WIDTH = 0.6
TAP_GAP = 0.2
TAP_SELECT = 0.1

PARAMETERS = (
    Parameter("kind", "choice", "nmos", choices=("nmos", "pmos"), about="sg13_hv_nmos or sg13_hv_pmos"),
    Parameter("w", "length", 10.0, grid=GRID_UM, key="w", about="total gate width of each unit"),
    Parameter("l", "length", 1.0, grid=GRID_UM, key="l", about="gate length"),
    Parameter("fingers", "int", 2, low=2, step=2, key="f",
              about="fingers of each unit, even so that neighbouring units share their sources"),
    Parameter("ratio", "ratio", "1:4", key="r", about="input units to output units, p:q or a whole number q"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of the row"),
)


@dataclasses.dataclass
class Strip:
    """One source or drain strip of the row: its centre, role ('s' or 'd') and the unit's group."""

    x: float
    role: str
    side: str


def least_finger_width():
    """The least finger width that leaves room for the two drain tracks over the row."""
    return (TRACK + TRACK_SPACE) / (TRACK_PLACES["A"] - TRACK_PLACES["B"])


def check(kit, values):
    finger = values["w"] / values["fingers"]
    kit.check(DEVICES[values["kind"]], w=values["w"], l=values["l"], ng=values["fingers"])
    if finger < least_finger_width() - 1e-9:
        raise ParameterError(f"mos_mirror: w = {values['w']:g} um over {values['fingers']} fingers gives "
                             f"{finger:g} um per finger, which leaves no room for two drain tracks; "
                             f"{least_finger_width():g} um per finger is the least")
    p, q = values["ratio"]
    if unit_counts(p, q)[0] + unit_counts(p, q)[1] > MOST_UNITS:
        raise ParameterError(f"mos_mirror: ratio = {p}:{q} needs {sum(unit_counts(p, q))} units in one row; "
                             f"{MOST_UNITS} is the most")


def unit_counts(p, q):
    """Drawn units of each group: a row is its own mirror image only when at most one group is odd."""
    return (2 * p, 2 * q) if p % 2 and q % 2 else (p, q)


def sequence(ratio):
    """Row of unit groups, 'A' for the input and 'B' for the output, symmetric about its centre."""
    p, q = unit_counts(*ratio)
    middle = ["A"] if p % 2 else ["B"] if q % 2 else []

    # spread the fewer group evenly over one half, then mirror the half
    half_a, half_b = p // 2, q // 2
    fewer, more = ("A", "B") if half_a <= half_b else ("B", "A")
    count_fewer, total = min(half_a, half_b), half_a + half_b
    half = [more] * total
    for index in range(count_fewer):
        half[math.floor((index + 0.5) * total / count_fewer)] = fewer
    return half + middle + half[::-1]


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
            raise ParameterError("mos_mirror: the hv MOS PCell strips and gates do not alternate")
        self.pitch = snap(self.strips[-1].center[0] - self.strips[0].center[0])
        well = db.Region(unit.begin_shapes_rec(canvas.layer_index("NWell")))
        self.well = None if well.is_empty() else Box.from_dbox(well.bbox().to_dtype(canvas.layout.dbu))
        oxide = db.Region(unit.begin_shapes_rec(canvas.layer_index("ThickGateOx")))
        self.oxide = Box.from_dbox(oxide.bbox().to_dtype(canvas.layout.dbu))


def place(canvas, unit, geometry, sides):
    """Place one unit per side letter; returns the x of each unit and the row's shared strips."""
    xs = []
    for index in range(len(sides)):
        xs.append(index * geometry.pitch)
        canvas.place(unit, xs[-1], 0.0)
    strips, seen = [], set()
    for x, side in zip(xs, sides):
        for index, strip in enumerate(geometry.strips):
            key = round(x + strip.center[0], 4)
            if key not in seen:
                seen.add(key)
                strips.append(Strip(x + strip.center[0], "s" if index % 2 == 0 else "d", side))
    return xs, strips


def route_sources(canvas, geometry, xs, sides, strips):
    """Sources, dummy drains and dummy gates join a Metal1 bar below the row."""
    size = canvas.rule("Cnt_a")
    bottom = geometry.activ.bottom
    bar_top = bottom - SOURCE_GAP
    bar_bottom = bar_top - SOURCE_BAR
    left_edge = xs[0] + geometry.strips[0].left
    right_edge = xs[-1] + geometry.strips[-1].right
    bar = canvas.rect("Metal1", left_edge, bar_bottom, right_edge, bar_top)
    half_strip = geometry.strips[0].width / 2
    for strip in strips:
        if strip.role == "s" or strip.side == "D":
            canvas.rect("Metal1", strip.x - half_strip, bar_top, strip.x + half_strip, bottom)

    # each dummy gate runs down into the bar and is contacted there
    contact_bottom = bar_bottom + (SOURCE_BAR - size) / 2
    for x, side in zip(xs, sides):
        if side != "D":
            continue
        for gate in geometry.gates:
            middle = x + gate.center[0]
            canvas.rect("GatPoly", x + gate.left, contact_bottom - canvas.rule("Cnt_d"), x + gate.right, gate.bottom)
            canvas.square("Cont", middle, contact_bottom + size / 2, size)
    return bar


def route_gates(canvas, geometry, active):
    """Active gates join a poly bar above the row, contacted to a Metal1 gate bar."""
    size = canvas.rule("Cnt_a")
    left = active[0] + geometry.gates[0].left
    right = active[-1] + geometry.gates[-1].right
    poly_bottom = geometry.activ.top + canvas.rule("Gat_d")
    canvas.rect("GatPoly", left, poly_bottom, right, poly_bottom + GATE_BAR)
    contact_bottom = poly_bottom + GATE_CONTACT_OFFSET
    for x in active:
        for gate in geometry.gates:
            canvas.square("Cont", x + gate.center[0], contact_bottom + size / 2, size)
    cap = canvas.rule("M1_c1")
    bar = canvas.rect("Metal1", left, contact_bottom - cap, right, contact_bottom + size + cap)
    return bar, poly_bottom + GATE_BAR


def route_drains(canvas, geometry, strips):
    """Drains on Metal2 tracks over the row, the input above the output."""
    bottom, span = geometry.activ.bottom, geometry.activ.height
    track_y = {side: snap(bottom + place * span) for side, place in TRACK_PLACES.items()}
    drains = [strip.x for strip in strips if strip.role == "d" and strip.side != "D"]
    tracks = {side: canvas.rect("Metal2", min(drains) - TRACK / 2, y - TRACK / 2, max(drains) + TRACK / 2, y + TRACK / 2)
              for side, y in track_y.items()}
    for strip in strips:
        if strip.role == "d" and strip.side != "D":
            canvas.via("Metal1", "Metal2", strip.x, track_y[strip.side], narrow="x")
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


def label_pins(canvas, tracks, gate_bar, source_bar):
    pins = {}
    for net, side in (("din", "A"), ("dout", "B")):
        track = tracks[side]
        box = Box(track.left, track.bottom, track.left + PIN, track.top)
        canvas.label(net, "Metal2", *box.center, box=box)
        pins[net] = Pin(net, "Metal2", box)
    box = Box(gate_bar.left, gate_bar.bottom, gate_bar.left + PIN, gate_bar.top)
    canvas.label("g", "Metal1", *box.center, box=box)
    pins["g"] = Pin("g", "Metal1", box)
    middle = source_bar.center[0]
    box = Box(middle - PIN / 2, source_bar.bottom, middle + PIN / 2, source_bar.top)
    canvas.label("s", "Metal1", *box.center, box=box)
    pins["s"] = Pin("s", "Metal1", box)
    return pins


def mos_mirror(kit, layout, name, kind, w, l, fingers, ratio, dummies):
    """Draw a current mirror of hv MOS units in one row, interdigitated and symmetric about its centre.

    Each unit has `fingers` gates of total width `w`, and neighbouring units
    share their source strips.
    """
    row = sequence(ratio)
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, DEVICES[kind], w=w, l=l, ng=fingers)
    geometry = UnitGeometry(canvas, unit)

    sides = ["D"] * dummies + row + ["D"] * dummies
    xs, strips = place(canvas, unit, geometry, sides)
    source_bar = route_sources(canvas, geometry, xs, sides, strips)
    gate_bar, gate_top = route_gates(canvas, geometry, [x for x, side in zip(xs, sides) if side != "D"])
    tracks = route_drains(canvas, geometry, strips)
    area = Box(xs[0] + geometry.box.left, min(geometry.box.bottom, source_bar.bottom),
               xs[-1] + geometry.box.right, max(geometry.box.top, gate_top))
    if kind == "pmos":
        well = tie_well(canvas, geometry, xs[0] + geometry.strips[0].left, xs[-1] + geometry.strips[-1].right,
                        source_bar)
        area = Box(min(area.left, well.left), well.bottom, max(area.right, well.right), area.top)
    pins = label_pins(canvas, tracks, gate_bar, source_bar)
    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "ratio": ratio, "dummies": dummies}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(kind, w, l, fingers, ratio, dummies):
    """The input and output groups, each as one device with m units; a pmos body is its source.

    Two odd counts are drawn with every unit doubled. Dummies are left out,
    because LVS drops them as shorted devices.
    """
    inputs, outputs = ratio
    if inputs % 2 and outputs % 2:
        inputs, outputs = 2 * inputs, 2 * outputs
    body = "sub" if kind == "nmos" else "s"
    size = f"w={w:g}u l={l:g}u ng={fingers}"
    lines = [f"XMIN din g s {body} {MODELS[kind]} {size} m={inputs}",
             f"XMOUT dout g s {body} {MODELS[kind]} {size} m={outputs}"]
    return ("din", "dout", "g", "s", "sub"), lines


register(Primitive("mos_mirror", PARAMETERS, mos_mirror, reference, check))
