"""Known answers for the cycles bench's own measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from qpll import registers
from qpll.cyclesbench import (WAKE_WAIT, WakeSchedule, charge_zero, cycle_charges,
                              division_check, follows_accumulator, judged_signs, paired_errors,
                              printed_values, signs_right)
from qpll.edges import MeasureError
from qpll.loopbench import T_REF, T_VCO, Schedule

CASES = Path(__file__).parent / "cases"
FRAC = registers.fraction_words(24.56)[1]


def accumulator_ratios(count, residue=0, nint=24, frac=FRAC):
    ratios = []
    for _ in range(count):
        total = residue + frac
        ratios.append(nint + (total >> 24))
        residue = total & ((1 << 24) - 1)
    return ratios


def edges_for(ratios, start=10e-9):
    """Oscillator edges and the divider edges that count them out."""
    oscillator = start + T_VCO * np.arange(1, sum(ratios) + 40)
    divider = [start + 0.3 * T_VCO]
    for ratio in ratios:
        divider.append(divider[-1] + ratio * T_VCO)
    return np.array(divider), oscillator


# division counting

def test_division_count_matches_the_accumulator():
    print("counting a clean run of 12 divisions")
    ratios = accumulator_ratios(12, residue=5_000_000)
    assert set(ratios) == {24, 25}
    divider, oscillator = edges_for(ratios)
    assert division_check(divider, oscillator, [{ratio} for ratio in ratios])
    assert follows_accumulator(ratios, 24, FRAC)


def test_division_count_catches_a_missing_oscillator_edge():
    print("removing one oscillator edge inside the fifth division")
    ratios = accumulator_ratios(12)
    divider, oscillator = edges_for(ratios)
    inside = np.flatnonzero((oscillator > divider[4]) & (oscillator < divider[5]))
    oscillator = np.delete(oscillator, inside[3])
    assert not division_check(divider, oscillator, [{ratio} for ratio in ratios])


def test_division_count_catches_a_missing_divider_edge():
    print("removing the seventh divider edge")
    ratios = accumulator_ratios(12)
    divider, oscillator = edges_for(ratios)
    assert not division_check(np.delete(divider, 6), oscillator, [{ratio} for ratio in ratios])


def test_ratio_read_window_accepts_either_value():
    ratios = accumulator_ratios(6)
    divider, oscillator = edges_for(ratios)
    programmed = [{ratio} for ratio in ratios]
    programmed[2] = {ratios[2], ratios[2] + 1}
    assert division_check(divider, oscillator, programmed)


def test_accumulator_sequence_refuses_a_swapped_pair():
    ratios = accumulator_ratios(10, residue=123_456)
    index = next(k for k in range(9) if ratios[k] != ratios[k + 1])
    swapped = list(ratios)
    swapped[index], swapped[index + 1] = swapped[index + 1], swapped[index]
    assert follows_accumulator(ratios, 24, FRAC)
    assert not follows_accumulator(swapped, 24, FRAC)
    assert not follows_accumulator([24] * 10, 24, FRAC)
    assert not follows_accumulator([], 24, FRAC)


def test_division_count_refuses_empty_input():
    with pytest.raises(MeasureError):
        division_check([], [1e-9, 2e-9], [])
    with pytest.raises(MeasureError):
        division_check([1e-9, 9e-9], [], [{24}])


# sign of the pump charge

def test_sign_with_unequal_offsets_in_both_orders():
    print("late 60 ps against early 35 ps, in both orders")
    late, early = np.full(10, 60e-12), np.full(10, -35e-12)
    right = np.concatenate([late * 5e-5, early * 5e-5])
    for errors, charges in ((np.concatenate([late, early]), right),
                            (np.concatenate([early, late]), right[::-1].copy())):
        assert signs_right(errors, charges)
        assert not signs_right(errors, -charges)


def test_sign_catches_one_wrong_cycle():
    errors = np.concatenate([np.full(10, 60e-12), np.full(10, -60e-12)])
    charges = errors * 5e-5
    charges[13] = 1e-16
    assert not signs_right(errors, charges)


def test_sign_refuses_garbled_input():
    with pytest.raises(MeasureError):
        signs_right([], [])
    with pytest.raises(MeasureError):
        signs_right([60e-12, np.nan], [1e-15, -1e-15])
    with pytest.raises(MeasureError):
        signs_right([60e-12, -60e-12], [1e-15])


# zero of the charge line

def test_charge_zero_in_both_orders():
    print("line through (+50 ps, +3 fC) and (-70 ps, -3 fC), zero at -10 ps")
    late, early = (50e-12, 3e-15), (-70e-12, -3e-15)
    assert charge_zero(late, early) == pytest.approx(-10e-12, abs=1e-15)
    assert charge_zero(early, late) == pytest.approx(-10e-12, abs=1e-15)


def test_charge_zero_moves_with_the_charge_offset():
    # 1 fC more a cycle at 0.05 fC/ps puts the zero 20 ps earlier
    late, early = (60e-12, 3e-15), (-60e-12, -3e-15)
    shifted = (60e-12, 4e-15), (-60e-12, -2e-15)
    assert charge_zero(late, early) == pytest.approx(0.0, abs=1e-15)
    assert charge_zero(*shifted) == pytest.approx(-20e-12, abs=1e-15)


def test_charge_zero_refuses_no_line():
    with pytest.raises(MeasureError):
        charge_zero((60e-12, 1e-15), (60e-12, -1e-15))
    with pytest.raises(MeasureError):
        charge_zero((60e-12, np.nan), (-60e-12, -1e-15))
    with pytest.raises(MeasureError):
        charge_zero((60e-12, 1e-15), (-60e-12, 1e-15))


# charge from the filter nodes

def test_cycle_charge_of_a_known_filter_history():
    print("C1 steps 1 mV, C2 steps 2 mV, 0.1 V across R3 for 1 ns in each cycle")
    c1_value, cp_value, r3_value = 40e-12, 0.5e-12, 1000.0
    time = np.arange(0, 40e-9, 1e-12)
    centres = np.array([10e-9, 18e-9, 26e-9])
    c1 = 0.6 + 1e-3 * np.searchsorted(centres, time)
    cp = 0.6 + 2e-3 * np.searchsorted(centres, time)
    vtune = cp.copy()
    for centre in centres:
        vtune[(time > centre) & (time < centre + 1e-9)] -= 0.1
    charges = cycle_charges(time, cp, c1, vtune, centres, c1_value, cp_value, r3_value)
    expected = c1_value * 1e-3 + cp_value * 2e-3 + 0.1 * 1e-9 / r3_value
    assert charges == pytest.approx(np.full(3, expected), rel=2e-3)
    falling = cycle_charges(time, 1.2 - cp, 1.2 - c1, 1.2 - vtune, centres, c1_value, cp_value,
                            r3_value)
    assert falling == pytest.approx(-charges, rel=1e-9)


def test_cycle_charge_refuses_short_records():
    time = np.arange(0, 20e-9, 1e-12)
    flat = np.full(time.size, 0.6)
    with pytest.raises(MeasureError):
        cycle_charges(time, flat, flat, flat, [18e-9], 40e-12, 0.5e-12, 1e3)
    with pytest.raises(MeasureError):
        cycle_charges([], [], [], [], [10e-9], 40e-12, 0.5e-12, 1e3)


# phase pairs and settling

def test_paired_errors_sign_and_missing_edge():
    converted = np.array([10e-9, 18e-9, 26e-9])
    divider = np.array([10.06e-9, 17.97e-9])
    errors = paired_errors(converted, divider)
    assert errors[0] == pytest.approx(60e-12)
    assert errors[1] == pytest.approx(-30e-12)
    assert math.isnan(errors[2])
    with pytest.raises(MeasureError):
        paired_errors(converted, [])


def test_judged_signs_leave_out_cycles_within_the_bound():
    print("a wrong charge at 4 ps is not judged, one at 40 ps is")
    errors = np.array([120e-12, -40e-12, 4e-12, -15e-12])
    assert judged_signs(errors, np.array([2e-15, -1e-15, -0.1e-15, -0.3e-15])) == (3, True)
    assert judged_signs(errors, np.array([2e-15, 1e-15, -0.1e-15, -0.3e-15])) == (3, False)
    assert judged_signs(errors[::-1], np.array([-0.3e-15, -0.1e-15, -1e-15, 2e-15])) == (3, True)


def test_judged_signs_refuse_garbled_input():
    with pytest.raises(MeasureError):
        judged_signs([], [])
    with pytest.raises(MeasureError):
        judged_signs([np.nan], [1e-15])
    with pytest.raises(MeasureError):
        judged_signs([1e-11, 2e-11], [1e-15])


def test_wake_schedule_follows_the_sequencer():
    # TRACK two edges after the release; STANDBY one edge after its write; WAKE one edge after
    # the wake write; the release wake_wait + 1 edges into WAKE (as an Icarus run of pll_core gave)
    schedule = WakeSchedule(9)
    start = Schedule(9)
    assert schedule.track == start.release + 2
    assert schedule.wake == schedule.wake_write + 1
    assert schedule.release == schedule.wake + WAKE_WAIT + 1
    writes = schedule.later
    assert [cycle for cycle, _, _ in writes] == [schedule.standby, schedule.wake_write]
    assert writes[0][2] & registers.STANDBY and not writes[1][2] & registers.STANDBY
    assert all(value & registers.RUN for _, _, value in writes)
    assert Schedule.edge(schedule.wake) < schedule.kick < Schedule.edge(schedule.wake + 2)


# printed filter values

def test_printed_values_from_a_log():
    values = printed_values((CASES / "cycles_filter.log").read_text())
    assert values["c1_f"] == pytest.approx(40.033e-12, rel=1e-4)
    assert values["r3_ohm"] == pytest.approx(1000.05, rel=1e-4)


def test_printed_values_refuse_a_garbled_log():
    with pytest.raises(MeasureError):
        printed_values((CASES / "cycles_filter_garbled.log").read_text())
    with pytest.raises(MeasureError):
        printed_values("")
