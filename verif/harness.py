"""The logic in Icarus closed around the edge-by-edge loop model."""

import random

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

REFERENCE_LOOKAHEAD = 20e-9
IDLE_STEP = 10e-9
Q_DELAY = 2e-9
GAIN_SETTLE_TIME = 0.16e-6
RELEASE_SETTLE_TIME = 0.64e-6

CONTROL_PORTS = dict(band="BAND", icp="ICP", frc="FRC", fsel="FSEL", en_bias="EN_BIAS",
                     en_vco="EN_VCO", en_cp="EN_CP")
WATCHED = ("BAND", "ICP", "FRC", "FSEL", "EN_BIAS", "EN_VCO", "EN_CP", "GATE", "CLR", "LOCK",
           "ERR", "REG_RDATA")


class Harness:
    """Steps the model from one REF edge to the next and the logic with it.

    LCLK toggles on every REF rising edge. The logic's outputs are read just
    after each LCLK rising edge and handed to the model at that same time, and
    fcount's value is driven on Q once GATE has fallen.
    """

    def __init__(self, dut, loop, lclk_parity=0, seed=1):
        self.dut = dut
        self.loop = loop
        self.base = get_sim_time("ps") - round(loop.time * 1e12)
        self.lclk = lclk_parity
        self.generator = random.Random(seed)

        self.events = []
        self.outputs = {}
        self.traces = {name: [] for name in WATCHED}
        self.lock_samples = []
        self.violations = []
        self.gate_start = None
        self.gate_sample = 0
        self.counts = []
        self.last_fsel_change = 0.0
        self.last_frc_change = 0.0
        self.last_icp_change = 0.0
        self.samples = 0
        self.read_only = False
        self.held = {}

    # signals

    def _ps(self, time):
        return self.base + round(time * 1e12)

    def schedule(self, time, port, value):
        self.events.append((time, port, value))

    async def start(self):
        dut = self.dut
        await Timer(1, unit="ps")
        dut.RST_N.value = 0
        dut.LCLK.value = self.lclk
        dut.FDIVL.value = self.loop.fdivl
        dut.Q.value = 0
        dut.REG_WE.value = 0
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        await Timer(1, unit="ps")
        self.read_only = False
        self.base = get_sim_time("ps") - round(self.loop.time * 1e12)
        await self._sample(self.loop.time, rising=False)

    def release_reset(self, time):
        self.schedule(time, "RST_N", 1)

    def hold(self, **controls):
        """Controls the model keeps whatever the logic drives, such as a dead oscillator."""
        self.held.update(controls)

    async def _wait_until(self, target):
        """Move simulator time to target ps, at least one step if a read ended the last one."""
        now = get_sim_time("ps")
        if target <= now and self.read_only:
            target = now + 1
        if target > now:
            await Timer(target - now, unit="ps")
            self.read_only = False

    async def _apply(self, events, stop):
        """Drive events in time order, then move on to stop."""
        for time, port, value in sorted(events, key=lambda item: item[0]):
            await self._wait_until(self._ps(time))
            getattr(self.dut, port).value = value
        await self._wait_until(self._ps(stop))

    # stepping

    def _next_reference_edge(self):
        now = self.loop.time
        edges = self.loop.reference_edges(now, now + REFERENCE_LOOKAHEAD)
        edges = [edge for edge in edges if edge > now + 1e-15]
        return edges[0] if edges else None

    async def step(self, until):
        """One REF edge, or an idle step when the reference is stopped."""
        edge = self._next_reference_edge()
        if edge is not None and edge <= until:
            stop, clocked = edge, True
        else:
            stop, clocked = min(until, self.loop.time + IDLE_STEP), False

        transitions = self.loop.advance(stop)
        due = [(time, "FDIVL", level) for time, level in transitions]
        later = []
        for event in self.events:
            (due if event[0] <= stop else later).append(event)
        self.events = later

        rising = False
        if clocked:
            self.lclk = 1 - self.lclk
            rising = self.lclk == 1
            due.append((stop, "LCLK", self.lclk))
        await self._apply(due, stop)
        # outputs move only on LCLK rising edges while LCLK runs
        if rising or not clocked:
            await self._sample(stop, rising)

    async def run_until(self, until, stop=None):
        """Run to model time until, or until stop(self) holds after a sample."""
        while self.loop.time < until - 1e-15:
            await self.step(until)
            if stop is not None and stop(self):
                return True
        return False

    async def run_cycles(self, cycles):
        target = self.samples + cycles
        await self.run_until(self.loop.time + 1e-3, stop=lambda harness: harness.samples >= target)

    # sampling

    def _read(self, port):
        value = getattr(self.dut, port).value
        if not value.is_resolvable:
            self.violations.append(f"{port} unknown at {self.loop.time * 1e6:.3f} us")
            return 0
        return int(value)

    async def _sample(self, time, rising):
        await ReadOnly()
        self.read_only = True
        lock = self._read("LOCK")
        if not self.lock_samples or self.lock_samples[-1][1] != lock or rising:
            self.lock_samples.append((time, lock))
        if self.outputs:
            self.outputs["LOCK"] = lock
            self._trace("LOCK", time, lock)
        if not rising and self.outputs:
            return

        previous = dict(self.outputs)
        now = {port: self._read(port) for port in WATCHED}
        self.outputs = now
        for port, value in now.items():
            self._trace(port, time, value)
        if not rising:
            return
        self.samples += 1

        controls = {name: now[port] for name, port in CONTROL_PORTS.items()}
        controls["frc"] = bool(controls["frc"])
        for name in ("en_bias", "en_vco", "en_cp"):
            controls[name] = bool(controls[name])
        controls.update(self.held)
        self.loop.set_controls(**controls)

        self._check(time, previous, now)
        self._fcount(time, previous, now)

    def _trace(self, port, time, value):
        trace = self.traces[port]
        if not trace or trace[-1][1] != value:
            trace.append((time, value))

    def _fcount(self, time, previous, now):
        if now["CLR"] and not previous.get("CLR", 1):
            self.schedule(time + 1e-9, "Q", 0)
        if now["GATE"] and not previous.get("GATE", 0):
            self.gate_start = time
            self.gate_sample = self.samples
        if now["GATE"]:
            # a ripple counter's outputs run freely while it counts
            self.schedule(time + 3e-9, "Q", self.generator.getrandbits(14))
        if previous.get("GATE", 0) and not now["GATE"]:
            count = self.loop.count(self.gate_start, time)
            window = self.samples - self.gate_sample
            self.counts.append(dict(start=self.gate_start, stop=time, window=window,
                                    fsel=now["FSEL"], band=now["BAND"], count=count,
                                    state=self.state()))
            self.schedule(time + 1e-9, "Q", self.generator.getrandbits(14))
            self.schedule(time + Q_DELAY, "Q", count % 2**14)

    def _check(self, time, previous, now):
        """Order of forcing, counting and pump release."""
        if not previous:
            return
        if now["FSEL"] != previous["FSEL"]:
            self.last_fsel_change = time
        if now["FRC"] != previous["FRC"]:
            self.last_frc_change = time
        if now["ICP"] != previous["ICP"]:
            self.last_icp_change = time
        if now["FSEL"] != 0 and not now["FRC"]:
            self.violations.append(f"FSEL {now['FSEL']} with FRC low at {time * 1e6:.3f} us")
        if now["GATE"] and now["CLR"]:
            self.violations.append(f"GATE with CLR high at {time * 1e6:.3f} us")
        if now["GATE"] and not previous["GATE"] and now["FSEL"] != 0:
            settled = time - max(self.last_fsel_change, self.last_frc_change)
            if settled < GAIN_SETTLE_TIME:
                self.violations.append(f"gain count started {settled * 1e6:.2f} us after the "
                                       f"forced tap changed, at {time * 1e6:.3f} us")
        if previous["FRC"] and not now["FRC"]:
            if now["FSEL"] != 0 or time - self.last_fsel_change < RELEASE_SETTLE_TIME:
                self.violations.append(f"pump released before VTUNE settled at mid-rail, "
                                       f"at {time * 1e6:.3f} us")
            if not now["EN_CP"]:
                self.violations.append(f"FRC released with the pump disabled at {time * 1e6:.3f} us")
            if time - self.last_icp_change < RELEASE_SETTLE_TIME:
                self.violations.append(f"pump released {(time - self.last_icp_change) * 1e9:.0f} ns after "
                                       f"ICP changed, at {time * 1e6:.3f} us")
        if not now["FRC"] and not previous["FRC"]:
            for port in ("ICP", "BAND"):
                if now[port] != previous[port]:
                    self.violations.append(f"{port} changed with the pump running at "
                                           f"{time * 1e6:.3f} us")

    def state(self):
        """The sequencer's state code, as the STATUS register shows it."""
        return int(self.dut.sequencer.state.value)

    # register bus

    async def read_register(self, address):
        time = self.loop.time
        self.schedule(time + 1e-9, "REG_ADDR", address)
        await self.run_cycles(3)
        return self.outputs["REG_RDATA"]

    async def write_register(self, address, data):
        time = self.loop.time
        for port, value in (("REG_ADDR", address), ("REG_WDATA", data), ("REG_WE", 1)):
            self.schedule(time + 1e-9, port, value)
        await self.run_cycles(1)
        self.schedule(self.loop.time + 1e-9, "REG_WE", 0)
        await self.run_cycles(1)

    # results

    def first_rise(self, port, after=0.0):
        for time, value in self.traces[port]:
            if time >= after and value:
                return time
        return None

    def first_fall(self, port, after=0.0):
        for time, value in self.traces[port]:
            if time >= after and not value:
                return time
        return None
