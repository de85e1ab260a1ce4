import math
import os
import sys

import pytest

from lewtile import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "vga_stage", "study"))

import offset_score  # noqa: E402
import study  # noqa: E402

ROW = {"min": -10, "max": 10, "samples": 40}
SCHEMATIC = ".subckt vga_stage vdd vss inp inn outp outn vctl iref\nR1 vdd vss 1k\n.ends\n"
BENCH = ("* offset bench\n.include $ROOT/blocks/vga_stage/bench/common.inc\n"
         "Xdut vdd 0 inp inn outp outn vctl iref vga_stage\n.end\n")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# statistics

def test_figures_by_hand():
    # mean 4, sigma sqrt((4 + 0 + 4) / 2) = 2, so 3 sigma spans -2 to 10
    found = offset_score.figures([2.0, 4.0, 6.0], -10, 10)
    assert found["mean_mv"] == pytest.approx(4.0)
    assert found["sigma_mv"] == pytest.approx(2.0)
    assert found["low_3sigma_mv"] == pytest.approx(-2.0)
    assert found["high_3sigma_mv"] == pytest.approx(10.0)
    assert found["three_sigma_mv"] == pytest.approx(10.0)
    assert found["margin_mv"] == pytest.approx(0.0)


def test_figures_of_four_samples_by_hand():
    # mean 1, squares 4 + 1 + 0 + 9 = 14 over 3, sigma 2.1602
    found = offset_score.figures([-1.0, 0.0, 1.0, 4.0], -10, 10)
    assert found["sigma_mv"] == pytest.approx(math.sqrt(14 / 3))
    assert found["three_sigma_mv"] == pytest.approx(1 + 3 * math.sqrt(14 / 3))


@pytest.mark.parametrize("values, side", [([2.0, 4.0, 6.0], 10.0), ([6.0, 4.0, 2.0], 10.0),
                                          ([-2.0, -4.0, -6.0], -10.0), ([-6.0, -4.0, -2.0], -10.0)])
def test_worse_side_for_either_sign_of_the_mean(values, side):
    assert offset_score.figures(values, -10, 10)["three_sigma_mv"] == pytest.approx(side)


def test_worse_side_is_the_one_nearer_its_own_limit():
    # -2 is 3 mV inside a -5 limit, 10 is 10 mV inside a 20 limit
    found = offset_score.figures([2.0, 4.0, 6.0], -5, 20)
    assert found["three_sigma_mv"] == pytest.approx(-2.0)
    assert found["margin_mv"] == pytest.approx(3.0)


def outcomes(values, errors=()):
    table = {seed: {"vos_mv": value} for seed, value in enumerate(values, 1)}
    table.update({len(values) + index: error for index, error in enumerate(errors, 1)})
    return table


def test_at_the_limit_is_met_and_just_past_is_not():
    assert offset_score.score(outcomes([2.0, 4.0, 6.0]), ROW)["three_sigma_met"]
    assert not offset_score.score(outcomes([2.01, 4.01, 6.01]), ROW)["three_sigma_met"]
    assert not offset_score.score(outcomes([-2.01, -4.01, -6.01]), ROW)["three_sigma_met"]


def test_samples_within_the_limit_are_counted():
    found = offset_score.score(outcomes([-10.0, -10.01, 3.0, 10.0, 10.01]), ROW)
    assert found["within_limit"] == 3
    assert found["fraction_within"] == pytest.approx(0.6)


def test_failed_runs_are_counted_and_listed():
    found = offset_score.score(outcomes([1.0, 2.0, 3.0], ["no vos_mv", "timestep too small"]), ROW)
    assert found["samples"] == 5 and found["converged"] == 3 and found["failures"] == 2
    assert found["failed_runs"] == {"4": "no vos_mv", "5": "timestep too small"}
    assert found["mean_mv"] == pytest.approx(2.0)


def test_failures_up_to_the_allowance_pass_and_one_more_fails():
    values = [float(value) for value in range(20)]
    allowed = ["failed"] * offset_score.FAILURES_ALLOWED
    assert offset_score.score(outcomes(values, allowed), ROW)["failures"] == offset_score.FAILURES_ALLOWED
    with pytest.raises(offset_score.ScoreError, match="more than"):
        offset_score.score(outcomes(values, allowed + ["failed"]), ROW)


def test_all_runs_failing_fails():
    with pytest.raises(offset_score.ScoreError, match="all 3 runs failed"):
        offset_score.score(outcomes([], ["a", "b", "c"]), ROW)


