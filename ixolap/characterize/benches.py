# Transient benches

from dataclasses import dataclass, field

import numpy as np

from . import waveform
from .waveform import MeasurementError

QUICK = 50e-12
SHARE = 0.6
MAXSTEP = 20e-12
SETTLED = 0.02
GLITCH = 0.5


def ramp(slew):
    """Length of a straight edge whose 20% to 80% time is slew."""
    return slew / SHARE


class Drive:
    """A pin's waveform as straight edges, each placed by its 50% time."""

    def __init__(self, level):
        self.start = self.level = int(level)
        self.edges = []

    def to(self, level, time, slew):
        level = int(level)
        if level == self.level:
            return self
        if self.edges and time <= self.edges[-1][0]:
            raise MeasurementError(f"edge at {time * 1e12:.1f} ps does not follow the one at {self.edges[-1][0] * 1e12:.1f} ps")
        self.edges.append((time, slew, level - self.level))
        self.level = level
        return self

    def pulse(self, time, width, slew):
        """Two edges, width apart at their 50% points; a pulse shorter than its edges stays short of the rail."""
        start = self.level
        self.to(1 - start, time, slew)
        self.to(start, time + width, slew)
        return self

    def share(self, times):
        times = np.asarray(times, float)
        total = np.full(times.shape, float(self.start))
        for middle, slew, step in self.edges:
            length = ramp(slew)
            total += step * np.clip((times - middle + length / 2) / length, 0, 1)
        return np.clip(total, 0, 1)

    def points(self, vdd, name="a source"):
        """(time, volts) at each corner of the waveform, from time zero."""
        corners = sorted({0.0, *(t for middle, slew, _ in self.edges for t in (middle - ramp(slew) / 2, middle + ramp(slew) / 2))})
        if any(t < 0 for t in corners):
            raise MeasurementError(f"{name} has an edge before time zero")
        values = np.round(self.share(corners) * vdd, 9)
        return [f"{t:.9g} {v:.9g}" for t, v in zip(corners, values)]

    def source(self, name, node, vdd):
        pairs = self.points(vdd, f"source {name}")
        rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"

    def alter(self, name, vdd):
        """The ngspice command that gives source name this waveform."""
        return f"alter @{name}[pwl] = [ {' '.join(self.points(vdd, f'source {name}'))} ]"


@dataclass
class Dut:
    """An instance with sources and a supply of its own, so that each charge can be told apart."""

    name: str
    drives: dict
    load: float
    extra: list = field(default_factory=list)

    def node(self, pin):
        return f"{pin.lower()}_{self.name}"

    def supply(self):
        return f"vsup_{self.name}"


class Bench:
    def __init__(self, cell, corner, ports):
        self.cell, self.corner, self.ports = cell, corner, ports
        self.duts = []

    def add(self, dut):
        missing = [pin for pin in [self.cell.clock, *self.cell.inputs] if pin not in dut.drives]
        if missing:
            raise MeasurementError(f"instance {dut.name} has no drive on {', '.join(missing)}")
        self.duts.append(dut)
        return dut

    def body(self):
        vdd, lines = self.corner.vdd, []
        for dut in self.duts:
            nodes = []
            for port in self.ports:
                if port in self.cell.supplies:
                    nodes.append(dut.node("vdd"))
                elif port in self.cell.grounds:
                    nodes.append("0")
                else:
                    nodes.append(dut.node(port))
            lines.append(f"x{dut.name} {' '.join(nodes)} {self.cell.name}")
            lines.append(f"{dut.supply()} {dut.node('vdd')} 0 {vdd:.9g}")
            for pin, drive in dut.drives.items():
                lines.append(drive.source(f"v{pin.lower()}_{dut.name}", dut.node(pin), vdd))
            for pin in self.cell.outputs:
                lines.append(f"cload_{pin.lower()}_{dut.name} {dut.node(pin)} 0 {dut.load:.9g}")
            lines += dut.extra
        return lines

    def probes(self, currents=True):
        found = []
        for dut in self.duts:
            found += [f"v({dut.node(pin)})" for pin in [self.cell.clock, *self.cell.inputs, *self.cell.outputs]]
            if currents:
                found += [f"i({dut.supply()})"] + [f"i(v{pin.lower()}_{dut.name})" for pin in dut.drives]
        return found

    def alters(self, dut):
        """Commands that turn the instance of the same name in this bench into dut: its drives and its load."""
        if dut.name not in [other.name for other in self.duts]:
            raise MeasurementError(f"the bench has no instance {dut.name}")
        lines = [drive.alter(f"v{pin.lower()}_{dut.name}", self.corner.vdd) for pin, drive in dut.drives.items()]
        return lines + [f"alter cload_{pin.lower()}_{dut.name} = {dut.load:.9g}" for pin in self.cell.outputs]


class Record:
    def __init__(self, waves, dut, vdd):
        self.waves, self.dut, self.vdd = waves, dut, vdd
        self.time = waves.time

    def volts(self, pin):
        return self.waves[f"v({self.dut.node(pin)})"]

    def supply_current(self):
        return -self.waves[f"i({self.dut.supply()})"]

    def pin_current(self, pin):
        return -self.waves[f"i(v{pin.lower()}_{self.dut.name})"]

    def at(self, pin, time):
        return waveform.level_at(self.time, self.volts(pin), time)

    def level(self, pin, time):
        share = self.at(pin, time) / self.vdd
        return 0 if share <= SETTLED else 1 if share >= 1 - SETTLED else None

    def crossing(self, pin, share, edge, start, stop):
        name = f"{pin} of {self.dut.name}"
        return waveform.crossing(self.time, self.volts(pin), share * self.vdd, edge, start, stop, name)

    def delay(self, pin, edge, event, stop):
        return self.crossing(pin, 0.5, edge, event, stop) - event

    def transition(self, pin, edge, start, stop):
        return waveform.transition(self.time, self.volts(pin), edge, (0, self.vdd), start=start, stop=stop, name=f"{pin} of {self.dut.name}")

    def settled(self, pin, level, time, what):
        if self.level(pin, time) != level:
            raise MeasurementError(f"{pin} of {self.dut.name} is at {self.at(pin, time):.3g} V at {time * 1e12:.1f} ps, "
                                   f"not settled at {level} before {what}")

    def energy(self, start, stop):
        """What the supply delivers from start to stop, and how long that is, for leakage to be taken off."""
        return self.vdd * waveform.integral(self.time, self.supply_current(), start, stop), stop - start

    def charge(self, pin, start, stop):
        return waveform.integral(self.time, self.pin_current(pin), start, stop)


def records(waves, bench):
    return {dut.name: Record(waves, dut, bench.corner.vdd) for dut in bench.duts}
