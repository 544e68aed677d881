# ------------------------------------------------------------------------------
# fitcheck.py : device fits against ngspice on a current correlator
# ------------------------------------------------------------------------------

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from . import char, ekv, sim

DEVICE    = "sg13_hv_pmos"       # the device checked by default
CORNER    = sim.Corner("tt", 3.3, 27.0)
VOUT      = 1.65                  # output held by an ammeter (V)
NODESET   = 0.5                   # first guess of the nMOS diode gates (V)

# The sizing step must predict the cell within 25 %. A correlator's output within
# 10 % leaves 15 % of that for the bump's pair and the rest of the cell.
TOLERANCE = 0.10

CASES = [(s, i1, i2) for s in (0.5, 1.0) for i1, i2 in ((10e-9, 40e-9), (40e-9, 10e-9), (25e-9, 25e-9))]

class FitCheckError(Exception):
    """A fit check that cannot be run."""


@dataclass(frozen=True)
class Device:
    model: str
    kind:  str        # n or p, the polarity of the deck
    diode: tuple      # W, L (um), fingers
    unit:  tuple      # W, L (um)

    @property
    def fit_file(self):
        return Path("tests/cases") / char.fit_file(self.model)

    @property
    def unit_s(self):
        w, l, _ = self.diode
        return (self.unit[0] / self.unit[1]) / (w / l)

    def units(self, s):
        count = s / self.unit_s
        if count < 1 or abs(count - round(count)) > 1e-9:
            raise FitCheckError(f"S = {s:g} is not a whole number of units of {self.unit_s:g}")
        return round(count)


# the correlators of the cosine cell, diodes in two fingers and each stack position
# S / unit_s units in parallel: the bump's pMOS and the comparator's nMOS
DEVICES = {
    "sg13_hv_pmos": Device("sg13_hv_pmos", "p", diode=(6.0, 1.5, 2),  unit=(2.0, 2.0)),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "n", diode=(11.2, 5.6, 2), unit=(5.6, 5.6)),
}


@dataclass
class Case:
    device:  str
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


def device_of(name):
    if name not in DEVICES:
        raise FitCheckError(f"{name} is not a device of the fit check ({', '.join(DEVICES)})")
    return DEVICES[name]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def stack(bottom, top, unit, ispec, ut_v, vd):
    """Current of a series stack, from the EKV forward and reverse currents; gates from the bulk."""
    def lower(vx):
        return ekv.current(bottom, unit["n"], unit["vt0"], ispec, ut_v, vs=0.0, vd=vx)

    def upper(vx):
        return ekv.current(top, unit["n"], unit["vt0"], ispec, ut_v, vs=vx, vd=vd)

    middle = optimize.brentq(lambda vx: lower(vx) - upper(vx), 0.0, vd, xtol=1e-15, rtol=1e-15, maxiter=200)
    return lower(middle)


def predict(record, device, s, i1, i2):
    """Output of the stack on the fitted model, I1's diode driving the lower gate."""
    ut_v = ekv.ut(CORNER.temp)
    w, l, fingers = device.diode
    diode = char.model_at(record, CORNER.process, CORNER.temp, w / fingers, l)
    unit = char.model_at(record, CORNER.process, CORNER.temp, *device.unit)
    gates = [ekv.gate_voltage(i, diode["n"], diode["vt0"], diode["ispec_sq"] * w / l, ut_v) for i in (i1, i2)]
    ispec = unit["ispec_sq"] * device.unit[0] / device.unit[1] * device.units(s)
    vd = CORNER.vdd - VOUT if device.kind == "p" else VOUT
    return stack(gates[0], gates[1], unit, ispec, ut_v, vd)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def correlator(device, s, i1, i2):
    """A deck body of the stand-alone correlator; the ammeter vout reads its output."""
    w, l, fingers = device.diode
    model = device.model
    p = device.kind == "p"

    # sources and bulks at vdd for the pMOS, at ground for the nMOS
    rail = "vdd" if p else "0"
    lines = ["Vsup  vdd   0    {vdd}",
             f"Vout  out   0    {VOUT}",
             f"I1    bl1   0    {i1:g}" if p else f"I1    vdd   bl1  {i1:g}",
             f"I2    bl2   0    {i2:g}" if p else f"I2    vdd   bl2  {i2:g}",
             f"XD1   bl1 bl1 {rail} {rail} {model} w={w:g}u l={l:g}u ng={fingers}",
             f"XD2   bl2 bl2 {rail} {rail} {model} w={w:g}u l={l:g}u ng={fingers}"]

    # parallel units are repeated instances, as the netlist writer does
    size = f"w={device.unit[0]:g}u l={device.unit[1]:g}u ng=1"
    for k in range(device.units(s)):
        lines += [f"XM1_{k} mid bl1 {rail} {rail} {model} {size}",
                  f"XM2_{k} out bl2 mid {rail} {model} {size}"]

    # The nMOS diode gates start near their voltage, because from 0 V the operating
    # point needed gmin stepping, which the check refuses.
    if not p:
        lines.append(f".nodeset v(bl1)={NODESET} v(bl2)={NODESET}")

    # the nMOS stack draws its current out of the ammeter
    reading = "i(vout)" if p else "-i(vout)"
    lines += [char.OPTIONS, ".control", "op", f"let iout = {reading}", "print iout", ".endc"]
    return "\n".join(lines)


def _simulate(job):
    model, s, i1, i2, folder = job
    log = sim.run(correlator(DEVICES[model], s, i1, i2), [], CORNER, folder=folder).log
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

def run(fit_path, workers, device=DEVICE):
    """Every case of one device, predicted and simulated; returns the cases."""
    entry = device_of(device)
    if workers < 1:
        raise FitCheckError(f"-j must be 1 or more, not {workers}")
    if fit_path is None:
        fit_path = entry.fit_file
    record = char.load(fit_path, device)
    version = char.kit_version()
    for name in char.KIT_FILES:
        if record["kit_version"].get(name) != version[name]:
            raise FitCheckError(f"{fit_path} was fitted on another {name} than the kit's; rerun `{record['written_by']}`")
    predicted = [(predict(record, entry, *case), law(case[1], case[2], case[0])) for case in CASES]

    work = Path(tempfile.mkdtemp(prefix="nemora-fitcheck-"))
    jobs = [(device, *case, work / f"case{k}") for k, case in enumerate(CASES)]
    try:
        simulated = sim.each(_simulate, jobs, workers)
    except (sim.SimError, char.CharError, FitCheckError) as error:
        raise FitCheckError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return [Case(device, s, i1, i2, found, model, plain)
            for (s, i1, i2), found, (model, plain) in zip(CASES, simulated, predicted)]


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
        several = len({case.device for case in cases}) > 1
        names = [f"{case.device} {case.name}" if several else case.name for case in missed]
        return (f"fitcheck: FAIL, {len(missed)} of {len(cases)} cases outside {100 * TOLERANCE:g} % "
                f"({', '.join(names)})"), False
    return f"fitcheck: PASS, {len(cases)} of {len(cases)} cases within {100 * TOLERANCE:g} %", True
