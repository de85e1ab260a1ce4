import os
import sys

import klayout.db as db
import pytest

from lewtile.checks import fingers
from lewtile.checks.gds import GdsError
from lewtile.sweep import SWEEP, names, reference

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

MOS = [entry for entry in SWEEP if entry.primitive in ("mos_mirror", "mos_array")]
MIRROR = next(entry for entry in MOS if entry.primitive == "mos_mirror" and entry.parameters["ratio"] == "1:4")
CELL = names(MIRROR)[1]


def write_reference(kit, folder, entry, old=None, new=None):
    """The reference netlist of a swept cell, with one piece of text replaced when asked."""
    text = reference(entry, kit)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = os.path.join(str(folder), names(entry)[1] + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def gate_boxes(layout, top, layer):
    """Gate boxes of a flattened cell, left to right."""
    gates = (db.Region(top.shapes(layer(1))) & db.Region(top.shapes(layer(5)))).merged()
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.left, box.bottom))


def test_every_swept_mos_cell_passes(kit, tmp_path):
    print("fingers: every swept MOS cell against its reference netlist")
    for entry in MOS:
        result = fingers.check(layouts.built(names(entry)[1]), write_reference(kit, tmp_path, entry))
        assert result.passed, (result.cell, result.problems)
        parameters = dict({"fingers": 2, "dummies": 1, "rows": 1}, **entry.parameters)
        width = parameters["w"] / parameters["fingers"]
        assert {round(finger.width / 1000, 4) for finger in result.drawn} == {round(width, 4)}, result.cell

        # a single row holds its dummy units at its two ends only
        if parameters["rows"] == 1:
            assert sum(result.dummies.values()) == 2 * parameters["dummies"] * parameters["fingers"], result.cell
        assert {tie for _, tie in result.dummies} == {"s"}
        print(f"fingers: {result.cell}: {sum(result.drawn.values())} fingers, {sum(result.dummies.values())} dummies")


