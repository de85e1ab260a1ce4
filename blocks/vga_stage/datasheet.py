#!/usr/bin/env python3
"""VGA stage datasheet"""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import glob
import hashlib
import itertools
import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(HERE, "study"))

from lewtile import spice  # noqa: E402
import offset_score  # noqa: E402

CELL = "vga_stage"
DATASHEET = os.path.join(HERE, "cace", "vga_stage.yaml")
PLAIN = os.path.join(HERE, "cace", "plain")
BENCHES = os.path.join(HERE, "bench")
LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
CONFIGURATION = os.path.join(ROOT, "signoff", "vga_stage.toml")
SIGNOFF = os.path.join(ROOT, "build", "signoff", CELL)
SCHEMATIC = os.path.join(ROOT, "build", "netlist", f"{CELL}.spice")
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
EXTRACTOR = os.path.join(ROOT, "build", "pex", "extractor")
DOC = os.path.join(ROOT, "doc", f"{CELL}_datasheet.md")
BODE_PLOT = os.path.join(ROOT, "doc", f"{CELL}_bode.png")
LAW_PLOT = os.path.join(ROOT, "doc", f"{CELL}_gain_control.png")

# The CACE datasheet and its templates name these folders, relative to the project's root.
WORK = os.path.join(ROOT, "build", "cace")
RUNS = os.path.join("build", "cace", "runs")
SOURCE = "pex"

# Names that CACE fills in itself rather than from conditions
RESERVED = {"filename", "templates", "root", "simpath", "DUT_name", "netlist_source", "jobs", "N", "DUT_path",
            "PDK_ROOT", "PDK", "include_DUT", "random"}

# Figures that do not come from a bench of the same name
SPECIAL = {"vga_stage.area_um2": ("area", "area", 1.0)}

# Figures that a bench's post step prints, not the bench itself
POSTED = {"vce_max_v"}


class DatasheetError(RuntimeError):
    pass


class Missing(RuntimeError):
    """A CACE parameter whose results cannot be used, with the reason."""


@dataclasses.dataclass
class Figure:
    value: float
    where: str


@dataclasses.dataclass
class Line:
    """One row of the specification with its figures and where they came from."""
    row: dict
    signoff: Figure = None
    signoff_figures: list = dataclasses.field(default_factory=list)
    status: str = ""
    source: str = "none"
    parameter: str = ""
    reason: str = ""
    runs: str = ""
    figure: Figure = None


# Specification

