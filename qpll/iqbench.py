"""Quadrature of the oscillator outputs"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from qpll import vcobench
from qpll.edges import MeasureError, crossings
from qpll.model.blocks import band_guess, subcircuit
from qpll.ngspice import SimulationError, run
from qpll.raw import RawError, read_raw

WORKERS = 2
TARGETS = (3.00e9, 3.14e9)
ANCHOR_BANDS = (3, 12)
TIME_STEP = vcobench.TIME_STEP
OUTPUTS = ("oip", "oin", "oqp", "oqn")
TANKS = ("ip", "in", "qp", "qn")
SAVED = ("ip", "in", "qp", "qn", "oip", "oin", "oqp", "oqn")
MIN_SWING = 0.05
# The sequence of a start is judged on the tanks by splitting them into the I-leading and the
# Q-leading mode. The Q-leading mode decays at every swing by design, so a start whose I-leading
# mode has grown past 10 mV and ten times the Q-leading mode keeps I leading. This lets a slow
# wake be judged long before it reaches full swing.
MODE_FLOOR = 0.01
MODE_MARGIN = 10.0

# Kicks. Each tank gets a current pulse of 20 ps edges and 40 ps top, so the charge is the
# current times 60 ps. The Q pulse comes a fraction of a period after the I pulse, so +90 degrees
# starts the tanks with I leading and -90 degrees with Q leading. 25 mA puts about 0.7 V of
# differential swing on a tank at once, which is the settled swing of the oscillator.
KICK_TIME = 0.5e-9
SMALL_KICK = 3e-3
FULL_KICK = 25e-3

# Wake. The tail gate filter charges from standby in about 25 ns, and the oscillator only grows
# after that, slowly at the slow corner, where it passes 10 mV about 60 ns after the enable.
# A noiseless run has nothing to grow from, so small Q-leading pulses stand in for noise and give
# the wrong sequence the first chance: 0.2 mA for 60 ps every 4 ns, a few mV each. They stop well
# before the judged window, which they would otherwise disturb.
ENABLE_TIME = 1e-9
SEED_CURRENT = 0.2e-3
SEED_FROM = 2e-9
SEED_PERIOD = 4e-9
SEED_COUNT = 9

# Settled read. The duty-cycle loop of each output driver keeps its state on the averaging nodes
# (sensep, sensen) behind a pole near 150 ns, and a run from the operating point still moves by a
# few hundredths of a degree after 150 ns. Two short runs with a full-swing kick find the state
# first: over their read window the outputs drive each averaging node towards its divider's share
# of their mean, so the gap between the two is the node's drive, and a secant on the difference
# of each driver's nodes, with the common mode moved by its own gap, puts both gaps near zero.
# The I/Q error is then read from a longer run that starts from that state through .ic. The kick's
# start-up disturbs the common mode and the amplifiers, and that residue takes some 60 ns to die
# out, so the spacings are read over the run's last 20 ns.
DRIVERS = {"xbuf_i": ("oip", "oin"), "xbuf_q": ("oqp", "oqn")}
SENSE = ("sensep", "sensen")
SEARCH_STOP = 12e-9
SEARCH_WINDOW = 3e-9
SEARCH_RUNS = 2
READ_STOP = 100e-9
READ_WINDOW = 20e-9
# The first step from the operating point assumes a loop gain of 7, near what the search finds.
# The second takes the secant unless its gain lies outside 0 to 50, which happens when the
# operating point lies so near the equilibrium that the two runs are too close for a slope.
FIRST_GAIN = 7.0
MIN_GAIN = 0.0
MAX_GAIN = 50.0
# The read fails when a spacing moves by more than 0.1 deg between the two halves of the read
# window, 3% of the 3 deg limit. At slow the residue halves about every 10 ns. At fast sample 4
# and 3.00 GHz a spacing kept moving by 0.06 to 0.07 deg between the halves after a second read
# run from the first one's end state, with the averaging nodes still, so the oscillator itself
# wanders by that much. The figure is taken from the worse half, so the movement counts against it.
DRIFT_LIMIT = 0.1
READ_RUNS = 2

# Probes that find the band and tuning voltage of each range end. The frequency still creeps
# down by a few MHz after the probe window, which the range ends inherit.
PROBE_STOP = 7e-9
PROBE_WINDOW = 2e-9


@dataclass(frozen=True)
class Start:
    """One transient of the oscillator from a chosen start."""
    name: str
    phase: float = 90.0
    kick: float = SMALL_KICK
    wake: bool = False
    stop: float = 8e-9
    window: float = 1.5e-9
    ends: tuple = TARGETS


# The wake runs at the low end alone, and each end gets one of the in-phase and opposite kicks,
# to keep a sample within its CPU budget. At the low end a Q-leading start at full swing takes
# longest to die out.
STARTS = (
    Start("I leading", 90.0, SMALL_KICK, stop=8e-9, window=2e-9),
    Start("in phase", 0.0, SMALL_KICK, stop=6e-9, ends=TARGETS[:1]),
    Start("opposite", 180.0, SMALL_KICK, stop=6e-9, ends=TARGETS[1:]),
    Start("Q leading at full swing", -90.0, FULL_KICK, stop=10e-9),
    Start("wake from standby", wake=True, kick=0.0, stop=66e-9, ends=TARGETS[:1]),
)


# Edge measurements

def rising_edges(time, value, start, stop):
    """Rising zero crossings of a differential line between start and stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    window_time, window_value = time[inside], value[inside]
    swing = float(np.ptp(window_value))
    if swing < MIN_SWING:
        raise MeasureError(f"a line swings only {swing * 1e3:.1f} mV")
    return crossings(window_time, window_value, 0.0, True)


