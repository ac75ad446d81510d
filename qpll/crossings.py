"""Block benches at the crossings of the specification's ranges"""

import argparse
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from qpll import restartbench, vcobench
from qpll.blockbench import models_header
from qpll.ngspice import BACKGROUND, KIT, OSDI, ROOT

# Process, supply and temperature that the sign-off corners leave out. The passive crossing fast_wcs
# keeps the supply and temperature of the locked fast corner and swaps its passives.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs",
                  "hbt": "wcs"},
    "fast_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs",
                     "hbt": "bcs"},
    "fast_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs",
                 "hbt": "wcs"},
}
MAX_PROCESSES = 3
DECK_MINUTES = 30
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
BEGIN = "<!-- results: written by python3 -m qpll.crossings -->"
END = "<!-- end of results -->"


@dataclass(frozen=True)
class Bench:
    """The shortest bench of one block, and the ngspice runs that it keeps going at once."""

    block: str
    name: str
    processes: int = 1
    command: str = ""
    figures: tuple = ()


# Longest first, so the short decks fill the gaps
BENCHES = (
    Bench("restart cell", "restart", processes=restartbench.WORKERS),
    Bench("QVCO and buffers", "vco", processes=vcobench.WORKERS,
          command="python3 -m qpll.vcobench bank",
          figures=("fmin_ghz", "fmax_ghz", "overlap_mhz")),
    Bench("divider chain", "divider"),
    Bench("converter", "dtc"),
    Bench("detector and pump", "detector_pump"),
    Bench("sampler", "sampler_trim"),
    Bench("sampler", "sampler"),
)


class FigureError(Exception):
    """A figure line that can't be read."""


@dataclass
class Verdict:
    status: str
    value: float | None
    reason: str = ""


# Figures and limits

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def read_figures(text, names):
    """Every value printed as 'name = number' under each of names."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"unparsed line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FigureError(f"no finite value in '{line.strip()}'")
        found[match.group(1)].append(value)
    return found


def margin(row, value):
    """How far value lies inside the row's limits, negative outside.

    A value under a lone max is taken by its size, because a negative figure can meet a lone max
    only by its sign.
    """
    if "min" not in row and "max" in row:
        return row["max"] - abs(value)
    inside = math.inf
    if "min" in row:
        inside = min(inside, value - row["min"])
    if "max" in row:
        inside = min(inside, row["max"] - value)
    return inside


def judge(row, values, failure=""):
    """Met, missed or no figure for the worst of values against one row."""
    if failure:
        return Verdict("no figure", None, failure)
    if "min" not in row and "max" not in row:
        return Verdict("no figure", None, f"row {row['name']} has no limit")
    if not values:
        return Verdict("no figure", None, f"{row['figure']} was not printed")
    worst = min(values, key=lambda value: margin(row, value))
    if margin(row, worst) >= 0:
        return Verdict("met", worst)
    if "min" not in row and worst < 0:
        return Verdict("missed", worst, "negative against a lone max")
    return Verdict("missed", worst)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def load_config():
    """Benches of signoff/pll.toml and rows of it and of the locked limits."""
    config = tomllib.loads((ROOT / "signoff/pll.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    benches = {bench["name"]: bench for bench in config["bench"]}
    return config, benches, rows


def rows_of(bench, rows):
    """Rows whose figure the bench prints."""
    chosen = []
    for row in rows:
        name, _, figure = row["figure"].partition(".")
        if name != bench.name or row.get("stretch"):
            continue
        if bench.figures and figure not in bench.figures:
            continue
        chosen.append(row)
    return chosen


# Runs

def spiceinit():
    """The run folder's .spiceinit, as sign-off writes it for a deck."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def netlist(cells, schematic):
    return "\n".join((ROOT / schematic.format(cell=cell)).read_text() for cell in cells) + "\n"


