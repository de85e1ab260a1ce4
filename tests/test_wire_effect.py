import math
import os
import shutil
import sys

import pytest

from lewtile import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "vga_stage"))

import wire_effect  # noqa: E402

PORTS = ".subckt vga_stage vdd vss inp inn outp outn vctl iref\n"
LOADS = ("XR1 vdd x1p vss rppd w=0.5u l=8.05u\n"
         "XR2 x1p vdd vss rppd w=0.5u l=8.05u\n"
         "XR3 vdd x1n vss rppd w=0.5u l=8.05u\n"
         "XR4 outp vdd vss rppd w=1u l=2.045u\n"
         "XR5 vdd outn vss rppd\n+ w=1u l=2.045u\n"
         "XD1 vss vss vss rppd w=1u l=2.045u\n")
DEVICES = "XQ1 x1p inp e vss npn13G2 Nx=2\nCw1 x1p x1n 1f\n"
OHMS = {"x1p": 10.0, "x1n": 12.0, "outp": 3.0, "outn": 4.0}


def netlist(loads=LOADS, devices=DEVICES):
    return PORTS + loads + devices + ".ends vga_stage\n"


def cell_lines(text):
    return [line.split() for line in text.splitlines()]


# the wired netlist

def test_every_load_moves_behind_its_resistor():
    print("wire-effect: both ends of the loads in either order, a continued line, and a dummy left alone")
    text, moved = wire_effect.with_wiring(netlist(), OHMS)
    assert moved == {"x1p": 2, "x1n": 1, "outp": 1, "outn": 1}
    lines = cell_lines(text)
    by_name = {words[0]: words for words in lines if words}
    assert by_name["XR1"][1:3] == ["vdd", "x1p_wire"]
    assert by_name["XR2"][1:3] == ["x1p_wire", "vdd"]
    assert by_name["XR4"][1:3] == ["outp_wire", "vdd"]
    assert by_name["XR5"][1:3] == ["vdd", "outn_wire"] and "w=1u" in by_name["XR5"]
    assert by_name["XD1"][1:4] == ["vss", "vss", "vss"]
    assert by_name["Rwire_x1n"][1:] == ["x1n_wire", "x1n", "12"]


def test_devices_ports_and_capacitance_stay_on_the_net():
    text, _ = wire_effect.with_wiring(netlist(), OHMS)
    lines = cell_lines(text)
    assert lines[0] == PORTS.split()
    assert ["XQ1", "x1p", "inp", "e", "vss", "npn13G2", "Nx=2"] in lines
    assert ["Cw1", "x1p", "x1n", "1f"] in lines


def test_resistors_go_inside_the_cell():
    text, _ = wire_effect.with_wiring(netlist() + ".subckt other a b\nXR9 vdd x1p vss rppd\n.ends other\n", OHMS)
    lines = [line.strip() for line in text.splitlines()]
    assert lines.index("Rwire_outn outn_wire outn 4") < lines.index(".ends vga_stage")
    assert "XR9 vdd x1p vss rppd" in lines


def test_a_net_without_a_load_fails():
    print("wire-effect: a net of the table with no rppd from vdd must fail")
    loads = LOADS.replace("XR3 vdd x1n", "XR3 vss x1n")
    with pytest.raises(wire_effect.EffectError, match="no rppd or rhigh joins vdd to x1n"):
        wire_effect.with_wiring(netlist(loads), OHMS)


def test_a_net_that_the_cell_lacks_fails():
    with pytest.raises(wire_effect.EffectError, match="no net x1q"):
        wire_effect.with_wiring(netlist(), {"x1q": 5.0})


