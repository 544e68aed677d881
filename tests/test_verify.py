# ------------------------------------------------------------------------------
# test_verify.py : the cosine cell's verification with CACE and plain ngspice
# ------------------------------------------------------------------------------

import copy
import os
import shutil
from pathlib import Path

import pytest
import yaml

from nemora import cli, cosine, datasheet, engines, measure, record as records, spec, verify

ROOT    = Path(__file__).resolve().parents[1]
SHEET   = ROOT / "cace" / "nemora_cosine.yaml"
RECORD  = ROOT / "designs" / "cosine.json"
LIMITS  = ROOT / "signoff" / "cosine.limits.toml"
SIGNOFF = ROOT / "tests" / "fixtures" / "signoff_values.csv"
COMMAND = records.load(ROOT / "designs" / "cosine.json").raw["sized_by"]


@pytest.fixture
def sheet():
    return yaml.safe_load(SHEET.read_text())


def written(tmp_path, sheet, name="sheet.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))
    return path


def small(tmp_path, seeds=(1, 2), names=("profile_typical", "profile_typical_mismatch")):
    """A sheet of a few parameters, written as the sizing step writes the whole one."""
    design = records.load(RECORD)
    found = datasheet.cosine_sheet(design, design.raw["predicted"], str(ROOT), LIMITS, seeds)
    found["parameters"] = {name: found["parameters"][name] for name in names}
    return found


# ------------------------------------------------------------------------------
# The datasheet
# ------------------------------------------------------------------------------

def test_the_committed_sheet_runs_each_bench_at_every_corner_with_and_without_mismatch(monkeypatch):
    monkeypatch.chdir(ROOT)
    _, parameters = verify.load_sheet(SHEET)
    names = {one.name for one in parameters}
    corners = ("typical", "slow_cold", "fast_hot")
    assert names == {f"{bench}_{corner}{kind}" for bench in ("profile", "step") for corner in corners
                     for kind in ("", "_mismatch")}
    for one in parameters:
        assert one.seeds == (tuple(range(1, 41)) if one.name.endswith("_mismatch") else ())
    found = verify.check_corners(parameters, LIMITS)
    assert found["slow_cold"]["vdd"] == 3.0 and found["slow_cold"]["vdc"] == 1.65


def test_the_committed_sheet_is_the_one_the_sizing_step_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    design = records.load(Path("designs") / "cosine.json")
    text = datasheet.cosine_text(design, design.raw["predicted"], Path("cace"), COMMAND)
    assert text == SHEET.read_text()


def test_the_limits_of_the_sheet_are_the_specifications(sheet):
    profile = sheet["parameters"]["profile_slow_cold_mismatch"]["spec"]
    assert profile["surround"]["minimum"]["value"] == 5
    assert profile["peak_offset_3sigma"]["maximum"]["value"] == 45
    assert (profile["fwhm"]["minimum"]["value"], profile["fwhm"]["maximum"]["value"]) == (120, 400)
    assert sheet["parameters"]["step_fast_hot"]["spec"]["settling"]["maximum"]["value"] == 50
    assert "minimum" not in sheet["parameters"]["profile_typical"]["spec"]["peak_offset"]


@pytest.mark.parametrize("change, message", [
    ({"minimum": "x"}, "first seed"),
    ({"minimum": 0}, "first seed"),
    ({"maximum": 1.5}, "last seed"),
    ({"maximum": 1}, "fewer than 2"),
    ({"step": "logarithmic"}, "step linearly"),
    ({"stepsize": 2}, "step linearly"),
])
def test_a_garbled_seed_fails(tmp_path, sheet, change, message):
    sheet["parameters"]["profile_typical_mismatch"]["conditions"]["seed"] |= change
    with pytest.raises(verify.VerifyError, match=message):
        verify.load_sheet(written(tmp_path, sheet))


def test_a_run_without_mismatch_has_one_seed(tmp_path, sheet):
    sheet["parameters"]["profile_typical"]["conditions"]["seed"] = {"minimum": 1, "maximum": 40, "step": "linear"}
    with pytest.raises(verify.VerifyError, match="has one seed"):
        verify.load_sheet(written(tmp_path, sheet))


def test_a_garbled_corner_fails(tmp_path, sheet):
    sheet["parameters"]["profile_warm"] = sheet["parameters"].pop("profile_typical")
    _, parameters = verify.load_sheet(written(tmp_path, sheet))
    with pytest.raises(verify.VerifyError, match="no corner 'warm'"):
        verify.check_corners(parameters, LIMITS)


@pytest.mark.parametrize("name, key, value, message", [
    ("profile_slow_cold", "vdd", 3.3, "vdd is 3.3 where the corner slow_cold sets 3.0"),
    ("step_fast_hot", "temperature", 27.0, "temperature is 27.0"),
    ("profile_slow_cold_mismatch", "corner", "ss", "corner is 'ss' where the corner slow_cold sets 'ss_mismatch'"),
    ("profile_typical", "vdc", 1.95, "vdc is 1.95"),
])
def test_a_corner_off_the_specifications_levels_fails(tmp_path, sheet, name, key, value, message):
    sheet["parameters"][name]["conditions"][key]["typical"] = value
    _, parameters = verify.load_sheet(written(tmp_path, sheet))
    with pytest.raises(verify.VerifyError, match=message):
        verify.check_corners(parameters, LIMITS)


def test_a_condition_that_is_no_number_fails(tmp_path, sheet):
    sheet["parameters"]["profile_typical"]["conditions"]["vdd"]["typical"] = "high"
    with pytest.raises(verify.VerifyError, match="vdd is 'high', not a number"):
        verify.load_sheet(written(tmp_path, sheet))


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["tool"]["ngspice"].update(template="cosine_ac.sch"), "the bench is cosine_ac.sch"),
    (lambda entry: entry["spec"].update(gain={"minimum": {"value": 40}}), "no bench measures gain"),
    (lambda entry: entry.pop("tool"), "has no ngspice bench"),
    (lambda entry: entry["tool"]["ngspice"].update(variables=["fwhm"]), "the bench writes"),
])
def test_a_row_with_no_bench_fails(tmp_path, sheet, change, message):
    change(sheet["parameters"]["profile_typical"])
    with pytest.raises(verify.VerifyError, match=message):
        verify.load_sheet(written(tmp_path, sheet))


