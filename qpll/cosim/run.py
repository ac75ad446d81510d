"""Build and run the logic bench in Icarus"""

import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from qpll.ngspice import ROOT

MODULES = ("qpll.cosim.bench", "qpll.cosim.rows")


def sources():
    listing = (ROOT / "rtl/pll_core.f").read_text().split()
    return [ROOT / line for line in listing if not line.startswith("+")]


def main(folder, module=MODULES[0]):
    if module not in MODULES:
        print(f"no cocotb module {module}; choose one of {', '.join(MODULES)}")
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    print("compiling pll_core for cocotb", flush=True)
    runner.build(sources=sources(), hdl_toplevel="pll_core", build_dir=folder / "build",
                 timescale=("1ps", "1ps"), always=True, build_args=["-Wall"])
    print("running the cases", flush=True)
    environment = {"LOGIC_BENCH_DIR": str(folder), "COSIM_DIR": str(folder),
                   "PYTHONPATH": str(ROOT)}
    environment.update({name: os.environ[name] for name in ("COSIM_SETUP", "COSIM_PARAMETERS")
                        if name in os.environ})
    runner.test(test_module=module, hdl_toplevel="pll_core", build_dir=folder / "build",
                test_dir=folder, results_xml=str(folder / "results.xml"), seed=1,
                extra_env=environment)
    return 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:3] if len(sys.argv) > 1 else [os.getcwd()])))
