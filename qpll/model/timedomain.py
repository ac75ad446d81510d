"""Event-driven loop model"""

import math
from dataclasses import dataclass

import numba
import numpy as np

from qpll.model.parameters import ParameterError

FRACTION_BITS = 24
# Simpson sub-step of the oscillator phase integral, well below the filter's fastest time constant
# (about 0.36 ns with the plan's R3, C2 and C3)
SUBSTEP = 25e-12
NEWTON_STEPS = 30
PHASE_TOLERANCE = 1e-10


@dataclass
class Record:
    """One run, one entry a compared reference edge."""

    time: np.ndarray
    error: np.ndarray
    frequency: np.ndarray
    vtune: np.ndarray
    early: np.ndarray
    code: np.ndarray
    residue: np.ndarray


class Network:
    """State space of the filter, node voltages (c1, cp, vtune), driven by the current into cp."""

    def __init__(self, parameters):
        p = parameters
        matrix = np.array([
            [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0.0],
            [1 / (p.r1 * p.c2), -(1 / p.r1 + 1 / p.r3) / p.c2, 1 / (p.r3 * p.c2)],
            [0.0, 1 / (p.r3 * p.c3), -1 / (p.r3 * p.c3)],
        ])
        drive = np.array([0.0, 1 / p.c2, 0.0])
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 0:
            raise ParameterError("the filter network has complex modes")
        order = np.argsort(-rates.real)
        self.rates = rates.real[order].copy()
        # the network has no path to ground, so one mode is the integrator of the total charge
        self.rates[np.abs(self.rates) < 1e-9 * np.max(np.abs(self.rates))] = 0.0
        self.vectors = vectors.real[:, order].copy()
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ drive

    def modes(self, voltages):
        return self.inverse @ np.asarray(voltages, dtype=float)


@numba.njit(cache=True)
def _advance(modes, rates, drive, current, span, out):
    for i in range(3):
        if rates[i] == 0.0:
            out[i] = modes[i] + drive[i] * current * span
        else:
            decay = math.exp(rates[i] * span)
            out[i] = decay * modes[i] + (decay - 1.0) / rates[i] * drive[i] * current


@numba.njit(cache=True)
def _vtune(modes, row):
    return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]


@numba.njit(cache=True)
def _frequency(vtune, curve, low, high):
    """The band's cubic at vtune, held within low and high."""
    vtune = min(max(vtune, low), high)
    return ((curve[0] * vtune + curve[1]) * vtune + curve[2]) * vtune + curve[3]


@numba.njit(cache=True)
def _phase(modes, rates, drive, row, curve, current, span, scratch, low, high):
    """Oscillator cycles over span by composite Simpson, vtune exact at each node."""
    if span <= 0.0:
        return 0.0
    steps = 2 * max(1, int(math.ceil(span / (2 * SUBSTEP))))
    step = span / steps
    total = _frequency(_vtune(modes, row), curve, low, high)
    for j in range(1, steps + 1):
        _advance(modes, rates, drive, current, j * step, scratch)
        value = _frequency(_vtune(scratch, row), curve, low, high)
        if j == steps:
            total += value
        elif j % 2 == 1:
            total += 4.0 * value
        else:
            total += 2.0 * value
    return total * step / 3.0


@numba.njit(cache=True)
def _run(rates, vectors, drive, modes, curve, phase, up_current, down_current, leakage, reset,
         period, reference, counts, pump_start, times, errors, cycles_out, vtunes):
    """Step through every reference, divider and reset event.

    reference[k] is the converted reference edge k, counts[k] the oscillator count at which divider
    edge k fires. Outputs are written per edge k from 1 on.
    """
    row = vectors[2]
    scratch = np.zeros(3)
    after = np.zeros(3)
    edges = reference.size
    now = 0.0
    up = False
    down = False
    reset_at = np.inf
    next_reference = 1
    next_divider = 1
    next_grid = 1
    divider_time = np.full(edges, np.nan)

    while next_reference < edges or next_divider < edges or next_grid < edges:
        current = leakage
        if up:
            current += up_current
        if down:
            current -= down_current

        # next timed event
        target = np.inf
        kind = 0
        if next_reference < edges and reference[next_reference] < target:
            target, kind = reference[next_reference], 1
        if reset_at < target:
            target, kind = reset_at, 2
        if next_grid < edges and next_grid * period < target:
            target, kind = next_grid * period, 3
        if target == np.inf:
            target = now + period
            kind = 0

        # divider edge first if the oscillator reaches its count before the timed event
        span = target - now
        gained = _phase(modes, rates, drive, row, curve, current, span, scratch, -np.inf, np.inf)
        if next_divider < edges and phase + gained >= counts[next_divider]:
            need = counts[next_divider] - phase
            guess = need / _frequency(_vtune(modes, row), curve, -np.inf, np.inf)
            guess = min(max(guess, 0.0), span)
            for _ in range(NEWTON_STEPS):
                reached = _phase(modes, rates, drive, row, curve, current, guess, scratch,
                                 -np.inf, np.inf)
                _advance(modes, rates, drive, current, guess, after)
                miss = reached - need
                if abs(miss) < PHASE_TOLERANCE:
                    break
                guess -= miss / _frequency(_vtune(after, row), curve, -np.inf, np.inf)
                guess = min(max(guess, 0.0), span)
            _advance(modes, rates, drive, current, guess, after)
            modes[:] = after
            now += guess
            phase = counts[next_divider]
            divider_time[next_divider] = now
            if next_divider >= pump_start:
                down = True
                if up and reset_at == np.inf:
                    reset_at = now + reset
            next_divider += 1
            continue

        _advance(modes, rates, drive, current, span, after)
        modes[:] = after
        phase += gained
        now = target
        if kind == 1:
            times[next_reference] = now
            vtunes[next_reference] = _vtune(modes, row)
            if next_reference >= pump_start:
                up = True
                if down and reset_at == np.inf:
                    reset_at = now + reset
            next_reference += 1
        elif kind == 2:
            up = False
            down = False
            reset_at = np.inf
        elif kind == 3:
            cycles_out[next_grid] = phase
            next_grid += 1

    for k in range(1, edges):
        errors[k] = divider_time[k] - times[k]


