"""Edge-by-edge model of the loop.

Between events the filter, the force path and the oscillator phase are
solved exactly in the filter's modal form, which is its matrix exponential.
Each comparison delivers the pump's measured charge for its edge error.
While UP or DN is on alone, that charge follows the table as the pulse
widens, so VCP rises through the pulse as it does in the circuit and a long
pulse in acquisition meets the rails. The rest, which holds the table's
charge at zero error, is delivered when the reset ends. Over one step the
scaling of the charge to VCP is held at its value at the start of the step
and the oscillator frequency is taken as affine in VTUNE, from its local
gain, so steps are kept short (PULSE_STEP while UP or DN is on, MAX_STEP
otherwise).
"""

import bisect
import heapq
import math

import numpy as np

from model import filter as loop_filter
from model.charge import Table
from model.oscillator import Oscillator
from model.params import check

MAX_STEP = 2.5e-9
PULSE_STEP = 0.1e-9
HISTORY = 100e-6
TOLERANCE = 1e-17
CONTROLS = ("band", "icp", "frc", "fsel", "en_bias", "en_vco", "en_cp")


class Pump:
    """Charge per comparison from the measured table, and the DC currents that scale it.

    The table was taken at one code and VCP. For another code and VCP its
    charge is scaled by the DC current there over the DC current at the
    table's code and VCP.
    """

    def __init__(self, params):
        pump = params["pump"]
        vdd = float(params["corner"]["vdd"])
        codes = np.asarray(pump["codes"], dtype=float)
        vcp = np.asarray(pump["vcp"], dtype=float)
        up = np.asarray(pump["up"], dtype=float) / codes[:, None]
        down = np.asarray(pump["down"], dtype=float) / codes[:, None]

        # the up source has no headroom at VDD and the down source none at VSS
        self.grid = np.linspace(0.0, vdd, 601)
        rails = np.concatenate(([0.0], vcp, [vdd]))
        self.up = np.zeros((64, self.grid.size))
        self.down = np.zeros((64, self.grid.size))
        for code in range(1, 64):
            unit_up = np.array([np.interp(code, codes, up[:, k]) for k in range(vcp.size)])
            unit_down = np.array([np.interp(code, codes, down[:, k]) for k in range(vcp.size)])
            self.up[code] = np.interp(self.grid, rails, np.concatenate(([unit_up[0]], unit_up, [0.0])) * code)
            self.down[code] = np.interp(self.grid, rails,
                                        np.concatenate(([0.0], unit_down, [unit_down[-1]])) * code)
        self.table = Table(pump["table"])
        self.reference = {side: self.dc(self.table.code, self.table.vcp, side) for side in ("up", "down", None)}

    def dc(self, code, vcp, side=None):
        """DC current of the up or the down side at VCP, or their mean."""
        up = float(np.interp(vcp, self.grid, self.up[code]))
        down = float(np.interp(vcp, self.grid, self.down[code]))
        return {"up": up, "down": down, None: 0.5 * (up + down)}[side]

    def scale(self, code, vcp, side=None):
        """The table's charge at code and VCP over its charge as measured."""
        return self.dc(code, vcp, side) / self.reference[side]

    def gain(self, code, vcp):
        """Charge per second of edge error about zero error at code and VCP, the loop's Icp in lock."""
        return self.table.gain() * self.scale(code, vcp)


class Mode:
    """Eigenvectors of the filter with a given conductance from VCP to ground."""

    def __init__(self, values, conductance):
        matrix = loop_filter.state_matrix(values, conductance)
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 0:
            raise ValueError("the filter matrix has complex eigenvalues")
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)


