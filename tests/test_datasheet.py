# ------------------------------------------------------------------------------
# test_datasheet.py : the bump's CACE datasheet and its run
# ------------------------------------------------------------------------------

import copy
import json
import math
import re
import tempfile
from pathlib import Path

import pytest
import yaml

from nemora import datasheet, mc, measure, record as records, sim

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "bump.json"
CELL    = ROOT / "cells" / "nemora_bump.spice"
LIMITS  = ROOT / "signoff" / "cosine.limits.toml"
COMMAND = "nemora size bump --fwhm 0.25 --ib 100n"

ROWS = [
    {"name": "fwhm", "description": "Full width of the bump at half its peak.", "unit": "mV",
     "minimum": 120, "maximum": 400, "predicted": {"typical": 251.5, "slow_cold": 262.0, "fast_hot": 240.0}},
    {"name": "peak", "description": "Largest output current over the sweep.", "unit": "nA",
     "minimum": 4.0, "maximum": None, "predicted": {"typical": 9.75}},
    {"name": "offset", "description": "Input difference at the peak.", "unit": "mV",
     "minimum": -20, "maximum": 20, "predicted": {"typical": 0.25}},
]


@pytest.fixture
def bump():
    return records.load(RECORD)


@pytest.fixture
def rows():
    return copy.deepcopy(ROWS)


def written(bump, rows, folder):
    path = datasheet.write_cace(bump, rows, folder, COMMAND, LIMITS)
    return path, yaml.safe_load(path.read_text())


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def test_limits_and_predictions_reach_the_spec(tmp_path, bump, rows):
    path, sheet = written(bump, rows, tmp_path)
    assert path == tmp_path / "nemora_bump.yaml"
    assert path.read_text().splitlines()[0] == f"# written by nemora from {RECORD.as_posix()} (sized by `{COMMAND}`); do not edit"
    assert sheet["name"] == "nemora_bump" and sheet["PDK"] == "ihp-sg13g2"
    assert list(sheet["parameters"]) == ["fwhm", "peak", "offset"]
    fwhm, peak, offset = (sheet["parameters"][name] for name in ("fwhm", "peak", "offset"))
    assert fwhm["spec"]["fwhm"] == {"minimum": {"value": 120}, "typical": {"value": 251.5},
                                    "maximum": {"value": 400}}
    assert peak["spec"]["peak"] == {"minimum": {"value": 4.0}, "typical": {"value": 9.75}}
    assert offset["spec"]["offset"]["typical"] == {"value": 0.25}
    assert [fwhm["unit"], peak["unit"], offset["unit"]] == ["mV", "nA", "mV"]
    assert "systematic offset only" in offset["description"]
    assert "systematic" not in fwhm["description"]


def test_bench_conditions_are_the_typical_corner(tmp_path, bump, rows):
    _, sheet = written(bump, rows, tmp_path)
    conditions = {name: entry["typical"] for name, entry in sheet["default_conditions"].items()}
    assert conditions == {"corner": "tt", "temperature": 27, "vdd": 3.3, "vcm": 1.65, "vout": 1.65,
                          "ibias": pytest.approx(100)}


def test_paths_lead_from_the_datasheet_to_the_project(tmp_path, bump, rows):
    _, sheet = written(bump, rows, tmp_path)
    root = (tmp_path / sheet["paths"]["root"]).resolve()
    assert root == ROOT
    assert (root / sheet["paths"]["templates"] / datasheet.TEMPLATE).is_file()
    assert (root / sheet["paths"]["schematic"] / "nemora_bump.sym").is_file()
    assert sheet["paths"]["runs"].startswith("build/") and sheet["paths"]["netlist"].startswith("build/")

    # inside the project the root is a relative path
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as inside:
        _, sheet = written(bump, rows, inside)
    assert sheet["paths"]["root"] == "../.."


def test_a_sizing_written_under_another_root_leads_to_that_root(tmp_path, bump, rows):
    # the sizing commands write every view under --root, so the datasheet's root is
    # that folder and not this checkout
    text = datasheet.cace_text(bump, rows, tmp_path / "out" / datasheet.FOLDER, "test", project=tmp_path / "out")
    assert yaml.safe_load(text)["paths"]["root"] == ".."


