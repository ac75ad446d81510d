"""Cold lock and relock at one corner's parameters"""

import dataclasses
import json
import math
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from qpll import vcobench
from qpll.cosim import standby
from qpll.cosim.parameters import save
from qpll.cosim.settling import HOLD_PAIRS, PAIR_PERIOD, RecordError, case_figures
from qpll.edges import MeasureError
from qpll.model.parameters import CODES, ParameterError, Tuning
from qpll.ngspice import ROOT, SimulationError, run
from qpll.raw import RawError

BANDS = 16
COLD_RATIOS = (24.00, 24.002, 24.56, 24.995, 25.0025, 25.12)
RELOCK_RATIO = 24.5
# Each record runs past the row's limit by the time that the loop must hold after settling
COLD_CYCLES = 4000
RELOCK_CYCLES = 600
OFFSETS = Path(__file__).with_name("restart_offsets.json")
# Reset value of the restart latency field of register 1, in whole VCO periods
LATENCY_PERIODS = 4
FIGURES = Path(__file__).with_name("block_figures.json")
TRIM_CODES = (0, 32, 63)


class CosimError(Exception):
    """A co-simulation that failed, crashed or left its cases incomplete."""


def bank_middles(corner, tuning):
    """Every band's frequency at mid-window: the bands without a tuning curve from two vco decks
    side by side, the others from their curves."""
    curves = {curve.band: curve for curve in tuning}
    points = [corner.point(band, vcobench.MIDDLE) for band in range(BANDS) if band not in curves]
    found = vcobench.simulate(corner, "bank", points)
    middles = {point.band: frequency for point, frequency in found.items()}
    middles.update({band: curve.frequency_at(vcobench.MIDDLE) for band, curve in curves.items()})
    return middles


def full_bank(tuning, middles):
    """A tuning curve for each of the 16 bands.

    A band without its own curve takes the curve of the nearest measured band, moved to its own
    mid-window frequency. The varactor's swing is scaled by the cube of the frequency ratio,
    because the same varactor tunes a band with less fixed capacitance by that much more.
    """
    curves = {curve.band: curve for curve in tuning}
    if not curves:
        raise ParameterError("no measured tuning curve to shape the bank")
    if sorted(middles) != list(range(BANDS)):
        raise ParameterError(f"mid-window frequencies for bands {sorted(middles)}, not 0 to 15")
    bank = []
    for band in range(BANDS):
        if band in curves:
            bank.append(curves[band])
            continue
        nearest = curves[min(curves, key=lambda tabled: (abs(tabled - band), tabled))]
        centre = nearest.frequency_at(vcobench.MIDDLE)
        scale = (middles[band] / centre) ** 3
        bank.append(Tuning(band, list(nearest.vtune),
                           [middles[band] + (frequency - centre) * scale
                            for frequency in nearest.frequency]))
    return bank


@dataclasses.dataclass
class BlockFigures:
    """Converter, detector and sampler figures of the block benches at one corner (s)."""

    converter: list
    reset_pulse: float
    sampler_offset: float
    trim_step: float
    source: str


def corner_parameters(parameters, middles, restart_offset, figures, preset_voltage):
    """The model's parameters with the whole bank, the divider's restart offset, the converter's
    measured table, the detector's and sampler's figures and the filter's voltage with both
    presets on, all measured at the corner.

    The table holds the converter's whole delay, so each converted edge, and so its divider edge,
    comes after the reference edge by as much as on transistors. Without the delay at code 0 a
    divider edge a few ps early launches the next code before the converter has taken its own.
    The pump's mismatch is set again for the measured reset pulse, so that its zero of net charge
    stays where the detector and pump runs put it.
    """
    return dataclasses.replace(
        parameters, tuning=full_bank(parameters.tuning, middles), restart_offset=restart_offset,
        converter=list(figures.converter), reset_pulse=figures.reset_pulse,
        mismatch=parameters.mismatch_for(figures.reset_pulse),
        sampler_offset=figures.sampler_offset, trim_step=figures.trim_step,
        preset_voltage=preset_voltage).check()


@dataclasses.dataclass
class RestartFigures:
    """The restart cell's mean latency and the latest and earliest first edge about it (s)."""

    latency: float
    late: float
    early: float
    f_vco: float
    source: str

    def remainder(self, periods=LATENCY_PERIODS):
        """Mean latency less the whole VCO periods that the logic takes off the first count."""
        return self.latency - periods / self.f_vco


