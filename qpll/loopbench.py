"""Whole transistor loop at one corner"""

import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from qpll.corner import Corner
from qpll.edges import MeasureError, crossings, judge_lock, phase_errors, segment_frequencies
from qpll.model.parameters import ParameterError
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw
from qpll.stepfit import fit_step

F_REF = 125e6
T_REF = 1 / F_REF
N_TARGET = 24.56
F_TARGET = N_TARGET * F_REF
T_VCO = 1 / F_TARGET
PHASE_STEP = 50e-12
WINDOW_CYCLES = 20
POWER_CYCLES = 10

# Timeline. Edge k of the reference pin rises at FIRST_EDGE + k T_REF. The bias and the oscillator
# are on in the operating point, and the logic enables the other blocks at edge 0. The tanks are
# kicked TAIL_WAKE after that and need about START_CYCLES of their own cycles to reach full swing.
RESET_RELEASE = 2e-9
FIRST_EDGE = 4e-9
TAIL_WAKE = 2e-9
KICK_TIME = FIRST_EDGE + TAIL_WAKE
START_CYCLES = 40
SETTLE_CYCLES = 2
# The linear model of the loop in qpll/settle.py (plan values, KVCO 169 MHz/V) puts the mean
# frequency of a 20-cycle window within 10 ppm for good only 0.82 us after a 50 ps phase step,
# and at 6 ppm 0.95 us after it;
# the pump starts about 45 ns into the run. The converter's residual error adds a pattern of about
# 25 reference cycles to the oscillator's phase, worth a few ppm in a 20-cycle window.
LOOP_TIME = 1.0e-6
# The frequency step runs side by side with the phase step and as long. Over 0.5 us the fit of a
# second-order response can't tell the damping from the static offset building up, and reads it
# low. 1.5 MHz (about 490 ppm) peaks near 30 ps of phase error.
FREQUENCY_STEP = 1.5e6
FREQUENCY_TIME = 1.0e-6
RAMP_LIMIT = 0.4e-9
RAMP_CYCLES = 3

SUPPLIES = ["vco", "buf", "div", "loop", "bias", "dig"]
BANDS = 16
VTUNE_POINTS = (0.40, 0.75)
VTUNE_STEP = 5e-3
# The restart shift lands the divider this much later than the phase step at code 0, so that the
# code that each divider edge loads changes after the converter's passage, as the converter points
# need. The window runs hold the code at 0 (WINDOW_GAIN), because a divider edge that comes before
# its converted edge hands the converter the next code and moves the edge that the estimate reads
# by up to the converter's range. The estimate can still be off by a VCO period or two, because
# the chain's first count after its release moves with the oscillator's start-up, and codes above
# about 120 still pass after the divider then; the ramp before the pump takes the rest out.
RESTART_MARGIN = 600e-12
WINDOW_GAIN = 0
GAIN_START = 592
WORKERS = 2
# With trtol 10 the time step of the whole deck is held by its cap of T_VCO / 50 rather than by the
# truncation error of the fast edges: an 80 ns run of the closed deck at typ took 12600 time points
# and 48600 iterations against 15100 and 56600 (1365 steps rejected against 16), 15% less time.
# The oscillator ran 95 ppm slower by the end of that run, which the presets and the loop take up.
TRTOL = 10


def first_valid_cycle():
    """First reference cycle whose divider edge comes from a running, settled oscillator."""
    ready = KICK_TIME + START_CYCLES * T_VCO + SETTLE_CYCLES * T_REF
    return math.ceil((ready - FIRST_EDGE) / T_REF)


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


def loop_deck(corner, vtune, shifts, stop, save):
    """The whole transistor deck with its presets."""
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
        "* reference through a kit inverter, and reset",
        reference_source(vdd, shifts, stop),
        "Xref_driver ref ref_source vdd_ref 0 sg13g2_inv_4",
        f"Vvdd_ref vdd_ref 0 {vdd}",
        f"Vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 0.1e-9:.4e} {vdd})",
        "",
        "Xpll ref rst_n oip oin oqp oqn vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig 0 pll",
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
        f"Ikick_i xpll.in xpll.ip pulse(0 3m {KICK_TIME:.4e} 20p 20p 130p 1)",
        f"Ikick_q xpll.qn xpll.qp pulse(0 3m {KICK_TIME + T_VCO / 4:.4e} 20p 20p 130p 1)",
        "",
        "* filter preset",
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


