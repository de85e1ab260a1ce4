"""Interdigitated MOS current mirror"""

import math
import re

import klayout.db as db

from ..draw import Box, Canvas
from ..kit import ParameterError, snap, to_um
from . import Drawn, Pin

DEVICES = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MOST_UNITS = 80
TRACK = 0.3


def parse_ratio(ratio):
    """Whole numbers (p, q) of input and output units from an integer q or a string 'p:q'."""
    if isinstance(ratio, bool):
        raise ParameterError(f"mos_mirror: ratio = {ratio!r} is not a ratio of whole numbers")
    if isinstance(ratio, int):
        p, q = 1, ratio
    elif isinstance(ratio, str) and re.fullmatch(r"\s*\d+\s*:\s*\d+\s*", ratio):
        p, q = (int(part) for part in ratio.split(":"))
    else:
        raise ParameterError(f"mos_mirror: ratio = {ratio!r} is not a whole number or p:q")
    if p < 1 or q < 1:
        raise ParameterError(f"mos_mirror: ratio = {ratio!r} needs at least one unit on each side")
    return p, q


def sequence(ratio):
    """Row of unit groups, 'A' for the input and 'B' for the output, symmetric about its centre.

    A row is its own mirror image only when at most one group has an odd count, so
    a ratio of two odd numbers is drawn with every unit doubled.
    """
    p, q = parse_ratio(ratio)
    if p % 2 and q % 2:
        p, q = 2 * p, 2 * q
    if p + q > MOST_UNITS:
        raise ParameterError(f"mos_mirror: ratio = {ratio!r} needs {p + q} units in one row; {MOST_UNITS} is the most")
    middle = []
    if p % 2:
        middle = ["A"]
    elif q % 2:
        middle = ["B"]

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


