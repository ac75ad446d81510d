"""Analog side of the logic bench, from the loop model's equations"""

import math

import numpy as np

from qpll.model.parameters import ParameterError
from qpll.model.timedomain import (NEWTON_STEPS, PHASE_TOLERANCE, Network, _advance, _frequency,
                                   _phase, _vtune)

VLOW = 0.40
VHIGH = 0.80
VMID = 0.60
# Keep the filter nodes and the oscillator's curve within the tuning table widened by a tenth of
# its span either way, where every band's cubic still rises. The model has no pump or varactor
# data beyond it, and a cubic taken further turns over and runs the loop away.
WIDEN = 0.1


class Analog:
    """Filter, pump, oscillator and converter between two events.

    The filter and the oscillator phase follow the model: exact modes of the network under a
    constant pump current, and the phase as the Simpson integral of the band's cubic. Both are
    held within the tuning table's span widened by WIDEN.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        network = Network(parameters)
        self.network = network
        self.rates = network.rates
        self.drive = network.drive
        self.row = np.ascontiguousarray(network.vectors[2])
        self.modes = network.modes([VMID] * 3)
        self.scratch = np.zeros(3)
        self.after = np.zeros(3)
        self.low = max(t.vtune[0] - WIDEN * (t.vtune[-1] - t.vtune[0]) for t in parameters.tuning)
        self.high = min(t.vtune[-1] + WIDEN * (t.vtune[-1] - t.vtune[0])
                        for t in parameters.tuning)
        self.curves = {}
        for tuning in parameters.tuning:
            coefficients = tuning.curve()
            curve = np.zeros(4)
            curve[4 - coefficients.size:] = coefficients
            self.curves[tuning.band] = curve
            slope = np.polyval(np.polyder(curve), np.linspace(self.low, self.high, 41))
            if np.any(slope <= 0):
                raise ParameterError(f"band {tuning.band} does not rise from {self.low:.3f} to "
                                     f"{self.high:.3f} V")
        self.table = np.asarray(parameters.converter, dtype=float)
        self.scale = 1.0
        self.phase = 0.0
        self.up = False
        self.down = False
        self.reset_at = math.inf
        self.preset = None
        self.band = 8
        self.awake = False
        self.standby_leakage = None

    # Held filter and pump state
    def hold(self, preset):
        """Tie every filter node to the preset voltage (None releases the filter).

        The detector keeps its state, as the preset switches act on the filter alone, so that a
        divider edge in the last cycle of the preset still pairs with its reference edge.
        """
        self.preset = preset
        if preset is not None:
            self.modes = self.network.modes([preset] * 3)

    def current(self):
        if self.preset is not None:
            return 0.0
        # The oscillator sleeps only in standby and before a start, where the whole vtune node
        # leaks at its own measured rate
        if not self.awake and self.standby_leakage is not None:
            return self.standby_leakage
        amps = self.parameters.leakage
        if self.up:
            amps += self.parameters.icp_up
        if self.down:
            amps -= self.parameters.icp_down
        return amps

    def vtune(self):
        return float(_vtune(self.modes, self.row))

    def frequency(self):
        if not self.awake:
            return 0.0
        return float(_frequency(_vtune(self.modes, self.row), self.curves[self.band], self.low,
                                self.high))

    def delay(self, code):
        return float(self.table[code]) * self.scale

    # Time steps
    def gained(self, span):
        if not self.awake or span <= 0:
            return 0.0
        return float(_phase(self.modes, self.rates, self.drive, self.row, self.curves[self.band],
                            self.current(), span, self.scratch, self.low, self.high))

    def advance(self, span):
        if span <= 0:
            return
        self.phase += self.gained(span)
        if self.preset is None:
            _advance(self.modes, self.rates, self.drive, self.current(), span, self.after)
            self.modes[:] = self.after
            volts = self.network.vectors @ self.modes
            if volts.min() < self.low or volts.max() > self.high:
                self.modes = self.network.inverse @ np.clip(volts, self.low, self.high)

    def reach(self, count, span):
        """Time within span at which the phase reaches count, or None."""
        if not self.awake or self.phase + self.gained(span) < count:
            return None
        need = count - self.phase
        curve = self.curves[self.band]
        amps = self.current()
        guess = min(max(need / self.frequency(), 0.0), span)
        for _ in range(NEWTON_STEPS):
            reached = _phase(self.modes, self.rates, self.drive, self.row, curve, amps, guess,
                             self.scratch, self.low, self.high)
            _advance(self.modes, self.rates, self.drive, amps, guess, self.after)
            miss = reached - need
            if abs(miss) < PHASE_TOLERANCE:
                break
            guess -= miss / _frequency(_vtune(self.after, self.row), curve, self.low, self.high)
            guess = min(max(guess, 0.0), span)
        return guess

    # Detector
    def reference_edge(self, now):
        self.up = True
        if self.down and self.reset_at == math.inf:
            self.reset_at = now + self.parameters.reset_pulse

    def divider_edge(self, now):
        self.down = True
        if self.up and self.reset_at == math.inf:
            self.reset_at = now + self.parameters.reset_pulse

    def detector_reset(self):
        self.up = self.down = False
        self.reset_at = math.inf

    def detector_off(self):
        self.detector_reset()
