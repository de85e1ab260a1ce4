import pytest

from lewtile.kit import ParameterError
from lewtile.primitives.hbt_pair import sequence


def centroid(rows, side):
    points = [(column, row) for row, sides in enumerate(rows) for column, value in enumerate(sides) if value == side]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)), len(points)


@pytest.mark.parametrize("pattern", ["1d", "2d"])
@pytest.mark.parametrize("units", [2, 4, 8])
def test_sequence_is_common_centroid(pattern, units):
    print(f"hbt_pair: {pattern} pattern of {units} units per side")
    rows = sequence(units, pattern)
    (centre_a, count_a), (centre_b, count_b) = centroid(rows, "A"), centroid(rows, "B")
    assert count_a == count_b == units
    assert centre_a == pytest.approx(centre_b)


@pytest.mark.parametrize("arguments, name", [
    ({"units": 3}, "units"),
    ({"units": 16}, "units"),
    ({"pattern": "3d"}, "pattern"),
    ({"nx_a": 0}, "Nx"),
    ({"nx_b": 11}, "Nx"),
    ({"nx_a": 1.5}, "nx_a"),
    ({"pattern": "2d", "nx_a": 1, "nx_b": 2}, "one Nx"),
    ({"dummies": 0}, "dummies"),
])
def test_bad_parameters_fail(builder, arguments, name):
    print(f"hbt_pair: {arguments} must fail")
    with pytest.raises(ParameterError, match=name):
        builder.draw("hbt_pair", **arguments)


@pytest.mark.parametrize("pattern", ["1d", "2d"])
def test_area_report_matches_bounding_box(builder, pattern):
    print(f"hbt_pair: area report of a {pattern} pair of 4 units against its bounding box")
    drawn = builder.draw("hbt_pair", nx_a=2, nx_b=2, units=4, dummies=1, pattern=pattern)
    box = drawn.cell.dbbox()
    for reported, measured in ((drawn.area.left, box.left), (drawn.area.bottom, box.bottom),
                               (drawn.area.right, box.right), (drawn.area.top, box.top)):
        assert abs(reported - measured) <= 0.005 + 1e-9


def test_ring_area_report_matches_bounding_box(builder):
    pair = builder.draw("hbt_pair", units=2, pattern="1d")
    ring = builder.draw("guard_ring", enclosed=pair)
    box = ring.cell.dbbox()
    assert abs(ring.area.left - box.left) <= 0.005 + 1e-9
    assert abs(ring.area.top - box.top) <= 0.005 + 1e-9
    assert set(ring.pins) == {"c1", "c2", "b1", "b2", "e", "sub"}


@pytest.mark.parametrize("arguments, name", [
    ({"width": 0.25}, "width"),
    ({"pitch": 0.3}, "pitch"),
    ({"gap": 0.35}, "gap"),
    ({"width": "wide"}, "width"),
    ({"enclosed": None}, "enclosed"),
])
def test_ring_bad_parameters_fail(builder, arguments, name):
    pair = builder.draw("hbt_pair", units=2)
    with pytest.raises(ParameterError, match=name):
        builder.draw("guard_ring", **dict({"enclosed": pair}, **arguments))


def test_pins_are_labelled_in_the_top_cell(kit, layout, builder):
    pair = builder.draw("hbt_pair", units=2)
    ring = builder.draw("guard_ring", enclosed=pair)
    labels = set()
    for metal in ("Metal1", "Metal3", "Metal4"):
        index = layout.layer(*kit.layer(metal, "text"))
        labels |= {shape.text_string for shape in ring.cell.shapes(index).each() if shape.is_text()}
    assert labels == {"c1", "c2", "b1", "b2", "e", "sub"}


@pytest.mark.parametrize("nx_a, nx_b", [(1, 1), (1, 8), (8, 1), (3, 5)])
def test_sides_of_any_legal_nx_share_one_centroid(kit, builder, tmp_path, nx_a, nx_b):
    print(f"hbt_pair: a 1-D pair of Nx {nx_a} against Nx {nx_b}")
    from lewtile.checks import centroid

    ring = builder.draw("guard_ring", enclosed=builder.draw("hbt_pair", units=2, nx_a=nx_a, nx_b=nx_b))
    path = str(tmp_path / "ratioed.gds")
    ring.cell.write(path)
    name, groups, distance, passed = centroid.check(path)
    assert passed and set(groups) == {"c1", "c2"}
    assert groups["c2"][2] / groups["c1"][2] == pytest.approx(nx_b / nx_a)
