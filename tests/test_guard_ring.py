import glob
import os
import sys

import klayout.db as db
import pytest

from lewtile.checks import guard_ring
from lewtile.checks.gds import GdsError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

CELL = layouts.swept("hbt_pair", pattern="1d", units=4)


def ring_sides(layout, top, layer):
    return sorted((shape for shape in top.shapes(layer(1, 0)).each()), key=lambda shape: shape.dbbox().left)


def test_every_swept_cell_passes():
    print("guard_ring: every swept cell of build/gds")
    paths = sorted(glob.glob(os.path.join(layouts.BUILT, "*.gds")))
    assert paths, "no swept cell; run make layouts first"
    for path in paths:
        name, count, problems = guard_ring.check(path)
        assert problems == [], name
        assert count > 0


def test_deleted_ring_fails(tmp_path):
    print("guard_ring: a pair whose ring is deleted must fail, its own PCell rings do not count")
    def delete(layout, top, layer):
        for number in (1, 14):
            top.shapes(layer(number)).clear()
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, delete, "no_ring"))
    assert problems and all("no closed p+ ring" in problem for problem in problems)


def test_ring_with_a_gap_fails(tmp_path):
    def cut(layout, top, layer):
        shapes = top.shapes(layer(1, 0))
        bottom = min(shapes.each(), key=lambda shape: shape.dbbox().bottom)
        box = bottom.dbbox()
        middle = box.center().x
        shapes.erase(bottom)
        shapes.insert(db.DBox(box.left, box.bottom, middle - 0.5, box.top))
        shapes.insert(db.DBox(middle + 0.5, box.bottom, box.right, box.top))
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, cut, "gap"))
    assert problems and "no closed p+ ring" in problems[0]


def test_side_without_contacts_fails(tmp_path):
    def strip(layout, top, layer):
        shapes = top.shapes(layer(6, 0))
        lowest = min(shape.dbbox().bottom for shape in shapes.each())
        for shape in [shape for shape in shapes.each() if shape.dbbox().bottom == lowest]:
            shapes.erase(shape)
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, strip, "uncontacted"))
    assert problems == [problem for problem in problems if "bottom side" in problem] and problems


def test_device_outside_the_ring_fails(tmp_path):
    def add(layout, top, layer):
        core = layout.cell(next(iter(top.each_child_cell())))
        unit = next(instance for instance in core.each_inst() if layout.cell(instance.cell_index).name.startswith("npn13G2"))
        top.insert(db.DCellInstArray(unit.cell_index, db.DTrans(db.DVector(0, 40))))
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, add, "outside"))
    assert len(problems) == 1 and "npn13G2" in problems[0]


def test_ring_off_the_sub_pin_fails(tmp_path):
    def unlabel(layout, top, layer):
        for cell in layout.each_cell():
            for shape in list(cell.shapes(layer(8, 25)).each()):
                if shape.text_string == "sub":
                    cell.shapes(layer(8, 25)).erase(shape)
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, unlabel, "unlabelled"))
    assert len(problems) == 1 and "not sub" in problems[0]


def test_missing_gds_fails(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "none.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_cell_without_devices_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    with pytest.raises(guard_ring.RingError, match="no npn13G2, MOS, rppd or MIM"):
        guard_ring.check(path)


@pytest.mark.parametrize("cell, kind", [(layouts.swept("res_array", w=1.0, l=3.6), "rppd body"), (layouts.swept("cap_array", bits=4), "MIM plate")])
def test_deleted_ring_around_passives_fails(tmp_path, cell, kind):
    print(f"guard_ring: {cell} with its ring deleted")
    def delete(layout, top, layer):
        for number in (1, 14):
            top.shapes(layer(number)).clear()
    name, count, problems = guard_ring.check(layouts.altered(cell, tmp_path, delete, "no_ring"))
    assert problems and all(kind in problem for problem in problems)
