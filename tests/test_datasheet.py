import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "vga_stage"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Figure  # noqa: E402

VALUES = os.path.join(ROOT, "tests", "cases", "datasheet_values.csv")
MAX_GAIN = {"name": "max_gain", "figure": "ac.gain_max_db", "min": 18, "unit": "dB", "about": "maximum gain"}
MIN_GAIN = {"name": "min_gain", "figure": "ac.gain_min_db", "max": 0, "unit": "dB"}
OFFSET = {"name": "output_offset", "figure": "offset.vos_mv", "min": -10, "max": 10, "unit": "mV", "samples": 40,
          "statistic": "3sigma"}
MODEL = {"name": "model_agreement", "figure": "model.gain_error_db", "max": 1.0, "unit": "dB", "corners": ["tt"]}
VCE = {"name": "vce_dc", "figure": "dc.vce_max_v", "max": 1.4, "unit": "V"}
SUPPLY = {"name": "supply_current", "figure": "dc.idd_ma", "max": 1.0, "unit": "mA"}
VCE_OFFSET = {"name": "vce_offset", "figure": "offset.vce_max_v", "max": 1.4, "unit": "V", "samples": 40}
VCE_TRAN = {"name": "vce_tran", "figure": "tran.vce_max_v", "max": 1.4, "unit": "V"}
VCE_MODEL = {"name": "vce_model", "figure": "model.vce_max_v", "max": 1.4, "unit": "V", "corners": ["tt"]}
AREA = {"name": "area", "figure": "vga_stage.area_um2", "max": 20000, "unit": "um2"}
CORNERS = ["tt", "slow", "fast", "res_low", "res_high"]


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# signoff's figures

def test_missing_values_file_fails(tmp_path):
    print("datasheet: no values.csv from signoff")
    with pytest.raises(DatasheetError, match="run signoff"):
        datasheet.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nmax_gain,tt,22 dB\n", "not a number"),
    ("row,where,value\nmax_gain,tt,nan\n", "the value is nan"),
    ("row,where\nmax_gain,tt\n", "not row, where and value"),
    ("row,where,value\nmax_gain,tt\n", "not a line"),
    ("row,where,value\nmax_gain,tt,22,extra\n", "not a line"),
    ("row,where,value\n", "holds no figure"),
])
def test_garbled_values_fail(tmp_path, text, message):
    print(f"datasheet: a garbled values.csv fails with {message!r}")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_row_table_from_a_small_values_file():
    print("datasheet: worst figure and place of each row from a hand-made values.csv")
    values = datasheet.read_values(VALUES)
    statuses = {"maximum gain": "met", "min_gain": "met"}
    lines = datasheet.signoff_lines([MAX_GAIN, MIN_GAIN, OFFSET, MODEL], values, statuses)
    assert [(line.signoff.value, line.signoff.where) if line.signoff else None for line in lines] == [
        (19.5, "slow"), (-2.25, "fast"), (-7.0, "tt, 3sigma of 40 samples"), None]
    assert [line.status for line in lines] == ["met", "met", "", ""]


@pytest.mark.parametrize("row, low, high, expected", [
    (MAX_GAIN, 17.99, 18.01, 17.99),
    (MIN_GAIN, -0.01, 0.01, 0.01),
    (OFFSET, -9.0, 9.5, 9.5),
    (OFFSET, -9.5, 9.0, -9.5),
])
def test_worst_in_both_orders(row, low, high, expected):
    print(f"datasheet: the worst of {low} and {high} for {row['name']}, either way round")
    for order in ((low, high), (high, low)):
        assert datasheet.worst([Figure(value, str(value)) for value in order], row).value == expected


def test_three_sigma_takes_the_bound_nearer_its_limit():
    print("datasheet: the 3-sigma bound nearer the limit, on either side of zero")
    values = [1.0, 2.0, 3.0, 4.0]
    high = datasheet.three_sigma(values, OFFSET, "tt")
    low = datasheet.three_sigma([-value for value in reversed(values)], OFFSET, "tt")
    assert high.value == pytest.approx(2.5 + 3 * 1.2909944)
    assert low.value == pytest.approx(-high.value)
    with pytest.raises(DatasheetError, match="no sigma"):
        datasheet.three_sigma([1.0], OFFSET, "tt")


