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
    paths = sorted(glob.glob(os.path.join(layouts.BUILT, "guard_ring_*.gds")))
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


def relabel_sub(name):
    def change(layout, top, layer):
        for shape in top.shapes(layer(8, 25)).each():
            if shape.text_string == "sub":
                shape.text_string = name
    return change


def test_ring_on_the_named_substrate_passes(tmp_path):
    print("guard_ring: a pair whose ring is labelled vss, checked with --substrate vss")
    path = layouts.altered(CELL, tmp_path, relabel_sub("vss"), "vss")
    name, count, problems = guard_ring.check(path, substrate="vss")
    assert problems == [] and count > 0
    assert guard_ring.main(["--substrate", "vss", path]) == 0


def test_ring_on_sub_fails_when_vss_is_asked(tmp_path, capsys):
    name, count, problems = guard_ring.check(layouts.built(CELL), substrate="vss")
    assert len(problems) == 1 and "the pin sub, not vss" in problems[0]
    assert guard_ring.main(["--substrate", "vss", layouts.built(CELL)]) == 1
    assert "not vss" in capsys.readouterr().out


def test_ring_on_vss_fails_when_sub_is_asked(tmp_path):
    name, count, problems = guard_ring.check(layouts.altered(CELL, tmp_path, relabel_sub("vss"), "vss"))
    assert len(problems) == 1 and "the pin vss, not sub" in problems[0]


def test_empty_substrate_name_fails():
    with pytest.raises(guard_ring.RingError, match="not a net name"):
        guard_ring.check(layouts.built(CELL), substrate="")


BLOCKS = (CELL, layouts.swept("mos_mirror", kind="nmos", ratio="1:4"))


def ring_box(cell, layout):
    """The outer box of a swept cell's ring, from the diffusion drawn in the ring cell itself."""
    return db.Region(cell.shapes(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)


def two_blocks(folder, spacing, joined=True, change=None, name="two_blocks"):
    """Two swept cells side by side in a new top cell, their rings `spacing` um apart (negative: overlapping).

    A Metal1 strap labelled vss joins the two rings' facing sides when `joined`.
    change(layout, blocks) runs before the file is written.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    blocks, x = [], 0.0
    for block_name in BLOCKS:
        source = db.Layout()
        source.read(layouts.built(block_name))
        block = layout.create_cell(block_name)
        block.copy_tree(source.top_cell())
        ring = ring_box(block, layout)
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(x - ring.left, -ring.bottom))))
        blocks.append(block)
        x += ring.width() + spacing

    # join the first ring's right side to the second ring's left side, low enough for both
    if joined:
        edge = ring_box(blocks[0], layout).width()
        top.shapes(layout.layer(8, 0)).insert(db.DBox(edge - 0.5, 1.0, edge + spacing + 0.5, 1.4))
        top.shapes(layout.layer(8, 25)).insert(db.DText("vss", db.DTrans(db.DVector(edge + spacing / 2, 1.2))))
    if change:
        change(layout, blocks)
    path = os.path.join(str(folder), name + ".gds")
    layout.write(path)
    return path


def test_top_cell_of_two_ringed_blocks_passes(tmp_path):
    print("guard_ring: a pair and a mirror in one top cell, rings joined on Metal1 and labelled vss")
    name, count, problems = guard_ring.check(two_blocks(tmp_path, 2.0), substrate="vss")
    assert problems == [] and name == "two_blocks"
    assert count == sum(guard_ring.check(layouts.built(block))[1] for block in BLOCKS)


def test_top_cell_with_one_ring_deleted_fails(tmp_path):
    def delete(layout, blocks):
        for number in (1, 14):
            blocks[1].shapes(layout.layer(number, 0)).clear()
    name, count, problems = guard_ring.check(two_blocks(tmp_path, 2.0, change=delete), substrate="vss")
    assert problems and all("MOS gate" in problem and "no closed p+ ring" in problem for problem in problems)


def test_top_cell_with_one_ring_off_vss_fails(tmp_path):
    name, count, problems = guard_ring.check(two_blocks(tmp_path, 2.0, joined=False), substrate="vss")
    assert len(problems) == 2 and all("not vss" in problem for problem in problems)


def test_abutting_rings_are_two_rings(tmp_path):
    print("guard_ring: two rings that share their facing side")
    path = two_blocks(tmp_path, -0.6)
    assert guard_ring.check(path, substrate="vss")[2] == []

    # remove the contacts of the shared side, which both rings then lack
    def strip(layout, blocks):
        for block, side in zip(blocks, ("right", "left")):
            ring = ring_box(block, layout)
            shapes = block.shapes(layout.layer(6, 0))
            for shape in list(shapes.each()):
                box = shape.dbbox()
                if (box.right < ring.left + 0.6) if side == "left" else (box.left > ring.right - 0.6):
                    shapes.erase(shape)
    bare = two_blocks(tmp_path, -0.6, change=strip, name="bare_wall")
    name, count, problems = guard_ring.check(bare, substrate="vss")
    assert sorted(problem.split()[-2] for problem in problems) == ["left", "right"]
