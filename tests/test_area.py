import glob
import json
import os

import pytest

from lewtile.checks.area import AreaCheckError, check, compare, read_report
from lewtile.sweep import cell_names

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILT = os.path.join(ROOT, "build", "gds")
REPORT = {"cell": "x", "left": 0.0, "bottom": 0.0, "right": 10.0, "top": 5.0}


def test_one_grid_step_passes():
    measured = dict(REPORT, right=10.005, bottom=-0.005)
    assert compare(REPORT, measured) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_just_past_one_grid_step_fails(side, shift):
    measured = dict(REPORT)
    measured[side] += shift
    misses = compare(REPORT, measured)
    assert len(misses) == 1 and misses[0].startswith(side)


def test_missing_report_fails(tmp_path):
    with pytest.raises(AreaCheckError, match="no area report"):
        read_report(str(tmp_path / "absent.area.json"))


@pytest.mark.parametrize("text", ["{", "[]", '{"cell": "x", "left": 0, "bottom": 0, "right": 1}',
                                  '{"cell": "x", "left": "0", "bottom": 0, "right": 1, "top": 1}',
                                  '{"cell": "x", "left": NaN, "bottom": 0, "right": 1, "top": 1}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "cell.area.json"
    path.write_text(text)
    with pytest.raises(AreaCheckError):
        read_report(str(path))


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "cell.area.json"
    path.write_text(json.dumps(REPORT))
    with pytest.raises(AreaCheckError, match="no GDS"):
        check(str(tmp_path / "cell.gds"), str(path))


def test_every_swept_cell_matches_its_report():
    print(f"area: every swept cell in {BUILT}")
    built = sorted(glob.glob(os.path.join(BUILT, "guard_ring_*.gds")))
    names = {os.path.basename(path)[:-4] for path in built}
    assert names >= set(cell_names()), "run make layouts first"
    for path in built:
        misses = check(path, path[:-4] + ".area.json")
        print(f"area: {os.path.basename(path)} {'pass' if not misses else misses}")
        assert misses == []
