# ------------------------------------------------------------------------------
# test_char.py : EKV fits and the nemora char command
# ------------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nemora import char, ekv

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# synthetic curves are fitted to within this part of their own n and Ispec
SYNTHETIC = 1e-4

# The slope factor of the hv devices falls as the gate voltage rises, so the fitted
# n, a mean over IC = 0.001 to 10, sits 6 to 12 % under the weak-inversion slope.
HAND = 0.15


def synthetic(n, vt0, ispec_sq, aspect, temp=27.0):
    vgs = [char.VGS_START + k * char.VGS_STEP for k in range(char.POINTS)]
    return vgs, [math.exp(ekv.log_current(v, n, vt0, ispec_sq * aspect, ekv.ut(temp))) for v in vgs]


def nemora(*args, path=None, scratch=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    if scratch is not None:
        environment["TMPDIR"] = str(scratch)
    return subprocess.run([sys.executable, "-m", "nemora", *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n, vt0, ispec_sq, w, l", [(1.35, 0.60, 150e-9, 0.3, 1.0), (1.55, 0.65, 80e-9, 3.0, 10.0)])
def test_fit_recovers_a_synthetic_curve(n, vt0, ispec_sq, w, l):
    vgs, current = synthetic(n, vt0, ispec_sq, w / l)
    found = char.fit_curve(vgs, current, 27.0, w, l)
    assert found["n"] == pytest.approx(n, rel=SYNTHETIC)
    assert found["ispec_sq"] == pytest.approx(ispec_sq, rel=SYNTHETIC)
    assert found["vt0"] == pytest.approx(vt0, abs=SYNTHETIC)


def test_fit_with_n_held_recovers_the_threshold():
    vgs, current = synthetic(1.4, 0.62, 90e-9, 1.0)
    found = char.fit_curve(vgs, current, 27.0, 1.0, 1.0, fixed_n=1.4)
    assert found["vt0"] == pytest.approx(0.62, abs=SYNTHETIC)
    assert found["ispec_sq"] == pytest.approx(90e-9, rel=SYNTHETIC)


@pytest.mark.parametrize("fixed_n", [None, 1.45])
def test_least_squares_recovers_the_model(fixed_n):
    n, vt0, ispec, ut_v = 1.45, 0.55, 40e-9, ekv.ut(27.0)
    points = [(vg, math.exp(ekv.log_current(vg, n, vt0, ispec, ut_v)))
              for vg in (vt0 - 0.25 + 0.005 * k for k in range(95))]
    assert 1e-3 < points[0][1] / ispec < 2e-3 and 5 < points[-1][1] / ispec < 10

    start = [math.log(2 * ispec), vt0 + 0.05] + ([1.2] if fixed_n is None else [])
    params, rms = ekv.least_squares(points, start, ut_v, fixed_n)
    assert math.exp(params[0]) == pytest.approx(ispec, rel=SYNTHETIC)
    assert params[1] == pytest.approx(vt0, rel=SYNTHETIC)
    assert len(params) == (3 if fixed_n is None else 2)
    if fixed_n is None:
        assert params[2] == pytest.approx(n, rel=SYNTHETIC)
    assert rms < 1e-6


def test_a_fit_fails_against_a_curve_with_n_doubled():
    vgs, current = synthetic(1.4, 0.6, 100e-9, 0.3)
    found = char.fit_curve(vgs, current, 27.0, 0.3, 1.0)
    assert ekv.deviation(found, vgs, current, ekv.ut(27.0), 0.3) <= char.MISS_LOG

    vgs, doubled = synthetic(2.8, 0.6, 100e-9, 0.3)
    assert ekv.deviation(found, vgs, doubled, ekv.ut(27.0), 0.3) > char.MISS_LOG


def test_inverse_of_the_normalised_current():
    for ic in (1e-4, 0.01, 1.0, 100.0, 1e4):
        assert ekv.f(ekv.f_inverse(ic)) == pytest.approx(ic, rel=1e-9)


def test_sweep_with_a_stray_point_is_refused(tmp_path):
    vgs, current = synthetic(1.4, 0.6, 100e-9, 1.0)
    current[300] = current[299] / 3
    rows = [f"{v:.6e} {c:.8e}" for v, c in zip(vgs, current)]
    (tmp_path / "sweep.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(char.CharError, match="falls from .* so the sweep is refused"):
        char.read_sweep(tmp_path, [(1.0, 1.0)])


# ------------------------------------------------------------------------------
# Committed fits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_committed_fit_file_names_its_command_first(device):
    raw = json.loads((CASES / char.fit_file(device)).read_text())
    assert next(iter(raw)) == "written_by"
    assert raw["written_by"] == char.command(device, list(char.TEMPS))
    assert raw["kit"] == "ihp-sg13g2" and raw["kit_version"]["changelog"]
    char.load(CASES / char.fit_file(device), device)
    assert "/work" not in json.dumps(raw) and "/tmp" not in json.dumps(raw) and "/opt" not in json.dumps(raw)


@pytest.mark.sim
@pytest.mark.parametrize("device, w, l", [("sg13_hv_nmos", 0.3, 1.0), ("sg13_hv_pmos", 3.0, 2.0)])
def test_weak_inversion_slope_against_hand_calculation(tmp_path, device, w, l):
    (vgs, current), = char.sweep((device, "tt", 27.0, [(w, l)], None, tmp_path / "run"))
    found = char.fit_curve(vgs, current, 27.0, w, l)

    # two raw points of the sweep, the first at or above IC = 0.001 and at or above IC = 0.01
    ispec = found["ispec_sq"] * w / l
    low = next(k for k, c in enumerate(current) if c >= 1e-3 * ispec)
    high = next(k for k, c in enumerate(current) if c >= 1e-2 * ispec)
    hand = (vgs[high] - vgs[low]) / math.log(current[high] / current[low]) / ekv.ut(27.0)
    assert abs(hand / found["n"] - 1) <= HAND, f"hand n {hand:.4f} against fitted n {found['n']:.4f}"

    record = char.load(CASES / char.fit_file(device), device)
    committed = next(entry for entry in record["fits"]
                     if (entry["process"], entry["temp_c"], entry["w_um"], entry["l_um"]) == ("tt", 27.0, w, l))
    assert committed["n"] == pytest.approx(found["n"], rel=1e-5)


def test_pelgrom_fit_lands_near_the_kit():
    # 100 samples an area give sigma to about 7 %, so 15 % is two standard errors
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        mismatch = char.load(CASES / char.fit_file(device), device)["mismatch"]
        assert mismatch["avt_mv_um"] == pytest.approx(mismatch["kit"]["avt_mv_um"], rel=0.15), device
        assert mismatch["samples"] == len(char.SEEDS)


@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_committed_fit_file_equals_a_fresh_run(tmp_path, device):
    done = nemora("char", "--dev", device, "--corners", "tt,ss,ff", "-j", "2", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    fresh = (tmp_path / char.fit_file(device)).read_text()
    assert fresh == (CASES / char.fit_file(device)).read_text(), "the committed fits are not what nemora char writes now"


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_unknown_device_is_refused(tmp_path):
    done = nemora("char", "--dev", "nokit_nmos", "--corners", "tt", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "nokit_nmos is not a device of ihp-sg13g2" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_corner_the_kit_lacks_is_refused(tmp_path):
    done = nemora("char", "--dev", "sg13_hv_nmos", "--corners", "tt,xx", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "the kit has no corner 'xx'" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_ngspice_is_refused(tmp_path):
    (tmp_path / "out").mkdir()
    done = nemora("char", "--dev", "sg13_hv_pmos", "--out", str(tmp_path / "out"), path=str(tmp_path))
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stderr
    assert list((tmp_path / "out").iterdir()) == []


def test_failed_run_leaves_the_old_file_alone(tmp_path):
    # an ngspice that names its version and fails every run
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nif [ "$1" = "-v" ]; then echo "** ngspice-45"; exit 0; fi\necho "Error: no licence"; exit 1\n')
    fake.chmod(0o755)
    out = tmp_path / "out"
    out.mkdir()
    (out / char.fit_file("sg13_hv_nmos")).write_text("old\n")

    scratch = tmp_path / "scratch"
    scratch.mkdir()
    done = nemora("char", "--dev", "sg13_hv_nmos", "-j", "1", "--out", str(out), path=f"{tools}:{os.environ['PATH']}",
                  scratch=scratch)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr and "no fit file written" in done.stderr
    assert sorted(path.name for path in out.iterdir()) == [char.fit_file("sg13_hv_nmos")]
    assert (out / char.fit_file("sg13_hv_nmos")).read_text() == "old\n"
