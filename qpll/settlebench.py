"""Settling run with the phase-domain oscillator and divider at one corner"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from qpll.corner import Corner
from qpll.edges import MeasureError, crossings, judge_lock
from qpll.loopbench import (F_TARGET, FIRST_EDGE, FREQUENCY_STEP,
                            GAIN_START, LOOP_TIME, N_TARGET, PHASE_STEP, RESET_RELEASE, T_REF,
                            WINDOW_CYCLES, OpenLoop, converter_gain, fraction_word, no_shift,
                            phase_record, reference_source, settled_frequency, step_fit,
                            write_record)
from qpll.model import blocks
from qpll.model.bench import filter_job, preset_parameters, pump_job
from qpll.model.parameters import ParameterError, Tuning
from qpll.model.steps import compare_runs
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

SUPPLIES = ["vco", "buf", "div", "loop", "bias", "dig"]
BANDS = 16
COUNT_BITS = 13
WORKERS = 2

# Oscillator fit. Each run kicks the tanks at FIT_KICK and takes the frequency from the cycles
# between FIT_SETTLE and FIT_STEP. The vtune source then steps by FIT_VOLTS so that the charge
# it delivers gives the varactors' load on vtune.
FIT_POINTS = (0.40, 0.75)
FIT_INNER = (0.50, 0.65)
FIT_KICK = 1e-9
FIT_SETTLE = 4e-9
FIT_STEP = 18e-9
FIT_STOP = 21e-9
FIT_VOLTS = 20e-3
FIT_TIME_STEP = 1 / (50 * 3.3e9)
# Enable the divider only after the operating point, as the wake sequence does. With the chain
# enabled and its clocks static, Newton drives the regenerative latches of div23_cml out of range
# and the operating point ends in NaN (always at fast, at one vtune now and then at typ).
DIVIDER_ENABLE = 0.2e-9

# Settling runs. The first divider edge of the open-loop run lands DIVIDER_LATE after reference
# edge FIRST_CYCLE, later than any converted edge, so that every converter point counts. The phase
# starts several cycles below the first count, because the count reaches the block only after
# the cosimulation's first output.
PUMP_CYCLE = 6
OPEN_CYCLES = 9
FIRST_CYCLE = 2
FIRST_COUNT = 60
DIVIDER_LATE = 3.0e-9
# The phase block's edges are set by the time points, because ngspice's truncation-error control
# does not cut the step through its pulse. The cap trades edge accuracy against run time.
MAX_STEP = 20e-12
# The frequency step runs as long as the phase step. Over 56 cycles the fit of a second-order
# response can't tell the damping from the static offset building up, and reads it low.
STEP_TIME = LOOP_TIME

# Blocks of spice/pll.sp that the phase-domain block stands for
REPLACED = ["xvco", "xbuf_i", "xbuf_q", "xbuf_tap", "xbuf_dummy", "xrestart", "xdiv0", "xdiv1",
            "xdiv2", "xdiv3", "xmload_dummyp", "xmload_dummyn", "xcw_ip", "xcw_in", "xcw_qp",
            "xcw_qn"]
# bias outputs of the replaced blocks, each ending in a diode like the blocks' own
FREED_BIAS = ["ib0", "ib1", "ib2", "ib3", "ib4", "ib5", "ib7"]


class Oscillator:
    """Cubic f(vtune) of one band, fitted through measured points, and the load on vtune."""

    def __init__(self, band, volts, frequencies, load):
        volts = np.asarray(volts, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if volts.size < 2 or volts.shape != frequencies.shape:
            raise MeasureError("the oscillator fit needs two or more points")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
            raise MeasureError("an oscillator point is not a number")
        self.band = band
        self.centre = float(np.mean(volts))
        degree = min(3, volts.size - 1)
        coefficients = np.polyfit(volts - self.centre, frequencies, degree)[::-1]
        self.coefficients = np.zeros(4)
        self.coefficients[:degree + 1] = coefficients
        self.load = load
        self.window = (float(volts.min()), float(volts.max()))
        self.points = (volts, frequencies)

    def frequency(self, vtune):
        x = np.asarray(vtune, dtype=float) - self.centre
        return sum(value * x**power for power, value in enumerate(self.coefficients))

    def gain(self, vtune):
        x = vtune - self.centre
        return sum(power * value * x**(power - 1)
                   for power, value in enumerate(self.coefficients) if power > 0)

    def tune(self, target):
        """vtune at which the fit gives target, by bisection inside the fitted window."""
        low, high = self.window
        if self.gain(low) <= 0 or self.gain(high) <= 0:
            raise MeasureError("the oscillator does not tune up with vtune across the window")
        if not self.frequency(low) <= target <= self.frequency(high):
            raise MeasureError(f"band {self.band} does not reach {target / 1e9:.4f} GHz")
        for _ in range(80):
            middle = (low + high) / 2
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def vco_edges(time, positive, negative):
    return crossings(time, positive - negative, 0.0)


def fit_deck(corner, band, vtune):
    """QVCO with its buffers, the divider chain as the tap load and the bias block."""
    vdd = corner.vdd
    lines = [
        "* Oscillator fit point",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        ".option method=trap",
        f".param vdd={vdd}",
        "",
        "* supplies",
    ]
    lines += [f"Vvdd_{name} vdd_{name} 0 {vdd}" for name in SUPPLIES]
    lines += [
        "",
        "* logic outputs through kit buffers",
    ]
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({"p0": 0, "p1": 0, "p2": 0, "p3": 1, "en_bias": 1, "en_vco": 1, "en_buf": 1})
    sources = {name: f"{vdd * level}" for name, level in levels.items()}
    sources["en_div"] = (f"pwl(0 0 {DIVIDER_ENABLE:.4e} 0 {DIVIDER_ENABLE + 100e-12:.4e} "
                         f"{vdd})")
    for name, source in sources.items():
        lines += [f"V{name} {name}_source 0 {source}",
                  f"Xo_{name} {name} {name}_source vdd_dig 0 sg13g2_buf_2"]
    lines += [
        "",
        "* bias, oscillator, buffers and divider as in spice/pll.sp",
        "Xbias en_bias vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd_bias 0 bias",
        "Xvco ip in qp qn vtune band0 band1 band2 band3 en_vco ib0 vdd_vco 0 qvco",
        "Xbuf_i ip in oip oin en_buf ib1 vdd_buf 0 cml_driver",
        "Xbuf_q qp qn oqp oqn en_buf ib2 vdd_buf 0 cml_driver",
        "Xbuf_tap ip in tapp tapn en_buf ib3 vdd_div 0 cml_buffer",
        "Xbuf_dummy qp qn dummyp dummyn en_buf ib4 vdd_div 0 cml_buffer",
        "Xdiv0 tapp tapn p0 mod1 div clk1 en_div en_buf ib5 vdd_div 0 div23_cml",
        "Xdiv1 clk1 clk2 p1 mod2 mod1 en_div vdd_div 0 div23_tspc",
        "Xdiv2 clk2 clk3 p2 mod3 mod2 en_div vdd_div 0 div23_tspc",
        "Xdiv3 clk3 clk4 p3 vdd_div mod3 en_div vdd_div 0 div23_tspc",
        "XMload_dummyp 0 dummyp 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 as=6.5p ad=6.5p ps=36.5u pd=36.5u",
        "XMload_dummyn 0 dummyn 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 as=6.5p ad=6.5p ps=36.5u pd=36.5u",
        "XMload_ib6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
        "XMload_ib7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
    ]
    lines += [f"XCw_{node} {node} 0 cparasitic c=15f" for node in ("ip", "in", "qp", "qn")]
    lines += [
        "XCw_div div 0 cparasitic c=10f",
        "XCw_vtune vtune 0 cparasitic c=10f",
        "",
        "* serializer clock inputs",
    ]
    for out in ("oip", "oin", "oqp", "oqn"):
        lines += [f"Xload_{out} 0 {out} 0 0 sg13_lv_nmos w=10u l=0.13u ng=4",
                  f"XCwire_{out} {out} 0 cparasitic c=40f"]
    lines += [
        "",
        "* vtune through the filter's output resistor, stepped at the end for the load",
        f"Vtune vtune_source 0 pwl(0 {vtune:.5f} {FIT_STEP:.4e} {vtune:.5f} "
        f"{FIT_STEP + 50e-12:.4e} {vtune + FIT_VOLTS:.5f})",
        "XR3 vtune_source vtune 0 rppd w=2u l=7.47u",
        "",
        "* start-up kick, I leading Q",
        f"Ikick_i in ip pulse(0 3m {FIT_KICK:.4e} 20p 20p 130p 1)",
        f"Ikick_q qn qp pulse(0 3m {FIT_KICK + 0.25 / F_TARGET:.4e} 20p 20p 130p 1)",
        "",
        ".control",
        "set filetype=binary",
        "save v(ip) v(in) v(vtune) i(vtune)",
        f"tran {FIT_TIME_STEP:.4e} {FIT_STOP:.4e} 0 {FIT_TIME_STEP:.4e}",
        "write result.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_point(vectors):
    """Settled frequency before the vtune step and the load on vtune from the step's charge."""
    time = vectors["time"]
    edges = vco_edges(time, vectors["v(ip)"], vectors["v(in)"])
    edges = edges[(edges > FIT_SETTLE) & (edges < FIT_STEP)]
    frequency = settled_frequency(edges, segment=2e-9)
    return frequency, vtune_load(time, vectors["v(vtune)"], vectors["i(vtune)"])


