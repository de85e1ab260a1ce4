"""Kit model constants"""

import dataclasses
import math
import os
import re

from .kit import KitError, kit_root

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value!r} must be a positive number")
    return float(value)


@dataclasses.dataclass
class KitConstants:
    rsh: dict           # {"rppd": {"typ": ohm, "bcs": ..., "wcs": ...}, "rhigh": {...}}
    head: dict          # head resistance coefficient, ohm m, by resistor
    width_delta: dict   # weff - w in m, by resistor
    mismatch: dict      # {"rppd": (rsh %, w um, l um), "rhigh": ...}
    npn_area_sigma: float
    npn_is_per_nx: float
    npn_nf: float
    npn_beta: float
    npn_re_nx4: float
    hbt_is_factor: dict  # {"typ": 1.0, "bcs": ..., "wcs": ...}
    hv_nmos_vt_mismatch: float  # V um
    cmim_area: dict     # F per um2 by corner
    cmim_perimeter: float  # F per um
    mos_mismatch: dict  # {"hv_nmos": {"delvto": V um, "factuo": um, "dw": m, "dl": m}, "hv_pmos": {...}}


def _read(path):
    try:
        with open(path, encoding="latin-1") as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the kit's {os.path.basename(path)}: {error.strerror}") from None


def _number(pattern, text, what):
    match = re.search(pattern, text, re.I | re.S)
    if not match:
        raise ModelError(f"the kit's models give no {what}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ModelError(f"the kit's {what} is not a number: {match.group(1)!r}") from None


def _section(text, name, what):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.I | re.S | re.M)
    if not match:
        raise ModelError(f"the kit's models have no section {name} for {what}")
    return match.group(1)


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.I | re.S | re.M)
    if not match:
        raise ModelError(f"the kit's models have no subcircuit {name}")
    return match.group(1)


def models_folder():
    try:
        return os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    except KitError as error:
        raise ModelError(f"the kit's models cannot be found: {error}") from None