def test_values_newer_than_the_report_fail(tmp_path):
    print("datasheet: a values.csv written after report.json is not from that run")
    report = write(tmp_path / "report.json", '{"verdict": "OPEN", "inputs": {}}')
    values = write(tmp_path / "values.csv", "row,where,value\n")
    os.utime(report, (1000, 1000))
    os.utime(values, (2000, 2000))
    with pytest.raises(DatasheetError, match="written after"):
        datasheet.read_report(report, values)
    os.utime(values, (1000, 1000))
    assert datasheet.read_report(report, values)["verdict"] == "OPEN"


def test_report_without_a_verdict_fails(tmp_path):
    print("datasheet: report.json without a verdict")
    values = write(tmp_path / "values.csv", "row,where,value\n")
    with pytest.raises(DatasheetError, match="no verdict"):
        datasheet.read_report(write(tmp_path / "report.json", '{"checks": {}}'), values)
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_report(write(tmp_path / "report.json", '{"verdict": '), values)


def test_garbled_table_fails(tmp_path):
    print("datasheet: table.md without its columns, or with a short line")
    with pytest.raises(DatasheetError, match="Row and Status"):
        datasheet.read_statuses(write(tmp_path / "table.md", "| Name | Verdict |\n|---|---|\n| a | met |\n"))
    with pytest.raises(DatasheetError, match="cells"):
        datasheet.read_statuses(write(tmp_path / "table.md", "| Row | Status |\n|---|---|\n| a |\n"))


# CACE's results and the fallback

def fake_run(tmp_path, netlist, gains=(22.0, 22.7, 21.0, 19.8, 24.0), skip=None):
    """A CACE run folder holding only the ac parameter, one simulation per corner."""
    run = tmp_path / "RUN_test"
    for index, (corner, gain) in enumerate(zip(CORNERS, gains)):
        folder = run / "parameters" / "ac" / f"run_{index}"
        folder.mkdir(parents=True)
        write(folder / "conditions.yaml", f"DUT_path: {netlist}\nN: {index}\ncorner: {corner}\n"
                                          "temperature: '27'\nvctl_max: '1.2'\nvctl_min: '0.15'\n")
        write(folder / "ngspice_stdout.out", "Note: Simulation executed from .control section\n")
        if index != skip:
            write(folder / f"ac_{index}.data", f"{gain} -6.9 366.1 0.65 1.1\n")
    return str(run)


def test_rows_from_cace_take_the_worst_corner(tmp_path):
    print("datasheet: CACE's figure of a row is its worst corner")
    netlist = write(tmp_path / "vga_stage.spice", "")
    sheet = datasheet.read_datasheet()
    results = datasheet.read_cace(fake_run(tmp_path, netlist), sheet, netlist)
    lines = datasheet.assign([datasheet.Line(MAX_GAIN)], sheet, results)
    assert lines[0].source == "cace"
    assert (lines[0].figure.value, lines[0].figure.where) == (19.8, "res_low")
    assert lines[0].runs == "5 corners"


def test_a_missing_cace_result_falls_back(tmp_path):
    print("datasheet: a row whose CACE data file is missing falls back to plain ngspice, with the reason")
    netlist = write(tmp_path / "vga_stage.spice", "")
    sheet = datasheet.read_datasheet()
    results = datasheet.read_cace(fake_run(tmp_path, netlist, skip=3), sheet, netlist)
    lines = datasheet.assign([datasheet.Line(row) for row in (MAX_GAIN, MIN_GAIN, VCE, MODEL)], sheet, results)
    assert [line.source for line in lines] == ["fallback", "fallback", "fallback", "fallback"]
    assert "ac_3.data" in lines[0].reason and lines[0].figure is None
    assert "does not measure vce_max_v" in lines[2].reason
    assert "no bench for model.gain_error_db" in lines[3].reason
    assert datasheet.source_text(lines[0]).startswith("plain ngspice, ac.sp at 5 corners, because CACE wrote no")


def test_a_mismatch_row_needs_a_parameter_with_samples(tmp_path):
    print("datasheet: a row over 40 mismatch samples is not read from the five corners of the ac parameter")
    netlist = write(tmp_path / "vga_stage.spice", "")
    sheet = datasheet.read_datasheet()
    row = dict(MIN_GAIN, name="min_gain_mismatch", samples=40)
    lines = datasheet.assign([datasheet.Line(row)], sheet, datasheet.read_cace(fake_run(tmp_path, netlist), sheet, netlist))
    assert lines[0].source == "none" and "runs no mismatch samples" in lines[0].reason