def phase_lines(vectors, names):
    """The four phases I+, Q+, I- and Q- as differential lines from the nodes (ip, in, qp, qn).

    A phase's edge is where its line crosses its complement, as at the clock pair of a CML latch.
    """
    plus_i, minus_i, plus_q, minus_q = (vectors[f"v({name})"] for name in names)
    return [plus_i - minus_i, plus_q - minus_q, minus_i - plus_i, minus_q - plus_q]


def spacings(time, lines, start, stop):
    """Spacings in degrees, one row a cycle, of the four phase lines in the order I+, Q+, I-, Q-.

    Each row holds the delays from an I+ edge to the next Q+ edge, from there to the next I-
    edge, to the next Q- edge and back to the next I+ edge, over that cycle's I+ period. With
    I leading each spacing is near 90 degrees, and with Q leading near 270.
    """
    if len(lines) != 4:
        raise MeasureError("four lines are needed, I+, Q+, I- and Q-")
    edges = [rising_edges(time, line, start, stop) for line in lines]
    first = edges[0]
    rows = []
    for index in range(first.size - 1):
        period = first[index + 1] - first[index]
        moment, row = first[index], []
        for following in (*edges[1:], first):
            later = following[following > moment]
            if later.size == 0:
                break
            row.append(later[0] - moment)
            moment = later[0]
        if len(row) < 4:
            break
        rows.append(np.array(row) * 360 / period)
    if not rows:
        raise MeasureError(f"no whole cycle of all four lines between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns")
    return np.array(rows)


def iq_error(rows):
    """Worst of the four mean spacings from 90 degrees."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasureError("spacings need one row of four a cycle")
    return float(np.max(np.abs(np.mean(rows, axis=0) - 90.0)))


def quadrature_offset(rows):
    """Signed error of Q against I in degrees, the mean of the I+ to Q+ and I- to Q- spacings
    less 90, positive when Q lags by more than a quarter period."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasureError("spacings need one row of four a cycle")
    return float((np.mean(rows[:, 0]) + np.mean(rows[:, 2])) / 2 - 90.0)


def i_leads(rows):
    """True when every spacing of every cycle lies between 0 and 180 degrees."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasureError("spacings need one row of four a cycle")
    return bool(np.all((rows > 0) & (rows < 180)))


def duty_error(time, line, start, stop):
    """Mean duty error of a differential line in degrees over whole cycles between start and
    stop, the time high less half a period, positive when the line is high for longer."""
    rising = rising_edges(time, line, start, stop)
    falling = crossings(np.asarray(time, dtype=float), np.asarray(line, dtype=float), 0.0, False)
    errors = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {begin * 1e9:.3f} ns")
        errors.append((inside[0] - begin) / (end - begin) * 360 - 180)
    if not errors:
        raise MeasureError(f"no whole cycle between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(errors))


def cycle_means(time, value, edges):
    """Mean of value over each cycle between successive edges, and the cycles' middles."""
    time, value, edges = (np.asarray(item, dtype=float) for item in (time, value, edges))
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(edges))):
        raise MeasureError("waveform holds NaN or infinite values")
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[inside], [end]))
        samples = np.interp(grid, time, value)
        means.append(np.trapezoid(samples, grid) / (end - begin))
    return np.array(means), (edges[:-1] + edges[1:]) / 2


def drift_rate(time, value, edges):
    """Slope in V/s of a line fitted to the cycle means of value, so the ripple at the cycle's
    frequency drops out."""
    if len(edges) < 4:
        raise MeasureError("fewer than three cycles to read a drift from")
    means, middles = cycle_means(time, value, edges)
    return float(np.polyfit(middles - middles[0], means, 1)[0])


def secant(points):
    """Root of the line through the last two (x, f) points."""
    if len(points) < 2:
        raise MeasureError("a secant step needs two points")
    (x0, f0), (x1, f1) = points[-2], points[-1]
    if not all(math.isfinite(value) for value in (x0, f0, x1, f1)) or f1 == f0:
        raise MeasureError("the secant's two points give no slope")
    return x1 - f1 * (x1 - x0) / (f1 - f0)


def window_drift(time, lines, start, stop):
    """Largest change in degrees of a mean spacing of the four phase lines between the first and
    the second half of the window from start to stop."""
    middle = (start + stop) / 2
    first = np.mean(spacings(time, lines, start, middle), axis=0)
    second = np.mean(spacings(time, lines, middle, stop), axis=0)
    return float(np.max(np.abs(second - first)))


def check_settled(drift):
    """Fail a read whose spacings still move by more than DRIFT_LIMIT."""
    if not math.isfinite(drift):
        raise MeasureError("the drift of the spacings is not finite")
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"the spacings still move by {drift:.4f} deg over the read window, "
                           f"more than {DRIFT_LIMIT} deg: the drivers' loops have not settled")
    return drift


