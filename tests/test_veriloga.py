# ------------------------------------------------------------------------------
# test_veriloga.py : the Verilog-A model of the cosine cell and its check
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import listed

from nemora import cli, measure, sim, spec, veriloga

ROOT   = Path(__file__).resolve().parents[1]
MODEL  = ROOT / "veriloga" / "nemora_cosine.va"
PATCH  = ROOT / "tests" / "faults" / "va_s_dropped.patch"
DC_NA  = 26.0
TOP_NA = 4.0
IDD_NA = 340.0


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ------------------------------------------------------------------------------
# Fixture sweeps
# ------------------------------------------------------------------------------

def reference_sweep():
    """A lobe of TOP_NA on DC_NA with dips at +-0.3 V, flat beyond 0.5 V, and a flat supply."""
    x = veriloga.grid()
    iout = DC_NA + TOP_NA * np.exp(-(x / 0.12) ** 2) - 1.0 * np.exp(-((np.abs(x) - 0.3) / 0.06) ** 2)
    return {"dv": x, "iout": 1e-9 * iout, "idd": np.full_like(x, 1e-9 * IDD_NA)}


def moved(table, iout_na=(), idd_na=()):
    """A copy of a sweep with (dV, nA) added to iout and to idd."""
    found = {name: values.copy() for name, values in table.items()}
    for column, changes in (("iout", iout_na), ("idd", idd_na)):
        for at, change in changes:
            found[column][int(np.argmin(np.abs(found["dv"] - at)))] += 1e-9 * change
    return found


def write_sweep(path, table, rows=None):
    """The sweep as ngspice's wrdata writes it, with its scale column."""
    lines = [" v-sweep         dv              iout            idd"]
    for k in range(len(table["dv"])) if rows is None else rows:
        values = [table["dv"][k], table["dv"][k], table["iout"][k], table["idd"][k]]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Error figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, pct, at_mv", [
    # the larger error first, then second, and of either sign
    (((-0.3, -0.12), (0.2, 0.10)), 3.0, -300),
    (((-0.3, 0.05), (0.2, -0.10)), 2.5, 200),
])
def test_iout_error_against_a_hand_calculation(tmp_path, changes, pct, at_mv):
    reference = veriloga.read_sweep(write_sweep(tmp_path / "reference" / "sweep.dat", reference_sweep()))
    model = veriloga.read_sweep(write_sweep(tmp_path / "model" / "sweep.dat", moved(reference_sweep(), changes)))
    row = veriloga.compare("typical", model, reference)

    # the centre peak is TOP_NA above the outer level, as the dips have gone by 0.5 V
    assert row.centre_na == pytest.approx(TOP_NA, rel=1e-6)
    assert row.iout_pct == pytest.approx(100 * max(abs(change) for _, change in changes) / TOP_NA, rel=1e-5)
    assert row.iout_pct == pytest.approx(pct, rel=1e-5)
    assert row.at_mv == pytest.approx(at_mv)
    assert row.idd_pct == 0


@pytest.mark.parametrize("changes, pct", [(((-0.5, 3.4), (0.1, -1.7)), 1.0), (((-0.5, 1.7), (0.1, -6.8)), 2.0)])
def test_idd_error_against_a_hand_calculation(changes, pct):
    row = veriloga.compare("typical", moved(reference_sweep(), idd_na=changes), reference_sweep())
    assert row.idd_pct == pytest.approx(pct, rel=1e-6)
    assert row.iout_pct == 0


def test_centre_peak_as_the_profile_figures_define_it():
    """The same lobe on the profile bench's ramp and on the sweep's grid gives one centre peak."""
    def lobe(x):
        return 1e-9 * (DC_NA + TOP_NA * math.exp(-((x - 0.013) / 0.11) ** 2)
                       - 1.1 * math.exp(-((abs(x) - 0.32) / 0.07) ** 2))

    ramp = [-1 + k / 1000 for k in range(2001)]
    profile = {"dv": ramp, "iout": [lobe(x) for x in ramp], "idd": [3e-7] * len(ramp), "nref": [0.46] * len(ramp)}
    expected = measure.profile_figures(profile)["centre_na"]
    sweep = {"dv": veriloga.grid(), "iout": np.array([lobe(x) for x in veriloga.grid()])}
    assert 1e9 * veriloga.centre_peak(sweep) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(TOP_NA, rel=2e-3)