def test_a_parameter_of_no_bench_fails(tmp_path, sheet):
    sheet["parameters"]["noise_typical"] = sheet["parameters"].pop("profile_typical")
    with pytest.raises(verify.VerifyError, match="BENCH_CORNER"):
        verify.load_sheet(written(tmp_path, sheet))


@pytest.mark.parametrize("text, message", [
    ("", "not YAML|not the datasheet"),
    ("parameters: [1, 2", "not YAML"),
    ("name: nemora_bump\n", "not the datasheet of nemora_cosine"),
    ("name: nemora_cosine\npaths: {root: ..}\n", "has no default_conditions"),
])
def test_a_garbled_datasheet_fails(tmp_path, text, message):
    path = tmp_path / "sheet.yaml"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=message):
        verify.load_sheet(path)


def test_a_missing_datasheet_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no datasheet"):
        verify.load_sheet(tmp_path / "none.yaml")


# ------------------------------------------------------------------------------
# Inputs and the command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argument, message", [
    (["--sheet", "none.yaml"], "no datasheet none.yaml"),
    (["--record", "designs/none.json"], "designs/none.json"),
    (["--record", "designs/bump.json"], "not nemora_cosine"),
    (["--vcm", "0.9:2.1"], "FIRST:LAST:STEP"),
    (["-j", "0"], "job count"),
    (["--crossings", "--agreement"], "a run of their own"),
])
def test_a_bad_input_stops_the_command_and_writes_nothing(tmp_path, monkeypatch, capsys, argument, message):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "report.rst"
    done = cli.main(["verify", "cosine", "--report", str(report), *argument])
    assert done == 1
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(verify.VerifyError, match="signoff extract"):
        verify.check_netlist("extracted", tmp_path)


def test_a_garbled_netlist_fails(tmp_path, monkeypatch):
    path = tmp_path / verify.NETLISTS["schematic"]
    path.parent.mkdir(parents=True)
    path.write_text("* not a cell\n.subckt other a b\n.ends\n")
    with pytest.raises(verify.VerifyError, match="defines no .subckt nemora_cosine"):
        verify.check_netlist("schematic", tmp_path)


