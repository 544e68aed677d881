# ------------------------------------------------------------------------------
# test_calibrate.py : the mismatch model beside samples
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from nemora import calibrate, cosine, mc

ROOT    = Path(__file__).resolve().parents[1]
FOLDER  = ROOT / "tests" / "cases" / "calibration"
NOMINAL = {"r": 0.5, "centre_na": 4.0, "fwhm_mv": 240.0, "surround_na": 1.1, "surround_pct": 27.0, "peak_mv": 0.0}


def rows(count, start=1):
    """Made-up samples: each figure moves with the seed about the nominal."""
    found = []
    for k in range(count):
        step = (k % 7 - 3) / 3
        found.append((start + k, {name: (value + 0.1 * step * (abs(value) + 1)) for name, value in NOMINAL.items()}))
    return found


@pytest.fixture
def record(tmp_path):
    path = tmp_path / "cosine.json"
    shutil.copy(FOLDER / "cosine.json", path)
    return path


def written(tmp_path, record, count=30):
    return calibrate.write_samples(tmp_path / "cosine_typical.csv", "nemora calibrate cosine --run", record, NOMINAL,
                                   rows(count))


# ------------------------------------------------------------------------------
# Interval of sigma
# ------------------------------------------------------------------------------

def wilson_hilferty(p, dof):
    """The chi-square quantile by the Wilson-Hilferty approximation, a second calculation of the interval."""
    z = {0.05: -1.6448536, 0.95: 1.6448536}[p]
    return dof * (1 - 2 / (9 * dof) + z * math.sqrt(2 / (9 * dof))) ** 3


def test_interval_of_sigma_agrees_with_a_second_calculation():
    low, high = calibrate.sigma_interval(1.0, 200)
    assert low == pytest.approx(math.sqrt(199 / wilson_hilferty(0.95, 199)), rel=1e-3)
    assert high == pytest.approx(math.sqrt(199 / wilson_hilferty(0.05, 199)), rel=1e-3)
    # about -8 % and +9 % for 200 samples, and the low side below the high
    assert 0.91 < low < 0.93 and 1.08 < high < 1.10


def test_interval_needs_two_samples():
    with pytest.raises(calibrate.CalibrationError):
        calibrate.sigma_interval(1.0, 1)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, expected", [(1.1001, "above"), (1.0999, "inside"), (0.8999, "below"),
                                             (0.9001, "inside")])
def test_a_sigma_just_outside_the_interval_is_outside_on_either_side(model, expected):
    assert calibrate.verdict(model, (0.9, 1.1)) == expected


def test_an_empty_interval_fails():
    with pytest.raises(calibrate.CalibrationError):
        calibrate.verdict(1.0, (1.1, 0.9))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_normal_bound_is_mean_less_three_sigma():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    found = calibrate.spread(values)
    sigma = math.sqrt(2.5)
    assert found.bound(-1) == pytest.approx(3.0 - 3 * sigma)
    assert found.bound(1) == pytest.approx(3.0 + 3 * sigma)
    assert found.shape == "normal"


def test_a_ratio_takes_its_log_normal_bound():
    values = [math.exp(x) for x in (1.0, 2.0, 3.0, 4.0, 5.0)]
    found = calibrate.spread(values, ratio=True)
    assert found.shape == "log-normal"
    assert found.bound(-1) == pytest.approx(math.exp(3.0 - 3 * math.sqrt(2.5)))
    # the skewed tail puts the normal bound far under the log-normal one
    assert found.normal[0] < 0 < found.bound(-1)


def test_a_ratio_with_a_sample_at_zero_fails():
    with pytest.raises(calibrate.CalibrationError):
        calibrate.spread([0.0, 1.0, 2.0], ratio=True)


def test_the_peak_offset_of_the_samples_is_abs_mean_plus_three_sigma_on_either_side():
    # the comparison reads the peak offset as mc.three_sigma, the score's own figure
    values = [-5.0, -3.0, -1.0]
    assert mc.three_sigma(values) == pytest.approx(3.0 + 3 * 2.0)
    assert mc.three_sigma([-value for value in values]) == pytest.approx(3.0 + 3 * 2.0)


# ------------------------------------------------------------------------------
# Sample files
# ------------------------------------------------------------------------------

def test_samples_read_back_as_written(tmp_path, record):
    found = calibrate.read_samples(written(tmp_path, record))
    assert found.seeds == list(range(1, 31))
    assert found.nominal == pytest.approx(NOMINAL)
    assert found.values["centre_na"][0] == pytest.approx(rows(1)[0][1]["centre_na"])
    assert found.sha == calibrate.digest(record)


