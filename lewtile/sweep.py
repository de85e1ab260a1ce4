"""Primitive sweep"""

import json
import os
import sys

# Each entry is one signed-off cell. Pairs are swept inside a guard ring,
# because a ring holds no device of its own and LVS cannot judge it bare.
SWEEP = [
    {"name": "hbt_pair_1d_u2_nx2", "primitive": "hbt_pair", "pattern": "1d", "units": 2, "nx": 2, "dummies": 1},
    {"name": "hbt_pair_1d_u4_nx2", "primitive": "hbt_pair", "pattern": "1d", "units": 4, "nx": 2, "dummies": 1},
    {"name": "hbt_pair_2d_u4_nx2", "primitive": "hbt_pair", "pattern": "2d", "units": 4, "nx": 2, "dummies": 1},
    {"name": "hbt_pair_2d_u8_nx4", "primitive": "hbt_pair", "pattern": "2d", "units": 8, "nx": 4, "dummies": 2},
    {"name": "guard_ring_w1p2_hbt_pair_2d_u2_nx2", "primitive": "hbt_pair", "pattern": "2d", "units": 2, "nx": 2,
     "dummies": 1, "ring": {"width": 1.2, "gap": 1.0, "pitch": 0.5}},
    {"name": "mos_mirror_nmos_1to1", "primitive": "mos_mirror", "kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2,
     "ratio": "1:1", "dummies": 1},
    {"name": "mos_mirror_nmos_1to4", "primitive": "mos_mirror", "kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2,
     "ratio": "1:4", "dummies": 1},
    {"name": "mos_mirror_nmos_1to26", "primitive": "mos_mirror", "kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2,
     "ratio": "1:26", "dummies": 1},
    {"name": "mos_mirror_pmos_1to2", "primitive": "mos_mirror", "kind": "pmos", "w": 20.0, "l": 2.0, "fingers": 2,
     "ratio": "1:2", "dummies": 1},
    {"name": "res_array_w1_l3p6_g2_u2", "primitive": "res_array", "w": 1.0, "l": 3.6, "groups": 2, "units": 2,
     "dummies": 1},
    {"name": "res_array_w2_l0p885_g2_u2", "primitive": "res_array", "w": 2.0, "l": 0.885, "groups": 2, "units": 2,
     "dummies": 1},
    {"name": "res_array_w0p5_l5_g3_u4_taps", "primitive": "res_array", "w": 0.5, "l": 5.0, "groups": 3, "units": 4,
     "dummies": 1, "taps": [[0, 2], [1, 2], [2, 2]]},
    {"name": "cap_array_b5_u100", "primitive": "cap_array", "bits": 5, "unit_ff": 100.0},
    {"name": "cap_array_b4_u50", "primitive": "cap_array", "bits": 4, "unit_ff": 50.0},
    {"name": "cap_array_b3_u200", "primitive": "cap_array", "bits": 3, "unit_ff": 200.0},
]

DEFAULT_RING = {"width": 0.6, "gap": 0.6, "pitch": 0.36}


def draw(kit, layout, entry):
    """Draw one swept cell and return it with its area report."""
    from .primitives.guard_ring import guard_ring
    from .primitives.hbt_pair import hbt_pair
    from .primitives.mos_mirror import mos_mirror
    from .primitives.cap_array import cap_array
    from .primitives.res_array import res_array

    if entry["primitive"] == "hbt_pair":
        core = hbt_pair(kit, layout, nx=entry["nx"], units=entry["units"], dummies=entry["dummies"],
                        pattern=entry["pattern"], name=entry["name"] + "_core")
    elif entry["primitive"] == "cap_array":
        core = cap_array(kit, layout, bits=entry["bits"], unit_ff=entry["unit_ff"], name=entry["name"] + "_core")
    elif entry["primitive"] == "res_array":
        core = res_array(kit, layout, w=entry["w"], l=entry["l"], groups=entry["groups"], units=entry["units"],
                         dummies=entry["dummies"], taps=[tuple(tap) for tap in entry.get("taps", [])],
                         name=entry["name"] + "_core")
    elif entry["primitive"] == "mos_mirror":
        core = mos_mirror(kit, layout, kind=entry["kind"], w=entry["w"], l=entry["l"], fingers=entry["fingers"],
                          ratio=entry["ratio"], dummies=entry["dummies"], name=entry["name"] + "_core")
    else:
        raise ValueError(f"the sweep cannot draw {entry['primitive']!r}")
    ring = dict(DEFAULT_RING, **entry.get("ring", {}))
    return guard_ring(kit, layout, core, name=entry["name"], **ring)


def unit_area(kit, entry):
    """Matched devices of a swept cell, and the bounding box area of one bare kit PCell of its unit size."""
    from .kit import new_layout
    from .primitives.mos_mirror import DEVICES, sequence

    layout = new_layout(kit)
    if entry["primitive"] == "hbt_pair":
        devices = 2 * entry["units"]
        cell = kit.device(layout, "npn13G2", Nx=entry["nx"])
    elif entry["primitive"] == "cap_array":
        from .primitives.cap_array import unit_side
        from .sizing import read_kit

        devices = 2 ** entry["bits"] - 1
        side = unit_side(entry["unit_ff"], read_kit())
        cell = kit.device(layout, "cmim", w=side, l=side)
    elif entry["primitive"] == "res_array":
        devices = entry["groups"] * entry["units"]
        cell = kit.device(layout, "rppd", w=entry["w"], l=entry["l"])
    else:
        devices = len(sequence(entry["ratio"]))
        cell = kit.device(layout, DEVICES[entry["kind"]], w=entry["w"], l=entry["l"], ng=entry["fingers"])
    box = cell.dbbox()
    return devices, box.width() * box.height()


def main(out="build/gds", names=None):
    from .kit import Kit, new_layout

    kit = Kit()
    os.makedirs(out, exist_ok=True)
    for entry in SWEEP:
        if names and entry["name"] not in names:
            continue
        layout = new_layout(kit)
        drawn = draw(kit, layout, entry)
        path = os.path.join(out, entry["name"] + ".gds")
        layout.write(path)
        area = drawn.area
        report = {"cell": entry["name"], "left": area.left, "bottom": area.bottom, "right": area.right,
                  "top": area.top, "area_um2": round(drawn.area_um2, 4)}
        devices, bare = unit_area(kit, entry)
        report.update(devices=devices, bare_unit_um2=round(bare, 4), area_per_device_um2=round(drawn.area_um2 / devices, 4))
        with open(os.path.join(out, entry["name"] + ".area.json"), "w") as handle:
            json.dump(report, handle, indent=1)
        print(f"sweep: wrote {path}, {drawn.area_um2:.1f} um2 by its area report, "
              f"{drawn.area_um2 / devices:.1f} um2 per device against {bare:.1f} um2 for one bare PCell")
    return 0


if __name__ == "__main__":
    # run as `klayout -zz -r lewtile/sweep.py` from the project's root
    sys.path.insert(0, os.getcwd())
    from lewtile.sweep import main as sweep_main

    sweep_main(out=os.environ.get("LEWTILE_GDS", "build/gds"))
