"""The corner that signoff hands a command bench"""

import pytest

from qpll.corner import Corner

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_CORNER")


def set_corner(monkeypatch, tmp_path, vdd="1.14", temp="125"):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")


def test_corner_reads_its_values(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path)
    corner = Corner("test bench")
    assert (corner.vdd, corner.temp, corner.name) == (1.14, 125.0, "slow")
    assert corner.folder == tmp_path


def test_corner_missing_or_garbled_fails(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path, vdd="1.2 V")
    with pytest.raises(SystemExit, match="test bench"):
        Corner("test bench")
    set_corner(monkeypatch, tmp_path)
    (tmp_path / "netlist.spice").unlink()
    with pytest.raises(SystemExit, match="missing"):
        Corner("test bench")
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        Corner("test bench")
