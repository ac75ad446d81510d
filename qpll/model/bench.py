"""Loop figures of the model from block runs at one corner"""

import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from qpll import restartbench, vcobench
from qpll.cosim import records
from qpll.cosim.corner import checked_figures, lock_rows, restart_envelope
from qpll.edges import MeasureError
from qpll.model import blocks, isf, noise
from qpll.model.blocks import converter_table
from qpll.model.linear import figures
from qpll.model.parameters import CODES, F_REF, ParameterError, Parameters, Tuning, plan_converter
from qpll.ngspice import ROOT, SimulationError, run
from qpll.raw import RawError, read_raw

RANGE_ENDS = (24.00, 25.12)
ANCHOR_BANDS = (3, 12)
CHARGE_BAND = 8
WORKERS = 2


def side_by_side(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def oscillator_points(corner, name, points):
    folder = run(corner.folder, name, vcobench.deck(corner, points))
    return [vcobench.frequency_of(read_raw(folder / f"point{index}.raw"))
            for index in range(len(points))]


def tuning_curve(corner, band):
    frequencies = oscillator_points(corner, f"band{band}",
                                    [corner.point(band, vtune) for vtune in vcobench.MODEL_POINTS])
    curve = Tuning(band, list(vcobench.MODEL_POINTS), frequencies)
    print(f"  band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz", flush=True)
    return curve


def pump_job(corner):
    def pump():
        folder = run(corner.folder, "pump", blocks.pump_deck(corner))
        currents = blocks.pump_currents(read_raw(folder / "pump.raw"))

        # charge a cycle of the detector driving the pump
        offsets = blocks.DETECTOR_OFFSETS
        folder = run(corner.folder, "detector", blocks.detector_deck(corner, offsets))
        runs = [read_raw(folder / f"detector{index}.raw") for index in range(len(offsets))]
        found = blocks.Pump(currents, *blocks.pump_lines(*blocks.detector_charges(runs, corner.vdd)))
        for index, vtune in enumerate(blocks.PUMP_POINTS):
            up, down, _ = blocks.dc_figures(currents, vtune)
            print(f"  pump at {vtune:.3f} V: {found.gain[index] * 1e6:.1f} uA of charge gain, zero "
                  f"at {found.zero[index] * 1e12:.2f} ps; DC up {up * 1e6:.1f} uA, down "
                  f"{down * 1e6:.1f} uA", flush=True)
        return found
    return pump


def filter_job(corner):
    netlist = corner.netlist.read_text(errors="replace")
    roles = blocks.filter_devices(netlist)
    filter_text, resistors, capacitors = blocks.filter_deck(corner, roles)

    def filter_run():
        folder = run(corner.folder, "filter", filter_text)
        return blocks.filter_values((folder / "ngspice.log").read_text(errors="replace"),
                                    resistors, capacitors)
    return filter_run


def charge_job(corner, step):
    def charge():
        one = vcobench.deck(corner, [corner.point(CHARGE_BAND, vcobench.MIDDLE)])
        name = "charge_step" if step else "charge_held"
        folder = run(corner.folder, name, blocks.charge_deck(one, vcobench.MIDDLE, step))
        return read_raw(folder / "point0.raw")
    return charge


def loop_blocks(corner):
    """Pump figures, filter values and the varactor load on vtune at the corner."""
    pump, stepped, held, values = side_by_side(
        [pump_job(corner), charge_job(corner, blocks.CHARGE_STEP), charge_job(corner, 0.0),
         filter_job(corner)])
    return pump, values, blocks.varactor_load(stepped, held)


def preset_parameters(pump, values, load, tuning, vtune, step, n):
    """The model at a bench's presets: its band's tuning table, its converter step, and the pump
    at the preset vtune, the filter and the varactor load of the block runs at the corner.

    The pump's gain and zero are those of the detector driving it, and its leakage is the filter's.
    """
    up, down, leakage = blocks.pump_figures(pump, vtune)
    icp = (up + down) / 2
    return Parameters(icp=icp, mismatch=(up - down) / icp, leakage=leakage, r1=values["r1"],
                      c1=values["c1"], c2=values["c2"], r3=values["r3"], c3=load + values["vtune"],
                      n=n, tuning=[tuning], converter=plan_converter(step))


def measure(corner):
    """Pump currents, filter values, varactor load and the tuning curves at the corner."""
    def anchors():
        points = [corner.point(band, vcobench.MIDDLE) for band in ANCHOR_BANDS]
        return dict(zip(ANCHOR_BANDS, oscillator_points(corner, "anchors", points)))

    found_anchors, stepped, held, currents, values = side_by_side(
        [anchors, charge_job(corner, blocks.CHARGE_STEP), charge_job(corner, 0.0),
         pump_job(corner), filter_job(corner)])
    load = blocks.varactor_load(stepped, held)
    print("  anchors: " + ", ".join(f"band {band} {f / 1e9:.4f} GHz"
                                    for band, f in found_anchors.items()), flush=True)

    # band holding each range end, moved by one band while its window misses
    curves = {}
    wanted = {n: min(vcobench.BANDS - 1, max(0, round(blocks.band_guess(found_anchors, n * F_REF))))
              for n in RANGE_ENDS}
    chosen = {}
    for _ in range(3):
        bands = sorted({band for n, band in wanted.items() if n not in chosen} - curves.keys())
        for band, curve in zip(bands, side_by_side([lambda b=b: tuning_curve(corner, b)
                                                    for b in bands])):
            curves[band] = curve
        for n, band in list(wanted.items()):
            if n in chosen:
                continue
            curve = curves[band]
            target = n * F_REF
            if curve.frequency[0] <= target <= curve.frequency[-1]:
                chosen[n] = band
                continue
            lower = target < curve.frequency[0]
            up_code = found_anchors[max(ANCHOR_BANDS)] > found_anchors[min(ANCHOR_BANDS)]
            wanted[n] = band + (-1 if lower == up_code else 1)
            if not 0 <= wanted[n] < vcobench.BANDS:
                raise MeasureError(f"no band holds {target / 1e9:.3f} GHz")
        if len(chosen) == len(RANGE_ENDS):
            break
    else:
        raise MeasureError("the band search for the range ends did not settle")
    return currents, values, load, {n: curves[band] for n, band in chosen.items()}


# Jitter at the slow corner. The ISF and noise runs cost about ten minutes there, so the other
# corners skip them.
JITTER_CORNER = "slow"
CONVERTER_DECK = ROOT / "bench" / "dtc.sp"
CONVERTER_SWEEP_END = "* run the codes changing every cycle"
ISF_LINEARITY = 0.1
# the pump noise flattens from 1 to 10 MHz and is taken as white from there
PUMP_WHITE_AT = 1e7


DETECTOR_DECK = ROOT / "bench" / "detector_pump.sp"
SAMPLER_DECK = ROOT / "bench" / "sampler_trim.sp"


def bench_deck(corner, path, title, end=None):
    """A sign-off deck with the corner's header and netlist, cut before end when given."""
    text = path.read_text()
    if end is not None:
        cut = text.find(end)
        if cut < 0 or "\n.control\n" not in text[:cut]:
            raise MeasureError(f"{path} has no control block ending at {end!r}")
        text = text[:cut] + ".endc\n.end\n"
    body = text.split("\n", 1)[1]
    return f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def converter_table_job(corner):
    """The dtc bench's sweep of every code at the corner, and the delay table it writes (s)."""
    deck = bench_deck(corner, CONVERTER_DECK, "Converter sweep of every code", CONVERTER_SWEEP_END)

    def table():
        folder = run(corner.folder, "converter", deck)
        log = (folder / "ngspice.log").read_text(errors="replace")
        if "no output edge" in log:
            raise MeasureError("the converter sweep lost an output edge")
        return converter_table((folder / "dtc_table.txt").read_text() if
                               (folder / "dtc_table.txt").is_file() else "")
    return table


def log_job(corner, name, deck, reader):
    def job():
        folder = run(corner.folder, name, deck)
        return reader((folder / "ngspice.log").read_text(errors="replace"))
    return job


def block_figures(corner):
    """The converter table, the detector's reset pulse, the sampler's thresholds and the filter's
    voltage with both presets on, from the sign-off decks and the preset deck at the corner."""
    delays, reset_pulse, thresholds, preset = side_by_side([
        converter_table_job(corner),
        log_job(corner, "detector_pump",
                bench_deck(corner, DETECTOR_DECK, "Detector and pump static offset"),
                records.reset_pulse),
        log_job(corner, "sampler_trim",
                bench_deck(corner, SAMPLER_DECK, "Sampler trim reach"),
                records.sampler_thresholds),
        log_job(corner, "preset", blocks.preset_deck(corner), blocks.preset_voltages)])
    source = (f"model bench at {corner.name}, schematic: the dtc bench's sweep of every code, the "
              "detector_pump bench's reset pulse, the sampler_trim bench's thresholds at trim "
              "codes 0, 32 and 63 and the filter with both presets on, in the same run")
    found = checked_figures(corner.name, list(delays), reset_pulse, thresholds, source)
    print(f"  converter {found.converter[0] * 1e12:.1f} to {found.converter[-1] * 1e12:.1f} ps, "
          f"reset pulse {found.reset_pulse * 1e12:.1f} ps, sampler offset "
          f"{found.sampler_offset * 1e12:+.2f} ps and {found.trim_step * 1e12:.3f} ps a trim "
          f"code; with both presets on C1 {preset['c1']:.4f} V between vlow {preset['vlow']:.4f} "
          f"and vhigh {preset['vhigh']:.4f} V", flush=True)
    return found, delays, preset


def print_block_figures(found, preset):
    step = float(np.polyfit(np.arange(CODES), np.asarray(found.converter), 1)[0])
    print(f"dtc_code0_ps = {found.converter[0] * 1e12:.2f}")
    print(f"dtc_step_ps = {step * 1e12:.4f}")
    print(f"reset_pulse_ps = {found.reset_pulse * 1e12:.2f}")
    print(f"sampler_offset_ps = {found.sampler_offset * 1e12:.3f}")
    print(f"trim_step_ps = {found.trim_step * 1e12:.4f}")
    print(f"preset_v = {preset['c1']:.4f}")


def isf_job(corner, one, charge):
    def kicks():
        folder = run(corner.folder, f"isf_{charge * 1e15:.0f}fc", isf.kick_deck(one, charge))
        return read_raw(folder / "point0.raw")
    return kicks


def jitter_at_slow(corner, parameters, delays):
    """ISF, device noise and the fraction sweep of the model at the slow corner, printed as the
    jitter and its share from each source at the worst ratio of the sweep."""
    if corner.name != JITTER_CORNER:
        return
    start = time.time()
    netlist = corner.netlist.read_text(errors="replace")
    point = corner.point(isf.ISF_BAND, isf.ISF_VTUNE)
    one = vcobench.deck(corner, [point])
    pump_vtune = parameters.band_for(RANGE_ENDS[0] * F_REF).vtune_for(RANGE_ENDS[0] * F_REF)

    def pump_noise():
        folder = run(corner.folder, "pump_noise",
                     isf.pump_noise_deck(corner, pump_vtune, isf.ramp_resistor(netlist)))
        return isf.pump_densities((folder / "ngspice.log").read_text(errors="replace"))

    reference, small, large, (pump, ramp_ohm) = side_by_side(
        [isf_job(corner, one, 0.0)] + [isf_job(corner, one, charge) for charge in isf.CHARGES]
        + [pump_noise])

    # sensitivity from each charge, the smaller one a check of linearity
    found = []
    for vectors, charge in zip((small, large), isf.CHARGES):
        phases, steps, period = isf.phase_steps(reference, vectors)
        found.append(isf.sensitivity(phases, steps, charge))
    rms = [isf.isf_figures(*pair)[0] for pair in found]
    print(f"  ISF: h_rms {rms[0] * 1e-15:.6f} and {rms[1] * 1e-15:.6f} rad/fC from kicks of "
          f"{isf.CHARGES[0] * 1e15:.0f} and {isf.CHARGES[1] * 1e15:.0f} fC", flush=True)
    if abs(rms[0] / rms[1] - 1) > ISF_LINEARITY:
        raise MeasureError("the ISF moves by more than "
                           f"{ISF_LINEARITY:.0%} between the two kick charges")
    phases, gains = found[1]
    h_rms, h_mean = isf.isf_figures(phases, gains)
    frequency = 1 / period
    swing = float(np.max(np.abs(reference["v(ip)"] - reference["v(in)"])[
        reference["time"] > reference["time"][-1] - 2 * period]))
    charge_max = isf.tank_capacitance(netlist, frequency) * swing
    print(f"  ISF at {frequency / 1e9:.4f} GHz: Gamma_rms {h_rms * charge_max:.3f}, Gamma_dc "
          f"{h_mean * charge_max:+.3f} with q_max {charge_max * 1e15:.0f} fC "
          f"({swing:.3f} V across the tank)", flush=True)

    # device noise at the cycle's bias points
    bias_phases, voltages = isf.bias_points(reference, period)
    folder = run(corner.folder, "tank_noise", isf.tank_noise_deck(one, point, voltages, frequency))
    densities = isf.tank_densities((folder / "ngspice.log").read_text(errors="replace"),
                                   len(voltages))
    weighted = isf.weighted_rms(phases, gains, bias_phases, densities)
    free = noise.single_sideband(noise.oscillator_phase_density(1e6, weighted))
    print("  tank noise: " + " ".join(f"{math.sqrt(d) * 1e12:.1f}" for d in densities)
          + f" pA/sqrt(Hz) over the cycle; free-running L(1 MHz) {free:.1f} dBc/Hz (estimate)",
          flush=True)

    # edge jitter of the converter ramp at its full code
    ramp_time = (delays[-1] - delays[0]) / math.log(2)
    dtc_sigma = noise.kt_over_c_jitter(ramp_time / ramp_ohm, ramp_ohm, corner.vdd / 2, corner.temp)
    pump_white = float(np.interp(PUMP_WHITE_AT, isf.PUMP_FREQUENCIES, pump))
    print(f"  converter edge noise {dtc_sigma * 1e15:.0f} fs rms (ramp {ramp_ohm:.0f} Ohm, "
          f"{ramp_time * 1e9:.2f} ns at full code); pump noise with both switches on "
          + " ".join(f"{math.sqrt(density) * 1e12:.1f}" for density in pump)
          + " pA/sqrt(Hz) from 10 kHz to 100 MHz", flush=True)

    grid = noise.band_grid()
    fractions = []
    for n in noise.RATIOS:
        at_n = dataclasses.replace(parameters, n=n, converter=list(delays - delays[0]))
        tuning = at_n.band_for(n * F_REF)
        kvco = tuning.gain_at(tuning.vtune_for(n * F_REF))
        loop = noise.Loop(at_n, kvco, n)
        # noiseless runs: a linear converter with the fitted gain, the same one step of the
        # 10-bit gain (quarter codes a VCO period) off, and the measured table that step off
        ideal = dataclasses.replace(at_n, converter=plan_converter(at_n.converter_step()))
        lsb = at_n.converter_step() * n * F_REF / 4
        quantization, _ = noise.deterministic_jitter(ideal, n)
        stepped = max(noise.deterministic_jitter(ideal, n, sign * lsb)[0] for sign in (-1, 1))
        runs = [noise.deterministic_jitter(at_n, n, sign * lsb) for sign in (-1, 1)]
        trained, offset = max(runs)
        duty = min(1.0, (at_n.reset_pulse + offset) * F_REF)
        pump_density = np.interp(np.log(grid), np.log(isf.PUMP_FREQUENCIES), pump)
        densities_at = {
            "reference": loop.reference_density(grid),
            "pump": loop.pump_density(grid, pump_density, pump_white, duty),
            "filter": (loop.resistor_density(grid, "r1", at_n.r1, corner.temp)
                       + loop.resistor_density(grid, "r3", at_n.r3, corner.temp)),
            "dtc_thermal": loop.edge_density(grid, dtc_sigma),
            "vco": loop.oscillator_density(grid, noise.oscillator_phase_density(grid, weighted)),
        }
        shares = {name: noise.integrated_rms(grid, density)
                  for name, density in densities_at.items()}
        # the measured table's run is the whole deterministic part, and its INL share is what the
        # linear converter's runs leave of it
        gain_share = math.sqrt(max(stepped**2 - quantization**2, 0.0))
        shares["dtc_quantization"] = quantization
        shares["lms"] = gain_share
        shares["dtc_inl"] = math.sqrt(max(trained**2 - stepped**2, 0.0))
        total = noise.power_sum(shares.values())
        print(f"  N {n:.5f}: {total * 1e12:.3f} ps (" + ", ".join(
            f"{name} {value * 1e12:.3f}" for name, value in shares.items()) + ")", flush=True)
        fractions.append((total, n, shares, densities_at, loop))

    total, n, shares, densities_at, loop = noise.worst(fractions)
    with open(corner.folder / "phase_noise.csv", "w") as handle:
        names = list(densities_at)
        handle.write("frequency_hz," + ",".join(f"{name}_dbc_hz" for name in names) + "\n")
        for index, f in enumerate(grid):
            values = [noise.single_sideband(densities_at[name][index]
                                            * (2 * math.pi * loop.f_vco) ** 2)
                      for name in names]
            handle.write(f"{f:.6e}," + ",".join(f"{value:.3f}" for value in values) + "\n")
    print(f"  jitter runs and sweep {time.time() - start:.0f} s wall, phase noise at N {n:.5f} "
          f"in {corner.folder / 'phase_noise.csv'}", flush=True)
    print(f"jitter_ps = {total * 1e12:.3f}")
    for name, value in shares.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"jitter_worst_fraction = {n - math.floor(n):.6f}")


