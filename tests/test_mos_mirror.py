import pytest

from lewtile.kit import ParameterError
from lewtile.primitives.mos_mirror import reference, sequence
from lewtile.registry import parse_ratio

RATIOS = [("1:1", (2, 2)), ("1:4", (1, 4)), ("1:26", (1, 26)), ("1:32", (1, 32)), ("3:5", (6, 10)), ("2:3", (2, 3)),
          (4, (1, 4)), ("2:4", (2, 4))]


def index_centroid(row, group):
    places = [index for index, side in enumerate(row) if side == group]
    return sum(places) / len(places), len(places)


def row_of(ratio):
    return sequence(parse_ratio("mos_mirror", "ratio", ratio))


@pytest.mark.parametrize("ratio, counts", RATIOS)
def test_row_is_symmetric(ratio, counts):
    print(f"mos_mirror: row of ratio {ratio}")
    row = row_of(ratio)
    assert row == row[::-1]
    (centre_a, count_a), (centre_b, count_b) = index_centroid(row, "A"), index_centroid(row, "B")
    assert (count_a, count_b) == counts
    assert centre_a == pytest.approx(centre_b)


def test_fewer_group_is_spread():
    assert "".join(row_of("2:4")) == "BABBAB"


@pytest.mark.parametrize("ratio, counts", RATIOS)
def test_fewer_group_is_spread_at_every_ratio(ratio, counts):
    print(f"mos_mirror: the fewer group of {ratio} lies within one place of an even spread over each half")
    row = row_of(ratio)
    half = row[:len(row) // 2]
    fewer = min(set(half), key=half.count)
    places = [index for index, side in enumerate(half) if side == fewer]
    if len(places) == len(half):
        return
    for number, place in enumerate(places):
        assert abs(place - (number + 0.5) * len(half) / len(places)) <= 1, (ratio, "".join(row))


@pytest.mark.parametrize("ratio", ["0:1", "1:0", "a:b", "1:2:3", 1.5, True, -2])
def test_bad_ratio_fails(builder, ratio):
    print(f"mos_mirror: ratio {ratio!r} must fail")
    with pytest.raises(ParameterError, match="ratio"):
        builder.draw("mos_mirror", ratio=ratio)


def test_too_many_units_fail(builder):
    with pytest.raises(ParameterError, match="ratio"):
        builder.draw("mos_mirror", ratio="1:120")


def test_ratio_parsed():
    assert parse_ratio("mos_mirror", "ratio", "3 : 7") == (3, 7)
    assert parse_ratio("mos_mirror", "ratio", 26) == (1, 26)


@pytest.mark.parametrize("arguments, name", [
    ({"fingers": 3}, "fingers"),
    ({"fingers": 0}, "fingers"),
    ({"kind": "nokit"}, "kind"),
    ({"dummies": 0}, "dummies"),
    ({"w": 0.25}, "w"),
    ({"l": 0.44}, "l"),
    ({"ratio": "0:4"}, "ratio"),
])
def test_bad_parameters_fail(builder, arguments, name):
    with pytest.raises(ParameterError, match=name):
        builder.draw("mos_mirror", **arguments)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_area_report_matches_bounding_box(builder, kind):
    print(f"mos_mirror: area report of a {kind} 1:4 mirror against its bounding box")
    drawn = builder.draw("mos_mirror", kind=kind, w=10, l=1, fingers=2, ratio="1:4")
    box = drawn.cell.dbbox()
    for side, value in (("left", box.left), ("bottom", box.bottom), ("right", box.right), ("top", box.top)):
        assert getattr(drawn.area, side) == pytest.approx(value, abs=0.005), side


def mirror_lines(kind, ratio, w=10.0, l=1.0, fingers=2):
    _, lines = reference(kind, w, l, fingers, parse_ratio("mos_mirror", "ratio", ratio), 1)
    return lines


@pytest.mark.parametrize("ratio, counts", [("1:1", (2, 2)), ("1:4", (1, 4)), ("1:32", (1, 32))])
def test_reference_netlist_counts(ratio, counts):
    assert mirror_lines("nmos", ratio) == [f"XMIN din g s sub sg13_hv_nmos w=10u l=1u ng=2 m={counts[0]}",
                                           f"XMOUT dout g s sub sg13_hv_nmos w=10u l=1u ng=2 m={counts[1]}"]


@pytest.mark.parametrize("ratio, counts", [("1:2", (1, 2)), ("2:5", (2, 5)), ("5:2", (5, 2)), ("3:5", (6, 10))])
def test_reference_netlist_of_pmos_keeps_input_and_output_apart(ratio, counts):
    print(f"mos_mirror: pmos {ratio} has {counts[0]} input and {counts[1]} output units")
    assert mirror_lines("pmos", ratio, w=20, l=2) == [
        f"XMIN din g s s sg13_hv_pmos w=20u l=2u ng=2 m={counts[0]}",
        f"XMOUT dout g s s sg13_hv_pmos w=20u l=2u ng=2 m={counts[1]}"]


@pytest.mark.parametrize("arguments", [{"kind": "nokit"}, {"ratio": "1:0"}, {"ratio": "1/2"}, {"fingers": 3}])
def test_reference_netlist_rejects_what_the_layout_rejects(kit, builder, arguments):
    from lewtile.registry import reference as write

    with pytest.raises(ParameterError):
        builder.draw("mos_mirror", **arguments)
    with pytest.raises(ParameterError):
        write("mos_mirror", "cell", kit, **arguments)
