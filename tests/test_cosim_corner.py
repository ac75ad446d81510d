"""Known answers for the corner parameters and results of the cosim"""

import json

import numpy as np
import pytest

from qpll.cosim import corner
from qpll.cosim.corner import (CosimError, check_cases, corner_parameters, cosim_failures,
                               full_bank, restart_figures)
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


def figures(offset=4e-12):
    table = [1000e-12 + 2e-12 * code for code in range(256)]
    return corner.BlockFigures(table, 100e-12, offset, 1.1e-12, "case")


def test_corner_parameters_carry_the_bank_the_offset_and_the_block_figures():
    base = Parameters(tuning=[curve(6, 2.99e9), curve(10, 3.15e9)], mismatch=-0.02)
    model = corner_parameters(base, middles(), 283e-12, figures(), 0.5639)
    assert len(model.tuning) == 16 and model.restart_offset == 283e-12
    assert model.preset_voltage == 0.5639 and base.preset_voltage == 0.60
    assert model.converter[0] == pytest.approx(1000e-12)
    assert model.converter[255] == pytest.approx(1510e-12)
    assert model.converter_step() == pytest.approx(2e-12)
    assert model.reset_pulse == 100e-12
    assert model.sampler_offset == 4e-12 and model.trim_step == 1.1e-12
    # the pump keeps its zero of net charge, 3.03 ps late, with the shorter reset pulse
    assert model.pump_zero() == pytest.approx(base.pump_zero())
    assert base.pump_zero() == pytest.approx(0.02 * 150e-12 / 0.99)
    assert model.mismatch == pytest.approx(-base.pump_zero() / (100e-12 + base.pump_zero() / 2))
    assert model.icp == base.icp and model.c1 == base.c1
    assert len(base.tuning) == 2 and base.converter[0] == 0 and base.reset_pulse == 150e-12


def test_block_figures_of_the_kept_run():
    typ = corner.block_figures("typ")
    assert typ.converter[0] == pytest.approx(1350.009e-12)
    assert typ.converter[0] == pytest.approx(corner.converter_delay("typ")[0])
    assert typ.reset_pulse == pytest.approx(89.82e-12)
    assert typ.sampler_offset == pytest.approx(5.75412e-12)
    assert typ.trim_step == pytest.approx((35.2899 + 29.0841) / 63 * 1e-12)
    assert "85cc331" in typ.source and "schematic" in typ.source
    slow, fast = corner.block_figures("slow"), corner.block_figures("fast")
    assert slow.converter[0] > typ.converter[0] > fast.converter[0]
    assert slow.trim_step > typ.trim_step > fast.trim_step


def test_block_figures_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ParameterError):
        corner.block_figures("nokit")
    with pytest.raises(ParameterError):
        corner.block_figures("typ", tmp_path / "none.json")
    path = tmp_path / "figures.json"
    path.write_text("{")
    with pytest.raises(ParameterError):
        corner.block_figures("typ", path)
    good = {"converter_s": [1e-9 + 2e-12 * code for code in range(256)], "reset_pulse_s": 9e-11,
            "sampler_thresholds_s": {"0": -3e-11, "32": 5e-12, "63": 3.5e-11}}
    path.write_text(json.dumps({"source": "s", "corners": {"typ": good}}))
    assert corner.block_figures("typ", path).trim_step == pytest.approx(1e-12)
    for spoiled in ({"converter_s": good["converter_s"][:255]},
                    {"converter_s": good["converter_s"][::-1]},
                    {"converter_s": ["x"] * 256},
                    {"reset_pulse_s": -9e-11},
                    {"sampler_thresholds_s": {"0": -3e-11, "63": 3.5e-11}},
                    {"sampler_thresholds_s": {"0": 3.5e-11, "32": 5e-12, "63": -3e-11}}):
        path.write_text(json.dumps({"source": "s", "corners": {"typ": dict(good, **spoiled)}}))
        with pytest.raises(ParameterError):
            corner.block_figures("typ", path)


def test_converter_delay_is_the_table_at_code_0(tmp_path):
    assert corner.converter_delay("typ")[0] == pytest.approx(1350.009e-12)
    assert corner.converter_delay("slow")[0] > corner.converter_delay("fast")[0]
    with pytest.raises(ParameterError):
        corner.converter_delay("nokit")
    path = tmp_path / "figures.json"
    path.write_text("[")
    with pytest.raises(ParameterError):
        corner.converter_delay("typ", path)


def test_restart_figures_of_the_kept_run():
    print("restart figures of the logic bench's typical run")
    typ = restart_figures("typ")
    # envelope of -35.37 + (150.01 .. -158.62) and -7.49 + (150.01 .. -149.57) widened by the gaps
    assert typ.remainder() == pytest.approx(-25.965e-12, abs=0.01e-12)
    assert typ.late == pytest.approx(179.615e-12) and typ.early == pytest.approx(-179.615e-12)
    assert "schematic" in typ.source and "9904146" in typ.source
    assert typ.remainder() == pytest.approx(typ.latency - 4 / 3.07e9)
    assert typ.remainder(3) == pytest.approx(typ.remainder() + 1 / 3.07e9)
    with pytest.raises(ParameterError):
        restart_figures("slow")


