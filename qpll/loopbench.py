"""Whole transistor loop at one corner

The bench first finds the presets at its corner with the pump held off: the band and vtune that
put the oscillator on the target, and the converter's gain from its delays at the codes that the
accumulator applies. The same open-loop run gives the divider's phase against the converted
reference. The closed-loop run then moves the reference, a little each cycle, so that the first
compared edges differ by the phase step, enables the pump, and judges lock over the last 20
reference cycles.
"""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from qpll.edges import MeasureError, crossings, judge_lock, phase_errors
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

F_REF = 125e6
T_REF = 1 / F_REF
N_TARGET = 24.56
F_TARGET = N_TARGET * F_REF
T_VCO = 1 / F_TARGET
PHASE_STEP = 50e-12
WINDOW_CYCLES = 20
POWER_CYCLES = 10

# Timeline in reference cycles. Edge k of the reference pin rises at FIRST_EDGE + k T_REF.
RESET_RELEASE = 2e-9
FIRST_EDGE = 4e-9
RAMP_START = 3
PUMP_CYCLE = 14
OPEN_LOOP_TIME = FIRST_EDGE + (PUMP_CYCLE + 1.5) * T_REF
LOOP_TIME = 1.5e-6
RAMP_LIMIT = 0.4e-9

SUPPLIES = ["vco", "buf", "div", "loop", "bias", "dig"]
WINDOW = (0.35, 0.80)
VTUNE_START = 0.575
BANDS = 16


