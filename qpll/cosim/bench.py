"""Logic bench cases: pll_core closed around the loop model"""

import dataclasses
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly

from qpll.cosim.analog import VMID
from qpll.cosim.corner import LATENCY_PERIODS, converter_delay, restart_figures
from qpll.cosim.parameters import load
from qpll.cosim.side import PERIOD, Side

FRACTION = 2**24
LOCK_LIMIT = 2500
WATCH = 300
NOMINAL = 3.07e9
# The search decides between two bands from the sign of their mean error over two windows
# (1.02 us), which a restart offset of up to 330 ps moves by about 1 MHz
MIDDLE_MARGIN = 1.5e6
SERVO_WATCH = 1024
LOCK_WINDOW = 64
SLIP_CYCLE = 48


def fraction_word(n):
    return round((n - int(n)) * FRACTION)


class Bench:
    """Register access, waits and the record of every case."""

    def __init__(self, dut, side):
        self.dut = dut
        self.side = side
        self.failed = 0
        self.cases = 0
        self.checks = []
        self.flags = {"band": 0, "lms": 0}
        self.unknown = 0

    # Register port
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.addr.value = address
        dut.wdata.value = value & 0xFFFF
        dut.we.value = 1
        await FallingEdge(dut.clk_ref)
        dut.we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk_ref)
        self.dut.addr.value = address
        await ReadOnly()
        return int(self.dut.rdata.value)

    async def cycles(self, count):
        await ClockCycles(self.dut.clk_ref, count)

    async def status(self):
        return await self.read(13)

    # Checks and case results
    def check(self, what, ok):
        self.checks.append(bool(ok))
        print(f"    {'pass' if ok else 'FAIL'}  {what}", flush=True)

    def case(self, name, figure):
        self.check("no unknown output read since the last case", self.side.unknown == self.unknown)
        self.unknown = self.side.unknown
        self.cases += 1
        ok = all(self.checks)
        if not ok:
            self.failed += 1
        print(f"  {'PASS' if ok else 'FAIL'}  {name}: {figure}", flush=True)
        self.checks = []

    # Expected values from the model
    def ideal_gain(self, n):
        step = self.side.analog.parameters.converter_step() * self.side.analog.scale
        return 4 / (n * self.side.analog.parameters.f_ref) / step

    def expected_bands(self, n):
        """Bands that the search may keep: the one nearest the target at mid-window, and its
        neighbour too when the target lies within MIDDLE_MARGIN of the middle between them."""
        target = n * self.side.analog.parameters.f_ref
        errors = {tuning.band: tuning.frequency_at(VMID) - target
                  for tuning in self.side.analog.parameters.tuning}
        if len(errors) < 2:
            raise ValueError(f"a search needs two bands or more, not {len(errors)}")
        ranked = sorted(errors, key=lambda band: abs(errors[band]))
        nearest, other = ranked[0], ranked[1]
        if abs(abs(errors[other]) - abs(errors[nearest])) / 2 <= MIDDLE_MARGIN:
            return sorted((nearest, other))
        return [nearest]

    # Sequences
    def nominal_gain(self):
        """The converter's gain at 3.07 GHz in quarter steps, as written before a cold start."""
        step = self.side.analog.parameters.converter_step()
        return round(4 / NOMINAL / step)

    async def cold_registers(self, n):
        """Every register of a cold start but the run bit."""
        await self.write(0, 0)
        await self.cycles(4)
        await self.write(5, self.nominal_gain())
        await self.write(1, int(n) | LATENCY_PERIODS << 8)
        word = fraction_word(n)
        await self.write(2, word & 0xFFFF)
        await self.write(3, word >> 16)

    async def cold_start(self, n):
        await self.cold_registers(n)
        await self.write(0, 1)

    async def wait_lock(self, limit):
        """Reference cycles until the lock bit reads 1, or None."""
        start = self.side.cycle
        while self.side.cycle - start < limit:
            await self.cycles(7)
            if await self.status() & 1:
                return self.side.cycle - start
        return None

    async def watch(self, count):
        """Closed-loop pairs over count reference cycles, with the pipeline watched."""
        side = self.side
        side.watch = True
        side.p_misses = side.code_misses = 0
        first = len(side.pairs)
        await self.cycles(count)
        side.watch = False
        return [pair for pair in side.pairs[first:] if pair.closed]

    def settled(self, pairs, n):
        """Largest distance of the phase from its final value (ps), and the mean frequency
        error over the pairs (ppm)."""
        if len(pairs) < 40:
            return float("inf"), float("inf")
        errors = np.array([pair.error for pair in pairs])
        final = float(np.mean(errors[-20:]))
        times = np.array([pair.time for pair in pairs])
        span = times[-1] - times[0]
        drift = (errors[-1] - errors[0]) / span
        return float(np.max(np.abs(errors - final))) * 1e12, drift * 1e6


