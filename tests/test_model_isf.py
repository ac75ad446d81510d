"""Impulse sensitivity from kick records, and the noise runs' readers"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.model import isf

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 3.05e9
CHARGE = 10e-15
# h(phase) = A sin(phase) + B in rad/C
A = -2.0e12
B = 0.3e12


def records(gain_a=A, gain_b=B, slip=0.0):
    time = np.arange(0.0, isf.ISF_STOP + 20e-12, 0.5e-12)
    phase = 2 * math.pi * FREQUENCY * time
    shift = np.zeros_like(time)
    for moment in isf.kick_times():
        at = 2 * math.pi * FREQUENCY * moment % (2 * math.pi)
        shift += np.where(time > moment, (gain_a * math.sin(at) + gain_b) * CHARGE, 0.0)
    shift += np.where(time > isf.SETTLE, slip, 0.0)

    def vectors(theta):
        return {"time": time,
                "v(ip)": 0.6 + 0.4 * np.sin(theta), "v(in)": 0.6 - 0.4 * np.sin(theta),
                "v(qp)": 0.6 - 0.4 * np.cos(theta), "v(qn)": 0.6 + 0.4 * np.cos(theta)}
    return vectors(phase), vectors(phase + shift)


def test_synthetic_kicks_give_their_isf():
    for gain_a, gain_b in ((A, B), (-A, -B)):
        reference, kicked = records(gain_a, gain_b)
        phases, steps, period = isf.phase_steps(reference, kicked)
        assert period == pytest.approx(1 / FREQUENCY, rel=1e-4)
        sorted_phases, gains = isf.sensitivity(phases, steps, CHARGE)
        assert np.allclose(gains, gain_a * np.sin(sorted_phases) + gain_b, atol=0.02 * abs(gain_a))
        rms, mean = isf.isf_figures(sorted_phases, gains)
        print(f"A {gain_a:.2e}, B {gain_b:.2e}: rms {rms:.4e}, mean {mean:.4e} rad/C")
        assert rms == pytest.approx(math.sqrt(gain_a**2 / 2 + gain_b**2), rel=0.05)
        assert mean == pytest.approx(gain_b, rel=0.1)


def test_kick_phases_spread_over_the_cycle():
    reference, kicked = records()
    phases, _, _ = isf.phase_steps(reference, kicked)
    assert np.max(np.diff(np.sort(phases))) < 2 * math.pi / isf.KICKS * 2.5


def test_slipped_or_short_run_fails():
    reference, kicked = records(slip=2.0)
    with pytest.raises(MeasureError):
        isf.phase_steps(reference, kicked)
    reference, kicked = records()
    short = {name: values[: values.size // 2] for name, values in kicked.items()}
    with pytest.raises(MeasureError):
        isf.phase_steps(reference, short)


def test_isf_figures_of_a_sine():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    rms, mean = isf.isf_figures(phases, np.sin(phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert abs(mean) < 1e-9
    with pytest.raises(MeasureError):
        isf.isf_figures(phases[::-1], np.sin(phases))


def test_weighted_rms_with_flat_noise():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    gains = 2 * np.sin(phases)
    points = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    weighted = isf.weighted_rms(phases, gains, points, np.full(8, 4e-24))
    assert weighted == pytest.approx(math.sqrt(2) * 2e-12, rel=1e-3)
    # noise where the sensitivity is zero counts less than noise at its peaks
    quiet = isf.weighted_rms(phases, gains, points, np.array([4e-24, 0, 0, 0, 4e-24, 0, 0, 0]))
    loud = isf.weighted_rms(phases, gains, points, np.array([0, 0, 4e-24, 0, 0, 0, 4e-24, 0]))
    assert loud > 3 * quiet
    with pytest.raises(MeasureError):
        isf.weighted_rms(phases, gains, points, np.full(8, -1.0))


def test_bias_points_follow_the_cycle():
    reference, _ = records()
    phases, voltages = isf.bias_points(reference, 1 / FREQUENCY, 4)
    assert [v[0] for v in voltages] == pytest.approx([0.6, 1.0, 0.6, 0.2], abs=0.01)
    assert [v[2] for v in voltages] == pytest.approx([0.2, 0.6, 1.0, 0.6], abs=0.01)


VCO_DECK = """* Oscillator
.param band=0 vt=0.575 supply=1.2
Ikick_i in ip pulse(0 3m 1e-9 20p 20p 130p 1)
Ikick_q qn qp pulse(0 3m 1.08e-9 20p 20p 130p 1)

