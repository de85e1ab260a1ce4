"""Sizing of the VGA stage"""

import dataclasses
import math
import re

from scipy.optimize import brentq

from lewtile.models import ModelError, mim_capacitance, mos_sigma, resistance, resistor_sigma, thermal_voltage
from lewtile.models import positive as model_positive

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

# Operating point of the stage
REFERENCE = 10e-6
F_IF = 70e6
C_OUT = 1.03e-12     # 1 pF load and 30 fF of wiring on each output
C_X1 = 80e-15        # 40 fF of wiring and the devices on each output of sub-stage 1

# Root search on the pair A tail, as a fraction of its drawn value
SEARCH_TOLERANCE = 1e-9
SEARCH_STEPS = 100


class SizingError(ValueError):
    pass


def positive(name, value):
    try:
        return model_positive(name, value)
    except ModelError as error:
        raise SizingError(str(error)) from None


# Thesis relations

def thesis_vga_current(gain=10.0, f_if=F_IF, c_load=1e-12, delta_vgs=0.2):
    """Total current of the thesis's three-stage MOS VGA, I = 6 A w_IF C_L dVgs (Eq. 9.23)."""
    for name, value in (("gain", gain), ("f_if", f_if), ("c_load", c_load), ("delta_vgs", delta_vgs)):
        positive(name, value)
    return 6 * gain * 2 * math.pi * f_if * c_load * delta_vgs


def thesis_gain(gm, f_if=F_IF, c_load=1e-12):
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


# The design, read from its deck

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(npn13G2|sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)\s*(.*)$", re.I)


@dataclasses.dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_deck(path, params=None):
    """The kit devices of a SPICE deck, with numeric parameters in um or plain numbers.

    A parameter given as {name} takes the value of the deck's own .param name,
    or of params where it gives one. The deck's .if, .elseif, .else and .endif
    are followed with those values, so a device of a branch not taken is not read.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read the deck {path}: {error.strerror}") from None
    lines = [line.strip() for line in text.splitlines()]

    # collect the deck's parameter defaults and the values given
    defaults = {}
    for line in lines:
        if line.lower().startswith(".param "):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                defaults[name.lower()] = value
    defaults.update({name.lower(): str(value) for name, value in (params or {}).items()})

    # read every kit instance of the branches taken
    devices = {}
    branches = []
    active = True
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        keyword = re.match(r"\.(if|elseif|else|endif)\b(.*)$", line, re.I)
        if keyword:
            word, rest = keyword.group(1).lower(), keyword.group(2)
            if word == "if":
                holds = _condition(rest, defaults, where)
                branches.append([active, holds])
                active = active and holds
                continue
            if not branches:
                raise SizingError(f"{where}: .{word} without .if")
            outer, taken = branches[-1]
            if word == "elseif":
                holds = not taken and _condition(rest, defaults, where)
                branches[-1][1] = taken or holds
                active = outer and holds
            elif word == "else":
                branches[-1][1] = True
                active = outer and not taken
            else:
                branches.pop()
                active = outer
            continue
        if not active or not line.upper().startswith("X"):
            continue
        match = INSTANCE.match(line)
        if not match:
            raise SizingError(f"{where}: an instance that the sizing cannot read: {line!r}")
        values = {}
        for word in match.group(4).split():
            key, _, value = word.partition("=")
            what = f"{where}: {key}"
            values[key.lower()] = _value(_default(value, defaults, what), what)
        name = match.group(1).upper()
        if name in devices:
            raise SizingError(f"{where}: {name} is drawn twice")
        devices[name] = Device(name, tuple(match.group(2).split()), match.group(3), values)
    if branches:
        raise SizingError(f"{path}: an .if without .endif")
    if not devices:
        raise SizingError(f"{path} holds no kit device")
    return devices


def _condition(text, defaults, where):
    """One comparison of a deck parameter with a number, as the deck's .if gives it."""
    match = re.fullmatch(r"\s*\(\s*(\w+)\s*(==|!=|<=|>=|<|>)\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*\)\s*", text)
    if not match:
        raise SizingError(f"{where}: a condition that the sizing cannot read: {text.strip()!r}")
    name, operator, number = match.groups()
    if name.lower() not in defaults:
        raise SizingError(f"{where}: the condition names {name}, which the deck does not set")
    value = _value(defaults[name.lower()], f"{where}: {name}")
    bound = float(number)
    return {"==": value == bound, "!=": value != bound, "<=": value <= bound, ">=": value >= bound,
            "<": value < bound, ">": value > bound}[operator]


