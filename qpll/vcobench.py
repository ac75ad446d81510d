"""Oscillator bank, gain and drift at one corner"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from qpll import corner
from qpll.edges import MeasureError, crossings
from qpll.model import blocks
from qpll.ngspice import STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

BANDS = 16
WINDOW = (0.35, 0.80)
MODEL_POINTS = tuple(round(float(vtune), 4) for vtune in np.linspace(*WINDOW, 5))
MIDDLE = MODEL_POINTS[2]
TARGETS = (3.00e9, 3.14e9)
TARGET_STEP = 1e6
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_SUPPLIES = (1.14, 1.26)

# Runs. The kick starts the tanks at KICK_TIME. The swing builds up over about 3 ns and the
# frequency then creeps by a few MHz with a time constant near 1.2 ns, so an exponential is fitted
# to the cycles from SETTLE_FROM on.
KICK_TIME = 1e-9
SETTLE_FROM = 4e-9
RUN_TIME = 10e-9
F_MAX = 3.7e9
TIME_STEP = 1 / (50 * F_MAX)
WORKERS = 2


@dataclass(frozen=True)
class Point:
    band: int
    vtune: float
    temp: float
    supply: float


class Corner(corner.Corner):
    """A corner whose operating points the bench can name."""

    def __init__(self, bench="vco bench"):
        super().__init__(bench)

    def point(self, band, vtune):
        return Point(band, vtune, self.temp, self.vdd)


def deck(corner, points):
    """One deck that runs every point in turn, each from its own operating point."""
    lines = [
        "* Oscillator with its buffers and loads",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        ".option method=trap",
        f".param band=0 vt={MIDDLE} supply={corner.vdd}",
        "",
        "* supplies",
        "Vvco vdd_vco 0 {supply}",
        "Vbuf vdd_buf 0 {supply}",
        "Vdiv vdd_div 0 {supply}",
        "Vdig vdd_dig 0 {supply}",
        "",
        "* bias currents",
    ]
    lines += [f"Iib{index} vdd_dig ib{index} 50u" for index in range(5)]
    lines += [
        "",
        "* tuning voltage through about 1 kOhm, like the filter's output resistor",
        "Vtune vtune_source 0 {vt}",
        "XRtune vtune_source vtune 0 rppd w=0.5u l=1.9u",
        "",
        "* band bits and enable through kit buffers",
    ]
    for bit in range(4):
        level = f"{{supply*(floor(band/{2**bit})-2*floor(band/{2**(bit + 1)}))}}"
        lines += [f"Vband{bit} band_source{bit} 0 {level}",
                  f"Xband{bit} band{bit} band_source{bit} vdd_dig 0 sg13g2_buf_2"]
    lines += [
        "Ven enable_source 0 {supply}",
        "Xenable en enable_source vdd_dig 0 sg13g2_buf_2",
        "",
        "* oscillator and buffers as in spice/pll.sp",
        "Xvco ip in qp qn vtune band0 band1 band2 band3 en ib0 vdd_vco 0 qvco",
        "Xbuf_i ip in oip oin en ib1 vdd_buf 0 cml_driver",
        "Xbuf_q qp qn oqp oqn en ib2 vdd_buf 0 cml_driver",
        "Xbuf_tap ip in tapp tapn en ib3 vdd_div 0 cml_buffer",
        "Xbuf_dummy qp qn dummyp dummyn en ib4 vdd_div 0 cml_buffer",
        "",
        "* serializer clock inputs",
    ]
    for out in ("oip", "oin", "oqp", "oqn"):
        lines += [f"Xload_{out} 0 {out} 0 0 sg13_lv_nmos w=10u l=0.13u ng=4",
                  f"XCwire_{out} {out} 0 cparasitic c=40f"]
    lines += ["", "* first divider cell on the tap, its stand-in on the dummy"]
    for out in ("tapp", "tapn", "dummyp", "dummyn"):
        lines.append(f"XMload_{out} 0 {out} 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 "
                     "as=6.5p ad=6.5p ps=36.5u pd=36.5u")
    lines += ["", "* tank routes"]
    lines += [f"XCw_{node} {node} 0 cparasitic c=15f" for node in ("ip", "in", "qp", "qn")]
    lines += [
        "XCw_vtune vtune 0 cparasitic c=10f",
        "",
        "* start-up kick, I leading Q",
        f"Ikick_i in ip pulse(0 3m {KICK_TIME:.4e} 20p 20p 130p 1)",
        f"Ikick_q qn qp pulse(0 3m {KICK_TIME + 0.25 / 3.07e9:.4e} 20p 20p 130p 1)",
        "",
        ".control",
        "set filetype=binary",
    ]
    for index, point in enumerate(points):
        lines += [
            f"alterparam band={point.band}",
            f"alterparam vt={point.vtune:.5f}",
            f"alterparam supply={point.supply:.4f}",
            "reset",
            f"option temp={point.temp:g}",
            f"echo vco point {index}: band {point.band} vtune {point.vtune:.4f} "
            f"temp {point.temp:g} supply {point.supply:.3f}",
            f"tran {TIME_STEP:.4e} {RUN_TIME:.4e} 0 {TIME_STEP:.4e}",
            f"write point{index}.raw v(ip) v(in)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_frequency(time, value, start):
    """Frequency that value settles to, from f_inf - a exp(-(t - start) / tau) fitted by a scan of tau
    to the period of every cycle after start, taken between rising and between falling zero crossings.
    """
    moments, frequencies = [], []
    for rising in (True, False):
        edges = crossings(time, value, 0.0, rising)
        edges = edges[edges > start]
        moments.append((edges[1:] + edges[:-1]) / 2)
        frequencies.append(1 / np.diff(edges))
    moments, frequencies = np.concatenate(moments), np.concatenate(frequencies)
    span = time[-1] - start
    if frequencies.size < 2 * 2.5e9 * span or np.any(frequencies <= 0):
        raise MeasureError(f"only {frequencies.size // 2} cycles in {span * 1e9:.1f} ns: "
                           "the oscillator did not run")

    best = None
    for tau in np.geomspace(0.2e-9, 20e-9, 100):
        basis = np.column_stack([np.ones_like(moments), -np.exp(-(moments - start) / tau)])
        solution = np.linalg.lstsq(basis, frequencies, rcond=None)[0]
        error = float(np.sum((basis @ solution - frequencies) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0])
    return float(best[1])


def frequency_of(vectors):
    """Settled frequency of one run, from the zero crossings of ip - in."""
    return settled_frequency(vectors["time"], vectors["v(ip)"] - vectors["v(in)"], SETTLE_FROM)


def simulate(corner, name, points):
    """Frequencies of points, split over WORKERS decks that run side by side."""
    if not points:
        return {}
    shares = [points[index::WORKERS] for index in range(WORKERS)]
    shares = [share for share in shares if share]

    def one(index):
        folder = run(corner.folder, f"{name}{index}", deck(corner, shares[index]))
        return [frequency_of(read_raw(folder / f"point{number}.raw"))
                for number in range(len(shares[index]))]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, range(len(shares))))
    found = {}
    for share, frequencies in zip(shares, results):
        found.update(zip(share, frequencies))
    return found


def overlap(low, high):
    """Least overlap of adjacent bands over the window, in Hz.

    The bank tunes up as the band code rises (a set bit takes its capacitor off the tank), so the
    overlap of bands k and k + 1 is the top of band k less the bottom of band k + 1; a bank that
    tunes down is read the other way round. Bands whose windows do not meet give a negative overlap.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise MeasureError("two or more bands are needed for an overlap")
    if np.all(np.diff(low) < 0):
        return float(np.min(high[1:] - low[:-1]))
    if np.all(np.diff(low) > 0):
        return float(np.min(high[:-1] - low[1:]))
    raise MeasureError("the bands are not in frequency order")


