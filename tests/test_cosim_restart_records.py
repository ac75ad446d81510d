"""Restart figures of the logic bench read from a restart bench log"""

from pathlib import Path

import pytest

from qpll.cosim import restart_records
from qpll.model.parameters import ParameterError

LOG = Path(__file__).parent / "cases" / "restart_typ.log"


def test_both_ends_are_read():
    low, high = restart_records.spreads(LOG.read_text())
    assert low.frequency == 3.00e9 and high.frequency == 3.14e9
    assert low.residual == pytest.approx(-35.37e-12)
    assert low.late == pytest.approx(156.72e-12) and low.early == pytest.approx(-158.62e-12)
    assert high.residual == pytest.approx(-7.49e-12) and high.gap == pytest.approx(22.26e-12)


def test_envelope_of_the_typical_log():
    table = restart_records.generate(LOG.read_text(), "known run")
    typ = table["corners"]["typ"]
    # latest -7.49 + 150.01 + 11.13 = 153.65 ps, earliest -35.37 - 158.62 - 11.59 = -205.58 ps
    middle = (153.65 - 205.58) / 2 * 1e-12
    assert typ["latency_s"] == pytest.approx(middle + 4 / 3.07e9, abs=1e-15)
    assert typ["late_s"] == pytest.approx(179.615e-12, abs=1e-15)
    assert typ["early_s"] == pytest.approx(-179.615e-12, abs=1e-15)
    assert "known run" in table["source"]


def test_missing_end_fails():
    text = "\n".join(line for line in LOG.read_text().splitlines() if "_high" not in line)
    with pytest.raises(ParameterError):
        restart_records.spreads(text)


def test_garbled_figure_fails():
    text = LOG.read_text().replace("late_ps_low = 156.72", "late_ps_low = 1x6.72")
    with pytest.raises(ParameterError):
        restart_records.spreads(text)


def test_repeated_figure_fails():
    with pytest.raises(ParameterError):
        restart_records.spreads(LOG.read_text() + "gap_ps_low = 1.00\n")
