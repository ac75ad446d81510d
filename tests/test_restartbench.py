"""Known answers for the restart bench's measurement"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.raw import RawError
from qpll.restartbench import (FIXED_PERIODS, HOLD_TIME, PHASES, REQUEST_LEAD, Release, Restart,
                               deck, first_count, largest_gap, lags, plan, program_bits,
                               program_sources, read_run, restarts_in, spread)

FREQUENCY = 3.0e9
PERIOD = 1 / FREQUENCY
CASES = Path(__file__).parent / "cases"
DELAY = 1.4e-9
STEP = 2e-12


def pulses(time, rises, width=150e-12, supply=1.2, edge=20e-12):
    """Rising edges at the given times, each a trapezoid of the given width."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        value += supply * (up - down)
    return value


def grid_restarts(lags_s, phases, ratios):
    """Restarts whose converted edges sit at the given VCO phases and whose first edges lag the
    first count by FIXED_PERIODS periods plus the given amounts."""
    result = []
    for index, (lag, phase, ratio) in enumerate(zip(lags_s, phases, ratios)):
        converted = (10 + 40 * index + phase) * PERIOD
        first = converted + (first_count(ratio) + FIXED_PERIODS) * PERIOD + lag
        result.append(Restart(ratio, index % PHASES, converted, first))
    return result


def even(lags_s, ratio=24):
    count = len(lags_s)
    result = grid_restarts(lags_s, [phase / count for phase in range(count)], [ratio] * count)
    return [Restart(item.ratio, phase, item.converted, item.first_edge)
            for phase, item in enumerate(result)]


class Bench:
    """Three releases at 3.0 GHz: phase 0 and a running phase 1 at ratio 24, then phase 0 again,
    with the converted edges at VCO phases 0 and 1/2 and first edges lagging by given amounts."""

    def __init__(self, lags_s=(30e-12, -30e-12, 28e-12), second=24, hold=True, extra=False,
                 converted_missing=False, early_edge=False):
        self.releases, self.converted = [], []
        start = 20 * PERIOD
        for phase, running in ((0, False), (1, True), (0, False)):
            cycles = int(np.ceil((start - phase * PERIOD / 2) / PERIOD))
            converted = (cycles + phase / 2) * PERIOD
            reference = converted - DELAY
            drop = reference + (2 if running else 1) * 24 * PERIOD + 2.9e-9
            self.releases.append(Release(24, phase, reference, reference + 8e-9, drop, running))
            self.converted.append(converted)
            start = drop + HOLD_TIME + REQUEST_LEAD + DELAY
        self.time = np.arange(0, self.releases[-1].drop + 1e-9, STEP)

        self.firsts = [c + 24 * PERIOD + lag for c, lag in zip(self.converted, lags_s)]
        self.second = self.firsts[1] + second * PERIOD
        self.holds = [item.drop + 0.5e-9 for item in self.releases[:-1]]
        divider = self.firsts + [self.second] + (self.holds if hold else self.holds[:1])
        if extra:
            divider.append(self.firsts[0] + 3 * PERIOD)
        if early_edge:
            divider.append(self.converted[2] - 0.3e-9)
        edges = self.converted[:1] + self.converted[2:] if converted_missing else self.converted
        self.dtc = pulses(self.time, edges, width=4e-9)
        self.divider = pulses(self.time, divider, width=PERIOD)
        self.request = np.zeros_like(self.time)
        for index, item in enumerate(self.releases):
            end = item.drop if index + 1 < len(self.releases) else self.time[-1] + 1e-9
            self.request += pulses(self.time, [item.reference - REQUEST_LEAD],
                                   width=end - item.reference + REQUEST_LEAD)

    def measure(self, supply=1.2):
        return restarts_in(self.time, self.dtc, self.divider, self.request, supply, self.releases,
                           PERIOD)


def test_program_bits_map_the_ratio():
    print("program bits of 20, 24, 25 and 26")
    assert program_bits(20) == [0, 0, 1, 0]
    assert program_bits(24) == [0, 0, 0, 1]
    assert program_bits(25) == [1, 0, 0, 1]
    assert program_bits(26) == [0, 1, 0, 1]
    assert first_count(24) == 20 and first_count(25) == 21
    with pytest.raises(ValueError):
        program_bits(32)


