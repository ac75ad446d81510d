"""Known answers for the logic bench's reset count and case results"""

from pathlib import Path

import pytest

from qpll.logicbench import LogicError, case_results, unknown_after_reset

CASES = Path(__file__).parent / "cases"


def log(in_reset, after):
    return (f"Reset\n  {in_reset} output bits unknown in reset\n"
            f"  {after} output bits unknown 5 cycles after reset\n  pass  something\n")


def test_reset_count_takes_the_larger():
    assert unknown_after_reset(log(0, 0)) == 0
    assert unknown_after_reset(log(3, 1)) == 3
    assert unknown_after_reset(log(1, 3)) == 3


def test_reset_count_missing_or_garbled_fails():
    with pytest.raises(LogicError):
        unknown_after_reset("Reset\n  0 output bits unknown in reset\n")
    with pytest.raises(LogicError):
        unknown_after_reset("")
    with pytest.raises(LogicError):
        unknown_after_reset(log(0, 0).replace(" 0 output", " x output"))



def test_case_results_from_a_known_log():
    failures, band, lms = case_results((CASES / "logic_cosim.log").read_text())
    assert (failures, band, lms) == (2, 1, 0)


def test_case_results_count_each_failed_line():
    text = (CASES / "logic_cosim.log").read_text()
    text = text.replace("  PASS  cold lock at N 24:", "  FAIL  cold lock at N 24:")
    text = text.replace("14 run, 2 failed", "14 run, 3 failed")
    assert case_results(text)[0] == 3


def test_case_results_missing_or_garbled_fail():
    text = (CASES / "logic_cosim.log").read_text()
    with pytest.raises(LogicError):
        case_results("")
    with pytest.raises(LogicError):
        case_results(text.replace("logic cases: 14 run, 2 failed, 80 s wall\n", ""))
    with pytest.raises(LogicError):
        case_results(text.replace("calibration flags: band 1, lms 0", "calibration flags: band x"))
    with pytest.raises(LogicError):
        case_results(text.replace("14 run, 2 failed", "14 run, 1 failed"))
    with pytest.raises(LogicError):
        case_results(text.replace("  PASS  count slip in lock:", "  count slip in lock"))


class Bit:
    def __init__(self, value):
        self.value = value

    def __int__(self):
        if self.value is None:
            raise ValueError("Cannot convert Logic('X') to int")
        return self.value


class Outputs:
    def __init__(self, **values):
        for name, value in values.items():
            setattr(self, name, type("Signal", (), {"value": Bit(value)})())


def test_unknown_output_is_counted_and_keeps_its_last_value():
    from qpll.cosim.side import Side
    known = dict(en_dtc=1, en_div=1, en_cp=1, vco_sleep=0, preset_low=0, preset_high=0, band=8,
                 trim=32, code=100, p=9)
    side = Side.__new__(Side)
    side.controls, side.unknown = {}, 0
    side.dut = Outputs(**known)
    assert side.read() == known and side.unknown == 0
    side.dut = Outputs(**dict(known, en_cp=None, code=None))
    assert side.read() == known
    assert side.unknown == 2