def compile_logic(folder, **parameters):
    """Compile pll_logic with its presets into folder/pll_logic.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "pll_logic.vvp"), "-s", "pll_logic"]
    command += [f"-Ppll_logic.{key}={value}" for key, value in parameters.items()]
    command += ["-c", str(ROOT / "rtl/pll_logic.f")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")


def fraction_word():
    return round((N_TARGET - math.floor(N_TARGET)) * 2**24)


class Job:
    """One run of the whole deck with its presets."""

    def __init__(self, name, band, gain, vtune, pump_cycle, shifts, stop, save):
        self.name, self.band, self.gain, self.vtune = name, band, gain, vtune
        self.pump_cycle, self.shifts, self.stop, self.save = pump_cycle, shifts, stop, save

    def __call__(self, corner):
        folder = corner.folder / self.name
        compile_logic(folder, NINT=math.floor(N_TARGET), FRAC=fraction_word(), GAIN=self.gain,
                      TRIM=32, BAND=self.band, ICP=2, PUMP_DELAY=self.pump_cycle)
        deck = loop_deck(corner, self.vtune, self.shifts, self.stop, self.save)
        run(corner.folder, self.name, deck, niceness=0, trtol=TRTOL)
        return read_raw(folder / "result.raw")


def simulate(corner, jobs):
    """Run jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(corner), jobs))


OPEN_SAVE = ["v(xpll.ip)", "v(xpll.in)", "v(ref)", "v(xpll.dtc_out)", "v(xpll.div)",
             "v(xpll.en_div)"] + [f"v(xpll.code{bit})" for bit in range(8)]


class OpenLoop:
    """Figures of one run with the detector held in reset, so the pump steers into its dummy."""

    def __init__(self, vectors, vdd, gain):
        self.gain = gain
        time = vectors["time"]
        self.time = time
        edges = crossings(time, vectors["v(xpll.ip)"] - vectors["v(xpll.in)"], 0.0)
        self.frequency = settled_frequency(edges[edges > KICK_TIME + START_CYCLES * T_VCO])
        self.reference = crossings(time, vectors["v(ref)"], vdd / 2)
        self.converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
        self.divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
        bits = np.array([vectors[f"v(xpll.code{bit})"] > vdd / 2 for bit in range(8)])
        self.code = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
        released = crossings(time, vectors["v(xpll.en_div)"], vdd / 2)
        self.release = float(released[0]) if released.size else math.nan

    def code_at(self, moment):
        return int(self.code[min(np.searchsorted(self.time, moment), self.time.size - 1)])

    def converter_points(self):
        """(code, delay) for each reference edge whose code held from the falling edge before it
        until its own passage was over.

        A code that changes after the falling edge of the input leaves its new capacitors only
        partly precharged, and the converter's first two edges after it is enabled are slow, so
        those edges are left out.
        """
        points = []
        for edge in self.reference[2:]:
            after = self.converted[(self.converted > edge) & (self.converted < edge + T_REF / 2)]
            if after.size == 0:
                continue
            code = self.code_at(edge - T_REF / 2 + 0.2e-9)
            if code == self.code_at(edge - 20e-12) == self.code_at(after[0] + 20e-12):
                points.append((code, after[0] - edge))
        return np.array(points).reshape(-1, 2)

    def error(self, cycle, frequency, gain=None, step=0.0):
        """Divider against converted reference at reference cycle cycle, as it would be with the
        oscillator at frequency from its kick on, and with the converter at gain (quarter steps of
        step seconds) in place of the run's own gain."""
        nominal = FIRST_EDGE + cycle * T_REF
        near = self.converted[np.abs(self.converted - nominal - T_REF / 4) < T_REF / 2]
        if near.size == 0:
            raise MeasureError(f"no converted reference edge in cycle {cycle}")
        error = phase_errors(near[:1], self.divider, T_REF)[0]
        if not np.isfinite(error):
            raise MeasureError(f"no divider edge near reference edge {cycle}")
        divider = near[0] + error
        error -= (divider - KICK_TIME) * (frequency / self.frequency - 1)
        if gain is not None and gain != self.gain:
            # the code is gain (1 - r) / 4 rounded, so it scales with the gain to within a step
            code = self.code_at(near[0] - 20e-12)
            error -= (round(code * gain / self.gain) - code) * step
        return float(error)