def test_bench_labels_sit_on_the_pins_of_the_cell_symbol():
    symbol = (ROOT / "xschem" / "nemora_bump.sym").read_text()
    pins = {match[4]: ((float(match[0]) + float(match[2])) / 2, (float(match[1]) + float(match[3])) / 2)
            for match in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", symbol, re.M)}
    bench = (ROOT / "cace" / "templates" / datasheet.TEMPLATE).read_text()
    labels = {(float(x), float(y)): net
              for x, y, net in re.findall(r"^C \{lab_pin.sym\} (\S+) (\S+) .*lab=(\w+)\}", bench, re.M)}
    assert list(pins) == records.load(RECORD).pins
    assert all(labels.get(point) == pin for pin, point in pins.items())


def test_cace_reads_the_datasheet(tmp_path, bump, rows):
    # CACE's reader must be imported after its parameter package, or the import is circular
    from cace.parameter import ParameterManager  # noqa: F401
    from cace.common.cace_read import cace_read_yaml

    path, _ = written(bump, rows, tmp_path)
    sheet = cace_read_yaml(str(path))
    assert sheet is not None
    assert sheet["parameters"]["fwhm"]["tool"]["ngspice"]["template"] == datasheet.TEMPLATE


def test_equal_limits_pass_and_a_minimum_just_above_the_maximum_fails(tmp_path, bump, rows):
    rows[0]["minimum"] = rows[0]["maximum"] = 250.0
    written(bump, rows, tmp_path)
    rows[0]["minimum"] = 250.001
    with pytest.raises(datasheet.DatasheetError, match="above maximum"):
        written(bump, rows, tmp_path)


@pytest.mark.parametrize("key", datasheet.ROW_FIELDS)
def test_a_row_without_a_field_fails(tmp_path, bump, rows, key):
    del rows[1][key]
    with pytest.raises(datasheet.DatasheetError, match=f"has no {key}"):
        written(bump, rows, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda row: row["predicted"].update(nocorner=250.0), "no corner nocorner"),
    (lambda row: row["predicted"].pop("typical"), "no predicted value at typical"),
    (lambda row: row["predicted"].update(typical=float("nan")), "not a number"),
    (lambda row: row.update(maximum="400"), "not a number"),
    (lambda row: row.update(minimum=True), "not a number"),
    (lambda row: row.update(unit="V"), "the unit is mV"),
    (lambda row: row.update(name="gain"), "measures fwhm, peak, offset only"),
    (lambda row: row.update(description=" "), "description is empty"),
    (lambda row: row.update(predicted=[250.0]), "predicted is a table"),
])
def test_a_wrong_row_fails(tmp_path, bump, rows, change, message):
    change(rows[0])
    with pytest.raises(datasheet.DatasheetError, match=message):
        written(bump, rows, tmp_path)


def test_a_row_named_twice_fails(tmp_path, bump, rows):
    with pytest.raises(datasheet.DatasheetError, match="named twice"):
        written(bump, rows + [copy.deepcopy(rows[0])], tmp_path)


def test_no_rows_fail(tmp_path, bump):
    with pytest.raises(datasheet.DatasheetError, match="list of rows"):
        written(bump, [], tmp_path)


def test_a_record_without_its_command_needs_one(tmp_path, rows):
    raw = json.loads(RECORD.read_text())
    del raw["sized_by"]
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(datasheet.DatasheetError, match="names no command"):
        datasheet.write_cace(records.load(path), rows, tmp_path / "out", limits=LIMITS)


# ------------------------------------------------------------------------------
# Reading CACE's results
# ------------------------------------------------------------------------------

SUMMARY = """
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |
| Bump width (FWHM) | ngspice | fwhm | 120 mV | 203.989 mV | 251.5 mV | 203.989 mV | 400 mV | 203.989 mV | Pass ✅ |
| Peak output current | ngspice | peak | 12 nA | 11.061 nA | 9.75 nA | 11.061 nA | | | Fail ❌ |
"""


def fake_run(tmp_path, summary=SUMMARY, data="0.203989 1.10608E-08 9.16301E-08\n"):
    run = tmp_path / "RUN_1"
    for name in ("fwhm", "peak"):
        folder = run / "parameters" / name / "run_0"
        folder.mkdir(parents=True)
        (folder / "bump_dc_0.data").write_text(data)
    (run / "summary.md").write_text(summary)
    return run


def test_values_come_back_in_the_row_units(tmp_path):
    run = fake_run(tmp_path)
    assert datasheet._measured(run, "fwhm") == pytest.approx(203.989)
    assert datasheet._measured(run, "peak") == pytest.approx(11.0608)
    assert datasheet._summary(run / "summary.md", ["fwhm", "peak"]) == {"fwhm": True, "peak": False}


@pytest.mark.parametrize("data", ["0.203989 1.10608E-08\n", "0.203989 wide 9.1E-08\n", "0.2 nan 0\n", ""])
def test_a_garbled_result_fails(tmp_path, data):
    run = fake_run(tmp_path, data=data)
    with pytest.raises(datasheet.DatasheetError):
        datasheet._measured(run, "peak")


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no result of offset"):
        datasheet._measured(fake_run(tmp_path), "offset")


