#!/usr/bin/env python3
"""Sizing study of the VGA stage"""

import argparse
import concurrent.futures
import json
import math
import os
import shutil
import statistics
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from scipy.optimize import brentq  # noqa: E402

from blocks.vga_stage import sizing  # noqa: E402
from lewtile import models, spice  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
DESIGN4 = os.path.join(HERE, "design4.spice")
DESIGN3 = os.path.join(HERE, "design3.spice")
STAGE = os.path.join(HERE, "stage.spice")
COMMON = os.path.join(ROOT, "blocks", "vga_stage", "bench", "common.inc")
REFERENCE = sizing.REFERENCE
C_OUT = sizing.C_OUT
VCTL_MIN_GAIN = 0.15
VCTL_MAX_GAIN = 1.2
WIRING = {"cwire1": "40f", "cwire2": "30f"}
SEEDS_CLOSED = 400
SEEDS_OPEN = 200
SEEDS_FAULT = 40
SWEEP_POINTS = 22
TEMPERATURES = (-40.0, 85.0)
DESIGN3_LOAD_OHM = 470.0
DESIGN3_TRIM_STEP = 0.04

# Sizes of the earlier attempts, as parameters of the design 4 deck
REPAIRED = {"r1_width": "1u", "r1_length": "7.95u", "r1_units": 1, "r2_width": "2u", "r2_units": 1, "tail2_units": 26,
            "lowpass_units": 1, "lowpass_length": "360u", "sense_cap": "23u", "ea_load_units": 1, "ea_tail_units": 1,
            "injector_units": 1, "well_on_source": 0, "mirror_length": "4u"}
BEFORE_REPAIR = {**REPAIRED, "bias": 1, "r1_length": "7.47u", "control_width": "80u", "control_fingers": 8}
FIRST_CUT = {**BEFORE_REPAIR, "tail2_units": 22, "injector_nx": 2, "bridge": 0, "copy_width": "80u", "copy_fingers": 8,
             "vref_length": "77u", "control_width": "40u", "control_fingers": 4}

# Steps from the repaired design to the devices that the layout places, each
# added to the one before, and the series error amplifier loads tried on the way.
# The last step ties the control pair's well to its source and shortens the
# mirrors of sub-stage 1 to l = 2 um, and the first layout was drawn from it.
LAYOUT_STEPS = (
    ("parallel_loads", {"r1_width": "0.5u", "r1_length": "8.05u", "r1_units": 2, "r2_width": "1u", "r2_units": 2}),
    ("lowpass_8", {"lowpass_units": 8, "lowpass_length": "45u"}),
    ("lowpass_4", {"lowpass_units": 4, "sense_cap": "32.5u"}),
    ("ea_loads_parallel", {"ea_load_units": 2, "ea_tail_units": 2}),
    ("injector_pairs", {"injector_units": 2}),
    ("well_and_mirrors", {"well_on_source": 1, "mirror_length": "2u"}),
)
EA_LOADS_SERIES = ("lowpass_4", {"ea_load_series": 2, "ea_load_length": "7u"})

# Design 4 is the last layout step with sub-stage 2's tail raised from 26 to 28
# units. The extracted layout of that step gave 17.92 dB in max_gain_mismatch, at
# res_low sample 35, below the 18 dB row.
TAIL2_STEP = {"tail2_units": 28}

# The last layout step is also run over mismatch, offset and the control law, so
# that its figures stay beside those of design 4.
LAID_OUT = LAYOUT_STEPS[-1][0]

# Source resistors of the degenerated control pair, rppd of this width
DEGENERATION_OHM = (5e3, 15e3)
DEGENERATION_WIDTH = 1.0

# Mismatch samples with the drive of the stage's benches
MISMATCH_SEEDS = 200
MISMATCH_SEEDS_BEFORE = 40
MISMATCH_CORNERS = ("tt", "slow", "res_low")
MISMATCH_CORNERS_BEFORE = ("slow",)

# Control law, on a grid that holds the middle of the control range, coarse where the gain is flat
LAW_STEP = 0.015
LAW_FINE_END = 0.75
LAW_COARSE_STEP = 0.075
LAW_TEMPERATURES = (-40.0, 27.0, 85.0)
LAW_END_DB = 1.0
VCTL_MIDDLE = (VCTL_MIN_GAIN + VCTL_MAX_GAIN) / 2