def vtune_load(time, vtune, current):
    """Capacitance on vtune from the charge that the source gives for the step."""
    before = (time > FIT_STEP - 1e-9) & (time < FIT_STEP)
    if np.count_nonzero(before) < 2:
        raise MeasureError("no samples before the vtune step")
    base = np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0])
    after = time >= FIT_STEP
    charge = -np.trapezoid(current[after] - base, time[after])
    moved = float(np.mean(vtune[time > time[-1] - 0.3e-9]) - np.mean(vtune[before]))
    if moved < FIT_VOLTS / 4:
        raise MeasureError(f"vtune moved {moved * 1e3:.2f} mV for a {FIT_VOLTS * 1e3:.0f} mV step")
    load = charge / moved
    if not 0.1e-12 < load < 20e-12:
        raise MeasureError(f"load on vtune of {load * 1e12:.3f} pF is not plausible")
    return float(load)


def simulate(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def fit_job(corner, band, vtune):
    def job():
        name = f"fit_band{band}_v{vtune:.3f}"
        run(corner.folder, name, fit_deck(corner, band, vtune))
        return (vtune,) + fit_point(read_raw(corner.folder / name / "result.raw"))
    return job


def next_band(windows):
    """Band to try after the windows (band: (low, high) in the order tried) that missed.

    The first move takes a band step as 0.78 of the window. Later moves take the step between the
    middles of the last two bands tried, because at fast the bands lie closer than the window
    suggests and a move of one band at a time ran out of tries.
    """
    bands = list(windows)
    band = bands[-1]
    low, high = windows[band]
    middle = (low + high) / 2
    step = (high - low) * 0.35 / 0.45 if band not in (0, BANDS - 1) else 40e6
    if len(bands) > 1:
        previous = bands[-2]
        measured = (middle - sum(windows[previous]) / 2) / (band - previous)
        if measured > 5e6:
            step = measured
    move = int(round((F_TARGET - middle) / max(step, 5e6)))
    move = move or (1 if F_TARGET > high else -1)
    return int(np.clip(band + move, 0, BANDS - 1))


def fit_oscillator(corner):
    """Band whose window holds the target, and f(vtune) through four points of it."""
    band = BANDS // 2
    tried = {}
    for _ in range(4):
        tried[band] = simulate([fit_job(corner, band, vtune) for vtune in FIT_POINTS])
        low, high = (point[1] for point in tried[band])
        print(f"  band {band}: {low / 1e9:.4f} GHz at {FIT_POINTS[0]} V, {high / 1e9:.4f} GHz at "
              f"{FIT_POINTS[1]} V", flush=True)
        if low <= F_TARGET <= high:
            break
        band = next_band({number: (points[0][1], points[1][1]) for number, points in tried.items()})
        if band in tried:
            break
    points = tried[band]
    if not points[0][1] <= F_TARGET <= points[1][1]:
        raise MeasureError(f"no band holds {F_TARGET / 1e9:.4f} GHz between {FIT_POINTS} V")
    points += simulate([fit_job(corner, band, vtune) for vtune in FIT_INNER])
    volts, frequencies, loads = (np.array(column) for column in zip(*sorted(points)))
    oscillator = Oscillator(band, volts, frequencies, float(np.median(loads)))
    for vtune, frequency, load in zip(volts, frequencies, loads):
        print(f"  band {band}, {vtune:.3f} V: {frequency / 1e9:.6f} GHz, "
              f"{load * 1e12:.3f} pF on vtune", flush=True)
    return oscillator


def statements(text):
    """Logical lines of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def settle_netlist(pll_text, oscillator, vdd, phase):
    """spice/pll.sp with the oscillator, buffers and divider chain replaced by the phase block."""
    lines = statements(pll_text)
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt pll ")),
                 None)
    stop = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or stop is None:
        raise MeasureError("spice/pll.sp holds no subcircuit pll")
    body = lines[start + 1:stop]

    found = set()
    kept = []
    for line in body:
        name = line.split()[0].lower() if line.strip() else ""
        if name in REPLACED:
            found.add(name)
            continue
        if name == "alogic":
            head, separator, tail = line.partition("] [")
            if not separator:
                raise MeasureError("the logic instance of spice/pll.sp has no output vector")
            counts = " ".join(f"k{bit}_d" for bit in reversed(range(COUNT_BITS)))
            line = f"{head}] [ {counts} {tail}"
            found.add(name)
        if name == ".model" and "d_cosim" in line:
            line, replaced = re.subn(r"pll_logic\.vvp", "settle_logic.vvp", line)
            if replaced != 1:
                raise MeasureError("the d_cosim model of spice/pll.sp names no pll_logic.vvp")
            found.add("d_cosim")
        kept.append(line)
    missing = sorted(set(REPLACED + ["alogic", "d_cosim"]) - found)
    if missing:
        raise MeasureError(f"spice/pll.sp no longer holds {', '.join(missing)}")

    coefficients = oscillator.coefficients
    count_digital = " ".join(f"k{bit}_d" for bit in reversed(range(COUNT_BITS)))
    count_analog = " ".join(f"k{bit}" for bit in reversed(range(COUNT_BITS)))
    added = [
        "",
        "* phase-domain oscillator and divider, fitted at the corner",
        f"Acount [{count_digital}] [{count_analog}] count_out",
        f".model count_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "t_rise=20p t_fall=20p)",
        "Xphase vtune phase_out " + " ".join(f"k{bit}" for bit in range(COUNT_BITS))
        + f" vdd_div vss phase_vco fnom={F_TARGET:.9e} phase={phase:.12f} "
        f"vcentre={oscillator.centre:.6f} f0={coefficients[0]:.9e} f1={coefficients[1]:.9e} "
        f"f2={coefficients[2]:.9e} f3={coefficients[3]:.9e} cload={oscillator.load:.4e}",
        "",
        "* restart at the converted reference edge",
        "* The phase block's edges pass once a flop clocked by the converted reference has taken",
        "* the request, as the restart cell releases the chain. Every planned first edge comes",
        "* after that release, since an edge held back would stall the count.",
        "Xrestart_flop en_div dtc_out restart_request restart_request vdd_div vss sg13g2_dfrbpq_1",
        "Xrestart_gate phase_gated phase_out en_div vdd_div vss sg13g2_and2_1",
        "Xo_div div phase_gated vdd_div vss sg13g2_buf_2",
        "",
        "* diodes in place of the replaced blocks' bias inputs",
    ]
    added += [f"XMload_{name} {name} {name} vss vss sg13_lv_nmos w=2u l=0.5u ng=1"
              for name in FREED_BIAS]
    header = ".subckt pll_settle ref rst_n vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig vss"
    return "\n".join([header] + kept + added + [".ends pll_settle"]) + "\n"


def settle_deck(corner, vtune, stop, save):
    vdd = corner.vdd
    lines = [
        "* Settling run with the phase-domain oscillator and divider",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'bench/behavioural/phase_vco.sp'}",
        ".include settle.sp",
        ".option method=trap",
        f".param vdd={vdd}",
        "",
        "* supplies",
    ]
    lines += [f"Vvdd_{name} vdd_{name} 0 {vdd}" for name in SUPPLIES]
    lines += [
        "",
        "* reference through a kit inverter, and reset",
        reference_source(vdd, no_shift, stop),
        "Xref_driver ref ref_source vdd_ref 0 sg13g2_inv_4",
        f"Vvdd_ref vdd_ref 0 {vdd}",
        f"Vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 0.1e-9:.4e} {vdd})",
        "",
        "Xpll ref rst_n vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig 0 pll_settle",
        "",
        "* filter preset",
        ".ic " + " ".join(f"v({node})={vtune:.5f}"
                          for node in ("xpll.cp", "xpll.vtune", "xpll.xfilter.c1")),
        "",
        ".control",
        "set filetype=binary",
        "save " + " ".join(save),
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.4e}",
        "write result.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder, **parameters):
    """Compile pll_logic with the divider count into folder/settle_logic.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "settle_logic.vvp"), "-s", "settle_logic"]
    command += [f"-Psettle_logic.{key}={value}" for key, value in parameters.items()]
    # Add the bench's files to the logic's own list, so that its timescale covers them too. The
    # cosimulation steps in the time unit, and one file left at the default stalls it.
    sources = (ROOT / "rtl/pll_logic.f").read_text().splitlines()
    sources += ["bench/behavioural/phase_divider.sv", "bench/behavioural/settle_logic.sv"]
    (folder / "settle_logic.f").write_text("\n".join(sources) + "\n")
    command += ["-c", str(folder / "settle_logic.f")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")


SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.vtune)",
        "v(xpll.xphase.phase_excess)", "v(xpll.xphase.lead)"]
