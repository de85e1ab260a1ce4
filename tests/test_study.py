import json
import os
import re
import sys

import pytest

from lewtile import models, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "blocks", "vga_stage", "study")
sys.path.insert(0, STUDY)

import report  # noqa: E402
import study  # noqa: E402
from blocks.vga_stage import sizing  # noqa: E402

RESULTS = os.environ.get("LEWTILE_STUDY_RESULTS", os.path.join(ROOT, "build", "study", "results.json"))
FIGURES = os.path.join(ROOT, "doc", "sizing_figures.rst")


# ngspice output

def test_figures_are_read_and_the_last_wins():
    text = "gain_70_db = 1.0\nv(outp) = 3\n  gain_70_db          =  2.5e+01 at= 7e7\n"
    assert spice.parse_figures(text) == {"gain_70_db": 25.0}


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_figures("gain_70_db = 1.0.0\n")


def test_nan_figure_fails():
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.parse_figures("gain_70_db = nan\n")


@pytest.mark.parametrize("line", [
    "Error: measure  bw  :  out of interval",
    " meas ac bw when gain=1 failed!",
    "Warning from checkvalid: vector bw is not available or has zero length.",
    "doAnalyses: OP:  Timestep too small; trouble with q.xdut.xqa1",
    "op simulation(s) aborted",
])
def test_printed_failure_voids_the_run(line):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.check_output(f"bw = 1\n{line}\n", ("bw",))


def test_gmin_stepping_note_is_not_a_failure():
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nbw = 1\n"
    assert spice.check_output(text, ("bw",)) == {"bw": 1.0}


@pytest.mark.parametrize("line", [
    "Error: measure  bw  :  out of interval",
    "doAnalyses: OP:  Timestep too small; trouble with q.xdut.xqa1",
])
def test_printed_failure_on_stderr_voids_the_run(line):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.check_output("bw = 1\n", ("bw",), f"{line}\n")


def test_figures_come_from_stdout_alone():
    # a note of ngspice on stderr cannot split a figure's line
    stdout = "gain_26 = 22.1557\n"
    stderr = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.check_output(stdout, ("gain_26",), stderr) == {"gain_26": 22.1557}


def test_real_run_keeps_notes_apart(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* two resistors\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                    "let half = v(b)\nprint half\n.endc\n.end\n")
    corner = spice.read_corners(os.path.join(ROOT, "signoff", "vga_stage.limits.toml"))[0]
    job = spice.Job("two_resistors", str(deck), corner, ("half",))
    assert spice.run(job, str(tmp_path / "run")) == pytest.approx({"half": 0.5})
    assert (tmp_path / "run" / "run.err").exists()


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="printed no bw_mhz"):
        spice.check_output("gain_70_db = 1\n", ("gain_70_db", "bw_mhz"))


def test_corners_of_the_locked_limits():
    corners = spice.read_corners(os.path.join(ROOT, "signoff", "vga_stage.limits.toml"))
    assert [corner.name for corner in corners] == ["tt", "slow", "fast", "res_low", "res_high"]
    assert corners[3].res == "bcs" and corners[3].hbt == "wcs" and corners[3].vdd == 1.425


@pytest.mark.parametrize("text, words", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.5\n', "no temp"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.5\ntemp = 27\n', "process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.5"\ntemp = 27\n', "vdd"),
    ('kind = "analog"\n', "no [[corner]]"),
    ('[[corner]\n', "cannot be read"),
])
def test_bad_corners_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=re.escape(words)):
        spice.read_corners(str(path))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no limits file"):
        spice.read_corners(str(tmp_path / "none.toml"))


# Study helpers

def points(gains, phases=None):
    phases = phases or [-13.0] * len(gains)
    return [{"vctl": 0.1 * index, "gain_db": gain, "phase_deg": phase}
            for index, (gain, phase) in enumerate(zip(gains, phases))]


def test_monotonic_sweep_passes():
    assert study.sweep_misses(points([-5, 0, 10, 20, 20])) == []


def test_gain_that_falls_fails():
    print("study: a sweep whose gain falls by 0.01 dB must fail")
    found = study.sweep_misses(points([-5, 0, 10, 9.99, 20]))
    assert len(found) == 1 and "falls" in found[0]