# Corners of the degenerated attempts, and of the laws of every attempt
ATTEMPT_CORNERS = ("tt", "slow")

# Root searches, limited by a count of steps
SEARCH_STEPS = 50
TAIL_TOLERANCE = 0.1e-6
UNIT_TOLERANCE = 0.01


class LimitError(ValueError):
    pass


def limit_row(name, unit, path=LIMITS):
    """A row of the stage's limits file, which must be given in unit."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitError(f"cannot read the limits file {path}: {error}") from None
    if name not in rows:
        raise LimitError(f"{path} has no row {name}")
    row = rows[name]
    if row.get("unit") != unit:
        raise LimitError(f"the row {name} is given in {row.get('unit')}, not in {unit}")
    for bound in ("min", "max"):
        value = row.get(bound, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LimitError(f"the row {name} has {bound} = {value!r}")
    return row


def limit(name, bound, unit, path=LIMITS):
    row = limit_row(name, unit, path)
    if bound not in row:
        raise LimitError(f"the row {name} has no {bound}")
    return row[bound]


GAIN_TARGET_DB = limit("max_gain", "min", "dB")
BANDWIDTH_TARGET = limit("bandwidth", "min", "MHz") * 1e6


def bench(name):
    return os.path.join(HERE, name)


def variant(patch, folder):
    """A copy of design 4 with one of the study's patches applied."""
    target = os.path.join(folder, "variants", patch)
    if os.path.isdir(target):
        shutil.rmtree(target)
    os.makedirs(target)
    shutil.copy(DESIGN4, target)
    with open(os.path.join(HERE, "patches", patch + ".patch")) as handle:
        result = subprocess.run(["patch", "-s", "-p1", "-d", target], stdin=handle,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SystemExit(f"study: the patch {patch} does not apply: {result.stdout.strip()}")
    return os.path.join(target, "design4.spice")


def base_params(**more):
    params = {"iref": REFERENCE, **WIRING}
    params.update(more)
    return params


def design4_jobs(tag, design, corners, temp=None, reference=REFERENCE, sizes=None):
    """The operating point, frequency response and loop gain of design 4 at each corner."""
    jobs = []
    for corner in corners:
        for end, vctl in (("max", VCTL_MAX_GAIN), ("min", VCTL_MIN_GAIN)):
            params = base_params(vctl=vctl, iref=reference, **(sizes or {}))
            jobs.append(spice.Job(f"{tag}/op_{end}/{corner.name}", bench("bench_op.sp"), corner,
                                  ("idd_ma", "vce_c_v", "margin_2_v", "tail_a_ua", "tail_b_ua", "mca_ua", "gmid_xmsb"),
                                  temp=temp, params=params, includes=(design,)))
            jobs.append(spice.Job(f"{tag}/gain_{end}/{corner.name}", bench("bench_gain.sp"), corner,
                                  ("gain_70_db", "phase_70_deg"), temp=temp, params=params, includes=(design,)))
        params = base_params(vctl=VCTL_MAX_GAIN, iref=reference, **(sizes or {}))
        jobs.append(spice.Job(f"{tag}/ac/{corner.name}", bench("bench_ac.sp"), corner,
                              ("gain_70_db", "bw_mhz", "peaking_db", "f_hp_mhz"), temp=temp, params=params,
                              includes=(design,)))
        jobs.append(spice.Job(f"{tag}/loop/{corner.name}", bench("bench_loop.sp"), corner,
                              ("loop_dc", "f_unity_mhz", "phase_margin_deg"), temp=temp, params=params,
                              includes=(design,)))
    return jobs


def collect(tag, results, corners):
    """Figures of design4_jobs, by corner."""
    table = {}
    for corner in corners:
        name = corner.name
        op_max, op_min = results[f"{tag}/op_max/{name}"], results[f"{tag}/op_min/{name}"]
        row = {
            "idd_ma": max(op_max["idd_ma"], op_min["idd_ma"]),
            "gain_max_db": results[f"{tag}/ac/{name}"]["gain_70_db"],
            "gain_min_db": results[f"{tag}/gain_min/{name}"]["gain_70_db"],
            "phase_max_deg": results[f"{tag}/gain_max/{name}"]["phase_70_deg"],
            "phase_min_deg": results[f"{tag}/gain_min/{name}"]["phase_70_deg"],
            "vce_max_v": max(value for point in (op_max, op_min) for key, value in point.items()
                             if key.startswith("vce_")),
            "tail_margin_v": min(value for point in (op_max, op_min) for key, value in point.items()
                                 if key.startswith("margin_")),
            "control_ratio_min": (op_min["tail_a_ua"] - op_min["tail_b_ua"]) / (op_min["tail_a_ua"] + op_min["tail_b_ua"]),
        }
        for key in ("bw_mhz", "peaking_db", "f_hp_mhz"):
            row[key] = results[f"{tag}/ac/{name}"][key]
        for key in ("loop_dc", "f_unity_mhz", "phase_margin_deg", "ea_gain_dc", "injector_gain_dc", "stage2_gain_dc"):
            row[key] = results[f"{tag}/loop/{name}"][key]
        for key in ("out_cm_v", "x1_cm_v", "e1_v", "e2_v", "ei_v", "vref_v", "cs_v", "tail_a_ua", "tail_2_ua",
                    "tail_i_ua", "margin_2_v", "margin_pt_v", "margin_i_v"):
            row[key] = op_max[key]
        row["difference_min_ua"] = op_min["tail_a_ua"] - op_min["tail_b_ua"]
        row["control_off_ua"] = op_min["mca_ua"]
        row["gm_over_id_min"] = {key.removeprefix("gmid_").upper(): value for key, value in op_min.items()
                                 if key.startswith("gmid_")}
        table[name] = row
    return table


def statistics_of(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {"samples": len(values), "mean_mv": mean, "sigma_mv": sigma, "low_3sigma_mv": mean - 3 * sigma,
            "high_3sigma_mv": mean + 3 * sigma, "worst_3sigma_mv": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))}