class Corner:
    """What signoff hands a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"loop bench: {missing} is not set; run it through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"loop bench: {path} is missing")
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")


def reference_source(vdd, shifts, stop):
    """PWL source whose falling edges (the inverter's rising ones) follow the shifted grid."""
    half_edge = 50e-12
    points = [(0.0, vdd)]
    cycle = 0
    while True:
        rise = FIRST_EDGE + cycle * T_REF + shifts(cycle)
        if rise + T_REF / 2 > stop:
            break
        fall = rise + T_REF / 2
        points += [(rise - half_edge, vdd), (rise + half_edge, 0.0),
                   (fall - half_edge, 0.0), (fall + half_edge, vdd)]
        cycle += 1
    return "Vref_source ref_source 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def loop_deck(corner, band, gain_code, vtune, pump_cycle, shifts, stop, save):
    """The whole transistor deck with its presets."""
    vdd = corner.vdd
    kick_start = FIRST_EDGE + 0.3e-9
    lines = [
        "* Quadrature clock PLL loop",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/pll.sp'}",
        ".option method=trap",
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
    # Kick the tanks as the oscillator is enabled, since a noiseless run has nothing to start it.
    lines += [
        "",
        "* start-up kick",
        f"Ikick_i xpll.in xpll.ip pulse(0 1m {kick_start:.4e} 20p 20p 100p 1)",
        f"Ikick_q xpll.qn xpll.qp pulse(0 1m {kick_start + T_VCO / 4:.4e} 20p 20p 100p 1)",
        "",
        "* presets of the filter",
        ".ic " + " ".join(f"v({node})={vtune:.5f}" for node in filter_nodes()),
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


def filter_nodes():
    return ["xpll.cp", "xpll.vtune", "xpll.xfilter.c1"]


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


def simulate(corner, name, band, gain_code, vtune, pump_cycle, shifts, stop, save):
    """One run of the whole deck in its own folder, returning its vectors."""
    folder = corner.folder / name
    deck = loop_deck(corner, band, gain_code, vtune, pump_cycle, shifts, stop, save)
    parameters = dict(NINT=math.floor(N_TARGET), FRAC=fraction_word(), GAIN=gain_code, TRIM=32,
                      BAND=band, PUMP_DELAY=pump_cycle)
    compile_logic(folder, **parameters)
    run(corner.folder, name, deck)
    return read_raw(folder / "result.raw")


OPEN_SAVE = ["v(xpll.ip)", "v(xpll.in)", "v(ref)", "v(xpll.dtc_out)", "v(xpll.div)"] + \
    [f"v(xpll.code{bit})" for bit in range(8)]


class OpenLoop:
    """Figures of one run with the pump held off."""

    def __init__(self, vectors, vdd):
        time = vectors["time"]
        self.time = time
        vco = vectors["v(xpll.ip)"] - vectors["v(xpll.in)"]
        edges = crossings(time, vco, 0.0)
        late = edges[edges > time[-1] - 4 * T_REF]
        if late.size < 50:
            raise MeasureError("the oscillator did not run in the open-loop run")
        self.frequency = (late.size - 1) / (late[-1] - late[0])
        self.reference = crossings(time, vectors["v(ref)"], vdd / 2)
        self.converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
        self.divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
        bits = np.array([vectors[f"v(xpll.code{bit})"] > vdd / 2 for bit in range(8)])
        self.code = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)

    def code_at(self, moment):
        return int(self.code[np.searchsorted(self.time, moment)])

    def converter_points(self):
        """(code, delay) for each reference edge whose code held through its passage."""
        points = []
        for edge in self.reference:
            after = self.converted[(self.converted > edge) & (self.converted < edge + T_REF / 2)]
            if after.size == 0:
                continue
            code = self.code_at(edge - 20e-12)
            if code == self.code_at(after[0] + 20e-12):
                points.append((code, after[0] - edge))
        return np.array(points)

    def errors(self):
        """Divider against converted reference, one value for each reference cycle k."""
        result = {}
        for cycle in range(PUMP_CYCLE + 2):
            nominal = FIRST_EDGE + cycle * T_REF
            near = self.converted[np.abs(self.converted - nominal) < T_REF / 2]
            if near.size:
                error = phase_errors(near[:1], self.divider, T_REF)[0]
                if np.isfinite(error):
                    result[cycle] = error
        return result


def converter_gain(points):
    """Quarter steps a VCO period, from a line through the converter's delays."""
    if points.shape[0] < 4 or np.ptp(points[:, 0]) < 16:
        raise MeasureError(f"too few converter points to fit ({points.shape[0]})")
    step, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    if step <= 0:
        raise MeasureError("converter delay does not grow with the code")
    return min(1023, round(4 * T_VCO / step)), step, offset


def find_presets(corner):
    """Band, vtune and converter gain that the closed-loop run starts from."""
    gain = 4 * 130
    cache = {}

    def measure(band, vtune, gain_code):
        key = (band, round(vtune, 4), gain_code)
        if key not in cache:
            name = f"open_b{band}_v{vtune:.4f}_g{gain_code}"
            vectors = simulate(corner, name, band, gain_code, vtune, 10**6, lambda cycle: 0.0,
                               OPEN_LOOP_TIME, OPEN_SAVE)
            cache[key] = OpenLoop(vectors, corner.vdd)
            print(f"  band {band}, vtune {vtune:.4f} V: {cache[key].frequency / 1e9:.5f} GHz",
                  flush=True)
        return cache[key]

    # band: nearest to the target at mid-window, from the slope over the bank
    low = measure(0, VTUNE_START, gain).frequency
    high = measure(BANDS - 1, VTUNE_START, gain).frequency
    guess = round((F_TARGET - low) / (high - low) * (BANDS - 1))
    band = int(np.clip(guess, 0, BANDS - 1))
    for _ in range(4):
        here = measure(band, VTUNE_START, gain).frequency
        step = (high - low) / (BANDS - 1)
        move = int(np.clip(round((F_TARGET - here) / step), -1, 1))
        if move == 0 or not 0 <= band + move < BANDS:
            break
        band += move

    # vtune: secant steps inside the window
    points = [(VTUNE_START, measure(band, VTUNE_START, gain).frequency)]
    probe = WINDOW[0] + 0.1 if F_TARGET < points[0][1] else WINDOW[1] - 0.1
    points.append((probe, measure(band, probe, gain).frequency))
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        vtune = float(np.clip(v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0), 0.2, 1.0))
        points.append((vtune, measure(band, vtune, gain).frequency))
        if abs(points[-1][1] / F_TARGET - 1) < 20e-6:
            break
    kvco = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])

    # converter gain from every open-loop run at that band
    converter = np.vstack([run.converter_points() for key, run in cache.items()
                           if key[0] == band])
    gain, step, offset = converter_gain(converter)
    print(f"  converter {step * 1e12:.3f} ps a step, {offset * 1e12:.1f} ps at code 0, "
          f"gain {gain} quarter steps", flush=True)

    # phase of the divider at the chosen presets
    final = measure(band, vtune, gain)
    return band, vtune, kvco, gain, step, final


