"""Settling time of a closed-loop record"""

import csv
import math

import numpy as np

PHASE_BAND = 20e-12
FREQUENCY_BAND = 10e-6
# Read the frequency over 1 us, like a counter's gate, so that the steady code pattern near an
# integer ratio (a 12 ps blip at each wrap of the residue) does not count as frequency error
SLOPE_PAIRS = 125
FINAL_PAIRS = 20
HOLD_PAIRS = 256
PAIR_PERIOD = 8e-9
RECORD_FIELDS = ("case", "cycle", "time_s", "error_s")
CASE_FIELDS = ("case", "kind", "n", "start_s", "end_s", "offset_s", "carry", "standby_s",
               "droop_v", "lock_cycles", "code_misses")


class RecordError(Exception):
    """A record or case table that is missing, garbled or incomplete."""


def settle_time(times, errors, start):
    """Time from start until the loop stays within PHASE_BAND of its final phase and
    FREQUENCY_BAND of its frequency, or None when the record never gets there.

    The final phase is the mean of the last FINAL_PAIRS pairs. The frequency error at a pair is
    the least-squares slope of the phase error over it and the next SLOPE_PAIRS - 1 pairs. The
    loop must hold for HOLD_PAIRS pairs after the settling point, so that a late step of the
    phase is never read as its final value.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise RecordError("times and errors of a record differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise RecordError("a record holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise RecordError("the pair times of a record do not rise")
    if times.size < HOLD_PAIRS:
        return None

    # phase band about the final phase
    final = float(np.mean(errors[-FINAL_PAIRS:]))
    inside = np.abs(errors - final) <= PHASE_BAND

    # frequency from the slope of the phase error over each window
    windows_t = np.lib.stride_tricks.sliding_window_view(times, SLOPE_PAIRS)
    windows_e = np.lib.stride_tricks.sliding_window_view(errors, SLOPE_PAIRS)
    centred_t = windows_t - windows_t.mean(axis=1, keepdims=True)
    centred_e = windows_e - windows_e.mean(axis=1, keepdims=True)
    slopes = np.sum(centred_t * centred_e, axis=1) / np.sum(centred_t**2, axis=1)
    steady = np.abs(slopes) <= FREQUENCY_BAND

    # first pair from which every later pair and window holds
    inside_after = np.logical_and.accumulate(inside[::-1])[::-1]
    steady_after = np.logical_and.accumulate(steady[::-1])[::-1]
    held = (inside_after[:steady.size] & steady_after)[:times.size - HOLD_PAIRS + 1]
    if not held[-1]:
        return None
    return float(times[int(np.argmax(held))] - start)


def _number(row, name, where):
    try:
        value = float(row[name])
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{where}: garbled {name} {row.get(name)!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is {value}")
    return value


def read_cases(text):
    """Rows of the case table, in order, with their numbers parsed."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or set(CASE_FIELDS) - set(reader.fieldnames):
        raise RecordError(f"the case table lacks the columns {CASE_FIELDS}")
    cases = []
    for row in reader:
        where = f"case {row.get('case')!r}"
        if row["kind"] not in ("cold", "relock"):
            raise RecordError(f"{where}: unknown kind {row['kind']!r}")
        case = {"case": row["case"], "kind": row["kind"]}
        for name in CASE_FIELDS[2:]:
            case[name] = _number(row, name, where)
        if case["end_s"] <= case["start_s"]:
            raise RecordError(f"{where}: the record ends before it starts")
        cases.append(case)
    if not cases:
        raise RecordError("the case table is empty")
    if len({case["case"] for case in cases}) != len(cases):
        raise RecordError("a case is named twice in the case table")
    return cases


def read_record(text, names):
    """Pair times and phase errors of each case named, from the closed-loop record."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or set(RECORD_FIELDS) - set(reader.fieldnames):
        raise RecordError(f"the record lacks the columns {RECORD_FIELDS}")
    pairs = {name: [] for name in names}
    for number, row in enumerate(reader, start=2):
        name = row["case"]
        if name not in pairs:
            raise RecordError(f"record line {number}: case {name!r} is not in the case table")
        pairs[name].append((_number(row, "time_s", f"record line {number}"),
                            _number(row, "error_s", f"record line {number}")))
    return {name: (np.array([pair[0] for pair in rows]), np.array([pair[1] for pair in rows]))
            for name, rows in pairs.items()}


def case_figures(cases_text, record_text):
    """Settling time of each case (s), or where it never settles the least time it can take,
    its span less the time it must hold.

    Returns (case, time, settled) for every case, in the table's order.
    """
    cases = read_cases(cases_text)
    records = read_record(record_text, [case["case"] for case in cases])
    results = []
    for case in cases:
        times, errors = records[case["case"]]
        inside = times >= case["start_s"]
        if np.any(times > case["end_s"]) or not np.all(inside):
            raise RecordError(f"case {case['case']}: record pairs outside its span")
        found = settle_time(times, errors, case["start_s"])
        if found is None:
            results.append((case, case["end_s"] - case["start_s"] - HOLD_PAIRS * PAIR_PERIOD,
                            False))
        else:
            results.append((case, found, True))
    return results
