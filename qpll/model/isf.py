"""Oscillator impulse sensitivity and device noise runs"""

import math
import re

import numpy as np

from qpll import vcobench
from qpll.edges import MeasureError, crossings
from qpll.model.blocks import _header, pump_supplies, subcircuit

# Kicks. The oscillator runs SETTLE before the first kick. Kicks come every KICK_SPACING, a few
# cycles plus the golden ratio of one, so that their phases spread evenly over the cycle whatever
# the exact frequency is.
ISF_BAND = 12
ISF_VTUNE = vcobench.MIDDLE
KICKS = 24
SETTLE = 6e-9
NOMINAL_PERIOD = 1 / 3.07e9
KICK_SPACING = (5 + (math.sqrt(5) - 1) / 2) * NOMINAL_PERIOD
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
CHARGES = (5e-15, 10e-15)
ISF_STOP = SETTLE + KICKS * KICK_SPACING + 1.2e-9
ISF_STEP = NOMINAL_PERIOD / 200
# crossings read before each kick, after the previous one has settled
READ_CROSSINGS = 2
BIAS_POINTS = 8
SENSE = 1.0


def kick_times():
    return [SETTLE + index * KICK_SPACING for index in range(KICKS)]


def kick_deck(vco_deck_text, charge):
    """The vco bench's one-point deck run to ISF_STOP at ISF_STEP, with a differential charge
    kick into the I tank (into ip, out of in) at every kick time when charge is not zero."""
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", vco_deck_text, re.MULTILINE)
    write = re.search(r"^write point0\.raw .*$", vco_deck_text, re.MULTILINE)
    control = vco_deck_text.find("\n.control\n")
    if tran is None or write is None or control < 0:
        raise MeasureError("the vco bench deck has no tran, write or control lines to extend")
    text = vco_deck_text.replace(tran.group(0),
                                 f"tran {ISF_STEP:.4e} {ISF_STOP:.4e} 0 {ISF_STEP:.4e}")
    text = text.replace(write.group(0), "write point0.raw v(ip) v(in) v(qp) v(qn)")
    if charge:
        level = charge / (KICK_WIDTH + KICK_EDGE)
        points = ["0 0"]
        for moment in kick_times():
            start = moment - KICK_WIDTH / 2 - KICK_EDGE
            points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {level:.6e}",
                       f"{start + KICK_EDGE + KICK_WIDTH:.6e} {level:.6e}",
                       f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
        # bench stimulus, not part of the IP
        source = "\n* charge kicks\nIisf in ip pwl(" + " ".join(points) + ")\n"
        text = text[:control] + source + text[control:]
    return text


def phase_steps(reference, kicked):
    """Phase (rad, advance positive) that each kick leaves, and the phase of the cycle (rad,
    from the rising zero crossing of ip - in) at which it came.

    The phase difference between the two runs is read on the rising crossings of ip - in, over
    the last READ_CROSSINGS before each kick and before the end of the run.
    """
    edges = []
    for vectors in (reference, kicked):
        if vectors["time"][-1] < ISF_STOP * 0.99:
            raise MeasureError("an ISF run stopped early")
        edges.append(crossings(vectors["time"], vectors["v(ip)"] - vectors["v(in)"], 0.0, True))
    ref_edges, kicked_edges = edges
    count = min(ref_edges.size, kicked_edges.size)
    if count < 10:
        raise MeasureError("the oscillator did not run in an ISF run")
    ref_edges, kicked_edges = ref_edges[:count], kicked_edges[:count]
    late = ref_edges > SETTLE / 2
    period = float(np.median(np.diff(ref_edges[late])))
    lag = kicked_edges - ref_edges
    if np.max(np.abs(lag)) > period / 4:
        raise MeasureError("a kicked run slipped by more than a quarter cycle from the reference")
    phase_lead = -2 * math.pi * lag / period

    def before(moment):
        index = np.nonzero(ref_edges < moment - KICK_WIDTH)[0]
        if index.size < READ_CROSSINGS:
            raise MeasureError("too few cycles before a kick")
        return float(np.mean(phase_lead[index[-READ_CROSSINGS:]]))

    moments = kick_times()
    levels = [before(moment) for moment in moments] + [before(ISF_STOP)]
    steps = np.diff(levels)
    phases = []
    for moment in moments:
        last = ref_edges[ref_edges <= moment]
        if last.size == 0:
            raise MeasureError("no cycle before a kick")
        phases.append(2 * math.pi * ((moment - last[-1]) / period % 1.0))
    return np.array(phases), steps, period


