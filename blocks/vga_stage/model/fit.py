#!/usr/bin/env python3
"""Behavioural model fit of the VGA stage"""

import argparse
import cmath
import json
import math
import os
import re
import sys

import numpy
from scipy import interpolate, optimize

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
for folder in (ROOT, os.path.join(ROOT, "blocks", "vga_stage", "study")):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from lewtile import spice  # noqa: E402
import offset_score  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
COMMON = os.path.join(ROOT, "blocks", "vga_stage", "bench", "common.inc")
SCHEMATIC = os.path.join(ROOT, "build", "netlist", "vga_stage.spice")
LAW_DECK = os.path.join(HERE, "fit_law.sp")
RESPONSE_DECK = os.path.join(HERE, "fit_response.sp")
TEMPLATE = os.path.join(HERE, "vga_stage.va.in")
INPUTS = os.path.join(HERE, "fit_inputs.json")
RESULT = os.path.join(HERE, "fit_result.json")
MODEL = os.path.join(HERE, "vga_stage.va")
CORNER = "tt"

# The ends of the control range are those of the ac bench. The knots are 25 mV
# apart, and the model bench checks the points halfway between them, where an
# interpolation error would show.
CONTROL_START = 0.15
CONTROL_STOP = 1.2
KNOT_STEP = 0.025
FREQUENCY = 70e6
PROBE_FREQUENCY = 100e6
LEAST_KNOTS = 20

# Each residual of the fitted response against its measured figure must stay below this.
RESIDUAL_DB = 1e-6

LAW_FIGURES = ("vctl", "gain_db", "supply_ma", "common_mode_v", "offset_mv")
RESPONSE_FIGURES = ("supply_ma", "common_mode", "offset_mv", "iref_v", "iref_ua", "gain_70_db", "gain_dc_db",
                    "f_hp_hz", "bw_hz", "input_g", "input_c", "output_g", "output_c")
PARAMETERS = ("rin_ohm", "cin_f", "rout_ohm", "cout_f", "dc_ratio", "f_loop_hz", "f_band_hz", "drop_v",
              "offset_v", "riref_ohm")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(RuntimeError):
    pass


def knots():
    count = round((CONTROL_STOP - CONTROL_START) / KNOT_STEP) + 1
    return [round(CONTROL_START + index * KNOT_STEP, 6) for index in range(count)]


def spice_number(text):
    """A SPICE value such as 1p or 2.5meg, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_load(path=COMMON):
    """The load capacitance on each output in the benches, which must be equal on both sides."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[2] == "0" and words[1] in ("outp", "outn"):
            loads[words[1]] = spice_number(words[3])
    if set(loads) != {"outp", "outn"} or loads["outp"] != loads["outn"]:
        raise FitError(f"{path} does not load outp and outn with equal capacitors: {loads}")
    return loads["outp"]


# Measurement

def resolved_deck(path, folder):
    """A copy of a deck with $ROOT filled in, since these runs are not signoff's."""
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    copy = os.path.join(folder, os.path.basename(path))
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def law_jobs(deck, corner, netlist, points, chunks):
    """Jobs that run the knots in contiguous chunks, one chunk a job."""
    size = math.ceil(len(points) / chunks)
    jobs = []
    for number, start in enumerate(range(0, len(points), size)):
        part = points[start:start + size]
        wanted = tuple(f"{name}_{index}" for index in range(len(part)) for name in LAW_FIGURES)
        jobs.append(spice.Job(f"law_{number}", deck, corner, wanted, includes=(netlist,),
                              params={"law_start": part[0], "law_step": KNOT_STEP, "law_points": len(part)}))
    return jobs


