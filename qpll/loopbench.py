"""Whole transistor loop at one corner"""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from qpll import registers, vcobench
from qpll.edges import MeasureError, crossings, judge_lock, phase_errors, segment_frequencies
from qpll.model import blocks
from qpll.model.parameters import CODES, ParameterError
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw
from qpll.stepfit import fit_step

F_REF = 125e6
T_REF = 1 / F_REF
# The loop runs at the chosen band's frequency with both presets on, so the ratio is measured. The
# band is the one whose preset frequency lies nearest the middle of the range.
F_MIDDLE = 3.07e9
N_TARGET = F_MIDDLE / F_REF
T_VCO = 1 / F_MIDDLE
PHASE_STEP = 50e-12
WINDOW_CYCLES = 20
POWER_CYCLES = 10

# Timeline. Edge k of the reference pin rises at FIRST_EDGE + k T_REF. Reset is pulsed low after
# the operating point, because the cosimulation starts its inputs at 0 without an event and
# pll_core's asynchronous reset would never act. The register writes are taken at edges
# WRITE_CYCLE, WRITE_CYCLE + 1 and on; the first stops the sequencer, which leaves reset running,
# and the last starts it with search and LMS skipped. The bias and the oscillator wake two edges
# after the last write, and the tanks are kicked KICK_DELAY after that.
RESET_FALL = 0.5e-9
RESET_RELEASE = 2e-9
FIRST_EDGE = 4e-9
WRITE_CYCLE = 1
KICK_DELAY = 30e-9
START_CYCLES = 40
BIAS_WAIT = 0
PRESET_CYCLES = 16
# The closed loop runs this long from its first compared edge. The linear model of the loop in
# qpll/settle.py (plan values, KVCO 169 MHz/V) puts the mean frequency of a 20-cycle window within
# 10 ppm for good only 0.82 us after a 50 ps phase step, and the settle bench at slow, with its
# lower bandwidth, was still 13.6 ppm off after 0.92 us.
LOOP_TIME = 1.0e-6
# The frequency step runs side by side with the phase step and as long. Over 0.5 us the fit of a
# second-order response can't tell the damping from the static offset building up, and reads it
# low. 1.5 MHz (about 490 ppm) peaks near 30 ps of phase error.
FREQUENCY_STEP = 1.5e6
FREQUENCY_TIME = LOOP_TIME
# The logic launches the second count on the rising edge of ref after the release, 0.4 to 1.8 ns
# ahead of the first divider edge, so that edge may move much earlier but only a little later.
SHIFT_EARLIER = 1.0e-9
SHIFT_LATER = 0.3e-9
# That launch must stay at least as far ahead of the first divider edge as in the unmoved runs
# (0.4 to 1.8 ns).
LAUNCH_MARGIN = 0.4e-9

SUPPLIES = ["vco", "buf", "div", "loop", "bias", "dig"]
BANDS = 16
ANCHOR_BANDS = (4, 11)
KVCO_STEP = 25e-3
WORKERS = 3
# With trtol 10 the time step of the whole deck is held by its cap of T_VCO / 50 rather than by the
# truncation error of the fast edges: an 80 ns run of the closed deck at typ took 12600 time points
# and 48600 iterations against 15100 and 56600 (1365 steps rejected against 16), 15% less time.
TRTOL = 10


class Schedule:
    """Reference edges of a start with search and LMS skipped, from the number of writes."""

    def __init__(self, writes):
        self.writes = writes
        running = WRITE_CYCLE + writes                    # OFF to BIAS
        self.wake = running + 1                           # sleep bits registered low
        closing = running + 1 + BIAS_WAIT                 # BIAS to CLOSE
        self.release = closing + PRESET_CYCLES + 1        # restart cell takes en_div
        self.first_compare = self.release + 1

    @staticmethod
    def edge(cycle):
        return FIRST_EDGE + cycle * T_REF

    @property
    def kick(self):
        return self.edge(self.wake) + KICK_DELAY


def reference_source(vdd, shifts, stop):
    """PWL source whose falling edges (the inverter's rising ones) follow the shifted grid."""
    half_edge = 50e-12
    points = [(0.0, vdd)]
    cycle = 0
    while True:
        rise = FIRST_EDGE + cycle * T_REF + shifts(cycle)
        if rise - half_edge > stop:
            break
        fall = rise + T_REF / 2
        points += [(rise - half_edge, vdd), (rise + half_edge, 0.0),
                   (fall - half_edge, 0.0), (fall + half_edge, vdd)]
        cycle += 1
    return "Vref_source ref_source 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def no_shift(cycle):
    return 0.0


