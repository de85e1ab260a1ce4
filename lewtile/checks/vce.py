"""Largest npn13G2 collector-emitter voltage of a bench run"""

import array
import glob
import os
import re
import sys

DEVICE = "npn13g2"
GROUND = ("0", "gnd")


class VceError(RuntimeError):
    pass


# SPICE netlists

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, lower-cased."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise VceError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split(";")[0].split("$ ")[0].strip().lower() for line in lines]


def positional(words):
    """Nets and model of an X line: the words before the first name=value."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    return plain


def read_subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise VceError("a .subckt line has no name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def transistors(subcircuits, name, prefix, nets, depth=0):
    """(device, collector node, emitter node) of every npn13G2 below one instance, nodes as ngspice names them."""
    if depth > 20:
        raise VceError(f"the subcircuit {name} nests too deeply")
    ports, instances = subcircuits[name]
    if len(ports) != len(nets):
        raise VceError(f"{prefix} connects {len(nets)} nets to the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))

    def node(net):
        if net in GROUND:
            return "0"
        return mapping.get(net, f"{prefix}.{net}")

    found = []
    for words in instances:
        plain = positional(words)
        if len(plain) < 2:
            raise VceError(f"the instance {words[0]} in {name} cannot be read")
        model, pins = plain[-1], plain[:-1]
        path = f"{prefix}.{words[0]}"
        if model == DEVICE:
            if len(pins) < 3:
                raise VceError(f"the npn13G2 {path} has {len(pins)} pins")
            found.append((path, node(pins[0]), node(pins[2])))
        elif model in subcircuits:
            found += transistors(subcircuits, model, path, [node(pin) for pin in pins], depth + 1)
    return found


def bench_transistors(folder):
    """Every npn13G2 of the cells that the bench deck instantiates."""
    paths = {name: os.path.join(folder, name) for name in ("run.sp", "cells.spice")}
    for path in paths.values():
        if not os.path.isfile(path):
            raise VceError(f"the run has no {os.path.basename(path)}")
    with open(paths["cells.spice"], errors="replace") as handle:
        subcircuits = read_subcircuits(handle.read())
    if not subcircuits:
        raise VceError("cells.spice holds no .subckt")
    with open(paths["run.sp"], errors="replace") as handle:
        lines = logical_lines(handle.read())
    found, depth = [], 0
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            plain = positional(words)
            if plain and plain[-1] in subcircuits:
                found += transistors(subcircuits, plain[-1], words[0], ["0" if net in GROUND else net for net in plain[:-1]])
    if not found:
        raise VceError("the bench instantiates no npn13G2")
    return found


# ngspice raw files

def read_raw(path):
    """The plots of an ngspice raw file, binary or ascii, as [({vector name: [values]}, complex)]."""
    with open(path, "rb") as handle:
        data = handle.read()
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise VceError(f"{os.path.basename(path)} ends inside a header")
            line = data[position:end].decode("latin-1").rstrip("\r")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = header.get("no. variables")
                if count is None:
                    raise VceError(f"{os.path.basename(path)} gives no variable count")
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise VceError(f"{os.path.basename(path)} has a garbled variable line")
                    names.append(fields[1].lower())
                continue
            if key in ("binary", "values"):
                break
            if key in ("no. variables", "no. points"):
                try:
                    header[key] = int(value.split()[0])
                except (ValueError, IndexError):
                    raise VceError(f"{os.path.basename(path)} has a garbled {key}") from None
            elif key == "flags":
                header["flags"] = value.strip().lower()
        points = header.get("no. points")
        if points is None or not names:
            raise VceError(f"{os.path.basename(path)} has no points or no variables")
        width = 2 if "complex" in header.get("flags", "") else 1
        columns = {name: [] for name in names}
        if key == "binary":
            size = points * len(names) * width * 8
            values = array.array("d")
            if position + size > len(data):
                raise VceError(f"{os.path.basename(path)} is cut short")
            values.frombytes(data[position:position + size])
            if sys.byteorder != "little":
                values.byteswap()
            position += size
            for index, value in enumerate(values[::width]):
                columns[names[index % len(names)]].append(value)
        else:
            text = data[position:].decode("latin-1").split()
            cursor = 0
            for _ in range(points):
                cursor += 1
                for name in names:
                    if cursor >= len(text):
                        raise VceError(f"{os.path.basename(path)} is cut short")
                    field = text[cursor].split(",")[0]
                    try:
                        columns[name].append(float(field))
                    except ValueError:
                        raise VceError(f"{os.path.basename(path)} has a garbled value {field!r}") from None
                    cursor += 1
            position = len(data)
        plots.append((columns, width == 2))
        while position < len(data) and data[position:position + 1] in b"\r\n":
            position += 1
    if not plots:
        raise VceError(f"{os.path.basename(path)} holds no plot")
    return plots


def voltage(plot, node, source):
    if node == "0":
        return None
    for name in (f"v({node})", node):
        if name in plot:
            return plot[name]
    raise VceError(f"{source} has no voltage of the node {node}")


def largest(folder):
    """(volts, device, raw file) of the greatest collector-emitter voltage over every raw file of a run.

    Small-signal plots (.ac, .noise) hold no bias, so only real plots are read.
    """
    devices = bench_transistors(folder)
    paths = sorted(glob.glob(os.path.join(folder, "*.raw")))
    if not paths:
        raise VceError("the run wrote no raw file")
    best = None
    for path in paths:
        source = os.path.basename(path)
        for plot, small_signal in read_raw(path):
            if small_signal:
                continue
            points = len(next(iter(plot.values())))
            for device, collector, emitter in devices:
                high = voltage(plot, collector, source) or [0.0] * points
                low = voltage(plot, emitter, source) or [0.0] * points
                value = max(c - e for c, e in zip(high, low))
                if best is None or value > best[0]:
                    best = (value, device, source)
    if best is None:
        raise VceError("no raw file holds a large-signal plot")
    return best


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vce: give the run folder, or set SIGNOFF_DIR")
        return 2
    try:
        value, device, source = largest(folder)
    except (VceError, OSError) as error:
        print(f"vce: cannot read the run in {folder}: {error}")
        return 1
    print(f"vce: greatest collector-emitter voltage on {device} in {source}")
    print(f"vce_max_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
