"""Cold lock and relock cases at one corner's parameters"""

import json
import math
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

from qpll.cosim.analog import Analog
from qpll.cosim.bench import Bench
from qpll.cosim.parameters import load
from qpll.cosim.settling import CASE_FIELDS, RECORD_FIELDS
from qpll.cosim.side import PERIOD, Side

SETTLE_BEFORE = 400
ATTEMPTS = 8


class Cases:
    """The case table and the closed-loop record of every case."""

    def __init__(self, bench):
        self.bench = bench
        self.rows = []
        self.record = []

    def add(self, name, kind, n, start, start_cycle, offset, carry=-1, standby=0.0, droop=0.0,
            lock_cycles=-1):
        side = self.bench.side
        pairs = [pair for pair in side.pairs if pair.closed and pair.cycle > start_cycle]
        self.rows.append({"case": name, "kind": kind, "n": n, "start_s": start,
                          "end_s": side.now, "offset_s": offset, "carry": carry,
                          "standby_s": standby, "droop_v": droop, "lock_cycles": lock_cycles,
                          "code_misses": side.code_misses})
        self.record += [(name, pair.cycle, pair.time, pair.error) for pair in pairs]

    def save(self, folder):
        with open(folder / "cases.csv", "w") as handle:
            handle.write(",".join(CASE_FIELDS) + "\n")
            for row in self.rows:
                handle.write(",".join(_text(row[name]) for name in CASE_FIELDS) + "\n")
        with open(folder / "record.csv", "w") as handle:
            handle.write(",".join(RECORD_FIELDS) + "\n")
            for name, cycle, moment, error in self.record:
                handle.write(f"{name},{cycle},{moment:.12e},{error:.6e}\n")


def _text(value):
    return f"{value:.9e}" if isinstance(value, float) else str(value)


async def write_at(bench, address, value):
    """Register write that returns the time and reference cycle at which it was driven."""
    dut = bench.dut
    await FallingEdge(dut.clk_ref)
    moment, cycle = bench.side.now, bench.side.cycle
    dut.addr.value = address
    dut.wdata.value = value & 0xFFFF
    dut.we.value = 1
    await FallingEdge(dut.clk_ref)
    dut.we.value = 0
    return moment, cycle


async def reset(bench):
    dut = bench.dut
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 0
    await bench.cycles(3)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await bench.cycles(5)


async def start(bench, n):
    """Registers written as for a cold start, and the time of the run bit's write."""
    await bench.cold_registers(n)
    return await write_at(bench, 0, 1)


async def run_for(bench, count, since):
    """Lock flag within count reference cycles of cycle since, or None, running all of them."""
    locked = await bench.wait_lock(count)
    await bench.cycles(max(0, count - (bench.side.cycle - since)))
    return locked


def watch(side):
    side.watch = True
    side.code_misses = side.p_misses = 0


async def cold_lock(bench, cases, n, offset, count):
    side = bench.side
    side.parameters.restart_offset = offset
    name = f"cold_{n:g}_{offset * 1e12:+.0f}ps"
    await reset(bench)
    moment, cycle = await start(bench, n)
    side.watch = False
    side.code_misses = -1
    locked = await run_for(bench, count, cycle)
    live = await bench.read(14)
    gain = await bench.read(15)
    cases.add(name, "cold", n, moment, cycle, offset,
              lock_cycles=locked if locked is not None else -1)
    print(f"  cold lock at N {n:g}, restart offset {offset * 1e12:+.1f} ps: lock flag after "
          f"{locked} cycles, band {(live >> 8) & 15}, gain {gain}, vtune "
          f"{side.analog.vtune():.4f} V", flush=True)


async def relock(bench, cases, n, offsets, standby_cycles, count, limit):
    """Cold lock at n within limit cycles, then standby for standby_cycles and wake for count
    cycles, until both carry values have woken at each restart offset."""
    side = bench.side
    dut = bench.dut
    await reset(bench)
    await start(bench, n)
    locked = await bench.wait_lock(limit)
    print(f"  cold lock at N {n:g} ahead of standby: lock flag after {locked} cycles", flush=True)
    attempt = 0
    for offset in offsets:
        side.parameters.restart_offset = offset
        seen = set()
        while len(seen) < 2 and attempt < ATTEMPTS * len(offsets):
            await bench.cycles(SETTLE_BEFORE + attempt)
            attempt += 1
            held = side.analog.vtune()
            asleep, _ = await write_at(bench, 0, 3)
            await bench.cycles(4)
            carry = int(dut.fraction.carry.value)
            await bench.cycles(standby_cycles)
            droop = side.analog.vtune() - held
            woken, cycle = await write_at(bench, 0, 1)
            watch(side)
            again = await run_for(bench, count, cycle)
            print(f"  wake at N {n:g}, carry {carry}, restart offset {offset * 1e12:+.1f} ps: "
                  f"standby {(woken - asleep) * 1e6:.2f} us, vtune moved {droop * 1e3:+.3f} mV, "
                  f"lock flag after {again} cycles, {side.code_misses} code changes inside "
                  "a conversion", flush=True)
            if carry in seen:
                continue
            seen.add(carry)
            cases.add(f"relock_{n:g}_c{carry}_{offset * 1e12:+.0f}ps", "relock", n, woken, cycle,
                      offset, carry, woken - asleep, droop,
                      again if again is not None else -1)


@cocotb.test()
async def lock_rows(dut):
    """Cold lock at each ratio and offset, then standby and wake."""
    wall = time.time()
    folder = Path(os.environ["COSIM_DIR"])
    setup = json.loads(Path(os.environ["COSIM_SETUP"]).read_text())
    parameters, source = load(os.environ["COSIM_PARAMETERS"], folder=folder)
    print(f"model parameters: {source}", flush=True)
    analog = Analog(parameters)
    analog.standby_leakage = float(setup["standby_leakage"])
    for name in ("rst_n", "clk_ref", "div", "q", "vtune_low", "vtune_high", "addr", "wdata", "we"):
        getattr(dut, name).value = 0
    side = Side(dut, analog, restart_periods=int(setup["latency_periods"]),
                restart_remainder=float(setup["restart_remainder_s"]))
    cocotb.start_soon(side.run())
    cocotb.start_soon(side.follow_code())
    bench = Bench(dut, side)
    cases = Cases(bench)
    await bench.cycles(3)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await bench.cycles(5)

    for n, offset in setup["cold"]:
        await cold_lock(bench, cases, float(n), float(offset), int(setup["cold_cycles"]))
    standby_cycles = math.ceil(float(setup["standby_s"]) / PERIOD)
    await relock(bench, cases, float(setup["relock_n"]), [float(v) for v in setup["offsets"]],
                 standby_cycles, int(setup["relock_cycles"]), int(setup["cold_cycles"]))

    cases.save(folder)
    print(f"lock rows: {len(cases.rows)} cases, {side.unknown} unknown output reads, "
          f"{time.time() - wall:.0f} s wall", flush=True)
    assert side.unknown == 0, "pll_core drove an unknown output"
