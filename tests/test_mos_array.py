import glob
import os
import sys

import klayout.db as db
import pytest

from lewtile.kit import ParameterError
from lewtile.primitives import mos_array
from lewtile.registry import reference as write
from lewtile.sweep import SWEEP, names

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

GROUPS = [(1, 28, 5, 2, 2), (1, 26, 5, 2, 2), (1, 26, 5, 1, 2), (17, 18, 3, 3), (8, 8, 8), (8, 8), (4, 4), (1, 4), (2, 3), (3, 5, 7)]


@pytest.mark.parametrize("groups", GROUPS)
def test_row_shares_one_centre(groups):
    print(f"mos_array: groups {groups}")
    row, halved = mos_array.plan(groups)
    assert row == row[::-1]
    for group, count in enumerate(groups):
        places = [index for index, value in enumerate(row) if value == group]
        drawn = len(places) + (1 if group in halved else 0)
        assert drawn == count, (group, places, halved)
        if places:
            assert sum(places) / len(places) == pytest.approx((len(row) - 1) / 2)
    odd = [group for group, count in enumerate(groups) if count % 2]
    assert halved == odd[1:]


@pytest.mark.parametrize("groups", GROUPS)
def test_every_group_is_spread_over_each_half(groups):
    row, _ = mos_array.plan(groups)
    half = row[:len(row) // 2]
    for group in set(half):
        places = [index for index, value in enumerate(half) if value == group]
        for number, place in enumerate(places):
            assert abs(place - (number + 0.5) * len(half) / len(places)) <= 1.5, (groups, group, half)


@pytest.mark.parametrize("arguments, words", [
    ({"groups": (4,)}, "two groups"),
    ({"groups": (4, 0)}, "two groups"),
    ({"groups": (1, 4), "gates": (0,)}, "gate net"),
    ({"groups": (1, 4), "gates": (0, 2)}, "gate net"),
    ({"groups": (1, 1, 1, 1, 1, 1, 1, 1, 1), "w": 8.0}, "drain tracks"),
    ({"groups": (100, 21)}, "the most"),
    ({"groups": "1:4"}, "groups"),
])
def test_bad_arrays_fail(builder, arguments, words):
    with pytest.raises(ParameterError, match=words):
        builder.draw("mos_array", **arguments)


def test_reference_netlist_keeps_each_group_on_its_nets():
    ports, lines = mos_array.reference("pmos", 20.0, 1.0, 2, (8, 8), (0, 1), 1, 1)
    assert ports == ("d0", "d1", "g0", "g1", "s", "sub")
    assert lines == ["XM0 d0 g0 s s sg13_hv_pmos w=20u l=1u ng=2 m=8", "XM1 d1 g1 s s sg13_hv_pmos w=20u l=1u ng=2 m=8"]


def test_reference_netlist_rejects_what_the_layout_rejects(kit, builder):
    with pytest.raises(ParameterError):
        builder.draw("mos_array", groups=(4, 4), gates=(1, 1))
    with pytest.raises(ParameterError):
        write("mos_array", "cell", kit, groups=(4, 4), gates=(1, 1))


def finger_widths(kit, path):
    """Width across the channel of every gate over active in a GDS, in um."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    active = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    return [round(gate.bbox().height() * layout.dbu, 4) for gate in (active & poly).merged().each()]


def test_every_drawn_finger_keeps_the_width_of_its_unit(kit):
    print("mos_array: every gate of every swept MOS cell against its w / fingers")
    checked = 0
    for entry in SWEEP:
        if entry.primitive not in ("mos_array", "mos_mirror"):
            continue
        parameters = dict({"w": 10.0, "fingers": 2}, **entry.parameters)
        width = round(parameters["w"] / parameters["fingers"], 4)
        found = finger_widths(kit, layouts.built(names(entry)[1]))
        assert found and set(found) == {width}, (names(entry)[1], sorted(set(found)), width)
        checked += len(found)
    print(f"mos_array: {checked} fingers checked")


def test_half_units_keep_the_finger_width(kit, builder, tmp_path):
    print("mos_array: groups of 1, 3 and 5 units draw the second and third odd groups as halves of 5 um fingers")
    drawn = builder.draw("mos_array", groups=(1, 3, 5))
    path = str(tmp_path / "halves.gds")
    drawn.cell.write(path)
    assert set(finger_widths(kit, path)) == {5.0}


def test_every_swept_array_is_centred():
    from lewtile.checks import centroid

    for entry in SWEEP:
        if entry.primitive == "mos_array":
            name, groups, distance, passed = centroid.check(layouts.built(names(entry)[1]))
            assert passed and len(groups) == len(entry.parameters["groups"]), name
