"""Primitive sweep"""

import dataclasses
import json
import os
import sys
import types

DEFAULT_RING = {"width": 0.6, "gap": 0.6, "pitch": 0.36}

# Models of the reference netlists, and the kit PCell that draws each
PCELLS = {"npn13G2": "npn13G2", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd",
          "rhigh": "rhigh", "cap_cmim": "cmim"}


@dataclasses.dataclass(frozen=True)
class Swept:
    """One signed-off cell: a primitive inside a guard ring.

    Every swept cell sits in a ring, because a ring holds no device of its own
    and LVS cannot judge it bare.
    """

    primitive: str
    parameters: dict
    ring: dict = dataclasses.field(default_factory=lambda: dict(DEFAULT_RING))


SWEEP = (
    Swept("hbt_pair", {"pattern": "1d", "units": 2, "nx_a": 2, "nx_b": 2}),
    Swept("hbt_pair", {"pattern": "1d", "units": 4, "nx_a": 2, "nx_b": 2}),
    Swept("hbt_pair", {"pattern": "2d", "units": 4, "nx_a": 2, "nx_b": 2}),
    Swept("hbt_pair", {"pattern": "2d", "units": 8, "nx_a": 4, "nx_b": 4, "dummies": 2}),
    Swept("hbt_pair", {"pattern": "2d", "units": 2, "nx_a": 2, "nx_b": 2}, ring={"width": 1.2, "gap": 1.0, "pitch": 0.5}),
    Swept("hbt_pair", {"pattern": "1d", "units": 2, "nx_a": 1, "nx_b": 1}),
    Swept("hbt_pair", {"pattern": "1d", "units": 2, "nx_a": 1, "nx_b": 8}),
    Swept("mos_mirror", {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "ratio": "1:1"}),
    Swept("mos_mirror", {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "ratio": "1:4"}),
    Swept("mos_mirror", {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "ratio": "1:26"}),
    Swept("mos_mirror", {"kind": "pmos", "w": 20.0, "l": 2.0, "fingers": 2, "ratio": "1:2"}),
    Swept("mos_mirror", {"kind": "nmos", "w": 20.04, "l": 1.575, "fingers": 4, "ratio": "2:5"}),
    Swept("mos_mirror", {"kind": "pmos", "w": 59.28, "l": 4.16, "fingers": 6, "ratio": "2:5", "dummies": 2}),
    Swept("mos_array", {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "groups": (1, 28, 5, 2, 2)}),
    Swept("mos_array", {"kind": "nmos", "w": 10.0, "l": 2.0, "fingers": 2, "groups": (17, 18, 3, 3),
                        "gates": (1, 0, 0, 1), "rows": 2}),
    Swept("mos_array", {"kind": "nmos", "w": 10.0, "l": 4.0, "fingers": 2, "groups": (17, 18, 3, 3),
                        "gates": (1, 0, 0, 1), "rows": 4}),
    Swept("mos_array", {"kind": "pmos", "w": 20.0, "l": 2.0, "fingers": 2, "groups": (8, 8, 8)}),
    Swept("mos_array", {"kind": "pmos", "w": 20.0, "l": 1.0, "fingers": 2, "groups": (8, 8), "gates": (0, 1)}),
    Swept("mos_array", {"kind": "nmos", "w": 17.0, "l": 1.0, "fingers": 2, "groups": (4, 4), "gates": (0, 1)}),
    Swept("res_array", {"w": 1.0, "l": 3.6, "groups": (2, 2)}),
    Swept("res_array", {"w": 2.0, "l": 0.885, "groups": (2, 2)}),
    Swept("res_array", {"w": 0.5, "l": 5.0, "groups": (4, 4, 4), "taps": [(0, 2), (1, 2), (2, 2)]}),
    Swept("res_array", {"w": 1.0, "l": 3.6, "groups": (2, 2, 2, 2)}),
    Swept("res_array", {"w": 2.695, "l": 1.415, "groups": (4, 4, 4, 4, 4, 4, 4, 4), "dummies": 2}),
    Swept("res_array", {"w": 0.5, "l": 8.05, "groups": (2, 2), "connection": "parallel"}),
    Swept("res_array", {"w": 1.0, "l": 2.045, "groups": (2, 2), "connection": "parallel"}),
    Swept("res_array", {"device": "rhigh", "w": 0.5, "l": 45.0, "groups": (4, 4)}),
    Swept("res_array", {"device": "rhigh", "w": 0.5, "l": 18.0, "groups": (2, 2), "connection": "parallel"}),
    Swept("res_array", {"device": "rhigh", "w": 0.5, "l": 18.0, "groups": (5, 2)}),
    Swept("mim_cap", {"w": 32.5, "l": 32.5}),
    Swept("mim_cap", {"w": 7.0, "l": 7.0}),
    Swept("cap_array", {"bits": 5, "unit_ff": 100.0}),
    Swept("cap_array", {"bits": 4, "unit_ff": 50.0}),
    Swept("cap_array", {"bits": 3, "unit_ff": 200.0}),
)


