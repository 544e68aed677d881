# ------------------------------------------------------------------------------
# test_sine.py : sine cell model, sizing and prediction check
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import listed

from nemora import bump, char, ekv, measure, predict, record as records, sim, sine, spec

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "sine.json"
WRITTEN = ("designs/sine.json", "cells/nemora_sine.spice", "xschem/nemora_sine.sch", "xschem/nemora_sine.sym",
           "cace/nemora_sine.yaml")

# every device of the tanh stage and the bump in weak inversion at a 10 pA tail
WEAK = sine.Sizes(pair_w=12.0, pair_l=1.0, tail_w=0.3, tail_l=8.0, unit_w=12.0, unit_l=1.0, mirror_w=1.0, mirror_l=4.0,
                  diode_w=0.3, diode_l=10.0, tanh_w=12.0, tanh_l=1.0, out_w=1.0, out_l=2.0)


@pytest.fixture(scope="module")
def fits():
    return char.load_fits({model: ROOT / path for model, path in char.FITS.items()})


@pytest.fixture(scope="module")
def corners():
    return spec.conditions(limits=ROOT / spec.LIMITS)


@pytest.fixture(scope="module")
def design():
    return records.load(RECORD)


def nemora(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nemora", *args], cwd=cwd, env=environment, capture_output=True,
                          text=True)


