import json
import os
import subprocess

import pytest

from lewtile.checks import wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """* a pair with its wiring
.subckt pair c1 c2 e sub
X0 c1 b1 e sub npn13g2 nx=2
Cw0 c1 c2 10f
Cw1 c1 sub 2.04e-15
Cw2 c2 sub 2e-15
C3 e 0 1.5f
.ends pair
"""


def write(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_capacitance_counts_on_both_nets(tmp_path):
    print("wiring: 10 fF between c1 and c2 counts on both, and a capacitor to ground on its net only")
    totals = wiring.read(write(tmp_path, NETLIST))
    assert totals["c1"] == pytest.approx(12.04e-15)
    assert totals["c2"] == pytest.approx(12e-15)
    assert totals["e"] == pytest.approx(1.5e-15)
    assert "0" not in totals


@pytest.mark.parametrize("first, second", [("c1", "c2"), ("c2", "c1")])
def test_imbalance_is_the_same_in_both_orders(tmp_path, first, second):
    totals = wiring.read(write(tmp_path, NETLIST))
    assert wiring.imbalance_pct(totals[first], totals[second]) == pytest.approx(0.04 / 12 * 100)


@pytest.mark.parametrize("second, passes", [(10.2, True), (10.2001, False)])
def test_pair_just_past_the_limit_fails(second, passes):
    print(f"wiring: 10 fF against {second} fF with a 2% limit")
    _, misses = wiring.judge({"a": 10e-15, "b": second * 1e-15}, [("a", "b")], {})
    assert (misses == {}) == passes
    _, misses = wiring.judge({"a": second * 1e-15, "b": 10e-15}, [("a", "b")], {})
    assert (misses == {}) == passes


@pytest.mark.parametrize("value, passes", [(40.0, True), (40.001, False)])
def test_budget_just_past_fails(value, passes):
    _, misses = wiring.judge({"x1p": value * 1e-15}, [], {"x1p": 40e-15})
    assert (misses == {}) == passes


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="x1n"):
        wiring.judge({"x1p": 1e-15}, [("x1p", "x1n")], {})


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().out


@pytest.mark.parametrize("line, words", [("Cw0 c1 c2 ten", "not a capacitance"), ("Cw0 c1 c2", "cannot be read"),
                                         ("Cw0 c1 c2 1q", "unknown unit"), ("Cw0 c1 c2 -1f", "negative")])
def test_garbled_capacitor_fails(tmp_path, line, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read(write(tmp_path, f".subckt x c1 c2\n{line}\n.ends x\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.read(write(tmp_path, ".subckt x a b\nX0 a b sub rppd w=1u l=1u\n.ends x\n"))


def test_bad_pair_argument_fails(tmp_path):
    with pytest.raises(SystemExit):
        wiring.main([write(tmp_path, NETLIST), "--pair", "c1"])


def test_sum_agrees_with_signoff_extraction(tmp_path):
    print("wiring: the summed capacitance of one swept pair against signoff's own wiring figure")
    from lewtile.sweep import SWEEP, names

    entry = next(entry for entry in SWEEP if entry.primitive == "hbt_pair" and entry.parameters["pattern"] == "2d")
    cell = names(entry)[1]
    result = subprocess.run(["signoff", "run", "signoff/primitives.toml", "--only", "pex"], cwd=ROOT,
                            capture_output=True, text=True)
    assert "PASS  pex" in result.stdout, result.stdout[-2000:]
    with open(os.path.join(ROOT, "build", "signoff", "primitives", "report.json")) as handle:
        figure = json.load(handle)["figures"][f"{cell}.wiring_fF"]
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT, check=True,
                   capture_output=True)
    totals = wiring.read(os.path.join(ROOT, "build", "extracted", cell + ".spice"))
    print(f"wiring: {cell}: {sum(totals.values()) * 1e15:.2f} fF over nets, {figure:.2f} fF from signoff")

    # A coupling capacitor counts once on each of its two nets, so the sum over the nets
    # holds it twice; the ground capacitance is to sub, a net here, so it counts twice too.
    assert sum(totals.values()) / 2 * 1e15 == pytest.approx(figure, rel=0.001)


def write_netlist(folder, x1p, x1n):
    path = folder / "stage.spice"
    path.write_text(f".subckt stage x1p x1n\nC1 x1p 0 {x1p}f\nC2 x1n 0 {x1n}f\n.ends\n")
    return str(path)


def test_listed_miss_does_not_fail(tmp_path, capsys):
    print("wiring: a budget miss that stands on the pending list passes as a listed miss")
    netlist = write_netlist(tmp_path, 45, 45)
    rows = tmp_path / "pending"
    rows.write_text("lewtile:wiring:x1p   over budget\nlewtile:wiring:x1n   over budget\n")
    assert wiring.main([netlist, "--budget", "x1p=40f", "--budget", "x1n=40f", "--pending", str(rows)]) == 0
    assert "listed miss lewtile:wiring:x1p" in capsys.readouterr().out


def test_unlisted_miss_and_stale_row_fail(tmp_path):
    print("wiring: a miss off the list fails, and so does a row under which nothing misses")
    netlist = write_netlist(tmp_path, 45, 39)
    rows = tmp_path / "pending"
    rows.write_text("lewtile:wiring:x1p   over budget\n")
    assert wiring.main([netlist, "--budget", "x1p=40f", "--budget", "x1n=40f", "--pair", "x1p:x1n",
                        "--pending", str(rows)]) == 1
    rows.write_text("lewtile:wiring:x1p   over budget\nlewtile:wiring:x1p_x1n   apart\nlewtile:wiring:x1n   gone\n")
    assert wiring.main([netlist, "--budget", "x1p=40f", "--budget", "x1n=40f", "--pair", "x1p:x1n",
                        "--pending", str(rows)]) == 1


def test_missing_pending_list_fails(tmp_path):
    netlist = write_netlist(tmp_path, 30, 30)
    assert wiring.main([netlist, "--budget", "x1p=40f", "--pending", str(tmp_path / "none")]) == 1


KPEX = """*********************************************************
*** NGSPICE file created by KLayout-PEX 0.6.12
*********************************************************

.SUBCKT stage x1p x1n
+ vss
X$1 x1p b1 e vss npn13G2 Nx=2
X$2 x1n sensep e vss sg13_hv_nmos w=8.5e-06 l=1e-06 as=2.89e-12 ad=1.615e-12
+ ps=1.768e-05 pd=8.88e-06
X$3 sensep sensen cap_cmim w=3.25e-05 l=3.25e-05 m=1
Cext_1 \\$I10 x1p 0.0246385f
Cext_2 x1p vss 0.5f
Cext_3 x1p vss 1.25f
Cext_4 x1p x1n 0.2f
.ENDS stage
"""


def test_kpex_netlist_reads_like_magic(tmp_path):
    print("wiring: klayout-pex's netlist, with continued device lines and its own net names")
    totals = wiring.read(write(tmp_path, KPEX, "kpex.spice"))
    assert totals["x1p"] == pytest.approx((0.0246385 + 0.5 + 1.25 + 0.2) * 1e-15)
    assert totals["x1n"] == pytest.approx(0.2e-15)
    assert totals["\\$i10"] == pytest.approx(0.0246385e-15)
    assert "sensep" not in totals
