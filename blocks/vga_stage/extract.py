"""Stage extractor choice"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

KPEX_VENV = os.path.join(ROOT, ".venv-kpex", "bin", "kpex")

# Keep MIM capacitors as devices (--blackbox true). Without it klayout-pex
# replaces them with their plate capacitance, which LVS against the schematic
# refuses.
KPEX_OPTIONS = ["--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--blackbox", "true", "--threads", "1"]

RECORD = "extractor"
VALUE = "extracted"


class ExtractError(RuntimeError):
    pass


def find_kpex(given):
    """The kpex command to run, or None where klayout-pex is not installed."""
    if given:
        return given if os.path.isfile(given) and os.access(given, os.X_OK) else None
    if os.path.isfile(KPEX_VENV) and os.access(KPEX_VENV, os.X_OK):
        return KPEX_VENV
    return shutil.which("kpex")


def holds_subckt(path, cell):
    """Whether a netlist defines the cell and closes that definition."""
    if not os.path.isfile(path):
        return False
    opened = False
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                opened = True
            elif keyword == ".ends" and opened:
                return True
    return False


def version_of(path):
    """The klayout-pex version that the netlist's header names, if any."""
    with open(path, errors="replace") as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            match = re.search(r"KLayout-PEX\s+(\S+)", line, re.IGNORECASE)
            if match:
                return match.group(1)
    return None


def last_error_line(output):
    """The last line that names an error, else the last line, of a klayout-pex run."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    for line in reversed(lines):
        if re.search(r"error|exception|traceback", line, re.IGNORECASE):
            return line
    return lines[-1] if lines else "it printed nothing"


def run_kpex(kpex, gds, cell, work, netlist, log):
    """Run klayout-pex into its own folder; return its exit status and its output."""
    command = [kpex, "extract", *KPEX_OPTIONS, "--gds", gds, "--cell", cell,
               "--out-dir", os.path.join(work, "run"), "--out-netlist", netlist]

    # Widen the console so that no log line is wrapped before it is read back.
    environment = dict(os.environ, COLUMNS="400")
    print(f"extract: {' '.join(command)}", file=sys.stderr)
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        return None, f"klayout-pex could not be started ({error})"
    output = "\n".join(line.rstrip() for line in done.stdout.decode(errors="replace").splitlines()) + "\n"
    with open(log, "w") as handle:
        handle.write(output)
    return done.returncode, output


def record(out, extractor, reason, value=None):
    """Write the choice and its reason, and the -D value unless the build stops."""
    with open(os.path.join(out, RECORD), "w") as handle:
        handle.write(f"{extractor}\n{reason}\n")
    if value is not None:
        with open(os.path.join(out, VALUE), "w") as handle:
            handle.write(f"{value}\n")
    print(f"extract: {extractor}, {reason}", file=sys.stderr)


def choose(gds, cell, out, kpex_given=None):
    """Run klayout-pex and record the extractor; return the -D value (a path or '')."""
    # Remove the last choice first, so that nothing of an older run is read,
    # even where this one fails.
    chosen = os.path.join(out, f"{cell}.spice")
    work = os.path.join(out, "kpex")
    for name in (chosen, os.path.join(out, RECORD), os.path.join(out, VALUE), os.path.join(out, "kpex.log")):
        if os.path.exists(name):
            os.remove(name)
    shutil.rmtree(work, ignore_errors=True)

    if not os.path.isfile(gds):
        raise ExtractError(f"no GDS at {gds}")
    os.makedirs(work)

    # Fall back to Magic where klayout-pex is missing or fails
    kpex = find_kpex(kpex_given)
    if kpex is None:
        where = kpex_given or f"{os.path.relpath(KPEX_VENV)} or kpex on PATH"
        record(out, "magic", f"klayout-pex is not installed (no {where})", "")
        return ""
    started = time.monotonic()
    status, output = run_kpex(kpex, gds, cell, work, chosen, os.path.join(out, "kpex.log"))
    seconds = time.monotonic() - started
    if status is None:
        reason = output
    elif status < 0:
        reason = f"klayout-pex was ended by signal {-status}: {last_error_line(output)}"
    elif status:
        reason = f"klayout-pex exited with status {status}: {last_error_line(output)}"
    else:
        reason = ""
    if reason:
        if os.path.exists(chosen):
            os.remove(chosen)
        record(out, "magic", reason, "")
        return ""

    # A clean exit without the cell stops the build. The choice is made on
    # klayout-pex's exit status alone, so a broken netlist is never traded for Magic.
    if not holds_subckt(chosen, cell):
        reason = f"klayout-pex exited with status 0 but wrote no netlist with a .subckt {cell}"
        record(out, "none", reason)
        raise ExtractError(reason)
    version = version_of(chosen) or "(no version in its netlist)"
    options = " ".join(option for option in KPEX_OPTIONS[2:] if option not in ("--threads", "1"))
    record(out, "klayout-pex", f"klayout-pex {version} {options} exited with status 0 and wrote {chosen}", chosen)
    print(f"extract: klayout-pex took {seconds:.0f} s", file=sys.stderr)
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Extract a cell with klayout-pex, or leave it to signoff's Magic extraction; record the "
                    "choice and print the value of the extracted -D entry.")
    parser.add_argument("--gds", default=os.path.relpath(os.path.join(ROOT, "build", "gds", "vga_stage.gds")))
    parser.add_argument("--cell", default="vga_stage")
    parser.add_argument("--out", default=os.path.relpath(os.path.join(ROOT, "build", "pex")))
    parser.add_argument("--kpex", help="the kpex command (default: .venv-kpex, else kpex on PATH)")
    arguments = parser.parse_args(argv)
    try:
        value = choose(arguments.gds, arguments.cell, arguments.out, arguments.kpex)
    except ExtractError as error:
        print(f"extract: FAIL {error}", file=sys.stderr)
        return 1
    print(value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