def test_a_missing_sample_file_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="No such file"):
        calibrate.read_samples(tmp_path / "cosine_typical.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + ["5,0.5,4.0,240,1.1,27,x"] + lines[4:], "no number"),
    (lambda lines: lines[:3] + ["5,0.5,4.0,240,1.1,27"] + lines[4:], "fields"),
    (lambda lines: lines[:3] + ["5,0.5,4.0,240,1.1,27,nan"] + lines[4:], "not finite"),
    (lambda lines: [lines[0], "seed,r,centre_na"] + lines[2:], "columns"),
    (lambda lines: lines[1:], "first line"),
    (lambda lines: lines[:2] + lines[3:], "no nominal"),
    (lambda lines: lines[:4] + [lines[3]] + lines[4:], "twice"),
    (lambda lines: lines[:3] + ["-2" + lines[3][lines[3].index(","):]] + lines[4:], "seed"),
    (lambda lines: lines[:12], "fewer"),
])
def test_a_garbled_sample_file_fails(tmp_path, record, change, message):
    path = written(tmp_path, record)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(calibrate.CalibrationError, match=message):
        calibrate.read_samples(path)


def test_samples_of_a_changed_record_fail(tmp_path, record):
    written(tmp_path, record)
    record.write_text(record.read_text() + " ")
    with pytest.raises(calibrate.CalibrationError, match="has changed"):
        calibrate.check(["typical"], tmp_path)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def model_with(sigma):
    bounds = {name: (value - 3, value + 3) for name, value in NOMINAL.items()}
    return calibrate.Model(dict(NOMINAL), dict(sigma), bounds, 30.0)


def test_comparison_reports_the_model_above_and_below(tmp_path, record):
    samples = calibrate.read_samples(written(tmp_path, record, 60))
    linear = {name: calibrate.spread(samples.values[name]) for name in calibrate.FIGURES}
    logs = {name: calibrate.spread([math.log(value) for value in samples.values[name]]) for name in calibrate.RATIOS}
    sigma = {name: one.sigma for name, one in linear.items()}
    sigma["fwhm_mv"] = linear["fwhm_mv"].interval[1] * 1.01
    sigma["centre_na"] = linear["centre_na"].interval[0] * 0.99
    # a ratio is compared in ln, where the model's sigma over its nominal is the sigma of ln
    sigma["surround_pct"] = logs["surround_pct"].interval[1] * 1.01 * NOMINAL["surround_pct"]
    sigma["r"] = logs["r"].interval[0] * 0.99 * NOMINAL["r"]
    compared = calibrate.compare(model_with(sigma), samples)
    verdicts = {line.figure: line.verdict for line in compared}
    assert verdicts == {"r": "below", "centre_na": "below", "fwhm_mv": "above", "surround_na": "inside",
                        "surround_pct": "above", "peak_mv": "inside"}
    assert {line.figure: line.basis for line in compared}["surround_pct"] == "ln"
    text = "\n".join(calibrate.lines("typical", samples, compared))
    assert "above" in text and "below" in text and "seeds 1 to 60" in text


def test_a_ratio_of_the_model_at_zero_has_no_sigma_in_ln(tmp_path, record):
    samples = calibrate.read_samples(written(tmp_path, record, 30))
    model = model_with({name: 1.0 for name in calibrate.FIGURES})
    model.nominal["surround_pct"] = 0.0
    with pytest.raises(calibrate.CalibrationError, match="no sigma in ln"):
        calibrate.compare(model, samples)


def test_the_committed_samples_name_the_committed_record():
    for corner in ("typical", "slow_cold", "fast_hot"):
        samples = calibrate.read_samples(calibrate.sample_file(corner, FOLDER))
        assert len(samples.seeds) == 200
        assert (ROOT / samples.record).is_file()
        assert calibrate.digest(ROOT / samples.record) == samples.sha


# ------------------------------------------------------------------------------
# Comparator law
# ------------------------------------------------------------------------------

def test_comparator_law_by_hand():
    # Ipk 10 nA and r 0.5: a centre peak of 10 x 0.5 / 1.5 and a surround of 0.1716 x 0.5 x 10
    found = cosine.law({"bump_na": 10.0, "r": 0.5, "centre_na": 10 / 3 * 1.05, "surround_na": 0.85786 * 0.9})
    assert found["centre"] == pytest.approx(0.05, rel=1e-4)
    assert found["surround"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("r, peak", [(0.0, 10.0), (1.0, 10.0), (0.5, 0.0)])
def test_comparator_law_refuses_figures_without_a_law(r, peak):
    with pytest.raises(cosine.CosineError):
        cosine.law({"bump_na": peak, "r": r, "centre_na": 1.0, "surround_na": 0.1})