def measure(netlist, folder, workers):
    """Run the fit's decks on the extracted stage at tt; returns the fit inputs."""
    corner = next((corner for corner in spice.read_corners(LIMITS) if corner.name == CORNER), None)
    if corner is None:
        raise FitError(f"{LIMITS} has no corner {CORNER}")
    os.makedirs(folder, exist_ok=True)

    # narrow the extracted cell to the schematic's ports
    try:
        text = offset_score.cell_text(netlist, SCHEMATIC)
    except offset_score.ScoreError as error:
        raise FitError(str(error)) from None
    cell = os.path.join(folder, "cell.spice")
    with open(cell, "w") as handle:
        handle.write(text)

    # run the law in chunks beside the response
    points = knots()
    law = law_jobs(resolved_deck(LAW_DECK, folder), corner, cell, points, max(1, workers - 1))
    response = spice.Job("response", resolved_deck(RESPONSE_DECK, folder), corner, RESPONSE_FIGURES,
                         includes=(cell,), params={"response_control": CONTROL_STOP,
                                                   "probe_frequency": PROBE_FREQUENCY})
    print(f"fit: {len(points)} knots from {points[0]} to {points[-1]} V and the response at {CONTROL_STOP} V, "
          f"{corner.name}, {workers} workers")
    results = spice.run_all(law + [response], folder, workers)

    # gather the knots in order
    rows = []
    for job in law:
        figures = results[job.name]
        for index in range(job.params["law_points"]):
            rows.append({name: figures[f"{name}_{index}"] for name in LAW_FIGURES})
    for row, point in zip(rows, points):
        if abs(row["vctl"] - point) > 1e-9:
            raise FitError(f"the law ran at vctl = {row['vctl']} V where the knot is {point} V")
        row["vctl"] = point
    figures = results["response"]
    relative = os.path.relpath(netlist, ROOT)
    return {
        "netlist": netlist if relative.startswith("..") else relative,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "frequency_hz": FREQUENCY,
        "load_f": bench_load(),
        "law": rows,
        "response": {
            "vctl": CONTROL_STOP,
            "gain_70_db": figures["gain_70_db"],
            "gain_dc_db": figures["gain_dc_db"],
            "f_hp_hz": figures["f_hp_hz"],
            "bw_hz": figures["bw_hz"],
            "input_g_s": figures["input_g"],
            "input_c_f": figures["input_c"],
            "probe_frequency_hz": PROBE_FREQUENCY,
            "output_g_s": figures["output_g"],
            "output_c_f": figures["output_c"],
            "supply_ma": figures["supply_ma"],
            "common_mode_v": figures["common_mode"],
            "offset_mv": figures["offset_mv"],
            "iref_v": figures["iref_v"],
            "iref_ua": figures["iref_ua"],
        },
    }


# Inputs

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where} is {value!r}, not a finite number")
    return float(value)


def check_inputs(inputs):
    """Raise FitError on fit inputs that are incomplete or garbled; returns them."""
    if not isinstance(inputs, dict):
        raise FitError("the fit inputs are not a table")
    for key in ("corner", "frequency_hz", "load_f", "law", "response"):
        if key not in inputs:
            raise FitError(f"the fit inputs have no {key}")
    number(inputs["frequency_hz"], "frequency_hz")
    if number(inputs["load_f"], "load_f") <= 0:
        raise FitError("load_f is not positive")
    law = inputs["law"]
    if not isinstance(law, list) or len(law) < LEAST_KNOTS:
        raise FitError(f"the law holds {len(law) if isinstance(law, list) else 'no'} knots, fewer than {LEAST_KNOTS}")
    for index, row in enumerate(law):
        if not isinstance(row, dict):
            raise FitError(f"knot {index} is not a table")
        for name in LAW_FIGURES:
            if name not in row:
                raise FitError(f"knot {index} has no {name}")
            number(row[name], f"{name} of knot {index}")
    controls = [row["vctl"] for row in law]
    if any(later <= earlier for earlier, later in zip(controls, controls[1:])):
        raise FitError("the knots do not rise in vctl")
    response = inputs["response"]
    if not isinstance(response, dict):
        raise FitError("the response is not a table")
    for name in ("vctl", "gain_70_db", "gain_dc_db", "f_hp_hz", "bw_hz", "input_g_s", "input_c_f",
                 "probe_frequency_hz", "output_g_s", "output_c_f", "supply_ma", "common_mode_v", "offset_mv",
                 "iref_v", "iref_ua"):
        if name not in response:
            raise FitError(f"the response has no {name}")
        number(response[name], f"{name} of the response")
    for name in ("f_hp_hz", "bw_hz", "input_g_s", "output_g_s", "output_c_f", "iref_v", "iref_ua"):
        if response[name] <= 0:
            raise FitError(f"{name} of the response is {response[name]}, not positive")
    if not response["f_hp_hz"] < inputs["frequency_hz"] < response["bw_hz"]:
        raise FitError("the band does not hold the frequency of the law")
    return inputs


def read_inputs(path=INPUTS):
    try:
        with open(path) as handle:
            inputs = json.load(handle)
    except OSError as error:
        raise FitError(f"cannot read the fit inputs {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} cannot be read: {error}") from None
    return check_inputs(inputs)


# Fit

def response(frequency, dc_ratio, f_loop, f_band, f_out):
    """Complex response of the model's filters, 1 in the middle of the band."""
    high_pass = (1j * frequency + dc_ratio * f_loop) / (1j * frequency + f_loop)
    return high_pass / (1 + 1j * frequency / f_band) / (1 + 1j * frequency / f_out)


def level_db(value):
    return 20 * math.log10(abs(value))


