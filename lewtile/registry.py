"""Primitive registry"""

import dataclasses
import importlib
import math
import pkgutil
import re

from .kit import ParameterError, on_grid, to_um

KINDS = ("int", "length", "number", "choice", "ratio", "pairs", "counts", "cell")


@dataclasses.dataclass(frozen=True)
class Parameter:
    """One entry of a primitive's parameter table.

    A length is in um on `grid`, and where `device` names a kit device and its
    parameter, the kit's own range applies as well. An int may have a `step`
    (2 for an even count). The `key` starts the parameter's part of a cell name.
    """

    name: str
    kind: str
    default: object = None
    low: float = None
    high: float = None
    grid: float = None
    step: int = 1
    choices: tuple = ()
    key: str = ""
    device: tuple = None
    about: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"parameter {self.name}: kind {self.kind!r} is not one of {KINDS}")

    def check(self, primitive, value):
        """The value in its normal form, or a ParameterError that names the parameter."""
        where = f"{primitive}: {self.name} = {value!r}"
        if self.kind == "int":
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
                raise ParameterError(f"{where} is not a whole number")
            value = int(value)
            if value % self.step:
                raise ParameterError(f"{where} must be a multiple of {self.step}")
            self._range(where, value)
            return value
        if self.kind == "length":
            length = to_um(value, f"{primitive}: {self.name}")
            self._range(where, length)
            if self.grid and not on_grid(length, self.grid):
                raise ParameterError(f"{where} is off the {self.grid:g} um grid")
            return length
        if self.kind == "number":
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where} is not a number")
            self._range(where, float(value))
            return float(value)
        if self.kind == "choice":
            if value not in self.choices:
                raise ParameterError(f"{where} must be one of {list(self.choices)}")
            return value
        if self.kind == "ratio":
            return parse_ratio(primitive, self.name, value)
        if self.kind == "pairs":
            return parse_pairs(primitive, self.name, value)
        if self.kind == "counts":
            return parse_counts(primitive, self.name, value)
        if value is None or not hasattr(value, "cell"):
            raise ParameterError(f"{where} is not a drawn cell")
        return value

    def _range(self, where, value):
        if self.low is not None and value < self.low - 1e-9:
            raise ParameterError(f"{where} is below the least value {self.low:g}")
        if self.high is not None and value > self.high + 1e-9:
            raise ParameterError(f"{where} is above the greatest value {self.high:g}")

    def name_part(self, value):
        """The parameter's part of a cell name; an empty list adds nothing."""
        if self.kind in ("length", "number"):
            text = f"{value:.3f}".rstrip("0").rstrip(".")
            return self.key + text.replace("-", "m").replace(".", "p")
        if self.kind == "ratio":
            return f"{self.key}{value[0]}to{value[1]}"
        if self.kind == "pairs":
            return self.key + "n".join(f"{first}x{second}" for first, second in value) if value else ""
        if self.kind == "counts":
            return self.key + "n".join(str(count) for count in value) if value else ""
        if self.kind == "cell":
            return value.cell.name
        return f"{self.key}{value}"


def parse_ratio(primitive, name, value):
    """Whole numbers (p, q) from an integer q or a string 'p:q'."""
    where = f"{primitive}: {name} = {value!r}"
    if isinstance(value, bool):
        raise ParameterError(f"{where} is not a ratio of whole numbers")
    if isinstance(value, int):
        p, q = 1, value
    elif isinstance(value, (tuple, list)) and len(value) == 2 and all(
            isinstance(part, int) and not isinstance(part, bool) for part in value):
        p, q = value
    elif isinstance(value, str) and re.fullmatch(r"\s*\d+\s*:\s*\d+\s*", value):
        p, q = (int(part) for part in value.split(":"))
    else:
        raise ParameterError(f"{where} is not a whole number or p:q")
    if p < 1 or q < 1:
        raise ParameterError(f"{where} needs at least one unit on each side")
    return p, q


def parse_pairs(primitive, name, value):
    """A sorted tuple of distinct (whole number, whole number) pairs."""
    where = f"{primitive}: {name}"
    found = []
    for entry in value or ():
        if (not isinstance(entry, (tuple, list)) or len(entry) != 2
                or any(isinstance(part, bool) or not isinstance(part, int) for part in entry)):
            raise ParameterError(f"{where} entry {entry!r} must be a pair of whole numbers")
        if tuple(entry) in found:
            raise ParameterError(f"{where} entry {tuple(entry)!r} is given twice")
        found.append(tuple(entry))
    return tuple(sorted(found))


