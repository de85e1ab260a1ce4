import ast
import os
import re
import tomllib

import pytest

from lewtile.kit import ParameterError
from lewtile.primitives import hbt_pair
from lewtile.registry import Primitive, load, reference
from lewtile.sweep import SWEEP, names

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("units", [2, 4, 8])
@pytest.mark.parametrize("nx", [2, 4])
def test_pair_device_count_per_group(units, nx):
    print(f"netlist: hbt_pair of {units} units of Nx = {nx} per side")
    _, lines = hbt_pair.reference("1d", units, nx, nx, 1)
    side_a = [line for line in lines if line.split()[1:5] == ["c1", "b1", "e", "sub"]]
    side_b = [line for line in lines if line.split()[1:5] == ["c2", "b2", "e", "sub"]]
    assert len(side_a) == units
    assert len(side_b) == units
    assert len(lines) == 2 * units
    assert all(line.endswith(f"npn13G2 Nx={nx}") for line in lines)


def test_every_swept_cell_has_a_subcircuit_of_its_name(kit):
    for entry in SWEEP:
        name = names(entry, kit)[1]
        text = reference(entry.primitive, name, kit, **entry.parameters)
        parameters = entry.parameters
        if entry.primitive == "hbt_pair":
            assert re.search(rf"^\.subckt {name} c1 c2 b1 b2 e sub$", text, re.M)
            assert text.count("npn13G2") == 2 * parameters["units"]
        elif entry.primitive == "mos_mirror":
            assert re.search(rf"^\.subckt {name} din dout g s sub$", text, re.M)
            assert len(re.findall(r"^XM", text, re.M)) == 2
        elif entry.primitive == "res_array":
            assert re.search(rf"^\.subckt {name} a0 b0 ", text, re.M)
            assert len(re.findall(r"^XR", text, re.M)) == sum(parameters["groups"])
        elif entry.primitive == "mos_array":
            assert re.search(rf"^\.subckt {name} d0 d1 ", text, re.M)
            counts = [int(count) for count in re.findall(r"^XM.* m=(\d+)$", text, re.M)]
            assert counts == list(parameters["groups"])
        elif entry.primitive == "mim_cap":
            assert re.search(rf"^\.subckt {name} top bot$", text, re.M)
            assert len(re.findall(r"^XC", text, re.M)) == 1
        else:
            assert re.search(rf"^\.subckt {name} top0 ", text, re.M)
            assert len(re.findall(r"^XC", text, re.M)) == parameters["bits"]


def test_reference_netlists_do_not_read_the_placement():
    print("netlist: no reference function calls a function of its module's drawing")
    for primitive in load().values():
        module = __import__(primitive.reference.__module__, fromlist=["_"])
        tree = ast.parse(open(module.__file__).read())
        functions = {node.name for node in tree.body if isinstance(node, ast.FunctionDef)} | {"Canvas", "db"}
        body = next(node for node in tree.body if isinstance(node, ast.FunctionDef) and node.name == "reference")
        used = {node.id for node in ast.walk(body) if isinstance(node, ast.Name)}
        assert not used & (functions - {"reference"}), (primitive.name, used & functions)


@pytest.mark.parametrize("nx, units", [(0, 2), (2, 3), (2.5, 2), ("2", 2), (11, 2)])
def test_garbled_parameters_fail(kit, nx, units):
    with pytest.raises(ParameterError):
        reference("hbt_pair", "cell", kit, nx_a=nx, units=units)


def test_ratioed_pair_keeps_each_side_its_nx():
    _, lines = hbt_pair.reference("1d", 2, 1, 8, 1)
    assert [line.split()[-1] for line in lines] == ["Nx=1", "Nx=1", "Nx=8", "Nx=8"]


def test_unknown_primitive_fails(kit):
    with pytest.raises(ParameterError, match="nokit_cell"):
        reference("nokit_cell", "cell", kit)


def test_two_devices_of_one_name_fail(kit):
    print("netlist: a reference netlist that names one device twice must fail")
    doubled = Primitive("doubled", (), None, lambda: (("a", "b"), ["XR1 a b sub rppd", "XR1 b a sub rppd"]))
    with pytest.raises(ParameterError, match="XR1"):
        doubled.netlist("cell", kit, {})


def test_repeated_port_fails(kit):
    repeated = Primitive("repeated", (), None, lambda: (("a", "a"), ["XR1 a b sub rppd"]))
    with pytest.raises(ParameterError, match="port"):
        repeated.netlist("cell", kit, {})


def test_signoff_cells_are_the_sweep():
    print("netlist: the cells of signoff/primitives.toml against the sweep's names")
    with open(os.path.join(ROOT, "signoff", "primitives.toml"), "rb") as handle:
        configured = tomllib.load(handle)["library"]["cells"]
    assert configured == [names(entry)[1] for entry in SWEEP]