def offset_jobs(tag, design, corner, seeds, sizes=None):
    params = base_params(vctl=VCTL_MAX_GAIN, **(sizes or {}))
    return [spice.Job(f"{tag}/{seed}", bench("bench_offset.sp"), corner, ("vos_mv", "vos_x1_mv"), seed=seed,
                      params=params, includes=(design,)) for seed in seeds]


def offset_figures(tag, results, seeds):
    values = [results[f"{tag}/{seed}"]["vos_mv"] for seed in seeds]
    figures = statistics_of(values)
    figures["x1_sigma_mv"] = statistics.stdev(results[f"{tag}/{seed}"]["vos_x1_mv"] for seed in seeds)
    return figures


def sweep(corner, root, workers):
    """Gain and phase at 70 MHz over the control range, judged for monotony and phase."""
    step = (VCTL_MAX_GAIN - VCTL_MIN_GAIN) / (SWEEP_POINTS - 1)
    controls = [round(VCTL_MIN_GAIN + index * step, 6) for index in range(SWEEP_POINTS)]
    jobs = [spice.Job(f"sweep/{index:02d}", bench("bench_gain.sp"), corner, ("gain_70_db", "phase_70_deg"),
                      params=base_params(vctl=control), includes=(DESIGN4,)) for index, control in enumerate(controls)]
    results = spice.run_all(jobs, root, workers)
    points = [{"vctl": control, "gain_db": results[f"sweep/{index:02d}"]["gain_70_db"],
               "phase_deg": results[f"sweep/{index:02d}"]["phase_70_deg"]} for index, control in enumerate(controls)]
    return points, sweep_misses(points)


def sweep_misses(points):
    """Where the gain falls as vctl rises, or the phase turns by more than 90 degrees from the maximum-gain end."""
    if len(points) < 2:
        raise ValueError("a sweep needs at least two points")
    found = []
    reference = points[-1]["phase_deg"]
    for before, after in zip(points, points[1:]):
        if after["gain_db"] < before["gain_db"]:
            found.append(f"the gain falls from {before['gain_db']:.2f} dB to {after['gain_db']:.2f} dB "
                         f"between vctl {before['vctl']:.3f} V and {after['vctl']:.3f} V")
    for point in points:
        turn = (point["phase_deg"] - reference + 180) % 360 - 180
        if abs(turn) > 90:
            found.append(f"the phase at vctl {point['vctl']:.3f} V is {turn:.0f} degrees from the maximum-gain end")
    return found


