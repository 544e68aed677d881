# ------------------------------------------------------------------------------
# ekv.py : charge-based transistor model and its fit
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize

BOLTZMANN_Q = 8.617333262e-5     # k/q (V/K)
ZERO_C      = 273.15

# the fit window, as inversion coefficients of the fitted model
IC_LOW  = 1e-3
IC_HIGH = 10.0

LEAST_POINTS  = 20       # least sweep points inside the window
WINDOW_TRIES  = 20       # refits before the window must have settled
EVALUATIONS   = 1000     # most model evaluations of one fit
TOLERANCE     = 1e-12    # of the fit's cost, step and gradient
LEAST_N       = 0.5      # lower bound of a free n
HALF_SLOPE_IC = 2.54     # IC where gm/ID is half its weak-inversion value


class FitError(Exception):
    """A curve that gives no fit."""


def ut(temp_c):
    return BOLTZMANN_Q * (temp_c + ZERO_C)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def _softplus(t):
    return t + math.log1p(math.exp(-t)) if t > 0 else math.log1p(math.exp(t))


def _log_softplus(t):
    # below -30 the softplus is exp(t) to double precision, and exp would underflow further down
    return t if t < -30 else math.log(_softplus(t))


def _sigmoid(t):
    return 1 / (1 + math.exp(-t)) if t > -700 else 0.0


def f(v):
    """Normalised forward or reverse current, ln(1 + exp(v/2))^2."""
    return _softplus(v / 2) ** 2


def f_inverse(ic):
    """The normalised overdrive v for which f(v) = ic."""
    if ic <= 0:
        raise FitError(f"no overdrive gives an inversion coefficient of {ic:g}")
    root = math.sqrt(ic)
    return 2 * (root + math.log(-math.expm1(-root))) if root > 20 else 2 * math.log(math.expm1(root))


def log_current(vg, n, vt0, ispec, ut_v):
    """ln ID in saturation with the source at the bulk."""
    return math.log(ispec) + 2 * _log_softplus((vg - vt0) / (n * ut_v) / 2)


def current(vg, n, vt0, ispec, ut_v, vs=0.0, vd=math.inf):
    """ID from the forward and reverse currents; all voltages from the bulk."""
    vp = (vg - vt0) / n
    reverse = 0.0 if vd == math.inf else f((vp - vd) / ut_v)
    return ispec * (f((vp - vs) / ut_v) - reverse)


def gate_voltage(i, n, vt0, ispec, ut_v):
    """VG of a saturated device with its source at the bulk that carries i."""
    return vt0 + n * ut_v * f_inverse(i / ispec)


def gm_over_id(ic, n, ut_v):
    """gm/ID of the model in saturation at an inversion coefficient."""
    root = math.sqrt(ic)
    return -math.expm1(-root) / (n * ut_v * root)


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def _residuals(params, points, ut_v, fixed_n):
    log_ispec, vt0, n = params if fixed_n is None else (*params, fixed_n)
    ispec = math.exp(log_ispec)
    return np.array([log_current(vg, n, vt0, ispec, ut_v) - math.log(i) for vg, i in points])


def _jacobian(params, points, ut_v, fixed_n):
    log_ispec, vt0, n = params if fixed_n is None else (*params, fixed_n)
    rows = []
    for vg, _ in points:
        x = (vg - vt0) / (n * ut_v)
        slope = _sigmoid(x / 2) / _softplus(x / 2) if x > -60 else 1.0
        row = [1.0, -slope / (n * ut_v)]
        if fixed_n is None:
            row.append(-slope * x / n)
        rows.append(row)
    return np.array(rows)


def least_squares(points, start, ut_v, fixed_n=None):
    """Least squares on ln ID over (ln Ispec, VT0[, n]); returns the parameters and rms."""
    if fixed_n is None:
        bounds = ([-math.inf, -math.inf, LEAST_N], [math.inf, math.inf, math.inf])
    else:
        bounds = (-math.inf, math.inf)
    found = optimize.least_squares(_residuals, start, jac=_jacobian, bounds=bounds, method="trf",
                                   ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=EVALUATIONS,
                                   args=(points, ut_v, fixed_n))
    if found.status <= 0:
        raise FitError(f"the fit did not converge ({found.message})")
    return found.x.tolist(), math.sqrt(float(np.mean(found.fun ** 2)))


