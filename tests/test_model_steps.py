"""Model step responses against a loop bench record"""

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.loopbench import FREQUENCY_TIME, LOOP_TIME
from qpll.model.parameters import Parameters
from qpll.model.steps import compare_runs, compare_steps, model_steps, read_record

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write_record(path, record):
    lines = ["time_s,phase_error_ps,vtune_v"]
    lines += [f"{t:.6e},{e * 1e12:.3f},{v:.5f}" for t, e, v in zip(record.time, record.error, record.vtune)]
    path.write_text("\n".join(lines) + "\n")


def test_model_steps_start_as_the_loop_bench():
    steps = model_steps(Parameters())
    assert steps.phase.error[0] == pytest.approx(50e-12, abs=0.01e-12)
    assert abs(steps.frequency.error[0]) < 0.01e-12
    assert steps.frequency.frequency[0] == pytest.approx(24.56 * 125e6 + 1.5e6, rel=2e-6)
    assert steps.phase.time.size == round(LOOP_TIME * 125e6)
    assert steps.frequency.time.size == round(FREQUENCY_TIME * 125e6)
    print(f"phase step {steps.phase_fit.bandwidth / 1e6:.2f} MHz, damping {steps.phase_fit.damping:.2f}")
    assert 2.0e6 < steps.phase_fit.bandwidth < 3.2e6


def test_comparison_passes_the_same_loop_and_fails_a_faster_one(tmp_path):
    same = model_steps(Parameters())
    write_record(tmp_path / "lock.csv", same.phase)
    write_record(tmp_path / "frequency_step.csv", same.frequency)
    result = compare_steps(Parameters(), tmp_path / "lock.csv", tmp_path / "frequency_step.csv")
    assert result["phase_step"] < 1 and result["freq_step"] < 1

    # about 30% more bandwidth in the transistor loop, and in the model
    faster = model_steps(Parameters(icp=340e-6))
    ratio = faster.phase_fit.bandwidth / same.phase_fit.bandwidth
    print(f"faster loop: {ratio:.2f} times the bandwidth")
    assert ratio > 1.25
    records = ((faster.phase.time, faster.phase.error), (faster.frequency.time, faster.frequency.error))
    assert min(compare_steps(Parameters(), *records).values()) > 20
    records = ((same.phase.time, same.phase.error), (same.frequency.time, same.frequency.error))
    assert min(compare_steps(Parameters(icp=340e-6), *records).values()) > 20


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_record(CASES / "model_step_garbled.csv")
    with pytest.raises(MeasureError):
        read_record(CASES / "no_such_record.csv")
    with pytest.raises(MeasureError):
        compare_steps(Parameters(), (np.arange(5.0), np.zeros(5)), (np.arange(5.0), np.zeros(5)))


def scaled(record, factor):
    """The record with its loop factor times wider: time from the first sample divided by it."""
    return (record.time[0] + (record.time - record.time[0]) / factor, record.error)


def test_record_of_a_wider_or_narrower_loop_gives_its_known_difference():
    print("comparing the model with its own steps sped up and slowed down by 30%")
    same = model_steps(Parameters())
    wider = compare_steps(Parameters(), scaled(same.phase, 1.3), scaled(same.frequency, 1.3))
    print(f"record 30% wider: {wider}")
    for value in wider.values():
        assert value == pytest.approx(100 * (1 - 1 / 1.3), abs=1.5)
    narrower = compare_steps(Parameters(), scaled(same.phase, 1 / 1.3),
                             scaled(same.frequency, 1 / 1.3))
    print(f"model 30% wider than the record: {narrower}")
    for value in narrower.values():
        assert value == pytest.approx(30, abs=1.5)


def test_comparison_takes_the_converter_gain_and_the_record_length():
    print("passing a gain error and shorter runs to the model")
    same = model_steps(Parameters())
    records = ((same.phase.time[:100], same.phase.error[:100]),
               (same.frequency.time[:50], same.frequency.error[:50]))
    comparison = compare_runs(Parameters(), *records, phase_time=100 / 125e6,
                              frequency_time=50 / 125e6)
    assert comparison.model.phase.time.size == 100 and comparison.model.frequency.time.size == 50
    assert max(comparison.errors.values()) < 0.5
    # the frequency-step fit moves with the length of the record, so the lengths must match
    assert compare_steps(Parameters(), *records)["freq_step"] > 5

    gained = compare_runs(Parameters(), *records, gain_error=0.002, phase_time=100 / 125e6,
                          frequency_time=50 / 125e6)
    assert np.any(gained.model.phase.code != comparison.model.phase.code)


def test_record_with_a_missing_cycle_fails():
    print("refusing a record with a cycle that has no phase error")
    same = model_steps(Parameters())
    error = same.phase.error.copy()
    error[10] = np.nan
    with pytest.raises(MeasureError):
        compare_steps(Parameters(), (same.phase.time, error),
                      (same.frequency.time, same.frequency.error))