def divider_counts(n, edges):
    """Oscillator count at each divider edge and the residue r (VCO periods) of each edge.

    A first-order accumulator of FRACTION_BITS adds the fraction at each division, and its carry
    adds one to the integer part, so count k = k N - r_k exactly.
    """
    whole = math.floor(n)
    word = round((n - whole) * 2**FRACTION_BITS)
    index = np.arange(edges, dtype=np.int64)
    total = index * word
    counts = index * whole + (total >> FRACTION_BITS)
    residue = (total & (2**FRACTION_BITS - 1)) / 2**FRACTION_BITS
    return counts.astype(float), residue, whole + word / 2**FRACTION_BITS


def converter_codes(parameters, residue, gain):
    """Code gain x (1 - r) rounded, gain in codes a VCO period."""
    codes = np.rint(gain * (1.0 - residue)).astype(np.int64)
    return np.clip(codes, 0, len(parameters.converter) - 1)


def simulate(parameters, cycles, band=None, vtune=None, initial_error=0.0, frequency_offset=0.0,
             gain_error=0.0, trim=32, n=None):
    """Run the loop for cycles reference periods from a filter preset.

    The filter starts with every node at vtune (the lock voltage when None), or at the voltage
    that puts the oscillator frequency_offset above its target. The oscillator phase is set so
    that divider edge 1, the first edge the detector compares, comes initial_error late with the
    oscillator at its starting frequency. gain_error scales the converter gain.
    """
    parameters.check()
    n = parameters.n if n is None else n
    if cycles < 2:
        raise ParameterError("a run needs two or more cycles")
    counts, residue, n = divider_counts(n, cycles + 1)
    period = 1 / parameters.f_ref
    target = n * parameters.f_ref
    tuning = parameters.band_for(target) if band is None else parameters.band(band)
    if vtune is None:
        vtune = tuning.vtune_for(target + frequency_offset)
    curve = np.zeros(4)
    coefficients = tuning.curve()
    curve[4 - coefficients.size:] = coefficients
    start_frequency = float(np.polyval(curve, vtune))

    # converter delay of every reference edge
    gain = (1 + gain_error) / (target * parameters.converter_step())
    codes = converter_codes(parameters, residue, gain)
    table = np.asarray(parameters.converter, dtype=float)
    reference = np.arange(cycles + 1) * period + table[codes]

    network = Network(parameters)
    modes = network.modes([vtune, vtune, vtune])
    phase = counts[1] - start_frequency * (reference[1] + initial_error)

    times = np.full(cycles + 1, np.nan)
    errors = np.full(cycles + 1, np.nan)
    cycle_phase = np.full(cycles + 1, np.nan)
    vtunes = np.full(cycles + 1, np.nan)
    cycle_phase[0] = phase
    _run(network.rates, network.vectors, network.drive, modes, curve, phase, parameters.icp_up,
         parameters.icp_down, parameters.leakage, parameters.reset_pulse, period, reference,
         counts, 1, times, errors, cycle_phase, vtunes)
    if np.any(np.isnan(errors[1:])):
        raise ParameterError("a reference edge had no divider edge")

    frequency = np.diff(cycle_phase) / period
    # a higher trim code moves the threshold later, so more divider edges read as early
    threshold = parameters.sampler_offset + (trim - 32) * parameters.trim_step
    return Record(time=times[1:], error=errors[1:], frequency=frequency, vtune=vtunes[1:],
                  early=(errors[1:] < threshold).astype(int), code=codes[1:],
                  residue=residue[1:])
