"""Interleaved rppd or rhigh resistor array"""

import dataclasses

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError, snap
from ..registry import Parameter, Primitive, register
from ..rows import symmetric
from . import Drawn, Pin

# Space between the PCells of neighbouring units
GAP = 0.6

# Metal3 joint tracks above and below the row: width, pitch, and the first track's offset from the heads
TRACK = 0.3
TRACK_PITCH = 0.8
TRACK_OFFSET = 0.6

# Half width of a Metal1 short over a dummy, of a Metal2 stub, and of an end's Metal2 pin pad
SHORT = 0.15
STUB = 0.15
END_PAD = 0.2

# Width of a pin box on a joint track
PIN = 0.4

# The heads of parallel groups, the stage's loads, take via arrays: HEAD_ROWS rows of Via1 under
# a Metal2 stub as wide as the pitch allows less STUB_SPACE, and two rows of Via2 on a joint track
# of ARRAY_TRACK at ARRAY_TRACK_PITCH. One cut at the head of a 0.5 um unit was 9 ohm, against
# R1's wiring budget of 21 ohm (R26). Series chains keep one row: on the lowpass of the offset
# loop the larger joints raised the passband peaking at res_high from 0.96 to 1.05 dB.
HEAD_ROWS = 3
STUB_SPACE = 0.3
ARRAY_TRACK = 0.62
ARRAY_TRACK_PITCH = 0.9

MOST_GROUPS = 8

