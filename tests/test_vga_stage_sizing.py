import math
import os
import re
import statistics
import subprocess
import sys

import pytest

from blocks.vga_stage import sizing
from lewtile import models, spice
from lewtile.spice import read_corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN4 = os.path.join(ROOT, "blocks", "vga_stage", "study", "design4.spice")
LIMITS = os.path.join(ROOT, "signoff", "vga_stage.limits.toml")
sys.path.insert(0, os.path.dirname(DESIGN4))

import study  # noqa: E402

BEFORE_REPAIR = study.BEFORE_REPAIR
REPAIRED = study.REPAIRED


@pytest.fixture(scope="module")
def constants():
    return models.read()


@pytest.fixture(scope="module")
def design():
    return sizing.read_design(DESIGN4)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in read_corners(LIMITS)}


# Thesis relations

def test_thesis_three_stage_current():
    print("sizing: Eq. 9.23 with A = 10, 70 MHz, 1 pF, 0.2 V")
    current = sizing.thesis_vga_current(10, 70e6, 1e-12, 0.2)
    assert current == pytest.approx(5.28e-3, rel=0.005)


def test_thesis_gain_relation_inverts_the_current():
    gm = 10 * 2 * math.pi * 70e6 * 1e-12
    assert sizing.thesis_gain(gm) == pytest.approx(10)


def test_bound_of_one_pair():
    print("sizing: gain-bandwidth bound, 18 dB, 300 MHz, 1.03 pF, 286/234")
    bound = sizing.gbw_bound(18, 300e6, 1.03e-12, 286 / 234)
    assert bound == pytest.approx(0.975e-3, rel=0.01)


def test_bound_by_hand():
    vt = models.thermal_voltage()
    assert vt == pytest.approx(25.87e-3, rel=1e-3)
    assert sizing.gbw_bound(0, 1e9, 1e-12, 1) == pytest.approx(2 * vt * 2 * math.pi * 1e-3)


@pytest.mark.parametrize("args, name", [
    ((18, 300e6, 1.03e-12, 0.999), "spread"),
    ((18, 0, 1.03e-12, 1.22), "bandwidth"),
    ((18, 300e6, -1e-12, 1.22), "c_out"),
    (("18", 300e6, 1.03e-12, 1.22), "gain_db"),
    ((float("nan"), 300e6, 1.03e-12, 1.22), "gain_db"),
])
def test_bound_rejects_bad_inputs(args, name):
    with pytest.raises(sizing.SizingError, match=name):
        sizing.gbw_bound(*args)


def test_thesis_current_rejects_bad_inputs():
    with pytest.raises(sizing.SizingError, match="c_load"):
        sizing.thesis_vga_current(10, 70e6, 0, 0.2)


THESIS_INPUTS = {"gain": 10.0, "f_if": 70e6, "c_load": 1e-12, "delta_vgs": 0.2}


@pytest.mark.parametrize("name", THESIS_INPUTS)
@pytest.mark.parametrize("value", [0, -1e-12, float("nan"), float("inf"), "10", True, None])
def test_thesis_current_rejects_every_bad_input(name, value):
    print(f"sizing: Eq. 9.23 with {name} = {value!r} must fail")
    with pytest.raises(sizing.SizingError, match=name):
        sizing.thesis_vga_current(**{**THESIS_INPUTS, name: value})


# The design deck

def test_design_read_from_the_deck(design):
    print("sizing: design 4 as the study deck draws it")
    assert design.pair_a == ((4, 2), (4, 2))
    assert design.pair_b == ((2, 2), (2, 2))
    assert design.stage2 == ((2, 2), (2, 2))
    assert design.ea_pair[0] * design.ea_pair[1] >= 68


