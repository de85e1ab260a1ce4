"""Area check"""

import argparse
import json
import math
import os
import sys

from ..kit import GRID_UM

SIDES = ("left", "bottom", "right", "top")


class AreaCheckError(Exception):
    pass


def read_report(path):
    """Read an area report written by the sweep; every side must be a finite number."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise AreaCheckError(f"{path}: no area report")
    except json.JSONDecodeError as error:
        raise AreaCheckError(f"{path}: the area report cannot be read ({error})")
    if not isinstance(report, dict):
        raise AreaCheckError(f"{path}: the area report is not a table")
    for side in SIDES + ("cell",):
        if side not in report:
            raise AreaCheckError(f"{path}: the area report has no {side}")
    for side in SIDES:
        value = report[side]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AreaCheckError(f"{path}: {side} = {value!r} is not a number")
    return report


def measure(gds_path, cell_name):
    """Bounding box of a cell in um, measured with klayout.db."""
    import klayout.db as db

    if not os.path.isfile(gds_path):
        raise AreaCheckError(f"{gds_path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise AreaCheckError(f"{gds_path}: the GDS cannot be read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise AreaCheckError(f"{gds_path}: no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise AreaCheckError(f"{gds_path}: the cell {cell_name} is empty")
    return {"left": box.left, "bottom": box.bottom, "right": box.right, "top": box.top}


def compare(report, measured, tolerance=GRID_UM):
    """Sides whose reported and measured positions differ by more than one grid step."""
    misses = []
    for side in SIDES:
        difference = abs(report[side] - measured[side])
        if difference > tolerance + 1e-9:
            misses.append(f"{side}: reported {report[side]:g} um, measured {measured[side]:g} um")
    return misses


def check(gds_path, report_path):
    report = read_report(report_path)
    measured = measure(gds_path, report["cell"])
    return compare(report, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold each cell's area report to its GDS bounding box.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with NAME.area.json beside it")
    arguments = parser.parse_args(argv)
    failed = 0
    for gds_path in arguments.gds:
        report_path = gds_path[:-len(".gds")] + ".area.json"
        try:
            misses = check(gds_path, report_path)
        except AreaCheckError as error:
            print(f"area: FAIL {error}")
            failed += 1
            continue
        if misses:
            print(f"area: FAIL {gds_path}: " + "; ".join(misses))
            failed += 1
        else:
            print(f"area: pass {gds_path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