def least(figure, target, low, high, tolerance, steps=SEARCH_STEPS):
    """Least value in [low, high] at which a rising figure reaches target; None when high falls short.

    Brent's method closes in on the crossing to within tolerance, and the least
    value that was run and reached the target is returned, so that the figures
    recorded there meet it.
    """
    margins = {}

    def margin(value):
        if value not in margins:
            margins[value] = figure(value) - target
        return margins[value]

    if margin(high) < 0:
        return None
    if margin(low) >= 0:
        return low
    try:
        brentq(margin, low, high, xtol=tolerance, maxiter=steps)
    except RuntimeError as error:
        raise ValueError(f"no crossing of {target} within {steps} steps: {error}") from None
    return min(value for value, excess in margins.items() if excess >= 0)


def least_single_pair(kit, corners, root, workers):
    """Least ideal tail of one pair of 4 units that meets the max_gain row at every corner.

    The load is sized so that its largest value against C_out gives the bandwidth,
    as the gain-bandwidth bound assumes.
    """
    width = 2.0
    largest = 1 / (2 * math.pi * BANDWIDTH_TARGET * C_OUT)
    weff = width * 1e-6 + kit.width_delta["rppd"]
    length = (largest - 2 * kit.head["rppd"] / (width * 1e-6)) * weff / kit.rsh["rppd"]["wcs"] * 1e6
    length = round(length / 0.005) * 0.005
    record = {}

    def gain(tail):
        jobs = [spice.Job(f"pair/{tail * 1e6:.4f}/{corner.name}", bench("bench_pair.sp"), corner,
                          ("gain_70_db", "bw_mhz"),
                          params={"i_tail": tail, "l_load": f"{length}u", "c_out": C_OUT}) for corner in corners]
        results = spice.run_all(jobs, root, workers, progress=None)
        record[tail] = {corner.name: results[f"pair/{tail * 1e6:.4f}/{corner.name}"] for corner in corners}
        return min(row["gain_70_db"] for row in record[tail].values())

    low, high = 0.3e-3, 3e-3
    tail = least(gain, GAIN_TARGET_DB, low, high, TAIL_TOLERANCE)
    if tail is None:
        raise SystemExit(f"study: no tail up to {high * 1e3:g} mA gives one pair {GAIN_TARGET_DB:g} dB")
    return {"load_ohm": models.resistance(kit, "rppd", width, length, "typ"), "l_load_um": length,
            "least_tail_ma": tail * 1e3, "corners": record[tail]}


def least_split_tail(corners, root, workers):
    """Least ideal pair A tail of design 4 that meets the max_gain row at every corner."""
    tail2 = REFERENCE * sizing.read_design(DESIGN4).tails["XMT2"]
    record = {}

    def gain(tail):
        params = base_params(vctl=VCTL_MAX_GAIN, ideal_tails=1, i_tail1=tail, i_tail2=tail2)
        jobs = [spice.Job(f"split/{tail * 1e6:.4f}/{corner.name}", bench("bench_gain.sp"), corner,
                          ("gain_70_db",), params=params, includes=(DESIGN4,)) for corner in corners]
        results = spice.run_all(jobs, root, workers, progress=None)
        record[tail] = {corner.name: results[f"split/{tail * 1e6:.4f}/{corner.name}"]["gain_70_db"] for corner in corners}
        return min(record[tail].values())

    low, high = 50e-6, 400e-6
    tail = least(gain, GAIN_TARGET_DB, low, high, TAIL_TOLERANCE)
    if tail is None:
        raise SystemExit(f"study: no pair A tail up to {high * 1e3:g} mA gives design 4 {GAIN_TARGET_DB:g} dB")
    return {"least_tail1_ma": tail * 1e3, "tail2_ma": tail2 * 1e3, "corners": record[tail]}


def resistor_length(kit, kind, width, ohm):
    """Drawn length (um, on the 5 nm grid) of a straight resistor of ohm at the typical corner."""
    weff = width * 1e-6 + kit.width_delta[kind]
    length = (ohm - 2 * kit.head[kind] / (width * 1e-6)) * weff / kit.rsh[kind]["typ"] * 1e6
    return round(length / 0.005) * 0.005


def degenerated(kit):
    """Deck parameters of the degenerated control pair, on the repaired design, by name."""
    return {f"degenerated_{ohm / 1e3:g}k": {**REPAIRED, "degeneration": 1,
                                           "degeneration_length": f"{resistor_length(kit, 'rppd', DEGENERATION_WIDTH, ohm)}u"}
            for ohm in DEGENERATION_OHM}