def moved_from(total, first):
    """Reference shift of total from edge first on."""
    def shifts(cycle):
        return total if cycle >= first else 0.0
    return shifts


def step_shift(total, first):
    """Reference shift of total from edge first on, within the loop bench's bounds."""
    if not -SHIFT_EARLIER <= total <= SHIFT_LATER:
        raise MeasureError(f"a reference shift of {total * 1e12:.0f} ps lies outside "
                           f"{-SHIFT_EARLIER * 1e12:.0f} to {SHIFT_LATER * 1e12:.0f} ps")
    return moved_from(total, first)


def in_lock_shift(preset, delays, gain, first):
    """Reference move from edge first on that would put the converted edge of the first compared
    cycle on the preset run's first divider edge, at gain.

    The preset run's own converted edge of that cycle is not used: the accumulator sets the next
    code on the divider edge, which there came hundreds of ps ahead. The delay is taken instead
    from the held cycles (code 0) and the converter table's move from code 0 to the first code.
    """
    delays = np.asarray(delays, dtype=float)
    code = registers.converter_code(gain)
    if delays.size <= code or not np.all(np.isfinite(delays)):
        raise MeasureError("the converter table does not reach the first code")
    converted = Schedule.edge(first) + preset.held_delay() + delays[code] - delays[0]
    shift = preset.first_divider - converted
    if shift < -SHIFT_EARLIER or Schedule.edge(first) + shift > \
            preset.first_divider - LAUNCH_MARGIN:
        raise MeasureError(f"a reference move of {shift * 1e12:.0f} ps is outside what the "
                           "logic's launch of the second count allows")
    return shift


