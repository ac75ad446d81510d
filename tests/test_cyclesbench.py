"""Known answers for the cycles bench's own measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from qpll import registers
from qpll.cyclesbench import (OFFSET, WAKE_WAIT, WakeSchedule, cycle_charges,
                              division_check, follows_accumulator, judged_signs,
                              offset_gains, paired_errors, printed_values,
                              static_offset)
from qpll.edges import MeasureError
from qpll.loopbench import T_VCO, Schedule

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


# zero of the charge line

def pump_cycles(errors, zero, slope=0.25e-3):
    """Charge a cycle of a pump whose charge is slope (C/s) times the error past zero."""
    return slope * (np.asarray(errors) - zero)


def test_static_offset_of_a_known_line():
    print("early cycles -45 to -5 ps, late cycles +3 to +43 ps, zero at +7 ps")
    errors = np.concatenate([np.linspace(-45e-12, -5e-12, 10), np.linspace(3e-12, 43e-12, 10)])
    zero, slope = static_offset(errors, pump_cycles(errors, 7e-12))
    assert zero == pytest.approx(7e-12, abs=0.01e-12)
    assert slope == pytest.approx(0.25e-3, rel=1e-6)
    print("twice the charge gives the same zero and twice the slope; the opposite zero moves")
    zero2, slope2 = static_offset(errors, 2 * pump_cycles(errors, 7e-12))
    assert zero2 == pytest.approx(7e-12, abs=0.01e-12) and slope2 == pytest.approx(0.5e-3)
    assert static_offset(errors, pump_cycles(errors, -7e-12))[0] == pytest.approx(-7e-12,
                                                                                   abs=0.01e-12)


def test_static_offset_with_the_runs_in_both_orders():
    early = np.linspace(-40e-12, -8e-12, 10)
    late = np.linspace(6e-12, 38e-12, 10)
    for errors in (np.concatenate([early, late]), np.concatenate([late, early])):
        charges = pump_cycles(errors, -3e-12) + 1e-17 * np.cos(np.arange(errors.size))
        assert static_offset(errors, charges)[0] == pytest.approx(-3e-12, abs=0.2e-12)


def test_static_offset_of_the_typical_runs():
    print("cycles 2 to 10 of the early and late runs at typ (40 ps first offsets, schematic)")
    errors = 1e-12 * np.array([-21.5, 13.2, -14.6, -32.7, -6.2, -24.5, 0.2, -16.2, 8.4,
                               11.0, 6.2, 3.0, 20.6, -4.5, 13.0, -11.4, 6.5, -14.5])
    charges = 1e-15 * np.array([-7.59, 0.49, -5.67, -9.55, -4.02, -7.96, -2.50, -6.12, -0.53,
                                0.27, -0.47, -1.45, 2.50, -3.09, 0.79, -4.74, -0.78, -5.53])
    zero, slope = static_offset(errors, charges)
    assert zero == pytest.approx(9.96e-12, abs=0.02e-12)
    assert slope == pytest.approx(0.230e-3, rel=0.01)


def test_static_offset_refuses_a_zero_outside_the_cycles():
    print("every cycle late of a zero at -30 ps: the zero is not bracketed")
    errors = np.linspace(-15e-12, 40e-12, 20)
    with pytest.raises(MeasureError):
        static_offset(errors, pump_cycles(errors, -30e-12))
    with pytest.raises(MeasureError):
        static_offset(errors, pump_cycles(errors, 35e-12))


def test_static_offset_refuses_a_reversed_pump_and_garbled_input():
    errors = np.linspace(-40e-12, 40e-12, 20)
    with pytest.raises(MeasureError):
        static_offset(errors, -pump_cycles(errors, 0.0))
    with pytest.raises(MeasureError):
        static_offset(errors[:3], pump_cycles(errors[:3], 0.0))
    with pytest.raises(MeasureError):
        static_offset(errors, pump_cycles(errors, 0.0)[:-1])
    broken = pump_cycles(errors, 0.0)
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        static_offset(errors, broken)
    with pytest.raises(MeasureError):
        static_offset(np.full(6, 5e-12), np.linspace(-1e-15, 1e-15, 6))


# offsets through the converter code and the reference move

def test_offset_gains_move_the_first_code_both_ways():
    early, late = offset_gains(549, 2.372e-12)
    change = round(4 * OFFSET / 2.372e-12)
    assert (early, late) == (549 + change, 549 - change)
    moved = (registers.converter_code(early) - registers.converter_code(549)) * 2.372e-12
    assert moved == pytest.approx(OFFSET, abs=2.372e-12)
    with pytest.raises(MeasureError):
        offset_gains(1000, 2.372e-12)
    with pytest.raises(MeasureError):
        offset_gains(549, 0.0)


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
