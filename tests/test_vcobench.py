"""Known answers for the oscillator bench's own measurements"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from qpll import vcobench
from qpll.edges import MeasureError
from qpll.model import blocks
from qpll.vcobench import (Corner, Point, bands_meeting, drift_margin, gain_spread, held_middles,
                           kept_band, least_margin, local_gain, overlap, preset_vtune,
                           settled_frequency)

CASES = Path(__file__).parent / "cases"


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


def test_kept_band_refuses_garbled_middles():
    with pytest.raises(MeasureError):
        kept_band({}, 3.07e9)
    with pytest.raises(MeasureError):
        kept_band({7: 3.10e9, 8: float("nan")}, 3.07e9)
    with pytest.raises(MeasureError):
        kept_band({7: 3.10e9, 8: -3.06e9}, 3.07e9)


def test_preset_vtune_from_the_preset_log():
    assert preset_vtune((CASES / "model_preset.log").read_text()) == 0.5639


@pytest.mark.parametrize("case", ["model_preset_garbled.log", "vco_preset_below_window.log"])
def test_preset_vtune_garbled_or_outside_the_window_fails(case):
    with pytest.raises(MeasureError):
        preset_vtune((CASES / case).read_text())
    with pytest.raises(MeasureError):
        preset_vtune("")


def test_measure_preset_runs_the_model_bench_deck(monkeypatch, tmp_path):
    corner = SimpleNamespace(header="corner.spice", netlist="cells.spice", vdd=1.14, temp=125.0,
                             folder=tmp_path)
    decks = []

    def fake_run(folder, name, deck):
        decks.append(deck)
        (folder / name).mkdir()
        (folder / name / "ngspice.log").write_text((CASES / "model_preset.log").read_text())
        return folder / name

    monkeypatch.setattr(vcobench, "run", fake_run)
    assert vcobench.measure_preset(corner) == 0.5639
    assert decks == [blocks.preset_deck(corner)]


def bank(band, vtune, up=True):
    """Bands 30 MHz apart at 0.575 V, 180 MHz/V."""
    step = 30e6 if up else -30e6
    return 3.07e9 + step * (band - 8) + 180e6 * (vtune - 0.575)


def bank_runs(vtunes, up=True):
    point = Corner.point.__get__(SimpleNamespace(temp=125.0, vdd=1.14))
    return point, {point(band, vtune): bank(band, vtune, up)
                   for band in range(6, 11) for vtune in vtunes}


def test_kept_band_at_the_preset_voltage():
    # 3.084 GHz lies 1 MHz below the middle of bands 8 and 9 at 0.575 V, and 1 MHz above it at
    # 0.5639 V, where the bank runs 2 MHz lower
    point, found = bank_runs((0.575, 0.5639))
    for bands in ([7, 8, 9], [9, 8, 7]):
        assert kept_band(held_middles(found, point, bands, 0.575), 3.084e9) == 8
        middles = held_middles(found, point, bands, 0.5639)
        assert middles[8] == pytest.approx(3.068e9)
        assert kept_band(middles, 3.084e9) == 9
        assert kept_band(middles, 3.082e9) == 8


def test_kept_band_at_the_preset_voltage_of_a_bank_tuning_down():
    point, found = bank_runs((0.575, 0.5639), up=False)
    for bands in ([7, 8, 9], [9, 8, 7]):
        assert kept_band(held_middles(found, point, bands, 0.575), 3.054e9) == 9
        assert kept_band(held_middles(found, point, bands, 0.5639), 3.054e9) == 8


def test_held_middles_refuse_a_missing_or_garbled_run():
    point, found = bank_runs((0.575,))
    with pytest.raises(MeasureError):
        held_middles(found, point, [8, 9], 0.5639)
    point, found = bank_runs((0.5639,))
    found[point(9, 0.5639)] = float("nan")
    with pytest.raises(MeasureError):
        held_middles(found, point, [8, 9], 0.5639)
    found[point(9, 0.5639)] = 0.0
    with pytest.raises(MeasureError):
        held_middles(found, point, [8, 9], 0.5639)


def test_bench_keeps_and_holds_bands_at_the_preset_voltage(monkeypatch, tmp_path, capsys):
    held = 0.5639
    corner = SimpleNamespace(name="slow", vdd=1.14, temp=125.0, folder=tmp_path)
    corner.point = Corner.point.__get__(corner)
    asked = {}

    # cooling from 125 to -40 C raises every band by 12 MHz
    def fake_simulate(corner, name, points):
        asked[name] = points
        return {point: bank(point.band, point.vtune) + 12e6 * (125.0 - point.temp) / 165
                for point in points}

    monkeypatch.setattr(vcobench, "Corner", lambda: corner)
    monkeypatch.setattr(vcobench, "measure_preset", lambda corner: held)
    monkeypatch.setattr(vcobench, "simulate", fake_simulate)
    assert vcobench.main() == 0
    printed = capsys.readouterr().out
    assert "preset_v = 0.5639" in printed
    assert {point.vtune for point in asked["drift"]} == {held}
    assert {point.band for point in asked["drift"]} == {6, 7, 8, 9, 10}
    held_bands = [point.band for point in asked["tune"] if point.vtune == held]
    assert sorted(held_bands) == list(range(4, 13))

    # 3.024 GHz is the lowest target of band 7 (3.038 GHz at the preset voltage, 2.9995 GHz at
    # 0.35 V), 24.5 MHz above its bottom, less the 12 MHz that cooling raises it; at 0.575 V it
    # would keep band 6
    assert "drift_temp_mhz = -12.00" in printed
    assert "drift_supply_mhz = 0.00" in printed
    assert "drift_margin_mhz = 12.50" in printed
    assert "least margin at 3.024 GHz in band 7, +12.50 MHz from its bottom after a drift of " \
        "+12.0 MHz" in printed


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


def test_least_margin_names_its_target_band_end_and_drift():
    windows = {7: (3.07e9, 3.15e9), 8: (3.03e9, 3.10e9)}
    middles = {7: 3.11e9, 8: 3.065e9}
    targets = np.arange(3.05e9, 3.12e9 + 1, 1e6)
    for drifts in ({7: [0.0], 8: [5e6, -20e6]}, {7: [0.0], 8: [-20e6, 5e6]}):
        margin, target, band, end, drift = least_margin(windows, middles, drifts, targets)
        assert (band, end, drift) == (8, "top", -20e6)
        assert margin == pytest.approx(-7e6) and target == pytest.approx(3.087e9)
    # a rise of 25 MHz takes 3.05 GHz in band 8 5 MHz below its bottom
    margin, target, band, end, drift = least_margin(windows, middles, {7: [0.0], 8: [25e6]}, targets)
    assert (band, end, drift) == (8, "bottom", 25e6)
    assert margin == pytest.approx(-5e6) and target == pytest.approx(3.05e9)
    with pytest.raises(MeasureError):
        least_margin(windows, middles, {7: [0.0], 8: [0.0]}, [])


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