def loop_deck(corner, schedule, vtune, shifts, stop, save, kicks=()):
    """The whole transistor deck, started by register writes, its tanks kicked at the start and
    at each of kicks."""
    vdd = corner.vdd
    lines = [
        "* Quadrature clock PLL loop",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/pll.sp'}",
        # KLU factors this deck about 8% faster than the default sparse solver, with the same
        # oscillator frequency to 2 ppm and the same divider edges to 0.1 ps over 80 ns
        ".option method=trap klu",
        f".param vdd={vdd}",
        "",
        "* supplies, one a domain for the power figure",
    ]
    lines += [f"Vvdd_{name} vdd_{name} 0 {vdd}" for name in SUPPLIES]
    lines += [
        "",
        "* reference through a kit inverter, reset and register writes",
        reference_source(vdd, shifts, stop),
        "Xref_driver ref ref_source vdd_ref 0 sg13g2_inv_4",
        f"Vvdd_ref vdd_ref 0 {vdd}",
        f"Vrst rst_n 0 pwl(0 {vdd} {RESET_FALL:.4e} {vdd} {RESET_FALL + 0.1e-9:.4e} 0 "
        f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + 0.1e-9:.4e} {vdd})",
    ]
    lines += registers.source_lines("writes.txt")
    lines += [
        "",
        "Xpll ref rst_n oip oin oqp oqn vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig 0",
        "+ " + " ".join(registers.PINS) + " pll",
        "",
        "* serializer clock inputs",
    ]
    for out in ("oip", "oin", "oqp", "oqn"):
        lines += [
            f"Xload_{out} 0 {out} 0 0 sg13_lv_nmos w=10u l=0.13u ng=4",
            f"XCwire_{out} {out} 0 cparasitic c=40f",
        ]
    # Kick both tanks once the bias is up, since a noiseless run has nothing to start them.
    lines += [
        "",
        "* start-up kick, I leading Q",
        kick_source("start", schedule.kick),
    ]
    lines += [kick_source(f"wake{index}", moment) for index, moment in enumerate(kicks)]
    lines += [
        "",
        "* filter at the preset voltage, where the preset switches will hold it",
        ".ic " + " ".join(f"v({node})={vtune:.5f}"
                          for node in ("xpll.cp", "xpll.vtune", "xpll.xfilter.c1")),
        "",
        ".control",
        "set filetype=binary",
        "save " + " ".join(save),
        f"tran {T_VCO / 50:.4e} {stop:.6e} 0 {T_VCO / 50:.4e}",
        "write result.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_source(name, moment):
    """Current pulses into both tanks, I leading Q by a quarter period."""
    return (f"Ikick_i_{name} xpll.in xpll.ip pulse(0 3m {moment:.4e} 20p 20p 130p 1)\n"
            f"Ikick_q_{name} xpll.qn xpll.qp pulse(0 3m {moment + T_VCO / 4:.4e} 20p 20p 130p 1)")


class Job:
    """One run of the whole deck, started by its register writes."""

    def __init__(self, name, n, band, gain, vtune, shifts, stop, save, waits=(), later=(),
                 kicks=()):
        self.name, self.n, self.band, self.gain, self.vtune = name, n, band, gain, vtune
        self.shifts, self.stop, self.save, self.later, self.kicks = shifts, stop, save, later, kicks
        self.writes = registers.preset_writes(n, band, gain, BIAS_WAIT, waits=waits)
        self.schedule = Schedule(len(self.writes))

    def __call__(self, corner):
        folder = corner.folder / self.name
        registers.compile_core(folder)
        writes = registers.at_cycles(self.writes, WRITE_CYCLE) + list(self.later)
        (folder / "writes.txt").write_text(registers.source_text(writes, Schedule.edge, T_REF / 2))
        deck = loop_deck(corner, self.schedule, self.vtune, self.shifts, self.stop, self.save,
                         self.kicks)
        run(corner.folder, self.name, deck, niceness=0, trtol=TRTOL)
        return read_raw(folder / "result.raw")


def simulate(corner, jobs):
    """Run jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(corner), jobs))


def side_by_side(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# The cycles before the release whose converted edges give the converter's delay at code 0, and
# how far they may part
HELD_CYCLES = 4
HELD_SPREAD = 2e-12

PRESET_SAVE = ["v(xpll.ip)", "v(xpll.in)", "v(ref)", "v(xpll.dtc_out)", "v(xpll.div)",
               "v(xpll.restart_request)", "v(xpll.en_div)", "v(xpll.vtune)", "v(xpll.ib0)",
               "v(xpll.en_cp)"]


def first_pair(vectors, vdd, schedule):
    """Release, the converted edge of the first compared cycle and every divider edge, refused
    unless the release came at the schedule's edge."""
    time = vectors["time"]
    released = crossings(time, vectors["v(xpll.en_div)"], vdd / 2)
    if released.size == 0:
        raise MeasureError("the restart cell did not release the divider")
    release = float(released[0])
    cycle = math.floor((release - FIRST_EDGE) / T_REF)
    if cycle != schedule.release:
        raise MeasureError(f"the divider was released after reference edge {cycle}, not "
                           f"{schedule.release} as the sequencer's schedule has it")
    converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
    divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
    nominal = Schedule.edge(schedule.first_compare)
    near = converted[(converted > nominal) & (converted < nominal + T_REF / 2)]
    if near.size == 0 or divider.size == 0:
        raise MeasureError("no converted or divider edge at the first compared cycle")
    return release, float(near[0]), divider


class PresetRun:
    """Oscillator frequency and first phase error of a run up to its first compared edge, and the
    filter voltage at which it started (start_vtune) and at the release (vtune).

    A closed run repeats this run up to that edge only if it starts from the same filter voltage:
    a run started 3 mV lower had its oscillator 10.6 ps later at the release and its first error
    57.7 ps off the plan.

    Until that edge the pump has not acted, and neither the first count (the ratio's integer part
    less the restart latency) nor the first code (a quarter of the gain, from a cleared residue)
    depends on the fraction, so the closed runs repeat this run up to there for any fraction.
    """

    def __init__(self, vectors, vdd, schedule, start_vtune=None):
        time = vectors["time"]
        self.time = time
        edges = crossings(time, vectors["v(xpll.ip)"] - vectors["v(xpll.in)"], 0.0)
        self.frequency = settled_frequency(edges[edges > schedule.kick + START_CYCLES * T_VCO])
        self.release, near, divider = first_pair(vectors, vdd, schedule)
        after = divider[divider > self.release + T_REF / 2]
        if after.size == 0:
            raise MeasureError("no divider edge at the first compared cycle")
        self.converted = near
        self.first_divider = float(after[0])
        self.error = float(after[0] - near)
        self.converted_edges = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
        self.held_cycles = range(schedule.release - HELD_CYCLES, schedule.release)
        if abs(self.error) > T_REF / 4:
            raise MeasureError(f"the first divider edge lies {self.error * 1e9:.2f} ns from its "
                               "converted edge")
        inside = time < self.release
        self.vtune = float(np.mean(vectors["v(xpll.vtune)"][inside][-50:]))
        self.start_vtune = start_vtune

    def held_delay(self):
        """Delay from the reference pin's edge to the converted edge in the cycles before the
        release, where the accumulator still holds code 0, refused if it moved between them."""
        delays = []
        for cycle in self.held_cycles:
            edge = Schedule.edge(cycle)
            found = self.converted_edges[(self.converted_edges > edge)
                                         & (self.converted_edges < edge + T_REF / 2)]
            if found.size != 1:
                raise MeasureError(f"no single converted edge in held cycle {cycle}")
            delays.append(float(found[0] - edge))
        if max(delays) - min(delays) > HELD_SPREAD:
            raise MeasureError("the converter's delay moved by "
                               f"{(max(delays) - min(delays)) * 1e12:.1f} ps while the divider "
                               "was held")
        return float(np.mean(delays))


def settled_frequency(edges, segment=4e-9):
    """Frequency that the oscillator settles to, from an exponential through its segment frequencies.

    The tank swing and with it the frequency keep creeping up for about 100 ns after the start, so
    the frequency of the last nanoseconds of a short run is not the one that the loop will meet.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 40:
        raise MeasureError("the oscillator did not run")
    middle, frequency = segment_frequencies(edges, segment)
    if middle.size < 4:
        raise MeasureError("too few oscillator segments to fit")

    # fit f_inf - a exp(-t / tau) by a scan of tau
    best = None
    for tau in np.geomspace(3e-9, 300e-9, 120):
        basis = np.column_stack([np.ones_like(middle), -np.exp(-(middle - middle[0]) / tau)])
        solution, residual, _, _ = np.linalg.lstsq(basis, frequency, rcond=None)
        error = float(np.sum((basis @ solution - frequency) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0])
    return float(best[1])


def converter_gain(delays, period):
    """Quarter steps a VCO period, from a line through the converter's delays of every code."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise MeasureError(f"the converter table does not hold {CODES} delays")
    step, offset = np.polyfit(np.arange(CODES), delays, 1)
    if step <= 0:
        raise MeasureError("converter delay does not grow with the code")
    return min(1023, round(4 * period / step)), step, offset


def preset_voltage(corner):
    folder = run(corner.folder, "preset", blocks.preset_deck(corner))
    return blocks.preset_voltages((folder / "ngspice.log").read_text(errors="replace"))["c1"]


def converter_delays(corner):
    from qpll.model.bench import converter_table_job
    return converter_table_job(corner)()


def oscillator_points(corner, name, points):
    folder = run(corner.folder, name, vcobench.deck(corner, points))
    return [vcobench.frequency_of(read_raw(folder / f"point{index}.raw"))
            for index in range(len(points))]


def choose_band(corner, vtune):
    """The band whose frequency at the preset voltage lies nearest F_MIDDLE, and its tuning
    around that voltage (oscillator with its buffers and loads)."""
    anchors = oscillator_points(corner, "anchors",
                                [corner.point(band, vtune) for band in ANCHOR_BANDS])
    low, high = ANCHOR_BANDS
    step = (anchors[1] - anchors[0]) / (high - low)
    if step == 0:
        raise MeasureError("the anchor bands run at one frequency")
    band = int(np.clip(round(low + (F_MIDDLE - anchors[0]) / step), 0, BANDS - 1))
    print(f"  anchors at {vtune:.4f} V: band {low} {anchors[0] / 1e9:.4f} GHz, band {high} "
          f"{anchors[1] / 1e9:.4f} GHz", flush=True)
    for _ in range(3):
        volts = [vtune - KVCO_STEP, vtune, vtune + KVCO_STEP]
        frequencies = oscillator_points(corner, f"band{band}",
                                        [corner.point(band, v) for v in volts])
        print(f"  band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in frequencies)
              + f" GHz at {volts[0]:.3f}, {volts[1]:.3f} and {volts[2]:.3f} V", flush=True)
        move = round((F_MIDDLE - frequencies[1]) / step)
        if move == 0 or not 0 <= band + move < BANDS:
            return band, list(zip(volts, frequencies))
        band += int(move)
    raise MeasureError("the band nearest the middle of the range was not found in three tries")


def find_presets(corner, with_model=True, waits=()):
    """Band, ratio, converter gain and preset run that the closed runs start from, the model's
    block runs when with_model is set, and the converter's delay at every code. The preset run
    makes the writes of the closed runs, with waits."""
    jobs = [lambda: preset_voltage(corner), lambda: converter_delays(corner)]
    vtune, delays, *found_blocks = side_by_side(jobs + ([model_blocks] if with_model else []))
    found_blocks = found_blocks[0] if found_blocks else None
    print(f"  both presets on: C1 at {vtune:.4f} V", flush=True)
    band, points = choose_band(corner, vtune)
    guess = points[1][1] / F_REF
    gain, step, offset = converter_gain(delays, 1 / points[1][1])
    print(f"  converter {step * 1e12:.3f} ps a step, {offset * 1e12:.1f} ps at code 0, gain "
          f"{gain} quarter steps", flush=True)

    schedule = Job("preset_run", guess, band, gain, vtune, no_shift, 0.0, PRESET_SAVE,
                   waits).schedule
    stop = Schedule.edge(schedule.first_compare) + 3e-9
    job = Job("preset_run", guess, band, gain, vtune, no_shift, stop, PRESET_SAVE, waits)
    preset = PresetRun(simulate(corner, [job])[0], corner.vdd, job.schedule, vtune)
    n = preset.frequency / F_REF
    if math.floor(n) != math.floor(guess):
        raise MeasureError(f"the deck's ratio {n:.5f} and the block's {guess:.5f} differ in their "
                           "integer part")
    print(f"  deck at the preset: {preset.frequency / 1e9:.6f} GHz (N = {n:.6f}), vtune "
          f"{preset.vtune:.4f} V, released after edge {job.schedule.release}, first error "
          f"{preset.error * 1e12:.1f} ps", flush=True)

    # the block's tuning points, moved to the deck's frequency at the preset
    scale = preset.frequency / points[1][1]
    points = [(v, f * scale) for v, f in points]
    return band, n, gain, step, preset, points, found_blocks, delays


LOOP_SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.ip)", "v(xpll.in)",
             "v(xpll.vtune)"] + [f"i(vvdd_{name})" for name in SUPPLIES]


