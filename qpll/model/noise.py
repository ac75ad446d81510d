"""Loop noise sources and their jitter at the output"""

import math

import numpy as np

from qpll.model import linear
from qpll.model.parameters import ParameterError

BOLTZMANN = 1.380649e-23
BAND = (1e4, 1e8)
GRID_POINTS = 600
REFERENCE_FLOOR = -150.0


def band_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def integrated_rms(frequency, density):
    """rms of a one-sided power density (unit^2/Hz) over its frequency grid, by trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ParameterError("a density needs two or more points on its own frequency grid")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ParameterError("a density holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParameterError("the frequency grid is not positive and rising")
    if np.any(density < 0):
        raise ParameterError("a power density can't be negative")
    return math.sqrt(float(np.trapezoid(density, frequency)))


def record_rms(deviation, rate, band=BAND):
    """rms within band of a sampled record (one value a sample at rate), from its periodogram.

    The mean is removed and a Hann window is applied, with its power gain taken out, so a tone
    inside the band keeps its rms and one well outside is dropped.
    """
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or deviation.size < 64:
        raise ParameterError("a record needs 64 or more samples")
    if not np.all(np.isfinite(deviation)):
        raise ParameterError("a record holds a value that is not a number")
    if rate <= 0:
        raise ParameterError("the sample rate must be positive")
    window = np.hanning(deviation.size)
    spectrum = np.fft.rfft((deviation - np.mean(deviation)) * window)
    frequency = np.fft.rfftfreq(deviation.size, 1 / rate)
    power = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window**2))
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ParameterError("the record is too short for the band")
    return math.sqrt(float(np.sum(power[inside]) * rate / deviation.size))


def output_deviation(frequency, rate, n):
    """Output time deviation (s) at each reference period from the oscillator's mean frequency
    over each period: its phase in cycles less the straight line, over its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    cycles = np.cumsum(frequency) / rate
    line = np.polyval(np.polyfit(np.arange(cycles.size), cycles, 1), np.arange(cycles.size))
    return (cycles - line) / (n * rate)


class Loop:
    """The linear loop at one ratio, with transfers of each noise source to the output time."""

    def __init__(self, parameters, kvco, n):
        if kvco <= 0 or n <= 0:
            raise ParameterError("KVCO and N must be positive")
        self.parameters = parameters
        self.kvco = kvco
        self.n = n
        self.f_vco = n * parameters.f_ref

    def gain(self, frequency):
        return linear.open_loop(self.parameters, frequency, self.kvco, self.n)

    def reference(self, frequency):
        """Output time per reference-side time (detector input), G / (1 + G)."""
        gain = self.gain(frequency)
        return gain / (1 + gain)

    def oscillator(self, frequency):
        """Output time per free-running oscillator time, 1 / (1 + G)."""
        return 1 / (1 + self.gain(frequency))

    def filter_node(self, frequency, node, injection):
        """Voltage (V/A) at node ('plate', 'cp' or 'vtune') for a current injected per
        injection, a map of node to sign, with the pump open."""
        p = self.parameters
        names = ("plate", "cp", "vtune")
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        g1, g3 = 1 / p.r1, 1 / p.r3
        result = []
        for value in np.atleast_1d(s):
            matrix = np.array([[g1 + value * p.c1, -g1, 0],
                               [-g1, g1 + g3 + value * p.c2, -g3],
                               [0, -g3, g3 + value * p.c3]])
            drive = np.array([injection.get(name, 0.0) for name in names], dtype=complex)
            result.append(np.linalg.solve(matrix, drive)[names.index(node)])
        return np.array(result) if np.ndim(frequency) else result[0]

    def resistor(self, frequency, role):
        """Output time per noise current (s/A) across R1 (cp to the C1 plate) or R3 (cp to
        vtune)."""
        injection = {"r1": {"cp": -1.0, "plate": 1.0}, "r3": {"cp": -1.0, "vtune": 1.0}}
        if role not in injection:
            raise ParameterError(f"no filter resistor {role!r}")
        vtune = self.filter_node(frequency, "vtune", injection[role])
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.kvco * vtune / (s * self.f_vco) * self.oscillator(frequency)

    # densities of output time, s^2/Hz one-sided
    def reference_density(self, frequency, floor=REFERENCE_FLOOR):
        """A flat phase noise floor (dBc/Hz) of the reference input."""
        input_time = 2 * 10 ** (floor / 10) / (2 * math.pi * self.parameters.f_ref) ** 2
        return input_time * np.abs(self.reference(frequency)) ** 2

    def pump_density(self, frequency, current_density, white, duty):
        """Pump noise current (A^2/Hz one-sided at frequency, white level white) on for duty of
        each reference period. Gating leaves duty of the white part and duty^2 of the slow part."""
        if not 0 < duty <= 1:
            raise ParameterError(f"the pump's on-time fraction {duty} is not within (0, 1]")
        current_density = np.asarray(current_density, dtype=float)
        gated = duty * white + duty**2 * np.maximum(current_density - white, 0.0)
        charge_gain = self.parameters.icp * self.parameters.f_ref
        return gated / charge_gain**2 * np.abs(self.reference(frequency)) ** 2

    def resistor_density(self, frequency, role, resistance, temperature):
        current = 4 * BOLTZMANN * (temperature + 273.15) / resistance
        return current * np.abs(self.resistor(frequency, role)) ** 2

    def edge_density(self, frequency, sigma):
        """White edge jitter of sigma (s rms) on every reference edge."""
        return 2 * sigma**2 / self.parameters.f_ref * np.abs(self.reference(frequency)) ** 2

    def oscillator_density(self, frequency, phase_density):
        """Free-running oscillator phase noise S_phi (rad^2/Hz one-sided) at the output."""
        free = np.asarray(phase_density, dtype=float) / (2 * math.pi * self.f_vco) ** 2
        return free * np.abs(self.oscillator(frequency)) ** 2


