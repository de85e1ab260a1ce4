"""Interleaved rppd resistor array"""

import dataclasses
import string

from ..draw import Box, Canvas
from ..kit import GRID_UM, ParameterError
from ..registry import Parameter, Primitive, register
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

PARAMETERS = (
    Parameter("w", "length", 1.0, grid=GRID_UM, key="w", device=("rppd", "w"), about="width of each rppd unit"),
    Parameter("l", "length", 3.6, grid=GRID_UM, key="l", device=("rppd", "l"), about="length of each rppd unit"),
    Parameter("groups", "int", 2, low=2, high=8, key="g", about="groups of series units"),
    Parameter("units", "int", 2, low=2, step=2, key="u", about="units of each group, even so that the row can be mirrored"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of the row"),
    Parameter("taps", "pairs", (), key="t", about="joints pinned out, as (group, unit) after that unit of the chain"),
)


@dataclasses.dataclass
class Joint:
    """A series joint of one group's chain: the side of the row it is on, the two units it joins, its tap name."""

    side: str
    left: int
    right: int
    label: str


def check(kit, values):
    for group, unit in values["taps"]:
        if not 0 <= group < values["groups"] or not 1 <= unit < values["units"]:
            raise ParameterError(f"res_array: taps entry {(group, unit)!r} names no joint of "
                                 f"{values['groups']} groups of {values['units']} units")


def letters(groups):
    """One letter for each group; none of them is the dummies' D."""
    return [letter for letter in string.ascii_uppercase if letter != "D"][:groups]


def sequence(groups, units):
    """Row of group letters, the same from both ends, so that every group shares the row's centre."""
    half = [letter for _ in range(units // 2) for letter in letters(groups)]
    return half + half[::-1]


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
    """Joints of every group's chain and the (unit index, side) of each group's two ends."""
    joints, ends = [], {}
    for group, letter in enumerate(letters(groups)):
        order = chain([index for index, side in enumerate(sides) if side == letter])
        ends[f"a{group}"] = (order[0][0], order[0][1])
        ends[f"b{group}"] = (order[-1][0], order[-1][2])
        for number, ((left, _, exit_side), (right, _, _)) in enumerate(zip(order, order[1:]), 1):
            label = f"t{group}_{number}" if (group, number) in taps else None
            joints.append(Joint(exit_side, left, right, label))
    return joints, ends


def route_joints(canvas, heads, pitch, joints):
    """Each joint is a Metal3 track above or below the row, reached by Metal2 stubs; returns tap pins and track depths."""
    pins, deepest = {}, {"top": None, "bottom": None}
    for side in ("top", "bottom"):
        mine = [joint for joint in joints if joint.side == side]
        centre = lambda index: index * pitch + heads[side].center[0]  # noqa: E731
        tracks = assign_tracks([(centre(joint.left), centre(joint.right)) for joint in mine])
        for joint, track in zip(mine, tracks):
            deepest[side] = max(track, deepest[side] if deepest[side] is not None else track)
            offset = TRACK_OFFSET + track * TRACK_PITCH
            y = heads[side].top + offset if side == "top" else heads[side].bottom - offset
            y_head = heads[side].center[1]
            for index in (joint.left, joint.right):
                x = centre(index)
                canvas.via("Metal1", "Metal2", x, y_head, narrow="y")
                canvas.rect("Metal2", x - STUB, min(y, y_head), x + STUB, max(y, y_head))
                canvas.via("Metal2", "Metal3", x, y)
            bar = canvas.rect("Metal3", centre(joint.left) - TRACK / 2, y - TRACK / 2,
                              centre(joint.right) + TRACK / 2, y + TRACK / 2)
            if joint.label:
                box = Box(bar.left, bar.bottom, bar.left + PIN, bar.top)
                canvas.label(joint.label, "Metal3", *box.center, box=box)
                pins[joint.label] = Pin(joint.label, "Metal3", box)
    depth = {side: 0.0 if track is None else TRACK_OFFSET + track * TRACK_PITCH + TRACK / 2
             for side, track in deepest.items()}
    return pins, depth


def res_array(kit, layout, name, w, l, groups, units, dummies, taps):
    """Draw groups of series rppd units, interleaved in one row with dummies at both ends."""
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "rppd", w=w, l=l)
    box = Box.from_dbox(unit.dbbox())
    found = sorted((Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("Metal1")).each()),
                   key=lambda head: head.bottom)
    if len(found) != 2:
        raise ParameterError("res_array: the rppd PCell does not have two Metal1 heads")
    heads = {"bottom": found[0], "top": found[1]}
    pitch = box.width + GAP

    # place the units and dummies, each dummy shorted over its own body
    sides = ["D"] * dummies + sequence(groups, units) + ["D"] * dummies
    for index, side in enumerate(sides):
        canvas.place(unit, index * pitch, 0.0)
        if side == "D":
            x = index * pitch + heads["bottom"].center[0]
            canvas.rect("Metal1", x - SHORT, heads["bottom"].bottom, x + SHORT, heads["top"].top)

    joints, ends = plan_chains(sides, groups, taps)
    pins, depth = route_joints(canvas, heads, pitch, joints)

    # the two ends of every group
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
    parameters = {"w": w, "l": l, "groups": groups, "units": units, "dummies": dummies, "taps": taps}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(w, l, groups, units, dummies, taps):
    """Each group's units in series from a<g> to b<g>, joints named where tapped; dummies are left out."""
    ports = [f"{end}{group}" for group in range(groups) for end in "ab"]
    ports += [f"t{group}_{unit}" for group, unit in taps] + ["sub"]
    lines = []
    for group in range(groups):
        nodes = [f"a{group}"]
        for unit in range(1, units):
            nodes.append(f"t{group}_{unit}" if (group, unit) in taps else f"j{group}_{unit}")
        nodes.append(f"b{group}")
        for unit in range(units):
            lines.append(f"XR{group}_{unit + 1} {nodes[unit]} {nodes[unit + 1]} sub rppd w={w:g}u l={l:g}u")
    return tuple(ports), lines


register(Primitive("res_array", PARAMETERS, res_array, reference, check))