def test_phase_flip_fails():
    print("study: a sweep whose phase turns by 180 degrees at the low end must fail")
    found = study.sweep_misses(points([-5, 0, 10, 20], [167, 170, -13, -13]))
    assert len(found) == 2 and all("degrees" in line for line in found)


def test_phase_just_inside_passes_and_just_past_fails():
    assert study.sweep_misses(points([0, 10], [76.9, -13])) == []
    assert len(study.sweep_misses(points([0, 10], [77.1, -13]))) == 1


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="two points"):
        study.sweep_misses(points([1]))


def test_search_finds_the_least_value():
    least = study.least(lambda value: value, 3.3, 0.0, 10.0, 1e-4)
    assert least == pytest.approx(3.3, abs=1e-4) and least >= 3.3
    assert study.least(lambda value: value, 3.3, 0.0, 1.0, 1e-4) is None


def test_search_returns_a_run_that_reaches_the_target():
    print("study: a step in the figure, as a trim code gives, is found from above")
    runs = []

    def figure(value):
        runs.append(value)
        return 18.5 if value >= 3.3 else 17.0

    least = study.least(figure, 18.0, 0.0, 10.0, 1e-4)
    assert least in runs and least >= 3.3 and least == pytest.approx(3.3, abs=1e-4)


def test_search_at_its_low_end():
    assert study.least(lambda value: value, 3.3, 4.0, 10.0, 1e-4) == 4.0


def test_search_out_of_steps_fails():
    with pytest.raises(ValueError, match="2 steps"):
        study.least(lambda value: 18.5 if value >= 3.3 else 17.0, 18.0, 0.0, 10.0, 1e-4, steps=2)


# Limits read from the specification

def test_limits_of_the_specification():
    assert study.GAIN_TARGET_DB == 18
    assert study.BANDWIDTH_TARGET == 300e6
    assert study.limit("output_offset", "min", "mV") == -10


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "max_gain"\nmin = 18\nunit = "mV"\n', "not in dB"),
    ('[[spec]]\nname = "max_gain"\nmax = 18\nunit = "dB"\n', "no min"),
    ('[[spec]]\nname = "bandwidth"\nmin = 300\nunit = "MHz"\n', "no row max_gain"),
    ('[[spec]]\nname = "max_gain"\nmin = "18"\nunit = "dB"\n', "min = '18'"),
    ('[[spec]\n', "cannot read"),
])
def test_bad_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.LimitError, match=re.escape(words)):
        study.limit("max_gain", "min", "dB", str(path))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.LimitError, match="cannot read"):
        study.limit("max_gain", "min", "dB", str(tmp_path / "none.toml"))


def test_row_with_two_bounds_is_not_one_sided():
    with pytest.raises(study.LimitError, match="min and max"):
        report.one_sided("output_offset", "mV")


# Comparison of the sizing module with the simulations

def test_ratio_band_edges():
    assert report.within(1.0, 1.5, 0.8, 1.5)
    assert not report.within(1.0, 1.5001, 0.8, 1.5)
    assert not report.within(1.0, 0.7999, 0.8, 1.5)
    assert report.within(2.0, 1.0, 0.5, 1.0)


def test_a_factor_of_two_is_caught_by_every_band():
    rows = report.comparisons(load_results())
    for figure, _, module, simulated, test, band in rows:
        if test == "ratio":
            assert band[0] > 0.5 and band[1] < 2.0, figure
        elif "(dB)" in figure:
            assert band < 6.02, figure
        else:
            assert band < abs(module) / 2, figure


@pytest.mark.parametrize("module, simulated", [(0, 1.0), (1.0, -1.0), ("1", 1.0), (1.0, float("nan"))])
def test_ratio_of_bad_figures_fails(module, simulated):
    with pytest.raises(report.ComparisonError):
        report.within(module, simulated, 0.8, 1.2)


def test_difference_band():
    assert report.near(18.0, 20.0, 2.0)
    assert not report.near(18.0, 20.01, 2.0)
    assert not report.near(20.01, 18.0, 2.0)
    with pytest.raises(report.ComparisonError):
        report.near(18.0, None, 2.0)


def test_worst_picks_least_and_greatest_in_both_orders():
    first = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    second = {"b": {"x": 2.0}, "a": {"x": 1.0}}
    for rows in (first, second):
        assert report.worst(rows, "x", "min") == ("a", 1.0)
        assert report.worst(rows, "x", "max") == ("b", 2.0)
    with pytest.raises(report.ComparisonError):
        report.worst({}, "x", "min")