def test_a_cace_run_on_another_netlist_falls_back(tmp_path):
    print("datasheet: CACE data made on another netlist is not used")
    netlist = write(tmp_path / "vga_stage.spice", "")
    sheet = datasheet.read_datasheet()
    results = datasheet.read_cace(fake_run(tmp_path, str(tmp_path / "other.spice")), sheet, netlist)
    lines = datasheet.assign([datasheet.Line(MAX_GAIN)], sheet, results)
    assert lines[0].source == "fallback" and "other.spice" in lines[0].reason


def test_an_ngspice_error_in_a_cace_run_falls_back(tmp_path):
    print("datasheet: an error that ngspice printed in a CACE simulation voids it")
    netlist = write(tmp_path / "vga_stage.spice", "")
    sheet = datasheet.read_datasheet()
    run = fake_run(tmp_path, netlist)
    write(os.path.join(run, "parameters", "ac", "run_2", "ngspice_stdout.out"), "Error: no such vector gain\n")
    lines = datasheet.assign([datasheet.Line(MAX_GAIN)], sheet, datasheet.read_cace(run, sheet, netlist))
    assert lines[0].source == "fallback" and "run_2" in lines[0].reason


def test_cace_not_installed_sends_every_row_to_the_fallback(tmp_path):
    print("datasheet: without CACE every row that it would run falls back, and says why")
    run, problem = datasheet.run_cace(str(tmp_path / "cace"), 1, str(tmp_path / "cace.log"))
    assert run is None and "not installed" in problem
    sheet = datasheet.read_datasheet()
    lines = datasheet.assign([datasheet.Line(row) for row in (MAX_GAIN, OFFSET, AREA, VCE)], sheet, {}, problem)
    assert [line.source for line in lines] == ["fallback", "fallback", "fallback", "fallback"]
    assert all("not installed" in line.reason for line in lines[:3])
    assert "does not measure vce_max_v" in lines[3].reason


def test_fallback_runs_the_signoff_bench_under_the_cace_conditions(tmp_path):
    print("datasheet: the fallback of the offset row runs 40 seeds at tt, and of the gain rows every corner once")
    sheet = datasheet.read_datasheet()
    lines = datasheet.assign([datasheet.Line(row) for row in (MAX_GAIN, OFFSET, MIN_GAIN)], sheet, {}, "a test")
    seen = []

    def runner(jobs, folder, workers):
        seen.append(jobs)
        figures = {}
        for index, job in enumerate(jobs):
            figures[job.name] = {"gain_max_db": 20.0 - index, "gain_min_db": -index, "vos_mv": float(index % 4)}
        return figures

    netlist = write(tmp_path / "dut.spice", ".subckt vga_stage a b\n.ends\n")
    datasheet.run_fallbacks(lines, sheet, netlist, "none.gds", work=str(tmp_path), jobs=1, runner=runner)
    assert len(seen) == 1
    gain_jobs = [job for job in seen[0] if job.name.startswith("ac/")]
    offset_jobs = [job for job in seen[0] if job.name.startswith("offset/")]
    assert [job.corner.name for job in gain_jobs] == CORNERS
    assert [job.seed for job in offset_jobs] == list(range(1, 41))
    assert {job.corner.name for job in offset_jobs} == {"tt"}
    assert [job.wanted for job in gain_jobs] == [("gain_max_db", "gain_min_db")] * 5
    assert (lines[0].figure.value, lines[0].figure.where) == (16.0, "res_high")
    assert (lines[2].figure.value, lines[2].figure.where) == (0, "tt")
    assert lines[1].figure.where == "tt, 3sigma of 40 samples"
    assert all(os.path.isfile(job.deck) and "$ROOT" not in open(job.deck).read() for job in gain_jobs)


def test_datasheet_conditions_follow_cace():
    print("datasheet: condition values as CACE draws them")
    assert datasheet.condition_values({"enumerate": ["tt", "slow"]}) == ["tt", "slow"]
    assert datasheet.condition_values({"minimum": 1, "maximum": 4, "step": "linear", "stepsize": 1}) == [1, 2, 3, 4]
    assert datasheet.condition_values({"typical": 27}) == [27]
    plan = datasheet.plan(datasheet.read_datasheet(), "offset")
    assert plan["collate"] == "seed" and len(plan["conditions"]["seed"]) == 40
    assert datasheet.run_text(plan) == "tt, 40 seeds"


# Rows that CACE does not measure

def stand_in_runner(seen, figures):
    """A runner that records its jobs and returns the given figures of each, by job name."""
    def runner(jobs, folder, workers):
        seen.extend(jobs)
        return {job.name: figures(job) for job in jobs}
    return runner


