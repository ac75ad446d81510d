"""Known answers for the restart bench's measurement"""

from pathlib import Path

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.raw import RawError
from qpll.restartbench import (Restart, first_restart, program_bits, restart_offset,
                               restarts_of)

PERIOD = 1 / 3.07e9
CASES = Path(__file__).parent / "cases"


def pulses(time, rises, width=150e-12, supply=1.2, edge=20e-12):
    """Rising edges at the given times, each a trapezoid of the given width."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        value += supply * (up - down)
    return value


def pattern(lags, ratios):
    """Restarts whose first edges lag ratio x period by the given amounts."""
    return [Restart(ratio, phase, 1.5e-9, 1.5e-9 + ratio * PERIOD + lag)
            for phase, (ratio, lag) in enumerate(zip(ratios, lags))]


def test_program_bits_map_the_ratio():
    print("program bits of 24, 25 and 26")
    assert program_bits(24) == [0, 0, 0, 1]
    assert program_bits(25) == [1, 0, 0, 1]
    assert program_bits(26) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        program_bits(32)


def test_first_restart_finds_both_edges():
    print("first restart of a known edge pattern")
    time = np.arange(0, 12e-9, 2e-12)
    converted = pulses(time, [1.6e-9, 9.6e-9], width=4e-9)
    divider = pulses(time, [1.6e-9 + 24 * PERIOD + 300e-12, 1.6e-9 + 48 * PERIOD + 300e-12])
    reference, first = first_restart(time, converted, divider, 1.2)
    assert reference == pytest.approx(1.6e-9, abs=1e-12)
    assert first - reference == pytest.approx(24 * PERIOD + 300e-12, abs=1e-12)


def test_first_restart_takes_the_rising_edge():
    print("first restart takes rising edges only, and a chain running before the converted edge")
    time = np.arange(0, 12e-9, 2e-12)
    converted = pulses(time, [1.6e-9], width=4e-9)
    falling_only = 1.2 - pulses(time, [3e-9], width=20e-9)
    with pytest.raises(MeasureError):
        first_restart(time, converted, falling_only, 1.2)
    running_early = pulses(time, [1.0e-9, 7e-9])
    with pytest.raises(MeasureError):
        first_restart(time, converted, running_early, 1.2)
    divider = pulses(time, [7e-9], width=2e-9)
    assert first_restart(time, converted, divider, 1.2)[1] == pytest.approx(7e-9, abs=1e-12)


def test_offset_of_a_known_pattern():
    print("latency and worst offset of a known pattern")
    lags = [100e-12, 120e-12, 140e-12, 160e-12, 180e-12, 200e-12, 220e-12, 240e-12]
    latency, offset = restart_offset(pattern(lags, [24] * 4 + [25] * 4), PERIOD)
    assert latency == pytest.approx(170e-12, abs=1e-15)
    assert offset == pytest.approx(70e-12, abs=1e-15)


def test_offset_catches_a_carry_that_is_ignored():
    print("a first count that ignores the ratio costs a period")
    first = [Restart(24, 0, 0.0, 24 * PERIOD), Restart(25, 1, 0.0, 24 * PERIOD)]
    latency, offset = restart_offset(first, PERIOD)
    assert latency == pytest.approx(-PERIOD / 2, rel=1e-9)
    assert offset == pytest.approx(PERIOD / 2, rel=1e-9)


def test_offset_picks_the_worst_in_either_order():
    print("worst offset in both orders")
    lags = [0.0, 10e-12, 20e-12, 130e-12]
    for order in (lags, lags[::-1]):
        latency, offset = restart_offset(pattern(order, [24, 25, 24, 25]), PERIOD)
        assert latency == pytest.approx(40e-12, abs=1e-15)
        assert offset == pytest.approx(90e-12, abs=1e-15)
    early = [-130e-12, 0.0, 10e-12, 20e-12]
    for order in (early, early[::-1]):
        assert restart_offset(pattern(order, [25] * 4), PERIOD)[1] == pytest.approx(105e-12, abs=1e-15)


def test_missing_edges_fail():
    print("missing converted or divider edge")
    time = np.arange(0, 12e-9, 2e-12)
    converted = pulses(time, [1.6e-9], width=4e-9)
    with pytest.raises(MeasureError):
        first_restart(time, converted, np.zeros_like(time), 1.2)
    with pytest.raises(MeasureError):
        first_restart(time, np.zeros_like(time), pulses(time, [8e-9]), 1.2)
    with pytest.raises(MeasureError):
        restart_offset([], PERIOD)
    with pytest.raises(MeasureError):
        restart_offset([Restart(24, 0, 2e-9, 1e-9)], PERIOD)


def test_garbled_input_fails(tmp_path):
    print("garbled waveform and raw file")
    time = np.arange(0, 12e-9, 2e-12)
    converted = pulses(time, [1.6e-9], width=4e-9)
    divider = pulses(time, [8e-9])
    divider[100] = np.nan
    with pytest.raises(MeasureError):
        first_restart(time, converted, divider, 1.2)
    with pytest.raises(MeasureError):
        restart_offset(pattern([0.0], [24]), float("nan"))
    with pytest.raises(RawError):
        restarts_of(tmp_path, 24)
    (tmp_path / "phase0.raw").write_bytes((CASES / "restart_garbled_raw.txt").read_bytes())
    with pytest.raises(RawError):
        restarts_of(tmp_path, 24)