@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_one_finger_a_grid_step_off_fails(kit, tmp_path, step):
    print(f"fingers: one finger of {CELL} changed by {step * 1000:g} nm")

    def change(layout, top, layer):
        top.flatten(-1, True)
        boxes = gate_boxes(layout, top, layer)
        gate = boxes[len(boxes) // 2].to_dtype(layout.dbu)
        activ = top.shapes(layer(1))
        if step < 0:
            cut = db.Region(db.DBox(gate.left, gate.top + step, gate.right, gate.top).to_itype(layout.dbu))
            remaining = db.Region(activ) - cut
            activ.clear()
            activ.insert(remaining)
        else:
            activ.insert(db.DBox(gate.left, gate.top, gate.right, gate.top + step))

    path = layouts.altered(CELL, tmp_path, change, f"finger{step:+g}")
    result = fingers.check(path, write_reference(kit, tmp_path, MIRROR))
    assert not result.passed
    assert len(result.problems) == 2
    odd, rest = result.problems if step < 0 else result.problems[::-1]
    assert f"1 fingers of sg13_hv_nmos w={5 + step:g}u l=1u are drawn, and the schematic has no such" in odd
    assert "9 fingers of sg13_hv_nmos w=5u l=1u are drawn against 10" in rest


@pytest.mark.parametrize("units, fingers_in_schematic", [(3, 8), (5, 12)])
def test_count_one_unit_off_fails(kit, tmp_path, units, fingers_in_schematic):
    netlist = write_reference(kit, tmp_path, MIRROR, "ng=2 m=4", f"ng=2 m={units}")
    result = fingers.check(layouts.built(CELL), netlist)
    assert result.problems == [f"10 fingers of sg13_hv_nmos w=5u l=1u are drawn against {fingers_in_schematic} "
                               "in the schematic"]


def test_other_length_fails(kit, tmp_path):
    netlist = write_reference(kit, tmp_path, MIRROR, "l=1u ng=2 m=4", "l=1.005u ng=2 m=4")
    problems = fingers.check(layouts.built(CELL), netlist).problems
    assert any("w=5u l=1.005u, and none is drawn" in problem for problem in problems)


def test_nmos_against_pmos_fails(kit, tmp_path):
    text = reference(MIRROR, kit).replace("sg13_hv_nmos", "sg13_hv_pmos")
    netlist = tmp_path / "pmos.spice"
    netlist.write_text(text)
    problems = fingers.check(layouts.built(CELL), str(netlist)).problems
    assert problems == ["10 fingers of sg13_hv_nmos w=5u l=1u are drawn, and the schematic has no such finger",
                        "the schematic has 10 fingers of sg13_hv_pmos w=5u l=1u, and none is drawn"]


def test_dummy_cut_from_its_tie_counts_as_a_finger(kit, tmp_path):
    print("fingers: the leftmost dummy unit's gates cut from the source bar")

    def cut(layout, top, layer):
        top.flatten(-1, True)
        first, second = [box.to_dtype(layout.dbu) for box in gate_boxes(layout, top, layer)[:2]]
        poly = top.shapes(layer(5))
        gap = db.DBox(first.left, first.bottom - 0.15, second.right, first.bottom - 0.05)
        remaining = db.Region(poly) - db.Region(gap.to_itype(layout.dbu))
        poly.clear()
        poly.insert(remaining)

    result = fingers.check(layouts.altered(CELL, tmp_path, cut, "untied"), write_reference(kit, tmp_path, MIRROR))
    assert result.problems == ["12 fingers of sg13_hv_nmos w=5u l=1u are drawn against 10 in the schematic"]
    assert sum(result.dummies.values()) == 2


def test_hierarchy_and_continuations_are_followed(tmp_path):
    netlist = tmp_path / "nested.spice"
    netlist.write_text("* nested\n"
                       ".subckt unit d g s b\n"
                       "XM1 d g s b sg13_hv_nmos w=10u\n+ l=1u ng=2 m=3\n"
                       "XMD s s s b sg13_hv_nmos w=10u l=1u ng=2 m=1\n"
                       ".ends unit\n"
                       ".subckt top a b c\n"
                       "x1 a b c c unit m=2 $ two copies\n"
                       "XQ1 a b c c npn13G2 Nx=2\n"
                       ".ends top\n")
    active, dummies = fingers.schematic_fingers(str(netlist), "top")
    assert active == {fingers.Finger("sg13_hv_nmos", 5000.0, 1000.0): 12}
    assert dummies == {(fingers.Finger("sg13_hv_nmos", 5000.0, 1000.0), "s"): 4}


@pytest.mark.parametrize("line, words", [
    ("XM1 d g s b sg13_hv_nmos w={W} l=1u ng=2 m=1", "is not a number"),
    ("XM1 d g s b sg13_hv_nmos w=10u ng=2 m=1", "has no l"),
    ("XM1 d g s b sg13_hv_nmos w=10u l=1u ng=2 m=1.5", "not a whole number"),
    ("XM1 d g s sg13_hv_nmos w=10u l=1u ng=2 m=1", "3 nodes"),
    ("M1 d g s b nch w=10u l=1u", "neither a known kit device"),
    ("XU1 d g s b mystery", "neither a known kit device"),
    (".include other.spice", "another file"),
])
def test_garbled_netlist_fails(tmp_path, line, words):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} d g s b\n{line}\n.ends\n")
    with pytest.raises(fingers.FingerError, match=words):
        fingers.check(layouts.built(CELL), str(netlist))


def test_netlist_without_the_cell_fails(kit, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other d g s b\n.ends\n")
    with pytest.raises(fingers.FingerError, match=f"no subcircuit {CELL}; the netlist holds other"):
        fingers.check(layouts.built(CELL), str(netlist))


def test_cell_without_fingers_fails(kit, tmp_path):
    entry = next(entry for entry in SWEEP if entry.primitive == "hbt_pair")
    result = fingers.check(layouts.built(names(entry)[1]), write_reference(kit, tmp_path, entry))
    assert result.problems == ["no MOS finger is drawn and the schematic has none, so there is nothing to compare"]


def test_missing_files_fail(kit, tmp_path, capsys):
    netlist = write_reference(kit, tmp_path, MIRROR)
    assert fingers.main([str(tmp_path / "none.gds"), netlist]) == 1
    assert "no GDS" in capsys.readouterr().out
    assert fingers.main([layouts.built(CELL), str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(GdsError, match="cannot be read"):
        fingers.check(str(garbled), netlist)


def test_command_reports_pass_and_fail(kit, tmp_path, capsys):
    assert fingers.main([layouts.built(CELL), write_reference(kit, tmp_path, MIRROR), "--cell", CELL]) == 0
    out = capsys.readouterr().out
    assert "pass" in out and "4 dummies tied to s" in out
    other = write_reference(kit, tmp_path, MIRROR, "ng=2 m=4", "ng=2 m=5")
    assert fingers.main([layouts.built(CELL), other]) == 1
    assert "drawn against 12" in capsys.readouterr().out
