"""Ten reference cycles on the whole transistor deck at one corner, started in lock

The deck starts as the loop bench starts it, by register writes with search and LMS skipped,
from the preset voltage, and pll_core releases the divider through the restart cell as a wake
does. A preset run up to the first compared edge gives the ratio, the first divider edge and the
converter's delay at code 0; the reference then moves from the first compared edge on so that the
first divider edge would meet a converted edge of the table's delay. Two runs write the converter
gain off by as many quarter steps as OFFSET either way, which moves the converted edge of each
cycle by up to OFFSET through the code (the most in the first compared cycle, whose residue is
cleared): the early run puts the divider ahead of the converted edge, the late run behind it.
Every division of both runs is counted against the ratio that the logic presented, the pump's
charge in each compared cycle is set against that cycle's phase error, and a line through the
cycles of both runs gives the static offset, the error at which the charge is zero. The first
compared cycle holds the charge that the presets leave as they let go, so it is left out.

At the typical corner a third run puts the deck into standby after a few cycles in TRACK, wakes
it, and counts the divisions and the pump's signs after the wake's release.
"""

import math
import sys

import numpy as np

from qpll import registers, vcobench
from qpll.edges import MeasureError, crossings
from qpll.loopbench import (FIRST_EDGE, T_REF, T_VCO, Job, Schedule, find_presets, in_lock_shift,
                            moved_from, simulate)
from qpll.ngspice import SimulationError, run
from qpll.raw import RawError, read_raw

# Sequence. CLOSE lasts the preset and one cycle more with settle_wait 0, and SERVO one cycle with
# servo_wait 0, so TRACK follows two cycles after the release. The standby write comes
# TRACK_CYCLES later, the wake write STANDBY_CYCLES after it; WAKE restarts the oscillator on its
# first cycle and releases the divider wake_wait + 1 cycles after its start.
WAITS = (("settle_wait", 0), ("servo_wait", 0))
TRACK_CYCLES = 8
STANDBY_CYCLES = 3
WAKE_WAIT = registers.RESET["wake_wait"]
WAKE_KICK = 3e-9
DIVISIONS = 10
# A cycle whose error lies within the static offset's bound may be corrected either way
SIGN_BOUND = 10e-12
# The early and late runs move the first compared converted edge by this much through the gain,
# so that the later cycles, which the loop and the residue move towards zero, still reach beyond
# the static offset's bound on both sides of it. A divider edge 69 ps ahead of its converted edge
# was seen to leave that edge's delay alone (loop bench, typ), while one 366 ps ahead moved it:
# the accumulator sets the next code on the divider edge.
OFFSET = 60e-12
# In the first compared cycle after a start from CLOSE the presets let go, and C1 steps up at that
# edge by about +90 fC whatever the error (+80.3 and +97.3 fC at typ), so the signs and the fit
# leave it out
LEFT_OUT = 1
# Each run must give this many cycles beyond SIGN_BOUND to judge the sign
MIN_JUDGED = 3
# The wake run is made at these corners only, for its simulation time
WAKE_CORNERS = ("typ",)

SAVE = ["v(ref)", "v(xpll.dtc_out)", "v(xpll.div)", "v(xpll.ip)", "v(xpll.in)",
        "v(xpll.cp)", "v(xpll.vtune)", "v(xpll.xfilter.c1)", "v(xpll.en_cp)", "v(xpll.en_div)",
        "v(xpll.en_vco)"] + [f"v(xpll.p{bit})" for bit in range(4)]


class WakeSchedule:
    """Reference edges of the standby and the wake after a start of writes register writes."""

    def __init__(self, writes):
        start = Schedule(writes)
        self.start = start
        self.track = start.release + 2
        self.standby = self.track + TRACK_CYCLES
        self.wake_write = self.standby + STANDBY_CYCLES
        self.wake = self.wake_write + 1
        self.release = self.wake + WAKE_WAIT + 1
        self.stop = Schedule.edge(self.release + DIVISIONS + 2) + 2e-9

    @property
    def later(self):
        control = registers.SKIP_SEARCH | registers.SKIP_LMS | registers.RUN
        return [(self.standby, "control", control | registers.STANDBY),
                (self.wake_write, "control", control)]

    @property
    def kick(self):
        return Schedule.edge(self.wake + 1) + WAKE_KICK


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