def test_deck_parameters_take_their_defaults(design):
    print("sizing: the study's sizes given as parameters of the deck")
    devices = sizing.read_deck(DESIGN4)
    assert devices["XQI1"].params["nx"] == 1
    assert devices["XMP0"].params["w"] == 160 and devices["XMP0"].params["ng"] == 16
    assert devices["XMCA"].params["w"] == 160 and devices["XR1P"].params["l"] == 8.05
    assert devices["XR1P"].params["m"] == 2 and devices["XRE1"].params["m"] == 2
    assert design.tails["XMT2"] == 28 and design.tails["XMTE"] == 2


# Resistors of units

def test_loads_of_parallel_units(constants, design):
    print("sizing: R1 and R2 as two parallel units (m = 2), each unit with its own heads")
    assert design.r1 == sizing.Resistor("rppd", 0.5, 8.05, parallel=2, series=1)
    assert design.r2 == sizing.Resistor("rppd", 1, 2.045, parallel=2, series=1)
    unit = models.resistance(constants, "rppd", 0.5, 8.05)
    assert sizing.resistor_value(constants, design.r1) == pytest.approx(unit / 2)
    assert sizing.resistor_value(constants, design.r2) == pytest.approx(
        models.resistance(constants, "rppd", 1, 2.045) / 2)

    # the units keep R1 of the repaired design within 1%
    repaired = sizing.read_design(DESIGN4, params=REPAIRED)
    assert repaired.r1 == sizing.Resistor("rppd", 1, 7.95)
    assert sizing.resistor_value(constants, design.r1) == pytest.approx(
        sizing.resistor_value(constants, repaired.r1), rel=0.01)


def test_lowpass_as_a_chain(constants, design, corners):
    print("sizing: the lowpass as 4 units of 45 um in series, against one unit of 360 um with half the cap_cmim")
    assert design.sense == sizing.Resistor("rhigh", 0.5, 45, parallel=1, series=4)
    chain = sizing.resistor_value(constants, design.sense, "wcs")
    assert chain == pytest.approx(4 * models.resistance(constants, "rhigh", 0.5, 45, "wcs"))
    repaired = sizing.read_design(DESIGN4, params=REPAIRED)
    assert repaired.sense == sizing.Resistor("rhigh", 0.5, 360)

    # half the resistance, with its extra heads, against twice the capacitance keeps the corner within 1%
    assert chain / sizing.resistor_value(constants, repaired.sense, "wcs") == pytest.approx(0.5, abs=0.002)
    for corner in corners.values():
        assert sizing.highpass_corner(constants, design, corner, 0)["lowpass_hz"] == pytest.approx(
            sizing.highpass_corner(constants, repaired, corner, 0)["lowpass_hz"], rel=0.01)
    eight = sizing.read_design(DESIGN4, params={"lowpass_units": 8}).sense
    assert eight == sizing.Resistor("rhigh", 0.5, 45, series=8)


def test_error_amplifier_loads_in_parallel_and_in_series(constants, design):
    assert design.ea_load == sizing.Resistor("rhigh", 0.5, 18, parallel=2)
    series = sizing.read_design(DESIGN4, params={"ea_load_series": 2, "ea_load_length": "7u", "ea_load_units": 1})
    assert series.ea_load == sizing.Resistor("rhigh", 0.5, 7, parallel=1, series=2)
    assert sizing.resistor_value(constants, series.ea_load) == pytest.approx(
        2 * models.resistance(constants, "rhigh", 0.5, 7))


def test_injector_of_two_units_per_side(design):
    assert design.injector == ((2, 1), (2, 1))
    assert sizing.read_design(DESIGN4, params=REPAIRED).injector == ((1, 1), (1, 1))


def test_spread_of_units(constants):
    print("sizing: each unit draws its own mismatch, so n units spread by 1/sqrt(n)")
    one = models.resistor_sigma(constants, "rppd", 0.5, 8.05)
    parallel = sizing.Resistor("rppd", 0.5, 8.05, parallel=2)
    assert sizing.resistor_spread(constants, parallel) == pytest.approx(one / math.sqrt(2))
    assert sizing.resistor_spread(constants, sizing.Resistor("rppd", 0.5, 8.05, series=4)) == pytest.approx(one / 2)