def sensitivity(phases, steps, charge):
    """Phase steps per charge (rad/C), sorted by the phase of the cycle."""
    if charge <= 0:
        raise MeasureError("the kick charge must be positive")
    phases, steps = np.asarray(phases, dtype=float), np.asarray(steps, dtype=float)
    if phases.size < 4 or phases.shape != steps.shape or not np.all(np.isfinite(steps)):
        raise MeasureError("an ISF needs four or more finite kicks")
    order = np.argsort(phases)
    return phases[order], steps[order] / charge


def isf_figures(phases, gains):
    """rms and mean of a sampled periodic function of phase, by trapezoids over the wrapped grid."""
    phases, gains = np.asarray(phases, dtype=float), np.asarray(gains, dtype=float)
    if phases.size < 4 or np.any(np.diff(phases) < 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise MeasureError("the ISF needs four or more sorted phases within one cycle")
    wrapped = np.concatenate([phases, [phases[0] + 2 * math.pi]])
    values = np.concatenate([gains, [gains[0]]])
    span = 2 * math.pi
    mean = np.trapezoid(values, wrapped) / span
    rms = math.sqrt(np.trapezoid(values**2, wrapped) / span)
    return rms, mean


def weighted_rms(phases, gains, points, densities):
    """sqrt of the cycle mean of h(phase)^2 S(phase), with the noise density S known at points
    (rad) and interpolated periodically at the kick phases."""
    points, densities = np.asarray(points, dtype=float), np.asarray(densities, dtype=float)
    if points.size < 2 or points.shape != densities.shape or np.any(densities < 0):
        raise MeasureError("the noise densities of the cycle are missing or negative")
    at_kicks = np.interp(phases, points, densities, period=2 * math.pi)
    mean_square, _ = isf_figures(phases, np.asarray(gains) * np.sqrt(at_kicks))
    return mean_square


def bias_points(reference, period, count=BIAS_POINTS):
    """Tank voltages (ip, in, qp, qn) at count evenly spread phases of the last whole cycle, and
    those phases (rad, from the rising crossing of ip - in)."""
    time = reference["time"]
    edges = crossings(time, reference["v(ip)"] - reference["v(in)"], 0.0, True)
    if edges.size < 3:
        raise MeasureError("the reference ISF run has no whole cycle")
    start = edges[-2]
    phases = 2 * math.pi * np.arange(count) / count
    moments = start + phases / (2 * math.pi) * period
    voltages = [[float(np.interp(moment, time, reference[f"v({node})"]))
                 for node in ("ip", "in", "qp", "qn")] for moment in moments]
    return phases, voltages


def tank_capacitance(netlist_text, frequency):
    """Differential tank capacitance (F) that resonates the coil's series inductors at frequency."""
    _, lines = subcircuit(netlist_text, "coil")
    inductance = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].upper() == "L":
            inductance += _value(words[3])
    if inductance <= 0:
        raise MeasureError("the coil subcircuit holds no inductor")
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if match is None:
        raise MeasureError(f"cannot read the value {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _noise_control(points, output, source, frequency, tag):
    """Control lines that run .noise at each point (a map of parameter to value) and echo the
    output density (V/sqrt(Hz)) at frequency."""
    lines = [".control"]
    for index, values in enumerate(points):
        lines += [f"alterparam {name}={value:.6f}" for name, value in values.items()]
        lines += ["reset",
                  f"noise {output} {source} lin 1 {frequency:.6e} {frequency:.6e}",
                  "setplot noise1",
                  "let density = onoise_spectrum",
                  f"echo {tag} {index} $&density",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def tank_noise_deck(vco_deck_text, point, voltages, frequency):
    """The vco bench's deck with its four tank nodes held at each set of voltages through 1 Ohm
    noiseless sense resistors, and .noise of the I tank's differential sense voltage at frequency.

    The held tank makes the noise current into the sources the Norton noise of every device at
    that point of the cycle."""
    body = vco_deck_text[:vco_deck_text.find("\n.control\n")]
    if not body or "Ikick_i" not in body:
        raise MeasureError("the vco bench deck has no start-up kick or control section")
    lines = [line for line in body.splitlines() if not line.startswith("Ikick_")]
    settings = [index for index, line in enumerate(lines) if line.startswith(".param band=")]
    if len(settings) != 1:
        raise MeasureError("the vco bench deck has no band and vtune parameters")
    lines[settings[0]] = (f".param band={point.band} vt={point.vtune:.5f} "
                          f"supply={point.supply:.4f}")
    lines += ["", "* tank held through sense resistors"]
    nodes = ("ip", "in", "qp", "qn")
    lines += [f".param h{node}={voltages[0][index]:.6f}" for index, node in enumerate(nodes)]
    for node in nodes:
        drive = " ac 1" if node == "ip" else ""
        lines += [f"Vh{node} h{node} 0 dc {{h{node}}}{drive}",
                  f"Rs{node} h{node} {node} {SENSE} noisy=0"]
    points = [{f"h{node}": value[index] for index, node in enumerate(nodes)} for value in voltages]
    lines += _noise_control(points, "v(ip,in)", "vhip", frequency, "tank")
    return "\n".join(lines) + "\n"


def tank_densities(log_text, count):
    """Differential noise current density (A^2/Hz) into the I tank at each held point: a
    current i into ip and out of in per unit of (i_ip - i_in) / 2."""
    return [(value / SENSE) ** 2 / 4 for value in _echoed(log_text, "tank", count)]


def _echoed(log_text, tag, count):
    found = dict(re.findall(rf"^{tag} (\d+) (\S+)$", log_text, re.MULTILINE))
    values = []
    for index in range(count):
        if str(index) not in found:
            raise MeasureError(f"the noise run gave no {tag} density for point {index}")
        try:
            value = float(found[str(index)])
        except ValueError:
            raise MeasureError(f"the noise run printed {found[str(index)]!r} for {tag} "
                               f"point {index}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the noise run gave {value} for {tag} point {index}")
        values.append(value)
    return values


PUMP_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)


def pump_noise_deck(corner, vtune, ramp_resistor):
    """One pump with both switches on through the bias block, its output held at vtune through a
    1 Ohm noiseless sense resistor, and .noise of the sense voltage at PUMP_FREQUENCIES. The
    converter's ramp resistor (instance parameters ramp_resistor) is run alone with 10 mV across."""
    lines = _header(corner, "* Charge pump noise with both switches on")
    vdd = corner.vdd
    lines += pump_supplies(vdd)
    lines += [
        "Xbias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias",
        "XCw_vlow vlow 0 cparasitic c=50f",
        "XCw_vhigh vhigh 0 cparasitic c=50f",
        "",
        "* spare bias outputs into kit resistors near a pump's input drop",
    ]
    lines += [f"XRspare{index} ib{index} 0 0 rppd w=1u l=15u" for index in range(1, 9)]
    lines += [
        "",
        "* detector outputs held with up and dn on by kit inverters",
        "Xup up low vdd 0 sg13g2_inv_2",
        "Xupb upb high vdd 0 sg13g2_inv_2",
        "Xdn dn low vdd 0 sg13g2_inv_2",
        "Xdnb dnb high vdd 0 sg13g2_inv_2",
        "Xcp up upb dn dnb out icp0 icp1 en ib0 vdd 0 chargepump",
        "",
        "* output held through the sense resistor",
        f"Vhold hold 0 dc {vtune:.5f} ac 1",
        f"Rsense hold out {SENSE} noisy=0",
        "",
        "* converter ramp resistor alone",
        "Vramp ramp_a 0 0.61",
        "Vrampb ramp_b 0 0.6",
        f"Xramp ramp_a ramp_b 0 rppd {ramp_resistor}",
        ".control",
        "op",
        "let ramp_ohm = 0.01/(-i(vramp))",
        "echo ramp 0 $&ramp_ohm",
    ]
    for index, frequency in enumerate(PUMP_FREQUENCIES):
        lines += [f"noise v(out) vhold lin 1 {frequency:.6e} {frequency:.6e}",
                  "setplot noise1",
                  "let density = onoise_spectrum",
                  f"echo pump {index} $&density",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_densities(log_text):
    """Pump noise current density (A^2/Hz) at PUMP_FREQUENCIES, and the ramp resistance (Ohm)."""
    densities = [(value / SENSE) ** 2
                 for value in _echoed(log_text, "pump", len(PUMP_FREQUENCIES))]
    return np.array(densities), _echoed(log_text, "ramp", 1)[0]


def ramp_resistor(netlist_text):
    """Instance parameters of the converter's one rppd, the resistor that sets its ramp."""
    _, lines = subcircuit(netlist_text, "dtc")
    found = [line.split() for line in lines if " rppd " in f" {line} "]
    if len(found) != 1:
        raise MeasureError("the dtc subcircuit does not hold exactly one rppd")
    words = found[0]
    return " ".join(words[words.index("rppd") + 1:])