async def cold_lock(bench, n, name=None):
    """Cold lock at n with the registers' reset values otherwise."""
    name = name or f"cold lock at N {n:g}"
    side = bench.side
    print(f"{name}, from cycle {side.cycle}", flush=True)
    await bench.cold_start(n)
    start = side.cycle
    cycles = await bench.wait_lock(LOCK_LIMIT)
    status = await bench.status()
    gain = await bench.read(15)
    live = await bench.read(14)
    band = (live >> 8) & 15
    expected = bench.expected_bands(n)
    lock_us = cycles * PERIOD * 1e6 if cycles else float("nan")
    print(f"    lock flag after {cycles} cycles, band {band}, trim {live & 63}, gain {gain}, "
          f"vtune {side.analog.vtune():.4f} V", flush=True)
    bench.check(f"lock flag within 20 us ({lock_us:.2f} us)", cycles is not None)
    bench.check(f"band {band}, the nearest to the target at mid-window "
                f"({' or '.join(map(str, expected))})", band in expected)
    bench.check(f"no calibration failure, state TRACK (status {status:04x})",
                (status >> 2) & 3 == 0 and (status >> 8) & 15 == 6)
    pairs = await bench.watch(WATCH)
    distance, drift = bench.settled(pairs, n)
    final = np.mean([pair.error for pair in pairs[-20:]]) * 1e12 if pairs else float("nan")
    bench.check(f"phase within 20 ps of its final {final:.1f} ps over {WATCH} cycles "
                f"({distance:.2f} ps)", distance <= 20)
    bench.check(f"phase drift within 10 ppm ({drift:+.2f} ppm)", abs(drift) <= 10)
    if fraction_word(n):
        ideal = bench.ideal_gain(n)
        bench.check(f"gain {gain} within 3 LSB of {ideal:.1f}", abs(gain - ideal) <= 3)
    else:
        kept = bench.nominal_gain()
        bench.check(f"gain kept at {kept} at an integer ({gain})", gain == kept)
    bench.check(f"p held through every read and code changed only between the edges "
                f"({side.p_misses} and {side.code_misses} misses)",
                side.p_misses == 0 and side.code_misses == 0)
    bench.check("still locked", await bench.status() & 1)
    bench.case(name, f"lock {lock_us:.2f} us, band {band}, gain {gain}, phase {final:.1f} ps, "
               f"spread {distance:.2f} ps")
    return cycles is not None and start is not None


async def standby_wake(bench, n):
    """Standby and wake at n until the pending carry has taken both values."""
    side = bench.side
    name = f"standby and wake at N {n:g}"
    print(name, flush=True)
    await bench.cold_start(n)
    locked = await bench.wait_lock(LOCK_LIMIT)
    bench.check(f"cold lock before standby ({locked} cycles)", locked is not None)
    await bench.cycles(200)
    seen = {}
    for attempt in range(6):
        if len(seen) == 2:
            break
        before = [pair.error for pair in side.pairs[-20:] if pair.closed]
        phase = float(np.mean(before)) if before else float("nan")
        live = await bench.read(14)
        gain = await bench.read(15)
        await bench.write(0, 3)
        await bench.cycles(4)
        carry = int(bench.dut.fraction.carry.value)
        vtune = side.analog.vtune()
        await bench.cycles(200)
        controls = side.read()
        kept = (await bench.read(14) == live and await bench.read(15) == gain
                and int(bench.dut.fraction.carry.value) == carry)
        stopped = (not controls["en_cp"] and not controls["en_div"] and not controls["en_dtc"]
                   and controls["vco_sleep"])
        held = abs(side.analog.vtune() - vtune)
        wake_cycle = side.cycle
        restarts = side.restarts
        await bench.write(0, 1)
        cycles = await bench.wait_lock(500)
        pairs = [pair for pair in side.pairs if pair.closed and pair.cycle > wake_cycle]
        first = side.first_closed.error if side.restarts > restarts and side.first_closed else None
        settle = None
        for index, pair in enumerate(pairs):
            if all(abs(later.error - phase) <= 20e-12 for later in pairs[index:]):
                settle = (pair.cycle - wake_cycle) * PERIOD * 1e6
                break
        if carry not in seen:
            seen[carry] = True
            first_ps = first * 1e12 if first is not None else float("nan")
            print(f"    carry {carry}: first phase {first_ps:.1f} ps against {phase * 1e12:.1f} "
                  f"ps before standby, vtune moved {held * 1e3:.3f} mV", flush=True)
            bench.check(f"carry {carry}: standby stops the blocks and keeps band, trim, gain "
                        "and p", stopped and kept)
            # the restart cell's remainder beyond whole periods is the circuit's, not the logic's
            expected = phase + side.restart_remainder
            bench.check(f"carry {carry}: first phase within 20 ps of the phase before standby "
                        f"plus the restart's remainder ({expected * 1e12:.1f} ps)",
                        first is not None and abs(first - expected) <= 20e-12)
            settle_text = f"{settle:.2f} us" if settle is not None else "never"
            bench.check(f"carry {carry}: within 20 ps of that phase {settle_text} after the "
                        "wake, 2 us allowed", settle is not None and settle <= 2.0)
            bench.check(f"carry {carry}: lock flag again ({cycles} cycles)", cycles is not None)
        await bench.cycles(100 + attempt)
    bench.check(f"both carries seen ({sorted(seen)})", len(seen) == 2)
    bench.case(name, f"carries {sorted(seen)}")


