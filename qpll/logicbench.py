"""Logic bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

from qpll.ngspice import ROOT

RESET_LINE = re.compile(r"^\s*(\d+) output bits unknown (in reset|5 cycles after reset)\s*$")
CASE_LINE = re.compile(r"^  (PASS|FAIL)  (.+?): (.*)$")
SUMMARY_LINE = re.compile(r"^logic cases: (\d+) run, (\d+) failed, \d+ s wall$")
FLAGS_LINE = re.compile(r"^calibration flags: band ([01]), lms ([01])$")
CASES = 14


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


def case_results(log):
    """Failed cases, band_fail_flagged and lms_fail_flagged from the cocotb bench's log.

    Every case must have printed its line, and the count of failed lines must agree with the
    bench's own summary.
    """
    cases = [match.groups() for match in map(CASE_LINE.match, log.splitlines()) if match]
    summaries = [match for match in map(SUMMARY_LINE.match, log.splitlines()) if match]
    flags = [match for match in map(FLAGS_LINE.match, log.splitlines()) if match]
    if len(summaries) != 1 or len(flags) != 1:
        raise LogicError("the cocotb bench printed no summary or no calibration flags")
    run, failed = (int(value) for value in summaries[0].groups())
    failures = sum(1 for verdict, _, _ in cases if verdict == "FAIL")
    if run != CASES or len(cases) != CASES:
        raise LogicError(f"the cocotb bench ran {len(cases)} cases ({run} in its summary), "
                         f"not {CASES}")
    if failures != failed:
        raise LogicError(f"{failures} failed case lines against {failed} in the summary")
    band, lms = (int(value) for value in flags[0].groups())
    return failures, band, lms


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


def run_cosim(folder):
    """Run the cocotb bench around the model, echoing its case lines, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    print("running pll_core around the model in cocotb", flush=True)
    command = [sys.executable, "-m", "qpll.cosim.run", str(folder / "cosim")]
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if CASE_LINE.match(line) or line.startswith("logic cases:"):
                print(line.rstrip().replace(" = ", " "), flush=True)
    log = "".join(lines)
    (folder / "cosim.log").write_text(log)
    if process.returncode != 0:
        raise LogicError(f"the cocotb run failed (exit {process.returncode})")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logicbench"))
    try:
        unknown = unknown_after_reset(run_core_bench(folder))
        failures, band, lms = case_results(run_cosim(folder))
    except LogicError as failure:
        print(f"logic bench failed: {failure}", flush=True)
        return 1
    print(f"x_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"band_fail_flagged = {band}")
    print(f"lms_fail_flagged = {lms}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
