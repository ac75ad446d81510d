"""Known answers for the event-driven loop model"""

import numpy as np
import pytest

from qpll.model.linear import step_error
from qpll.model.parameters import ParameterError, Parameters
from qpll.model.timedomain import divider_counts, simulate


def lock_gain(parameters, n):
    tuning = parameters.band_for(n * parameters.f_ref)
    return tuning.gain_at(tuning.vtune_for(n * parameters.f_ref))


def test_divider_counts_and_residue():
    counts, residue, n = divider_counts(24.5, 5)
    assert list(counts) == [0, 24, 49, 73, 98]
    assert list(residue) == [0, 0.5, 0, 0.5, 0]
    assert n == 24.5


def test_phase_step_follows_the_linear_loop():
    parameters = Parameters(n=24.0)
    record = simulate(parameters, 250, initial_error=20e-12)
    elapsed = record.time - record.time[0]
    kvco = lock_gain(parameters, 24.0)
    linear = step_error(parameters, kvco, 24.0, elapsed, phase=20e-12)
    difference = record.error - linear
    print(f"phase step: largest difference {np.max(np.abs(difference)) * 1e12:.2f} ps of 20")
    assert np.max(np.abs(difference)) < 0.08 * 20e-12
    assert np.sqrt(np.mean(difference**2)) < 0.03 * 20e-12
    wrong = step_error(parameters, 2 * kvco, 24.0, elapsed, phase=20e-12)
    assert np.max(np.abs(record.error - wrong)) > 0.15 * 20e-12


def test_frequency_step_follows_the_linear_loop():
    parameters = Parameters(n=24.0)
    record = simulate(parameters, 250, frequency_offset=1.5e6)
    elapsed = record.time - record.time[0]
    linear = step_error(parameters, lock_gain(parameters, 24.0), 24.0, elapsed, frequency=1.5e6)
    peak = np.max(np.abs(linear))
    print(f"frequency step: peak {np.min(record.error) * 1e12:.1f} ps, linear {-peak * 1e12:.1f} ps")
    # a faster oscillator brings the divider early
    assert np.min(record.error) < -30e-12
    assert np.max(np.abs(record.error - linear)) < 0.04 * peak
    assert record.frequency[0] == pytest.approx(24.0 * 125e6 + 1.5e6, rel=1e-6)


def test_integer_mode_settles_to_zero():
    record = simulate(Parameters(n=24.0), 1500, initial_error=30e-12)
    assert np.max(np.abs(record.error[-100:])) < 0.01e-12
    assert np.max(np.abs(record.frequency[-100:] / 3.0e9 - 1)) < 1e-8


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_pump_mismatch_offset_matches_charge_balance(mismatch):
    parameters = Parameters(n=24.0, mismatch=mismatch, reset_pulse=150e-12)
    record = simulate(parameters, 1500)
    up, down, reset = parameters.icp_up, parameters.icp_down, parameters.reset_pulse
    # net charge a cycle is zero: the stronger current is on only for the reset pulse
    expected = (down - up) * reset / up if down > up else (down - up) * reset / down
    print(f"mismatch {mismatch:+.2f}: offset {record.error[-1] * 1e12:.3f} ps, "
          f"charge balance {expected * 1e12:.3f} ps")
    assert record.error[-1] == pytest.approx(expected, abs=0.05e-12)
    assert np.sign(record.error[-1]) == -np.sign(mismatch)


def test_leakage_offset_matches_charge_balance():
    parameters = Parameters(n=24.0, leakage=-20e-9)
    record = simulate(parameters, 1500)
    assert record.error[-1] == pytest.approx(20e-9 * 8e-9 / 200e-6, abs=0.02e-12)


def test_converter_cancels_the_fractional_sawtooth():
    period = 1 / (24.56 * 125e6)
    slopes = {}
    for gain_error in (0.0, 0.05, -0.05):
        record = simulate(Parameters(n=24.56), 800, gain_error=gain_error)
        slopes[gain_error] = np.polyfit(record.residue[-400:], record.error[-400:], 1)[0]
        print(f"gain error {gain_error:+.2f}: {slopes[gain_error] * 1e12:+.2f} ps a VCO period of residue")
    assert abs(slopes[0.0]) < 1.5e-12
    # a gain 5% high delays the reference by 5% of (1 - r) periods too much
    assert slopes[0.05] == pytest.approx(0.05 * period, rel=0.15)
    assert slopes[-0.05] == pytest.approx(-0.05 * period, rel=0.15)


def test_bad_runs_fail():
    with pytest.raises(ParameterError):
        simulate(Parameters(), 1)
    with pytest.raises(ParameterError):
        simulate(Parameters(), 10, n=26.0)
    with pytest.raises(ParameterError):
        simulate(Parameters(r1=-1.0), 10)


def test_sampler_reads_early_and_a_higher_trim_moves_the_threshold_later():
    parameters = Parameters(n=24.0, sampler_offset=0.0, trim_step=0.5e-12)
    late = simulate(parameters, 3, initial_error=30e-12)
    early = simulate(parameters, 3, initial_error=-30e-12)
    assert late.early[0] == 0 and early.early[0] == 1
    # 10 ps late reads late at code 32 and early at code 63, whose threshold is 15.5 ps later
    assert simulate(parameters, 3, initial_error=10e-12, trim=32).early[0] == 0
    assert simulate(parameters, 3, initial_error=10e-12, trim=63).early[0] == 1
    assert simulate(parameters, 3, initial_error=-10e-12, trim=0).early[0] == 0
