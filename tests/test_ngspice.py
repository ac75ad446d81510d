"""Runs keep ngspice's notes out of the printed lines"""

import pytest

from qpll.ngspice import SimulationError, run

DECK = """* Printed lines and a message on stderr
V1 a 0 1
R1 a 0 1k
.control
op
echo printed line one
nosuchcommand
echo printed line two
.endc
.end
"""


def test_messages_go_apart_from_printed_lines(tmp_path):
    folder = run(tmp_path, "printed", DECK, niceness=0)
    log = (folder / "ngspice.log").read_text()
    notes = (folder / "ngspice.err").read_text()
    assert "printed line one\nprinted line two\n" in log
    assert "nosuchcommand" not in log and "nosuchcommand" in notes


def test_a_failed_run_still_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, "broken", DECK.replace("R1 a 0 1k", "R1 a 0 1k\nX1 a b nosuchcell"),
            niceness=0)
