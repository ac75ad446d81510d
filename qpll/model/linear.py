"""Linear loop gain, bandwidth and phase margin"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from qpll.model.parameters import ParameterError


@dataclass
class Figures:
    bandwidth: float
    phase_margin: float
    crossover: float
    kvco: float
    n: float


def filter_polynomials(parameters):
    """Numerator and denominator (highest power first) of the pump-current-to-vtune impedance.

    The network is R1 in series with C1, in parallel with C2 at cp, and R3 from cp into C3 at
    vtune. C3 loads cp through R3, so the impedance at vtune is

        Z(s) = (1 + s R1 C1) / (s [C1 (1 + s R3 C3) + C2 (1 + s R1 C1)(1 + s R3 C3) + C3 (1 + s R1 C1)])
    """
    p = parameters
    zero = np.array([p.r1 * p.c1, 1.0])
    third = np.array([p.r3 * p.c3, 1.0])
    pole = np.polyadd(np.polyadd(p.c1 * third, p.c2 * np.polymul(zero, third)), p.c3 * zero)
    return zero, np.polymul(pole, [1.0, 0.0])


def impedance(parameters, frequency):
    numerator, denominator = filter_polynomials(parameters)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def open_loop(parameters, frequency, kvco, n):
    """G(j 2 pi f) = Icp / (2 pi) Z 2 pi KVCO / (N s) exp(-s T_ref / 2).

    The detector samples the phase once a reference period, which is taken as a delay of half a
    period.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    delay = np.exp(-s / (2 * parameters.f_ref))
    return parameters.icp * impedance(parameters, frequency) * kvco / (n * s) * delay


def open_loop_phase(parameters, frequency, kvco, n):
    """Phase of G in degrees, unwrapped: -180 from the two integrators, the zero's lead, the
    filter poles' lag and the delay's lag."""
    numerator, denominator = filter_polynomials(parameters)
    omega = 2 * math.pi * frequency
    lead = math.degrees(math.atan(omega * numerator[0] / numerator[1]))
    lag = sum(math.degrees(np.angle(1j * omega - root)) for root in np.roots(denominator[:-1]))
    return -180.0 + lead - lag - math.degrees(omega / (2 * parameters.f_ref))


def closed_loop(parameters, frequency, kvco, n):
    gain = open_loop(parameters, frequency, kvco, n)
    return gain / (1 + gain)


def _bracket(function, low=1e3, high=1e9, points=400):
    """Highest grid frequency at which function turns from positive to negative, refined."""
    grid = np.geomspace(low, high, points)
    values = np.array([function(f) for f in grid])
    turns = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if turns.size == 0:
        raise ParameterError("no crossing found between 1 kHz and 1 GHz")
    index = turns[0]
    return optimize.brentq(function, grid[index], grid[index + 1], xtol=1.0, rtol=1e-12)


def figures(parameters, kvco, n):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg) and unity-gain crossover (Hz)."""
    if kvco <= 0 or n <= 0:
        raise ParameterError("KVCO and N must be positive")
    crossover = _bracket(lambda f: abs(open_loop(parameters, f, kvco, n)) - 1.0)
    margin = 180.0 + open_loop_phase(parameters, crossover, kvco, n)
    bandwidth = _bracket(lambda f: abs(closed_loop(parameters, f, kvco, n)) - math.sqrt(0.5))
    return Figures(bandwidth, margin, crossover, kvco, n)


def range_ends(parameters, ends=(24.00, 25.12)):
    """Figures at each end of the range, with the local KVCO of the band that holds it."""
    result = []
    for n in ends:
        target = n * parameters.f_ref
        tuning = parameters.band_for(target)
        kvco = tuning.gain_at(tuning.vtune_for(target))
        result.append(figures(parameters, kvco, n))
    return result


def _delay_pade(parameters):
    """Second-order Pade form of exp(-s T_ref / 2)."""
    tau = 0.5 / parameters.f_ref
    return np.array([tau**2 / 12, -tau / 2, 1.0]), np.array([tau**2 / 12, tau / 2, 1.0])


def step_error(parameters, kvco, n, time, phase=0.0, frequency=0.0):
    """Phase error (s, divider late positive) after a reference phase step of phase seconds and
    an oscillator frequency offset of frequency (Hz) at time 0, both with the sampling delay.

    The phase step leaves phase x 1 / (1 + G). The offset advances the divider by
    frequency / f_vco of the elapsed time, which the loop takes out through the same 1 / (1 + G).
    """
    zero, pole = filter_polynomials(parameters)
    delay_top, delay_bottom = _delay_pade(parameters)
    forward = np.polymul(parameters.icp * kvco / n * zero, delay_top)
    backward = np.polymul(np.polymul(pole, [1.0, 0.0]), delay_bottom)
    # E = 1 / (1 + G) = backward / (backward + forward)
    closed = np.polyadd(backward, forward)
    time = np.asarray(time, dtype=float)
    result = np.zeros_like(time)
    if phase:
        result += phase * _step(backward, closed, time)
    if frequency:
        ramp = -frequency / (n * parameters.f_ref)
        result += ramp * _step(backward, np.polymul(closed, [1.0, 0.0]), time)
    return result


def _step(numerator, denominator, time):
    grid = np.linspace(0.0, float(np.max(time)), 20001)
    _, response = signal.step((numerator, denominator), T=grid)
    return np.interp(time, grid, response)
