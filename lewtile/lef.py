"""LEF abstracts from GDS"""

import argparse
import dataclasses
import os
import re
import sys

import klayout.db as db

from .kit import Kit, KitError

TECH_LEF = os.path.join("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# Purposes whose texts label a metal, and purposes that are metal on the mask
LABEL_PURPOSES = ("text", "label", "pin", "drawing")
MASK_PURPOSES = ("drawing", "filler")

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
SYMBOL_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}

# Points of a POLYGON statement on one line
POINTS_PER_LINE = 6


class LefError(RuntimeError):
    pass


@dataclasses.dataclass
class Port:
    name: str
    direction: str = "INOUT"
    use: str = "SIGNAL"


@dataclasses.dataclass
class Tech:
    """The kit's LEF units, and the GDS layers of its routing layers, bottom up, by their LEF names."""

    units: int
    metals: dict
    labels: dict


def read_tech(kit):
    path = os.path.join(kit.root, TECH_LEF)
    if not os.path.isfile(path):
        raise LefError(f"the kit at {kit.root} has no {TECH_LEF}")
    with open(path) as handle:
        text = re.sub(r"#.*", "", handle.read())
    units = re.search(r"\bUNITS\b.*?\bDATABASE\s+MICRONS\s+(\d+)\s*;.*?\bEND\s+UNITS\b", text, re.S)
    if not units:
        raise LefError(f"{path}: no DATABASE MICRONS in UNITS")
    names = [name for name, body in re.findall(r"\bLAYER\s+(\S+)\s+(.*?)\bEND\s+\1\b", text, re.S)
             if re.search(r"\bTYPE\s+ROUTING\s*;", body)]
    if not names:
        raise LefError(f"{path}: no ROUTING layer")
    metals, labels = {}, {}
    for name in names:
        metals[name] = [kit.layer(name, purpose) for purpose in MASK_PURPOSES if f"{name}.{purpose}" in kit.layers]
        labels[name] = [kit.layer(name, purpose) for purpose in LABEL_PURPOSES if f"{name}.{purpose}" in kit.layers]
        if not metals[name]:
            raise LefError(f"the kit's layer map has no {name}.drawing for the LEF layer {name}")
    return Tech(int(units.group(1)), metals, labels)


def read_symbol(path):
    """The pins of an xschem symbol in their order, with their directions."""
    if not os.path.isfile(path):
        raise LefError(f"{path}: no symbol")
    ports = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("B 5 "):
                continue
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            direction = re.search(r"\bdir=(\S+?)[\s}]", line)
            if not name or not direction or direction.group(1) not in SYMBOL_DIRECTIONS:
                raise LefError(f"{path}: a pin without a name or with no direction in, out or inout: {line.strip()}")
            ports.append(Port(name.group(1), SYMBOL_DIRECTIONS[direction.group(1)]))
    if not ports:
        raise LefError(f"{path}: no pins")
    return ports


def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"{path}: the GDS cannot be read ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise LefError(f"{path}: the cell {cell_name} is empty")
    return layout, cell


class Writer:
    """Coordinates in the database units of the kit's LEF, from those of the GDS."""

    def __init__(self, layout, units):
        self.scale = layout.dbu * units
        self.units = units
        self.digits = len(str(units)) - 1 if re.fullmatch(r"10*", str(units)) else 6

    def number(self, value):
        steps = value * self.scale
        if abs(steps - round(steps)) > 1e-6:
            raise LefError(f"{value * self.scale / self.units:g} um is off the LEF grid of 1/{self.units} um")
        text = f"{round(steps) / self.units:.{self.digits}f}"
        text = text.rstrip("0").rstrip(".") if "." in text else text
        return "0" if text == "-0" else text

    def shapes(self, region, indent):
        """RECT for a box, POLYGON for one without holes; one with holes in convex pieces."""
        pieces = []
        for polygon in region.each():
            if polygon.holes():
                pieces += polygon.decompose_convex(db.Polygon.PO_horizontal)
            else:
                pieces.append(polygon)
        pieces.sort(key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top,
                                       piece.bbox().right, str(piece)))
        lines = []
        for piece in pieces:
            if piece.is_box():
                box = piece.bbox()
                lines.append(f"{indent}RECT {' '.join(map(self.number, (box.left, box.bottom, box.right, box.top)))} ;")
                continue
            points = [f"{self.number(point.x)} {self.number(point.y)}" for point in piece.each_point_hull()]
            rows = [" ".join(points[start:start + POINTS_PER_LINE]) for start in range(0, len(points), POINTS_PER_LINE)]
            lines.append(f"{indent}POLYGON {rows[0]}" + "".join(f"\n{indent}  {row}" for row in rows[1:]) + " ;")
        return lines


def outline(layout, cell, kit):
    """The cell's PR boundary in its own shapes, or else its bounding box."""
    box = db.Box()
    for purpose in ("drawing", "boundary"):
        key = f"prBoundary.{purpose}"
        if key in kit.layers:
            index = layout.find_layer(*kit.layers[key])
            if index is not None:
                box += cell.shapes(index).bbox()
    return box if not box.empty() else cell.bbox()


