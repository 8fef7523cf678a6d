import heapq
import sys
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import Controls, Loop  # noqa: E402

CONTROLS = ("band", "trim", "inj_en", "inj_strength", "div_rst", "cnt_en", "cnt_clr", "bias_en", "bypass",
            "sample_delay")
OUTPUTS = CONTROLS + ("lock", "reg_rdata")
TRACED = ("lock", "cnt_en", "div_rst", "inj_en", "band", "trim", "reg_rdata")
FS = 1e-15


class UnknownOutput(AssertionError):
    pass


class ClosedLoop:
    """The logic on its reference clock with the model's circuits around it, one reference cycle at a time."""

    simulated = 0                     # reference cycles over every loop of the process

    def __init__(self, dut, params, reference_hz, seed=1, watch=0):
        self.dut = dut
        self.watch = watch            # register read every cycle
        self.loop = Loop(params, reference_hz=reference_hz, seed=seed)
        self.now = round(get_sim_time("fs"))
        self.events = []
        self.order = 0
        self.cycles = 0
        self.outputs = {}
        self.observation = None
        self.forced = {}
        self.edge_fs = None
        self.release_fs = None
        self.trace = {name: [] for name in TRACED}
        self.counts = []              # counter value the logic sees at the next rising edge
        self.errors = []              # model's free-running error against 8 fref, each cycle

        # inputs idle and known before the first edge
        for name, value in (("clk", 0), ("rst_n", 0), ("div8", 0), ("bb_sample", 0), ("bb_early", 0),
                            ("bb_late", 1), ("div_state", 0), ("cnt", 0), ("reg_addr", watch), ("reg_wdata", 0),
                            ("reg_we", 0)):
            getattr(dut, name).value = value

    # TIME
    @property
    def period_fs(self):
        return round(1.0 / (self.loop.reference_hz * FS))

    def schedule(self, time_fs, name, value):
        self.order += 1
        heapq.heappush(self.events, (int(time_fs), self.order, name, value))

    async def advance(self, end_fs):
        """Apply every scheduled input change up to end_fs, the changes due at end_fs included."""
        current = round(get_sim_time("fs"))
        while self.events and self.events[0][0] <= end_fs:
            when = max(self.events[0][0], current)
            if when > current:
                await Timer(when - current, "fs")
                current = when
            while self.events and self.events[0][0] <= current:
                _, _, name, value = heapq.heappop(self.events)
                getattr(self.dut, name).value = value
        if end_fs > current:
            await Timer(end_fs - current, "fs")
            while self.events and self.events[0][0] <= end_fs:
                _, _, name, value = heapq.heappop(self.events)
                getattr(self.dut, name).value = value
        self.now = end_fs

    # OUTPUTS
    def read_outputs(self):
        outputs = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise UnknownOutput(f"{name} reads {value} at cycle {self.cycles}")
            outputs[name] = int(value)
        return outputs

    def controls(self):
        settings = {name: self.outputs[name] for name in CONTROLS}
        settings.update(self.forced)
        return Controls(**settings)

    # DIVIDER OUTPUT
    def div8_rise(self, time_fs):
        # div8 is only counted by the loss-of-reference detector, so a 50 % duty at the reference period will do
        self.schedule(time_fs, "div8", 1)
        self.schedule(time_fs + self.period_fs // 2, "div8", 0)

    # ONE REFERENCE CYCLE
    async def cycle(self, midway=None):
        """Rising edge n, the model's period n, the falling edge and the sampler's outputs, up to edge n+1."""
        start = self.now
        period = self.period_fs
        self.dut.clk.value = 1
        await ReadOnly()
        self.edge_fs = start
        self.outputs = self.read_outputs()
        for name in TRACED:
            self.trace[name].append(self.outputs[name])

        observation = self.loop.cycle(self.controls())
        self.observation = observation
        self.counts.append(int(observation.cnt))
        self.errors.append(float(observation.frequency_error))
        for edge in observation.div8_edges:
            self.div8_rise(start + max(1, round(edge / FS)))

        # sampler outputs change at the falling edge and are taken at rising edge n+1
        fall = start + period // 2
        self.schedule(fall, "clk", 0)
        self.schedule(fall + 1, "bb_sample", int(observation.bb_sample))
        self.schedule(fall + 1, "bb_early", int(observation.bb_early))
        self.schedule(fall + 1, "bb_late", int(observation.bb_late))
        self.schedule(fall + 1, "div_state", int(observation.div_state))
        self.schedule(fall + 1, "cnt", int(observation.cnt))

        if midway is not None:
            await self.advance(start + period // 4)
            await midway(self)
        await self.advance(start + period)
        self.cycles += 1
        ClosedLoop.simulated += 1

    async def run(self, cycles, until=None):
        """Run a number of cycles, or fewer if until(self) turns true after a cycle. Returns the cycles run."""
        for count in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return count + 1
        return cycles

    # REFERENCE GAP
    async def gap(self, duration_s):
        """Stop the reference low for duration_s past where the next rising edge was due; div8 keeps running."""
        start = self.now
        observation = self.loop.gap(duration_s, self.controls())
        end = start + round(duration_s / FS)
        for edge in observation.div8_edges:
            self.div8_rise(start + max(1, round(edge / FS)))
        await self.advance(end)

    # RESET
    async def reset(self, cycles=8):
        """Hold reset for some cycles and release it a quarter period after a rising edge."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        await self.release()

    async def release(self):
        async def release(loop):
            loop.dut.rst_n.value = 1
            loop.release_fs = round(get_sim_time("fs"))
        await self.cycle(midway=release)
        self.release_cycle = self.cycles

    # REGISTERS
    async def write(self, address, data):
        """Present a write from a quarter period after a rising edge until the same point of the next cycle."""
        async def setup(loop):
            loop.dut.reg_addr.value = address
            loop.dut.reg_wdata.value = data
            loop.dut.reg_we.value = 1
        await self.cycle(midway=setup)

        async def finish(loop):
            loop.dut.reg_we.value = 0
            loop.dut.reg_addr.value = loop.watch
        await self.cycle(midway=finish)

    async def read(self, address):
        async def select(loop):
            loop.dut.reg_addr.value = address
        await self.cycle(midway=select)
        await self.cycle()
        data = self.outputs["reg_rdata"]

        async def restore(loop):
            loop.dut.reg_addr.value = loop.watch
        await self.cycle(midway=restore)
        return data

    async def watch_register(self, address):
        async def select(loop):
            loop.dut.reg_addr.value = address
        self.watch = address
        await self.cycle(midway=select)