def restart_table(**corner_figures):
    figures = {"latency_s": 1.3e-9, "late_s": 140e-12, "early_s": -140e-12}
    figures.update(corner_figures)
    return {"source": "s", "f_vco_hz": 3.07e9, "corners": {"typ": figures}}


def test_restart_figures_missing_or_garbled_fail(tmp_path):
    print("restart figures: a missing corner, a garbled file and swapped or missing fields fail")
    with pytest.raises(ParameterError):
        restart_figures("nokit")
    path = tmp_path / "offsets.json"
    path.write_text("{")
    with pytest.raises(ParameterError):
        restart_figures("typ", path)
    path.write_text(json.dumps(restart_table()))
    assert restart_figures("typ", path).latency == pytest.approx(1.3e-9)
    for bad in ({"late_s": -1e-12, "early_s": 1e-12}, {"latency_s": -1e-9},
                {"latency_s": "NaN"}, {"latency_s": None}):
        path.write_text(json.dumps(restart_table(**bad)))
        with pytest.raises(ParameterError):
            restart_figures("typ", path)
    table = restart_table()
    del table["corners"]["typ"]["latency_s"]
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        restart_figures("typ", path)
    table = restart_table()
    del table["f_vco_hz"]
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        restart_figures("typ", path)
    with pytest.raises(ParameterError):
        restart_figures("typ", tmp_path / "none.json")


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
    # the case record keeps ten digits of each offset
    exact = (3.5201514493e-10, -3.5201514493e-10)
    check_cases(results((3.520151449e-10, -3.520151449e-10)), exact)
    assert corner.missing_wakes(results((3.520151449e-10, -3.520151449e-10)), exact) == []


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


def test_checked_figures_take_the_offset_at_code_32_and_the_chord_step():
    table = [1e-9 + 2e-12 * code for code in range(256)]
    found = corner.checked_figures("typ", table, 90e-12, {0: -30e-12, 32: 6e-12, 63: 33e-12}, "s")
    assert found.sampler_offset == 6e-12
    assert found.trim_step == pytest.approx(1e-12)
    assert found.reset_pulse == 90e-12 and found.converter[255] == pytest.approx(1.51e-9)
    for spoiled in ((table[::-1], 90e-12, {0: -30e-12, 32: 6e-12, 63: 33e-12}),
                    (table[:128], 90e-12, {0: -30e-12, 32: 6e-12, 63: 33e-12}),
                    (table, 0.0, {0: -30e-12, 32: 6e-12, 63: 33e-12}),
                    (table, 90e-12, {0: 33e-12, 32: 6e-12, 63: -30e-12}),
                    (table, 90e-12, {0: -30e-12, 63: 33e-12})):
        with pytest.raises(ParameterError):
            corner.checked_figures("typ", *spoiled, "s")


def test_corner_parameters_refuse_a_preset_outside_the_filter_range():
    base = Parameters(tuning=[curve(6, 2.99e9), curve(10, 3.15e9)])
    for preset in (float("nan"), -0.1, 2.0):
        with pytest.raises(ParameterError):
            corner_parameters(base, middles(), 283e-12, figures(), preset)


# Envelope of the restart over the range ends

def _spread(residual, late, early, gap, frequency=3.0e9):
    from qpll.restartbench import Spread
    return Spread(frequency, residual + 4 / frequency, residual, late, early,
                  max(late, -early), gap, max(late, -early) + gap / 2)


def test_restart_envelope_covers_both_ends():
    from qpll.cosim.corner import restart_envelope
    low = _spread(100e-12, 150e-12, -160e-12, 20e-12)
    high = _spread(200e-12, 460e-12, -150e-12, 10e-12, 3.14e9)
    for spreads in ([low, high], [high, low]):
        found = restart_envelope(spreads, "known", f_vco=3.07e9)
        # latest 200 + 460 + 5 = 665 ps, earliest 100 - 160 - 10 = -70 ps
        assert found.remainder() == pytest.approx(297.5e-12, abs=1e-15)
        assert found.late == pytest.approx(367.5e-12, abs=1e-15)
        assert found.early == pytest.approx(-367.5e-12, abs=1e-15)
        assert found.remainder() + found.late == pytest.approx(665e-12, abs=1e-15)
        assert found.latency == pytest.approx(297.5e-12 + 4 / 3.07e9, abs=1e-15)


def test_restart_envelope_refuses_bad_figures():
    from qpll.cosim.corner import restart_envelope
    with pytest.raises(ParameterError):
        restart_envelope([], "none")
    with pytest.raises(ParameterError):
        restart_envelope([_spread(float("nan"), 1e-10, -1e-10, 0.0)], "nan")
    with pytest.raises(ParameterError):
        restart_envelope([_spread(0.0, -1e-10, -2e-10, 0.0)], "swapped")