def parse_counts(primitive, name, value):
    """A tuple of whole numbers, each at least 0."""
    where = f"{primitive}: {name} = {value!r}"
    if not isinstance(value, (tuple, list)):
        raise ParameterError(f"{where} is not a list of whole numbers")
    for count in value:
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ParameterError(f"{where} holds {count!r}, which is not a whole number")
    return tuple(value)


@dataclasses.dataclass
class Primitive:
    """A registered primitive: its parameter table, its drawing and its reference netlist.

    draw(kit, layout, name, **values) returns a Drawn. reference(**values) returns
    (ports, device lines) from the parameters alone. check(kit, values) holds the
    rules that join several parameters, and runs before anything is drawn.
    """

    name: str
    parameters: tuple
    draw: object
    reference: object
    check: object = None

    def validate(self, kit, values):
        """Every parameter in its normal form, defaults filled in; raises ParameterError."""
        known = {parameter.name: parameter for parameter in self.parameters}
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise ParameterError(f"{self.name}: no parameter {', '.join(unknown)}")
        checked = {}
        for parameter in self.parameters:
            value = values.get(parameter.name, parameter.default)
            checked[parameter.name] = parameter.check(self.name, value)
            if parameter.device:
                device, key = parameter.device
                kit.check(device, **{key: checked[parameter.name]})
        if self.check:
            self.check(kit, checked)
        return checked

    def netlist(self, cell_name, kit, values):
        """The reference netlist as SPICE text; a device name or a port given twice fails."""
        ports, lines = self.reference(**self.validate(kit, values))
        devices = [line.split()[0] for line in lines]
        twice = sorted({device for device in devices if devices.count(device) > 1})
        if twice:
            raise ParameterError(f"{self.name}: the reference netlist names {', '.join(twice)} twice")
        if len(set(ports)) != len(ports):
            raise ParameterError(f"{self.name}: the reference netlist repeats a port")
        title = f"* {cell_name}: written by lewtile.netlist from the parameters alone"
        return "\n".join([title, f".subckt {cell_name} {' '.join(ports)}"] + lines + [f".ends {cell_name}", ""])

    def cell_name(self, values):
        parts = [parameter.name_part(values[parameter.name]) for parameter in self.parameters]
        return "_".join([self.name] + [part for part in parts if part])


_REGISTRY = {}


def register(primitive):
    if primitive.name in _REGISTRY:
        raise ValueError(f"the primitive {primitive.name} is registered twice")
    keys = [parameter.key for parameter in primitive.parameters if parameter.kind not in ("choice", "cell")]
    if len(set(keys)) != len(keys):
        raise ValueError(f"the primitive {primitive.name} gives two parameters the same name key")
    _REGISTRY[primitive.name] = primitive
    return primitive


def load():
    """Import every primitive module, so that each registers itself."""
    from . import primitives

    for module in pkgutil.iter_modules(primitives.__path__):
        importlib.import_module(f"{primitives.__name__}.{module.name}")
    return dict(_REGISTRY)


def lookup(name):
    known = load()
    if name not in known:
        raise ParameterError(f"no primitive is named {name!r}; the registry holds {', '.join(sorted(known))}")
    return known[name]


class Builder:
    """Draws primitives into one layout, each cell once by its name."""

    def __init__(self, kit, layout):
        self.kit = kit
        self.layout = layout
        self.drawn = {}

    def draw(self, name, **values):
        primitive = lookup(name)
        checked = primitive.validate(self.kit, values)
        cell_name = primitive.cell_name(checked)
        if cell_name in self.drawn:
            return self.drawn[cell_name]
        if self.layout.cell(cell_name) is not None:
            raise ParameterError(f"{name}: the layout already holds a cell {cell_name} that this builder did not draw")

        # Delete what a failed drawing left behind, so that a refused call leaves the layout as it was.
        before = {cell.cell_index() for cell in self.layout.each_cell()}
        try:
            drawn = primitive.draw(self.kit, self.layout, cell_name, **checked)
        except Exception:
            self.layout.delete_cells([cell.cell_index() for cell in self.layout.each_cell()
                                      if cell.cell_index() not in before])
            raise
        drawn.primitive = name
        self.drawn[cell_name] = drawn
        return drawn


def reference(name, cell_name, kit, **values):
    """The reference netlist of one cell, as SPICE text, from its parameters alone."""
    return lookup(name).netlist(cell_name, kit, values)
