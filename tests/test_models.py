import math
import os
import shutil

import pytest

from lewtile import models

KIT_FILES = ("cornerRES.lib", "resistors_mod_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib", "sg13g2_hbt_mod.lib",
             "cornerHBT.lib", "sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "cornerCAP.lib",
             "capacitors_mod.lib")


@pytest.fixture(scope="module")
def constants():
    return models.read()


# Kit constants

def test_kit_constants(constants):
    print("models: kit constants from the model files")
    assert constants.rsh["rppd"] == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert constants.npn_area_sigma == pytest.approx(0.1)
    assert constants.hv_nmos_vt_mismatch == pytest.approx(0.007)
    assert constants.cmim_area["typ"] == pytest.approx(1.5e-15)


def test_mos_mismatch_constants(constants):
    print("models: hv nmos and hv pmos mismatch constants")
    assert constants.mos_mismatch["hv_nmos"] == pytest.approx({"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9})
    assert constants.mos_mismatch["hv_pmos"] == pytest.approx({"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9})


def test_mos_sigma_by_hand(constants):
    print("models: one instance of m = 3, w = 10 um, l = 4 um")
    vt, factor = models.mos_sigma(constants, "hv_nmos", 10, 4, 3)
    assert vt == pytest.approx(0.007 / math.sqrt(120))
    assert factor == pytest.approx(math.sqrt((0.005 / math.sqrt(120)) ** 2 + (3e-9 / 10e-6) ** 2 + (3e-9 / 4e-6) ** 2))
    wide, _ = models.mos_sigma(constants, "hv_pmos", 160, 2)
    assert wide == pytest.approx(0.0045 / math.sqrt(320))


@pytest.mark.parametrize("args, words", [
    (("nokit_nmos", 10, 4, 1), "nokit_nmos"),
    (("hv_nmos", 0, 4, 1), "w = 0"),
    (("hv_nmos", 10, -4, 1), "l = -4"),
    (("hv_nmos", 10, 4, 0), "m = 0"),
])
def test_mos_sigma_rejects_bad_inputs(constants, args, words):
    with pytest.raises(models.ModelError, match=words):
        models.mos_sigma(constants, *args)


def test_resistance_by_hand(constants):
    # 260 ohm/sq over 7.47 um by 1.012 um, plus two 35 ohm heads
    assert models.resistance(constants, "rppd", 1, 7.47) == pytest.approx(260 * 7.47 / 1.012 + 70)
    assert models.resistance(constants, "rppd", 1, 7.47, "wcs") > models.resistance(constants, "rppd", 1, 7.47, "bcs")
    with pytest.raises(models.ModelError, match="corner"):
        models.resistance(constants, "rppd", 1, 7.47, "nokit")


# Missing and garbled model files

def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in KIT_FILES:
        shutil.copy(os.path.join(models.models_folder(), name), folder)
    return folder


def test_missing_model_file_fails(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "cornerRES.lib").unlink()
    with pytest.raises(models.ModelError, match="cornerRES.lib"):
        models.read(str(folder))


def test_garbled_model_file_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_hbt_mod_mismatch.lib"
    path.write_text(path.read_text(encoding="latin-1").replace("agauss(1, 0.1", "agauss(1, x"), encoding="latin-1")
    with pytest.raises(models.ModelError, match="area mismatch"):
        models.read(str(folder))


def test_garbled_pmos_mismatch_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moshv_mismatch.lib"
    path.write_text(path.read_text(encoding="latin-1").replace("sg13g2_hv_pmos_delvto_mm  = 0.0045",
                                                               "sg13g2_hv_pmos_delvto_mm  = x"), encoding="latin-1")
    with pytest.raises(models.ModelError, match="hv pmos delvto"):
        models.read(str(folder))


def test_mismatch_scaled_otherwise_fails(tmp_path):
    print("models: a threshold draw that does not shrink with m must stop the reading")
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moshv_mod_mismatch.lib"
    path.write_text(path.read_text(encoding="latin-1").replace("sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                                                               "sg13g2_hv_pmos_delvto_mm/sqrt(l*w*1e12)"), encoding="latin-1")
    with pytest.raises(models.ModelError, match="hv pmos"):
        models.read(str(folder))


def test_missing_corner_section_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "cornerRES.lib"
    path.write_text(path.read_text(encoding="latin-1").replace(".LIB res_wcs\n", ".LIB res_worst\n"), encoding="latin-1")
    with pytest.raises(models.ModelError, match="res_wcs"):
        models.read(str(folder))
