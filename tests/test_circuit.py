# ------------------------------------------------------------------------------
# test_circuit.py : the vector EKV model's Newton helpers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nemora import circuit


def every_step(step, x, count):
    for _ in range(count):
        x = step(x)
    return x


def same_bits(a, b):
    return np.asarray(a).dtype == np.asarray(b).dtype and np.asarray(a).tobytes() == np.asarray(b).tobytes()


# ------------------------------------------------------------------------------
# f and its slope
# ------------------------------------------------------------------------------

def test_f_and_slope_give_the_bits_of_both_functions():
    v = np.linspace(-40.0, 40.0, 1001)
    current, slope = circuit.f_and_slope(v)
    assert same_bits(current, circuit.f(v)) and same_bits(slope, circuit.f_slope(v))


def test_f_slope_is_the_derivative_of_f():
    v = np.linspace(-10.0, 10.0, 41)
    h = 1e-6
    assert circuit.f_slope(v) == pytest.approx((circuit.f(v + h) - circuit.f(v - h)) / (2 * h), rel=1e-6)


# ------------------------------------------------------------------------------
# Iteration that stops on a cycle
# ------------------------------------------------------------------------------

def newton_sqrt(x):
    return 0.5 * (x + 2.0 / x)


def two_cycle(x):
    return -x


def walk(x):
    return x + 1.0


@pytest.mark.parametrize("count", [0, 1, 2, 3, 7, 12, 13])
@pytest.mark.parametrize("step, start", [(newton_sqrt, 1.0), (two_cycle, 0.25), (walk, 0.0),
                                         (newton_sqrt, np.array([1.0, 3.0, 40.0])),
                                         (two_cycle, np.array([0.5, -2.0]))])
def test_iterate_gives_the_bits_of_every_step(step, start, count):
    assert same_bits(circuit.iterate(step, start, count), every_step(step, start, count))


@pytest.mark.parametrize("count", [0, 1, 5, 12, 31])
@pytest.mark.parametrize("order", [1, -1])
def test_a_long_value_whose_elements_enter_their_cycles_at_different_steps(count, order):
    # elements near the root settle early and far ones late, in either order along the array,
    # and every fourth one flips its sign for ever, a cycle of two steps
    start = np.geomspace(1.5, 1e6, 200)[::order]
    flips = np.arange(200) % 4 == 0

    def step(x):
        return np.where(flips, -x, newton_sqrt(np.abs(x)))

    assert np.size(start) >= circuit.TRACKED
    assert same_bits(circuit.iterate(step, start, count), every_step(step, start, count))


def test_a_value_that_never_repeats_takes_every_step():
    calls = []

    def counted(x):
        calls.append(x)
        return walk(x)

    assert circuit.iterate(counted, 0.0, 9) == 9.0 and len(calls) == 9


def test_a_fixed_point_stops_the_steps():
    calls = []

    def counted(x):
        calls.append(x)
        return newton_sqrt(x)

    found = circuit.iterate(counted, 1.0, 1000)
    assert same_bits(found, every_step(newton_sqrt, 1.0, 1000))
    assert len(calls) < 20


def test_values_of_another_type_or_shape_are_not_the_same_key():
    assert circuit.exact(np.float64(1.0)) != circuit.exact(1.0)
    assert circuit.exact(np.array([1.0])) != circuit.exact(np.array(1.0))
    assert circuit.exact(np.array([0.0])) != circuit.exact(np.array([-0.0]))
