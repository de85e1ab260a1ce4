"""Layouts that the check tests draw and alter"""

import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILT = os.path.join(ROOT, "build", "gds")


def swept(primitive, **parameters):
    """Name of the swept cell of a primitive whose parameters include the ones given."""
    from lewtile.sweep import SWEEP, names

    for entry in SWEEP:
        if entry.primitive == primitive and all(entry.parameters.get(key) == value for key, value in parameters.items()):
            return names(entry)[1]
    raise LookupError(f"no swept {primitive} with {parameters}")


def built(name):
    path = os.path.join(BUILT, name + ".gds")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no {path}; run make layouts first")
    return path


def altered(name, folder, change, suffix="altered"):
    """A copy of a swept cell's GDS after change(layout, top cell, layer index function)."""
    layout = db.Layout()
    layout.read(built(name))
    top = layout.top_cell()

    def layer(number, datatype=0):
        return layout.layer(number, datatype)

    change(layout, top, layer)
    path = os.path.join(str(folder), f"{name}_{suffix}.gds")
    layout.write(path)
    return path


def mos_row(folder, pattern, pitch=2.0, name="row", with_b=True, extra_label=None):
    """A row of simple nmos devices on a common source, one per letter of pattern.

    Drains of the a devices join a Metal1 bar labelled a, drains of the b devices a
    Metal2 bar labelled b (left out when with_b is false), and every source a
    Metal1 bar labelled s. Letters d are dummies, their drain on s. An extra label
    goes on the a bar. The layer numbers are the kit's.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ, poly, contact = layout.layer(1, 0), layout.layer(5, 0), layout.layer(6, 0)
    metal, text = layout.layer(8, 0), layout.layer(8, 25)

    def box(layer, left, bottom, right, top):
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))

    via, upper, upper_text = layout.layer(19, 0), layout.layer(10, 0), layout.layer(10, 25)
    for index, letter in enumerate(pattern):
        x = index * pitch
        box(activ, x, 0, x + 1.5, 2)
        box(poly, x + 0.55, -0.3, x + 0.95, 2.3)
        for left, net in ((x + 0.1, "s"), (x + 1.15, "s" if letter == "d" else letter)):
            box(contact, left + 0.07, 0.9, left + 0.23, 1.06)
            bottom, top = {"s": (-1.0, 1.2), "a": (0.8, 3.4), "b": (0.8, 2.9)}[net]
            box(metal, left, bottom, left + 0.3, top)
            if net == "b":
                box(via, left + 0.05, 2.5, left + 0.24, 2.69)

    # the source, a and b bars and their labels
    right = len(pattern) * pitch
    box(metal, -0.5, -1.5, right, -1.0)
    cell.shapes(text).insert(db.DText("s", db.DTrans(db.DVector(-0.3, -1.25))))
    box(metal, -0.5, 3.0, right, 3.4)
    cell.shapes(text).insert(db.DText("a", db.DTrans(db.DVector(-0.3, 3.2))))
    if with_b:
        box(upper, -0.5, 2.4, right, 2.8)
        cell.shapes(upper_text).insert(db.DText("b", db.DTrans(db.DVector(-0.3, 2.6))))
    if extra_label:
        cell.shapes(text).insert(db.DText(extra_label, db.DTrans(db.DVector(right - 0.3, 3.2))))
    path = os.path.join(str(folder), name + ".gds")
    layout.write(path)
    return path
