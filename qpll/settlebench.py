"""Settling run with the phase-domain oscillator and divider at one corner"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from qpll import loopbench, registers
from qpll.corner import Corner
from qpll.edges import MeasureError, crossings, judge_lock
from qpll.loopbench import (ANCHOR_BANDS, BIAS_WAIT, F_MIDDLE, F_REF, FIRST_EDGE, FREQUENCY_STEP,
                            FREQUENCY_TIME, LOOP_TIME, PHASE_STEP, RESET_FALL, RESET_RELEASE,
                            T_REF, WINDOW_CYCLES, WRITE_CYCLE, Schedule, converter_delays,
                            converter_gain, no_shift, phase_record, preset_voltage,
                            reference_source, settled_frequency, step_fit, write_record)
from qpll.model.bench import filter_job, preset_parameters, pump_job
from qpll.model.parameters import CODES, ParameterError, Tuning
from qpll.model.steps import compare_runs
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

SUPPLIES = ["vco", "buf", "div", "loop", "bias", "dig"]
BANDS = 16
COUNT_BITS = 13
WORKERS = 2
# The phase block runs at its nominal frequency with the fit's excess on top, so that the
# integrator stays near zero. F_TARGET is the nominal frequency of the fit deck's kick only.
F_TARGET = F_MIDDLE

# Oscillator fit. Each run kicks the tanks at FIT_KICK and takes the frequency from the cycles
# between FIT_SETTLE and FIT_STEP. The vtune source then steps by FIT_VOLTS so that the charge
# it delivers gives the varactors' load on vtune. The points lie about the preset voltage, and
# the frequency step moves vtune by about 8 mV.
FIT_OFFSETS = (-0.06, -0.02, 0.02, 0.06)
FIT_KICK = 1e-9
FIT_SETTLE = 4e-9
FIT_STEP = 18e-9
FIT_STOP = 21e-9
FIT_VOLTS = 20e-3
FIT_TIME_STEP = 1 / (50 * 3.3e9)
BAND_TRIES = 3
# Enable the divider only after the operating point, as the wake sequence does. With the chain
# enabled and its clocks static, Newton drives the regenerative latches of div23_cml out of range
# and the operating point ends in NaN (always at fast, at one vtune now and then at typ).
DIVIDER_ENABLE = 0.2e-9

# Settling runs. The first division after the release starts from FIRST_COUNT, and the preset
# run stops PRESET_TAIL after the first compared reference edge.
FIRST_COUNT = 60
PRESET_TAIL = 4e-9
# The phase block's edges are set by the time points, because ngspice's truncation-error control
# does not cut the step through its pulse. The cap trades edge accuracy against run time.
MAX_STEP = 20e-12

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

    def check(self, vtune):
        """Refuse a fit that does not hold vtune inside its window or falls across it."""
        low, high = self.window
        if not low < vtune < high:
            raise MeasureError(f"{vtune:.4f} V lies outside the fitted window {low:.3f} to "
                               f"{high:.3f} V")
        if min(self.gain(low), self.gain(vtune), self.gain(high)) <= 0:
            raise MeasureError(f"band {self.band} does not tune up with vtune across the window")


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
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def fit_job(corner, band, vtune):
    def job():
        name = f"fit_band{band}_v{vtune:.3f}"
        run(corner.folder, name, fit_deck(corner, band, vtune))
        return (vtune,) + fit_point(read_raw(corner.folder / name / "result.raw"))
    return job


def fit_band(corner, band, preset):
    points = simulate([fit_job(corner, band, preset + offset) for offset in FIT_OFFSETS])
    volts, frequencies, loads = (np.array(column) for column in zip(*sorted(points)))
    oscillator = Oscillator(band, volts, frequencies, float(np.median(loads)))
    for vtune, frequency, load in zip(volts, frequencies, loads):
        print(f"  band {band}, {vtune:.3f} V: {frequency / 1e9:.6f} GHz, "
              f"{load * 1e12:.3f} pF on vtune", flush=True)
    return oscillator


def band_move(frequency, step):
    """Bands to move so that the frequency at the preset lies nearest F_MIDDLE."""
    if not step > 0:
        raise MeasureError("the anchor bands do not rise in frequency with the band")
    return int(round((F_MIDDLE - frequency) / step))


def fit_oscillator(corner, preset, anchors):
    """Band whose frequency at the preset voltage lies nearest F_MIDDLE, and f(vtune) about it."""
    low, high = ANCHOR_BANDS
    step = (anchors[1] - anchors[0]) / (high - low)
    band = int(np.clip(low + band_move(anchors[0], step), 0, BANDS - 1))
    print(f"  anchors at {preset:.4f} V: band {low} {anchors[0] / 1e9:.4f} GHz, band {high} "
          f"{anchors[1] / 1e9:.4f} GHz", flush=True)
    for _ in range(BAND_TRIES):
        oscillator = fit_band(corner, band, preset)
        move = band_move(float(oscillator.frequency(preset)), step)
        if move == 0 or not 0 <= band + move < BANDS:
            oscillator.check(preset)
            return oscillator
        band += move
    raise MeasureError(f"the band nearest the middle of the range was not found in {BAND_TRIES} "
                       "tries")


def statements(text):
    """Logical lines of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined

