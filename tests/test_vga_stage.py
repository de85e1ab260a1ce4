import os
import re
import subprocess
import sys

import pytest

from blocks.vga_stage import sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join(ROOT, "blocks", "vga_stage")
NETLIST = os.path.join(ROOT, "build", "netlist", "vga_stage.spice")
STUDY = os.path.join(STAGE, "study", "design4.spice")
sys.path.insert(0, os.path.join(STAGE, "study"))

import study  # noqa: E402

# Values that an instance takes when it does not give the parameter
UNSET = {"m": 1, "b": 0, "nx": 1}


def symbol_ports():
    with open(os.path.join(STAGE, "vga_stage.sym")) as handle:
        return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", handle.read(), re.M)


def netlist():
    if not os.path.isfile(NETLIST):
        pytest.fail(f"no stage netlist at {NETLIST}; run make netlists first")
    with open(NETLIST) as handle:
        return handle.read()


def test_netlist_holds_the_subcircuit_with_the_symbol_ports():
    print("stage: .subckt vga_stage with the symbol's ports, in order")
    ports = symbol_ports()
    assert ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vctl", "iref"]
    line = re.search(r"^\.subckt vga_stage (.*)$", netlist(), re.M)
    assert line, "the netlist has no .subckt vga_stage line"
    assert line.group(1).split() == ports


def test_schematic_draws_the_chosen_design():
    print("stage: every device of the schematic against design 4 of the sizing study, with its bias repaired")
    drawn = sizing.read_deck(NETLIST)
    chosen = sizing.read_deck(STUDY)
    assert "XMTA" not in drawn and "XMPV" not in drawn
    assert drawn["XMPF"].nodes == ("na", "pref", "vdd", "vdd") and drawn["XMCN"].params["m"] == 2
    assert [drawn[f"XRV{index}"].model for index in range(1, 8)] == ["rhigh"] * 7
    rename = {"gatep": "sensep", "gaten": "sensen"}
    assert sorted(drawn) == sorted(chosen)
    for name, device in chosen.items():
        nodes = tuple(rename.get(node, node) for node in device.nodes)
        assert drawn[name].model == device.model, name
        assert drawn[name].nodes == nodes, name

        # compare both ways, so that an m = 2 of the schematic is never left unread
        for key in set(device.params) | set(drawn[name].params):
            expected = device.params.get(key, UNSET.get(key))
            assert drawn[name].params.get(key, UNSET.get(key)) == pytest.approx(expected), (name, key)


def test_schematic_draws_the_units_of_the_layout():
    print("stage: loads as parallel units, the lowpass as a chain of four, two injector units per side")
    design = sizing.read_design(NETLIST)
    assert design.r1 == sizing.Resistor("rppd", 0.5, 8.05, parallel=2)
    assert design.r2 == sizing.Resistor("rppd", 1, 2.045, parallel=2)
    assert design.ea_load == sizing.Resistor("rhigh", 0.5, 18, parallel=2)
    assert design.sense == sizing.Resistor("rhigh", 0.5, 45, series=4)
    assert design.injector == ((2, 1), (2, 1)) and design.tails["XMTE"] == 2
    assert design.mos["XMSA"][2] == 2 and sizing.read_deck(NETLIST)["XMCA"].nodes[3] == "cs"


@pytest.mark.parametrize("sizes", [study.BEFORE_REPAIR, study.REPAIRED, study.layout_steps()[study.LAID_OUT]],
                         ids=["before_repair", "repaired", study.LAID_OUT])
def test_schematic_is_not_an_earlier_design(sizes):
    earlier = sizing.read_deck(STUDY, sizes)
    drawn = sizing.read_deck(NETLIST)
    assert sorted(drawn) != sorted(earlier) or any(drawn[key].params != earlier[key].params for key in drawn)


def test_no_ideal_element_in_the_stage():
    for line in netlist().splitlines():
        if line and line[0].upper() in "RCLVIEGFHB":
            pytest.fail(f"ideal element in the stage: {line}")


def test_symbol_netlists_in_a_bench(tmp_path):
    print("stage: the symbol netlisted in a bench of tests/cases")
    (tmp_path / ".xschem").mkdir()
    result = subprocess.run(
        ["xschem", "--rcfile", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem", "xschemrc"),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{STAGE}", "-n", "-s", "-q", "-x",
         "-o", str(tmp_path), os.path.join(ROOT, "tests", "cases", "vga_stage_symbol.sch")],
        capture_output=True, text=True, env=dict(os.environ, HOME=str(tmp_path)))

    # xschem 3.4.7 exits with 10 after netlisting a schematic that holds a
    # subcircuit symbol, so the netlist itself is read instead of the status.
    path = tmp_path / "vga_stage_symbol.spice"
    assert path.is_file(), f"xschem wrote no netlist (status {result.returncode}): {result.stderr}"
    text = path.read_text()
    assert ".subckt vga_stage vdd vss inp inn outp outn vctl iref" in text
    assert re.search(r"^x1 supply 0 in_p in_n out_p out_n control reference vga_stage$", text, re.M), text