def test_two_instances_side_by_side_are_two_parallel_units(tmp_path, design):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace(
        "XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units}",
        "XR1P vdd x1p vss rppd w={r1_width} l={r1_length}\nXR1Q vdd x1p vss rppd w={r1_width} l={r1_length}"))
    assert sizing.read_design(str(path)).r1 == design.r1


def kit_units(tmp_path, count):
    """Resistance of count rppd units of m = 2 and of count single units, one mismatch draw each, from ngspice."""
    lines = ["* rppd units of m = 2 and single units"]
    for index in range(count):
        lines += [f"IA{index} 0 a{index} 1m", f"XA{index} a{index} 0 0 rppd w=0.5u l=8.05u m=2",
                  f"IB{index} 0 b{index} 1m", f"XB{index} b{index} 0 0 rppd w=0.5u l=8.05u"]
    lines += [".control", "op"] + [f"print v(a{index}) v(b{index})" for index in range(count)] + [".endc", ".end"]
    title, _, body = "\n".join(lines).partition("\n")
    corner = spice.Corner("tt", "tt", 1.5, 27)
    (tmp_path / "deck.sp").write_text(title + "\n" + spice.header(corner, seed=1) + body + "\n")
    spice.write_spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:]
    values = {side: [float(value) * 1e3 for value in re.findall(rf"^v\({side}\d+\) = (\S+)", result.stdout, re.M)]
              for side in "ab"}
    assert len(values["a"]) == len(values["b"]) == count, result.stdout[-2000:]
    return values["a"], values["b"]


def test_parallel_units_against_the_kit(tmp_path, constants, design):
    print("sizing: R1 of two units against 200 kit instances of m = 2, mean and spread")
    parallel, single = kit_units(tmp_path, 200)
    mean = statistics.mean(parallel)
    assert mean == pytest.approx(sizing.resistor_value(constants, design.r1), rel=0.01)
    assert statistics.mean(single) == pytest.approx(2 * mean, rel=0.01)

    # hold the module's spread of R1 to the kit's, and m = 2 to 1/sqrt(2) of one unit
    spread = statistics.stdev(parallel) / mean
    unit = statistics.stdev(single) / statistics.mean(single)
    module = sizing.resistor_spread(constants, design.r1)
    print(f"sizing: spread {spread:.5f} for m = 2, {unit:.5f} for one unit, module {module:.5f}")
    assert 0.75 <= spread / module <= 1.33
    assert spread / unit == pytest.approx(1 / math.sqrt(2), rel=0.2)


@pytest.mark.parametrize("old, new, words", [
    ("XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units}",
     "XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m=1.5", "m = 1.5"),
    ("XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units}",
     "XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m=0", "m = 0"),
    ("XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units}",
     "XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units} b=1", "bends"),
    ("XRSP3 rsp2 rsp3 vss rhigh w=0.5u l={lowpass_length}", "XRSP3 rsp2 rsp3 vss rhigh w=0.5u l=40u", "mixes units"),
    ("XRSN3 rsn2 rsn3 vss rhigh w=0.5u l={lowpass_length}\nXRSN4 rsn3 sensen vss rhigh w=0.5u l={lowpass_length}\n",
     "XRSN3 rsn2 sensen vss rhigh w=0.5u l={lowpass_length}\n", "lowpass differ"),
    ("XRSP2 rsp1 rsp2 vss rhigh w=0.5u l={lowpass_length}\nXRSP3",
     "XRSP2 rsp1 rsp2 vss rhigh w=0.5u l={lowpass_length}\nXCT rsp2 vss cap_cmim w=5u l=5u\nXRSP3",
     "no resistor from outp to sensep"),
    ("XRSN4 rsn3 sensen vss rhigh w=0.5u l={lowpass_length}\n",
     "XRSN4 rsn3 sensen vss rhigh w=0.5u l={lowpass_length}\nXRSN9 rsn3 sensen vss rhigh w=0.5u l={lowpass_length}\n",
     "no resistor from outn to sensen"),
    ("XRE2 vdd eadb vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}",
     "XRE2 vdd eadb vss rhigh w=0.5u l={ea_load_length} m=1", "vdd to eada and to eadb differ"),
])
def test_bad_resistor_units_fail(tmp_path, old, new, words):
    print(f"sizing: a deck whose resistors read as '{words}' must fail")
    text = open(DESIGN4).read()
    assert old in text, old

    # the first of two equal lines lies in the lowpass branch that the defaults take
    path = tmp_path / "deck.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.read_design(str(path))


