"""Guard ring check"""

import argparse
import sys

from .gds import Connectivity, GdsError


class RingError(RuntimeError):
    pass


def rings(connectivity):
    """Closed p+ rings drawn outside the devices' own cells, as (ring polygon, hole polygon) pairs.

    A device's own substrate ring (the npn13G2 PCell draws one) lies in the
    device's cell, so it is not a guard ring.
    """
    db = connectivity.db
    outside = connectivity.outside_devices
    plus = (outside["Activ"] & outside["pSD"]) - outside["NWell"]
    found = []
    for polygon in plus.merged().each():
        for hole in range(polygon.holes()):
            found.append((polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


def side_boxes(polygon, hole):
    """The four straight sides of a ring, corners left out, as boxes."""
    outer, inner = polygon.bbox(), hole.bbox()
    return {
        "left": (outer.left, inner.bottom, inner.left, inner.top),
        "bottom": (inner.left, outer.bottom, inner.right, inner.bottom),
        "right": (inner.right, inner.bottom, outer.right, inner.top),
        "top": (inner.left, inner.top, inner.right, outer.top),
    }


def devices(connectivity):
    """(kind, bounding box) of every npn13G2, MOS, rppd and MIM device, dummies included."""
    found = [("npn13G2", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["TRANS"])]
    found += [("MOS gate", polygon.bbox()) for polygon in connectivity.polygons(connectivity.gate)]
    found += [("rppd body", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["PolyRes"])]
    found += [("MIM plate", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["MIM"])]
    return found


def misses(connectivity):
    """What breaks the rule in one cell, as sentences; empty when every device is guarded."""
    db = connectivity.db
    found = devices(connectivity)
    if not found:
        raise RingError("the cell holds no npn13G2, MOS, rppd or MIM device")
    closed = rings(connectivity)
    problems = []
    guarding = {}
    for kind, box in found:
        inside = [index for index, (_, hole) in enumerate(closed) if (db.Region(box) - db.Region(hole)).is_empty()]
        if not inside:
            problems.append(f"the {kind} at {box.to_dtype(connectivity.layout.dbu)} lies in no closed p+ ring")
            continue
        guarding.setdefault(inside[0], []).append(kind)

    contacts = connectivity.outside_devices["Cont"]
    for index in guarding:
        polygon, hole = closed[index]
        ring = db.Region(polygon)
        for side, (left, bottom, right, top) in side_boxes(polygon, hole).items():
            strip = ring & db.Region(db.Box(left, bottom, right, top))
            if strip.is_empty() or (contacts & strip).is_empty():
                problems.append(f"the ring at {polygon.bbox().to_dtype(connectivity.layout.dbu)} has no contact on its {side} side")
        left, bottom, right, top = side_boxes(polygon, hole)["left"]
        x = connectivity.um((left + right) / 2)
        y = connectivity.um((bottom + top) / 2)
        label = connectivity.label(connectivity.net_at(connectivity.diffusion, x, y))
        if label != "sub":
            problems.append(f"the ring at {polygon.bbox().to_dtype(connectivity.layout.dbu)} reaches "
                            f"{'no labelled pin' if label is None else 'the pin ' + label}, not sub")
    return problems


def check(path, cell_name=None):
    connectivity = Connectivity(path, cell_name)
    return connectivity.name, len(devices(connectivity)), misses(connectivity)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every device of each cell lies in a closed, contacted p+ ring.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.gds:
        try:
            name, count, problems = check(path)
        except (RingError, GdsError) as error:
            print(f"guard_ring: FAIL {path}: {error}")
            failed += 1
            continue
        for problem in problems:
            print(f"guard_ring: {name}: {problem}")
        print(f"guard_ring: {'pass' if not problems else 'FAIL'} {name}: {count} devices")
        failed += bool(problems)
    print(f"guard_ring: {len(arguments.gds) - failed} of {len(arguments.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
