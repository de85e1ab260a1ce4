"""Interleaved rppd resistor array"""

import string

from ..draw import Box, Canvas
from ..kit import ParameterError, to_um
from . import Drawn, Pin

GAP = 0.6
TRACK = 0.3
TRACK_PITCH = 0.8


def sequence(groups, units):
    """Row of group letters, the same from both ends, so that every group shares the row's centre."""
    if isinstance(groups, bool) or not isinstance(groups, int) or not 2 <= groups <= 8:
        raise ParameterError(f"res_array: groups = {groups!r} must be a whole number from 2 to 8")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise ParameterError(f"res_array: units = {units!r} per group must be even, so that the row can be mirrored")
    letters = string.ascii_uppercase[:groups]
    half = [letter for _ in range(units // 2) for letter in letters]
    return half + half[::-1]


def chain(positions):
    """Series order of one group: (x index, entry side, exit side) of each unit, left to right."""
    order = []
    for index, position in enumerate(sorted(positions)):
        entry = "bottom" if index % 2 == 0 else "top"
        order.append((position, entry, "top" if entry == "bottom" else "bottom"))
    return order


def check_taps(taps, groups, units):
    """Taps as (group, unit) joints, after unit number `unit` of the chain, counted from 1."""
    checked = []
    for tap in taps or ():
        if (not isinstance(tap, (tuple, list)) or len(tap) != 2
                or any(isinstance(value, bool) or not isinstance(value, int) for value in tap)):
            raise ParameterError(f"res_array: taps entry {tap!r} must be (group, unit)")
        group, unit = tap
        if not 0 <= group < groups or not 1 <= unit < units:
            raise ParameterError(f"res_array: taps entry {tap!r} names no joint of {groups} groups of {units} units")
        checked.append((group, unit))
    return checked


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


def res_array(kit, layout, w=1.0, l=3.6, groups=2, units=2, dummies=1, taps=None, name=None):
    """Draw groups of series rppd units, interleaved in one row with dummies at both ends."""
    w, l = to_um(w, "w"), to_um(l, "l")
    kit.check("rppd", w=w, l=l)
    row = sequence(groups, units)
    taps = check_taps(taps, groups, units)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"res_array: dummies = {dummies!r} per end must be a whole number of at least 1")
    name = name or f"res_array_g{groups}_u{units}"
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    unit = kit.device(layout, "rppd", w=w, l=l)
    box = Box.from_dbox(unit.dbbox())
    heads = sorted((Box.from_dbox(shape.dbbox()) for shape in unit.shapes(canvas.layer_index("Metal1")).each()),
                   key=lambda head: head.bottom)
    if len(heads) != 2:
        raise ParameterError("res_array: the rppd PCell does not have two Metal1 heads")
    head = {"bottom": heads[0], "top": heads[1]}
    pitch = box.width + GAP

    # place the units and dummies
    sides = ["D"] * dummies + row + ["D"] * dummies
    for index, side in enumerate(sides):
        canvas.place(unit, index * pitch, 0.0)

    # short each dummy over its own body
    for index, side in enumerate(sides):
        if side == "D":
            x = index * pitch + head["bottom"].center[0]
            canvas.rect("Metal1", x - 0.15, head["bottom"].bottom, x + 0.15, head["top"].top)

    # joints of each group's chain, and its two ends
    joints, ends = [], {}
    for group, letter in enumerate(string.ascii_uppercase[:groups]):
        positions = [index for index, side in enumerate(sides) if side == letter]
        order = chain(positions)
        ends[f"a{group}"] = (order[0][0], order[0][1])
        ends[f"b{group}"] = (order[-1][0], order[-1][2])
        for number, ((left, _, exit_side), (right, _, _)) in enumerate(zip(order, order[1:]), 1):
            label = f"t{group}_{number}" if (group, number) in taps else None
            joints.append((exit_side, left, right, label))

    # each joint is a Metal3 track above or below the row, reached by Metal2 stubs
    pins = {}
    deepest = {"top": None, "bottom": None}
    for side in ("top", "bottom"):
        mine = [joint for joint in joints if joint[0] == side]
        centre = lambda index: index * pitch + head[side].center[0]  # noqa: E731
        tracks = assign_tracks([(centre(left), centre(right)) for _, left, right, _ in mine])
        for (_, left, right, label), track in zip(mine, tracks):
            deepest[side] = max(track, deepest[side] if deepest[side] is not None else track)
            offset = 0.6 + track * TRACK_PITCH
            y = head[side].top + offset if side == "top" else head[side].bottom - offset
            for index in (left, right):
                x = centre(index)
                y_head = head[side].center[1]
                canvas.via("Metal1", "Metal2", x, y_head, pad=(0.15, 0.105))
                canvas.rect("Metal2", x - 0.15, min(y, y_head), x + 0.15, max(y, y_head))
                canvas.via("Metal2", "Metal3", x, y)
            bar = canvas.rect("Metal3", centre(left) - 0.15, y - TRACK / 2, centre(right) + 0.15, y + TRACK / 2)
            if label:
                pin = Box(bar.left, bar.bottom, bar.left + 0.4, bar.top)
                canvas.label(label, "Metal3", *pin.center, box=pin)
                pins[label] = Pin(label, "Metal3", pin)

    # the two ends of every group
    for label, (index, side) in ends.items():
        x = index * pitch + head[side].center[0]
        y = head[side].center[1]
        canvas.via("Metal1", "Metal2", x, y, pad=(0.15, 0.105))
        pad = canvas.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.label(label, "Metal2", *pad.center, box=pad)
        pins[label] = Pin(label, "Metal2", pad)

    # extent from the floorplan: the row, and the deepest track on each side
    depth = {side: 0.0 if track is None else 0.6 + track * TRACK_PITCH + TRACK / 2 for side, track in deepest.items()}
    bottom = min(box.bottom, head["bottom"].bottom - depth["bottom"])
    top = max(box.top, head["top"].top + depth["top"])
    area = Box(box.left, bottom, (len(sides) - 1) * pitch + box.right, top)
    parameters = {"w": w, "l": l, "groups": groups, "units": units, "dummies": dummies, "taps": taps,
                  "row": "".join(row)}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)
