"""Kit access"""

import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

KIT_NAME = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID_UM = 0.005


class KitError(Exception):
    pass


class ParameterError(ValueError):
    pass


_SUFFIX = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def to_um(value, name="value"):
    """Return a length in um from a number in um or a string such as '2u' or '450n'."""
    if isinstance(value, bool):
        raise ParameterError(f"{name}: {value!r} is not a length")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ParameterError(f"{name}: {value!r} is not a length")
        return float(value)
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([unmp]?)\s*", str(value))
    if not match:
        raise ParameterError(f"{name}: {value!r} is not a length")
    return float(match.group(1)) * _SUFFIX[match.group(2)]


def um_string(value_um):
    """Format a length in um as a PCell string such as '2.5u'."""
    return f"{round(value_um, 6):g}u"


def on_grid(value_um, grid_um=GRID_UM):
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def snap(value_um, grid_um=GRID_UM):
    """Snap a placement coordinate to the manufacturing grid. Never used on device sizes."""
    return round(round(value_um / grid_um) * grid_um, 6)


def kit_root(name=KIT_NAME, pdk_root=None):
    """The kit's folder under PDK_ROOT; every other kit path starts here."""
    if name != KIT_NAME:
        raise KitError(f"unknown kit {name!r}: Lewtile draws for {KIT_NAME} only")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = os.path.join(pdk_root, KIT_NAME)
    if not os.path.isdir(root):
        raise KitError(f"PDK_ROOT {pdk_root} holds no {KIT_NAME}")
    return root