@pytest.mark.parametrize("column", ["iout", "idd"])
@pytest.mark.parametrize("pct, passed", [(5.01, False), (4.99, True)])
def test_limit(column, pct, passed):
    change = pct / 100 * (TOP_NA if column == "iout" else IDD_NA)
    model = moved(reference_sweep(), **{f"{column}_na": ((0.1, change),)})
    row = replace(veriloga.compare("typical", model, reference_sweep()), settle_us=(10.0, 10.0))
    assert getattr(row, f"{column}_pct") == pytest.approx(pct, rel=1e-6)
    assert row.passed is passed
    assert veriloga.verdict([row]) == (f"veriloga: {'PASS' if passed else 'FAIL'}", passed)


@pytest.mark.parametrize("failing", [0, 2])
def test_one_failing_corner_fails_the_check(failing):
    rows = [veriloga.Row(name, 1.0, 1.0, TOP_NA, 0.0, (10.0, 10.0)) for name in spec.CORNERS]
    assert veriloga.verdict(rows) == ("veriloga: PASS", True)
    rows[failing].iout_pct = 6.0
    assert veriloga.verdict(rows) == ("veriloga: FAIL", False)
    assert veriloga.verdict([]) == ("veriloga: FAIL", False)


@pytest.mark.parametrize("model_us, passed", [(12.51, False), (12.49, True), (7.49, False), (7.51, True)])
def test_settling_limit_on_both_sides(model_us, passed):
    row = veriloga.Row("typical", 1.0, 1.0, TOP_NA, 0.0, (model_us, 10.0))
    assert row.settle_pct == pytest.approx(abs(model_us - 10.0) * 10, rel=1e-9)
    assert row.passed is passed
    assert ("pass" if passed else "FAIL") == veriloga.line(row).split()[-1]


@pytest.mark.parametrize("settle", [(), (10.0, 0.0)])
def test_a_row_without_a_settling_time_fails(settle):
    row = veriloga.Row("typical", 1.0, 1.0, TOP_NA, 0.0, settle)
    assert row.settle_pct is None and not row.passed
    assert "no settling time" in veriloga.line(row)


def test_reference_without_a_lobe_fails():
    flat = dict(reference_sweep(), iout=np.full(veriloga.POINTS, 1e-9 * DC_NA))
    with pytest.raises(veriloga.VerilogAError, match="no centre lobe"):
        veriloga.compare("typical", reference_sweep(), flat)


KNOWN = {"s": 6.0, "vs": 0.085, "vs_sink": 0.058, "x0": 0.0, "idc": 26.5e-9, "a": 19e-9, "b": 230e-9, "r": 0.033,
         "p": 335e-9, "q": 43e-9, "tau": 1.7e-6}


def test_the_fit_finds_a_known_law_from_the_model_start():
    x = veriloga.grid()
    iout, idd = veriloga.law(KNOWN, x)
    initial = dict(KNOWN, s=18.0, vs=0.062, vs_sink=0.062, x0=0.0, idc=25e-9, a=15e-9, b=30e-9, r=0.45, p=0.0, q=0.0)
    params, error = veriloga.fit(initial, {"dv": x, "iout": iout, "idd": idd})
    assert error < 0.05
    assert params["p"] == pytest.approx(KNOWN["p"], rel=1e-6) and params["q"] == pytest.approx(KNOWN["q"], rel=1e-6)
    assert params["tau"] == KNOWN["tau"]


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_a_whole_sweep_is_read(tmp_path):
    table = veriloga.read_sweep(write_sweep(tmp_path / "run" / "sweep.dat", reference_sweep()))
    assert len(table["dv"]) == 121 and table["dv"][0] == -0.6 and table["dv"][-1] == 0.6
    assert table["iout"][60] == pytest.approx(1e-9 * (DC_NA + TOP_NA), rel=1e-6)