def read(folder=None):
    """Read the constants of the kit's ngspice model files that sizing and the primitives use."""
    folder = folder or models_folder()
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    # sheet resistance at each resistor corner
    corners = _read(path("cornerRES.lib"))
    rsh = {"rppd": {}, "rhigh": {}}
    for corner in ("typ", "bcs", "wcs"):
        body = _section(corners, f"res_{corner}", "the resistor corners")
        for kind in rsh:
            rsh[kind][corner] = _number(rf"rsh_{kind}\s*=\s*([-+0-9.eE]+)", body, f"rsh_{kind} at res_{corner}")

    # heads, width bias and mismatch of each resistor
    resistors = _read(path("resistors_mod_mismatch.lib"))
    head, width_delta, mismatch = {}, {}, {}
    for kind in ("rppd", "rhigh"):
        body = _subckt(resistors, kind)
        head[kind] = _number(r"rzspec\s*=\s*([-+0-9.eE]+)", body, f"{kind} head resistance")
        # the subcircuit and its model card each widen the body
        width_delta[kind] = (_number(r"weff\s*=\s*w\s*([-+]\s*[0-9.eE-]+)", body.replace(" ", ""), f"{kind} width bias")
                             + _number(r"\bxw\s*=\s*([-+0-9.eE]+)", body, f"{kind} model width bias") * 1e-6)
        mismatch[kind] = tuple(_number(rf"{key}\s*=\s*([-+0-9.eE]+)", body, f"{kind} {key}")
                               for key in ("smm_rsh", "smm_w", "smm_l"))

    # npn13G2 mismatch and the model card
    hbt_mismatch = _read(path("sg13g2_hbt_mod_mismatch.lib"))
    area_sigma = _number(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", hbt_mismatch, "npn13G2 area mismatch")
    card = _subckt(_read(path("sg13g2_hbt_mod.lib")), "npn13G2")
    is_nx4 = _number(r"\bis\s*=\s*'([0-9.eE+-]+)\*\(Nx\*0\.25\)", card, "npn13G2 saturation current")
    ibei_nx4 = _number(r"\bibei\s*=\s*'([0-9.eE+-]+)\*\(Nx\*0\.25\)", card, "npn13G2 base current")
    nf = _number(r"\bnf\s*=\s*([0-9.eE+-]+)", card, "npn13G2 forward ideality")
    re_nx4 = _number(r"\bre\s*=\s*'([0-9.eE+-]+)\*\(4/Nx\)", card, "npn13G2 emitter resistance")
    hbt = _read(path("cornerHBT.lib"))
    hbt_is = {"typ": 1.0}
    for corner in ("bcs", "wcs"):
        hbt_is[corner] = _number(r"vbic_is\s*=\s*([0-9.eE+-]+)", _section(hbt, f"hbt_{corner}", "the npn13G2 corners"),
                                 f"vbic_is at hbt_{corner}")

    # hv MOS mismatch: threshold, mobility factor, width and length
    mos = _read(path("sg13g2_moshv_mismatch.lib"))
    mos_mismatch = {}
    for kind in ("hv_nmos", "hv_pmos"):
        mos_mismatch[kind] = {key: _number(rf"sg13g2_{kind}_{key}_mm\s*=\s*([0-9.eE+-]+)", mos,
                                           f"{kind.replace('_', ' ')} {key} mismatch")
                              for key in ("delvto", "factuo", "dw", "dl")}
    vt_mismatch = mos_mismatch["hv_nmos"]["delvto"]

    # Hold the instance model to the area scaling that mos_sigma assumes.
    instances = _read(path("sg13g2_moshv_mod_mismatch.lib")).replace(" ", "")
    for kind in mos_mismatch:
        for form in (f"agauss(w,sg13g2_{kind}_dw_mm,", f"agauss(l,sg13g2_{kind}_dl_mm,",
                     f"agauss(0,sg13g2_{kind}_delvto_mm/sqrt(m*l*w*1e12),",
                     f"agauss(1,sg13g2_{kind}_factuo_mm/sqrt(m*l*w*1e12),"):
            if form not in instances:
                raise ModelError(f"the kit's {kind.replace('_', ' ')} instance draws no {form}...)")

    # MIM capacitance at each corner
    caps = _read(path("cornerCAP.lib"))
    cmim_area = {}
    for corner in ("typ", "bcs", "wcs"):
        body = _section(caps, f"cap_{corner}", "the MIM corners")
        match = re.search(r"cap_carea\s*=\s*(?:([0-9.eE+-]+)\s*\*\s*)?([0-9.eE+-]+)", body)
        if not match:
            raise ModelError(f"the kit's models give no cap_carea at cap_{corner}")
        cmim_area[corner] = float(match.group(1) or 1) * float(match.group(2))
    cmim_perimeter = _number(r"CJSW\s*=\s*([0-9.eE+-]+)", _read(path("capacitors_mod.lib")), "MIM sidewall capacitance")

    return KitConstants(rsh, head, width_delta, mismatch, area_sigma, is_nx4 / 4, nf, is_nx4 / ibei_nx4, re_nx4,
                        hbt_is, vt_mismatch, cmim_area, cmim_perimeter, mos_mismatch)


def resistance(kit, kind, w_um, l_um, corner="typ"):
    """Resistance of one straight resistor from its drawn size."""
    positive("w", w_um)
    positive("l", l_um)
    if corner not in ("typ", "bcs", "wcs"):
        raise ModelError(f"resistor corner {corner!r} is not typ, bcs or wcs")
    weff = w_um * 1e-6 + kit.width_delta[kind]
    return kit.rsh[kind][corner] * l_um * 1e-6 / weff + 2 * kit.head[kind] / (w_um * 1e-6)


def resistor_sigma(kit, kind, w_um, l_um):
    """Relative standard deviation of one resistor from the kit's mismatch constants."""
    rsh_percent, width_um, length_um = kit.mismatch[kind]
    spread = math.hypot(rsh_percent / 100, width_um / w_um, length_um / l_um)
    return spread / math.sqrt(w_um * l_um)


def mos_sigma(kit, kind, w_um, l_um, m=1):
    """Threshold (V) and relative current factor (1 sigma) of one hv MOS instance, as the kit draws them.

    The kit divides its threshold and mobility constants by the root of the
    instance's whole gate area (m w l) and adds width and length draws that do
    not shrink with m.
    """
    if kind not in kit.mos_mismatch:
        raise ModelError(f"no mismatch constants for {kind!r}")
    positive("w", w_um)
    positive("l", l_um)
    positive("m", m)
    constants = kit.mos_mismatch[kind]
    area = math.sqrt(m * w_um * l_um)
    vt = constants["delvto"] / area
    factor = math.sqrt((constants["factuo"] / area) ** 2 + (constants["dw"] / (w_um * 1e-6)) ** 2
                       + (constants["dl"] / (l_um * 1e-6)) ** 2)
    return vt, factor


def mim_capacitance(kit, w_um, l_um, corner="typ"):
    return kit.cmim_area[corner] * w_um * l_um + kit.cmim_perimeter * 2 * (w_um + l_um)


@dataclasses.dataclass
class Interconnect:
    sheet: dict  # ohm per square, by conductor layer name
    vias: dict   # {via layer name: (lower conductor, upper conductor, cut area um2, ohm per cut)}


def interconnect_file():
    try:
        return os.path.join(kit_root(), "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
    except KitError as error:
        raise ModelError(f"the kit's interconnect file cannot be found: {error}") from None


def read_interconnect(path=None):
    """Typical sheet resistance of each conductor and resistance of each via cut, from the kit's ITF stack.

    A conductor gives its RPSQ and a via its FROM, TO, AREA and RPV.
    """
    path = path or interconnect_file()
    text = _read(path)
    sheet, vias = {}, {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        try:
            if kind == "CONDUCTOR":
                sheet[name] = float(fields["RPSQ"])
            else:
                vias[name] = (fields["FROM"], fields["TO"], float(fields["AREA"]), float(fields["RPV"]))
        except (KeyError, ValueError):
            raise ModelError(f"the kit's interconnect {kind.lower()} {name} cannot be read: {body.strip()!r}") from None
    if not sheet or not vias:
        raise ModelError(f"the kit's interconnect file {os.path.basename(path)} gives no conductor or no via")
    return Interconnect(sheet, vias)