def fit(inputs):
    """Fitted parameters and tables of the model from checked fit inputs."""
    load = inputs["load_f"]
    frequency = inputs["frequency_hz"]
    measured = inputs["response"]

    # input and output admittances
    rout = 1 / measured["output_g_s"] / 2
    cout = 2 * measured["output_c_f"] - load
    if cout < 0:
        raise FitError(f"the output capacitance {2 * measured['output_c_f']:.4g} F is less than the load {load:g} F")
    f_out = 1 / (2 * math.pi * rout * (cout + load))
    if f_out <= measured["bw_hz"]:
        raise FitError(f"the output pole at {f_out:.4g} Hz lies below the bandwidth {measured['bw_hz']:.4g} Hz")

    # filters from the DC gain, the high-pass corner and the bandwidth
    ratio = 10 ** ((measured["gain_dc_db"] - measured["gain_70_db"]) / 20)
    if ratio >= 1 / math.sqrt(2):
        raise FitError(f"the DC gain is only {measured['gain_70_db'] - measured['gain_dc_db']:.2f} dB below the "
                       f"band, so the offset loop leaves no high-pass corner")
    targets = ((1.0, measured["gain_dc_db"] - measured["gain_70_db"]), (measured["f_hp_hz"], -3.0),
               (measured["bw_hz"], -3.0))

    def residuals(logs):
        dc_ratio, f_loop, f_band = numpy.exp(logs)
        middle = level_db(response(frequency, dc_ratio, f_loop, f_band, f_out))
        return [level_db(response(point, dc_ratio, f_loop, f_band, f_out)) - middle - target
                for point, target in targets]

    start = numpy.log([ratio, measured["f_hp_hz"] / math.sqrt(1 - 2 * ratio ** 2), 2 * measured["bw_hz"]])
    solution = optimize.least_squares(residuals, start, xtol=1e-15, ftol=1e-15, gtol=1e-15)
    worst = max(abs(value) for value in residuals(solution.x))
    if not solution.success or worst > RESIDUAL_DB:
        raise FitError(f"the filters do not fit the response: residual {worst:.3g} dB, {solution.message}")
    dc_ratio, f_loop, f_band = (float(value) for value in numpy.exp(solution.x))
    loss = level_db(response(frequency, dc_ratio, f_loop, f_band, f_out))

    # midband gain and supply tables with monotone cubic segments
    controls = [row["vctl"] for row in inputs["law"]]
    gains = [row["gain_db"] - loss for row in inputs["law"]]
    supplies = [row["supply_ma"] for row in inputs["law"]]
    result = {
        "corner": inputs["corner"]["name"],
        "frequency_hz": frequency,
        "load_f": load,
        "rin_ohm": 1 / measured["input_g_s"],
        "cin_f": max(0.0, measured["input_c_f"]),
        "rout_ohm": rout,
        "cout_f": cout,
        "dc_ratio": dc_ratio,
        "f_loop_hz": f_loop,
        "f_band_hz": f_band,
        "f_out_hz": f_out,
        "drop_v": inputs["corner"]["vdd"] - measured["common_mode_v"],
        "offset_v": measured["offset_mv"] * 1e-3,
        "riref_ohm": measured["iref_v"] / (measured["iref_ua"] * 1e-6),
        "loss_db": loss,
        "knots_v": controls,
        "gain_db": gains,
        "supply_ma": supplies,
        "gain_segments": segments(controls, gains),
        "supply_segments": segments(controls, supplies),
        "residual_db": worst,
    }
    return result


def segments(controls, values):
    """Cubic coefficients of each segment, constant term first, in powers of vctl less the segment's start."""
    curve = interpolate.PchipInterpolator(controls, values)
    return [[float(curve.c[3 - power, index]) for power in range(4)] for index in range(len(controls) - 1)]


def evaluate(result, control, table="gain"):
    """The model's table at one control voltage, as the Verilog-A evaluates it."""
    controls = result["knots_v"]
    control = min(max(control, controls[0]), controls[-1])
    index = max(0, min(len(controls) - 2, sum(control >= knot for knot in controls[1:])))
    offset = control - controls[index]
    return sum(coefficient * offset ** power
               for power, coefficient in enumerate(result[f"{table}_segments"][index]))


def gain_at(result, control, frequency=None):
    """The model's differential gain in dB at one control voltage, with its bench load."""
    frequency = result["frequency_hz"] if frequency is None else frequency
    filters = response(frequency, result["dc_ratio"], result["f_loop_hz"], result["f_band_hz"], result["f_out_hz"])
    return evaluate(result, control) + level_db(filters)


# Model text

def value_text(value):
    return f"{value:.10g}"


def polynomial(coefficients):
    constant, *rest = (value_text(value) for value in coefficients)
    text = rest[-1]
    for coefficient in reversed(rest[:-1]):
        text = f"{coefficient} + u*({text})"
    return f"{constant} + u*({text})"


