#!/usr/bin/env python3
"""Output offset of the extracted stage on new seeds"""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import statistics
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from lewtile import spice  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
BENCH = os.path.join(ROOT, "blocks", "vga_stage", "bench", "offset.sp")
SCHEMATIC = os.path.join(ROOT, "build", "netlist", "vga_stage.spice")
CELL = "vga_stage"
ROW = "output_offset"
FIGURE = "vos_mv"
CORNER = "tt"

# signoff draws the 40 samples of its offset row with .option seed=1 to 40 (read in
# the decks of its offset runs under build/signoff/vga_stage/spec/offset), and the
# study's own Monte Carlo runs use seeds 1 to 400, so these seeds start well above both.
SEEDS = range(10001, 10201)

# A run that does not converge is counted and listed; more than this many of the
# 200 means that the figures no longer describe the stage, and the score fails.
FAILURES_ALLOWED = 10


class ScoreError(RuntimeError):
    pass


def offset_row(path=LIMITS):
    """The output_offset row of the limits file, which must be a 3-sigma row in mV with both bounds."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ScoreError(f"cannot read the limits file {path}: {error}") from None
    row = rows.get(ROW)
    if row is None:
        raise ScoreError(f"{path} has no row {ROW}")
    if row.get("figure") != f"offset.{FIGURE}" or row.get("unit") != "mV" or row.get("statistic") != "3sigma":
        raise ScoreError(f"the row {ROW} is not a 3-sigma row of offset.{FIGURE} in mV")
    for bound in ("min", "max", "samples"):
        value = row.get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ScoreError(f"the row {ROW} has {bound} = {value!r}")
    if row["min"] >= row["max"]:
        raise ScoreError(f"the row {ROW} has min {row['min']} at or above max {row['max']}")
    return row


def ports(path, cell=CELL):
    """Port names of a cell's .subckt line, with its continuation lines."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ScoreError(f"cannot read the netlist {path}: {error.strerror}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        names = words[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            names += more[1:].split()
        names = [name for name in names if "=" not in name]
        if not names:
            raise ScoreError(f"{path}: the .subckt line of {cell} has no ports")
        if len(set(names)) != len(names):
            raise ScoreError(f"{path}: the .subckt line of {cell} repeats a port")
        return names
    raise ScoreError(f"{path} holds no .subckt {cell}")


def cell_text(netlist, schematic=SCHEMATIC, cell=CELL):
    """The extracted netlist with the cell's ports narrowed to the schematic's, in the schematic's order.

    klayout-pex makes a port of every labelled net; signoff keeps only the
    schematic's ports on the .subckt line of the netlist that it simulates, and
    so does this score, so that every other net stays inside the cell (and
    v(xdut.x1p) names it). A schematic port that the netlist lacks fails.
    """
    extracted, drawn = ports(netlist, cell), ports(schematic, cell)
    missing = [name for name in drawn if name.lower() not in {port.lower() for port in extracted}]
    if missing:
        raise ScoreError(f"{netlist} has the ports {' '.join(extracted)}, without the schematic's {' '.join(missing)}")
    with open(netlist, errors="replace") as handle:
        lines = handle.read().splitlines()
    out, index = [], 0
    while index < len(lines):
        words = lines[index].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            parameters = [word for word in words[2:] if "=" in word]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                parameters += [word for word in lines[index][1:].split() if "=" in word]
                index += 1
            out.append(" ".join([words[0], words[1], *drawn, *parameters]))
            continue
        out.append(lines[index])
        index += 1
    return "\n".join(out) + "\n"


def bench_deck(bench=BENCH, cell=CELL):
    """The offset bench with its includes resolved; it wires the cell in the schematic's port order."""
    try:
        with open(bench) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ScoreError(f"cannot read the bench {bench}: {error.strerror}") from None
    instances = sum(1 for line in lines if line.split() and line.split()[0].lower().startswith("x")
                    and line.split()[-1].lower() == cell.lower())
    if instances != 1:
        raise ScoreError(f"{bench} instantiates {cell} {instances} times, not once")
    return "\n".join(line.replace("$ROOT", ROOT) for line in lines) + "\n"


