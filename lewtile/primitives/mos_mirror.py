"""Interdigitated MOS current mirror"""

from ..kit import GRID_UM, ParameterError
from ..registry import Parameter, Primitive, register
from . import Drawn
from .mos_array import DEVICES, MODELS, MOST_UNITS, draw_array, least_finger_width as array_least_width, plan

PARAMETERS = (
    Parameter("kind", "choice", "nmos", choices=("nmos", "pmos"), about="sg13_hv_nmos or sg13_hv_pmos"),
    Parameter("w", "length", 10.0, grid=GRID_UM, key="w", about="total gate width of each unit"),
    Parameter("l", "length", 1.0, grid=GRID_UM, key="l", about="gate length"),
    Parameter("fingers", "int", 2, low=2, step=2, key="f",
              about="fingers of each unit, even so that neighbouring units share their sources"),
    Parameter("ratio", "ratio", "1:4", key="r", about="input units to output units, p:q or a whole number q"),
    Parameter("dummies", "int", 1, low=1, key="d", about="dummy units at each end of the row"),
)


def least_finger_width():
    """The least finger width that leaves room for the two drain tracks over the row."""
    return array_least_width(2)


def unit_counts(p, q):
    """Drawn units of each group: a row is its own mirror image only when at most one group is odd."""
    return (2 * p, 2 * q) if p % 2 and q % 2 else (p, q)


def check(kit, values):
    finger = values["w"] / values["fingers"]
    kit.check(DEVICES[values["kind"]], w=values["w"], l=values["l"], ng=values["fingers"])
    if finger < least_finger_width() - 1e-9:
        raise ParameterError(f"mos_mirror: w = {values['w']:g} um over {values['fingers']} fingers gives "
                             f"{finger:g} um per finger, which leaves no room for two drain tracks; "
                             f"{least_finger_width():g} um per finger is the least")
    p, q = unit_counts(*values["ratio"])
    if p + q > MOST_UNITS:
        raise ParameterError(f"mos_mirror: ratio = {values['ratio'][0]}:{values['ratio'][1]} needs {p + q} units "
                             f"in one row; {MOST_UNITS} is the most")


def sequence(ratio):
    """Row of unit groups, 'A' for the input and 'B' for the output, symmetric about its centre."""
    row, _ = plan(unit_counts(*ratio))
    return ["A" if group == 0 else "B" for group in row]


def mos_mirror(kit, layout, name, kind, w, l, fingers, ratio, dummies):
    """Draw a current mirror of hv MOS units in one row, interdigitated and symmetric about its centre.

    The mirror is the two-group case of mos_array, with one gate and the pins din, dout and g.
    """
    cell, area, pins = draw_array(kit, layout, name, kind, w, l, fingers, unit_counts(*ratio), (), dummies,
                                  names={"d0": "din", "d1": "dout", "g0": "g"})
    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "ratio": ratio, "dummies": dummies}
    return Drawn(cell=cell, area=area, pins=pins, parameters=parameters)


def reference(kind, w, l, fingers, ratio, dummies):
    """The input and output groups, each as one device with m units; a pmos body is its source.

    Two odd counts are drawn with every unit doubled. Dummies are left out,
    because LVS drops them as shorted devices.
    """
    inputs, outputs = ratio
    if inputs % 2 and outputs % 2:
        inputs, outputs = 2 * inputs, 2 * outputs
    body = "sub" if kind == "nmos" else "s"
    size = f"w={w:g}u l={l:g}u ng={fingers}"
    lines = [f"XMIN din g s {body} {MODELS[kind]} {size} m={inputs}",
             f"XMOUT dout g s {body} {MODELS[kind]} {size} m={outputs}"]
    return ("din", "dout", "g", "s", "sub"), lines


register(Primitive("mos_mirror", PARAMETERS, mos_mirror, reference, check))
