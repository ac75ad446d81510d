"""The model bench refuses to run without its corner"""

import os
import subprocess
import sys
from pathlib import Path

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

    assert bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert calls == ["jitter", "lock"]
    assert sum(line.startswith("pm_deg = ") for line in lines) == 2
