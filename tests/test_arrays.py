import math
import os
import subprocess
import sys

import pytest

from lewtile import models
from lewtile.kit import ParameterError
from lewtile.primitives import cap_array, res_array
from lewtile.primitives.cap_array import assignment, unit_side
from lewtile.primitives.res_array import assign_tracks, chain, sequence
from lewtile.sweep import SWEEP, names
from lewtile.spice import model_lines, read_corners, write_spiceinit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "primitives")
NETLISTS = os.path.join(ROOT, "build", "netlist")
CASES = os.path.join(ROOT, "tests", "cases")


# rppd array

@pytest.mark.parametrize("groups", [(2, 2), (4, 4), (2, 2, 2), (4, 4, 4), (6, 6, 6, 6), (2, 2, 10, 4), (10, 4), (3, 8)])
def test_resistor_row_shares_one_centre(groups):
    print(f"res_array: groups of {groups} units")
    row = sequence(groups)
    assert row == row[::-1]
    centres = set()
    for group in set(row):
        places = [index for index, value in enumerate(row) if value == group]
        assert len(places) == groups[group]
        centres.add(sum(places) / len(places))
    assert len(centres) == 1


def test_chain_alternates_ends():
    assert chain([5, 1, 3]) == [(1, "bottom", "top"), (3, "top", "bottom"), (5, "bottom", "top")]


def test_tracks_never_overlap():
    spans = [(0, 10), (5, 15), (11, 20), (0, 3)]
    tracks = assign_tracks(spans)
    for first in range(len(spans)):
        for second in range(first + 1, len(spans)):
            if tracks[first] == tracks[second]:
                (a, b), (c, d) = sorted([spans[first], spans[second]])
                assert b < c


@pytest.mark.parametrize("arguments, name", [
    ({"groups": (3, 3)}, "odd"), ({"groups": (2, 0)}, "groups"), ({"groups": ()}, "groups"),
    ({"groups": (2,) * 9}, "groups"), ({"groups": 2}, "groups"),
    ({"w": 0.495}, "w"), ({"l": 0.495}, "l"), ({"dummies": 0}, "dummies"), ({"taps": [(0, 2)]}, "taps"),
    ({"taps": [(2, 1)]}, "taps"), ({"taps": ["x"]}, "taps"), ({"device": "nokit"}, "device"),
    ({"device": "rhigh", "l": 0.95}, "l"), ({"connection": "parallel", "taps": [(0, 1)]}, "taps"),
])
def test_bad_resistor_parameters_fail(builder, arguments, name):
    with pytest.raises(ParameterError, match=name):
        builder.draw("res_array", **arguments)


def test_resistor_area_report_matches_bounding_box(builder):
    drawn = builder.draw("res_array", w=1, l=3.6, groups=(4, 4, 4), taps=[(1, 2)])
    box = drawn.cell.dbbox()
    for side, value in (("left", box.left), ("bottom", box.bottom), ("right", box.right), ("top", box.top)):
        assert getattr(drawn.area, side) == pytest.approx(value, abs=0.005), side
    assert set(drawn.pins) == {"a0", "b0", "a1", "b1", "a2", "b2", "t1_2"}


def test_resistor_reference_netlist_counts():
    ports, lines = res_array.reference("rppd", 1.0, 3.6, (4, 4, 4), "series", 1, ((1, 2),))
    for group in range(3):
        assert len([line for line in lines if line.startswith(f"XR{group}_")]) == 4
    assert "XR1_2 j1_1 t1_2 sub rppd w=1u l=3.6u" in lines
    assert ports == ("a0", "b0", "a1", "b1", "a2", "b2", "t1_2", "sub")


def test_resistor_reference_netlist_rejects_what_the_layout_rejects(kit):
    from lewtile.registry import reference as write

    with pytest.raises(ParameterError, match="groups"):
        write("res_array", "cell", kit, w=1, l=3.6, groups=(0, 2))


# cap_cmim array

