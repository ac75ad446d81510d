"""Model step responses for the comparison with transistor runs"""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qpll.edges import MeasureError
from qpll.loopbench import FREQUENCY_STEP, FREQUENCY_TIME, LOOP_TIME, N_TARGET, PHASE_STEP
from qpll.model.timedomain import simulate
from qpll.stepfit import difference_pct, fit_step


@dataclass
class Steps:
    phase: object
    frequency: object
    phase_fit: object
    frequency_fit: object


def model_steps(parameters, n=N_TARGET, phase_step=PHASE_STEP, frequency_step=FREQUENCY_STEP,
                phase_time=LOOP_TIME, frequency_time=FREQUENCY_TIME, gain_error=0.0):
    """The loop bench's two runs on the model, and the fit of each.

    The phase step leaves the divider phase_step late at the first compared edge with the filter
    at the lock voltage. The frequency step presets the filter frequency_step / KVCO above it,
    with KVCO local at the lock voltage, and starts in phase. gain_error is the converter gain's
    offset from one VCO period, as a fraction.
    """
    target = n * parameters.f_ref
    tuning = parameters.band_for(target)
    lock = tuning.vtune_for(target)
    offset = frequency_step / tuning.gain_at(lock)
    period = 1 / parameters.f_ref
    phase = simulate(parameters, int(round(phase_time / period)), band=tuning.band, vtune=lock,
                     initial_error=phase_step, gain_error=gain_error, n=n)
    frequency = simulate(parameters, int(round(frequency_time / period)), band=tuning.band,
                         vtune=lock + offset, gain_error=gain_error, n=n)
    return Steps(phase, frequency, fit_step(phase.time, phase.error, phase.time[0]),
                 fit_step(frequency.time, frequency.error, frequency.time[0]))


def read_record(path):
    """Times (s) and phase errors (s) of a loop bench record (time_s, phase_error_ps, ...)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        time = np.array([float(row["time_s"]) for row in rows])
        error = np.array([float(row["phase_error_ps"]) for row in rows]) * 1e-12
    except (OSError, KeyError, TypeError, ValueError) as failure:
        raise MeasureError(f"cannot read the step record {path}: {failure}") from failure
    if time.size == 0:
        raise MeasureError(f"the step record {path} is empty")
    return time, error


@dataclass
class Comparison:
    model: Steps
    phase_fit: object
    frequency_fit: object

    @property
    def errors(self):
        """Larger relative difference (%) of bandwidth and damping for each step."""
        return {"phase_step": difference_pct(self.model.phase_fit, self.phase_fit),
                "freq_step": difference_pct(self.model.frequency_fit, self.frequency_fit)}


def record_fit(record):
    if isinstance(record, (str, Path)):
        record = read_record(record)
    time, error = (np.asarray(values, dtype=float) for values in record)
    if time.size and not np.all(np.isfinite(error)):
        raise MeasureError("a cycle of the step record has no phase error")
    return fit_step(time, error, time[0] if time.size else 0.0)


def compare_runs(parameters, phase_record, frequency_record, n=N_TARGET, **presets):
    """The model's steps and the fits of both transistor records (times and errors, or a path to
    a loop bench record). presets go to model_steps."""
    phase_fit = record_fit(phase_record)
    frequency_fit = record_fit(frequency_record)
    return Comparison(model_steps(parameters, n, **presets), phase_fit, frequency_fit)


def compare_steps(parameters, phase_record, frequency_record, n=N_TARGET, **presets):
    """Larger relative difference (%) of fitted bandwidth and damping between the model and each
    transistor record, the transistor fit taken as the reference."""
    return compare_runs(parameters, phase_record, frequency_record, n, **presets).errors
