#!/usr/bin/env python3
"""Sizing study of the VGA stage"""

import argparse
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

# Sizes of the first cut, as parameters of the design 4 deck
FIRST_CUT = {"tail2_units": 22, "injector_nx": 2, "bridge": 0, "copy_width": "80u", "copy_fingers": 8,
             "vref_length": "77u", "control_width": "40u", "control_fingers": 4}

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
                                  ("idd_ma", "vce_c_v", "margin_2_v"), temp=temp, params=params, includes=(design,)))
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
        for key in ("out_cm_v", "x1_cm_v", "e1_v", "e2_v", "ei_v", "vref_v", "tail_a_ua", "tail_2_ua", "tail_i_ua",
                    "margin_2_v", "margin_pt_v", "margin_i_v"):
            row[key] = op_max[key]
        table[name] = row
    return table


def statistics_of(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {"samples": len(values), "mean_mv": mean, "sigma_mv": sigma, "low_3sigma_mv": mean - 3 * sigma,
            "high_3sigma_mv": mean + 3 * sigma, "worst_3sigma_mv": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))}


def offset_jobs(tag, design, corner, seeds):
    params = base_params(vctl=VCTL_MAX_GAIN)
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

    low, high = 50e-6, 600e-6
    tail = least(gain, GAIN_TARGET_DB, low, high, TAIL_TOLERANCE)
    if tail is None:
        raise SystemExit(f"study: no pair A tail up to {high * 1e3:g} mA gives design 4 {GAIN_TARGET_DB:g} dB")
    return {"least_tail1_ma": tail * 1e3, "tail2_ma": tail2 * 1e3, "corners": record[tail]}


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

    print(f"study: design 4 and its first cut at {len(corners)} corners, {workers} workers")
    runs = spice.run_all(design4_jobs("design4", DESIGN4, corners)
                         + design4_jobs("first_cut", DESIGN4, corners, sizes=FIRST_CUT), root, workers)
    results["design4"] = collect("design4", runs, corners)
    results["first_cut"] = collect("first_cut", runs, corners)

    print("study: vctl sweep at the typical corner")
    results["sweep"], results["sweep_misses"] = sweep(typical, root, workers)

    print(f"study: Monte Carlo at the typical corner, {SEEDS_CLOSED} seeds with the loop and {SEEDS_OPEN} without")
    closed, opened, faulty = range(1, SEEDS_CLOSED + 1), range(1, SEEDS_OPEN + 1), range(1, SEEDS_FAULT + 1)
    open_design = variant("open_loop", root)
    emitter_design = variant("emitter_halved", root)
    runs = spice.run_all(offset_jobs("offset/closed", DESIGN4, typical, closed)
                         + offset_jobs("offset/open", open_design, typical, opened)
                         + offset_jobs("offset/emitter_halved", emitter_design, typical, faulty), root, workers)
    results["offset"] = {"closed": offset_figures("offset/closed", runs, closed),
                         "open": offset_figures("offset/open", runs, opened),
                         "emitter_halved": offset_figures("offset/emitter_halved", runs, faulty)}

    print("study: sub-stage 1 tails doubled")
    doubled = variant("tail_doubled", root)
    runs = spice.run_all(design4_jobs("tail_doubled", doubled, corners)
                         + offset_jobs("tail_doubled/offset", doubled, typical, faulty), root, workers)
    results["tail_doubled"] = {"corners": collect("tail_doubled", runs, corners),
                               "offset": offset_figures("tail_doubled/offset", runs, faulty)}

    print("study: temperature with a constant and a PTAT reference")
    results["temperature"] = {}
    for reference in ("constant", "ptat"):
        for temp in TEMPERATURES:
            current = REFERENCE * ((temp + 273.15) / (typical.temp + 273.15) if reference == "ptat" else 1)
            tag = f"temperature/{reference}/{temp:g}"
            runs = spice.run_all(design4_jobs(tag, DESIGN4, [typical], temp=temp, reference=current), root, workers,
                                 progress=None)
            results["temperature"][f"{reference}/{temp:g}"] = collect(tag, runs, [typical])[typical.name]

    print("study: design 3, least tail with trimmed loads")
    results["design3"] = design3(corners, root, workers)

    print("study: least tail of one pair, for the gain-bandwidth bound")
    results["single_pair"] = least_single_pair(kit, corners, root, workers)

    print("study: least pair A tail of design 4 with ideal tails")
    results["split"] = least_split_tail(corners, root, workers)

    path = os.path.join(root, "results.json")
    with open(path, "w") as handle:
        json.dump(results, handle, indent=1, sort_keys=True)
    print(f"study: wrote {path}")
    for miss in results["sweep_misses"]:
        print(f"study: vctl sweep: {miss}")
    if results["sweep_misses"]:
        print("study: FAIL, the gain control sweep flips its phase or is not monotonic")
        return 1
    print("study: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