def settle_netlist(pll_text, oscillator, vdd, fnom, phase):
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
            line = f"{head}] [ {counts} {tail.strip()}"
            found.add(name)
        if name == ".model" and "d_cosim" in line:
            line, replaced = re.subn(r"pll_core\.vvp", "settle_logic.vvp", line)
            if replaced != 1:
                raise MeasureError("the d_cosim model of spice/pll.sp names no pll_core.vvp")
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
        + f" vdd_div vss phase_vco fnom={fnom:.9e} phase={phase:.12f} "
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
    header = [".subckt pll_settle ref rst_n vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig vss",
              "+ " + " ".join(registers.PINS)]
    return "\n".join(header + kept + added + [".ends pll_settle"]) + "\n"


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
        "* reference through a kit inverter, reset and register writes",
        reference_source(vdd, no_shift, stop),
        "Xref_driver ref ref_source vdd_ref 0 sg13g2_inv_4",
        f"Vvdd_ref vdd_ref 0 {vdd}",
        f"Vrst rst_n 0 pwl(0 {vdd} {RESET_FALL:.4e} {vdd} {RESET_FALL + 0.1e-9:.4e} 0 "
        f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + 0.1e-9:.4e} {vdd})",
    ]
    lines += registers.source_lines("writes.txt")
    lines += [
        "",
        "Xpll ref rst_n vdd_vco vdd_buf vdd_div vdd_loop vdd_bias vdd_dig 0",
        "+ " + " ".join(registers.PINS) + " pll_settle",
        "",
        "* filter at the preset voltage, where the preset switches will hold it",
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
    """Compile pll_core with the divider count into folder/settle_logic.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "settle_logic.vvp"), "-s", "settle_logic"]
    command += [f"-Psettle_logic.{key}={value}" for key, value in parameters.items()]
    # Add the bench's files to the logic's own list, so that its timescale covers them too. The
    # cosimulation steps in the time unit, and one file left at the default stalls it.
    sources = (ROOT / "rtl/pll_core.f").read_text().splitlines()
    sources += ["bench/behavioural/phase_divider.sv", "bench/behavioural/settle_logic.sv"]
    (folder / "settle_logic.f").write_text("\n".join(sources) + "\n")
    command += ["-c", str(folder / "settle_logic.f")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")


SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.vtune)", "v(xpll.en_div)",
        "v(xpll.xphase.phase_excess)", "v(xpll.xphase.lead)"]


class Settle:
    """One settling run, started by register writes from the preset voltage."""

    def __init__(self, name, oscillator, fnom, n, gain, vtune, phase, stop):
        self.name, self.oscillator, self.fnom, self.n = name, oscillator, fnom, n
        self.gain, self.vtune, self.phase, self.stop = gain, vtune, phase, stop
        self.writes = registers.preset_writes(n, oscillator.band, gain, BIAS_WAIT)
        self.schedule = Schedule(len(self.writes))
        self.first_count = FIRST_COUNT + registers.fraction_words(n)[0]

    def __call__(self, corner):
        folder = corner.folder / self.name
        compile_logic(folder, FIRST=FIRST_COUNT, LATENCY=registers.LATENCY)
        pll_text = (ROOT / "spice/pll.sp").read_text()
        (folder / "settle.sp").write_text(
            settle_netlist(pll_text, self.oscillator, corner.vdd, self.fnom, self.phase))
        (folder / "writes.txt").write_text(registers.source_text(
            registers.at_cycles(self.writes, WRITE_CYCLE), Schedule.edge, T_REF / 2))
        run(corner.folder, self.name, settle_deck(corner, self.vtune, self.stop, SAVE))
        vectors = read_raw(folder / "result.raw")
        vectors["phase"] = self.phase + self.fnom * vectors["time"] + \
            vectors["v(xpll.xphase.phase_excess)"]
        return vectors


def first_pair(vectors, vdd, schedule):
    """Release, converted edge of the first compared cycle and the first divider edge."""
    release, near, divider = loopbench.first_pair(vectors, vdd, schedule)
    if divider[0] < release:
        raise MeasureError("a divider edge came before the release")
    return release, near, float(divider[0])


def checked_phase(time, phase):
    """Time and oscillator phase as arrays, refused unless equal, finite and advancing."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or time.size < 2:
        raise MeasureError("time and phase must be equal arrays of two or more points")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(time))):
        raise MeasureError("the phase holds a value that is not a number")
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the oscillator phase does not advance")
    return time, phase


