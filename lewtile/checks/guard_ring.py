"""Guard ring check"""

import argparse
import sys

from .gds import Connectivity, GdsError


class RingError(RuntimeError):
    pass


def rings(connectivity):
    """Closed p+ rings drawn outside the devices' own cells, as (ring polygon, hole polygon) pairs.

    A device's own substrate ring (the npn13G2 PCell draws one) lies in the
    device's cell, so it is not a guard ring. Rings that share diffusion form one
    polygon with several holes, and each hole is a ring of its own.
    """
    db = connectivity.db
    outside = connectivity.outside_devices
    plus = (outside["Activ"] & outside["pSD"]) - outside["NWell"]
    found = []
    for polygon in plus.merged().each():
        for hole in range(polygon.holes()):
            found.append((polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


def side_strips(db, polygon, hole):
    """The ring's diffusion along each of the four sides of one hole, corners left out, as regions.

    Another hole of the same polygon ends the band on its side, so that a side
    shared by two abutting rings is not counted with the far side of the next hole.
    """
    outer, inner = polygon.bbox(), hole.bbox()
    others = [db.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]
    others = [box for box in others if box != inner]
    beside_y = [box for box in others if box.bottom < inner.top and box.top > inner.bottom]
    beside_x = [box for box in others if box.left < inner.right and box.right > inner.left]
    left = max([outer.left] + [box.right for box in beside_y if box.right <= inner.left])
    right = min([outer.right] + [box.left for box in beside_y if box.left >= inner.right])
    bottom = max([outer.bottom] + [box.top for box in beside_x if box.top <= inner.bottom])
    top = min([outer.top] + [box.bottom for box in beside_x if box.bottom >= inner.top])
    # each side's band out to the ring's edge, and a sliver along the hole's edge
    bands = {
        "left": (db.Box(left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.left - 1, inner.bottom, inner.left, inner.top)),
        "bottom": (db.Box(inner.left, bottom, inner.right, inner.bottom),
                   db.Box(inner.left, inner.bottom - 1, inner.right, inner.bottom)),
        "right": (db.Box(inner.right, inner.bottom, right, inner.top),
                  db.Box(inner.right, inner.bottom, inner.right + 1, inner.top)),
        "top": (db.Box(inner.left, inner.top, inner.right, top),
                db.Box(inner.left, inner.top, inner.right, inner.top + 1)),
    }
    ring = db.Region(polygon)
    strips = {}
    for side, (band, edge) in bands.items():
        pieces = (ring & db.Region(band)).merged() if band.width() > 0 and band.height() > 0 else db.Region()
        strips[side] = pieces.interacting(db.Region(edge))
    return strips


def inner_point(connectivity, region):
    """A point in um strictly inside a non-empty region: the middle of the first trapezoid of its first polygon."""
    polygon = next(region.each())
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return connectivity.um(x), connectivity.um(y)


def devices(connectivity):
    """(kind, bounding box) of every npn13G2, MOS, rppd and MIM device, dummies included."""
    found = [("npn13G2", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["TRANS"])]
    found += [("MOS gate", polygon.bbox()) for polygon in connectivity.polygons(connectivity.gate)]
    found += [("rppd body", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["PolyRes"])]
    found += [("MIM plate", polygon.bbox()) for polygon in connectivity.polygons(connectivity.layers["MIM"])]
    return found


def contact_centres(connectivity):
    """A small box at the centre of every contact drawn outside the devices' own cells."""
    db = connectivity.db
    centres = db.Region()
    for contact in connectivity.outside_devices["Cont"].merged().each():
        centres.insert(db.Box(contact.bbox().center(), contact.bbox().center()).enlarged(1, 1))
    return centres


def ring_problems(connectivity, polygon, hole, substrate, centres):
    """What is wrong with one ring: a side without a contact, or a net that does not reach the substrate pin.

    A contact belongs to the side that holds its centre, so that a corner contact
    of an abutting ring is not counted for a side that it only grazes.
    """
    db = connectivity.db
    where = polygon.bbox().to_dtype(connectivity.layout.dbu)
    problems = []
    strips = side_strips(db, polygon, hole)
    for side, strip in strips.items():
        if strip.is_empty() or centres.inside(strip).is_empty():
            problems.append(f"the ring at {where} has no contact on its {side} side")

    # probe the ring's net at any point, because the whole ring is one diffusion
    ring_net = connectivity.net_at(connectivity.diffusion, *inner_point(connectivity, db.Region(polygon)))
    name = connectivity.label(ring_net)
    labels = sorted(name.split(",")) if name else []
    if substrate not in labels:
        problems.append(f"the ring at {where} reaches "
                        f"{'the pin ' + ', '.join(labels) if labels else 'no labelled pin'}, not {substrate}")
    return problems


def misses(connectivity, substrate="sub"):
    """What breaks the rule in one cell, as sentences; empty when every device is guarded.

    A device may lie in several rings (a block's ring inside a larger one), and
    every ring that holds a device must be contacted on each side and reach the
    substrate pin.
    """
    db = connectivity.db
    found = devices(connectivity)
    if not found:
        raise RingError("the cell holds no npn13G2, MOS, rppd or MIM device")
    closed = rings(connectivity)
    holes = [(hole.bbox(), db.Region(hole)) for _, hole in closed]
    centres = contact_centres(connectivity)
    problems = []
    guarding = set()
    for kind, box in found:
        inside = [index for index, (bounds, hole) in enumerate(holes)
                  if bounds.contains(box.p1) and bounds.contains(box.p2) and (db.Region(box) - hole).is_empty()]
        if not inside:
            problems.append(f"the {kind} at {box.to_dtype(connectivity.layout.dbu)} lies in no closed p+ ring")
        guarding.update(inside)

    # check each guarding ring once, in a fixed order
    for index in sorted(guarding, key=lambda index: (closed[index][1].bbox().left, closed[index][1].bbox().bottom)):
        polygon, hole = closed[index]
        problems += ring_problems(connectivity, polygon, hole, substrate, centres)
    return problems


def check(path, cell_name=None, substrate="sub"):
    if not substrate or not substrate.strip() or "," in substrate:
        raise RingError(f"{substrate!r} is not a net name")
    connectivity = Connectivity(path, cell_name)
    return connectivity.name, len(devices(connectivity)), misses(connectivity, substrate)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every device of each cell lies in a closed, contacted p+ ring.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--substrate", default="sub", metavar="NAME", help="the cell's substrate net (default sub)")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.gds:
        try:
            name, count, problems = check(path, substrate=arguments.substrate)
        except (RingError, GdsError) as error:
            print(f"guard_ring: FAIL {path}: {error}")
            failed += 1
            continue
        for problem in problems:
            print(f"guard_ring: {name}: {problem}")
        verdict = "pass" if not problems else "FAIL"
        print(f"guard_ring: {verdict} {name}: {count} devices, rings on {arguments.substrate}")
        failed += bool(problems)
    print(f"guard_ring: {len(arguments.gds) - failed} of {len(arguments.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
