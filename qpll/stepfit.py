"""Bandwidth and damping fitted to a step response of the loop

The loop is fitted as the second-order type-II loop that its phase-error samples follow. The
closed-loop transfer and the error transfer are

    H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    E(s) = 1 - H(s) = s^2 / (s^2 + 2 zeta wn s + wn^2)

A phase step of theta (s) at t0 leaves the error theta * L^-1{s / D(s)}, and a fractional
frequency step epsilon leaves epsilon * L^-1{1 / D(s)}, with D(s) = s^2 + 2 zeta wn s + wn^2.
Both terms and a static offset are fitted together, so the same fit serves a phase-step run, a
frequency-step run and the model. The closed-loop -3 dB bandwidth of H is

    w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from qpll.edges import MeasureError

# Plan values: 2.8 MHz closed-loop bandwidth and a damping near 0.9
START_NATURAL = 2 * math.pi * 1.3e6
START_DAMPING = 0.9
FEWEST_POINTS = 12


@dataclass
class StepFit:
    natural: float
    damping: float
    phase: float
    frequency: float
    offset: float
    residual: float

    @property
    def bandwidth(self):
        """Closed-loop -3 dB bandwidth in Hz."""
        spread = 1 + 2 * self.damping**2
        return self.natural * math.sqrt(spread + math.sqrt(spread**2 + 1)) / (2 * math.pi)


def responses(time, natural, damping):
    """Error after a unit phase step and after a unit fractional frequency step, at time >= 0."""
    time = np.asarray(time, dtype=float)
    decay = damping * natural
    if damping < 1 - 1e-6:
        ringing = natural * math.sqrt(1 - damping**2)
        envelope = np.exp(-decay * time)
        sine, cosine = np.sin(ringing * time), np.cos(ringing * time)
        phase = envelope * (cosine - decay / ringing * sine)
        frequency = envelope * sine / ringing
    elif damping > 1 + 1e-6:
        spread = natural * math.sqrt(damping**2 - 1)
        fast, slow = -decay - spread, -decay + spread
        phase = (fast * np.exp(fast * time) - slow * np.exp(slow * time)) / (fast - slow)
        frequency = (np.exp(fast * time) - np.exp(slow * time)) / (fast - slow)
    else:
        envelope = np.exp(-natural * time)
        phase = envelope * (1 - natural * time)
        frequency = envelope * time
    return phase, frequency


def fit_step(time, error, start):
    """Fit natural frequency, damping, both step sizes and the offset to error samples at time.

    time and error are the phase-error samples (s) after the loop was closed at start.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.ndim != 1:
        raise MeasureError("the step samples are not two lists of one length")
    if time.size < FEWEST_POINTS:
        raise MeasureError(f"too few step samples to fit ({time.size})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise MeasureError("the step samples hold a value that is not a number")
    if np.any(np.diff(time) <= 0) or time[0] < start:
        raise MeasureError("the step samples are not in time order after the start")
    elapsed = time - start
    scale = float(np.max(np.abs(error - np.median(error[-4:]))))
    if scale == 0.0:
        raise MeasureError("the step samples do not move")

    def linear(natural, damping):
        phase, frequency = responses(elapsed, natural, damping)
        basis = np.column_stack([phase, frequency * natural, np.ones_like(elapsed)])
        weights, _, _, _ = np.linalg.lstsq(basis, error / scale, rcond=None)
        return basis, weights

    def residual(parameters):
        natural, damping = math.exp(parameters[0]), math.exp(parameters[1])
        basis, weights = linear(natural, damping)
        return basis @ weights - error / scale

    best = None
    for natural in START_NATURAL * np.array([0.5, 1.0, 2.0]):
        for damping in (0.5, START_DAMPING, 1.5):
            solution = optimize.least_squares(residual, [math.log(natural), math.log(damping)],
                                              method="lm", xtol=1e-12, ftol=1e-12)
            cost = float(np.sum(solution.fun**2))
            if best is None or cost < best[0]:
                best = (cost, solution.x)
    natural, damping = math.exp(best[1][0]), math.exp(best[1][1])
    _, weights = linear(natural, damping)
    rms = math.sqrt(best[0] / time.size) * scale
    return StepFit(natural=natural, damping=damping, phase=weights[0] * scale,
                   frequency=weights[1] * natural * scale, offset=weights[2] * scale, residual=rms)


def difference_pct(fit, reference):
    """Larger relative difference of bandwidth and damping, in percent of the reference."""
    bandwidth = abs(fit.bandwidth / reference.bandwidth - 1)
    damping = abs(fit.damping / reference.damping - 1)
    return 100 * max(bandwidth, damping)
