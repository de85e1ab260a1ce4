"""The VGA stage laid out whole from the primitives

Run as `klayout -zz -r blocks/vga_stage/layout.py` from the project's root. It reads
the stage's netlist, build/netlist/vga_stage.spice, draws every instance inside the
block that TABLE names for it, places the blocks in the rows of FLOORPLAN, routes
every net on Metal4 (across) and Metal5 (along), and writes build/gds/vga_stage.gds.

Every block is drawn by its primitive at the sizes that the netlist gives, so a
size changed in the schematic reaches the layout at the next build. The layout
report, build/gds/vga_stage.layout.json, says of each block whether it is a swept
cell of signoff/primitives.toml, and a test holds every block of the stage to one;
a fault's patched schematic may draw a block of another size.
"""

import dataclasses
import json
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.getcwd())

from lewtile.draw import METALS, VIAS, Box, Canvas  # noqa: E402
from lewtile.kit import Kit, ParameterError, new_layout, snap  # noqa: E402
from lewtile.registry import Builder  # noqa: E402
from lewtile.sweep import DEFAULT_RING, cell_names  # noqa: E402

NETLIST = "build/netlist/vga_stage.spice"
GDS = "build/gds/vga_stage.gds"
TOP = "vga_stage"


class LayoutError(RuntimeError):
    pass


# Which block draws each instance of the schematic, and in which group of it.
# An hbt_pair takes its sides (side A gives c1 and b1); a mos_array and a res_array
# take their groups in order; a mim_cap takes one instance. A mos_array's gate nets
# are numbered in the order given by "gates", so that the block is the swept cell.
@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    primitive: str
    groups: tuple
    fixed: dict = dataclasses.field(default_factory=dict)
    gates: tuple = ()


# A MOS array of ROWS rows takes the fewest rows (1 or an even number) in which it is at most
# MOST_WIDTH wide with its ring, so that a larger size, such as a fault's doubled tails,
# still fits the floorplan's width
ROWS = "fewest"
MOST_WIDTH = 130.0
ROW_CHOICES = (1, 2, 4, 6, 8)

TABLE = (
    # side A of every pair in the core holds the devices whose collector is x1n (or outp);
    # with side A of pairs B and C given to x1p instead, the routes came out 21% apart
    # in wiring capacitance, against 12% this way (signoff extract, 2026-12-20)
    Block("pair_a", "hbt_pair", (("XQA1", "XQA2", "XQA3", "XQA4"), ("XQA5", "XQA6", "XQA7", "XQA8")),
          {"pattern": "1d", "dummies": 1}),
    Block("pair_b", "hbt_pair", (("XQB3", "XQB4"), ("XQB1", "XQB2")), {"pattern": "1d", "dummies": 1}),
    Block("pair_c", "hbt_pair", (("XQC3", "XQC4"), ("XQC1", "XQC2")), {"pattern": "1d", "dummies": 1}),
    Block("injector", "hbt_pair", (("XQI2", "XQI4"), ("XQI1", "XQI3")), {"pattern": "1d", "dummies": 1}),
    Block("tail_bank", "mos_array", (("XMR",), ("XMT2",), ("XMTI",), ("XMTE",), ("XMCN",)),
          {"fingers": 2, "rows": ROWS, "dummies": 1}),
    Block("steering", "mos_array", (("XMSB",), ("XMSA",), ("XMDA",), ("XMDB",)),
          {"fingers": 2, "rows": ROWS, "dummies": 1}, gates=("na", "nb")),
    Block("pmos_copies", "mos_array", (("XMP0",), ("XMPF",), ("XMPT",)), {"fingers": 2, "rows": 1, "dummies": 1}),
    Block("control_pair", "mos_array", (("XMCA",), ("XMCB",)), {"fingers": 2, "rows": 1, "dummies": 1},
          gates=("vref", "vctl")),
    Block("ea_pair", "mos_array", (("XME1",), ("XME2",)), {"fingers": 2, "rows": 1, "dummies": 1},
          gates=("sensep", "sensen")),
    Block("r1", "res_array", (("XR1P",), ("XR1N",)), {"connection": "parallel", "dummies": 1}),
    Block("r2", "res_array", (("XR2P",), ("XR2N",)), {"connection": "parallel", "dummies": 1}),
    Block("lowpass", "res_array", (("XRSP1", "XRSP2", "XRSP3", "XRSP4"), ("XRSN1", "XRSN2", "XRSN3", "XRSN4")),
          {"connection": "series", "dummies": 1}),
    Block("ea_loads", "res_array", (("XRE1",), ("XRE2",)), {"connection": "parallel", "dummies": 1}),
    Block("divider", "res_array", (("XRV1", "XRV2", "XRV3", "XRV4", "XRV5"), ("XRV6", "XRV7")),
          {"connection": "series", "dummies": 1}),
    Block("cs", "mim_cap", (("XCS",),)),
    Block("cea", "mim_cap", (("XCEA",),)),
)

# Rows of blocks from the bottom up, each row left to right. Each block drops onto
# what lies below it over its width, so a tall block may reach into the rows above
# it and the blocks of those rows sit beside it. Neighbouring rings abut, so all
# the rings join on vss. A block marked "flip" is mirrored about its horizontal axis.
FLOORPLAN = (
    (("steering", ""),),
    (("tail_bank", ""),),
    (("pair_a", ""), ("injector", "")),
    (("pair_b", ""), ("r1", "flip"), ("pair_c", ""), ("r2", "")),
    (("pmos_copies", ""),),
    (("control_pair", ""), ("divider", ""), ("ea_pair", ""), ("ea_loads", ""), ("lowpass", "")),
    (("cs", ""), ("cea", "")),
)

# Ports of the stage, and where each is labelled: at the left or right edge, or on its wiring
PORTS = {"vdd": "", "vss": "", "inp": "left", "inn": "left", "outp": "right", "outn": "right",
         "vctl": "", "iref": ""}

# Nets routed in this order, the critical ones first, each with its wire width in um
NETS = (("x1p", 0.6), ("x1n", 0.6), ("outp", 0.6), ("outn", 0.6), ("vdd", 2.0), ("vss", 1.2), ("ea", 0.6),
        ("eb", 0.6), ("e2", 0.6), ("ei", 0.6), ("sensep", 0.4), ("sensen", 0.4), ("eada", 0.4), ("eadb", 0.4),
        ("es", 0.4), ("pref", 0.4), ("na", 0.4), ("nb", 0.4), ("cs", 0.4), ("vref", 0.4), ("vctl", 0.4),
        ("iref", 0.4), ("inp", 0.4), ("inn", 0.4))

# The block whose source bar is tied to its ring, which puts vss on the joined rings
VSS_RING = "tail_bank"

# Space kept between wires of different nets on one metal, above the wide-metal rule (Mn_e)
SPACE = 0.3