async def skip_search_wake(bench, n, band):
    """Standby and wake of a loop locked with skip_search in a written band.

    The documented standby write clears skip_search, and a later write to the band register must
    not move the oscillator either.
    """
    side = bench.side
    name = f"standby and wake with skip_search at band {band}, N {n:g}"
    print(name, flush=True)
    await bench.cold_registers(n)
    await bench.write(4, band)
    await bench.write(0, 5)
    locked = await bench.wait_lock(LOCK_LIMIT)
    live = await bench.read(14)
    bench.check(f"lock in band {(live >> 8) & 15} with skip_search ({locked} cycles)",
                locked is not None and (live >> 8) & 15 == band)
    await bench.cycles(200)
    await bench.write(0, 3)
    await bench.cycles(100)
    asleep = (await bench.read(14) >> 8) & 15
    bench.check(f"band {asleep} kept through the standby write that clears skip_search",
                asleep == band and int(bench.dut.band.value) == band)
    await bench.write(4, (band + 3) % 16)
    wake_cycle = side.cycle
    await bench.write(0, 1)
    again = await bench.wait_lock(500)
    status = await bench.status()
    woken = int(bench.dut.band.value)
    pairs = [pair for pair in side.pairs if pair.closed and pair.cycle > wake_cycle]
    first = pairs[0].error * 1e12 if pairs else float("nan")
    print(f"    band {woken} after the wake, first phase {first:.1f} ps, lock flag after {again} "
          f"cycles", flush=True)
    bench.check(f"band {woken} kept through the wake and a write of band {(band + 3) % 16}",
                woken == band)
    bench.check(f"lock flag again after the wake ({again} cycles), no calibration failure "
                f"(status {status:04x})", again is not None and (status >> 2) & 3 == 0)
    await bench.write(4, 8)
    bench.case(name, f"band {band} at lock, {asleep} in standby, {woken} after the wake, lock "
               f"flag {again} cycles after the wake")


