"""Known answers for the logic bench's reset count"""

import pytest

from qpll.logicbench import LogicError, unknown_after_reset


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
