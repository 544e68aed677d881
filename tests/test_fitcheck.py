# ------------------------------------------------------------------------------
# test_fitcheck.py : the correlator fit check
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nemora import char, ekv, fitcheck

ROOT  = Path(__file__).resolve().parents[1]
FITS  = ROOT / fitcheck.FIT_FILE
FAULT = ROOT / "tests" / "faults" / "fit_law_s_dropped.patch"


def check(*args, cwd=ROOT, path=None):
    environment = dict(os.environ) if path is None else dict(os.environ, PATH=path)
    return subprocess.run([sys.executable, "-m", "nemora", "fitcheck", "-j", "2", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def case(s, i1, i2, ngspice, ekv_current, law_current):
    return fitcheck.Case(s, i1, i2, ngspice, ekv_current, law_current)


# ------------------------------------------------------------------------------
# Law and model
# ------------------------------------------------------------------------------

def test_law_keeps_its_s_factor():
    assert fitcheck.law(10e-9, 40e-9, 0.5) == pytest.approx(4e-9)
    assert fitcheck.law(40e-9, 10e-9, 2.0) == pytest.approx(16e-9)


def test_stack_meets_the_law_in_weak_inversion():
    # matched devices at IC near 1e-5, where the stack is two exponentials
    record = char.load(FITS, fitcheck.DEVICE)
    unit = char.model_at(record, "tt", 27.0, *fitcheck.UNIT)
    ut_v = ekv.ut(27.0)
    ispec = unit["ispec_sq"]
    gates = [ekv.gate_voltage(i, unit["n"], unit["vt0"], ispec, ut_v) for i in (1e-12, 4e-12)]
    for s in (0.5, 2.0):
        found = fitcheck.stack(gates[0], gates[1], unit, s * ispec, ut_v, 1.65)
        assert found == pytest.approx(fitcheck.law(1e-12, 4e-12, s), rel=1e-3)


def test_model_interpolates_between_fitted_lengths():
    record = char.load(FITS, fitcheck.DEVICE)
    low, high = (char.model_at(record, "tt", 27.0, 3.0, l) for l in (1.0, 2.0))
    middle = char.model_at(record, "tt", 27.0, 3.0, 2 ** 0.5)
    assert middle["n"] == pytest.approx((low["n"] + high["n"]) / 2)
    assert middle["ispec_sq"] == pytest.approx((low["ispec_sq"] * high["ispec_sq"]) ** 0.5)
    with pytest.raises(char.CharError, match="outside the fitted lengths"):
        char.model_at(record, "tt", 27.0, 3.0, 20.0)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_each_order_is_reported_and_one_failing_order_fails_the_check():
    cases = [case(0.5, 10e-9, 40e-9, 4.0e-9, 3.9e-9, 4.0e-9),
             case(0.5, 40e-9, 10e-9, 4.0e-9, 3.9e-9, 4.0e-9 * (1 + fitcheck.TOLERANCE) * 1.01)]
    assert cases[0].passed and not cases[1].passed
    lines = [fitcheck.line(one) for one in cases]
    assert "I1=10nA I2=40nA" in lines[0] and lines[0].endswith("pass")
    assert "I1=40nA I2=10nA" in lines[1] and lines[1].endswith("FAIL")

    final, passed = fitcheck.verdict(cases)
    assert not passed and final.startswith("fitcheck: FAIL, 1 of 2")

    final, passed = fitcheck.verdict(list(reversed(cases)))
    assert not passed and "S=0.5 I1=40nA I2=10nA" in final


def test_case_just_inside_and_just_outside_the_tolerance():
    inside = case(1.0, 25e-9, 25e-9, 10e-9, 10e-9 * (1 + 0.99 * fitcheck.TOLERANCE), 10e-9)
    outside = case(1.0, 25e-9, 25e-9, 10e-9, 10e-9 * (1 - 1.01 * fitcheck.TOLERANCE), 10e-9)
    assert inside.passed and not outside.passed
    assert fitcheck.verdict([inside]) == (f"fitcheck: PASS, 1 of 1 cases within {100 * fitcheck.TOLERANCE:g} %", True)


def test_no_case_is_no_pass():
    assert fitcheck.verdict([])[1] is False


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_fit_file_fails(tmp_path):
    done = check("--fits", str(tmp_path / "absent.json"))
    assert done.returncode != 0
    assert "fitcheck: FAIL" in done.stdout and "no such fit file" in done.stdout


@pytest.mark.parametrize("text, message", [
    ('{"written_by": "nemora char", "kit": "ihp-sg13g2", "fits": [', "not a JSON fit file"),
    ("[]", "first field is written_by"),
])
def test_garbled_fit_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    done = check("--fits", str(path))
    assert done.returncode != 0
    assert "fitcheck: FAIL" in done.stdout and message in done.stdout


def test_fit_with_a_garbled_field_fails(tmp_path):
    raw = json.loads(FITS.read_text())
    raw["fits"][3]["n"] = "1.4"
    path = tmp_path / "field.json"
    path.write_text(json.dumps(raw))
    done = check("--fits", str(path))
    assert done.returncode != 0
    assert "fit 4 has n = '1.4'" in done.stdout


def test_fit_of_another_device_fails(tmp_path):
    done = check("--fits", str(ROOT / "tests" / "cases" / char.fit_file("sg13_hv_nmos")))
    assert done.returncode != 0
    assert "not sg13_hv_pmos" in done.stdout


def test_missing_ngspice_fails(tmp_path):
    done = check(path=str(tmp_path))
    assert done.returncode != 0
    assert "fitcheck: FAIL, ngspice is not on PATH" in done.stdout


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_fit_check_passes_on_the_committed_fits():
    done = check()
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(fitcheck.CASES) + 1
    for (s, i1, i2), text in zip(fitcheck.CASES, lines):
        assert text.startswith(f"S={s:g} I1={1e9 * i1:g}nA I2={1e9 * i2:g}nA") and text.endswith("pass"), text
    assert lines[-1].startswith("fitcheck: PASS")


@pytest.mark.sim
def test_fit_check_fails_when_the_law_drops_s(tmp_path):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("deliberate test bug:")
    shutil.copytree(ROOT / "nemora", tmp_path / "nemora", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    done = check(cwd=tmp_path)
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert lines[-1].startswith("fitcheck: FAIL, 3 of 6 cases outside"), done.stdout
    assert all(line.endswith("FAIL") for line in lines if line.startswith("S=0.5 "))
    assert all(line.endswith("pass") for line in lines if line.startswith("S=1 "))