def layout_steps():
    """Deck parameters of each step from the repaired design towards design 4, by name, in order."""
    sizes, steps = dict(REPAIRED), {}
    for name, change in LAYOUT_STEPS:
        sizes = {**sizes, **change}
        steps[name] = sizes
    base, change = EA_LOADS_SERIES
    steps["ea_loads_series"] = {**steps[base], **change}
    return steps


def run_counted(jobs, root, workers):
    """Run jobs as run_all does, but keep going past a run that fails and return the failures by name."""
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(spice.run, job, os.path.join(root, job.name)): job for job in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            try:
                results[job.name] = future.result()
            except spice.SpiceError as error:
                failures[job.name] = str(error)
            if count % 100 == 0 or count == len(jobs):
                print(f"spice: {count} of {len(jobs)} runs done, {len(failures)} failed")
    return results, failures


def mismatch_jobs(tag, corners, seeds, sizes=None):
    params = base_params(vctl_min=VCTL_MIN_GAIN, **(sizes or {}))
    return [spice.Job(f"{tag}/{corner.name}/{seed}", bench("bench_mismatch.sp"), corner,
                      ("gain_max_db", "gain_min_db", "tail_a_ua", "tail_b_ua"), seed=seed, params=params,
                      includes=(DESIGN4, STAGE, COMMON)) for corner in corners for seed in seeds]


def mismatch_figures(tag, results, failures, corners, seeds):
    """Both gain ends and the tails of sub-stage 1 over the samples of each corner.

    A sample that failed to run counts against its corner and is kept out of
    every other figure.
    """
    table = {}
    for corner in corners:
        names = [f"{tag}/{corner.name}/{seed}" for seed in seeds]
        failed = [seed for seed, name in zip(seeds, names) if name in failures]
        runs = [results[name] for name in names if name in results]
        if len(runs) + len(failed) != len(seeds):
            raise ValueError(f"{tag} at {corner.name}: {len(seeds) - len(runs) - len(failed)} samples have no outcome")
        row = {"samples": len(seeds), "failures": len(failed), "failed_seeds": failed}
        if len(runs) >= 2:
            low = [run["gain_min_db"] for run in runs]
            high = [run["gain_max_db"] for run in runs]
            difference = [run["tail_a_ua"] - run["tail_b_ua"] for run in runs]
            ratio = [(run["tail_a_ua"] - run["tail_b_ua"]) / (run["tail_a_ua"] + run["tail_b_ua"]) for run in runs]
            row.update({
                "gain_min_worst_db": max(low), "gain_min_mean_db": statistics.mean(low),
                "gain_min_above_0": sum(value > 0 for value in low),
                "gain_max_least_db": min(high), "gain_max_mean_db": statistics.mean(high),
                "gain_max_sigma_db": statistics.stdev(high),
                "gain_max_below_target": sum(value < GAIN_TARGET_DB for value in high),
                "difference_mean_ua": statistics.mean(difference), "difference_sigma_ua": statistics.stdev(difference),
                "difference_least_ua": min(difference),
                "k_mean": statistics.mean(ratio), "k_sigma": statistics.stdev(ratio), "k_least": min(ratio),
                "k_greatest": max(ratio)})
        table[corner.name] = row
    return table


def law_jobs(tag, corners, temps, sizes=None):
    fine = round((LAW_FINE_END - VCTL_MIN_GAIN) / LAW_STEP) + 1
    coarse = round((VCTL_MAX_GAIN - LAW_FINE_END) / LAW_COARSE_STEP)
    params = base_params(law_start=VCTL_MIN_GAIN, law_step=LAW_STEP, law_points=fine, law_coarse_step=LAW_COARSE_STEP,
                         law_coarse_points=coarse, **(sizes or {}))
    wanted = tuple(f"{name}_{index}" for index in range(fine + coarse) for name in ("vctl", "gain"))
    return [spice.Job(f"{tag}/{corner.name}/{temp:g}", bench("bench_law.sp"), corner, wanted, temp=temp,
                      params=params, includes=(DESIGN4, STAGE, COMMON)) for corner in corners for temp in temps]