def abstract(gds, cell_name, ports, kit=None, symmetry="X Y", header=None):
    """The LEF text of one cell as a CLASS BLOCK macro.

    Each port becomes a PIN with the pieces of metal under its labels in the
    top cell, and every other piece of metal in the cell goes under OBS.
    Labels of nets that are no port are left out.
    """
    kit = kit or Kit()
    tech = read_tech(kit)
    layout, cell = read_cell(gds, cell_name)
    writer = Writer(layout, tech.units)
    wanted = {port.name: port for port in ports}
    if len(wanted) != len(ports):
        raise LefError(f"{cell_name}: a port is named twice")

    # merge each metal of the flattened cell
    drawn, mask = {}, {}
    for name, layers in tech.metals.items():
        mask[name] = db.Region()
        for number, (layer, datatype) in enumerate(layers):
            index = layout.find_layer(layer, datatype)
            region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            region.merge()
            if number == 0:
                drawn[name] = region
            mask[name] += region
        mask[name].merge()

    # find the piece of metal under each port label
    pieces = {name: [] for name in wanted}
    owners = {}
    for name, layers in tech.labels.items():
        for layer, datatype in layers:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                if text.string not in wanted:
                    continue
                point = text.trans.disp.to_p()
                place = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
                found = [polygon for polygon in drawn[name].each() if polygon.inside(point)]
                if not found:
                    raise LefError(f"{gds}: the label {text.string} at {place} on {name} lies on no {name}")
                piece = found[0]
                key = (name, str(piece))
                if key not in owners:
                    owners[key] = text.string
                    pieces[text.string].append((name, piece))
                elif owners[key] != text.string:
                    raise LefError(f"{gds}: the labels {owners[key]} and {text.string} lie on one piece of {name} "
                                   f"at {place}")
    unlabelled = ", ".join(name for name, found in pieces.items() if not found)
    if unlabelled:
        raise LefError(f"{gds}: the ports {unlabelled} have no label on metal in the top cell of {cell_name}")

    # write the macro
    box = outline(layout, cell, kit)
    lines = [f"# {header}" if header else f"# Generated by lewtile.lef from {gds}",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", f"  DATABASE MICRONS {tech.units} ;", "END UNITS", "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;",
             f"  ORIGIN {writer.number(-box.left)} {writer.number(-box.bottom)} ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {writer.number(box.width())} BY {writer.number(box.height())} ;",
             f"  SYMMETRY {symmetry} ;"]
    pinned = {name: db.Region() for name in tech.metals}
    for port in ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        for name, piece in sorted(pieces[port.name], key=lambda item: (list(tech.metals).index(item[0]),
                                                                        item[1].bbox().bottom, item[1].bbox().left)):
            pinned[name].insert(piece)
            lines += ["    PORT", f"      LAYER {name} ;", *writer.shapes(db.Region(piece), "        "), "    END"]
        lines.append(f"  END {port.name}")
    obstructions = []
    for name in tech.metals:
        rest = mask[name] - pinned[name]
        if not rest.is_empty():
            obstructions += [f"    LAYER {name} ;", *writer.shapes(rest.merged(), "      ")]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--symbol", help="xschem symbol whose pins give the ports, their order and directions")
    parser.add_argument("--port", action="append", default=[], metavar="NAME[=DIRECTION]",
                        help="a port after those of the symbol, or another direction for one of them")
    parser.add_argument("--power", action="append", default=[], metavar="NAME", help="a port with USE POWER")
    parser.add_argument("--ground", action="append", default=[], metavar="NAME", help="a port with USE GROUND")
    parser.add_argument("--symmetry", default="X Y")
    parser.add_argument("--made-by", help="the command that rebuilds the file, named in its first line")
    args = parser.parse_args(argv)

    try:
        ports = read_symbol(args.symbol) if args.symbol else []
        for given in args.port:
            name, _, direction = given.partition("=")
            direction = direction.upper() or "INOUT"
            if direction not in DIRECTIONS:
                raise LefError(f"--port {given}: the direction is none of {', '.join(DIRECTIONS)}")
            known = next((port for port in ports if port.name == name), None)
            if known:
                known.direction = direction
            else:
                ports.append(Port(name, direction))
        if not ports:
            raise LefError("no ports: give --symbol or --port")
        names = [port.name for port in ports]
        for use, chosen in (("POWER", args.power), ("GROUND", args.ground)):
            for name in chosen:
                if name not in names:
                    raise LefError(f"--{use.lower()} {name} names no port")
                next(port for port in ports if port.name == name).use = use
        header = f"Generated by lewtile.lef from {args.gds}" + (f" by {args.made_by}" if args.made_by else "")
        text = abstract(args.gds, args.cell, ports, symmetry=args.symmetry, header=header)
    except (LefError, KitError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"lef: wrote {args.out}, {args.cell} with {len(ports)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