def test_a_node_that_already_has_the_new_name_fails():
    with pytest.raises(wire_effect.EffectError, match="already has a node x1p_wire"):
        wire_effect.with_wiring(netlist(devices=DEVICES + "Cw2 x1p_wire vss 1f\n"), OHMS)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt vga_stage"),
    (PORTS + LOADS, "has no .ends"),
    (PORTS + "XR1 vdd x1p rppd w=1u l=2u\n.ends\n", "has 2 nodes, not 3"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(wire_effect.EffectError, match=message):
        wire_effect.with_wiring(text, {"x1p": 10.0})


# resistances

def test_given_resistances_are_read():
    assert wire_effect.parse_ohms(["x1p=56.2", "OUTN=50.05"]) == {"x1p": 56.2, "outn": 50.05}


@pytest.mark.parametrize("item", ["x1p=0", "x1p=-1", "x1p=abc", "x1p", "=3", "x1p=inf", "x1p=nan"])
def test_a_resistance_that_is_not_positive_fails(item):
    with pytest.raises(wire_effect.EffectError):
        wire_effect.parse_ohms([item])


def test_a_net_given_twice_fails():
    with pytest.raises(wire_effect.EffectError, match="twice"):
        wire_effect.parse_ohms(["x1p=1", "x1p=2"])


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(wire_effect.EffectError, match="cannot be measured"):
        wire_effect.measured_ohms(str(tmp_path / "none.gds"))


# the command

def given(values=OHMS):
    return [word for net, value in values.items() for word in ("--ohms", f"{net}={value}")]


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    code = wire_effect.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")] + given())
    assert code == 1
    assert "FAIL, no extracted netlist" in capsys.readouterr().out


def test_an_unknown_net_fails_the_command(tmp_path, capsys):
    code = wire_effect.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")] + given({"vss": 1.0}))
    assert code == 1
    assert "vss is not a load net" in capsys.readouterr().out


def test_a_run_that_fails_fails_the_command(monkeypatch, tmp_path, capsys):
    print("wire-effect: a run that prints no figure must fail the command, never give a table")

    def run(job, folder):
        return spice.check_output("gain_max_db = 20\n", job.wanted)

    monkeypatch.setattr(spice, "run", run)
    path = tmp_path / "cell.spice"
    path.write_text(netlist())
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(PORTS + ".ends\n")
    code = wire_effect.main([str(path), "--schematic", str(schematic), "--out", str(tmp_path / "out")] + given())
    assert code == 1
    assert "printed no gain_min_db" in capsys.readouterr().out


# the judgement

ROWS = wire_effect.read_rows()
CORNERS = spice.read_corners(wire_effect.LIMITS)
NAMES = [corner.name for corner in CORNERS]


def row_of(name):
    return next(row for row in ROWS if row.name == name)


def inside(row):
    """A value 1 unit inside the row's bounds."""
    if row.low is not None and row.high is not None:
        return (row.low + row.high) / 2
    return row.low + 1 if row.low is not None else row.high - 1


def past(row, amount):
    """A value beyond the row's bound by amount; a negative amount is inside it."""
    return row.low - amount if row.low is not None else row.high + amount


def figures(changes=None):
    """Figures of both variants at every corner, inside every row but for {(figure, corner): value}."""
    found = {}
    for variant in ("extracted", "wired"):
        for corner in NAMES:
            found[(variant, corner)] = {row.figure: inside(row) for row in ROWS}
    for (figure, corner), value in (changes or {}).items():
        found[("wired", corner)][figure] = value
    return found


def test_the_rows_are_read_from_the_limits():
    print("wire-effect: the four rows with their ac figures and the sense of their bounds")
    assert [(row.name, row.figure) for row in ROWS] == list(wire_effect.ROWS.items())
    assert row_of("max_gain").low is not None and row_of("bandwidth").low is not None
    assert row_of("min_gain").high is not None and row_of("passband_peaking").high is not None


@pytest.mark.parametrize("name", list(wire_effect.ROWS))
def test_a_value_just_past_the_limit_misses(name):
    print(f"wire-effect: {name} 0.001 past its bound at one corner misses, 0.001 inside does not")
    row = row_of(name)
    _, misses = wire_effect.judge(figures({(row.figure, "slow"): past(row, 0.001)}), ROWS, CORNERS)
    assert list(misses) == [f"lewtile:wire_effect:{name}"]
    assert "misses at 1 of 5 corners (slow)" in misses[f"lewtile:wire_effect:{name}"]
    _, misses = wire_effect.judge(figures({(row.figure, "slow"): past(row, -0.001)}), ROWS, CORNERS)
    assert misses == {}


@pytest.mark.parametrize("name", ["max_gain", "passband_peaking"])
@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_the_worst_corner_is_picked_in_either_order(name, order):
    place = "first" if order[0] == "tt" else "last"
    print(f"wire-effect: {name}, the worse of two unequal corners wins when it comes {place}")
    row = row_of(name)
    better, worse = past(row, -0.5), past(row, -0.2)
    changes = {(row.figure, order[0]): worse, (row.figure, order[1]): better}
    lines, misses = wire_effect.judge(figures(changes), ROWS, CORNERS)
    line = next(line for line in lines if line.startswith(name + ":"))
    assert f" {worse:.3f} " in line and f" at {order[0]} " in line
    assert "met at all 5 corners" in line and misses == {}


def test_a_missing_wired_figure_fails():
    found = figures()
    del found[("wired", "res_low")]["bw_mhz"]
    with pytest.raises(wire_effect.EffectError, match="wired run at res_low gave no bw_mhz"):
        wire_effect.judge(found, ROWS, CORNERS)


def spec(name, figure, bound="min = 1"):
    return f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound}\n'


