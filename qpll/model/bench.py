"""Loop figures of the model from block runs at one corner"""

import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from qpll import vcobench
from qpll.edges import MeasureError
from qpll.model import blocks
from qpll.model.linear import figures
from qpll.model.parameters import F_REF, ParameterError, Parameters, Tuning, plan_converter
from qpll.ngspice import SimulationError, run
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
        return blocks.pump_currents(read_raw(folder / "pump.raw"))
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
    """Pump currents, filter values and the varactor load on vtune at the corner."""
    stepped, held, currents, values = side_by_side(
        [charge_job(corner, blocks.CHARGE_STEP), charge_job(corner, 0.0), pump_job(corner),
         filter_job(corner)])
    return currents, values, blocks.varactor_load(stepped, held)


def preset_parameters(currents, values, load, tuning, vtune, step, n):
    """The model at a bench's presets: its band's tuning table, its converter step, and the pump
    at the preset vtune, the filter and the varactor load of the block runs at the corner."""
    up, down, leakage = blocks.pump_figures(currents, vtune)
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


def main():
    corner = vcobench.Corner("model bench")
    print(f"model bench at {corner.name}: {corner.vdd} V, {corner.temp:g} C", flush=True)
    start = time.time()
    try:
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
    except (SimulationError, RawError, MeasureError, ParameterError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        return 1

    print(f"  parameters in {corner.folder / 'model_parameters.json'}, "
          f"{time.time() - start:.0f} s wall", flush=True)
    print(f"r1_kohm = {values['r1'] / 1e3:.4f}")
    print(f"c1_pf = {values['c1'] * 1e12:.3f}")
    print(f"c2_pf = {values['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {values['r3'] / 1e3:.4f}")
    print(f"c3_pf = {c3 * 1e12:.4f}")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