@pytest.mark.parametrize("summary, message", [
    (SUMMARY.replace("Pass ✅", "Error ❗"), "status 'Error ❗'"),
    (SUMMARY, "no row of offset"),
])
def test_a_summary_without_a_verdict_fails(tmp_path, summary, message):
    run = fake_run(tmp_path, summary=summary)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet._summary(run / "summary.md", ["fwhm", "peak", "offset"])


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no datasheet"):
        datasheet.run_cace(tmp_path)


def test_missing_cace_fails(tmp_path, bump, rows, monkeypatch):
    written(bump, rows, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(datasheet.DatasheetError, match="cace is not on PATH"):
        datasheet.run_cace(tmp_path)


def test_failed_cace_run_fails(tmp_path, bump, rows):
    path, sheet = written(bump, rows, tmp_path)
    sheet["parameters"]["peak"]["tool"]["ngspice"]["template"] = "absent.sch"
    path.write_text(yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))
    with pytest.raises(datasheet.DatasheetError, match="exit code 1"):
        datasheet.run_cace(tmp_path)


# ------------------------------------------------------------------------------
# CACE against a plain ngspice run
# ------------------------------------------------------------------------------

PLAIN = """
Vsup   vdd    0      {vdd}
Vss    vss    0      0
Ibias  vdd    ibias  {iref}
Vdv    dv     0      0
Vcm    cm     0      {vcm}
Ep     in_p   cm     dv 0  0.5
En     in_n   cm     dv 0 -0.5
Vmeas  iout   iread  0
Vout   iread  0      {vout}
xdut vdd vss in_p in_n ibias iout nemora_bump
.dc Vdv -0.6 0.6 1m
.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
wrdata curve.dat dv iout
.endc
"""


def plain_figures(folder):
    """(fwhm mV, peak nA, offset mV) of a plain run of the bench, measured here and not by the bench."""
    corner, params = mc.corner(mc.load(LIMITS)[0], "typical")
    sim.run(PLAIN, [CELL], corner, {key: params[key] for key in ("vcm", "vout", "iref")}, folder=folder)
    table = measure.read_table(Path(folder) / "curve.dat", ("dv", "iout"))
    x, y = table["dv"], table["iout"]
    top = max(range(len(y)), key=y.__getitem__)
    assert 0 < top < len(y) - 1
    bend = y[top - 1] - 2 * y[top] + y[top + 1]
    offset = x[top] + (x[top + 1] - x[top]) * (y[top - 1] - y[top + 1]) / (2 * bend)
    peak = y[top] - (y[top + 1] - y[top - 1]) ** 2 / (8 * bend)

    def crossing(indices):
        for k, j in zip(indices, indices[1:]):
            if y[j] < peak / 2 <= y[k]:
                return x[k] + (peak / 2 - y[k]) * (x[j] - x[k]) / (y[j] - y[k])
        raise AssertionError("the curve does not fall to half its peak")

    width = crossing(list(range(top, len(y)))) - crossing(list(range(top, -1, -1)))
    return width * 1e3, peak * 1e9, offset * 1e3


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return plain_figures(tmp_path_factory.mktemp("plain") / "run")


@pytest.mark.sim
def test_cace_agrees_with_a_plain_run(tmp_path, bump, rows, plain):
    width, peak, offset = plain
    rows[0].update(minimum=0.99 * width, maximum=1.01 * width)
    rows[1].update(minimum=0.99 * peak, maximum=1.01 * peak)
    written(bump, rows, tmp_path)
    run = datasheet.run_cace(tmp_path)
    assert all(math.isfinite(value) for value in run.values.values())
    assert run.values["fwhm"] == pytest.approx(width, rel=0.02)
    assert run.values["peak"] == pytest.approx(peak, rel=0.02)
    assert run.values["offset"] == pytest.approx(offset, abs=1.0)
    assert run.passed == {"fwhm": True, "peak": True, "offset": True}
    assert run.folder.is_relative_to(ROOT / "build")


@pytest.mark.sim
def test_cace_fails_a_limit_just_missed(tmp_path, bump, rows, plain):
    width, peak, _ = plain
    rows[0].update(minimum=0.9 * width, maximum=0.99 * width)
    rows[1].update(minimum=1.01 * peak, maximum=None)
    written(bump, rows, tmp_path)
    run = datasheet.run_cace(tmp_path)
    assert run.passed == {"fwhm": False, "peak": False, "offset": True}