class Segment:
    """dx/dt = A x + drive and dphase/dt = rate + gain VTUNE, solved in closed form."""

    def __init__(self, mode, state, drive, phase, rate, gain):
        self.rates = mode.rates.tolist()
        self.vectors = mode.vectors.tolist()
        self.start = (mode.inverse @ state).tolist()
        self.drive = (mode.inverse @ drive).tolist()
        self.phase = phase
        self.rate = rate
        self.gain = gain

    def at(self, elapsed):
        modal = []
        integral = []
        for rate, start, drive in zip(self.rates, self.start, self.drive):
            z = rate * elapsed
            if abs(z) < 1e-5:
                first = 1 + z / 2 + z * z / 6
                second = 0.5 + z / 6 + z * z / 24
            else:
                growth = math.expm1(z)
                first = growth / z
                second = (growth - z) / (z * z)
            modal.append((1 + z * first) * start + drive * first * elapsed)
            integral.append(start * first * elapsed + drive * second * elapsed * elapsed)
        state = np.array([sum(v * m for v, m in zip(row, modal)) for row in self.vectors])
        vtune_integral = sum(v * i for v, i in zip(self.vectors[2], integral))
        return state, self.phase + self.rate * elapsed + self.gain * vtune_integral

    def reach(self, target, limit):
        """Elapsed time at which the phase reaches target, within [0, limit]."""
        state, phase = self.at(0.0)
        elapsed = min(limit, max(0.0, (target - phase) / (self.rate + self.gain * state[2])))
        for _ in range(10):
            state, phase = self.at(elapsed)
            correction = (phase - target) / (self.rate + self.gain * state[2])
            elapsed = min(limit, max(0.0, elapsed - correction))
            if abs(correction) < TOLERANCE:
                break
        return elapsed