def test_ports_out_of_the_records_order_fail(tmp_path):
    design = records.load(RECORD)
    text = (ROOT / verify.NETLISTS["schematic"]).read_text().replace("vdd vss in_p in_n", "vdd vss in_n in_p", 1)
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match="the ports are"):
        verify.check_ports(path, design)


def test_an_extracted_netlist_older_than_the_layout_fails(tmp_path):
    netlist = tmp_path / verify.NETLISTS["extracted"]
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / verify.NETLISTS["schematic"], netlist)
    gds = tmp_path / verify.GDS
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(verify.VerifyError, match="older than"):
        verify.check_netlist("extracted", tmp_path)


@pytest.mark.parametrize("text", ["0.9:2.1", "2.1:0.9:0.1", "0.9:2.1:0", "a:b:c", "0.9:2.15:0.1", "0:1:0.1",
                                  "0.9:2.1:-0.1", "0.1:20:0.1"])
def test_a_garbled_range_fails(text):
    with pytest.raises(verify.VerifyError):
        verify.vcm_range(text)


def test_the_range_holds_every_step():
    points = verify.vcm_range("0.9:2.1:0.1")
    assert len(points) == 13 and points[0] == 0.9 and points[7] == 1.6 and points[-1] == 2.1


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, bounds, seed", [
    ({1: 5.2, 2: 9.0}, (5, None), 1),        # least of a lower limit
    ({1: 9.0, 2: 5.2}, (5, None), 2),
    ({1: 0.36, 2: 0.38}, (None, 2), 2),      # greatest of an upper limit
    ({1: 0.38, 2: 0.36}, (None, 2), 1),
    ({1: 130.0, 2: 395.0}, (120, 400), 2),   # nearer either limit
    ({1: 395.0, 2: 130.0}, (120, 400), 1),
    ({1: 3.0, 2: -8.0}, None, 2),            # largest magnitude without a limit
    ({1: -8.0, 2: 3.0}, None, 1),
    ({1: 4.0, 2: 4.0}, (5, None), 1),        # a tie goes to the lower seed
])
def test_the_worst_sample_is_picked_in_either_order(values, bounds, seed):
    assert verify.worst(values, bounds) == (seed, values[seed])


def figure(name):
    return next(one for one in datasheet.FIGURES if one.name == name)


@pytest.mark.parametrize("name, value, bounds, passed", [
    ("surround", 4.999, (5, None), False),
    ("surround", 5.0, (5, None), True),
    ("fwhm", 400.001, (120, 400), False),
    ("fwhm", 119.999, (120, 400), False),
    ("supply_current", 2.0001, (None, 2), False),
    ("settling", 49.99, (None, 50), True),
])
def test_a_figure_just_past_a_limit_fails(name, value, bounds, passed):
    line = verify.Line(figure(name), "typical", value, bounds, {}, None, None)
    assert line.nominal_pass is passed and line.passed is passed


def test_one_sample_just_past_a_limit_fails_the_row():
    samples = {1: 250.0, 2: 119.99, 3: 260.0}
    line = verify.Line(figure("fwhm"), "slow_cold", 250.0, (120, 400), samples, (120, 400), None)
    assert line.worst == (2, 119.99) and line.samples_pass is False and not line.passed


@pytest.mark.parametrize("spread, passed", [(45.001, False), (44.999, True)])
def test_the_offset_spread_just_past_its_limit_fails(spread, passed):
    line = verify.Line(figure("peak_offset"), "typical", 0.1, None, {1: 3.0, 2: -2.0}, (-45, 45), spread)
    assert line.nominal_pass is None and line.samples_pass is passed


def test_the_spread_is_abs_mean_plus_three_sample_deviations():
    # mean -2, sample deviation 1
    assert verify.spread([-3.0, -2.0, -1.0]) == pytest.approx(2 + 3 * 1.0)
    with pytest.raises(verify.VerifyError):
        verify.spread([1.0])