def deck_text(deck, cells_file):
    """The bench deck with the crossing's header and the cells after its title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n.include header.spice\n.include {cells_file}\n{body}"


def execute(arguments, folder, start_in, environment, minutes, niceness):
    """Run one process with its logs in folder and return its exit, CPU and wall seconds and a
    failure."""
    wall = time.time()
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        process = subprocess.Popen(arguments, cwd=start_in, stdout=log,
                                   stderr=notes, env=environment, start_new_session=True,
                                   preexec_fn=lambda: os.nice(niceness) if niceness else None)
        deadline = wall + 60 * minutes
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() > deadline:
                os.killpg(process.pid, signal.SIGKILL)
                _, status, usage = os.wait4(process.pid, 0)
                return (None, usage.ru_utime + usage.ru_stime, time.time() - wall,
                        f"timed out after {minutes} min")
            time.sleep(1)
    returncode = os.waitstatus_to_exitcode(status)
    failure = f"exit {returncode}" if returncode else ""
    return returncode, usage.ru_utime + usage.ru_stime, time.time() - wall, failure


def ngspice_failure(text, may_fail):
    """The first sign in a deck's log of a run that must not be judged."""
    for line in text.splitlines():
        if "Simulation interrupted" in line or "doAnalyses:" in line:
            return line.strip()
        if re.search(r"\berror\b", line, re.IGNORECASE):
            measure = re.search(r"measure\s+(\w+)", line, re.IGNORECASE)
            if measure and measure.group(1) in may_fail:
                continue
            return line.strip()
    return ""


def run_bench(bench, crossing, config, benches):
    """One bench at one crossing: its log text, CPU and wall seconds, and a failure or ''."""
    entry = benches[bench.name]
    folder = OUT / crossing / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("run.*"):
        stale.unlink()
    corner = CROSSINGS[crossing]
    (folder / "header.spice").write_text(models_header(crossing, corner))
    schematic = config["library"]["schematic"]
    minutes = entry.get("minutes", DECK_MINUTES)

    if "deck" in entry:
        (folder / "cells.spice").write_text(netlist(config["library"]["cells"], schematic))
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(deck_text((ROOT / entry["deck"]).read_text(),
                                                 "cells.spice"))
        _, cpu, wall, failure = execute(["ngspice", "-b", "run.sp"], folder, folder, dict(os.environ),
                                        minutes, BACKGROUND)
        text = (folder / "run.log").read_text(errors="replace")
        notes = (folder / "run.err").read_text(errors="replace")
        failure = failure or ngspice_failure(text + "\n" + notes, entry.get("may_fail", []))
        return text, cpu, wall, failure

    (folder / "netlist.spice").write_text(netlist(entry["cell"], schematic))
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": crossing,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_SEED": "1",
        "SIGNOFF_RES": corner["res"],
        "SIGNOFF_CAP": corner["cap"],
        "SIGNOFF_HBT": corner["hbt"],
    })
    command = bench.command or entry["command"]
    _, cpu, wall, failure = execute(shlex.split(command), folder, ROOT, environment, minutes, 0)
    text = (folder / "run.log").read_text(errors="replace")
    return text, cpu, wall, with_last_line(failure, text)