def _default(text, defaults, what):
    match = re.fullmatch(r"\{(\w+)\}", text)
    if not match:
        return text
    if match.group(1).lower() not in defaults:
        raise SizingError(f"{what} = {text} names a parameter that the deck does not set")
    return defaults[match.group(1).lower()]


def _value(text, what):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)", text)
    if not match:
        raise SizingError(f"{what} = {text!r} is not a number")
    return float(match.group(1))


@dataclasses.dataclass(frozen=True)
class Resistor:
    """A resistor drawn as equal units (w, l in um): parallel units side by side, in series groups."""
    kind: str
    w: float
    l: float
    parallel: int = 1
    series: int = 1


def resistor_value(kit, resistor, corner="typ"):
    """Resistance of a resistor of units, every unit with its own heads."""
    return resistor.series * resistance(kit, resistor.kind, resistor.w, resistor.l, corner) / resistor.parallel


def resistor_spread(kit, resistor):
    """Relative standard deviation of a resistor of units, each unit drawn on its own."""
    return resistor_sigma(kit, resistor.kind, resistor.w, resistor.l) / math.sqrt(resistor.parallel * resistor.series)


@dataclasses.dataclass
class Design:
    """Sizes of design 4 as the deck draws them; currents in A, lengths in um."""
    pair_a: tuple        # (units, Nx) on the inp side and on the inn side
    pair_b: tuple
    stage2: tuple
    injector: tuple
    r1: Resistor
    r2: Resistor
    ea_load: Resistor
    sense: Resistor      # one side of the lowpass
    sense_cap: tuple     # cmim (w, l, m)
    ea_pair: tuple       # (w, l) of each input device
    tails: dict          # multiplicity of each nmos of the bias, by device
    mos: dict = dataclasses.field(default_factory=dict)  # (kind, w, l, m) of each MOS of the bias
    divider: tuple = ()  # Resistor of each unit of the control reference's divider
    reference: float = 10e-6


# MOS devices of the bias; the first group must be drawn, the second may be
BIAS_DEVICES = ("XMR", "XMT2", "XMTI", "XMTE", "XMCN", "XMP0", "XMPT", "XMDA", "XMSA", "XMDB", "XMSB")
BIAS_OPTIONAL = ("XMTA", "XMPF", "XMPV")
MIRRORS = {"XMR": ("XMT2", "XMTI", "XMTE", "XMCN", "XMTA"), "XMP0": ("XMPT", "XMPF", "XMPV"),
           "XMDA": ("XMSA",), "XMDB": ("XMSB",)}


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


def _units(device):
    """Parallel units (m) of one instance, a whole number of at least 1."""
    count = device.params.get("m", 1)
    if count < 1 or count != int(count):
        raise SizingError(f"{device.name} has m = {count:g}, not a whole number of parallel units")
    return int(count)


def _unit(device):
    if device.params.get("b", 0) != 0:
        raise SizingError(f"{device.name} has b = {device.params['b']:g} bends, which the sizing does not model")
    if "w" not in device.params or "l" not in device.params:
        raise SizingError(f"{device.name} has no w or l")
    return device.model.lower(), device.params["w"], device.params["l"], _units(device)