OPEN_SAVE = SAVE + [f"v(xpll.code{bit})" for bit in range(8)]


class Settle:
    """One settling run with its presets."""

    def __init__(self, name, oscillator, gain, vtune, phase, pump_cycle, stop, save):
        self.name, self.oscillator, self.gain, self.vtune = name, oscillator, gain, vtune
        self.phase, self.pump_cycle, self.stop, self.save = phase, pump_cycle, stop, save

    def __call__(self, corner):
        folder = corner.folder / self.name
        compile_logic(folder, NINT=math.floor(N_TARGET), FRAC=fraction_word(), GAIN=self.gain,
                      TRIM=32, BAND=self.oscillator.band, ICP=2, PUMP_DELAY=self.pump_cycle,
                      FIRST=FIRST_COUNT)
        pll_text = (ROOT / "spice/pll.sp").read_text()
        (folder / "settle.sp").write_text(
            settle_netlist(pll_text, self.oscillator, corner.vdd, self.phase))
        run(corner.folder, self.name, settle_deck(corner, self.vtune, self.stop, self.save))
        vectors = read_raw(folder / "result.raw")
        vectors["phase"] = self.phase + F_TARGET * vectors["time"] + \
            vectors["v(xpll.xphase.phase_excess)"]
        return vectors


def divider_edges(vectors, vdd):
    """Divider edges and the phase lead past the count at each of them."""
    edges = crossings(vectors["time"], vectors["v(xpll.div)"], vdd / 2)
    if edges.size < 3:
        raise MeasureError("the phase block gave fewer than three divider edges")
    return edges, np.interp(edges, vectors["time"], vectors["v(xpll.xphase.lead)"])