GOOD_ROWS = "".join(spec(name, f"ac.{figure}") for name, figure in wire_effect.ROWS.items())


@pytest.mark.parametrize("text, message", [
    (GOOD_ROWS.replace('"bandwidth"', '"band"'), "has no row bandwidth"),
    (GOOD_ROWS.replace('"ac.bw_mhz"', '"tran.bw_mhz"'), "holds 'tran.bw_mhz', not ac.bw_mhz"),
    (GOOD_ROWS + spec("max_gain", "ac.gain_max_db", "min = 'high'"), "has min = 'high'"),
    (GOOD_ROWS + spec("max_gain", "ac.gain_max_db", "unit = 'dB'"), "has no min or max"),
    (GOOD_ROWS + spec("max_gain", "ac.gain_max_db", "min = 1\ncorners = 'tt'"), "has corners = 'tt'"),
    (GOOD_ROWS + spec("max_gain", "ac.gain_max_db", "min = nan"), "has min = nan"),
    ("[[spec]\nname = 1\n", "cannot be read"),
])
def test_a_garbled_limits_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(wire_effect.EffectError, match=message):
        wire_effect.read_rows(str(path))


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(wire_effect.EffectError, match="no limits file"):
        wire_effect.read_rows(str(tmp_path / "none.toml"))


# the verdict of the command

def fake_runs(monkeypatch, changes):
    found = figures(changes)

    def run(job, folder):
        variant, corner = job.name.split("_", 1)
        return dict(found[(variant, corner)])

    monkeypatch.setattr(spice, "run", run)


def judged(tmp_path, capsys, rows=(), extra=()):
    path = tmp_path / "cell.spice"
    path.write_text(netlist())
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(PORTS + ".ends\n")
    listed = tmp_path / "pending"
    listed.write_text("lewtile:wiring:x1p  another check's row\n" + "".join(f"{row}  a reason\n" for row in rows))
    code = wire_effect.main([str(path), "--schematic", str(schematic), "--out", str(tmp_path / "out"),
                             "--pending", str(listed)] + given() + list(extra))
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_rows_met_at_every_corner_pass(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {})
    code, output = judged(tmp_path, capsys)
    assert code == 0
    assert "wire-effect: pass, 4 of 4 rows met with the wiring, 0 listed as pending" in output


def test_an_unlisted_miss_fails(monkeypatch, tmp_path, capsys):
    print("wire-effect: peaking past its bound at res_high only, with no pending row")
    row = row_of("passband_peaking")
    fake_runs(monkeypatch, {(row.figure, "res_high"): past(row, 0.001)})
    code, output = judged(tmp_path, capsys)
    assert code == 1
    assert "misses at 1 of 5 corners (res_high)" in output and "wire-effect: FAIL, 3 of 4 rows" in output


def test_a_listed_miss_does_not_fail(monkeypatch, tmp_path, capsys):
    print("wire-effect: the same miss standing on the pending list")
    row = row_of("passband_peaking")
    fake_runs(monkeypatch, {(row.figure, "res_high"): past(row, 0.001)})
    code, output = judged(tmp_path, capsys, ["lewtile:wire_effect:passband_peaking"])
    assert code == 0
    assert "listed miss lewtile:wire_effect:passband_peaking" in output
    assert "wire-effect: pass, 3 of 4 rows met with the wiring, 1 listed as pending" in output