def modes(time, i_line, q_line, start, stop):
    """Amplitudes of the I-leading and the Q-leading mode of the differential tank signals over
    whole cycles of i_line between start and stop.

    Each line is taken as a phasor at its own mean frequency. With I leading, Q lags by a quarter
    period and its phasor is -j times that of I.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, i_line, 0.0, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"fewer than two cycles between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns")
    cycles = edges.size - 1
    grid = np.linspace(edges[0], edges[-1], 64 * cycles, endpoint=False)
    rotation = np.exp(-2j * np.pi * cycles * (grid - edges[0]) / (edges[-1] - edges[0]))
    phasor_i = 2 * np.mean(np.interp(grid, time, i_line) * rotation)
    phasor_q = 2 * np.mean(np.interp(grid, time, q_line) * rotation)
    return float(abs(phasor_i + 1j * phasor_q) / 2), float(abs(phasor_i - 1j * phasor_q) / 2)


def keeps_i_leading(lead, lag):
    return lead >= MODE_FLOOR and lead >= MODE_MARGIN * lag


def amplitude(time, value, start, stop):
    """Half the peak-to-peak of value between start and stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.ptp(value[inside]) / 2)


def ring_down_q(time, value, start, stop):
    """Quality factor of a ringing tank from the decay of its cycle peaks.

    The envelope of a free tank falls as exp(-pi f t / Q), so Q is -pi f over the slope of the
    log of the peaks against time.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    edges = crossings(time, value, 0.0, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError("fewer than four cycles of ringing")
    moments, peaks = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("too few samples a cycle to find the peaks")
        index = np.argmax(value[inside])
        moments.append(time[inside][index])
        peaks.append(value[inside][index])
    peaks = np.asarray(peaks)
    if np.any(peaks <= 0):
        raise MeasureError("the ringing has no positive peaks")
    slope = np.polyfit(moments, np.log(peaks), 1)[0]
    if slope >= 0:
        raise MeasureError("the ringing does not decay")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return float(-math.pi * frequency / slope)


# Formula of the I/Q error against detuning

def formula_error(quality, coupling, detuning):
    """I/Q error in degrees that (Q/m)(detuning) predicts."""
    if quality <= 0 or coupling <= 0:
        raise MeasureError("the formula needs a positive Q and coupling")
    return math.degrees(quality / coupling * detuning)


def coupling_factor(quality, f_oscillator, f_tank):
    """Coupling m = 2Q(f_osc - f_tank)/f_tank, taken as a magnitude."""
    if f_tank <= 0:
        raise MeasureError("the tank frequency must be positive")
    return abs(2 * quality * (f_oscillator - f_tank) / f_tank)


def formula_ratio(error_deg, f_oscillator, f_tank, detuning):
    """Measured I/Q error over (Q/m)(detuning), with m from the frequencies, so Q cancels."""
    if detuning == 0 or f_tank <= 0 or f_oscillator == f_tank:
        raise MeasureError("the ratio needs a detuning and an oscillator off its tank frequency")
    return abs(math.radians(error_deg) * 2 * (f_oscillator - f_tank) / (f_tank * detuning))


def worst_ratio(ratios):
    """The ratio farthest from 1 on a log scale."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or np.any(~np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasureError("ratios must be positive and finite")
    return float(ratios[np.argmax(np.abs(np.log(ratios)))])


# Decks

def circuit(corner, instance=None, extra=()):
    """Element lines of the oscillator bench with parametric kicks, seeds and enable.

    Every deck of one mismatch sample must hold the same devices in the same order, because the
    kit draws each device's mismatch as the deck is read, so the runs differ only in parameters.
    """
    text = vcobench.deck(corner, []).split("\n.control")[0]
    lines, found = [], set()
    for line in text.splitlines():
        if line.startswith(".param band="):
            found.add("param")
            lines.append(line + " ki=0 kq=0 ti=1n tq=1n si=0 tsi=1n tsq=1n awake=1 ton=1n")
        elif line.startswith(("Ikick_i ", "Ikick_q ")):
            found.add(line.split()[0])
        elif line.startswith("Ven "):
            found.add("enable")
            lines.append("Ven enable_source 0 pwl(0 {supply*awake} {ton} {supply*awake} "
                         "{ton+100p} {supply})")
        elif line.startswith("Xvco ") and instance:
            found.add("instance")
            lines.append(instance)
        else:
            lines.append(line)
    wanted = {"param", "Ikick_i", "Ikick_q", "enable"} | ({"instance"} if instance else set())
    if found != wanted:
        raise MeasureError(f"the oscillator deck lacks {sorted(wanted - found)}")
    lines += [
        "",
        "* kicks and noise seeds",
        "Ikick_i in ip pulse(0 {ki} {ti} 20p 20p 40p 1)",
        "Ikick_q qn qp pulse(0 {kq} {tq} 20p 20p 40p 1)",
        f"Iseed_i in ip pwl({seed_train('tsi')})",
        f"Iseed_q qn qp pwl({seed_train('tsq')})",
        *extra,
    ]
    return lines


