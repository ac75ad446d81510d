"""The model bench refuses to run without its corner"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "qpll.model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_without_its_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    print(result.stderr.strip())
    assert result.returncode != 0 and "SIGNOFF_" in result.stderr
    environment.update(SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25")
    result = run_bench(environment)
    assert result.returncode != 0 and "missing" in result.stderr
    environment["SIGNOFF_VDD"] = "nokit"
    assert run_bench(environment).returncode != 0


def test_unknown_part_is_refused():
    result = subprocess.run([sys.executable, "-m", "qpll.model.bench", "loop"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2 and "loop_gain" in result.stdout
    result = subprocess.run([sys.executable, "-m", "qpll.model.bench", "loop_gain", "typ"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2


def test_loop_gain_part_prints_the_loop_figures_alone(monkeypatch, capsys, tmp_path):
    from qpll.model import bench
    from qpll.model.linear import Figures
    from qpll.model.parameters import Parameters

    class Corner:
        name = "typ"
        vdd = 1.2
        temp = 25.0
        folder = tmp_path

    calls = []
    values = {"r1": 8.2e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.0}
    middle = Parameters()
    ends = [(middle, 170e6, Figures(2.9e6, 64.1, 1e6, 170e6, 24.0), 210e-6, 209e-6),
            (middle, 180e6, Figures(3.3e6, 63.2, 1e6, 180e6, 25.12), 211e-6, 208e-6)]
    monkeypatch.setattr(bench.vcobench, "Corner", lambda name: Corner())
    monkeypatch.setattr(bench, "loop_gain", lambda corner: (values, middle, ends))
    monkeypatch.setattr(bench, "jitter_at_slow", lambda *args: calls.append("jitter"))
    monkeypatch.setattr(bench, "lock_rows", lambda *args: calls.append("lock") or 0)

    assert bench.main(["loop_gain"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert calls == []
    assert [line for line in lines if line.startswith("bw_mhz")] == ["bw_mhz = 2.900",
                                                                     "bw_mhz = 3.300"]
    assert [line for line in lines if line.startswith("pm_deg")] == ["pm_deg = 64.10",
                                                                     "pm_deg = 63.20"]

    from qpll.cosim.corner import BlockFigures
    found = BlockFigures([1e-9 + 2e-12 * code for code in range(256)], 90e-12, 5e-12, 1e-12, "s")
    preset = {"c1": 0.5639}
    monkeypatch.setattr(bench, "block_figures", lambda corner: (found, found.converter, preset))
    from qpll.cosim.corner import RestartFigures
    restart = RestartFigures(1.4e-9, 300e-12, -280e-12, 3.07e9, "r")
    monkeypatch.setattr(bench, "restart_at", lambda corner: restart)
    monkeypatch.setattr(bench, "lock_rows", lambda *args: calls.append(args[2:]) or 0)
    assert bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert calls == ["jitter", (found, 0.5639, restart)]
    assert "restart_late_ps = 300.00" in lines and "restart_early_ps = -280.00" in lines
    assert f"restart_remainder_ps = {(1.4e-9 - 4 / 3.07e9) * 1e12:.2f}" in lines
    assert sum(line.startswith("pm_deg = ") for line in lines) == 2
    assert "preset_v = 0.5639" in lines and "dtc_step_ps = 2.0000" in lines
    assert "sampler_offset_ps = 5.000" in lines and "reset_pulse_ps = 90.00" in lines


def test_bench_deck_takes_the_corner_and_cuts_at_the_marker(tmp_path):
    from types import SimpleNamespace

    from qpll.edges import MeasureError
    from qpll.model import bench
    corner = SimpleNamespace(header="corner.spice", netlist="cells.spice")
    deck = bench.bench_deck(corner, bench.CONVERTER_DECK, "Sweep", bench.CONVERTER_SWEEP_END)
    assert deck.startswith("* Sweep\n.include corner.spice\n.include cells.spice\n")
    assert "wrdata dtc_table.txt" in deck and "history" not in deck.split(".control")[1]
    assert deck.endswith(".endc\n.end\n")
    whole = bench.bench_deck(corner, bench.SAMPLER_DECK, "Trim")
    assert "threshold at trim $trim" in whole and "* Sampler trim reach" not in whole
    with pytest.raises(MeasureError):
        bench.bench_deck(corner, bench.SAMPLER_DECK, "Trim", "* no such line")


def test_block_figures_wire_each_run_to_its_figure(monkeypatch, tmp_path):
    from types import SimpleNamespace

    import numpy as np

    from qpll.model import bench
    from qpll.model.parameters import ParameterError
    corner = SimpleNamespace(name="typ", header="h", netlist="n", folder=tmp_path, vdd=1.2)
    delays = 1.35e-9 + 2.4e-12 * np.arange(256)
    preset = {"c1": 0.58, "cp": 0.58, "vtune": 0.58, "vlow": 0.45, "vhigh": 0.70}
    answers = [delays, 89.8e-12, {0: -29.1e-12, 32: 5.75e-12, 63: 35.3e-12}, preset]
    monkeypatch.setattr(bench, "side_by_side", lambda jobs: list(answers))
    found, table, held = bench.block_figures(corner)
    assert found.converter[0] == pytest.approx(1.35e-9) and table is delays
    assert found.reset_pulse == 89.8e-12 and found.sampler_offset == 5.75e-12
    assert found.trim_step == pytest.approx(64.4e-12 / 63)
    assert held["c1"] == 0.58 and "model bench at typ" in found.source
    # thresholds that fall with the code are a swapped trim
    answers[2] = {0: 35.3e-12, 32: 5.75e-12, 63: -29.1e-12}
    with pytest.raises(ParameterError):
        bench.block_figures(corner)


def test_a_restart_without_a_first_edge_leaves_only_the_lock_rows(monkeypatch, capsys):
    from qpll.edges import MeasureError
    from qpll.model import bench
    from qpll.ngspice import SimulationError

    def no_edge(corner):
        raise MeasureError("ratio 24, phase 5: no divider edge after the converted edge")

    def crashed(corner):
        raise SimulationError("ngspice exited with 1")

    print("a release with no first edge gives no restart figures and says why")
    monkeypatch.setattr(bench, "restart_at", no_edge)
    assert bench.restart_or_none(None) is None
    assert "no divider edge" in capsys.readouterr().out
    print("a crashed simulation still stops the bench")
    monkeypatch.setattr(bench, "restart_at", crashed)
    with pytest.raises(SimulationError):
        bench.restart_or_none(None)
