"""Divider restart from standby at one corner"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from qpll import corner
from qpll.edges import MeasureError, crossings
from qpll.ngspice import ROOT, STDCELLS, SimulationError, run
from qpll.raw import RawError, read_raw

F_VCO = 3.07e9
T_VCO = 1 / F_VCO
PHASES = 8
RATIOS = (24, 25)
WORKERS = 2

# Timing of each run. The reference's first rising edge at the converter input comes at REF_EDGE,
# request rises at REQUEST_TIME, before it, and the run stops STOP_AFTER the converted edge, which
# leaves room for the chain's start-up and the longest first count at slow.
REQUEST_TIME = 0.4e-9
REF_EDGE = 1.0e-9
STOP_AFTER = 12e-9
TIME_STEP = T_VCO / 50
DTC_CODE = 0


@dataclass(frozen=True)
class Restart:
    ratio: int
    phase: int
    converted: float
    first_edge: float


def program_bits(ratio):
    """p3..p0 for N = 16 + 8 p3 + 4 p2 + 2 p1 + p0."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 16 to 31")
    rest = ratio - 16
    return [(rest >> bit) & 1 for bit in range(4)]


def deck(corner, ratio):
    """One deck that restarts the chain from standby at every tap phase in turn."""
    bits = program_bits(ratio)
    lines = [
        "* Divider restart from standby",
        f".include {corner.header.resolve()}",
        f".include {corner.netlist.resolve()}",
    ]

    # the restart cell comes with the corner's netlist like every other block
    netlist = corner.netlist.read_text(errors="replace")
    if not re.search(r"^\s*\.subckt\s+restart\s", netlist, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("the corner's netlist holds no restart cell")
    lines += [
        f".include {STDCELLS}",
        ".option method=trap",
        f".param phase=0 supply={corner.vdd}",
        "",
        "* supplies",
        "Vdiv vdd_div 0 {supply}",
        "Vloop vdd_loop 0 {supply}",
        "Vdig vdd_dig 0 {supply}",
        "",
        "* oscillator I phase at the tap, the tank's sine through 200 ohm and the tank wire",
        f"Vclkp clkp_src 0 sin({{supply}} 0.3 {F_VCO:.6e} 0 0 {{phase}})",
        f"Vclkn clkn_src 0 sin({{supply}} 0.3 {F_VCO:.6e} 0 0 {{phase+180}})",
        "XRsource_p clkp_src ip 0 rppd w=2u l=1.4u",
        "XRsource_n clkn_src in 0 rppd w=2u l=1.4u",
        "XCw_ip ip 0 cparasitic c=15f",
        "XCw_in in 0 cparasitic c=15f",
        "",
        "* bias currents of the tap, the chain and the restart cell",
        "Iib_tap vdd_dig ib_tap 50u",
        "Iib_chain vdd_dig ib_chain 50u",
        "Iib_restart vdd_dig ib_restart 50u",
        "",
        "* reference through a kit inverter",
        f"Vref ref_src 0 pulse({{supply}} 0 {REF_EDGE:.4e} 100p 100p 3.9n 8n)",
        "Xref_drive ref ref_src vdd_dig 0 sg13g2_inv_4",
        "XCw_ref ref 0 cparasitic c=5f",
        "",
        "* logic outputs through kit buffers",
        "Ven_src en_src 0 {supply}",
        "Xo_en_buf en_buf en_src vdd_dig 0 sg13g2_buf_2",
        "Xo_en_dtc en_dtc en_src vdd_dig 0 sg13g2_buf_2",
        f"Vrequest request_src 0 pwl(0 0 {REQUEST_TIME:.4e} 0 {REQUEST_TIME + 100e-12:.4e} {{supply}})",
        "Xo_request request request_src vdd_dig 0 sg13g2_buf_2",
    ]
    for bit, level in enumerate(bits):
        lines += [f"Vp{bit} p{bit}_src 0 {{supply*{level}}}",
                  f"Xo_p{bit} p{bit} p{bit}_src vdd_dig 0 sg13g2_buf_2"]
    for bit in range(8):
        level = (DTC_CODE >> bit) & 1
        lines += [f"Vcode{bit} code{bit}_src 0 {{supply*{level}}}",
                  f"Xo_code{bit} code{bit} code{bit}_src vdd_dig 0 sg13g2_buf_2"]
    lines += [
        "",
        "* converter, tap buffer, restart cell and chain as in spice/pll.sp",
        "Xdtc ref dtc_out code0 code1 code2 code3 code4 code5 code6 code7 en_dtc vdd_loop 0 dtc",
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
    ]
    stop = REF_EDGE + STOP_AFTER
    for phase in range(PHASES):
        lines += [
            f"alterparam phase={360.0 * phase / PHASES:.3f}",
            "reset",
            f"echo restart: ratio {ratio}, tap phase {phase} of {PHASES}",
            f"tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}",
            f"write phase{phase}.raw v(dtc_out) v(div) v(en_div) v(vdd_div)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_restart(time, converted, divider, supply):
    """Converted reference edge and the first divider edge after it, both rising through supply / 2.

    The chain must be silent before the converted edge, and there must be one of each.
    """
    half = supply / 2
    references = crossings(time, converted, half, rising=True)
    edges = crossings(time, divider, half, rising=True)
    if references.size == 0:
        raise MeasureError("no converted reference edge")
    reference = references[0]
    early = edges[edges <= reference]
    if early.size:
        raise MeasureError(f"divider edge at {early[0] * 1e9:.3f} ns, before the converted edge")
    if edges.size == 0:
        raise MeasureError("no divider edge after the converted edge")
    return float(reference), float(edges[0])


def restart_offset(restarts, period):
    """Latency as the mean of (first edge - converted edge - ratio x period) and the worst offset
    from it, both in seconds.
    """
    if not restarts:
        raise MeasureError("no restarts to judge")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"bad VCO period {period}")
    lags = []
    for item in restarts:
        lag = item.first_edge - item.converted - item.ratio * period
        if not np.isfinite(lag) or item.first_edge <= item.converted:
            raise MeasureError(f"ratio {item.ratio}, phase {item.phase}: no first edge after the "
                               "converted edge")
        lags.append(lag)
    lags = np.array(lags)
    latency = float(np.mean(lags))
    return latency, float(np.max(np.abs(lags - latency)))


def restarts_of(folder, ratio):
    result = []
    for phase in range(PHASES):
        data = read_raw(folder / f"phase{phase}.raw")
        for name in ("time", "v(dtc_out)", "v(div)", "v(vdd_div)"):
            if name not in data:
                raise RawError(f"{folder / f'phase{phase}.raw'}: no {name}")
        converted, first = first_restart(data["time"], data["v(dtc_out)"], data["v(div)"],
                                         float(data["v(vdd_div)"][0]))
        print(f"  ratio {ratio}, phase {phase}: converted edge {converted * 1e9:.4f} ns, "
              f"first divider edge {first * 1e9:.4f} ns, "
              f"{(first - converted) / T_VCO:.3f} periods", flush=True)
        result.append(Restart(ratio, phase, converted, first))
    return result


def main():
    here = corner.Corner("restart bench")
    print(f"restart: corner {here.name}, {PHASES} tap phases, ratios {RATIOS}", flush=True)

    def job(ratio):
        folder = run(here.folder.resolve(), f"ratio{ratio}", deck(here, ratio))
        return restarts_of(folder, ratio)

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(job, RATIOS))
        restarts = [item for group in results for item in group]
        latency, offset = restart_offset(restarts, T_VCO)
    except (SimulationError, RawError, MeasureError) as failure:
        print(f"restart: {failure}", flush=True)
        return 1

    print(f"latency_ps = {latency * 1e12:.2f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
