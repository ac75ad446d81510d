"""Logic bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

from qpll.ngspice import ROOT

RESET_LINE = re.compile(r"^\s*(\d+) output bits unknown (in reset|5 cycles after reset)\s*$")


class LogicError(Exception):
    """A logic run that failed or printed no reset count."""


def unknown_after_reset(log):
    """Largest count of unknown output bits in reset and 5 cycles after it."""
    counts = {}
    for line in log.splitlines():
        match = RESET_LINE.match(line)
        if match:
            counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"in reset", "5 cycles after reset"}:
        raise LogicError("the reset test printed no count of unknown outputs")
    return max(counts.values())


def run_core_bench(folder):
    """Compile and run the pll_core testbench, returning its log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_pll_core.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "tb_pll_core", "-o", str(image),
                       "-c", "rtl/pll_core.f", "tests/logic/tb_pll_core.sv"]
    print("compiling pll_core and its testbench", flush=True)
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed:\n{result.stderr}")
    print("running the testbench", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    (folder / "tb_pll_core.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode})")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logicbench"))
    try:
        unknown = unknown_after_reset(run_core_bench(folder))
    except LogicError as failure:
        print(f"logic bench failed: {failure}", flush=True)
        return 1
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
