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
]

DEFAULT_RING = {"width": 0.6, "gap": 0.6, "pitch": 0.36}


def draw(kit, layout, entry):
    """Draw one swept cell and return it with its area report."""
    from .primitives.guard_ring import guard_ring
    from .primitives.hbt_pair import hbt_pair

    if entry["primitive"] != "hbt_pair":
        raise ValueError(f"the sweep cannot draw {entry['primitive']!r}")
    core = hbt_pair(kit, layout, nx=entry["nx"], units=entry["units"], dummies=entry["dummies"],
                    pattern=entry["pattern"], name=entry["name"] + "_core")
    ring = dict(DEFAULT_RING, **entry.get("ring", {}))
    return guard_ring(kit, layout, core, name=entry["name"], **ring)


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
        with open(os.path.join(out, entry["name"] + ".area.json"), "w") as handle:
            json.dump(report, handle, indent=1)
        print(f"sweep: wrote {path}, {drawn.area_um2:.1f} um2 by its area report")
    return 0


if __name__ == "__main__":
    # run as `klayout -zz -r lewtile/sweep.py` from the project's root
    sys.path.insert(0, os.getcwd())
    from lewtile.sweep import main as sweep_main

    sweep_main(out=os.environ.get("LEWTILE_GDS", "build/gds"))
