"""Known answers for the oscillator bench's own measurements"""

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.vcobench import (Corner, bands_meeting, drift_margin, gain_spread, kept_band,
                           local_gain, overlap, settled_frequency)


def creeping_sine(f_final, creep, tau, stop=10e-9, step=2e-12):
    """Sine whose frequency settles as f_final - creep exp(-t / tau)."""
    time = np.arange(0, stop, step)
    frequency = f_final - creep * np.exp(-time / tau)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return time, np.sin(phase + 0.3)


def test_settled_frequency_of_a_steady_sine():
    for frequency in (3.07e9, 3.52e9):
        time, value = creeping_sine(frequency, 0.0, 1e-9)
        assert settled_frequency(time, value, 4e-9) == pytest.approx(frequency, abs=0.05e6)


def test_settled_frequency_looks_past_the_creep():
    time, value = creeping_sine(3.10e9, 20e6, 1.2e-9)
    assert settled_frequency(time, value, 4e-9) == pytest.approx(3.10e9, abs=0.1e6)
    time, value = creeping_sine(3.10e9, -20e6, 1.2e-9)
    assert settled_frequency(time, value, 4e-9) == pytest.approx(3.10e9, abs=0.1e6)


def test_settled_frequency_tells_twice_the_frequency():
    time, value = creeping_sine(6.2e9, 0.0, 1e-9, step=1e-12)
    assert settled_frequency(time, value, 4e-9) == pytest.approx(6.2e9, rel=1e-4)


def test_settled_frequency_refuses_a_dead_oscillator():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasureError):
        settled_frequency(time, 1e-3 * np.ones_like(time), 4e-9)
    time, value = creeping_sine(3.1e9, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        settled_frequency(time, np.where(time < 5e-9, value, 0.1), 4e-9)


def test_overlap_of_a_bank_that_tunes_down():
    low = [3.40e9, 3.36e9, 3.31e9]
    high = [3.48e9, 3.43e9, 3.39e9]
    assert overlap(low, high) == pytest.approx(0.03e9)
    assert overlap(low[::-1], high[::-1]) == pytest.approx(0.03e9)


def test_overlap_is_negative_across_a_gap():
    assert overlap([3.40e9, 3.30e9], [3.48e9, 3.38e9]) == pytest.approx(-0.02e9)


def test_overlap_refuses_bands_out_of_order():
    with pytest.raises(MeasureError):
        overlap([3.40e9, 3.30e9, 3.35e9], [3.48e9, 3.38e9, 3.43e9])
    with pytest.raises(MeasureError):
        overlap([3.40e9], [3.48e9])


def test_kept_band_is_nearest_by_middle():
    middles = {7: 3.10e9, 8: 3.06e9, 9: 3.02e9}
    assert kept_band(middles, 3.07e9) == 8
    assert kept_band(middles, 3.09e9) == 7
    assert kept_band({9: 3.02e9, 8: 3.06e9, 7: 3.10e9}, 3.03e9) == 9


def test_drift_margin_known_answer():
    windows = {8: (3.03e9, 3.11e9)}
    middles = {8: 3.07e9}
    # targets 3.05 to 3.09 GHz: 20 MHz to either end, less the worst drift of 15 MHz
    targets = np.arange(3.05e9, 3.09e9 + 1, 1e6)
    assert drift_margin(windows, middles, {8: [-15e6, 5e6]}, targets) == pytest.approx(5e6)
    assert drift_margin(windows, middles, {8: [5e6, -15e6]}, targets) == pytest.approx(5e6)
    assert drift_margin(windows, middles, {8: [15e6, -5e6]}, targets) == pytest.approx(5e6)
    assert drift_margin(windows, middles, {8: [1e6]}, targets) == pytest.approx(19e6)


def test_drift_margin_goes_negative_and_takes_the_worst_band():
    windows = {7: (3.07e9, 3.15e9), 8: (3.03e9, 3.10e9)}
    middles = {7: 3.11e9, 8: 3.065e9}
    targets = np.arange(3.05e9, 3.12e9 + 1, 1e6)
    # target 3.087 GHz keeps band 8, 13 MHz below its top; a drift of -20 MHz leaves it 7 MHz out
    drifts = {7: [0.0], 8: [-20e6]}
    assert drift_margin(windows, middles, drifts, targets) == pytest.approx(-7e6)
    # band 7 then keeps 3.088 to 3.12 GHz, and a drift of -20 MHz leaves 3.12 GHz 10 MHz inside
    drifts = {7: [-20e6], 8: [0.0]}
    assert drift_margin(windows, middles, drifts, targets) == pytest.approx(10e6)


def test_drift_margin_refuses_a_missing_band():
    with pytest.raises(MeasureError):
        drift_margin({8: (3.03e9, 3.11e9)}, {7: 3.11e9, 8: 3.07e9}, {8: [0.0]}, [3.10e9])
    with pytest.raises(MeasureError):
        drift_margin({8: (3.03e9, 3.11e9)}, {8: 3.07e9}, {8: []}, [3.07e9])


def test_local_gain_of_a_known_curve():
    vtune = np.linspace(0.35, 0.80, 5)
    frequency = 3.0e9 + 160e6 * vtune - 100e6 * (vtune - 0.575) ** 2
    assert local_gain(vtune, frequency) == pytest.approx(160e6 - 200e6 * (vtune - 0.575))
    with pytest.raises(MeasureError):
        local_gain([0.35, 0.8], [3.0e9, 3.1e9])


def test_gain_spread():
    assert gain_spread([150e6, 200e6, 175e6]) == pytest.approx(100 * 50 / 175)
    assert gain_spread([200e6, 150e6, 175e6]) == pytest.approx(100 * 50 / 175)
    with pytest.raises(MeasureError):
        gain_spread([150e6, -10e6])
    with pytest.raises(MeasureError):
        gain_spread([])


def test_bands_meeting_the_targets():
    low = [3.20e9, 3.12e9, 3.05e9, 2.97e9, 2.90e9]
    high = [3.28e9, 3.19e9, 3.12e9, 3.04e9, 2.99e9]
    assert bands_meeting(low, high) == [1, 2, 3]
    with pytest.raises(MeasureError):
        bands_meeting([3.2e9], [3.3e9])


def test_corner_needs_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        Corner()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(SystemExit):
        Corner()
