"""Wiring resistance of load and emitter paths

The spec names the paths to check, each by the labels of its nets in the top
cell, in a TOML file:

    [[load]]
    supply = "vdd"   # supply net
    net = "x1p"      # net that the load drives

    [[emitter]]
    net = "ea"       # emitter node, labelled where the tail feed joins it

Any other table or key is an error.
"""

import argparse
import heapq
import itertools
import math
import os
import sys
import tomllib

from . import pending
from .gds import read_cell
from .. import models
from ..kit import Kit, KitError

CONDUCTORS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RESISTORS = ("rppd", "rhigh")
BIPOLAR = "npn13G2"
LOAD_FRACTION = 0.01
EMITTER_LIMIT_OHM = 0.5


class WireError(RuntimeError):
    pass


# Network reduction

def add_conductance(graph, first, second, conductance):
    if first == second:
        return
    graph.setdefault(first, {})
    graph.setdefault(second, {})
    graph[first][second] = graph[first].get(second, 0.0) + conductance
    graph[second][first] = graph[second].get(first, 0.0) + conductance


def reduce(graph, keep):
    """Eliminate every node outside `keep` by star-mesh transforms, least connected first.

    `graph` maps a node to {neighbour: conductance}. Returns the network between
    the kept nodes; a kept node that nothing reaches has no entries.
    """
    graph = {node: dict(edges) for node, edges in graph.items()}
    for node in keep:
        graph.setdefault(node, {})
    order = itertools.count()
    heap = [(len(edges), next(order), node) for node, edges in graph.items() if node not in keep]
    heapq.heapify(heap)
    while heap:
        degree, _, node = heapq.heappop(heap)
        if node not in graph or degree != len(graph[node]):
            continue
        edges = graph.pop(node)
        for neighbour in edges:
            del graph[neighbour][node]
        total = sum(edges.values())
        items = list(edges.items())

        # join every pair of neighbours through the removed node
        for index, (first, first_g) in enumerate(items):
            row = graph[first]
            scale = first_g / total
            for second, second_g in items[index + 1:]:
                conductance = scale * second_g
                row[second] = row.get(second, 0.0) + conductance
                column = graph[second]
                column[first] = column.get(first, 0.0) + conductance
        for neighbour in edges:
            if neighbour not in keep:
                heapq.heappush(heap, (len(graph[neighbour]), next(order), neighbour))
    return graph


def merge(into, graph):
    for first, edges in graph.items():
        into.setdefault(first, {})
        for second, conductance in edges.items():
            into[first][second] = into[first].get(second, 0.0) + conductance


def effective_resistance(graph, sources, sinks, what):
    """Resistance between two sets of nodes, each set joined into one port."""
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks:
        raise WireError(f"{what}: a port of the path is empty")

    # Ends that the extractor joins by a zero resistance are one node.
    if sources & sinks:
        return 0.0

    # join each set into one node
    joined = {}
    for first, edges in graph.items():
        for second, conductance in edges.items():
            a = "source" if first in sources else "sink" if first in sinks else first
            b = "source" if second in sources else "sink" if second in sinks else second
            if a != b:
                joined.setdefault(a, {})
                joined[a][b] = joined[a].get(b, 0.0) + conductance
    reduced = reduce(joined, {"source", "sink"})
    conductance = reduced["source"].get("sink", 0.0)
    if not conductance > 0 or not math.isfinite(conductance):
        raise WireError(f"{what}: the network is singular, because no drawn path joins its two ends")
    return 1.0 / conductance


# Kit constants

def technology(interconnect):
    """The extractor's stack: layer ids, conductors and vias, from the kit's ITF values."""
    import klayout.pex as pex

    tech = pex.RExtractorTech()
    ids = {name: index for index, name in enumerate(CONDUCTORS + VIAS, 1)}
    for name in CONDUCTORS:
        if name not in interconnect.sheet:
            raise WireError(f"the kit's interconnect stack gives no sheet resistance for {name}")
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = interconnect.sheet[name]
        tech.add_conductor(conductor)
    for name in VIAS:
        if name not in interconnect.vias:
            raise WireError(f"the kit's interconnect stack gives no resistance for {name}")
        lower, upper, area, per_cut = interconnect.vias[name]
        if lower not in ids or upper not in ids:
            raise WireError(f"the kit's {name} joins {lower} and {upper}, which the check does not hold")
        via = pex.RExtractorTechVia()
        via.bottom_conductor, via.cut_layer, via.top_conductor = ids[lower], ids[name], ids[upper]

        # The extractor takes ohm um2 and divides by the drawn cut area.
        via.resistance = per_cut * area
        tech.add_via(via)
    return tech, ids