# The two halves of each differential signal net keep PAIR_SPACE apart on the routing
# metals, because their coupling counts twice for a differential signal; the offset
# loop's nets carry only the slow correction and keep the common space
PARTNERS = {"x1p": "x1n", "x1n": "x1p", "outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}
PAIR_SPACE = 1.5

# Every other net keeps CRITICAL_SPACE from the high-impedance signal nets on the routing
# metals: a bias trunk beside x1n at the common space added 12 fF to it
CRITICAL = ("x1p", "x1n", "outp", "outn")
CRITICAL_SPACE = 1.0

# Metal wider than WIDE keeps WIDE_SPACE from other nets (Mn_f for runs over 10 um, with a margin)
WIDE = 5.0
WIDE_SPACE = 0.65

# Step of the searches for a trunk's y and a tap's place along its track
STEP = 0.2


# The netlist

@dataclasses.dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


NODES = {"npn13G2": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2}


def value(text, where):
    """A number such as 10u or 2 in the netlist's units, lengths in um."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)", text)
    if not match:
        raise LayoutError(f"{where}: {text!r} is not a number that the layout reads")
    return float(match.group(1))


def read_netlist(path=NETLIST):
    """The ports and the instances of the subcircuit vga_stage."""
    if not os.path.isfile(path):
        raise LayoutError(f"no netlist {path}; run make stage-netlist first")
    ports, instances, inside = None, {}, False
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for number, line in enumerate(joined, 1):
        words = re.sub(r"\s*=\s*", "=", line.strip()).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == TOP:
            ports, inside = tuple(words[2:]), True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        where = f"{path}:{number}"
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = plain[-1]
        if model not in NODES:
            raise LayoutError(f"{where}: {words[0]} is a {model}, which no block of the stage draws")
        if len(plain) != NODES[model] + 2:
            raise LayoutError(f"{where}: {words[0]} has {len(plain) - 2} nodes, not {NODES[model]}")
        instances[words[0].upper()] = Instance(words[0].upper(), tuple(plain[1:-1]), model,
                                               {key.lower(): value(text, where) for key, text in params.items()})
    if ports is None:
        raise LayoutError(f"{path}: no .subckt {TOP}")
    return ports, instances


# The blocks

def same(values, what, names):
    found = sorted(set(values))
    if len(found) != 1:
        raise LayoutError(f"{', '.join(names)}: {what} differs ({', '.join(str(item) for item in found)})")
    return found[0]


def hbt_parameters(block, instances):
    sides = [[instances[name] for name in side] for side in block.groups]
    if len(sides) != 2 or len(sides[0]) != len(sides[1]):
        raise LayoutError(f"{block.name}: a pair needs two sides of equal units")
    nx = [int(same([device.params.get("nx", 1) for device in side], "Nx", [device.name for device in side]))
          for side in sides]
    nets = {}
    for pins, side in zip((("c1", "b1"), ("c2", "b2")), sides):
        names = [device.name for device in side]
        nets[pins[0]] = same([device.nodes[0] for device in side], "the collector net", names)
        nets[pins[1]] = same([device.nodes[1] for device in side], "the base net", names)
    every = [device for side in sides for device in side]
    nets["e"] = same([device.nodes[2] for device in every], "the emitter net", [device.name for device in every])
    nets["sub"] = same([device.nodes[3] for device in every], "the substrate net", [device.name for device in every])
    parameters = dict(block.fixed, units=len(sides[0]), nx_a=nx[0], nx_b=nx[1])
    return parameters, nets


def mos_parameters(block, instances):
    groups = [[instances[name] for name in group] for group in block.groups]
    if any(len(group) != 1 for group in groups):
        raise LayoutError(f"{block.name}: each group of a MOS array is one instance")
    devices = [group[0] for group in groups]
    names = [device.name for device in devices]
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(same([d.model for d in devices], "the model", names))
    if kind is None:
        raise LayoutError(f"{block.name}: {', '.join(names)} are not hv MOS devices")
    fingers = block.fixed["fingers"]
    finger = same([device.params["w"] / device.params.get("ng", 1) for device in devices], "the finger width", names)
    length = same([device.params["l"] for device in devices], "the gate length", names)
    counts = []
    for device in devices:
        units = device.params.get("ng", 1) * device.params.get("m", 1) / fingers
        if units != int(units):
            raise LayoutError(f"{device.name}: {device.params.get('ng', 1):g} fingers are not whole units of {fingers}")
        counts.append(int(units))
    nets = {f"d{index}": device.nodes[0] for index, device in enumerate(devices)}
    nets["s"] = same([device.nodes[2] for device in devices], "the source net", names)
    body = same([device.nodes[3] for device in devices], "the body net", names)
    if kind == "pmos" and body != nets["s"]:
        raise LayoutError(f"{block.name}: a pmos array ties its n-well to its source, not to {body}")
    gate_nets = [device.nodes[1] for device in devices]
    order = list(block.gates) or list(dict.fromkeys(gate_nets))
    for net in gate_nets:
        if net not in order:
            raise LayoutError(f"{block.name}: the gate net {net} is not among {order}")
    gates = tuple(order.index(net) for net in gate_nets) if len(set(gate_nets)) > 1 else ()
    for index, net in enumerate(order):
        if net in gate_nets:
            nets[f"g{index}"] = net
    parameters = dict(block.fixed, kind=kind, w=round(finger * fingers, 6), l=length, groups=tuple(counts),
                      gates=gates)
    return parameters, nets, body


def res_parameters(block, instances):
    groups = [[instances[name] for name in group] for group in block.groups]
    every = [device for group in groups for device in group]
    names = [device.name for device in every]
    device = same([item.model for item in every], "the model", names)
    w = same([item.params["w"] for item in every], "w", names)
    l = same([item.params["l"] for item in every], "l", names)
    substrate = same([item.nodes[2] for item in every], "the substrate net", names)
    nets, counts = {}, []
    for index, group in enumerate(groups):
        if block.fixed["connection"] == "parallel":
            if len(group) != 1:
                raise LayoutError(f"{block.name}: a parallel group is one instance with m units")
            counts.append(int(group[0].params.get("m", 1)))
        else:
            for first, second in zip(group, group[1:]):
                if first.nodes[1] != second.nodes[0]:
                    raise LayoutError(f"{first.name} and {second.name} are not a chain in the table's order")
            if any(item.params.get("m", 1) != 1 for item in group):
                raise LayoutError(f"{block.name}: a series chain takes units of m = 1")
            counts.append(len(group))
        nets[f"a{index}"] = group[0].nodes[0]
        nets[f"b{index}"] = group[-1].nodes[1]
    parameters = dict(block.fixed, device=device, w=w, l=l, groups=tuple(counts))
    return parameters, nets, substrate


def block_parameters(block, instances):
    """The primitive's parameters and the net of each pin, from the instances the table names."""
    for group in block.groups:
        for name in group:
            if name not in instances:
                raise LayoutError(f"{block.name}: the table names {name}, which the netlist does not hold")
    if block.primitive == "hbt_pair":
        parameters, nets = hbt_parameters(block, instances)
        substrate = nets.pop("sub")
    elif block.primitive == "mos_array":
        parameters, nets, substrate = mos_parameters(block, instances)
        if parameters["kind"] == "pmos":
            substrate = "vss"
    elif block.primitive == "res_array":
        parameters, nets, substrate = res_parameters(block, instances)
    else:
        device = instances[block.groups[0][0]]
        parameters = {"w": device.params["w"], "l": device.params["l"]}
        nets, substrate = {"top": device.nodes[0], "bot": device.nodes[1]}, "vss"
    return parameters, nets, substrate


def check_table(instances):
    named = [name for block in TABLE for group in block.groups for name in group]
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise LayoutError(f"the table names {', '.join(twice)} in more than one block")
    left = sorted(set(instances) - set(named))
    if left:
        raise LayoutError(f"the table gives no block to {', '.join(left)}")
    placed = [name for row in FLOORPLAN for name, _ in row]
    missing = sorted({block.name for block in TABLE} - set(placed))
    if missing:
        raise LayoutError(f"the floorplan places no {', '.join(missing)}")


# Placement

@dataclasses.dataclass
class Placed:
    block: Block
    drawn: object
    trans: db.DCplxTrans
    nets: dict
    box: Box

    def pin_box(self, name):
        pin = self.drawn.pins[name]
        box = db.DBox(pin.box.left, pin.box.bottom, pin.box.right, pin.box.top).transformed(self.trans)
        return pin.metal, Box.from_dbox(box)


def orientation(mark):
    if mark == "flip":
        return db.DCplxTrans(1.0, 0.0, True, 0.0, 0.0)
    if mark == "turn":
        return db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    return db.DCplxTrans()


def place_rows(drawn):
    """The transformation and box of every block: each row from the left, each block dropped onto the skyline."""
    margin = 2 * 0.2  # the select margins of two abutting rings (guard_ring.SELECT_MARGIN)
    placed, skyline, fillers = {}, [], []  # skyline: (left, right, top) of every placed box
    for row in FLOORPLAN:
        x = 0.0
        for name, mark in row:
            area = drawn[name].area
            turned = db.DBox(area.left, area.bottom, area.right, area.top).transformed(orientation(mark))
            left, right = x, x + turned.width()
            under = [(low, high, top) for low, high, top in skyline if low < right - margin and high > left + margin]
            y = max(top for _, _, top in under) - margin if under else 0.0
            shift = db.DVector(snap(x - turned.left), snap(y - turned.bottom))
            trans = db.DCplxTrans(shift) * orientation(mark)
            box = Box.from_dbox(turned.moved(shift))
            placed[name] = (trans, box)

            # a lower ring that the block does not quite reach is joined to its ring
            for low, high, top in under:
                gap = box.bottom + margin - top
                if 0.001 < gap < FILL_REACH:
                    fillers.append(Box(max(low, box.left) + margin / 2, top - margin / 2 - RING_OVERLAP,
                                       min(high, box.right) - margin / 2, box.bottom + margin / 2 + RING_OVERLAP))
            skyline.append((box.left, box.right, box.top))
            x += turned.width() - margin
    return placed, fillers


# A lower ring nearer than FILL_REACH to the ring of the block above it is joined to it by
# a strip of the rings' diffusion, select and Metal1, which reaches RING_OVERLAP into each ring
FILL_REACH = 1.0
RING_OVERLAP = 0.3


def fill_rings(canvas, fillers):
    for box in fillers:
        canvas.rect("Activ", box.left, box.bottom, box.right, box.top)
        canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
        canvas.rect("pSD", box.left - 0.2, box.bottom - 0.2, box.right + 0.2, box.top + 0.2)


# Routing space: what each metal holds, by net

class Space:
    """The shapes on every metal, by net; a new shape must keep SPACE from every other net's."""

    def __init__(self, layout):
        self.layout = layout
        self.shapes = {metal: {} for metal in METALS}
        self.wide = {metal: {} for metal in METALS}

    def region(self, box):
        scale = 1 / self.layout.dbu
        return db.Region(db.Box(round(box.left * scale), round(box.bottom * scale),
                                round(box.right * scale), round(box.top * scale)))

    def add_region(self, metal, net, region):
        held = self.shapes[metal].setdefault(net, db.Region())
        held.insert(region)
        broad = region.sized(-round(WIDE / 2 / self.layout.dbu)).sized(round(WIDE / 2 / self.layout.dbu))
        if not broad.is_empty():
            self.wide[metal].setdefault(net, db.Region()).insert(broad)

    def add(self, metal, net, box):
        self.add_region(metal, net, self.region(box))

    def keep_out(self, metal, region):
        self.shapes[metal].setdefault(KEEP_OUT, db.Region()).insert(region)

    def kept_out(self, metal, box):
        held = self.shapes[metal].get(KEEP_OUT)
        test = self.region(Box(box.left - SPACE, box.bottom - SPACE, box.right + SPACE, box.top + SPACE))
        return held is not None and not (held & test).is_empty()

    def clear(self, metal, net, box):
        test = self.region(Box(box.left - SPACE, box.bottom - SPACE, box.right + SPACE, box.top + SPACE))
        partner = PARTNERS.get(net)
        apart = self.region(Box(box.left - PAIR_SPACE, box.bottom - PAIR_SPACE, box.right + PAIR_SPACE,
                                box.top + PAIR_SPACE))
        wide_apart = self.region(Box(box.left - CRITICAL_SPACE, box.bottom - CRITICAL_SPACE,
                                     box.right + CRITICAL_SPACE, box.top + CRITICAL_SPACE))
        for other, held in self.shapes[metal].items():
            if other == net:
                continue
            near = test
            if metal in ("Metal4", "Metal5"):
                if other == partner:
                    near = apart
                elif net in CRITICAL or other in CRITICAL:
                    near = wide_apart
            if not (held & near).is_empty():
                return False
        wide_test = self.region(Box(box.left - WIDE_SPACE, box.bottom - WIDE_SPACE, box.right + WIDE_SPACE,
                                    box.top + WIDE_SPACE))
        for other, held in self.wide[metal].items():
            if other != net and not (held & wide_test).is_empty():
                return False
        return True


FOREIGN = "(foreign)"

# Keep every routed shape, of the MIM's own nets too, off the MIM on Metal5. The extraction
# decks take the Metal5 under a MIM as its bottom terminal, and klayout-pex finds no cap_cmim
# where a top-cell wire lies there beside the PCell's plate.
KEEP_OUT = "(keep-out)"
KEEP_OUT_METALS = ("Metal5",)


def fill_space(space, layout, placed, kit):
    """Every block's metal goes into the space: the polygons under a pin on that pin's net, the rest as foreign.

    A pin on Metal1 also owns the Metal2 polygon over its centre, such as the strap on a source bar.
    """
    for name, item in placed.items():
        cell = item.drawn.cell
        pins_by_metal = {}
        for pin_name, net in item.nets.items():
            metal, box = item.pin_box(pin_name)
            pins_by_metal.setdefault(metal, []).append((box, net))
            if metal == "Metal1":
                pins_by_metal.setdefault("Metal2", []).append((box, net))
        for metal in METALS:
            layer = layout.layer(*kit.layer(metal))
            trans = db.ICplxTrans(item.trans, layout.dbu)
            region = db.Region(cell.begin_shapes_rec(layer)).transformed(trans).merged()
            for polygon in region.each():
                net = FOREIGN
                for box, pin_net in pins_by_metal.get(metal, ()):
                    centre = db.Point(round(box.center[0] / layout.dbu), round(box.center[1] / layout.dbu))
                    if polygon.inside(centre):
                        net = pin_net
                space.add_region(metal, net, db.Region(polygon))

        # mark the block's MIMs
        mim = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("MIM")))).transformed(
            db.ICplxTrans(item.trans, layout.dbu)).merged()
        if not mim.is_empty():
            for metal in KEEP_OUT_METALS:
                space.keep_out(metal, mim)