def restart_envelope(spreads, source, f_vco=3.07e9, periods=LATENCY_PERIODS):
    """One mean latency and spread that cover the restart at every range end.

    spreads holds each range end's residual (latency less the whole periods), late and early about
    it and the largest phase gap of its grid (s). Half the gap widens each end to a continuous
    phase. The latest and earliest first edge over all ends set the spread, and their middle the
    remainder, which the co-simulation takes as a fixed time at f_vco.
    """
    if not spreads:
        raise ParameterError("no restart figures to take an envelope of")
    latest, earliest = [], []
    for spread in spreads:
        values = (spread.residual, spread.late, spread.early, spread.gap)
        if not all(math.isfinite(value) for value in values):
            raise ParameterError("a restart figure is not a number")
        if not spread.late > 0 > spread.early or spread.gap < 0:
            raise ParameterError(f"restart spread {spread.late} and {spread.early} s with a gap "
                                 f"of {spread.gap} s is not late and early")
        latest.append(spread.residual + spread.late + spread.gap / 2)
        earliest.append(spread.residual + spread.early - spread.gap / 2)
    middle = (max(latest) + min(earliest)) / 2
    return RestartFigures(middle + periods / f_vco, max(latest) - middle,
                          min(earliest) - middle, f_vco, source)


def restart_figures(corner_name, path=OFFSETS):
    """The restart cell's figures at the corner and their source."""
    try:
        table = json.loads(Path(path).read_text())
        figures = table["corners"][corner_name]
        latency = float(figures["latency_s"])
        late, early = float(figures["late_s"]), float(figures["early_s"])
        f_vco = float(table["f_vco_hz"])
        source = table["source"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError,
            AttributeError) as error:
        raise ParameterError(f"no restart figures for corner {corner_name} in {path}: "
                             f"{error}") from error
    if not all(math.isfinite(value) for value in (latency, late, early, f_vco)):
        raise ParameterError(f"a restart figure at {corner_name} is not a number")
    if not late > 0 > early:
        raise ParameterError(f"restart offsets {late} and {early} s are not late and early")
    if not 0 < latency < 5e-9 or not 2e9 < f_vco < 4e9:
        raise ParameterError(f"restart latency {latency} s at {f_vco} Hz is out of range")
    return RestartFigures(latency, late, early, f_vco, source)


def converter_delay(corner_name, path=None):
    """The converter's delay at code 0 (s) at the corner, and its source."""
    figures = block_figures(corner_name) if path is None else block_figures(corner_name, path)
    return figures.converter[0], figures.source


def block_figures(corner_name, path=FIGURES):
    """Converter table, reset pulse, sampler offset and trim step at the corner, from the logic
    bench's kept records."""
    try:
        table = json.loads(Path(path).read_text())
        figures = table["corners"][corner_name]
        converter = [float(delay) for delay in figures["converter_s"]]
        reset_pulse = float(figures["reset_pulse_s"])
        thresholds = {int(code): float(value)
                      for code, value in figures["sampler_thresholds_s"].items()}
        source = table["source"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError,
            AttributeError) as error:
        raise ParameterError(f"no block figures for corner {corner_name} in {path}: "
                             f"{error}") from error
    return checked_figures(corner_name, converter, reset_pulse, thresholds, source)


def checked_figures(corner_name, converter, reset_pulse, thresholds, source):
    """Block figures from a converter table, a reset pulse and the sampler's thresholds by trim
    code (s), once each is checked.

    The offset is the sampler's threshold at trim code 32, and the trim step is the chord from
    code 0 to code 63.
    """
    converter = [float(delay) for delay in converter]
    if len(converter) != CODES or not all(0 < delay < 5e-9 for delay in converter):
        raise ParameterError(f"the converter table at {corner_name} needs {CODES} delays")
    if converter[-1] <= converter[0]:
        raise ParameterError(f"the converter delay at {corner_name} does not grow with the code")
    if not 0 < reset_pulse < 1e-9:
        raise ParameterError(f"reset pulse {reset_pulse} s at {corner_name} is not a pulse")
    if sorted(thresholds) != list(TRIM_CODES):
        raise ParameterError(f"sampler thresholds at codes {sorted(thresholds)}, not {TRIM_CODES}")
    if not all(abs(value) < 1e-9 for value in thresholds.values()):
        raise ParameterError(f"a sampler threshold at {corner_name} lies beyond 1 ns")
    trim_step = (thresholds[63] - thresholds[0]) / 63
    if trim_step <= 0:
        raise ParameterError(f"the sampler threshold at {corner_name} does not move later with "
                             "the trim code")
    return BlockFigures(converter, reset_pulse, thresholds[32], trim_step, source)


