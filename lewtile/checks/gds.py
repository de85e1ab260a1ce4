"""Connectivity of a GDS cell"""

import os

from ..kit import Kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


class GdsError(RuntimeError):
    pass


def read_cell(path, cell_name=None, error=GdsError):
    """The layout of a GDS file and one cell of it: the named cell, or the only top cell.

    A missing or unreadable file, a missing cell, or several top cells where no
    cell is named raise error with the reason.
    """
    import klayout.db as db

    if not os.path.isfile(path):
        raise error(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise error(f"{path}: the GDS cannot be read ({str(problem).splitlines()[0]})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise error(f"{path}: {len(tops)} top cells, so the cell to check is not clear")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell


class Connectivity:
    """A flattened copy of one GDS cell, its drawn layers as regions, and its nets named by their labels.

    Diffusion is Activ outside gate poly. Contacts join diffusion and poly to
    Metal1, and the vias join the metals. Labels on a metal's text layer name
    the nets they touch.
    """

    def __init__(self, path, cell_name=None, kit=None):
        import klayout.db as db

        self.db = db
        if not os.path.isfile(path):
            raise GdsError(f"{path}: no GDS")
        kit = kit or Kit()
        layout, cell = read_cell(path, cell_name)
        self.path, self.layout, self.kit = path, layout, kit
        self.name = cell.name

        def index(name, purpose="drawing"):
            layer, datatype = kit.layer(name, purpose)
            return layout.layer(layer, datatype)

        self.index = index

        # keep the layers drawn outside the devices' own cells before flattening
        devices = self._device_cells(cell)
        self.outside_devices = {}
        for name in ("Activ", "pSD", "Cont", "NWell"):
            shapes = db.RecursiveShapeIterator(layout, cell, index(name))
            if devices:
                shapes.unselect_cells(list(devices))
            # copy the shapes now, because a region made from an iterator reads the layout lazily
            region = db.Region()
            region.insert(shapes)
            self.outside_devices[name] = region
        cell.flatten(True)
        self.cell = cell

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "EmWind", "TRANS", "PolyRes", "MIM", "Vmim") + METALS + VIAS:
            self.layers[name] = l2n.make_layer(index(name), name)
        layers = self.layers
        self.diffusion = layers["Activ"] - layers["GatPoly"]
        self.gate = layers["Activ"] & layers["GatPoly"]
        l2n.register(self.diffusion, "diffusion")
        l2n.register(self.gate, "gate")
        for name in ("GatPoly",) + METALS:
            l2n.connect(layers[name])
        l2n.connect(self.diffusion)
        l2n.connect(self.diffusion, layers["Cont"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            l2n.connect(layers[lower], layers[via])
            l2n.connect(layers[via], layers[upper])

        # a MIM plate reaches TopMetal1 through its own vias
        l2n.connect(layers["MIM"])
        l2n.connect(layers["MIM"], layers["Vmim"])
        l2n.connect(layers["Vmim"], layers["TopMetal1"])
        for metal in METALS:
            l2n.connect(layers[metal], l2n.make_text_layer(index(metal, "text"), metal + "_text"))
        l2n.extract_netlist()
        self.l2n = l2n
        circuit = l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise GdsError(f"{path}: the cell {cell.name} gave no netlist")
        self.nets = list(circuit.each_net())

    def _device_cells(self, cell):
        """Indexes of the cells below `cell` that draw a device of their own (emitter window or gate)."""
        found = set()
        for index in cell.called_cells():
            child = self.layout.cell(index)
            for name in ("EmWind", "GatPoly", "PolyRes", "MIM"):
                if not child.shapes(self.index(name)).is_empty():
                    found.add(index)
        return found

    def texts(self, layer_name, purpose="drawing"):
        """(string, x, y) of every text on a layer, in um."""
        found = []
        for shape in self.cell.shapes(self.index(layer_name, purpose)).each():
            if shape.is_text():
                text = shape.dtext
                found.append((text.string, text.x, text.y))
        return found

    def polygons(self, region):
        return list(region.merged().each())

    def net_at(self, layer_name, x, y):
        """The net of a drawn layer at a point in um, or None."""
        layer = self.layers[layer_name] if isinstance(layer_name, str) else layer_name
        return self.l2n.probe_net(layer, self.db.DPoint(x, y))

    def label(self, net):
        """The label that names a net, or None when no label touches it."""
        if net is None:
            return None
        name = net.name
        return name or None

    def nets_touching(self, layer, polygon):
        """Nets whose shapes on a layer touch a polygon."""
        probe = self.db.Region(polygon).sized(1)
        found = []
        for net in self.nets:
            shapes = self.l2n.shapes_of_net(net, layer, True)
            if not shapes.is_empty() and not (shapes & probe).is_empty():
                found.append(net)
        return found

    def um(self, value):
        return value * self.layout.dbu
