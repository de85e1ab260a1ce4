import dataclasses
import os

import klayout.db as db
import pytest

from blocks.vga_stage import layout as stage
from lewtile.checks import fingers, guard_ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "vga_stage.gds")
NETLIST = os.path.join(ROOT, "build", "netlist", "vga_stage.spice")
CORE = "guard_ring_hbt_pair_1d_u4_nxa2_nxb2_d1_w0p6_g0p6_p0p36"


def built():
    if not os.path.isfile(GDS):
        pytest.fail(f"no {GDS}; run make stage first")
    return GDS


def test_every_drawn_finger_has_its_schematic_width():
    print("stage: every MOS finger of the layout against its schematic's w/ng and l (R22)")
    result = fingers.check(built(), NETLIST, "vga_stage")
    assert result.passed, result


def test_guard_ring_check_passes_the_clean_stage():
    print("stage: every device of the stage lies in a ring that reaches vss (R25)")
    name, devices, problems = guard_ring.check(built(), "vga_stage", substrate="vss")
    assert devices > 300 and not problems, problems


def test_guard_ring_check_fails_without_the_core_ring(tmp_path):
    print("stage: with pair A's ring deleted, the guard ring check fails (R25)")
    layout = db.Layout()
    layout.read(built())
    ring = layout.cell(CORE)
    assert ring is not None, f"the stage has no {CORE}"
    ring.clear_shapes()
    path = str(tmp_path / "no_core_ring.gds")
    layout.write(path)
    name, devices, problems = guard_ring.check(path, "vga_stage", substrate="vss")
    assert problems and any("no closed p+ ring" in problem for problem in problems), problems


def test_the_table_names_every_instance():
    print("stage: an instance that the table does not name stops the build with its name")
    _, instances = stage.read_netlist(NETLIST)
    stage.check_table(instances)
    extra = dict(instances, XQZ9=dataclasses.replace(instances["XQA1"], name="XQZ9"))
    with pytest.raises(stage.LayoutError, match="XQZ9"):
        stage.check_table(extra)


def test_a_group_that_no_instance_fills_stops_the_build():
    print("stage: a group of the table whose instance the netlist lacks stops the build with its name")
    _, instances = stage.read_netlist(NETLIST)
    del instances["XR2N"]
    block = next(block for block in stage.TABLE if block.name == "r2")
    with pytest.raises(stage.LayoutError, match="XR2N"):
        stage.block_parameters(block, instances)


def test_blocks_take_their_sizes_from_the_netlist():
    print("stage: the tail bank's groups and R1's units come from the netlist's m and w")
    _, instances = stage.read_netlist(NETLIST)
    bank = next(block for block in stage.TABLE if block.name == "tail_bank")
    parameters, nets, _ = stage.block_parameters(bank, instances)
    assert parameters["groups"] == (1, 28, 5, 2, 2)
    assert parameters["w"] == pytest.approx(10.0) and parameters["l"] == pytest.approx(1.0)
    assert nets["d1"] == "e2" and nets["g0"] == "iref" and nets["s"] == "vss"
    loads = next(block for block in stage.TABLE if block.name == "r1")
    parameters, nets, _ = stage.block_parameters(loads, instances)
    assert parameters["groups"] == (2, 2) and parameters["w"] == pytest.approx(0.5)
    assert nets == {"a0": "vdd", "b0": "x1p", "a1": "vdd", "b1": "x1n"}


def test_a_size_that_is_not_swept_stops_the_build():
    print("stage: a finger width that differs between the groups of one array stops the build")
    _, instances = stage.read_netlist(NETLIST)
    instances["XMTE"] = dataclasses.replace(instances["XMTE"], params=dict(instances["XMTE"].params, w=12.0))
    bank = next(block for block in stage.TABLE if block.name == "tail_bank")
    with pytest.raises(stage.LayoutError, match="finger width"):
        stage.block_parameters(bank, instances)


def test_every_port_is_labelled_in_the_top_cell():
    print("stage: every port of the subcircuit has a label on metal in the top cell")
    ports, _ = stage.read_netlist(NETLIST)
    layout = db.Layout()
    layout.read(built())
    top = layout.cell("vga_stage")
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.add(shape.text.string)
    assert set(ports) <= texts, set(ports) - texts


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(".subckt vga_stage vdd vss\nXQA1 a b npn13G2 Nx=2\n.ends\n")
    with pytest.raises(stage.LayoutError, match="nodes"):
        stage.read_netlist(str(path))
    with pytest.raises(stage.LayoutError, match="no netlist"):
        stage.read_netlist(str(tmp_path / "none.spice"))


def test_every_block_is_a_swept_cell():
    print("stage: every block of the layout is a swept cell of signoff/primitives.toml, signed off on its own")
    import json

    report = os.path.join(ROOT, "build", "gds", "vga_stage.layout.json")
    with open(report) as handle:
        blocks = json.load(handle)["blocks"]
    assert len(blocks) == len(stage.TABLE)
    assert [name for name, block in blocks.items() if not block["swept"]] == []


def routed_metal5_over_mims(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("vga_stage")
    # copy the regions, which would otherwise go with the layout
    mims = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0))).merged()
    routed = db.Region(top.shapes(layout.find_layer(67, 0))).merged()
    return mims, routed & mims


def test_no_routed_metal5_lies_over_a_mim():
    print("stage: the top cell draws no Metal5 over CS or CEA, so each MIM has one bottom terminal")
    mims, over = routed_metal5_over_mims(built())
    assert mims.count() == 2
    assert over.is_empty(), [str(polygon) for polygon in over.each()]


def test_a_branch_over_a_mim_is_found(tmp_path):
    print("stage: a Metal5 strip of the top cell laid over CS is found")
    layout = db.Layout()
    layout.read(built())
    top = layout.cell("vga_stage")
    mim = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0))).merged().bbox()
    top.shapes(layout.find_layer(67, 0)).insert(db.Box(mim.right - 500, mim.bottom, mim.right + 500, mim.top))
    path = str(tmp_path / "stage.gds")
    layout.write(path)
    _, over = routed_metal5_over_mims(path)
    assert not over.is_empty()
