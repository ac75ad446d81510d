"""ngspice runs in their own folders"""

import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


# The whole transistor loop sets the length of a sign-off run, so every other run of the project
# gives way to it on a loaded machine; lowering one's own priority needs no privilege.
BACKGROUND = 10


class SimulationError(Exception):
    """An ngspice run that failed or left no result."""


def spiceinit(trtol=7):
    # ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as it holds an
    # XSPICE device (the logic's d_cosim and bridges), which held the deck's steps near 3.7 ps and
    # made a 36 ns run take 300 s instead of 187 s; xtrtol keeps the default. The step stays capped
    # at T_VCO / 50.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"set xtrtol={trtol}"]
    lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(folder, name, deck, niceness=BACKGROUND, trtol=7):
    """Run one deck in folder/name and return that folder.

    The run folder gets its own .spiceinit, so each run loads the kit's OSDI models and one thread.
    Files already in the folder (a compiled logic image) stay.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(trtol))
    (folder / "deck.sp").write_text(deck)

    # Run ngspice with its notes and warnings in a file of their own. They go out unbuffered on
    # stderr, so in a shared file a note of gmin stepping can land inside a printed line that a
    # bench reads back from ngspice.log.
    print(f"running {name}", flush=True)
    wall = time.time()
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as notes:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=notes,
                                   preexec_fn=lambda: os.nice(niceness) if niceness else None)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    process.returncode = returncode
    print(f"  {name}: exit {returncode}, {usage.ru_utime:.0f} s CPU, "
          f"{time.time() - wall:.0f} s wall", flush=True)
    text = "\n".join((folder / log_name).read_text(errors="replace")
                     for log_name in ("ngspice.log", "ngspice.err"))
    # A code model that can't read its input (a d_source file) reports ERROR and the run goes on
    if (returncode != 0 or "Simulation interrupted" in text or "doAnalyses:" in text
            or "ERROR **" in text):
        tail = "\n".join(text.splitlines()[-30:])
        raise SimulationError(f"{name} failed (exit {returncode}):\n{tail}")
    return folder

