# Overlap window terms

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .characterize import cell as cells
from .characterize.corners import Corner
from .characterize.ngspice import COARSE, Simulator
from .characterize.waveform import MeasurementError, crossings

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.08, 1.20, 1.32)
SHARPEST = 18.6e-12
SHARE = 0.6
DATA_SLEW = 50e-12
MAXSTEP = 10e-12
LEVEL = 0.1
SAMPLE = 20e-12

# Terms bench: two rising edges at PERIOD / 2 and 3 PERIOD / 2, inputs moved SETTLE after each falling edge
PERIOD = 1.4e-9
EDGES = 2
SETTLE = 100e-12

# DC step of the forced v1 when the trip point is found
TRIP_STEP = 10e-3


@dataclass
class OverlapCell:
    """An overlap cell as the proof sees it: its function, its pins and the netlist that holds it."""

    cell: cells.Cell
    netlist: Path

    @property
    def name(self):
        return self.cell.name

    def next_state(self, levels):
        return self.cell.state(levels)

    def vectors(self, level):
        """Input vectors whose next state is level."""
        return [vector for vector in self.cell.vectors() if self.next_state(vector) == level]

    def paths(self):
        """(pin, other levels, rising) for every way one pin alone decides the next state; rising says which edge
        of the pin discharges v1."""
        found = []
        for pin in self.cell.inputs:
            for vector in self.cell.vectors():
                if vector[pin] == 0 and self.next_state(vector) != self.next_state(vector | {pin: 1}):
                    others = {name: level for name, level in vector.items() if name != pin}
                    found.append((pin, others, self.next_state(vector | {pin: 1}) == 1))
        return found

    def instance(self, name, nodes):
        """An instance line with nodes by port name; supplies on vdd and 0."""
        wired = []
        for port in self.cell.ports:
            if port in self.cell.supplies:
                wired.append("vdd")
            elif port in self.cell.grounds:
                wired.append("0")
            else:
                wired.append(nodes[port])
        return f"{name} {' '.join(wired)} {self.name}"


def load(names, netlist="cells/{cell}/{cell}.spice"):
    """The overlap cells by name, each checked against its netlist's ports."""
    found = []
    for name in names:
        cell = cells.read(f"cells/{name}/cell.toml")
        path = Path(netlist.format(cell=name))
        cells.check_ports(cell, path)
        found.append(OverlapCell(cell, path))
    return found