def test_the_lines_judge_each_corner_on_its_own():
    parameters = [verify.Parameter("profile_typical", "profile", "typical", {}),
                  verify.Parameter("profile_typical_mismatch", "profile", "typical", {}, (1, 2)),
                  verify.Parameter("profile_slow_cold", "profile", "slow_cold", {})]
    good = {"supply_current": 3.6e-7, "fwhm": 0.25, "peak_offset": 1e-3, "centre_peak": 4e-9, "surround": 0.27}
    values = {("profile_typical", None): good, ("profile_typical_mismatch", 1): good,
              ("profile_typical_mismatch", 2): good | {"surround": 0.0499},
              ("profile_slow_cold", None): good | {"centre_peak": 0.99e-9}}
    found = {(line.figure.name, line.corner): line for line in verify.lines(parameters, values, LIMITS)}
    assert not found[("surround", "typical")].passed and found[("surround", "typical")].worst == (2, pytest.approx(4.99))
    assert found[("surround", "slow_cold")].passed
    assert not found[("centre_peak", "slow_cold")].passed and found[("centre_peak", "typical")].passed
    assert found[("peak_offset", "typical")].spread == pytest.approx(1.0)


@pytest.mark.parametrize("failing, expected", [
    ({0.9: ["fwhm"], 1.0: [], 1.1: [], 1.2: ["surround", "fwhm"]}, (1.0, 1.1, ["fwhm"], ["surround", "fwhm"])),
    ({0.9: [], 1.0: [], 1.1: [], 1.2: []}, (0.9, 1.2, None, None)),
    ({0.9: [], 1.0: ["centre_peak"], 1.1: [], 1.2: []}, (None, None, ["centre_peak"], ["centre_peak"])),
])
def test_the_range_is_the_run_of_passing_points_about_the_centre(failing, expected):
    assert verify.held_range(sorted(failing), failing, 1.0) == expected


def test_the_typical_vcm_joins_a_sweep_that_misses_it():
    points = verify.vcm_range("0.9:2.1:0.1")
    assert verify.with_centre(points, 1.65) == points[:8] + [1.65] + points[8:]
    assert verify.with_centre(points, 1.6) == points


def test_a_sweep_without_the_centre_fails():
    with pytest.raises(verify.VerifyError, match="does not hold"):
        verify.held_range([0.9, 1.0], {0.9: [], 1.0: []}, 1.65)


def test_cace_judging_otherwise_than_the_values_fails():
    parameters = [verify.Parameter("profile_typical", "profile", "typical", {})]
    values = {("profile_typical", None): {"supply_current": 3.6e-7, "fwhm": 0.25, "peak_offset": 1e-3,
                                          "centre_peak": 4e-9, "surround": 0.27}}
    verify.check_statuses({("profile_typical", "surround"): True}, parameters, values, LIMITS)
    with pytest.raises(verify.VerifyError, match="CACE judges profile_typical surround fail"):
        verify.check_statuses({("profile_typical", "surround"): False}, parameters, values, LIMITS)


def summary(rows):
    lines = ["# CACE Summary for nemora_cosine", "", "| Parameter | Tool | Result | a | b | c | d | e | f | Status |",
             "| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :--: |"]
    lines += [f"| {display} | ngspice | {result} | 1 | 1 | 1 | 1 | 1 | 1 | {status} |" for display, result, status in rows]
    return "\n".join(lines) + "\n"