# ------------------------------------------------------------------------------
# Curve fit
# ------------------------------------------------------------------------------

def weak_slope(vg, i, low, high):
    """n from a straight line of VG against ln ID between two currents, in units of UT."""
    chosen = [(v, math.log(c)) for v, c in zip(vg, i) if low <= c <= high]
    if len(chosen) < 3:
        raise FitError(f"fewer than 3 points between {low:.3g} and {high:.3g} A")
    mean_v = sum(v for v, _ in chosen) / len(chosen)
    mean_l = sum(l for _, l in chosen) / len(chosen)
    return (sum((v - mean_v) * (l - mean_l) for v, l in chosen)
            / sum((l - mean_l) ** 2 for _, l in chosen))


def fit(vg, i, ut_v, aspect, floor, fixed_n=None, window=(IC_LOW, IC_HIGH)):
    """n, VT0 and Ispec per square of one saturation sweep, with VG and ID as magnitudes.

    The window is set in inversion coefficients of the fit itself, so the fit is
    repeated until the points inside it no longer change.
    """
    if len(vg) != len(i) or len(vg) < LEAST_POINTS:
        raise FitError(f"a sweep of {len(vg)} points is too short to fit")
    if fixed_n is None:
        n = weak_slope(vg, i, floor, 100 * floor) / ut_v
    else:
        n = fixed_n
    if not 0.8 < n < 5:
        raise FitError(f"the weak-inversion slope gives n = {n:.3g}")

    # start where the log slope has fallen to half its weak-inversion value, which is IC = 2.54
    weak = 1 / (n * ut_v)
    half = next((k for k in range(1, len(vg) - 1) if i[k - 1] >= 100 * floor
                 and math.log(i[k + 1] / i[k - 1]) / (vg[k + 1] - vg[k - 1]) < weak / 2), None)
    if half is None:
        raise FitError("the sweep does not reach moderate inversion")
    ispec = i[half] / HALF_SLOPE_IC
    vt0 = vg[half] - n * ut_v * f_inverse(HALF_SLOPE_IC)
    start = [math.log(ispec), vt0] + ([n] if fixed_n is None else [])

    # points on the window's edges can flip in and out from one refit to the next, so a
    # window seen before ends the refits
    seen = []
    for _ in range(WINDOW_TRIES):
        ispec = math.exp(start[0])
        inside = [k for k, c in enumerate(i) if c >= floor and window[0] <= c / ispec <= window[1]]
        if len(inside) < LEAST_POINTS:
            raise FitError(f"{len(inside)} points lie between IC = {window[0]:g} and {window[1]:g}, "
                           f"fewer than {LEAST_POINTS}")
        span = inside[0], inside[-1]
        if span in seen:
            break
        seen.append(span)
        chosen = [(vg[k], i[k]) for k in range(span[0], span[1] + 1)]
        start, rms = least_squares(chosen, start, ut_v, fixed_n)
    else:
        raise FitError(f"the fit window did not settle in {WINDOW_TRIES} refits")

    if max(min(i), floor) > window[0] * math.exp(start[0]):
        raise FitError(f"the sweep reads no current below IC = {window[0]:g}, so the window is cut short")
    n = start[2] if fixed_n is None else fixed_n
    return {"n": n, "vt0": start[1], "ispec_sq": math.exp(start[0]) / aspect, "rms_log": rms,
            "points": len(chosen), "i_low": chosen[0][1], "i_high": chosen[-1][1]}


def deviation(found, vg, i, ut_v, aspect, window=(IC_LOW, IC_HIGH)):
    """Largest |ln ID of the fit - ln ID| over the points of a curve inside the window."""
    ispec = found["ispec_sq"] * aspect
    errors = [abs(log_current(v, found["n"], found["vt0"], ispec, ut_v) - math.log(c))
              for v, c in zip(vg, i) if c > 0 and window[0] <= c / ispec <= window[1]]
    if len(errors) < LEAST_POINTS:
        raise FitError(f"{len(errors)} points of the curve lie inside the window, fewer than {LEAST_POINTS}")
    return max(errors)
