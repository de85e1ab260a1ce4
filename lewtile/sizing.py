"""Sizing of the VGA stage"""

import dataclasses
import math
import os
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Limits that the sizing judges
LOOP_GAIN_TYPICAL_MIN = 10.0
LOOP_GAIN_CORNER_MIN = 7.0
RANGE_OVER_OFFSET_MIN = 1.5
ERROR_AMP_AREA_MIN_UM2 = 68.0
OFFSET_3SIGMA_TARGET_MV = 8.3
TAIL_MARGIN_MIN_V = 0.0

# Slope factor of the error amplifier's hv nmos pair in weak inversion. This is
# an estimate, not a kit constant; the loop deck measures the amplifier's gain.
ERROR_AMP_SLOPE = 1.5


class SizingError(ValueError):
    pass


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} = {value!r} must be a positive number")
    return float(value)


# Thesis relations

def thesis_vga_current(gain=10.0, f_if=70e6, c_load=1e-12, delta_vgs=0.2):
    """Total current of the thesis's three-stage MOS VGA, I = 6 A w_IF C_L dVgs (Eq. 9.23)."""
    for name, value in (("gain", gain), ("f_if", f_if), ("c_load", c_load), ("delta_vgs", delta_vgs)):
        positive(name, value)
    return 6 * gain * 2 * math.pi * f_if * c_load * delta_vgs


def thesis_gain(gm, f_if=70e6, c_load=1e-12):
    """Gain of a capacitively loaded stage, A = gm / (w_IF C_L) (Eq. 9.20)."""
    return positive("gm", gm) / (2 * math.pi * positive("f_if", f_if) * positive("c_load", c_load))


def gbw_bound(gain_db, bandwidth, c_out, spread, temp_c=27.0):
    """Least tail current of one bipolar pair that drives c_out with gain_db and bandwidth.

    The load must be small enough for the bandwidth at its largest value and large
    enough for the gain at its smallest, so the current grows with their ratio.
    """
    if isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)) or not math.isfinite(gain_db):
        raise SizingError(f"gain_db = {gain_db!r} is not a number")
    positive("bandwidth", bandwidth)
    positive("c_out", c_out)
    if positive("spread", spread) < 1:
        raise SizingError(f"spread = {spread} must be R_max/R_min, at least 1")
    gain = 10 ** (gain_db / 20)
    return 2 * thermal_voltage(temp_c) * gain * 2 * math.pi * bandwidth * c_out * spread


# Kit constants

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


def _read(path):
    try:
        with open(path, encoding="latin-1") as handle:
            return handle.read()
    except OSError as error:
        raise SizingError(f"cannot read the kit's {os.path.basename(path)}: {error.strerror}") from None


def _number(pattern, text, what):
    match = re.search(pattern, text, re.I | re.S)
    if not match:
        raise SizingError(f"the kit's models give no {what}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SizingError(f"the kit's {what} is not a number: {match.group(1)!r}") from None


def _section(text, name, what):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.I | re.S | re.M)
    if not match:
        raise SizingError(f"the kit's models have no section {name} for {what}")
    return match.group(1)


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.I | re.S | re.M)
    if not match:
        raise SizingError(f"the kit's models have no subcircuit {name}")
    return match.group(1)


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's models cannot be read")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def read_kit(folder=None):
    """Read the constants that the sizing uses from the kit's ngspice model files."""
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

    # hv nmos threshold mismatch
    mos = _read(path("sg13g2_moshv_mismatch.lib"))
    vt_mismatch = _number(r"sg13g2_hv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", mos, "hv nmos threshold mismatch")

    # MIM capacitance at each corner
    caps = _read(path("cornerCAP.lib"))
    cmim_area = {}
    for corner in ("typ", "bcs", "wcs"):
        body = _section(caps, f"cap_{corner}", "the MIM corners")
        match = re.search(r"cap_carea\s*=\s*(?:([0-9.eE+-]+)\s*\*\s*)?([0-9.eE+-]+)", body)
        if not match:
            raise SizingError(f"the kit's models give no cap_carea at cap_{corner}")
        cmim_area[corner] = float(match.group(1) or 1) * float(match.group(2))
    cmim_perimeter = _number(r"CJSW\s*=\s*([0-9.eE+-]+)", _read(path("capacitors_mod.lib")), "MIM sidewall capacitance")

    return KitConstants(rsh, head, width_delta, mismatch, area_sigma, is_nx4 / 4, nf, is_nx4 / ibei_nx4, re_nx4,
                        hbt_is, vt_mismatch, cmim_area, cmim_perimeter)


