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
PMOS  = fitcheck.DEVICES["sg13_hv_pmos"]
NMOS  = fitcheck.DEVICES["sg13_hv_nmos"]
FITS  = ROOT / PMOS.fit_file
FAULT = ROOT / "tests" / "faults" / "fit_law_s_dropped.patch"


def check(*args, cwd=ROOT, path=None):
    environment = dict(os.environ) if path is None else dict(os.environ, PATH=path)
    return subprocess.run([sys.executable, "-m", "nemora", "fitcheck", "-j", "2", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def case(s, i1, i2, ngspice, ekv_current, law_current, device=fitcheck.DEVICE):
    return fitcheck.Case(device, s, i1, i2, ngspice, ekv_current, law_current)


def case_lines(lines, device):
    """The lines of one device's cases, each checked to pass."""
    assert len(lines) == len(fitcheck.CASES), "\n".join(lines)
    for (s, i1, i2), text in zip(fitcheck.CASES, lines):
        assert text.startswith(f"S={s:g} I1={1e9 * i1:g}nA I2={1e9 * i2:g}nA") and text.endswith("pass"), (device, text)


# ------------------------------------------------------------------------------
# Law and model
# ------------------------------------------------------------------------------

def test_law_keeps_its_s_factor():
    assert fitcheck.law(10e-9, 40e-9, 0.5) == pytest.approx(4e-9)
    assert fitcheck.law(40e-9, 10e-9, 2.0) == pytest.approx(16e-9)


@pytest.mark.parametrize("device", [PMOS, NMOS], ids=lambda device: device.model)
def test_stack_meets_the_law_in_weak_inversion(device):
    # matched devices at IC near 1e-5, where the stack is two exponentials
    record = char.load(ROOT / device.fit_file, device.model)
    unit = char.model_at(record, "tt", 27.0, *device.unit)
    ut_v = ekv.ut(27.0)
    ispec = unit["ispec_sq"]
    gates = [ekv.gate_voltage(i, unit["n"], unit["vt0"], ispec, ut_v) for i in (1e-12, 4e-12)]
    for s in (0.5, 2.0):
        found = fitcheck.stack(gates[0], gates[1], unit, s * ispec, ut_v, 1.65)
        assert found == pytest.approx(fitcheck.law(1e-12, 4e-12, s), rel=1e-3)


def test_stack_leaves_the_law_in_strong_inversion():
    # the nMOS stack at IC of 10 and 40, so that a law within 10 % is not a given
    record = char.load(ROOT / NMOS.fit_file, NMOS.model)
    unit = char.model_at(record, "tt", 27.0, *NMOS.unit)
    ut_v = ekv.ut(27.0)
    ispec = unit["ispec_sq"]
    gates = [ekv.gate_voltage(i, unit["n"], unit["vt0"], ispec, ut_v) for i in (10 * ispec, 40 * ispec)]
    found = fitcheck.stack(gates[0], gates[1], unit, ispec, ut_v, 1.65)
    assert found / fitcheck.law(10 * ispec, 40 * ispec, 1.0) - 1 > fitcheck.TOLERANCE


def test_model_interpolates_between_fitted_lengths():
    record = char.load(FITS, fitcheck.DEVICE)
    low, high = (char.model_at(record, "tt", 27.0, 3.0, l) for l in (1.0, 2.0))
    middle = char.model_at(record, "tt", 27.0, 3.0, 2 ** 0.5)
    assert middle["n"] == pytest.approx((low["n"] + high["n"]) / 2)
    assert middle["ispec_sq"] == pytest.approx((low["ispec_sq"] * high["ispec_sq"]) ** 0.5)
    with pytest.raises(char.CharError, match="outside the fitted lengths"):
        char.model_at(record, "tt", 27.0, 3.0, 20.0)


# ------------------------------------------------------------------------------
# Correlators
# ------------------------------------------------------------------------------

def test_nmos_correlator_counts_whole_units():
    assert NMOS.unit_s == pytest.approx(0.5)
    assert [NMOS.units(s) for s in (0.5, 1.0)] == [1, 2]
    with pytest.raises(fitcheck.FitCheckError, match="not a whole number of units of 0.5"):
        NMOS.units(0.75)
    with pytest.raises(fitcheck.FitCheckError, match="not a whole number"):
        NMOS.units(0.25)


def test_nmos_deck_sinks_into_vss_and_reads_the_ammeter_negated():
    deck = fitcheck.correlator(NMOS, 1.0, 10e-9, 40e-9).splitlines()
    assert "I1    vdd   bl1  1e-08" in deck and "I2    vdd   bl2  4e-08" in deck
    assert "XD1   bl1 bl1 0 0 sg13_hv_nmos w=11.2u l=5.6u ng=2" in deck
    stack = [text for text in deck if text.startswith("XM")]
    assert stack == ["XM1_0 mid bl1 0 0 sg13_hv_nmos w=5.6u l=5.6u ng=1", "XM2_0 out bl2 mid 0 sg13_hv_nmos w=5.6u l=5.6u ng=1",
                     "XM1_1 mid bl1 0 0 sg13_hv_nmos w=5.6u l=5.6u ng=1", "XM2_1 out bl2 mid 0 sg13_hv_nmos w=5.6u l=5.6u ng=1"]
    assert "let iout = -i(vout)" in deck


def test_pmos_deck_keeps_its_rail_and_sign():
    deck = fitcheck.correlator(PMOS, 0.5, 10e-9, 40e-9).splitlines()
    assert "I1    bl1   0    1e-08" in deck and "let iout = i(vout)" in deck
    assert [text for text in deck if text.startswith("XM")] == [
        "XM1_0 mid bl1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1", "XM2_0 out bl2 mid vdd sg13_hv_pmos w=2u l=2u ng=1",
        "XM1_1 mid bl1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1", "XM2_1 out bl2 mid vdd sg13_hv_pmos w=2u l=2u ng=1"]
    assert not any(text.startswith(".nodeset") for text in deck)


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


def test_verdict_over_both_devices_names_the_device_in_either_order():
    cases = [case(1.0, 10e-9, 40e-9, 8.0e-9, 8.0e-9, 8.0e-9, device="sg13_hv_pmos"),
             case(1.0, 10e-9, 40e-9, 8.0e-9, 8.0e-9 * (1 - 1.01 * fitcheck.TOLERANCE), 8.0e-9, device="sg13_hv_nmos")]
    for order in (cases, list(reversed(cases))):
        final, passed = fitcheck.verdict(order)
        assert not passed
        assert final.startswith("fitcheck: FAIL, 1 of 2") and final.endswith("(sg13_hv_nmos S=1 I1=10nA I2=40nA)")
    assert fitcheck.verdict([cases[1]])[0].endswith("(S=1 I1=10nA I2=40nA)")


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

DEVICE_ARGUMENTS = pytest.mark.parametrize("device", [(), ("--dev", "sg13_hv_nmos")], ids=["pmos", "nmos"])


@DEVICE_ARGUMENTS
def test_missing_fit_file_fails(tmp_path, device):
    done = check(*device, "--fits", str(tmp_path / "absent.json"))
    assert done.returncode != 0
    assert "fitcheck: FAIL" in done.stdout and "no such fit file" in done.stdout


@DEVICE_ARGUMENTS
@pytest.mark.parametrize("text, message", [
    ('{"written_by": "nemora char", "kit": "ihp-sg13g2", "fits": [', "not a JSON fit file"),
    ("[]", "first field is written_by"),
])
def test_garbled_fit_file_fails(tmp_path, device, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    done = check(*device, "--fits", str(path))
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

    done = check("--dev", "sg13_hv_nmos", "--fits", str(FITS))
    assert done.returncode != 0
    assert "not sg13_hv_nmos" in done.stdout


def test_nmos_fit_with_a_garbled_field_fails(tmp_path):
    raw = json.loads((ROOT / NMOS.fit_file).read_text())
    raw["fits"][0]["ispec_sq_na"] = -1
    path = tmp_path / "field.json"
    path.write_text(json.dumps(raw))
    done = check("--dev", "sg13_hv_nmos", "--fits", str(path))
    assert done.returncode != 0
    assert "fit 1 has ispec_sq_na = -1" in done.stdout


def test_device_outside_the_kit_is_refused():
    done = check("--dev", "nokit_nmos")
    assert done.returncode == 1
    assert done.stdout == "fitcheck: FAIL, nokit_nmos is not a device of the fit check (sg13_hv_pmos, sg13_hv_nmos)\n"
    with pytest.raises(fitcheck.FitCheckError, match="nokit_nmos is not a device"):
        fitcheck.run(None, 1, device="nokit_nmos")


def test_one_fit_file_for_both_devices_is_refused():
    done = check("--dev", "all", "--fits", str(FITS))
    assert done.returncode == 1
    assert done.stdout.startswith("fitcheck: FAIL, --fits names the file of one device")


@pytest.mark.parametrize("device", ["sg13_hv_pmos", "sg13_hv_nmos", "all"])
def test_missing_ngspice_fails(tmp_path, device):
    done = check("--dev", device, path=str(tmp_path))
    assert done.returncode != 0
    assert "fitcheck: FAIL, ngspice is not on PATH" in done.stdout


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.sim
@DEVICE_ARGUMENTS
def test_fit_check_passes_on_the_committed_fits(device):
    done = check(*device)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    case_lines(lines[:-1], device)
    assert lines[-1] == "fitcheck: PASS, 6 of 6 cases within 10 %"


@pytest.mark.sim
def test_fit_check_of_both_devices_covers_every_case():
    done = check("--dev", "all")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    size = len(fitcheck.CASES) + 1
    assert lines[0] == "sg13_hv_pmos correlator" and lines[size] == "sg13_hv_nmos correlator", done.stdout
    case_lines(lines[1:size], "sg13_hv_pmos")
    case_lines(lines[size + 1:-1], "sg13_hv_nmos")
    assert lines[-1] == "fitcheck: PASS, 12 of 12 cases within 10 %"


@pytest.mark.sim
def test_fit_check_of_both_devices_fails_on_a_garbled_nmos_file(tmp_path):
    shutil.copytree(ROOT / "nemora", tmp_path / "nemora", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    (tmp_path / NMOS.fit_file).write_text("[]")
    done = check("--dev", "all", cwd=tmp_path)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0] == "sg13_hv_pmos correlator" and len(lines) == len(fitcheck.CASES) + 2, done.stdout
    assert lines[-1].startswith("fitcheck: FAIL, ") and "first field is written_by" in lines[-1]


@pytest.mark.sim
@DEVICE_ARGUMENTS
def test_fit_check_fails_when_the_law_drops_s(tmp_path, device):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("deliberate test bug:")
    shutil.copytree(ROOT / "nemora", tmp_path / "nemora", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    done = check(*device, cwd=tmp_path)
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert lines[-1].startswith("fitcheck: FAIL, 3 of 6 cases outside"), done.stdout
    assert all(line.endswith("FAIL") for line in lines if line.startswith("S=0.5 "))
    assert all(line.endswith("pass") for line in lines if line.startswith("S=1 "))