def resistor_between(devices, start, end):
    """The resistor from node start to node end, as the units that the deck draws there.

    Units in series join at inner nodes that no other device touches, and paths
    or instances of m > 1 side by side are parallel units. Every unit must have
    one size, and every path the same number of units.
    """
    resistors = {name: device for name, device in devices.items() if device.model.lower() in ("rppd", "rhigh")}
    touches = {}
    for name, device in devices.items():
        for node in device.nodes[:2] if name in resistors else device.nodes:
            touches[node] = touches.get(node, 0) + 1

    # follow every resistor that leaves start through inner nodes
    paths = []
    for name, device in resistors.items():
        if start not in device.nodes[:2]:
            continue
        path, node, current = [], start, name
        while True:
            path.append(current)
            first, second = resistors[current].nodes[:2]
            node = second if node == first else first
            if node in (start, end) or touches.get(node) != 2:
                break
            following = [other for other, unit in resistors.items() if other not in path and node in unit.nodes[:2]]
            if len(following) != 1:
                break
            current = following[0]
        if node == end:
            paths.append(path)
    if not paths:
        raise SizingError(f"the deck has no resistor from {start} to {end}")
    names = [name for path in paths for name in path]
    units = {_unit(resistors[name]) for name in names}
    if len(units) != 1 or len({len(path) for path in paths}) != 1:
        raise SizingError(f"the resistor from {start} to {end} mixes units: {', '.join(names)}")
    kind, w, l, parallel = units.pop()
    return Resistor(kind, w, l, parallel * len(paths), len(paths[0]))


def _pair_of_resistors(devices, start, ends):
    """The equal resistors from start to each of two nodes."""
    first, second = (resistor_between(devices, start, end) for end in ends)
    if first != second:
        raise SizingError(f"the resistors from {start} to {ends[0]} and to {ends[1]} differ: {first} and {second}")
    return first


def read_design(path, reference=REFERENCE, params=None):
    """Design 4 as the deck draws it with its .param defaults, or with params where given."""
    devices = read_deck(path, params)
    mos = {}
    for name in BIAS_DEVICES + BIAS_OPTIONAL:
        if name not in devices:
            if name in BIAS_DEVICES:
                raise SizingError(f"the deck has no {name}")
            continue
        kind = devices[name].model.lower().removeprefix("sg13_")
        mos[name] = (kind, *_size(devices, name), devices[name].params.get("m", 1))
    if "XMTA" not in mos and "XMPF" not in mos:
        raise SizingError("the deck has neither XMTA nor XMPF for pair A's fixed half")

    # Mirrors copy by width, so every output must have the length of its input.
    for source, outputs in MIRRORS.items():
        for name in outputs:
            if name in mos and (mos[name][0], mos[name][2]) != (mos[source][0], mos[source][2]):
                raise SizingError(f"{name} is not a {mos[source][0]} of the length of {source}")
    # the loads and the lowpass, each side against the other
    loads = {"r1": _pair_of_resistors(devices, "vdd", ("x1p", "x1n")),
             "r2": _pair_of_resistors(devices, "vdd", ("outp", "outn")),
             "ea_load": _pair_of_resistors(devices, "vdd", ("eada", "eadb"))}
    sense = resistor_between(devices, "outp", "sensep")
    if resistor_between(devices, "outn", "sensen") != sense:
        raise SizingError("the two sides of the lowpass differ")
    if "XCS" not in devices:
        raise SizingError("the deck has no XCS")
    divider = tuple(Resistor(*_unit(devices[name])) for name in sorted(devices) if re.fullmatch(r"XRV\d+", name))
    return Design(
        pair_a=_side_units(devices, "XQA", ("x1n", "x1p")),
        pair_b=_side_units(devices, "XQB", ("x1p", "x1n")),
        stage2=_side_units(devices, "XQC", ("outn", "outp")),
        injector=_side_units(devices, "XQI", ("x1p", "x1n")),
        sense=sense, sense_cap=(*_size(devices, "XCS"), _units(devices["XCS"])), ea_pair=_size(devices, "XME1"),
        **loads,
        tails={name: size[3] for name, size in mos.items() if size[0] == "hv_nmos"}, mos=mos, divider=divider,
        reference=positive("reference", reference))


# Gains, poles and currents