# Layout

class Device:
    """One placed kit device: its kind, pins in top-cell database units, and a resistor's drawn size."""

    def __init__(self, kind, pins, size=None):
        self.kind, self.pins, self.size = kind, pins, size
        self.nets = {}

    def where(self, dbu, pin):
        centre = self.pins[pin][1].bbox().center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


class Wiring:
    """A flattened GDS cell, its metal nets, top-cell labels and kit devices, and the reduced network of each net.

    The sheet resistance of Metal1 to TopMetal2 and the resistance of a cut of
    Via1 to TopVia2 come from the kit's ITF stack. Ports sit on the pin shapes
    of the kit's PCells, because the kit's models already hold the resistance
    inside a device cell: the npn13G2 collector, base and emitter (the
    Metal1.pin or Metal2.pin shape under the C, B or E text) and the two
    Metal1.pin heads of an rppd or rhigh. A label is a port at its point. Note
    that the extractor counts squares to the centre of a pin shape. A device
    whose three pins are one net is a shorted dummy.
    """

    def __init__(self, path, cell_name=None, kit=None, interconnect=None):
        import klayout.db as db

        self.db = db
        if not os.path.isfile(path):
            raise WireError(f"{path}: no GDS")
        try:
            self.kit = kit or Kit()
            interconnect = interconnect or models.read_interconnect()
        except (KitError, models.ModelError) as error:
            raise WireError(str(error)) from None
        self.tech, self.ids = technology(interconnect)
        layout, cell = read_cell(path, cell_name, WireError)
        self.path, self.layout, self.cell, self.dbu = path, layout, cell, layout.dbu
        self.name = cell.name

        # read labels and devices before flattening
        self.labels = self._labels()
        self.devices = self._devices()
        cell.flatten(True)

        # join the metals through their vias
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {name: l2n.make_layer(self.index(name), name) for name in CONDUCTORS + VIAS}
        for name in CONDUCTORS:
            l2n.connect(self.regions[name])
        for name in VIAS:
            lower, upper = interconnect.vias[name][:2]
            l2n.connect(self.regions[lower], self.regions[name])
            l2n.connect(self.regions[name], self.regions[upper])
        l2n.extract_netlist()
        self.l2n = l2n

        # put every pin on its net
        self.ports = {}
        for number, device in enumerate(self.devices):
            for pin, (metal, polygon) in device.pins.items():
                net = self.net_at(metal, polygon)
                if net is None:
                    raise WireError(f"the {pin} pin of the {device.kind} at {device.where(self.dbu, pin)} "
                                    f"lies on no {metal}")
                device.nets[pin] = net.cluster_id
                self.ports.setdefault(net.cluster_id, []).append(((number, pin), metal, polygon))
        self._nets = {}
        self._networks = {}

    def index(self, name, purpose="drawing"):
        try:
            layer, datatype = self.kit.layer(name, purpose)
        except KitError as error:
            raise WireError(str(error)) from None
        return self.layout.layer(layer, datatype)

    def _labels(self):
        """(text, metal, point) of every label on a metal's text layer in the top cell."""
        found = []
        for metal in CONDUCTORS:
            for shape in self.cell.shapes(self.index(metal, "text")).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, metal, self.db.Point(text.x, text.y)))
        return found

    def _devices(self):
        """Every placed npn13G2, rppd and rhigh below the top cell, with its pins in top-cell units."""
        db = self.db
        kinds = {}
        for index in self.cell.called_cells():
            cell = self.layout.cell(index)
            kind = cell.name.split("$")[0]
            if kind in (BIPOLAR,) + RESISTORS:
                kinds[index] = (kind, self._pins(cell, kind))
        devices = []
        if not kinds:
            return devices
        instances = db.RecursiveInstanceIterator(self.layout, self.cell)
        instances.targets = list(kinds)
        while not instances.at_end():
            trans = instances.trans() * instances.current_inst_element().specific_cplx_trans()
            kind, (pins, size) = kinds[instances.inst_cell().cell_index()]
            placed = {pin: (metal, polygon.transformed(trans)) for pin, (metal, polygon) in pins.items()}
            devices.append(Device(kind, placed, size))
            instances.next()
        return devices

    def _pins(self, cell, kind):
        """Pins of a device cell in its own units, and a resistor body's drawn (w, l) in um."""
        db = self.db

        def shapes(name, purpose):
            return [shape.polygon for shape in cell.shapes(self.index(name, purpose)).each() if shape.is_box()
                    or shape.is_polygon() or shape.is_path()]

        if kind == BIPOLAR:
            texts = {}
            for shape in cell.shapes(self.index("TEXT")).each():
                if shape.is_text() and shape.text_string in ("C", "B", "E"):
                    texts.setdefault(shape.text_string, []).append(db.Point(shape.text.x, shape.text.y))
            pins = {}
            for pin, metal in (("C", "Metal1"), ("B", "Metal1"), ("E", "Metal2")):
                if len(texts.get(pin, [])) != 1:
                    raise WireError(f"the {kind} cell {cell.name} has {len(texts.get(pin, []))} {pin} texts on TEXT")
                under = [polygon for polygon in shapes(metal, "pin") if polygon.inside(texts[pin][0])]
                if not under:
                    raise WireError(f"the {kind} cell {cell.name} has no {metal}.pin shape under its {pin} text")
                if len(under) > 1:
                    raise WireError(f"the {kind} cell {cell.name} has {len(under)} {metal}.pin shapes "
                                    f"under its {pin} text")
                pins[pin] = (metal, under[0])
            return pins, None

        heads = shapes("Metal1", "pin")
        if len(heads) != 2:
            raise WireError(f"the {kind} cell {cell.name} has {len(heads)} Metal1.pin heads, not 2")
        body = db.Region()
        for polygon in shapes("PolyRes", "drawing"):
            body.insert(polygon)
        body.merge()
        if body.count() != 1 or not body[0].is_box():
            raise WireError(f"the {kind} cell {cell.name} has no single rectangular PolyRes body")
        box = body[0].bbox()
        first, second = (head.bbox().center() for head in heads)
        along_y = abs(first.y - second.y) >= abs(first.x - second.x)
        width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
        return {"head1": ("Metal1", heads[0]), "head2": ("Metal1", heads[1])}, (width * self.dbu, length * self.dbu)

    # Nets

    def net_at(self, metal, polygon):
        """The metal net under a pin polygon, probed at a point inside it."""
        point = polygon.bbox().center()
        if not polygon.inside(point):
            trapezoids = self.db.Region(polygon).decompose_trapezoids_to_region()
            point = trapezoids[0].bbox().center()
        return self.l2n.probe_net(self.regions[metal], point.to_dtype(self.dbu))

    def net_of(self, cluster_id):
        if not self._nets:
            circuit = self.l2n.netlist().circuit_by_name(self.name)
            if circuit is not None:
                self._nets = {net.cluster_id: net for net in circuit.each_net()}
        return self._nets[cluster_id]

    def label_ports(self, name):
        """(net, port keys) of a label; every label of one name must sit on metal of one net."""
        found = [(index, metal, point) for index, (text, metal, point) in enumerate(self.labels) if text == name]
        if not found:
            raise WireError(f"no label {name} in the top cell {self.name}")
        nets = set()
        for index, metal, point in found:
            net = self.l2n.probe_net(self.regions[metal], point.to_dtype(self.dbu))
            if net is None:
                raise WireError(f"the label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) "
                                f"lies on no {metal}")
            nets.add(net.cluster_id)
        if len(nets) != 1:
            raise WireError(f"the labels {name} sit on {len(nets)} separate nets")
        return nets.pop(), [("label", index) for index, _, _ in found]

    def label_names(self, cluster_id):
        names = set()
        for text, metal, point in self.labels:
            net = self.l2n.probe_net(self.regions[metal], point.to_dtype(self.dbu))
            if net is not None and net.cluster_id == cluster_id:
                names.add(text)
        return names

    def network(self, cluster_id):
        """(graph, node of each port) of one net, reduced to its ports: every label and device pin on it.

        Ports that the extractor joins by a zero resistance share one node.
        """
        if cluster_id in self._networks:
            return self._networks[cluster_id]
        import klayout.pex as pex

        net = self.net_of(cluster_id)
        geometry = {}
        for name, region in self.regions.items():
            shapes = self.l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                geometry[self.ids[name]] = shapes

        # place labels as points and pins as polygons
        vertex, polygon, keys = {}, {}, {}
        for index, (text, metal, point) in enumerate(self.labels):
            probed = self.l2n.probe_net(self.regions[metal], point.to_dtype(self.dbu))
            if probed is not None and probed.cluster_id == cluster_id:
                layer = self.ids[metal]
                keys[(int(pex.RNodeType.VertexPort), layer, len(vertex.setdefault(layer, [])))] = ("label", index)
                vertex[layer].append(point)
        for key, metal, shape in self.ports.get(cluster_id, []):
            layer = self.ids[metal]
            keys[(int(pex.RNodeType.PolygonPort), layer, len(polygon.setdefault(layer, [])))] = key
            polygon[layer].append(shape)

        network = pex.RNetExtractor(self.dbu).extract(self.tech, geometry, vertex, polygon)

        # name the nodes
        names = {}
        for node in network.each_node():
            kind = int(node.type())
            if kind == int(pex.RNodeType.Internal):
                names[node.object_id()] = ("internal", cluster_id, node.object_id())
            else:
                names[node.object_id()] = keys[(kind, node.layer(), node.port_index())]

        # join the ends of every zero resistance
        parent = {}

        def root(name):
            parent.setdefault(name, name)
            while parent[name] != name:
                parent[name] = parent[parent[name]]
                name = parent[name]
            return name

        elements = [(names[element.a().object_id()], names[element.b().object_id()], element.resistance())
                    for element in network.each_element()]
        for first, second, resistance in elements:
            if not resistance > 0:
                parent[root(first)] = root(second)
        graph = {}
        for first, second, resistance in elements:
            if resistance > 0:
                add_conductance(graph, root(first), root(second), 1.0 / resistance)

        # A port that the extractor left out touches none of the net's conductors.
        nodes = {}
        present = set(names.values())
        for key in keys.values():
            nodes[key] = root(key) if key in present else None
        result = (reduce(graph, {node for node in nodes.values() if node is not None}), nodes)
        self._networks[cluster_id] = result
        return result

    def port_nodes(self, keys, nets):
        """Nodes of ports in the joined network of `nets`; a port that no conductor reaches is an error."""
        found = []
        for key in keys:
            for cluster_id in nets:
                nodes = self.network(cluster_id)[1]
                if key in nodes:
                    if nodes[key] is None:
                        raise WireError(f"the port {self.describe(key)} touches no conductor of its net")
                    found.append(nodes[key])
                    break
            else:
                raise WireError(f"the port {self.describe(key)} is on none of the path's nets")
        return found

    def where(self, key):
        if key[0] == "label":
            point = self.labels[key[1]][2]
            return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"
        return self.devices[key[0]].where(self.dbu, key[1]) + " um"

    def describe(self, key):
        if key[0] == "label":
            text, metal, point = self.labels[key[1]]
            return f"label {text} at {self.where(key)} on {metal}"
        return f"{key[1]} of the {self.devices[key[0]].kind} at {self.where(key)}"

    def is_dummy(self, device):
        return len(set(device.nets.values())) == 1


