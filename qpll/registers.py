"""Register writes of a transistor bench"""

import subprocess

from qpll.ngspice import ROOT, SimulationError

ADDRESS = {
    "control": 0, "divider": 1, "frac_low": 2, "frac_high": 3, "band": 4, "gain": 5, "step": 6,
    "trims": 7, "bias_wait": 8, "settle_wait": 9, "servo_wait": 10, "lms_train": 11,
    "wake_wait": 12, "status": 13, "live_trim": 14, "live_gain": 15,
}
RESET = {"divider": 24 | 4 << 8, "frac_low": 0x5c29, "frac_high": 0x8f, "band": 8, "gain": 521,
         "trims": 2 | 32 << 8, "bias_wait": 63, "settle_wait": 250, "servo_wait": 125,
         "lms_train": 500, "wake_wait": 19}

RUN, STANDBY, SKIP_SEARCH, SKIP_LMS = 1, 2, 4, 8
LATENCY = 4
FRACTION_BITS = 24

ADDRESS_PINS = [f"addr{bit}" for bit in range(3, -1, -1)]
DATA_PINS = [f"wdata{bit}" for bit in range(15, -1, -1)]
READ_PINS = [f"rdata{bit}" for bit in range(15, -1, -1)]
PINS = ADDRESS_PINS + DATA_PINS + ["we"] + READ_PINS


def fraction_words(n):
    """Integer part and 24-bit fraction of a division ratio."""
    if not 24.0 <= n <= 25.12:
        raise ValueError(f"N = {n} lies outside 24.00 to 25.12")
    nint = int(n)
    frac = round((n - nint) * 2**FRACTION_BITS)
    if frac == 2**FRACTION_BITS:
        nint, frac = nint + 1, 0
    return nint, frac


def converter_code(gain, residue=0):
    """Converter code that the accumulator gives for a residue (24 bits) and a gain in quarter
    steps a VCO period: the gain times what is left of the period, rounded, held to 8 bits."""
    if not 0 <= gain < 1024 or not 0 <= residue < 2**FRACTION_BITS:
        raise ValueError(f"gain {gain} or residue {residue} out of range")
    steps = (gain * (2**FRACTION_BITS - residue) + 2**25) >> 26
    return min(steps, 255)


def preset_writes(n, band, gain, bias_wait, control=SKIP_SEARCH | SKIP_LMS, waits=(), icp=2,
                  trim=32):
    """Writes in order for a start with search and LMS skipped, as the chip makes them.

    The first write stops the sequencer, which leaves reset running, so that the skip bits are
    taken in OFF. Every register is written, at its reset value too, so that the number of writes
    and with it the sequencer's timing do not depend on the values.
    """
    if (not 0 <= band < 16 or not 0 <= gain < 1024 or not 0 <= bias_wait < 2**16
            or not 0 <= icp < 4 or not 0 <= trim < 64):
        raise ValueError(f"band {band}, gain {gain}, bias wait {bias_wait}, icp {icp} or trim "
                         f"{trim} out of range")
    nint, frac = fraction_words(n)
    wanted = [("divider", nint | LATENCY << 8), ("frac_low", frac & 0xffff),
              ("frac_high", frac >> 16), ("band", band), ("gain", gain),
              ("trims", icp | trim << 8),
              ("bias_wait", bias_wait)] + list(waits)
    writes = [("control", control & ~RUN)]
    writes += wanted
    writes.append(("control", control | RUN))
    return writes


def at_cycles(writes, first_cycle):
    """(cycle, register, value) of writes taken one a cycle from reference edge first_cycle on."""
    return [(first_cycle + index, name, value) for index, (name, value) in enumerate(writes)]


def source_text(writes, edge_time, half_period):
    """d_source table that puts each (cycle, register, value) on the pins from half a period
    before its reference edge until half a period after it."""
    def states(address, data, enable):
        bits = [(address >> bit) & 1 for bit in range(3, -1, -1)]
        bits += [(data >> bit) & 1 for bit in range(15, -1, -1)]
        bits.append(enable)
        return " ".join(f"{bit}s" for bit in bits)

    cycles = [cycle for cycle, _, _ in writes]
    if not writes or cycles != sorted(set(cycles)) or cycles[0] < 1:
        raise ValueError("register writes need rising, distinct cycles from 1 on")
    lines = ["* register writes, one a reference cycle at most", f"0.0 {states(0, 0, 0)}"]
    for index, (cycle, name, value) in enumerate(writes):
        if name not in ADDRESS or not 0 <= value < 2**16:
            raise ValueError(f"no register write {name} = {value}")
        lines.append(f"{edge_time(cycle) - half_period:.6e} {states(ADDRESS[name], value, 1)}")
        if index + 1 == len(writes) or writes[index + 1][0] != cycle + 1:
            lines.append(f"{edge_time(cycle) + half_period:.6e} {states(0, 0, 0)}")
    return "\n".join(lines) + "\n"


def source_lines(file_name):
    """Deck lines of the register source on the top level's write pins."""
    pins = " ".join(ADDRESS_PINS + DATA_PINS + ["we"])
    return [f"Aregisters [{pins}] register_writes",
            f'.model register_writes d_source(input_file="{file_name}")']


def compile_core(folder):
    """Compile pll_core into folder/pll_core.vvp, the image that spice/pll.sp loads."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "pll_core.vvp"), "-s", "pll_core",
               "-c", str(ROOT / "rtl/pll_core.f")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")