def seed_train(first):
    """PWL points of SEED_COUNT seed pulses, the first at the parameter named first."""
    points = ["0 0"]
    for index in range(SEED_COUNT):
        at = f"{first}+{index * SEED_PERIOD:.4e}"
        points += [f"{{{at}}} 0", f"{{{at}+20p}} {{si}}", f"{{{at}+60p}} {{si}}",
                   f"{{{at}+80p}} 0"]
    return " ".join(points)


def start_parameters(start, frequency):
    """Parameter values of one start, the kick phase taken at frequency."""
    period = 1 / frequency
    kick_i = KICK_TIME + period / 2
    kick_q = kick_i + start.phase / 360 * period
    values = {"ki": start.kick, "kq": start.kick, "ti": kick_i, "tq": kick_q, "si": 0.0,
              "tsi": SEED_FROM + period / 4, "tsq": SEED_FROM, "awake": 1, "ton": ENABLE_TIME}
    if start.wake:
        values.update(si=SEED_CURRENT, awake=0)
    return values


def control(runs, saved=SAVED):
    """Control block that runs each (parameters, stop) in turn from its own operating point."""
    lines = [".control", "set filetype=binary"]
    for index, (values, stop) in enumerate(runs):
        lines += [f"alterparam {name}={value:.6g}" for name, value in values.items()]
        lines += ["reset",
                  f"echo run {index}",
                  f"tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}",
                  f"write run{index}.raw " + " ".join(f"v({node})" for node in saved),
                  "destroy all"]
    return lines + [".endc", ".end"]


def oscillator_deck(corner, runs, instance=None, extra=()):
    return "\n".join(circuit(corner, instance, extra) + [""] + control(runs)) + "\n"


def simulate(corner, decks):
    """Run named decks, two at a time, and return the vectors of every run of each."""
    def one(item):
        name, text, count = item
        folder = run(corner.folder, name, text)
        return [read_raw(folder / f"run{index}.raw") for index in range(count)]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, decks))


def differential(vectors, plus, minus):
    return vectors[f"v({plus})"] - vectors[f"v({minus})"]