# Paths

def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


class Result:
    def __init__(self, kind, name, value=None, budget=None, text="", error=None):
        self.kind, self.name, self.value, self.budget, self.text, self.error = kind, name, value, budget, text, error

    @property
    def passed(self):
        return self.error is None and self.value <= self.budget + 1e-9

    def line(self):
        if self.error is not None:
            return f"wire_resistance: {self.kind} {self.name}: fail: {self.error}"
        verdict = "pass" if self.passed else "fail"
        return (f"wire_resistance: {self.kind} {self.name}: {self.value:.3f} ohm, budget {self.budget:.3f} ohm, "
                f"{self.text}: {verdict}")


def load_path(wiring, constants, supply, net):
    """Worst wiring resistance from a supply label to the collector pins on a load net, against 1% of the load.

    The path runs through the metal of the supply net to the heads of every rppd
    and rhigh that lies on a chain between the two nets, through their bodies
    (each from its drawn w and l with the kit's model), and on through the load
    net to each npn13G2 collector pin, with the other collector pins left open.
    Every label of the supply is joined into one port. The bodies alone, each
    net taken as one node, give the load as drawn, and the path less the load
    is the wiring.
    """
    supply_net, supply_ports = wiring.label_ports(supply)
    load_net, _ = wiring.label_ports(net)
    if supply_net == load_net:
        raise WireError(f"the labels {supply} and {net} are one net")
    pins = [(number, "C") for number, device in enumerate(wiring.devices)
            if device.kind == BIPOLAR and device.nets["C"] == load_net and not wiring.is_dummy(device)]
    if not pins:
        raise WireError(f"no npn13G2 collector pin is on {net}")

    # find the bodies on any path between the two nets
    bodies, adjacency = [], {}
    for number, device in enumerate(wiring.devices):
        if device.kind in RESISTORS and device.nets["head1"] != device.nets["head2"]:
            first, second = device.nets["head1"], device.nets["head2"]
            bodies.append((number, first, second))
            adjacency.setdefault(first, set()).add(second)
            adjacency.setdefault(second, set()).add(first)

    def reach(start, stop):
        seen, todo = {start}, [start]
        while todo:
            node = todo.pop()
            if node == stop:
                continue
            for neighbour in adjacency.get(node, ()):
                if neighbour not in seen:
                    seen.add(neighbour)
                    todo.append(neighbour)
        return seen

    from_supply = reach(supply_net, load_net)
    if load_net not in from_supply:
        raise WireError(f"no rppd or rhigh body joins {supply} to {net}")
    nets = (from_supply & reach(load_net, supply_net)) | {supply_net, load_net}
    used = [(number, first, second) for number, first, second in bodies if first in nets and second in nets]

    # bodies alone, each net taken as one node
    resistances = {}
    body_graph = {}
    for number, first, second in used:
        device = wiring.devices[number]
        try:
            resistances[number] = models.resistance(constants, device.kind, *device.size)
        except models.ModelError as error:
            raise WireError(f"the {device.kind} at {wiring.where((number, 'head1'))}: {error}") from None
        add_conductance(body_graph, first, second, 1.0 / resistances[number])
    body = effective_resistance(body_graph, {supply_net}, {load_net}, "the bodies")

    # wiring and bodies together
    graph = {}
    for cluster_id in nets:
        merge(graph, wiring.network(cluster_id)[0])
    for number, _, _ in used:
        heads = wiring.port_nodes([(number, "head1"), (number, "head2")], nets)
        add_conductance(graph, heads[0], heads[1], 1.0 / resistances[number])
    sources = wiring.port_nodes(supply_ports, nets)
    worst = None
    for pin in pins:
        sink = wiring.port_nodes([pin], nets)
        total = effective_resistance(graph, sources, sink, f"the collector pin at {wiring.where(pin)}")
        if worst is None or total > worst[0]:
            worst = (total, pin)
    total, pin = worst
    text = (f"worst of {count(len(pins), 'collector pin')} at {wiring.where(pin)}, path {total:.3f} ohm "
            f"less {body:.3f} ohm of {count(len(used), 'body', 'bodies')}")
    result = Result("load", f"{supply} to {net}", total - body, LOAD_FRACTION * body, text)
    result.body = body
    return result


