# ------------------------------------------------------------------------------
# fitcheck.py : device fits against ngspice on a current correlator
# ------------------------------------------------------------------------------

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import char, ekv, sim

DEVICE    = "sg13_hv_pmos"
FIT_FILE  = Path("tests/cases") / char.fit_file(DEVICE)
CORNER    = sim.Corner("tt", 3.3, 27.0)
VOUT      = 1.65                  # output held by an ammeter (V)

# The sizing step must predict the cell within 25 %. A correlator's output within
# 10 % leaves 15 % of that for the bump's pair and the rest of the cell.
TOLERANCE = 0.10

# the devices of the cosine cell's bump correlator: pMOS diodes of 6/1.5 um in two
# fingers, and one stack whose positions are each S / UNIT_S units of 2/2 um in parallel
DIODE     = (6.0, 1.5, 2)         # W, L (um), fingers
UNIT      = (2.0, 2.0)            # W, L (um)
UNIT_S    = (UNIT[0] / UNIT[1]) / (DIODE[0] / DIODE[1])

CASES = [(s, i1, i2) for s in (0.5, 1.0) for i1, i2 in ((10e-9, 40e-9), (40e-9, 10e-9), (25e-9, 25e-9))]

BISECTIONS = 200


class FitCheckError(Exception):
    """A fit check that cannot be run."""


@dataclass
class Case:
    s:       float
    i1:      float
    i2:      float
    ngspice: float
    ekv:     float
    law:     float

    @property
    def name(self):
        return f"S={self.s:g} I1={1e9 * self.i1:g}nA I2={1e9 * self.i2:g}nA"

    @property
    def errors(self):
        return {"ekv": self.ekv / self.ngspice - 1, "law": self.law / self.ngspice - 1}

    @property
    def passed(self):
        return all(abs(error) <= TOLERANCE for error in self.errors.values())


def law(i1, i2, s):
    """The correlator law of matched subthreshold devices."""
    return s * i1 * i2 / (i1 + i2)


def units(s):
    count = s / UNIT_S
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise FitCheckError(f"S = {s:g} is not a whole number of units of {UNIT_S:g}")
    return round(count)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def stack(bottom, top, unit, ispec, ut_v, vd):
    """Current of a series stack, from the EKV forward and reverse currents; gates from the bulk."""
    def lower(vx):
        return ekv.current(bottom, unit["n"], unit["vt0"], ispec, ut_v, vs=0.0, vd=vx)

    def upper(vx):
        return ekv.current(top, unit["n"], unit["vt0"], ispec, ut_v, vs=vx, vd=vd)

    low, high = 0.0, vd
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if lower(middle) < upper(middle):
            low = middle
        else:
            high = middle
    return lower((low + high) / 2)


def predict(record, s, i1, i2):
    """Output of the stack on the fitted model, I1's diode driving the lower gate."""
    ut_v = ekv.ut(CORNER.temp)
    w, l, fingers = DIODE
    diode = char.model_at(record, CORNER.process, CORNER.temp, w / fingers, l)
    unit = char.model_at(record, CORNER.process, CORNER.temp, *UNIT)
    gates = [ekv.gate_voltage(i, diode["n"], diode["vt0"], diode["ispec_sq"] * w / l, ut_v) for i in (i1, i2)]
    ispec = unit["ispec_sq"] * UNIT[0] / UNIT[1] * units(s)
    vd = CORNER.vdd - VOUT
    return stack(gates[0], gates[1], unit, ispec, ut_v, vd)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def correlator(s, i1, i2):
    """A deck body of the stand-alone correlator; the ammeter vout reads its output."""
    w, l, fingers = DIODE
    lines = ["Vsup  vdd   0    {vdd}",
             f"Vout  out   0    {VOUT}",
             f"I1    bl1   0    {i1:g}",
             f"I2    bl2   0    {i2:g}",
             f"XD1   bl1 bl1 vdd vdd {DEVICE} w={w:g}u l={l:g}u ng={fingers}",
             f"XD2   bl2 bl2 vdd vdd {DEVICE} w={w:g}u l={l:g}u ng={fingers}"]

    # parallel units are repeated instances, as the netlist writer does
    size = f"w={UNIT[0]:g}u l={UNIT[1]:g}u ng=1"
    for k in range(units(s)):
        lines += [f"XM1_{k} mid bl1 vdd vdd {DEVICE} {size}",
                  f"XM2_{k} out bl2 mid vdd {DEVICE} {size}"]
    lines += [char.OPTIONS, ".control", "op", "let iout = i(vout)", "print iout", ".endc"]
    return "\n".join(lines)


def _simulate(job):
    s, i1, i2, folder = job
    log = sim.run(correlator(s, i1, i2), [], CORNER, folder=folder).log
    char.check_converged(log, folder)
    match = re.search(r"(?m)^iout\s*=\s*(\S+)", log)
    if not match:
        raise FitCheckError(f"the correlator run in {folder} printed no iout")
    try:
        value = float(match[1])
    except ValueError:
        raise FitCheckError(f"the correlator run in {folder} printed iout = {match[1]}") from None
    if not value > 0:
        raise FitCheckError(f"the correlator run in {folder} gave iout = {value:g} A")
    return value


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def run(fit_path, workers):
    """Every case, predicted and simulated; returns the cases."""
    if workers < 1:
        raise FitCheckError(f"-j must be 1 or more, not {workers}")
    record = char.load(fit_path, DEVICE)
    version = char.kit_version()
    for name in char.KIT_FILES:
        if record["kit_version"].get(name) != version[name]:
            raise FitCheckError(f"{fit_path} was fitted on another {name} than the kit's; rerun `{record['written_by']}`")
    predicted = [(predict(record, *case), law(case[1], case[2], case[0])) for case in CASES]

    work = Path(tempfile.mkdtemp(prefix="nemora-fitcheck-"))
    jobs = [(*case, work / f"case{k}") for k, case in enumerate(CASES)]
    try:
        simulated = sim.each(_simulate, jobs, workers)
    except (sim.SimError, char.CharError, FitCheckError) as error:
        raise FitCheckError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return [Case(s, i1, i2, found, model, plain) for (s, i1, i2), found, (model, plain) in zip(CASES, simulated, predicted)]


def line(case):
    errors = case.errors
    return (f"{case.name:26} ngspice {1e9 * case.ngspice:7.3f} nA  ekv {1e9 * case.ekv:7.3f} nA ({100 * errors['ekv']:+6.1f} %)"
            f"  law {1e9 * case.law:7.3f} nA ({100 * errors['law']:+6.1f} %)  {'pass' if case.passed else 'FAIL'}")


def verdict(cases):
    """The final line and whether every case passed."""
    if not cases:
        return "fitcheck: FAIL, no case was run", False
    missed = [case for case in cases if not case.passed]
    if missed:
        return (f"fitcheck: FAIL, {len(missed)} of {len(cases)} cases outside {100 * TOLERANCE:g} % "
                f"({', '.join(case.name for case in missed)})"), False
    return f"fitcheck: PASS, {len(cases)} of {len(cases)} cases within {100 * TOLERANCE:g} %", True