def test_a_pending_row_under_which_nothing_misses_fails(monkeypatch, tmp_path, capsys):
    print("wire-effect: a pending row of the check whose row is met must be removed")
    fake_runs(monkeypatch, {})
    code, output = judged(tmp_path, capsys, ["lewtile:wire_effect:bandwidth"])
    assert code == 1
    assert "nothing misses under the pending row lewtile:wire_effect:bandwidth: remove the row" in output


def test_only_the_wired_figures_are_judged(monkeypatch, tmp_path, capsys):
    row = row_of("max_gain")
    found = figures()
    found[("extracted", "tt")][row.figure] = past(row, 5)
    monkeypatch.setattr(spice, "run", lambda job, folder: dict(found[tuple(job.name.split("_", 1))]))
    code, _ = judged(tmp_path, capsys)
    assert code == 0


def test_a_missing_pending_list_fails(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {})
    code = wire_effect.main([str(tmp_path / "none.spice"), "--pending", str(tmp_path / "none")] + given())
    assert code == 1
    assert "FAIL, " in capsys.readouterr().out


def test_a_limits_file_without_a_row_fails_the_command(monkeypatch, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    with open(wire_effect.LIMITS) as handle:
        limits.write_text(handle.read().replace('name = "passband_peaking"', 'name = "peaking"'))
    fake_runs(monkeypatch, {})
    code, output = judged(tmp_path, capsys, extra=["--limits", str(limits)])
    assert code == 1
    assert "has no row passband_peaking" in output


# A stand-in cell whose gain at 70 MHz is gm1 * R1 * gm2 * Z2, with Z2 the second load against
# the bench's 1 pF: the collector resistors of both sub-stages are rppd loads, as the extracted
# stage has them, and only outn carries the output.
STAND_IN = PORTS + """Ca inp a 10p
Cb inn b 10p
Ra a vss 1meg
Rb b vss 1meg
Riref iref vss 10k
Rctl vctl vss 1meg
G1 x1n vss a b 1m
G2 x1p vss b a 1m
XR1P vdd x1p vss rppd w=0.5u l=8.05u
XR1N vdd x1n vss rppd w=0.5u l=8.05u
G3 outn vss x1p x1n 2m
XR2P vdd outp vss rppd w=1u l=2.045u
XR2N vdd outn vss rppd w=1u l=2.045u
.ends vga_stage
"""


def load_db(resistance, capacitance=None, frequency=70e6):
    """20 log10 of a load's impedance, against the capacitance where given."""
    if capacitance is None:
        return 20 * math.log10(resistance)
    return 20 * math.log10(resistance / math.hypot(1, 2 * math.pi * frequency * resistance * capacitance))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_wiring_raises_the_gain_as_the_hand_calculation_does(tmp_path, capsys):
    print("wire-effect: 400 ohm behind each R1 and 60 ohm behind each R2 of a stand-in, against the hand calculation")
    from lewtile import models

    constants = models.read()
    path = tmp_path / "cell.spice"
    path.write_text(STAND_IN)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(PORTS + ".ends\n")
    ohms = {"x1p": 400.0, "x1n": 400.0, "outp": 60.0, "outn": 60.0}
    code = wire_effect.main([str(path), "--schematic", str(schematic), "--out", str(tmp_path / "out"),
                             "--jobs", "2"] + given(ohms))
    output = capsys.readouterr().out
    print(output)

    # expect the verdict to fail, because the stand-in has no gain control and a low bandwidth
    assert code == 1 and "rows met with the wiring" in output
    rows = {line.split()[1]: line.split()[3:] for line in output.splitlines() if line.split()[2:3] == ["gain_max_db"]}
    corners = spice.read_corners(wire_effect.LIMITS)
    assert sorted(rows) == sorted(corner.name for corner in corners)
    for corner in corners:
        r1 = models.resistance(constants, "rppd", 0.5, 8.05, corner.res)
        r2 = models.resistance(constants, "rppd", 1.0, 2.045, corner.res)
        expected = load_db(r1 + 400) - load_db(r1) + load_db(r2 + 60, 1e-12) - load_db(r2, 1e-12)
        before, after, change = (float(value) for value in rows[corner.name])
        print(f"wire-effect: {corner.name}: {change:+.3f} dB, by hand {expected:+.3f} dB")
        assert after - before == pytest.approx(change, abs=0.002)
        assert change == pytest.approx(expected, abs=0.03), corner.name