def load_results():
    if not os.path.isfile(RESULTS):
        pytest.fail(f"no study results at {RESULTS}; run make study first")
    with open(RESULTS) as handle:
        return json.load(handle)


def test_study_results_hold_every_part():
    results = load_results()
    for key in ("design4", "attempts", "sweep", "offset", "tail_doubled", "temperature", "mismatch", "law", "chain",
                "design3", "single_pair", "split"):
        assert key in results, key
    assert sorted(results["attempts"]) == sorted(["before_repair", "degenerated_15k", "degenerated_5k", "first_cut",
                                                  "repaired", *study.layout_steps()])
    assert results["offset"]["closed"]["samples"] >= 400 and results["offset"][study.LAID_OUT]["samples"] >= 400
    assert results["sweep_misses"] == []


def test_every_mismatch_sample_converges():
    print("study: the mismatch samples that did not converge, by corner")
    mismatch = load_results()["mismatch"]
    for design, seeds, corners in (("design4", study.MISMATCH_SEEDS, study.MISMATCH_CORNERS),
                                   ("before_repair", study.MISMATCH_SEEDS_BEFORE, study.MISMATCH_CORNERS_BEFORE),
                                   ("repaired", study.MISMATCH_SEEDS, study.MISMATCH_CORNERS),
                                   (study.LAID_OUT, study.MISMATCH_SEEDS, study.MISMATCH_CORNERS)):
        assert sorted(mismatch[design]) == sorted(corners)
        for corner, row in mismatch[design].items():
            print(f"study: {design} at {corner}: {row['failures']} of {row['samples']} seeds did not converge")
            assert row["samples"] == seeds
            assert row["failures"] == 0, row["failed_seeds"]
    assert mismatch["failed_runs"] == {}


def test_control_law_at_every_corner_and_temperature():
    names = [corner.name for corner in spice.read_corners(study.LIMITS)]
    for design in ("design4", "repaired", study.LAID_OUT):
        law = load_results()["law"][design]
        assert sorted(law) == sorted(f"{name}/{temp:g}" for name in names for temp in study.LAW_TEMPERATURES)


# Listed misses (signoff/pending, lewtile:test:sizing_hp_corner and lewtile:test:sizing_loop_gain):
# the module treats the error amplifier's pair as weakly inverted and overstates its
# gain at 10 uA a side, so at tt its high-pass corner is 1.94 MHz against 1.148 MHz
# simulated (a ratio of 0.592, below the band of 0.6 to 1.7) and its loop gain T is
# 21.64 against 15.14 simulated (a ratio of 0.6995, just below the floor of 0.7).
LISTED_MISSES = {4: "the module's loop gain at tt is outside its band (signoff/pending)",
                 5: "the module's high-pass corner at tt is outside its band (signoff/pending)"}


@pytest.mark.parametrize("index", [pytest.param(index, marks=pytest.mark.xfail(strict=True, reason=LISTED_MISSES[index]))
                                   if index in LISTED_MISSES else index for index in range(12)])
def test_sizing_module_agrees_with_the_simulation(index):
    rows = report.comparisons(load_results())
    assert len(rows) == 12
    row = rows[index]
    print(f"study: {row[0]} at {row[1]}: module {row[2]:.4g}, simulation {row[3]:.4g}")
    assert report.verdict(row)


def numbers(text):
    return [float(token) for token in re.findall(r"-?\d+\.\d+|-?\d+(?=\s|$)", text)]


def test_committed_figures_match_the_run():
    print("study: doc/sizing_figures.rst against the tables of this run")
    rendered = report.render(load_results())
    with open(FIGURES) as handle:
        committed = handle.read()
    assert re.sub(r"[-0-9.]+", "#", rendered) == re.sub(r"[-0-9.]+", "#", committed)
    for built, kept in zip(numbers(rendered), numbers(committed)):
        assert built == pytest.approx(kept, rel=1e-3, abs=0.011)


def test_design4_meets_the_sizing_limits():
    figures, found = report.judgement(load_results())
    print(f"study: sizing limits against {figures}")
    assert found == []


# Mismatch samples, control law and the study's verdict