def test_plan_covers_the_phases_evenly():
    print("plan: 16 phases at each ratio, running holds, references on the phase grid")
    for frequency in (3.00e9, 3.14e9):
        period = 1 / frequency
        releases = plan(frequency)
        assert len(releases) == 2 * PHASES + 1
        assert [(item.ratio, item.phase) for item in releases[:-1]] == \
            [(ratio, phase) for ratio in (24, 25) for phase in range(PHASES)]
        assert (releases[-1].ratio, releases[-1].phase) == (24, 0)
        assert [index for index, item in enumerate(releases) if item.running] == \
            [PHASES - 1, 2 * PHASES - 1]
        for item in releases:
            fraction = (item.reference / period - item.phase / PHASES) % 1.0
            assert min(fraction, 1 - fraction) < 1e-6
            assert item.program == pytest.approx(item.reference + 8e-9)
        for before, after in zip(releases, releases[1:]):
            assert after.reference - REQUEST_LEAD >= before.drop + HOLD_TIME - 1e-15
            assert after.reference - REQUEST_LEAD < before.drop + HOLD_TIME + period


def test_program_moves_from_first_count_to_ratio():
    print("p3 and p2 hold the first count until the program time, then the ratio")
    releases = plan(3.00e9)
    sources = program_sources(releases)
    first = releases[0]
    p2, p3 = sources[2], sources[3]
    assert p2.startswith("pwl(0.000000e+00 {supply*1}")
    assert p3.startswith("pwl(0.000000e+00 {supply*0}")
    assert f"{first.program:.6e} {{supply*1}}" in p2
    assert f"{first.program + 100e-12:.6e} {{supply*0}}" in p2
    assert f"{first.program + 100e-12:.6e} {{supply*1}}" in p3
    assert f"{first.drop + 0.3e-9 + 100e-12:.6e} {{supply*0}}" in p3


def test_restarts_and_hold_of_a_known_run():
    print("converted edges, first edges and the hold of a known run")
    bench = Bench()
    restarts, holds = bench.measure()
    assert [(item.ratio, item.phase) for item in restarts] == [(24, 0), (24, 1), (24, 0)]
    for item, converted, first in zip(restarts, bench.converted, bench.firsts):
        assert item.converted == pytest.approx(converted, abs=1e-13)
        assert item.first_edge == pytest.approx(first, abs=1e-13)
    assert len(holds) == 1
    hold = holds[0]
    assert hold.previous_edge == pytest.approx(bench.second, abs=1e-13)
    assert hold.request_fall == pytest.approx(bench.releases[1].drop, abs=1e-13)
    assert hold.hold_edge == pytest.approx(bench.holds[1], abs=1e-13)
    assert hold.division == pytest.approx(24.0, abs=1e-3)
    assert hold.next_first_edge == pytest.approx(bench.firsts[2], abs=1e-13)

    result = spread(restarts[:-1], PERIOD, phases=2)
    assert result.latency == pytest.approx(FIXED_PERIODS * PERIOD, abs=1e-14)
    assert result.residual == pytest.approx(0.0, abs=1e-14)
    assert result.late == pytest.approx(30e-12, abs=1e-14)
    assert result.early == pytest.approx(-30e-12, abs=1e-14)
    assert result.gap == pytest.approx(PERIOD / 2, abs=1e-14)
    assert result.offset == pytest.approx(30e-12 + PERIOD / 4, abs=1e-14)


def test_broken_runs_fail():
    print("missing converted edge, early divider edge, miscount, missing hold edge, extra edge")
    cases = {
        "converted edge missing": Bench(converted_missing=True),
        "edge before the converted edge": Bench(early_edge=True),
        "running division of 25": Bench(second=25),
        "no edge from the hold": Bench(hold=False),
        "extra edge before the hold": Bench(extra=True),
    }
    for name, bench in cases.items():
        print(f"  {name}")
        with pytest.raises(MeasureError):
            bench.measure()
    with pytest.raises(MeasureError):
        Bench().measure(supply=float("nan"))


def test_missing_first_edge_fails():
    print("a release with no first edge before the request falls")
    bench = Bench(lags_s=(30e-12, -30e-12, 28e-12))
    bench.divider = pulses(bench.time, bench.firsts[1:] + [bench.second] + bench.holds,
                           width=PERIOD)
    with pytest.raises(MeasureError):
        bench.measure()


def test_garbled_waveform_fails():
    print("NaN in the divider waveform")
    bench = Bench()
    bench.divider[100] = np.nan
    with pytest.raises(MeasureError):
        bench.measure()


