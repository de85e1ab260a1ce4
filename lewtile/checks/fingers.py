"""Finger width check against the schematic"""

import argparse
import collections
import dataclasses
import os
import re
import sys

from .gds import Connectivity, GdsError

# MOS models of the kit, by (thick gate oxide, p channel)
MODELS = {(True, False): "sg13_hv_nmos", (True, True): "sg13_hv_pmos",
          (False, False): "sg13_lv_nmos", (False, True): "sg13_lv_pmos"}

# Kit devices without a MOS gate, which the netlist may hold beside the MOS
OTHER_DEVICES = {name.lower() for name in (
    "npn13G2", "npn13G2l", "npn13G2v", "npn13G2_5t", "npn13G2l_5t", "npn13G2v_5t", "pnpMPA", "rppd", "rhigh",
    "rsil", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna", "ntap1", "ptap1", "bondpad")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
MOST_DEPTH = 20


class FingerError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """A kind of finger: its model and its width across and length along the channel, in nm."""

    model: str
    width: float
    length: float

    def __str__(self):
        return f"{self.model} w={self.width / 1000:g}u l={self.length / 1000:g}u"


@dataclasses.dataclass
class Result:
    cell: str
    drawn: collections.Counter
    schematic: collections.Counter
    dummies: collections.Counter
    problems: list

    @property
    def passed(self):
        return not self.problems


# Layout

def drawn_fingers(connectivity):
    """(active fingers, dummy fingers) of a flattened cell, each counted by its Finger kind.

    A dummy is a finger whose gate and both diffusions are one net, the tie that
    LVS drops as a shorted device; its counter key holds the tie's label too.
    """
    db = connectivity.db
    dbu = connectivity.layout.dbu
    cell = connectivity.cell

    def flat(name):
        region = db.Region(cell.begin_shapes_rec(connectivity.index(name)))
        region.merge()
        return region

    gates = db.Region()
    for polygon in connectivity.polygons(connectivity.gate):
        gates.insert(polygon)

    # sort the gates by oxide, well and select in bulk, keyed by their boxes, because gates never overlap
    def boxes(region):
        return {polygon.bbox() for polygon in region.each()}

    oxide, well, select = flat("ThickGateOx"), flat("NWell"), flat("pSD")
    thick, thin = boxes(gates.inside(oxide)), boxes(gates.outside(oxide))
    in_well, off_well = boxes(gates.inside(well)), boxes(gates.outside(well))
    selected, unselected = boxes(gates.inside(select)), boxes(gates.outside(select))

    active, dummies = collections.Counter(), collections.Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        where = f"the gate at {box.to_dtype(dbu)}"
        if not polygon.is_box():
            raise FingerError(f"{where} is not a rectangle, so its width cannot be told from its length")
        if box not in thick and box not in thin:
            raise FingerError(f"{where} lies partly under ThickGateOx")
        if box in in_well and box in selected:
            p_channel = True
        elif box in off_well and box in unselected:
            p_channel = False
        else:
            raise FingerError(f"{where} cannot be told n from p: it lies partly in NWell or pSD, "
                              "or in only one of them")

        # find the diffusion on two opposite sides; the channel runs between them
        middle = box.center()
        sides = {
            "x": (db.DPoint((box.left - 1) * dbu, middle.y * dbu), db.DPoint((box.right + 1) * dbu, middle.y * dbu)),
            "y": (db.DPoint(middle.x * dbu, (box.bottom - 1) * dbu), db.DPoint(middle.x * dbu, (box.top + 1) * dbu)),
        }
        nets = {axis: [connectivity.l2n.probe_net(connectivity.diffusion, point) for point in points]
                for axis, points in sides.items()}
        along = [axis for axis, found in nets.items() if all(net is not None for net in found)]
        stray = [axis for axis, found in nets.items() if any(net is not None for net in found) and axis not in along]
        if len(along) != 1 or stray:
            raise FingerError(f"{where} does not have diffusion on exactly two opposite sides")
        axis = along[0]
        length, width = (box.width(), box.height()) if axis == "x" else (box.height(), box.width())
        finger = Finger(MODELS[(box in thick, p_channel)], round(width * dbu * 1000, 3), round(length * dbu * 1000, 3))

        gate = connectivity.l2n.probe_net(connectivity.layers["GatPoly"], db.DPoint(middle.x * dbu, middle.y * dbu))
        terminals = {net.cluster_id for net in nets[axis]} | {gate.cluster_id if gate is not None else None}
        if len(terminals) == 1:
            dummies[(finger, connectivity.label(gate) or "an unlabelled net")] += 1
        else:
            active[finger] += 1
    return active, dummies


# Schematic

def number(text, where):
    """A SPICE number such as '10u' or '1e-6' in SI units."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise FingerError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def whole(text, where):
    value = number(text, where)
    if value != int(value) or value < 1:
        raise FingerError(f"{where}: {text!r} is not a whole number of at least 1")
    return int(value)


def read_netlist(path):
    """{subcircuit name: [(line number, words)]} of a SPICE netlist, names in lower case."""
    if not os.path.isfile(path):
        raise FingerError(f"{path}: no netlist")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FingerError(f"{path}: the netlist cannot be read ({error})") from None

    # join continuation lines, and drop comments
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FingerError(f"{path}:{line_number}: a continuation line opens the netlist")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((line_number, line))

    circuits, current = {}, None
    for line_number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FingerError(f"{path}:{line_number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise FingerError(f"{path}:{line_number}: .subckt without a name")
            current = words[1].lower()
            if current in circuits:
                raise FingerError(f"{path}:{line_number}: the subcircuit {words[1]} is defined twice")
            circuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise FingerError(f"{path}:{line_number}: .ends without .subckt")
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            raise FingerError(f"{path}:{line_number}: {words[0]} brings in another file, "
                              "which this check does not read")
        elif keyword[0] in "xm" and current is not None:
            circuits[current].append((line_number, words))
    if current is not None:
        raise FingerError(f"{path}: the subcircuit {current} has no .ends")
    return circuits


def schematic_fingers(path, cell_name):
    """(active fingers, dummy fingers) of one subcircuit and everything it instances.

    Each MOS instance of w, l, ng and m holds ng * m fingers of width w / ng. An
    instance whose drain, gate and source are one net is a dummy.
    """
    circuits = read_netlist(path)
    if cell_name.lower() not in circuits:
        names = ", ".join(sorted(circuits)) or "none"
        raise FingerError(f"{path}: no subcircuit {cell_name}; the netlist holds {names}")
    active, dummies = collections.Counter(), collections.Counter()

    def walk(name, multiplier, depth):
        if depth > MOST_DEPTH:
            raise FingerError(f"{path}: the subcircuit {name} is instanced more than {MOST_DEPTH} levels deep")
        for line, words in circuits[name]:
            where = f"{path}:{line}"
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise FingerError(f"{where}: {words[0]} names no model")
            model = plain[-1].lower()
            count = whole(values.get("m", "1"), where) * multiplier
            if model in circuits:
                walk(model, count, depth + 1)
                continue
            if model in MODELS.values():
                nodes = plain[:-1]
                if len(nodes) != 4:
                    raise FingerError(f"{where}: the {model} {words[0]} has {len(nodes)} nodes, not 4")
                for key in ("w", "l"):
                    if key not in values:
                        raise FingerError(f"{where}: the {model} {words[0]} has no {key}")
                fingers = whole(values.get("ng", "1"), where)
                width = number(values["w"], where) * 1e9 / fingers
                finger = Finger(model, round(width, 3), round(number(values["l"], where) * 1e9, 3))
                if len({node.lower() for node in nodes[:3]}) == 1:
                    dummies[(finger, nodes[0])] += fingers * count
                else:
                    active[finger] += fingers * count
            elif words[0][0].lower() == "m" or model not in OTHER_DEVICES:
                raise FingerError(f"{where}: {words[0]} is a {plain[-1]}, which is neither a known kit device "
                                  f"nor a subcircuit of the netlist")

    walk(cell_name.lower(), 1, 0)
    return active, dummies


# Comparison

def compare(drawn, schematic):
    """One sentence for each finger kind whose drawn count differs from the schematic's."""
    problems = []
    for finger in sorted(set(drawn) | set(schematic), key=lambda finger: (finger.model, finger.width, finger.length)):
        if drawn[finger] == schematic[finger]:
            continue
        if not schematic[finger]:
            problems.append(f"{drawn[finger]} fingers of {finger} are drawn, and the schematic has no such finger")
        elif not drawn[finger]:
            problems.append(f"the schematic has {schematic[finger]} fingers of {finger}, and none is drawn")
        else:
            problems.append(f"{drawn[finger]} fingers of {finger} are drawn against {schematic[finger]} "
                            "in the schematic")
    if not drawn and not schematic:
        problems.append("no MOS finger is drawn and the schematic has none, so there is nothing to compare")
    return problems


def check(gds, netlist, cell_name=None):
    if not os.path.isfile(netlist):
        raise FingerError(f"{netlist}: no netlist")
    connectivity = Connectivity(gds, cell_name)
    drawn, dummies = drawn_fingers(connectivity)
    schematic, _ = schematic_fingers(netlist, cell_name or connectivity.name)
    return Result(connectivity.name, drawn, schematic, dummies, compare(drawn, schematic))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare every drawn MOS finger of a cell with its schematic's w / ng.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="the GDS cell and the subcircuit to compare; the GDS's top cell when left out")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.gds, arguments.netlist, arguments.cell)
    except (FingerError, GdsError) as error:
        print(f"fingers: FAIL {error}")
        return 1
    for finger in sorted(result.drawn, key=lambda finger: (finger.model, finger.width, finger.length)):
        print(f"fingers: {result.cell}: {result.drawn[finger]} drawn, {result.schematic[finger]} in the schematic, "
              f"{finger}")
    for (finger, tie), count in sorted(result.dummies.items(), key=lambda item: (str(item[0][0]), item[0][1])):
        print(f"fingers: {result.cell}: {count} dummies tied to {tie}, {finger}")
    for problem in result.problems:
        print(f"fingers: {result.cell}: {problem}")
    print(f"fingers: {'pass' if result.passed else 'FAIL'} {result.cell}: "
          f"{sum(result.drawn.values())} fingers drawn, {sum(result.schematic.values())} in the schematic, "
          f"{sum(result.dummies.values())} dummies left out")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
