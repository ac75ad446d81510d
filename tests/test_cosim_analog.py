"""Known answers for the bounds and the detector of the cosim's analog side"""

import pytest

from qpll.cosim.analog import Analog
from qpll.model.parameters import ParameterError, Parameters, Tuning

POINTS = [0.35, 0.4625, 0.575, 0.6875, 0.8]


def analog():
    # plan bands: 169 MHz/V about 3.00, 3.07 and 3.14 GHz at 0.575 V
    model = Analog(Parameters())
    model.awake = True
    model.band = 9
    return model


def test_bounds_are_the_table_widened_by_a_tenth():
    model = analog()
    assert model.low == pytest.approx(0.305)
    assert model.high == pytest.approx(0.845)


def test_frequency_holds_beyond_the_bounds():
    model = analog()
    model.hold(1.0)
    assert model.frequency() == pytest.approx(3.07e9 + 169e6 * (0.845 - 0.575))
    model.hold(0.1)
    assert model.frequency() == pytest.approx(3.07e9 + 169e6 * (0.305 - 0.575))


def test_pump_can_not_drive_the_filter_past_the_bounds():
    model = analog()
    model.hold(0.6)
    model.hold(None)
    model.up = True
    model.advance(200e-9)
    assert model.vtune() == pytest.approx(0.845)
    model.up, model.down = False, True
    model.advance(400e-9)
    assert model.vtune() == pytest.approx(0.305)


def test_preset_keeps_the_detector_state():
    model = analog()
    model.divider_edge(1e-9)
    model.hold(0.6)
    assert model.down and not model.up
    model.hold(None)
    model.reference_edge(2e-9)
    assert model.reset_at == pytest.approx(2e-9 + model.parameters.reset_pulse)


def test_curve_turning_over_inside_the_bounds_fails():
    bent = Tuning(9, POINTS, [3.00e9, 3.05e9, 3.08e9, 3.09e9, 3.092e9])
    with pytest.raises(ParameterError):
        Analog(Parameters(tuning=[bent]))