def phase_shift(time, phase, divider, target):
    """Change of the phase parameter that moves a divider edge from divider to target, with the
    phase the run had between them."""
    time, phase = checked_phase(time, phase)
    for moment in (divider, target):
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the run")
    return float(np.interp(divider, time, phase) - np.interp(target, time, phase))


def check_count(vectors, edge, planned):
    """Refuse a first divider edge whose count is not the planned first division."""
    count = np.interp(edge, vectors["time"], vectors["phase"] - vectors["v(xpll.xphase.lead)"])
    if not np.isfinite(count) or round(float(count)) != planned:
        raise MeasureError(f"the first division ended at count {count:.2f}, not {planned}")


def divider_edges(vectors, vdd):
    """Divider edges and the phase lead past the count at each of them."""
    edges = crossings(vectors["time"], vectors["v(xpll.div)"], vdd / 2)
    if edges.size < 3:
        raise MeasureError("the phase block gave fewer than three divider edges")
    return edges, np.interp(edges, vectors["time"], vectors["v(xpll.xphase.lead)"])


def oscillator_edges(time, phase):
    """Times at which the oscillator phase passes each whole cycle."""
    time, phase = checked_phase(time, phase)
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


def model_parameters(oscillator, currents, values, vtune, step, n):
    """The model at the bench's presets, with the fitted band and the fitted load on vtune in C3."""
    volts, frequencies = oscillator.points
    tuning = Tuning(oscillator.band, [float(v) for v in volts], [float(f) for f in frequencies])
    return preset_parameters(currents, values, oscillator.load, tuning, vtune, step, n).check()