def test_unit_side_by_hand():
    print("cap_array: the 100 fF unit against 1.5 fF/um2 and 0.04 fF/um from the model")
    constants = models.read()
    side = unit_side(100.0, constants)
    capacitance = 1.5 * side ** 2 + 0.04 * 4 * side
    assert capacitance == pytest.approx(100.0, abs=0.15)
    assert side == pytest.approx(8.11, abs=0.005)
    _, lines = cap_array.reference(5, 100.0)
    assert lines[0] == f"XC0 top0 bot cap_cmim w={side:g}u l={side:g}u m=1"


@pytest.mark.parametrize("unit_ff", [0, -1, float("nan"), "100", True])
def test_bad_unit_fails(builder, unit_ff):
    with pytest.raises(ParameterError, match="unit_ff"):
        builder.draw("cap_array", unit_ff=unit_ff)


@pytest.mark.parametrize("bits", [1, 8, 2.5, True])
def test_bad_bits_fail(builder, bits):
    with pytest.raises(ParameterError, match="bits"):
        builder.draw("cap_array", bits=bits)


@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6])
def test_every_bit_shares_the_centre(bits):
    print(f"cap_array: {bits} bits")
    places, rows, columns = assignment(bits)
    assert rows % 2 and columns % 2
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for bit in range(bits):
        mine = [place for place, value in places.items() if value == bit]
        assert len(mine) == 2 ** bit
        assert sum(row for row, _ in mine) / len(mine) == pytest.approx(centre[0])
        assert sum(column for _, column in mine) / len(mine) == pytest.approx(centre[1])


def test_capacitor_reference_netlist_counts():
    ports, lines = cap_array.reference(5, 100.0)
    assert lines[0] == "XC0 top0 bot cap_cmim w=8.11u l=8.11u m=1"
    assert [int(line.split("m=")[1]) for line in lines] == [1, 2, 4, 8, 16]
    assert ports == ("top0", "top1", "top2", "top3", "top4", "bot")


def test_capacitor_area_report_matches_bounding_box(builder):
    drawn = builder.draw("cap_array", bits=3, unit_ff=50.0)
    box = drawn.cell.dbbox()
    for side, value in (("left", box.left), ("bottom", box.bottom), ("right", box.right), ("top", box.top)):
        assert getattr(drawn.area, side) == pytest.approx(value, abs=0.005), side


# the benches against hand calculations, on the reference netlists

def run_bench(tmp_path, bench, cell, folder=BENCHES):
    netlist = os.path.join(NETLISTS, cell + ".spice")
    if not os.path.isfile(netlist):
        pytest.fail(f"no reference netlist {netlist}; run make netlists first")
    corner = read_corners(os.path.join(ROOT, "signoff", "primitives.limits.toml"))[0]
    title, _, body = open(os.path.join(folder, bench + ".sp")).read().partition("\n")
    body = body.replace("CELL", cell)
    deck = "\n".join([title, *model_lines(corner), ".temp 27", f".param vdd={corner.vdd}", f".include {netlist}", body])
    (tmp_path / "deck.sp").write_text(deck)
    write_spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:]
    from lewtile.spice import check_output
    return check_output(result.stdout, ())


def test_res_ratio_against_the_drawn_squares(tmp_path):
    print("res_ratio: each group of R1 against two parallel units of 260 ohm/sq x 8.05 um / 0.512 um + 2 x 70 ohm")
    figures = run_bench(tmp_path, "res_ratio", layouts.swept("res_array", w=0.5, l=8.05))
    constants = models.read()
    hand = models.resistance(constants, "rppd", 0.5, 8.05) / 2
    assert hand == pytest.approx((260 * 8.05 / 0.512 + 2 * 35 / 0.5) / 2)
    assert figures["r_group0_ohm"] == pytest.approx(hand, rel=0.02)
    assert abs(figures["error_pct"]) < 0.01