def phase_record(vectors, vdd, pump_cycle):
    """Converted reference edges from the first compared one, their phase errors and vtune."""
    time = vectors["time"]
    converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
    divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
    compared = converted[converted > FIRST_EDGE + pump_cycle * T_REF]
    errors = phase_errors(compared, divider, T_REF)
    if not np.isfinite(errors[0]):
        raise MeasureError("no divider edge near the first compared reference edge")
    vtune = np.interp(compared, time, vectors["v(xpll.vtune)"])
    return compared, errors, vtune


def write_record(path, compared, errors, vtune):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "phase_error_ps", "vtune_v"])
        for moment, error, volts in zip(compared, errors, vtune):
            writer.writerow([f"{moment:.6e}", f"{error * 1e12:.3f}", f"{volts:.5f}"])


def supply_power(vectors, vdd):
    """Mean power of each supply domain over the last cycles, in mW."""
    time = vectors["time"]
    start = time[-1] - POWER_CYCLES * T_REF
    inside = time >= start
    power = {}
    for name in SUPPLIES:
        current = -vectors[f"i(vvdd_{name})"][inside]
        power[name] = vdd * np.trapezoid(current, time[inside]) / (time[-1] - start) * 1e3
    return power


def step_fit(compared, errors):
    """Second-order fit of a closed-loop run, or None with the reason printed."""
    try:
        if np.any(np.isnan(errors)):
            raise MeasureError("a cycle has no divider edge near its reference edge")
        return fit_step(compared, errors, compared[0])
    except MeasureError as failure:
        print(f"step fit failed: {failure}", flush=True)
        return None