def cosim_failures(results_text):
    """Count of failed or errored tests in cocotb's results file."""
    try:
        root = ElementTree.fromstring(results_text)
    except ElementTree.ParseError as error:
        raise CosimError(f"garbled cocotb results: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise CosimError("the cocotb results hold no test")
    return sum(len(case.findall("failure")) + len(case.findall("error")) for case in cases)


def run_cosim(folder, parameters, setup):
    """Run the cases in cocotb around pll_core, echoing their progress."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    save(parameters, folder / "corner_parameters.json", setup.pop("source"))
    (folder / "setup.json").write_text(json.dumps(setup, indent=1) + "\n")
    for stale in ("cases.csv", "record.csv", "results.xml"):
        (folder / stale).unlink(missing_ok=True)
    environment = dict(os.environ, COSIM_SETUP=str(folder / "setup.json"),
                       COSIM_PARAMETERS=str(folder / "corner_parameters.json"))
    command = [sys.executable, "-m", "qpll.cosim.run", str(folder), "qpll.cosim.rows"]
    print("running pll_core around the model in cocotb", flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(("  cold lock", "  wake", "lock rows:")):
                print(line.rstrip(), flush=True)
    (folder / "cosim.log").write_text("".join(lines))
    if process.returncode != 0:
        raise CosimError(f"the cocotb run failed (exit {process.returncode}), see "
                         f"{folder / 'cosim.log'}")
    try:
        if cosim_failures((folder / "results.xml").read_text()):
            raise CosimError(f"the cocotb test failed, see {folder / 'cosim.log'}")
        return (folder / "cases.csv").read_text(), (folder / "record.csv").read_text()
    except OSError as error:
        raise CosimError(f"the cocotb run left no results: {error}") from error


def femtoseconds(offset):
    """An offset as whole femtoseconds, because the case record keeps ten digits."""
    return round(offset * 1e15)


def check_cases(results, offsets):
    """Every cold ratio at both offsets, and at least one wake."""
    cold = {(round(case["n"], 6), femtoseconds(case["offset_s"])) for case, _, _ in results
            if case["kind"] == "cold"}
    wanted = {(n, femtoseconds(offset)) for n in COLD_RATIOS for offset in offsets}
    if not wanted <= cold:
        raise CosimError("the cocotb run did not cold-lock at every ratio and offset")
    if not any(case["kind"] == "relock" for case, _, _ in results):
        raise CosimError("the cocotb run woke the loop from standby at no offset")


def missing_wakes(results, offsets):
    """(carry, offset) pairs at which no wake came: the accumulator never stood at that carry."""
    woken = {(case["carry"], femtoseconds(case["offset_s"])) for case, _, _ in results
             if case["kind"] == "relock"}
    return sorted((carry, offset) for carry in (0.0, 1.0) for offset in offsets
                  if (carry, femtoseconds(offset)) not in woken)


def worst(results, kind, n=None, carry=None):
    """Longest settling time of the cases of a kind, at one ratio or one carry."""
    figures = [figure for case, figure, _ in results if case["kind"] == kind
               and (n is None or round(case["n"], 6) == n)
               and (carry is None or case["carry"] == carry)]
    if not figures:
        raise CosimError(f"no {kind} case at ratio {n}, carry {carry}")
    return max(figures)


def lock_rows(corner, parameters, figures, preset_voltage, restart):
    """Cold lock and relock at the corner from the model's parameters and the block figures and
    preset voltage measured at the corner; 0 when all ran.

    restart holds the restart cell's mean latency and its latest and earliest first edge about it
    (RestartFigures), measured at the corner by the model bench.
    """
    wall = time.time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cold lock and relock in cocotb at the corner's parameters", flush=True)
    try:
        # bank at mid-window
        middles = bank_middles(corner, parameters.tuning)
        print("  bank at mid-window: " + " ".join(f"{middles[band] / 1e9:.4f}"
                                                  for band in range(BANDS)) + " GHz", flush=True)

        # standby leakage and the longest standby
        temps = standby.temperatures(corner.temp)
        folder = run(corner.folder, "standby", standby.deck(corner, temps))
        points = standby.leakage_points((folder / "ngspice.log").read_text(errors="replace"),
                                        temps)
        for (temp, vtune), current in points.items():
            print(f"  standby leakage at {temp:g} C, vtune {vtune:.3f} V: {current * 1e9:+.3f} nA",
                  flush=True)
        temp, vtune, leakage = standby.worst_leakage(points)
        held = parameters.c1 + parameters.c2 + parameters.c3
        longest = standby.longest_standby(leakage, held)
        print(f"  longest standby {longest * 1e6:.2f} us: {standby.DROOP * 1e3:g} mV on "
              f"{held * 1e12:.2f} pF at {leakage * 1e9:+.3f} nA ({temp:g} C, {vtune:.3f} V)",
              flush=True)

        # the cases
        offsets = (restart.late, restart.early)
        model = corner_parameters(parameters, middles, offsets[0], figures, preset_voltage)
        print(f"  restart latency {restart.latency * 1e12:.1f} ps, "
              f"{restart.remainder() * 1e12:+.1f} ps beyond {LATENCY_PERIODS} VCO periods, "
              f"offsets {restart.late * 1e12:+.2f} and {restart.early * 1e12:+.2f} ps about it",
              flush=True)
        print(f"  converter {model.converter[0] * 1e12:.1f} ps at code 0 and "
              f"{model.converter_step() * 1e12:.3f} ps a code, reset pulse "
              f"{model.reset_pulse * 1e12:.1f} ps, sampler offset "
              f"{model.sampler_offset * 1e12:+.2f} ps and {model.trim_step * 1e12:.3f} ps a "
              f"trim code, band search at {model.preset_voltage:.4f} V", flush=True)
        setup = {"source": f"model bench at {corner.name}, schematic, with every band at "
                           f"mid-window, the restart latency and offsets of the "
                           f"{restart.source}, and the converter table, reset pulse, sampler "
                           f"threshold and preset voltage of the {figures.source}",
                 "cold": [[n, offset] for n in COLD_RATIOS for offset in offsets],
                 "relock_n": RELOCK_RATIO, "offsets": list(offsets),
                 "restart_remainder_s": restart.remainder(), "latency_periods": LATENCY_PERIODS,
                 "standby_s": longest,
                 "standby_leakage": leakage, "cold_cycles": COLD_CYCLES,
                 "relock_cycles": RELOCK_CYCLES}
        cases_text, record_text = run_cosim(corner.folder / "cosim", model, setup)
        results = case_figures(cases_text, record_text)
        check_cases(results, offsets)
    except (SimulationError, RawError, MeasureError, ParameterError, RecordError,
            CosimError) as failure:
        print(f"lock rows failed: {failure}", flush=True)
        return 1

    for case, figure, settled in results:
        state = "settled after" if settled else "did not settle, so at least"
        print(f"  {case['case']}: {state} {figure * 1e6:.2f} us", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  lock rows: {time.time() - wall:.0f} s wall, "
          f"{used.ru_utime - children.ru_utime:.0f} s CPU in runs", flush=True)

    # worst over the offsets for each cold ratio, then for each carry of relock
    for n in COLD_RATIOS:
        print(f"cold_lock_us = {worst(results, 'cold', n=n) * 1e6:.2f}")
    # a carry that never came at some offset counts as a wake that did not settle
    missing = missing_wakes(results, offsets)
    for carry, offset in missing:
        print(f"  no wake with carry {carry:g} at restart offset {offset * 1e12:+.1f} ps, "
              "counted as not settled", flush=True)
    unsettled = RELOCK_CYCLES * PAIR_PERIOD - HOLD_PAIRS * PAIR_PERIOD
    for carry in (0, 1):
        figure = unsettled if any(item[0] == carry for item in missing) else 0.0
        figure = max([figure] + [value for case, value, _ in results
                                 if case["kind"] == "relock" and case["carry"] == carry])
        print(f"relock_us = {figure * 1e6:.2f}")
    relocks = [case for case, _, _ in results if case["kind"] == "relock"]
    print(f"standby_us = {min(case['standby_s'] for case in relocks) * 1e6:.2f}")
    print(f"droop_mv = {max(abs(case['droop_v']) for case in relocks) * 1e3:.3f}")
    print(f"standby_leakage_na = {abs(leakage) * 1e9:.2f}")
    return 0