def project_copy(tmp_path):
    """The inputs of the sizing step in a folder of their own."""
    for folder in ("signoff", "tests/cases", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs" / "bump.json", tmp_path / "designs" / "bump.json")
    return tmp_path


# ------------------------------------------------------------------------------
# Model against hand calculations
# ------------------------------------------------------------------------------

def test_weak_inversion_lobes_follow_the_papers_law(fits, corners):
    typical = replace(corners[0], ib=1e-11)
    model = sine.build(WEAK, typical, fits)
    found = model.figures()
    n, ut_v = model.devices["NIN1A"]["n"], ekv.ut(typical.temp)

    # S Ib / 4 sech^2 tanh: 0.0962 S Ib high at 1.317 n UT, 2.386 n UT wide
    height = 1e9 * sine.WEAK_PEAK * WEAK.s_bump() * typical.ib / 4
    assert sine.WEAK_PEAK * 0.5 * 100 / 4 == pytest.approx(4.81, abs=0.01)
    for side, sign in (("positive", 1), ("negative", -1)):
        assert found[f"{side}_na"] == pytest.approx(height, rel=0.03)
        assert found[f"{side}_mv"] == pytest.approx(sign * 1e3 * sine.WEAK_POSITION * n * ut_v, rel=0.03)
        assert found[f"{side}_fwhm_mv"] == pytest.approx(1e3 * sine.WEAK_WIDTH * n * ut_v, rel=0.03)
    assert found["zero_mv"] == pytest.approx(0.0, abs=0.05)
    assert found["dc_na"] == pytest.approx(1e9 * typical.ib / WEAK.dc_ng / 2, rel=0.03)


def test_weak_inversion_constants():
    half = sine.WEAK_PEAK / 2
    low, high = (np.roots([-1, 0, 1, -half]).real[[2, 1]])
    assert 2 * (math.atanh(high) - math.atanh(low)) == pytest.approx(sine.WEAK_WIDTH, abs=1e-3)
    assert 2 * math.atanh(1 / math.sqrt(3)) == pytest.approx(sine.WEAK_POSITION, abs=1e-3)


def test_tanh_pair_meets_its_tail(fits, corners):
    model = sine.build(WEAK, corners[0], fits)
    gates = [np.array([0.40, 0.45, 0.50]), np.array([0.50, 0.45, 0.40])]
    (ia, ib), source = model._pair_on_tail(("NT1", "NT2"), gates, "NTT", 0.55, {})
    n, vt0, ispec = model._device("NTT", {})
    a = (0.55 - vt0) / n / model.ut
    tail = ispec * (sine.circuit.f(a) - sine.circuit.f(a - source / model.ut))
    assert np.allclose(ia + ib, tail, rtol=1e-9)
    assert ia[0] < ib[0] and ia[1] == pytest.approx(ib[1]) and ia[2] > ib[2]


@pytest.mark.parametrize("beta, larger", [(-0.2, "negative"), (0.2, "positive")])
def test_unequal_lobes_are_reported_the_right_way_round(fits, corners, design, beta, larger):
    model = sine.build(sine.sizes_of(design), corners[0], fits)
    found = model.figures({"PO2": (0.0, beta)})
    smaller = "positive" if larger == "negative" else "negative"
    assert found[f"{larger}_na"] > 1.1 * found[f"{smaller}_na"]
    assert found["positive_mv"] > 0 > found["negative_mv"]


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def sweep(negative_scale=1.0, dc=12.5e-9, shift=0.0):
    dv = np.linspace(-1.0, 1.0, 1001)
    x = (dv - shift) / 0.2
    y = 5e-9 * np.tanh(x) / np.cosh(x) ** 2
    y = np.where(y < 0, negative_scale * y, y)
    return {"dv": list(dv), "iout": list(dc + y), "idd": [3e-7] * len(dv)}


@pytest.mark.parametrize("scale", [1.5, 1 / 1.5])
def test_sweep_reports_unequal_lobes_in_both_orders(scale):
    found = measure.sine_figures(sweep(scale))
    assert found["negative_na"] / found["positive_na"] == pytest.approx(scale, rel=1e-3)
    assert found["positive_mv"] > 0 > found["negative_mv"]
    assert found["dc_na"] == pytest.approx(12.5, rel=1e-4)


def test_sweep_figures_against_the_formula():
    found = measure.sine_figures(sweep(shift=0.01))
    assert found["positive_na"] == pytest.approx(5 * sine.WEAK_PEAK, rel=1e-3)
    assert found["positive_mv"] == pytest.approx(10 + 200 * sine.WEAK_POSITION / 2, abs=0.5)
    assert found["positive_fwhm_mv"] == pytest.approx(200 * sine.WEAK_WIDTH / 2, rel=2e-3)
    assert found["zero_mv"] == pytest.approx(10, abs=0.1)


def test_a_sweep_without_two_lobes_fails():
    table = sweep()
    table["iout"] = [max(value, 12.5e-9) for value in table["iout"]]
    with pytest.raises(measure.MeasureError, match="both ways"):
        measure.sine_figures(table)
    assert measure.sine_figures(sweep(negative_scale=0.02))["negative_na"] > 0


def test_a_lobe_open_at_the_end_fails():
    table = sweep(shift=0.85)
    with pytest.raises(measure.MeasureError):
        measure.sine_figures(table)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_the_committed_sizes_meet_every_constraint_on_the_model(fits, corners, design):
    target = sine.Target(design.raw["targets"]["fwhm_mv"] / 1e3, 1e-9 * design.raw["ibias_na"])
    margins = sine.CELL_MODEL.margins(sine.sizes_of(design), target, fits, corners, spec.rows(ROOT / spec.LIMITS))
    assert margins and not [name for name, value in margins.items() if value < 0]
    assert len(margins) == sine.CELL_MODEL.count(corners)


def test_margins_just_past_each_limit(fits, corners, design):
    rows = spec.rows(ROOT / spec.LIMITS)
    target = sine.Target(0.25)
    found = sine.corner_figures(sine.sizes_of(design), corners[1], fits)
    # without mismatch, so that each limit is met exactly at its value
    corner = replace(found, sigmas={figure: 0.0 for figure in found.sigmas})
    for figure, limit, sense, name in (("positive_fwhm_mv", 120, -1, "width_low_slow_cold"),
                                       ("negative_fwhm_mv", 400, 1, "width_high_slow_cold"),
                                       ("negative_na", 1, -1, "lobe_height_slow_cold"),
                                       ("idd_ua", 2, 1, "supply_current_slow_cold"),
                                       ("load_ic", 0.5, 1, "weak_loads_slow_cold"),
                                       ("headroom_ut", 4, -1, "tail_headroom_slow_cold")):
        for step, met in ((1e-3, False), (-1e-3, True)):
            changed = replace(corner, nominal=corner.nominal | {figure: limit * (1 + sense * step)})
            assert bool(sine.margins([changed], rows, target)[name] >= 0) is met, (name, step)
    least = 45 / (1 + sine.ZERO_MARGIN)
    assert sine.margins([replace(corner, offset=least + 0.01)], rows, target)["zero_offset_slow_cold"] < 0
    assert sine.margins([replace(corner, offset=least - 0.01)], rows, target)["zero_offset_slow_cold"] > 0


@pytest.mark.parametrize("step, met", [(1e-3, False), (-1e-3, True)])
def test_the_spread_of_a_figure_counts_against_its_limit(fits, corners, design, step, met):
    rows = spec.rows(ROOT / spec.LIMITS)
    corner = sine.corner_figures(sine.sizes_of(design), corners[1], fits)
    scale = sine.SPREAD * sine.SIGMA_SCALE

    # the lobe's height at minus 3 sigma just under or over 1 nA
    sigmas = corner.sigmas | {"negative_na": (corner.nominal["negative_na"] - 1) / scale * (1 + step)}
    found = sine.margins([replace(corner, sigmas=sigmas)], rows, sine.Target(0.25))
    assert bool(found["lobe_height_slow_cold"] >= 0) is met

    # the DC level over the negative lobe at 3 sigma of their difference
    headroom = corner.nominal["dc_na"] - corner.nominal["negative_na"]
    sigmas = corner.sigmas | {"headroom_na": headroom / scale * (1 + step)}
    found = sine.margins([replace(corner, sigmas=sigmas)], rows, sine.Target(0.25))
    assert bool(found["dc_level_slow_cold"] >= 0) is met


def test_a_bump_record_of_another_shape_gives_no_start(tmp_path):
    raw = json.loads((ROOT / "designs" / "bump.json").read_text())
    raw["devices"] = [dict(one, w=one["w"] * 2) if one["name"] == "PL1" else one for one in raw["devices"]]
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(sine.SizeError, match="bump record"):
        sine.from_bump(records.load(path), sine.Target(0.25))


@pytest.mark.parametrize("args, message", [
    (["--fwhm", "0.05"], "weak-inversion floor"),
    (["--fwhm", "0.25", "--s", "0.3"], "finger counts"),
])
def test_unreachable_target_writes_nothing(tmp_path, args, message):
    folder = project_copy(tmp_path)
    done = nemora("size", "sine", "--ib", "100n", *args, "--root", str(folder), cwd=folder)
    assert done.returncode == 1
    assert message in done.stderr and "nothing written" in done.stderr
    assert not any((folder / name).exists() for name in WRITTEN if name != "designs/bump.json")


@pytest.mark.parametrize("change", ["missing", "garbled", "nokit"])
def test_bad_fit_file_writes_nothing(tmp_path, change):
    folder = project_copy(tmp_path)
    path = folder / "tests" / "cases" / char.fit_file(bump.PMOS)
    if change == "missing":
        path.unlink()
    elif change == "garbled":
        path.write_text(path.read_text()[:5000])
    else:
        path.write_text(path.read_text().replace('"device": "sg13_hv_pmos"', '"device": "nokit_pmos"'))
    done = nemora("size", "sine", "--fwhm", "0.25", "--ib", "100n", "--root", str(folder), cwd=folder)
    assert done.returncode == 1
    assert {"missing": "no such fit file", "garbled": "not a JSON fit file", "nokit": "nokit_pmos"}[change] in done.stderr
    assert not any((folder / name).exists() for name in WRITTEN)


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_bad_bump_record_writes_nothing(tmp_path, change):
    folder = project_copy(tmp_path)
    path = folder / "designs" / "bump.json"
    if change == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:300])
    done = nemora("size", "sine", "--fwhm", "0.25", "--ib", "100n", "--root", str(folder), cwd=folder)
    assert done.returncode == 1
    assert "starts from the sized bump" in done.stderr and "nothing written" in done.stderr
    assert not any((folder / name).exists() for name in WRITTEN)


