"""Known answers for the settling time of a cosim record"""

from pathlib import Path

import numpy as np
import pytest

from qpll.cosim.settling import RecordError, case_figures, read_cases, read_record, settle_time

CASES = Path(__file__).parent / "cases"
TIMES = np.arange(1, 1501) * 8e-9


def test_phase_step_settles_at_the_step():
    errors = np.where(TIMES < 3e-6, 100e-12, 0.0)
    assert settle_time(TIMES, errors, 0.0) == pytest.approx(3e-6)
    assert settle_time(TIMES, -errors, 0.0) == pytest.approx(3e-6)
    assert settle_time(TIMES, errors, 1e-6) == pytest.approx(2e-6)


def test_step_within_the_phase_band_still_moves_the_frequency():
    errors = np.where(TIMES < 3e-6, 15e-12, 0.0)
    assert 2.8e-6 < settle_time(TIMES, errors, 0.0) <= 3e-6
    errors = np.full(TIMES.size, 15e-12)
    assert settle_time(TIMES, errors, 0.0) == pytest.approx(TIMES[0])


def test_frequency_band_holds_a_drift_inside_the_phase_band():
    # 20 ppm for 1 us, all of it within 20 ps of the final phase
    errors = np.where(TIMES < 1e-6, -10e-12 + 20e-12 * TIMES / 1e-6, 10e-12)
    found = settle_time(TIMES, errors, 0.0)
    assert 0.3e-6 < found < 1.0e-6
    assert settle_time(TIMES, -errors, 0.0) == pytest.approx(found)


def test_exponential_tail_is_set_by_its_frequency():
    # within 20 ps after 0.92 us, within 10 ppm over the next 1 us after about 1.1 us
    errors = 200e-12 * np.exp(-TIMES / 0.4e-6)
    assert 1.0e-6 < settle_time(TIMES, errors, 0.0) < 1.3e-6


def test_record_that_keeps_stepping_never_settles():
    errors = np.where((TIMES // 1e-6) % 2 == 0, 0.0, 300e-12)
    errors[-250:] = 0.0
    assert settle_time(TIMES, errors, 0.0) is None
    errors[-260:] = 0.0
    assert settle_time(TIMES, errors, 0.0) == pytest.approx(TIMES[-260])
    assert settle_time(TIMES[:250], np.zeros(250), 0.0) is None
    assert settle_time([], [], 0.0) is None


def test_garbled_records_fail():
    with pytest.raises(RecordError):
        settle_time(TIMES, np.zeros(TIMES.size - 1), 0.0)
    errors = np.zeros(TIMES.size)
    errors[5] = np.nan
    with pytest.raises(RecordError):
        settle_time(TIMES, errors, 0.0)
    with pytest.raises(RecordError):
        settle_time(TIMES[::-1], np.zeros(TIMES.size), 0.0)


def test_cases_of_a_known_run():
    results = case_figures((CASES / "cosim_cases.csv").read_text(),
                           (CASES / "cosim_record.csv").read_text())
    figures = {case["case"]: (round(figure * 1e6, 2), settled) for case, figure, settled in results}
    # in this record the late restart settles in about 1.1 us and the early one in 1.9 us
    late, early = figures["relock_24.5_c0_+276ps"], figures["relock_24.5_c0_-260ps"]
    assert late[1] and early[1]
    assert 0.9 < late[0] < 1.2
    assert 1.8 < early[0] < 2.1
    # a cold lock that never locks reports its span less the time it must hold
    assert figures["cold_25.12_+276ps"] == (30.0, False)


def test_missing_or_garbled_tables_fail():
    cases = (CASES / "cosim_cases.csv").read_text()
    record = (CASES / "cosim_record.csv").read_text()
    with pytest.raises(RecordError):
        read_cases("")
    with pytest.raises(RecordError):
        read_cases(cases.splitlines()[0] + "\n")
    with pytest.raises(RecordError):
        read_cases(cases.replace(",relock,", ",wake,", 1))
    with pytest.raises(RecordError):
        read_cases(cases.replace("start_s", "begin_s"))
    first = cases.splitlines()[1].split(",")
    with pytest.raises(RecordError):
        read_cases(cases.replace(first[3], "nan", 1))
    with pytest.raises(RecordError):
        read_record(record, ["cold_25.12_+276ps"])
    with pytest.raises(RecordError):
        read_record(record.replace("time_s", "moment"), ["relock_24.5_c0_+276ps"])
    with pytest.raises(RecordError):
        case_figures(cases, record.replace("e-10\n", "x\n", 1))