def resistance(kit, kind, w_um, l_um, corner="typ"):
    """Resistance of one straight resistor from its drawn size."""
    positive("w", w_um)
    positive("l", l_um)
    if corner not in ("typ", "bcs", "wcs"):
        raise SizingError(f"resistor corner {corner!r} is not typ, bcs or wcs")
    weff = w_um * 1e-6 + kit.width_delta[kind]
    return kit.rsh[kind][corner] * l_um * 1e-6 / weff + 2 * kit.head[kind] / (w_um * 1e-6)


def resistor_sigma(kit, kind, w_um, l_um):
    """Relative standard deviation of one resistor from the kit's mismatch constants."""
    rsh_percent, width_um, length_um = kit.mismatch[kind]
    spread = math.hypot(rsh_percent / 100, width_um / w_um, length_um / l_um)
    return spread / math.sqrt(w_um * l_um)


def mim_capacitance(kit, w_um, l_um, corner="typ"):
    return kit.cmim_area[corner] * w_um * l_um + kit.cmim_perimeter * 2 * (w_um + l_um)


# The design, read from its deck

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(npn13G2|sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)\s*(.*)$", re.I)


@dataclasses.dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_deck(path):
    """The kit devices of a SPICE deck, with numeric parameters in um or plain numbers."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read the deck {path}: {error.strerror}") from None
    devices = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.upper().startswith("X"):
            continue
        match = INSTANCE.match(line)
        if not match:
            raise SizingError(f"{path}:{number}: an instance that the sizing cannot read: {line!r}")
        params = {}
        for word in match.group(4).split():
            key, _, value = word.partition("=")
            params[key.lower()] = _value(value, f"{path}:{number}: {key}")
        devices[match.group(1).upper()] = Device(match.group(1).upper(), tuple(match.group(2).split()),
                                                 match.group(3), params)
    if not devices:
        raise SizingError(f"{path} holds no kit device")
    return devices


def _value(text, what):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)", text)
    if not match:
        raise SizingError(f"{what} = {text!r} is not a number")
    return float(match.group(1))


@dataclasses.dataclass
class Design:
    """Sizes of design 4 as the deck draws them; currents in A, lengths in um."""
    pair_a: tuple        # (units, Nx) on the inp side and on the inn side
    pair_b: tuple
    stage2: tuple
    injector: tuple
    r1: tuple            # (w, l)
    r2: tuple
    ea_load: tuple
    sense: tuple         # rhigh (w, l)
    sense_cap: tuple     # cmim (w, l)
    ea_pair: tuple       # (w, l) of each input device
    tails: dict          # multiplicity of each tail, from the reference
    reference: float = 10e-6


def _side_units(devices, prefix, collector_of_side):
    sides = []
    for collector in collector_of_side:
        group = [device for name, device in devices.items() if name.startswith(prefix) and device.nodes[0] == collector]
        if not group:
            raise SizingError(f"the deck has no {prefix} unit with collector {collector}")
        nx = {device.params.get("nx", 1) for device in group}
        if len(nx) != 1:
            raise SizingError(f"the {prefix} units on {collector} mix Nx {sorted(nx)}")
        sides.append((len(group), nx.pop()))
    return tuple(sides)


def _size(devices, name):
    if name not in devices:
        raise SizingError(f"the deck has no {name}")
    params = devices[name].params
    if "w" not in params or "l" not in params:
        raise SizingError(f"{name} has no w or l")
    return params["w"], params["l"]


def read_design(path, reference=10e-6):
    devices = read_deck(path)
    tails = {}
    for name in ("XMT2", "XMTA", "XMSA", "XMSB", "XMTI", "XMTE", "XMR"):
        if name not in devices:
            raise SizingError(f"the deck has no {name}")
        tails[name] = devices[name].params.get("m", 1)
    for name in ("XR1P", "XR2P", "XRE1", "XRSP"):
        if _size(devices, name) != _size(devices, name[:-1] + {"P": "N", "1": "2"}[name[-1]]):
            raise SizingError(f"{name} and its partner differ in size")
    return Design(
        pair_a=_side_units(devices, "XQA", ("x1n", "x1p")),
        pair_b=_side_units(devices, "XQB", ("x1p", "x1n")),
        stage2=_side_units(devices, "XQC", ("outn", "outp")),
        injector=_side_units(devices, "XQI", ("x1p", "x1n")),
        r1=_size(devices, "XR1P"), r2=_size(devices, "XR2P"), ea_load=_size(devices, "XRE1"),
        sense=_size(devices, "XRSP"), sense_cap=_size(devices, "XCS"), ea_pair=_size(devices, "XME1"),
        tails=tails, reference=positive("reference", reference))


# Gains, poles and currents

def currents(design):
    unit = design.reference / design.tails["XMR"]
    return {
        "pair_a_max": unit * (design.tails["XMTA"] + design.tails["XMSA"]),
        "pair_a_min": unit * design.tails["XMTA"],
        "pair_b_min": unit * design.tails["XMSB"],
        "stage2": unit * design.tails["XMT2"],
        "injector": unit * design.tails["XMTI"],
        "error_amp": unit * design.tails["XMTE"],
    }


def transconductance(kit, current, units, nx, corner="typ", temp_c=27.0):
    """Small-signal gm of one side of a pair, with the emitter resistance of its units."""
    positive("current", current)
    gm = current / (kit.npn_nf * thermal_voltage(temp_c))
    emitter = kit.npn_re_nx4 * 4 / nx / units
    return gm / (1 + gm * emitter)


def vbe(kit, current, units, nx, corner="typ", temp_c=27.0):
    saturation = kit.npn_is_per_nx * nx * units * kit.hbt_is_factor[corner]
    return kit.npn_nf * thermal_voltage(temp_c) * math.log(positive("current", current) / saturation)


def gains(kit, design, corner, tail_scale=1.0):
    """DC gain of each sub-stage at the maximum-gain end."""
    flow = currents(design)
    units_a, nx_a = design.pair_a[0]
    units_2, nx_2 = design.stage2[0]
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    r2 = resistance(kit, "rppd", *design.r2, corner.res)
    a1 = transconductance(kit, flow["pair_a_max"] * tail_scale / 2, units_a, nx_a, corner.hbt) * r1
    a2 = transconductance(kit, flow["stage2"] / 2, units_2, nx_2, corner.hbt) * r2
    return a1, a2


def two_pole_bandwidth(first, second):
    """-3 dB frequency of two real poles."""
    total = first ** 2 + second ** 2
    product = first ** 2 * second ** 2
    return math.sqrt(2 * product / (total + math.sqrt(total ** 2 + 4 * product)))


def response(kit, design, corner, c_x1=80e-15, c_out=1.03e-12, f_if=70e6, tail_scale=1.0):
    """Gain at f_if in dB, the two poles and the bandwidth of the stage at its maximum-gain end."""
    a1, a2 = gains(kit, design, corner, tail_scale)
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    r2 = resistance(kit, "rppd", *design.r2, corner.res)
    first = 1 / (2 * math.pi * r1 * positive("c_x1", c_x1))
    second = 1 / (2 * math.pi * r2 * positive("c_out", c_out))
    rolloff = math.sqrt((1 + (f_if / first) ** 2) * (1 + (f_if / second) ** 2))
    return {"a1": a1, "a2": a2, "gain_db": 20 * math.log10(a1 * a2 / rolloff), "pole1_hz": first,
            "pole2_hz": second, "bw_hz": two_pole_bandwidth(first, second)}


def least_tail1(kit, design, corner, gain_db=18.0, **options):
    """Least pair A tail at the maximum-gain end for gain_db at f_if; found by bisection on the tail."""
    low, high = 1e-3, 20.0
    if response(kit, design, corner, tail_scale=high, **options)["gain_db"] < gain_db:
        raise SizingError(f"no pair A tail reaches {gain_db} dB at {corner.name}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if response(kit, design, corner, tail_scale=middle, **options)["gain_db"] >= gain_db:
            high = middle
        else:
            low = middle
    return high * currents(design)["pair_a_max"]


def stage2_bound(kit, design, corner_low, corner_high, bandwidth=300e6, c_out=1.03e-12, c_x1=80e-15):
    """The gain-bandwidth bound applied to sub-stage 2 alone, at its own gain.

    Sub-stage 2 must reach a bandwidth that, with the pole of R1 against the input
    of sub-stage 2, still gives the stage's bandwidth.
    """
    r1_high = resistance(kit, "rppd", *design.r1, corner_high.res)
    first = 1 / (2 * math.pi * r1_high * c_x1)
    if first <= bandwidth:
        raise SizingError(f"the pole of R1 ({first / 1e6:.0f} MHz) lies below the bandwidth")
    own = 1 / math.sqrt(1 / bandwidth ** 2 - 1 / first ** 2)
    r_low = resistance(kit, "rppd", *design.r2, corner_low.res)
    r_high = resistance(kit, "rppd", *design.r2, corner_high.res)
    _, a2 = gains(kit, design, corner_low)
    gain_db = 20 * math.log10(a2)
    return {"stage2_bandwidth_hz": own, "stage2_gain_db": gain_db,
            "stage2_least_tail": gbw_bound(gain_db, own, c_out, r_high / r_low)}


# Offset loop

def loop_gain(kit, design, corner, slope=ERROR_AMP_SLOPE):
    """DC gain around the offset loop: error amplifier, injector into R1, sub-stage 2."""
    flow = currents(design)
    vt = thermal_voltage()
    _, a2 = gains(kit, design, corner)
    units_i, nx_i = design.injector[0]
    injector_gm = transconductance(kit, flow["injector"] / 2, units_i, nx_i, corner.hbt)
    injector_input = 2 * kit.npn_beta / injector_gm
    load = resistance(kit, "rhigh", *design.ea_load, corner.res)
    load = load * injector_input / (load + injector_input)
    error_amp = flow["error_amp"] / 2 / (slope * vt) * load
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    injector = injector_gm * r1
    return {"loop_gain": error_amp * injector * a2, "error_amp_gain": error_amp, "injector_gain": injector,
            "stage2_gain": a2}


def highpass_corner(kit, design, corner, loop):
    """High-pass corner of the stage, (1 + T) times the corner of the sensing lowpass."""
    sense = resistance(kit, "rhigh", *design.sense, corner.res)
    cap = mim_capacitance(kit, *design.sense_cap, corner.cap)
    lowpass = 1 / (2 * math.pi * sense * 2 * cap)
    return {"lowpass_hz": lowpass, "f_hp_hz": (1 + loop) * lowpass}


def area_sigma(kit, units):
    """Relative spread of the emitter area of one side of n units."""
    return kit.npn_area_sigma / math.sqrt(units)


def pair_offset_sigma(kit, sides, temp_c=27.0):
    """Input offset (1 sigma) of a pair from the area mismatch of its units."""
    (units_a, _), (units_b, _) = sides
    return thermal_voltage(temp_c) * math.hypot(area_sigma(kit, units_a), area_sigma(kit, units_b))


def offset_budget(kit, design, corner, loop):
    """Output offset (1 sigma) with the inputs tied at the maximum-gain end, and its parts in V."""
    flow = currents(design)
    a1, a2 = gains(kit, design, corner)
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    r2 = resistance(kit, "rppd", *design.r2, corner.res)
    units_i = design.injector[0][0]
    parts = {
        "pair_a": a1 * pair_offset_sigma(kit, design.pair_a),
        "r1": (flow["pair_a_max"] + flow["injector"]) / 2 * r1 * math.sqrt(2) * resistor_sigma(kit, "rppd", *design.r1),
        "injector": flow["injector"] / 2 * r1 * math.sqrt(2) * area_sigma(kit, units_i),
        "stage2": pair_offset_sigma(kit, design.stage2),
        "r2": flow["stage2"] / 2 * r2 * math.sqrt(2) * resistor_sigma(kit, "rppd", *design.r2) / a2,
    }
    raw_x1 = math.sqrt(sum(value ** 2 for value in parts.values()))
    w, l = design.ea_pair
    error_amp = math.hypot(math.sqrt(2) * kit.hv_nmos_vt_mismatch / math.sqrt(w * l),
                           ERROR_AMP_SLOPE * thermal_voltage() * math.sqrt(2) * resistor_sigma(kit, "rhigh", *design.ea_load))
    closed = math.hypot(a2 * raw_x1 / (1 + loop), error_amp * loop / (1 + loop))
    return {"parts_x1": parts, "raw_x1": raw_x1, "raw_out": a2 * raw_x1, "error_amp": error_amp, "closed_out": closed,
            "closed_3sigma": 3 * closed, "range_x1": flow["injector"] * r1, "ea_area_um2": w * l}


def emitter_fault(kit, design, corner):
    """Output offset of a design whose pair A sides differ in emitter area, with the loop saturated.

    The input offset is V_T ln of the area ratio, and pair A splits its tail by
    tanh of it. Where the offset at the R1 nodes exceeds the injector's range, the
    loop can remove only the range.
    """
    (units_p, nx_p), (units_n, nx_n) = design.pair_a
    ratio = (units_p * nx_p) / (units_n * nx_n)
    scale = kit.npn_nf * thermal_voltage()
    input_offset = scale * math.log(ratio)
    flow = currents(design)
    a1, a2 = gains(kit, design, corner)
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    small = a1 / (flow["pair_a_max"] / (2 * scale) * r1)
    raw_x1 = flow["pair_a_max"] * math.tanh(input_offset / (2 * scale)) * r1 * small
    reach = flow["injector"] * r1
    residual = math.copysign(max(abs(raw_x1) - reach, 0.0), raw_x1)
    return {"input_offset": input_offset, "raw_x1": raw_x1, "range_x1": reach, "output": a2 * residual,
            "saturated": abs(raw_x1) > reach}


def supply_current(design):
    """Supply current at the maximum-gain end: reference, its three pmos copies, and every tail."""
    flow = currents(design)
    unit = design.reference / design.tails["XMR"]
    return (design.reference + 3 * unit + flow["pair_a_max"] + flow["stage2"] + flow["injector"]
            + flow["error_amp"])


# Headroom

def headroom(kit, design, corner):
    """Emitter voltage of sub-stage 2 at the maximum-gain end, and of pair A."""
    flow = currents(design)
    r1 = resistance(kit, "rppd", *design.r1, corner.res)
    r2 = resistance(kit, "rppd", *design.r2, corner.res)
    units_2, nx_2 = design.stage2[0]
    units_a, nx_a = design.pair_a[0]
    x1 = corner.vdd - (flow["pair_a_max"] + flow["injector"]) / 2 * r1
    out = corner.vdd - flow["stage2"] / 2 * r2
    return {"x1_v": x1, "out_v": out,
            "emitter2_v": x1 - vbe(kit, flow["stage2"] / 2, units_2, nx_2, corner.hbt),
            "emitter1_v": out - vbe(kit, flow["pair_a_max"] / 2, units_a, nx_a, corner.hbt)}


# Judgement

def misses(figures):
    """The sizing limits that a set of figures misses, as sentences; empty when all are met.

    figures holds loop_typical, loop_least, range_x1, raw_x1 (1 sigma), ea_area_um2,
    closed_3sigma (V) and tail_margin (V, the least over the tails).
    """
    wanted = ("loop_typical", "loop_least", "range_x1", "raw_x1", "ea_area_um2", "closed_3sigma", "tail_margin")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SizingError(f"no figure {', '.join(missing)} to judge")
    for name in wanted:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} = {value!r} is not a number")
    found = []
    if figures["loop_typical"] < LOOP_GAIN_TYPICAL_MIN:
        found.append(f"loop gain {figures['loop_typical']:.2f} at the typical corner is below {LOOP_GAIN_TYPICAL_MIN:g}")
    if figures["loop_least"] < LOOP_GAIN_CORNER_MIN:
        found.append(f"loop gain {figures['loop_least']:.2f} at its worst corner is below {LOOP_GAIN_CORNER_MIN:g}")
    needed = RANGE_OVER_OFFSET_MIN * 3 * figures["raw_x1"]
    if figures["range_x1"] < needed:
        found.append(f"injector range {figures['range_x1'] * 1e3:.1f} mV is below {needed * 1e3:.1f} mV")
    if figures["ea_area_um2"] < ERROR_AMP_AREA_MIN_UM2:
        found.append(f"error amplifier devices of {figures['ea_area_um2']:.1f} um2 are below {ERROR_AMP_AREA_MIN_UM2:g} um2")
    if figures["closed_3sigma"] * 1e3 > OFFSET_3SIGMA_TARGET_MV:
        found.append(f"output offset {figures['closed_3sigma'] * 1e3:.2f} mV at 3 sigma is above {OFFSET_3SIGMA_TARGET_MV:g} mV")
    if figures["tail_margin"] <= TAIL_MARGIN_MIN_V:
        found.append(f"a tail has {figures['tail_margin']:.3f} V above its saturation voltage")
    return found
