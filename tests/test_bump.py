# ------------------------------------------------------------------------------
# test_bump.py : bump model, sizing and prediction check
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nemora import bump, char, ekv, predict, record, sim, spec

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "bump.json"
FAULT  = ROOT / "tests" / "faults" / "s_factor_dropped.patch"
WRITTEN = ("designs/bump.json", "cells/nemora_bump.spice", "xschem/nemora_bump.sch", "xschem/nemora_bump.sym",
           "cace/nemora_bump.yaml")


@pytest.fixture(scope="module")
def fits():
    return char.load_fits({model: ROOT / path for model, path in char.FITS.items()})


@pytest.fixture(scope="module")
def corners():
    return spec.conditions(limits=ROOT / spec.LIMITS)


def nemora(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nemora", *args], cwd=cwd, env=environment, capture_output=True,
                          text=True)


def project_copy(tmp_path):
    """The inputs of the sizing step in a folder of their own."""
    for folder in ("signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


# ------------------------------------------------------------------------------
# Model against hand calculations
# ------------------------------------------------------------------------------

def test_weak_inversion_width_is_3_53_n_ut(fits, corners):
    typical = corners[0]
    tiny = spec.Condition(typical.name, typical.process, typical.vdd, typical.temp, ib=1e-13)
    model = bump.build(bump.Sizes(3.0, 1.0, 3.0, 1.5), tiny, fits)
    n, ut_v = model.devices["NIN1"]["n"], ekv.ut(typical.temp)
    assert model.fwhm() == pytest.approx(2 * math.acosh(3) * n * ut_v, rel=2e-3)
    assert 2 * math.acosh(3) == pytest.approx(bump.WEAK_WIDTH, abs=5e-3)


@pytest.mark.parametrize("load_ng, corr_ng", [(4, 1), (1, 1), (2, 3)])
def test_peak_is_s_ib_over_4(fits, corners, load_ng, corr_ng):
    sizes = bump.Sizes(0.3, 4.0, 1.0, 2.0, load_ng=load_ng, corr_ng=corr_ng)
    for corner in corners:
        centre, peak = bump.build(sizes, corner, fits).peak()
        assert abs(centre) < 1e-6
        assert peak == pytest.approx(sizes.s_total() * 100e-9 / 4, rel=1e-6)


def test_pair_share_of_the_offset_is_its_pelgrom_sigma(fits, corners):
    # a pair device's VT moves the peak one for one
    sizes = bump.Sizes(0.3, 4.0, 1.0, 2.0)
    avt = fits[bump.NMOS]["mismatch"]["avt_mv_um"] * 1e-3
    for corner in corners:
        shares = bump.build(sizes, corner, fits).shares()
        for name in ("NIN1", "NIN2"):
            assert abs(shares[name][0]) == pytest.approx(avt / math.sqrt(0.3 * 4.0), rel=0.02)


def test_model_offset_adds_the_shares_in_squares(fits, corners):
    model = bump.build(bump.Sizes(0.3, 4.0, 1.0, 2.0), corners[1], fits)
    centre, sigma, offset = model.offset()
    total = math.sqrt(sum(vt ** 2 + beta ** 2 for vt, beta in model.shares().values()))
    assert sigma == pytest.approx(total)
    assert offset == pytest.approx(abs(centre) + 3 * sigma)


def test_wider_pair_gives_a_narrower_bump(fits, corners):
    narrow, wide = (bump.build(bump.Sizes(w, 4.0, 1.0, 2.0), corners[0], fits).fwhm() for w in (0.3, 3.0))
    assert wide < narrow


def test_unequal_loads_and_correlator_units_are_refused(tmp_path):
    raw = json.loads(RECORD.read_text())
    for entry in raw["devices"]:
        if entry["name"].startswith("PC"):
            entry["l"] = entry["l"] + 0.5
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(bump.BumpError, match="one unit"):
        bump.sizes_of(record.load(path))


def test_unequal_correlator_devices_are_refused(tmp_path):
    raw = json.loads(RECORD.read_text())
    next(entry for entry in raw["devices"] if entry["name"] == "PCB2")["w"] *= 2
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(bump.BumpError, match="one size"):
        bump.sizes_of(record.load(path))


def test_committed_record_reads_back_to_its_sizes():
    sizes = bump.sizes_of(record.load(RECORD))
    assert sizes.s_total() == pytest.approx(json.loads(RECORD.read_text())["s_ratio"]["bump"])
    assert bump.record(sizes, "x")["devices"] == json.loads(RECORD.read_text())["devices"]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(fits, corners):
    target = bump.Target(0.25, 100e-9)
    return target, bump.size(target, fits, corners)


def test_sizing_meets_every_constraint_it_was_given(sized, fits, corners):
    target, result = sized
    sizes, found = result.sizes, result.corners
    again = bump.figures(sizes, corners, fits)
    rows = bump.margins(again, target)
    assert len(rows) == 4 * len(corners)
    assert all(margin >= 0 for margin in rows.values()), rows
    typical = next(one for one in again if one.corner == "typical")
    assert abs(typical.fwhm / target.fwhm - 1) <= bump.FWHM_TOLERANCE
    assert all(one.offset <= bump.OFFSET_LIMIT for one in again)
    assert [one.fwhm for one in again] == pytest.approx([one.fwhm for one in found])


def test_sizes_land_on_the_grid_and_the_kit_limits(sized):
    _, result = sized
    sizes = result.sizes
    for value in (sizes.pair_w, sizes.pair_l, sizes.unit_w, sizes.unit_l):
        assert abs(value / bump.GRID - round(value / bump.GRID)) < 1e-6
    assert min(sizes.pair_w, sizes.unit_w) >= 0.3 and sizes.pair_l >= 0.45 and sizes.unit_l >= bump.LEAST_UNIT_L
    assert sizes.s_total() == pytest.approx(0.5)


def test_smaller_pair_breaks_a_constraint(sized, fits, corners):
    # the search ends on a constraint, so a step down in the pair's length breaks one
    target, result = sized
    sizes = result.sizes
    shorter = bump.Sizes(sizes.pair_w, sizes.pair_l - 0.2, sizes.unit_w, sizes.unit_l, sizes.load_ng, sizes.corr_ng)
    assert bump.broken(bump.figures(shorter, corners, fits), target)


def test_margins_flag_just_past_each_limit():
    target = bump.Target(0.25, 100e-9)

    def one(corner, fwhm, offset=0.03, load_ic=0.3):
        return bump.Figures(corner, fwhm, 12.5e-9, 0.0, offset / 3, offset, load_ic)

    good = [one("typical", 0.25), one("slow_cold", 0.2), one("fast_hot", 0.3)]
    assert bump.broken(good, target) == []
    cases = {
        "fwhm_high_typical":    [one("typical", 0.2551)] + good[1:],
        "fwhm_low_typical":     [one("typical", 0.2449)] + good[1:],
        "fwhm_low_slow_cold":   [good[0], one("slow_cold", 0.1199), good[2]],
        "fwhm_high_fast_hot":   good[:2] + [one("fast_hot", 0.4001)],
        "offset_slow_cold":     [good[0], one("slow_cold", 0.2, offset=0.0451), good[2]],
        "weak_loads_fast_hot":  good[:2] + [one("fast_hot", 0.3, load_ic=0.501)],
    }
    for name, found in cases.items():
        assert bump.broken(found, target) == [name]


def test_unreachable_width_is_refused_with_the_floor(fits, corners):
    with pytest.raises(bump.SizeError, match="weak-inversion floor"):
        bump.size(bump.Target(0.05, 100e-9), fits, corners)


def test_s_that_is_no_finger_ratio_is_refused():
    assert bump.fingers(0.5) == (4, 1)
    assert bump.fingers(2.0) == (1, 1)
    with pytest.raises(bump.SizeError, match="finger counts"):
        bump.fingers(0.3)


def test_command_names_its_arguments():
    assert bump.Target(0.25, 100e-9).command() == "nemora size bump --fwhm 0.25 --ib 100n"
    assert bump.Target(0.3, 2e-6, 1.0).command() == "nemora size bump --fwhm 0.3 --ib 2u --s 1"


# ------------------------------------------------------------------------------
# The command
# ------------------------------------------------------------------------------

def test_size_writes_the_committed_files(tmp_path):
    folder = project_copy(tmp_path)
    done = nemora("size", "bump", "--fwhm", "0.25", "--ib", "100n", "--root", str(folder), cwd=folder)
    assert done.returncode == 0, done.stderr
    for name in WRITTEN:
        written = (folder / name).read_text()
        if name.endswith(".yaml"):
            # the datasheet points at the repository from where it lies
            written = written.replace(os.path.relpath(ROOT, folder / "cace"), "..")
        assert written == (ROOT / name).read_text(), name
        assert "nemora size bump --fwhm 0.25 --ib 100n" in written.splitlines()[0] + written.splitlines()[1]
    assert json.loads((folder / WRITTEN[0]).read_text())["gate_area_um2"] > 0


@pytest.mark.parametrize("args, message", [
    (["--fwhm", "0.05"], "weak-inversion floor"),
    (["--fwhm", "2"], "no sizes from any start on the"),
    (["--fwhm", "0.25", "--s", "0.3"], "finger counts"),
])
def test_unreachable_target_writes_nothing(tmp_path, args, message):
    folder = project_copy(tmp_path)
    done = nemora("size", "bump", "--ib", "100n", *args, "--root", str(folder), cwd=folder)
    assert done.returncode == 1
    assert message in done.stderr and "nothing written" in done.stderr
    assert not any((folder / name).exists() for name in WRITTEN)


@pytest.mark.parametrize("change", ["missing", "garbled", "nokit"])
def test_bad_fit_file_writes_nothing(tmp_path, change):
    folder = project_copy(tmp_path)
    path = folder / "tests" / "cases" / char.fit_file(bump.NMOS)
    if change == "missing":
        path.unlink()
    elif change == "garbled":
        path.write_text(path.read_text()[:5000])
    else:
        path.write_text(path.read_text().replace('"device": "sg13_hv_nmos"', '"device": "nokit_nmos"'))
    done = nemora("size", "bump", "--fwhm", "0.25", "--ib", "100n", "--root", str(folder), cwd=folder)
    assert done.returncode == 1
    assert {"missing": "no such fit file", "garbled": "not a JSON fit file", "nokit": "nokit_nmos"}[change] in done.stderr
    assert not any((folder / name).exists() for name in WRITTEN)


@pytest.mark.parametrize("value", ["abc", "-1", "0", ""])
def test_garbled_quantity_is_refused(tmp_path, value):
    done = nemora("size", "bump", "--fwhm", value, "--ib", "100n", "--root", str(tmp_path))
    assert done.returncode == 2
    assert not any((tmp_path / name).exists() for name in WRITTEN)


def test_unknown_cell_is_not_sized(tmp_path):
    done = nemora("size", "nokit_cell", "--fwhm", "0.25", "--ib", "100n", "--root", str(tmp_path))
    assert done.returncode == 1 and "the cells sized by this release are bump, sine and cosine" in done.stderr


def test_the_bump_needs_its_width(tmp_path):
    done = nemora("size", "bump", "--ib", "100n", "--root", str(tmp_path))
    assert done.returncode == 1 and "needs --fwhm" in done.stderr
    assert not any((tmp_path / name).exists() for name in WRITTEN)


# ------------------------------------------------------------------------------
# Prediction check
# ------------------------------------------------------------------------------

def case(fwhm_ratio, peak_ratio):
    return predict.Case("c", 0.5, {"fwhm": 0.25 * fwhm_ratio, "peak": 12.5e-9 * peak_ratio},
                        {"fwhm": 0.25, "peak": 12.5e-9})


@pytest.mark.parametrize("figure", ["fwhm", "peak"])
@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_prediction_just_past_25_percent(figure, ratio, passed):
    one = case(ratio, 1.0) if figure == "fwhm" else case(1.0, ratio)
    assert one.passed is passed
    final, verdict = predict.verdict([case(1.0, 1.0), one])
    assert verdict is passed
    assert final.startswith("predict: PASS" if passed else "predict: FAIL")


def test_verdict_in_both_orders():
    good, bad = case(1.0, 1.0), case(1.0, 2.0)
    assert predict.verdict([good, bad])[1] is False and predict.verdict([bad, good])[1] is False
    assert "c peak" in predict.verdict([bad, good])[0]


def test_verdict_fails_on_nothing_or_a_missing_figure():
    assert predict.verdict([])[1] is False
    broken = predict.Case("c", 0.5, {"fwhm": 0.25, "peak": 1e-8}, {"fwhm": 0.25, "peak": float("nan")})
    assert predict.verdict([broken]) == ("predict: FAIL, c has no peak from ngspice", False)


def test_curve_figures_of_the_weak_inversion_law():
    n_ut = 1.3 * ekv.ut(27.0)
    dv = np.linspace(-0.6, 0.6, 601)
    current = 100e-9 / (2 + 2 * np.cosh((dv - 0.0123) / n_ut))
    found = bump.curve_figures(dv, current)
    assert found["fwhm"] == pytest.approx(2 * math.acosh(3) * n_ut, rel=1e-3)
    assert found["peak"] == pytest.approx(25e-9, rel=1e-4)
    assert found["centre"] == pytest.approx(0.0123, abs=2e-4)


@pytest.mark.parametrize("dv, current, message", [
    ([0, 1, 2, 3, 4, 5], [0, 1, 2, 3, 4, 5], "peaks at an end"),
    ([0, 1, 2, 3, 4, 5], [1, 2, 3, 2.9, 2.8, 2.7], "half its peak"),
    ([0, 2, 1, 3, 4, 5], [0, 1, 3, 1, 0, 0], "does not rise"),
    ([0, 1, 2], [0, 1, 0], "finite points"),
    ([0, 1, 2, 3, 4, 5], [0, 1, float("nan"), 1, 0, 0], "finite points"),
])
def test_garbled_curve_fails(dv, current, message):
    with pytest.raises(predict.PredictError, match=message):
        bump.curve_figures(dv, current)


def test_unreadable_curve_fails(tmp_path):
    path = tmp_path / "bump.dat"
    path.write_text("0.1 2e-9\nnot a number\n")
    with pytest.raises(predict.PredictError, match="no bump curve"):
        bump.read_curve(path)
    with pytest.raises(predict.PredictError, match="no bump curve"):
        bump.read_curve(tmp_path / "absent.dat")


def test_test_correlators_hold_s_half_and_two():
    assert sorted(one.s_total() for one in bump.TEST_CELLS.values()) == [0.5, 2.0]


@pytest.mark.sim
def test_prediction_check_passes_on_the_sized_bump():
    done = nemora("predict", "bump", "-j", "2")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1] == "predict: PASS, 6 of 6 figures within 25 %"
    assert "test S=0.5" in done.stdout and "test S=2" in done.stdout