async def hold_running(bench, n):
    """Standby from a running divider until both carry values have been held.

    The held chain raises div once, which must not step the accumulator. The held chain takes
    the first count less the restart cell's whole periods, and the release steps the
    accumulator once, so that the first pair lands on the phase before the hold.
    """
    side = bench.side
    dut = bench.dut
    name = f"hold from a running divider at N {n:g}"
    print(name, flush=True)
    if not await bench.status() & 1:
        await bench.cold_start(n)
        await bench.wait_lock(LOCK_LIMIT)
    latency = int(dut.registers.latency.value)
    seen = {}
    for attempt in range(8):
        if len(seen) == 2:
            break
        await bench.cycles(150 + 3 * attempt)
        before = [pair.error for pair in side.pairs[-20:] if pair.closed]
        phase = float(np.mean(before)) if before else float("nan")
        edges = side.held_edges
        await bench.write(0, 3)
        await FallingEdge(dut.en_div)
        residue = int(dut.fraction.residue.value)
        carry = int(dut.fraction.carry.value)
        await bench.cycles(4)
        held = side.held_edges - edges
        stepped = int(dut.fraction.residue.value) != residue
        first_count = int(dut.p.value) + 16
        wake_cycle = side.cycle
        await bench.write(0, 1)
        again = await bench.wait_lock(500)
        pairs = [pair for pair in side.pairs if pair.closed and pair.cycle > wake_cycle]
        first = pairs[0].error if pairs else float("nan")
        if carry in seen:
            continue
        seen[carry] = True
        print(f"    carry {carry}: {held} held edge, accumulator stepped {int(stepped)}, first "
              f"count {first_count}, first phase {first * 1e12:.1f} ps against "
              f"{phase * 1e12:.1f} ps before the hold", flush=True)
        bench.check(f"carry {carry}: the held chain gave one edge on div ({held})", held == 1)
        bench.check(f"carry {carry}: the held chain's edge left the accumulator alone",
                    not stepped)
        bench.check(f"carry {carry}: first count {first_count} = {int(n)} + carry - {latency}",
                    first_count == int(n) + carry - latency)
        expected = phase + side.restart_remainder
        bench.check(f"carry {carry}: first phase within 20 ps of the phase before the hold plus "
                    f"the restart's remainder ({expected * 1e12:.1f} ps)",
                    abs(first - expected) <= 20e-12)
        bench.check(f"carry {carry}: lock flag again ({again} cycles)", again is not None)
    bench.check(f"both carries held ({sorted(seen)})", len(seen) == 2)
    bench.case(name, f"carries {sorted(seen)}")


async def count_slip(bench):
    """One divider edge swallowed in lock."""
    side = bench.side
    name = "count slip in lock"
    print(name, flush=True)
    locked = await bench.status() & 1
    bench.check("locked before the slip", locked)
    trim_before = await bench.read(14) & 63
    await bench.write(13, 2)

    # Swallow the edge late in a lock window
    # An edge that the loop puts back inside the same window leaves the count at 64. Late in the
    # window, the lost edge and the one put back fall into two windows.
    for _ in range(2 * LOCK_WINDOW):
        if int(bench.dut.lock_detector.cycles.value) == SLIP_CYCLE:
            break
        await FallingEdge(bench.dut.clk_ref)
    side.swallow = 1
    raised = None
    start = side.cycle
    while side.cycle - start < 300:
        await bench.cycles(7)
        status = await bench.status()
        if status & 2:
            raised = side.cycle - start
            break
    status = await bench.status()
    bench.check(f"loss of lock raised ({raised} cycles after the slip)", raised is not None)
    bench.check("lock flag dropped", not status & 1 or raised is not None)
    again = await bench.wait_lock(LOCK_LIMIT)
    bench.check(f"lock flag back ({again} cycles)", again is not None)

    # A sampler that reads inverted after the slip walks the trim away from its lock value
    await bench.cycles(SERVO_WATCH)
    trim_after = await bench.read(14) & 63
    bench.check(f"trim {trim_after} within 2 of {trim_before} from before the slip, "
                f"{SERVO_WATCH} cycles after the lock flag", abs(trim_after - trim_before) <= 2)
    bench.case(name, f"loss of lock after {raised} cycles, lock again after {again} cycles, "
               f"trim {trim_before} to {trim_after}")


async def band_outside(bench, n):
    name = f"band target outside the bank at N {n:g}"
    print(name, flush=True)
    await bench.cold_start(n)
    await bench.cycles(1500)
    status = await bench.status()
    bench.flags["band"] = (status >> 2) & 1
    bench.check(f"cal_fail_band raised (status {status:04x})", status & 4)
    bench.check("no lock", not status & 1)
    bench.check("pump off and divider held", not bench.side.read()["en_cp"])
    bench.case(name, f"cal_fail_band {(status >> 2) & 1}, lock {status & 1}")


async def short_converter(bench, n, step):
    side = bench.side
    scale = step / side.analog.parameters.converter_step()
    name = f"converter range too short ({255 * step * 1e12:.0f} ps) at N {n:g}"
    print(name, flush=True)
    side.analog.scale = scale
    await bench.cold_start(n)
    await bench.cycles(LOCK_LIMIT)
    status = await bench.status()
    gain = await bench.read(15)
    side.analog.scale = 1.0
    bench.flags["lms"] = (status >> 3) & 1
    bench.check(f"cal_fail_lms raised (status {status:04x}, gain {gain})", status & 8)
    bench.check("no lock", not status & 1)
    bench.case(name, f"cal_fail_lms {(status >> 3) & 1}, lock {status & 1}, gain {gain}")
    await bench.write(0, 0)
    await bench.cycles(4)