class Kit:
    """Paths, layers, rules and device ranges of the SG13G2 kit under PDK_ROOT."""

    def __init__(self, name=KIT_NAME, pdk_root=None):
        self.root = kit_root(name, pdk_root)
        self.name = name
        self.klayout_path = os.path.join(self.root, "libs.tech", "klayout")
        self.pycell_path = os.path.join(self.klayout_path, "python")
        self.layer_properties = os.path.join(self.klayout_path, "tech", "sg13g2.lyp")
        self.tech_json = os.path.join(self.pycell_path, "sg13g2_pycell_lib", "sg13g2_tech.json")
        for path in (self.layer_properties, self.tech_json):
            if not os.path.isfile(path):
                raise KitError(f"the kit at {self.root} has no {os.path.relpath(path, self.root)}")
        self.layers = read_layer_map(self.layer_properties)
        with open(self.tech_json) as handle:
            self.tech = json.load(handle)["techParams"]
        self.grid_um = float(self.tech["grid"])

    # Layers

    def layer(self, name, purpose="drawing"):
        """GDS layer and datatype of a kit layer, such as layer('Metal1', 'text')."""
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"the kit's layer map has no {key}")
        return self.layers[key]

    # Rules

    def rule(self, name):
        """A layout rule of the kit's rule set by its name, such as rule('TM1_a'), in um."""
        if name not in self.tech:
            raise KitError(f"the kit's rule set has no rule {name!r}")
        value = self.tech[name]
        try:
            return to_um(value, name)
        except ParameterError:
            raise KitError(f"the kit's rule {name} = {value!r} is not a length") from None

    # Device ranges

    def length_param(self, key):
        return to_um(self.tech[key], key)

    def limits(self, device):
        """Ranges of each device parameter, from the kit's technology file."""
        tech = self.tech
        if device == "npn13G2":
            return {"Nx": ("int", int(tech["npn13G2_minNX"]), int(tech["npn13G2_maxNX"]))}
        if device in ("nmosHV", "pmosHV"):
            fingers = int(tech[f"{device}_maxNG"])
            return {
                "w": ("um", self.length_param(f"{device}_minW"), self.length_param(f"{device}_maxW") * fingers),
                "l": ("um", self.length_param(f"{device}_minL"), self.length_param(f"{device}_maxL")),
                "ng": ("int", 1, fingers),
            }
        if device in ("rppd", "rhigh"):
            return {
                "w": ("um", self.length_param(f"{device}_minW"), self.length_param(f"{device}_maxW")),
                "l": ("um", self.length_param(f"{device}_minL"), self.length_param(f"{device}_maxL")),
                "b": ("int", int(tech[f"{device}_minB"]), int(tech[f"{device}_maxB"])),
            }
        if device == "cmim":
            low, high = self.length_param("cmim_minLW"), self.length_param("cmim_maxLW")
            return {"w": ("um", low, high), "l": ("um", low, high)}
        if device == "ptap1":
            low, high = self.length_param("ptap1_minLW"), self.length_param("ptap1_maxLW")
            return {"w": ("um", low, high), "l": ("um", low, high)}
        raise KitError(f"Lewtile knows no device {device!r} of {self.name}")

    def check(self, device, **params):
        """Check device parameters against the kit's ranges and grid, and return them as PCell values.

        A size is rejected, never snapped: the PCells draw broken devices from
        out-of-range values without an error.
        """
        limits = self.limits(device)
        values = {}
        for name, value in params.items():
            if name not in limits:
                raise ParameterError(f"{device}: Lewtile sets no parameter {name!r}")
            kind, low, high = limits[name]
            if kind == "int":
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
                    raise ParameterError(f"{device}: {name} = {value!r} is not a whole number")
                value = int(value)
                if not low <= value <= high:
                    raise ParameterError(f"{device}: {name} = {value} is outside the kit's range {low} to {high}")
                values[name] = value
            else:
                length = to_um(value, f"{device}: {name}")
                if not low - 1e-9 <= length <= high + 1e-9:
                    raise ParameterError(
                        f"{device}: {name} = {length:g} um is outside the kit's range {low:g} to {high:g} um")
                if not on_grid(length, self.grid_um):
                    raise ParameterError(f"{device}: {name} = {length:g} um is off the {self.grid_um:g} um grid")
                values[name] = length
        # check the finger width, which the PCell draws without contacts when it is too narrow
        if device in ("nmosHV", "pmosHV") and "w" in values:
            finger = values["w"] / values.get("ng", 1)
            low = self.length_param(f"{device}_minW")
            high = self.length_param(f"{device}_maxW")
            if not low - 1e-9 <= finger <= high + 1e-9:
                raise ParameterError(
                    f"{device}: w / ng = {finger:g} um per finger is outside the kit's range {low:g} to {high:g} um")
            if not on_grid(finger, self.grid_um):
                raise ParameterError(f"{device}: w / ng = {finger:g} um per finger is off the {self.grid_um:g} um grid")
        return values

    # PCells

    def load_pcells(self):
        """Register the SG13_dev PCell library in this KLayout, if it is not there yet."""
        import klayout.db as db

        if db.Library.library_by_name(LIBRARY) is not None:
            return
        os.environ.setdefault("KLAYOUT_PATH", self.klayout_path)
        for path in (self.pycell_path, os.path.join(self.pycell_path, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.append(path)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        if db.Library.library_by_name(LIBRARY) is None:
            raise KitError(f"the kit's PCell library {LIBRARY} did not load")

    def device(self, layout, device, **params):
        """Draw one kit device after checking its parameters; returns the PCell variant cell."""
        values = self.check(device, **params)
        self.load_pcells()
        pcell_values = {}
        for name, value in values.items():
            pcell_values[name] = value if isinstance(value, int) else um_string(value)
        if device in ("nmosHV", "pmosHV") and "w" in values:
            pcell_values["ws"] = um_string(values["w"] / values.get("ng", 1))
        cell = layout.create_cell(device, LIBRARY, pcell_values)
        if cell is None:
            raise KitError(f"the PCell {device} of {LIBRARY} could not be drawn")
        return cell


def read_layer_map(path):
    """Read 'Name.purpose' -> (layer, datatype) from a KLayout layer properties file."""
    layers = {}
    root = ElementTree.parse(path).getroot()
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"no layer could be read from {path}")
    return layers


def new_layout(kit=None):
    """An empty layout in the kit's technology and database unit."""
    import klayout.db as db

    kit = kit or Kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    kit.load_pcells()
    return layout