@pytest.mark.parametrize("rows, message", [
    ([k for k in range(121) if k != 40], "120 points"),
    (list(range(121)) + [120], "122 points"),
    # one point missing and one doubled keep the count
    ([k for k in range(121) if k != 40] + [120], "point 41: dV is -0.19 V where the sweep has -0.2 V"),
])
def test_a_missing_or_extra_point_fails(tmp_path, rows, message):
    path = write_sweep(tmp_path / "run" / "sweep.dat", reference_sweep(), rows)
    with pytest.raises(veriloga.VerilogAError, match=re.escape(message)):
        veriloga.read_sweep(path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("2.60000000e-08", "2.6e-08x", 1), "not a number"),
    (lambda text: text.replace("2.60000000e-08", "nan", 1), "iout is nan"),
    (lambda text: text.replace(" 3.40000000e-07", "", 1), "3 fields"),
    (lambda text: text.replace("idd", "isup", 1), "no column idd"),
    (lambda text: "", "empty"),
])
def test_a_garbled_sweep_fails(tmp_path, garble, message):
    path = write_sweep(tmp_path / "run" / "sweep.dat", reference_sweep())
    path.write_text(garble(path.read_text()))
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.read_sweep(path)


def test_no_sweep_file_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="no such data file"):
        veriloga.read_sweep(tmp_path / "run" / "sweep.dat")


# ------------------------------------------------------------------------------
# The written model
# ------------------------------------------------------------------------------

def written(path=MODEL):
    """{corner: {name: value}} read from the model's text here, not by the package."""
    found = {}
    for name, corner, value in re.findall(r"parameter real (\w+?)_(typical|slow_cold|fast_hot)\s*=\s*([-+.\deE]+);",
                                          path.read_text()):
        found.setdefault(corner, {})[name] = float(value)
    return found


def by_hand(p, dv, iref=100e-9):
    """(iout, idd) of the law at dV, worked out apart from the package."""
    scale = iref / 100e-9
    u = 1 / (1 + 4 / p["s"] * math.cosh((dv - p["x0"]) / (2 * p["vs"])) ** 2)
    w = 1 / (1 + 4 / p["s"] * math.cosh((dv - p["x0"]) / (2 * p["vs_sink"])) ** 2)
    return scale * (p["idc"] + p["a"] * u - p["b"] * w * p["r"] / (w + p["r"])), scale * (p["p"] + p["q"] * u)


def test_the_model_names_its_generator_and_holds_three_sets():
    lines = MODEL.read_text().splitlines()
    assert lines[0] == ("// written by `nemora veriloga cosine --steps build/extracted/nemora_cosine.spice` from "
                        "designs/cosine.json and cells/nemora_cosine.spice; do not edit")
    assert "/work" not in MODEL.read_text() and "/opt" not in MODEL.read_text()
    found = written()
    assert list(found) == list(spec.CORNERS)
    for params in found.values():
        assert set(params) == set(veriloga.NAMES)
    assert re.search(r"parameter integer corner = 0 from \[0:2\];", MODEL.read_text())


def test_the_written_law_matches_the_schematic_peak():
    """The law's centre and DC level land near the cell's: 49.81 and 27.75 nA at typical on the schematic's sweep,
    within about 1 % of its centre peak of 22 nA."""
    p = written()["typical"]
    assert 1e9 * by_hand(p, 0.0)[0] == pytest.approx(49.81, abs=0.25)
    assert 1e9 * by_hand(p, 0.6)[0] == pytest.approx(27.75, abs=0.25)
    # the S factor matters: the sink and the copy change by more than the limit without it
    dropped = dict(p, s=4.0)
    assert abs(by_hand(dropped, 0.0)[0] - by_hand(p, 0.0)[0]) > 0.05 * 22e-9


@pytest.mark.sim
def test_tau_from_the_worst_step_of_the_steps_netlist(tmp_path, schematic_benches):
    # the schematic given as the steps netlist runs the step bench again; tau is scaled until the model's worst step
    # settles as the netlist's, and the written model, run again by the check, does so
    _, runs = schematic_benches
    path, _ = veriloga.write(out=tmp_path / "model", folder=tmp_path / "fit", runs=runs,
                             steps=ROOT / veriloga.SCHEMATIC)
    assert path.read_text().splitlines()[0].startswith("// written by `nemora veriloga cosine --steps ")
    rows = veriloga.check(path, ROOT / veriloga.SCHEMATIC, folder=tmp_path / "check", reference_runs=runs)
    for row in rows:
        assert row.settle_us[0] == pytest.approx(runs[row.corner][1]["settle_us"], rel=veriloga.SCALED), row.corner


