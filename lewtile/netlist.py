"""Reference netlists from primitive parameters"""

import argparse
import os
import sys

PAIR_PORTS = ("c1", "c2", "b1", "b2", "e", "sub")
MIRROR_PORTS = ("din", "dout", "g", "s", "sub")
MIRROR_MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def hbt_pair_devices(nx, units):
    """Device lines of an hbt_pair: `units` npn13G2 of `nx` emitters on each side.

    Dummies are left out, because LVS drops them as shorted devices.
    """
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise ValueError(f"nx = {nx!r} must be a whole number of at least 1")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units = {units!r} must be a whole number of at least 1")
    lines = []
    for side, collector, base in (("A", "c1", "b1"), ("B", "c2", "b2")):
        for index in range(1, units + 1):
            lines.append(f"XQ{side}{index} {collector} {base} e sub npn13G2 Nx={nx}")
    return lines


def mirror_devices(kind, w, l, fingers, ratio):
    """Device lines of a mos_mirror: the input and output groups, each as one device with m units.

    Two odd counts cannot be placed symmetrically in one row, so the mirror then
    draws twice as many units of each group. Dummies are left out, because LVS
    drops them as shorted devices. A pmos body is its source.
    """
    if kind not in MIRROR_MODELS:
        raise ValueError(f"kind = {kind!r} must be nmos or pmos")
    parts = str(ratio).split(":")
    if len(parts) != 2 or not all(part.strip().isdigit() for part in parts):
        raise ValueError(f"ratio = {ratio!r} must be p:q in whole numbers")
    inputs, outputs = (int(part) for part in parts)
    if inputs < 1 or outputs < 1:
        raise ValueError(f"ratio = {ratio!r} needs at least one unit on each side")
    if inputs % 2 and outputs % 2:
        inputs, outputs = 2 * inputs, 2 * outputs
    body = "sub" if kind == "nmos" else "s"
    model = MIRROR_MODELS[kind]
    size = f"w={w:g}u l={l:g}u ng={fingers}"
    return [f"XMIN din g s {body} {model} {size} m={inputs}",
            f"XMOUT dout g s {body} {model} {size} m={outputs}"]


def resistor_ports(groups, taps):
    ports = [f"{end}{group}" for group in range(groups) for end in "ab"]
    return ports + [f"t{group}_{unit}" for group, unit in sorted(taps)] + ["sub"]


def resistor_devices(w, l, groups, units, taps=()):
    """Device lines of a res_array: each group's units in series from a<g> to b<g>, joints named where tapped."""
    for name, value in (("groups", groups), ("units", units)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
    taps = {tuple(tap) for tap in taps}
    lines = []
    for group in range(groups):
        nodes = [f"a{group}"]
        for unit in range(1, units):
            nodes.append(f"t{group}_{unit}" if (group, unit) in taps else f"j{group}_{unit}")
        nodes.append(f"b{group}")
        for unit in range(units):
            lines.append(f"XR{group}_{unit + 1} {nodes[unit]} {nodes[unit + 1]} sub rppd w={w:g}u l={l:g}u")
    return lines


def cap_side(unit_ff, constants):
    """Side of the square MIM unit for unit_ff at the typical corner, from the model's coefficients, on the 5 nm grid."""
    import math

    area, perimeter = constants.cmim_area["typ"], constants.cmim_perimeter
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * unit_ff * 1e-15)) / (2 * area)
    return round(round(side / 0.005) * 0.005, 6)


def capacitor_devices(bits, side):
    """Device lines of a cap_array: bit k is one cap_cmim of 2**k units, top plate first.

    Dummies are left out, because LVS drops them as shorted devices.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits = {bits!r} must be a whole number of at least 1")
    return [f"XC{bit} top{bit} bot cap_cmim w={side:g}u l={side:g}u m={2 ** bit}" for bit in range(bits)]


def subcircuit(name, ports, lines, title):
    body = [f"* {title}", f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}", ""]
    return "\n".join(body)


def reference(entry):
    """The reference netlist of one swept cell."""
    kind = entry["primitive"]
    title = f"{entry['name']}: written by lewtile.netlist from the parameters alone"
    if kind == "hbt_pair":
        lines = hbt_pair_devices(entry["nx"], entry["units"])
        return subcircuit(entry["name"], PAIR_PORTS, lines, title)
    if kind == "cap_array":
        from .sizing import read_kit
        side = cap_side(entry["unit_ff"], read_kit())
        lines = capacitor_devices(entry["bits"], side)
        ports = [f"top{bit}" for bit in range(entry["bits"])] + ["bot"]
        return subcircuit(entry["name"], ports, lines, title)
    if kind == "res_array":
        taps = [tuple(tap) for tap in entry.get("taps", [])]
        lines = resistor_devices(entry["w"], entry["l"], entry["groups"], entry["units"], taps)
        return subcircuit(entry["name"], resistor_ports(entry["groups"], taps), lines, title)
    if kind == "mos_mirror":
        lines = mirror_devices(entry["kind"], entry["w"], entry["l"], entry["fingers"], entry["ratio"])
        return subcircuit(entry["name"], MIRROR_PORTS, lines, title)
    raise ValueError(f"no reference netlist is known for the primitive {kind!r}")


def main(argv=None):
    from .sweep import SWEEP

    parser = argparse.ArgumentParser(description="Write the reference netlists of the primitive sweep.")
    parser.add_argument("--out", default="build/netlist")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    for entry in SWEEP:
        path = os.path.join(arguments.out, entry["name"] + ".spice")
        with open(path, "w") as handle:
            handle.write(reference(entry))
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