def figures(values, low_limit, high_limit):
    """Mean, sigma and both 3-sigma bounds of the samples, and the bound nearer its limit.

    sigma is the sample standard deviation (n - 1), and the 3-sigma bounds lie
    about the mean, as the specification's 3sigma statistic defines them.
    """
    if len(values) < 2:
        raise ScoreError(f"{len(values)} samples give no sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    worse = high if high_limit - high < low - low_limit else low
    return {"mean_mv": mean, "sigma_mv": sigma, "low_3sigma_mv": low, "high_3sigma_mv": high,
            "three_sigma_mv": worse, "margin_mv": min(high_limit - high, low - low_limit)}


def score(outcomes, row, allowed=FAILURES_ALLOWED):
    """The figures and the score of {seed: figures or error text}; fails when too few runs ran."""
    failed = {seed: outcome for seed, outcome in sorted(outcomes.items()) if isinstance(outcome, str)}
    if len(failed) == len(outcomes):
        raise ScoreError(f"all {len(outcomes)} runs failed")
    if len(failed) > allowed:
        raise ScoreError(f"{len(failed)} of {len(outcomes)} runs failed, more than {allowed}")
    values = [outcome[FIGURE] for seed, outcome in sorted(outcomes.items()) if seed not in failed]
    result = {"samples": len(outcomes), "converged": len(values), "failures": len(failed),
              "failed_runs": {str(seed): error for seed, error in failed.items()},
              "limit_min_mv": row["min"], "limit_max_mv": row["max"], "signoff_samples": row["samples"],
              **figures(values, row["min"], row["max"])}
    inside = sum(row["min"] <= value <= row["max"] for value in values)
    result["within_limit"] = inside
    result["fraction_within"] = inside / len(values)
    result["three_sigma_met"] = result["margin_mv"] >= 0
    return result


def run_seeds(deck, netlist, corner, seeds, root, workers, progress=print):
    """Run the deck once for each seed; returns {seed: figures or error text}."""
    jobs = {seed: spice.Job(f"{seed}", deck, corner, (FIGURE,), seed=seed, includes=(netlist,)) for seed in seeds}
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(spice.run, job, os.path.join(root, job.name)): seed for seed, job in jobs.items()}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            seed = futures[future]
            try:
                outcomes[seed] = future.result()
            except spice.SpiceError as error:
                outcomes[seed] = str(error)
            if progress and (count % 50 == 0 or count == len(jobs)):
                failed = sum(isinstance(outcome, str) for outcome in outcomes.values())
                progress(f"offset-score: {count} of {len(jobs)} runs done, {failed} failed")
    return outcomes


def signoff_row(path, row=None):
    """The output_offset figure of signoff's values.csv, its bound nearer the limit, and how it was run."""
    row = row or offset_row()
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.DictReader(handle) if line.get("row") == ROW]
    except OSError as error:
        raise ScoreError(f"cannot read signoff's figures {path}: {error.strerror}") from None
    except csv.Error as error:
        raise ScoreError(f"{path} cannot be read: {error}") from None
    if len(lines) != 2:
        raise ScoreError(f"{path} holds {len(lines)} lines of {ROW}, not its two 3-sigma bounds")
    try:
        low, high = sorted(float(line["value"]) for line in lines)
    except (TypeError, ValueError):
        raise ScoreError(f"{path}: a bound of {ROW} is not a number") from None
    if not (math.isfinite(low) and math.isfinite(high)) or any(line.get("unit") != "mV" for line in lines):
        raise ScoreError(f"{path}: the bounds of {ROW} are {low!r} and {high!r} in {lines[0].get('unit')}")
    worse = high if row["max"] - high < low - row["min"] else low
    return {"three_sigma_mv": worse, "low_3sigma_mv": low, "high_3sigma_mv": high,
            "where": lines[0].get("where", ""), "netlist": lines[0].get("netlist", "")}


def limit_text(result):
    low, high = result["limit_min_mv"], result["limit_max_mv"]
    return f"within ±{high:g} mV" if low == -high else f"{low:g} to {high:g} mV"


