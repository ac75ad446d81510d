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