def model_blocks():
    """Pump currents, filter values and varactor load at the corner, from the model's block runs."""
    from qpll.model.bench import loop_blocks
    return loop_blocks(vcobench.Corner("loop bench, model block runs"))


def model_parameters(blocks, band, points, vtune, step, n):
    """The model at the loop's presets, with the band's tuning points around the preset."""
    from qpll.model.bench import preset_parameters
    from qpll.model.parameters import Tuning
    currents, values, load = blocks
    tuning = Tuning(band, [v for v, _ in points], [f for _, f in points])
    return preset_parameters(currents, values, load, tuning, vtune, step, n)


def compare_model(parameters, phase, frequency, n):
    """Larger relative difference of fitted bandwidth and damping between the model and each
    transistor step, in %."""
    from qpll.model.steps import compare_steps
    result = compare_steps(parameters, phase, frequency, n=n)
    print("  model against transistors: " + ", ".join(
        f"{name} {value:.1f} %" for name, value in result.items()), flush=True)
    return result


def main():
    corner = vcobench.Corner("loop bench")
    print(f"loop bench at {corner.name}", flush=True)

    # Run ahead of the other benches, because this one sets the length of a sign-off run.
    # Only a privileged user may raise the priority, and the figures do not depend on it.
    try:
        os.nice(-5)
    except PermissionError:
        print("running at the default priority", flush=True)
    try:
        band, n, gain, step, preset, points, found_blocks, delays = find_presets(corner)
        schedule = Schedule(len(registers.preset_writes(n, band, gain, BIAS_WAIT)))
        first = schedule.first_compare

        # phase step and frequency step: the reference moved from the first compared edge on, so
        # that the first divider edge comes PHASE_STEP and 0 after its converted edge; the lower
        # ratio has the same first count and the same first code
        step_n = n - FREQUENCY_STEP / F_REF
        in_lock = in_lock_shift(preset, delays, gain, first)
        print(f"  reference moved by {(in_lock - PHASE_STEP) * 1e12:.1f} ps (phase step) and "
              f"{in_lock * 1e12:.1f} ps (frequency step) from edge {first}", flush=True)
        shifts = step_shift(in_lock - PHASE_STEP, first)
        stop = Schedule.edge(first) + LOOP_TIME
        phase_job = Job("closed", n, band, gain, preset.start_vtune, shifts, stop, LOOP_SAVE)

        # frequency step: the ratio lowered by FREQUENCY_STEP, in phase at the first edge
        shifts = step_shift(in_lock, first)
        stop = Schedule.edge(first) + FREQUENCY_TIME
        frequency_job = Job("frequency_step", step_n, band, gain, preset.start_vtune, shifts,
                            stop, LOOP_SAVE)
        print(f"presets: band {band}, N = {n:.6f} (frequency step {step_n:.6f}), gain {gain}, "
              f"vtune {preset.vtune:.4f} V; first compared edge {first}", flush=True)

        phase_vectors, frequency_vectors = simulate(corner, [phase_job, frequency_job])
        compared, errors, vtune_record = phase_record(phase_vectors, corner.vdd, first)
        oscillator = crossings(phase_vectors["time"],
                               phase_vectors["v(xpll.ip)"] - phase_vectors["v(xpll.in)"], 0.0)
        result = judge_lock(compared, errors, oscillator, n * F_REF, cycles=WINDOW_CYCLES)
        write_record(corner.folder / "lock.csv", compared, errors, vtune_record)
        power = supply_power(phase_vectors, corner.vdd)
        step_record = phase_record(frequency_vectors, corner.vdd, first)
        write_record(corner.folder / "frequency_step.csv", *step_record)
        parameters = model_parameters(found_blocks, band, points, preset.vtune, step, n)
        compared_model = compare_model(parameters, (compared, errors), step_record[:2], n)
    except (SimulationError, RawError, MeasureError, ParameterError, ValueError) as failure:
        print(f"loop bench failed: {failure}", flush=True)
        return 1

    kvco = (points[2][1] - points[0][1]) / (points[2][0] - points[0][0])
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_ps = {result.final_phase_ps:.2f}")
    print(f"frequency_error_ppm = {result.frequency_error_ppm:.3f}")
    print(f"lock_error_ps = {min(result.lock_error_ps, T_REF * 1e12 / 2):.2f}")
    for name, value in power.items():
        print(f"power_{name}_mw = {value:.3f}")
    print(f"power_mw = {sum(power.values()):.3f}")
    print(f"band = {band}")
    print(f"n_ratio = {n:.6f}")
    print(f"vtune_preset_v = {preset.vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"dtc_step_ps = {step * 1e12:.3f}")
    print(f"dtc_gain = {gain}")

    # bandwidth and damping of both steps, for the comparison with the model
    for name, record in (("phase_step", (compared, errors)), ("freq_step", step_record[:2])):
        fit = step_fit(*record)
        if fit is not None:
            print(f"{name}_bw_mhz = {fit.bandwidth / 1e6:.3f}")
            print(f"{name}_damping = {fit.damping:.3f}")
            print(f"{name}_fit_rms_ps = {fit.residual * 1e12:.2f}")
    for name, value in compared_model.items():
        print(f"{name}_error_pct = {value:.2f}")
    print(f"locked = {int(result.locked)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
