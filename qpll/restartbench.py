"""Divider restart at both range ends at one corner"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from qpll import corner
from qpll.edges import MeasureError, crossings
from qpll.ngspice import STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

RANGE_ENDS = (3.00e9, 3.14e9)
RANGE_NAMES = {3.00e9: "low", 3.14e9: "high"}
PHASES = 16
RATIOS = (24, 25)
WORKERS = 2

# The logic loads the first count less the restart cell's fixed latency in whole VCO periods.
FIXED_PERIODS = 4

# Timing of each release, from the reference source's rising edge A. The request rises
# REQUEST_LEAD before A, and the request falls HOLD_AFTER past the division that is to run (first
# edge at A + 1.0 to 2.1 ns + ratio x T over the corners), in the next division. The next request
# follows HOLD_TIME after the fall, which leaves p0's 2 ns swallow gate settled before the next
# release.
# p moves from the first count to the ratio one reference period after A, where the next rising
# edge of ref would launch it. The first count differs from the ratio in p3 and p2, and the last
# cell reads its bit of the first division later than the falling edge of ref after A: a change
# there made a first division of 28 periods out of a first count of 20 at typ.
REQUEST_LEAD = 0.6e-9
REFERENCE_HIGH = 4.0e-9
PROGRAM_AFTER = 8.0e-9
HOLD_AFTER = 2.9e-9
HOLD_TIME = 1.2e-9
PROGRAM_AFTER_HOLD = 0.3e-9
# The converter's first edge from the operating point comes about 0.2 ns later than every later
# one, which would put the first release off the grid, so a reference edge with the request low
# goes first.
PREAMBLE = 0.5e-9
FIRST_REQUEST = 12.4e-9
# a converted edge comes this long after the reference source's edge at the slowest corner
CONVERTED_WITHIN = 3.5e-9
SOURCE_EDGE = 100e-12
DTC_CODE = 0


@dataclass(frozen=True)
class Release:
    """One planned release: ratio, tap phase index, reference edge, p change, request fall.

    A running release lets the chain count one whole division at its ratio before the hold.
    """

    ratio: int
    phase: int
    reference: float
    program: float
    drop: float
    running: bool = False


@dataclass(frozen=True)
class Restart:
    ratio: int
    phase: int
    converted: float
    first_edge: float


@dataclass(frozen=True)
class Hold:
    """The divider edge that a hold from a running chain gives, and the release after it."""

    ratio: int
    previous_edge: float
    request_fall: float
    hold_edge: float
    division: float
    next_first_edge: float


@dataclass(frozen=True)
class Spread:
    """Restart figures at one range end, all in seconds.

    latency is the mean of (first edge - converted edge - first count x T) over the grid, residual
    the same less FIXED_PERIODS x T, late and early the largest and smallest distance from it, worst
    the larger of late and -early, gap the largest gap between neighbouring phases of the
    converted edges against the VCO at any ratio, and offset the worst widened by half the gap,
    which bounds a continuous phase.
    """

    frequency: float
    latency: float
    residual: float
    late: float
    early: float
    worst: float
    gap: float
    offset: float


def program_bits(ratio):
    """p0..p3 for N = 16 + 8 p3 + 4 p2 + 2 p1 + p0."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 16 to 31")
    rest = ratio - 16
    return [(rest >> bit) & 1 for bit in range(4)]


def first_count(ratio):
    return ratio - FIXED_PERIODS


def plan(frequency, phases=PHASES, ratios=RATIOS):
    """Releases over every tap phase at each ratio, a hold from a running chain after each ratio's
    sweep, and a last release at the first ratio's phase 0 after the final hold.

    The reference edge of phase j lies j/phases of a VCO period after a zero crossing of the VCO
    source, so the grid is even whatever the frequency against the reference.
    """
    period = 1 / frequency
    order = []
    for ratio in ratios:
        order += [(ratio, phase, phase == phases - 1) for phase in range(phases)]
    order.append((ratios[0], 0, False))

    releases = []
    earliest = FIRST_REQUEST + REQUEST_LEAD
    for ratio, phase, running in order:
        cycles = math.ceil((earliest - phase * period / phases) / period - 1e-9)
        reference = (cycles + phase / phases) * period
        divisions = 2 if running else 1
        drop = reference + divisions * ratio * period + HOLD_AFTER
        releases.append(Release(ratio, phase, reference, reference + PROGRAM_AFTER, drop,
                                running))
        earliest = drop + HOLD_TIME + REQUEST_LEAD
    return releases


