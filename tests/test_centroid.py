import glob
import os
import sys

import pytest

from lewtile.checks import centroid
from lewtile.checks.gds import GdsError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402


def move_input_unit(shift_um):
    """Move the one input unit of the 1:4 mirror along the row."""
    def change(layout, top, layer):
        core = layout.cell(next(iter(top.each_child_cell())))
        units = sorted((instance for instance in core.each_inst() if layout.cell(instance.cell_index).name.startswith("nmosHV")),
                       key=lambda instance: instance.dcplx_trans.disp.x)
        middle = units[len(units) // 2]
        middle.transform(layouts.db.DTrans(layouts.db.DVector(shift_um, 0)))
    return change


def test_every_swept_cell_passes():
    print("centroid: every swept cell of build/gds with matched groups (a single MIM has none)")
    paths = sorted(path for path in glob.glob(os.path.join(layouts.BUILT, "guard_ring_*.gds"))
                   if "_mim_cap_" not in os.path.basename(path))
    assert paths, "no swept cell; run make layouts first"
    for path in paths:
        name, groups, distance, passed = centroid.check(path)
        assert passed, f"{name}: {distance:.2f} nm"
        assert len(groups) >= 2


def test_aabb_row_by_hand(tmp_path):
    print("centroid: an AABB row of 2 um pitch is 4 um off")
    name, groups, distance, passed = centroid.check(layouts.mos_row(tmp_path, "daabbd", pitch=2.0, name="aabb"))
    assert distance == pytest.approx(4000.0, abs=0.5)
    assert not passed


def test_abba_row_passes(tmp_path):
    name, groups, distance, passed = centroid.check(layouts.mos_row(tmp_path, "dabbad", name="abba"))
    assert passed and distance < 0.01


def test_unit_moved_exactly_five_nm_passes(tmp_path):
    path = layouts.altered(layouts.swept("mos_mirror", ratio="1:4"), tmp_path, move_input_unit(0.005), "five")
    name, groups, distance, passed = centroid.check(path)
    assert distance == pytest.approx(5.0, abs=0.01) and passed


def test_unit_moved_just_past_five_nm_fails(tmp_path):
    print("centroid: the input unit of the 1:4 mirror moved by 6 nm must fail")
    path = layouts.altered(layouts.swept("mos_mirror", ratio="1:4"), tmp_path, move_input_unit(0.006), "six")
    name, groups, distance, passed = centroid.check(path)
    assert distance == pytest.approx(6.0, abs=0.01) and not passed


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_worst_of_two_cells_in_both_orders(tmp_path, capsys, order):
    paths = {"near": layouts.mos_row(tmp_path, "dabbad", name="near"),
             "far": layouts.mos_row(tmp_path, "daabbd", pitch=2.0, name="far")}
    assert centroid.main([paths[key] for key in order]) == 1
    output = capsys.readouterr().out
    assert "largest distance over the cells 4000.00 nm in far" in output
    assert "1 of 2 cells pass" in output


def test_missing_gds_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds")]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    with pytest.raises(GdsError, match="cannot be read"):
        centroid.check(str(path))


def test_missing_pin_label_fails(tmp_path):
    def drop_label(layout, top, layer):
        for cell in layout.each_cell():
            for shape in list(cell.shapes(layer(10, 25)).each()):
                if shape.text_string == "din":
                    cell.shapes(layer(10, 25)).erase(shape)
    path = layouts.altered(layouts.swept("mos_mirror", ratio="1:4"), tmp_path, drop_label, "unlabelled")
    with pytest.raises(centroid.CentroidError, match="no labelled pin"):
        centroid.check(path)


def test_single_group_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="nothing to match"):
        centroid.check(layouts.mos_row(tmp_path, "dadad", name="single", with_b=False))


def test_pin_that_reaches_no_device_fails(tmp_path):
    print("centroid: a row whose b pin reaches no matched device has lost a group")
    with pytest.raises(centroid.CentroidError, match="the pin b reaches no matched device"):
        centroid.check(layouts.mos_row(tmp_path, "dadad", name="lost"))


def test_two_pins_on_one_net_fail(tmp_path):
    with pytest.raises(centroid.CentroidError, match="the pins a and x are one net"):
        centroid.check(layouts.mos_row(tmp_path, "dabbad", name="shorted", extra_label="x"))


def test_resistor_group_drawn_as_dummies_fails(tmp_path, kit, layout):
    print("centroid: a 4-group rppd array whose fourth group is shorted over its bodies, as dummies are, must fail")
    from lewtile.primitives import res_array
    from lewtile.registry import Builder

    core = Builder(kit, layout).draw("res_array", w=1.0, l=3.6, groups=(2, 2, 2, 2))
    units = sorted((instance for instance in core.cell.each_inst()
                    if layout.cell(instance.cell_index).name.startswith("rppd")),
                   key=lambda instance: instance.dcplx_trans.disp.x)
    metal = layout.layer(*kit.layer("Metal1"))
    for instance, group in zip(units[1:-1], res_array.sequence((2, 2, 2, 2))):
        if group == 3:
            box = instance.dbbox()
            core.cell.shapes(metal).insert(layouts.db.DBox(box.center().x - 0.15, box.bottom + 0.2,
                                                           box.center().x + 0.15, box.top - 0.2))
    path = str(tmp_path / "dummy_group.gds")
    core.cell.write(path)
    with pytest.raises(centroid.CentroidError, match="a3 and b3 are one net|a3.*reaches no matched device"):
        centroid.check(path)


def move_instance(prefix, pick, shift_um):
    """Move one device instance of a swept cell's core, chosen by pick from those named prefix."""
    def change(layout, top, layer):
        core = layout.cell(next(iter(top.each_child_cell())))
        units = sorted((instance for instance in core.each_inst() if layout.cell(instance.cell_index).name.startswith(prefix)),
                       key=lambda instance: (instance.dcplx_trans.disp.y, instance.dcplx_trans.disp.x))
        pick(units).transform(layouts.db.DTrans(layouts.db.DVector(shift_um, 0)))
    return change


def test_resistor_unit_moved_fails(tmp_path):
    print("centroid: one rppd unit of a group of two moved by 12 nm puts its group 6 nm off")
    path = layouts.altered(layouts.swept("res_array", w=1.0, l=3.6), tmp_path, move_instance("rppd", lambda units: units[1], 0.012))
    name, groups, distance, passed = centroid.check(path)
    assert distance == pytest.approx(6.0, abs=0.01) and not passed


def test_capacitor_unit_moved_fails(tmp_path):
    print("centroid: the one unit of bit 0 of the 5-bit array moved by 6 nm")
    def centre(units):
        return units[len(units) // 2]
    path = layouts.altered(layouts.swept("cap_array", bits=5), tmp_path, move_instance("cmim", centre, 0.006))
    name, groups, distance, passed = centroid.check(path)
    assert distance == pytest.approx(6.0, abs=0.01) and not passed