def oscillator_edges(time, phase):
    """Times at which the oscillator phase passes each whole cycle."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or time.size < 2:
        raise MeasureError("time and phase must be equal arrays of two or more points")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(time))):
        raise MeasureError("the phase holds a value that is not a number")
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the oscillator phase does not advance")
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


def open_loop(vectors, vdd, gain):
    """Open-loop figures in the form the loop bench's converter fit and planning read."""
    result = OpenLoop.__new__(OpenLoop)
    result.gain = gain
    result.time = vectors["time"]
    result.frequency = F_TARGET
    result.reference = crossings(result.time, vectors["v(ref)"], vdd / 2)
    result.converted = crossings(result.time, vectors["v(xpll.dtc_out)"], vdd / 2)
    result.divider = crossings(result.time, vectors["v(xpll.div)"], vdd / 2)
    bits = np.array([vectors[f"v(xpll.code{bit})"] > vdd / 2 for bit in range(8)])
    result.code = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    return result


def plan_phase(vectors, open_result, gain, step, frequency, lateness):
    """Phase offset that puts the divider edge lateness after the converted edge of the first
    compared cycle, with the oscillator at frequency until then."""
    error = open_result.error(PUMP_CYCLE, F_TARGET, gain, step)
    nominal = FIRST_EDGE + PUMP_CYCLE * T_REF
    divider = open_result.divider[np.argmin(np.abs(open_result.divider - nominal - T_REF / 4))]
    converted = divider - error
    phase_at_divider = float(np.interp(divider, vectors["time"], vectors["phase"]))
    return phase_at_divider - frequency * (converted + lateness), error


