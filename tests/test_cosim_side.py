"""Sampler threshold of the cosimulation's analog side"""

from types import SimpleNamespace

import pytest

from qpll.cosim.side import Side
from qpll.model.parameters import Parameters


def sample(late, trim, offset=5e-12, step=1e-12):
    """q for a divider edge late seconds after its converted edge."""
    dut = SimpleNamespace(q=SimpleNamespace(value=None))
    side = Side(dut, SimpleNamespace(parameters=Parameters(sampler_offset=offset, trim_step=step)))
    side.running = True
    side.sample_index = 1
    side.dtc_times = {1: 100e-9}
    side.div_times = [100e-9 + late]
    side.controls = {"trim": trim}
    side.on_sample()
    return dut.q.value


@pytest.mark.parametrize("late, trim, q", [
    (-10e-12, 32, 1), (10e-12, 32, 0),
    # the offset moves the threshold 5 ps later
    (4e-12, 32, 1), (6e-12, 32, 0),
    # each trim code moves it 1 ps later, to -22 ps at code 5
    (6e-12, 34, 1), (4e-12, 30, 0), (-20e-12, 5, 0), (-24e-12, 5, 1),
])
def test_threshold_is_the_offset_plus_the_trim_steps(late, trim, q):
    print(f"divider edge {late * 1e12:+.0f} ps at trim {trim}")
    assert sample(late, trim) == q


def test_negative_offset_moves_the_threshold_earlier():
    assert sample(-4e-12, 32, offset=-5e-12) == 0
    assert sample(-6e-12, 32, offset=-5e-12) == 1
