"""Block measurements for the loop model at one corner"""

import math
import re
from dataclasses import dataclass

import numpy as np

from qpll.edges import MeasureError, crossings
from qpll.model.parameters import CODES, Parameters
from qpll.ngspice import STDCELLS

PUMP_POINTS = (0.35, 0.575, 0.80)
PUMP_STATES = ("up", "down", "off", "filter")
HOLD_TIME = 4e-9
MEASURE_FROM = 2e-9
FILTER_BIAS = 0.6
FILTER_FREQUENCY = 1e6
CHARGE_STEP = 20e-3


def _header(corner, title):
    return [title, f".include {corner.header}", f".include {corner.netlist}",
            f".include {STDCELLS}", ".option method=trap", ""]


def pump_supplies(vdd):
    """Supply, logic levels, and the pump's enable and trim 10 (200 uA) through kit buffers."""
    return [
        "* supply, enable and trim 10 (200 uA) through kit buffers",
        f"Vdd vdd 0 {vdd}",
        f"Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        "Xen en high vdd 0 sg13g2_buf_2",
        "Xicp1 icp1 high vdd 0 sg13g2_buf_2",
        "Xicp0 icp0 low vdd 0 sg13g2_buf_2",
    ]


def pump_deck(corner):
    """Nine pumps on the nine outputs of one bias block, up, down and off at three held voltages,
    and three filters with their presets open on the same voltages.

    Each output is held by a pre-charged kit capacitor of about 40 pF through a zero-volt sense
    source, so the output moves by less than 20 mV over the run.
    """
    vdd = corner.vdd
    lines = _header(corner, "* Charge pump currents through the bias block")
    lines += pump_supplies(vdd)
    lines += [
        "Xpreset preset_off low vdd 0 sg13g2_buf_2",
        "Xbias en vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias",
        "XCw_vlow vlow 0 cparasitic c=50f",
        "XCw_vhigh vhigh 0 cparasitic c=50f",
        "",
        "* detector outputs held by kit inverters",
    ]
    levels = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
    for state, bits in levels.items():
        for name, bit in zip(("up", "upb", "dn", "dnb"), bits):
            source = "low" if bit else "high"
            lines.append(f"X{name}_{state} {name}_{state} {source} vdd 0 sg13g2_inv_2")
    lines += ["", "* pumps and open filters into held outputs"]
    index = 0
    precharge = []
    for state in PUMP_STATES:
        for vtune in PUMP_POINTS:
            node = f"out{index}"
            if state == "filter":
                lines.append(f"Xfilter{index} {node} vtune{index} vlow vhigh preset_off preset_off "
                             "0 loopfilter")
            else:
                lines.append(f"Xcp{index} up_{state} upb_{state} dn_{state} dnb_{state} {node} "
                             f"icp0 icp1 en ib{index} vdd 0 chargepump")
            lines += [
                f"Vsense{index} {node} hold{index} 0",
                f"XChold{index} hold{index} 0 cap_cmim w=163u l=163u",
            ]
            precharge.append(f"v(hold{index})={vtune}")
            index += 1
    lines += [
        "",
        ".ic " + " ".join(precharge),
        ".control",
        "set filetype=binary",
        f"tran 10p {HOLD_TIME:.3e} 0 10p",
        "write pump.raw " + " ".join(f"i(vsense{i}) v(hold{i})" for i in range(index)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_currents(vectors):
    """Mean current out of each pump into its held output, and the output voltage, by state."""
    time = vectors["time"]
    inside = time >= MEASURE_FROM
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the pump run is too short to measure")
    result = {}
    index = 0
    for state in PUMP_STATES:
        volts, amps = [], []
        for _ in PUMP_POINTS:
            current = vectors[f"i(vsense{index})"][inside]
            span = time[inside][-1] - time[inside][0]
            amps.append(float(np.trapezoid(current, time[inside]) / span))
            volts.append(float(np.mean(vectors[f"v(hold{index})"][inside])))
            index += 1
        result[state] = (np.array(volts), np.array(amps))
    return result


def dc_figures(currents, vtune):
    """Up and down current magnitudes, and the current into the filter at vtune from the pump
    with both switches off and from the filter's open preset switches."""
    up = float(np.interp(vtune, *currents["up"]))
    down = -float(np.interp(vtune, *currents["down"]))
    leakage = float(np.interp(vtune, *currents["off"]) + np.interp(vtune, *currents["filter"]))
    if up <= 0 or down <= 0:
        raise MeasureError(f"the pump does not source and sink (up {up:.3g} A, down {down:.3g} A)")
    return up, down, leakage


# Detector driving the pump into the loop filter. Copies at the three PUMP_POINTS share the
# reference and divider sources, each through its own kit inverters, and each filter starts at its
# point with the presets open. Every run takes one divider offset, and the charge of the third
# compared cycle is kept, after the pump has settled from the detector's enable.
DETECTOR_OFFSETS = (-40e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 40e-12)
DETECTOR_FIRST = 2e-9
DETECTOR_CYCLES = 3
DETECTOR_PERIOD = 8e-9
DETECTOR_ENABLE = 0.5e-9
DETECTOR_PULSE = 220e-12
# Cap the step as the detector_pump bench does. A cap of 20 ps raised the charge gain by 2 %.
DETECTOR_STEP = 10e-12


def detector_deck(corner, offsets):
    """The detector and pump at each of PUMP_POINTS, one run for each divider offset (s)."""
    vdd = corner.vdd
    period = DETECTOR_PERIOD
    lines = _header(corner, "* Charge a cycle of the detector driving the pump")
    lines += [
        ".param offset=0",
        "",
        "* supplies",
        "* The drivers and the bias block have their own supplies, so vdd carries the detector "
        "and pump alone.",
        f"Vdd vdd 0 {vdd}",
        f"Vddio vddio 0 {vdd}",
        f"Vddbias vdd_bias 0 {vdd}",
        f"Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        "",
        "* reference and a divider pulse through kit inverters",
        f"Vrefsrc refsrc 0 pulse({vdd} 0 {DETECTOR_FIRST - 50e-12:.4e} 100p 100p "
        f"{period / 2 - 100e-12:.4e} {period:.4e})",
        f"Vdivsrc divsrc 0 pulse({vdd} 0 {{{DETECTOR_FIRST - 50e-12:.4e}+offset}} 100p 100p "
        f"{DETECTOR_PULSE:.4e} {period:.4e})",
        "",
        "* enables and trim 10 (200 uA) through kit buffers",
        f"Vencp encpsrc 0 pwl(0 0 {DETECTOR_ENABLE:.4e} 0 {DETECTOR_ENABLE + 100e-12:.4e} {vdd})",
        "Xbufencp en_cp encpsrc vddio 0 sg13g2_buf_2",
        "Xbufen en_bias high vddio 0 sg13g2_buf_2",
        "Xicp1 icp1 high vddio 0 sg13g2_buf_2",
        "Xicp0 icp0 low vddio 0 sg13g2_buf_2",
        "Xpreset preset_off low vddio 0 sg13g2_buf_2",
        "Xbias en_bias vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd_bias 0 bias",
        "XCw_vlow vlow 0 cparasitic c=50f",
        "XCw_vhigh vhigh 0 cparasitic c=50f",
        "",
        "* detector, pump and filter at each point",
    ]
    precharge = []
    for index, vtune in enumerate(PUMP_POINTS):
        lines += [
            f"Xinvref{index} ref{index} refsrc vddio 0 sg13g2_inv_2",
            f"Xinvdiv{index} div{index} divsrc vddio 0 sg13g2_inv_2",
            f"XCw_ref{index} ref{index} 0 cparasitic c=10f",
            f"XCw_div{index} div{index} 0 cparasitic c=10f",
            f"Xpfd{index} ref{index} div{index} up{index} upb{index} dn{index} dnb{index} en_cp "
            "vdd 0 pfd",
            f"Xcp{index} up{index} upb{index} dn{index} dnb{index} out{index} icp0 icp1 en_bias "
            f"ib{6 + index} vdd 0 chargepump",
            f"Vsense{index} out{index} cp{index} 0",
            f"Xfilter{index} cp{index} vtune{index} vlow vhigh preset_off preset_off 0 loopfilter",
            f"XCw_vtune{index} vtune{index} 0 cparasitic c=10f",
        ]
        precharge += [f"v({node})={vtune}"
                      for node in (f"cp{index}", f"xfilter{index}.c1", f"vtune{index}")]
    saved = " ".join(f"v(ref{i}) v(div{i}) i(vsense{i}) v(cp{i})" for i in range(len(PUMP_POINTS)))
    stop = DETECTOR_FIRST + DETECTOR_CYCLES * period - 1e-9
    lines += ["", ".ic " + " ".join(precharge), ".control", "set filetype=binary"]
    for run, offset in enumerate(offsets):
        lines += [
            f"alterparam offset={offset:.4e}",
            "reset",
            f"tran 1p {stop:.4e} 0 {DETECTOR_STEP:.0e}",
            f"write detector{run}.raw {saved}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_charges(runs, vdd):
    """Phase error (s) at the detector's inputs and the net charge (C) into cp over the last
    cycle of each run, for each of PUMP_POINTS: two arrays of (point, run)."""
    if not runs:
        raise MeasureError("no detector run")
    start = DETECTOR_FIRST + (DETECTOR_CYCLES - 1) * DETECTOR_PERIOD - 1e-9
    stop = start + DETECTOR_PERIOD
    errors = np.full((len(PUMP_POINTS), len(runs)), np.nan)
    charges = np.full_like(errors, np.nan)
    for run, vectors in enumerate(runs):
        time = vectors["time"]
        if time[-1] < stop * 0.999:
            raise MeasureError(f"detector run {run} ends at {time[-1] * 1e9:.2f} ns")
        inside = (time >= start) & (time <= stop)
        for index in range(len(PUMP_POINTS)):
            edges = []
            for name in ("ref", "div"):
                rising = crossings(time, vectors[f"v({name}{index})"], vdd / 2, rising=True)
                rising = rising[(rising > start) & (rising < stop)]
                if rising.size != 1:
                    raise MeasureError(f"detector run {run}: {rising.size} {name} edges in the "
                                       "last cycle")
                edges.append(rising[0])
            errors[index, run] = edges[1] - edges[0]
            charges[index, run] = np.trapezoid(vectors[f"i(vsense{index})"][inside], time[inside])
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a detector run gave no number")
    return errors, charges


def charge_line(errors, charges):
    """Charge a second of phase error (A) and the phase error of zero net charge (s), from a
    least-squares line through the points."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size < 3:
        raise MeasureError("the charge line needs three or more errors with a charge each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a charge or error is not a number")
    if errors.min() >= 0 or errors.max() <= 0:
        raise MeasureError("the charge line needs phase errors of both signs")
    gain, intercept = np.polyfit(errors, charges, 1)
    if gain <= 0:
        raise MeasureError(f"the charge falls with the phase error ({gain:.3g} A)")
    return float(gain), float(-intercept / gain)


@dataclass
class Pump:
    """DC currents by state, and the detector-driven pump's charge gain (A) and zero (s) at each
    of PUMP_POINTS."""

    currents: dict
    gain: np.ndarray
    zero: np.ndarray


def pump_lines(errors, charges):
    lines = [charge_line(errors[index], charges[index]) for index in range(len(PUMP_POINTS))]
    gain, zero = (np.array(column) for column in zip(*lines))
    return gain, zero


def pump_figures(pump, vtune, reset_pulse=Parameters.reset_pulse):
    """Up and down currents of the model's pump and the leakage into the filter at vtune.

    Their mean is the charge gain of the detector driving the pump, and their difference puts the
    model's zero of net charge, which the reset pulse carries, on the measured one. The leakage is
    the filter's alone, because the pump's own off current is inside the measured charge.
    """
    gain = float(np.interp(vtune, PUMP_POINTS, pump.gain))
    zero = float(np.interp(vtune, PUMP_POINTS, pump.zero))
    if gain <= 0:
        raise MeasureError(f"the detector and pump give {gain:.3g} A of charge gain")
    # Both switches run for the reset pulse past the later edge, so a zero at e takes a mismatch
    # of -e / (reset + |e| / 2) with the gain split about the mean.
    mismatch = -zero / (reset_pulse + abs(zero) / 2)
    if abs(mismatch) >= 1:
        raise MeasureError(f"a zero at {zero * 1e12:.1f} ps is beyond the reset pulse")
    leakage = float(np.interp(vtune, *pump.currents["filter"]))
    return gain * (1 + mismatch / 2), gain * (1 - mismatch / 2), leakage


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def subcircuit(netlist_text, name):
    """Ports and element lines (continuations joined) of the first .subckt name."""
    lines, inside, ports = [], False, None
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        match = SUBCKT.match(line.strip())
        if match and match.group(1).lower() == name:
            inside, ports = True, match.group(2).split()
            continue
        if inside and line.strip().lower().startswith(".ends"):
            return ports, lines
        if inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    raise MeasureError(f"no subcircuit {name} in the netlist")


def filter_devices(netlist_text):
    """The filter's resistors and capacitors by role: r1, r3, c1, c2 and vtune, each a list of
    (instance, kit device, parameters)."""
    ports, lines = subcircuit(netlist_text, "loopfilter")
    if len(ports) < 2:
        raise MeasureError("the loopfilter subcircuit lacks its cp and vtune ports")
    cp, vtune = ports[0], ports[1]
    devices = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        model = next((word for word in words[1:] if word in ("rppd", "cap_cmim", "cparasitic")), None)
        if model is None:
            continue
        place = words.index(model)
        devices.append((words[0], model, words[1:3], " ".join(words[place + 1:])))

    # R1 runs from cp to the C1 plate, R3 from cp to vtune
    roles = {"r1": [], "r3": [], "c1": [], "c2": [], "vtune": []}
    plate = None
    for name, model, nodes, values in devices:
        if model == "rppd":
            if set(nodes) == {cp, vtune}:
                roles["r3"].append((name, model, values))
            elif cp in nodes:
                plate = nodes[1] if nodes[0] == cp else nodes[0]
                roles["r1"].append((name, model, values))
    if plate is None or len(roles["r1"]) != 1 or len(roles["r3"]) != 1:
        raise MeasureError("the filter netlist does not hold one R1 and one R3")
    for name, model, nodes, values in devices:
        if model == "rppd":
            continue
        other = set(nodes) - {ports[-1]}
        role = {plate: "c1", cp: "c2", vtune: "vtune"}.get(next(iter(other), None))
        if role is None or len(other) != 1:
            raise MeasureError(f"filter capacitor {name} is not from a filter node to ground")
        roles[role].append((name, model, values))
    if not roles["c1"] or not roles["c2"]:
        raise MeasureError("the filter netlist lacks C1 or C2")
    return roles


def filter_deck(corner, roles):
    """Each filter device alone at the corner: resistors at FILTER_BIAS with 10 mV across, and
    capacitors at FILTER_BIAS with a 1 V ac drive at FILTER_FREQUENCY."""
    lines = _header(corner, "* Loop filter devices at the corner")
    resistors, capacitors = [], []
    for role, devices in roles.items():
        for name, model, values in devices:
            tag = f"{role}_{name}".lower()
            if model == "rppd":
                lines += [f"V{tag} a_{tag} 0 {FILTER_BIAS + 0.01}",
                          f"Vb{tag} b_{tag} 0 {FILTER_BIAS}",
                          f"X{tag} a_{tag} b_{tag} 0 rppd {values}"]
                resistors.append(tag)
            else:
                lines += [f"V{tag} a_{tag} 0 dc {FILTER_BIAS} ac 1",
                          f"X{tag} a_{tag} 0 {model} {values}"]
                capacitors.append(tag)
    lines += [".control", "op"]
    lines += [f"let r_{tag} = 0.01/(-i(v{tag}))" for tag in resistors]
    lines += [f"echo resistor {tag} $&r_{tag}" for tag in resistors]
    lines += [f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}"]
    lines += [f"let c_{tag} = mag(i(v{tag}))/(2*pi*{FILTER_FREQUENCY:g})" for tag in capacitors]
    lines += [f"echo capacitor {tag} $&c_{tag}" for tag in capacitors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", resistors, capacitors


def filter_values(log_text, resistors, capacitors):
    """R1, R3 (ohm), C1, C2 and the wire capacitance on vtune (F) from the filter run's log."""
    found = {}
    for kind, tag, value in re.findall(r"^(resistor|capacitor) (\S+) (\S+)$", log_text, re.MULTILINE):
        try:
            found[tag] = float(value)
        except ValueError:
            raise MeasureError(f"the filter run printed {value!r} for {tag}") from None
    missing = [tag for tag in resistors + capacitors if tag not in found]
    if missing:
        raise MeasureError(f"the filter run gave no value for {', '.join(missing)}")
    for tag in resistors + capacitors:
        if not math.isfinite(found[tag]) or found[tag] <= 0:
            raise MeasureError(f"the filter run gave {found[tag]} for {tag}")
    total = {role: sum(value for tag, value in found.items() if tag.startswith(role + "_"))
             for role in ("r1", "r3", "c1", "c2", "vtune")}
    return total


# Varactor load on vtune. The oscillator runs at its band and vtune in two runs alike but for a
# step of CHARGE_STEP in the tuning source of one. The start-up of the tank still draws a few uA
# through vtune when the step comes, so the charge is taken from the difference of the two runs,
# and the load is that charge over the difference of the mean vtune over the last nanosecond.
CHARGE_SETTLE = 5e-9
CHARGE_RAMP = 0.5e-9
CHARGE_STOP = 12e-9
CHARGE_GRID = 1e-12


def charge_deck(vco_deck_text, vtune, step):
    """The vco bench's one-point deck with its tuning source stepped by step, saving vtune's charge."""
    old_source = "Vtune vtune_source 0 {vt}"
    ramp = (f"Vtune vtune_source 0 pwl(0 {vtune:.5f} {CHARGE_SETTLE:.4e} {vtune:.5f} "
            f"{CHARGE_SETTLE + CHARGE_RAMP:.4e} {vtune + step:.5f})")
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", vco_deck_text, re.MULTILINE)
    write = re.search(r"^write point0\.raw .*$", vco_deck_text, re.MULTILINE)
    if old_source not in vco_deck_text or tran is None or write is None:
        raise MeasureError("the vco bench deck has no tuning source, tran or write line to step")
    text = vco_deck_text.replace(old_source, ramp)
    text = text.replace(tran.group(0), f"tran {tran.group(1)} {CHARGE_STOP:.4e} 0 {tran.group(3)}")
    return text.replace(write.group(0), "write point0.raw v(ip) v(in) v(vtune) i(vtune)")


def varactor_load(stepped, held):
    """Capacitance on vtune (F) from the stepped and the held charge run."""
    grid = np.arange(CHARGE_SETTLE - 1e-9, CHARGE_STOP, CHARGE_GRID)
    for vectors in (stepped, held):
        if vectors["time"][-1] < CHARGE_STOP * 0.99:
            raise MeasureError("a charge run is too short")

    def on_grid(vectors, name):
        return np.interp(grid, vectors["time"], vectors[name])

    current = on_grid(held, "i(vtune)") - on_grid(stepped, "i(vtune)")
    charge = np.trapezoid(current, grid)
    last = grid >= CHARGE_STOP - 1e-9
    moved = float(np.mean(on_grid(stepped, "v(vtune)")[last] - on_grid(held, "v(vtune)")[last]))
    if abs(moved) < 1e-4:
        raise MeasureError("vtune did not move in the stepped charge run")
    load = charge / moved
    if not math.isfinite(load) or load <= 0:
        raise MeasureError(f"the charge runs give a load of {load:.3g} F on vtune")
    return float(load)


def band_guess(anchors, target):
    """Band whose mid-window frequency lies nearest target, from two anchor bands measured at
    mid-window, taking 1 / f^2 as linear in the band code as for a binary capacitor bank."""
    (band_a, frequency_a), (band_b, frequency_b) = sorted(anchors.items())
    if band_a == band_b or frequency_a <= 0 or frequency_b <= 0:
        raise MeasureError("two anchor bands with frequencies are needed")
    slope = (frequency_b**-2 - frequency_a**-2) / (band_b - band_a)
    if slope == 0:
        raise MeasureError("the anchor bands run at one frequency")
    exact = band_a + (target**-2 - frequency_a**-2) / slope
    return exact


def converter_table(text):
    """Delays (s) of the 256 codes from the sweep's table of code and delay in ps."""
    rows = [line.split() for line in text.splitlines()[1:] if line.strip()]
    try:
        delays = np.array([float(row[1]) * 1e-12 for row in rows])
        codes = [round(float(row[0])) for row in rows]
    except (IndexError, ValueError):
        raise MeasureError("the converter table is garbled") from None
    if codes != list(range(CODES)) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasureError(f"the converter table does not hold {CODES} positive delays")
    return delays


PRESET_BAND = 8
PRESET_LINE = re.compile(r"^preset c1 (\S+) cp (\S+) vtune (\S+) vlow (\S+) vhigh (\S+)$",
                         re.MULTILINE)
# The three filter nodes carry only leakage between them with the presets on
PRESET_SPREAD = 5e-3


def filter_hold_lines(vdd, band, vco_on, preset_low, preset_high, comment):
    """Supplies, the bias block, band bits, the pump with its detector held in reset, the filter
    and the oscillator on vtune, as band search and standby hold the filter.

    preset_low and preset_high are the nets of the filter's preset switches, which the caller
    drives through kit buffers named in its own lines.
    """
    lines = [
        "* supplies and logic levels",
        f"Vdd vdd 0 {vdd}",
        f"Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        "",
        f"* {comment}",
        "Xen_bias en_bias high vdd 0 sg13g2_buf_2",
        f"Xen_vco en_vco {'high' if vco_on else 'low'} vdd 0 sg13g2_buf_2",
    ]
    return lines, [
        "Xbias en_bias vlow vhigh ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias",
        "XCw_vlow vlow 0 cparasitic c=50f",
        "XCw_vhigh vhigh 0 cparasitic c=50f",
        *(f"Xband{bit} band{bit} {'high' if (band >> bit) & 1 else 'low'} vdd 0 sg13g2_buf_2"
          for bit in range(4)),
        "",
        "* detector held in reset, pump at trim 10",
        "Xup up high vdd 0 sg13g2_inv_2",
        "Xupb upb low vdd 0 sg13g2_inv_2",
        "Xdn dn high vdd 0 sg13g2_inv_2",
        "Xdnb dnb low vdd 0 sg13g2_inv_2",
        "Xicp1 icp1 high vdd 0 sg13g2_buf_2",
        "Xicp0 icp0 low vdd 0 sg13g2_buf_2",
        "Xcp up upb dn dnb cp icp0 icp1 en_bias ib6 vdd 0 chargepump",
        "",
        "* filter and oscillator on vtune",
        f"Xfilter cp vtune vlow vhigh {preset_low} {preset_high} 0 loopfilter",
        "Xvco ip in qp qn vtune band0 band1 band2 band3 en_vco ib0 vdd 0 qvco",
        "XCw_vtune vtune 0 cparasitic c=10f",
    ]


def preset_deck(corner):
    """The loop filter with both preset switches on, fed by the bias block's vlow and vhigh, with
    the pump's detector held in reset and the running oscillator's varactors on vtune, as band
    search holds the filter at mid-window."""
    head, body = filter_hold_lines(corner.vdd, PRESET_BAND, True, "preset_low", "preset_high",
                                   "bias on, both presets on and band bits through kit buffers")
    lines = _header(corner, "* Loop filter with both presets on") + head + [
        "Xpreset_low preset_low high vdd 0 sg13g2_buf_2",
        "Xpreset_high preset_high high vdd 0 sg13g2_buf_2",
    ] + body + [
        "",
        ".control",
        "op",
        "let c1 = v(xfilter.c1)",
        "let cp = v(cp)",
        "let vt = v(vtune)",
        "let lo = v(vlow)",
        "let hi = v(vhigh)",
        "echo preset c1 $&c1 cp $&cp vtune $&vt vlow $&lo vhigh $&hi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_voltages(log_text):
    """C1, cp, vtune, vlow and vhigh (V) of the preset run's log.

    Both switches drive C1 at once, so it settles between vlow and vhigh where their
    on-resistances split the difference.
    """
    found = PRESET_LINE.findall(log_text)
    if len(found) != 1:
        raise MeasureError(f"the preset run prints its voltages {len(found)} times, not once")
    try:
        c1, cp, vtune, low, high = (float(value) for value in found[0])
    except ValueError:
        raise MeasureError(f"garbled preset voltages {found[0]}") from None
    if not all(math.isfinite(value) for value in (c1, cp, vtune, low, high)):
        raise MeasureError("a preset voltage is not a number")
    if not 0 < low < high:
        raise MeasureError(f"vlow {low:.4f} V and vhigh {high:.4f} V are not in order")
    if not low < c1 < high:
        raise MeasureError(f"C1 at {c1:.4f} V lies outside vlow and vhigh")
    if max(abs(cp - c1), abs(vtune - c1)) > PRESET_SPREAD:
        raise MeasureError(f"cp ({cp:.4f} V) and vtune ({vtune:.4f} V) leave C1 ({c1:.4f} V)")
    return {"c1": c1, "cp": cp, "vtune": vtune, "vlow": low, "vhigh": high}