def ratio(design, output, source):
    """Current of a mirror output over its input, from their widths and multiplicities."""
    if output not in design.mos:
        return 0.0
    _, w_out, _, m_out = design.mos[output]
    _, w_in, _, m_in = design.mos[source]
    return (w_out * m_out) / (w_in * m_in)


def chains(design):
    """Tail currents of sub-stage 1 at the minimum-gain end, each with its chain of mirrors as (input, output).

    Pair A's fixed half comes from the reference gate (XMTA) or from a pmos copy
    into its own diode (XMPF), pair B's from the control tail, which the control
    pair passes whole to its diode at that end.
    """
    reference = design.reference
    copy = reference * ratio(design, "XMCN", "XMR")
    fixed = []
    if "XMTA" in design.mos:
        fixed.append((reference * ratio(design, "XMTA", "XMR"), (("XMR", "XMTA"),)))
    if "XMPF" in design.mos:
        fixed.append((copy * ratio(design, "XMPF", "XMP0") * ratio(design, "XMSA", "XMDA"),
                      (("XMR", "XMCN"), ("XMP0", "XMPF"), ("XMDA", "XMSA"))))
    steered = (copy * ratio(design, "XMPT", "XMP0") * ratio(design, "XMSB", "XMDB"),
               (("XMR", "XMCN"), ("XMP0", "XMPT"), ("XMDB", "XMSB")))
    return {"pair_a": fixed, "pair_b": [steered]}


def currents(design):
    reference = design.reference
    copy = reference * ratio(design, "XMCN", "XMR")
    steered = copy * ratio(design, "XMPT", "XMP0")
    pair_a_min = sum(current for current, _ in chains(design)["pair_a"])
    return {
        "pair_a_max": pair_a_min + steered * ratio(design, "XMSA", "XMDA"),
        "pair_a_min": pair_a_min,
        "pair_b_min": steered * ratio(design, "XMSB", "XMDB"),
        "stage2": reference * ratio(design, "XMT2", "XMR"),
        "injector": reference * ratio(design, "XMTI", "XMR"),
        "error_amp": reference * ratio(design, "XMTE", "XMR"),
        "pmos": copy * (1 + sum(ratio(design, name, "XMP0") for name in ("XMPT", "XMPF", "XMPV"))),
    }


def transconductance(kit, current, units, nx, temp_c=27.0):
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
    r1 = resistor_value(kit, design.r1, corner.res)
    r2 = resistor_value(kit, design.r2, corner.res)
    a1 = transconductance(kit, flow["pair_a_max"] * tail_scale / 2, units_a, nx_a) * r1
    a2 = transconductance(kit, flow["stage2"] / 2, units_2, nx_2) * r2
    return a1, a2


def two_pole_bandwidth(first, second):
    """-3 dB frequency of two real poles."""
    total = first ** 2 + second ** 2
    product = first ** 2 * second ** 2
    return math.sqrt(2 * product / (total + math.sqrt(total ** 2 + 4 * product)))


def response(kit, design, corner, c_x1=C_X1, c_out=C_OUT, f_if=F_IF, tail_scale=1.0):
    """Gain at f_if in dB, the two poles and the bandwidth of the stage at its maximum-gain end."""
    a1, a2 = gains(kit, design, corner, tail_scale)
    r1 = resistor_value(kit, design.r1, corner.res)
    r2 = resistor_value(kit, design.r2, corner.res)
    first = 1 / (2 * math.pi * r1 * positive("c_x1", c_x1))
    second = 1 / (2 * math.pi * r2 * positive("c_out", c_out))
    rolloff = math.sqrt((1 + (f_if / first) ** 2) * (1 + (f_if / second) ** 2))
    return {"a1": a1, "a2": a2, "gain_db": 20 * math.log10(a1 * a2 / rolloff), "pole1_hz": first,
            "pole2_hz": second, "bw_hz": two_pole_bandwidth(first, second)}