def kept_band(middles, target):
    """Band that the search keeps: the one whose frequency at the held vtune is nearest the target."""
    bands = sorted(middles)
    if not bands:
        raise MeasureError("no band has a frequency at the held vtune")
    frequencies = np.array([middles[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a band's frequency at the held vtune is not a positive number")
    return bands[int(np.argmin(np.abs(frequencies - target)))]


def preset_vtune(log_text):
    """vtune that band search holds, C1 with both presets on (to 0.1 mV), from the preset run's log."""
    vtune = round(blocks.preset_voltages(log_text)["c1"], 4)
    if not WINDOW[0] < vtune < WINDOW[1]:
        raise MeasureError(f"the preset voltage {vtune:.4f} V lies outside the window "
                           f"{WINDOW[0]} to {WINDOW[1]} V")
    return vtune


def measure_preset(corner):
    """Preset voltage at the corner, from the model bench's preset deck and reader."""
    folder = run(corner.folder, "preset", blocks.preset_deck(corner))
    return preset_vtune((folder / "ngspice.log").read_text(errors="replace"))


def held_middles(found, point, bands, vtune):
    """Each band's frequency at the held vtune, from the runs found by point(band, vtune)."""
    middles = {}
    for band in bands:
        frequency = found.get(point(band, vtune))
        if frequency is None:
            raise MeasureError(f"band {band} has no run at {vtune:.4f} V")
        if not math.isfinite(frequency) or frequency <= 0:
            raise MeasureError(f"band {band} runs at {frequency} Hz at {vtune:.4f} V")
        middles[band] = frequency
    return middles


# Drift margin: the band search keeps the band whose frequency at the preset voltage (both preset
# switches on) is nearest the target and never searches again. A drift of temperature and supply
# moves the held band's whole window, and the margin is the least distance, over targets across
# 3.00 to 3.14 GHz and over every drift, between the target and either end of the kept band's
# window.
def least_margin(windows, middles, drifts, targets):
    """Least distance, in Hz, between a target and either end of its kept band's window after drift,
    with the target, its band, the window end ("bottom" or "top") and the drift that set it.

    windows[band] is (low, high), the band's frequencies at the window ends at the corner's own
    point; middles[band] its frequency at the preset voltage; drifts[band] the moves of that
    frequency at the drift points against the corner's own point. A target keeps the band whose
    middle is nearest it; its margin is min(target - low - drift, high + drift - target), the least
    over no drift and every drift. A negative margin means that some drift takes the target out of
    its kept band's reach.
    """
    worst = None
    for target in targets:
        band = kept_band(middles, target)
        if band not in windows or not drifts.get(band):
            raise MeasureError(f"no window or drift measured for band {band}")
        low, high = windows[band]
        for drift in [0.0, *drifts[band]]:
            for margin, end in ((target - low - drift, "bottom"), (high + drift - target, "top")):
                if worst is None or margin < worst[0]:
                    worst = (margin, float(target), band, end, drift)
    if worst is None:
        raise MeasureError("no target for the drift margin")
    return worst


def drift_margin(windows, middles, drifts, targets):
    """Least distance, in Hz, between a target and either end of its kept band's window after drift."""
    return least_margin(windows, middles, drifts, targets)[0]


def local_gain(vtune, frequency):
    """Local KVCO at each tuning point, from a second-order difference."""
    vtune, frequency = np.asarray(vtune, dtype=float), np.asarray(frequency, dtype=float)
    if vtune.size < 3 or vtune.shape != frequency.shape:
        raise MeasureError("three or more tuning points are needed for the local gain")
    return np.gradient(frequency, vtune, edge_order=2)


def gain_spread(gains):
    """Spread of the local KVCO over the points given, (max - min) / mean, in percent."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or np.any(gains <= 0):
        raise MeasureError("the oscillator does not tune up with vtune")
    return float(100 * np.ptp(gains) / np.mean(gains))


def bands_meeting(low, high):
    """Bands whose window meets the target range."""
    meets = [band for band in range(len(low)) if low[band] <= TARGETS[1] and high[band] >= TARGETS[0]]
    if not meets:
        raise MeasureError("no band meets 3.00 to 3.14 GHz")
    return meets


def bank_ends(corner):
    """Every band at both window ends: the runs by point, and the low and high ends by band."""
    ends = [corner.point(band, vtune) for band in range(BANDS) for vtune in WINDOW]
    found = simulate(corner, "bank", ends)
    low = [found[corner.point(band, WINDOW[0])] for band in range(BANDS)]
    high = [found[corner.point(band, WINDOW[1])] for band in range(BANDS)]
    for band in range(BANDS):
        print(f"  band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz", flush=True)
    return found, low, high


def main():
    corner = Corner()
    print(f"vco bench at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    targets = np.arange(TARGETS[0], TARGETS[1] + TARGET_STEP / 2, TARGET_STEP)
    try:
        # filter with both presets on, where band search holds vtune
        held = measure_preset(corner)
        print(f"  both presets on: C1 at {held:.4f} V, bands kept and held there", flush=True)

        # every band at both window ends
        found, low, high = bank_ends(corner)

        # five tuning points in the bands that meet the targets, the preset voltage in them and
        # in their neighbours
        meets = bands_meeting(low, high)
        near = [band for band in (min(meets) - 1, max(meets) + 1) if 0 <= band < BANDS]
        inner = [corner.point(band, vtune) for band in meets for vtune in MODEL_POINTS[1:-1]]
        inner += [corner.point(band, held) for band in meets + near]
        found.update(simulate(corner, "tune", list(dict.fromkeys(inner))))
        middles = held_middles(found, corner.point, meets + near, held)
        kept = sorted({kept_band(middles, target) for target in targets})

        # kept bands held at the preset voltage over the temperature and supply box
        box = [Point(band, held, temp, supply) for band in kept
               for temp in DRIFT_TEMPS for supply in DRIFT_SUPPLIES]
        found.update(simulate(corner, "drift", box))

        # tuning table for the model
        table = corner.folder / "vco_tuning.csv"
        gains = []
        with open(table, "w") as handle:
            handle.write("band,vtune_v,frequency_hz,kvco_hz_v\n")
            for band in meets:
                curve = [found[corner.point(band, vtune)] for vtune in MODEL_POINTS]
                local = local_gain(MODEL_POINTS, curve)
                gains += list(local)
                for vtune, frequency, gain in zip(MODEL_POINTS, curve, local):
                    handle.write(f"{band},{vtune:.4f},{frequency:.6e},{gain:.6e}\n")
                print(f"  band {band:2d}: KVCO " + " ".join(f"{gain / 1e6:.0f}" for gain in local)
                      + f" MHz/V, {middles[band] / 1e9:.4f} GHz at {held:.4f} V", flush=True)
        print(f"  tuning table in {table}", flush=True)

        # drift against the corner's own point
        drifts, temp_drift, supply_drift = {}, [], []
        for band in kept:
            at = {(temp, supply): found[Point(band, held, temp, supply)]
                  for temp in DRIFT_TEMPS for supply in DRIFT_SUPPLIES}
            drifts[band] = [frequency - middles[band] for frequency in at.values()]
            temp_drift.append(np.mean([at[DRIFT_TEMPS[1], supply] - at[DRIFT_TEMPS[0], supply]
                                       for supply in DRIFT_SUPPLIES]))
            supply_drift.append(np.mean([at[temp, DRIFT_SUPPLIES[1]] - at[temp, DRIFT_SUPPLIES[0]]
                                         for temp in DRIFT_TEMPS]))
            print(f"  band {band:2d} held at {held:.4f} V: drift {min(drifts[band]) / 1e6:+.1f} "
                  f"to {max(drifts[band]) / 1e6:+.1f} MHz, {temp_drift[-1] / 1e6:+.1f} MHz from "
                  f"-40 to 125 C, {supply_drift[-1] / 1e6:+.1f} MHz from 1.14 to 1.26 V", flush=True)
        windows = {band: (low[band], high[band]) for band in kept}
        margin, target, band, end, drift = least_margin(windows, middles, drifts, targets)
        print(f"  least margin at {target / 1e9:.3f} GHz in band {band}, {margin / 1e6:+.2f} MHz "
              f"from its {end} after a drift of {drift / 1e6:+.1f} MHz", flush=True)
        spread = gain_spread(gains)
        spacing = overlap(low, high)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"vco bench failed: {failure}", flush=True)
        return 1

    nominal = kept_band(middles, 3.07e9)
    print(f"  3.07 GHz keeps band {nominal} ({middles[nominal] / 1e9:.4f} GHz at {held:.4f} V)",
          flush=True)
    print(f"fmin_ghz = {min(low) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_mhz = {spacing / 1e6:.2f}")
    print(f"kvco_spread_pct = {spread:.1f}")
    print(f"preset_v = {held:.4f}")
    print(f"drift_temp_mhz = {max(temp_drift, key=abs) / 1e6:.2f}")
    print(f"drift_supply_mhz = {max(supply_drift, key=abs) / 1e6:.2f}")
    print(f"drift_margin_mhz = {margin / 1e6:.2f}")
    return 0


def bank():
    """Every band at both window ends only, the bench's shortest part."""
    corner = Corner()
    print(f"vco bank at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    try:
        _, low, high = bank_ends(corner)
        spacing = overlap(low, high)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"vco bank failed: {failure}", flush=True)
        return 1
    print(f"fmin_ghz = {min(low) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_mhz = {spacing / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["bank"]):
        raise SystemExit("usage: python3 -m qpll.vcobench [bank]")
    sys.exit(bank() if sys.argv[1:] == ["bank"] else main())