def table_lines(result, signoff=None):
    """A reST table of the new-seed score, under signoff's own figure of the row where it is given."""
    lines = [".. list-table:: Output offset of the extracted stage at tt, 3 sigma about the mean", "   :header-rows: 1",
             ""]
    rows = [["samples", "seeds", "3 sigma, worse side (mV)", "mean (mV)", "sigma (mV)", "samples within the limit",
             "limit"]]
    if signoff is not None:
        mean = (signoff["low_3sigma_mv"] + signoff["high_3sigma_mv"]) / 2
        sigma = (signoff["high_3sigma_mv"] - signoff["low_3sigma_mv"]) / 6
        rows.append([f"{result['signoff_samples']}, output_offset row ({signoff['netlist']})", "signoff's",
                     f"{signoff['three_sigma_mv']:.2f}", f"{mean:.2f}", f"{sigma:.2f}", "", limit_text(result)])
    rows.append([f"{result['converged']} of {result['samples']}, score (not a gate)", result["seeds"],
                 f"{result['three_sigma_mv']:.2f}", f"{result['mean_mv']:.2f}", f"{result['sigma_mv']:.2f}",
                 f"{result['within_limit']} of {result['converged']}", limit_text(result)])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def readme_cell(result):
    """The score in a few words, for a cell beside the row's own figure in a Markdown table."""
    return (f"{abs(result['three_sigma_mv']):.2f} mV at 3 sigma of {result['converged']} new seeds "
            f"(score, not a gate)")


def score_command(arguments):
    root = os.path.abspath(arguments.out)
    folder = os.path.join(root, "offset_extracted")
    path = os.path.join(root, "offset_extracted.json")

    # drop the last score, so that a run that fails leaves none behind
    if os.path.exists(path):
        os.remove(path)

    try:
        row = offset_row()
        corner = next((corner for corner in spice.read_corners(LIMITS) if corner.name == CORNER), None)
        if corner is None:
            raise ScoreError(f"{LIMITS} has no corner {CORNER}")

        # the cell with the schematic's ports, and the bench that wires them
        netlist = os.path.abspath(arguments.netlist)
        cell = cell_text(netlist, arguments.schematic)
        text = bench_deck()
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "bench.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        narrowed = os.path.join(folder, "cell.spice")
        with open(narrowed, "w") as handle:
            handle.write(cell)

        # run every seed
        print(f"offset-score: {len(SEEDS)} seeds from {SEEDS[0]} at {CORNER} on {netlist}, {arguments.jobs} workers")
        start = os.times()
        outcomes = run_seeds(deck, narrowed, corner, SEEDS, folder, arguments.jobs)
        end = os.times()
        result = score(outcomes, row)
    except (ScoreError, spice.SpiceError) as error:
        print(f"offset-score: FAIL, {error}")
        return 1

    # write the score
    result["netlist"] = netlist
    result["seeds"] = f"{SEEDS[0]} to {SEEDS[-1]}"
    result["cpu_minutes"] = (end.children_user + end.children_system - start.children_user
                             - start.children_system) / 60
    with open(path, "w") as handle:
        json.dump(result, handle, indent=1, sort_keys=True)
    for seed, error in result["failed_runs"].items():
        print(f"offset-score: seed {seed} did not run: {error}")
    print(f"offset-score: mean {result['mean_mv']:.3f} mV, sigma {result['sigma_mv']:.3f} mV, 3 sigma "
          f"{result['low_3sigma_mv']:.2f} to {result['high_3sigma_mv']:.2f} mV against {row['min']:g} to "
          f"{row['max']:g} mV, {result['within_limit']} of {result['converged']} samples within, "
          f"{result['failures']} failed, {result['cpu_minutes']:.1f} CPU-min")
    print(f"offset-score: wrote {path}; a score, not a gate")
    return 0


def table_command(arguments):
    try:
        with open(arguments.table) as handle:
            result = json.load(handle)
        signoff = signoff_row(arguments.signoff_values) if arguments.signoff_values else None
        lines = table_lines(result, signoff)
    except (OSError, ValueError, KeyError, TypeError, ScoreError) as error:
        print(f"offset-score: FAIL, cannot write the table from {arguments.table}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score the output offset of the extracted stage on seeds that "
                                                 "signoff does not use, or print the score as a table.")
    parser.add_argument("netlist", nargs="?",
                        help="extracted netlist of vga_stage, from signoff extract or klayout-pex")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--table", metavar="JSON", help="print the reST table of a finished score and stop")
    parser.add_argument("--signoff-values", metavar="CSV", help="signoff's spec/values.csv, for its own row")
    arguments = parser.parse_args(argv)
    if (arguments.netlist is None) == (arguments.table is None):
        parser.error("give either a netlist to score or --table")
    return table_command(arguments) if arguments.table else score_command(arguments)


if __name__ == "__main__":
    sys.exit(main())
