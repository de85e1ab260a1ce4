import os
import shutil
import subprocess

import pytest

from blocks.vga_stage import sizing
from lewtile import models
from lewtile.checks import vce
from lewtile.spice import read_corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(ROOT, "build", "netlist", "vga_stage.spice")

CELLS = """* two transistors
.subckt pair c1 c2 b1 b2 e vss
XQ1 c1 b1 e vss npn13G2 Nx=2
XQ2 c2 b2 inner vss npn13G2 Nx=2
R1 inner e 10
.ends
"""
DECK = """* bench
.include cells.spice
Vdd vdd 0 1.5
Xdut out1 out2 b1 b2 e 0 pair
.end
"""


def ascii_raw(columns, plot="DC transfer characteristic", flags="real"):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * bench", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = columns[name][point]
            lines.append(f"{point if index == 0 else ''}\t{value}")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, columns, cells=CELLS, deck=DECK):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "sweep.raw").write_text(ascii_raw(columns))
    return str(tmp_path)


def columns(out1, out2, emitter, inner):
    return {"v(out1)": out1, "v(out2)": out2, "v(e)": emitter, "v(xdut.inner)": inner}


def test_greatest_over_the_analysis(tmp_path, capsys):
    print("vce: two devices over a three-point sweep")
    folder = run_folder(tmp_path, columns([1.2, 1.3, 1.1], [1.0, 1.0, 1.0], [0.2, 0.2, 0.2], [0.3, 0.1, 0.3]))
    assert vce.main([folder]) == 0
    output = capsys.readouterr().out
    assert "vce_max_v = 1.1\n" in output and "xdut.xq1" in output


@pytest.mark.parametrize("first, second, device", [(1.25, 1.35, "xdut.xq2"), (1.35, 1.25, "xdut.xq1")])
def test_unequal_devices_in_both_orders(tmp_path, first, second, device):
    folder = run_folder(tmp_path, columns([first + 0.2], [second + 0.25], [0.2], [0.25]))
    value, name, _ = vce.largest(folder)
    assert value == pytest.approx(max(first, second)) and name == device


def test_just_past_the_limit_is_printed_and_exits_zero(tmp_path, capsys):
    print("vce: 1.4001 V is printed for the row to judge, and the run stands")
    folder = run_folder(tmp_path, columns([1.6001], [1.0], [0.2], [0.2]))
    assert vce.main([folder]) == 0
    assert "vce_max_v = 1.4001" in capsys.readouterr().out


def test_small_signal_plots_are_not_read(tmp_path):
    folder = run_folder(tmp_path, columns([1.2], [1.0], [0.2], [0.2]))
    (tmp_path / "ac.raw").write_text(ascii_raw(columns([9.0], [9.0], [0.0], [0.0]), "AC Analysis", "complex"))
    assert vce.largest(folder)[0] == pytest.approx(1.0)


def test_missing_raw_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, columns([1.2], [1.0], [0.2], [0.2]))
    (tmp_path / "sweep.raw").unlink()
    assert vce.main([folder]) == 1
    assert "no raw file" in capsys.readouterr().out


def test_missing_node_fails(tmp_path):
    data = columns([1.2], [1.0], [0.2], [0.2])
    del data["v(xdut.inner)"]
    with pytest.raises(vce.VceError, match="xdut.inner"):
        vce.largest(run_folder(tmp_path, data))


def test_garbled_raw_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, columns([1.2], [1.0], [0.2], [0.2]))
    text = (tmp_path / "sweep.raw").read_text().replace("1.2", "1.2x")
    (tmp_path / "sweep.raw").write_text(text)
    assert vce.main([folder]) == 1
    assert "garbled" in capsys.readouterr().out


def test_cut_raw_fails(tmp_path):
    folder = run_folder(tmp_path, columns([1.2, 1.3], [1.0, 1.0], [0.2, 0.2], [0.2, 0.2]))
    text = (tmp_path / "sweep.raw").read_text()
    (tmp_path / "sweep.raw").write_text(text[: len(text) - 20])
    with pytest.raises(vce.VceError, match="cut short"):
        vce.largest(folder)


def test_bench_without_npn_fails(tmp_path):
    cells = ".subckt pair c1 c2 b1 b2 e vss\nR1 c1 c2 1k\n.ends\n"
    with pytest.raises(vce.VceError, match="no npn13G2"):
        vce.largest(run_folder(tmp_path, columns([1.2], [1.0], [0.2], [0.2]), cells=cells))


def test_missing_netlist_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, columns([1.2], [1.0], [0.2], [0.2]))
    (tmp_path / "cells.spice").unlink()
    assert vce.main([folder]) == 1
    assert "cells.spice" in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vce.main([]) == 2


def test_against_a_hand_calculation_on_the_stage(tmp_path):
    """Vce of sub-stage 2 at balance, from the operating point, against the stage's sizing."""
    print("vce: the stage's operating point at tt against the hand calculation of outp - e2")
    if not os.path.isfile(NETLIST):
        pytest.fail(f"no stage netlist at {NETLIST}; run make netlists first")
    shutil.copy(NETLIST, tmp_path / "cells.spice")
    corner = read_corners(os.path.join(ROOT, "signoff", "vga_stage.limits.toml"))[0]
    from lewtile.spice import model_lines, write_spiceinit
    deck = open(os.path.join(CASES, "vce_op.sp")).read()
    title, _, body = deck.partition("\n")
    text = "\n".join([title, *model_lines(corner), ".temp 27", f".param vdd={corner.vdd}", ".include cells.spice", body])
    (tmp_path / "run.sp").write_text(text)
    write_spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:]
    value, device, _ = vce.largest(str(tmp_path))

    kit = models.read()
    design = sizing.read_design(os.path.join(ROOT, "blocks", "vga_stage", "study", "design4.spice"))
    room = sizing.headroom(kit, design, corner)
    hand = room["out_v"] - room["emitter2_v"]
    print(f"vce: {device} {value:.4f} V, hand calculation {hand:.4f} V")
    assert device.startswith("xdut.xqc")
    assert value == pytest.approx(hand, abs=0.03)