def mos_mirror(kit, layout, kind="nmos", w=10.0, l=1.0, fingers=2, ratio="1:4", dummies=1, name=None):
    """Draw a current mirror of hv MOS units in one row, interdigitated and symmetric about its centre.

    Each unit has `fingers` gates of total width `w`. Neighbouring units share
    their source strips, so `fingers` must be even.
    """
    if kind not in DEVICES:
        raise ParameterError(f"mos_mirror: kind = {kind!r} must be one of {sorted(DEVICES)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ParameterError(f"mos_mirror: fingers = {fingers!r} per unit must be even, so that units share sources")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"mos_mirror: dummies = {dummies!r} per end must be a whole number of at least 1")
    w, l = to_um(w, "w"), to_um(l, "l")
    kit.check(DEVICES[kind], w=w, l=l, ng=fingers)
    row = sequence(ratio)
    p, q = parse_ratio(ratio)
    name = name or f"mos_mirror_{kind}_{p}to{q}"
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, DEVICES[kind], w=w, l=l, ng=fingers)
    geometry = UnitGeometry(canvas, unit)
    size, space, enclosure = canvas.rules.contact()

    # floorplan
    sides = ["D"] * dummies + row + ["D"] * dummies
    placed = []
    for index, side in enumerate(sides):
        x = index * geometry.pitch
        canvas.place(unit, x, 0.0)
        placed.append({"side": side, "x": x})
    top, bottom = geometry.activ.top, geometry.activ.bottom

    # source strips at every unit edge, drain strips between
    strip_x = []
    for device in placed:
        for index, strip in enumerate(geometry.strips):
            role = "s" if index % 2 == 0 else "d"
            strip_x.append((device["x"] + strip.center[0], role, device["side"]))
    seen, strips = set(), []
    for x, role, side in strip_x:
        key = round(x, 4)
        if key in seen:
            continue
        seen.add(key)
        strips.append((x, role, side))
    half_strip = geometry.strips[0].width / 2

    # sources, dummy drains and dummy gates join a Metal1 bar below the row
    bar_top = bottom - 0.2
    bar_bottom = bar_top - 0.4
    left_edge = placed[0]["x"] + geometry.strips[0].left
    right_edge = placed[-1]["x"] + geometry.strips[-1].right
    source_bar = canvas.rect("Metal1", left_edge, bar_bottom, right_edge, bar_top)
    for x, role, side in strips:
        if role == "s" or side == "D":
            canvas.rect("Metal1", x - half_strip, bar_top, x + half_strip, bottom)
    for device in placed:
        if device["side"] != "D":
            continue
        for gate in geometry.gates:
            middle = device["x"] + gate.center[0]
            canvas.rect("GatPoly", device["x"] + gate.left, bar_bottom + 0.05, device["x"] + gate.right, gate.bottom)
            canvas.rect("Cont", middle - size / 2, bar_bottom + 0.12, middle + size / 2, bar_bottom + 0.12 + size)

    # active gates join a poly bar above the row, contacted to a Metal1 gate bar
    active = [device for device in placed if device["side"] != "D"]
    gate_left = active[0]["x"] + geometry.gates[0].left
    gate_right = active[-1]["x"] + geometry.gates[-1].right
    poly_bottom = top + 0.07
    poly_top = poly_bottom + 0.53
    canvas.rect("GatPoly", gate_left, poly_bottom, gate_right, poly_top)
    contact_bottom = poly_bottom + 0.23
    for device in active:
        for gate in geometry.gates:
            middle = device["x"] + gate.center[0]
            canvas.rect("Cont", middle - size / 2, contact_bottom, middle + size / 2, contact_bottom + size)
    gate_bar = canvas.rect("Metal1", gate_left, contact_bottom - 0.05, gate_right, contact_bottom + size + 0.05)

    # drains on Metal2 tracks over the row, input above output
    span = top - bottom
    track_y = {"A": snap(bottom + 0.65 * span), "B": snap(bottom + 0.35 * span)}
    if track_y["A"] - track_y["B"] < TRACK + 0.3:
        raise ParameterError(f"mos_mirror: w = {w:g} um per unit leaves no room for two drain tracks")
    first_drain = min(x for x, role, side in strips if role == "d" and side != "D")
    last_drain = max(x for x, role, side in strips if role == "d" and side != "D")
    tracks = {}
    for side, y in track_y.items():
        tracks[side] = canvas.rect("Metal2", first_drain - 0.15, y - TRACK / 2, last_drain + 0.15, y + TRACK / 2)
    for x, role, side in strips:
        if role == "d" and side != "D":
            canvas.via("Metal1", "Metal2", x, track_y[side], pad=(0.105, 0.15))

    # pmos units sit in an n-well that the sources tie through n+ taps at both ends
    if kind == "pmos":
        well = db.Region(unit.begin_shapes_rec(canvas.layer_index("NWell"))).bbox().to_dtype(layout.dbu)
        tap_width = 0.6
        tap_gap = 0.45
        for x in (left_edge - tap_gap - tap_width, right_edge + tap_gap):
            canvas.rect("Activ", x, bottom, x + tap_width, top)
            canvas.rect("nSD", x - 0.1, bottom - 0.1, x + tap_width + 0.1, top + 0.1)
            canvas.contacts(x, bottom + 0.1, x + tap_width, top - 0.1)
            canvas.rect("Metal1", x + tap_width / 2 - 0.15, bar_bottom, x + tap_width / 2 + 0.15, top)
        well_left = left_edge - tap_gap - tap_width - 0.35
        well_right = right_edge + tap_gap + tap_width + 0.35
        canvas.rect("NWell", well_left, well.bottom, well_right, well.top)
        canvas.rect("Metal1", left_edge - tap_gap - tap_width / 2 - 0.15, bar_bottom, right_edge + tap_gap + tap_width / 2 + 0.15, bar_top)

    # pins on the top cell
    pins = {}
    for net, side in (("din", "A"), ("dout", "B")):
        track = tracks[side]
        box = Box(track.left, track.bottom, track.left + 0.4, track.top)
        canvas.label(net, "Metal2", *box.center, box=box)
        pins[net] = Pin(net, "Metal2", box)
    box = Box(gate_bar.left, gate_bar.bottom, gate_bar.left + 0.4, gate_bar.top)
    canvas.label("g", "Metal1", *box.center, box=box)
    pins["g"] = Pin("g", "Metal1", box)
    middle = source_bar.center[0]
    box = Box(middle - 0.2, source_bar.bottom, middle + 0.2, source_bar.top)
    canvas.label("s", "Metal1", *box.center, box=box)
    pins["s"] = Pin("s", "Metal1", box)

    # extent from the floorplan: the units, the bars above and below, and the taps' well
    left = placed[0]["x"] + geometry.box.left
    right = placed[-1]["x"] + geometry.box.right
    if kind == "pmos":
        left, right = min(left, well_left), max(right, well_right)
    bounds = Box(left, min(geometry.box.bottom, bar_bottom), right, max(geometry.box.top, poly_top))
    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "ratio": f"{p}:{q}", "dummies": dummies,
                  "row": "".join(row)}
    return Drawn(cell=cell, area=bounds, pins=pins, parameters=parameters)