def test_parameter_without_default_fails(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace("tail2_units=28 ", ""))
    with pytest.raises(sizing.SizingError, match="tail2_units"):
        sizing.read_design(str(path))


# Branches of the deck

def test_branch_not_taken_is_not_read():
    print("sizing: the repaired bias by default, the earlier one with bias = 1")
    repaired = sizing.read_deck(DESIGN4)
    assert "XMTA" not in repaired and "XMPV" not in repaired and "XRCA" not in repaired and "XRSP" not in repaired
    assert repaired["XMSA"].params["m"] == 18 and repaired["XMDA"].params["l"] == 2
    assert repaired["XMCA"].nodes[3] == "cs" and "XQI3" in repaired
    assert sizing.read_deck(DESIGN4, REPAIRED)["XMDA"].params["l"] == 4
    earlier = sizing.read_deck(DESIGN4, BEFORE_REPAIR)
    assert "XMTA" in earlier and "XMPF" not in earlier and "XRV1" not in earlier
    assert earlier["XMSA"].params["m"] == 12 and earlier["XR1P"].params["l"] == 7.47


def test_nested_branch_follows_both_conditions():
    devices = sizing.read_deck(DESIGN4, {"bias": 1, "ideal_tails": 1})
    assert "XMTA" not in devices and "XMSA" not in devices and "XMT2" not in devices and "XMSB" in devices


def test_degenerated_branch():
    devices = sizing.read_deck(DESIGN4, {"degeneration": 1, "degeneration_length": "58.11u"})
    assert devices["XRCA"].params["l"] == 58.11 and devices["XMCA"].nodes[2] == "csa"


def deck(tmp_path, body):
    path = tmp_path / "deck.spice"
    path.write_text(".param pick=2\n" + body)
    return str(path)


def test_elseif_takes_the_first_branch_that_holds(tmp_path):
    body = (".if (pick == 1)\nXR1 a b c rppd w=1u l=1u\n.elseif (pick >= 2)\nXR2 a b c rppd w=1u l=2u\n"
            ".elseif (pick > 1)\nXR3 a b c rppd w=1u l=3u\n.else\nXR4 a b c rppd w=1u l=4u\n.endif\n")
    assert sorted(sizing.read_deck(deck(tmp_path, body))) == ["XR2"]
    assert sorted(sizing.read_deck(deck(tmp_path, body), {"pick": 1})) == ["XR1"]
    assert sorted(sizing.read_deck(deck(tmp_path, body), {"pick": 0})) == ["XR4"]


@pytest.mark.parametrize("body, words", [
    (".if (pick == 2)\nXR1 a b c rppd w=1u l=1u\n", "without .endif"),
    ("XR1 a b c rppd w=1u l=1u\n.endif\n", ".endif without .if"),
    (".else\nXR1 a b c rppd w=1u l=1u\n", ".else without .if"),
    (".if (pick == 2 && other == 1)\nXR1 a b c rppd w=1u l=1u\n.endif\n", "cannot read"),
    (".if (other == 1)\nXR1 a b c rppd w=1u l=1u\n.endif\n", "names other"),
    ("XR1 a b c rppd w=1u l=1u\nXR1 a b c rppd w=1u l=2u\n", "drawn twice"),
])
def test_bad_branches_fail(tmp_path, body, words):
    print(f"sizing: a deck with {words} must fail")
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.read_deck(deck(tmp_path, body))


