"""Centroid check of matched groups"""

import argparse
import itertools
import math
import sys

from .gds import METALS, Connectivity, GdsError

LIMIT_NM = 5.0


class CentroidError(RuntimeError):
    pass


def polygon_centroid(polygon, dbu):
    """Area (um2) and centroid (um) of a simple polygon without holes."""
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    area = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if area == 0:
        raise CentroidError("a device shape has no area")
    return abs(area) / 2, (cx / (3 * area), cy / (3 * area))


def elements(connectivity):
    """(group, area, x, y) of every device element of a cell, and the nets that the terminals of its devices reach.

    An npn13G2 is its emitter windows, grouped by the pin its collector reaches.
    A MOS finger is its gate over active, grouped by the pins its source and drain
    reach. An rppd body is grouped by the pins that its chain of series units
    reaches, and a MIM plate by the pin of its top plate. A device whose terminals
    reach only sub, or whose two terminals are one net, is a dummy, and its
    terminals are left out too.
    """
    found, terminals = [], set()
    for kind in (bipolar_elements, mos_elements, resistor_elements, capacitor_elements):
        elements_of_kind, nets = kind(connectivity)
        found += elements_of_kind
        terminals |= nets
    return found, terminals


def terminal_net(connectivity, x, y):
    """The net of a device terminal label, on the lowest metal under it."""
    for metal in ("Metal1", "Metal2"):
        net = connectivity.net_at(metal, x, y)
        if net is not None:
            return net
    return None


def bipolar_elements(connectivity):
    """npn13G2 emitter windows; each TRANS marker is one device, and its "C" text marks the collector."""
    db, dbu = connectivity.db, connectivity.layout.dbu
    texts = [(text, x, y) for text, x, y in connectivity.texts("TEXT") if text in ("C", "B", "E")]
    found, terminals = [], set()
    for device in connectivity.polygons(connectivity.layers["TRANS"]):
        inside = {}
        for text, x, y in texts:
            if device.inside(db.Point(round(x / dbu), round(y / dbu))):
                inside.setdefault(text, []).append((x, y))
        if len(inside.get("C", [])) != 1:
            raise CentroidError(f"an npn13G2 at {device.bbox()} has {len(inside.get('C', []))} collector labels")
        label = connectivity.label(connectivity.net_at("Metal1", *inside["C"][0]))
        if label is None:
            raise CentroidError(f"the collector of the npn13G2 at {inside['C'][0]} reaches no labelled pin")
        if label == "sub":
            continue
        for points in inside.values():
            net = terminal_net(connectivity, *points[0])
            if net is not None:
                terminals.add(net.cluster_id)
        windows = connectivity.layers["EmWind"] & db.Region(device)
        for window in windows.merged().each():
            area, (x, y) = polygon_centroid(window, dbu)
            found.append((label, area, x, y))
    return found, terminals


def mos_elements(connectivity):
    """MOS fingers, grouped by the diffusion nets on both sides of each gate."""
    dbu = connectivity.layout.dbu
    found, terminals = [], set()
    for gate in connectivity.polygons(connectivity.gate):
        nets = connectivity.nets_touching(connectivity.diffusion, gate)
        if len(nets) == 1:
            continue
        if len(nets) != 2:
            raise CentroidError(f"the gate at {gate.bbox()} touches {len(nets)} diffusion nets")
        labels = [connectivity.label(net) for net in nets]
        if None in labels:
            raise CentroidError(f"a terminal of the gate at {gate.bbox()} reaches no labelled pin")
        if set(labels) <= {"sub"}:
            continue
        area, (x, y) = polygon_centroid(gate, dbu)
        found.append(("+".join(sorted(labels)), area, x, y))
        terminals |= {net.cluster_id for net in nets}
        poly = connectivity.net_at("GatPoly", x, y)
        if poly is not None:
            terminals.add(poly.cluster_id)
    return found, terminals


def resistor_elements(connectivity):
    """rppd bodies, grouped by the labels of the nets that their series chain joins."""
    db, dbu = connectivity.db, connectivity.layout.dbu
    bodies = connectivity.polygons(connectivity.layers["PolyRes"])
    terminals = []
    for body in bodies:
        heads = (connectivity.layers["GatPoly"] & db.Region(body).sized(2)).merged()
        nets = []
        for head in heads.each():
            centre = head.bbox().center()
            net = connectivity.net_at("GatPoly", centre.x * dbu, centre.y * dbu)
            if net is not None:
                nets.append(net)
        if len(nets) != 2:
            raise CentroidError(f"the rppd body at {body.bbox()} has {len(nets)} heads")
        terminals.append(nets)

    # join the two terminal nets of every body that is not shorted
    parent = {}

    def root(net):
        key = net.cluster_id
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for first, second in terminals:
        if first.cluster_id != second.cluster_id:
            parent[root(first)] = root(second)
    labels = {}
    for first, second in terminals:
        for net in (first, second):
            label = connectivity.label(net)
            if label:
                labels.setdefault(root(net), set()).add(label)

    found, reached = [], set()
    for body, (first, second) in zip(bodies, terminals):
        if first.cluster_id == second.cluster_id:
            continue
        group = labels.get(root(first), set())
        if not group:
            raise CentroidError(f"the chain of the rppd body at {body.bbox()} reaches no labelled pin")
        if group <= {"sub"}:
            continue
        area, (x, y) = polygon_centroid(body, dbu)
        found.append(("+".join(sorted(group)), area, x, y))
        reached |= {first.cluster_id, second.cluster_id}
    return found, reached


