"""Known answers for the loop bench's own measurements"""

import numpy as np
import pytest

from qpll import loopbench
from qpll.model import blocks
from qpll.edges import MeasureError
from qpll.loopbench import (F_TARGET, FIRST_EDGE, KICK_TIME, PHASE_STEP, RAMP_LIMIT,
                             RESTART_MARGIN, T_REF, T_VCO, OpenLoop, converter_gain, no_shift,
                             plan_run, reference_source, release_cycle, restart_shift,
                             settled_frequency, shift_plan)


def test_converter_gain_from_a_known_line():
    codes = np.arange(0, 160, 10)
    gain, step, offset = converter_gain(np.column_stack([codes, 300e-12 + codes * 2.2e-12]))
    assert step == pytest.approx(2.2e-12, rel=1e-6)
    assert offset == pytest.approx(300e-12, rel=1e-6)
    assert gain == round(4 * T_VCO / 2.2e-12)


def test_converter_gain_halves_when_the_step_doubles():
    codes = np.arange(0, 160, 10)
    single = converter_gain(np.column_stack([codes, codes * 2.2e-12]))[0]
    double = converter_gain(np.column_stack([codes, codes * 4.4e-12]))[0]
    assert double == pytest.approx(single / 2, abs=1)


def test_converter_gain_refuses_bad_points():
    codes = np.arange(0, 160, 10)
    with pytest.raises(MeasureError):
        converter_gain(np.column_stack([codes, 1e-9 - codes * 2.2e-12]))
    with pytest.raises(MeasureError):
        converter_gain(np.array([[0, 3e-10], [1, 3.02e-10], [2, 3.04e-10]]))
    with pytest.raises(MeasureError):
        converter_gain(np.empty((0, 2)))


def test_shift_ramp_reaches_the_total_in_small_steps():
    for total in (0.7e-9, -0.7e-9):
        shifts, pump_cycle = shift_plan(total, 5)
        values = [shifts(cycle) for cycle in range(12)]
        assert values[4] == 0.0
        assert values[pump_cycle] == pytest.approx(total)
        assert max(abs(b - a) for a, b in zip(values, values[1:])) <= RAMP_LIMIT + 1e-15
        assert pump_cycle == 5 + 2


def test_shift_too_large_fails():
    with pytest.raises(MeasureError):
        shift_plan(3e-9, 5)


def test_reference_source_edges_follow_the_shifts():
    line = reference_source(1.2, lambda cycle: 0.1e-9 if cycle >= 2 else 0.0, 40e-9)
    values = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    falling = times[1:][(levels[:-1] > 0.6) & (levels[1:] < 0.6)]
    assert np.allclose(falling[:4] - np.array([4e-9, 12e-9, 20e-9, 28e-9]),
                       [0, 0, 0.1e-9, 0.1e-9], atol=60e-12)


def open_loop_with(divider_delay, frequency):
    run = OpenLoop.__new__(OpenLoop)
    run.converted = FIRST_EDGE + np.arange(12) * T_REF + 0.5e-9
    run.divider = run.converted + divider_delay
    run.frequency = frequency
    return run


def test_open_loop_error_sign_and_frequency_correction():
    late = open_loop_with(100e-12, F_TARGET)
    assert late.error(6, F_TARGET) == pytest.approx(100e-12)
    early = open_loop_with(-100e-12, F_TARGET)
    assert early.error(6, F_TARGET) == pytest.approx(-100e-12)

    # a faster oscillator from the kick on brings the divider edge earlier
    slow = open_loop_with(100e-12, F_TARGET * (1 - 100e-6))
    moved = slow.error(6, F_TARGET)
    elapsed = FIRST_EDGE + 6 * T_REF + 0.6e-9 - KICK_TIME
    assert moved == pytest.approx(100e-12 - elapsed * 100e-6, rel=1e-3)
    fast = open_loop_with(100e-12, F_TARGET * (1 + 100e-6))
    assert fast.error(6, F_TARGET) > 100e-12


def test_open_loop_error_without_divider_edge_fails():
    run = open_loop_with(0.0, F_TARGET)
    run.divider = np.array([1e-6])
    with pytest.raises(MeasureError):
        run.error(6, F_TARGET)