def model_parameters(oscillator, currents, values, vtune, step):
    """The model at the bench's presets, with the fitted band and the fitted load on vtune in C3."""
    volts, frequencies = oscillator.points
    tuning = Tuning(oscillator.band, [float(v) for v in volts], [float(f) for f in frequencies])
    return preset_parameters(currents, values, oscillator.load, tuning, vtune, step,
                             N_TARGET).check()


def compare_model(parameters, phase, frequency, gain, step):
    """Model steps against both runs, with the converter gain that the runs used."""
    gain_error = gain / 4 * step * F_TARGET - 1
    comparison = compare_runs(parameters, phase, frequency, N_TARGET, gain_error=gain_error,
                              phase_time=len(phase[0]) * T_REF,
                              frequency_time=len(frequency[0]) * T_REF)
    print(f"  model: Icp {parameters.icp * 1e6:.1f} uA, mismatch {parameters.mismatch * 100:.2f} %, "
          f"R1 {parameters.r1 / 1e3:.3f} kOhm, C1 {parameters.c1 * 1e12:.2f} pF, "
          f"C2 {parameters.c2 * 1e12:.3f} pF, R3 {parameters.r3 / 1e3:.3f} kOhm, "
          f"C3 {parameters.c3 * 1e12:.3f} pF, gain error {gain_error * 100:.3f} %", flush=True)
    for name, model, measured in (("phase step", comparison.model.phase_fit, comparison.phase_fit),
                                  ("frequency step", comparison.model.frequency_fit,
                                   comparison.frequency_fit)):
        print(f"  {name}: model {model.bandwidth / 1e6:.3f} MHz, damping {model.damping:.3f}; "
              f"run {measured.bandwidth / 1e6:.3f} MHz, damping {measured.damping:.3f}",
              flush=True)
    return comparison.errors


