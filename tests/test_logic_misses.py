"""Listed misses of the logic testbenches"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).with_name("logic")))
import misses  # noqa: E402

LISTED = {"gain within 3 LSB of 533.3": "settles low"}


def test_listed_failure_passes(capsys):
    log = "  pass  a\n  FAIL  gain within 3 LSB of 533.3 (530)\n1 passed, 1 failed\n"
    assert misses.judge("pll_core", log, LISTED) == []
    assert "listed miss of pll_core: gain within 3 LSB of 533.3" in capsys.readouterr().out


def test_unlisted_failure_is_returned():
    log = "  FAIL  first count (21)\n  FAIL  gain within 3 LSB of 533.3 (530)\n0 passed, 2 failed\n"
    assert misses.judge("pll_core", log, LISTED) == ["first count"]


def test_clean_log_has_no_failure():
    assert misses.judge("regs", "  pass  a\n1 passed, 0 failed\n", {}) == []


def test_missing_count_line_fails():
    with pytest.raises(misses.LogError):
        misses.judge("regs", "  pass  a\n", {})


def test_count_disagreeing_with_fail_lines_fails():
    with pytest.raises(misses.LogError):
        misses.judge("regs", "  FAIL  a\n3 passed, 0 failed\n", {})


def test_garbled_count_line_fails():
    with pytest.raises(misses.LogError):
        misses.judge("regs", "x passed, 0 failed\n", {})


def test_garbled_list_fails(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("pll_core only two\tfields\n")
    with pytest.raises(misses.LogError):
        misses.listed("pll_core", path)


def test_project_list_reads():
    assert "N = 24.002 gain within 3 LSB of 533.3" in misses.listed("pll_core")
