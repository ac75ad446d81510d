"""Known answers for the loop bench's own measurements"""

import numpy as np
import pytest

from qpll import loopbench, registers
from qpll.model import blocks
from qpll.edges import MeasureError
from qpll.loopbench import (F_MIDDLE, FIRST_EDGE, LAUNCH_MARGIN, PRESET_CYCLES, T_REF, T_VCO,
                            WRITE_CYCLE, PresetRun, Schedule, converter_gain, in_lock_shift,
                            reference_source, settled_frequency, step_shift)

F_TARGET = F_MIDDLE


def test_converter_gain_from_a_known_line():
    codes = np.arange(256)
    gain, step, offset = converter_gain(300e-12 + codes * 2.2e-12, T_VCO)
    assert step == pytest.approx(2.2e-12, rel=1e-6)
    assert offset == pytest.approx(300e-12, rel=1e-6)
    assert gain == round(4 * T_VCO / 2.2e-12)


def test_converter_gain_halves_when_the_step_doubles():
    codes = np.arange(256)
    single = converter_gain(codes * 2.2e-12 + 1e-10, T_VCO)[0]
    double = converter_gain(codes * 4.4e-12 + 1e-10, T_VCO)[0]
    assert double == pytest.approx(single / 2, abs=1)


def test_converter_gain_refuses_bad_tables():
    codes = np.arange(256)
    with pytest.raises(MeasureError):
        converter_gain(1e-9 - codes * 2.2e-12, T_VCO)
    with pytest.raises(MeasureError):
        converter_gain(codes[:100] * 2.2e-12, T_VCO)
    with pytest.raises(MeasureError):
        converter_gain(np.where(codes == 7, np.nan, codes * 2.2e-12), T_VCO)


def test_step_shift_moves_the_edges_from_the_first_compared_one():
    for total in (-0.45e-9, 0.2e-9):
        shifts = step_shift(total, 24)
        assert [shifts(cycle) for cycle in (0, 23, 24, 90)] == [0.0, 0.0, total, total]


def test_step_shift_refuses_a_late_shift_past_the_second_count():
    with pytest.raises(MeasureError):
        step_shift(0.5e-9, 24)
    with pytest.raises(MeasureError):
        step_shift(-1.5e-9, 24)


def test_schedule_of_a_start_with_search_skipped():
    # writes from edge 1, OFF to BIAS after the last, CLOSE one edge later with bias_wait 0,
    # the release PRESET_CYCLES + 1 edges after that (as an Icarus run of pll_core gave)
    writes = len(registers.preset_writes(24.56, 8, 533, 0))
    schedule = Schedule(writes)
    close = WRITE_CYCLE + writes + 1
    assert schedule.release == close + PRESET_CYCLES + 1
    assert schedule.first_compare == schedule.release + 1
    assert schedule.kick > Schedule.edge(WRITE_CYCLE + writes + 1)


def test_reference_source_edges_follow_the_shifts():
    line = reference_source(1.2, lambda cycle: 0.1e-9 if cycle >= 2 else 0.0, 40e-9)
    values = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    falling = times[1:][(levels[:-1] > 0.6) & (levels[1:] < 0.6)]
    assert np.allclose(falling[:4] - np.array([4e-9, 12e-9, 20e-9, 28e-9]),
                       [0, 0, 0.1e-9, 0.1e-9], atol=60e-12)


def preset_vectors(divider_lateness, release_cycle, frequency=3.07e9, vdd=1.2):
    """Waveforms of a preset run: a running oscillator, en_div rising after release_cycle, the
    converted edges 0.4 ns after each reference edge and one divider edge a cycle later."""
    time = np.linspace(0, FIRST_EDGE + (release_cycle + 2) * T_REF, 400001)
    phase = frequency * time
    release = FIRST_EDGE + release_cycle * T_REF + 0.45e-9
    converted = FIRST_EDGE + np.arange(release_cycle + 3) * T_REF + 0.4e-9
    divider_edge = converted[release_cycle + 1] + divider_lateness

    def pulses(edges, width=0.2e-9):
        return np.any([(time >= edge) & (time < edge + width) for edge in edges], axis=0) * vdd

    return {
        "time": time,
        "v(xpll.ip)": np.sin(2 * np.pi * phase),
        "v(xpll.in)": -np.sin(2 * np.pi * phase),
        "v(xpll.en_div)": (time > release) * vdd,
        "v(xpll.dtc_out)": pulses(converted),
        "v(xpll.div)": pulses([divider_edge]),
        "v(xpll.vtune)": np.full(time.size, 0.587),
    }


class FixedSchedule:
    release = 20
    first_compare = 21
    kick = 10e-9


def test_preset_run_reads_the_first_error_in_both_signs():
    for lateness in (-0.42e-9, 0.13e-9):
        found = PresetRun(preset_vectors(lateness, 20), 1.2, FixedSchedule())
        assert found.error == pytest.approx(lateness, abs=1e-12)
        assert found.frequency == pytest.approx(3.07e9, rel=1e-6)
        assert found.vtune == pytest.approx(0.587)


def test_preset_run_reads_the_held_delay_and_the_first_divider_edge():
    found = PresetRun(preset_vectors(-0.42e-9, 20), 1.2, FixedSchedule())
    assert found.held_delay() == pytest.approx(0.4e-9, abs=0.5e-12)
    assert found.first_divider == pytest.approx(FIRST_EDGE + 21 * T_REF + 0.4e-9 - 0.42e-9,
                                                abs=1e-12)


