import glob
import os
import sys

import klayout.db as db
import pytest

from lewtile.kit import ParameterError
from lewtile.primitives import cap_array, mos_array, mos_mirror

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

# cuts that the generator draws, by layer name and the kit rule of their size
CUTS = {"Cont": "Cnt_a", "Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a"}
DEVICE_LAYERS = ("EmWind", "GatPoly", "PolyRes", "MIM")


def generator_cuts(kit, path):
    """{layer name: [(width, height) in dbu]} of every cut drawn outside the kit's device cells."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    devices = [index for index in top.called_cells()
               if any(not layout.cell(index).shapes(layout.layer(*kit.layer(name))).is_empty() for name in DEVICE_LAYERS)]
    found = {}
    for name in CUTS:
        shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*kit.layer(name)))
        shapes.unselect_cells(devices)
        found[name] = [(polygon.bbox().width(), polygon.bbox().height(), polygon.is_box())
                       for polygon in db.Region(shapes).each()]
    return found


def test_every_drawn_cut_has_the_kit_size(kit):
    print("limits: every contact and via that the generator draws, in every swept cell, against the kit's size")
    paths = sorted(glob.glob(os.path.join(layouts.BUILT, "guard_ring_*.gds")))
    assert paths, "no swept cell; run make layouts first"
    counted = 0
    for path in paths:
        for name, shapes in generator_cuts(kit, path).items():
            size = round(kit.rule(CUTS[name]) * 1000)
            wrong = [shape for shape in shapes if shape != (size, size, True)]
            assert not wrong, f"{os.path.basename(path)}: {name} cuts of {wrong[:3]} dbu, not {size} dbu"
            counted += len(shapes)
    print(f"limits: {counted} cuts held to the kit's sizes")
    assert counted > 1000


def test_odd_gate_length_draws_exact_contacts(kit, builder, tmp_path):
    print("limits: an nmos mirror of l = 1.265 um, an odd multiple of 5 nm, draws contacts of exactly 0.16 um")
    drawn = builder.draw("mos_mirror", w=20.04, l=1.265, fingers=4, ratio="2:5")
    path = str(tmp_path / "odd.gds")
    drawn.cell.write(path)
    shapes = generator_cuts(kit, path)["Cont"]
    assert shapes and set(shapes) == {(160, 160, True)}


@pytest.mark.parametrize("width, passes", [(1.995, False), (2.0, True)])
def test_least_finger_width(builder, width, passes):
    print(f"limits: a mirror finger of {width} um against the least of {mos_mirror.least_finger_width():g} um")
    assert mos_mirror.least_finger_width() == pytest.approx(2.0)
    if passes:
        builder.draw("mos_mirror", w=2 * width, fingers=2, ratio="1:2")
    else:
        with pytest.raises(ParameterError, match="drain tracks"):
            builder.draw("mos_mirror", w=2 * width, fingers=2, ratio="1:2")


def test_widest_pmos_finger_lies_near_its_well_tie(kit):
    print("limits: the far edge of the widest legal pmos finger against the latch-up distance LU.a")
    widest = kit.limits("pmosHV")["w"][2] / kit.limits("pmosHV")["ng"][2]
    reach = widest + mos_array.SOURCE_GAP + mos_array.SOURCE_BAR + mos_array.TAP_GAP
    assert reach < kit.rule("LU_a")


@pytest.mark.parametrize("unit_ff, passes", [(20.6, False), (20.7, True)])
def test_least_unit_capacitance(builder, unit_ff, passes):
    if passes:
        builder.draw("cap_array", bits=2, unit_ff=unit_ff)
    else:
        with pytest.raises(ParameterError):
            builder.draw("cap_array", bits=2, unit_ff=unit_ff)


def test_least_units_of_two_bits(kit):
    assert cap_array.least_units(kit, 2) == (20.7, 20.7)


@pytest.mark.parametrize("arguments", [{"width": 0.333}, {"gap": 0.633}, {"pitch": 0.361}])
def test_ring_off_the_grid_is_refused(builder, arguments):
    print(f"limits: a guard ring with {arguments} is refused, never snapped")
    pair = builder.draw("hbt_pair", units=2)
    with pytest.raises(ParameterError, match="grid"):
        builder.draw("guard_ring", enclosed=pair, **arguments)


def test_repeated_tap_is_refused(builder):
    with pytest.raises(ParameterError, match="twice"):
        builder.draw("res_array", groups=(4, 4), taps=[(0, 2), (0, 2)])