def static_offset(errors, charges, bound=SIGN_BOUND):
    """Phase error at which the pump's charge a cycle is zero, and the charge's slope against the
    error, from a least-squares line through every cycle.

    Refused unless the errors reach bound past the zero on both sides, so that the zero lies
    between measured cycles, and unless the charge grows with the error.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 4 or errors.shape != charges.shape:
        raise MeasureError("too few cycles for a line of charge against phase")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("a cycle has no phase error or charge")
    if np.ptp(errors) == 0:
        raise MeasureError("every cycle has the same phase error")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasureError("the pump's charge does not grow with the phase error")
    zero = -intercept / slope
    if errors.min() > zero - bound or errors.max() < zero + bound:
        raise MeasureError(f"the cycles' errors ({errors.min() * 1e12:+.1f} to "
                           f"{errors.max() * 1e12:+.1f} ps) do not reach {bound * 1e12:.0f} ps "
                           f"past the zero at {zero * 1e12:+.1f} ps on both sides")
    return float(zero), float(slope)


def offset_gains(gain, step, offset=OFFSET):
    """Gains of the early and the late run: the first compared code, from a cleared residue,
    moves by offset later and earlier than at gain."""
    if not step > 0:
        raise MeasureError("the converter step is not positive")
    change = round(4 * offset / step)
    if change < 1 or gain - change < 0 or gain + change > 1023:
        raise MeasureError(f"gain {gain} can't move by {change} quarter steps either way")
    return gain + change, gain - change


class Record:
    """Divisions, phase errors and charges after a release of the divider.

    release is the reference edge after which the restart cell must release the divider, and
    which is the release's number in the run (0 for the start, 1 for a wake).
    """

    def __init__(self, vectors, vdd, release, filter_values, which=0):
        time = vectors["time"]
        self.oscillator = crossings(time, vectors["v(xpll.ip)"] - vectors["v(xpll.in)"], 0.0)
        released = crossings(time, vectors["v(xpll.en_div)"], vdd / 2)
        if released.size < which + 1:
            raise MeasureError(f"the restart cell did not give release {which + 1}")
        self.release = float(released[which])
        cycle = math.floor((self.release - FIRST_EDGE) / T_REF)
        if cycle != release:
            raise MeasureError(f"the divider was released after reference edge {cycle}, not "
                               f"{release}")
        divider = crossings(time, vectors["v(xpll.div)"], vdd / 2)
        self.divider = divider[divider > self.release + 1e-9][:DIVISIONS + 1]
        if self.divider.size < DIVISIONS + 1:
            raise MeasureError(f"only {self.divider.size} divider edges after the release")

        # read the ratios that the logic presented at each divider edge and two VCO periods later
        bits = np.array([vectors[f"v(xpll.p{bit})"] > vdd / 2 for bit in range(4)])
        ratio = 16 + (bits * (1 << np.arange(4))[:, None]).sum(axis=0)
        self.programmed = []
        for edge in self.divider:
            at = ratio[min(np.searchsorted(time, edge), time.size - 1)]
            later = ratio[min(np.searchsorted(time, edge + 2 * T_VCO), time.size - 1)]
            self.programmed.append({int(at), int(later)})

        # compared cycles from the detector's enable after the wake
        enable = crossings(time, vectors["v(xpll.en_cp)"], vdd / 2)
        enable = enable[enable > self.release]
        if enable.size == 0:
            raise MeasureError("the detector was not enabled after the release")
        converted = crossings(time, vectors["v(xpll.dtc_out)"], vdd / 2)
        self.converted = converted[(converted > enable[0])
                                   & (converted < self.divider[-1] - T_REF / 2)]
        if self.converted.size == 0:
            raise MeasureError("no compared cycle after the release")
        self.errors = paired_errors(self.converted, self.divider)
        self.charges = cycle_charges(time, vectors["v(xpll.cp)"], vectors["v(xpll.xfilter.c1)"],
                                     vectors["v(xpll.vtune)"], self.converted, *filter_values)


def judged_signs(errors, charges, bound=SIGN_BOUND):
    """Cycles whose error lies beyond bound, and whether each of them has a charge of its sign."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise MeasureError("no cycles to judge")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("a cycle has no phase error or charge")
    judged = np.abs(errors) > bound
    return int(np.count_nonzero(judged)), bool(np.all(np.sign(charges[judged])
                                                       == np.sign(errors[judged])))