def test_both_halves_of_a_branch_are_drawn_once(tmp_path):
    body = ".if (pick == 2)\nXR1 a b c rppd w=1u l=1u\n.else\nXR1 a b c rppd w=1u l=2u\n.endif\n"
    assert sizing.read_deck(deck(tmp_path, body))["XR1"].params["l"] == 1


def test_mirror_of_another_length_fails(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace("XMSB eb nb vss vss sg13_hv_nmos w=10u l={mirror_length} ng=2 m=17",
                                                 "XMSB eb nb vss vss sg13_hv_nmos w=10u l=4u ng=2 m=17"))
    with pytest.raises(sizing.SizingError, match="XMSB"):
        sizing.read_design(str(path))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_design(str(tmp_path / "none.spice"))


def test_garbled_instance_fails(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace("r1_length=8.05u", "r1_length=8,05u"))
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.read_design(str(path))


def test_mixed_units_on_one_side_fail(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace("XQA5 x1p inn ea vss npn13G2 Nx=2", "XQA5 x1p inn ea vss npn13G2 Nx=1"))
    with pytest.raises(sizing.SizingError, match="mix Nx"):
        sizing.read_design(str(path))


def test_unequal_loads_fail(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(open(DESIGN4).read().replace("XR1N vdd x1n vss rppd w={r1_width} l={r1_length} m={r1_units}",
                                                 "XR1N vdd x1n vss rppd w={r1_width} l=7.5u m={r1_units}"))
    with pytest.raises(sizing.SizingError, match="x1p and to x1n differ"):
        sizing.read_design(str(path))


# Gains, poles, offset and headroom

def test_two_equal_poles_by_hand():
    assert sizing.two_pole_bandwidth(1e9, 1e9) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1))
    assert sizing.two_pole_bandwidth(1e9, 1e15) == pytest.approx(1e9, rel=1e-6)


def test_gain_by_hand(constants, design, corners):
    a1, a2 = sizing.gains(constants, design, corners["tt"])
    vt = constants.npn_nf * models.thermal_voltage()
    r2 = models.resistance(constants, "rppd", 1, 2.045) / 2
    gm = 140e-6 / vt
    assert a2 == pytest.approx(gm / (1 + gm * 7.13 * 4 / 2 / 2) * r2)
    assert a1 > 5 * a2


def test_pair_offset_by_hand(constants):
    vt = models.thermal_voltage()
    assert sizing.pair_offset_sigma(constants, ((2, 2), (2, 2))) == pytest.approx(vt * 0.1 * math.sqrt(2 / 2))
    assert sizing.pair_offset_sigma(constants, ((4, 2), (4, 2))) * 1e3 == pytest.approx(1.83, abs=0.01)


def test_emitter_fault_by_hand(constants, design, corners):
    halved = sizing.Design(**{**design.__dict__, "pair_a": ((4, 2), (4, 1))})
    fault = sizing.emitter_fault(constants, halved, corners["tt"])
    assert fault["input_offset"] == pytest.approx(constants.npn_nf * models.thermal_voltage() * math.log(2))
    assert fault["saturated"] and fault["output"] > 0
    mirrored = sizing.Design(**{**design.__dict__, "pair_a": ((4, 1), (4, 2))})
    assert sizing.emitter_fault(constants, mirrored, corners["tt"])["output"] < 0


def test_emitter_fault_within_the_swing_of_sub_stage_2(constants, design, corners):
    print("sizing: the output of the halved pair stays below sub-stage 2's tail times R2")
    halved = sizing.Design(**{**design.__dict__, "pair_a": ((4, 2), (4, 1))})
    fault = sizing.emitter_fault(constants, halved, corners["tt"])
    swing = 280e-6 * models.resistance(constants, "rppd", 1, 2.045) / 2
    _, a2 = sizing.gains(constants, design, corners["tt"])
    assert fault["swing"] == pytest.approx(swing)
    assert fault["output"] == pytest.approx(swing * math.tanh(a2 * fault["residual_x1"] / swing))
    assert 0 < fault["output"] < swing < a2 * fault["residual_x1"]
    balanced = sizing.emitter_fault(constants, design, corners["tt"])
    assert balanced["output"] == 0 and not balanced["saturated"]