def capacitor_elements(connectivity):
    """MIM plates, grouped by the label of their top plate; a plate tied to its bottom plate is a dummy."""
    dbu = connectivity.layout.dbu
    found, terminals = [], set()
    for plate in connectivity.polygons(connectivity.layers["MIM"]):
        centre = plate.bbox().center()
        top_net = connectivity.net_at("MIM", centre.x * dbu, centre.y * dbu)
        bottom_net = connectivity.net_at("Metal5", centre.x * dbu, centre.y * dbu)
        top, bottom = connectivity.label(top_net), connectivity.label(bottom_net)
        if top is None or bottom is None:
            raise CentroidError(f"a plate of the MIM at {plate.bbox()} reaches no labelled pin")
        if top == bottom:
            continue
        area, (x, y) = polygon_centroid(plate, dbu)
        found.append((top, area, x, y))
        terminals |= {top_net.cluster_id, bottom_net.cluster_id}
    return found, terminals


def centroids(found):
    """{group: (x, y, area, count)} of area-weighted centroids."""
    groups = {}
    for group, area, x, y in found:
        total, sum_x, sum_y, count = groups.get(group, (0.0, 0.0, 0.0, 0))
        groups[group] = (total + area, sum_x + area * x, sum_y + area * y, count + 1)
    return {group: (sum_x / total, sum_y / total, total, count) for group, (total, sum_x, sum_y, count) in groups.items()}


def distance_nm(groups):
    """Largest distance between the centroids of any two groups, in nm."""
    if len(groups) < 2:
        raise CentroidError(f"{len(groups)} matched group found, so there is nothing to match")
    return max(math.hypot(a[0] - b[0], a[1] - b[1]) * 1000 for a, b in itertools.combinations(groups.values(), 2))


def pin_problems(connectivity, terminals):
    """Labelled pins that are one net, or that reach no matched device; sub is the substrate and is left out."""
    labels = {}
    for metal in METALS:
        for text, x, y in connectivity.texts(metal, "text"):
            net = connectivity.net_at(metal, x, y)
            if net is None:
                raise CentroidError(f"the pin {text} at ({x:g}, {y:g}) lies on no {metal}")
            labels.setdefault(net.cluster_id, set()).add(text)
    problems = []
    for cluster, names in labels.items():
        if len(names) > 1:
            problems.append(f"the pins {' and '.join(sorted(names))} are one net")
        if cluster not in terminals and names - {"sub"}:
            problems.append(f"the pin {' and '.join(sorted(names - {'sub'}))} reaches no matched device")
    return sorted(problems)


def check(path, cell_name=None):
    """(cell, groups, distance in nm, passed) of one GDS cell.

    A cell whose pins are shorted together, or whose pin reaches no matched
    device (a whole group gone), fails before its centroids are compared.
    """
    connectivity = Connectivity(path, cell_name)
    found, terminals = elements(connectivity)
    problems = pin_problems(connectivity, terminals)
    if problems:
        raise CentroidError("; ".join(problems))
    groups = centroids(found)

    # Round away the float noise of the centroid sums, far below the 1 nm database unit.
    distance = round(distance_nm(groups), 6)
    return connectivity.name, groups, distance, distance <= LIMIT_NM


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that the matched groups of each cell share one centroid.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed, worst = 0, None
    for path in arguments.gds:
        try:
            name, groups, distance, passed = check(path)
        except (CentroidError, GdsError) as error:
            print(f"centroid: FAIL {path}: {error}")
            failed += 1
            continue
        for group, (x, y, area, count) in sorted(groups.items()):
            print(f"centroid: {name} group {group}: {count} elements, {area:.3f} um2, centroid ({x:.4f}, {y:.4f}) um")
        verdict = "pass" if passed else "FAIL"
        print(f"centroid: {verdict} {name}: largest distance {distance:.2f} nm (limit {LIMIT_NM:g} nm)")
        if not passed:
            failed += 1
        if worst is None or distance > worst[1]:
            worst = (name, distance)
    if worst:
        print(f"centroid: largest distance over the cells {worst[1]:.2f} nm in {worst[0]}")
    print(f"centroid: {len(arguments.gds) - failed} of {len(arguments.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
