"""Known answers for the loop measurements"""

import numpy as np
import pytest

from qpll.edges import (MeasureError, crossings, judge_lock, mean_frequency, phase_errors,
                        segment_frequencies)
from qpll.raw import RawError, read_raw

F_VCO = 3.07e9
T_REF = 8e-9


def sine(frequency, delay, stop=20e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_rising_crossings_land_on_known_times():
    time, value = sine(F_VCO, 40e-12)
    edges = crossings(time, value, 0.0)
    expected = 40e-12 + np.arange(edges.size) / F_VCO
    assert np.max(np.abs(edges - expected)) < 0.05e-12


def test_falling_crossings_are_half_a_period_later():
    time, value = sine(F_VCO, 40e-12)
    rising = crossings(time, value, 0.0)
    falling = crossings(time, value, 0.0, rising=False)
    assert falling[0] - rising[0] == pytest.approx(0.5 / F_VCO, abs=0.05e-12)


def test_mean_frequency_catches_a_factor_of_two():
    time, value = sine(F_VCO, 0.0)
    frequency = mean_frequency(crossings(time, value, 0.0))
    assert frequency == pytest.approx(F_VCO, rel=1e-6)
    time, value = sine(2 * F_VCO, 0.0)
    assert mean_frequency(crossings(time, value, 0.0)) == pytest.approx(2 * F_VCO, rel=1e-6)


def test_late_divider_gives_positive_error_and_early_negative():
    reference = np.arange(10) * T_REF
    assert np.allclose(phase_errors(reference, reference + 50e-12, 1 / F_VCO), 50e-12)
    assert np.allclose(phase_errors(reference, reference - 50e-12, 1 / F_VCO), -50e-12)


def test_missing_divider_edge_is_nan():
    reference = np.arange(10) * T_REF
    divider = np.delete(reference + 10e-12, 4)
    errors = phase_errors(reference, divider, 1 / F_VCO)
    assert np.isnan(errors[4]) and np.count_nonzero(np.isnan(errors)) == 1


def settling_loop(decay, frequency):
    reference = np.arange(200) * T_REF
    errors = 50e-12 * np.exp(-reference / decay)
    time = np.arange(0.0, reference[-1] + 1e-9, 1 / frequency)
    return reference, errors, time


def test_settled_loop_is_locked():
    reference, errors, oscillator = settling_loop(100e-9, F_VCO)
    result = judge_lock(reference, errors, oscillator, F_VCO)
    assert result.locked
    assert result.lock_error_ps < 0.1
    assert abs(result.frequency_error_ppm) < 0.1


def test_drifting_phase_fails_on_phase():
    reference, _, oscillator = settling_loop(100e-9, F_VCO)
    errors = 3e-12 * np.arange(reference.size)
    result = judge_lock(reference, errors, oscillator, F_VCO)
    assert not result.locked
    assert result.lock_error_ps == pytest.approx(28.5, abs=0.1)


def test_frequency_off_by_twenty_ppm_fails():
    reference, errors, oscillator = settling_loop(100e-9, F_VCO * (1 + 20e-6))
    result = judge_lock(reference, errors, oscillator, F_VCO)
    assert not result.locked
    assert result.frequency_error_ppm == pytest.approx(20, abs=0.5)


def test_slip_in_window_is_not_locked():
    reference, errors, oscillator = settling_loop(100e-9, F_VCO)
    errors[-3] = np.nan
    assert not judge_lock(reference, errors, oscillator, F_VCO).locked


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        judge_lock(np.arange(5) * T_REF, np.zeros(5), np.arange(100) / F_VCO, F_VCO)


def write_raw(path, names, table, points=None):
    points = table.shape[0] if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.linspace(0, 1.2, 11)])
    write_raw(tmp_path / "ok.raw", ["time", "v(div)"], table)
    vectors = read_raw(tmp_path / "ok.raw")
    assert np.allclose(vectors["v(div)"], table[:, 1])


def test_raw_missing_cut_and_ascii_fail(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.linspace(0, 1.2, 11)])
    write_raw(tmp_path / "cut.raw", ["time", "v(div)"], table, points=12)
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "ascii.raw").write_text("Title: x\nFlags: real\nNo. Variables: 2\nValues:\n0 0 0\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "ascii.raw")


def test_segment_frequencies_of_a_known_clock():
    edges = np.arange(0, 20e-9, 1 / 3e9)
    middle, frequency = segment_frequencies(edges, 4e-9)
    assert middle.size == 4
    assert np.allclose(frequency, 3e9, rtol=1e-9)
    assert np.all(np.diff(middle) == pytest.approx(4e-9, rel=0.05))