@pytest.mark.parametrize("value", ["abc", "-1", "0", ""])
def test_garbled_width_is_refused(tmp_path, value):
    done = nemora("size", "sine", "--fwhm", value, "--ib", "100n", "--root", str(tmp_path))
    assert done.returncode == 2
    assert not any((tmp_path / name).exists() for name in WRITTEN)


def test_the_sine_needs_its_width(tmp_path):
    done = nemora("size", "sine", "--ib", "100n", "--root", str(tmp_path))
    assert done.returncode == 1 and "needs --fwhm" in done.stderr
    assert not any((tmp_path / name).exists() for name in WRITTEN)


# ------------------------------------------------------------------------------
# Prediction check
# ------------------------------------------------------------------------------

def case(**ratios):
    ngspice = {"positive_na": 6.5, "positive_fwhm_mv": 245.0, "negative_na": 6.4, "negative_fwhm_mv": 241.0}
    model = {figure: value * ratios.get(figure, 1.0) for figure, value in ngspice.items()}
    return predict.Case("sized sine", None, model, ngspice, tuple(sine.CELL_MODEL.FIGURES))


@pytest.mark.parametrize("figure", list(sine.Cell.FIGURES))
@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_prediction_just_past_25_percent_on_each_figure(figure, ratio, passed):
    final, verdict = predict.verdict([case(**{figure: ratio})])
    assert verdict is passed
    assert (figure in final) is not passed
    assert final.startswith("predict: PASS" if passed else "predict: FAIL")


def test_a_prediction_without_a_figure_fails():
    broken = case()
    broken.ngspice["negative_na"] = float("nan")
    assert predict.verdict([broken]) == ("predict: FAIL, sized sine has no negative_na from ngspice", False)
    broken = case()
    del broken.model["positive_fwhm_mv"]
    assert predict.verdict([broken])[1] is False


def test_a_record_of_another_cell_is_refused(tmp_path):
    with pytest.raises(predict.PredictError):
        predict.run(sine.CELL_MODEL, ROOT / "designs" / "bump.json", 1)