def stand_in_post(values, calls=None):
    """A post step that prints vce_max_v from a table of {run folder name: value}."""
    def post(folder, command):
        name = os.path.relpath(folder, os.path.dirname(os.path.dirname(folder)))
        if calls is not None:
            calls.append((name, command))
        return 0, f"vce: greatest collector-emitter voltage on xdut.x$238 in dc_sweep_min.raw\n" \
                  f"vce_max_v = {values[name]}\n"
    return post


def fallback_lines(tmp_path, rows, runner, post):
    sheet = datasheet.read_datasheet()
    lines = datasheet.assign([datasheet.Line(row) for row in rows], sheet, {}, "a test")
    netlist = write(tmp_path / "dut.spice", ".subckt vga_stage a b\n.ends\n")
    return datasheet.run_fallbacks(lines, sheet, netlist, "none.gds", work=str(tmp_path), jobs=1, runner=runner,
                                   post=post)


def test_a_vce_row_shares_the_runs_of_its_bench_and_reads_the_post_step(tmp_path):
    print("datasheet: vce_dc from the post step of the same five dc runs as supply_current")
    seen, calls = [], []
    vce = {f"dc/{corner}": value for corner, value in zip(CORNERS, (1.02, 1.05, 0.99, 1.00, 1.04))}
    lines = fallback_lines(tmp_path, [SUPPLY, VCE], stand_in_runner(seen, lambda job: {"idd_ma": 0.65}),
                           stand_in_post(vce, calls))
    assert [job.name for job in seen] == [f"dc/{corner}" for corner in CORNERS]
    assert all(job.wanted == ("idd_ma",) for job in seen)
    assert sorted(calls) == sorted((name, "python3 -m lewtile.checks.vce") for name in vce)
    assert (lines[1].figure.value, lines[1].figure.where) == (1.05, "slow")
    assert datasheet.source_text(lines[1]) == ("plain ngspice, dc.sp at 5 corners and its post step, because the "
                                               "CACE parameter dc does not measure vce_max_v")
    assert all(os.path.isfile(os.path.join(tmp_path, "fallback", job.name, "cells.spice")) for job in seen)
    assert all(job.includes == (os.path.join(tmp_path, "fallback", job.name, "cells.spice"),) for job in seen)


@pytest.mark.parametrize("values", [(1.31, 1.41), (1.41, 1.31)])
def test_vce_worst_in_both_orders(tmp_path, values):
    print(f"datasheet: the greatest vce of {values} over tt and slow, either way round")
    order = dict(zip(["tt", "slow"], values))
    vce = {f"dc/{corner}": order.get(corner, 1.0) for corner in CORNERS}
    lines = fallback_lines(tmp_path, [VCE], stand_in_runner([], lambda job: {}), stand_in_post(vce))
    expected = max(order, key=order.get)
    assert (lines[0].figure.value, lines[0].figure.where) == (1.41, expected)


@pytest.mark.parametrize("values", [(1.2, 1.3), (1.3, 1.2)])
def test_vce_of_the_offset_samples_names_the_worst_seed(tmp_path, values):
    print(f"datasheet: vce_offset over 40 seeds at tt, the greatest of {values} at seeds 7 and 30")
    vce = {f"offset/tt_sample_{seed}": 1.0 for seed in range(1, 41)}
    vce["offset/tt_sample_7"], vce["offset/tt_sample_30"] = values
    seen = []
    lines = fallback_lines(tmp_path, [VCE_OFFSET], stand_in_runner(seen, lambda job: {}), stand_in_post(vce))
    assert [job.seed for job in seen] == list(range(1, 41))
    assert lines[0].figure.value == 1.3
    assert lines[0].figure.where == ("tt sample 30" if values[1] > values[0] else "tt sample 7")


def test_a_vce_row_run_at_fewer_corners_than_signoff_says_so(tmp_path):
    print("datasheet: vce_tran runs tran.sp at tt alone, and says that signoff judged it at five corners")
    line = datasheet.Line(VCE_TRAN)
    line.signoff_figures = [Figure(1.05, corner) for corner in CORNERS]
    sheet = datasheet.read_datasheet()
    datasheet.assign([line], sheet, {}, "a test")
    netlist = write(tmp_path / "dut.spice", "")
    seen = []
    datasheet.run_fallbacks([line], sheet, netlist, "none.gds", work=str(tmp_path), jobs=1,
                            runner=stand_in_runner(seen, lambda job: {}), post=stand_in_post({"tran/tt": 1.03}))
    assert [job.corner.name for job in seen] == ["tt"]
    assert (line.figure.value, line.figure.where) == (1.03, "tt")
    assert datasheet.source_text(line).startswith("plain ngspice, tran.sp at tt only (signoff: 5 corners) and its "
                                                  "post step, because")