def fake_samples(outcomes):
    """Runs and failures of seeds 1, 2, ... at tt; an outcome is (A, B, min gain, max gain) or None for a failure."""
    results, failures = {}, {}
    for seed, outcome in enumerate(outcomes, 1):
        name = f"m/tt/{seed}"
        if outcome is None:
            failures[name] = f"{name}: ngspice reported: doAnalyses: OP: iteration limit reached"
        else:
            tail_a, tail_b, low, high = outcome
            results[name] = {"tail_a_ua": tail_a, "tail_b_ua": tail_b, "gain_min_db": low, "gain_max_db": high}
    corner = spice.Corner("tt", "tt", 1.5, 27)
    return study.mismatch_figures("m", results, failures, [corner], list(range(1, len(outcomes) + 1)))["tt"]


def test_failed_sample_is_counted_not_dropped():
    print("study: one sample of three that does not converge is a failure of its corner")
    row = fake_samples([(120.0, 113.0, -5.0, 19.0), None, (121.0, 112.0, 0.01, 17.99)])
    assert row["samples"] == 3 and row["failures"] == 1 and row["failed_seeds"] == [2]
    assert row["gain_min_above_0"] == 1 and row["gain_max_below_target"] == 1
    assert row["gain_min_worst_db"] == 0.01 and row["gain_max_least_db"] == 17.99
    assert row["difference_mean_ua"] == pytest.approx(8.0)


def test_sample_picks_in_both_orders():
    first = fake_samples([(120.0, 113.0, -5.0, 19.0), (121.0, 112.0, -3.0, 18.5)])
    second = fake_samples([(121.0, 112.0, -3.0, 18.5), (120.0, 113.0, -5.0, 19.0)])
    for row in (first, second):
        assert row["gain_min_worst_db"] == -3.0 and row["gain_max_least_db"] == 18.5
        assert row["k_least"] == pytest.approx(7 / 233)


def test_sample_without_outcome_fails():
    corner = spice.Corner("tt", "tt", 1.5, 27)
    with pytest.raises(ValueError, match="no outcome"):
        study.mismatch_figures("m", {}, {}, [corner], [1])


def test_failed_sample_fails_the_study():
    results = {"sweep_misses": [], "mismatch": {"failed_runs": {}}}
    assert study.failures_of(results) == []
    results["mismatch"]["failed_runs"]["mismatch/design4/slow/7"] = "mismatch/design4/slow/7: ngspice exited with 1"
    found = study.failures_of(results)
    assert len(found) == 1 and "slow/7" in found[0]


def law(gains, start=0.15, step=0.015):
    return [(round(start + index * step, 6), gain) for index, gain in enumerate(gains)]


def test_control_law_by_hand():
    print("study: a law that rises 30 dB over three steps of 15 mV")
    points = law([-8, -8, 2, 13, 22, 22], start=0.63)
    figures = study.control_law(points, middle=0.675)
    assert figures["slope_db_per_v"] == pytest.approx(11 / 0.015)
    assert figures["steepest_v"] == pytest.approx(0.6675) and figures["gain_steepest_db"] == pytest.approx(7.5)
    assert figures["span_from_v"] == pytest.approx(0.645 + 0.015 * 0.1)
    assert figures["span_to_v"] == pytest.approx(0.675 + 0.015 * 8 / 9)
    assert figures["gain_middle_db"] == 13 and figures["falls"] == 0


def test_steepest_step_in_both_orders():
    first = study.control_law(law([0, 5, 6, 10, 11], start=0.645), middle=0.675)
    second = study.control_law(law([0, 1, 5, 10, 11], start=0.645), middle=0.675)
    assert first["steepest_v"] == pytest.approx(0.6525) and second["steepest_v"] == pytest.approx(0.6825)


def test_falling_step_is_counted():
    assert study.control_law(law([0, 5, 4.99, 10, 11], start=0.645), middle=0.675)["falls"] == 1


@pytest.mark.parametrize("points, words", [
    (law([0, 10]), "three points"),
    (law([0, 1, 2], start=0.645), "moves by"),
    (law([0, 5, 10]), "no point at"),
])
def test_bad_control_law_fails(points, words):
    with pytest.raises(ValueError, match=words):
        study.control_law(points, middle=0.675)