def settled(params, power, ends_mv, scale=1e-6):
    """Step figures whose steps end at ends_mv and settle as scale (u0 / u)^power, u the law's shape."""
    u0 = veriloga.shape(np.array([0.0]), params["s"], params["vs"], 0.0)[0]
    found = {}
    for end in ends_mv:
        u = veriloga.shape(np.array([1e-3 * end]), params["s"], params["vs"], 0.0)[0]
        found[f"step_{end - 100}_{end}_settle_us"] = 1e6 * scale * (u0 / u) ** power
    return found


@pytest.mark.parametrize("power", [0.8, 1.0, 1.9, 3.2])
def test_alpha_is_the_slope_of_the_settling_on_the_bump(power):
    figures = settled(KNOWN, power, [100, 300, 400, 500])
    assert veriloga.alpha_of(KNOWN, figures | {"settle_us": 1.0, "step_500_600_change_na": 0.1}) == pytest.approx(power)
    # the order of the steps does not matter
    assert veriloga.alpha_of(KNOWN, dict(reversed(list(figures.items())))) == pytest.approx(power)


@pytest.mark.parametrize("power, bound", [(0.2, veriloga.ALPHA[0]), (6.0, veriloga.ALPHA[1])])
def test_alpha_is_held_within_its_bounds(power, bound):
    assert veriloga.alpha_of(KNOWN, settled(KNOWN, power, [100, 300, 500])) == bound


def test_alpha_of_one_level_is_one():
    assert veriloga.alpha_of(KNOWN, settled(KNOWN, 2.0, [400])) == 1.0
    assert veriloga.alpha_of(KNOWN, {"settle_us": 3.0}) == 1.0


def test_a_missing_steps_netlist_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="no netlist"):
        veriloga.step_runs(tmp_path / "none.spice", tmp_path / "steps")


def test_the_patch_drops_the_s_factor(tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug:")
    (tmp_path / "veriloga").mkdir()
    shutil.copy(MODEL, tmp_path / "veriloga")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "veriloga" / MODEL.name).read_text() == dropped_s(MODEL.read_text())


def dropped_s(text):
    assert text.count("4.0 / s * cosh") == 2
    return text.replace("4.0 / s * cosh", "4.0 * cosh")


# ------------------------------------------------------------------------------
# Compiling
# ------------------------------------------------------------------------------