# Taps and stacks

def track_of(layout, kit, item, pin_name):
    """The polygon of the pin's own metal under the pin, as a box, and whether it runs across (True) or along."""
    metal, box = item.pin_box(pin_name)
    layer = layout.layer(*kit.layer(metal))
    region = db.Region(item.drawn.cell.begin_shapes_rec(layer)).transformed(
        db.ICplxTrans(item.trans, layout.dbu)).merged()
    centre = db.Point(round(box.center[0] / layout.dbu), round(box.center[1] / layout.dbu))
    for polygon in region.each():
        if polygon.inside(centre):
            return metal, box, polygon
    raise LayoutError(f"{item.block.name}: the pin {pin_name} lies on no {metal}")


def strap_over(layout, kit, item, box):
    """The block's Metal2 polygon over the centre of a Metal1 pin, if it covers the pin box."""
    layer = layout.layer(*kit.layer("Metal2"))
    region = db.Region(item.drawn.cell.begin_shapes_rec(layer)).transformed(
        db.ICplxTrans(item.trans, layout.dbu)).merged()
    scale = 1 / layout.dbu
    pin = db.Region(db.Box(round(box.left * scale), round(box.bottom * scale), round(box.right * scale),
                           round(box.top * scale)))
    for polygon in region.each():
        if (pin - db.Region(polygon)).is_empty():
            return polygon
    return None


