"""Known answers for the step-response fit"""

import math

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.settle import Loop, step_response
from qpll.stepfit import StepFit, difference_pct, fit_step, responses

T_REF = 8e-9
START = 50e-9


def samples(natural, damping, phase=0.0, frequency=0.0, offset=0.0, cycles=120):
    time = START + T_REF * np.arange(cycles)
    unit_phase, unit_frequency = responses(time - START, natural, damping)
    return time, phase * unit_phase + frequency * unit_frequency + offset


@pytest.mark.parametrize("damping", [0.6, 1.0, 1.4])
def test_phase_step_known_answer(damping):
    natural = 2 * math.pi * 1.1e6
    time, error = samples(natural, damping, phase=50e-12, offset=4e-12)
    fit = fit_step(time, error, START)
    assert fit.natural == pytest.approx(natural, rel=1e-3)
    assert fit.damping == pytest.approx(damping, rel=1e-3)
    assert fit.phase == pytest.approx(50e-12, rel=1e-3)
    assert fit.offset == pytest.approx(4e-12, abs=0.01e-12)


def test_frequency_step_known_answer_and_sign():
    natural = 2 * math.pi * 1.3e6
    for epsilon in (490e-6, -490e-6):
        time, error = samples(natural, 0.85, frequency=epsilon, offset=-3e-12)
        fit = fit_step(time, error, START)
        assert fit.natural == pytest.approx(natural, rel=1e-3)
        assert fit.damping == pytest.approx(0.85, rel=1e-3)
        assert fit.frequency == pytest.approx(epsilon, rel=1e-3)
        assert abs(fit.phase) < 0.1e-12


def test_frequency_step_shape():
    # 1 / D(s) with zeta = 1 is t exp(-wn t), which peaks at 1 / (e wn)
    natural = 2 * math.pi * 1e6
    _, frequency = responses(np.array([1 / natural]), natural, 1.0)
    assert frequency[0] == pytest.approx(1 / (math.e * natural), rel=1e-9)


def test_bandwidth_formula():
    # zeta = 1 / sqrt(2) gives w3dB = wn sqrt(2 + sqrt(5))
    fit = StepFit(natural=2 * math.pi * 1e6, damping=1 / math.sqrt(2), phase=0, frequency=0,
                  offset=0, residual=0)
    assert fit.bandwidth == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=1e-9)


def test_linear_loop_bandwidth():
    # The architecture's loop with C2 and R3 made negligible is exactly second order
    loop = Loop(c2=1e-21, r3=0.0)
    natural = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    damping = loop.r1 * loop.c1 * natural / 2
    time, error, _ = step_response(loop, dt0=50e-12, length=1.5e-6, points=150001)
    picked = np.arange(1, 180) * T_REF
    fit = fit_step(picked + START, np.interp(picked, time, error), START)
    assert fit.natural == pytest.approx(natural, rel=0.01)
    assert fit.damping == pytest.approx(damping, rel=0.01)


def test_thirty_percent_more_bandwidth_is_caught():
    natural = 2 * math.pi * 1.2e6
    reference = fit_step(*samples(natural, 0.9, phase=50e-12), START)
    wider = fit_step(*samples(1.3 * natural, 0.9, phase=50e-12), START)
    assert difference_pct(wider, reference) == pytest.approx(30, rel=0.01)
    assert difference_pct(reference, wider) == pytest.approx(100 * (1 - 1 / 1.3), rel=0.01)


def test_larger_of_the_two_differences():
    base = StepFit(natural=1e7, damping=0.8, phase=0, frequency=0, offset=0, residual=0)
    damper = StepFit(natural=1e7, damping=1.0, phase=0, frequency=0, offset=0, residual=0)
    assert difference_pct(damper, base) == pytest.approx(25, rel=1e-3)
    assert difference_pct(base, damper) == pytest.approx(20, rel=1e-2)


def test_bad_samples_fail():
    time, error = samples(2 * math.pi * 1e6, 0.9, phase=50e-12)
    with pytest.raises(MeasureError):
        fit_step(time[:5], error[:5], START)
    with pytest.raises(MeasureError):
        fit_step(time, error[:-1], START)
    garbled = error.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        fit_step(time, garbled, START)
    with pytest.raises(MeasureError):
        fit_step(time[::-1], error, START)
    with pytest.raises(MeasureError):
        fit_step(time, np.zeros_like(error), START)