def oscillator_phase_density(frequency, weighted, tanks=2):
    """S_phi (rad^2/Hz one-sided) of a free-running oscillator whose white noise current, weighted
    by the sensitivity over the cycle, is weighted (rad/s/sqrt(Hz), the rms over the cycle of
    h(phase) sqrt(S_i(phase))), summed over tanks alike.

    Each tank's phase follows dphi/dt = h(phase) i(t), so S_phi = h_rms^2 S_i / (2 pi f)^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    return tanks * weighted**2 / (2 * math.pi * frequency) ** 2


def single_sideband(phase_density):
    """L(f) in dBc/Hz from S_phi."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def kt_over_c_jitter(capacitance, resistance_slope, trip, temperature):
    """Edge jitter (s rms) of a resistor discharging a capacitor through a threshold: the kT/C
    noise on the capacitor over the slope at the trip point, trip / (R C)."""
    if capacitance <= 0 or resistance_slope <= 0 or trip <= 0:
        raise ParameterError("the ramp's capacitance, resistance and trip must be positive")
    noise = math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    return noise * resistance_slope * capacitance / trip


def worst(results):
    """The result whose first item, its total, is largest."""
    if not results:
        raise ParameterError("no result to pick the worst of")
    return max(results, key=lambda result: result[0])


def power_sum(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ParameterError("jitter shares must be finite and not negative")
    return math.sqrt(float(np.sum(values**2)))


# Fractions of the sweep. Each lies near 24 or 25, inside the two bands that the model bench
# tables, and the set holds fractions within 1/64 of an integer, 1/512 and 0.00005 on both sides.
RATIOS = (24 + 0.00005, 24 + 1 / 512, 24 + 1 / 128, 24 + 1 / 64, 24 + 1 / 16, 24.25,
          24 - 1 / 512, 25 - 1 / 64, 25 - 1 / 512, 25 - 0.00005, 25 + 0.00005, 25 + 1 / 512,
          25 + 1 / 64, 25.12)
SETTLE_CYCLES = 4000
RECORD_CYCLES = 2**15


def deterministic_jitter(parameters, n, gain_error=0.0, simulate=None):
    """Output jitter (s rms, 10 kHz to the reference's Nyquist frequency) of one noiseless model
    run at ratio n, after SETTLE_CYCLES, and the run's mean |phase error| (s)."""
    if simulate is None:
        from qpll.model.timedomain import simulate
    record = simulate(parameters, SETTLE_CYCLES + RECORD_CYCLES, n=n, gain_error=gain_error)
    frequency = record.frequency[SETTLE_CYCLES:]
    deviation = output_deviation(frequency, parameters.f_ref, n)
    error = record.error[SETTLE_CYCLES:]
    return record_rms(deviation, parameters.f_ref), float(np.mean(np.abs(error)))
