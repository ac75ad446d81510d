"""Known answers for the standby leakage and the longest standby"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from qpll.cosim import standby
from qpll.edges import MeasureError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "cosim_standby.log").read_text()


def test_leakage_points_of_a_known_run():
    points = standby.leakage_points(LOG, [-40.0, 125.0])
    assert len(points) == 10
    assert points[(125.0, 0.35)] == pytest.approx(38.4425e-9)
    assert points[(125.0, 0.8)] == pytest.approx(-14.8285e-9)
    assert standby.worst_leakage(points) == (125.0, 0.35, pytest.approx(38.4425e-9))


def test_worst_leakage_takes_the_largest_magnitude_in_either_order_and_sign():
    small, large = {(125.0, 0.35): 2e-9}, {(125.0, 0.8): -9e-9}
    assert standby.worst_leakage({**small, **large})[2] == -9e-9
    assert standby.worst_leakage({**large, **small})[2] == -9e-9
    small, large = {(125.0, 0.35): -2e-9}, {(125.0, 0.8): 9e-9}
    assert standby.worst_leakage({**small, **large})[2] == 9e-9
    assert standby.worst_leakage({**large, **small})[2] == 9e-9
    with pytest.raises(MeasureError):
        standby.worst_leakage({})


def test_longest_standby():
    # 3 mV on 40 pF at 10 nA
    assert standby.longest_standby(10e-9, 40e-12) == pytest.approx(12e-6)
    assert standby.longest_standby(-10e-9, 40e-12) == pytest.approx(12e-6)
    assert standby.longest_standby(20e-9, 40e-12) == pytest.approx(6e-6)
    with pytest.raises(MeasureError):
        standby.longest_standby(0.0, 40e-12)
    with pytest.raises(MeasureError):
        standby.longest_standby(float("nan"), 40e-12)


def test_missing_or_garbled_points_fail():
    with pytest.raises(MeasureError):
        standby.leakage_points("", [125.0])
    with pytest.raises(MeasureError):
        standby.leakage_points(LOG, [25.0, 125.0])
    cut = LOG.replace("standby leakage temp 125 vtune 0.5750", "standby leakage temp 125 vtune x")
    with pytest.raises(MeasureError):
        standby.leakage_points(cut, [-40.0, 125.0])
    with pytest.raises(MeasureError):
        standby.leakage_points(LOG.replace("current 1.0005E-08", "current nan"), [-40.0, 125.0])


def test_deck_holds_every_point_and_the_corner_temperature():
    corner = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=1.26)
    temps = standby.temperatures(-40)
    assert temps == [-40.0, 125.0]
    assert standby.temperatures(125) == [125.0]
    text = standby.deck(corner, temps)
    assert text.count("\nop\n") == 10
    assert "option temp=-40" in text and "option temp=125" in text
    assert "Xfilter cp vtune vlow vhigh preset_off preset_off 0 loopfilter" in text