def test_preset_run_refuses_a_held_delay_that_moves():
    vectors = preset_vectors(0.1e-9, 20)
    time = vectors["time"]
    # the converted edge of held cycle 18 comes 5 ps later
    edge = FIRST_EDGE + 18 * T_REF + 0.4e-9
    vectors["v(xpll.dtc_out)"][(time >= edge) & (time < edge + 5e-12)] = 0.0
    with pytest.raises(MeasureError):
        PresetRun(vectors, 1.2, FixedSchedule()).held_delay()


def test_preset_run_refuses_a_release_off_the_schedule_or_none():
    with pytest.raises(MeasureError):
        PresetRun(preset_vectors(0.1e-9, 19), 1.2, FixedSchedule())
    vectors = preset_vectors(0.1e-9, 20)
    vectors["v(xpll.en_div)"] = np.zeros(vectors["time"].size)
    with pytest.raises(MeasureError):
        PresetRun(vectors, 1.2, FixedSchedule())


def test_settled_frequency_of_a_creeping_oscillator():
    final, creep, tau = 3.085e9, 12e6, 25e-9
    time = np.linspace(0, 80e-9, 200001)
    phase = final * time - creep * tau * (1 - np.exp(-time / tau))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    assert settled_frequency(edges) == pytest.approx(final, rel=20e-6)
    assert settled_frequency(edges[edges < 40e-9]) == pytest.approx(final, rel=100e-6)


def test_settled_frequency_of_a_steady_oscillator_and_too_few_edges():
    edges = np.arange(300) / F_TARGET
    assert settled_frequency(edges) == pytest.approx(F_TARGET, rel=1e-6)
    with pytest.raises(MeasureError):
        settled_frequency(edges[:20])


def pump_table(gain, zero):
    volts = np.array([0.3, 0.6, 0.9])
    currents = {"up": (volts, np.full(3, 200e-6)), "down": (volts, np.full(3, -200e-6)),
                "off": (volts, np.full(3, 2e-9)), "filter": (volts, np.full(3, 1e-9))}
    return blocks.Pump(currents, np.full(3, gain), np.full(3, zero))


def test_model_parameters_take_the_loop_presets():
    values = {"r1": 8e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.2e-12}
    points = [(0.40, 3.00e9), (0.58, 3.06e9), (0.585, 3.061e9), (0.75, 3.10e9)]
    parameters = loopbench.model_parameters((pump_table(240e-6, -6e-12), values, 1.1e-12), 8,
                                            points, 0.584, 2.2e-12, 24.5)
    assert parameters.icp == pytest.approx(240e-6)
    assert parameters.mismatch == pytest.approx(6e-12 / (parameters.reset_pulse + 3e-12))
    assert parameters.leakage == pytest.approx(1e-9)
    assert parameters.c3 == pytest.approx(1.3e-12)
    assert parameters.converter_step() == pytest.approx(2.2e-12)
    assert parameters.band(8).gain_at(0.5825) == pytest.approx(200e6, rel=0.02)


def test_model_parameters_with_a_dead_pump_fail():
    values = {"r1": 8e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.2e-12}
    points = [(0.40, 3.00e9), (0.75, 3.10e9)]
    with pytest.raises(MeasureError):
        loopbench.model_parameters((pump_table(0.0, 0.0), values, 1.1e-12), 8, points, 0.58,
                                   2.2e-12, 24.5)



def test_moved_from_holds_until_the_first_edge_and_step_shift_keeps_its_bounds():
    shifts = loopbench.moved_from(-0.43e-9, 29)
    assert shifts(28) == 0.0 and shifts(29) == -0.43e-9 and shifts(40) == -0.43e-9
    assert loopbench.step_shift(-0.43e-9, 29)(29) == -0.43e-9
    with pytest.raises(MeasureError):
        loopbench.step_shift(0.5e-9, 29)


class HeldPreset:
    """A preset run's first divider edge and the converter's delay at code 0."""

    def __init__(self, first_divider, held=1.372e-9):
        self.first_divider = first_divider
        self.held = held

    def held_delay(self):
        return self.held


def test_in_lock_shift_of_the_typical_preset_run():
    print("typ preset run: divider at 237.266 ns, 1372 ps at code 0, gain 549, 2.372 ps a step")
    delays = 1.350e-9 + 2.372e-12 * np.arange(256)
    shift = in_lock_shift(HeldPreset(237.266e-9), delays, 549, 29)
    # code 137, 325.0 ps past code 0: the converted edge would come at 237.697 ns
    assert shift == pytest.approx(-431.0e-12, abs=0.1e-12)
    print("a later divider edge moves the reference later by as much")
    later = in_lock_shift(HeldPreset(237.566e-9), delays, 549, 29)
    assert later - shift == pytest.approx(300e-12, abs=0.01e-12)
    print("a larger gain asks for an earlier reference")
    assert in_lock_shift(HeldPreset(237.266e-9), delays, 600, 29) < shift


def test_in_lock_shift_refuses_moves_past_the_launch():
    delays = 1.350e-9 + 2.372e-12 * np.arange(256)
    edge = Schedule.edge(29)
    with pytest.raises(MeasureError):
        in_lock_shift(HeldPreset(edge + 1.372e-9 + 325e-12 - 1.5e-9), delays, 549, 29)
    with pytest.raises(MeasureError):
        in_lock_shift(HeldPreset(edge + LAUNCH_MARGIN / 2, held=0.0), np.zeros(256), 549, 29)
    with pytest.raises(MeasureError):
        in_lock_shift(HeldPreset(237.266e-9), delays[:100], 549, 29)
