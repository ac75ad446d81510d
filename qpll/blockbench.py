"""Block testbench at one corner of the locked limits"""

import re
import sys
import tomllib

from qpll.ngspice import KIT, ROOT, SimulationError, run

MODELS = KIT / "libs.tech/ngspice/models"


def corner_header(name):
    """The model and temperature lines of a corner of signoff/pll.limits.toml."""
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name}; the corners are {', '.join(corners)}")
    return models_header(name, corners[name])


def models_header(name, corner):
    """The kit's model libraries, seed, temperature and supply of one corner table entry."""
    process = corner["process"]
    extreme = {"res": "typ", "cap": "typ", "hbt": "typ"}
    extreme.update({key: corner[key] for key in ("res", "cap", "hbt") if key in corner})
    return "\n".join([
        f"* {name}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{extreme['res']}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{extreme['cap']}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{extreme['hbt']}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{process}",
        f".include {MODELS / 'sg13g2_bondpad.lib'}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def main(bench, corner):
    deck = (ROOT / "bench/blocks" / f"{bench}.sp").read_text()
    deck = deck.replace("../../spice/", f"{ROOT / 'spice'}/")
    folder = ROOT / "build/blocks" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bench).mkdir(exist_ok=True)
    (folder / bench / "corner.spice").write_text(corner_header(corner))
    try:
        result = run(folder, bench, deck)
    except SimulationError as failure:
        print(failure)
        return 1
    for line in (result / "ngspice.log").read_text(errors="replace").splitlines():
        if re.match(r"[A-Za-z_]\w* = \S+$", line.strip()):
            print(line.strip())
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m qpll.blockbench BENCH CORNER  (e.g. pfd_tb typ)")
    sys.exit(main(sys.argv[1], sys.argv[2]))