def law_points(figures):
    """(vctl, gain) points of a law run, in the order of the run."""
    points = []
    while f"gain_{len(points)}" in figures:
        index = len(points)
        if f"vctl_{index}" not in figures:
            raise ValueError(f"the law run printed gain_{index} but no vctl_{index}")
        points.append((round(figures[f"vctl_{index}"], 6), figures[f"gain_{index}"]))
    return points


def crossing(points, level):
    """vctl where the gain first reaches level, between two points of the sweep."""
    for (before, gain_before), (after, gain_after) in zip(points, points[1:]):
        if gain_before < level <= gain_after:
            return before + (after - before) * (level - gain_before) / (gain_after - gain_before)
    return None


def control_law(points, middle=VCTL_MIDDLE, end_db=LAW_END_DB):
    """Span, steepest slope and middle gain of a gain sweep over vctl, as (vctl, gain in dB) points.

    The span runs from end_db above the gain at the low end of the sweep to
    end_db below the gain at its high end.
    """
    if len(points) < 3:
        raise ValueError("a control law needs at least three points")
    low, high = points[0][1], points[-1][1]
    if high - low <= 2 * end_db:
        raise ValueError(f"the gain moves by {high - low:.2f} dB only")
    steps = [(gain_after - gain_before) / (after - before)
             for (before, gain_before), (after, gain_after) in zip(points, points[1:])]
    steepest = max(range(len(steps)), key=lambda index: steps[index])
    middles = [gain for control, gain in points if abs(control - middle) < 1e-6]
    if not middles:
        raise ValueError(f"the sweep has no point at {middle} V")
    return {"gain_low_db": low, "gain_high_db": high, "span_from_v": crossing(points, low + end_db),
            "span_to_v": crossing(points, high - end_db), "slope_db_per_v": steps[steepest],
            "steepest_v": (points[steepest][0] + points[steepest + 1][0]) / 2,
            "gain_steepest_db": (points[steepest][1] + points[steepest + 1][1]) / 2, "gain_middle_db": middles[0],
            "falls": sum(step < 0 for step in steps)}


def chain_jobs(corners):
    params = base_params(vctl_min=VCTL_MIN_GAIN)
    return [spice.Job(f"chain/{corner.name}", bench("bench_chain.sp"), corner,
                      ("gain_max_db", "gain_min_db", "f_hp_mhz", "bw_mhz", "peaking_db", "f_peak_mhz"),
                      params=params, includes=(DESIGN4, STAGE, COMMON)) for corner in corners]


def design3(corners, root, workers):
    """Least tail of design 3 with its loads trimmed at each corner, and its figures there."""
    record = {}

    def run(units, corner, code, tag):
        length = round(2.42 * (1 + DESIGN3_TRIM_STEP * code) / 0.005) * 0.005
        return spice.Job(f"design3/{units:.4f}/{corner.name}/{tag}", bench("bench_design3.sp"), corner,
                         ("idd_ma", "load_ohm", "gain_70_db", "bw_mhz"),
                         params={"iref": REFERENCE, "vctl": VCTL_MAX_GAIN, "cwire2": WIRING["cwire2"],
                                 "tail_units": units, "l_bottom": f"{length}u"}, includes=(DESIGN3,))

    def gain(units):
        # measure the load drop at two codes, as a tester would, and choose the code
        first = spice.run_all([run(units, corner, code, f"code{code}") for corner in corners for code in (0, 2)],
                              root, workers, progress=None)
        codes = {}
        for corner in corners:
            at0 = first[f"design3/{units:.4f}/{corner.name}/code0"]["load_ohm"]
            at2 = first[f"design3/{units:.4f}/{corner.name}/code2"]["load_ohm"]
            codes[corner.name] = max(-6, min(6, round((DESIGN3_LOAD_OHM - at0) / ((at2 - at0) / 2))))
        final = spice.run_all([run(units, corner, codes[corner.name], "trimmed") for corner in corners],
                              root, workers, progress=None)
        record[units] = {corner.name: dict(final[f"design3/{units:.4f}/{corner.name}/trimmed"], code=codes[corner.name])
                         for corner in corners}
        return min(row["gain_70_db"] for row in record[units].values())

    low, high = 30.0, 90.0
    units = least(gain, GAIN_TARGET_DB, low, high, UNIT_TOLERANCE)
    if units is None:
        raise SystemExit(f"study: design 3 reaches {GAIN_TARGET_DB:g} dB at no tail up to {high:g} units")
    return {"load_ohm": DESIGN3_LOAD_OHM, "least_tail_units": units, "corners": record[units]}


