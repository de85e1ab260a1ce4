import glob
import itertools
import os
import re
import sys

import klayout.db as db
import pytest

from lewtile import models
from lewtile.checks import wire_resistance
from lewtile.checks.wire_resistance import WireError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

PAIR = "guard_ring_hbt_pair_1d_u4_nxa2_nxb2_d1_w0p6_g0p6_p0p36"


@pytest.fixture(scope="module")
def stack():
    return models.read_interconnect()


@pytest.fixture(scope="module")
def constants():
    return models.read()


class Drawing:
    """A top cell with stand-ins for the kit's npn13G2 and rppd cells, drawn on the kit's layers.

    The npn13G2 stand-in has its C and B pins on Metal1.pin and its E pin on
    Metal2.pin, each under its text on TEXT, as the kit's PCell has. Its E pin
    is 2 um long and 1 um wide, centred on the cell origin, and its C pin is
    2 um by 0.5 um, centred 1.25 um above. The rppd stand-in is a PolyRes body
    along x between two Metal1.pin heads of 0.5 um.
    """

    HEAD = 0.5

    def __init__(self, kit, layout=None):
        self.kit = kit
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
            layout.create_cell("top")
        self.layout = layout
        self.top = layout.top_cell()
        self.cells = {}

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def box(self, name, left, bottom, right, top, purpose="drawing", cell=None):
        (cell or self.top).shapes(self.index(name, purpose)).insert(db.DBox(left, bottom, right, top))

    def label(self, text, metal, x, y):
        self.top.shapes(self.index(metal, "text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def text(self, cell, text, x, y):
        cell.shapes(self.index("TEXT")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def npn_cell(self, emitter_pin=True):
        key = ("npn13G2", emitter_pin)
        if key not in self.cells:
            cell = self.layout.create_cell("npn13G2")
            for name, metal, box, y in (("E", "Metal2", (-1, -0.5, 1, 0.5), 0.0),
                                        ("C", "Metal1", (-1, 1.0, 1, 1.5), 1.25),
                                        ("B", "Metal1", (-1, -1.5, 1, -1.0), -1.25)):
                self.box(metal, *box, cell=cell)
                if name != "E" or emitter_pin:
                    self.box(metal, *box, purpose="pin", cell=cell)
                self.text(cell, name, 0, y)
            self.cells[key] = cell
        return self.cells[key]

    def npn(self, x, y, emitter_pin=True):
        """Place an npn13G2 stand-in with its E pin centred on (x, y)."""
        cell = self.npn_cell(emitter_pin)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def rppd(self, x, y, width, length):
        """Place an rppd stand-in of the drawn width and length with its first head starting at (x, y - width / 2)."""
        key = ("rppd", width, length)
        if key not in self.cells:
            cell = self.layout.create_cell("rppd")
            half = width / 2
            self.box("PolyRes", self.HEAD, -half, self.HEAD + length, half, cell=cell)
            for left in (0, self.HEAD + length):
                self.box("Metal1", left, -half, left + self.HEAD, half, cell=cell)
                self.box("Metal1", left, -half, left + self.HEAD, half, purpose="pin", cell=cell)
            self.cells[key] = cell
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(db.DVector(x, y))))
        return x + 2 * self.HEAD + length

    def write(self, folder, name):
        path = os.path.join(str(folder), name + ".gds")
        self.layout.write(path)
        return path


def spec(folder, text, name="spec"):
    path = os.path.join(str(folder), name + ".toml")
    with open(path, "w") as handle:
        handle.write(text)
    return path


EMITTER_SPEC = '[[emitter]]\nnet = "e"\n'


def emitter_pair(kit, left, right, width=1.0):
    """A Metal2 bar fed by its label e at x = 0, with a side c1 E pin beyond its left end and a side c2 pin beyond
    its right end."""
    drawing = Drawing(kit)
    half = width / 2
    drawing.box("Metal2", -left, -half, right, half)
    drawing.label("e", "Metal2", 0, 0)
    for x, collector in ((-left - 1, "c1"), (right + 1, "c2")):
        drawing.npn(x, 0)
        drawing.label(collector, "Metal1", x, 1.25)
    return drawing


def say(capsys, text):
    with capsys.disabled():
        print(text)


def run(capsys, gds, spec_path):
    code = wire_resistance.main([gds, spec_path])
    return code, capsys.readouterr().out


# Hand calculations

def test_straight_metal2_bar_against_squares(kit, stack, tmp_path):
    print("wire_resistance: a 1 um wide Metal2 bar of 40 um to the E pin centre is 40 squares of the kit's Metal2")
    gds = emitter_pair(kit, 39, 5).write(tmp_path, "bar")
    result, = wire_resistance.check(gds, spec(tmp_path, EMITTER_SPEC))
    assert result.error is None
    assert result.sides["c1"] == pytest.approx(40 * stack.sheet["Metal2"], rel=1e-6)
    assert result.sides["c2"] == pytest.approx(6 * stack.sheet["Metal2"], rel=1e-6)


def test_via_chain_against_cut_count(kit, stack, tmp_path):
    print("wire_resistance: six single Via1 cuts in series add six times the kit's Via1 resistance")
    drawing = Drawing(kit)
    cut = 0.19
    sites = [-5.0 * number for number in range(1, 7)]

    # Metal2 from the feed, then Metal1 and Metal2 in turn between the cuts, then Metal2 to an E pin at -34
    ends = [0.0] + sites + [-33.0]
    for number, (right, left) in enumerate(zip(ends, ends[1:])):
        metal = "Metal1" if number % 2 else "Metal2"
        drawing.box(metal, left - (0.25 if number < 6 else 0), -0.5, right + (0.25 if number else 0), 0.5)
    for x in sites:
        drawing.box("Via1", x - cut / 2, -cut / 2, x + cut / 2, cut / 2)
    drawing.label("e", "Metal2", 0, 0)
    drawing.npn(-34, 0)
    drawing.label("c1", "Metal1", -34, 1.25)
    drawing.box("Metal2", 0, -0.5, 3, 0.5)
    drawing.npn(4, 0)
    drawing.label("c2", "Metal1", 4, 1.25)
    gds = drawing.write(tmp_path, "chain")

    # The cuts are drawn at the kit's cut area, so each is one RPV.
    lower, upper, area, per_cut = stack.vias["Via1"]
    assert (lower, upper) == ("Metal1", "Metal2") and area == pytest.approx(cut * cut)
    metal = (15 + 4) * stack.sheet["Metal2"] + 15 * stack.sheet["Metal1"]
    result, = wire_resistance.check(gds, spec(tmp_path, EMITTER_SPEC))
    assert result.error is None
    print(f"wire_resistance: chain {result.sides['c1']:.4f} ohm, six cuts and 34 squares {6 * per_cut + metal:.4f} ohm")
    assert result.sides["c1"] == pytest.approx(6 * per_cut + metal, rel=1e-3)


# Emitter budget

def emitter_difference(kit, tmp_path, capsys, left, right, name):
    gds = emitter_pair(kit, left, right).write(tmp_path, name)
    return run(capsys, gds, spec(tmp_path, EMITTER_SPEC))


@pytest.mark.parametrize("extra, passes", [(0.49, True), (0.51, False)])
def test_emitter_budget(kit, stack, tmp_path, capsys, extra, passes):
    say(capsys, f"wire_resistance: emitter sides {extra} ohm apart must {'pass' if passes else 'fail'}")
    longer = 10 + extra / stack.sheet["Metal2"]
    code, output = emitter_difference(kit, tmp_path, capsys, longer, 10, "budget")
    assert f"emitter e: {extra:.3f} ohm, budget 0.500 ohm" in output
    assert code == (0 if passes else 1)
    assert output.splitlines()[0].endswith("pass" if passes else "fail")


@pytest.mark.parametrize("left, right", [(20, 10), (10, 20)])
def test_unequal_emitter_sides_fail_in_both_orders(kit, stack, tmp_path, capsys, left, right):
    say(capsys, f"wire_resistance: side c1 at {left} um and side c2 at {right} um from the feed must fail alike")
    code, output = emitter_difference(kit, tmp_path, capsys, left, right, "unequal")
    difference = 10 * stack.sheet["Metal2"]
    assert code == 1
    assert f"emitter e: {difference:.3f} ohm, budget 0.500 ohm" in output


def test_side_pins_join_as_one_port(kit, stack, tmp_path):
    print("wire_resistance: two c1 pins in a row at 11 and 21 um count as one port, so side c1 is 11 squares")
    drawing = emitter_pair(kit, 20, 10)
    drawing.npn(-11, 0)
    drawing.box("Metal1", -22, 1.0, -10, 1.5)
    gds = drawing.write(tmp_path, "row")
    result, = wire_resistance.check(gds, spec(tmp_path, EMITTER_SPEC))
    assert "(2 pins)" in result.text
    assert result.sides["c1"] == pytest.approx(11 * stack.sheet["Metal2"], rel=1e-6)
    assert result.value == pytest.approx(0, abs=1e-9)


def test_three_collector_nets_fail(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: emitters of one net whose collectors reach three labelled nets must fail")
    drawing = emitter_pair(kit, 20, 10)
    drawing.npn(-11, 0)
    drawing.label("c3", "Metal1", -11, 1.25)
    code, output = run(capsys, drawing.write(tmp_path, "three"), spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "3 collector nets (c1, c2, c3), not 2" in output


def test_one_collector_net_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: emitters whose collectors are all one net must fail")
    drawing = emitter_pair(kit, 10, 10)
    drawing.box("Metal1", -12, 1.0, 12, 1.5)
    gds = drawing.write(tmp_path, "one")
    code, output = run(capsys, gds, spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "1 collector nets" in output and "fail" in output


def test_unlabelled_collector_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a collector that reaches no label must fail")
    drawing = Drawing(kit)
    drawing.box("Metal2", -10, -0.5, 10, 0.5)
    drawing.label("e", "Metal2", 0, 0)
    drawing.npn(-11, 0)
    drawing.npn(11, 0)
    drawing.label("c1", "Metal1", -11, 1.25)
    code, output = run(capsys, drawing.write(tmp_path, "unlabelled"), spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "reaches no labelled net" in output


# Load budget

def load_line(kit, supply_length, load_length, width=0.5, body=(0.5, 8.05), far=None):
    """vdd label, a Metal1 bar, one rppd along x, a Metal1 bar labelled x1p, and an npn13G2 collector pin.

    A second collector pin at `far` um further along the bar is placed first when
    far is negative (its absolute value is used), else second.
    """
    drawing = Drawing(kit)
    half = width / 2
    drawing.box("Metal1", 0, -half, supply_length, half)
    drawing.label("vdd", "Metal1", 0, 0)
    start = drawing.rppd(supply_length, 0, *body)
    drawing.box("Metal1", start, -half, start + load_length, half)
    drawing.label("x1p", "Metal1", start + 0.1, 0)
    pins = [start + load_length + 1]
    if far is not None:
        drawing.box("Metal1", start + load_length, -half, start + load_length + abs(far) + 2, half)
        pins = [pins[0] + abs(far), pins[0]] if far < 0 else [pins[0], pins[0] + abs(far)]
    for x in pins:
        drawing.npn(x, -1.25)
    return drawing


def wiring_squares(supply_length, load_length, width=0.5):
    """Squares from the label to the first head's centre and from the second head's centre to the pin's centre."""
    return (supply_length + Drawing.HEAD / 2 + Drawing.HEAD / 2 + load_length + 1) / width


LOAD_SPEC = '[[load]]\nsupply = "vdd"\nnet = "x1p"\n'


@pytest.mark.parametrize("share, passes", [(0.0098, True), (0.0102, False)])
def test_load_budget(kit, stack, constants, tmp_path, capsys, share, passes):
    say(capsys, f"wire_resistance: load wiring at {share * 100:.2f}% of one rppd 0.5 x 8.05 um must "
          f"{'pass' if passes else 'fail'}")
    body = models.resistance(constants, "rppd", 0.5, 8.05)
    squares = share * body / stack.sheet["Metal1"]
    load_length = 5.0
    supply_length = squares * 0.5 - (Drawing.HEAD + load_length + 1)
    gds = load_line(kit, supply_length, load_length).write(tmp_path, "load")
    code, output = run(capsys, gds, spec(tmp_path, LOAD_SPEC))
    assert f"load vdd to x1p: {share * body:.3f} ohm, budget {0.01 * body:.3f} ohm" in output
    assert f"less {body:.3f} ohm of 1 body" in output
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("far", [-20.0, 20.0])
def test_worst_collector_pin_in_both_orders(kit, stack, constants, tmp_path, far):
    print(f"wire_resistance: of two collector pins 20 um apart the far one is reported, placed "
          f"{'first' if far < 0 else 'second'}")
    gds = load_line(kit, 10, 5, far=far).write(tmp_path, "two_pins")
    result, = wire_resistance.check(gds, spec(tmp_path, LOAD_SPEC))
    assert result.error is None
    expected = (wiring_squares(10, 5) + 20 / 0.5) * stack.sheet["Metal1"]
    assert result.value == pytest.approx(expected, rel=1e-6)
    assert "worst of 2 collector pins" in result.text


def test_parallel_bodies_as_drawn(kit, constants, tmp_path):
    print("wire_resistance: two parallel rppd 0.5 x 8.05 um give the body of R1 and its 1% budget")
    drawing = load_line(kit, 10, 5)
    start = drawing.rppd(10, -3, 0.5, 8.05)
    drawing.box("Metal1", 9.5, -3.25, 10, 0.25)
    drawing.box("Metal1", start, -3.25, start + 0.5, 0.25)
    gds = drawing.write(tmp_path, "parallel")
    result, = wire_resistance.check(gds, spec(tmp_path, LOAD_SPEC))
    body = models.resistance(constants, "rppd", 0.5, 8.05) / 2
    print(f"wire_resistance: R1 body {body:.1f} ohm, budget {result.budget:.2f} ohm")
    assert result.budget == pytest.approx(0.01 * body, rel=1e-9)
    assert f"less {body:.3f} ohm of 2 bodies" in result.text


def test_swept_r1_array_as_a_load(kit, constants, tmp_path):
    print("wire_resistance: the swept R1 array from a0 (as vdd) to b0 (as x1p) and an npn13G2 stand-in above it")
    name = layouts.swept("res_array", w=0.5, l=8.05, connection="parallel")

    def change(layout, top, layer):
        drawing = Drawing(kit, layout)
        for shape in top.shapes(drawing.index("Metal3", "text")).each():
            if shape.text_string in ("a0", "b0"):
                shape.text_string = {"a0": "vdd", "b0": "x1p"}[shape.text_string]
        x, y = next((shape.dtext.x, shape.dtext.y) for shape in top.shapes(drawing.index("Metal3", "text")).each()
                    if shape.text_string == "x1p")

        # a Metal3 riser from the b0 pin, and a stack of 4 x 4 via arrays down to a collector pin 6 um above
        drawing.box("Metal3", x - 1, y, x + 1, y + 7)
        for via, metal in (("Via2", "Metal2"), ("Via1", "Metal1")):
            drawing.box(metal, x - 1, y + 5, x + 1, y + 7)
            for column, row in itertools.product(range(4), range(4)):
                left, bottom = x - 0.8 + 0.41 * column, y + 5.2 + 0.41 * row
                drawing.box(via, left, bottom, left + 0.19, bottom + 0.19)
        drawing.npn(x, y + 6.5 - 1.25)

    gds = layouts.altered(name, tmp_path, change, "load")
    result, = wire_resistance.check(gds, spec(tmp_path, LOAD_SPEC))
    print(result.line())
    body = models.resistance(constants, "rppd", 0.5, 8.05) / 2
    assert result.error is None
    assert f"less {body:.3f} ohm of 2 bodies" in result.text
    assert result.value > 0


def test_unjoined_load_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a load net that no resistor joins to the supply must fail")
    drawing = Drawing(kit)
    drawing.box("Metal1", 0, -0.25, 10, 0.25)
    drawing.label("vdd", "Metal1", 0, 0)
    drawing.box("Metal1", 20, -0.25, 30, 0.25)
    drawing.label("x1p", "Metal1", 20, 0)
    drawing.npn(31, -1.25)
    code, output = run(capsys, drawing.write(tmp_path, "open"), spec(tmp_path, LOAD_SPEC))
    assert code == 2
    assert "no rppd or rhigh body joins vdd to x1p" in output


# Inputs that cannot be checked

def test_missing_gds_fails(tmp_path, capsys):
    say(capsys, "wire_resistance: a missing GDS must fail")
    code, output = run(capsys, str(tmp_path / "none.gds"), spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "no GDS" in output and "pass" not in output


def test_missing_pin_layer_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: an npn13G2 without its Metal2.pin emitter must fail")
    drawing = Drawing(kit)
    drawing.box("Metal2", -10, -0.5, 10, 0.5)
    drawing.label("e", "Metal2", 0, 0)
    drawing.npn(-11, 0, emitter_pin=False)
    code, output = run(capsys, drawing.write(tmp_path, "no_pin"), spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "no Metal2.pin shape under its E text" in output


def test_label_over_missing_metal_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a feed label on Metal4 with no Metal4 drawn must fail")
    drawing = emitter_pair(kit, 10, 10)
    drawing.label("ea", "Metal4", 0, 0)
    code, output = run(capsys, drawing.write(tmp_path, "no_metal4"), spec(tmp_path, '[[emitter]]\nnet = "ea"\n'))
    assert code == 2
    assert "lies on no Metal4" in output


def test_missing_label_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a spec net with no label in the top cell must fail")
    gds = emitter_pair(kit, 10, 10).write(tmp_path, "pair")
    code, output = run(capsys, gds, spec(tmp_path, EMITTER_SPEC + LOAD_SPEC))
    assert code == 2
    assert "emitter e: 0.000 ohm" in output
    assert "load vdd to x1p: fail: no label vdd in the top cell" in output


@pytest.mark.parametrize("text", ["[[emitter]\nnet = e", '[[emitter]]\nnode = "e"\n', '[[loads]]\nnet = "x1p"\n', "",
                                  '[[load]]\nsupply = "vdd"\nnet = 3\n'])
def test_garbled_spec_fails(kit, tmp_path, capsys, text):
    say(capsys, f"wire_resistance: the spec {text[:20]!r} must fail")
    gds = emitter_pair(kit, 10, 10).write(tmp_path, "pair")
    code, output = run(capsys, gds, spec(tmp_path, text))
    assert code == 2
    assert "pass" not in output


def test_missing_spec_fails(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a missing spec must fail")
    gds = emitter_pair(kit, 10, 10).write(tmp_path, "pair")
    code, output = run(capsys, gds, str(tmp_path / "none.toml"))
    assert code == 2
    assert "cannot be read" in output


def test_cut_touching_its_metal_only_at_an_edge_is_singular(kit, tmp_path, capsys):
    say(capsys, "wire_resistance: a Via1 cut that only abuts its Metal1 joins the net but not the network, so it fails")
    drawing = Drawing(kit)
    drawing.box("Metal2", -10, -0.5, 5, 0.5)
    drawing.label("e", "Metal2", 0, 0)
    drawing.box("Via1", 4.5, -0.095, 4.69, 0.095)
    drawing.box("Metal1", 4.4, -0.5, 8, 0.5)
    drawing.box("Via1", 8, -0.095, 8.19, 0.095)
    drawing.box("Metal2", 8, -0.5, 10, 0.5)
    for x, collector in ((-11, "c1"), (11, "c2")):
        drawing.npn(x, 0)
        drawing.label(collector, "Metal1", x, 1.25)
    code, output = run(capsys, drawing.write(tmp_path, "abut"), spec(tmp_path, EMITTER_SPEC))
    assert code == 2
    assert "fail" in output and "pass" not in output.splitlines()[0]


def test_disconnected_network_is_singular():
    print("wire_resistance: a port that no resistor reaches must fail, never give 0 or infinity")
    graph = {"a": {"b": 1.0}, "b": {"a": 1.0}, "c": {}}
    assert wire_resistance.effective_resistance(graph, {"a"}, {"b"}, "path") == pytest.approx(1.0)
    with pytest.raises(WireError, match="singular"):
        wire_resistance.effective_resistance(graph, {"a"}, {"c"}, "path")


def test_reduction_of_a_bridge():
    print("wire_resistance: an unbalanced bridge reduces to its hand value")
    graph = {}
    for first, second, resistance in (("s", "a", 1), ("s", "b", 2), ("a", "b", 3), ("a", "t", 4), ("b", "t", 5)):
        wire_resistance.add_conductance(graph, first, second, 1 / resistance)

    # the node equations with 1 A into s and t grounded give 61/21 V at s
    assert wire_resistance.effective_resistance(graph, {"s"}, {"t"}, "bridge") == pytest.approx(61 / 21, rel=1e-12)


def test_garbled_kit_stack_fails(tmp_path):
    print("wire_resistance: a kit stack without Via1 or with an unreadable value must fail")
    text = open(models.interconnect_file()).read()
    broken = tmp_path / "broken.itf"
    broken.write_text(text.replace("RPV=9 }", "RPV=nine }", 1))
    with pytest.raises(models.ModelError, match="cannot be read"):
        models.read_interconnect(str(broken))
    stack = models.read_interconnect()
    del stack.vias["Via1"]
    with pytest.raises(WireError, match="no resistance for Via1"):
        wire_resistance.technology(stack)


# Swept pairs

def test_swept_pairs_find_their_emitter_sides(tmp_path, capsys):
    say(capsys, "wire_resistance: the emitter sides of every swept hbt_pair from its e label")
    paths = sorted(glob.glob(os.path.join(layouts.BUILT, "guard_ring_hbt_pair_*.gds")))
    assert paths, "no swept hbt_pair; run make layouts first"
    assert layouts.built(PAIR) in paths
    for path in paths:
        units = int(re.search(r"_u(\d+)_", os.path.basename(path)).group(1))
        code, output = run(capsys, path, spec(tmp_path, EMITTER_SPEC))
        say(capsys, f"{os.path.basename(path)}: {output.splitlines()[0]}")
        assert code == 0
        assert "side c1" in output and "side c2" in output
        assert output.count(f"({units} pins)") == 2


def test_listed_load_miss_passes_and_stale_row_fails(tmp_path, capsys):
    print("wire_resistance: a load miss on the pending list is a listed miss; a row with nothing under it fails")
    paths = sorted(glob.glob(os.path.join(layouts.BUILT, "guard_ring_hbt_pair_1d_u4_*.gds")))
    assert paths, "no swept pair; run make layouts first"
    spec = tmp_path / "spec.toml"
    spec.write_text('[[emitter]]\nnet = "e"\n')
    rows = tmp_path / "pending"
    rows.write_text("lewtile:wire_resistance:emitter_e   held\n")
    assert wire_resistance.main([paths[0], str(spec), "--pending", str(rows)]) == 1
    assert "remove the row" in capsys.readouterr().out
    rows.write_text("lewtile:wire_resistance:load_x1p   over budget\n")
    assert wire_resistance.main([paths[0], str(spec), "--pending", str(rows)]) == 1
    rows.write_text("")
    assert wire_resistance.main([paths[0], str(spec), "--pending", str(rows)]) == 0
    assert wire_resistance.main([paths[0], str(spec), "--pending", str(tmp_path / "none")]) == 2
