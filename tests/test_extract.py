import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "blocks", "vga_stage", "extract.py")

GOOD = ("*** NGSPICE file created by KLayout-PEX 0.6.12\n"
        ".SUBCKT vga_stage vdd vss\nCext_1 vdd vss 1f\n.ENDS vga_stage\n")


def printf(text):
    return text.replace("\n", "\\n")


# Stand-ins for kpex: each finds its --out-netlist and behaves as named
STAND_INS = {
    "fails": 'echo "INFO running"\necho "ERROR: stand-in failure" >&2\nexit 1\n',
    "quiet_failure": 'echo "INFO running"\necho "stopped at the 2.5D engine"\nexit 2\n',
    "good_then_fails": f'printf "{printf(GOOD)}" > "$netlist"\n'
                       'echo "Traceback (most recent call last):"\necho "ValueError: lost capacitance"\nexit 1\n',
    "killed": 'kill -9 $$\n',
    "no_subckt": 'printf ".subckt other a b\\n.ends other\\n" > "$netlist"\nexit 0\n',
    "cut_off": 'printf ".subckt vga_stage a b\\nC1 a b 1f\\n" > "$netlist"\nexit 0\n',
    "no_netlist": 'exit 0\n',
    "good": f'printf "{printf(GOOD)}" > "$netlist"\nexit 0\n',
}


def stand_in(folder, behaviour):
    path = folder / f"kpex_{behaviour}"
    path.write_text('#!/bin/sh\nnetlist=""\nwhile [ $# -gt 0 ]; do\n'
                    '  [ "$1" = "--out-netlist" ] && netlist="$2"\n  shift\ndone\n'
                    + STAND_INS[behaviour])
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def run(tmp_path, behaviour=None, gds=True, kpex=None):
    """Run the script on a placeholder GDS; return the run and the output folder."""
    gds_path = tmp_path / "vga_stage.gds"
    if gds and not gds_path.exists():
        gds_path.write_bytes(b"placeholder")
    out = tmp_path / "pex"
    kpex = kpex or stand_in(tmp_path, behaviour)
    print(f"extract: stand-in {behaviour or kpex}")
    done = subprocess.run([sys.executable, SCRIPT, "--gds", str(gds_path), "--out", str(out), "--kpex", kpex],
                          capture_output=True, text=True, cwd=str(tmp_path))
    return done, out


def record(out):
    return (out / "extractor").read_text().splitlines()


def value(out):
    return (out / "extracted").read_text()


@pytest.mark.parametrize("behaviour, reason", [
    ("fails", "klayout-pex exited with status 1: ERROR: stand-in failure"),
    ("quiet_failure", "klayout-pex exited with status 2: stopped at the 2.5D engine"),
    ("good_then_fails", "klayout-pex exited with status 1: ValueError: lost capacitance"),
    ("killed", "klayout-pex was ended by signal 9: it printed nothing"),
])
def test_failed_kpex_falls_back_to_magic(tmp_path, behaviour, reason):
    done, out = run(tmp_path, behaviour)
    assert done.returncode == 0, done.stderr
    assert record(out) == ["magic", reason]
    assert value(out) == "\n"
    assert done.stdout == "\n"
    assert not (out / "vga_stage.spice").exists()


def test_missing_kpex_falls_back_to_magic(tmp_path):
    missing = str(tmp_path / "nowhere" / "kpex")
    done, out = run(tmp_path, kpex=missing)
    assert done.returncode == 0, done.stderr
    assert record(out) == ["magic", f"klayout-pex is not installed (no {missing})"]
    assert value(out) == "\n"


@pytest.mark.parametrize("behaviour", ["no_subckt", "cut_off", "no_netlist"])
def test_clean_exit_without_the_cell_stops_the_build(tmp_path, behaviour):
    done, out = run(tmp_path, behaviour)
    assert done.returncode == 1
    assert "FAIL klayout-pex exited with status 0 but wrote no netlist with a .subckt vga_stage" in done.stderr
    assert record(out)[0] == "none"
    assert not (out / "extracted").exists()
    assert done.stdout == ""


def test_clean_kpex_run_is_chosen(tmp_path):
    done, out = run(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    chosen = out / "vga_stage.spice"
    assert record(out) == ["klayout-pex", f"klayout-pex 0.6.12 --2.5D --mode CC --blackbox true exited with "
                                          f"status 0 and wrote {chosen}"]
    assert value(out) == f"{chosen}\n"
    assert done.stdout.strip() == str(chosen)
    assert chosen.read_text() == GOOD


def test_failed_run_removes_the_last_choice(tmp_path):
    done, out = run(tmp_path, "good")
    assert record(out)[0] == "klayout-pex"

    # fail the next run; the netlist of the earlier one must not survive
    done, out = run(tmp_path, "fails")
    assert record(out)[0] == "magic"
    assert value(out) == "\n"
    assert not (out / "vga_stage.spice").exists()


def test_missing_gds_fails(tmp_path):
    done, out = run(tmp_path, "good")
    (tmp_path / "vga_stage.gds").unlink()

    # fail without a GDS, and leave nothing of the earlier run
    done, out = run(tmp_path, "good", gds=False)
    assert done.returncode != 0
    assert "no GDS at" in done.stderr
    assert done.stdout == ""
    for name in ("extractor", "extracted", "vga_stage.spice"):
        assert not (out / name).exists()