def least_tail1(kit, design, corner, gain_db, **options):
    """Least pair A tail at the maximum-gain end for gain_db at f_if, where the gain crosses it."""
    low, high = 1e-3, 20.0

    def excess(scale):
        return response(kit, design, corner, tail_scale=scale, **options)["gain_db"] - gain_db

    if excess(high) < 0:
        raise SizingError(f"no pair A tail reaches {gain_db} dB at {corner.name}")
    if excess(low) >= 0:
        raise SizingError(f"pair A reaches {gain_db} dB at {corner.name} even at {low:g} of its tail")
    try:
        scale = brentq(excess, low, high, xtol=SEARCH_TOLERANCE, maxiter=SEARCH_STEPS)
    except RuntimeError as error:
        raise SizingError(f"the pair A tail for {gain_db} dB at {corner.name}: {error}") from None
    return scale * currents(design)["pair_a_max"]


def stage2_bound(kit, design, corner_low, corner_high, bandwidth, c_out=C_OUT, c_x1=C_X1):
    """The gain-bandwidth bound applied to sub-stage 2 alone, at its own gain.

    Sub-stage 2 must reach a bandwidth that, with the pole of R1 against the input
    of sub-stage 2, still gives the stage's bandwidth.
    """
    r1_high = resistor_value(kit, design.r1, corner_high.res)
    first = 1 / (2 * math.pi * r1_high * c_x1)
    if first <= bandwidth:
        raise SizingError(f"the pole of R1 ({first / 1e6:.0f} MHz) lies below the bandwidth")
    own = 1 / math.sqrt(1 / bandwidth ** 2 - 1 / first ** 2)
    r_low = resistor_value(kit, design.r2, corner_low.res)
    r_high = resistor_value(kit, design.r2, corner_high.res)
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
    injector_gm = transconductance(kit, flow["injector"] / 2, units_i, nx_i)
    injector_input = 2 * kit.npn_beta / injector_gm
    load = resistor_value(kit, design.ea_load, corner.res)
    load = load * injector_input / (load + injector_input)
    error_amp = flow["error_amp"] / 2 / (slope * vt) * load
    r1 = resistor_value(kit, design.r1, corner.res)
    injector = injector_gm * r1
    return {"loop_gain": error_amp * injector * a2, "error_amp_gain": error_amp, "injector_gain": injector,
            "stage2_gain": a2}


def highpass_corner(kit, design, corner, loop):
    """High-pass corner of the stage, (1 + T) times the corner of the sensing lowpass."""
    sense = resistor_value(kit, design.sense, corner.res)
    width, length, units = design.sense_cap
    cap = units * mim_capacitance(kit, width, length, corner.cap)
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
    r1 = resistor_value(kit, design.r1, corner.res)
    r2 = resistor_value(kit, design.r2, corner.res)
    units_i = design.injector[0][0]
    parts = {
        "pair_a": a1 * pair_offset_sigma(kit, design.pair_a),
        "r1": (flow["pair_a_max"] + flow["injector"]) / 2 * r1 * math.sqrt(2) * resistor_spread(kit, design.r1),
        "injector": flow["injector"] / 2 * r1 * math.sqrt(2) * area_sigma(kit, units_i),
        "stage2": pair_offset_sigma(kit, design.stage2),
        "r2": flow["stage2"] / 2 * r2 * math.sqrt(2) * resistor_spread(kit, design.r2) / a2,
    }
    raw_x1 = math.sqrt(sum(value ** 2 for value in parts.values()))
    w, l = design.ea_pair
    error_amp = math.hypot(math.sqrt(2) * kit.hv_nmos_vt_mismatch / math.sqrt(w * l),
                           ERROR_AMP_SLOPE * thermal_voltage() * math.sqrt(2) * resistor_spread(kit, design.ea_load))
    closed = math.hypot(a2 * raw_x1 / (1 + loop), error_amp * loop / (1 + loop))
    return {"parts_x1": parts, "raw_x1": raw_x1, "raw_out": a2 * raw_x1, "error_amp": error_amp, "closed_out": closed,
            "closed_3sigma": 3 * closed, "range_x1": flow["injector"] * r1, "ea_area_um2": w * l}