def test_headroom_by_hand(constants, design, corners):
    slow = corners["slow"]
    room = sizing.headroom(constants, design, slow)
    r1 = models.resistance(constants, "rppd", 0.5, 8.05, "wcs") / 2
    assert room["x1_v"] == pytest.approx(slow.vdd - (240e-6 + 50e-6) / 2 * r1)
    assert 0.2 < room["emitter2_v"] < room["x1_v"] - 0.6


def test_currents_by_hand(design):
    print("sizing: the tails of sub-stage 1 before and after the repair")
    flow = sizing.currents(design)
    assert flow["pair_a_max"] == pytest.approx(240e-6) and flow["pair_a_min"] == pytest.approx(120e-6)
    assert flow["pair_b_min"] == pytest.approx(20e-6 * 17 / 3) and flow["pmos"] == pytest.approx(60e-6)
    earlier = sizing.currents(sizing.read_design(DESIGN4, params=BEFORE_REPAIR))
    assert earlier["pair_a_min"] == pytest.approx(120e-6) and earlier["pair_b_min"] == pytest.approx(110e-6)
    assert earlier["pair_a_max"] == pytest.approx(240e-6) and earlier["pmos"] == pytest.approx(30e-6)


def test_supply_current_by_hand(constants, design):
    divider = 7 * models.resistance(constants, "rhigh", 0.5, 18)
    assert sizing.supply_current(design, constants, 1.5) == pytest.approx((10 + 60 + 240 + 280 + 50 + 20) * 1e-6
                                                                           + 1.5 / divider)


# Spread of k at the minimum-gain end

def test_control_spread_by_hand(constants, design):
    print("sizing: spread of A - B from the kit's mismatch constants, every gm/Id at 10 /V")
    spread = sizing.control_spread(constants, design, {name: 10.0 for name in design.mos})
    tail_a, tail_b = 120e-6, 20e-6 * 17 / 3

    def part(kind, w, l, m):
        vt, factor = models.mos_sigma(constants, kind, w, l, m)
        return math.hypot(10 * vt, factor)

    assert spread["difference"] == pytest.approx(tail_a - tail_b)
    assert spread["k"] == pytest.approx((tail_a - tail_b) / (tail_a + tail_b))
    assert spread["parts"]["XMSA"] == pytest.approx(tail_a * part("hv_nmos", 10, 2, 18))
    assert spread["parts"]["XMDB"] == pytest.approx(tail_b * part("hv_nmos", 10, 2, 3))
    assert spread["parts"]["XMP0"] == pytest.approx((tail_a - tail_b) * part("hv_pmos", 160, 2, 1))
    assert spread["parts"]["XMR"] == pytest.approx((tail_a - tail_b) * part("hv_nmos", 10, 1, 1))
    assert spread["difference_sigma"] == pytest.approx(math.sqrt(sum(value ** 2 for value in spread["parts"].values())))
    assert spread["k_sigma"] == pytest.approx(spread["difference_sigma"] / (tail_a + tail_b))


def test_input_diode_scaled_by_gm_over_id(constants, design):
    values = {name: 10.0 for name in design.mos}
    values["XMDA"] = 20.0
    spread = sizing.control_spread(constants, design, values)
    vt, factor = models.mos_sigma(constants, "hv_nmos", 10, 2, 3)
    assert spread["parts"]["XMDA"] == pytest.approx(120e-6 * 0.5 * math.hypot(20 * vt, factor))