def frequency(vectors, plus, minus, start, stop):
    """Mean frequency of a differential tank signal over whole cycles between start and stop."""
    edges = crossings(vectors["time"], differential(vectors, plus, minus), 0.0, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError(f"fewer than four cycles of {plus} between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns: the oscillator did not run")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# Range ends

def probe_frequencies(corner, name_points):
    """Settled frequency of each (band, vtune) probe, the probes split over two decks."""
    decks = []
    for name, points in name_points:
        runs = []
        for band, vtune in points:
            values = {"band": band, "vt": vtune, "supply": corner.vdd}
            values.update(start_parameters(STARTS[0], 3.07e9))
            runs.append((values, PROBE_STOP))
        decks.append((name, oscillator_deck(corner, runs), len(runs)))
    return [[frequency(vectors, "ip", "in", PROBE_STOP - PROBE_WINDOW, PROBE_STOP)
             for vectors in vectors_list] for vectors_list in simulate(corner, decks)]


def range_ends(corner):
    """Band and tuning voltage that put the oscillator at each target, by linear interpolation
    between the window ends of the band whose mid-window frequency lies nearest."""
    # guess the bands from two anchors at mid-window
    anchors = probe_frequencies(corner, [(f"anchor{band}", [(band, vcobench.MIDDLE)])
                                         for band in ANCHOR_BANDS])
    anchors = {band: found[0] for band, found in zip(ANCHOR_BANDS, anchors)}
    print("  anchors: " + ", ".join(f"band {band} {f / 1e9:.4f} GHz" for band, f in anchors.items()),
          flush=True)
    up_code = anchors[max(ANCHOR_BANDS)] > anchors[min(ANCHOR_BANDS)]
    bands = {target: min(vcobench.BANDS - 1, max(0, round(band_guess(anchors, target))))
             for target in TARGETS}

    # probe the window ends, and move by a band while the target lies outside
    chosen = {}
    for _ in range(3):
        open_targets = [target for target in TARGETS if target not in chosen]
        windows = probe_frequencies(
            corner, [(f"probe{round(target / 1e7)}_band{bands[target]}",
                      [(bands[target], vtune) for vtune in vcobench.WINDOW])
                     for target in open_targets])
        for target, (low, high) in zip(open_targets, windows):
            band = bands[target]
            print(f"  band {band}: {low / 1e9:.4f} GHz at {vcobench.WINDOW[0]} V, {high / 1e9:.4f} "
                  f"GHz at {vcobench.WINDOW[1]} V", flush=True)
            if high <= low:
                raise MeasureError(f"band {band} does not tune up with vtune")
            if low <= target <= high:
                vtune = vcobench.WINDOW[0] + (target - low) / (high - low) * np.ptp(vcobench.WINDOW)
                chosen[target] = (band, float(vtune))
                continue
            step = 1 if (target > high) == up_code else -1
            bands[target] = band + step
            if not 0 <= bands[target] < vcobench.BANDS:
                raise MeasureError(f"no band holds {target / 1e9:.3f} GHz")
        if len(chosen) == len(TARGETS):
            return chosen
    raise MeasureError("the search for the range ends did not settle")


# Starts at the range ends

def judge_starts(vectors_list, starts, target):
    """Frequency, tank swing and sequence of each start at one range end."""
    results = []
    for start, vectors in zip(starts, vectors_list):
        time_axis = vectors["time"]
        begin = start.stop - start.window
        swing = amplitude(time_axis, differential(vectors, "ip", "in"), begin, start.stop)
        try:
            lead, lag = modes(time_axis, differential(vectors, "ip", "in"),
                              differential(vectors, "qp", "qn"), begin, start.stop)
        except MeasureError as failure:
            print(f"    {start.name}: {failure}", flush=True)
            lead, lag = 0.0, 0.0
        leads = keeps_i_leading(lead, lag)
        try:
            running = frequency(vectors, "ip", "in", begin, start.stop)
        except MeasureError:
            running = math.nan
        early = math.nan
        if start.kick and not start.wake:
            kick = start_parameters(start, target)["ti"]
            early = amplitude(time_axis, differential(vectors, "qp", "qn"), kick + 0.2e-9,
                              kick + 0.6e-9)
        results.append((start, running, swing, leads, early, lead, lag))
    return results


# Settled read

def sense_nodes():
    return [f"{driver}.{node}" for driver in DRIVERS for node in SENSE]


def settling_deck(corner, band, vtune, target, preset, stop):
    """One full-swing I-leading start with the averaging nodes at preset, or from the operating
    point when preset is None."""
    values = {"band": band, "vt": vtune, "supply": corner.vdd}
    values.update(start_parameters(Start("settling", 90.0, FULL_KICK), target))
    extra = []
    if preset:
        extra = ["", "* averaging nodes of the drivers' loops",
                 ".ic " + " ".join(f"v({node})={preset[node]:.7f}" for node in sense_nodes())]
    saved = (*SAVED, *sense_nodes())
    text = circuit(corner, extra=extra) + [""] + control([(values, stop)], saved)
    return "\n".join(text) + "\n"


def read_settling(vectors, stop, window):
    """For each driver over the window before stop, its duty error, the averaging nodes and
    outputs at the operating point, the means of the outputs and nodes, and the drift of the
    nodes' difference."""
    time_axis = vectors["time"]
    begin = stop - window
    edges = rising_edges(time_axis, differential(vectors, "ip", "in"), begin, stop)
    drivers = {}
    for driver, outputs in DRIVERS.items():
        plus, minus = (vectors[f"v({driver}.{node})"] for node in SENSE)
        drivers[driver] = {
            "duty": duty_error(time_axis, differential(vectors, *outputs), begin, stop),
            "nodes": [float(plus[0]), float(minus[0])],
            "operating": [float(vectors[f"v({name})"][0]) for name in outputs],
            "means": [float(np.mean(cycle_means(time_axis, vectors[f"v({name})"], edges)[0]))
                      for name in outputs],
            "held": [float(np.mean(cycle_means(time_axis, node, edges)[0]))
                     for node in (plus, minus)],
            "rate": drift_rate(time_axis, plus - minus, edges),
        }
    return drivers


def search_step(steps, found, ratios):
    """Record one run of a driver's search in steps and return the averaging nodes' next preset
    (plus, minus) and the common-mode gap.

    The difference of the nodes steps by secant onto a zero gap, and their common mode moves by
    its own gap. Each node's gap is its divider's share of the output mean (ratios) less the node.
    """
    values = [*ratios, *found["means"], *found["nodes"], found["duty"]]
    if len(values) != 7 or not all(math.isfinite(value) for value in values):
        raise MeasureError("a driver's run lacks a finite ratio, mean, node or duty error")
    gaps = [ratio * mean - node for ratio, mean, node in
            zip(ratios, found["means"], found["nodes"])]
    steps.append({"difference": found["nodes"][0] - found["nodes"][1], "gap": gaps[0] - gaps[1],
                  "duty": found["duty"]})
    difference = steps[-1]["difference"] + steps[-1]["gap"] / (1 + FIRST_GAIN)
    if len(steps) >= 2 and MIN_GAIN <= loop_gain(steps) <= MAX_GAIN:
        difference = secant([(step["difference"], step["gap"]) for step in steps[-2:]])
    common_gap = (gaps[0] + gaps[1]) / 2
    common = (found["nodes"][0] + found["nodes"][1]) / 2 + common_gap
    return common + difference / 2, common - difference / 2, common_gap


def loop_gain(steps):
    """Loop gain from the change of gap per change of difference between the last two runs, NaN
    when the differences are equal."""
    first, last = steps[-2], steps[-1]
    if last["difference"] == first["difference"]:
        return math.nan
    return -(last["gap"] - first["gap"]) / (last["difference"] - first["difference"]) - 1


def describe(driver, found, nodes, gaps):
    return (f"{driver[-1].upper()} duty error {found['duty']:+.3f} deg, difference "
            f"{(nodes[0] - nodes[1]) * 1e3:+.4f} mV, gap "
            f"{(gaps[0] - gaps[1]) * 1e3:+.4f} mV, common-mode gap "
            f"{(gaps[0] + gaps[1]) / 2 * 1e3:+.4f} mV, drift {found['rate'] * 1e-6:+.6f} mV/ns")


def settle(corner, target, band, vtune):
    """Spacings at one range end once the drivers' loops have settled, and how far they still
    move over the read window."""
    tag = round(target / 1e7)
    end = f"{target / 1e9:.2f} GHz"
    history = {driver: [] for driver in DRIVERS}
    ratios, preset = None, None

    # search the averaging nodes' state over short runs
    for index in range(SEARCH_RUNS):
        folder = run(corner.folder, f"search{tag}_{index}",
                     settling_deck(corner, band, vtune, target, preset, SEARCH_STOP))
        drivers = read_settling(read_raw(folder / "run0.raw"), SEARCH_STOP, SEARCH_WINDOW)

        # take each node's divider ratio from the operating point, where no current flows into it
        if ratios is None:
            ratios = {driver: [node / output for node, output in
                               zip(found["nodes"], found["operating"])]
                      for driver, found in drivers.items()}

        preset, text = {}, []
        for driver, found in drivers.items():
            gaps = [ratio * mean - node for ratio, mean, node in
                    zip(ratios[driver], found["means"], found["nodes"])]
            plus, minus, _ = search_step(history[driver], found, ratios[driver])
            preset[f"{driver}.{SENSE[0]}"], preset[f"{driver}.{SENSE[1]}"] = plus, minus
            line = describe(driver, found, found["nodes"], gaps)
            if len(history[driver]) >= 2:
                line += f", loop gain {loop_gain(history[driver]):.2f}"
            text.append(line)
        print(f"    {end} search run {index}: " + "; ".join(text), flush=True)

    # read the spacings at the end of a longer run from the state found
    # A read that still moves is run once more from the nodes' state over its last 10 ns, because
    # a search that lands off the loop's zero leaves a slow tail of its own.
    for attempt in range(READ_RUNS):
        name = f"read{tag}" if attempt == 0 else f"read{tag}_{attempt}"
        folder = run(corner.folder, name,
                     settling_deck(corner, band, vtune, target, preset, READ_STOP))
        vectors = read_raw(folder / "run0.raw")
        drivers = read_settling(vectors, READ_STOP, READ_WINDOW / 2)
        text = []
        for driver, found in drivers.items():
            gaps = [ratio * mean - node for ratio, mean, node in
                    zip(ratios[driver], found["means"], found["held"])]
            text.append(describe(driver, found, found["held"], gaps))
        print(f"    {end} read run {attempt}, last {READ_WINDOW / 2e-9:.0f} ns: " + "; ".join(text),
              flush=True)
        begin = READ_STOP - READ_WINDOW
        lines = phase_lines(vectors, OUTPUTS)
        drift = window_drift(vectors["time"], lines, begin, READ_STOP)
        print(f"    {end} read run {attempt}: the spacings move by {drift:.4f} deg between the "
              f"halves of {begin * 1e9:.0f} to {READ_STOP * 1e9:.0f} ns (limit {DRIFT_LIMIT})",
              flush=True)
        if drift <= DRIFT_LIMIT:
            break
        preset = {f"{driver}.{node}": value for driver, found in drivers.items()
                  for node, value in zip(SENSE, found["held"])}
    check_settled(drift)
    middle = (begin + READ_STOP) / 2
    halves = [spacings(vectors["time"], lines, begin, middle),
              spacings(vectors["time"], lines, middle, READ_STOP)]
    return max(halves, key=iq_error), drift


def quadrature(corner):
    """I/Q error from the settled drivers and the sequence of every start at both range ends."""
    ends = range_ends(corner)

    # run every start of an end in one deck, beside the settling searches
    decks, chosen = [], {}
    for target in TARGETS:
        band, vtune = ends[target]
        chosen[target] = [start for start in STARTS if target in start.ends]
        runs = []
        for start in chosen[target]:
            values = {"band": band, "vt": vtune, "supply": corner.vdd}
            values.update(start_parameters(start, target))
            runs.append((values, start.stop))
        decks.append((f"starts{round(target / 1e7)}", oscillator_deck(corner, runs), len(runs)))

    def task(item):
        kind, index = item
        if kind == "starts":
            name, text, count = decks[index]
            folder = run(corner.folder, name, text)
            return [read_raw(folder / f"run{number}.raw") for number in range(count)]
        return settle(corner, TARGETS[index], *ends[TARGETS[index]])

    # the low end's starts hold the long wake, so they go first
    order = [("starts", 0), ("settle", 0), ("settle", 1), ("starts", 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(order, pool.map(task, order)))

    worst, drift, every = 0.0, 0.0, True
    for index, target in enumerate(TARGETS):
        band, vtune = ends[target]
        rows, figure = results[("settle", index)]
        error = iq_error(rows)
        print(f"  {target / 1e9:.2f} GHz end, band {band}, vtune {vtune:.4f} V:", flush=True)
        print(f"    settled: I/Q error {error:.3f} deg, spacings "
              + ", ".join(f"{value:.3f}" for value in np.mean(rows, axis=0))
              + f" deg over the read window, which moved by {figure:.4f} deg", flush=True)
        worst, drift = max(worst, error), max(drift, figure)
        for start, running, swing, leads, early, lead, lag in judge_starts(
                results[("starts", index)], chosen[target], target):
            extra = "" if math.isnan(early) else f", Q tank swing {early:.3f} V just after the kick"
            print(f"    {start.name}: {running / 1e9:.4f} GHz, tank swing {swing:.3f} V, "
                  f"modes {lead * 1e3:.1f} mV I leading and {lag * 1e3:.2f} mV Q leading, "
                  f"{'I leads Q' if leads else 'I does not lead Q'}{extra}", flush=True)
            every = every and leads
    return worst, drift, every


def main_quadrature():
    corner = vcobench.Corner("vco_iq bench")
    print(f"vco_iq bench at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    began = time.time()
    try:
        worst, drift, every = quadrature(corner)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"vco_iq bench failed: {failure}", flush=True)
        return 1
    print(f"  {time.time() - began:.0f} s wall", flush=True)
    print(f"iq_error_deg = {worst:.3f}")
    print(f"iq_drift_deg = {drift:.4f}")
    print(f"i_leads_q = {int(every)}")
    return 0


# Formula sweep

# One tank gets a larger cmim than the other. Both tanks carry one, so the baseline run differs
# from the detuned runs in nothing but the size of the I tank's capacitor. The sides give about
# 0.1, 0.25 and 0.5% of detuning against the tank's 1.34 pF.
THEORY_BAND = 8
REFERENCE_SIDE = 1.0e-6
DETUNE_SIDES = (1.6e-6, 2.3e-6, 3.1e-6)
COUPLING_SCALES = (1.0, 0.75)
MIN_COUPLING = 0.5
THEORY_STOP = 9e-9
THEORY_WINDOW = 2.5e-9
# With their coupling gates held the cores do not oscillate, and the kicked tanks ring down with a
# time constant near 3 ns at a frequency that stays within 0.1 MHz from 2 to 9 ns.
HELD_FROM = 2e-9
HELD_STOP = 5e-9
RING_START = 1.0e-9
RING_STOP = 4e-9
SCALED_KEYS = ("w", "ng", "as", "ad", "ps", "pd")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """Value of a SPICE number such as 40u or 1.52p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"can't read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def scaled(line, factor):
    """A device line with its width, fingers and junction areas scaled by factor."""
    words = []
    for word in line.split():
        key, _, value = word.partition("=")
        if value and key.lower() in SCALED_KEYS:
            scaled_value = number(value) * factor
            if key.lower() == "ng":
                if abs(scaled_value - round(scaled_value)) > 1e-6:
                    raise MeasureError(f"{factor} of {value} fingers is not a whole number")
                word = f"{key}={round(scaled_value)}"
            else:
                word = f"{key}={scaled_value:.6g}"
        words.append(word)
    return " ".join(words)


def coupling_devices(ports, lines):
    """Indices of the coupling devices: transistors whose gate is fed through an rppd from a
    node of the other tank."""
    tank_ports = set(ports[:4])
    gates = set()
    for line in lines:
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            ends = set(words[1:3])
            if len(ends & tank_ports) == 1:
                gates |= ends - tank_ports
    found = [index for index, line in enumerate(lines)
             if len(line.split()) > 5 and line.split()[5] == "sg13_lv_nmos"
             and line.split()[2] in gates]
    if len(found) != 4 or len(gates) != 4:
        raise MeasureError(f"found {len(found)} coupling devices on {len(gates)} gate nodes, "
                           "4 of each expected")
    return found


def oscillator_variants(netlist_text, factor):
    """The oscillator with its coupling devices scaled, once coupled and once with their gates
    held at the hold port.

    In the held copy a replica of each coupling device, with its drain on its source, keeps the
    gate capacitance on the resistor from the other tank, so the tank sees the load that it has
    when coupled.
    """
    ports, lines = subcircuit(netlist_text, "qvco")
    devices = coupling_devices(ports, lines)
    tag = round(factor * 100)
    coupled = [scaled(line, factor) if index in devices else line
               for index, line in enumerate(lines)]
    held = []
    for index, line in enumerate(coupled):
        if index not in devices:
            held.append(line)
            continue
        name, drain, gate, source, bulk, *rest = line.split()
        held.append(" ".join([name, drain, "hold", source, bulk, *rest]))
        held.append(" ".join([f"{name}_replica", source, gate, source, bulk, *rest]))
    return {
        "coupled": [f".subckt qvco_coupled_{tag} {' '.join(ports)}", *coupled,
                    f".ends qvco_coupled_{tag}"],
        "held": [f".subckt qvco_held_{tag} {' '.join(ports)} hold", *held,
                 f".ends qvco_held_{tag}"],
    }


def theory_deck(corner, kind, factor, variant, runs):
    tag = round(factor * 100)
    instance = (f"Xvco ip in qp qn vtune band0 band1 band2 band3 en ib0 vdd_vco 0 "
                f"{'hold ' if kind == 'held' else ''}qvco_{kind}_{tag}")
    extra = ["", "* detuning capacitors on both tanks",
             f".param wdi={REFERENCE_SIDE:.4g} wdq={REFERENCE_SIDE:.4g}",
             "XCdetune_i ip in cap_cmim w={wdi} l={wdi}",
             "XCdetune_q qp qn cap_cmim w={wdq} l={wdq}", "", *variant]
    if kind == "held":
        # The coupling gates sit at the tank's centre tap voltage, a few mV above their own bias.
        extra += ["", "Vhold hold 0 {supply}"]
    return oscillator_deck(corner, runs, instance, extra)


def theory_runs(corner, sides, stop, standby=False):
    runs = []
    for side in sides:
        values = {"band": THEORY_BAND, "vt": vcobench.MIDDLE, "supply": corner.vdd, "wdi": side,
                  "wdq": REFERENCE_SIDE}
        values.update(start_parameters(STARTS[0], 3.07e9))
        if standby:
            values.update(awake=0, ton=1.0)
        runs.append((values, stop))
    return runs


def formula_sweep(corner):
    """Ratio of the measured I/Q error to (Q/m)(detuning) at every point of the sweep."""
    netlist_text = corner.netlist.read_text(errors="replace")
    decks = []
    for factor in COUPLING_SCALES:
        variants = oscillator_variants(netlist_text, factor)
        tag = round(factor * 100)
        coupled = theory_runs(corner, (REFERENCE_SIDE, *DETUNE_SIDES), THEORY_STOP)
        if factor == COUPLING_SCALES[0]:
            coupled += theory_runs(corner, (REFERENCE_SIDE,), RING_STOP, standby=True)
        decks.append((f"coupled{tag}", theory_deck(corner, "coupled", factor,
                                                   variants["coupled"], coupled), len(coupled)))
        held = theory_runs(corner, DETUNE_SIDES, HELD_STOP)
        decks.append((f"held{tag}", theory_deck(corner, "held", factor, variants["held"], held),
                      len(held)))
    results = dict(zip([name for name, _, _ in decks], simulate(corner, decks)))

    # take the tank Q from the ring-down with the tails off
    ring = results[f"coupled{round(COUPLING_SCALES[0] * 100)}"][-1]
    quality = ring_down_q(ring["time"], differential(ring, "ip", "in"), RING_START, RING_STOP)
    print(f"  tank Q {quality:.2f} from the ring-down with the tails off", flush=True)

    # compare each detuned run with the baseline of its coupling
    begin, stop = THEORY_STOP - THEORY_WINDOW, THEORY_STOP
    ratios = []
    for factor in COUPLING_SCALES:
        tag = round(factor * 100)
        coupled, held = results[f"coupled{tag}"], results[f"held{tag}"]
        offset = quadrature_offset(spacings(coupled[0]["time"], phase_lines(coupled[0], TANKS),
                                            begin, stop))
        print(f"  coupling devices at {factor:.2f} of their width: I/Q offset {offset:.3f} deg "
              "with equal tanks", flush=True)
        for side, run_vectors, held_vectors in zip(DETUNE_SIDES, coupled[1:], held):
            rows = spacings(run_vectors["time"], phase_lines(run_vectors, TANKS), begin, stop)
            if not i_leads(rows):
                raise MeasureError(f"Q leads I with a {side * 1e6:.1f} um detuning capacitor")
            error = quadrature_offset(rows) - offset
            f_oscillator = frequency(run_vectors, "ip", "in", begin, stop)
            f_i = frequency(held_vectors, "ip", "in", HELD_FROM, HELD_STOP)
            f_q = frequency(held_vectors, "qp", "qn", HELD_FROM, HELD_STOP)
            f_tank = (f_i + f_q) / 2
            detuning = (f_q - f_i) / f_tank
            coupling = coupling_factor(quality, f_oscillator, f_tank)
            text = (f"    {side * 1e6:.1f} um: tanks {f_i / 1e9:.4f} and {f_q / 1e9:.4f} GHz "
                    f"(detuning {detuning * 100:.3f}%), oscillator {f_oscillator / 1e9:.4f} GHz, "
                    f"m {coupling:.3f}, error {error:.3f} deg")
            if detuning <= 0:
                raise MeasureError(text + ": the larger capacitor did not lower the I tank")
            if coupling < MIN_COUPLING:
                print(text + f", left out below m = {MIN_COUPLING}", flush=True)
                continue
            ratio = formula_ratio(error, f_oscillator, f_tank, detuning)
            predicted = formula_error(quality, coupling, detuning)
            print(text + f", formula {predicted:.3f} deg, ratio {ratio:.3f}", flush=True)
            ratios.append(ratio)
    if not ratios:
        raise MeasureError(f"no point of the sweep has m of {MIN_COUPLING} or more")
    return worst_ratio(ratios)


def main_theory():
    corner = vcobench.Corner("iq_theory bench")
    print(f"iq_theory bench at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    began = time.time()
    try:
        worst = formula_sweep(corner)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"iq_theory bench failed: {failure}", flush=True)
        return 1
    print(f"  {time.time() - began:.0f} s wall", flush=True)
    print(f"formula_ratio = {worst:.3f}")
    return 0


BENCHES = {"vco_iq": main_quadrature, "iq_theory": main_theory}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m qpll.iqbench {{{'|'.join(BENCHES)}}}", flush=True)
        return 2
    return BENCHES[argv[1]]()


if __name__ == "__main__":
    sys.exit(main(sys.argv))