def test_one_sample_gives_no_sigma():
    with pytest.raises(offset_score.ScoreError, match="no sigma"):
        offset_score.score(outcomes([1.0], ["a"]), ROW)


# run output

def fake_runs(monkeypatch, texts):
    def run(job, folder):
        return spice.check_output(texts[job.seed], job.wanted)

    monkeypatch.setattr(spice, "run", run)


def test_garbled_run_output_is_a_failed_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {1: "vos_mv = 1.5\n", 2: "vos_mv = 1.5.2\n", 3: "vos = 2\n", 4: "vos_mv = nan\n"})
    found = offset_score.run_seeds("deck.sp", "cells.spice", None, [1, 2, 3, 4], str(tmp_path), 2, progress=None)
    assert found[1] == {"vos_mv": 1.5}
    assert "not a number" in found[2] and "printed no vos_mv" in found[3] and "nan" in found[4]


def test_garbled_output_of_every_run_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {seed: "vos_mv = ###\n" for seed in range(1, 5)})
    found = offset_score.run_seeds("deck.sp", "cells.spice", None, range(1, 5), str(tmp_path), 2, progress=None)
    with pytest.raises(offset_score.ScoreError, match="all 4 runs failed"):
        offset_score.score(found, ROW)


# netlists and the bench

def test_cell_takes_the_schematic_ports_in_their_order(tmp_path):
    netlist = write(tmp_path, "extracted.spice", "* extracted\n.subckt vga_stage inp inn vdd vss\n"
                                                  "+ outp outn iref vctl\nR1 vdd vss 1k\n.ends\n")
    text = offset_score.cell_text(netlist, write(tmp_path, "schematic.spice", SCHEMATIC))
    assert text.splitlines()[1] == ".subckt vga_stage vdd vss inp inn outp outn vctl iref"
    assert "+ outp" not in text and "R1 vdd vss 1k" in text


def test_inner_nets_that_klayout_pex_made_ports_stay_inside(tmp_path):
    # klayout-pex makes a port of every labelled net, as signoff's narrowing undoes
    netlist = write(tmp_path, "extracted.spice", ".subckt vga_stage x1n inp outp x1p outn vdd iref inn vctl vss "
                                                  "eadb\nR1 x1p x1n 1k\n.ends\n")
    text = offset_score.cell_text(netlist, write(tmp_path, "schematic.spice", SCHEMATIC))
    assert text.splitlines()[0] == ".subckt vga_stage vdd vss inp inn outp outn vctl iref"


def test_bench_of_the_project_wires_the_schematic_order(tmp_path):
    deck = offset_score.bench_deck()
    assert "Xdut vdd 0 inp inn outp outn vctl iref vga_stage" in deck.splitlines()
    assert f".include {offset_score.ROOT}/blocks/vga_stage/bench/common.inc" in deck.splitlines()
    assert "$ROOT" not in deck


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(offset_score.ScoreError, match="cannot read the netlist"):
        offset_score.ports(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("text", ["", "\x00\x93garbled\n", ".subckt other a b\n.ends\n", "* .subckt vga_stage a b\n",
                                  ".subckt vga_stage\n.ends\n"])
def test_netlist_without_the_cell_fails(tmp_path, text):
    with pytest.raises(offset_score.ScoreError, match="vga_stage"):
        offset_score.ports(write(tmp_path, "garbled.spice", text))


def test_netlist_without_a_schematic_port_fails(tmp_path):
    netlist = write(tmp_path, "extracted.spice", ".subckt vga_stage vdd vss inp inn outp outn vctl x1p\n.ends\n")
    with pytest.raises(offset_score.ScoreError, match="without the schematic's iref"):
        offset_score.cell_text(netlist, write(tmp_path, "schematic.spice", SCHEMATIC))


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(offset_score.ScoreError, match="0 times"):
        offset_score.bench_deck(write(tmp_path, "bench.sp", "* bench\n.end\n"))


def test_missing_netlist_fails_the_command_and_drops_the_last_score(tmp_path, capsys):
    (tmp_path / "offset_extracted.json").write_text("{}")
    assert offset_score.main([str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "offset_extracted.json").exists()


# seeds and the row

def test_seeds_are_apart_from_signoff_and_the_study():
    seeds = offset_score.SEEDS
    assert len(seeds) == 200
    assert min(seeds) > max(study.SEEDS_CLOSED, study.SEEDS_OPEN, study.MISMATCH_SEEDS, ROW["samples"])


def test_row_of_the_locked_limits():
    row = offset_score.offset_row()
    assert (row["min"], row["max"], row["samples"], row["statistic"]) == (-10, 10, 40, "3sigma")


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "output_offset"\nfigure = "offset.vos_mv"\nmin = -10\nmax = 10\nunit = "mV"\nsamples = 40\n',
     "not a 3-sigma row"),
    ('[[spec]]\nname = "output_offset"\nfigure = "offset.vos_mv"\nmax = 10\nunit = "mV"\nsamples = 40\n'
     'statistic = "3sigma"\n', "min = None"),
    ('[[spec]]\nname = "max_gain"\n', "no row output_offset"),
    ('[[spec]\n', "cannot read"),
])
def test_bad_row_fails(tmp_path, text, words):
    with pytest.raises(offset_score.ScoreError, match=words):
        offset_score.offset_row(write(tmp_path, "limits.toml", text))