def test_control_spread_before_the_repair(constants):
    earlier = sizing.read_design(DESIGN4, params=BEFORE_REPAIR)
    spread = sizing.control_spread(constants, earlier, {name: 10.0 for name in earlier.mos})
    assert set(spread["parts"]) == {"XMR", "XMTA", "XMCN", "XMP0", "XMPT", "XMDB", "XMSB"}
    assert spread["difference"] == pytest.approx(10e-6)


@pytest.mark.parametrize("value, words", [(None, "no gm/Id of XMSA"), (0.0, "gm/Id of XMSA"), ("7", "gm/Id of XMSA")])
def test_control_spread_rejects_bad_gm_over_id(constants, design, value, words):
    values = {name: 10.0 for name in design.mos}
    if value is None:
        del values["XMSA"]
    else:
        values["XMSA"] = value
    with pytest.raises(sizing.SizingError, match=words):
        sizing.control_spread(constants, design, values)


# Judgement of the sizing limits

GOOD = {"loop_typical": 10.0, "loop_least": 7.0, "range_x1": 0.0945, "raw_x1": 0.021, "ea_area_um2": 68.0,
        "closed_3sigma": 8.3e-3, "tail_margin": 0.001}


def test_limits_met_at_their_edges():
    assert sizing.misses(GOOD) == []


@pytest.mark.parametrize("name, value, words", [
    ("loop_typical", 9.99, "typical corner"),
    ("loop_least", 6.99, "worst corner"),
    ("range_x1", 0.0944, "injector range"),
    ("ea_area_um2", 67.99, "error amplifier"),
    ("closed_3sigma", 8.31e-3, "3 sigma"),
    ("tail_margin", 0.0, "saturation"),
])
def test_limit_just_past(name, value, words):
    print(f"sizing: {name} = {value} must miss")
    found = sizing.misses({**GOOD, name: value})
    assert len(found) == 1 and words in found[0]


def test_missing_figure_fails():
    figures = dict(GOOD)
    del figures["raw_x1"]
    with pytest.raises(sizing.SizingError, match="raw_x1"):
        sizing.misses(figures)


def test_garbled_figure_fails():
    with pytest.raises(sizing.SizingError, match="loop_least"):
        sizing.misses({**GOOD, "loop_least": "7"})


def test_least_tail_finds_the_gain(constants, design, corners):
    corner = corners["res_low"]
    least = sizing.least_tail1(constants, design, corner, 18.0)
    scale = least / sizing.currents(design)["pair_a_max"]
    assert sizing.response(constants, design, corner, tail_scale=scale)["gain_db"] == pytest.approx(18, abs=0.01)


@pytest.mark.parametrize("gain_db, words", [(60.0, "no pair A tail"), (-40.0, "even at")])
def test_least_tail_outside_the_search_fails(constants, design, corners, gain_db, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.least_tail1(constants, design, corners["tt"], gain_db)


def test_stage2_bound_by_hand(constants, design, corners):
    low, high = corners["res_low"], corners["slow"]
    bound = sizing.stage2_bound(constants, design, low, high, 300e6)
    r1 = models.resistance(constants, "rppd", 0.5, 8.05, "wcs") / 2
    first = 1 / (2 * math.pi * r1 * 80e-15)
    assert bound["stage2_bandwidth_hz"] == pytest.approx(1 / math.sqrt(1 / 300e6 ** 2 - 1 / first ** 2))
    spread = models.resistance(constants, "rppd", 1, 2.045, "wcs") / models.resistance(constants, "rppd", 1, 2.045, "bcs")
    assert bound["stage2_least_tail"] == pytest.approx(
        sizing.gbw_bound(bound["stage2_gain_db"], bound["stage2_bandwidth_hz"], 1.03e-12, spread))
    assert bound["stage2_least_tail"] < sizing.currents(design)["stage2"]


def test_stage2_bound_fails_when_the_first_pole_is_too_low(constants, design, corners):
    with pytest.raises(sizing.SizingError, match="pole of R1"):
        sizing.stage2_bound(constants, design, corners["res_low"], corners["slow"], 300e6, c_x1=400e-15)