class Clock:
    """CPU time of the ngspice runs of each part of the study, printed as the next part begins."""

    def __init__(self):
        self.start = self.mark = self.now()
        self.running = False

    @staticmethod
    def now():
        times = os.times()
        return times.children_user + times.children_system

    def part(self, title):
        if self.running:
            print(f"study: {self.now() - self.mark:.0f} CPU-s of ngspice")
        self.mark, self.running = self.now(), True
        print(title)

    def total(self):
        return self.now() - self.start


def failures_of(results):
    """What fails the study: a vctl sweep that is not monotonic or flips its phase, and every sample that did not run."""
    found = [f"vctl sweep: {miss}" for miss in results["sweep_misses"]]
    found += [f"a mismatch sample did not run: {error}" for _, error in sorted(results["mismatch"]["failed_runs"].items())]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sizing study of the VGA stage on the kit's models.")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    root = os.path.abspath(arguments.out)
    os.makedirs(root, exist_ok=True)
    workers = max(1, arguments.jobs)
    corners = spice.read_corners(LIMITS)
    typical = corners[0]
    kit = models.read()
    results = {"reference_ua": REFERENCE * 1e6, "vctl_min_gain": VCTL_MIN_GAIN, "vctl_max_gain": VCTL_MAX_GAIN}
    clock = Clock()

    attempts = {"first_cut": FIRST_CUT, "before_repair": BEFORE_REPAIR, "repaired": REPAIRED, **degenerated(kit),
                **layout_steps()}
    results["attempts"] = {name: {"sizes": sizes} for name, sizes in attempts.items()}
    clock.part(f"study: design 4 and {len(attempts)} earlier attempts, {workers} workers")
    chosen = {name: [corner for corner in corners if corner.name in ATTEMPT_CORNERS]
              if name.startswith("degenerated_") else corners for name in attempts}
    jobs = design4_jobs("design4", DESIGN4, corners)
    for name, sizes in attempts.items():
        jobs += design4_jobs(name, DESIGN4, chosen[name], sizes=sizes)
    runs = spice.run_all(jobs, root, workers)
    results["design4"] = collect("design4", runs, corners)
    for name in attempts:
        results["attempts"][name]["corners"] = collect(name, runs, chosen[name])

    clock.part("study: vctl sweep at the typical corner")
    results["sweep"], results["sweep_misses"] = sweep(typical, root, workers)

    clock.part(f"study: Monte Carlo at the typical corner, {SEEDS_CLOSED} seeds with the loop and {SEEDS_OPEN} without, "
               f"and {SEEDS_CLOSED} with the loop of the last layout step")
    closed, opened, faulty = range(1, SEEDS_CLOSED + 1), range(1, SEEDS_OPEN + 1), range(1, SEEDS_FAULT + 1)
    open_design = variant("open_loop", root)
    emitter_design = variant("emitter_halved", root)
    runs = spice.run_all(offset_jobs("offset/closed", DESIGN4, typical, closed)
                         + offset_jobs("offset/open", open_design, typical, opened)
                         + offset_jobs("offset/emitter_halved", emitter_design, typical, faulty)
                         + offset_jobs(f"offset/{LAID_OUT}", DESIGN4, typical, closed, attempts[LAID_OUT]),
                         root, workers)
    results["offset"] = {"closed": offset_figures("offset/closed", runs, closed),
                         "open": offset_figures("offset/open", runs, opened),
                         "emitter_halved": offset_figures("offset/emitter_halved", runs, faulty),
                         LAID_OUT: offset_figures(f"offset/{LAID_OUT}", runs, closed)}

    clock.part("study: sub-stage 1 tails doubled")
    doubled = variant("tail_doubled", root)
    runs = spice.run_all(design4_jobs("tail_doubled", doubled, corners)
                         + offset_jobs("tail_doubled/offset", doubled, typical, faulty), root, workers)
    results["tail_doubled"] = {"corners": collect("tail_doubled", runs, corners),
                               "offset": offset_figures("tail_doubled/offset", runs, faulty)}

    clock.part("study: temperature with a constant and a PTAT reference")
    results["temperature"] = {}
    for reference in ("constant", "ptat"):
        for temp in TEMPERATURES:
            current = REFERENCE * ((temp + 273.15) / (typical.temp + 273.15) if reference == "ptat" else 1)
            tag = f"temperature/{reference}/{temp:g}"
            runs = spice.run_all(design4_jobs(tag, DESIGN4, [typical], temp=temp, reference=current), root, workers,
                                 progress=None)
            results["temperature"][f"{reference}/{temp:g}"] = collect(tag, runs, [typical])[typical.name]

    clock.part(f"study: {MISMATCH_SEEDS} mismatch seeds at {', '.join(MISMATCH_CORNERS)} with the benches' drive, "
               f"{MISMATCH_SEEDS_BEFORE} before the repair at {', '.join(MISMATCH_CORNERS_BEFORE)}, "
               f"and as many as design 4 of the repaired design and of the last layout step")
    sampled = [corner for corner in corners if corner.name in MISMATCH_CORNERS]
    sampled_before = [corner for corner in corners if corner.name in MISMATCH_CORNERS_BEFORE]
    seeds, seeds_before = list(range(1, MISMATCH_SEEDS + 1)), list(range(1, MISMATCH_SEEDS_BEFORE + 1))
    runs, failures = run_counted(mismatch_jobs("mismatch/design4", sampled, seeds)
                                 + mismatch_jobs("mismatch/before_repair", sampled_before, seeds_before, BEFORE_REPAIR)
                                 + mismatch_jobs("mismatch/repaired", sampled, seeds, REPAIRED)
                                 + mismatch_jobs(f"mismatch/{LAID_OUT}", sampled, seeds, attempts[LAID_OUT]),
                                 root, workers)
    results["mismatch"] = {"design4": mismatch_figures("mismatch/design4", runs, failures, sampled, seeds),
                           "before_repair": mismatch_figures("mismatch/before_repair", runs, failures, sampled_before,
                                                             seeds_before),
                           "repaired": mismatch_figures("mismatch/repaired", runs, failures, sampled, seeds),
                           LAID_OUT: mismatch_figures(f"mismatch/{LAID_OUT}", runs, failures, sampled, seeds),
                           "failed_runs": failures}

    temps = ", ".join(f"{temp:g}" for temp in LAW_TEMPERATURES)
    clock.part(f"study: control law at {len(corners)} corners and {temps} C, also as first repaired and at the last "
               f"layout step, and of the earlier attempts at {', '.join(ATTEMPT_CORNERS)}")
    jobs = law_jobs("law/design4", corners, LAW_TEMPERATURES)
    jobs += law_jobs("law/repaired", corners, LAW_TEMPERATURES, REPAIRED)
    jobs += law_jobs(f"law/{LAID_OUT}", corners, LAW_TEMPERATURES, attempts[LAID_OUT])
    for name in ("before_repair", *degenerated(kit)):
        jobs += law_jobs(f"law/{name}", [corner for corner in corners if corner.name in ATTEMPT_CORNERS],
                         (typical.temp,), attempts[name])
    runs = spice.run_all(jobs, root, workers)
    results["law"] = {}
    for name in runs:
        _, design, corner, temp = name.split("/")
        results["law"].setdefault(design, {})[f"{corner}/{temp}"] = control_law(law_points(runs[name]))

    clock.part("study: three stages in a chain")
    runs = spice.run_all(chain_jobs(corners), root, workers)
    results["chain"] = {corner.name: runs[f"chain/{corner.name}"] for corner in corners}

    clock.part("study: design 3, least tail with trimmed loads")
    results["design3"] = design3(corners, root, workers)

    clock.part("study: least tail of one pair, for the gain-bandwidth bound")
    results["single_pair"] = least_single_pair(kit, corners, root, workers)

    clock.part("study: least pair A tail of design 4 with ideal tails")
    results["split"] = least_split_tail(corners, root, workers)

    clock.part(f"study: {clock.total() / 60:.1f} CPU-min of ngspice in all")
    path = os.path.join(root, "results.json")
    with open(path, "w") as handle:
        json.dump(results, handle, indent=1, sort_keys=True)
    print(f"study: wrote {path}")
    found = failures_of(results)
    for line in found:
        print(f"study: FAIL, {line}")
    if not found:
        print("study: done")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