def main():
    corner = Corner("settle bench")
    print(f"settle bench at {corner.name}, N = {N_TARGET}", flush=True)
    try:
        oscillator = fit_oscillator(corner)
        vtune = oscillator.tune(F_TARGET)
        kvco = oscillator.gain(vtune)
        print(f"  band {oscillator.band}: vtune {vtune:.4f} V for {F_TARGET / 1e9:.4f} GHz, "
              f"KVCO {kvco / 1e6:.1f} MHz/V, {oscillator.load * 1e12:.3f} pF on vtune", flush=True)

        # open loop: converter gain and the phase of the divider against the converted edges
        phase = FIRST_COUNT - F_TARGET * (FIRST_EDGE + FIRST_CYCLE * T_REF + DIVIDER_LATE)
        opening = Settle("open", oscillator, GAIN_START, vtune, phase, 10**6,
                         FIRST_EDGE + OPEN_CYCLES * T_REF, OPEN_SAVE)
        open_vectors, currents, values = simulate([lambda: opening(corner), pump_job(corner),
                                                   filter_job(corner)])
        open_result = open_loop(open_vectors, corner.vdd, GAIN_START)
        gain, step, offset = converter_gain(open_result.converter_points())
        print(f"  converter {step * 1e12:.3f} ps a step, {offset * 1e12:.1f} ps at code 0, "
              f"gain {gain} quarter steps", flush=True)
        _, leads = divider_edges(open_vectors, corner.vdd)
        spread = float(np.ptp(leads[1:]) / F_TARGET)
        print(f"  open loop: divider edges {np.mean(leads[1:]):.5f} cycles past the count, "
              f"spread {spread * 1e12:.3f} ps", flush=True)

        # phase step and frequency step side by side
        phase_offset, error = plan_phase(open_vectors, open_result, gain, step, F_TARGET,
                                         PHASE_STEP)
        step_vtune = vtune + FREQUENCY_STEP / kvco
        step_frequency = float(oscillator.frequency(step_vtune))
        step_offset, _ = plan_phase(open_vectors, open_result, gain, step, step_frequency, 0.0)
        print(f"presets: band {oscillator.band}, vtune {vtune:.4f} V, gain {gain}; open-loop error "
              f"{error * 1e12:.1f} ps at cycle {PUMP_CYCLE}; frequency step at "
              f"{step_vtune:.4f} V ({(step_frequency - F_TARGET) / 1e6:.3f} MHz)", flush=True)
        jobs = [Settle("closed", oscillator, gain, vtune, phase_offset, PUMP_CYCLE, LOOP_TIME,
                       SAVE),
                Settle("frequency_step", oscillator, gain, step_vtune,
                       step_offset, PUMP_CYCLE, STEP_TIME, SAVE)]
        phase_vectors, frequency_vectors = simulate([lambda job=job: job(corner) for job in jobs])

        compared, errors, vtune_record = phase_record(phase_vectors, corner.vdd, PUMP_CYCLE)
        cycles = oscillator_edges(phase_vectors["time"], phase_vectors["phase"])
        result = judge_lock(compared, errors, cycles, F_TARGET, cycles=WINDOW_CYCLES)
        write_record(corner.folder / "lock.csv", compared, errors, vtune_record)
        step_record = phase_record(frequency_vectors, corner.vdd, PUMP_CYCLE)
        write_record(corner.folder / "frequency_step.csv", *step_record)
        _, leads = divider_edges(phase_vectors, corner.vdd)
        spread = float(np.ptp(leads[2:]) / F_TARGET)

        # model at the same presets, against both runs
        parameters = model_parameters(oscillator, currents, values, vtune, step)
        compared_model = compare_model(parameters, (compared, errors), step_record[:2], gain,
                                       step)
    except (SimulationError, RawError, MeasureError, ParameterError) as failure:
        print(f"settle bench failed: {failure}", flush=True)
        return 1

    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_ps = {result.final_phase_ps:.2f}")
    print(f"frequency_error_ppm = {result.frequency_error_ppm:.3f}")
    print(f"lock_error_ps = {min(result.lock_error_ps, T_REF * 1e12 / 2):.2f}")
    print(f"band = {oscillator.band}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"vtune_load_pf = {oscillator.load * 1e12:.3f}")
    print(f"dtc_step_ps = {step * 1e12:.3f}")
    print(f"dtc_gain = {gain}")
    print(f"divider_edge_spread_ps = {spread * 1e12:.3f}")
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
