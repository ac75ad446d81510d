"""Known answers for the corner parameters and results of the cosim"""

import json

import numpy as np
import pytest

from qpll.cosim import corner
from qpll.cosim.corner import (CosimError, check_cases, corner_parameters, cosim_failures,
                               full_bank, restart_offsets)
from qpll.model.parameters import ParameterError, Parameters, Tuning

POINTS = [0.35, 0.4625, 0.575, 0.6875, 0.8]


def curve(band, middle, gain=160e6):
    return Tuning(band, list(POINTS), [middle + gain * (v - 0.575) for v in POINTS])


def middles(step=40e6):
    return {band: 2.75e9 + step * band for band in range(16)}


def test_bank_keeps_measured_curves_and_moves_the_others():
    measured = [curve(6, 2.99e9), curve(10, 3.15e9)]
    bank = full_bank(measured, middles())
    assert [tuning.band for tuning in bank] == list(range(16))
    assert bank[6] is measured[0] and bank[10] is measured[1]
    # band 2 takes band 6's curve at 2.83 GHz, its swing scaled by (2.83 / 2.99)^3
    assert bank[2].frequency_at(0.575) == pytest.approx(2.83e9)
    assert bank[2].gain_at(0.575) == pytest.approx(160e6 * (2.83 / 2.99) ** 3, rel=1e-6)
    # band 8 lies as near band 6 as band 10 and takes the lower
    assert bank[8].gain_at(0.575) == pytest.approx(160e6 * (3.07 / 2.99) ** 3, rel=1e-6)
    assert bank[12].gain_at(0.575) == pytest.approx(160e6 * (3.23 / 3.15) ** 3, rel=1e-6)


def test_bank_needs_every_middle_and_a_curve():
    partial = middles()
    del partial[15]
    with pytest.raises(ParameterError):
        full_bank([curve(6, 2.99e9)], partial)
    with pytest.raises(ParameterError):
        full_bank([], middles())


def test_corner_parameters_carry_the_bank_the_offset_and_the_delay():
    base = Parameters(tuning=[curve(6, 2.99e9), curve(10, 3.15e9)])
    model = corner_parameters(base, middles(), 283e-12, 327e-12)
    assert len(model.tuning) == 16 and model.restart_offset == 283e-12
    assert model.converter[0] == pytest.approx(327e-12)
    assert model.converter[255] == pytest.approx(327e-12 + base.converter[255])
    assert model.converter_step() == pytest.approx(base.converter_step())
    assert model.icp == base.icp and model.c1 == base.c1
    assert len(base.tuning) == 2 and base.converter[0] == 0


def test_converter_delays_of_the_kept_run(tmp_path):
    assert corner.converter_delay("typ")[0] == pytest.approx(1350.009e-12)
    assert corner.converter_delay("slow")[0] > corner.converter_delay("fast")[0]
    with pytest.raises(ParameterError):
        corner.converter_delay("nokit")
    path = tmp_path / "delays.json"
    path.write_text(json.dumps({"source": "s", "corners": {"typ": -1e-12}}))
    with pytest.raises(ParameterError):
        corner.converter_delay("typ", path)
    path.write_text("[")
    with pytest.raises(ParameterError):
        corner.converter_delay("typ", path)


def test_restart_offsets_of_the_kept_run():
    (late, early), source = restart_offsets("typ")
    assert late == pytest.approx(283.58e-12) and early == pytest.approx(-269.75e-12)
    assert "schematic" in source
    for name in ("slow", "fast"):
        late, early = restart_offsets(name)[0]
        assert 200e-12 < late < 300e-12 and -300e-12 < early < -200e-12


def test_restart_offsets_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ParameterError):
        restart_offsets("nokit")
    path = tmp_path / "offsets.json"
    path.write_text("{")
    with pytest.raises(ParameterError):
        restart_offsets("typ", path)
    path.write_text(json.dumps({"source": "s", "corners": {"typ": {"late_s": -1e-12,
                                                                   "early_s": 1e-12}}}))
    with pytest.raises(ParameterError):
        restart_offsets("typ", path)
    with pytest.raises(ParameterError):
        restart_offsets("typ", tmp_path / "none.json")


RESULTS = ('<testsuites><testsuite name="qpll.cosim.rows" tests="1">'
           '<testcase classname="qpll.cosim.rows" name="lock_rows" time="60"/>'
           '</testsuite></testsuites>')


def test_cosim_failures():
    assert cosim_failures(RESULTS) == 0
    failed = RESULTS.replace('time="60"/>', 'time="60"><failure message="x"/></testcase>')
    assert cosim_failures(failed) == 1
    with pytest.raises(CosimError):
        cosim_failures("<testsuites>")
    with pytest.raises(CosimError):
        cosim_failures("<testsuites></testsuites>")


def results(offsets, ratios=corner.COLD_RATIOS, carries=(0, 1)):
    cases = [({"kind": "cold", "n": n, "offset_s": offset, "carry": -1}, 1e-5, True)
             for n in ratios for offset in offsets]
    cases += [({"kind": "relock", "n": 24.5, "offset_s": offset, "carry": float(carry)}, 1e-6,
               True) for carry in carries for offset in offsets]
    return cases


def test_check_cases_needs_every_ratio_and_offset_and_a_wake():
    offsets = (280e-12, -270e-12)
    check_cases(results(offsets), offsets)
    with pytest.raises(CosimError):
        check_cases(results(offsets[:1]), offsets)
    with pytest.raises(CosimError):
        check_cases(results(offsets, ratios=corner.COLD_RATIOS[1:]), offsets)
    with pytest.raises(CosimError):
        check_cases(results(offsets, carries=()), offsets)


def test_missing_wakes_name_each_carry_and_offset():
    offsets = (280e-12, -270e-12)
    assert corner.missing_wakes(results(offsets), offsets) == []
    assert corner.missing_wakes(results(offsets, carries=(1,)), offsets) == [
        (0.0, -270e-12), (0.0, 280e-12)]
    only_late = [item for item in results(offsets) if item[0]["offset_s"] > 0]
    assert corner.missing_wakes(only_late, offsets) == [(0.0, -270e-12), (1.0, -270e-12)]


def test_worst_case_is_taken_in_either_order():
    offsets = (280e-12, -270e-12)
    for order in (1, -1):
        cases = results(offsets)[::order]
        for index, (case, _, _) in enumerate(cases):
            if case["kind"] == "relock" and case["carry"] == 0 and case["offset_s"] < 0:
                cases[index] = (case, 1.9e-6, True)
        assert corner.worst(cases, "relock", carry=0) == pytest.approx(1.9e-6)
        assert corner.worst(cases, "relock", carry=1) == pytest.approx(1e-6)
        assert np.isclose(corner.worst(cases, "cold", n=24.56), 1e-5)