def with_last_line(failure, text):
    """A failure with the last line that the bench printed, which names its cause."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not failure or not lines:
        return failure
    return f"{failure}: {lines[-1]}"


def verdicts(bench, crossing, rows, text, failure):
    """Result lines of one run, a line a row."""
    names = [row["figure"].partition(".")[2] for row in rows]
    found = {}
    if not failure:
        try:
            found = read_figures(text, names)
        except FigureError as garbled:
            failure = str(garbled)
    lines = []
    for row, name in zip(rows, names):
        verdict = judge(row, found.get(name, []), failure)
        lines.append({"block": bench.block, "bench": bench.name, "crossing": crossing,
                      "row": row["name"], "figure": row["figure"], "limit": limit_text(row),
                      "value": verdict.value, "status": verdict.status,
                      "reason": verdict.reason})
    return lines


def schedule(jobs, work, processes=MAX_PROCESSES):
    """Run work(job) for every (job, weight), never more than processes in weight at once."""
    condition = threading.Condition()
    free = [processes]
    results = {}

    def one(index, job, weight):
        try:
            results[index] = work(job)
        except Exception as crash:
            results[index] = crash
        with condition:
            free[0] += weight
            condition.notify_all()

    pending = list(enumerate(jobs))
    threads = []
    with condition:
        while pending:
            ready = [item for item in pending if item[1][1] <= free[0]]
            if not ready:
                condition.wait()
                continue
            index, (job, weight) = ready[0]
            pending.remove(ready[0])
            free[0] -= weight
            thread = threading.Thread(target=one, args=(index, job, weight))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return [results[index] for index in range(len(jobs))]


# Record

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if not head:
        return "an unknown commit"
    return f"{head} with local changes" if changed else head


def value_text(value):
    return "" if value is None else f"{value:.4g}"


def results_table(lines, runs, source):
    table = [
        BEGIN,
        f"Every figure below is from the schematic, by `make crossings` on commit {source}.",
        "",
        "| Block | Bench | Crossing | Row | Figure | Value | Limit | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        result = line["status"]
        if line["reason"]:
            result += f" ({line['reason'].replace('|', '/')})"
        table.append(f"| {line['block']} | {line['bench']} | {line['crossing']} | {line['row']} | "
                     f"{line['figure']} | {value_text(line['value'])} | {line['limit']} | "
                     f"{result} |")
    table += [
        "",
        "| Bench | Crossing | CPU s | Wall s | Run |",
        "|---|---|---|---|---|",
    ]
    for bench, crossing, cpu, wall, failure in runs:
        table.append(f"| {bench} | {crossing} | {cpu:.0f} | {wall:.0f} | "
                     f"{failure.replace('|', '/') or 'finished'} |")
    table.append(END)
    return "\n".join(table)


def write_doc(table, path=DOC):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no results markers")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    path.write_text(head + table + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qpll.crossings")
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES])
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    options = parser.parse_args(argv)
    config, benches, rows = load_config()
    chosen = [bench for bench in BENCHES if not options.bench or bench.name in options.bench]
    crossings = [name for name in CROSSINGS if not options.crossing or name in options.crossing]
    for bench in chosen:
        if bench.name not in benches:
            raise SystemExit(f"signoff/pll.toml has no bench {bench.name}")
        if not rows_of(bench, rows):
            raise SystemExit(f"no row judges the {bench.name} bench")
    source = commit()

    # Run every bench at every crossing
    jobs = [((bench, crossing), bench.processes) for bench in chosen for crossing in crossings]

    def work(job):
        bench, crossing = job
        print(f"starting {bench.name} at {crossing}", flush=True)
        text, cpu, wall, failure = run_bench(bench, crossing, config, benches)
        print(f"  {bench.name} at {crossing}: {failure or 'finished'}, {cpu:.0f} s CPU, "
              f"{wall:.0f} s wall", flush=True)
        return text, cpu, wall, failure

    start = time.time()
    outcomes = schedule(jobs, work)
    lines, runs = [], []
    for ((bench, crossing), _), outcome in zip(jobs, outcomes):
        if isinstance(outcome, Exception):
            outcome = ("", 0.0, 0.0, f"crashed: {outcome}")
        text, cpu, wall, failure = outcome
        runs.append((bench.name, crossing, cpu, wall, failure))
        lines += verdicts(bench, crossing, rows_of(bench, rows), text, failure)

    # Report and record
    for line in lines:
        print(f"{line['bench']} at {line['crossing']}: {line['row']} {line['status']}, "
              f"{value_text(line['value']) or '-'} ({line['limit']}) {line['reason']}".rstrip(),
              flush=True)
    total = sum(run[2] for run in runs)
    print(f"crossings: {total:.0f} s CPU, {time.time() - start:.0f} s wall, commit {source}",
          flush=True)
    table = results_table(lines, runs, source)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.md").write_text(table + "\n")
    if not options.bench and not options.crossing:
        write_doc(table)
        print(f"results written to {DOC.relative_to(ROOT)}", flush=True)
    unmet = [line for line in lines if line["status"] != "met"]
    print(f"crossings: {len(lines) - len(unmet)} of {len(lines)} rows met", flush=True)
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
