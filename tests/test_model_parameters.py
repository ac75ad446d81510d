"""Known answers for the model's parameter file"""

import json

import pytest

from qpll.model.parameters import ParameterError, Parameters, Tuning

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_plan_file_round_trip(tmp_path):
    print("reading the plan parameters and writing them back")
    plan = Parameters.load(CASES / "model_parameters_plan.json")
    assert plan == Parameters()
    assert plan.icp == 200e-6 and plan.r1 == 8.2e3 and plan.c1 == 40e-12
    changed = Parameters(icp=180e-6, mismatch=0.02, c3=1.1e-12)
    changed.save(tmp_path / "corner.json")
    again = Parameters.load(tmp_path / "corner.json")
    assert again == changed
    assert again.icp_up == pytest.approx(181.8e-6) and again.icp_down == pytest.approx(178.2e-6)


def test_missing_or_garbled_files_fail(tmp_path):
    for name in ("model_parameters_missing.json", "model_parameters_garbled.json", "nothing.json"):
        print(f"loading {name}")
        with pytest.raises(ParameterError):
            Parameters.load(CASES / name)
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "list.json")
    for bad in (dict(icp=-1e-6), dict(c1=float("nan")), dict(mismatch=1.5),
                dict(converter=[0.0] * 10), dict(tuning=[])):
        with pytest.raises(ParameterError):
            Parameters(**bad).check()


def test_tuning_table():
    print("linear table of 169 MHz/V through 3.00 GHz at 0.575 V")
    tuning = Tuning(4, [0.35, 0.575, 0.80], [3.0e9 - 169e6 * 0.225, 3.0e9, 3.0e9 + 169e6 * 0.225])
    assert tuning.gain_at(0.4) == pytest.approx(169e6, rel=1e-9)
    assert tuning.vtune_for(3.0169e9) == pytest.approx(0.675, abs=1e-9)
    with pytest.raises(ParameterError):
        tuning.vtune_for(3.2e9)
    with pytest.raises(ParameterError):
        Tuning(4, [0.35, 0.575, 0.80], [3.1e9, 3.0e9, 2.9e9]).check()
    with pytest.raises(ParameterError):
        Tuning(4, [0.35, 0.80], [3.0e9]).check()


def test_band_for_picks_the_nearest_band_in_either_order():
    low = Tuning(6, [0.35, 0.8], [2.97e9, 3.04e9])
    high = Tuning(9, [0.35, 0.8], [3.09e9, 3.17e9])
    for order in ([low, high], [high, low]):
        parameters = Parameters(tuning=order)
        assert parameters.band_for(3.00e9).band == 6
        assert parameters.band_for(3.14e9).band == 9
    with pytest.raises(ParameterError):
        Parameters(tuning=[low]).band(9)


def test_pump_zero_kept_with_another_reset_pulse():
    print("a pump 2% weak on up with a 150 ps reset pulse, moved to 90 ps")
    parameters = Parameters(mismatch=-0.02, reset_pulse=150e-12)
    # up is 2% weaker, so the lock error sits where dn makes up 150 ps of the difference
    assert parameters.pump_zero() == pytest.approx(3e-12 / 0.99)
    mismatch = parameters.mismatch_for(90e-12)
    assert mismatch == pytest.approx(-parameters.pump_zero() / (90e-12 + parameters.pump_zero() / 2))
    moved = Parameters(mismatch=mismatch, reset_pulse=90e-12)
    assert moved.pump_zero() == pytest.approx(parameters.pump_zero())
    late = Parameters(mismatch=0.03, reset_pulse=120e-12)
    assert late.pump_zero() == pytest.approx(-0.03 * 120e-12 / 0.985)
    assert Parameters(mismatch=late.mismatch_for(60e-12), reset_pulse=60e-12).pump_zero() == \
        pytest.approx(late.pump_zero())


def test_preset_voltage_is_kept_and_older_files_take_the_mid_window(tmp_path):
    path = tmp_path / "parameters.json"
    Parameters(preset_voltage=0.5639).save(path)
    assert Parameters.load(path).preset_voltage == 0.5639
    table = json.loads(path.read_text())
    del table["preset_voltage"]
    path.write_text(json.dumps(table))
    assert Parameters.load(path).preset_voltage == 0.60
    table["preset_voltage"] = "high"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        Parameters.load(path)
