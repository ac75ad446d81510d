"""Model step responses against a loop bench record"""

import numpy as np
import pytest

from qpll.edges import MeasureError
from qpll.model.parameters import Parameters
from qpll.model.steps import compare_steps, model_steps, read_record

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
    assert steps.phase.time.size == 125 and steps.frequency.time.size == 62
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
