"""ngspice runs on the kit's models"""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib

from .kit import KitError, kit_root

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

# Printed lines that void a run even when ngspice exits with 0
FAILURES = re.compile(
    r"(?im)^\s*(error\b.*|.*\berror:.*|.*could not find.*|.*simulation\(s\) aborted.*"
    r"|\s*meas\b.*\bfailed!?|.*is not available or has zero length.*|.*no such vector.*"
    r"|.*doAnalyses:.*|.*timestep too small.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def read_corners(path):
    """The corners of a limits file, in its order."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path} cannot be read: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path} names no [[corner]]")
    corners = []
    for entry in entries:
        name = entry.get("name")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise SpiceError(f"{path}: corner {name or '?'} has no {key}")
        if entry["process"] not in PROCESSES:
            raise SpiceError(f"{path}: corner {name} has process {entry['process']!r}")
        for key in ("res", "cap", "hbt"):
            if entry.get(key, "typ") not in PASSIVE_CORNERS:
                raise SpiceError(f"{path}: corner {name} has {key} = {entry[key]!r}")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{path}: corner {name} has {key} = {value!r}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    return corners


def kit_models():
    try:
        folder = os.path.join(kit_root(), "libs.tech", "ngspice")
    except KitError as error:
        raise SpiceError(f"the kit's models cannot be found: {error}") from None
    if not os.path.isdir(os.path.join(folder, "models")):
        raise SpiceError(f"no ngspice models under {folder}")
    return folder


def model_lines(corner, mismatch=False):
    """The .lib lines of one corner, with the mismatch sections where asked."""
    models = os.path.join(kit_models(), "models")
    end = "_mismatch" if mismatch else ""
    sections = (
        ("cornerMOSlv.lib", f"mos_{corner.process}{end}"),
        ("cornerMOShv.lib", f"mos_{corner.process}{end}"),
        ("cornerRES.lib", f"res_{corner.res}{end}"),
        ("cornerCAP.lib", f"cap_{corner.cap}{end}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}{end}"),
    )
    return [f".lib {models}/{name} {section}" for name, section in sections]


def header(corner, seed=None, temp=None, params=None, includes=()):
    """Models, seed, temperature and parameters for a deck. A seed draws one mismatch sample."""
    lines = model_lines(corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner.temp if temp is None else temp}")

    # The last .param of a name wins, so the parameters follow the defaults of the included decks.
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines.append(f".param vdd={corner.vdd}")
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, extra=()):
    """The run's .spiceinit: one thread, and the kit's compiled models followed by any others."""
    osdi = os.path.join(kit_models(), "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    for path in extra:
        if not os.path.isfile(path):
            raise SpiceError(f"no compiled model {path}")
        lines.append(f"osdi {os.path.abspath(path)}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def parse_figures(text):
    """Every 'name = number' line that ngspice printed, the last one of each name winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"figure {match.group(1)} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def check_output(text, wanted, errors=""):
    """Fail on a printed error, on stdout or in errors (stderr), and on any wanted figure that is missing.
    Figures are read from text alone: ngspice writes its notes to stderr, and where both streams
    share a file a note can land inside a figure's line."""
    for stream in (text, errors):
        found = FAILURES.search(stream)
        if found:
            raise SpiceError(f"ngspice reported: {found.group(1).strip()}")
    figures = parse_figures(text)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return figures


@dataclasses.dataclass
class Job:
    """One ngspice run in a folder of its own."""
    name: str
    deck: str
    corner: Corner
    wanted: tuple
    seed: int = None
    temp: float = None
    params: dict = dataclasses.field(default_factory=dict)
    includes: tuple = ()
    osdi: tuple = ()


def run(job, folder):
    """Run one job in its folder and return its figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, job.osdi)
    with open(job.deck) as handle:
        title, _, body = handle.read().partition("\n")
    text = title + "\n" + header(job.corner, job.seed, job.temp, job.params, job.includes) + body
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=os.path.abspath(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout)
    with open(os.path.join(folder, "run.err"), "w") as handle:
        handle.write(result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{job.name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    try:
        return check_output(result.stdout, job.wanted, result.stderr)
    except SpiceError as error:
        raise SpiceError(f"{job.name}: {error}, see {folder}/run.log") from None


def run_all(jobs, root, workers=2, progress=print):
    """Run jobs on a pool of workers, each job in root/<job name>; returns {name: figures}."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a name, so they would share a folder")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(run, job, os.path.join(root, job.name)): job for job in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            results[job.name] = future.result()
            if progress and (count % 50 == 0 or count == len(jobs)):
                progress(f"spice: {count} of {len(jobs)} runs done")
    return results