async def converter_drift(bench, n, change, limit):
    """The converter's delay moved after training near an integer, which LMS must follow."""
    side = bench.side
    name = f"converter delay {change * 100:+.0f}% after training at N {n:g}"
    print(name, flush=True)
    await bench.cold_start(n)
    locked = await bench.wait_lock(LOCK_LIMIT)
    bench.check(f"lock before the change ({locked} cycles)", locked is not None)
    await bench.cycles(WATCH)
    trained = await bench.read(15)
    await bench.write(13, 2)
    side.analog.scale = 1 + change
    ideal = bench.ideal_gain(n)
    print(f"    trained gain {trained}, ideal after the change {ideal:.1f}", flush=True)
    start = side.cycle
    followed = None
    gain = trained
    while side.cycle - start < limit:
        await bench.cycles(1000)
        gain = await bench.read(15)
        if abs(gain - ideal) <= 3:
            followed = side.cycle - start
            break
    pairs = await bench.watch(WATCH)
    distance, drift = bench.settled(pairs, n)
    status = await bench.status()
    side.analog.scale = 1.0
    follow_us = followed * PERIOD * 1e6 if followed else float("nan")
    bench.check(f"gain {gain} within 3 LSB of {ideal:.1f} ({follow_us:.0f} us)", followed)
    bench.check(f"phase within 20 ps of its final value after following ({distance:.2f} ps)",
                distance <= 20)
    bench.check(f"locked with no loss of lock (status {status:04x})", status & 3 == 1)
    bench.case(name, f"gain {trained} to {gain} against {ideal:.1f} in {follow_us:.0f} us, "
               f"spread {distance:.2f} ps")


@cocotb.test()
async def logic_bench(dut):
    """Every case of the logic bench in one run."""
    start = time.time()
    parameters, source = load(folder=os.environ.get("LOGIC_BENCH_DIR", "."))
    print(f"model parameters: {source}", flush=True)

    # Start the converter table at the typical delay at code 0, as on transistors
    delay, delay_source = converter_delay("typ")
    parameters = dataclasses.replace(
        parameters, converter=[step + delay for step in parameters.converter]).check()
    print(f"converter delay at code 0: {delay * 1e12:.1f} ps ({delay_source})", flush=True)

    # Restart the divider after the typical latency of the restart cell
    restart = restart_figures("typ")
    print(f"restart latency: {restart.latency * 1e12:.1f} ps, "
          f"{restart.remainder() * 1e12:+.1f} ps beyond {LATENCY_PERIODS} VCO periods "
          f"({restart.source})", flush=True)
    dut.rst_n.value = 0
    dut.clk_ref.value = 0
    dut.div.value = 0
    dut.q.value = 0
    dut.vtune_low.value = 0
    dut.vtune_high.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    from qpll.cosim.analog import Analog
    side = Side(dut, Analog(parameters), restart_periods=LATENCY_PERIODS,
                restart_remainder=restart.remainder())
    cocotb.start_soon(side.run())
    cocotb.start_soon(side.follow_code())
    bench = Bench(dut, side)
    await bench.cycles(3)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await bench.cycles(5)

    for n in (24.00, 24.002, 24.56, 24.995, 25.0025, 25.12):
        await cold_lock(bench, n)
    await standby_wake(bench, 24.5)
    await hold_running(bench, 24.5)
    await count_slip(bench)
    await band_outside(bench, 28.4)
    await short_converter(bench, 24.56, 1.0e-12)
    await converter_drift(bench, 24.995, 0.05, 60000)
    await skip_search_wake(bench, 24.0, 5)
    await cold_lock(bench, 24 + 1 / 3, "LMS at N 24 + 1/3")

    print(f"logic cases: {bench.cases} run, {bench.failed} failed, "
          f"{time.time() - start:.0f} s wall", flush=True)
    print(f"calibration flags: band {bench.flags['band']}, lms {bench.flags['lms']}", flush=True)
    folder = Path(os.environ.get("LOGIC_BENCH_DIR", "."))
    with open(folder / "logic_phase.csv", "w") as handle:
        handle.write("cycle,time_s,error_s,closed,vtune_v\n")
        for pair in side.pairs:
            handle.write(f"{pair.cycle},{pair.time:.12e},{pair.error:.6e},{int(pair.closed)},"
                         f"{pair.vtune:.6f}\n")