class Loop:
    """The loop around the logic's control outputs, edge by edge.

    Time starts at 0 with every enable low, the filter discharged (VTUNE
    0 V unless vtune is given) and the first REF edge half a reference
    period in.
    """

    def __init__(self, params, reference_hz=200e6, vtune=0.0, reference_phase=0.5,
                 oscillator_phase=0.25):
        self.params = check(params)
        self.values = loop_filter.check(params["filter"])
        self.vdd = float(params["corner"]["vdd"])
        self.oscillator = Oscillator(params)
        self.pump = Pump(params)
        self.pfd = {key: float(value) for key, value in params["pfd"].items()}
        self.delays = {key: float(value) for key, value in params["delays"].items()}
        self.force_voltage = [float(v) for v in params["force"]["voltage"]]
        self.force_resistance = [float(r) for r in params["force"]["resistance"]]
        self.b = loop_filter.input_vector(self.values)

        self.time = 0.0
        self.state = np.full(3, float(vtune))
        self.phase = float(oscillator_phase)
        self.initial_phase = self.phase
        self.pruned = False
        self.next_target = 16.0 * (math.floor(self.phase / 16.0) + 1)
        self.controls = dict(band=0, icp=0, frc=False, fsel=0, en_bias=False, en_vco=False,
                             en_cp=False)
        self.factor = 1.0
        self.stuck = None

        self.reference = [(0.0, float(reference_phase), None)]
        self.reference_done = math.floor(reference_phase)
        self.dropped = []
        self.set_reference(reference_hz)

        self.up = False
        self.down = False
        self.resetting = False
        self.pulse = None
        self.events = []
        self.modes = {}
        self.order = 0
        self.transitions = []
        self.history = []
        self.history_start = []

    # controls

    def set_controls(self, **controls):
        for name, value in controls.items():
            if name not in CONTROLS:
                raise ValueError(f"unknown control {name!r}")
            if name in ("band", "icp", "fsel"):
                top = {"band": 127, "icp": 63, "fsel": 3}[name]
                if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
                    raise ValueError(f"{name} = {value!r} is outside 0..{top}")
                if name == "band" and int(value) != self.controls["band"]:
                    self.stuck = None
                self.controls[name] = int(value)
            else:
                self.controls[name] = bool(value)

    def set_reference(self, hz):
        if hz is not None and not (math.isfinite(hz) and hz > 0):
            raise ValueError(f"reference frequency {hz!r} is not positive")
        phase = self._reference_phase(self.time)
        if self.reference[-1][0] == self.time:
            self.reference.pop()
        self.reference.append((self.time, phase, None if hz is None else float(hz)))

    def drop_reference(self, start, stop):
        """REF edges in [start, stop) are missing, while the reference phase runs on.

        One missing edge is an interval around that edge alone, and a gap of
        the reference is an interval as long as the gap.
        """
        if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
            raise ValueError(f"[{start!r}, {stop!r}) is not an interval of time")
        if start < self.time:
            raise ValueError(f"cannot drop edges before the model's time {self.time}")
        self.dropped.append((float(start), float(stop)))

    def _missing(self, time):
        return any(start <= time < stop for start, stop in self.dropped)

    def scale_frequency(self, factor, stuck=False):
        """Oscillator frequency times factor from now on.

        With stuck, the oscillator is held at factor times its present
        frequency whatever VTUNE does, until the next band change or call.
        """
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"frequency factor {factor!r} is not positive")
        if stuck:
            present = self.factor * self.oscillator.frequency(self.controls["band"], self.vtune)
            if self.stuck is not None:
                present = self.stuck
            self.stuck = float(factor) * present
        else:
            self.stuck = None
            self.factor = float(factor)

    # present values

    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def vcp(self):
        return float(self.state[0])

    @property
    def running(self):
        return self.controls["en_bias"] and self.controls["en_vco"]

    @property
    def pumping(self):
        return self.controls["en_bias"] and self.controls["en_cp"] and not self.controls["frc"]

    @property
    def frequency(self):
        if not self.running:
            return 0.0
        if self.stuck is not None:
            return self.stuck
        return self.factor * self.oscillator.frequency(self.controls["band"], self.vtune)

    @property
    def fdivl(self):
        return int((self.phase % 32.0) >= 16.0)

    # reference

    def _reference_phase(self, time):
        index = bisect.bisect_right([piece[0] for piece in self.reference], time) - 1
        start, phase, hz = self.reference[max(index, 0)]
        return phase if hz is None else phase + (time - start) * hz

    def _next_reference_edge(self):
        start, phase, hz = self.reference[-1]
        if hz is None:
            return math.inf
        return start + (self.reference_done + 1 - phase) / hz

    def reference_edges(self, start, stop):
        """REF rising edges in [start, stop); past the present time the present reference holds."""
        if stop < start:
            raise ValueError("stop is before start")
        edges = []
        pieces = self.reference
        for index, (begin, phase, hz) in enumerate(pieces):
            end = pieces[index + 1][0] if index + 1 < len(pieces) else math.inf
            if hz is None:
                continue
            low, high = max(start, begin), min(stop, end)
            if low >= high:
                continue
            first = math.ceil(phase + (low - begin) * hz - 1e-9)
            while True:
                time = begin + (first - phase) / hz
                if time >= high:
                    break
                if time >= low and not self._missing(time):
                    edges.append(time)
                first += 1
        return edges

    # stepping

    def _mode(self, conductance):
        if conductance not in self.modes:
            self.modes[conductance] = Mode(self.values, conductance)
        return self.modes[conductance]

    def _segment(self, span):
        """Linear system from the present time over the next span, and the table's charge
        per second that it delivers."""
        conductance = 0.0
        drive = 0.0
        rate = 0.0
        pulse = self.pulse
        if self.pumping and pulse is not None and not self.resetting and self.up != self.down and span > 0:
            sign = 1.0 if pulse["side"] == "up" else -1.0
            width = self.time - pulse["start"]
            rate = (self.pump.table.charge(sign * (width + span))
                    - self.pump.table.charge(sign * width)) / span
            drive = rate * self.pump.scale(self.controls["icp"], self.state[0], pulse["side"])
        if self.controls["frc"]:
            select = self.controls["fsel"]
            conductance = 1 / self.force_resistance[select]
            drive += conductance * self.force_voltage[select]
        frequency = gain = 0.0
        if self.running and self.stuck is not None:
            frequency = self.stuck
        elif self.running:
            band = self.controls["band"]
            vtune = self.state[2]
            gain = self.factor * self.oscillator.gain(band, vtune)
            frequency = self.factor * self.oscillator.frequency(band, vtune) - gain * vtune
        segment = Segment(self._mode(conductance), self.state, self.b * drive, self.phase, frequency, gain)
        return segment, rate

    def _schedule(self, time, kind):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, kind))

    def advance(self, until):
        """Step to until; return the FDIVL transitions (time, level) in (time, until]."""
        if not until >= self.time:
            raise ValueError(f"cannot advance from {self.time} back to {until}")
        while self.time < until:
            longest = PULSE_STEP if self.pumping and (self.up or self.down) else MAX_STEP
            stop = min(until, self.time + longest, self._next_reference_edge())
            if self.events:
                stop = min(stop, self.events[0][0])
            segment, rate = self._segment(stop - self.time)
            elapsed = stop - self.time
            state, phase = segment.at(elapsed)
            crossed = self.running and phase >= self.next_target
            if crossed:
                elapsed = segment.reach(self.next_target, elapsed)
                state, phase = segment.at(elapsed)
                phase = self.next_target
                stop = self.time + elapsed
            if elapsed > 0:
                self.history.append((self.time, stop, segment))
                self.history_start.append(self.time)
            if rate:
                self.pulse["consumed"] += rate * elapsed
            self.time = stop
            self.state = state
            self.phase = float(phase)
            if crossed:
                self._divider_edge()
            edge = self._next_reference_edge()
            if edge <= self.time:
                self.reference_done += 1
                if not self._missing(edge):
                    self._schedule(self.time + self.delays["reference"] + self.pfd["up_delay"], "up")
            while self.events and self.events[0][0] <= self.time:
                _, _, kind = heapq.heappop(self.events)
                self._handle(kind)
        self._prune()
        done = [item for item in self.transitions if item[0] <= until]
        self.transitions = [item for item in self.transitions if item[0] > until]
        return done

    def _divider_edge(self):
        target = self.next_target
        self.next_target += 16.0
        rising = (target % 32.0) == 16.0
        self.transitions.append((self.time + self.delays["logic"], int(rising)))
        if rising:
            self._schedule(self.time + self.delays["feedback"] + self.pfd["down_delay"], "down")

    def _handle(self, kind):
        if kind == "up" and not self.up and not self.resetting:
            self.up = True
            self._opened("up")
            self._both()
        elif kind == "down" and not self.down and not self.resetting:
            self.down = True
            self._opened("down")
            self._both()
        elif kind == "up_off":
            self.up = False
            self._released()
        elif kind == "down_off":
            self.down = False
            self._released()

    def _opened(self, side):
        edge = self.time - self.pfd[f"{side}_delay"]
        if self.pulse is None:
            self.pulse = dict(side=side, start=self.time, consumed=0.0, pumping=self.pumping, edges={})
        self.pulse["edges"][side] = edge

    def _both(self):
        if self.up and self.down:
            self.resetting = True
            self._schedule(self.time + self.pfd["up_reset"], "up_off")
            self._schedule(self.time + self.pfd["down_reset"], "down_off")

    def _released(self):
        if self.up or self.down:
            return
        self.resetting = False
        pulse, self.pulse = self.pulse, None
        if pulse is not None and pulse["pumping"] and self.pumping and self.controls["icp"]:
            # the edge error at the pfd inputs, FDIV minus REFCK
            error = pulse["edges"]["down"] - pulse["edges"]["up"]
            rest = self.pump.table.charge(error) - pulse["consumed"]
            self.state = self.state + self.b * rest * self.pump.scale(self.controls["icp"], self.vcp)

    def _prune(self):
        keep = bisect.bisect_left(self.history_start, self.time - HISTORY)
        if keep > 1000:
            del self.history[:keep]
            del self.history_start[:keep]
            self.pruned = True

    # counting

    def phase_at(self, time):
        """Oscillator phase in cycles at a past time."""
        if time > self.time + 1e-18:
            raise ValueError(f"{time} is later than the model's time {self.time}")
        index = bisect.bisect_right(self.history_start, time) - 1
        if index < 0:
            if self.pruned:
                raise ValueError(f"{time} is older than the kept history")
            return self.initial_phase
        start, stop, segment = self.history[index]
        if time >= stop:
            return self.phase
        return float(segment.at(time - start)[1])

    def count(self, start, stop):
        """Rising edges of the 800 MHz TSPC output in [start, stop)."""
        if not start <= stop <= self.time + 1e-18:
            raise ValueError(f"count window [{start}, {stop}) must end by {self.time}")
        delay = self.delays["count"]
        first = self.phase_at(max(start - delay, 0.0))
        last = self.phase_at(max(stop - delay, 0.0))
        return int(math.ceil(last / 8.0 - 1e-12) - math.ceil(first / 8.0 - 1e-12))
