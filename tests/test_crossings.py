"""Figures and verdicts of the crossings run"""

import threading
import time
from pathlib import Path

import pytest

from qpll.blockbench import models_header
from qpll.crossings import (BEGIN, BENCHES, CROSSINGS, END, FigureError, judge, limit_text,
                            load_config, ngspice_failure, read_figures, rows_of, schedule,
                            verdicts, with_last_line, write_doc)

CASES = Path(__file__).parent / "cases"
RANGE = {"name": "dtc_range", "figure": "dtc.range_ps", "min": 333.4, "unit": "ps"}
INL = {"name": "dtc_error", "figure": "dtc.inl_lsb", "max": 1, "unit": "LSB"}
OFFSET = {"name": "pump_offset", "figure": "detector_pump.offset_ps", "min": -10, "max": 10}
COUNT = {"name": "divider_count", "figure": "divider.miscounts", "max": 0}
DTC = next(bench for bench in BENCHES if bench.name == "dtc")


def test_figures_of_a_deck_log():
    text = (CASES / "crossings_dtc.log").read_text()
    found = read_figures(text, ["range_ps", "inl_lsb", "offset_ps"])
    assert found == {"range_ps": [604.012], "inl_lsb": [0.56220737336, 1.25], "offset_ps": []}


def test_garbled_and_nan_figures_fail():
    with pytest.raises(FigureError):
        read_figures((CASES / "crossings_garbled.log").read_text(), ["inl_lsb"])
    with pytest.raises(FigureError):
        read_figures((CASES / "crossings_nan.log").read_text(), ["range_ps"])
    lines = verdicts(DTC, "slow_cold", [RANGE, INL], (CASES / "crossings_garbled.log").read_text(),
                     "")
    assert [line["status"] for line in lines] == ["no figure", "no figure"]
    assert "unparsed" in lines[1]["reason"]


def test_worst_of_a_lower_limit_in_both_orders():
    for values in ([400.0, 300.0], [300.0, 400.0]):
        verdict = judge(RANGE, values)
        assert (verdict.status, verdict.value) == ("missed", 300.0)
    assert judge(RANGE, [333.4, 700.0]).status == "met"


def test_worst_of_an_upper_limit_in_both_orders():
    for values in ([0.5, 1.2], [1.2, 0.5]):
        verdict = judge(INL, values)
        assert (verdict.status, verdict.value) == ("missed", 1.2)
    verdict = judge(INL, [0.5, 0.9])
    assert (verdict.status, verdict.value) == ("met", 0.9)


def test_worst_of_a_window_in_both_orders():
    for values in ([3.8, -12.0], [-12.0, 3.8]):
        verdict = judge(OFFSET, values)
        assert (verdict.status, verdict.value) == ("missed", -12.0)
    for values in ([9.0, -9.5], [-9.5, 9.0]):
        verdict = judge(OFFSET, values)
        assert (verdict.status, verdict.value) == ("met", -9.5)
    assert judge(OFFSET, [10.5]).status == "missed"


def test_negative_figure_under_a_lone_max_fails():
    assert judge(COUNT, [0.0]).status == "met"
    verdict = judge(COUNT, [0.0, -1.0])
    assert (verdict.status, verdict.value) == ("missed", -1.0)
    assert judge(COUNT, [1.0]).status == "missed"


def test_missing_figure_or_failed_run_is_no_figure():
    assert judge(INL, []).status == "no figure"
    verdict = judge(INL, [0.5], "exit 1")
    assert (verdict.status, verdict.value, verdict.reason) == ("no figure", None, "exit 1")
    lines = verdicts(DTC, "fast_wcs", [RANGE, INL], "range_ps = 500\n", "")
    assert [line["status"] for line in lines] == ["met", "no figure"]
    assert [line["status"] for line in verdicts(DTC, "fast_wcs", [RANGE], "", "timed out")] == \
        ["no figure"]


def test_limits_read_as_text():
    assert limit_text(RANGE) == "at least 333.4 ps"
    assert limit_text(INL) == "at most 1 LSB"
    assert limit_text(OFFSET) == "-10 to 10"


def test_rows_of_each_bench():
    _, benches, rows = load_config()
    for bench in BENCHES:
        assert bench.name in benches
    names = {bench.name: [row["name"] for row in rows_of(bench, rows)] for bench in BENCHES}
    assert names["vco"] == ["range_low", "range_high", "band_overlap"]
    assert names["dtc"] == ["dtc_error", "dtc_range"] or names["dtc"] == ["dtc_range", "dtc_error"]
    assert names["restart"] == ["restart_offset"]
    assert names["divider"] == ["divider_count"]


def test_crossing_headers():
    slow_cold = models_header("slow_cold", CROSSINGS["slow_cold"])
    assert "mos_ss" in slow_cold and "res_wcs" in slow_cold and "cap_wcs" in slow_cold
    assert ".temp -40" in slow_cold and ".param vdd=1.14" in slow_cold
    fast_hot = models_header("fast_hot_low", CROSSINGS["fast_hot_low"])
    assert "mos_ff" in fast_hot and "res_bcs" in fast_hot and "hbt_bcs" in fast_hot
    assert ".temp 125" in fast_hot and ".param vdd=1.14" in fast_hot
    fast_wcs = models_header("fast_wcs", CROSSINGS["fast_wcs"])
    assert "mos_ff" in fast_wcs and "res_wcs" in fast_wcs and "cap_wcs" in fast_wcs
    assert ".temp -40" in fast_wcs and ".param vdd=1.26" in fast_wcs


def test_ngspice_errors_void_a_run():
    listed = "Error: measure  edge_time  when(WHEN) : out of interval\nrange_ps = 1\n"
    assert ngspice_failure(listed, ["edge_time"]) == ""
    assert "out of interval" in ngspice_failure(listed, [])
    assert ngspice_failure("doAnalyses: TRAN:  Timestep too small\n", ["edge_time"])
    assert ngspice_failure("sign_errors = 0\n", []) == ""


def test_schedule_keeps_within_the_processes():
    lock = threading.Lock()
    busy, most = [0], [0]

    def work(weight):
        with lock:
            busy[0] += weight
            most[0] = max(most[0], busy[0])
        time.sleep(0.05)
        with lock:
            busy[0] -= weight
        if weight == 3:
            raise RuntimeError("crash")
        return weight

    jobs = [(2, 2), (2, 2), (1, 1), (1, 1), (3, 3), (1, 1)]
    results = schedule(jobs, work, processes=3)
    assert most[0] == 3
    assert results[:4] == [2, 2, 1, 1] and results[5] == 1
    assert isinstance(results[4], RuntimeError)


def test_doc_needs_its_markers(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text("# Crossings\n\nno table\n")
    with pytest.raises(SystemExit):
        write_doc("table", doc)
    doc.write_text(f"# Crossings\n\n{BEGIN}\nold\n{END}\n\nAfter.\n")
    write_doc(f"{BEGIN}\nnew\n{END}", doc)
    assert doc.read_text() == f"# Crossings\n\n{BEGIN}\nnew\n{END}\n\nAfter.\n"


def test_failed_command_names_its_last_line():
    text = "restart: corner slow_cold\n  restart_low: exit 0\nrestart: ratio 24, phase 10: 2 edges\n\n"
    assert with_last_line("exit 1", text) == "exit 1: restart: ratio 24, phase 10: 2 edges"
    assert with_last_line("", text) == ""
    assert with_last_line("exit 1", "") == "exit 1"