def shift_plan(total):
    """Reference shift for each cycle: a ramp of at most RAMP_LIMIT a cycle, done before the pump."""
    cycles = max(1, math.ceil(abs(total) / RAMP_LIMIT))
    if RAMP_START + cycles > PUMP_CYCLE - 1:
        raise MeasureError(f"a shift of {total * 1e9:.2f} ns does not fit before the pump")

    def shifts(cycle):
        done = min(max(cycle - RAMP_START + 1, 0), cycles)
        return total * done / cycles
    return shifts


LOOP_SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.ip)", "v(xpll.in)",
             "v(xpll.vtune)"] + [f"i(vvdd_{name})" for name in SUPPLIES]


def main():
    corner = Corner()
    print(f"loop bench at {corner.name}, N = {N_TARGET}", flush=True)
    try:
        band, vtune, kvco, gain, step, open_loop = find_presets(corner)
        errors = open_loop.errors()
        if PUMP_CYCLE not in errors:
            raise MeasureError("no divider edge near the first compared reference edge")
        total = errors[PUMP_CYCLE] - PHASE_STEP
        print(f"presets: band {band}, vtune {vtune:.4f} V, KVCO {kvco / 1e6:.0f} MHz/V, "
              f"gain {gain}; open-loop error {errors[PUMP_CYCLE] * 1e12:.1f} ps, "
              f"reference moved {total * 1e12:.1f} ps", flush=True)

        vectors = simulate(corner, "closed", band, gain, vtune, PUMP_CYCLE, shift_plan(total),
                           LOOP_TIME, LOOP_SAVE)
        result, initial, power = judge(vectors, corner.vdd, corner.folder)
    except (SimulationError, RawError, MeasureError) as error:
        print(f"loop bench failed: {error}", flush=True)
        return 1

    print(f"initial_error_ps = {initial * 1e12:.2f}")
    print(f"final_phase_ps = {result.final_phase_ps:.2f}")
    print(f"frequency_error_ppm = {result.frequency_error_ppm:.3f}")
    print(f"lock_error_ps = {min(result.lock_error_ps, T_REF * 1e12 / 2):.2f}")
    for name, value in power.items():
        print(f"power_{name}_mw = {value:.3f}")
    print(f"power_mw = {sum(power.values()):.3f}")
    print(f"band = {band}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"dtc_step_ps = {step * 1e12:.3f}")
    print(f"dtc_gain = {gain}")
    print(f"locked = {int(result.locked)}")
    return 0


def judge(vectors, vdd, folder):
    """Lock decision, the first compared error and the supply power at the end."""
    time = vectors["time"]
    converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
    divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
    oscillator = crossings(time, vectors["v(xpll.ip)"] - vectors["v(xpll.in)"], 0.0)

    first = FIRST_EDGE + PUMP_CYCLE * T_REF
    compared = converted[converted > first - T_REF / 2]
    errors = phase_errors(compared, divider, T_REF)
    if not np.isfinite(errors[0]):
        raise MeasureError("no divider edge near the first compared reference edge")
    result = judge_lock(compared, errors, oscillator, F_TARGET, cycles=WINDOW_CYCLES)

    # record phase error and vtune per cycle for the plot
    vtune = np.interp(compared, time, vectors["v(xpll.vtune)"])
    with open(folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "phase_error_ps", "vtune_v"])
        for moment, error, volts in zip(compared, errors, vtune):
            writer.writerow([f"{moment:.6e}", f"{error * 1e12:.3f}", f"{volts:.5f}"])

    # average supply power over the last cycles
    start = time[-1] - POWER_CYCLES * T_REF
    inside = time >= start
    power = {}
    for name in SUPPLIES:
        current = -vectors[f"i(vvdd_{name})"][inside]
        power[name] = vdd * np.trapezoid(current, time[inside]) / (time[-1] - start) * 1e3
    return result, errors[0], power


if __name__ == "__main__":
    sys.exit(main())
