"""Edges, phase error and lock of a simulated loop"""

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")

    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, divider_edges, period):
    """Divider edge minus its nearest reference edge, one error for each reference edge.

    A positive error means the divider edge came late. A reference edge with no divider edge
    within half a period gets NaN.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasureError("no reference or no divider edges")

    slot = np.searchsorted(divider_edges, reference_edges)
    before = divider_edges[np.clip(slot - 1, 0, divider_edges.size - 1)]
    after = divider_edges[np.clip(slot, 0, divider_edges.size - 1)]
    nearest = np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before)
    error = nearest - reference_edges
    return np.where(np.abs(error) < period / 2, error, np.nan)


def mean_frequency(edges):
    """Frequency from a least-squares line through consecutive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("fewer than three edges")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if period <= 0:
        raise MeasureError("edges are not in time order")
    return 1.0 / period


@dataclass
class LockResult:
    locked: bool
    lock_error_ps: float
    final_phase_ps: float
    frequency_error_ppm: float


def judge_lock(reference_edges, errors, oscillator_edges, target_hz, cycles=20,
               phase_bound=20e-12, frequency_bound_ppm=10.0):
    """Lock over the last cycles reference cycles.

    Locked when every phase error of the window lies within phase_bound of the final phase
    (the window's mean) and the oscillator's mean frequency over the window is within
    frequency_bound_ppm of target_hz.
    """
    errors = np.asarray(errors, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if errors.shape != reference_edges.shape:
        raise MeasureError("one phase error is needed for each reference edge")
    if errors.size < cycles + 1:
        raise MeasureError(f"only {errors.size} reference cycles, {cycles + 1} needed")
    window = errors[-cycles:]

    # a cycle with no divider edge near its reference edge is a slip
    if np.any(np.isnan(window)):
        return LockResult(False, float("inf"), float("nan"), float("nan"))
    final = float(np.mean(window))
    spread = float(np.max(np.abs(window - final)))

    start, stop = reference_edges[-cycles - 1], reference_edges[-1]
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    inside = oscillator_edges[(oscillator_edges >= start) & (oscillator_edges <= stop)]
    frequency = mean_frequency(inside)
    ppm = (frequency / target_hz - 1.0) * 1e6

    locked = spread <= phase_bound and abs(ppm) <= frequency_bound_ppm
    return LockResult(locked, spread * 1e12, final * 1e12, ppm)


def segment_frequencies(edges, segment):
    """Middle time and mean frequency of each segment of the edges that holds four or more."""
    edges = np.asarray(edges, dtype=float)
    bounds = np.arange(edges[0], edges[-1], segment)
    middle, frequency = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size >= 4:
            middle.append((inside[0] + inside[-1]) / 2)
            frequency.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(middle), np.array(frequency)