def test_rhigh_chain_against_its_squares(tmp_path):
    print("res_array: a chain of 4 rhigh units of 45 um against 4 x (1360 ohm/sq x 45 um / 0.5 um + heads)")
    figures = run_bench(tmp_path, "chain_resistance", layouts.swept("res_array", device="rhigh", l=45.0), CASES)
    constants = models.read()
    hand = 4 * models.resistance(constants, "rhigh", 0.5, 45.0)
    squares = 4 * 45.0 / (0.5 + constants.width_delta["rhigh"] * 1e6)
    assert hand == pytest.approx(1360 * squares + 4 * 2 * 80 / 0.5)
    assert figures["r_chain_ohm"] == pytest.approx(hand, rel=0.02)


def test_tail_bank_against_its_unit_counts(tmp_path):
    print("mos_array: each group of the tail bank against its count of 10 uA units")
    figures = run_bench(tmp_path, "bank_currents", layouts.swept("mos_array", groups=(1, 28, 5, 2, 2)), CASES)
    for name, count in (("i1_ua", 28), ("i2_ua", 5), ("i3_ua", 2), ("i4_ua", 2)):
        assert figures[name] == pytest.approx(10 * count, rel=0.01), name


def test_ratioed_pair_against_its_emitter_ratio(tmp_path):
    print("hbt_pair: the base-emitter difference of a 1:8 pair at equal currents against V_T ln 8")
    figures = run_bench(tmp_path, "delta_vbe", layouts.swept("hbt_pair", nx_a=1, nx_b=8), CASES)
    hand = models.thermal_voltage(27.0) * math.log(8) * 1000
    assert figures["delta_vbe_mv"] == pytest.approx(hand, rel=0.05)


def test_cap_ratio_against_the_model(tmp_path):
    print("cap_ratio: bit 4 against 16 units of 1.5 fF/um2 and 0.04 fF/um")
    figures = run_bench(tmp_path, "cap_ratio", layouts.swept("cap_array", bits=5))
    side = unit_side(100.0, models.read())
    hand = 16 * (1.5 * side ** 2 + 0.04 * 4 * side)
    assert figures["c_bit4_ff"] == pytest.approx(hand, rel=0.02)
    assert abs(figures["dnl_lsb"]) < 0.01


@pytest.mark.parametrize("cell", [names(entry)[1] for entry in SWEEP if entry.primitive == "res_array"])
def test_every_resistor_dummy_is_tied_to_sub(cell):
    print(f"res_array: every shorted body of {cell} is on sub, so that no dummy floats")
    from lewtile.checks.centroid import Connectivity

    connectivity = Connectivity(layouts.built(cell), cell)
    heads = connectivity.layers["GatPoly"]
    dummies = 0
    for body in connectivity.polygons(connectivity.layers["PolyRes"]):
        nets = []
        for head in (heads & connectivity.db.Region(body).sized(2)).merged().each():
            centre = head.bbox().center()
            nets.append(connectivity.net_at("GatPoly", centre.x * connectivity.layout.dbu,
                                            centre.y * connectivity.layout.dbu))
        if nets[0].cluster_id == nets[1].cluster_id:
            dummies += 1
            assert connectivity.label(nets[0]) == "sub", body.bbox()
    assert dummies >= 2


def test_mim_cap_against_the_model(tmp_path):
    print("mim_cap: CS of 32.5 x 32.5 um against 1.5 fF/um2 and 0.04 fF/um at the typical corner")
    figures = run_bench(tmp_path, "mim_capacitance", layouts.swept("mim_cap", w=32.5), CASES)
    hand = 1.5 * 32.5 ** 2 + 0.04 * 4 * 32.5
    assert figures["c_ff"] == pytest.approx(hand, rel=0.02)


def test_mim_cap_reference_and_area(builder):
    from lewtile.registry import lookup

    drawn = builder.draw("mim_cap", w=7.0, l=7.0)
    ports, lines = lookup("mim_cap").reference(w=7.0, l=7.0)
    assert ports == ("top", "bot") and lines == ["XC0 top bot cap_cmim w=7u l=7u"]
    box = drawn.cell.dbbox()
    for side, value in (("left", box.left), ("bottom", box.bottom), ("right", box.right), ("top", box.top)):
        assert getattr(drawn.area, side) == pytest.approx(value, abs=0.005), side