def counted(record, nint, frac):
    """Ratios that the divisions of a record counted, and whether each holds the ratio that the
    logic presented, in the accumulator's order."""
    divider = record.divider
    count_ok = division_check(divider, record.oscillator, record.programmed)
    ratios = [int(np.count_nonzero((record.oscillator > start) & (record.oscillator <= stop)))
              for start, stop in zip(divider[:-1], divider[1:])]
    return ratios, bool(count_ok and follows_accumulator(ratios, nint, frac))


def report(name, record, ratios):
    print(f"  {name}: divisions " + " ".join(str(ratio) for ratio in ratios), flush=True)
    for error, charge in zip(record.errors, record.charges):
        print(f"    {error * 1e12:+7.1f} ps {charge * 1e15:+8.2f} fC", flush=True)


def main():
    corner = vcobench.Corner("cycles bench")
    print(f"cycles bench at {corner.name}", flush=True)
    try:
        values = filter_values(corner)
        band, n, gain, step, preset, points, _, delays = find_presets(corner, with_model=False,
                                                                      waits=WAITS)
        nint, frac = registers.fraction_words(n)
        writes = registers.preset_writes(n, band, gain, 0, waits=WAITS)
        start = Schedule(len(writes))
        first = start.first_compare
        shift = in_lock_shift(preset, delays, gain, first)
        early_gain, late_gain = offset_gains(gain, step)
        stop = Schedule.edge(first + DIVISIONS) + 3.5e-9
        jobs = [Job(name, n, band, run_gain, preset.start_vtune, moved_from(shift, first), stop,
                    SAVE, WAITS)
                for name, run_gain in (("early", early_gain), ("late", late_gain))]
        wake = corner.name in WAKE_CORNERS
        if wake:
            schedule = WakeSchedule(len(writes))
            jobs.append(Job("wake", n, band, gain, preset.start_vtune, moved_from(shift, first),
                            schedule.stop, SAVE, WAITS, schedule.later, [schedule.kick]))
        print(f"presets: band {band}, N = {n:.6f}, gain {gain} (early run {early_gain}, late run "
              f"{late_gain}); converter {preset.held_delay() * 1e12:.1f} ps at code 0 in the "
              f"held cycles; reference moved by {shift * 1e12:.1f} ps from edge {first}",
              flush=True)
        if wake:
            print(f"wake run: standby at edge {schedule.standby}, wake at {schedule.wake}, "
                  f"release at {schedule.release}", flush=True)

        results = simulate(corner, jobs)
        records = [Record(vectors, corner.vdd, start.release, values)
                   for vectors in results[:2]]
        count_ok, sign_ok, judged = True, True, []
        for name, record in zip(("early", "late"), records):
            ratios, ok = counted(record, nint, frac)
            report(f"{name} run", record, ratios)
            cycles, right = judged_signs(record.errors[LEFT_OUT:], record.charges[LEFT_OUT:])
            count_ok &= ok
            sign_ok &= right and cycles >= MIN_JUDGED
            judged.append(cycles)
        errors = np.concatenate([record.errors[LEFT_OUT:] for record in records])
        charges = np.concatenate([record.charges[LEFT_OUT:] for record in records])
        zero, slope = static_offset(errors, charges)
        if wake:
            wake_record = Record(results[2], corner.vdd, schedule.release, values, which=1)
            wake_ratios, wake_count_ok = counted(wake_record, nint, frac)
            report("after the wake", wake_record, wake_ratios)
            wake_judged, wake_sign_ok = judged_signs(wake_record.errors, wake_record.charges)
    except (SimulationError, RawError, MeasureError, ValueError) as failure:
        print(f"cycles bench failed: {failure}", flush=True)
        return 1

    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"static_offset_ps = {zero * 1e12:.2f}")
    print(f"charge_slope_fc_ps = {slope * 1e3:.4f}")
    print(f"early_first_error_ps = {records[0].errors[0] * 1e12:.2f}")
    print(f"late_first_error_ps = {records[1].errors[0] * 1e12:.2f}")
    print(f"early_first_charge_fc = {records[0].charges[0] * 1e15:.2f}")
    print(f"late_first_charge_fc = {records[1].charges[0] * 1e15:.2f}")
    print(f"early_judged_cycles = {judged[0]}")
    print(f"late_judged_cycles = {judged[1]}")
    if wake:
        print(f"wake_count_ok = {int(wake_count_ok)}")
        print(f"wake_sign_ok = {int(wake_sign_ok)}")
        print(f"wake_judged_cycles = {wake_judged}")
        print(f"wake_first_error_ps = {wake_record.errors[0] * 1e12:.2f}")
    print(f"n_ratio = {n:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