def emitter_path(wiring, net):
    """Difference of the two sides' resistance from an emitter net's label to their emitter pins.

    The npn13G2 devices with their emitter pin on the net are put into two sides
    by the labelled net that their collector pin reaches. A side's resistance is
    taken from the label to all of its emitter pins joined as one port, with the
    other side's pins left open. The units of one side share a base and carry
    about equal currents, so the side's emitter follows this parallel value (a
    common trunk and n equal branches give the trunk and one branch over n).
    The mean of each pin taken alone would charge every branch with the whole
    side's current.
    """
    emitter_net, feed = wiring.label_ports(net)
    if len(feed) != 1:
        raise WireError(f"{len(feed)} labels {net}, so the feed is not one point")
    sides = {}
    for number, device in enumerate(wiring.devices):
        if device.kind == BIPOLAR and device.nets["E"] == emitter_net and not wiring.is_dummy(device):
            sides.setdefault(device.nets["C"], []).append((number, "E"))
    names = {}
    for collector, pins in sides.items():
        labels = wiring.label_names(collector)
        if not labels:
            raise WireError(f"the collector of the npn13G2 at {wiring.where((pins[0][0], 'C'))} "
                            "reaches no labelled net")
        names[collector] = "/".join(sorted(labels))
    if len(sides) != 2:
        listed = ", ".join(sorted(names.values())) or "none"
        raise WireError(f"the npn13G2 emitters on {net} have {len(sides)} collector nets ({listed}), not 2")
    source = wiring.port_nodes(feed, [emitter_net])
    graph = wiring.network(emitter_net)[0]
    values = []
    for collector in sorted(sides, key=lambda key: names[key]):
        pins = wiring.port_nodes(sides[collector], [emitter_net])
        value = effective_resistance(graph, source, pins, f"side {names[collector]}")
        values.append((names[collector], len(pins), value))
    (first, first_count, first_value), (second, second_count, second_value) = values
    text = (f"side {first} {first_value:.3f} ohm ({count(first_count, 'pin')}), "
            f"side {second} {second_value:.3f} ohm ({count(second_count, 'pin')})")
    result = Result("emitter", net, abs(first_value - second_value), EMITTER_LIMIT_OHM, text)
    result.sides = {first: first_value, second: second_value}
    return result