def test_cace_summary_rows_follow_the_sheet(tmp_path):
    sheet = {"parameters": {"profile_typical": {"spec": {"fwhm": {}, "surround": {}}},
                            "step_typical": {"spec": {"settling": {}}}}}
    path = tmp_path / "summary.md"
    path.write_text(summary([("Width", "fwhm", "Pass ✅"), ("Surround", "surround", "Fail ❌"),
                             ("Settling", "settling", "Pass ✅")]))
    assert engines.summary_statuses(path, sheet) == {("profile_typical", "fwhm"): True,
                                                    ("profile_typical", "surround"): False,
                                                    ("step_typical", "settling"): True}
    path.write_text(summary([("Width", "fwhm", "Pass ✅"), ("Surround", "surround", "Error ❗"),
                             ("Settling", "settling", "Pass ✅")]))
    with pytest.raises(engines.EngineError, match="status 'Error"):
        engines.summary_statuses(path, sheet)
    path.write_text(summary([("Width", "fwhm", "Pass ✅")]))
    with pytest.raises(engines.EngineError, match="1 rows where the sheet has 3"):
        engines.summary_statuses(path, sheet)
    with pytest.raises(engines.EngineError, match="no summary"):
        engines.summary_statuses(tmp_path / "none.md", sheet)


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 values"),
    ("1e-7 0.25\n", "holds 2 values where the bench writes 5"),
    ("1e-7 0.25 x 4e-9 0.3\n", "peak_offset is 'x'"),
    ("1e-7 0.25 nan 4e-9 0.3\n", "peak_offset is nan"),
])
def test_a_garbled_result_file_fails(tmp_path, text, message):
    path = tmp_path / "cosine_profile_0.data"
    path.write_text(text)
    with pytest.raises(engines.EngineError, match=message):
        engines.read_data(path, [one.name for one in datasheet.FIGURES if one.bench == "profile"])
    with pytest.raises(engines.EngineError, match="no result"):
        engines.read_data(tmp_path / "none.data", ["settling"])


def test_conditions_reach_the_bench_as_cace_gives_them():
    from cace.common.spiceunits import spice_unit_convert

    for value, unit in ((100.0, "nA"), (3.3, "V"), (-40.0, "°C"), (5.0, "%"), (50.0, "us")):
        assert engines.si(value, unit) == pytest.approx(float(spice_unit_convert((unit, str(value)))), rel=1e-12)
    with pytest.raises(engines.EngineError, match="no conversion"):
        engines.si(1.0, "furlong")


def test_a_placeholder_no_condition_sets_fails():
    assert engines.substitute("V1 a 0 CACE{vdd}\n", {"vdd": 3.3}) == "V1 a 0 3.3\n"
    with pytest.raises(engines.EngineError, match="reads vcm"):
        engines.substitute("V1 a 0 CACE{vcm}\n", {"vdd": 3.3})


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_a_factor_of_two_or_a_swapped_sign_is_no_agreement():
    assert verify.difference(2.0, 1.0) == pytest.approx(0.5)
    assert verify.difference(1.0, 2.0) == pytest.approx(0.5)
    assert verify.difference(1e-3, -1e-3) == pytest.approx(2.0)
    assert verify.difference(1.0, 1.0099) < verify.ENGINE_AGREEMENT < verify.difference(1.0, 1.0102)
    assert verify.difference(1e-5, 2e-5, floor=1e-3) == pytest.approx(0.01)


def test_the_engines_largest_difference_is_found_in_any_run():
    first = {("p", None): {"fwhm": 0.25, "surround": 0.27}, ("p", 1): {"fwhm": 0.24, "surround": 0.30}}
    second = copy.deepcopy(first)
    second[("p", 1)]["surround"] = 0.303
    found = verify.engine_agreement([], first, second)
    assert found["surround"] == (pytest.approx(0.003 / 0.303), ("p", 1)) and found["fwhm"][0] == 0.0
    del second[("p", 1)]
    with pytest.raises(verify.VerifyError, match="different runs"):
        verify.engine_agreement([], first, second)


def test_signoffs_values_are_read_at_one_corner():
    rows, samples = verify.signoff_values(SIGNOFF, "typical")
    assert rows["fwhm"] == pytest.approx(253.121) and rows["settling"] == pytest.approx(11.8682)
    assert rows["peak_offset"] == pytest.approx(22.744428141024244)
    assert samples["surround_mismatch"] == {1: 36.5228, 2: 16.7811, 3: 35.1734}


def test_garbled_or_missing_signoff_values_fail(tmp_path):
    with pytest.raises(verify.VerifyError, match="signoff run"):
        verify.signoff_values(tmp_path / "values.csv", "typical")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfwhm,typical,wide,mV,layout\n")
    with pytest.raises(verify.VerifyError, match="not row, where, value"):
        verify.signoff_values(path, "typical")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_a_section_is_rewritten_and_the_others_kept(tmp_path):
    path = tmp_path / "report.rst"
    verify.write_section(path, "crossings", "Crossings", ["first crossings"])
    verify.write_section(path, "schematic", "Corners on the schematic", ["first corners"])
    verify.write_section(path, "crossings", "Crossings", ["second crossings"])
    text = path.read_text()
    assert "second crossings" in text and "first crossings" not in text and "first corners" in text
    assert text.index("Corners on the schematic") < text.index("Crossings")
    assert text.splitlines()[0].startswith("..  written by `nemora verify cosine`")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tools_only(tmp_path, names):
    """A PATH of the given tools and the shell tools that xschem's netlister calls."""
    names = [*names, "awk", "sh"]
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return str(folder)