def library_netlist(library, path):
    """One file that holds every cell of the library."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(f"* {member.name}\n{member.netlist.resolve().read_text()}\n" for member in library))
    return Path(path)


@dataclass
class Terms:
    """The window terms of one cell at one point and clock slew."""

    cell: str
    trip: float = math.nan
    overlap_min: float = math.nan
    overlap_max: float = math.nan
    discharge_max: float = math.nan
    zero_margin: float = math.nan
    rise_delay: float = math.nan
    fall_delay: float = math.nan

    @property
    def ratio(self):
        return self.overlap_min / self.discharge_max

    @property
    def low_slack(self):
        """Distance of the smallest overlap above the largest T_C1."""
        return self.overlap_min - self.discharge_max


@dataclass
class Point:
    process: str
    vdd: float
    temp: float
    slew: float
    cells: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def label(self):
        return f"mos_{self.process} {self.vdd:.2f} V {self.temp:g} C, clock {self.slew * 1e12:.1f} ps"

    def key(self):
        return (self.process, round(self.vdd, 3), self.temp, round(self.slew * 1e15))


def points(slews):
    return [Point(process, vdd, temp, slew) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES for slew in slews]


def ramp(slew):
    return slew / SHARE


def clock_line(name, node, vdd, slew, period):
    """A clock whose k-th rising edge crosses mid-supply at (k + 1/2) period."""
    length = ramp(slew)
    return f"{name} {node} 0 pulse(0 {vdd:g} {period / 2 - length / 2:.6g} {length:.6g} {length:.6g} {period / 2 - length:.6g} {period:g})"


def pin_edge(k, period=PERIOD):
    return period / 2 + k * period


# Terms bench

def input_line(name, node, levels, vdd, after=SETTLE):
    """An input that takes levels[k] the time after past the falling clock edge before edge k."""
    length = ramp(DATA_SLEW)
    pairs, now = [(0.0, levels[0] * vdd)], levels[0]
    for k, value in enumerate(levels):
        if k and value != now:
            start = k * PERIOD + after
            pairs += [(start, now * vdd), (start + length, value * vdd)]
            now = value
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs) + ")"


def terms_bench(library, vdd, slew):
    """Every bench of one point in one transient: the lines, the probes, and what each instance shows."""
    stop = EDGES * PERIOD
    lines = [f"vdd vdd 0 {vdd:g}", clock_line("vclk", "clk", vdd, slew, PERIOD)]
    probes, roles = [], []

    def place(member, name, edges):
        """An instance whose inputs follow edges, a vector for each clock edge."""
        cell, nodes = member.cell, {member.cell.clock: "clk"}
        for pin in cell.inputs:
            levels = [vector[pin] for vector in edges]
            nodes[pin] = f"{name}_{pin}".lower()
            lines.append(input_line(f"v{name}_{pin}", nodes[pin], levels, vdd))
        nodes.update({out: f"{name}q" for out in cell.outputs})
        lines.extend([member.instance(name, nodes), f".ic v({name}.x)=0"])

    for index, member in enumerate(library):
        base = f"x{index}"

        # Capture a 1 after a 0 from the operating point, then a 0 after that 1, over every vector of each level
        ones, zeros = member.vectors(1), member.vectors(0)
        for number in range(max(len(ones), len(zeros))):
            name = f"{base}c{number}"
            place(member, name, [ones[number % len(ones)], zeros[number % len(zeros)]])
            probes += [f"v({name}.ck)", f"v({name}.ckb)", f"v({name}.v1)", f"v({name}q)"]
            roles.append((member.name, "capture", name, None))

    return lines, probes, roles, stop


# Trip points

def trip_bench(library, vdd):
    """Each cell with CLK held high and v1 forced by a source that a DC sweep takes from VDD to 0."""
    lines, sweeps = [f"vdd vdd 0 {vdd:g}", f"vhigh clkh 0 {vdd:g}", "vzero zero 0 0"], []
    for index, member in enumerate(library):
        name, cell = f"x{index}t", member.cell
        lines += [member.instance(name, {cell.clock: "clkh", **{pin: "zero" for pin in cell.inputs}, **{out: f"{name}q" for out in cell.outputs}}),
                  f"v{name}f {name}.v1 0 dc {vdd:g}"]
        sweeps.append((member.name, f"v{name}f", f"v({name}.v1)", f"v({name}.x)"))
    return lines, sweeps


def trip_point(sweep, v1, x, vdd):
    """v1 at which x rises through mid-supply as v1 is swept down."""
    order = np.argsort(-np.asarray(v1))
    v1, x = np.asarray(v1)[order], np.asarray(x)[order]
    found = crossings(-v1, x, vdd / 2, 1)
    if not found:
        raise MeasurementError("the second stage never switched while v1 was swept down")
    return -found[0]


def simulate_trips(library, netlist, folder, point):
    """The trip point of each cell's second stage with its keepers, from one DC run at the point's PVT."""
    corner = Corner(f"{point.process}_{point.vdd:.2f}V_{point.temp:g}C", point.process, point.vdd, point.temp)
    sim = Simulator(Path(folder) / corner.name, corner, netlist)
    lines, sweeps = trip_bench(library, point.vdd)
    control, outputs = [], []
    for number, (_, source, v1, x) in enumerate(sweeps):
        control += [f"dc {source} {point.vdd:g} 0 {-TRIP_STEP:g}", f"wrdata trip{number}.txt {v1} {x}"]
        outputs.append((f"trip{number}.txt", ["sweep", v1, x]))
    waves = sim._run("trip", lines, control, outputs=outputs)
    trips = {}
    for (cell, _, v1, x), wave in zip(sweeps, waves):
        try:
            trips[cell] = float(trip_point(wave["sweep"], wave[v1], wave[x], point.vdd))
        except MeasurementError as error:
            raise MeasurementError(f"{cell}: {error}") from None
    return trips, sim


def measure_terms(point, library, time, waves, roles, trips):
    """Terms of every cell from one terms transient and its trip points; a missing clock edge raises, and a
    failed capture or inequality is a fault."""
    vdd = point.vdd
    wave = lambda name: waves[name.lower()]
    if time[-1] < EDGES * PERIOD - SAMPLE:
        raise MeasurementError(f"the terms run ends at {time[-1] * 1e9:.2f} ns")
    found = {member.name: Terms(member.name, trip=trips[member.name]) for member in library}
    overlaps, discharges, margins, rises, falls, wrong = ({name: [] for name in found} for _ in range(6))

    def first(volts, level_, edge, start, stop, what):
        hit = crossings(time, volts, level_, edge, start, stop)
        if not hit:
            raise MeasurementError(f"{what} never crosses {level_:.3f} V between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
        return hit[0]

    # Capture a 1 on the first edge and a 0 on the second
    for cell, role, name, _ in roles:
        trip, q, v1 = found[cell].trip, wave(f"v({name}q)"), wave(f"v({name}.v1)")
        for k in range(EDGES):
            start, high_end = pin_edge(k) - 5e-12, pin_edge(k) + PERIOD / 2 - SAMPLE
            clock = first(wave(f"v({name}.ck)"), vdd / 2, 1, start, high_end, f"{name}.ck at edge {k}")
            clkb = first(wave(f"v({name}.ckb)"), vdd / 2, 0, clock, high_end, f"{name}.ckb at edge {k}")
            overlaps[cell].append(clkb - clock)
            edge = crossings(time, q, vdd / 2, 1 - k, clock, high_end)
            if k == 0:
                fall = crossings(time, v1, trip, 0, clock, high_end)
                discharges[cell].append(fall[0] - clock if fall else math.inf)
                if fall and not edge:
                    wrong[cell].append(f"{cell}: Q of {name} never rose at edge 0 although V1 fell below the trip point")
                rises[cell].extend([edge[0] - clock] if edge else [])
            else:
                high = (time >= clock) & (time <= high_end)
                margins[cell].append(float(np.min(v1[high])) - trip)
                if margins[cell][-1] > 0 and not edge and discharges[cell][-1] < math.inf:
                    wrong[cell].append(f"{cell}: Q of {name} never fell at edge 1 although V1 stayed above the trip point")
                falls[cell].extend([edge[0] - clock] if edge else [])

    for cell, terms in found.items():
        terms.overlap_min, terms.overlap_max = min(overlaps[cell]), max(overlaps[cell])
        terms.discharge_max = max(discharges[cell])
        terms.zero_margin = min(margins[cell])
        terms.rise_delay = min(rises[cell], default=math.inf)
        terms.fall_delay = min(falls[cell], default=math.inf)
    point.cells = found
    point.faults = faults(found) + [fault for cell in found for fault in wrong[cell]]
    return point


def faults(found):
    """Inequality faults of every cell at one point."""
    listed = []
    for terms in found.values():
        if math.isinf(terms.discharge_max):
            listed.append(f"{terms.cell}: V1 never reaches the trip point {terms.trip:.3f} V, so T_C1 is infinite")
        elif terms.low_slack <= 0:
            listed.append(f"{terms.cell}: T_OV {terms.overlap_min * 1e12:.0f} ps is not above T_C1 {terms.discharge_max * 1e12:.0f} ps")
        if terms.zero_margin <= 0:
            listed.append(f"{terms.cell}: V1 dips {-terms.zero_margin * 1e3:.0f} mV below the trip point while a 0 follows a 1")
    return listed


def simulate_terms(library, netlist, folder, point, trips):
    """One terms transient of the whole library at one point, against the trip points of its PVT."""
    corner = Corner(f"{point.process}_{point.vdd:.2f}V_{point.temp:g}C", point.process, point.vdd, point.temp)
    sim = Simulator(Path(folder) / corner.name / f"{point.slew * 1e12:.0f}ps", corner, netlist)
    lines, probes, roles, stop = terms_bench(library, point.vdd, point.slew)
    waves = sim.transient("terms", lines, probes, stop, MAXSTEP, options=COARSE)
    named = {probe.lower(): waves[probe] for probe in probes}
    return measure_terms(point, library, waves.time, named, roles, trips), sim


# Binding corners

FIGURES = {
    "largest T_C1": (lambda terms: terms.discharge_max, max),
    "smallest T_OV over T_C1": (lambda terms: terms.ratio, min),
    "smallest T_OV less T_C1": (lambda terms: terms.low_slack, min),
    "largest T_OV": (lambda terms: terms.overlap_max, max),
    "smallest V1 margin": (lambda terms: terms.zero_margin, min),
}


def binding(results, cell):
    """The point that binds each figure of one cell; the first in sweep order wins a tie, and a figure that is
    not a number fails."""
    chosen = {}
    for figure, (value, pick) in FIGURES.items():
        scored = []
        for point in results:
            if cell not in point.cells:
                raise MeasurementError(f"{point.label} holds no terms of {cell}")
            number = value(point.cells[cell])
            if not isinstance(number, (int, float)) or math.isnan(number):
                raise MeasurementError(f"{cell} at {point.label}: {figure} is {number!r}, not a number")
            scored.append((number, point))
        best = pick(number for number, _ in scored)
        chosen[figure] = next(point for number, point in scored if number == best)
    return chosen
