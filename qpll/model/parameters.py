"""Loop model parameters"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

F_REF = 125e6
CODES = 256
LATER_KEYS = {"preset_voltage": 0.60}


class ParameterError(Exception):
    """A parameter file or value that the model can't use."""


@dataclass
class Tuning:
    """Oscillator frequency against vtune in one band."""

    band: int
    vtune: list
    frequency: list

    def check(self):
        vtune = np.asarray(self.vtune, dtype=float)
        frequency = np.asarray(self.frequency, dtype=float)
        if vtune.ndim != 1 or vtune.size < 2 or vtune.shape != frequency.shape:
            raise ParameterError(f"band {self.band}: vtune and frequency need two or more "
                                 "points each, of one length")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
            raise ParameterError(f"band {self.band}: the tuning table holds a value that is not a number")
        if np.any(np.diff(vtune) <= 0):
            raise ParameterError(f"band {self.band}: vtune is not rising")
        if np.any(np.diff(frequency) <= 0):
            raise ParameterError(f"band {self.band}: the oscillator does not tune up with vtune")

    def curve(self):
        """Coefficients (highest power first) of the least-squares cubic through the table.

        The varactor groups give an S-shaped curve, on which a quadratic misses the local gain at
        mid-window by about 15%.
        """
        self.check()
        degree = min(3, len(self.vtune) - 1)
        return np.polyfit(np.asarray(self.vtune, dtype=float), np.asarray(self.frequency, dtype=float), degree)

    def frequency_at(self, vtune):
        return float(np.polyval(self.curve(), vtune))

    def gain_at(self, vtune):
        """Local KVCO in Hz/V."""
        return float(np.polyval(np.polyder(self.curve()), vtune))

    def vtune_for(self, frequency):
        """vtune at which the band runs at frequency, by bisection over the table's span."""
        low, high = float(self.vtune[0]), float(self.vtune[-1])
        span = high - low
        low, high = low - 0.25 * span, high + 0.25 * span
        if not self.frequency_at(low) <= frequency <= self.frequency_at(high):
            raise ParameterError(f"band {self.band} does not reach {frequency / 1e9:.4f} GHz")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency_at(middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def plan_tuning():
    """Three bands of 169 MHz/V centred on 3.00, 3.07 and 3.14 GHz, 0.35 to 0.80 V."""
    vtune = [round(float(value), 4) for value in np.linspace(0.35, 0.80, 5)]
    return [Tuning(band, vtune, [centre + 169e6 * (value - 0.575) for value in vtune])
            for band, centre in ((11, 3.00e9), (9, 3.07e9), (7, 3.14e9))]


def plan_converter(step=1.5e-12):
    return [code * step for code in range(CODES)]


@dataclass
class Parameters:
    """What the loop model needs, in SI units. The plan values are the defaults."""

    icp: float = 200e-6
    mismatch: float = 0.0
    leakage: float = 0.0
    r1: float = 8.2e3
    c1: float = 40e-12
    c2: float = 0.5e-12
    r3: float = 1e3
    c3: float = 1.3e-12
    n: float = 24.56
    f_ref: float = F_REF
    tuning: list = field(default_factory=plan_tuning)
    converter: list = field(default_factory=plan_converter)
    reset_pulse: float = 150e-12
    sampler_offset: float = 0.0
    trim_step: float = 0.5e-12
    restart_offset: float = 0.0
    preset_voltage: float = 0.60

    # pump currents
    @property
    def icp_up(self):
        return self.icp * (1 + self.mismatch / 2)

    @property
    def icp_down(self):
        return self.icp * (1 - self.mismatch / 2)

    def band(self, number):
        for tuning in self.tuning:
            if tuning.band == number:
                return tuning
        raise ParameterError(f"no tuning table for band {number}")

    def band_for(self, frequency):
        """The tabled band whose mid-table frequency lies nearest frequency."""
        if not self.tuning:
            raise ParameterError("no tuning table")
        middle = [tuning.frequency_at((tuning.vtune[0] + tuning.vtune[-1]) / 2)
                  for tuning in self.tuning]
        return self.tuning[int(np.argmin(np.abs(np.array(middle) - frequency)))]

    def pump_zero(self):
        """Phase error (s) at which the pump's net charge a cycle is zero.

        The stronger current flows alone for the reset pulse past the later edge, so the zero lies
        where the weaker one makes up that charge.
        """
        return -self.mismatch * self.reset_pulse / (1 - abs(self.mismatch) / 2)

    def mismatch_for(self, reset_pulse):
        """Mismatch that keeps the pump's zero of net charge with another reset pulse."""
        zero = self.pump_zero()
        return -zero / (reset_pulse + abs(zero) / 2)

    def converter_step(self):
        """Least-squares delay a code step of the converter table."""
        codes = np.arange(len(self.converter))
        return float(np.polyfit(codes, np.asarray(self.converter), 1)[0])

    def check(self):
        positive = ("icp", "r1", "c1", "c2", "r3", "c3", "n", "f_ref", "trim_step")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        for name in ("mismatch", "leakage", "reset_pulse", "sampler_offset", "restart_offset"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a number, not {value!r}")
        if not (isinstance(self.preset_voltage, (int, float)) and 0 < self.preset_voltage < 1.5):
            raise ParameterError(f"preset voltage {self.preset_voltage!r} is not a filter voltage")
        if abs(self.mismatch) >= 1:
            raise ParameterError(f"mismatch {self.mismatch} is not a fraction of Icp")
        if self.reset_pulse < 0:
            raise ParameterError("the reset pulse can't be negative")
        if not self.tuning:
            raise ParameterError("no tuning table")
        for tuning in self.tuning:
            tuning.check()
        converter = np.asarray(self.converter, dtype=float)
        if converter.shape != (CODES,) or not np.all(np.isfinite(converter)):
            raise ParameterError(f"the converter table needs {CODES} delays")
        if self.converter_step() <= 0:
            raise ParameterError("the converter delay does not grow with the code")
        return self

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            text = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"cannot read parameters from {path}: {error}") from error
        if not isinstance(text, dict):
            raise ParameterError(f"{path} does not hold a parameter table")
        names = {item.name for item in fields(cls)}
        # files written before the preset voltage was measured keep the logic's mid-window
        for name, value in LATER_KEYS.items():
            text.setdefault(name, value)
        missing, unknown = names - text.keys(), text.keys() - names
        if missing or unknown:
            raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        try:
            text["tuning"] = [Tuning(int(item["band"]), [float(v) for v in item["vtune"]],
                                     [float(f) for f in item["frequency"]])
                              for item in text["tuning"]]
            text["converter"] = [float(delay) for delay in text["converter"]]
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"{path}: garbled tuning or converter table ({error})") from error
        return cls(**text).check()