def table_text(result):
    lines = []
    controls = result["knots_v"]
    for index, (gain, supply) in enumerate(zip(result["gain_segments"], result["supply_segments"])):
        if index == 0:
            opening = f"if (control < {value_text(controls[1])}) begin"
        elif index < len(controls) - 2:
            opening = f"end else if (control < {value_text(controls[index + 1])}) begin"
        else:
            opening = "end else begin"
        lines += [f"        {opening}",
                  f"            u = control - {value_text(controls[index])};",
                  f"            gain_db = {polynomial(gain)};",
                  f"            supply_ma = {polynomial(supply)};"]
    lines.append("        end")
    return "\n".join(lines)


def header_text(inputs):
    corner = inputs["corner"]
    return "\n".join([
        "// Generated by blocks/vga_stage/model/fit.py from fit_inputs.json and fit_result.json",
        f"// beside it, which hold the extracted stage ({inputs['netlist']}) at {corner['name']},",
        f"// vdd = {corner['vdd']:g} V and {corner['temp']:g} C. Rerun the fit with make fit, or edit",
        "// vga_stage.va.in, rather than this file. The model does not follow temperature,",
        "// supply or reference current, and has no noise and no output limiting.",
    ])


def render(inputs, result, template=TEMPLATE):
    """The model's Verilog-A from the template; every placeholder must be filled, and none left over."""
    with open(template) as handle:
        text = handle.read()
    values = {"HEADER": header_text(inputs), "TABLE": table_text(result),
              "first_v": value_text(result["knots_v"][0]), "last_v": value_text(result["knots_v"][-1])}
    values.update({name: value_text(result[name]) for name in PARAMETERS})
    found = set(re.findall(r"@(\w+)@", text))
    if found != set(values):
        raise FitError(f"the template's placeholders {sorted(found)} differ from the fit's {sorted(values)}")
    for name, value in values.items():
        text = text.replace(f"@{name}@", value)
    return text


def write_json(path, table):
    with open(path, "w") as handle:
        json.dump(table, handle, indent=1)
        handle.write("\n")


def report(inputs, result):
    measured = inputs["response"]
    errors = [abs(gain_at(result, row["vctl"]) - row["gain_db"]) for row in inputs["law"]]
    print(f"fit: midband gain {min(result['gain_db']):.3f} to {max(result['gain_db']):.3f} dB over "
          f"{len(result['knots_v'])} knots, loss at {result['frequency_hz'] / 1e6:g} MHz {result['loss_db']:.3f} dB, "
          f"largest knot error {max(errors):.2e} dB")
    print(f"fit: DC gain {measured['gain_dc_db']:.2f} dB (ratio {result['dc_ratio']:.4f}), loop pole "
          f"{result['f_loop_hz'] / 1e6:.3f} MHz for a corner of {measured['f_hp_hz'] / 1e6:.3f} MHz, band pole "
          f"{result['f_band_hz'] / 1e6:.1f} MHz and output pole {result['f_out_hz'] / 1e6:.1f} MHz for "
          f"{measured['bw_hz'] / 1e6:.1f} MHz, residual {result['residual_db']:.1e} dB")
    print(f"fit: rin {result['rin_ohm'] / 1e3:.1f} kohm, cin {result['cin_f'] * 1e15:.1f} fF, rout "
          f"{result['rout_ohm']:.1f} ohm, cout {result['cout_f'] * 1e15:.1f} fF per side, supply "
          f"{min(result['supply_ma']):.4f} to {max(result['supply_ma']):.4f} mA, output common mode "
          f"{measured['common_mode_v']:.4f} V, offset {result['offset_v'] * 1e3:.3g} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the VGA stage's Verilog-A model to its extracted netlist at tt, "
                                                 "or write the model again from the committed fit inputs.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist of vga_stage")
    parser.add_argument("--from-inputs", action="store_true", help="fit the committed inputs without simulating")
    parser.add_argument("--out", default="build/model/fit", help="folder of the fit's runs")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    if (arguments.netlist is None) != arguments.from_inputs:
        parser.error("give either an extracted netlist or --from-inputs")

    try:
        if arguments.from_inputs:
            inputs = read_inputs()
        else:
            inputs = check_inputs(measure(os.path.abspath(arguments.netlist), os.path.abspath(arguments.out),
                                          arguments.jobs))
        result = fit(inputs)
        text = render(inputs, result)
    except (FitError, spice.SpiceError) as error:
        print(f"fit: FAIL, {error}")
        return 1

    # write the inputs, the result and the model
    if not arguments.from_inputs:
        write_json(INPUTS, inputs)
    write_json(RESULT, result)
    with open(MODEL, "w") as handle:
        handle.write(text)
    report(inputs, result)
    print(f"fit: wrote {os.path.relpath(RESULT, ROOT)} and {os.path.relpath(MODEL, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
