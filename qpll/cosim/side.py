"""Analog side stepped at every reference and divider edge"""

import bisect
import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

PERIOD = 8e-9
PICOSECOND = 1e-12
READ_PERIODS = 2
MARGIN = 50
CLOCK_TO_OUTPUT = 100e-12
# A running chain held through its enable forces its output high. On the chain alone (tap buffer
# and the four cells from a 3.14 GHz source, ratio 24, schematic, typ) div rose 0.54 ns after the
# enable fell and fell 1.0 ns after the release, with no rising edge at the release.
HOLD_EDGE = 540e-12
RELEASE_FALL = 1.0e-9


class Pair:
    """One compared pair of a converted reference edge and its divider edge."""

    __slots__ = ("cycle", "time", "error", "closed", "vtune")

    def __init__(self, cycle, time, error, closed, vtune):
        self.cycle = cycle
        self.time = time
        self.error = error
        self.closed = closed
        self.vtune = vtune


class Side:
    """Drives clk_ref, div and q of pll_core from the analog model, and reads its outputs."""

    def __init__(self, dut, analog, restart_periods=0, restart_remainder=0.0):
        self.dut = dut
        self.analog = analog
        self.parameters = analog.parameters
        self.restart_periods = restart_periods
        self.restart_remainder = restart_remainder
        self.held = False
        self.now = 0.0
        self.hdl_ps = 0
        self.events = {"ref_rise": PERIOD}
        self.controls = {}
        self.unknown = 0
        self.cycle = 0
        self.running = False
        self.count = None
        self.last_count = 0.0
        self.ref_index = 0
        self.div_index = 0
        self.dtc_times = {}
        self.div_times = []
        self.sample_index = 0
        self.p_at_edge = 0
        self.code_changes = []
        self.dtc_rise = None
        self.pairs = []
        self.restarts = 0
        self.held_edges = 0
        self.first_closed = None
        self.swallow = 0
        self.watch = False
        self.p_misses = 0
        self.code_misses = 0

    # Logic outputs
    def read(self):
        dut = self.dut
        names = ("en_dtc", "en_div", "en_cp", "vco_sleep", "preset_low", "preset_high", "band",
                 "trim", "code", "p")
        # An unknown output bit keeps its last known value and is counted, so that a case fails
        # on it instead of the whole bench stopping
        controls = {}
        for name in names:
            try:
                controls[name] = int(getattr(dut, name).value)
            except ValueError:
                self.unknown += 1
                controls[name] = self.controls.get(name, 0)
        self.controls = controls
        return self.controls

    def apply(self):
        controls = self.controls
        analog = self.analog
        analog.awake = not controls["vco_sleep"]
        if controls["band"] not in analog.curves:
            raise RuntimeError(f"no tuning curve for band {controls['band']}")
        analog.band = controls["band"]
        low, high = controls["preset_low"], controls["preset_high"]
        if low and high:
            analog.hold(self.parameters.preset_voltage)
        elif low:
            analog.hold(0.40)
        elif high:
            analog.hold(0.80)
        elif analog.preset is not None:
            analog.hold(None)
        if not controls["en_cp"]:
            analog.detector_off()
        if not controls["en_div"] or not analog.awake:
            self.stop()

    def stop(self):
        """Hold the chain. A chain held from running forces div high, which gives a rising edge
        unless div is high already, and keeps it high until the release."""
        if self.running:
            self.events.pop("div_fall", None)
            if not int(self.dut.div.value):
                self.events["held_edge"] = self.now + HOLD_EDGE
            self.held = True
        self.running = False
        self.count = None
        self.events.pop("p_read", None)
        self.events.pop("sample", None)

    def on_held_edge(self):
        self.dut.div.value = 1
        self.held_edges += 1

    def on_release_fall(self):
        self.dut.div.value = 0

    # Code pipeline
    async def follow_code(self):
        while True:
            await self.dut.code.value_change
            self.code_changes.append(self.now_ps())

    def now_ps(self):
        return get_sim_time("ps")

    def judge_code(self):
        """Count code changes of the last reference period that fell where the converter reads
        the code: from the rising edge of ref until its converted edge, less MARGIN for the
        delay of clk_div, and from the falling edge of the converter's output to the next rising
        edge of ref."""
        changes, self.code_changes = self.code_changes, []
        if not self.watch or self.dtc_rise is None:
            return
        rise, converted = (round(value / PICOSECOND) for value in self.dtc_rise)
        fall = converted + round(PERIOD / 2 / PICOSECOND)
        for moment in changes:
            if rise <= moment < converted - MARGIN or fall <= moment:
                self.code_misses += 1

    # Event loop
    async def run(self):
        while True:
            name, when = min(self.events.items(), key=lambda item: item[1])
            span = when - self.now
            if self.running and self.count is not None:
                hit = self.analog.reach(self.count, span)
                if hit is not None:
                    name, when, span = "div", self.now + hit, hit
            self.analog.advance(span)
            self.now = when
            if name == "div":
                self.analog.phase = self.count
            else:
                del self.events[name]
            target = round(when / PICOSECOND)
            if target > self.hdl_ps:
                await Timer(target - self.hdl_ps, unit="ps")
                self.hdl_ps = target
            getattr(self, "on_" + name)()
            if math.isfinite(self.analog.reset_at):
                self.events["reset"] = self.analog.reset_at
            else:
                self.events.pop("reset", None)

    # Reference
    def on_ref_rise(self):
        self.dut.clk_ref.value = 1
        self.cycle += 1
        self.events["ref_rise"] = self.now + PERIOD
        self.events["ref_fall"] = self.now + PERIOD / 2
        self.read()
        self.apply()
        self.judge_code()
        if self.controls["en_dtc"]:
            self.dtc_rise = (self.now, self.now + self.analog.delay(self.controls["code"]))
            self.events["dtc"] = self.dtc_rise[1]
        else:
            self.dtc_rise = None

    # Read the outputs launched on the falling edge once they have left their flip-flops, so that
    # a divider edge ahead of the next rising edge already sees the pump enabled
    def on_ref_fall(self):
        self.dut.clk_ref.value = 0
        self.events["controls"] = self.now + CLOCK_TO_OUTPUT

    def on_controls(self):
        self.read()
        self.apply()

    # Converted reference edge, restart and detector
    def on_dtc(self):
        controls = self.controls
        if controls["en_div"] and not self.running and self.analog.awake:
            self.restart()
            return
        if not self.running:
            return
        self.ref_index += 1
        self.dtc_times[self.ref_index] = self.now
        self.dtc_times.pop(self.ref_index - 8, None)
        if controls["en_cp"]:
            self.analog.reference_edge(self.now)
        if self.div_index >= self.ref_index:
            self.pair(self.ref_index)
        self.sample_index = self.ref_index
        self.events["sample"] = self.now + PERIOD / 2

    def restart(self):
        """The restart cell releases the divider on this converted edge with the count that p
        holds. The first divider edge comes that count of VCO periods later, plus the cell's
        latency and the restart offset about it. The latency's whole periods follow the
        oscillator, and the remainder is taken as a fixed time. The release gives no edge on
        div."""
        lag = self.restart_remainder + self.parameters.restart_offset
        self.running = True
        self.ref_index = 0
        self.div_index = 0
        self.dtc_times = {}
        self.div_times = []
        self.restarts += 1
        self.first_closed = None
        self.last_count = (self.analog.phase + self.restart_periods
                           + lag * self.analog.frequency())
        self.count = self.last_count + 16 + int(self.dut.p.value)
        self.events.pop("held_edge", None)
        if self.held:
            self.held = False
            self.events["release_fall"] = self.now + RELEASE_FALL

    def on_reset(self):
        self.analog.detector_reset()

    # Divider
    def on_div(self):
        self.last_count = self.count
        self.count = None
        vco_period = 1 / self.analog.frequency()
        self.events["p_read"] = self.now + READ_PERIODS * vco_period
        self.p_at_edge = int(self.dut.p.value)
        if self.swallow:
            self.swallow -= 1
            return
        self.dut.div.value = 1
        self.events["div_fall"] = self.now + vco_period
        self.div_index += 1
        self.div_times.append(self.now)
        if self.controls["en_cp"]:
            self.analog.divider_edge(self.now)
        if self.div_index <= self.ref_index:
            self.pair(self.div_index)

    def on_div_fall(self):
        self.dut.div.value = 0

    def on_p_read(self):
        p = int(self.dut.p.value)
        if self.watch and p != self.p_at_edge:
            self.p_misses += 1
        if self.running:
            self.count = self.last_count + 16 + p

    # Sampler
    def on_sample(self):
        """q = 1 when divider edge k came before the sampling instant of converted edge k.

        The instant lies the sampler offset plus (trim - 32) trim steps after the converted edge,
        so a higher code reads more edges as early.
        """
        index = self.sample_index
        if not self.running or index not in self.dtc_times:
            return
        threshold = (self.parameters.sampler_offset
                     + (self.controls["trim"] - 32) * self.parameters.trim_step)
        before = bisect.bisect_left(self.div_times, self.dtc_times[index] + threshold)
        self.dut.q.value = 1 if (before - index) % 2 == 0 else 0

    def pair(self, index):
        if index not in self.dtc_times:
            return
        error = self.div_times[index - 1] - self.dtc_times[index]
        closed = bool(self.controls["en_cp"])
        entry = Pair(self.cycle, self.now, error, closed, self.analog.vtune())
        self.pairs.append(entry)
        if closed and self.first_closed is None:
            self.first_closed = entry
