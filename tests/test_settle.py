"""Known answers for the linear settling estimate"""

import math

import numpy as np
import pytest

from qpll.settle import Loop, settle_time, step_response, window_ppm


def second_order():
    """A loop with no C2 or R3 and R1 set for critical damping: error = dt0 exp(-x) (1 - x)."""
    loop = Loop(c2=1e-21, r3=0.0)
    omega = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    loop.r1 = 2.0 / (loop.c1 * omega)
    return loop, omega


def test_critically_damped_step_error():
    loop, omega = second_order()
    time, error, shift = step_response(loop, dt0=50e-12, length=2e-6)
    for x in (0.5, 1.0, 2.0, 4.0):
        expected = 50e-12 * math.exp(-x) * (1 - x)
        got = np.interp(x / omega, time, error)
        assert got == pytest.approx(expected, abs=0.05e-12)
    # divider edge moves toward the reference step, never away
    assert shift[np.searchsorted(time, 0.5 / omega)] > 0


def test_window_slope_of_a_ramp():
    time = np.linspace(0, 1e-6, 10001)
    assert window_ppm(time, 5e-6 * time, 1e-6) == pytest.approx(5.0, rel=1e-6)
    assert window_ppm(time, -5e-6 * time, 1e-6) == pytest.approx(-5.0, rel=1e-6)
    with pytest.raises(ValueError):
        window_ppm(time[:2], time[:2], 1e-6)


def test_settle_time_of_the_critically_damped_loop():
    loop, omega = second_order()
    time, _, shift = step_response(loop, length=2e-6)
    settled = settle_time(loop, 10.0, length=2e-6)
    # the windows just before and after the settle time straddle the bound
    assert abs(window_ppm(time, shift, settled)) <= 10.0
    assert abs(window_ppm(time, shift, settled - 5e-9)) > 10.0
    with pytest.raises(ValueError):
        settle_time(loop, 10.0, length=0.7e-6)