def compare_model(parameters, phase, frequency, n, gain, step):
    """Model steps against both runs, with the converter gain that the runs used."""
    gain_error = gain / 4 * step * n * F_REF - 1
    comparison = compare_runs(parameters, phase, frequency, n, gain_error=gain_error,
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


def planned_run(name, oscillator, fnom, n, gain, preset, probe, pair, lateness, length):
    """A run whose first divider edge lands lateness after the converted edge of its first
    compared cycle, planned from the preset run's phase."""
    vectors, schedule, count, phase = probe
    _, converted, divider = pair
    job = Settle(name, oscillator, fnom, n, gain, preset, 0.0, 0.0)
    moved = (job.schedule.first_compare - schedule.first_compare) * T_REF
    shift = phase_shift(vectors["time"], vectors["phase"], divider, converted + lateness)
    job.phase = phase + job.first_count - count + shift - fnom * moved
    job.stop = Schedule.edge(job.schedule.first_compare) + length
    return job


def first_error(vectors, vdd, job, lateness, fnom):
    """Phase record of a closed run, refused when its first divider edge misses the plan."""
    compared, errors, vtune = phase_record(vectors, vdd, job.schedule.first_compare)
    check_count(vectors, compared[0] + errors[0], job.first_count)
    if abs(errors[0] - lateness) > 0.5 / fnom:
        raise MeasureError(f"the first divider edge lies {errors[0] * 1e12:.1f} ps from its "
                           f"converted edge, not {lateness * 1e12:.1f} ps as planned")
    return compared, errors, vtune


def main():
    corner = Corner("settle bench")
    print(f"settle bench at {corner.name}", flush=True)
    try:
        # preset voltage, then the anchor bands at it beside the converter sweep
        preset = preset_voltage(corner)
        print(f"  both presets on: C1 at {preset:.4f} V", flush=True)
        low, high, delays = simulate([fit_job(corner, ANCHOR_BANDS[0], preset),
                                      fit_job(corner, ANCHOR_BANDS[1], preset),
                                      lambda: converter_delays(corner)])
        oscillator = fit_oscillator(corner, preset, (low[1], high[1]))
        fnom = float(oscillator.frequency(preset))
        n = fnom / F_REF
        kvco = oscillator.gain(preset)
        gain, step, offset = converter_gain(delays, 1 / fnom)
        print(f"  band {oscillator.band}: {fnom / 1e9:.6f} GHz at {preset:.4f} V (N = {n:.6f}), "
              f"KVCO {kvco / 1e6:.1f} MHz/V, {oscillator.load * 1e12:.3f} pF on vtune", flush=True)
        print(f"  converter {step * 1e12:.3f} ps a step, {offset * 1e12:.1f} ps at code 0, "
              f"gain {gain} quarter steps", flush=True)

        # preset run up to the first compared edge, planned from the converter table
        probe = Settle("preset_run", oscillator, fnom, n, gain, preset, 0.0, 0.0)
        first = probe.schedule.first_compare
        guess = Schedule.edge(first) + delays[min(gain // 4, CODES - 1)]
        probe.phase = probe.first_count - fnom * guess
        probe.stop = Schedule.edge(first) + PRESET_TAIL
        probe_vectors, currents, values = simulate([lambda: probe(corner), pump_job(corner),
                                                    filter_job(corner)])
        pair = first_pair(probe_vectors, corner.vdd, probe.schedule)
        _, converted, divider = pair
        check_count(probe_vectors, divider, probe.first_count)
        if abs(divider - converted) > T_REF / 4:
            raise MeasureError(f"the preset run's first divider edge lies "
                               f"{(divider - converted) * 1e9:.2f} ns from its converted edge")
        print(f"  preset run: released after edge {probe.schedule.release}, first divider edge "
              f"{(divider - converted) * 1e12:.1f} ps from the converted edge of edge {first} "
              f"({(converted - Schedule.edge(first)) * 1e12:.1f} ps after it)", flush=True)

        # ratio at the oscillator's frequency on the filter's voltage at the release
        # The presets hold C1 for only 17 cycles, so it sits a few millivolts off the both-on
        # voltage of the preset deck (0.5843 against 0.5872 V at typ), and a ratio taken at that
        # voltage started each run about 0.5 MHz off.
        release = pair[0]
        before = probe_vectors["time"] < release
        held = float(np.mean(probe_vectors["v(xpll.vtune)"][before][-50:]))
        target = float(oscillator.frequency(held))
        if math.floor(target / F_REF) != math.floor(n):
            raise MeasureError(f"the ratio at the release ({target / F_REF:.5f}) and at the "
                               f"preset ({n:.5f}) differ in their integer part")
        n = target / F_REF
        print(f"  vtune {held:.4f} V at the release: {target / 1e9:.6f} GHz (N = {n:.6f})",
              flush=True)

        # phase step and frequency step side by side
        record = (probe_vectors, probe.schedule, probe.first_count, probe.phase)
        phase_job = planned_run("closed", oscillator, fnom, n, gain, preset, record, pair,
                                PHASE_STEP, LOOP_TIME)
        step_n = n - FREQUENCY_STEP / F_REF
        frequency_job = planned_run("frequency_step", oscillator, fnom, step_n, gain, preset,
                                    record, pair, 0.0, FREQUENCY_TIME)
        print(f"presets: band {oscillator.band}, N = {n:.6f} (frequency step {step_n:.6f}), "
              f"gain {gain}, vtune {held:.4f} V; first compared edge {first}", flush=True)
        phase_vectors, frequency_vectors = simulate([lambda: phase_job(corner),
                                                     lambda: frequency_job(corner)])

        compared, errors, vtune_record = first_error(phase_vectors, corner.vdd, phase_job,
                                                     PHASE_STEP, fnom)
        cycles = oscillator_edges(phase_vectors["time"], phase_vectors["phase"])
        result = judge_lock(compared, errors, cycles, target, cycles=WINDOW_CYCLES)
        write_record(corner.folder / "lock.csv", compared, errors, vtune_record)
        step_record = first_error(frequency_vectors, corner.vdd, frequency_job, 0.0, fnom)
        write_record(corner.folder / "frequency_step.csv", *step_record)
        _, leads = divider_edges(phase_vectors, corner.vdd)
        spread = float(np.ptp(leads[2:]) / fnom)

        # model at the same presets, against both runs
        parameters = model_parameters(oscillator, currents, values, held, step, n)
        compared_model = compare_model(parameters, (compared, errors), step_record[:2], n, gain,
                                       step)
    except (SimulationError, RawError, MeasureError, ParameterError, ValueError) as failure:
        print(f"settle bench failed: {failure}", flush=True)
        return 1

    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_ps = {result.final_phase_ps:.2f}")
    print(f"frequency_error_ppm = {result.frequency_error_ppm:.3f}")
    print(f"lock_error_ps = {min(result.lock_error_ps, T_REF * 1e12 / 2):.2f}")
    print(f"band = {oscillator.band}")
    print(f"n_ratio = {n:.6f}")
    print(f"vtune_preset_v = {held:.4f}")
    print(f"kvco_mhz_v = {oscillator.gain(held) / 1e6:.1f}")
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