@pytest.mark.sim
def test_plain_ngspice_runs_where_cace_is_hidden(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    found = small(tmp_path)
    _, parameters = verify.load_sheet(written(tmp_path, found))
    monkeypatch.setenv("PATH", tools_only(tmp_path, ["ngspice", "xschem"]))
    outcome = verify.simulate(found, parameters, verify.NETLISTS["schematic"], "schematic", tmp_path / "work", 2, "auto",
                         log=lambda text: None)
    assert outcome.engine == "plain ngspice"
    assert "cace is not on PATH" in outcome.notes[0] and "plain ngspice ran" in outcome.notes[0]
    assert set(outcome.values) == {("profile_typical", None), ("profile_typical_mismatch", 1),
                                   ("profile_typical_mismatch", 2), ("profile_typical_mismatch", "spread")}


@pytest.mark.sim
def test_the_command_fails_where_neither_engine_can_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    sheet = written(tmp_path, small(tmp_path))
    monkeypatch.setenv("PATH", tools_only(tmp_path, ["xschem"]))
    report = tmp_path / "report.rst"
    done = cli.main(["verify", "cosine", "--sheet", str(sheet), "--report", str(report), "-j", "2"])
    assert done == 1
    error = capsys.readouterr().err
    assert "neither CACE nor plain ngspice can run" in error and "ngspice is not on PATH" in error
    assert not report.exists()


@pytest.mark.sim
def test_the_samples_that_broke_a_dc_sweep_hold_on_the_ramp(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    found = small(tmp_path, seeds=(26, 36), names=("profile_slow_cold_mismatch",))
    _, parameters = verify.load_sheet(written(tmp_path, found))
    outcome = verify.simulate(found, parameters, verify.NETLISTS["schematic"], "schematic", tmp_path / "work", 4,
                              "ngspice", log=lambda text: None)
    for seed in range(26, 37):
        values = outcome.values[("profile_slow_cold_mismatch", seed)]
        assert 0.12 <= values["fwhm"] <= 0.4 and values["surround"] >= 0.05 and abs(values["peak_offset"]) < 0.1


@pytest.mark.sim
def test_cace_and_plain_ngspice_agree_and_the_benches_match_signoffs(tmp_path, monkeypatch, schematic_benches):
    monkeypatch.chdir(ROOT)
    names = ("profile_typical", "profile_typical_mismatch", "step_typical")
    found = small(tmp_path, names=names)
    _, parameters = verify.load_sheet(written(tmp_path, found))
    netlist = verify.NETLISTS["schematic"]
    cace = verify.simulate(found, parameters, netlist, "schematic", tmp_path / "cace", 4, "cace", log=lambda text: None)
    plain = verify.simulate(found, parameters, netlist, "schematic", tmp_path / "plain", 4, "ngspice",
                       log=lambda text: None)
    assert cace.engine == "CACE" and plain.engine == "plain ngspice"
    verify.check_statuses(cace.statuses, parameters, cace.values, LIMITS)
    for name, (gap, key) in verify.engine_agreement(parameters, cace.values, plain.values).items():
        assert gap <= verify.ENGINE_AGREEMENT, f"{name} differs by {100 * gap:.3g} % in {key}"

    # the sheet's DC sweep against the ramp of signoff's profile bench
    typical, = spec.conditions(("typical",), limits=LIMITS)
    ramp = cosine.CELL_MODEL.simulate(ROOT / netlist, typical, tmp_path / "ramp")
    nominal = plain.values[("profile_typical", None)]
    assert nominal["fwhm"] * 1e3 == pytest.approx(ramp["fwhm"], rel=0.02)
    assert nominal["centre_peak"] * 1e9 == pytest.approx(ramp["centre"], rel=0.02)

    # the sheet's settling in ngspice's own measures against signoff's step bench and its figures in Python, from
    # the session's shared run of the step bench on the schematic at typical
    assert netlist == Path("cells") / "nemora_cosine.spice"
    settle = measure.figures("step", schematic_benches[0] / "step_typical")["settle_us"]
    assert plain.values[("step_typical", None)]["settling"] * 1e6 == pytest.approx(settle, rel=0.01)


# ------------------------------------------------------------------------------
# The sheet's writer and its script
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seeds", [(0, 40), (5, 5), (1.0, 40), (1,), (True, 40)])
def test_the_writer_refuses_garbled_seeds(seeds):
    design = records.load(RECORD)
    with pytest.raises(datasheet.DatasheetError, match="seeds"):
        datasheet.cosine_sheet(design, design.raw["predicted"], "..", LIMITS, seeds)


def test_the_writer_refuses_a_prediction_at_no_corner():
    design = records.load(RECORD)
    with pytest.raises(datasheet.DatasheetError, match="warm, which is no corner"):
        datasheet.cosine_sheet(design, {"warm": {}}, "..", LIMITS)


def test_the_writer_takes_each_corners_levels_from_the_specification(tmp_path):
    limits = tmp_path / "cosine.limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd     = 3.0", "vdd     = 2.9", 1))
    design = records.load(RECORD)
    found = datasheet.cosine_sheet(design, design.raw["predicted"], "..", limits)
    assert found["parameters"]["step_slow_cold_mismatch"]["conditions"]["vdd"]["typical"] == 2.9
    limits.write_text(LIMITS.read_text().replace("vstep = 0.1", "vstep_v = 0.1", 1))
    with pytest.raises(datasheet.DatasheetError, match="sets no vstep"):
        datasheet.cosine_sheet(design, design.raw["predicted"], "..", limits)