def test_settled_frequency_of_a_creeping_oscillator():
    final, creep, tau = 3.085e9, 12e6, 25e-9
    time = np.linspace(0, 80e-9, 200001)
    phase = final * time - creep * tau * (1 - np.exp(-time / tau))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    assert settled_frequency(edges) == pytest.approx(final, rel=20e-6)
    assert settled_frequency(edges[edges < 40e-9]) == pytest.approx(final, rel=100e-6)


def test_settled_frequency_of_a_steady_oscillator_and_too_few_edges():
    edges = np.arange(300) / F_TARGET
    assert settled_frequency(edges) == pytest.approx(F_TARGET, rel=1e-6)
    with pytest.raises(MeasureError):
        settled_frequency(edges[:20])


def window_run(divider_delay, release):
    run = open_loop_with(divider_delay, F_TARGET)
    run.time = np.linspace(0, FIRST_EDGE + 5.5 * T_REF, 1001)
    run.release = release
    return run


def test_restart_shift_starts_after_the_releasing_edge():
    print("shifting the reference after a release on converted edge 0 and on edge 1")
    for release, first in ((6.3e-9, 1), (13.4e-9, 2)):
        runs = [window_run(3.0e-9, release), window_run(2.6e-9, release),
                window_run(2.8e-9, release)]
        assert release_cycle(runs) == first - 1
        shifts = restart_shift(runs)
        total = 2.8e-9 - PHASE_STEP - RESTART_MARGIN
        assert [shifts(index) for index in range(first + 3)] == pytest.approx(
            [0.0] * first + [total / 2, total, total])


def test_restart_shift_without_a_common_early_release_fails():
    print("refusing runs released on different edges, without a release, or too late")
    with pytest.raises(MeasureError):
        release_cycle([window_run(3e-9, 6.3e-9), window_run(3e-9, 13.4e-9)])
    with pytest.raises(MeasureError):
        restart_shift([window_run(3e-9, 6.3e-9), window_run(3e-9, np.nan)])
    with pytest.raises(MeasureError):
        restart_shift([window_run(3e-9, 21.4e-9)])


def test_run_plan_leaves_the_asked_phase():
    run = open_loop_with(300e-12, F_TARGET)
    run.gain = 590
    for phase in (50e-12, 0.0, -50e-12):
        shifts, pump_cycle, error = plan_run(run, no_shift, 590, 2.2e-12, F_TARGET, phase)
        assert error == pytest.approx(300e-12, rel=1e-6)
        assert shifts(pump_cycle) == pytest.approx(error - phase)

    # an oscillator started 1.5 MHz fast brings the divider earlier, by the drift since the kick
    _, pump_cycle, faster = plan_run(run, no_shift, 590, 2.2e-12, F_TARGET + 1.5e6, 0.0)
    elapsed = FIRST_EDGE + pump_cycle * T_REF + 0.8e-9 - KICK_TIME
    assert 300e-12 - faster == pytest.approx(elapsed * 1.5e6 / F_TARGET, rel=0.01)


def pump_table(gain, zero):
    volts = np.array([0.3, 0.6, 0.9])
    currents = {"up": (volts, np.full(3, 200e-6)), "down": (volts, np.full(3, -200e-6)),
                "off": (volts, np.full(3, 2e-9)), "filter": (volts, np.full(3, 1e-9))}
    return blocks.Pump(currents, np.full(3, gain), np.full(3, zero))


def test_model_parameters_take_the_loop_presets():
    values = {"r1": 8e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.2e-12}
    points = [(0.40, 3.00e9), (0.58, 3.06e9), (0.585, 3.061e9), (0.75, 3.10e9)]
    parameters = loopbench.model_parameters((pump_table(240e-6, -6e-12), values, 1.1e-12), 8,
                                            points, 0.584, 2.2e-12)
    assert parameters.icp == pytest.approx(240e-6)
    assert parameters.mismatch == pytest.approx(6e-12 / (parameters.reset_pulse + 3e-12))
    assert parameters.leakage == pytest.approx(1e-9)
    assert parameters.c3 == pytest.approx(1.3e-12)
    assert parameters.converter_step() == pytest.approx(2.2e-12)
    assert parameters.band(8).gain_at(0.5825) == pytest.approx(200e6, rel=0.02)


def test_model_parameters_with_a_dead_pump_fail():
    values = {"r1": 8e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.2e-12}
    points = [(0.40, 3.00e9), (0.75, 3.10e9)]
    with pytest.raises(MeasureError):
        loopbench.model_parameters((pump_table(0.0, 0.0), values, 1.1e-12), 8, points, 0.58,
                                   2.2e-12)
