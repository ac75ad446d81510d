"""Ten reference cycles in lock at one corner

The whole transistor deck runs with the pump off and the divider held until the oscillator has
settled, then the divider is released and the pump runs for ten reference cycles. The bench logic
(bench/behavioural/cycles_logic.sv) raises en_div after a reference edge, and the restart cell of
spice/pll.sp takes it on that edge's converted reference and releases the chain at the tap, as in
the loop deck. The logic then moves the accumulator's phase by the measured divider error, so that
the pumped cycles start with the divider a set offset from the converted reference. Two runs take
the offset in both signs.
"""

import math
import subprocess
import sys

import numpy as np

from qpll import vcobench
from qpll.edges import MeasureError, crossings, segment_frequencies
from qpll.loopbench import (FIRST_EDGE, N_TARGET, F_TARGET, KICK_TIME, T_REF, T_VCO,
                            START_CYCLES, fraction_word, loop_deck, no_shift, simulate)
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

HOLD = 14
PUMP_CYCLES = 10
OFFSET = 60e-12
DRIFT_LIMIT = 20e-6
# Divider edges after the release: the logic moves the phase at the second and fourth, enables
# the detector after the fifth, and the sixth is the first one compared.
FIRST_PUMPED = 6
STOP = FIRST_EDGE + (HOLD + FIRST_PUMPED + PUMP_CYCLES + 0.5) * T_REF
BANDS = 16
WINDOW = (0.35, 0.80)
SEGMENT = 4e-9

SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.ip)", "v(xpll.in)",
        "v(xpll.cp)", "v(xpll.vtune)", "v(xpll.xfilter.c1)", "v(xpll.en_cp)"] + \
    [f"v(xpll.p{bit})" for bit in range(4)]


# Oscillator presets

def find_band(corner):
    """Band whose window holds the target, and a vtune on its tuning curve."""
    band = BANDS // 2
    seen = {}
    for _ in range(5):
        points = [corner.point(band, vtune) for vtune in WINDOW]
        found = vcobench.simulate(corner, f"band{band}_", points)
        low, high = (found[point] for point in points)
        seen[band] = (low, high)
        print(f"  band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", flush=True)
        if low <= F_TARGET <= high:
            break
        step = max((high - low) * 0.8, 20e6)
        move = int(round((F_TARGET - (low + high) / 2) / step)) or (1 if F_TARGET > high else -1)
        band = int(np.clip(band + move, 0, BANDS - 1))
        if band in seen:
            break
    low, high = seen[band]
    if not low <= F_TARGET <= high:
        raise MeasureError(f"no band reaches {F_TARGET / 1e9:.4f} GHz")

    # move from the chord by a secant
    vtune = WINDOW[0] + (F_TARGET - low) / (high - low) * (WINDOW[1] - WINDOW[0])
    points = [corner.point(band, vtune), corner.point(band, vtune + 0.01)]
    found = vcobench.simulate(corner, f"vtune{band}_", points)
    slope = (found[points[1]] - found[points[0]]) / 0.01
    if slope <= 0:
        raise MeasureError("the oscillator does not tune up with vtune")
    vtune += (F_TARGET - found[points[0]]) / slope
    print(f"  band {band}, vtune {vtune:.4f} V, KVCO {slope / 1e6:.0f} MHz/V", flush=True)
    return band, vtune, slope


# Converter presets

CONVERTER_CODES = (0, 64, 128, 192)


