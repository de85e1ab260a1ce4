"""Wiring capacitance of nets"""

import argparse
import collections
import os
import re
import sys

from . import pending

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
GROUNDS = ("0", "gnd")
LIMIT_PCT = 2.0


class WiringError(RuntimeError):
    pass


def value_of(text, where):
    """A SPICE number such as 1.7e-14 or 12.5f, in farads."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise WiringError(f"{where}: {text!r} is not a capacitance")
    scale = 1.0
    suffix = match.group(2).lower()
    if suffix:
        if suffix[0] not in SUFFIXES:
            raise WiringError(f"{where}: {text!r} has the unknown unit {suffix!r}")
        scale = SUFFIXES[suffix[0]]
    value = float(match.group(1)) * scale
    if value < 0:
        raise WiringError(f"{where}: the capacitance {text} is negative")
    return value


def read(path):
    """{net: farads} of every capacitor in an extracted netlist; a capacitor counts on each net it touches.

    Capacitors whose name starts with C are read; a device subcircuit such as a
    cap_cmim is an X line and is left out, so only wiring is counted.
    """
    if not os.path.isfile(path):
        raise WiringError(f"{path}: no extracted netlist")
    totals = collections.Counter()
    found = 0
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        where = f"{path}:{number}"
        if len(words) < 4:
            raise WiringError(f"{where}: a capacitor line that cannot be read: {line.strip()!r}")
        value = value_of(words[3], where)
        for net in {words[1].lower(), words[2].lower()}:
            if net not in GROUNDS:
                totals[net] += value
        found += 1
    if not found:
        raise WiringError(f"{path}: the netlist holds no capacitor")
    return dict(totals)


def imbalance_pct(first, second):
    """Difference of two nets' capacitance against the smaller, in percent; the same in either order."""
    low, high = sorted((first, second))
    if low <= 0:
        raise WiringError("a net of the pair has no capacitance")
    return (high - low) / low * 100


PREFIX = "lewtile:wiring:"


def judge(totals, pairs, budgets, limit_pct=LIMIT_PCT):
    """Sentences for each matched pair and budget, and the misses among them by their pending key."""
    lines, misses = [], {}
    for net in sorted({net for pair in pairs for net in pair} | set(budgets)):
        if net not in totals:
            raise WiringError(f"the netlist has no net {net}")
    for net, budget in sorted(budgets.items()):
        value = totals[net]
        text = f"{net}: {value * 1e15:.2f} fF against a budget of {budget * 1e15:.2f} fF"
        lines.append(text)
        if value > budget * (1 + 1e-9):
            misses[f"{PREFIX}{net}"] = text
    for first, second in pairs:
        difference = imbalance_pct(totals[first], totals[second])
        text = (f"{first} {totals[first] * 1e15:.2f} fF and {second} {totals[second] * 1e15:.2f} fF differ by "
                f"{difference:.2f}% (limit {limit_pct:g}%)")
        lines.append(text)
        if difference > limit_pct + 1e-9:
            misses[f"{PREFIX}{first}_{second}"] = text
    return lines, misses


def pair(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not NET:NET")
    return tuple(part.lower() for part in parts)


def budget(text):
    net, _, value = text.partition("=")
    if not net or not value:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=CAPACITANCE")
    try:
        return net.lower(), value_of(value, "budget")
    except WiringError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of nets and hold matched pairs together.")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--pair", type=pair, action="append", default=[], help="matched nets, as NET:NET")
    parser.add_argument("--budget", type=budget, action="append", default=[], help="NET=CAPACITANCE, such as x1p=40f")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT)
    parser.add_argument("--pending", help="the pending list, whose lewtile:wiring: rows are listed misses")
    arguments = parser.parse_args(argv)
    listed = set()
    if arguments.pending:
        try:
            listed = pending.read(arguments.pending)
        except pending.PendingError as error:
            print(f"wiring: FAIL {error}")
            return 1
    failed = 0
    for path in arguments.netlists:
        name = os.path.basename(path).rsplit(".", 1)[0]
        try:
            lines, misses = judge(read(path), arguments.pair, dict(arguments.budget), arguments.limit_pct)
        except WiringError as error:
            print(f"wiring: FAIL {error}")
            failed += 1
            continue
        for line in lines:
            print(f"wiring: {name}: {line}")
        unlisted, kept, stale = pending.settle(misses, listed, PREFIX)
        for key in sorted(kept):
            print(f"wiring: {name}: listed miss {key}")
        for key in stale:
            print(f"wiring: {name}: nothing misses under the pending row {key}: remove the row")
        bad = bool(unlisted) or bool(stale)
        print(f"wiring: {'FAIL' if bad else 'pass'} {name}")
        failed += bad
    print(f"wiring: {len(arguments.netlists) - failed} of {len(arguments.netlists)} netlists pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
