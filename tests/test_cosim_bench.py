"""Known answers for the bands that the logic bench accepts from the search"""

from types import SimpleNamespace

import pytest

from qpll.cosim.bench import MIDDLE_MARGIN, Bench
from qpll.model.parameters import ParameterError, Tuning

POINTS = [0.35, 0.4625, 0.575, 0.6875, 0.8]
F_REF = 125e6


def bench(middles):
    """A bench whose bands run at the given frequencies at 0.60 V, 160 MHz/V."""
    tuning = [Tuning(band, POINTS, [middle + 160e6 * (vtune - 0.6) for vtune in POINTS])
              for band, middle in enumerate(middles)]
    parameters = SimpleNamespace(tuning=tuning, f_ref=F_REF)
    return Bench(None, SimpleNamespace(analog=SimpleNamespace(parameters=parameters)))


def test_nearest_band_on_either_side():
    logic = bench([3.000e9, 3.030e9, 3.060e9])
    assert logic.expected_bands(3.008e9 / F_REF) == [0]
    assert logic.expected_bands(3.022e9 / F_REF) == [1]
    assert logic.expected_bands(3.052e9 / F_REF) == [2]


def test_nearest_band_below_a_fast_band():
    # band 1 just above the target, as band 14 at 25.12 in the slow corner
    logic = bench([3.000e9, 3.0322e9, 3.060e9])
    assert logic.expected_bands(3.030e9 / F_REF) == [1]


def test_either_band_near_the_middle():
    logic = bench([3.000e9, 3.030e9, 3.060e9])
    inside = MIDDLE_MARGIN * 0.9
    assert logic.expected_bands((3.015e9 + inside) / F_REF) == [0, 1]
    assert logic.expected_bands((3.015e9 - inside) / F_REF) == [0, 1]
    outside = MIDDLE_MARGIN * 1.5
    assert logic.expected_bands((3.015e9 + outside) / F_REF) == [1]
    assert logic.expected_bands((3.015e9 - outside) / F_REF) == [0]


def test_end_bands_outside_the_bank():
    logic = bench([3.000e9, 3.030e9, 3.060e9])
    assert logic.expected_bands(2.950e9 / F_REF) == [0]
    assert logic.expected_bands(3.120e9 / F_REF) == [2]


def test_garbled_tuning_fails():
    logic = bench([3.000e9, 3.030e9])
    logic.side.analog.parameters.tuning[1] = Tuning(1, POINTS[:3], [3.0e9])
    with pytest.raises(ParameterError):
        logic.expected_bands(24.2)
    with pytest.raises(ValueError):
        bench([3.000e9]).expected_bands(24.0)