@pytest.mark.sim
def test_law_without_s_fails_on_both_test_correlators(monkeypatch):
    monkeypatch.setattr(bump, "law", lambda i1, i2, s: i1 * i2 / (i1 + i2))
    cases = {one.name: one for one in predict.run(bump.CELL_MODEL, RECORD, 2)}
    for name in ("test S=0.5", "test S=2"):
        assert abs(cases[name].error("peak")) > predict.TOLERANCE
    assert predict.verdict(list(cases.values()))[1] is False


@pytest.mark.sim
def test_planted_fault_is_caught(tmp_path):
    for folder in ("nemora", "designs", "signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout
    done = subprocess.run([sys.executable, "-m", "nemora", "predict", "bump", "-j", "2"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines()[-1].startswith("predict: FAIL")


@pytest.mark.sim
@pytest.mark.parametrize("change", ["missing", "nokit"])
def test_prediction_check_without_its_fits_fails(tmp_path, change):
    paths = {model: ROOT / path for model, path in char.FITS.items()}
    if change == "missing":
        paths[bump.PMOS] = tmp_path / "absent.json"
    else:
        text = paths[bump.NMOS].read_text().replace('"device": "sg13_hv_nmos"', '"device": "nokit_nmos"')
        paths[bump.NMOS] = tmp_path / "nokit.json"
        paths[bump.NMOS].write_text(text)
    with pytest.raises(char.CharError):
        predict.run(bump.CELL_MODEL, RECORD, 1, paths)


@pytest.mark.sim
def test_model_sigma_of_the_peak_against_40_mismatch_samples():
    # a second simulation of the offset figure: seeds 1 to 40 of the kit's mismatch
    found = bump.spread(RECORD, range(1, 41), sim.cores())
    assert [one.corner for one in found] == ["typical", "slow_cold", "fast_hot"]
    for one in found:
        assert len(one.samples) == 40
        assert one.sigma == pytest.approx(one.model_sigma, rel=0.25)
        assert abs(one.mean) < one.model_sigma / 2


def test_spread_figures_of_known_samples():
    one = predict.Spread("typical", 0.001, 0.01, [0.01, -0.01, 0.02, -0.02])
    assert one.mean == pytest.approx(0.0)
    assert one.sigma == pytest.approx(math.sqrt(0.001 / 3))
    assert one.offset() == pytest.approx(3 * math.sqrt(0.001 / 3))
    assert one.model_offset() == pytest.approx(0.031)


@pytest.mark.parametrize("seeds, workers", [([1], 1), ([], 1), ([1, 2], 0)])
def test_spread_needs_two_seeds_and_a_worker(seeds, workers):
    with pytest.raises(predict.PredictError, match="2 seeds or more"):
        bump.spread(RECORD, seeds, workers)


@pytest.mark.parametrize("value", [None, "100n", 0, True])
def test_record_without_a_tail_current_fails_the_check(tmp_path, value):
    raw = json.loads(RECORD.read_text())
    if value is None:
        del raw["ibias_na"]
    else:
        raw["ibias_na"] = value
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(predict.PredictError, match="ibias_na"):
        predict.run(bump.CELL_MODEL, path, 1)
