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


def restart_side(div=0, periods=4, remainder=-33e-12, offset=100e-12):
    dut = SimpleNamespace(div=SimpleNamespace(value=div), p=SimpleNamespace(value=4))
    analog = SimpleNamespace(parameters=Parameters(restart_offset=offset), phase=10.0,
                             frequency=lambda: 3e9)
    side = Side(dut, analog, restart_periods=periods, restart_remainder=remainder)
    side.now = 1e-6
    side.running = True
    return side, dut


def test_hold_from_running_gives_one_edge_and_the_release_none():
    print("a chain held from running raises div once; the release lowers it")
    side, dut = restart_side()
    side.stop()
    assert side.events["held_edge"] == pytest.approx(1e-6 + 540e-12)
    side.on_held_edge()
    assert dut.div.value == 1 and side.held_edges == 1
    side.stop()
    assert side.held_edges == 1
    side.now = 2e-6
    side.restart()
    assert dut.div.value == 1 and "held_edge" not in side.events
    assert side.events["release_fall"] == pytest.approx(2e-6 + 1e-9)
    side.on_release_fall()
    assert dut.div.value == 0


def test_hold_with_div_high_gives_no_edge():
    side, dut = restart_side(div=1)
    side.events["div_fall"] = 1e-6 + 300e-12
    side.stop()
    assert "held_edge" not in side.events and "div_fall" not in side.events


def test_first_edge_comes_after_the_count_the_latency_and_the_offset():
    print("first count of 20 periods at 3 GHz, 4 periods and -33 ps of latency, 100 ps late")
    side, _ = restart_side()
    side.running = False
    side.restart()
    # phase 10 + 4 + (-33 ps + 100 ps) x 3 GHz + 16 + p
    assert side.count == pytest.approx(10 + 4 + 0.201 + 20)
    early, _ = restart_side(offset=-100e-12)
    early.running = False
    early.restart()
    assert early.count == pytest.approx(10 + 4 - 0.399 + 20)
    none, _ = restart_side(periods=0, remainder=0.0, offset=0.0)
    none.running = False
    none.restart()
    assert none.count == pytest.approx(30)
    assert "release_fall" not in early.events