def loop_gain(corner):
    """Loop figures at both range ends from the block runs at the corner.

    Returns the filter values, the parameters at the middle of the two ends, and for each end its
    parameters, KVCO, linear figures and pump currents.
    """
    currents, values, load, curves = measure(corner)
    c3 = load + values["vtune"]
    base = Parameters(r1=values["r1"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
                      c3=c3, tuning=[curves[n] for n in RANGE_ENDS])
    ends = []
    for n in RANGE_ENDS:
        curve = curves[n]
        lock = curve.vtune_for(n * F_REF)
        up, down, leakage = blocks.pump_figures(currents, lock)
        icp = (up + down) / 2
        at_end = dataclasses.replace(base, icp=icp, mismatch=(up - down) / icp,
                                     leakage=leakage, n=n)
        kvco = curve.gain_at(lock)
        result = figures(at_end, kvco, n)
        print(f"  at N {n:.2f}: band {curve.band}, vtune {lock:.4f} V, KVCO {kvco / 1e6:.1f} "
              f"MHz/V, Icp up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, leakage "
              f"{leakage * 1e9:.2f} nA, bandwidth {result.bandwidth / 1e6:.3f} MHz, margin "
              f"{result.phase_margin:.1f} deg", flush=True)
        ends.append((at_end, kvco, result, up, down))

    # parameters of the loop model, pump figures at the middle of the two ends
    middle = dataclasses.replace(
        base, icp=sum(end[0].icp for end in ends) / 2,
        mismatch=sum(end[0].mismatch for end in ends) / 2,
        leakage=sum(end[0].leakage for end in ends) / 2)
    middle.save(corner.folder / "model_parameters.json")
    return values, middle, ends


def print_loop_figures(values, middle, ends):
    print(f"r1_kohm = {values['r1'] / 1e3:.4f}")
    print(f"c1_pf = {values['c1'] * 1e12:.3f}")
    print(f"c2_pf = {values['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {values['r3'] / 1e3:.4f}")
    print(f"c3_pf = {middle.c3 * 1e12:.4f}")
    for n, (at_end, kvco, result, up, down) in zip(RANGE_ENDS, ends):
        tag = f"n{n:.2f}".replace(".", "")
        print(f"icp_up_{tag}_ua = {up * 1e6:.2f}")
        print(f"icp_down_{tag}_ua = {down * 1e6:.2f}")
        print(f"kvco_{tag}_mhz_v = {kvco / 1e6:.2f}")
    # one line for N = 24.00 and one for N = 25.12 under each row's name
    for at_end, kvco, result, up, down in ends:
        print(f"bw_mhz = {result.bandwidth / 1e6:.3f}")
    for at_end, kvco, result, up, down in ends:
        print(f"pm_deg = {result.phase_margin:.2f}")


def restart_at(corner):
    """The restart bench's runs at both range ends, as one latency and spread for the
    co-simulation."""
    spreads = restartbench.restart_spreads(corner)
    for spread in spreads:
        print(f"  restart at {spread.frequency / 1e9:.2f} GHz: {spread.residual * 1e12:+.2f} ps "
              f"beyond {restartbench.FIXED_PERIODS} VCO periods, {spread.late * 1e12:+.2f} and "
              f"{spread.early * 1e12:+.2f} ps about it, phase gap {spread.gap * 1e12:.2f} ps",
              flush=True)
    ends = " and ".join(f"{spread.frequency / 1e9:.2f}" for spread in spreads)
    return restart_envelope(spreads, f"restart runs of the model bench at {corner.name}, "
                            f"schematic, {restartbench.PHASES} tap phases and first ratios "
                            f"{restartbench.RATIOS[0]} and {restartbench.RATIOS[1]} at {ends} GHz")


def restart_or_none(corner):
    """The restart figures, or None with the reason printed when the restart runs give none, as
    when a release gives no first edge.

    Cold lock and relock need them, while the loop's figures and the jitter do not, so a restart
    that the circuit does not make leaves only the lock rows without a figure.
    """
    try:
        return restart_at(corner)
    except MeasureError as failure:
        print(f"restart runs failed: {failure}", flush=True)
        return None


PARTS = ("all", "loop_gain")


def main(arguments):
    part = arguments[0] if arguments else "all"
    if len(arguments) > 1 or part not in PARTS:
        print(f"usage: python3 -m qpll.model.bench [{' | '.join(PARTS)}]", flush=True)
        return 2
    corner = vcobench.Corner("model bench")
    print(f"model bench ({part}) at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    start = time.time()
    try:
        values, middle, ends = loop_gain(corner)
        if part == "all":
            found, delays, preset = block_figures(corner)
            restart = restart_or_none(corner)
            jitter_at_slow(corner, middle, delays)
    except (SimulationError, RawError, MeasureError, ParameterError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        return 1

    print(f"  parameters in {corner.folder / 'model_parameters.json'}, "
          f"{time.time() - start:.0f} s wall", flush=True)
    print_loop_figures(values, middle, ends)
    if part == "loop_gain":
        return 0
    print_block_figures(found, preset)
    if restart is None:
        print("cold lock and relock not run: the restart runs gave no latency", flush=True)
        return 0
    print(f"restart_remainder_ps = {restart.remainder() * 1e12:.2f}")
    print(f"restart_late_ps = {restart.late * 1e12:.2f}")
    print(f"restart_early_ps = {restart.early * 1e12:.2f}")
    return lock_rows(corner, middle, found, preset["c1"], restart)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