def test_the_cace_script_gives_the_spread_that_the_report_gives():
    import importlib.util

    spec = importlib.util.spec_from_file_location("offset_spread", ROOT / "cace" / "scripts" / datasheet.SCRIPT)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    offsets = [0.012, -0.004, 0.007, 0.001]
    found = script.postprocess({"peak_offset": offsets}, {})
    assert found == {datasheet.SPREAD: [pytest.approx(verify.spread(offsets))]}
    # by hand: mean 4 mV, sample deviation 6.98 mV
    assert found[datasheet.SPREAD][0] == pytest.approx(0.004 + 3 * 0.0069761498, rel=1e-6)
    with pytest.raises(ValueError):
        script.postprocess({"peak_offset": [0.01]}, {})


def test_the_specifications_rows_are_read_for_each_figure(tmp_path):
    found = datasheet.spec_limits(LIMITS)
    assert found["surround"] == {"nominal": (5.0, None), "samples": (5.0, None, None)}
    assert found["peak_offset"] == {"nominal": None, "samples": (-45.0, 45.0, "3sigma")}
    assert found["settling"] == {"nominal": (None, 50.0), "samples": None}
    limits = tmp_path / "cosine.limits.toml"
    limits.write_text(LIMITS.read_text().replace('figure = "step.settle_us"', 'figure = "step.settle_ms"'))
    with pytest.raises(datasheet.DatasheetError, match="no row of settling"):
        datasheet.spec_limits(limits)
    limits.write_text(LIMITS.read_text().replace("min    = 120", 'min    = "wide"', 1))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.spec_limits(limits)


def test_the_symbol_is_written_from_the_record_where_it_is_missing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    design = records.load(RECORD)
    design.path = Path("designs") / "cosine.json"
    path = verify.ensure_symbol(design, log=lambda text: None)
    text = path.read_text()
    assert path == Path("xschem") / "nemora_cosine.sym"
    assert all(f"name={pin} " in text or f"lab={pin}" in text for pin in design.pins)
    assert text == (ROOT / "xschem" / "nemora_cosine.sym").read_text()


def test_a_table_keeps_every_column_at_least_one_wide():
    text = verify.table(["row", ""], [["fwhm", ""], ["surround", "x"]])
    rules = [line for line in text.splitlines() if set(line) <= {"=", " "}]
    assert rules and all(line.split() == ["========", "="] for line in rules)