@pytest.mark.sim
def test_prediction_holds_on_the_committed_cell():
    cases = predict.run(sine.CELL_MODEL, RECORD, sim.cores())
    final, passed = predict.verdict(cases)
    assert passed, final
    assert all(abs(cases[0].error(figure)) < 0.05 for figure in cases[0].figures), predict.line(sine.CELL_MODEL, cases[0])


@pytest.mark.parametrize("side", [-1, 1])
def test_the_steepest_of_several_crossings_is_the_zero(side):
    table = sweep(shift=0.02)
    dv = np.array(table["dv"])
    # a shallow wiggle through the DC level on one side of the main crossing
    wiggle = np.where(np.abs(dv - side * 0.05) < 0.004, -side * 3e-10, 0.0)
    table["iout"] = list(np.array(table["iout"]) + wiggle)
    assert measure.sine_figures(table)["zero_mv"] == pytest.approx(20, abs=0.2)


@pytest.mark.parametrize("first, second", [(401.0, 300.0), (300.0, 401.0), (119.0, 300.0), (300.0, 119.0)])
def test_either_lobe_out_of_its_width_range_breaks_the_sizing(fits, corners, design, first, second):
    rows = spec.rows(ROOT / spec.LIMITS)
    corner = sine.corner_figures(sine.sizes_of(design), corners[2], fits)
    changed = replace(corner, nominal=corner.nominal | {"positive_fwhm_mv": first, "negative_fwhm_mv": second})
    found = sine.margins([changed], rows, sine.Target(0.25))
    assert found["width_high_fast_hot"] < 0 or found["width_low_fast_hot"] < 0


@pytest.mark.parametrize("first, second", [(0.9, 6.0), (6.0, 0.9)])
def test_either_lobe_under_its_height_breaks_the_sizing(fits, corners, design, first, second):
    rows = spec.rows(ROOT / spec.LIMITS)
    corner = sine.corner_figures(sine.sizes_of(design), corners[0], fits)
    changed = replace(corner, nominal=corner.nominal | {"positive_na": first, "negative_na": second})
    assert sine.margins([changed], rows, sine.Target(0.25))["lobe_height_typical"] < 0


# ------------------------------------------------------------------------------
# Zero crossing against mismatch samples
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_model_sigma_of_the_zero_crossing_against_40_mismatch_samples():
    # a second simulation of the zero crossing's spread: seeds 1 to 40 of the kit's mismatch
    found = sine.spread(RECORD, range(1, 41), sim.cores())
    assert [one.corner for one in found] == ["typical", "slow_cold", "fast_hot"]
    for one in found:
        assert len(one.samples) == 40
        assert one.sigma == pytest.approx(one.model_sigma, rel=0.25)
        assert one.offset() <= 45e-3


@pytest.mark.sim
@listed("sine_zero_seeds_41_80")
def test_zero_crossing_of_40_further_samples_at_slow_cold():
    one, = sine.spread(RECORD, range(41, 81), sim.cores(), corners=("slow_cold",))
    assert one.offset() <= 45e-3


@pytest.mark.parametrize("seeds, workers", [([1], 1), ([], 1), ([1, 2], 0)])
def test_spread_needs_two_seeds_and_a_worker(seeds, workers):
    with pytest.raises(predict.PredictError, match="2 seeds or more"):
        sine.spread(RECORD, seeds, workers)


# ------------------------------------------------------------------------------
# Area estimate
# ------------------------------------------------------------------------------

def test_the_footprint_follows_the_drawn_plan(design):
    sizes = sine.sizes_of(design)
    arrangement = design.layout["arrangement"]
    drawn = sine.plans.plan(design).area_um2
    # a pass takes its footprint at its start and moves each size by at most its trust step
    trust = sine.Cell.plan.trust
    for factor in (math.exp(-trust), 1.0, math.exp(trust)):
        moved = {name: min(max(getattr(sizes, name) * factor, least), most)
                 for name, least, most in zip(sine.VARIABLES, sine.LEAST, sine.MOST)}
        footprint = sine.plans.Footprint.of(sine.design(replace(sizes, **moved), arrangement))
        assert footprint.area(sine.design(sizes, arrangement)) == pytest.approx(drawn, rel=0.15)
    assert design.raw["area_estimate_um2"] == pytest.approx(drawn, abs=0.01)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"cell": "nemora_sine"})])
def test_predict_on_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "sine.json"
    path.write_text(text)
    done = nemora("predict", "sine", "--record", str(path), "-j", "1")
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("nemora predict: ") and "sine.json" in done.stderr


def test_predict_of_an_unknown_cell_fails():
    done = nemora("predict", "nokit_cell", "-j", "1")
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("nemora predict: the prediction check covers")


def test_mismatch_samples_of_a_cell_without_a_spread_are_refused():
    done = nemora("predict", "cosine", "--mc", "2", "-j", "1")
    assert done.returncode == 1 and "which the cosine cell has not" in done.stderr