def read_rows(path=LIMITS):
    """The [[spec]] rows of the limits file, in its order."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    rows = table.get("spec")
    if not isinstance(rows, list) or not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise DatasheetError(f"{path}: a row has no name or no figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: the row {row['name']} has neither min nor max")
    return rows


def project_rows(path=CONFIGURATION):
    """Names of the [[spec]] rows that the sign-off configuration adds to the specification."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except FileNotFoundError:
        raise DatasheetError(f"no sign-off configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    return [row.get("name", "?") for row in rows]


def bench_settings(path=CONFIGURATION):
    """({bench: post command}, compiled models) of the sign-off configuration, the models as absolute paths."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no sign-off configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    posts = {bench["name"]: bench["post"] for bench in table.get("bench", []) if "name" in bench and "post" in bench}
    models = table.get("spice", {}).get("osdi", [])
    if not isinstance(models, list) or not all(isinstance(model, str) for model in models):
        raise DatasheetError(f"{path}: [spice] osdi is not a list of paths")
    return posts, tuple(os.path.join(ROOT, model) for model in models)


def margin(value, row):
    """Distance of a value inside its nearer limit; negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(figures, row):
    """The figure nearest its limit, or furthest past it; the first of equals."""
    if not figures:
        raise DatasheetError(f"no figure of the row {row['name']}")
    return min(figures, key=lambda figure: margin(figure.value, row))


def three_sigma(values, row, where):
    """The 3-sigma bound about the mean (sample sigma) nearer the row's limit."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples of the row {row['name']} give no sigma")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return worst([Figure(mean - 3 * sigma, where), Figure(mean + 3 * sigma, where)], row)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


# Signoff's last run

def read_values(path):
    """{row: [Figure]} of signoff's values.csv; a missing or garbled file fails."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            columns = set(reader.fieldnames or ())
            if not {"row", "where", "value"} <= columns:
                raise DatasheetError(f"{path} has the columns {sorted(columns)}, not row, where and value")
            figures = {}
            for number, line in enumerate(reader, 2):
                name, where, text = line.get("row"), line.get("where"), line.get("value")
                if not name or where is None or text is None or None in line:
                    raise DatasheetError(f"{path}:{number} is not a line of row, where and value")
                try:
                    value = float(text)
                except ValueError:
                    raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: the value is {value}")
                figures.setdefault(name, []).append(Figure(value, where))
    except FileNotFoundError:
        raise DatasheetError(f"no signoff figures {path}: run signoff on the stage first") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def read_statuses(path):
    """{row text: status} of signoff's table.md."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("|")]
    except FileNotFoundError:
        raise DatasheetError(f"no signoff table {path}: run signoff on the stage first") from None
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path} has no Row and Status columns")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, not {len(header)}")
        statuses[cells[header.index("Row")]] = cells[header.index("Status")]
    return statuses


def read_report(path, values_path):
    """Verdict, date and inputs of signoff's report.json, which must be as new as its values."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no signoff report {path}: run signoff on the stage first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path} gives no verdict")

    # signoff sim rewrites values.csv without a report, so a newer file is another run's
    written = os.path.getmtime(path)
    if os.path.getmtime(values_path) > written + 1:
        raise DatasheetError(f"{values_path} was written after {path}, so it is not from that run")
    date = datetime.datetime.fromtimestamp(written).strftime("%Y-%m-%d %H:%M")
    inputs = report.get("inputs") if isinstance(report.get("inputs"), dict) else {}
    return {"verdict": verdict, "date": date, "inputs": inputs}


def signoff_lines(rows, values, statuses):
    """A Line per row, with signoff's worst figure and its status."""
    lines = []
    for row in rows:
        line = Line(row)
        figures = values.get(row["name"], [])
        if figures:
            line.signoff = worst(figures, row)
            line.signoff_figures = figures
        line.status = statuses.get(row.get("about", row["name"]), "")
        lines.append(line)
    return lines


# CACE datasheet

def read_datasheet(path=DATASHEET):
    import yaml

    try:
        with open(path) as handle:
            sheet = yaml.safe_load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no CACE datasheet {path}") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise DatasheetError(f"{path} has no parameters")
    return sheet


def condition_values(spec):
    """The values that CACE draws from one condition: enumerate, a linear step, or min, typ and max."""
    if "enumerate" in spec:
        return list(spec["enumerate"])
    if spec.get("step") == "linear":
        low, high, step = float(spec["minimum"]), float(spec["maximum"]), float(spec.get("stepsize", 1))
        count = int(math.floor((high - low) / step + 1e-9)) + 1
        return [low + index * step for index in range(count)]
    return [spec[key] for key in ("minimum", "typical", "maximum") if key in spec]


def template_names(path):
    """Condition names that an xschem template uses, as CACE\\{name\\}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"no CACE template {path}") from None
    return {match.split("=")[0].split("|")[0] for match in re.findall(r"CACE\\\{([^\\}]+)\\\}", text)}


def plan(sheet, name):
    """Template, result names and condition values of one ngspice parameter of the CACE datasheet."""
    parameter = sheet["parameters"].get(name)
    if parameter is None:
        raise DatasheetError(f"the CACE datasheet has no parameter {name}")
    tool = parameter.get("tool")
    if not isinstance(tool, dict) or "ngspice" not in tool:
        return {"name": name, "tool": tool if isinstance(tool, str) else next(iter(tool or {}), "")}
    config = tool["ngspice"]
    templates = os.path.join(ROOT, sheet.get("paths", {}).get("templates", ""))
    used = template_names(os.path.join(templates, config["template"])) - RESERVED

    # The parameter's own spec of a condition replaces the default one whole, as in CACE.
    conditions = {}
    for condition in sorted(used):
        spec = parameter.get("conditions", {}).get(condition) or sheet.get("default_conditions", {}).get(condition)
        if not spec:
            raise DatasheetError(f"the CACE parameter {name} uses the condition {condition}, which has no value")
        values = condition_values(spec)
        if not values:
            raise DatasheetError(f"the condition {condition} of the CACE parameter {name} has no value")
        conditions[condition] = values
    return {"name": name, "tool": "ngspice", "template": config["template"], "variables": list(config["variables"]),
            "collate": config.get("collate"), "conditions": conditions}


def row_parameter(row):
    """(CACE parameter, result, scale) that stands for a row."""
    if row["figure"] in SPECIAL:
        return SPECIAL[row["figure"]]
    bench, _, figure = row["figure"].partition(".")
    at = row.get("at", {})
    if set(at) - {"temp"}:
        return None, figure, 1.0
    return (f"{bench}_temperature" if "temp" in at else bench), figure, 1.0


def condition_sets(plan_):
    """The condition sets of a parameter's runs, the collate condition left out."""
    names = [name for name in plan_["conditions"] if name != plan_.get("collate")]
    return [dict(zip(names, values)) for values in itertools.product(*(plan_["conditions"][name] for name in names))]


def run_text(plan_):
    """The runs of a parameter in a few words (5 corners, or tt at 2 temperatures)."""
    if plan_["tool"] != "ngspice":
        return f"by {plan_['tool']}"
    conditions = plan_["conditions"]
    corners = conditions.get("corner", ["tt"])
    text = f"{len(corners)} corners" if len(corners) > 1 else str(corners[0])
    if len(conditions.get("temperature", [])) > 1:
        text += f" at {len(conditions['temperature'])} temperatures"
    if plan_.get("collate"):
        text += f", {len(conditions[plan_['collate']])} {plan_['collate']}s"
    return text


def where_text(conditions, plan_):
    """Where a figure was made, as signoff writes it (tt, or tt temp=85)."""
    text = str(conditions.get("corner", "tt"))
    if len(plan_["conditions"].get("temperature", [])) > 1:
        text += f" temp={conditions.get('temperature')}"
    return text


# Inputs of the CACE run

def write_inputs(extracted, schematic=SCHEMATIC, gds=GDS, limits=LIMITS, work=WORK, sheet=None):
    """Corner files, spiceinit, the GDS and the narrowed extracted netlist that the CACE datasheet reads."""
    import klayout.db

    sheet = sheet or read_datasheet()
    default = sheet.get("default_conditions", {}).get("temperature", {}).get("typical")
    corners = spice.read_corners(limits)

    # The corner files carry no .temp, so every corner must sit at the datasheet's own temperature.
    for corner in corners:
        if default is None or corner.temp != float(default):
            raise DatasheetError(f"the corner {corner.name} is at {corner.temp} C, and the CACE datasheet at {default} C")
    os.makedirs(os.path.join(work, "corners"), exist_ok=True)
    for corner in corners:
        for mismatch, suffix in ((False, ""), (True, "_mismatch")):
            lines = spice.model_lines(corner, mismatch) + [f".param vdd={corner.vdd}"]
            with open(os.path.join(work, "corners", f"{corner.name}{suffix}.inc"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
    spice.write_spiceinit(work)
    os.replace(os.path.join(work, ".spiceinit"), os.path.join(work, "spiceinit"))

    # CACE's magic_area measures the first top cell that Magic lists, and KLayout's context
    # cell comes first, so the GDS is written again without it.
    layout = klayout.db.Layout()
    layout.read(gds)
    if [cell.name for cell in layout.top_cells()] != [CELL]:
        raise DatasheetError(f"{gds} has the top cells {[cell.name for cell in layout.top_cells()]}, not {CELL}")
    options = klayout.db.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.join(work, "gds"), exist_ok=True)
    layout.write(os.path.join(work, "gds", f"{CELL}.gds"), options)

    # CACE takes a netlist newer than the GDS as its extraction. It also makes an LVS
    # netlist with Magic when none is there, which no parameter here reads, so the
    # same netlist is placed in both folders.
    try:
        text = offset_score.cell_text(extracted, schematic)
    except offset_score.ScoreError as error:
        raise DatasheetError(str(error)) from None
    paths = {}
    for kind in (SOURCE, "layout"):
        folder = os.path.join(work, "netlist", kind)
        os.makedirs(folder, exist_ok=True)
        paths[kind] = os.path.join(folder, f"{CELL}.spice")
        with open(paths[kind], "w") as handle:
            handle.write(text)
    return paths[SOURCE], hashlib.sha256(text.encode()).hexdigest()


# CACE run

def run_cace(cace, jobs, log_path, runs=RUNS):
    """Run CACE on the whole datasheet; returns (run folder, None) or (None, why it did not run)."""
    if not cace or not os.access(cace, os.X_OK):
        return None, f"CACE is not installed ({cace} is missing, make cace-venv installs it)"
    folder = os.path.join(ROOT, runs)
    before = set(os.listdir(folder)) if os.path.isdir(folder) else set()
    command = [cace, os.path.relpath(DATASHEET, ROOT), "--source", SOURCE, "--jobs", str(jobs),
               "--parallel-parameters", str(jobs), "--run-path", runs, "--max-runs", "3", "--no-progress-bar"]
    print("datasheet: " + " ".join(command), flush=True)
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        return None, f"CACE could not be started: {error.strerror}"
    after = set(os.listdir(folder)) if os.path.isdir(folder) else set()
    new = sorted(after - before)
    if len(new) != 1:
        return None, f"CACE exited with status {result.returncode} and made {len(new)} run folders, see {log_path}"
    print(f"datasheet: CACE exited with status {result.returncode}, run {new[0]}", flush=True)
    return os.path.join(folder, new[0]), None


def read_conditions(path):
    import yaml

    try:
        with open(path) as handle:
            conditions = yaml.safe_load(handle)
    except (OSError, yaml.YAMLError) as error:
        raise Missing(f"{path} cannot be read: {error}") from None
    if not isinstance(conditions, dict):
        raise Missing(f"{path} holds no conditions")
    return conditions


def read_data(path, variables):
    """{variable: [values]} of a CACE data file, one column a variable."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise Missing(f"CACE wrote no {os.path.relpath(path, ROOT)}") from None
    if not lines:
        raise Missing(f"{os.path.relpath(path, ROOT)} is empty")
    data = {variable: [] for variable in variables}
    for words in lines:
        if len(words) != len(variables):
            raise Missing(f"{os.path.relpath(path, ROOT)} has a line of {len(words)} values, not {len(variables)}")
        for variable, word in zip(variables, words):
            try:
                value = float(word)
            except ValueError:
                raise Missing(f"{os.path.relpath(path, ROOT)} has {word!r} for {variable}") from None
            if not math.isfinite(value):
                raise Missing(f"{os.path.relpath(path, ROOT)} has {value} for {variable}")
            data[variable].append(value)
    return data


def read_simulation(folder, plan_, netlist):
    """Conditions and data of one CACE simulation folder, which must have run on the netlist without an error."""
    conditions = read_conditions(os.path.join(folder, "conditions.yaml"))
    if os.path.abspath(str(conditions.get("DUT_path", ""))) != os.path.abspath(netlist):
        raise Missing(f"{os.path.relpath(folder, ROOT)} ran on {conditions.get('DUT_path')}, not on {netlist}")
    outputs = []
    for stream in ("stdout", "stderr"):
        try:
            with open(os.path.join(folder, f"ngspice_{stream}.out"), errors="replace") as handle:
                outputs.append(handle.read())
        except FileNotFoundError:
            outputs.append("")
    try:
        spice.check_output(outputs[0], (), outputs[1])
    except spice.SpiceError as error:
        raise Missing(f"{os.path.relpath(folder, ROOT)}: {error}") from None

    # CACE does not look at the exit status of xschem, which netlists the testbench
    try:
        with open(os.path.join(folder, "xschem_stderr.out"), errors="replace") as handle:
            errors = [line.strip() for line in handle if line.startswith("Error")]
    except FileNotFoundError:
        errors = []
    if errors:
        raise Missing(f"xschem netlisted {os.path.relpath(folder, ROOT)} with {errors[0]!r}")
    stem = os.path.splitext(plan_["template"])[0]
    data = read_data(os.path.join(folder, f"{stem}_{conditions.get('N')}.data"), plan_["variables"])
    return {"folder": folder, "conditions": conditions, "data": data}


def read_parameter(run, plan_, netlist):
    """Every simulation of one ngspice parameter of a CACE run; raises Missing with the reason."""
    folder = os.path.join(run, "parameters", plan_["name"])
    if not os.path.isdir(folder):
        raise Missing(f"CACE did not run the parameter {plan_['name']}")
    sets = condition_sets(plan_)
    outer = sorted(glob.glob(os.path.join(folder, "run_*")), key=lambda path: int(path.rsplit("_", 1)[1]))
    if len(outer) != len(sets):
        raise Missing(f"CACE ran {len(outer)} of the {len(sets)} condition sets of {plan_['name']}")
    simulations = []
    for path in outer:
        if plan_.get("collate"):
            inner = sorted(glob.glob(os.path.join(path, "run_*")))
            count = len(plan_["conditions"][plan_["collate"]])
            if len(inner) != count:
                raise Missing(f"CACE ran {len(inner)} of the {count} values of {plan_['collate']} in {plan_['name']}")
            simulations += [read_simulation(folder, plan_, netlist) for folder in inner]
        else:
            simulations.append(read_simulation(path, plan_, netlist))
    return simulations


def read_area(run):
    """Area in um2 from the box that CACE's magic_area had Magic print."""
    path = os.path.join(run, "parameters", "area", "magic_stdout.out")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise Missing("CACE's magic_area wrote no output") from None
    found = re.findall(r"^microns:\s+([0-9.]+)\s*x\s*([0-9.]+).*\s([0-9.]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"CACE's magic_area printed {len(found)} boxes, not one")
    return float(found[0][2])


def read_cace(run, sheet, netlist):
    """{parameter: simulations, or Missing} of a CACE run."""
    results = {}
    for name in sheet["parameters"]:
        plan_ = plan(sheet, name)
        try:
            if plan_["tool"] == "ngspice":
                results[name] = read_parameter(run, plan_, netlist)
            elif plan_["tool"] == "magic_area":
                results[name] = read_area(run)
            else:
                raise Missing(f"the datasheet does not read CACE's {plan_['tool']}")
        except Missing as missing:
            results[name] = missing
    return results


# Rows

def cace_figure(row, simulations, plan_, result, scale):
    """CACE's figure of a row: the worst over its runs, or the row's statistic over its samples."""
    if isinstance(simulations, float):
        return Figure(simulations * scale, "the bounding box of vga_stage (Magic)")
    if "samples" in row:
        values = [value * scale for simulation in simulations for value in simulation["data"][result]]
        if len(values) != row["samples"]:
            raise Missing(f"CACE ran {len(values)} samples, and the row takes {row['samples']}")
        if row.get("statistic") == "3sigma":
            where = f"{where_text(simulations[0]['conditions'], plan_)}, 3sigma of {len(values)} samples"
            return three_sigma(values, row, where)
        if "statistic" in row:
            raise Missing(f"the datasheet has no reading of the statistic {row['statistic']}")
        return worst([Figure(value * scale, sample_text(simulation["conditions"], plan_, len(values)))
                      for simulation in simulations for value in simulation["data"][result]], row)
    figures = [Figure(value * scale, where_text(simulation["conditions"], plan_))
               for simulation in simulations for value in simulation["data"][result]]
    return worst(figures, row)


def sample_text(conditions, plan_, count):
    """One mismatch sample, named by its seed as signoff names it (tt sample 37)."""
    seed = conditions.get("seed")
    if seed is None:
        return f"{where_text(conditions, plan_)}, one of {count} samples"
    return f"{where_text(conditions, plan_)} sample {int(float(seed))}"


def bench_path(parameter):
    return os.path.join(BENCHES, f"{parameter.removesuffix('_temperature')}.sp")


def corner_names():
    return [corner.name for corner in spice.read_corners(LIMITS)]


def own_plan(bench, rows, names):
    """The runs of a signoff bench that the CACE datasheet lacks: once at each corner of its rows."""
    wanted = [name for name in names if any(name in row.get("corners", names) for row in rows)]
    return {"name": bench, "tool": "ngspice", "conditions": {"corner": wanted}, "collate": None, "variables": []}


def assign(lines, sheet, results, whole_run_problem=None, corners=None):
    """Mark each row as run by CACE (with its figure), left to plain ngspice, or not run, with the reason."""
    for line in lines:
        parameter, result, scale = row_parameter(line.row)
        line.parameter = parameter or ""
        if parameter is None or parameter not in sheet["parameters"]:
            line.reason = f"the CACE datasheet has no bench for {line.row['figure']}"
            plain = parameter is not None and os.path.isfile(bench_path(parameter)) and \
                not {"at", "samples"} & set(line.row)
            line.source = "fallback" if plain else "none"
            if plain:
                line.runs = run_text(own_plan(parameter, [line.row], corners or corner_names()))
            continue
        plan_ = plan(sheet, parameter)
        line.runs = run_text(plan_)
        if "samples" in line.row and not plan_.get("collate"):
            line.source = "none"
            line.reason = f"the CACE parameter {parameter} runs no mismatch samples"
            continue
        if plan_["tool"] == "ngspice" and result not in plan_["variables"]:
            line.source = "fallback" if result in POSTED else "none"
            line.reason = f"the CACE parameter {parameter} does not measure {result}"
            continue
        outcome = Missing(whole_run_problem) if whole_run_problem else results.get(parameter)
        if outcome is None:
            outcome = Missing(f"CACE gave no result for {parameter}")
        try:
            if isinstance(outcome, Missing):
                raise outcome
            line.figure = cace_figure(line.row, outcome, plan_, result, scale)
            line.source = "cace"
        except (Missing, DatasheetError) as problem:
            line.source = "fallback"
            line.reason = str(problem)
    return lines


def fallback_jobs(plan_, wanted, corners, netlist, work, osdi=()):
    """The plain ngspice runs of a parameter's signoff bench under the conditions of its plan, as
    (conditions, Job). Each run includes its own copy of the netlist as cells.spice, which is where
    a post step looks for the cells."""
    parameter = plan_["name"]
    bench = parameter.removesuffix("_temperature")
    try:
        text = offset_score.bench_deck(bench_path(parameter))
    except offset_score.ScoreError as error:
        raise DatasheetError(str(error)) from None
    try:
        with open(netlist) as handle:
            cells = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"no netlist {netlist}") from None

    # Clear the last run, so that a post step reads no raw file that this run did not write
    folder = os.path.join(work, "fallback", parameter)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    deck = os.path.join(folder, f"{bench}.sp")
    with open(deck, "w") as handle:
        handle.write(text)

    # one run per condition set and seed, named as signoff names its runs (tt_temp_85, tt_sample_37)
    seeds = plan_["conditions"][plan_["collate"]] if plan_.get("collate") == "seed" else [None]
    varied = len(plan_["conditions"].get("temperature", [])) > 1
    printed = tuple(name for name in wanted if name not in POSTED)
    jobs = []
    for conditions, seed in itertools.product(condition_sets(plan_), seeds):
        corner = corners[str(conditions.get("corner", "tt"))]
        temperature = conditions.get("temperature")
        name = corner.name
        if varied:
            name += f"_temp_{float(temperature):g}"
        if seed is not None:
            name += f"_sample_{int(seed)}"
        os.makedirs(os.path.join(folder, name))
        copy = os.path.join(folder, name, "cells.spice")
        with open(copy, "w") as handle:
            handle.write(cells)
        if seed is not None:
            conditions = dict(conditions, seed=seed)
        jobs.append((conditions, spice.Job(f"{parameter}/{name}", deck, corner, printed,
                                           seed=None if seed is None else int(seed),
                                           temp=None if temperature is None else float(temperature),
                                           includes=(copy,), osdi=tuple(osdi))))
    return jobs


def run_post(folder, command):
    """Run a bench's post step on one plain run as signoff runs it: from the project's root,
    with SIGNOFF_DIR naming the run. Returns (exit status, output)."""
    # The post step reads the run's deck as run.sp, so the deck that ran is copied to that name.
    try:
        shutil.copyfile(os.path.join(folder, "deck.sp"), os.path.join(folder, "run.sp"))
    except OSError as error:
        raise DatasheetError(f"the run in {folder} cannot be given to its post step: {error.strerror}") from None
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout)
    return result.returncode, result.stdout


def read_post(status, text, result, where):
    """The figure that a post step printed once as 'name = number'; anything else fails."""
    if status != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise DatasheetError(f"the post step of {where} exited with status {status}: {last[0]}")
    found = re.findall(rf"^[ \t]*{re.escape(result)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"the post step of {where} printed {len(found)} lines of {result}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"the post step of {where} printed {result} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"the post step of {where} printed {result} = {value}")
    return value


def only_text(line, ran, names):
    """' only (signoff: 5 corners)' where signoff judged the row at corners that the plain runs left out."""
    judged = {figure.where.replace(",", " ").split()[0] for figure in line.signoff_figures if figure.where.strip()}
    judged &= set(names)
    if judged - set(ran):
        return f" only (signoff: {len(judged)} corners)"
    return ""


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_fallbacks(lines, sheet, netlist, gds, work=WORK, jobs=2, runner=spice.run_all, post=run_post):
    """Give each fallback row its figure from plain ngspice, one set of runs for each bench and its
    conditions, or from klayout.db for the area. A figure that only a bench's post step prints is
    read from that step on each run."""
    corners = {corner.name: corner for corner in spice.read_corners(LIMITS)}
    posts, osdi = bench_settings()
    groups = {}
    for line in lines:
        if line.source != "fallback":
            continue
        if line.row["figure"] in SPECIAL:
            line.figure = Figure(layout_area(gds), "the bounding box of vga_stage (klayout.db)")
            continue
        groups.setdefault(line.parameter, []).append(line)

    # Plan the runs of each bench
    planned = []
    for parameter, members in groups.items():
        wanted = sorted({row_parameter(line.row)[1] for line in members})
        if parameter in sheet["parameters"]:
            plan_ = plan(sheet, parameter)
        else:
            plan_ = own_plan(parameter, [line.row for line in members], list(corners))
        bench = parameter.removesuffix("_temperature")
        command = posts.get(bench)
        if POSTED & set(wanted) and not command:
            raise DatasheetError(f"the sign-off configuration gives the bench {bench} no post step")
        pairs = fallback_jobs(plan_, wanted, corners, netlist, work, osdi)
        planned.append((parameter, members, plan_, wanted, pairs, command))
        print(f"datasheet: plain ngspice runs {bench}.sp at {run_text(plan_)} for "
              f"{', '.join(line.row['name'] for line in members)}, {len(pairs)} run{'s' if len(pairs) > 1 else ''}",
              flush=True)
    if not planned:
        return lines

    # Run every bench on one pool. The benches of fewest runs go first, because those are the
    # long transient ones, which would otherwise hold the pool on their own at the end.
    started, before = time.monotonic(), child_seconds()
    ordered = sorted(planned, key=lambda group: len(group[4]))
    outcomes = runner([job for group in ordered for _, job in group[4]], os.path.join(work, "fallback"), jobs)

    # post steps of the runs whose rows need them
    steps = [(job.name, name, command) for _, _, _, wanted, pairs, command in ordered for _, job in pairs
             for name in sorted(POSTED & set(wanted))]
    if steps:
        print(f"datasheet: the post steps read {len(steps)} runs", flush=True)
    posted = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(name, result): pool.submit(post, os.path.join(work, "fallback", name), command)
                   for name, result, command in steps}
        for (name, result), future in futures.items():
            status, text = future.result()
            posted[name, result] = read_post(status, text, result, name)
    print(f"datasheet: plain ngspice and the post steps took {(child_seconds() - before) / 60:.1f} minutes of one "
          f"core, {(time.monotonic() - started) / 60:.1f} minutes in all", flush=True)

    # figures of each row
    for parameter, members, plan_, wanted, pairs, command in planned:
        simulations = []
        for conditions, job in pairs:
            data = {name: [posted[job.name, name]] if name in POSTED else [outcomes[job.name][name]]
                    for name in wanted}
            simulations.append({"conditions": conditions, "data": data})
        ran = [str(conditions.get("corner", "tt")) for conditions, _ in pairs]
        for line in members:
            line.runs = run_text(plan_) + only_text(line, ran, corners)
            try:
                line.figure = cace_figure(line.row, simulations, plan_, row_parameter(line.row)[1], 1.0)
            except Missing as problem:
                raise DatasheetError(f"{line.row['name']}: {problem}") from None
    return lines


def layout_area(gds):
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(gds)
    cell = layout.cell(CELL)
    if cell is None:
        raise DatasheetError(f"{gds} holds no cell {CELL}")
    return cell.dbbox().area()


# Plots

def read_columns(path, count=2):
    """Columns of a wrdata file or a data file of numbers."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != count:
                    raise DatasheetError(f"{path} has a line of {len(words)} values, not {count}")
                rows.append([float(word) for word in words])
    except FileNotFoundError:
        raise DatasheetError(f"no {path}") from None
    except ValueError:
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if not rows:
        raise DatasheetError(f"{path} is empty")
    return [list(column) for column in zip(*rows)]


def curves(results, corners, netlist, work, jobs, runner=spice.run_all):
    """Bode data at both ends of vctl and the gain-control curve at each corner, from CACE or plain ngspice."""
    sources = {}
    bode, law = {}, {}
    ac, points = results.get("ac"), results.get("law")
    if isinstance(ac, list):
        for simulation in ac:
            corner = simulation["conditions"]["corner"]
            bode[corner] = [read_columns(os.path.join(simulation["folder"], f"bode_{end}.txt")) for end in ("max", "min")]
        sources["bode"] = "cace"
    if isinstance(points, list):
        for simulation in points:
            law[simulation["conditions"]["corner"]] = [simulation["data"]["vctl"], simulation["data"]["gain_db"]]
        sources["law"] = "cace"
    missing = [name for name in ("bode", "law") if name not in sources]
    if missing:
        print(f"datasheet: plain ngspice draws the {' and '.join(missing)} data", flush=True)
        folder = os.path.join(work, "fallback", "plots")
        os.makedirs(folder, exist_ok=True)
        pairs = []
        for name in missing:
            deck = os.path.join(folder, f"{name}.sp")
            try:
                text = offset_score.bench_deck(os.path.join(PLAIN, f"{name}.sp"))
            except offset_score.ScoreError as error:
                raise DatasheetError(str(error)) from None
            with open(deck, "w") as handle:
                handle.write(text)
            for corner in corners.values():
                pairs.append((name, corner.name, spice.Job(f"{name}_{corner.name}", deck, corner, (),
                                                           includes=(netlist,))))
        runner([job for _, _, job in pairs], folder, jobs)
        for name, corner, job in pairs:
            run = os.path.join(folder, job.name)
            if name == "bode":
                bode[corner] = [read_columns(os.path.join(run, f"bode_{end}.txt")) for end in ("max", "min")]
            else:
                law[corner] = read_columns(os.path.join(run, "law.data"))
            sources[name] = "plain"
    return bode, law, sources


def gain_limits(rows):
    """(value, row name) of the gain rows at 70 MHz over the corners, to mark on the curve."""
    marks = []
    for row in rows:
        if row["figure"] in ("ac.gain_max_db", "ac.gain_min_db") and not row.get("at") and not row.get("samples"):
            marks.append((row.get("min", row.get("max")), row["name"]))
    return marks


def draw(bode, law, vctl, marks=(), bode_path=BODE_PLOT, law_path=LAW_PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Bode magnitude at both ends of vctl
    figure, axes = pyplot.subplots(figsize=(7, 4.2), dpi=110)
    for corner, (high, low) in bode.items():
        width, alpha = (1.8, 1.0) if corner == "tt" else (0.8, 0.6)
        line, = axes.semilogx(high[0], high[1], linewidth=width, alpha=alpha, label=f"{corner}")
        axes.semilogx(low[0], low[1], linewidth=width, alpha=alpha, linestyle="--", color=line.get_color())
    axes.axvline(70e6, color="grey", linewidth=0.6)
    axes.set_xlim(1e3, 3e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"vctl = {vctl[0]:g} V (solid) and {vctl[1]:g} V (dashed)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(bode_path)
    pyplot.close(figure)

    # gain at 70 MHz over vctl
    figure, axes = pyplot.subplots(figsize=(7, 4.2), dpi=110)
    for corner, (control, gain) in law.items():
        axes.plot(control, gain, marker=".", linewidth=1.8 if corner == "tt" else 0.8, label=corner)
    for value, name in marks:
        axes.axhline(value, color="black", linestyle=":", linewidth=0.8)
        axes.annotate(name, (axes.get_xlim()[1], value), ha="right", va="bottom", fontsize=8)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("differential gain at 70 MHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(law_path)
    pyplot.close(figure)


# Document

def number(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.6g}"


def source_text(line):
    if line.source == "cace":
        return f"CACE, {line.parameter} {line.runs}" if line.runs.startswith("by ") else \
            f"CACE, {line.parameter} at {line.runs}"
    if line.source == "fallback":
        if line.row["figure"] in SPECIAL:
            return f"klayout.db, because {line.reason}"
        bench, _, result = line.row["figure"].partition(".")
        step = " and its post step" if result in POSTED else ""
        return f"plain ngspice, {bench}.sp at {line.runs}{step}, because {line.reason}"
    return f"not run, because {line.reason}"


def document(lines, signoff, cace_run, extractor, sources, netlist_match, vctl, plots, project_rows=()):
    """The datasheet in Markdown."""
    run_name = f"signoff run of {signoff['date']} ({signoff['verdict']})"
    cace_name = f"The CACE figures come from the CACE run {cace_run}." if cace_run else "No CACE run gave figures."
    out = ["# VGA stage datasheet", "",
           "This file is written by blocks/vga_stage/datasheet.py (`make datasheet`). "
           "Edit the script or the CACE datasheet beside it, not this file.", "",
           "The VGA stage is one stage of the 70 MHz IF VGA: an npn13G2 emitter-coupled pair with rppd loads, whose "
           "gain is steered by a current ratio from `vctl`, with a continuous-time offset cancellation loop. Every "
           "simulated figure below comes from the extracted netlist of the stage layout.", "",
           "## Sources", "",
           f"The build chose {extractor[0]} as the extractor ({extractor[1]}).", "",
           f"The signoff figures come from the {run_name}. {netlist_match}", "",
           f"{cace_name} CACE 2 netlists the xschem testbenches of the stage "
           f"(blocks/vga_stage/cace/templates) and runs them in ngspice on its `{SOURCE}` netlist source, which is "
           "given the same extracted netlist with its ports narrowed to the schematic's. Where CACE cannot run a row, "
           "the row's signoff bench is run in plain ngspice, and the last column names the runs and the reason. "
           "Those runs take the conditions of the CACE parameter of the same bench, or the row's own corners where "
           "the CACE datasheet has no such parameter, and they load the compiled models that the sign-off "
           "configuration names. A figure that only the bench's post step prints (vce_max_v) is read by running "
           "that step on each plain run, as signoff runs it. Where signoff judged a row at more corners than were "
           "run here, the last column says so.", "",
           "## Specification", "",
           "Each figure is the worst over its runs, nearest its limit, or the row's statistic over the mismatch "
           "samples. The Figure column holds the figure of CACE or of plain ngspice, as the last column says. The "
           "Status column is signoff's own verdict on the row.", "",
           f"| Row | Limit | Unit | Signoff ({signoff['date']}) | Where | Status | Figure | Where | Made by |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = line.row
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        signoff_value = number(line.signoff.value) if line.signoff else ""
        signoff_where = line.signoff.where if line.signoff else "no figure"
        value = number(line.figure.value) if line.figure else ""
        where = line.figure.where if line.figure else ""
        out.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {signoff_value} | {signoff_where} | "
                   f"{line.status} | {value} | {where} | {source_text(line)} |")
    out += ["", "The bandwidth, passband_peaking and hp_corner rows are measured at the most-gain end (`vctl` = "
            "1.2 V), with both band edges taken 3 dB below the gain at 70 MHz. At the least-gain end the passband "
            "peaking exceeds 1 dB at res_high."]
    if project_rows:
        out += ["", f"The table holds the rows of the specification. The project's own rows of the sign-off "
                f"configuration ({', '.join(project_rows)}) stand in signoff's table alone."]
    out += ["", "## Frequency response", "",
            f"The Bode magnitude at both ends of the control range (`vctl` = {vctl[0]:g} V solid, {vctl[1]:g} V "
            f"dashed) at every corner, from the {plot_source(sources['bode'], cace_run, 'ac')}.", "",
            f"![Bode magnitude]({os.path.basename(plots[0])})", "",
            "## Gain control", "",
            f"The differential gain at 70 MHz over `vctl` at every corner, from the "
            f"{plot_source(sources['law'], cace_run, 'law')}. The dotted lines are the limits of the max_gain and "
            "min_gain rows.", "",
            f"![Gain-control curve]({os.path.basename(plots[1])})", ""]
    return "\n".join(out)


def plot_source(source, cace_run, parameter):
    if source == "cace":
        return f"CACE run {cace_run}, parameter {parameter}"
    return "plain ngspice decks of blocks/vga_stage/cace/plain, because CACE gave no data"


def read_extractor(path=EXTRACTOR):
    """The extractor that the build chose, and its reason as a sentence."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"no {path}: build the stage with make stage") from None
    if not lines:
        raise DatasheetError(f"{path} is empty")
    return lines[0], " ".join(lines[1:]).rstrip(".")


def netlist_note(inputs, extracted):
    """Whether signoff's report lists the same extracted netlist as CACE ran."""
    key = os.path.relpath(os.path.abspath(extracted), ROOT)
    digest = inputs.get(key)
    if digest is None:
        return f"Its report lists no input {key}, so it cannot be said that it judged the netlist that CACE ran."
    with open(extracted, "rb") as handle:
        same = hashlib.sha256(handle.read()).hexdigest() == digest
    if same:
        return f"It judged the same extracted netlist ({key}) that CACE ran."
    return f"It judged another version of {key} than CACE ran, so the two columns describe different netlists."


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the VGA stage datasheet from CACE and signoff.")
    parser.add_argument("extracted", help="extracted netlist of the stage that the build chose")
    parser.add_argument("--cace", default=os.path.join(ROOT, ".venv-cace", "bin", "cace"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default=SIGNOFF)
    arguments = parser.parse_args(argv)

    try:
        # signoff's last run of the stage
        spec = os.path.join(arguments.signoff, "spec")
        values_path = os.path.join(spec, "values.csv")
        values = read_values(values_path)
        statuses = read_statuses(os.path.join(spec, "table.md"))
        report = read_report(os.path.join(arguments.signoff, "report.json"), values_path)
        rows = read_rows()
        lines = signoff_lines(rows, values, statuses)
        extractor = read_extractor()
        print(f"datasheet: signoff run of {report['date']}, verdict {report['verdict']}, "
              f"{sum(line.signoff is not None for line in lines)} of {len(lines)} rows with figures", flush=True)

        # CACE on the extracted netlist
        sheet = read_datasheet()
        os.makedirs(WORK, exist_ok=True)
        netlist, digest = write_inputs(arguments.extracted, sheet=sheet)
        run, problem = run_cace(arguments.cace, arguments.jobs, os.path.join(WORK, "cace.log"))
        results = read_cace(run, sheet, netlist) if run else {}
        with open(netlist) as handle:
            if hashlib.sha256(handle.read().encode()).hexdigest() != digest:
                problem = f"CACE replaced {os.path.relpath(netlist, ROOT)} with an extraction of its own"
        assign(lines, sheet, results, problem)
        for line in lines:
            if line.source != "cace":
                print(f"datasheet: {line.row['name']}: {source_text(line)}", flush=True)

        # plain ngspice where CACE did not run a row
        run_fallbacks(lines, sheet, netlist, GDS, jobs=arguments.jobs)
        blank = [line.row["name"] for line in lines if line.source == "fallback" and line.figure is None]
        if blank:
            raise DatasheetError(f"plain ngspice gave no figure of {', '.join(blank)}")
        corners = {corner.name: corner for corner in spice.read_corners(LIMITS)}
        bode, law, sources = curves({} if problem else results, corners, netlist, WORK, arguments.jobs)
        vctl = (float(sheet["default_conditions"]["vctl_max"]["typical"]),
                float(sheet["default_conditions"]["vctl_min"]["typical"]))
        draw(bode, law, vctl, gain_limits(rows))
        text = document(lines, report, os.path.basename(run) if run and not problem else "", extractor, sources,
                        netlist_note(report["inputs"], arguments.extracted), vctl, (BODE_PLOT, LAW_PLOT),
                        project_rows())
    except (DatasheetError, spice.SpiceError) as error:
        print(f"datasheet: {error}")
        return 1
    with open(DOC, "w") as handle:
        handle.write(text)
    counts = {source: sum(line.source == source for line in lines) for source in ("cace", "fallback", "none")}
    print(f"datasheet: wrote {os.path.relpath(DOC, ROOT)}: {counts['cace']} rows from CACE, {counts['fallback']} from "
          f"plain ngspice, {counts['none']} not run", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
