# ------------------------------------------------------------------------------
# circuit.py : vector EKV model of a cell's devices
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from . import char, ekv

NEWTON_STEPS = 12
TRACKED      = 100     # least elements of a value whose cycles iterate finds one by one, as that costs more on fewer


class CircuitError(Exception):
    """A device that the fits cannot model."""


# ------------------------------------------------------------------------------
# Normalised currents
# ------------------------------------------------------------------------------

def f(v):
    return np.logaddexp(0.0, np.asarray(v) / 2) ** 2


def f_inverse(ic):
    root = np.sqrt(np.asarray(ic, dtype=float))
    small = 2 * np.log(np.expm1(np.minimum(root, 20.0)))
    large = 2 * (root + np.log(-np.expm1(-np.maximum(root, 1e-300))))
    return np.where(root > 20, large, small)


def f_slope(v):
    half = np.asarray(v) / 2
    return np.logaddexp(0.0, half) * 0.5 * (1 + np.tanh(half / 2))


def f_and_slope(v):
    """(f(v), f_slope(v)) from one logaddexp, each bit for bit as the two functions give it."""
    half = np.asarray(v) / 2
    soft = np.logaddexp(0.0, half)
    return soft ** 2, soft * 0.5 * (1 + np.tanh(half / 2))


def exact(value):
    """A key that only a value of the same type, shape and bits matches."""
    data = np.asarray(value)
    return type(value), data.dtype.str, data.shape, data.tobytes()


def iterate(step, x, count):
    """x after count steps of x = step(x), where x holds floats and step maps each element on its own, the same
    way at every step.

    A value that repeats an earlier one has entered a cycle, which gives its value
    at the last step, so the steps stop once x has, or on a long x once every
    element has; the result is bit for bit that of taking every step."""
    if np.size(x) >= TRACKED:
        return _iterate_elements(step, x, count)
    seen, values = {}, []
    for k in range(count):
        key = exact(x)
        if key in seen:
            first = seen[key]
            return values[first + (count - first) % (k - first)]
        seen[key] = k
        values.append(x)
        x = step(x)
    return x


def _iterate_elements(step, x, count):
    """iterate() on a long x, with the cycle of every element found on its own."""
    values = np.empty((count + 1, np.size(x)))
    values[0] = np.ravel(x)
    bits = values.view(np.uint64)
    entered = np.full(np.size(x), -1)           # first step of each element's cycle
    repeated = np.zeros(np.size(x), dtype=int)  # step that repeated it
    for k in range(1, count + 1):
        x = step(x)
        values[k] = np.ravel(x)
        same = bits[:k] == bits[k]
        new = np.flatnonzero(same.any(axis=0) & (entered < 0))
        if new.size == 0:
            continue
        entered[new] = same[:, new].argmax(axis=0)
        repeated[new] = k
        if entered.min() >= 0:
            last = entered + (count - entered) % (repeated - entered)
            return values[last, np.arange(np.size(x))].reshape(np.shape(x))
    return x


# ------------------------------------------------------------------------------
# Devices of one corner
# ------------------------------------------------------------------------------

def fitted(entries, condition, fits):
    """({name: fitted device}, {name: (sigma of VT in V, sigma of beta)}, {name: record entry}) of record entries."""
    found, sigma, named = {}, {}, {}
    # devices of one finger and length share their fitted parameters
    shared = {}
    for entry in entries:
        record = fits[entry["model"]]
        finger = entry["w"] / entry["ng"]
        key = (entry["model"], finger, entry["l"])
        if key not in shared:
            try:
                shared[key] = char.model_at(record, condition.process, condition.temp, finger, entry["l"])
            except char.CharError as error:
                raise CircuitError(f"{entry['name']}: {error}") from None
        one = dict(shared[key])
        one["ispec"] = one["ispec_sq"] * entry["w"] / entry["l"]
        found[entry["name"]] = one
        named[entry["name"]] = entry
        area = math.sqrt(entry["w"] * entry["l"])
        constants = record["mismatch"]
        sigma[entry["name"]] = (1e-3 * constants["avt_mv_um"] / area, 1e-2 * constants["abeta_pct_um"] / area)
    return found, sigma, named


