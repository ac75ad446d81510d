"""Known answers for the I/Q measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.iqbench import (coupling_devices, coupling_factor, check_settled, cycle_means,
                          drift_rate, duty_error, formula_error, formula_ratio, i_leads,
                          iq_error, keeps_i_leading, loop_gain, modes, oscillator_variants,
                          phase_lines, quadrature_offset, ring_down_q, scaled, search_step, secant,
                          spacings, window_drift, worst_ratio)
from qpll.model.blocks import subcircuit

CASES = Path(__file__).parent / "cases"
FREQUENCY = 3.07e9
STEP = 1e-12
STOP = 6e-9


def four_phases(shifts, frequency=FREQUENCY, swing=0.25):
    """Nodes ip, in, qp, qn of sines whose differential edges sit at the given phases in
    degrees: I+ at shifts[0], Q+ at shifts[1], I- at shifts[2] and Q- at shifts[3]."""
    time = np.arange(0, STOP, STEP)
    angle = 2 * np.pi * frequency * time

    def pair(rising, falling):
        # positive for the width between its rising and its falling zero crossing
        width = math.radians((falling - rising) % 360)
        centre = math.radians(rising) + width / 2
        return (np.cos(angle - centre) - math.cos(width / 2)) * swing

    i_line, q_line = pair(shifts[0], shifts[2]), pair(shifts[1], shifts[3])
    return {"time": time, "v(ip)": 0.6 + i_line / 2, "v(in)": 0.6 - i_line / 2,
            "v(qp)": 0.6 + q_line / 2, "v(qn)": 0.6 - q_line / 2}


def measured(shifts):
    vectors = four_phases(shifts)
    return spacings(vectors["time"], phase_lines(vectors, ("ip", "in", "qp", "qn")), 1e-9, STOP)


def test_ideal_quadrature_reads_ninety():
    print("ideal four phases")
    rows = measured((0, 90, 180, 270))
    assert rows.shape[1] == 4 and rows.shape[0] >= 10
    assert np.allclose(rows, 90, atol=0.02)
    assert iq_error(rows) < 0.02 and i_leads(rows)


def test_known_answer_of_the_formula():
    print("m = 0.3, Q = 10, 0.1% detuning")
    error = formula_error(10, 0.3, 0.001)
    assert error == pytest.approx(1.91, abs=0.01)
    rows = measured((0, 90 + error, 180, 270 + error))
    assert iq_error(rows) == pytest.approx(error, abs=0.02)
    assert quadrature_offset(rows) == pytest.approx(error, abs=0.02)
    rows = measured((0, 90 - error, 180, 270 - error))
    assert quadrature_offset(rows) == pytest.approx(-error, abs=0.02)


def test_worst_spacing_in_both_orders():
    print("unequal spacings")
    # duty error of I alone: 92, 88, 92, 88
    rows = measured((0, 92, 180, 272))
    assert np.mean(rows, axis=0) == pytest.approx([92, 88, 92, 88], abs=0.03)
    assert iq_error(rows) == pytest.approx(2.0, abs=0.03)
    # larger error in the last spacing, then in the first
    rows = measured((0, 90, 181, 275))
    assert iq_error(rows) == pytest.approx(5.0, abs=0.03)
    rows = measured((0, 95, 184, 270))
    assert iq_error(rows) == pytest.approx(5.0, abs=0.03)


def test_swapped_sequence_is_caught():
    print("Q leading I")
    rows = measured((0, 270, 180, 90))
    assert not i_leads(rows)
    assert np.allclose(np.mean(rows, axis=0), 270, atol=0.03)
    assert iq_error(rows) == pytest.approx(180, abs=0.05)
    assert i_leads(measured((0, 90, 180, 270)))


def test_missing_or_flat_lines_fail():
    print("missing and flat lines")
    vectors = four_phases((0, 90, 180, 270))
    lines = phase_lines(vectors, ("ip", "in", "qp", "qn"))
    with pytest.raises(MeasureError):
        spacings(vectors["time"], lines[:3], 1e-9, STOP)
    flat = [line if index else 1e-4 * line for index, line in enumerate(lines)]
    with pytest.raises(MeasureError):
        spacings(vectors["time"], flat, 1e-9, STOP)
    with pytest.raises(MeasureError):
        spacings(vectors["time"], lines, 7e-9, 8e-9)
    garbled = [line.copy() for line in lines]
    garbled[1][2000] = np.nan
    with pytest.raises(MeasureError):
        spacings(vectors["time"], garbled, 1e-9, STOP)
    with pytest.raises(KeyError):
        phase_lines({"time": vectors["time"], "v(ip)": vectors["v(ip)"]}, ("ip", "in", "qp", "qn"))
    with pytest.raises(MeasureError):
        iq_error(np.zeros((0, 4)))


def test_ratio_and_coupling():
    print("ratio of measured to predicted error")
    # m = 2 Q (f_osc - f_tank) / f_tank = 0.6 with Q = 10
    f_tank = 3.0e9
    f_oscillator = f_tank * (1 + 0.6 / 20)
    assert coupling_factor(10, f_oscillator, f_tank) == pytest.approx(0.6)
    predicted = formula_error(10, 0.6, 0.002)
    assert formula_ratio(predicted, f_oscillator, f_tank, 0.002) == pytest.approx(1.0)
    assert formula_ratio(2 * predicted, f_oscillator, f_tank, 0.002) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        formula_ratio(1.0, f_tank, f_tank, 0.002)
    with pytest.raises(MeasureError):
        formula_ratio(1.0, f_oscillator, f_tank, 0.0)


def test_worst_ratio_on_a_log_scale():
    print("worst ratio")
    assert worst_ratio([0.6, 1.5]) == pytest.approx(0.6)
    assert worst_ratio([1.5, 0.6]) == pytest.approx(0.6)
    assert worst_ratio([0.8, 1.9]) == pytest.approx(1.9)
    assert worst_ratio([1.9, 0.8]) == pytest.approx(1.9)
    for bad in ([], [1.0, 0.0], [1.0, float("nan")], [-1.2]):
        with pytest.raises(MeasureError):
            worst_ratio(bad)


def test_ring_down_gives_the_quality_factor():
    print("ring-down")
    time = np.arange(0, 5e-9, STEP)
    for quality in (6.0, 12.0):
        value = 0.5 * np.exp(-math.pi * FREQUENCY * time / quality) * np.sin(
            2 * np.pi * FREQUENCY * time)
        assert ring_down_q(time, value, 0.5e-9, 4.5e-9) == pytest.approx(quality, rel=0.02)
    growing = 0.01 * np.exp(time / 2e-9) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasureError):
        ring_down_q(time, growing, 0.5e-9, 4.5e-9)


def test_coupling_devices_are_found_and_scaled():
    print("oscillator variants")
    text = (CASES / "iq_qvco_coupling.sp").read_text()
    ports, lines = subcircuit(text, "qvco")
    found = coupling_devices(ports, lines)
    assert sorted(lines[index].split()[0] for index in found) == ["XMcnI", "XMcnQ", "XMcpI",
                                                                  "XMcpQ"]
    line = scaled("XMcpI sip cip ti vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p", 0.75)
    assert line == "XMcpI sip cip ti vss sg13_lv_nmos w=3e-05 l=0.13u ng=15 as=6.15e-12"
    with pytest.raises(MeasureError):
        scaled("XMcpI sip cip ti vss sg13_lv_nmos w=40u l=0.13u ng=20", 0.33)

    variants = oscillator_variants(text, 1.0)
    held = "\n".join(variants["held"])
    assert variants["held"][0].endswith(" hold")
    assert "XMcpI sip hold ti vss sg13_lv_nmos" in held
    assert "XMcpI_replica ti cip ti vss sg13_lv_nmos" in held
    assert "XMcpI sip cip ti vss" in "\n".join(variants["coupled"])


def test_oscillator_without_coupling_fails():
    print("garbled oscillator")
    text = (CASES / "iq_qvco_coupling.sp").read_text()
    with pytest.raises(MeasureError):
        oscillator_variants(text.replace("rppd", "rsil"), 1.0)
    with pytest.raises(MeasureError):
        oscillator_variants(text.replace(".subckt qvco", ".subckt other"), 1.0)


def test_modes_split_the_sequences():
    print("I-leading and Q-leading modes")
    time = np.arange(0, STOP, STEP)
    angle = 2 * np.pi * FREQUENCY * time
    for lead, lag in ((0.3, 0.02), (0.02, 0.3)):
        # I = cos with Q = sin is the I-leading mode, and Q = -sin the Q-leading one
        i_line = (lead + lag) * np.cos(angle)
        q_line = lead * np.sin(angle) - lag * np.sin(angle)
        found = modes(time, i_line, q_line, 1e-9, STOP)
        assert found == pytest.approx((lead, lag), abs=0.003)
    assert keeps_i_leading(0.3, 0.02) and not keeps_i_leading(0.02, 0.3)
    assert not keeps_i_leading(0.005, 0.0001)
    vectors = four_phases((0, 90, 180, 270))
    lead, lag = modes(time, vectors["v(ip)"] - vectors["v(in)"],
                      vectors["v(qp)"] - vectors["v(qn)"], 1e-9, STOP)
    assert lead > 0.2 and lag < 0.002
    with pytest.raises(MeasureError):
        modes(time, 0 * time, np.sin(angle), 1e-9, STOP)


# Settled read of the output drivers

def driver_line(duty_deg, frequency=FREQUENCY, swing=0.25, stop=STOP):
    """Differential output whose time high is half a period plus duty_deg."""
    time = np.arange(0, stop, STEP)
    phase = (time * frequency) % 1.0
    high = phase < 0.5 + duty_deg / 360
    # edges of a few ps, so the crossings fall between samples
    return time, np.where(high, swing, -swing) + 0.02 * swing * np.sin(2 * np.pi * frequency * time)


def test_duty_error_reads_both_signs():
    print("duty error of a driver output")
    for duty in (1.5, -0.7):
        time, line = driver_line(duty)
        assert duty_error(time, line, 1e-9, STOP) == pytest.approx(duty, abs=0.05)
    time, line = driver_line(0.0)
    assert duty_error(time, line, 1e-9, STOP) == pytest.approx(0.0, abs=0.05)


def test_duty_error_of_garbled_lines_fails():
    print("garbled driver outputs")
    time, line = driver_line(1.0)
    with pytest.raises(MeasureError):
        duty_error(time, 1e-4 * line, 1e-9, STOP)
    with pytest.raises(MeasureError):
        duty_error(time, line, 7e-9, 8e-9)
    garbled = line.copy()
    garbled[3000] = np.nan
    with pytest.raises(MeasureError):
        duty_error(time, garbled, 1e-9, STOP)


def test_drift_rate_ignores_the_ripple():
    print("drift of an averaging node under ripple")
    time = np.arange(0, STOP, STEP)
    edges = np.arange(1e-9, STOP, 1 / FREQUENCY)
    for slope in (2e3, -5e2):
        value = 0.65 + slope * time + 0.1e-3 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
        assert drift_rate(time, value, edges) == pytest.approx(slope, rel=0.02)
        means, middles = cycle_means(time, value, edges)
        assert means == pytest.approx(0.65 + slope * middles, abs=2e-7)
    with pytest.raises(MeasureError):
        drift_rate(time, 0.65 + 0 * time, edges[:3])
    garbled = 0.65 + 0 * time
    garbled[100:2000] = np.inf
    with pytest.raises(MeasureError):
        drift_rate(time, garbled, edges)


def test_secant_finds_a_linear_root():
    print("secant step")
    assert secant([(0.0, 2.0), (1.0, -2.0)]) == pytest.approx(0.5)
    assert secant([(5.0, 9.0), (1.0, -2.0), (2.0, 4.0)]) == pytest.approx(4 / 3)
    for bad in ([(1.0, 2.0)], [(0.0, 1.0), (1.0, 1.0)], [(0.0, np.nan), (1.0, 1.0)]):
        with pytest.raises(MeasureError):
            secant(bad)


def linear_driver(difference, common, settled_difference=0.2e-3, duty_at_settled=-0.78,
                  gain=7.5, degrees_per_volt=-3e3, ratio=2 / 3):
    """One run of a driver whose loop is linear: the gap of the node difference falls with
    1 + gain from its settled value, and the common mode settles at 0.61 V."""
    gap = -(1 + gain) * (difference - settled_difference)
    target_plus = common + difference / 2 + gap / 2 + (0.61 - common)
    target_minus = common - difference / 2 - gap / 2 + (0.61 - common)
    return {"nodes": [common + difference / 2, common - difference / 2],
            "means": [target_plus / ratio, target_minus / ratio],
            "duty": duty_at_settled + degrees_per_volt * (difference - settled_difference)}


def test_search_settles_a_linear_loop():
    print("search on a linear loop, known answer")
    steps, ratios = [], [2 / 3, 2 / 3]
    plus, minus = 0.628, 0.628
    for _ in range(2):
        found = linear_driver(plus - minus, (plus + minus) / 2)
        plus, minus, common_gap = search_step(steps, found, ratios)
    assert plus - minus == pytest.approx(0.2e-3, abs=1e-9)
    assert (plus + minus) / 2 == pytest.approx(0.61, abs=1e-9)
    assert common_gap == pytest.approx(0.0, abs=1e-9)
    assert loop_gain(steps) == pytest.approx(7.5, rel=1e-6)
    # a loop far weaker than the first step assumes still lands by the second
    steps = []
    for difference in (0.0, 1e-3):
        found = linear_driver(difference, 0.61, gain=0.5)
        plus, minus, _ = search_step(steps, found, ratios)
    assert plus - minus == pytest.approx(0.2e-3, abs=1e-9)
    assert loop_gain(steps) == pytest.approx(0.5, rel=1e-6)


def test_search_falls_back_when_the_runs_lie_too_close():
    print("search from an operating point near the equilibrium")
    ratios = [2 / 3, 2 / 3]
    # the second run lands 0.2 uV from the first, and a 3 uV error in its gap reads as a
    # gain of the wrong sign
    steps = []
    search_step(steps, linear_driver(0.2018e-3, 0.61), ratios)
    found = linear_driver(0.2016e-3, 0.61)
    found["means"][0] -= 3e-6 * 1.5
    plus, minus, _ = search_step(steps, found, ratios)
    assert not 0 <= loop_gain(steps) <= 50
    assert plus - minus == pytest.approx(0.2016e-3 + (-8.5 * 0.0016e-3 - 3e-6) / 8, abs=1e-10)
    assert abs(plus - minus - 0.2e-3) < 1e-6


def drifting_phases(q_ramp_deg, start=1e-9, stop=STOP):
    """Four phase lines whose Q pair moves linearly by q_ramp_deg from start to stop."""
    time = np.arange(0, stop, STEP)
    angle = 2 * np.pi * FREQUENCY * time
    lag = np.radians(90 + q_ramp_deg * (time - start) / (stop - start))
    i_line, q_line = np.cos(angle), np.cos(angle - lag)
    return time, [i_line, q_line, -i_line, -q_line]


def test_window_drift_reads_a_moving_spacing():
    print("spacings moving over the read window")
    time, lines = drifting_phases(0.0)
    assert window_drift(time, lines, 1e-9, STOP) < 0.005
    assert check_settled(window_drift(time, lines, 1e-9, STOP)) < 0.005
    # Q moves by 0.04 deg over the window, so the halves lie 0.02 deg apart
    for ramp in (0.04, -0.04):
        time, lines = drifting_phases(ramp)
        assert window_drift(time, lines, 1e-9, STOP) == pytest.approx(0.02, abs=0.003)
    # 0.3 deg over the window is a loop that has not settled
    time, lines = drifting_phases(0.3)
    drift = window_drift(time, lines, 1e-9, STOP)
    assert drift == pytest.approx(0.15, abs=0.005)
    with pytest.raises(MeasureError):
        check_settled(drift)


def test_garbled_read_fails():
    print("garbled read window and search input")
    time, lines = drifting_phases(0.0)
    with pytest.raises(MeasureError):
        window_drift(time, lines[:3], 1e-9, STOP)
    with pytest.raises(MeasureError):
        window_drift(time, lines, 5.9e-9, STOP)
    garbled = [line.copy() for line in lines]
    garbled[2][4000] = np.nan
    with pytest.raises(MeasureError):
        window_drift(time, garbled, 1e-9, STOP)
    with pytest.raises(MeasureError):
        check_settled(float("nan"))
    found = linear_driver(0.0, 0.61)
    with pytest.raises(MeasureError):
        search_step([], {**found, "duty": np.nan}, [2 / 3, 2 / 3])
    with pytest.raises(MeasureError):
        search_step([], {**found, "means": found["means"][:1]}, [2 / 3, 2 / 3])
