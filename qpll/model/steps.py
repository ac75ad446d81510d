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
                phase_time=LOOP_TIME, frequency_time=FREQUENCY_TIME):
    """The loop bench's two runs on the model, and the fit of each.

    The phase step leaves the divider phase_step late at the first compared edge with the filter
    at the lock voltage. The frequency step presets the filter frequency_step / KVCO above it,
    with KVCO local at the lock voltage, and starts in phase.
    """
    target = n * parameters.f_ref
    tuning = parameters.band_for(target)
    lock = tuning.vtune_for(target)
    offset = frequency_step / tuning.gain_at(lock)
    period = 1 / parameters.f_ref
    phase = simulate(parameters, int(round(phase_time / period)), band=tuning.band, vtune=lock,
                     initial_error=phase_step, n=n)
    frequency = simulate(parameters, int(round(frequency_time / period)), band=tuning.band,
                         vtune=lock + offset, n=n)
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


def compare_steps(parameters, phase_record, frequency_record, n=N_TARGET):
    """Larger relative difference (%) of fitted bandwidth and damping between the model and each
    transistor record (times and errors, or a path to a loop bench record), the transistor fit
    taken as the reference."""
    steps = model_steps(parameters, n)
    result = {}
    for name, record, model in (("phase_step", phase_record, steps.phase_fit),
                                ("freq_step", frequency_record, steps.frequency_fit)):
        if isinstance(record, (str, Path)):
            record = read_record(record)
        time, error = record
        measured = fit_step(time, error, time[0])
        result[name] = difference_pct(model, measured)
    return result
