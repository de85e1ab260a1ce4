import pytest

from lewtile.kit import ParameterError
from lewtile.netlist import mirror_devices
from lewtile.primitives.mos_mirror import mos_mirror, parse_ratio, sequence


def index_centroid(row, group):
    places = [index for index, side in enumerate(row) if side == group]
    return sum(places) / len(places), len(places)


@pytest.mark.parametrize("ratio, counts", [
    ("1:1", (2, 2)), ("1:4", (1, 4)), ("1:26", (1, 26)), ("1:32", (1, 32)), ("3:5", (6, 10)), ("2:3", (2, 3)),
    (4, (1, 4)),
])
def test_row_is_symmetric(ratio, counts):
    print(f"mos_mirror: row of ratio {ratio}")
    row = sequence(ratio)
    assert row == row[::-1]
    (centre_a, count_a), (centre_b, count_b) = index_centroid(row, "A"), index_centroid(row, "B")
    assert (count_a, count_b) == counts
    assert centre_a == pytest.approx(centre_b)


def test_fewer_group_is_spread():
    assert "".join(sequence("2:4")) == "BABBAB"


@pytest.mark.parametrize("ratio", ["0:1", "1:0", "a:b", "1:2:3", 1.5, True, "1:80", -2])
def test_bad_ratio_fails(ratio):
    print(f"mos_mirror: ratio {ratio!r} must fail")
    with pytest.raises(ParameterError, match="ratio"):
        sequence(ratio)


def test_ratio_parsed():
    assert parse_ratio("3 : 7") == (3, 7)
    assert parse_ratio(26) == (1, 26)


@pytest.mark.parametrize("arguments, name", [
    ({"fingers": 3}, "fingers"),
    ({"fingers": 0}, "fingers"),
    ({"kind": "nokit"}, "kind"),
    ({"dummies": 0}, "dummies"),
    ({"w": 0.25}, "w"),
    ({"l": 0.44}, "l"),
    ({"ratio": "0:4"}, "ratio"),
])
def test_bad_parameters_fail(kit, layout, arguments, name):
    with pytest.raises(ParameterError, match=name):
        mos_mirror(kit, layout, **arguments)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_area_report_matches_bounding_box(kit, layout, kind):
    print(f"mos_mirror: area report of a {kind} 1:4 mirror against its bounding box")
    drawn = mos_mirror(kit, layout, kind=kind, w=10, l=1, fingers=2, ratio="1:4")
    box = drawn.cell.dbbox()
    for side, value in (("left", box.left), ("bottom", box.bottom), ("right", box.right), ("top", box.top)):
        assert getattr(drawn.area, side) == pytest.approx(value, abs=0.005), side


@pytest.mark.parametrize("ratio, counts", [("1:1", (2, 2)), ("1:4", (1, 4)), ("1:32", (1, 32))])
def test_reference_netlist_counts(ratio, counts):
    lines = mirror_devices("nmos", 10, 1, 2, ratio)
    assert lines == [f"XMIN din g s sub sg13_hv_nmos w=10u l=1u ng=2 m={counts[0]}",
                     f"XMOUT dout g s sub sg13_hv_nmos w=10u l=1u ng=2 m={counts[1]}"]


def test_reference_netlist_of_pmos_ties_the_body_to_the_source():
    assert all(" g s s sg13_hv_pmos " in line for line in mirror_devices("pmos", 20, 2, 2, "1:2"))


@pytest.mark.parametrize("kind, ratio", [("nokit", "1:2"), ("nmos", "1:0"), ("nmos", "1/2")])
def test_reference_netlist_rejects_bad_parameters(kind, ratio):
    with pytest.raises(ValueError):
        mirror_devices(kind, 10, 1, 2, ratio)