# signoff's own figure and the table

VALUES = ("row,where,value,unit,netlist\nmax_gain,tt,21.9,dB,layout\n"
          'output_offset,"tt, 3sigma of 40 samples",{low},mV,layout\n'
          'output_offset,"tt, 3sigma of 40 samples",{high},mV,layout\n')


@pytest.mark.parametrize("low, high, worse", [(-5.37, 5.84, 5.84), (-5.84, 5.37, -5.84)])
def test_signoff_row_picks_the_worse_bound_in_both_orders(tmp_path, low, high, worse):
    path = write(tmp_path, "values.csv", VALUES.format(low=low, high=high))
    found = offset_score.signoff_row(path, ROW)
    assert found["three_sigma_mv"] == pytest.approx(worse)
    assert found["low_3sigma_mv"] == pytest.approx(min(low, high))
    assert found["high_3sigma_mv"] == pytest.approx(max(low, high))


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit,netlist\nmax_gain,tt,21.9,dB,layout\n", "0 lines"),
    (VALUES.format(low=-5.37, high="five"), "not a number"),
    (VALUES.format(low=-5.37, high="nan"), "bounds"),
    (VALUES.replace("mV", "V").format(low=-5.37, high=5.84), "bounds"),
])
def test_bad_signoff_values_fail(tmp_path, text, words):
    with pytest.raises(offset_score.ScoreError, match=words):
        offset_score.signoff_row(write(tmp_path, "values.csv", text), ROW)


def test_missing_signoff_values_fail(tmp_path):
    with pytest.raises(offset_score.ScoreError, match="cannot read"):
        offset_score.signoff_row(str(tmp_path / "values.csv"), ROW)


def finished():
    found = offset_score.score(outcomes([2.0, 4.0, 6.0]), ROW)
    found["seeds"] = "10001 to 10003"
    return found


def test_table_holds_both_rows(tmp_path):
    signoff = offset_score.signoff_row(write(tmp_path, "values.csv", VALUES.format(low=-5.36, high=5.84)), ROW)
    lines = offset_score.table_lines(finished(), signoff)
    text = "\n".join(lines)
    assert "40, output_offset row (layout)" in text and "5.84" in text and "0.24" in text and "1.87" in text
    assert "3 of 3, score (not a gate)" in text and "10.00" in text and "within ±10 mV" in text
    assert lines.count("   * - samples") == 1 and sum(line.startswith("   * -") for line in lines) == 3


def test_readme_cell():
    assert offset_score.readme_cell(finished()) == "10.00 mV at 3 sigma of 3 new seeds (score, not a gate)"


def test_table_of_a_missing_score_fails(tmp_path, capsys):
    assert offset_score.main(["--table", str(tmp_path / "none.json")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_netlist_or_table_is_required():
    with pytest.raises(SystemExit):
        offset_score.main([])


def test_netlist_that_ngspice_cannot_run_fails_the_command(monkeypatch, tmp_path, capsys):
    netlist = write(tmp_path, "extracted.spice", ".subckt vga_stage vdd vss inp inn outp outn vctl iref\n"
                                                  "X1 outp outn nokit_device w=1u\n.ends\n")
    monkeypatch.setattr(offset_score, "SEEDS", range(1, 4))
    arguments = [netlist, "--schematic", write(tmp_path, "schematic.spice", SCHEMATIC), "--out", str(tmp_path)]
    assert offset_score.main(arguments) == 1
    assert "all 3 runs failed" in capsys.readouterr().out
    assert not (tmp_path / "offset_extracted.json").exists()
