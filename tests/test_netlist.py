import re

import pytest

from lewtile.netlist import hbt_pair_devices, reference
from lewtile.sweep import SWEEP


@pytest.mark.parametrize("units", [2, 4, 8])
@pytest.mark.parametrize("nx", [2, 4])
def test_pair_device_count_per_group(units, nx):
    print(f"netlist: hbt_pair of {units} units of Nx = {nx} per side")
    lines = hbt_pair_devices(nx, units)
    side_a = [line for line in lines if line.split()[1:5] == ["c1", "b1", "e", "sub"]]
    side_b = [line for line in lines if line.split()[1:5] == ["c2", "b2", "e", "sub"]]
    assert len(side_a) == units
    assert len(side_b) == units
    assert len(lines) == 2 * units
    assert all(line.endswith(f"npn13G2 Nx={nx}") for line in lines)


def test_every_swept_cell_has_a_subcircuit_of_its_name():
    for entry in SWEEP:
        text = reference(entry)
        if entry["primitive"] == "hbt_pair":
            assert re.search(rf"^\.subckt {entry['name']} c1 c2 b1 b2 e sub$", text, re.M)
            assert text.count("npn13G2") == 2 * entry["units"]
        elif entry["primitive"] == "mos_mirror":
            assert re.search(rf"^\.subckt {entry['name']} din dout g s sub$", text, re.M)
            assert len(re.findall(r"^XM", text, re.M)) == 2
        elif entry["primitive"] == "res_array":
            assert re.search(rf"^\.subckt {entry['name']} a0 b0 ", text, re.M)
            assert len(re.findall(r"^XR", text, re.M)) == entry["groups"] * entry["units"]
        else:
            assert re.search(rf"^\.subckt {entry['name']} top0 ", text, re.M)
            assert len(re.findall(r"^XC", text, re.M)) == entry["bits"]


def test_netlist_does_not_read_the_placement():
    import lewtile.netlist as netlist

    source = open(netlist.__file__).read()
    assert "primitives" not in source
    assert "klayout" not in source


@pytest.mark.parametrize("nx, units", [(0, 2), (2, 0), (2.5, 2), ("2", 2)])
def test_garbled_parameters_fail(nx, units):
    with pytest.raises(ValueError):
        hbt_pair_devices(nx, units)


def test_unknown_primitive_fails():
    with pytest.raises(ValueError):
        reference({"name": "x", "primitive": "nokit_cell"})