.control
set filetype=binary
tran 5.4e-12 1.0e-08 0 5.4e-12
write point0.raw v(ip) v(in)
destroy all
.endc
.end
"""


def kick_charges(deck):
    line = next(line for line in deck.splitlines() if line.startswith("Iisf in ip pwl("))
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line[len("Iisf in ip pwl("):])]
    time, current = np.array(numbers[0::2]), np.array(numbers[1::2])
    return np.trapezoid(current, time)


def test_kick_deck_carries_its_charge():
    deck = isf.kick_deck(VCO_DECK, CHARGE)
    assert f"tran {isf.ISF_STEP:.4e} {isf.ISF_STOP:.4e}" in deck
    assert "v(qp) v(qn)" in deck
    assert kick_charges(deck) == pytest.approx(isf.KICKS * CHARGE, rel=1e-6)
    assert "Iisf" not in isf.kick_deck(VCO_DECK, 0.0)
    with pytest.raises(MeasureError):
        isf.kick_deck(VCO_DECK.replace("tran ", "op "), CHARGE)


def test_tank_noise_deck_holds_the_tank():
    point = type("Point", (), {"band": 12, "vtune": 0.575, "supply": 1.14})()
    deck = isf.tank_noise_deck(VCO_DECK, point, [[0.7, 0.5, 0.6, 0.6], [0.5, 0.7, 0.6, 0.6]], 3e9)
    assert "Ikick" not in deck and ".param band=12 vt=0.57500 supply=1.1400" in deck
    assert deck.count("noise v(ip,in) vhip lin 1") == 2 and "alterparam hip=0.500000" in deck


def test_tank_densities_from_a_log():
    text = (CASES / "noise_tank.log").read_text()
    densities = isf.tank_densities(text, 4)
    assert densities[0] == pytest.approx((2e-11) ** 2 / 4)
    assert densities[3] == pytest.approx((5e-11) ** 2 / 4)
    garbled = (CASES / "noise_tank_garbled.log").read_text()
    with pytest.raises(MeasureError):
        isf.tank_densities(garbled, 4)
    with pytest.raises(MeasureError):
        isf.tank_densities(text, 5)


def test_pump_densities_from_a_log():
    text = "\n".join([f"pump {index} {value}" for index, value in
                      enumerate([4e-11, 3e-11, 2e-11, 2e-11, 2e-11])] + ["ramp 0 1610.5"])
    densities, ramp = isf.pump_densities(text)
    assert densities[0] == pytest.approx(1.6e-21) and ramp == pytest.approx(1610.5)
    with pytest.raises(MeasureError):
        isf.pump_densities(text.replace("pump 4 2e-11", "pump 4"))


def test_tank_capacitance_of_the_coil():
    netlist = ".subckt coil a b ct vss\nL1 a n1 1n ; half\nR1 n1 ct 1.8\nL2 b n2 1n\n.ends coil\n"
    assert isf.tank_capacitance(netlist, 3.07e9) == pytest.approx(
        1 / ((2 * math.pi * 3.07e9) ** 2 * 2e-9), rel=1e-9)
    with pytest.raises(MeasureError):
        isf.tank_capacitance(".subckt coil a b ct vss\nR1 a b 1\n.ends\n", 3.07e9)


def test_ramp_resistor_of_the_converter():
    netlist = (".subckt dtc in out vss\nXR1 ramp foot vss rppd w=2u l=11.2u ; sets the step\n"
               ".ends dtc\n")
    assert isf.ramp_resistor(netlist) == "w=2u l=11.2u"
    with pytest.raises(MeasureError):
        isf.ramp_resistor(".subckt dtc in out vss\n.ends dtc\n")


def test_pump_noise_deck_holds_both_switches_on():
    corner = type("Corner", (), {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.14})()
    deck = isf.pump_noise_deck(corner, 0.514, "w=2u l=11.2u")
    assert "Xup up low vdd 0 sg13g2_inv_2" in deck and "Xdn dn low vdd 0 sg13g2_inv_2" in deck
    assert "Vhold hold 0 dc 0.51400 ac 1" in deck and "noisy=0" in deck
    assert deck.count("noise v(out) vhold lin 1") == len(isf.PUMP_FREQUENCIES)
    assert "Xramp ramp_a ramp_b 0 rppd w=2u l=11.2u" in deck