def test_offset_picks_the_worst_in_either_order():
    print("worst of late and early in both orders")
    lags_s = [0.0, 10e-12, 20e-12, 130e-12]
    for order in (lags_s, lags_s[::-1]):
        result = spread(even(order), PERIOD, phases=4)
        assert result.latency == pytest.approx(FIXED_PERIODS * PERIOD + 40e-12, abs=1e-15)
        assert result.late == pytest.approx(90e-12, abs=1e-15)
        assert result.early == pytest.approx(-40e-12, abs=1e-15)
        assert result.worst == pytest.approx(90e-12, abs=1e-15)
        assert result.offset == pytest.approx(90e-12 + PERIOD / 8, abs=1e-15)
    early = [-130e-12, 0.0, 10e-12, 20e-12]
    for order in (early, early[::-1]):
        result = spread(even(order), PERIOD, phases=4)
        assert result.worst == pytest.approx(105e-12, abs=1e-15)
        assert result.early == pytest.approx(-105e-12, abs=1e-15)


def test_gap_of_an_uneven_grid():
    print("largest gap between converted-edge phases, in both orders and across the wrap")
    for phases in ([0.0, 0.1, 0.5, 0.6], [0.6, 0.5, 0.1, 0.0]):
        restarts = grid_restarts([0.0] * 4, phases, [24] * 4)
        assert largest_gap(restarts, PERIOD) == pytest.approx(0.4 * PERIOD, abs=1e-15)
    wrapped = grid_restarts([0.0, 0.0], [0.05, 0.95], [25, 25])
    assert largest_gap(wrapped, PERIOD) == pytest.approx(0.9 * PERIOD, abs=1e-15)
    mixed = grid_restarts([0.0] * 4, [0.0, 0.5, 0.0, 0.2], [24, 24, 25, 25])
    assert largest_gap(mixed, PERIOD) == pytest.approx(0.8 * PERIOD, abs=1e-15)


def test_first_count_carries_the_ratio():
    print("a first count that ignores the ratio costs a period")
    restarts = [Restart(24, 0, 0.0, (20 + 4) * PERIOD), Restart(24, 1, PERIOD / 2,
                                                               PERIOD / 2 + 24 * PERIOD),
                Restart(25, 0, 0.0, 24 * PERIOD), Restart(25, 1, PERIOD / 2, PERIOD / 2 + 24 * PERIOD)]
    result = spread(restarts, PERIOD, phases=2)
    assert result.residual == pytest.approx(-PERIOD / 2, rel=1e-9)
    assert result.worst == pytest.approx(PERIOD / 2, rel=1e-9)


def test_incomplete_grid_and_bad_input_fail():
    print("a grid with a phase missing or twice, no restarts, a bad period")
    restarts = even([0.0, 10e-12, 20e-12, 30e-12])
    with pytest.raises(MeasureError):
        spread(restarts[:3], PERIOD, phases=4)
    with pytest.raises(MeasureError):
        spread(restarts[:3] + restarts[:1], PERIOD, phases=4)
    with pytest.raises(MeasureError):
        spread([], PERIOD)
    with pytest.raises(MeasureError):
        lags(restarts, float("nan"))
    with pytest.raises(MeasureError):
        lags([Restart(24, 0, 2e-9, 1e-9)], PERIOD)


def test_missing_and_garbled_raw_fail(tmp_path):
    print("missing and garbled raw file")
    releases = plan(FREQUENCY)
    with pytest.raises(RawError):
        read_run(tmp_path, releases, PERIOD)
    (tmp_path / "restart.raw").write_bytes((CASES / "restart_garbled_raw.txt").read_bytes())
    with pytest.raises(RawError):
        read_run(tmp_path, releases, PERIOD)


def corner_files(folder, cells):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    header = folder / "header.spice"
    header.write_text("* header\n")
    return SimpleNamespace(header=header, netlist=netlist, vdd=1.2, folder=folder)


def test_deck_takes_the_currents_from_the_bias_block(tmp_path):
    print("deck: tap, chain and restart currents from the bias block, no ideal current source")
    text = deck(corner_files(tmp_path, ("restart", "bias")), 3.0e9, plan(3.0e9))
    assert "Xbias en_bias vlow vhigh ib0 ib1 ib2 ib_tap ib4 ib_chain ib6 ib_restart ib8 " in text
    assert "Xbuf_tap ip in tapp tapn en_buf ib_tap " in text
    assert "Xrestart request dtc_out tapp tapn en_div ib_restart " in text
    assert "en_buf ib_chain vdd_div" in text
    assert not [line for line in text.splitlines() if line.upper().startswith("I")]


def test_deck_without_a_bias_or_restart_cell_fails(tmp_path):
    print("deck: a netlist without the bias or the restart cell is refused")
    for cells in (("restart",), ("bias",)):
        with pytest.raises(MeasureError):
            deck(corner_files(tmp_path, cells), 3.0e9, plan(3.0e9))