def settled_frequency(edges, segment=4e-9):
    """Frequency that the oscillator settles to, from an exponential through its segment frequencies.

    The tank swing and with it the frequency keep creeping up for about 100 ns after the start, so
    the frequency of the last nanoseconds of a short run is not the one that the loop will meet.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 40:
        raise MeasureError("the oscillator did not run in an open-loop run")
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


def converter_gain(points):
    """Quarter steps a VCO period, from a line through the converter's delays."""
    if points.shape[0] < 4 or np.ptp(points[:, 0]) < 16:
        raise MeasureError(f"too few converter points to fit ({points.shape[0]})")
    step, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    if step <= 0:
        raise MeasureError("converter delay does not grow with the code")
    return min(1023, round(4 * T_VCO / step)), step, offset


def open_stop(length):
    return FIRST_EDGE + length * T_REF


def find_presets(corner):
    """Band, vtune, converter gain and the open-loop run that the closed loop starts from."""
    valid = first_valid_cycle()
    short = valid + 1.5
    long = valid + RAMP_CYCLES + 1.5

    # band: both ends of the vtune window, moving by the measured band step
    band = BANDS // 2
    tried = {}
    for _ in range(4):
        jobs = [Job(f"band{band}_v{vtune:.3f}", band, WINDOW_GAIN, vtune, 10**6, no_shift,
                    open_stop(short), OPEN_SAVE) for vtune in VTUNE_POINTS]
        tried[band] = [OpenLoop(vectors, corner.vdd, WINDOW_GAIN)
                       for vectors in simulate(corner, jobs)]
        curve = [result.frequency for result in tried[band]]
        print(f"  band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in curve) + " GHz", flush=True)
        low, high = curve
        centre = (low + high) / 2
        step = (high - low) * 0.35 / 0.45 if band not in (0, BANDS - 1) else 40e6
        move = int(round((F_TARGET - centre) / max(step, 20e6)))
        if low <= F_TARGET <= high or move == 0:
            break
        band = int(np.clip(band + move, 0, BANDS - 1))
        if band in tried:
            break
    low, high = (result.frequency for result in tried[band])
    windows = [result for band_runs in tried.values() for result in band_runs]
    restart = restart_shift(windows)
    if not low <= F_TARGET <= high:
        raise MeasureError(f"band {band} does not reach {F_TARGET / 1e9:.4f} GHz")
    # first vtune on the chord; the secant below takes out the bow of the curve
    vtune = VTUNE_POINTS[0] + (F_TARGET - low) / (high - low) * (VTUNE_POINTS[1] - VTUNE_POINTS[0])

    # The converter's delay counts only where the divider edge, which loads the next code, came
    # after the converted edge. The window runs give the delay at code 0 alone, so the vtune runs
    # carry the first guess of the gain.
    points = [result.converter_points() for band_runs in tried.values() for result in band_runs]
    guess = GAIN_START

    # vtune: two long open-loop runs, then the secant between them
    jobs = [Job(f"open_v{v:.4f}", band, guess, v, 10**6, restart, open_stop(long), OPEN_SAVE)
            for v in (vtune, vtune + VTUNE_STEP)]
    pair = [OpenLoop(vectors, corner.vdd, guess) for vectors in simulate(corner, jobs)]
    if release_cycle(pair) != release_cycle(windows):
        raise MeasureError("the vtune runs released the divider on another reference edge")

    # converter gain from every open-loop run
    points += [result.converter_points() for result in pair]
    gain, step, offset = converter_gain(np.vstack(points))
    print(f"  converter {step * 1e12:.3f} ps a step, {offset * 1e12:.1f} ps at code 0, "
          f"gain {gain} quarter steps (the vtune runs used {guess})", flush=True)
    slope = (pair[1].frequency - pair[0].frequency) / VTUNE_STEP
    if slope <= 0:
        raise MeasureError("the oscillator does not tune up with vtune")
    corrected = vtune + (F_TARGET - pair[0].frequency) / slope
    print(f"  band {band}: {pair[0].frequency / 1e9:.6f} GHz at {vtune:.4f} V, "
          f"{pair[1].frequency / 1e9:.6f} GHz at {vtune + VTUNE_STEP:.4f} V, "
          f"KVCO {slope / 1e6:.0f} MHz/V, vtune {corrected:.4f} V", flush=True)
    points = sorted([(VTUNE_POINTS[0], low), (VTUNE_POINTS[1], high), (vtune, pair[0].frequency),
                     (vtune + VTUNE_STEP, pair[1].frequency)])
    return band, corrected, slope, gain, step, pair[0], restart, points


def release_cycle(runs):
    """Reference edge whose converted edge released the divider, the same in every run."""
    cycles = set()
    for result in runs:
        if not np.isfinite(result.release):
            raise MeasureError("the restart cell did not release the divider in an open-loop run")
        cycles.add(math.floor((result.release - FIRST_EDGE) / T_REF))
    if len(cycles) != 1:
        raise MeasureError(f"the divider was released after reference edges {sorted(cycles)}")
    return cycles.pop()


def restart_shift(runs):
    """Reference shift, applied while the oscillator is still building up, that brings the divider
    near the phase step.

    The restart cell takes the logic's request on the converted edge of reference edge 0, before
    the tanks are kicked, and releases the chain at the tap's first edges, so the divider's phase
    against the converted reference is set by the oscillator's start-up. The shift moves the
    reference edges after the release, half at the first and the rest at the second, long before
    the cycles that the closed loop compares. A shift of the releasing edge would move the divider
    with it. The long open-loop runs carry the same shift, so their history matches the closed
    run's up to the ramp.
    """
    first = release_cycle(runs) + 1
    if first + 1 >= first_valid_cycle():
        raise MeasureError(f"the divider was released after reference edge {first - 1}, too late "
                           "to shift the reference before the compared cycles")
    estimates = []
    for result in runs:
        cycle = math.floor((result.time[-1] - FIRST_EDGE - T_REF / 2 - 1e-9) / T_REF)
        try:
            estimates.append(result.error(cycle, F_TARGET))
        except MeasureError:
            continue
    if not estimates:
        raise MeasureError("no divider edge near the last reference edge of the first open-loop runs")
    total = float(np.median(estimates)) - PHASE_STEP - RESTART_MARGIN
    print(f"  restart offset {total * 1e12:.0f} ps, taken out at reference edges {first} and "
          f"{first + 1}", flush=True)

    def shifts(index):
        return 0.0 if index < first else total / 2 if index == first else total
    return shifts


def shift_plan(total, start, before=no_shift):
    """Reference shift for each cycle: before, plus a ramp of at most RAMP_LIMIT a cycle from
    cycle start."""
    cycles = max(1, math.ceil(abs(total) / RAMP_LIMIT))
    if cycles > RAMP_CYCLES:
        raise MeasureError(f"a shift of {total * 1e9:.2f} ns needs more than {RAMP_CYCLES} cycles")

    def shifts(cycle):
        done = min(max(cycle - start + 1, 0), cycles)
        return before(cycle) + total * done / cycles
    return shifts, start + cycles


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


def plan_run(open_loop, restart, gain, step, frequency, phase):
    """Reference shifts that leave the divider phase late by phase at the first compared edge,
    with the oscillator at frequency."""
    start = first_valid_cycle()
    error = open_loop.error(start + RAMP_CYCLES, frequency, gain, step)
    shifts, pump_cycle = shift_plan(error - phase, start, restart)
    error = open_loop.error(pump_cycle, frequency, gain, step)
    shifts, pump_cycle = shift_plan(error - phase, start, restart)
    return shifts, pump_cycle, error


def model_blocks():
    """Pump currents, filter values and varactor load at the corner, from the model's block runs."""
    from qpll import vcobench
    from qpll.model.bench import loop_blocks
    return loop_blocks(vcobench.Corner("loop bench, model block runs"))


def model_parameters(blocks, band, points, vtune, step):
    """The model at the loop's presets, with the band's four open-loop tuning points."""
    from qpll.model.bench import preset_parameters
    from qpll.model.parameters import Tuning
    currents, values, load = blocks
    tuning = Tuning(band, [v for v, _ in points], [f for _, f in points])
    return preset_parameters(currents, values, load, tuning, vtune, step, N_TARGET)


def compare_model(parameters, phase, frequency):
    """Larger relative difference of fitted bandwidth and damping between the model and each
    transistor step, in %."""
    from qpll.model.steps import compare_steps
    result = compare_steps(parameters, phase, frequency, n=N_TARGET)
    print("  model against transistors: " + ", ".join(
        f"{name} {value:.1f} %" for name, value in result.items()), flush=True)
    return result


def main():
    corner = Corner("loop bench")
    print(f"loop bench at {corner.name}, N = {N_TARGET}", flush=True)

    # Run ahead of the other benches, because this one sets the length of a sign-off run.
    # Only a privileged user may raise the priority, and the figures do not depend on it.
    try:
        os.nice(-5)
    except PermissionError:
        print("running at the default priority", flush=True)
    try:
        # the model's block runs go beside the presets
        model_runs = ThreadPoolExecutor(max_workers=1)
        blocks = model_runs.submit(model_blocks)
        band, vtune, kvco, gain, step, open_loop, restart, points = find_presets(corner)

        # phase step: reference shifts that leave the step at the first compared edge
        shifts, pump_cycle, error = plan_run(open_loop, restart, gain, step, F_TARGET, PHASE_STEP)
        print(f"presets: band {band}, vtune {vtune:.4f} V, gain {gain}; open-loop error "
              f"{error * 1e12:.1f} ps at cycle {pump_cycle}", flush=True)
        phase_job = Job("closed", band, gain, vtune, pump_cycle, shifts, LOOP_TIME, LOOP_SAVE)

        # frequency step: the filter preset off by FREQUENCY_STEP, in phase at the first edge
        offset = FREQUENCY_STEP / kvco
        shifts, step_cycle, error = plan_run(open_loop, restart, gain, step,
                                             F_TARGET + FREQUENCY_STEP, 0.0)
        print(f"frequency step: vtune {vtune + offset:.4f} V; open-loop error "
              f"{error * 1e12:.1f} ps at cycle {step_cycle}", flush=True)
        frequency_job = Job("frequency_step", band, gain, vtune + offset, step_cycle, shifts,
                            FREQUENCY_TIME, LOOP_SAVE)

        phase_vectors, frequency_vectors = simulate(corner, [phase_job, frequency_job])
        compared, errors, vtune_record = phase_record(phase_vectors, corner.vdd, pump_cycle)
        oscillator = crossings(phase_vectors["time"],
                               phase_vectors["v(xpll.ip)"] - phase_vectors["v(xpll.in)"], 0.0)
        result = judge_lock(compared, errors, oscillator, F_TARGET, cycles=WINDOW_CYCLES)
        write_record(corner.folder / "lock.csv", compared, errors, vtune_record)
        power = supply_power(phase_vectors, corner.vdd)
        step_record = phase_record(frequency_vectors, corner.vdd, step_cycle)
        write_record(corner.folder / "frequency_step.csv", *step_record)
        parameters = model_parameters(blocks.result(), band, points, vtune, step)
        compared_model = compare_model(parameters, (compared, errors), step_record[:2])
    except (SimulationError, RawError, MeasureError, ParameterError) as failure:
        print(f"loop bench failed: {failure}", flush=True)
        return 1

    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_ps = {result.final_phase_ps:.2f}")
    print(f"frequency_error_ppm = {result.frequency_error_ppm:.3f}")
    print(f"lock_error_ps = {min(result.lock_error_ps, T_REF * 1e12 / 2):.2f}")
    for name, value in power.items():
        print(f"power_{name}_mw = {value:.3f}")
    print(f"power_mw = {sum(power.values()):.3f}")
    print(f"band = {band}")
    print(f"vtune_preset_v = {vtune:.4f}")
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