PARAMETERS = (
    Parameter("device", "choice", "rppd", choices=("rppd", "rhigh"), about="the kit resistor of every unit"),
    Parameter("w", "length", 1.0, grid=GRID_UM, key="w", about="width of each unit"),
    Parameter("l", "length", 3.6, grid=GRID_UM, key="l", about="length of each unit"),
    Parameter("groups", "counts", (2, 2), key="u", about="units of each group, each group between its pins a<g> and b<g>"),
    Parameter("connection", "choice", "series", choices=("series", "parallel"), about="how a group's units are joined"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of the row"),
    Parameter("taps", "pairs", (), key="t", about="joints of a series chain pinned out, as (group, unit) after that unit"),
)


@dataclasses.dataclass
class Joint:
    """Heads joined on one side of the row: that side, the units whose heads it joins, and its pin name."""

    side: str
    units: list
    label: str


def check(kit, values):
    groups = values["groups"]
    kit.check(values["device"], w=values["w"], l=values["l"])
    if not 1 <= len(groups) <= MOST_GROUPS or min(groups) < 1:
        raise ParameterError(f"res_array: groups = {groups!r} must hold 1 to {MOST_GROUPS} groups of at least one unit")
    if sum(count % 2 for count in groups) > 1:
        raise ParameterError(f"res_array: groups = {groups!r} holds more than one odd count, and only one group can "
                             f"take the centre of a row that reads the same from both ends")
    if values["taps"] and values["connection"] != "series":
        raise ParameterError("res_array: taps name joints of a series chain, and a parallel group has none")
    for group, unit in values["taps"]:
        if not 0 <= group < len(groups) or not 1 <= unit < groups[group]:
            raise ParameterError(f"res_array: taps entry {(group, unit)!r} names no joint of groups {groups!r}")


def sequence(groups):
    """Row of group numbers, the same from both ends, so that every group shares the row's centre."""
    row, _ = symmetric(groups)
    return row


def chain(positions):
    """Series order of one group: (x index, entry side, exit side) of each unit, left to right."""
    order = []
    for index, position in enumerate(sorted(positions)):
        entry = "bottom" if index % 2 == 0 else "top"
        order.append((position, entry, "top" if entry == "bottom" else "bottom"))
    return order


def assign_tracks(spans):
    """Track number of each (left, right) span so that spans on one track never overlap."""
    ends, tracks = [], {}
    for index, (left, right) in sorted(enumerate(spans), key=lambda item: item[1]):
        for track, end in enumerate(ends):
            if left > end + TRACK_PITCH:
                ends[track] = right
                tracks[index] = track
                break
        else:
            ends.append(right)
            tracks[index] = len(ends) - 1
    return [tracks[index] for index in range(len(spans))]


def plan_chains(sides, groups, taps):
    """Joints of every group's series chain, and the (unit index, side) of each group's two ends."""
    joints, ends = [], {}
    for group in range(len(groups)):
        order = chain([index for index, side in enumerate(sides) if side == group])
        ends[f"a{group}"] = (order[0][0], order[0][1])
        ends[f"b{group}"] = (order[-1][0], order[-1][2])
        for number, ((left, _, exit_side), (right, _, _)) in enumerate(zip(order, order[1:]), 1):
            label = f"t{group}_{number}" if (group, number) in taps else None
            joints.append(Joint(exit_side, [left, right], label))
    return joints, ends


def plan_parallel(sides, groups):
    """Joints of every group whose units lie in parallel: all bottom heads on a<g>, all top heads on b<g>."""
    joints = []
    for group in range(len(groups)):
        units = [index for index, side in enumerate(sides) if side == group]
        joints.append(Joint("bottom", units, f"a{group}"))
        joints.append(Joint("top", units, f"b{group}"))
    return joints


def route_joints(canvas, heads, pitch, joints, arrays):
    """Each joint is a Metal3 track above or below the row, reached by Metal2 stubs; returns tap pins and track depths.

    With arrays, every head takes the via arrays of array_head and the wider track.
    """
    pins, deepest = {}, {"top": None, "bottom": None}
    track_width, track_pitch = (ARRAY_TRACK, ARRAY_TRACK_PITCH) if arrays else (TRACK, TRACK_PITCH)
    reach = 0.0
    for side in ("top", "bottom"):
        mine = [joint for joint in joints if joint.side == side]
        centre = lambda index: index * pitch + heads[side].center[0]  # noqa: E731
        tracks = assign_tracks([(centre(min(joint.units)), centre(max(joint.units))) for joint in mine])
        for joint, track in zip(mine, tracks):
            deepest[side] = max(track, deepest[side] if deepest[side] is not None else track)
            offset = TRACK_OFFSET + track * track_pitch
            y = heads[side].top + offset if side == "top" else heads[side].bottom - offset
            for index in joint.units:
                # on the grid, so that both end caps keep their full size
                x = snap(centre(index))
                if arrays:
                    reach = max(reach, array_head(canvas, pitch, heads[side], side, x, y))
                else:
                    plain_head(canvas, heads[side], x, y)
            bar = canvas.rect("Metal3", centre(min(joint.units)) - track_width / 2, y - track_width / 2,
                              centre(max(joint.units)) + track_width / 2, y + track_width / 2)
            if joint.label:
                box = Box(bar.left, bar.bottom, bar.left + PIN, bar.top)
                canvas.label(joint.label, "Metal3", *box.center, box=box)
                pins[joint.label] = Pin(joint.label, "Metal3", box)
    depth = {side: 0.0 if track is None else max(reach, TRACK_OFFSET + track * track_pitch + track_width / 2)
             for side, track in deepest.items()}
    return pins, depth


def plain_head(canvas, head, x, y):
    """One row of Via1 cuts across the head, a Metal2 stub to the track at y, and one row of Via2 cuts on it."""
    size, space = canvas.cut("Via1")
    columns = head_cuts(canvas, head.width)
    half = (columns * size + (columns - 1) * space) / 2 + canvas.rule("V1_c1")
    pad = (half, size / 2 + canvas.enclosure("Via1"))
    y_head = head.center[1]
    canvas.via("Metal1", "Metal2", x, y_head, columns=columns, pad=pad)
    canvas.rect("Metal2", x - max(half, STUB), min(y, y_head), x + max(half, STUB), max(y, y_head))
    canvas.via("Metal2", "Metal3", x, y, columns=columns, pad=pad)


def array_head(canvas, pitch, head, side, x, y):
    """HEAD_ROWS rows of Via1 cuts from the head outwards, the first on the head and the rest on a
    Metal1 tail as wide as the pitch allows, a Metal2 stub over them to the track at y, and two
    rows of Via2 cuts on the track; returns how far the tail reaches beyond the head."""
    size, space = canvas.cut("Via1")
    cap = canvas.rule("V1_c1")
    columns = stub_cuts(canvas, pitch)
    half = (columns * size + (columns - 1) * space) / 2 + cap
    span = HEAD_ROWS * size + (HEAD_ROWS - 1) * space
    enclosure = canvas.enclosure("Via2")
    rows = max(1, int((ARRAY_TRACK - 2 * enclosure + space) // (size + space)))
    track_span = rows * size + (rows - 1) * space
    away = 1 if side == "top" else -1
    y_head = head.center[1]
    inner, outer = y_head - away * (size / 2 + cap), y_head + away * (span - size / 2 + cap)
    canvas.via("Metal1", "Metal2", x, (inner + outer) / 2, columns=columns, rows=HEAD_ROWS, pad=(half, span / 2 + cap))
    far = y + away * (track_span / 2 + enclosure)
    canvas.rect("Metal2", x - half, inner, x + half, far if away * (far - outer) > 0 else outer)
    canvas.via("Metal2", "Metal3", x, y, columns=columns, rows=rows, pad=(half, track_span / 2 + enclosure))
    return abs(outer - y_head) - head.height / 2


def head_cuts(canvas, width):
    """Cuts in one row across a head of this width, with the end caps: the most that fit."""
    size, space = canvas.cut("Via1")
    return max(1, int((width - 2 * canvas.rule("V1_c1") + space) // (size + space)))


def stub_cuts(canvas, pitch):
    """Cuts in one row across a stub as wide as the pitch allows, with the end caps."""
    size, space = canvas.cut("Via1")
    return max(1, int((pitch - STUB_SPACE - 2 * canvas.rule("V1_c1") + space) // (size + space)))


def res_array(kit, layout, name, device, w, l, groups, connection, dummies, taps):
    """Draw groups of resistor units, in series or in parallel, interleaved in one row with dummies at both ends."""
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, device, w=w, l=l)
    box = Box.from_dbox(unit.dbbox())
    found = sorted((Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("Metal1")).each()),
                   key=lambda head: head.bottom)
    if len(found) != 2:
        raise ParameterError(f"res_array: the {device} PCell does not have two Metal1 heads")
    heads = {"bottom": found[0], "top": found[1]}
    pitch = box.width + GAP

    # place the units and dummies, each dummy shorted over its own body
    sides = [None] * dummies + sequence(groups) + [None] * dummies
    for index, side in enumerate(sides):
        canvas.place(unit, index * pitch, 0.0)
        if side is None:
            x = index * pitch + heads["bottom"].center[0]
            canvas.rect("Metal1", x - SHORT, heads["bottom"].bottom, x + SHORT, heads["top"].top)

    # the dummies of each end are tied across their bodies to the row's edge, for the ring to
    # take to sub, so that no dummy floats
    middle = (heads["bottom"].top + heads["top"].bottom) / 2
    left_edge, right_edge = box.left, (len(sides) - 1) * pitch + box.right
    inner_left = (dummies - 1) * pitch + heads["bottom"].center[0]
    inner_right = (len(sides) - dummies) * pitch + heads["bottom"].center[0]
    ties = [canvas.rect("Metal1", left_edge, middle - SHORT, inner_left + SHORT, middle + SHORT),
            canvas.rect("Metal1", inner_right - SHORT, middle - SHORT, right_edge, middle + SHORT)]

    joints, ends = plan_chains(sides, groups, taps) if connection == "series" else (plan_parallel(sides, groups), {})
    pins, depth = route_joints(canvas, heads, pitch, joints, connection == "parallel")

    # the two ends of every series chain
    for label, (index, side) in ends.items():
        x = index * pitch + heads[side].center[0]
        y = heads[side].center[1]
        canvas.via("Metal1", "Metal2", x, y, narrow="y")
        pad = canvas.rect("Metal2", x - END_PAD, y - END_PAD, x + END_PAD, y + END_PAD)
        canvas.label(label, "Metal2", *pad.center, box=pad)
        pins[label] = Pin(label, "Metal2", pad)

    # extent from the floorplan: the row, and the deepest track on each side
    bottom = min(box.bottom, heads["bottom"].bottom - depth["bottom"])
    top = max(box.top, heads["top"].top + depth["top"])
    area = Box(box.left, bottom, (len(sides) - 1) * pitch + box.right, top)
    parameters = {"device": device, "w": w, "l": l, "groups": groups, "connection": connection, "dummies": dummies,
                  "taps": taps}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters, ties=ties)


def reference(device, w, l, groups, connection, dummies, taps):
    """Each group's units from a<g> to b<g>, in series with the joints named where tapped, or in parallel.

    Dummies are left out, because LVS drops them as shorted devices.
    """
    ports = [f"{end}{group}" for group in range(len(groups)) for end in "ab"]
    ports += [f"t{group}_{unit}" for group, unit in taps] + ["sub"]
    lines = []
    for group, units in enumerate(groups):
        nodes = [f"a{group}"]
        for unit in range(1, units):
            nodes.append(f"t{group}_{unit}" if (group, unit) in taps else f"j{group}_{unit}")
        nodes.append(f"b{group}")
        for unit in range(units):
            ends = (nodes[unit], nodes[unit + 1]) if connection == "series" else (f"a{group}", f"b{group}")
            lines.append(f"XR{group}_{unit + 1} {ends[0]} {ends[1]} sub {device} w={w:g}u l={l:g}u")
    return tuple(ports), lines


register(Primitive("res_array", PARAMETERS, res_array, reference, check))
