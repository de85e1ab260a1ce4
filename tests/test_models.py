import os
import shutil

import pytest

from lewtile import models

KIT_FILES = ("cornerRES.lib", "resistors_mod_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib", "sg13g2_hbt_mod.lib",
             "cornerHBT.lib", "sg13g2_moshv_mismatch.lib", "cornerCAP.lib", "capacitors_mod.lib")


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


def test_missing_corner_section_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "cornerRES.lib"
    path.write_text(path.read_text(encoding="latin-1").replace(".LIB res_wcs\n", ".LIB res_worst\n"), encoding="latin-1")
    with pytest.raises(models.ModelError, match="res_wcs"):
        models.read(str(folder))