def stop_time(releases):
    return releases[-1].drop


def pwl(points):
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def reference_source(releases):
    """The kit inverter's input, so that ref rises at the preamble and each planned edge."""
    points = [(0.0, "{supply}")]
    for edge in [PREAMBLE] + [item.reference for item in releases]:
        points += [(edge, "{supply}"), (edge + SOURCE_EDGE, 0), (edge + REFERENCE_HIGH, 0),
                   (edge + REFERENCE_HIGH + SOURCE_EDGE, "{supply}")]
    return pwl(points)


def request_source(releases):
    points = [(0.0, 0)]
    for item in releases:
        rise = item.reference - REQUEST_LEAD
        points += [(rise, 0), (rise + SOURCE_EDGE, "{supply}")]
        if item is not releases[-1]:
            points += [(item.drop, "{supply}"), (item.drop + SOURCE_EDGE, 0)]
    return pwl(points)


def program_sources(releases):
    """One PWL for each p bit: the first count from the operating point and during each hold, and
    the ratio from PROGRAM_AFTER past each release's reference edge."""
    levels = [[(0.0, bit)] for bit in program_bits(first_count(releases[0].ratio))]
    steps = []
    for index, item in enumerate(releases):
        steps.append((item.program, program_bits(item.ratio)))
        if index + 1 < len(releases):
            following = first_count(releases[index + 1].ratio)
            steps.append((item.drop + PROGRAM_AFTER_HOLD, program_bits(following)))
    for time, bits in steps:
        for bit, level in enumerate(bits):
            previous = levels[bit][-1][1]
            if level != previous:
                levels[bit] += [(time, previous), (time + SOURCE_EDGE, level)]
    return ["pwl(" + " ".join(f"{time:.6e} {{supply*{level}}}" for time, level in points) + ")"
            for points in levels]