# Spec

def read_spec(path):
    """[(kind, {key: label}), ...] from a spec file."""
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except OSError as error:
        raise WireError(f"{path}: the spec cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: the spec is not TOML ({error})") from None
    unknown = set(spec) - {"load", "emitter"}
    if unknown:
        raise WireError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    paths = []
    for kind, keys in (("load", ("supply", "net")), ("emitter", ("net",))):
        entries = spec.get(kind, [])
        if not isinstance(entries, list):
            raise WireError(f"{path}: {kind} must be an array of tables, [[{kind}]]")
        for number, entry in enumerate(entries, 1):
            if not isinstance(entry, dict) or set(entry) != set(keys):
                raise WireError(f"{path}: {kind} entry {number} must hold exactly {', '.join(keys)}")
            for key in keys:
                if not isinstance(entry[key], str) or not entry[key].strip():
                    raise WireError(f"{path}: {kind} entry {number}: {key} must be a label name")
            paths.append((kind, dict(entry)))
    if not paths:
        raise WireError(f"{path}: the spec names no path")
    return paths


def check(gds, spec, cell_name=None):
    """Results of every path of a spec; a path that cannot be computed holds its error."""
    paths = read_spec(spec)
    wiring = Wiring(gds, cell_name)
    constants = None
    results = []
    for kind, entry in paths:
        try:
            if kind == "load":
                if constants is None:
                    try:
                        constants = models.read()
                    except models.ModelError as error:
                        raise WireError(str(error)) from None
                results.append(load_path(wiring, constants, entry["supply"], entry["net"]))
            else:
                results.append(emitter_path(wiring, entry["net"]))
        except WireError as error:
            name = f"{entry['supply']} to {entry['net']}" if kind == "load" else entry["net"]
            results.append(Result(kind, name, error=str(error)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the wiring resistance of load and emitter paths in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("spec")
    parser.add_argument("--cell", help="cell to check, if the GDS has more than one top cell")
    parser.add_argument("--pending", help="the pending list, whose lewtile:wire_resistance: rows are listed misses")
    arguments = parser.parse_args(argv)
    listed = set()
    try:
        if arguments.pending:
            listed = pending.read(arguments.pending)
        results = check(arguments.gds, arguments.spec, arguments.cell)
    except pending.PendingError as error:
        print(f"wire_resistance: fail: {error}")
        return 2
    except WireError as error:
        print(f"wire_resistance: fail: {error}")
        return 2

    # A crash of the extractor is an error of the check, never a pass.
    except Exception as error:
        print(f"wire_resistance: fail: the check stopped ({type(error).__name__}: {error})")
        return 2
    for result in results:
        print(result.line())
    errors = sum(result.error is not None for result in results)
    failed = sum(not result.passed for result in results)
    print(f"wire_resistance: {len(results) - failed} of {len(results)} paths pass")
    if errors:
        return 2
    misses = {key_of(result): result.line() for result in results if not result.passed}
    unlisted, kept, stale = pending.settle(misses, listed, PREFIX)
    for key in sorted(kept):
        print(f"wire_resistance: listed miss {key}")
    for key in stale:
        print(f"wire_resistance: nothing misses under the pending row {key}: remove the row")
    return 1 if unlisted or stale else 0


PREFIX = "lewtile:wire_resistance:"


def key_of(result):
    """The pending key of a path: lewtile:wire_resistance:load_x1p or lewtile:wire_resistance:emitter_ea."""
    net = result.name.split()[-1]
    return f"{PREFIX}{result.kind}_{net}"


if __name__ == "__main__":
    sys.exit(main())
