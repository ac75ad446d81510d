"""Leakage into vtune in standby"""

import math
import re

from qpll.edges import MeasureError
from qpll.model.blocks import filter_hold_lines
from qpll.ngspice import STDCELLS

HOLD_POINTS = (0.35, 0.4625, 0.575, 0.6875, 0.80)
HOT = 125.0
DROOP = 3e-3
STANDBY_BAND = 8
LEAK_LINE = re.compile(r"^standby leakage temp (\S+) vtune (\S+) current (\S+)$", re.MULTILINE)


def deck(corner, temps):
    """Everything on vtune as standby leaves it, with vtune held at each point and temperature.

    The bias block stays on, the pump is enabled with its detector inputs held off, both preset
    switches are open and the oscillator is disabled. The current that the holding source takes
    is the leakage into the filter.
    """
    lines = [
        "* Standby leakage into vtune",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        f".param vt={HOLD_POINTS[0]}",
        "",
    ]
    head, body = filter_hold_lines(corner.vdd, STANDBY_BAND, False, "preset_off", "preset_off",
                                   "bias on, oscillator off, presets open, band bits through "
                                   "kit buffers")
    lines += head + ["Xpreset preset_off low vdd 0 sg13g2_buf_2"] + body + [
        "",
        "* vtune held through the sense source",
        "Vhold vtune 0 {vt}",
        "",
        ".control",
    ]
    for temp in temps:
        for vtune in HOLD_POINTS:
            lines += [
                f"alterparam vt={vtune:.4f}",
                "reset",
                f"option temp={temp:g}",
                "op",
                "let leak = i(vhold)",
                f"echo standby leakage temp {temp:g} vtune {vtune:.4f} current $&leak",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperatures(corner_temp):
    """The corner's own temperature and the hottest of the specification."""
    return sorted({float(corner_temp), HOT})


def leakage_points(log_text, temps):
    """Leakage into vtune (A, positive raising vtune) by (temp, vtune) from the run's log.

    Every point of the deck must have printed a finite current.
    """
    found = {}
    for temp, vtune, current in LEAK_LINE.findall(log_text):
        try:
            value = float(current)
            key = (float(temp), round(float(vtune), 4))
        except ValueError:
            raise MeasureError(f"the standby run printed {current!r} at {temp} C, "
                               f"{vtune} V") from None
        if not math.isfinite(value):
            raise MeasureError(f"the standby run printed {current} at {temp} C, {vtune} V")
        found[key] = value
    wanted = {(float(temp), vtune) for temp in temps for vtune in HOLD_POINTS}
    missing = sorted(wanted - found.keys())
    if missing:
        raise MeasureError(f"the standby run gave no leakage at {missing}")
    return {key: found[key] for key in sorted(wanted)}


def worst_leakage(points):
    """The point of the largest leakage magnitude, as (temp, vtune, current)."""
    if not points:
        raise MeasureError("no standby leakage points")
    (temp, vtune), current = max(points.items(), key=lambda item: abs(item[1]))
    return temp, vtune, current


def longest_standby(current, capacitance, droop=DROOP):
    """Standby time (s) in which current droops the held filter by droop."""
    if not (math.isfinite(current) and math.isfinite(capacitance)) or capacitance <= 0:
        raise MeasureError(f"no standby time from {current} A into {capacitance} F")
    if current == 0:
        raise MeasureError("the standby run gave no leakage at all")
    return droop * capacitance / abs(current)