def deck(here, frequency, releases):
    """One deck that releases the chain at every planned reference edge in one transient."""
    netlist = here.netlist.read_text(errors="replace")
    for cell in ("restart", "bias"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", netlist, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"the corner's netlist holds no {cell} cell")
    period = 1 / frequency
    lines = [
        "* Divider restart over the tap phases",
        f".include {here.header.resolve()}",
        f".include {here.netlist.resolve()}",
        f".include {STDCELLS}",
        ".option method=trap",
        f".param supply={here.vdd}",
        "",
        "* supplies",
        "Vdiv vdd_div 0 {supply}",
        "Vloop vdd_loop 0 {supply}",
        "Vdig vdd_dig 0 {supply}",
        "",
        "* oscillator I phase at the tap, the tank's sine through 200 ohm and the tank wire",
        f"Vclkp clkp_src 0 sin({{supply}} 0.3 {frequency:.6e} 0 0 0)",
        f"Vclkn clkn_src 0 sin({{supply}} 0.3 {frequency:.6e} 0 0 180)",
        "XRsource_p clkp_src ip 0 rppd w=2u l=1.4u",
        "XRsource_n clkn_src in 0 rppd w=2u l=1.4u",
        "XCw_ip ip 0 cparasitic c=15f",
        "XCw_in in 0 cparasitic c=15f",
        "",
        "* bias block through its sleep cell, as in spice/pll.sp",
        "* Its outputs run below 50 uA at slow, and the chain's first toggle after a release",
        "* depends on them, so no ideal source stands in for the tap, chain and restart currents.",
        "Vbias vdd_bias 0 {supply}",
        "Vsleep sleep_src 0 0",
        "Xo_bias_sleep en_bias sleep_src vdd_dig 0 sg13g2_inv_2",
        "Xbias en_bias vlow vhigh ib0 ib1 ib2 ib_tap ib4 ib_chain ib6 ib_restart ib8 vdd_bias 0 bias",
        "",
        "* outputs of the blocks that the bench leaves out, into mirror diodes",
    ]
    for output in ("ib0", "ib1", "ib2", "ib4", "ib6"):
        lines.append(f"XMload_{output} {output} {output} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p "
                     "ad=0.68p ps=4.68u pd=4.68u")
    lines += [
        "",
        "* reference through a kit inverter, one edge for each release",
        f"Vref ref_src 0 pwl({reference_source(releases)})",
        "Xref_drive ref ref_src vdd_dig 0 sg13g2_inv_4",
        "XCw_ref ref 0 cparasitic c=5f",
        "",
        "* logic outputs through kit buffers",
        "* The converter code stays at 0, so one buffer holds all eight code pins.",
        "Ven_src en_src 0 {supply}",
        "Xo_en_buf en_buf en_src vdd_dig 0 sg13g2_buf_2",
        "Xo_en_dtc en_dtc en_src vdd_dig 0 sg13g2_buf_2",
        f"Vrequest request_src 0 pwl({request_source(releases)})",
        "Xo_request request request_src vdd_dig 0 sg13g2_buf_2",
        f"Vcode code_src 0 {{supply*{DTC_CODE & 1}}}",
        "Xo_code code code_src vdd_dig 0 sg13g2_buf_2",
    ]
    for bit, source in enumerate(program_sources(releases)):
        lines += [f"Vp{bit} p{bit}_src 0 {source}",
                  f"Xo_p{bit} p{bit} p{bit}_src vdd_dig 0 sg13g2_buf_2"]
    lines += [
        "",
        "* converter, tap buffer, restart cell and chain as in spice/pll.sp",
        "Xdtc ref dtc_out code code code code code code code code en_dtc vdd_loop 0 dtc",
        "Xbuf_tap ip in tapp tapn en_buf ib_tap vdd_div 0 cml_buffer",
        "Xrestart request dtc_out tapp tapn en_div ib_restart vdd_div 0 restart",
        "Xdiv0 tapp tapn p0 mod1 div clk1 en_div en_buf ib_chain vdd_div 0 div23_cml",
        "Xdiv1 clk1 clk2 p1 mod2 mod1 en_div vdd_div 0 div23_tspc",
        "Xdiv2 clk2 clk3 p2 mod3 mod2 en_div vdd_div 0 div23_tspc",
        "Xdiv3 clk3 clk4 p3 vdd_div mod3 en_div vdd_div 0 div23_tspc",
        "",
        "* converter output to detector and sampler, their gates' measured input charge",
        "XCgates dtc_out 0 cparasitic c=25f",
        "XCw_dtc dtc_out 0 cparasitic c=10f",
        "",
        "* divider output to detector and sampler",
        "XCw_div div 0 cparasitic c=10f",
        "Xload_pfd pfd_div div vdd_loop 0 sg13g2_inv_4",
        "Xload_sampler sampler_div div vdd_loop 0 sg13g2_inv_1",
        "",
        "* enable route to the four cells",
        "XCw_en en_div 0 cparasitic c=20f",
        "",
        ".control",
        "set filetype=binary",
        f"echo restart: {frequency / 1e9:.2f} GHz, {len(releases)} releases",
        f"tran {period / 50:.4e} {stop_time(releases):.4e} 0 {period / 50:.4e}",
        "write restart.raw v(dtc_out) v(div) v(request) v(en_div) v(vdd_div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising(time, value, level, start, end):
    edges = crossings(time, value, level, rising=True)
    return edges[(edges > start) & (edges < end)]


def restarts_in(time, converted, divider, request, supply, releases, period):
    """Converted edge and first divider edge of every release, and the hold of every running one.

    The chain must stay silent from the request to the converted edge, give its first edge before
    the request falls, and a running release must count one whole division at its ratio.
    """
    if not np.isfinite(supply) or supply <= 0:
        raise MeasureError(f"bad supply {supply}")
    half = supply / 2
    falls = crossings(time, request, half, rising=False)
    restarts, holds, pending = [], [], None
    for index, item in enumerate(releases):
        label = f"ratio {item.ratio}, phase {item.phase}"
        window_end = releases[index + 1].reference - REQUEST_LEAD if index + 1 < len(releases) \
            else time[-1]
        edge = rising(time, converted, half, item.reference, item.reference + CONVERTED_WITHIN)
        if edge.size == 0:
            raise MeasureError(f"{label}: no converted edge")
        reference = float(edge[0])
        early = rising(time, divider, half, item.reference - REQUEST_LEAD, reference)
        if early.size:
            raise MeasureError(f"{label}: divider edge at {early[0] * 1e9:.3f} ns, before the "
                               "converted edge")
        fall = falls[(falls > item.reference) & (falls < window_end)]
        counted = rising(time, divider, half, reference, fall[0] if fall.size else window_end)
        if counted.size == 0:
            raise MeasureError(f"{label}: no divider edge after the converted edge")
        first = float(counted[0])
        restarts.append(Restart(item.ratio, item.phase, reference, first))
        if pending is not None:
            holds.append(Hold(*pending, next_first_edge=first))
            pending = None

        if counted.size != (2 if item.running else 1):
            raise MeasureError(f"{label}: {counted.size} divider edges before the hold")
        if not item.running:
            continue
        division = float(counted[1] - counted[0]) / period
        if abs(division - item.ratio) > 0.25:
            raise MeasureError(f"{label}: running division of {division:.3f} periods")
        if fall.size == 0:
            raise MeasureError(f"{label}: the request did not fall")
        hold = rising(time, divider, half, fall[0], window_end)
        if hold.size == 0:
            raise MeasureError(f"{label}: no divider edge from the hold")
        pending = (item.ratio, float(counted[1]), float(fall[0]), float(hold[0]), division)
    if pending is not None:
        raise MeasureError(f"ratio {pending[0]}: no release after the hold")
    return restarts, holds


def lags(restarts, period):
    """First edge less converted edge less the first count of periods, in seconds."""
    if not restarts:
        raise MeasureError("no restarts to judge")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"bad VCO period {period}")
    result = []
    for item in restarts:
        lag = item.first_edge - item.converted - first_count(item.ratio) * period
        if not np.isfinite(lag) or item.first_edge <= item.converted:
            raise MeasureError(f"ratio {item.ratio}, phase {item.phase}: no first edge after the "
                               "converted edge")
        result.append(lag)
    return np.array(result)


def largest_gap(restarts, period):
    """Largest gap (s) between neighbouring converted edges over one VCO period at any ratio,
    with the phase of an edge taken against the VCO source's rising zero crossing at time 0."""
    gaps = []
    for ratio in sorted({item.ratio for item in restarts}):
        phases = np.sort([(item.converted / period) % 1.0 for item in restarts
                          if item.ratio == ratio])
        if not np.all(np.isfinite(phases)):
            raise MeasureError(f"ratio {ratio}: converted edge is not finite")
        gaps.append(float(np.max(np.diff(np.append(phases, phases[0] + 1.0)))))
    return max(gaps) * period


def spread(restarts, period, phases=PHASES):
    """Mean latency over the grid and the spread about it, widened by half the largest gap
    between the converted edges' phases.

    The grid must hold every phase once at each ratio, so that the mean weighs the phases equally.
    """
    if phases < 2:
        raise MeasureError(f"a grid of {phases} phases")
    grid = sorted((item.ratio, item.phase) for item in restarts)
    ratios = sorted({item.ratio for item in restarts})
    if grid != [(ratio, phase) for ratio in ratios for phase in range(phases)]:
        raise MeasureError(f"restarts do not cover {phases} phases once at each ratio")
    delays = lags(restarts, period)
    latency = float(np.mean(delays))
    late = float(np.max(delays - latency))
    early = float(np.min(delays - latency))
    worst = max(late, -early)
    gap = largest_gap(restarts, period)
    return Spread(1 / period, latency, latency - FIXED_PERIODS * period, late, early, worst, gap,
                  worst + gap / 2)


def read_run(folder, releases, period):
    path = folder / "restart.raw"
    data = read_raw(path)
    for name in ("time", "v(dtc_out)", "v(div)", "v(request)", "v(vdd_div)"):
        if name not in data:
            raise RawError(f"{path}: no {name}")
    return restarts_in(data["time"], data["v(dtc_out)"], data["v(div)"], data["v(request)"],
                       float(data["v(vdd_div)"][0]), releases, period)


def measure(here, frequency, folder=None):
    """Run the deck of one range end and return its grid restarts, holds and spread."""
    period = 1 / frequency
    releases = plan(frequency)
    name = f"restart_{RANGE_NAMES.get(frequency, f'{frequency / 1e9:.3f}')}"
    run_folder = run((folder or here.folder).resolve(), name, deck(here, frequency, releases))
    restarts, holds = read_run(run_folder, releases, period)
    grid = restarts[:-1]
    return restarts, holds, spread(grid, period)


def restart_spreads(here, frequencies=RANGE_ENDS, folder=None, workers=WORKERS):
    """Mean latency and the late and early spread of the restart at each frequency, in seconds.

    here is a qpll.corner.Corner (header, netlist, run folder, supply). The decks run side by side.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda frequency: measure(here, frequency, folder), frequencies))
    return [result[2] for result in found]


def report(frequency, restarts, holds, result):
    period = 1 / frequency
    name = RANGE_NAMES.get(frequency, f"{frequency / 1e9:.3f}")
    for item in restarts:
        lag = item.first_edge - item.converted - first_count(item.ratio) * period
        print(f"  {frequency / 1e9:.2f} GHz, ratio {item.ratio}, phase {item.phase:2d}: converted "
              f"edge {item.converted * 1e9:8.4f} ns, first edge {(lag - result.latency) * 1e12:+7.2f}"
              f" ps from the mean", flush=True)
    repeat = restarts[-1]
    again = next(item for item in restarts
                 if (item.ratio, item.phase) == (repeat.ratio, repeat.phase))
    change = (repeat.first_edge - repeat.converted) - (again.first_edge - again.converted)
    print(f"  {frequency / 1e9:.2f} GHz: release after the last hold at ratio {repeat.ratio}, phase "
          f"{repeat.phase}, {change * 1e12:+.2f} ps from the first release",
          flush=True)
    print(f"latency_ps_{name} = {result.latency * 1e12:.2f}")
    print(f"residual_ps_{name} = {result.residual * 1e12:.2f}")
    print(f"late_ps_{name} = {result.late * 1e12:.2f}")
    print(f"early_ps_{name} = {result.early * 1e12:.2f}")
    print(f"worst_ps_{name} = {result.worst * 1e12:.2f}")
    print(f"gap_ps_{name} = {result.gap * 1e12:.2f}")
    print(f"offset_ps_{name} = {result.offset * 1e12:.2f}")
    print(f"repeat_ps_{name} = {change * 1e12:.2f}")
    for hold in holds:
        print(f"hold_edge_ps_{name}_{hold.ratio} = {(hold.hold_edge - hold.request_fall) * 1e12:.2f}")
        print(f"  {frequency / 1e9:.2f} GHz, hold at ratio {hold.ratio}: division "
              f"{hold.division:.3f} periods, request fell {(hold.request_fall - hold.previous_edge) * 1e9:.3f}"
              f" ns after the divider edge, hold edge {(hold.hold_edge - hold.previous_edge) * 1e9:.3f}"
              f" ns after it, next first edge {(hold.next_first_edge - hold.hold_edge) * 1e9:.3f} ns "
              "after the hold edge", flush=True)


def main():
    here = corner.Corner("restart bench")
    print(f"restart: corner {here.name}, {PHASES} tap phases, first counts ratio less "
          f"{FIXED_PERIODS} for ratios {RATIOS}, at {', '.join(f'{f / 1e9:.2f}' for f in RANGE_ENDS)}"
          " GHz", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            found = list(pool.map(lambda frequency: measure(here, frequency), RANGE_ENDS))
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"restart: {failure}", flush=True)
        return 1

    for frequency, (restarts, holds, result) in zip(RANGE_ENDS, found):
        report(frequency, restarts, holds, result)
    print(f"offset_ps = {max(result.offset for _, _, result in found) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
