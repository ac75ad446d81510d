"""Known answers for the linear loop figures"""

import math

import pytest

from qpll.model.linear import figures, range_ends
from qpll.model.parameters import ParameterError, Parameters, Tuning


def second_order(**changes):
    """C2 and C3 too small to matter and no sampling delay: a type-II second-order loop."""
    return Parameters(c2=1e-18, c3=1e-18, r3=1.0, f_ref=1e15, **changes)


def expected(parameters, kvco, n):
    natural = math.sqrt(parameters.icp * kvco / (n * parameters.c1))
    damping = parameters.r1 * parameters.c1 * natural / 2
    spread = 1 + 2 * damping**2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread**2 + 1)) / (2 * math.pi)
    ratio = math.sqrt(2 * damping**2 + math.sqrt(4 * damping**4 + 1))
    margin = math.degrees(math.atan(2 * damping * ratio))
    return bandwidth, margin, natural * ratio / (2 * math.pi)


def test_second_order_loop():
    for icp in (200e-6, 100e-6):
        parameters = second_order(icp=icp)
        bandwidth, margin, crossover = expected(parameters, 169e6, 24.56)
        got = figures(parameters, 169e6, 24.56)
        print(f"Icp {icp * 1e6:.0f} uA: {got.bandwidth / 1e6:.3f} MHz against {bandwidth / 1e6:.3f}, "
              f"{got.phase_margin:.2f} deg against {margin:.2f}")
        assert got.bandwidth == pytest.approx(bandwidth, rel=1e-4)
        assert got.phase_margin == pytest.approx(margin, abs=0.01)
        assert got.crossover == pytest.approx(crossover, rel=1e-4)


def test_sampling_delay_and_third_pole_take_margin():
    plain = figures(second_order(), 169e6, 24.56)
    delayed = figures(Parameters(c2=1e-18, c3=1e-18, r3=1.0), 169e6, 24.56)
    lag = math.degrees(2 * math.pi * plain.crossover / (2 * 125e6))
    assert delayed.phase_margin == pytest.approx(plain.phase_margin - lag, abs=0.01)
    loaded = figures(Parameters(c3=3e-12), 169e6, 24.56)
    assert loaded.phase_margin < figures(Parameters(c3=1e-12), 169e6, 24.56).phase_margin - 2


def test_plan_filter_gives_the_plan_figures():
    got = figures(Parameters(), 169e6, 24.56)
    print(f"plan filter: {got.bandwidth / 1e6:.2f} MHz, {got.phase_margin:.1f} deg")
    assert 2.5e6 < got.bandwidth < 3.0e6
    assert 60 < got.phase_margin < 65
    with pytest.raises(ParameterError):
        figures(Parameters(), -169e6, 24.56)


def test_range_ends_use_each_band_gain_in_either_order():
    def band(number, centre, gain):
        return Tuning(number, [0.35, 0.575, 0.80], [centre + gain * (v - 0.575) for v in (0.35, 0.575, 0.80)])

    for gains in ((150e6, 200e6), (200e6, 150e6)):
        parameters = Parameters(tuning=[band(6, 3.00e9, gains[0]), band(9, 3.14e9, gains[1])])
        low, high = range_ends(parameters)
        assert low.kvco == pytest.approx(gains[0]) and high.kvco == pytest.approx(gains[1])
        assert (low.bandwidth > high.bandwidth) == (gains[0] / 24.0 > gains[1] / 25.12)
