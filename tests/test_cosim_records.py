"""Known answers for the block figures read from sign-off records"""

import shutil
from pathlib import Path

import pytest

from qpll.cosim import records
from qpll.model.parameters import ParameterError

RECORDS = Path(__file__).parent / "cases" / "records"


def test_figures_of_the_records():
    print("reading the case records at typ")
    figures = records.generate(RECORDS, "case run", corners=("typ",))
    typ = figures["corners"]["typ"]
    assert len(typ["converter_s"]) == 256
    assert typ["converter_s"][0] == pytest.approx(1000e-12)
    assert typ["converter_s"][255] == pytest.approx(1510e-12)
    # the bow of 1 ps at mid code is kept
    assert typ["converter_s"][128] == pytest.approx((1256 + 4 * 128 * 127 / 255**2) * 1e-12)
    assert typ["reset_pulse_s"] == pytest.approx(100.5e-12)
    assert typ["sampler_thresholds_s"] == {"0": -30e-12, "32": 4.5e-12, "63": 33e-12}
    assert "case run" in figures["source"]


def test_nokit_corner_fails():
    with pytest.raises(ParameterError):
        records.generate(RECORDS, "case run", corners=("nokit",))


@pytest.mark.parametrize("name, text", [
    ("dtc/typ/dtc_table.txt", " code delay_ps\n 0 1000\n 1 x\n"),
    ("dtc/typ/dtc_table.txt", " code delay_ps\n 0 1000\n 1 1002\n"),
    ("detector_pump/typ/run.log", "2 measures failed, no figures\n"),
    ("detector_pump/typ/run.log", "reset_pulse_ps = nan_value\n"),
    ("sampler_trim/typ/run.log", "threshold at trim 0: -30 ps\nthreshold at trim 63: 33 ps\n"),
    ("sampler_trim/typ/run.log", "threshold at trim 0: -30 ps\nthreshold at trim 32: 4.5 ps\n"
                                 "threshold at trim 63: 33 ps\ntrim search failed in 1 places\n"),
    ("sampler_trim/typ/run.log", None),
])
def test_garbled_or_missing_records_fail(tmp_path, name, text):
    print(f"spoiling {name}")
    copy = tmp_path / "records"
    shutil.copytree(RECORDS, copy)
    if text is None:
        (copy / name).unlink()
    else:
        (copy / name).write_text(text)
    with pytest.raises(ParameterError):
        records.generate(copy, "case run", corners=("typ",))
