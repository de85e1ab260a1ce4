#!/usr/bin/env python3
"""Tables of the sizing study"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import study  # noqa: E402
from blocks.vga_stage import sizing  # noqa: E402
from lewtile import models, spice  # noqa: E402

LIMITS = study.LIMITS
DESIGN4 = study.DESIGN4
RUN = "make study (blocks/vga_stage/study/study.py)"
GAIN_AT_IF = f"gain at {sizing.F_IF / 1e6:g} MHz (dB)"

# Rows of the specification that the study measures on the schematic, as (label, row, figure, unit)
ROWS = (
    ("max_gain", "max_gain", "gain_max_db", "dB"),
    ("min_gain", "min_gain", "gain_min_db", "dB"),
    ("bandwidth", "bandwidth", "bw_mhz", "MHz"),
    ("passband_peaking", "passband_peaking", "peaking_db", "dB"),
    ("hp_corner", "hp_corner", "f_hp_mhz", "MHz"),
    ("supply_current", "supply_current", "idd_ma", "mA"),
    ("vce (op and dc sweep)", "vce_dc", "vce_max_v", "V"),
)


class ComparisonError(ValueError):
    pass


def within(module, simulated, low, high):
    """True when simulated/module lies in [low, high]; a zero or negative figure cannot be compared."""
    for name, value in (("module", module), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ComparisonError(f"the {name} figure {value!r} cannot be compared as a ratio")
    return low <= simulated / module <= high


def near(module, simulated, tolerance):
    """True when the two figures differ by at most tolerance, in their own unit."""
    for name, value in (("module", module), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ComparisonError(f"the {name} figure {value!r} is not a number")
    return abs(simulated - module) <= tolerance


def worst(rows, figure, kind):
    """Corner and value of the worst figure over the corners: least for a lower bound, greatest for an upper."""
    if not rows:
        raise ComparisonError("no corner to choose from")
    pick = min if kind == "min" else max
    name = pick(rows, key=lambda corner: rows[corner][figure])
    return name, rows[name][figure]


def one_sided(name, unit):
    """The bound of a row that has either a min or a max, and which of the two it is."""
    row = study.limit_row(name, unit)
    kinds = [kind for kind in ("min", "max") if kind in row]
    if len(kinds) != 1:
        raise study.LimitError(f"the row {name} has {' and '.join(kinds) or 'neither min nor max'}, not one bound")
    return row[kinds[0]], kinds[0]


def patched(patch):
    folder = tempfile.mkdtemp(prefix="lewtile-report-")
    shutil.copy(DESIGN4, folder)
    with open(os.path.join(HERE, "patches", patch + ".patch")) as handle:
        subprocess.run(["patch", "-s", "-p1", "-d", folder], stdin=handle, check=True)
    design = sizing.read_design(os.path.join(folder, "design4.spice"))
    shutil.rmtree(folder)
    return design


def comparisons(results, kit=None):
    """Each kind of figure of the stage's sizing module beside the study's simulation of it.

    Rows are (figure, where, module, simulated, test, band); test is "ratio" for
    simulated/module in band, or "difference" for |simulated - module| <= band.
    """
    kit = kit or models.read()
    design = sizing.read_design(DESIGN4)
    corners = {corner.name: corner for corner in spice.read_corners(LIMITS)}
    typical, slow = corners["tt"], corners["slow"]
    spread = kit.rsh["rppd"]["wcs"] / kit.rsh["rppd"]["bcs"]
    rows = []

    bound = sizing.gbw_bound(study.GAIN_TARGET_DB, study.BANDWIDTH_TARGET, sizing.C_OUT, spread)
    rows.append(("single-pair tail bound (mA)", "all corners", bound * 1e3,
                 results["single_pair"]["least_tail_ma"], "ratio", (0.8, 1.5)))
    least = max(sizing.least_tail1(kit, design, corner, study.GAIN_TARGET_DB) for corner in corners.values())
    rows.append(("least pair A tail of the split (mA)", "all corners", least * 1e3,
                 results["split"]["least_tail1_ma"], "ratio", (0.75, 1.33)))
    response = sizing.response(kit, design, typical)
    simulated = results["design4"]["tt"]
    rows.append((GAIN_AT_IF, "tt", response["gain_db"], simulated["gain_max_db"], "difference", 2.0))
    rows.append(("bandwidth (MHz)", "tt", response["bw_hz"] / 1e6, simulated["bw_mhz"], "ratio", (0.75, 1.33)))
    loop = sizing.loop_gain(kit, design, typical)
    rows.append(("loop gain T", "tt", loop["loop_gain"], simulated["loop_dc"], "ratio", (0.7, 1.45)))
    corner = sizing.highpass_corner(kit, design, typical, loop["loop_gain"])
    rows.append(("high-pass corner (MHz)", "tt", corner["f_hp_hz"] / 1e6, simulated["f_hp_mhz"], "ratio", (0.6, 1.7)))
    budget = sizing.offset_budget(kit, design, typical, loop["loop_gain"])
    offset = results["offset"]
    rows.append(("output offset, 3 sigma, loop closed (mV)", f"tt, {study.SEEDS_CLOSED} seeds",
                 budget["closed_3sigma"] * 1e3, 3 * offset["closed"]["sigma_mv"], "ratio", (0.8, 1.2)))
    rows.append(("output offset, 1 sigma, loop open (mV)", f"tt, {study.SEEDS_OPEN} seeds", budget["raw_out"] * 1e3,
                 offset["open"]["sigma_mv"], "ratio", (0.75, 1.33)))
    fault = sizing.emitter_fault(kit, patched("emitter_halved"), typical)
    rows.append(("output offset, one side of pair A halved (mV)", f"tt, mean of {study.SEEDS_FAULT} seeds",
                 fault["output"] * 1e3, offset["emitter_halved"]["mean_mv"], "ratio", (0.7, 1.43)))
    room = sizing.headroom(kit, design, slow)
    rows.append(("emitters of sub-stage 2 (V)", "slow", room["emitter2_v"], results["design4"]["slow"]["e2_v"],
                 "difference", 0.05))
    rows.append(("supply current (mA)", "tt", sizing.supply_current(design, kit, typical.vdd) * 1e3,
                 simulated["idd_ma"], "ratio", (0.85, 1.15)))
    spread = sizing.control_spread(kit, design, simulated["gm_over_id_min"])
    sampled = results["mismatch"]["design4"]["tt"]
    rows.append(("A - B at the minimum-gain end, 1 sigma (uA)", f"tt, {sampled['samples']} seeds",
                 spread["difference_sigma"] * 1e6, sampled["difference_sigma_ua"], "ratio", (0.8, 1.2)))
    return rows


def verdict(row):
    _, _, module, simulated, test, band = row
    return within(module, simulated, *band) if test == "ratio" else near(module, simulated, band)


def table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append("   * - " + str(row[0]))
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def judgement(results, kit=None):
    """The sizing targets against the study's figures, as the sizing module's misses reads them."""
    kit = kit or models.read()
    design = sizing.read_design(DESIGN4)
    corners = {corner.name: corner for corner in spice.read_corners(LIMITS)}
    d4 = results["design4"]
    reach = min(sizing.currents(design)["injector"] * sizing.resistor_value(kit, design.r1, corner.res)
                for corner in corners.values())
    figures = {"loop_typical": d4["tt"]["loop_dc"], "loop_least": min(row["loop_dc"] for row in d4.values()),
               "range_x1": reach, "raw_x1": results["offset"]["open"]["x1_sigma_mv"] * 1e-3,
               "ea_area_um2": design.ea_pair[0] * design.ea_pair[1],
               "closed_3sigma": results["offset"]["closed"]["worst_3sigma_mv"] * 1e-3,
               "tail_margin": min(row["tail_margin_v"] for row in d4.values())}
    return figures, sizing.misses(figures)


def first_cut_title():
    sizes = study.FIRST_CUT
    bridge = "with" if sizes["bridge"] else "without"
    return (f"Design 4, first cut (sub-stage 2 at {sizes['tail2_units']} tail units, injector units of Nx = "
            f"{sizes['injector_nx']} {bridge} the bridging capacitor, pmos copies of w = {sizes['copy_width']} "
            f"and control pair of w = {sizes['control_width']})")


def repaired_title():
    sizes = study.REPAIRED
    return (f"Design 4 as first repaired (R1 of w = {sizes['r1_width']} and l = {sizes['r1_length']}, R2 of "
            f"w = {sizes['r2_width']}, lowpass of {sizes['lowpass_length']} with cap_cmim of {sizes['sense_cap']}, "
            f"single error amplifier loads, tail and injector units, mirrors of l = {sizes['mirror_length']})")


# Tail units of sub-stage 2 in the last layout step
LAID_OUT_UNITS = study.layout_steps()[study.LAID_OUT]["tail2_units"]

# Each step towards the devices of the layout, named by what it adds to the step
# above. The last one adds to the 4-unit lowpass instead.
STEP_TITLES = {
    "repaired": "as first repaired",
    "parallel_loads": "R1 and R2 as two parallel units",
    "lowpass_8": "lowpass as 8 units of 45u",
    "lowpass_4": "lowpass as 4 units of 45u, cap_cmim of 32.5u",
    "ea_loads_parallel": "error amplifier loads of 2 parallel units, its tail of 2 units",
    "injector_pairs": "2 injector units per side",
    study.LAID_OUT: "control pair's well on its source, mirrors of l = 2u (the first layout)",
    "design4": f"sub-stage 2 tail of {study.TAIL2_STEP['tail2_units']} units (design 4)",
    "ea_loads_series": "error amplifier loads of 2 x 7u in series, on the 4-unit lowpass (not kept)",
}
STEP_FORMS = {"gain_max_db": "{:.2f}", "gain_min_db": "{:.2f}", "bw_mhz": "{:.0f}", "peaking_db": "{:.2f}",
              "f_hp_mhz": "{:.2f}", "idd_ma": "{:.3f}", "vce_max_v": "{:.2f}"}


def degenerated_title(name):
    """The resistor of a degenerated attempt, from its name."""
    return f"{name.removeprefix('degenerated_').removesuffix('k')} kohm in each source"


def degenerated_names(attempts):
    """The degenerated attempts, by rising resistor."""
    names = [name for name in attempts if name.startswith("degenerated_")]
    return sorted(names, key=lambda name: float(name.removeprefix("degenerated_").removesuffix("k")))


def render(results, kit=None):
    kit = kit or models.read()
    d4 = results["design4"]
    names = [corner.name for corner in spice.read_corners(LIMITS)]
    text = ["..", f"   Generated by {RUN} and blocks/vga_stage/study/report.py", "   from build/study/results.json. Do not edit.", ""]

    # design 4 at the corners
    keys = (("gain_max_db", "max gain (dB)", "{:.2f}"), ("gain_min_db", "min gain (dB)", "{:.2f}"),
            ("bw_mhz", "bandwidth (MHz)", "{:.0f}"), ("peaking_db", "peaking (dB)", "{:.2f}"),
            ("f_hp_mhz", "high-pass corner (MHz)", "{:.2f}"), ("idd_ma", "supply current (mA)", "{:.3f}"),
            ("loop_dc", "loop gain T", "{:.1f}"), ("phase_margin_deg", "loop phase margin (deg)", "{:.0f}"),
            ("vce_max_v", "largest Vce (V)", "{:.2f}"), ("tail_margin_v", "least tail margin (V)", "{:.3f}"),
            ("e2_v", "emitters of sub-stage 2 (V)", "{:.3f}"), ("control_ratio_min", "k at the min-gain end", "{:.3f}"),
            ("difference_min_ua", "A - B at the min-gain end (uA)", "{:.2f}"))
    text += table("Design 4 on the schematic", ["figure"] + names,
                  [[label] + [form.format(d4[name][key]) for name in names] for key, label, form in keys])

    attempts = results["attempts"]
    first = attempts["first_cut"]["corners"]
    text += table(first_cut_title(), ["figure"] + names,
                  [[label] + [form.format(first[name][key]) for name in names] for key, label, form in keys])
    before = attempts["before_repair"]["corners"]
    sizes = study.BEFORE_REPAIR
    text += table(f"Design 4 before the repair of its bias (bias = {sizes['bias']}, R1 of l = {sizes['r1_length']}, "
                  f"control pair of w = {sizes['control_width']})", ["figure"] + names,
                  [[label] + [form.format(before[name][key]) for name in names] for key, label, form in keys])
    repaired = attempts["repaired"]["corners"]
    text += table(repaired_title(), ["figure"] + names,
                  [[label] + [form.format(repaired[name][key]) for name in names] for key, label, form in keys])

    # steps towards the devices of the layout, worst corner of each row
    lines = []
    for step, title in STEP_TITLES.items():
        rows = d4 if step == "design4" else attempts[step]["corners"]
        line = [title]
        for _, name, key, unit in ROWS:
            _, kind = one_sided(name, unit)
            corner, value = worst(rows, key, kind)
            line.append(f"{STEP_FORMS[key].format(value)} ({corner})")
        corner, value = worst(rows, "loop_dc", "min")
        line.append(f"{value:.1f} ({corner})")
        corner, value = worst(rows, "phase_margin_deg", "min")
        line.append(f"{value:.0f} ({corner})")
        lines.append(line)
    text += table("From the repaired design to the devices of the layout, worst corner of each row",
                  ["step"] + [label for label, *_ in ROWS] + ["least loop gain T", "least loop phase margin (deg)"],
                  lines)

    # margins on the rows
    lines = []
    for label, name, key, unit in ROWS:
        bound, kind = one_sided(name, unit)
        corner, value = worst(d4, key, kind)
        margin = value - bound if kind == "min" else bound - value
        lines.append([label, f"{'at least' if kind == 'min' else 'at most'} {bound:g}", f"{value:.3f}", corner,
                      f"{margin:.3f}"])
    closed = results["offset"]["closed"]
    low, high = study.limit("output_offset", "min", "mV"), study.limit("output_offset", "max", "mV")
    accepted = f"within {high:g} mV" if low == -high else f"{low:g} to {high:g} mV"
    margin = min(high - closed["high_3sigma_mv"], closed["low_3sigma_mv"] - low)
    lines.append([f"output_offset (3 sigma, {study.SEEDS_CLOSED} seeds)", accepted,
                  f"{closed['worst_3sigma_mv']:.2f}", "tt", f"{margin:.2f}"])
    corner, value = worst({name: row for name, row in d4.items()}, "loop_dc", "min")
    least, typical = sizing.LOOP_GAIN_CORNER_MIN, sizing.LOOP_GAIN_TYPICAL_MIN
    lines.append(["loop gain T, worst corner (study)", f"at least {least:g}", f"{value:.1f}", corner,
                  f"{value - least:.1f}"])
    lines.append(["loop gain T, typical (study)", f"at least {typical:g}", f"{d4['tt']['loop_dc']:.1f}", "tt",
                  f"{d4['tt']['loop_dc'] - typical:.1f}"])
    text += table("Worst figure of design 4 over the five corners", ["row", "limit", "worst", "corner", "margin"], lines)

    # offset
    lines = []
    for key, label in (("closed", "loop closed"),
                       (study.LAID_OUT, f"loop closed, sub-stage 2 at {LAID_OUT_UNITS} units"),
                       ("open", "loop opened"), ("emitter_halved", "pair A side halved")):
        row = results["offset"][key]
        lines.append([label, row["samples"], f"{row['mean_mv']:.2f}", f"{row['sigma_mv']:.2f}",
                      f"{row['low_3sigma_mv']:.2f} to {row['high_3sigma_mv']:.2f}", f"{row['x1_sigma_mv']:.2f}"])
    text += table("Output offset at the typical corner, maximum gain",
                  ["case", "seeds", "mean (mV)", "sigma (mV)", "mean ± 3 sigma (mV)", "sigma at the R1 nodes (mV)"],
                  lines)

    # the doubled tails
    doubled = results["tail_doubled"]["corners"]
    doubled = {name: doubled[name] for name in names}
    keys = (("idd_ma", "supply current (mA)", "{:.3f}"), ("gain_max_db", "max gain (dB)", "{:.2f}"),
            ("gain_min_db", "min gain (dB)", "{:.2f}"), ("bw_mhz", "bandwidth (MHz)", "{:.0f}"),
            ("vce_max_v", "largest Vce (V)", "{:.2f}"), ("margin_2_v", "sub-stage 2 tail margin (V)", "{:.3f}"))
    text += table("Sub-stage 1 tails doubled", ["figure"] + list(doubled),
                  [[label] + [form.format(doubled[name][key]) for name in doubled] for key, label, form in keys])
    row = results["tail_doubled"]["offset"]
    text += [f"With the tails doubled, {row['samples']} seeds at the typical corner give {row['mean_mv']:.2f} mV "
             f"mean and {row['low_3sigma_mv']:.2f} to {row['high_3sigma_mv']:.2f} mV at 3 sigma.", ""]

    # temperature
    lines = []
    for key, row in results["temperature"].items():
        reference, temp = key.split("/")
        lines.append([reference, temp, f"{row['gain_max_db']:.2f}", f"{row['gain_min_db']:.2f}",
                      f"{row['bw_mhz']:.0f}", f"{row['idd_ma']:.3f}", f"{row['loop_dc']:.1f}"])
    text += table("Design 4 at the typical corner over temperature",
                  ["reference", "temperature (C)", "max gain (dB)", "min gain (dB)", "bandwidth (MHz)",
                   "supply current (mA)", "loop gain T"], lines)

    # degenerated control pair
    keys = (("gain_max_db", "max gain (dB)", "{:.2f}"), ("gain_min_db", "min gain (dB)", "{:.2f}"),
            ("cs_v", "control tail node cs, max-gain end (V)", "{:.3f}"),
            ("margin_pt_v", "MPT above its saturation voltage, max-gain end (V)", "{:.3f}"),
            ("tail_a_ua", "pair A tail, max-gain end (uA)", "{:.1f}"),
            ("control_off_ua", "MCA, min-gain end (uA)", "{:.2f}"), ("control_ratio_min", "k at the min-gain end", "{:.3f}"))
    rows = {"none (as first repaired)": {name: repaired[name] for name in study.ATTEMPT_CORNERS},
            **{degenerated_title(name): attempts[name]["corners"] for name in degenerated_names(attempts)}}
    lines = []
    for title, corners in rows.items():
        for name in sorted(corners, key=names.index):
            lines.append([title, name] + [form.format(corners[name][key]) for key, _, form in keys])
    text += table("Control pair with and without source resistors", ["control pair", "corner"] + [label for _, label, _ in keys],
                  lines)

    # mismatch samples
    lines = []
    for design, label in (("design4", "design 4"), (study.LAID_OUT, f"sub-stage 2 at {LAID_OUT_UNITS} units"),
                          ("repaired", "as first repaired"), ("before_repair", "before the repair")):
        for corner in sorted(results["mismatch"][design], key=names.index):
            row = results["mismatch"][design][corner]
            lines.append([label, corner, row["samples"], row["failures"], f"{row['gain_min_worst_db']:.2f}",
                          row["gain_min_above_0"], f"{row['gain_max_least_db']:.2f}",
                          f"{row['gain_max_mean_db']:.2f} ± {row['gain_max_sigma_db']:.2f}", row["gain_max_below_target"],
                          f"{row['difference_mean_ua']:.2f} ± {row['difference_sigma_ua']:.2f}",
                          f"{row['k_mean']:.4f} ± {row['k_sigma']:.4f}", f"{row['k_least']:.4f}"])
    text += table("Mismatch samples with the drive of the stage's benches (seeds from 1)",
                  ["design", "corner", "seeds", "not converged", "worst min gain (dB)", "min gain above 0 dB",
                   "least max gain (dB)", "max gain, mean ± sigma (dB)", f"max gain below {study.GAIN_TARGET_DB:g} dB",
                   "A - B at the min-gain end, mean ± sigma (uA)", "k, mean ± sigma", "least k"], lines)

    # k at the minimum-gain end
    design = sizing.read_design(DESIGN4)
    lines = []
    for name in names:
        spread = sizing.control_spread(kit, design, d4[name]["gm_over_id_min"])
        sampled = results["mismatch"]["design4"].get(name)
        lines.append([name, f"{d4[name]['control_ratio_min']:.4f}", f"{d4[name]['difference_min_ua']:.2f}",
                      f"{spread['k_sigma']:.4f}", f"{spread['difference_sigma'] * 1e6:.2f}",
                      f"{sampled['k_sigma']:.4f}" if sampled else "not run",
                      f"{sampled['difference_sigma_ua']:.2f}" if sampled else "not run"])
    text += table("k at the minimum-gain end and its spread (1 sigma)",
                  ["corner", "k", "A - B (uA)", "sigma of k, sizing", "sigma of A - B, sizing (uA)",
                   "sigma of k, samples", "sigma of A - B, samples (uA)"], lines)

    # control law
    header = ["corner", "temperature (C)", "gain at 0.15 V (dB)", "gain at 1.2 V (dB)", "span (V)",
              "largest slope (dB/V)", "steepest at (V)", "gain there (dB)", f"gain at {study.VCTL_MIDDLE:g} V (dB)",
              "falling steps"]
    for design, title in (("design4", "Control law of design 4 with the PTAT reference"),
                          (study.LAID_OUT, f"Control law with sub-stage 2 at {LAID_OUT_UNITS} units"),
                          ("repaired", "Control law as first repaired"),
                          ("before_repair", "Control law before the repair"),
                          *((name, f"Control law with the control pair of {degenerated_title(name)}")
                            for name in degenerated_names(attempts))):
        lines = []
        for key, row in results["law"][design].items():
            corner, temp = key.split("/")
            lines.append([corner, temp, f"{row['gain_low_db']:.2f}", f"{row['gain_high_db']:.2f}",
                          f"{row['span_from_v']:.3f} to {row['span_to_v']:.3f}", f"{row['slope_db_per_v']:.0f}",
                          f"{row['steepest_v']:.3f}", f"{row['gain_steepest_db']:.2f}", f"{row['gain_middle_db']:.2f}",
                          row["falls"]])
        text += table(title, header, sorted(lines, key=lambda line: (names.index(line[0]), float(line[1]))))

    # three stages in a chain
    chain = results["chain"]
    keys = (("gain_max_db", "max gain (dB)", "{:.2f}"), ("gain_min_db", "min gain (dB)", "{:.2f}"),
            ("f_hp_mhz", "high-pass corner (MHz)", "{:.2f}"), ("peaking_db", "peaking (dB)", "{:.2f}"),
            ("f_peak_mhz", "peak at (MHz)", "{:.1f}"), ("bw_mhz", "bandwidth (MHz)", "{:.0f}"))
    text += table("Three stages in a chain, 1 pF on each output of the last", ["figure"] + names,
                  [[label] + [form.format(chain[name][key]) for name in names] for key, label, form in keys])

    # design 3
    d3 = results["design3"]
    lines = [[name, row["code"], f"{row['load_ohm']:.0f}", f"{row['gain_70_db']:.2f}", f"{row['bw_mhz']:.0f}",
              f"{row['idd_ma']:.3f}"] for name, row in d3["corners"].items()]
    text += table(f"Design 3 at its least tail ({d3['least_tail_units']:.1f} units of {results['reference_ua']:g} uA "
                  f"on each side of the "
                  f"control), loads trimmed to {d3['load_ohm']:g} ohm",
                  ["corner", "trim code", "load (ohm)", "max gain (dB)", "bandwidth (MHz)", "supply current (mA)"],
                  lines)

    # single pair and split
    pair = results["single_pair"]
    lines = [[name, f"{row['gain_70_db']:.2f}", f"{row['bw_mhz']:.0f}"] for name, row in pair["corners"].items()]
    text += table(f"One pair of 4 units with an ideal tail of {pair['least_tail_ma']:.3f} mA and "
                  f"{pair['load_ohm']:.0f} ohm untrimmed loads", ["corner", "gain (dB)", "bandwidth (MHz)"], lines)

    # sweep
    lines = [[f"{point['vctl']:.3f}", f"{point['gain_db']:.2f}", f"{point['phase_deg']:.1f}"]
             for point in results["sweep"]]
    text += table(f"Gain at {sizing.F_IF / 1e6:g} MHz over the control range, typical corner",
                  ["vctl (V)", "gain (dB)", "phase (deg)"],
                  lines)

    # the hand calculation at the corners
    design = sizing.read_design(DESIGN4)
    lines = {GAIN_AT_IF: [], "bandwidth (MHz)": [], "loop gain T": [], "high-pass corner (MHz)": [],
             "output offset, 3 sigma (mV)": [], "injector range at the R1 nodes (mV)": [],
             "emitters of sub-stage 2 (V)": [], "bound of sub-stage 2 at its own gain (mA)": []}
    every = spice.read_corners(LIMITS)
    low = min(every, key=lambda corner: sizing.gains(kit, design, corner)[1])
    for corner in every:
        response = sizing.response(kit, design, corner)
        loop = sizing.loop_gain(kit, design, corner)["loop_gain"]
        budget = sizing.offset_budget(kit, design, corner, loop)
        lines[GAIN_AT_IF].append(f"{response['gain_db']:.2f}")
        lines["bandwidth (MHz)"].append(f"{response['bw_hz'] / 1e6:.0f}")
        lines["loop gain T"].append(f"{loop:.1f}")
        lines["high-pass corner (MHz)"].append(f"{sizing.highpass_corner(kit, design, corner, loop)['f_hp_hz'] / 1e6:.2f}")
        lines["output offset, 3 sigma (mV)"].append(f"{budget['closed_3sigma'] * 1e3:.2f}")
        lines["injector range at the R1 nodes (mV)"].append(f"{budget['range_x1'] * 1e3:.1f}")
        lines["emitters of sub-stage 2 (V)"].append(f"{sizing.headroom(kit, design, corner)['emitter2_v']:.3f}")
        bound = sizing.stage2_bound(kit, design, low, corner, study.BANDWIDTH_TARGET)["stage2_least_tail"]
        lines["bound of sub-stage 2 at its own gain (mA)"].append(f"{bound * 1e3:.3f}")
    text += table("Design 4 by blocks.vga_stage.sizing", ["figure"] + names,
                  [[key] + values for key, values in lines.items()])

    # sizing targets
    figures, found = judgement(results, kit)
    text += table("Sizing targets of design 4 against the study's figures", ["figure", "value", "limit"], [
        ["loop gain T at tt", f"{figures['loop_typical']:.1f}", f"at least {sizing.LOOP_GAIN_TYPICAL_MIN:g}"],
        ["loop gain T, worst corner", f"{figures['loop_least']:.1f}", f"at least {sizing.LOOP_GAIN_CORNER_MIN:g}"],
        ["injector range at the R1 nodes, least corner (mV)", f"{figures['range_x1'] * 1e3:.1f}",
         f"at least {sizing.RANGE_OVER_OFFSET_MIN:g} x 3 sigma = "
         f"{sizing.RANGE_OVER_OFFSET_MIN * 3 * figures['raw_x1'] * 1e3:.1f}"],
        ["error amplifier input device (um2)", f"{figures['ea_area_um2']:.0f}", f"at least {sizing.ERROR_AMP_AREA_MIN_UM2:g}"],
        ["output offset, worst of mean ± 3 sigma (mV)", f"{figures['closed_3sigma'] * 1e3:.2f}",
         f"at most {sizing.OFFSET_3SIGMA_TARGET_MV:g}"],
        ["least tail margin over Vdsat (V)", f"{figures['tail_margin']:.3f}", f"above {sizing.TAIL_MARGIN_MIN_V:g}"]])
    row = study.limit_row("output_offset", "mV")
    text += [f"The targets aim at {sizing.OFFSET_3SIGMA_TARGET_MV:g} mV at 3 sigma, below the {row['max']:g} mV of "
             f"the output_offset row, because that row estimates sigma from {row['samples']} samples only.", ""]
    text += [("Every sizing limit is met." if not found else "Missed: " + " ".join(line + "." for line in found)), ""]

    # module against simulation
    lines = []
    for row in comparisons(results, kit):
        figure, where, module, simulated, test, band = row
        accepted = (f"{band[0]:g} to {band[1]:g} times" if test == "ratio" else f"within {band:g}")
        lines.append([figure, where, f"{module:.3g}", f"{simulated:.3g}", accepted,
                      "agrees" if verdict(row) else "DISAGREES"])
    text += table("blocks.vga_stage.sizing against the study's simulations",
                  ["figure", "where", "sizing module", "simulation", "accepted", "result"], lines)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tables of the sizing study.")
    parser.add_argument("--results", default="build/study/results.json")
    parser.add_argument("--out", default="doc/sizing_figures.rst")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.results) as handle:
            results = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        print(f"report: cannot read {arguments.results}: {error}")
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(render(results))
    print(f"report: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
