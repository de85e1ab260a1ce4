#!/usr/bin/env python3
"""Frequency response of the extracted stage with its load wiring resistance"""

import argparse
import dataclasses
import math
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(HERE, "study"))

from lewtile import spice  # noqa: E402
from lewtile.checks import pending  # noqa: E402
import offset_score  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
BENCH = os.path.join(ROOT, "blocks", "vga_stage", "bench", "ac.sp")
SPEC = os.path.join(ROOT, "blocks", "vga_stage", "wire_resistance.toml")
CELL = "vga_stage"
SUPPLY = "vdd"
LOAD_NETS = ("x1p", "x1n", "outp", "outn")
LOAD_MODELS = ("rppd", "rhigh")
FIGURES = ("gain_max_db", "gain_min_db", "bw_mhz", "peaking_db")
ROWS = {"max_gain": "gain_max_db", "min_gain": "gain_min_db", "bandwidth": "bw_mhz", "passband_peaking": "peaking_db"}
BENCH_NAME = "ac"
KEY = "lewtile:wire_effect:"

# The node that the load resistors of a net move to, and the name of the resistor inserted
SUFFIX = "_wire"
PREFIX = "Rwire_"


class EffectError(RuntimeError):
    pass


# Resistances

def parse_ohms(items):
    """{net: ohm} from NET=OHM words; every value must be a positive number."""
    ohms = {}
    for item in items:
        net, _, text = item.partition("=")
        net = net.strip().lower()
        if not net or not text:
            raise EffectError(f"{item!r} is not NET=OHM")
        try:
            value = float(text)
        except ValueError:
            raise EffectError(f"{item!r}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise EffectError(f"{item!r}: the resistance must be a positive number of ohm")
        if net in ohms:
            raise EffectError(f"{net} is given twice")
        ohms[net] = value
    return ohms


def measured_ohms(gds, spec=SPEC):
    """{net: ohm} of every load path that lewtile.checks.wire_resistance measures in the GDS."""
    from lewtile.checks import wire_resistance

    try:
        results = wire_resistance.check(gds, spec)
    except wire_resistance.WireError as error:
        raise EffectError(f"the wiring resistance cannot be measured: {error}") from None
    ohms = {}
    for result in results:
        if result.kind != "load":
            continue
        if result.error is not None:
            raise EffectError(f"the load path {result.name} cannot be measured: {result.error}")
        ohms[result.name.split()[-1].lower()] = result.value
    missing = [net for net in LOAD_NETS if net not in ohms]
    if missing:
        raise EffectError(f"{spec} measures no load path of {', '.join(missing)}")
    return ohms


# Netlist

def logical_lines(text):
    """The lines of a netlist with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_wiring(text, ohms, cell=CELL, supply=SUPPLY):
    """The netlist with a resistor of ohms[net] between the load resistors of each net and the net.

    Every rppd or rhigh of the cell that joins the supply to a net of ohms moves
    its end on the net to a new node, which the inserted resistor joins to the
    net. The devices, the ports and the wiring capacitance stay on the net.
    """
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines) if line.split()[:2] and
                  line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise EffectError(f"the netlist holds no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1] and
                lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise EffectError(f"the .subckt {cell} has no .ends")

    # collect the nodes of the cell, to keep the new ones apart from them
    nodes = {word.lower() for word in lines[start].split()[2:] if "=" not in word}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and not words[0].startswith(("*", ".")):
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    for net in ohms:
        if net not in nodes:
            raise EffectError(f"the .subckt {cell} has no net {net}")
        if net + SUFFIX in nodes:
            raise EffectError(f"the .subckt {cell} already has a node {net + SUFFIX}")

    # move the net's end of every load resistor to the new node
    moved = dict.fromkeys(ohms, 0)
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        if plain[-1].lower() not in LOAD_MODELS:
            continue
        if len(plain) != 5:
            raise EffectError(f"the {plain[-1]} {words[0]} has {len(plain) - 2} nodes, not 3")
        ends = [plain[1].lower(), plain[2].lower()]
        for net in ohms:
            if sorted(ends) == sorted([supply, net]):
                position = 1 + ends.index(net)
                words[position] = net + SUFFIX
                lines[index] = " ".join(words)
                moved[net] += 1
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise EffectError(f"no rppd or rhigh joins {supply} to {', '.join(missing)}")

    # insert the wiring resistors before .ends
    inserted = [f"{PREFIX}{net} {net}{SUFFIX} {net} {value:.6g}" for net, value in ohms.items()]
    return "\n".join(lines[:end] + inserted + lines[end:]) + "\n", moved


# Limits

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = None

    def margin(self, value):
        """Distance of a value inside the row's bounds; negative where it misses."""
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins)

    def bounds(self):
        parts = [f"min {self.low:g}"] if self.low is not None else []
        parts += [f"max {self.high:g}"] if self.high is not None else []
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def read_rows(path=LIMITS, names=ROWS):
    """The rows of the limits file by name, each of which must hold its ac figure and a bound."""
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("spec", [])
    except FileNotFoundError:
        raise EffectError(f"no limits file {path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EffectError(f"the limits file {path} cannot be read: {error}") from None
    by_name = {entry.get("name"): entry for entry in entries if isinstance(entry, dict)}
    rows = []
    for name, figure in names.items():
        entry = by_name.get(name)
        if entry is None:
            raise EffectError(f"{path} has no row {name}")
        if entry.get("figure") != f"{BENCH_NAME}.{figure}":
            raise EffectError(f"the row {name} holds {entry.get('figure')!r}, not {BENCH_NAME}.{figure}")
        if "at" in entry:
            raise EffectError(f"the row {name} is swept over {entry['at']}, which the bench does not run")
        bounds = {}
        for key in ("min", "max"):
            value = entry.get(key)
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise EffectError(f"the row {name} has {key} = {value!r}")
            bounds[key] = float(value)
        if not bounds:
            raise EffectError(f"the row {name} has no min or max")
        corners = entry.get("corners")
        if corners is not None:
            if not isinstance(corners, list) or not corners or not all(isinstance(item, str) for item in corners):
                raise EffectError(f"the row {name} has corners = {corners!r}")
            corners = tuple(corners)
        rows.append(Row(name, figure, bounds.get("min"), bounds.get("max"), str(entry.get("unit", "")), corners))
    return rows


def judge(figures, rows, corners):
    """Sentences for the worst corner of each row with the wiring, and the misses among them by pending key."""
    names = [corner.name for corner in corners]
    lines, misses = [], {}
    for row in rows:
        judged = names if row.corners is None else list(row.corners)
        unknown = [name for name in judged if name not in names]
        if unknown:
            raise EffectError(f"the row {row.name} names the corner {', '.join(unknown)}, which the limits lack")

        # take the wired figure of every corner
        values = {}
        for name in judged:
            found = figures.get(("wired", name), {})
            if row.figure not in found:
                raise EffectError(f"the wired run at {name} gave no {row.figure}")
            values[name] = found[row.figure]

        # pick the least margin, the first corner on a tie
        worst = min(judged, key=lambda name: row.margin(values[name]))
        missed = [name for name in judged if row.margin(values[name]) < 0]
        text = (f"{row.name}: worst {row.figure} {values[worst]:.3f} {row.unit} at {worst} against "
                f"{row.bounds()}, ")
        if missed:
            text += f"misses at {len(missed)} of {len(judged)} corners ({', '.join(missed)})"
            misses[KEY + row.name] = text
        else:
            text += f"met at all {len(judged)} corners"
        lines.append(text)
    return lines, misses


# Runs

def run(cells, corners, out, workers):
    """{(variant, corner): figures} of the ac bench on each netlist of {variant: path}."""
    try:
        text = offset_score.bench_deck(BENCH, CELL)
    except offset_score.ScoreError as error:
        raise EffectError(str(error)) from None
    deck = os.path.join(out, "ac.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    jobs = [spice.Job(f"{variant}_{corner.name}", deck, corner, FIGURES, includes=(path,))
            for variant, path in cells.items() for corner in corners]
    print(f"wire-effect: {len(jobs)} runs of the ac bench, {workers} workers")
    found = spice.run_all(jobs, out, workers, progress=print)
    return {tuple(name.split("_", 1)): figures for name, figures in found.items()}


def table(figures, corners):
    lines = [f"{'corner':10} {'figure':12} {'extracted':>10} {'wired':>10} {'change':>9}"]
    for corner in corners:
        for name in FIGURES:
            before, after = figures[("extracted", corner.name)][name], figures[("wired", corner.name)][name]
            lines.append(f"{corner.name:10} {name:12} {before:10.3f} {after:10.3f} {after - before:+9.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ac bench on the extracted stage as it is and with the "
                                                 "measured load wiring resistance in series with each load, and "
                                                 "judge the gain and bandwidth rows with the wiring at every corner.")
    parser.add_argument("netlist", nargs="?", default=os.path.join("build", "extracted", "vga_stage.spice"))
    parser.add_argument("--gds", default=os.path.join("build", "gds", "vga_stage.gds"),
                        help="layout whose load paths are measured")
    parser.add_argument("--ohms", action="append", default=[], metavar="NET=OHM",
                        help="a load path's resistance instead of the measured one")
    parser.add_argument("--schematic", default=os.path.join("build", "netlist", "vga_stage.spice"))
    parser.add_argument("--out", default=os.path.join("build", "wire_effect"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--limits", default=LIMITS, help="limits file of the corners and the judged rows")
    parser.add_argument("--pending", help=f"the pending list, whose {KEY} rows are listed misses")
    arguments = parser.parse_args(argv)
    try:
        # read the list and the rows before any run
        listed = pending.read(arguments.pending) if arguments.pending else set()
        rows = read_rows(arguments.limits)
        corners = spice.read_corners(arguments.limits)

        # take the resistances
        given = parse_ohms(arguments.ohms)
        unknown = sorted(set(given) - set(LOAD_NETS))
        if unknown:
            raise EffectError(f"{', '.join(unknown)} is not a load net of {', '.join(LOAD_NETS)}")
        ohms = {} if set(given) == set(LOAD_NETS) else measured_ohms(arguments.gds)
        ohms.update(given)
        for net in LOAD_NETS:
            source = "given" if net in given else f"measured in {arguments.gds}"
            print(f"wire-effect: {net}: {ohms[net]:.3f} ohm, {source}")

        # narrow the cell's ports to the schematic's, as signoff does, and write it with the wiring
        if not os.path.isfile(arguments.netlist):
            raise EffectError(f"no extracted netlist {arguments.netlist}")
        try:
            text = offset_score.cell_text(arguments.netlist, arguments.schematic, CELL)
        except offset_score.ScoreError as error:
            raise EffectError(str(error)) from None
        wired, moved = with_wiring(text, ohms)
        out = os.path.abspath(arguments.out)
        os.makedirs(out, exist_ok=True)
        cells = {"extracted": os.path.join(out, "vga_stage.spice"), "wired": os.path.join(out, "vga_stage_wired.spice")}
        for path, content in zip(cells.values(), (text, wired)):
            with open(path, "w") as handle:
                handle.write(content)
        for net, count in moved.items():
            print(f"wire-effect: {net}: {count} load resistors moved behind {PREFIX}{net}")

        # run both netlists at every corner and judge the wired one
        figures = run(cells, corners, out, arguments.jobs)
        for line in table(figures, corners):
            print(f"wire-effect: {line}")
        lines, misses = judge(figures, rows, corners)
    except (EffectError, pending.PendingError, spice.SpiceError, OSError) as error:
        print(f"wire-effect: FAIL, {error}")
        return 1
    for line in lines:
        print(f"wire-effect: {line}")
    unlisted, kept, stale = pending.settle(misses, listed, KEY)
    for key in sorted(kept):
        print(f"wire-effect: listed miss {key}")
    for key in stale:
        print(f"wire-effect: nothing misses under the pending row {key}: remove the row")
    bad = bool(unlisted) or bool(stale)
    print(f"wire-effect: {'FAIL' if bad else 'pass'}, {len(rows) - len(misses)} of {len(rows)} rows met with the "
          f"wiring, {len(kept)} listed as pending")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