@dataclass
class Circuit:
    """The fitted devices of one sized cell at one corner, with the solvers of its pairs and stacks.

    pMOS voltages are magnitudes from vdd. A shift is {device: (VT step in V, relative beta step)}."""
    sizes:     object
    condition: object
    devices:   dict
    entries:   dict
    sigma:     dict = field(default_factory=dict)
    vc:        float = 1.65
    vdc:       float = None

    # logical devices made of two series halves: {name: (half, half)}
    series = {}

    @property
    def ut(self):
        return ekv.ut(self.condition.temp)

    def _device(self, name, shift):
        if name in self.series:
            # two series halves act as one device of twice the length, with their mean shift
            halves = [shift.get(half, (0.0, 0.0)) for half in self.series[name]]
            change = tuple(sum(part[k] for part in halves) / 2 for k in range(2))
            device = self.devices[self.series[name][0]]
            return device["n"], device["vt0"] + change[0], device["ispec"] / 2 * (1 + change[1])
        device = self.devices[name]
        change = shift.get(name, (0.0, 0.0))
        return device["n"], device["vt0"] + change[0], device["ispec"] * (1 + change[1])

    def _current(self, name, gate, shift):
        """Current of a saturated device with its source at the bulk."""
        n, vt0, ispec = self._device(name, shift)
        return ispec * f((gate - vt0) / n / self.ut)

    def _gate(self, name, current, shift):
        n, vt0, ispec = self._device(name, shift)
        return vt0 + n * self.ut * f_inverse(current / ispec)

    def _pair(self, names, gates, tail, shift):
        """Limb currents of a pair with a common source, solved for that source by Newton's method.

        The tail's excess is convex and falling in the source voltage, and the start,
        the weak-inversion solution, lies at or above the root, so every step after the
        first lands below it and the steps then rise to it without passing it.
        """
        ut_v = self.ut
        parts = []
        for name, gate in zip(names, gates):
            n, vt0, ispec = self._device(name, shift)
            parts.append(((np.asarray(gate) - vt0) / n / ut_v, ispec))
        start = np.logaddexp.reduce([np.log(ispec) + vp for vp, ispec in parts], axis=0) - np.log(tail)

        def step(x):
            limbs = [(ispec, f_and_slope(vp - x)) for vp, ispec in parts]
            excess = sum([ispec * current for ispec, (current, _) in limbs]) - tail
            slope = sum([ispec * rise for ispec, (_, rise) in limbs])
            return x + excess / slope

        x = iterate(step, start, NEWTON_STEPS)
        return [ispec * f(vp - x) for vp, ispec in parts]

    def _stack(self, lower, upper, gate_low, gate_high, vd, shift):
        """Current of a series stack from the forward and reverse currents of both devices.

        The mismatch of the two currents is concave and rising in the middle node's
        voltage, so Newton's method from the weak-inversion solution never passes the
        root after its first step.
        """
        ut_v = self.ut
        n_low, vt_low, is_low = self._device(lower, shift)
        n_high, vt_high, is_high = self._device(upper, shift)
        a = (np.asarray(gate_low) - vt_low) / n_low / ut_v
        b = (np.asarray(gate_high) - vt_high) / n_high / ut_v
        d = vd / ut_v
        x = np.logaddexp(0.0, np.log(is_high) + b - np.log(is_low) - a)
        top = is_high * f(b - d)
        for _ in range(NEWTON_STEPS):
            excess = is_low * (f(a) - f(a - x)) - is_high * f(b - x) + top
            slope = is_low * f_slope(a - x) + is_high * f_slope(b - x)
            x = np.clip(x - excess / slope, 0.0, d)
        return is_low * (f(a) - f(a - x))

    # mismatch
    def slopes(self, measure, names=None):
        """{device: {figure: (change per volt of VT, change per unit of beta)}} of the figures that measure(shift)
        gives, central differences at one sigma of each device."""
        found = {}
        for name in self.devices if names is None else names:
            moved = []
            for k, step in enumerate(self.sigma[name]):
                change = [0.0, 0.0]
                change[k] = step
                plus = measure({name: tuple(change)})
                change[k] = -step
                minus = measure({name: tuple(change)})
                moved.append({figure: (plus[figure] - minus[figure]) / (2 * step) for figure in plus})
            found[name] = {figure: (moved[0][figure], moved[1][figure]) for figure in moved[0]}
        return found

    def spread(self, slopes):
        """Sigma of one figure from its {device: (change per volt of VT, per unit of beta)}, added in squares."""
        return math.sqrt(sum((vt * self.sigma[name][0]) ** 2 + (beta * self.sigma[name][1]) ** 2
                             for name, (vt, beta) in slopes.items()))