def stack_boxes(canvas, lower, upper, x, y, first_cuts, upper_cuts=2):
    """The via arrays of a stack from lower to upper at (x, y): (lower, upper, columns, rows, pad box) each.

    The first array has first_cuts = (columns, rows), to land on its pin's track;
    the others are upper_cuts x upper_cuts. Every pad holds its cuts with the end cap (Vn_c1) on all
    sides, except across a one-cut first array, which keeps the least enclosure to
    fit its track.
    """
    arrays = []
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(start, stop):
        cut = VIAS[(METALS[index], METALS[index + 1])]
        size, space = canvas.cut(cut)
        least = canvas.enclosure(cut)
        cap = canvas.rule("V1_c1" if cut == "Via1" else "Vn_c1")
        columns, rows = first_cuts if index == start else (upper_cuts, upper_cuts)
        span_x, span_y = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        if index == start and columns != rows:
            # one cut across the track: the end caps lie along it
            half_x = span_x / 2 + (cap if columns > rows else least)
            half_y = span_y / 2 + (cap if rows > columns else least)
        elif index == start and columns == 1:
            half_x, half_y = span_x / 2 + cap, span_y / 2 + least
        else:
            half_x, half_y = span_x / 2 + cap, span_y / 2 + cap
        if index != start:
            half_x, half_y = max(half_x, 0.2), max(half_y, 0.2)
        arrays.append((METALS[index], METALS[index + 1], columns, rows,
                       Box(x - half_x, y - half_y, x + half_x, y + half_y)))
    return arrays


# Two cuts of 0.19 um at 0.22 um with the least enclosure (Vn_c) on both sides
TWO_ACROSS = 0.61