def emitter_fault(kit, design, corner):
    """Output offset of a design whose pair A sides differ in emitter area, with the loop saturated.

    The input offset is V_T ln of the area ratio, and pair A splits its tail by
    tanh of it. Where the offset at the R1 nodes exceeds the injector's range, the
    loop can remove only the range. Sub-stage 2 swings its outputs by at most its
    tail times R2, so the rest passes through a tanh of that swing.
    """
    (units_p, nx_p), (units_n, nx_n) = design.pair_a
    ratio = (units_p * nx_p) / (units_n * nx_n)
    scale = kit.npn_nf * thermal_voltage()
    input_offset = scale * math.log(ratio)
    flow = currents(design)
    a1, a2 = gains(kit, design, corner)
    r1 = resistor_value(kit, design.r1, corner.res)
    small = a1 / (flow["pair_a_max"] / (2 * scale) * r1)
    raw_x1 = flow["pair_a_max"] * math.tanh(input_offset / (2 * scale)) * r1 * small
    reach = flow["injector"] * r1
    residual = math.copysign(max(abs(raw_x1) - reach, 0.0), raw_x1)
    swing = flow["stage2"] * resistor_value(kit, design.r2, corner.res)
    return {"input_offset": input_offset, "raw_x1": raw_x1, "range_x1": reach, "residual_x1": residual,
            "swing": swing, "output": swing * math.tanh(a2 * residual / swing), "saturated": abs(raw_x1) > reach}


def supply_current(design, kit, vdd):
    """Supply current at the maximum-gain end: reference, pmos copies, every tail and the divider."""
    flow = currents(design)
    divider = sum(resistor_value(kit, unit) for unit in design.divider)
    return (design.reference + flow["pmos"] + flow["pair_a_max"] + flow["stage2"] + flow["injector"]
            + flow["error_amp"] + (positive("vdd", vdd) / divider if divider else 0.0))


def control_spread(kit, design, gm_over_id):
    """k at the minimum-gain end and its spread (1 sigma) from the kit's MOS mismatch constants.

    gm_over_id gives gm/Id (1/V) of every device of the tail chains at the
    operating point. A device's current error at a fixed gate voltage is gm/Id
    times its threshold draw plus its current factor draw. An input diode passes
    its error to the output scaled by the two devices' gm/Id, and a device that
    both pairs share moves A - B by A - B alone.
    """
    flows = chains(design)
    weights = {}
    for pair, sign in (("pair_a", 1.0), ("pair_b", -1.0)):
        for current, chain in flows[pair]:
            for source, output in chain:
                scale = _gm_over_id(gm_over_id, output) / _gm_over_id(gm_over_id, source)
                weights[output] = weights.get(output, 0.0) + sign * current
                weights[source] = weights.get(source, 0.0) - sign * current * scale
    parts = {}
    for name, weight in weights.items():
        kind, w, l, m = design.mos[name]
        vt, factor = mos_sigma(kit, kind, w, l, m)
        slope = _gm_over_id(gm_over_id, name)
        parts[name] = abs(weight) * math.hypot(slope * vt, factor)
    tail_a = sum(current for current, _ in flows["pair_a"])
    tail_b = sum(current for current, _ in flows["pair_b"])
    sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    return {"tail_a": tail_a, "tail_b": tail_b, "difference": tail_a - tail_b, "difference_sigma": sigma,
            "k": (tail_a - tail_b) / (tail_a + tail_b), "k_sigma": sigma / (tail_a + tail_b), "parts": parts}


def _gm_over_id(values, name):
    if name not in values:
        raise SizingError(f"no gm/Id of {name}")
    return positive(f"gm/Id of {name}", values[name])


# Headroom

def headroom(kit, design, corner):
    """Emitter voltage of sub-stage 2 at the maximum-gain end, and of pair A."""
    flow = currents(design)
    r1 = resistor_value(kit, design.r1, corner.res)
    r2 = resistor_value(kit, design.r2, corner.res)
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