def test_law_points_in_the_order_of_the_run():
    points = study.law_points({"gain_0": -7.0, "vctl_0": 0.15, "gain_1": 3.0, "vctl_1": 0.165000001, "f_hz": 1.0})
    assert points == [(0.15, -7.0), (0.165, 3.0)]


def test_law_point_without_its_vctl_fails():
    with pytest.raises(ValueError, match="no vctl_1"):
        study.law_points({"gain_0": -7.0, "vctl_0": 0.15, "gain_1": 3.0})


def test_layout_steps_add_to_the_repaired_design():
    print("study: each step towards the layout's devices keeps the changes of the steps before it")
    steps = study.layout_steps()
    names = [name for name, _ in study.LAYOUT_STEPS]
    assert list(steps)[:len(names)] == names
    before = study.REPAIRED
    for name, change in study.LAYOUT_STEPS:
        assert steps[name] == {**before, **change}
        before = steps[name]
    base, change = study.EA_LOADS_SERIES
    assert steps["ea_loads_series"] == {**steps[base], **change}


def test_earlier_attempts_start_from_the_repaired_design():
    kit = models.read()
    changed = ("r1_length", "tail2_units")
    for sizes in (study.BEFORE_REPAIR, study.FIRST_CUT, *study.degenerated(kit).values()):
        assert {key: sizes[key] for key in study.REPAIRED if key not in changed} == \
            {key: value for key, value in study.REPAIRED.items() if key not in changed}
    assert [sizes["tail2_units"] for sizes in (study.REPAIRED, study.BEFORE_REPAIR, study.FIRST_CUT)] == [26, 26, 22]


def test_design4_is_the_last_layout_step_with_its_tail():
    print("study: the last layout step with sub-stage 2 at 28 units draws every device of design 4")
    step = study.layout_steps()[study.LAID_OUT]
    assert study.LAID_OUT == study.LAYOUT_STEPS[-1][0] and study.TAIL2_STEP == {"tail2_units": 28}
    assert sizing.read_deck(study.DESIGN4, {**step, **study.TAIL2_STEP}) == sizing.read_deck(study.DESIGN4)
    laid_out = sizing.read_deck(study.DESIGN4, step)
    assert laid_out["XMT2"].params["m"] == 26
    assert sorted(name for name in laid_out if laid_out[name] != sizing.read_deck(study.DESIGN4)[name]) == ["XMT2"]


def test_degeneration_length_by_hand():
    kit = models.read()
    length = study.resistor_length(kit, "rppd", 1.0, 5e3)
    assert models.resistance(kit, "rppd", 1.0, length) == pytest.approx(5e3, abs=2)


def fake_runs(first, second):
    """Runs of one corner whose two ends of vctl hold the figures first and second."""
    corner = spice.Corner("tt", "tt", 1.5, 27)
    runs = {}
    for end, figures in (("max", first), ("min", second)):
        op = {key: 0.5 for key in ("out_cm_v", "x1_cm_v", "e1_v", "e2_v", "ei_v", "vref_v", "cs_v", "tail_2_ua",
                                   "tail_i_ua", "margin_pt_v", "margin_i_v")}
        op.update({"tail_a_ua": 240.0, "tail_b_ua": 220.0, "mca_ua": 0.1, "gmid_xmsa": 7.5}, **figures)
        runs[f"x/op_{end}/tt"] = op
        runs[f"x/gain_{end}/tt"] = {"gain_70_db": 1.0, "phase_70_deg": -13.0}
    runs["x/ac/tt"] = {"gain_70_db": 20.0, "bw_mhz": 400.0, "peaking_db": 0.5, "f_hp_mhz": 1.0}
    runs["x/loop/tt"] = {key: 1.0 for key in ("loop_dc", "f_unity_mhz", "phase_margin_deg", "ea_gain_dc",
                                              "injector_gain_dc", "stage2_gain_dc")}
    return study.collect("x", runs, [corner])["tt"]


def test_collect_takes_the_worst_of_both_ends_in_both_orders():
    low = {"idd_ma": 0.5, "vce_a_v": 0.9, "margin_2_v": 0.30}
    high = {"idd_ma": 0.6, "vce_a_v": 1.1, "margin_2_v": 0.10}
    for first, second in ((low, high), (high, low)):
        row = fake_runs(first, second)
        assert row["idd_ma"] == 0.6
        assert row["vce_max_v"] == 1.1
        assert row["tail_margin_v"] == 0.10