@pytest.mark.parametrize("status, text, message", [
    (0, "vce: greatest collector-emitter voltage\n", "printed 0 lines"),
    (0, "vce_max_v = 1.0x\n", "not a number"),
    (0, "vce_max_v: 1.02\n", "printed 0 lines"),
    (0, "vce_max_v = 1.02 V\n", "printed 0 lines"),
    (0, "vce_max_v = 1.02\nvce_max_v = 1.03\n", "printed 2 lines"),
    (0, "vce_max_v = nan\n", "= nan"),
    (1, "vce: cannot read the run in x: the run wrote no raw file\n", "status 1: vce: cannot read"),
    (2, "", "status 2: no output"),
])
def test_garbled_vce_post_output_fails(status, text, message):
    print(f"datasheet: a post step with status {status} and output {text!r} fails")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_post(status, text, "vce_max_v", "dc/tt")


def test_a_garbled_post_step_fails_the_fallback(tmp_path):
    print("datasheet: one garbled post output among five dc runs fails the datasheet")

    def post(folder, command):
        return 0, "vce_max_v = 1.0\n" if not folder.endswith("res_low") else "vce_max_v = \n"

    with pytest.raises(DatasheetError, match="dc/res_low printed 0 lines"):
        fallback_lines(tmp_path, [VCE], stand_in_runner([], lambda job: {}), post)


def test_a_failed_plain_run_fails_the_fallback(tmp_path):
    print("datasheet: an ngspice failure in a plain run is not a blank figure")

    def runner(jobs, folder, workers):
        raise datasheet.spice.SpiceError("tran/tt: ngspice exited with 1")

    with pytest.raises(datasheet.spice.SpiceError, match="exited with 1"):
        fallback_lines(tmp_path, [VCE_TRAN], runner, stand_in_post({}))


def test_the_model_rows_run_the_model_bench_at_tt_with_the_compiled_model(tmp_path):
    print("datasheet: model_agreement and vce_model share one run of model.sp at tt that loads the OSDI file")
    seen = []
    lines = fallback_lines(tmp_path, [MODEL, VCE_MODEL], stand_in_runner(seen, lambda job: {"gain_error_db": 0.0033}),
                           stand_in_post({"model/tt": 1.022}))
    assert [line.source for line in lines] == ["fallback", "fallback"]
    assert [job.name for job in seen] == ["model/tt"]
    assert seen[0].osdi == (os.path.join(ROOT, "build", "model", "vga_stage.osdi"),)
    assert seen[0].wanted == ("gain_error_db",)
    assert os.path.basename(seen[0].deck) == "model.sp"
    assert [(line.figure.value, line.figure.where) for line in lines] == [(0.0033, "tt"), (1.022, "tt")]
    assert datasheet.source_text(lines[0]) == ("plain ngspice, model.sp at tt, because the CACE datasheet has no bench "
                                               "for model.gain_error_db")


def test_a_missing_osdi_setting_is_read_as_none(tmp_path):
    print("datasheet: a [spice] osdi that is not a list of paths fails")
    with pytest.raises(DatasheetError, match="not a list"):
        datasheet.bench_settings(write(tmp_path / "stage.toml", '[spice]\nosdi = "build/model/vga_stage.osdi"\n'))
    posts, osdi = datasheet.bench_settings()
    assert posts["tran"] == "python3 -m lewtile.checks.vce"
    assert osdi == (os.path.join(ROOT, "build", "model", "vga_stage.osdi"),)


def test_the_post_step_runs_from_the_root_on_the_run_folder(tmp_path):
    print("datasheet: the post step sees the run through SIGNOFF_DIR, with the deck as run.sp")
    folder = tmp_path / "dc" / "tt"
    folder.mkdir(parents=True)
    write(folder / "deck.sp", "* dc\n")
    command = 'test -f "$SIGNOFF_DIR/run.sp" && test -f signoff/vga_stage.toml && echo "vce_max_v = 1.25"'
    status, text = datasheet.run_post(str(folder), command)
    assert datasheet.read_post(status, text, "vce_max_v", "dc/tt") == 1.25
    assert open(folder / "post.log").read() == text
    with pytest.raises(DatasheetError, match="cannot be given"):
        datasheet.run_post(str(tmp_path), command)