def first_cuts(bbox, across, most=2):
    """Cuts of the first array on a track: up to `most` along a track long enough, two across one that
    holds them with the least enclosure, such as a resistor array's joint track."""
    along, over = (bbox.width(), bbox.height()) if across else (bbox.height(), bbox.width())
    cuts_along = max(1, min(most, int((along - 0.4) // 0.41))) if along >= 1.0 else 1
    cuts_over = 2 if over >= TWO_ACROSS else 1
    return (cuts_along, cuts_over) if across else (cuts_over, cuts_along)


class Vias:
    """Every via array drawn by the router, so that two arrays of one net never crowd each other's cuts.

    An array whose cuts would come nearer than the least via space (Vn_b) to an
    array of its own net is not drawn; its pads and the other's are joined on both
    metals instead, and the other's cuts carry it.
    """

    def __init__(self, canvas, space=None):
        self.canvas = canvas
        self.space = space
        self.drawn = []  # (cut layer, net, cut box, pad box)

    def place(self, net, lower, upper, x, y, columns, rows, pad):
        canvas = self.canvas
        cut = VIAS[(lower, upper)]
        size, space = canvas.cut(cut)
        half_x = (columns * size + (columns - 1) * space) / 2
        half_y = (rows * size + (rows - 1) * space) / 2
        cuts = Box(x - half_x, y - half_y, x + half_x, y + half_y)
        pads = Box(x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        for layer, other_net, other_cuts, other_pads in self.drawn:
            if layer != cut or other_net != net:
                continue
            if (cuts.left < other_cuts.right + space and other_cuts.left < cuts.right + space
                    and cuts.bottom < other_cuts.top + space and other_cuts.bottom < cuts.top + space):
                joined = Box(min(pads.left, other_pads.left), min(pads.bottom, other_pads.bottom),
                             max(pads.right, other_pads.right), max(pads.top, other_pads.top))
                for metal in (lower, upper):
                    canvas.rect(metal, joined.left, joined.bottom, joined.right, joined.top)

                    # the joined pads go into the space, so that close_gaps sees them
                    if self.space is not None:
                        self.space.add(metal, net, joined)
                return joined
        self.drawn.append((cut, net, cuts, pads))
        return canvas.via(lower, upper, x, y, columns=columns, rows=rows, pad=pad)


def draw_stack(vias, net, arrays):
    for lower, upper, columns, rows, box in arrays:
        x, y = box.center
        vias.place(net, lower, upper, x, y, columns, rows, (box.width / 2, box.height / 2))


# The router: one Metal4 trunk a net, and a Metal5 branch from each tap to it

@dataclasses.dataclass
class Tap:
    net: str
    metal: str
    x: float
    y: float
    stack: list
    branch_x: float
    stub: object


# Where the tracks of a pair are tapped, from the pair's middle
PAIR_TAPS = {"c1": -1.5, "c2": 1.5, "b1": -4.5, "b2": 4.5, "e": 0.0}

# The first via array of a load path (R26) takes up to 4 cuts along its track, the rest 2;
# every array above it is 2 x 2. Arrays of 3 x 3 on the load paths cut their wiring
# resistance by a fifth but raised x1n's wiring capacitance from 46 to 59 fF (signoff
# extract, 2026-12-20), so they were left out.
LOAD_NETS = ("x1p", "x1n", "outp", "outn", "vdd")

# The supply's arrays are 3 x 3, because vdd carries no signal and its wiring capacitance does
# not count; its stacks held 9 of the 11 ohm from the vdd pin to each load (R26)
SUPPLY_NETS = ("vdd",)


def cuts_of(net):
    return 3 if net in SUPPLY_NETS else 2


def along_of(net):
    return 4 if net in LOAD_NETS else 2


def pad_of(net):
    """Half size of the pads of a junction or landing array of the net."""
    count = cuts_of(net)
    return round((count * 0.19 + (count - 1) * 0.22) / 2 + 0.15, 3)


# How far a boxed-in pin may leave along its own metal before its stack
ESCAPES = (0.8, 1.2, 1.6, 2.0, 2.5, 3.0)

# A trunk nearer its tap than CLOSE joins the tap's own Metal4 pad and needs no branch;
# from CLOSE to APART the junction's cuts would crowd the tap's, so no trunk runs there
CLOSE = 0.4
APART = 1.0

# Sideways steps of a branch from its tap, along a Metal4 stub, when the tap's own column is taken
JOGS = (0.0,) + tuple(sign * step for step in (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0) for sign in (1, -1))


class Router:
    """Taps first, then one Metal4 trunk a net with a Metal5 branch from each tap.

    Every pin's tap is chosen and drawn, a via stack from its metal to Metal5, before
    any trunk, so that no trunk can take the place that a later net's tap needs.
    """

    def __init__(self, canvas, space, extent):
        self.canvas = canvas
        self.space = space
        self.extent = extent
        self.trunks = {}
        self.taps = {}
        self.vias = Vias(canvas, space)

    def candidates(self, layout, kit, item, pin_name, prefer_x, most=2):
        """Tap places along the pin's track, nearest the preferred place first.

        A pin on Metal1 with a Metal2 strap of its net over it, such as a strapped
        source bar, is tapped on the strap, whose vias to the bar are already drawn.
        """
        metal, box, polygon = track_of(layout, kit, item, pin_name)
        if metal == "Metal1":
            strap = strap_over(layout, kit, item, box)
            if strap is not None:
                metal, polygon = "Metal2", strap
        bbox = polygon.bbox().to_dtype(layout.dbu)
        across = bbox.width() >= bbox.height()
        cuts = first_cuts(bbox, across, most)
        places = []
        if across:
            y = box.center[1]
            low, high = bbox.left + 0.5, bbox.right - 0.5
            steps = int((high - low) / STEP) + 1
            places = [(snap(low + step * STEP), snap(y)) for step in range(steps)] if high >= low else []
            places.sort(key=lambda place: abs(place[0] - prefer_x))
        else:
            x = box.center[0]
            low, high = bbox.bottom + 0.5, bbox.top - 0.5
            steps = int((high - low) / STEP) + 1
            places = [(snap(x), snap(low + step * STEP)) for step in range(steps)] if high >= low else []
            places.sort(key=lambda place: abs(place[1] - box.center[1]))
        if not places:
            places = [(snap(box.center[0]), snap(box.center[1]))]
        return metal, polygon, cuts, places

    def fits_stack(self, net, boxes, polygon, layout):
        first_lower, _, _, _, first = boxes[0]
        pad = self.space.region(first)
        track = polygon if isinstance(polygon, db.Region) else db.Region(polygon)
        if not (pad - track).is_empty():
            return "off its track"
        for lower, upper, _, _, box in boxes:
            for metal in (lower, upper):
                if metal != first_lower and not self.space.clear(metal, net, box):
                    return f"stack on {metal}"
        return ""

    def reserve(self, net, item, pin, prefer_x, layout, kit):
        """Choose and draw the tap of one pin: the first place along its track whose stack is clear."""
        metal, polygon, cuts, places = self.candidates(layout, kit, item, pin, self.prefer(item, pin, prefer_x),
                                                       along_of(net))
        reasons = {}
        half = pad_of(net)
        for x, y in places:
            if self.space.kept_out(metal, Box(x - half, y - half, x + half, y + half)):
                reasons["over a MIM"] = reasons.get("over a MIM", 0) + 1
                continue
            boxes = (stack_boxes(self.canvas, metal, "Metal5", x, y, cuts, cuts_of(net))
                     if metal != "Metal5" else [])
            reason = self.fits_stack(net, boxes, polygon, layout) if boxes else ""
            if reason:
                reasons[reason] = reasons.get(reason, 0) + 1
                continue
            draw_stack(self.vias, net, boxes)
            for lower, upper, _, _, box in boxes:
                self.space.add(lower, net, box)
                self.space.add(upper, net, box)
            tap = Tap(net, metal, x, y, boxes, x, None)
            self.taps[(item.block.name, pin)] = tap
            return tap

        # A pin boxed in on its own metal leaves it along a short stub of that metal first, to a
        # pad that takes a 2 x 2 array where it fits: a single cut there held 9 ohm of x1n's load path.
        if metal != "Metal5":
            _, pin_box = item.pin_box(pin)
            cx, cy = pin_box.center
            for first, half_stub in (((2, 2), 0.3), ((1, 1), 0.15)):
                for reach in ESCAPES:
                    for dx, dy in ((0, -1), (0, 1), (-1, 0), (1, 0)):
                        x, y = snap(cx + dx * reach), snap(cy + dy * reach)
                        stub = Box(min(cx, x) - half_stub, min(cy, y) - half_stub, max(cx, x) + half_stub,
                                   max(cy, y) + half_stub)
                        if not self.space.clear(metal, net, stub):
                            reasons["escape"] = reasons.get("escape", 0) + 1
                            continue
                        boxes = stack_boxes(self.canvas, metal, "Metal5", x, y, first, cuts_of(net))
                        first_pad = boxes[0][4]
                        pad = Box(min(x - 0.3, first_pad.left), min(y - 0.3, first_pad.bottom),
                                  max(x + 0.3, first_pad.right), max(y + 0.3, first_pad.top))
                        if not self.space.clear(metal, net, pad):
                            reasons["escape pad"] = reasons.get("escape pad", 0) + 1
                            continue
                        grown = db.Region(polygon) + self.space.region(pad)
                        reason = self.fits_stack(net, boxes, grown, layout)
                        if reason:
                            reasons["escape " + reason] = reasons.get("escape " + reason, 0) + 1
                            continue
                        self.canvas.rect(metal, stub.left, stub.bottom, stub.right, stub.top)
                        self.canvas.rect(metal, pad.left, pad.bottom, pad.right, pad.top)
                        self.space.add(metal, net, stub)
                        self.space.add(metal, net, pad)
                        draw_stack(self.vias, net, boxes)
                        for lower, upper, _, _, box in boxes:
                            self.space.add(lower, net, box)
                            self.space.add(upper, net, box)
                        tap = Tap(net, metal, x, y, boxes, x, None)
                        self.taps[(item.block.name, pin)] = tap
                        return tap
        raise LayoutError(f"{item.block.name}.{pin} of the net {net} has no clear place for its tap ({reasons})")

    def prefer(self, item, pin, prefer_x):
        # a pair's tracks are tapped near their middle, where the pair reads the same from
        # both ends, each track at its own place so that the branches pass each other
        if item.block.primitive == "hbt_pair":
            return item.box.center[0] + PAIR_TAPS.get(pin, 0.0)
        return prefer_x

    def route(self, net, width, pins, edge=None):
        """Route one net from its taps: pins are (placed block, pin name); edge extends the trunk."""
        taps = [self.taps[(item.block.name, pin)] for item, pin in pins]
        self.names = [f"{item.block.name}.{pin}" for item, pin in pins]
        self.misses, self.reasons = {}, {}
        middle = sum(tap.y for tap in taps) / len(taps)
        span = max(self.extent.top - middle, middle - self.extent.bottom)
        for step in range(int(span / STEP) + 1):
            for sign in ((0,) if step == 0 else (1, -1)):
                trunk_y = snap(middle + sign * step * STEP)
                if not self.extent.bottom + 1 < trunk_y < self.extent.top - 1:
                    continue
                plan = self.try_trunk(net, width, taps, trunk_y, edge)
                if plan is not None:
                    self.draw(net, width, plan, trunk_y)
                    return plan
        worst = max(self.misses.items(), key=lambda item: item[1])[0] if self.misses else "the trunk"
        raise LayoutError(f"no route for the net {net}: {worst} found no branch in the most trunk places "
                          f"({self.reasons.get(worst, {})} at the last)")

    def try_branch(self, net, width, tap, trunk_y, reasons):
        """A branch from the tap straight to the trunk, or stepped aside on a Metal4 stub first."""
        def miss(reason):
            reasons[reason] = reasons.get(reason, 0) + 1

        for jog in JOGS:
            branch_x = snap(tap.x + jog)
            stub = None
            if jog != 0.0:
                half = pad_of(net)
                stub = Box(min(tap.x, branch_x) - half, tap.y - half, max(tap.x, branch_x) + half, tap.y + half)
                if not self.space.clear("Metal4", net, stub) or not self.space.clear(
                        "Metal5", net, Box(branch_x - half, tap.y - half, branch_x + half, tap.y + half)):
                    miss("stub")
                    continue
            rise = abs(tap.y - trunk_y)
            if CLOSE <= rise < max(APART, 2 * pad_of(net)):
                miss("too close to its trunk")
                continue
            branch = Box(branch_x - width / 2, min(tap.y, trunk_y) - width / 2, branch_x + width / 2,
                         max(tap.y, trunk_y) + width / 2)
            if not self.space.clear("Metal5", net, branch):
                miss("branch")
                continue
            half = pad_of(net)
            junction = Box(branch_x - half, trunk_y - half, branch_x + half, trunk_y + half)
            if not self.space.clear("Metal4", net, junction) or not self.space.clear("Metal5", net, junction):
                miss("junction")
                continue
            return dataclasses.replace(tap, branch_x=branch_x, stub=stub)
        return None

    def try_trunk(self, net, width, taps, trunk_y, edge):
        routed = []
        for number, tap in enumerate(taps):
            reasons = {}
            found = self.try_branch(net, width, tap, trunk_y, reasons)
            if found is None:
                name = self.names[number]
                self.misses[name] = self.misses.get(name, 0) + 1
                self.reasons[name] = reasons
                return None
            routed.append(found)
        half = max(width / 2, pad_of(net))
        left = min(tap.branch_x for tap in routed) - half
        right = max(tap.branch_x for tap in routed) + half
        if edge == "left":
            left = self.extent.left
        elif edge == "right":
            right = self.extent.right
        trunk = Box(left, trunk_y - half, right, trunk_y + half)
        if not self.space.clear("Metal4", net, trunk):
            self.misses["the trunk"] = self.misses.get("the trunk", 0) + 1
            return None
        return routed, trunk

    def draw(self, net, width, plan, trunk_y):
        taps, trunk = plan
        canvas = self.canvas
        for tap in taps:
            if tap.stub is not None:
                if tap.metal == "Metal5":
                    # a pin on Metal5 drops to its stub
                    drop = self.vias.place(net, "Metal4", "Metal5", tap.x, tap.y, 2, 2, (0.35, 0.35))
                    self.space.add("Metal4", net, drop)
                stub = canvas.rect("Metal4", tap.stub.left, tap.stub.bottom, tap.stub.right, tap.stub.top)
                self.space.add("Metal4", net, stub)
                half = pad_of(net)
                landing = self.vias.place(net, "Metal4", "Metal5", tap.branch_x, tap.y, cuts_of(net), cuts_of(net),
                                          (half, half))
                self.space.add("Metal4", net, landing)
                self.space.add("Metal5", net, landing)
            if abs(tap.y - trunk_y) < CLOSE and tap.stub is None:
                # the trunk runs over the stack's own Metal4 pad, which joins them
                continue
            if abs(tap.y - trunk_y) < CLOSE:
                # the trunk runs over the stub's landing, which joins them on Metal4
                continue
            branch = canvas.rect("Metal5", tap.branch_x - width / 2, min(tap.y, trunk_y),
                                 tap.branch_x + width / 2, max(tap.y, trunk_y))
            self.space.add("Metal5", net, branch)
            half = pad_of(net)
            junction = self.vias.place(net, "Metal4", "Metal5", tap.branch_x, trunk_y, cuts_of(net), cuts_of(net),
                                       (half, half))
            self.space.add("Metal4", net, junction)
            self.space.add("Metal5", net, junction)
        box = canvas.rect("Metal4", trunk.left, trunk.bottom, trunk.right, trunk.top)
        self.space.add("Metal4", net, box)
        self.trunks[net] = box


# Links

# Pairs of blocks whose tracks of one net are joined directly, beside the routed trunk: a
# load's track to the collector track of the pair next to it, and the collector tracks of
# two pairs that abut end to end. A route from a load to a pair passes six via arrays,
# which held 20 to 27 ohm of every load path (R26).
LINKS = (
    ("x1p", "r1", "pair_a"),
    ("x1n", "r1", "pair_b"),
    ("x1p", "r1", "pair_b"),
    ("x1n", "r1", "pair_a"),
    ("x1p", "pair_a", "injector"),
    ("x1n", "pair_a", "injector"),
    ("outp", "r2", "pair_c"),
    ("outn", "r2", "pair_c"),
)

# Load tracks that their links alone join to their nets, without a tap and a branch of their own
UNTAPPED = (("x1p", "r1"),)

# Width of a link, the least overlap of a bar with a track, and the most Via3 cuts of a
# jumper's landing along its track
LINK_WIDTH = 0.6
LINK_OVERLAP = 0.2
LINK_CUTS = 4


def link_track(layout, kit, item, net):
    """The bounding box of the block's Metal3 track on the net."""
    pins = [pin for pin, pin_net in item.nets.items() if pin_net == net]
    if len(pins) != 1:
        raise LayoutError(f"{item.block.name}: {len(pins)} pins on {net}, so the track to link is not clear")
    metal, _, polygon = track_of(layout, kit, item, pins[0])
    if metal != "Metal3":
        raise LayoutError(f"{item.block.name}.{pins[0]} is on {metal}, and a link joins Metal3 tracks")
    return Box.from_dbox(polygon.bbox().to_dtype(layout.dbu))


def spread(low, high, prefer, pitch=STEP):
    """Places from low to high at pitch, the nearest to prefer first."""
    if high < low:
        return []
    places = [snap(low + step * pitch) for step in range(int((high - low) / pitch) + 1)]
    return sorted(places, key=lambda place: abs(place - prefer))


def straight_bars(first, second):
    """Metal3 bars that join two tracks facing each other, one above the other or end to end."""
    left, right = max(first.left, second.left), min(first.right, second.right)
    bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
    bars = []
    for width in (LINK_WIDTH, 0.4, 0.3):
        if right - left >= width:
            low, high = sorted((first, second), key=lambda box: box.bottom)
            for x in spread(left + width / 2, right - width / 2, (left + right) / 2):
                bars.append(Box(x - width / 2, low.center[1], x + width / 2, high.center[1]))
        elif top - bottom > -width:
            near, far = sorted((first, second), key=lambda box: box.left)
            low_edge = max(first.bottom, second.bottom) + LINK_OVERLAP - width
            high_edge = min(first.top, second.top) - LINK_OVERLAP
            for y in spread(low_edge, high_edge, (low_edge + high_edge) / 2):
                bars.append(Box(near.right - LINK_OVERLAP, y, far.left + LINK_OVERLAP, y + width))
    return bars


def landings(canvas, track, prefer_x):
    """Via3 arrays along a track, of LINK_CUTS cuts down to one, each size nearest prefer_x first:
    (x, y, columns, half width, half height)."""
    size, space = canvas.cut("Via3")
    cap = canvas.rule("Vn_c1")
    most = max(1, min(LINK_CUTS, int((track.width - 2 * cap + space) // (size + space))))
    y = snap(track.center[1])
    found = []
    for columns in range(most, 0, -1):
        half_x = (columns * size + (columns - 1) * space) / 2 + cap
        half_y = size / 2 + canvas.enclosure("Via3")
        places = spread(track.left + half_x, track.right - half_x, prefer_x, JUMPER_PITCH)
        found += [(x, y, columns, half_x, half_y) for x in places[:JUMPER_PLACES]]
    return found


def jumpers(canvas, first, second):
    """Metal4 jumpers between landings on the two tracks, least resistance first: down from one landing,
    across at some height, and down to the other, as (start, end, rects)."""
    half = LINK_WIDTH / 2
    starts = landings(canvas, first, second.center[0])
    ends = landings(canvas, second, first.center[0])
    low = min(first.bottom, second.bottom) - JUMPER_REACH
    high = max(first.top, second.top) + JUMPER_REACH
    heights = spread(low, high, second.center[1])
    plans = []
    for start in starts:
        for end in ends:
            for y in heights:
                length = abs(start[1] - y) + abs(start[0] - end[0]) + abs(y - end[1])
                ohms = length * SHEET / LINK_WIDTH + CUT * (1 / start[2] + 1 / end[2])
                plans.append((ohms, start, end, y))
    plans.sort(key=lambda plan: plan[0])
    for _, start, end, y in plans:
        (x1, y1), (x2, y2) = start[:2], end[:2]
        rects = [Box(x1 - half, min(y1, y) - half, x1 + half, max(y1, y) + half),
                 Box(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half),
                 Box(x2 - half, min(y, y2) - half, x2 + half, max(y, y2) + half)]
        yield start, end, rects


# Landings tried on each track and their pitch, and how far beyond the two tracks a jumper may run across
JUMPER_PLACES = 40
JUMPER_PITCH = 0.6
JUMPER_REACH = 4.0

# Sheet resistance of Metal4 and the resistance of one via cut, in ohm, to rank the jumpers
SHEET = 0.088
CUT = 9.0


def draw_links(canvas, space, vias, layout, kit, placed):
    """Draw every link of LINKS: a Metal3 bar where one fits, else a Metal4 jumper on two Via3 arrays."""
    for net, first_name, second_name in LINKS:
        if first_name not in placed or second_name not in placed:
            raise LayoutError(f"the link of {net} names a block that the floorplan does not place")
        first = link_track(layout, kit, placed[first_name], net)
        second = link_track(layout, kit, placed[second_name], net)
        bar = next((bar for bar in straight_bars(first, second) if space.clear("Metal3", net, bar)), None)
        if bar is not None:
            canvas.rect("Metal3", bar.left, bar.bottom, bar.right, bar.top)
            space.add("Metal3", net, bar)
            continue
        clear = {}

        def free(box):
            key = (box.left, box.bottom, box.right, box.top)
            if key not in clear:
                clear[key] = space.clear("Metal4", net, box)
            return clear[key]

        for start, end, rects in jumpers(canvas, first, second):
            pads = [Box(x - half_x, y - LINK_WIDTH / 2, x + half_x, y + LINK_WIDTH / 2)
                    for x, y, _, half_x, _ in (start, end)]
            if all(free(box) for box in pads + rects):
                break
        else:
            raise LayoutError(f"no link of {net} from {first_name} to {second_name} is clear")
        for x, y, columns, half_x, half_y in (start, end):
            landing = vias.place(net, "Metal3", "Metal4", x, y, columns, 1, (half_x, half_y))
            space.add("Metal3", net, landing)
            space.add("Metal4", net, landing)
        for box in rects + pads:
            canvas.rect("Metal4", box.left, box.bottom, box.right, box.top)
            space.add("Metal4", net, box)


# The build

# Tracks of one net in one block, on one metal, at most this far apart are bridged
BRIDGE_REACH = 1.5


def bridge_pins(canvas, space, layout, kit, pins_of):
    """Join parallel tracks of one net in one block, such as the supply ends of two load groups,
    by a bridge on their metal, so that one tap serves both."""
    for net, pins in pins_of.items():
        kept = []
        for item, pin in pins:
            metal, box, polygon = track_of(layout, kit, item, pin)
            track = Box.from_dbox(polygon.bbox().to_dtype(layout.dbu))
            joined = False
            for other_item, other_pin, other_metal, other_track in kept:
                if other_item is not item or other_metal != metal:
                    continue
                left, right = max(track.left, other_track.left), min(track.right, other_track.right)
                gap = max(track.bottom, other_track.bottom) - min(track.top, other_track.top)
                if right - left < 1.0 or gap > BRIDGE_REACH:
                    continue
                x = snap((left + right) / 2)
                bridge = Box(x - 0.2, min(track.top, other_track.top) - 0.1, x + 0.2,
                             max(track.bottom, other_track.bottom) + 0.1)
                if not space.clear(metal, net, bridge):
                    continue
                canvas.rect(metal, bridge.left, bridge.bottom, bridge.right, bridge.top)
                space.add(metal, net, bridge)
                joined = True
                break
            if not joined:
                kept.append((item, pin, metal, track))
        pins_of[net] = [(item, pin) for item, pin, _, _ in kept]


def close_gaps(canvas, space, layout):
    """Fill every space or notch under the least space (Mn_b) between shapes of one net on one metal."""
    least = round(canvas.rule("Mn_b") / layout.dbu)
    filled = 0
    for metal in METALS[1:]:
        for net, held in list(space.shapes[metal].items()):
            if net in (FOREIGN, KEEP_OUT):
                continue
            merged = held.merged()
            pairs = merged.space_check(least) + merged.notch_check(least)
            for polygon in pairs.polygons().each():
                box = polygon.bbox().to_dtype(layout.dbu)
                canvas.rect(metal, box.left, box.bottom, box.right, box.top)
                filled += 1
    return filled


# Width and pitch of the Metal1 straps that tie a source bar to its ring
TIE = 0.6
TIE_PITCH = 5.0


def tie_sources(canvas, space, layout, kit, item):
    """Tie an nmos array's lowest source bar to the bottom side of its ring with Metal1 straps.

    The lowest source bar is the lowest Metal1 polygon of the array that runs over
    at least half its width; in an array of several rows it is the bottom row's.
    """
    if item.block.primitive != "mos_array" or item.drawn.parameters["enclosed"].parameters["kind"] != "nmos":
        raise LayoutError(f"{item.block.name}: only an nmos array's source bar is tied to its ring")
    layer = layout.layer(*kit.layer("Metal1"))
    core = item.drawn.parameters["enclosed"].cell
    region = db.Region(core.begin_shapes_rec(layer)).transformed(db.ICplxTrans(item.trans, layout.dbu)).merged()
    bars = [Box.from_dbox(polygon.bbox().to_dtype(layout.dbu)) for polygon in region.each()]
    bars = [bar for bar in bars if bar.width >= item.box.width / 2]
    if not bars:
        raise LayoutError(f"{item.block.name}: no source bar runs over half the array")
    bar = min(bars, key=lambda box: box.bottom)
    bottom = bar.bottom
    ring_middle = item.box.bottom + 0.2 + DEFAULT_RING["width"] / 2
    count = max(2, int(bar.width / TIE_PITCH))
    for index in range(count):
        x = snap(bar.left + TIE + index * (bar.width - 2 * TIE) / (count - 1))
        strap = canvas.rect("Metal1", x - TIE / 2, ring_middle, x + TIE / 2, bottom + 0.1)
        space.add("Metal1", item.nets["s"], strap)


def strip_labels(layout, top, kit):
    """Drop the pin labels of the blocks' own cells, on the metals' text layers; the stage labels its
    nets in its top cell. The kit's device texts, which the rule deck reads, stay."""
    layers = [layout.layer(*kit.layer(metal, "text")) for metal in METALS]
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layers:
            shapes = cell.shapes(index)
            for shape in [shape for shape in shapes.each(db.Shapes.STexts)]:
                shapes.erase(shape)


def draw_block(builder, layout, block, parameters):
    """The block in its ring; a MOS array of ROWS rows in the fewest rows that keep it within MOST_WIDTH."""
    if parameters.get("rows") != ROWS:
        core = builder.draw(block.primitive, **parameters)
        return builder.draw("guard_ring", enclosed=core, **DEFAULT_RING)
    for rows in ROW_CHOICES:
        before = {cell.cell_index() for cell in layout.each_cell()}
        try:
            core = builder.draw(block.primitive, **dict(parameters, rows=rows))
        except ParameterError:
            continue
        ring = builder.draw("guard_ring", enclosed=core, **DEFAULT_RING)
        if ring.area.width <= MOST_WIDTH:
            return ring
        # drop the cells of a choice that was too wide, and the builder's note of them
        drawn = [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]
        for name in [name for name, item in builder.drawn.items() if item.cell.cell_index() in drawn]:
            del builder.drawn[name]
        layout.delete_cells(drawn)
    raise LayoutError(f"{block.name}: no choice of rows keeps it within {MOST_WIDTH:g} um")


def build(netlist=NETLIST, out=GDS):
    ports, instances = read_netlist(netlist)
    check_table(instances)
    kit = Kit()
    layout = new_layout(kit)
    builder = Builder(kit, layout)
    swept = set(cell_names(kit))

    drawn, nets, substrates = {}, {}, {}
    for block in TABLE:
        parameters, block_nets, substrate = block_parameters(block, instances)
        ring = draw_block(builder, layout, block, parameters)
        drawn[block.name], nets[block.name], substrates[block.name] = ring, block_nets, substrate

    top = layout.create_cell(TOP)
    canvas = Canvas(kit, layout, top)
    placed = {}
    positions, fillers = place_rows(drawn)
    fill_rings(canvas, fillers)
    for name, (trans, box) in positions.items():
        block = next(item for item in TABLE if item.name == name)
        top.insert(db.DCellInstArray(drawn[name].cell.cell_index(), trans))
        placed[name] = Placed(block, drawn[name], trans, nets[name], box)
    strip_labels(layout, top, kit)

    space = Space(layout)
    fill_space(space, layout, placed, kit)
    extent = Box(min(p.box.left for p in placed.values()), min(p.box.bottom for p in placed.values()),
                 max(p.box.right for p in placed.values()), max(p.box.top for p in placed.values()))
    router = Router(canvas, space, extent)

    pins_of = {}
    for name, item in placed.items():
        for pin_name, net in item.nets.items():
            pins_of.setdefault(net, []).append((item, pin_name))
    # the rings abut and join on Metal1; the tail bank's source bar is tied to its ring
    tie_sources(canvas, space, layout, kit, placed[VSS_RING])
    routed = []
    bridge_pins(canvas, space, layout, kit, pins_of)
    draw_links(canvas, space, router.vias, layout, kit, placed)
    for net, name in UNTAPPED:
        pins_of[net] = [(item, pin) for item, pin in pins_of[net] if item.block.name != name]
    for net, _ in NETS:
        if net not in pins_of:
            raise LayoutError(f"the net {net} reaches no block")
        pins = pins_of[net]
        prefer_x = sum(item.pin_box(pin)[1].center[0] for item, pin in pins) / len(pins)
        for item, pin in pins:
            router.reserve(net, item, pin, prefer_x, layout, kit)
    for net, width in NETS:
        try:
            router.route(net, width, pins_of[net], edge=PORTS.get(net) or None)
        except LayoutError:
            # keep what was drawn, to see where the route was refused
            layout.write(out.replace(".gds", ".failed.gds"))
            raise
        routed.append(net)
    unrouted = sorted(set(pins_of) - set(routed))
    many = [net for net in unrouted if len(pins_of[net]) > 1]
    if many:
        raise LayoutError(f"the nets {', '.join(many)} have several pins and no route")

    close_gaps(canvas, space, layout)

    # label every routed net on its trunk, the ports at their edge
    for net in routed:
        trunk = router.trunks[net]
        side = PORTS.get(net)
        x = trunk.left + 0.3 if side == "left" else trunk.right - 0.3 if side == "right" else trunk.center[0]
        pin = Box(x - 0.2, trunk.bottom, x + 0.2, trunk.top)
        canvas.label(net, "Metal4", x, trunk.center[1], box=pin)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    bbox = top.dbbox()
    report = {"cell": TOP, "left": bbox.left, "bottom": bbox.bottom, "right": bbox.right, "top": bbox.top,
              "area_um2": round(bbox.width() * bbox.height(), 4),
              "blocks": {name: {"cell": item.drawn.cell.name, "swept": item.drawn.cell.name in swept,
                                "left": item.box.left, "bottom": item.box.bottom, "right": item.box.right,
                                "top": item.box.top} for name, item in placed.items()}}
    with open(out.replace(".gds", ".layout.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    print(f"layout: wrote {out}, {bbox.width():.2f} x {bbox.height():.2f} um, {report['area_um2']:.1f} um2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(build(out=os.environ.get("LEWTILE_STAGE_GDS", GDS)))
    except LayoutError as error:
        print(f"layout: {error}")
        sys.exit(1)