def names(entry, kit=None):
    """Names of the swept cell's core and of its ring, the signed-off cell, from every parameter."""
    from .kit import Kit
    from .registry import lookup

    kit = kit or Kit()
    core = lookup(entry.primitive)
    core_name = core.cell_name(core.validate(kit, entry.parameters))
    ring = lookup("guard_ring")

    # name the ring before its core is drawn, from a stand-in that carries the core's name
    enclosed = types.SimpleNamespace(cell=types.SimpleNamespace(name=core_name))
    return core_name, ring.cell_name(ring.validate(kit, dict(entry.ring, enclosed=enclosed)))


def cell_names(kit=None):
    return [names(entry, kit)[1] for entry in SWEEP]


def draw(builder, entry):
    """Draw one swept cell, the primitive inside its ring."""
    core = builder.draw(entry.primitive, **entry.parameters)
    return builder.draw("guard_ring", enclosed=core, **entry.ring)


def reference(entry, kit):
    """The reference netlist of one swept cell: the core's devices under the ring's name."""
    from .registry import reference as write

    return write(entry.primitive, names(entry, kit)[1], kit, **entry.parameters)


def unit_area(kit, layout, entry):
    """Matched devices of a swept cell, from its reference netlist, and the area of one bare kit PCell of its unit."""
    from .registry import lookup

    core = lookup(entry.primitive)
    _, lines = core.reference(**core.validate(kit, entry.parameters))
    devices, first = 0, None
    for line in lines:
        words = line.split()
        model = next(word for word in words if word in PCELLS)
        sizes = dict(word.split("=") for word in words if "=" in word)
        devices += int(sizes.pop("m", 1))
        first = first or (model, {key: int(value) if key in ("Nx", "ng") else value for key, value in sizes.items()})
    model, sizes = first
    box = kit.device(layout, PCELLS[model], **sizes).dbbox()
    return devices, box.width() * box.height()


def main(out="build/gds", only=None):
    from .kit import Kit, new_layout
    from .registry import Builder

    kit = Kit()
    os.makedirs(out, exist_ok=True)
    for entry in SWEEP:
        core_name, name = names(entry, kit)
        if only and name not in only:
            continue
        layout = new_layout(kit)
        drawn = draw(Builder(kit, layout), entry)
        path = os.path.join(out, name + ".gds")
        layout.write(path)
        area = drawn.area
        report = {"cell": name, "left": area.left, "bottom": area.bottom, "right": area.right, "top": area.top,
                  "area_um2": round(drawn.area_um2, 4)}
        devices, bare = unit_area(kit, new_layout(kit), entry)
        report.update(devices=devices, bare_unit_um2=round(bare, 4),
                      area_per_device_um2=round(drawn.area_um2 / devices, 4))
        with open(os.path.join(out, name + ".area.json"), "w") as handle:
            json.dump(report, handle, indent=1)
        print(f"sweep: wrote {path}, {drawn.area_um2:.1f} um2 by its area report, "
              f"{drawn.area_um2 / devices:.1f} um2 per device against {bare:.1f} um2 for one bare PCell")
    return 0


if __name__ == "__main__":
    # run as `klayout -zz -r lewtile/sweep.py` from the project's root
    sys.path.insert(0, os.getcwd())
    from lewtile.sweep import main as sweep_main

    sweep_main(out=os.environ.get("LEWTILE_GDS", "build/gds"))
