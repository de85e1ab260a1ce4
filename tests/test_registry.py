import pytest

from lewtile.kit import KitError, ParameterError
from lewtile.registry import Parameter, load, lookup

# a second legal value of each parameter, to show that each one reaches the cell name
CHANGES = {
    "hbt_pair": {"pattern": "2d", "units": 2, "nx_a": 4, "nx_b": 4, "dummies": 2},
    "mos_mirror": {"kind": "pmos", "w": 12.0, "l": 1.5, "fingers": 4, "ratio": "1:3", "dummies": 2},
    "res_array": {"device": "rhigh", "w": 2.0, "l": 0.985, "groups": (4, 4, 4), "connection": "parallel",
                  "dummies": 2, "taps": [(0, 1)]},
    "mos_array": {"kind": "pmos", "w": 12.0, "l": 1.5, "fingers": 4, "groups": (2, 3), "gates": (0, 1), "dummies": 2},
    "cap_array": {"bits": 4, "unit_ff": 60.0},
    "mim_cap": {"w": 10.0, "l": 12.0},
    "guard_ring": {"width": 1.2, "gap": 1.0, "pitch": 0.5},
}


def test_every_primitive_is_registered():
    assert set(load()) == set(CHANGES)


def test_unknown_primitive_is_named(builder):
    with pytest.raises(ParameterError, match="nokit_cell"):
        builder.draw("nokit_cell")


def test_unknown_parameter_is_named(builder):
    with pytest.raises(ParameterError, match="colour"):
        builder.draw("hbt_pair", colour="red")


def test_stage_loads_in_one_layout_get_two_names(builder):
    print("registry: R1 and R2 arrays drawn into one layout")
    first = builder.draw("res_array", w=0.5, l=8.05, groups=(2, 2), connection="parallel")
    second = builder.draw("res_array", w=1.0, l=2.045, groups=(2, 2), connection="parallel")
    assert first.cell.name != second.cell.name
    assert "$" not in first.cell.name + second.cell.name


def test_same_parameters_give_the_same_cell(builder, layout):
    first = builder.draw("res_array", w=1.0, l=3.6)
    count = layout.cells()
    assert builder.draw("res_array", w=1.0, l=3.6, groups=(2, 2)) is first
    assert layout.cells() == count


@pytest.mark.parametrize("primitive, parameter", [(primitive, parameter) for primitive, changes in CHANGES.items()
                                                  for parameter in changes])
def test_every_parameter_reaches_the_name(kit, primitive, parameter):
    print(f"registry: {primitive} named with {parameter} changed")
    entry = lookup(primitive)
    base = {}
    if primitive == "guard_ring":
        stand_in = type("Drawn", (), {"cell": type("Cell", (), {"name": "core"})()})()
        base["enclosed"] = stand_in
    changed = dict(base, **{parameter: CHANGES[primitive][parameter]})
    assert entry.cell_name(entry.validate(kit, base)) != entry.cell_name(entry.validate(kit, changed))


@pytest.mark.parametrize("primitive, values", [
    ("mos_mirror", {"w": 1.4, "fingers": 2}),
    ("cap_array", {"unit_ff": 5.0}),
    ("hbt_pair", {"units": 3}),
])
def test_refused_call_leaves_the_layout_as_it_was(builder, layout, primitive, values):
    print(f"registry: {primitive} {values} is refused and leaves no cell behind")
    before = sorted(cell.name for cell in layout.each_cell())
    with pytest.raises(ParameterError):
        builder.draw(primitive, **values)
    assert sorted(cell.name for cell in layout.each_cell()) == before


def test_rules_are_read_by_name(kit):
    assert kit.rule("TM1_a") == pytest.approx(1.64)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_rule_is_named(kit):
    with pytest.raises(KitError, match="nokit_rule"):
        kit.rule("nokit_rule")


@pytest.mark.parametrize("value, words", [(0.633, "grid"), (0.1, "least"), ("wide", "length")])
def test_length_off_grid_or_range_fails(value, words):
    parameter = Parameter("gap", "length", 0.6, low=0.4, grid=0.005, key="g")
    with pytest.raises(ParameterError, match=words):
        parameter.check("guard_ring", value)


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="kind"):
        Parameter("gap", "colour")