def converter_deck(corner):
    """The converter alone with its driver and load, one code a reference period."""
    vdd = corner.vdd
    lines = [
        "* Converter delay at four codes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        ".option method=trap",
        f".param vdd={vdd}",
        f"Vdd vdd 0 {vdd}",
        f"Vref src 0 pulse({vdd} 0 1n 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})",
        "Xdrive in src vdd 0 sg13g2_inv_4",
        "XCwin in 0 cparasitic c=5f",
    ]
    # hold code 0 for two periods, then each code for a period, moving 3 ns after the rising edge
    for bit in range(8):
        points = [(0.0, 0.0)]
        for index, code in enumerate(CONVERTER_CODES):
            level = vdd * ((code >> bit) & 1)
            moment = 1e-9 + (index + 1) * T_REF + 3e-9
            points += [(moment, points[-1][1]), (moment + 100e-12, level)]
        lines.append(f"Vb{bit} b{bit} 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")")
        lines.append(f"Xbuf{bit} d{bit} b{bit} vdd 0 sg13g2_buf_2")
    lines += [
        "Xdtc in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vdd 0 dtc",
        "XCgates out 0 cparasitic c=25f",
        "XCwout out 0 cparasitic c=10f",
        ".control",
        "set filetype=binary",
        "save v(in) v(out)",
        f"tran {T_VCO / 50:.4e} {1e-9 + (len(CONVERTER_CODES) + 2) * T_REF:.4e}",
        "write result.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converter_line(corner):
    """Delay at code 0 and step of the converter, from a line through its delays."""
    folder = run(corner.folder, "converter", converter_deck(corner))
    vectors = read_raw(folder / "result.raw")
    time = vectors["time"]
    inputs = crossings(time, vectors["v(in)"], corner.vdd / 2)
    outputs = crossings(time, vectors["v(out)"], corner.vdd / 2)
    delays = []
    for index in range(len(CONVERTER_CODES)):
        edge = inputs[inputs > 1e-9 + (index + 1.5) * T_REF][:1]
        after = outputs[outputs > edge[0]][:1] if edge.size else edge
        if after.size == 0:
            raise MeasureError(f"no converter edge at code {CONVERTER_CODES[index]}")
        delays.append(after[0] - edge[0])
    step, delay = np.polyfit(CONVERTER_CODES, delays, 1)
    if step <= 0:
        raise MeasureError("converter delay does not grow with the code")
    print(f"  converter {delay * 1e12:.1f} ps at code 0, {step * 1e12:.3f} ps a step", flush=True)
    return delay, step


# Filter values

def filter_deck(corner):
    """The filter's capacitors and output resistor, each charged or driven on its own."""
    lines = [
        "* Loop filter values",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option method=trap",
        "Icharge_c1 0 c1 pulse(0 10u 1n 1p 1p 20n 1)",
    ]
    lines += [f"XC1{letter} c1 0 cap_cmim w=57.7u l=57.7u" for letter in "abcdefgh"]
    lines += [
        "XCwC1 c1 0 cparasitic c=10f",
        "Icharge_cp 0 cp pulse(0 1u 1n 1p 1p 20n 1)",
        "XC2 cp 0 cap_cmim w=18.2u l=18.2u",
        "XCwCp cp 0 cparasitic c=10f",
        "Vr3 r3 0 0.1",
        "XR3 r3 0 0 rppd w=2u l=7.47u",
        ".control",
        "tran 10p 22n uic",
        "meas tran c1_start find v(c1) at=0.9n",
        "meas tran c1_stop find v(c1) at=21.5n",
        "meas tran cp_start find v(cp) at=0.9n",
        "meas tran cp_stop find v(cp) at=21.5n",
        "let c1_f = 20n*10u/(c1_stop - c1_start)",
        "let cp_f = 20n*1u/(cp_stop - cp_start)",
        "let r3_ohm = -0.1/i(vr3)[length(time)-1]",
        "print c1_f cp_f r3_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FILTER_NAMES = ("c1_f", "cp_f", "r3_ohm")


def printed_values(text, names=FILTER_NAMES):
    """Positive values that ngspice printed as name = value, each exactly once."""
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in names:
            if parts[0] in values:
                raise MeasureError(f"{parts[0]} was printed twice")
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{parts[0]} is not a number: {parts[1]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not printed")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError("a filter value is not positive")
    return values


def filter_values(corner):
    folder = run(corner.folder, "filter", filter_deck(corner))
    values = printed_values((folder / "ngspice.log").read_text(errors="replace"))
    print(f"  filter C1 {values['c1_f'] * 1e12:.2f} pF, C2 {values['cp_f'] * 1e12:.3f} pF, "
          f"R3 {values['r3_ohm']:.0f} Ohm", flush=True)
    return values["c1_f"], values["cp_f"], values["r3_ohm"]


# Runs

def compile_logic(folder, **parameters):
    """Compile the bench logic into folder/pll_logic.vvp, the image that the deck loads."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "pll_logic.vvp"), "-s", "cycles_logic"]
    command += [f"-Pcycles_logic.{key}={value}" for key, value in parameters.items()]
    (folder / "logic.f").write_text(
        f"+timescale+1ps/1ps\n{ROOT / 'bench/behavioural/cycles_logic.sv'}\n")
    command += ["-c", str(folder / "logic.f")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")


class Run:
    """One run of the whole deck with the divider set OFFSET early or late."""

    def __init__(self, name, band, vtune, gain, delay, step, target):
        self.name, self.band, self.vtune, self.gain = name, band, vtune, gain
        self.delay, self.step, self.target = delay, step, target

    def __call__(self, corner):
        folder = corner.folder / self.name
        compile_logic(folder, NINT=math.floor(N_TARGET), FRAC=fraction_word(), GAIN=self.gain,
                      TRIM=32, BAND=self.band, ICP=2, HOLD=HOLD,
                      TARGET_PS=round(self.target * 1e12), DELAY_PS=round(self.delay * 1e12),
                      STEP_FS=round(self.step * 1e15), VCO_FS=round(T_VCO * 1e15),
                      REF_PS=round(T_REF * 1e12))
        run(corner.folder, self.name, loop_deck(corner, self.vtune, no_shift, STOP, SAVE))
        for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
            if line.startswith("cycles_logic:"):
                print(f"  {self.name}: {line[14:]}", flush=True)
        return read_raw(folder / "result.raw")


# Measurements

def settling(edges, release):
    """Frequency at the release and the drift still to come, from f_inf - a exp(-t / tau)
    fitted to the segment frequencies before the release."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges < release]
    if edges.size < 40:
        raise MeasureError("the oscillator did not run before the release")
    middle, frequency = segment_frequencies(edges, SEGMENT)
    if middle.size < 6:
        raise MeasureError("too few oscillator segments before the release")
    best = None
    for tau in np.geomspace(1e-9, 300e-9, 150):
        decay = np.exp(-(middle - middle[0]) / tau)
        basis = np.column_stack([np.ones_like(middle), -decay])
        solution = np.linalg.lstsq(basis, frequency, rcond=None)[0]
        error = float(np.sum((basis @ solution - frequency) ** 2))
        if best is None or error < best[0]:
            best = (error, solution, tau)
    _, (final, amplitude), tau = best
    left = amplitude * math.exp(-(release - middle[0]) / tau)
    return final - left, abs(left) / final


def division_check(divider, oscillator, programmed):
    """True when every division holds the programmed ratio.

    divider are the divider edges from the release on, oscillator the oscillator's rising edges,
    and programmed[k] the ratios that the logic presented at divider edge k (one or two values,
    two where p moved within the cells' read window).
    """
    divider = np.asarray(divider, dtype=float)
    oscillator = np.asarray(oscillator, dtype=float)
    if divider.size < 2 or oscillator.size == 0 or len(programmed) < divider.size - 1:
        raise MeasureError("too few divider or oscillator edges to count")
    good = True
    for index, (start, stop) in enumerate(zip(divider[:-1], divider[1:])):
        count = int(np.count_nonzero((oscillator > start) & (oscillator <= stop)))
        if count not in programmed[index]:
            print(f"  division {index + 1}: {count} oscillator edges, programmed "
                  + " or ".join(str(ratio) for ratio in programmed[index]), flush=True)
            good = False
    return good


def follows_accumulator(ratios, nint, frac, width=24):
    """True when ratios are those of the first-order accumulator from some residue."""
    ratios = [ratio - nint for ratio in ratios]
    if not ratios or any(carry not in (0, 1) for carry in ratios):
        return False
    modulus = 1 << width
    starts = sorted({(-index * frac) % modulus for index in range(len(ratios) + 1)})
    for residue in starts:
        carries = [((residue + (index + 1) * frac) >> width) - ((residue + index * frac) >> width)
                   for index in range(len(ratios))]
        if carries == ratios:
            return True
    return False


def cycle_charges(time, cp, c1, vtune, centres, c1_value, cp_value, r3_value):
    """Charge that the pump put into the filter in the reference cycle around each centre.

    The passive filter has no DC path to ground, so the charge is the change of C1 and C2
    plus what flowed out through R3 into the oscillator's varactors.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("no filter waveforms")
    charges = []
    for centre in centres:
        start, stop = centre - T_REF / 2, centre + T_REF / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"cycle at {centre * 1e9:.2f} ns runs past the record")
        inside = (time > start) & (time < stop)
        moments = np.concatenate([[start], time[inside], [stop]])
        drop = np.interp(moments, time, cp) - np.interp(moments, time, vtune)
        through = np.trapezoid(drop, moments) / r3_value
        held = c1_value * (np.interp(stop, time, c1) - np.interp(start, time, c1)) + \
            cp_value * (np.interp(stop, time, cp) - np.interp(start, time, cp))
        charges.append(held + through)
    return np.array(charges)


def paired_errors(converted, divider):
    """Divider edge minus converted reference edge for each converted edge, NaN where no divider
    edge lies within half a reference period."""
    converted = np.asarray(converted, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if converted.size == 0 or divider.size == 0:
        raise MeasureError("no converted reference or no divider edges")
    slot = np.searchsorted(divider, converted)
    before = divider[np.clip(slot - 1, 0, divider.size - 1)]
    after = divider[np.clip(slot, 0, divider.size - 1)]
    nearest = np.where(np.abs(after - converted) < np.abs(before - converted), after, before)
    error = nearest - converted
    return np.where(np.abs(error) < T_REF / 2, error, np.nan)


def charge_zero(first, second):
    """Phase error at which the charge a cycle crosses zero, from the line through two
    (error, charge) points."""
    (error_a, charge_a), (error_b, charge_b) = first, second
    values = np.array([error_a, charge_a, error_b, charge_b], dtype=float)
    if not np.all(np.isfinite(values)) or error_a == error_b or charge_a == charge_b:
        raise MeasureError("the two runs give no line of charge against phase")
    slope = (charge_b - charge_a) / (error_b - error_a)
    return error_a - charge_a / slope


def signs_right(errors, charges):
    """True when every cycle's charge has the sign of its phase error.

    A late divider (positive error) needs charge into the filter, which raises the frequency and
    brings the divider edge forward.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise MeasureError("no cycles to judge")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("a cycle has no phase error or charge")
    return bool(np.all(np.sign(charges) == np.sign(errors)) and np.all(errors != 0))


class Record:
    """Edges, ratios, phase errors and charges of one run."""

    def __init__(self, vectors, vdd, filter_values):
        time = vectors["time"]
        self.oscillator = crossings(time, vectors["v(xpll.ip)"] - vectors["v(xpll.in)"], 0.0)
        self.release = FIRST_EDGE + HOLD * T_REF
        running = self.oscillator[self.oscillator > KICK_TIME + START_CYCLES * T_VCO]
        self.frequency, self.drift = settling(running, self.release)
        self.divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
        if self.divider.size < FIRST_PUMPED + PUMP_CYCLES:
            raise MeasureError(f"only {self.divider.size} divider edges")

        # read the ratios that the logic presented at each divider edge and two VCO periods later
        bits = np.array([vectors[f"v(xpll.p{bit})"] > vdd / 2 for bit in range(4)])
        ratio = 16 + (bits * (1 << np.arange(4))[:, None]).sum(axis=0)
        self.programmed = []
        for edge in self.divider:
            at = ratio[min(np.searchsorted(time, edge), time.size - 1)]
            later = ratio[min(np.searchsorted(time, edge + 2 * T_VCO), time.size - 1)]
            self.programmed.append({int(at), int(later)})

        # take the pumped cycles from the first converted edge after the detector's enable
        enable = crossings(time, vectors["v(xpll.en_cp)"], vdd / 2)
        if enable.size == 0:
            raise MeasureError("the detector was never enabled")
        converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
        self.converted = converted[converted > enable[0]][:PUMP_CYCLES]
        if self.converted.size < PUMP_CYCLES:
            raise MeasureError(f"only {self.converted.size} pumped cycles")
        self.errors = paired_errors(self.converted, self.divider)
        self.charges = cycle_charges(time, vectors["v(xpll.cp)"], vectors["v(xpll.xfilter.c1)"],
                                     vectors["v(xpll.vtune)"], self.converted, *filter_values)


def figures(names, records):
    """count_ok, sign_ok and the static offset of the late and the early run."""
    count_ok = True
    for name, record in zip(names, records):
        print(f"  {name}: {record.frequency / 1e9:.6f} GHz at the release "
              f"({(record.frequency / F_TARGET - 1) * 1e6:+.0f} ppm from the target), "
              f"drift still to come {record.drift * 1e6:.1f} ppm", flush=True)
        if record.drift > DRIFT_LIMIT:
            raise MeasureError(f"the oscillator was still drifting at the release "
                               f"({record.drift * 1e6:.1f} ppm)")
        for error, charge in zip(record.errors, record.charges):
            print(f"    {error * 1e12:+7.1f} ps {charge * 1e15:+8.2f} fC", flush=True)

        # count every division from the release on
        divider = record.divider[record.divider > record.release]
        programmed = record.programmed[-divider.size:]
        count_ok &= division_check(divider, record.oscillator, programmed)
        pumped = [index for index, edge in enumerate(divider)
                  if np.any(np.abs(record.converted - edge) < T_REF / 2)]
        ratios = [min(programmed[index]) for index in pumped[:-1]]
        count_ok &= follows_accumulator(ratios, math.floor(N_TARGET), fraction_word())

    # judge the sign of every cycle and the zero of the charge line
    late, early = records
    sign_ok = signs_right(np.concatenate([late.errors, early.errors]),
                          np.concatenate([late.charges, early.charges]))
    sign_ok &= bool(np.mean(late.errors) > 0 > np.mean(early.errors))
    offset = charge_zero((np.mean(late.errors), np.mean(late.charges)),
                         (np.mean(early.errors), np.mean(early.charges)))
    return count_ok, sign_ok, offset


def main():
    corner = vcobench.Corner("cycles bench")
    print(f"cycles bench at {corner.name}, N = {N_TARGET}", flush=True)
    try:
        band, vtune, kvco = find_band(corner)
        delay, step = converter_line(corner)
        gain = min(1023, round(4 * T_VCO / step))
        values = filter_values(corner)

        runs = [Run("late", band, vtune, gain, delay, step, OFFSET),
                Run("early", band, vtune, gain, delay, step, -OFFSET)]
        records = [Record(vectors, corner.vdd, values) for vectors in simulate(corner, runs)]

        count_ok, sign_ok, offset = figures([run_.name for run_ in runs], records)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"cycles bench failed: {failure}", flush=True)
        return 1

    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