def test_openvaf_missing_from_path_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(veriloga.VerilogAError, match="openvaf is not on PATH"):
        veriloga.compile_model(MODEL, tmp_path / "model.osdi")
    assert cli.main(["vacheck", "cosine", "--netlist", "cells/nemora_cosine.spice"]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines()[-1] == "veriloga: FAIL"
    assert err.splitlines()[-1].startswith("nemora vacheck: openvaf is not on PATH")


def test_a_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(veriloga.VerilogAError, match="openvaf failed"):
        veriloga.compile_model(broken, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_input_errors_of_the_writer(capsys):
    assert cli.main(["veriloga", "cosine", "--record", "designs/missing.json"]) == 1
    assert capsys.readouterr().err.startswith("nemora veriloga: ")
    assert cli.main(["veriloga", "sine"]) == 1
    assert capsys.readouterr().err.startswith("nemora veriloga: the Verilog-A model is written for cosine only")
    assert cli.main(["veriloga", "cosine", "-j", "0"]) == 1
    assert "whole number" in capsys.readouterr().err


def test_a_missing_extracted_netlist_names_its_command(tmp_path, monkeypatch):
    missing = tmp_path / "extracted" / "nemora_cosine.spice"
    monkeypatch.setattr(veriloga, "EXTRACTED", missing)
    with pytest.raises(veriloga.VerilogAError, match=re.escape("`signoff extract signoff/cosine.toml` writes it")):
        veriloga.check(MODEL, missing, folder=tmp_path / "check")


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

PINS = """
Vsup    vdd     0       {vdd}
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vp      in_p    0       {vcm + dv / 2}
Vn      in_n    0       {vcm - dv / 2}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vcm}
Vout    iout    0       {vcm}
xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine
.op
.control
set wr_singlescale
set wr_vecnames
run
let idd  = -i(vsup)
let iout = i(vout)
let inputs = abs(i(vp)) + abs(i(vn)) + abs(i(vc)) + abs(i(vdc))
wrdata point.dat idd iout inputs
.endc
"""


def compiled(folder):
    osdi = veriloga.compile_model(MODEL, folder / "nemora_cosine.osdi")
    return osdi, veriloga.wrapper(folder / "nemora_cosine_va.spice", "pytest")


@pytest.mark.sim
@pytest.mark.parametrize("iref", [100e-9, 50e-9])
def test_the_law_by_hand_against_the_compiled_model(tmp_path, iref):
    osdi, cells = compiled(tmp_path)
    corner = sim.Corner("ff", 3.6, 85.0)
    run = sim.run(PINS, [cells], corner, {"vcm": 1.65, "dv": 0.1, "iref": iref, "va_corner": 2},
                  folder=tmp_path / "run", osdi=(osdi,))
    table = measure.read_table(run.folder / "point.dat", ("idd", "iout", "inputs"))
    iout, idd = by_hand(written()["fast_hot"], 0.1, iref)
    assert table["iout"][0] == pytest.approx(iout, rel=5e-3)
    assert table["idd"][0] == pytest.approx(idd, rel=5e-3)
    assert table["inputs"][0] < 1e-15


def lagged(p, first, last, times):
    """iout (A) of the law after dV steps from first to last at time 0, worked out apart from the package: the
    shapes u and w each lag as tau dx/dt = ((m / u0)^alpha + floor) (target - x), m the larger of the lagging u and
    its target."""
    from scipy.integrate import solve_ivp

    def shape(dv, vs):
        return 1 / (1 + 4 / p["s"] * math.cosh((dv - p["x0"]) / (2 * vs)) ** 2)

    u0, floor = 1 / (1 + 4 / p["s"]), veriloga.LAG_FLOOR
    u, w = shape(last, p["vs"]), shape(last, p["vs_sink"])

    def slope(_, y):
        rate = ((max(y[0], u) / u0) ** p["alpha"] + floor) / p["tau"]
        return [rate * (u - y[0]), rate * (w - y[1])]

    ul, wl = solve_ivp(slope, (0, times[-1]), [shape(first, p["vs"]), shape(first, p["vs_sink"])], t_eval=times,
                       method="LSODA", rtol=1e-9, atol=1e-12).y
    return p["idc"] + p["a"] * ul - p["b"] * wl * p["r"] / (wl + p["r"])


@pytest.mark.sim
@pytest.mark.parametrize("first, last", [(0.0, 0.1), (0.4, 0.5), (0.5, 0.4)])
def test_the_output_lags_as_the_shapes_by_hand(tmp_path, first, last):
    # after a step of dV the compiled model's iout follows the law of the lagging shapes, worked out by hand
    osdi, cells = compiled(tmp_path)
    p = written()["typical"]
    u0 = 1 / (1 + 4 / p["s"])
    u = 1 / (1 + 4 / p["s"] * math.cosh((last - p["x0"]) / (2 * p["vs"])) ** 2)
    span = min(8 * p["tau"] / ((u / u0) ** p["alpha"] + veriloga.LAG_FLOOR), 2e-3)
    body = (PINS.replace("{vcm + dv / 2}", f"PWL(0 {{vcm + {first / 2}}} 1n {{vcm + {last / 2}}})")
            .replace("{vcm - dv / 2}", f"PWL(0 {{vcm - {first / 2}}} 1n {{vcm - {last / 2}}})")
            .replace(".op", f".tran {span / 2000} {span} 0 {span / 2000}")
            .replace("wrdata point.dat idd iout inputs", "wrdata step.dat iout"))
    run = sim.run(body, [cells], sim.Corner(), {"vcm": 1.65, "dv": 0.0, "iref": 100e-9, "va_corner": 0},
                  folder=tmp_path / "run", osdi=(osdi,))
    rows = [line.split() for line in (run.folder / "step.dat").read_text().splitlines()[1:] if line.strip()]
    time, iout = np.array([float(row[0]) for row in rows]), np.array([float(row[1]) for row in rows])
    times = np.linspace(span / 20, span, 20)
    change = abs(by_hand(p, last)[0] - by_hand(p, first)[0])
    assert np.max(np.abs(np.interp(times, time, iout) - lagged(p, first, last, times))) < 0.01 * change
    # and it ends on the law at the last level
    assert iout[-1] == pytest.approx(by_hand(p, last)[0], abs=0.02 * change)


@pytest.mark.sim
def test_the_model_passes_and_without_s_fails(tmp_path, schematic_benches):
    # the committed model takes its pole from the extracted netlist, so a model written from the schematic's own
    # runs is the one that the schematic must pass
    reference = ROOT / veriloga.SCHEMATIC
    _, runs = schematic_benches
    model, _ = veriloga.write(out=tmp_path / "model", runs=runs)
    final, passed = veriloga.verdict(veriloga.check(model, reference, folder=tmp_path / "clean", reference_runs=runs))
    assert passed and final == "veriloga: PASS"

    mutant = tmp_path / "mutant.va"
    mutant.write_text(dropped_s(model.read_text()))
    rows = veriloga.check(mutant, reference, folder=tmp_path / "mutant", reference_runs=runs)
    assert veriloga.verdict(rows) == ("veriloga: FAIL", False)
    assert all(row.iout_pct > 50 for row in rows)


@pytest.mark.sim
@listed("va_step_follow")
def test_the_model_follows_every_counted_step_within_a_factor_of_two(tmp_path, schematic_benches):
    # the model written from the schematic's own runs counts the same steps as the schematic, and settles each of
    # them within a factor of 2 of the schematic's time
    _, runs = schematic_benches
    model, _ = veriloga.write(out=tmp_path / "model", folder=tmp_path / "fit", runs=runs)
    veriloga.check(model, ROOT / veriloga.SCHEMATIC, folder=tmp_path / "follow", reference_runs=runs)
    for corner, (_, reference) in runs.items():
        found = measure.step_figures(measure.read_table(tmp_path / "follow" / "check" / f"step_model_{corner}" /
                                                        measure.STEP_FILE, measure.STEP_COLUMNS))
        steps = {name for name in reference if name.startswith("step_") and name.endswith("_settle_us")}
        assert steps == {name for name in found if name.startswith("step_") and name.endswith("_settle_us")}, corner
        for name in steps:
            assert 0.5 <= found[name] / reference[name] <= 2.0, f"{corner} {name}: {found[name]:.3g} against {reference[name]:.3g} us"


def test_the_reference_runs_must_hold_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(veriloga, "compile_model", lambda source, target: target)
    with pytest.raises(veriloga.VerilogAError, match="the reference runs hold no corner fast_hot"):
        veriloga.check(MODEL, ROOT / veriloga.SCHEMATIC, folder=tmp_path / "check",
                       reference_runs={"typical": None, "slow_cold": None})


@pytest.mark.sim
def test_an_ngspice_failure_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt nemora_other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(veriloga.VerilogAError, match="ngspice failed"):
        veriloga.check(MODEL, broken, corners=("typical",), folder=tmp_path / "check")


@pytest.mark.sim
def test_the_model_is_current_and_written_twice_alike(tmp_path, schematic_benches):
    # once on fresh runs and once on the session's shared runs, which must give the same figures
    first, _ = veriloga.write(out=tmp_path / "one", folder=tmp_path / "fit_one")
    shared_folder, runs = schematic_benches
    second, _ = veriloga.write(out=tmp_path / "two", runs=runs)
    assert first.read_bytes() == second.read_bytes()
    for corner, (table, figures) in runs.items():
        fresh = veriloga.read_sweep(tmp_path / "fit_one" / corner / veriloga.SWEEP_FILE)
        assert all(np.array_equal(fresh[name], table[name]) for name in veriloga.SWEEP_COLUMNS), corner
        steps = [measure.step_figures(measure.read_table(folder / f"step_{corner}" / measure.STEP_FILE,
                                                         measure.STEP_COLUMNS))
                 for folder in (tmp_path / "fit_one", shared_folder)]
        assert steps[0] == steps[1] == figures, corner

    # the committed settling (tau and alpha) comes from the extracted netlist's steps, which the whole run's rebuilt
    # check holds
    fresh = written(first)
    for corner, params in written().items():
        for name, value in params.items():
            if name in ("tau", "alpha"):
                continue
            slack = 1e-4 * abs(value)
            assert abs(fresh[corner][name] - value) <= slack, f"{name}_{corner} is stale; run `nemora veriloga cosine`"
