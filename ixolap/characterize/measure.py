# Measurements of one cell at one corner

import re
from dataclasses import dataclass

import numpy as np

from . import search
from .benches import GLITCH, MAXSTEP, QUICK, SETTLED, WRONG, Bench, Drive, Dut, ramp, records
from .ngspice import COARSE
from .waveform import MeasurementError

EDGE_NAMES = {1: "rise", 0: "fall"}
MARGIN = 5e-12
START = 20e-12
RACE_BATCH = 10
RACE_RUNS = 4


@dataclass
class Pace:
    """Time from a clock edge until the output settles, at the lightest and the heaviest load."""

    light: float
    heavy: float


@dataclass(frozen=True)
class Race:
    """One trial of a search: a data edge against a clock edge, or a clock pulse, from a stored level."""

    kind: str
    pin: str
    edge: int
    clock_slew: float
    data_slew: float
    prior: int

    @property
    def label(self):
        return (f"{self.kind} {self.pin} {EDGE_NAMES[self.edge]}, clock {self.clock_slew * 1e12:.4g} ps, "
                f"data {self.data_slew * 1e12:.4g} ps, storing {self.prior}")


def when(cell, levels):
    return "&".join(("" if levels[pin] else "!") + pin for pin in [cell.clock, *cell.inputs, *cell.outputs] if pin in levels)


def phase(settle, slew):
    return 1.25 * settle + ramp(slew) + 50e-12


class Characteriser:
    def __init__(self, simulator, cell, ports, grid, report=print):
        self.simulator, self.cell, self.ports, self.grid, self.report = simulator, cell, ports, grid, report
        self.corner, self.vdd = simulator.corner, simulator.corner.vdd
        self.zero = next((vector for vector in cell.vectors() if cell.state(vector) == 0), None)
        self.one = next((vector for vector in cell.vectors() if cell.state(vector) == 1), None)
        if self.zero is None or self.one is None:
            raise MeasurementError(f"{cell.name}: next_state {cell.next_state!r} never takes both levels")
        self.output = cell.outputs[0]
        self.light = min(grid.loads)

    def bench(self):
        return Bench(self.cell, self.corner, self.ports)

    def drives(self, vector, clock):
        return {self.cell.clock: clock} | {pin: Drive(level) for pin, level in vector.items()}

    def move(self, drives, vector, time, slew=QUICK):
        for pin, level in vector.items():
            drives[pin].to(level, time, slew)

    def clocked(self, edges, slew):
        edges = list(edges)
        clock = Drive(1 - edges[0][1] if edges else 0)
        for time, level in edges:
            clock.to(level, time, slew)
        return clock

    # Output settling time

    def calibrate(self, length):
        """Capture 0, 1 and 0 with long clock phases at the slowest clock slew."""
        slew = max(self.grid.clock_slews)
        events = [0.1e-9 + ramp(slew) / 2 + k * length for k in range(6)]
        stop = events[-1] + length / 2
        bench = self.bench()
        for name, load in (("light", self.light), ("heavy", max(self.grid.loads))):
            drives = self.drives(self.zero, self.clocked(zip(events, (1, 0, 1, 0, 1, 0)), slew))
            self.move(drives, self.one, events[1] + length / 2)
            self.move(drives, self.zero, events[3] + length / 2)
            bench.add(Dut(name, drives, load))
        waves = self.simulator.transient("calibrate", bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP)
        found = {name: max(self.settling(record, events[2], events[3], 1), self.settling(record, events[4], stop, 0))
                 for name, record in records(waves, bench).items()}
        return Pace(found["light"], found["heavy"])

    def settling(self, record, event, end, level):
        volts, time = record.volts(self.output), record.time
        inside = (time >= event) & (time <= end)
        away = np.abs(volts[inside] - level * self.vdd) > SETTLED * self.vdd
        if away[-1]:
            raise MeasurementError(f"{self.output} of {record.dut.name} does not settle at {level} within "
                                   f"{(end - event) * 1e9:.3g} ns of the clock edge at {event * 1e9:.4g} ns")
        last = np.flatnonzero(away)
        return float(time[inside][last[-1] + 1] - event) if last.size else 0.0

    # Delay, transition and energy

    def delay_run(self, slew, pace, states):
        """An instance a load, and two that hold their level through the clock edges for the clock's own energy."""
        length = ramp(slew)
        high = low = phase(pace.heavy, slew)

        # start with the clock high, so that floating nodes hold what a clock phase left on them
        f1 = START + length / 2
        t2 = f1 + low
        f2 = t2 + high
        t3 = f2 + low
        f3 = t3 + high
        stop = f3 + low
        edges = ((f1, 0), (t2, 1), (f2, 0), (t3, 1), (f3, 0))
        bench = self.bench()
        for k, load in enumerate(self.grid.loads):
            clock = self.clocked(edges, slew)
            drives = self.drives(self.zero, clock)
            self.move(drives, self.one, f1 + low / 2)
            self.move(drives, self.zero, f2 + low / 2)
            dut = bench.add(Dut(f"load{k}", drives, load))
            dut.extra += self.start_in(states, {self.cell.clock: 1} | self.zero | {self.output: 0}, dut)
        for name, held, other in (("hold0", self.zero, self.one), ("hold1", self.one, self.zero)):
            drives = self.drives(held, self.clocked(edges, slew))
            self.move(drives, other, t2 + high / 2)
            self.move(drives, held, f2 + low / 2)
            dut = bench.add(Dut(name, drives, self.light))
            dut.extra += self.start_in(states, {self.cell.clock: 1} | held | {self.output: self.cell.state(held)}, dut)
        waves = self.simulator.transient(f"delay/slew{self.grid.clock_slews.index(slew)}", bench.body(), bench.probes(), stop, MAXSTEP)
        found = records(waves, bench)

        # measure each load's arcs
        start = lambda time: time - length / 2 - MARGIN
        before_data = ramp(QUICK) / 2 + MARGIN
        result = {"loads": {}, "clock": {}}
        for k, load in enumerate(self.grid.loads):
            record = found[f"load{k}"]
            record.settled(self.output, 0, start(t2), "the rising capture")
            record.settled(self.output, 1, start(f2), "the clock falls")
            record.settled(self.output, 1, start(t3), "the falling capture")
            record.settled(self.output, 0, start(f3), "the clock falls again")
            one = self.one | {self.cell.clock: 1, self.output: 1}
            zero = self.zero | {self.cell.clock: 1, self.output: 0}
            result["loads"][load] = {
                "cell_rise": record.delay(self.output, 1, t2, start(f2)),
                "rise_transition": record.transition(self.output, 1, t2, start(f2)),
                "cell_fall": record.delay(self.output, 0, t3, start(f3)),
                "fall_transition": record.transition(self.output, 0, t3, start(f3)),
                "rise_energy": (*record.energy(start(t2), start(f2)), when(self.cell, one)),
                "fall_energy": (*record.energy(start(t3), start(f3)), when(self.cell, zero)),
            }

        # measure quiet clock edges, the data equal to the output and then not
        for name, held, other in (("hold0", self.zero, self.one), ("hold1", self.one, self.zero)):
            record = found[name]
            level = self.cell.state(held)
            record.settled(self.output, level, start(t2), "the quiet capture")
            record.settled(self.output, level, stop, "the end")
            same, unequal = held | {self.output: level}, other | {self.output: level}
            after = lambda vector, clock: when(self.cell, vector | {self.cell.clock: clock})
            result["clock"][when(self.cell, same)] = {
                "rise": [(*record.energy(start(t2), t2 + high / 2 - before_data), after(same, 1)),
                         (*record.energy(start(t3), start(f3)), after(same, 1))],
                "fall": [(*record.energy(start(f3), stop - MARGIN), after(same, 0))],
            }
            result["clock"][when(self.cell, unequal)] = {
                "fall": [(*record.energy(start(f2), f2 + low / 2 - before_data), after(unequal, 0))],
            }
        return result

    # Pin capacitance

    def capacitance_run(self, pace):
        """Charge over swing of each pin at the quick slew, after a capture, in each clock and stored level."""
        high = low = phase(pace.light, QUICK)
        t1 = START + ramp(QUICK) / 2
        bench, samples = self.bench(), []
        for vector in (self.zero, self.one):
            times = (t1, t1 + high, t1 + high + low, t1 + 2 * high + low, t1 + 2 * high + 2 * low)
            dut = bench.add(Dut(f"clock{self.cell.state(vector)}", self.drives(vector, self.clocked(zip(times[:4], (1, 0, 1, 0)), QUICK)), self.light))
            samples += [(dut.name, self.cell.clock, times[k], times[k + 1], k == 2) for k in (1, 2, 3)]
        for pin in self.cell.inputs:
            side = self.cell.sensitising(pin)
            for clock_level in (0, 1):
                for stored in (0, 1):
                    level = next(level for level in (0, 1) if self.cell.state(side | {pin: level}) == stored)
                    edges = [(t1, 1)] + [(t1 + high, 0)] * (1 - clock_level)
                    drives = self.drives(side | {pin: level}, self.clocked(edges, QUICK))
                    times = (t1 + 1.5 * high, t1 + 2 * high, t1 + 2.5 * high)
                    drives[pin].to(1 - level, times[0], QUICK).to(level, times[1], QUICK)
                    dut = bench.add(Dut(f"{pin.lower()}clock{clock_level}stored{stored}", drives, self.light))
                    samples += [(dut.name, pin, times[0], times[1], level == 0), (dut.name, pin, times[1], times[2], level == 1)]
        stop = t1 + 2 * high + 2 * low
        waves = self.simulator.transient("capacitance", bench.body(), bench.probes(), stop, MAXSTEP)
        found = records(waves, bench)
        charges = {}
        for name, pin, time, following, rising in samples:
            value = found[name].charge(pin, time - ramp(QUICK) / 2 - MARGIN, following - ramp(QUICK) / 2 - MARGIN)
            if value * (1 if rising else -1) <= 0:
                raise MeasurementError(f"{pin} of {name} draws charge of the wrong sign on its {'rising' if rising else 'falling'} edge")
            charges.setdefault(pin, {"rise": [], "fall": []})["rise" if rising else "fall"].append(abs(value) / self.vdd)
        return {pin: {edge: float(np.mean(values)) for edge, values in edges.items()} for pin, edges in charges.items()}

    # States and leakage

    def states_run(self, pace):
        """Each clock, data and stored level, reached by a capture; its node voltages start later runs."""
        high = phase(pace.light, QUICK)
        t1 = START + ramp(QUICK) / 2
        bench, states = self.bench(), {}
        for clock_level in (0, 1):
            for vector in self.cell.vectors():
                for stored in (0, 1):
                    edges = [(t1, 1)] + [(t1 + high, 0)] * (1 - clock_level)
                    drives = self.drives(self.one if stored else self.zero, self.clocked(edges, QUICK))
                    self.move(drives, vector, t1 + high / 2)
                    dut = bench.add(Dut(f"state{len(states)}", drives, self.light))
                    levels = {self.cell.clock: clock_level} | vector | {self.output: stored}
                    states[when(self.cell, levels)] = (dut.name, levels)
        stop = t1 + 2 * high
        waves = self.simulator.transient("states", bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP, after=["wrnodev nodes.txt"])
        found = records(waves, bench)
        for state, (name, levels) in states.items():
            found[name].settled(self.output, levels[self.output], stop, f"state {state} is held")
        return States(states, (self.simulator.folder / "states/nodes.txt").read_text())

    def start_in(self, states, levels, dut):
        return states.guesses(states.names[when(self.cell, levels)][0], dut, self.cell.outputs)

    def leakage_run(self, states, netlist=None):
        bench, found = self.bench(), {}
        for state, (source, levels) in states.names.items():
            dut = bench.add(Dut(source, {pin: Drive(level) for pin, level in levels.items() if pin != self.output}, self.light))
            dut.extra += states.guesses(source, dut, self.cell.outputs)
        waves = self.simulator.operating_point("leakage", bench.body(), bench.probes(), netlist)
        for dut, (state, (_, levels)) in zip(bench.duts, states.names.items()):
            volts = float(waves[f"v({dut.node(self.output)})"][0])
            if abs(volts - levels[self.output] * self.vdd) > 0.1 * self.vdd:
                raise MeasurementError(f"the operating point lost state {state}: {self.output} is at {volts:.3g} V")
            watts = -self.vdd * float(waves[f"i({dut.supply()})"][0])
            for pin, drive in dut.drives.items():
                watts -= drive.start * self.vdd * float(waves[f"i(v{pin.lower()}_{dut.name})"][0])
            if watts <= 0:
                raise MeasurementError(f"state {state} draws no power from its supply ({watts:.3g} W)")
            found[state] = watts
        return found

    # Setup, hold and pulse width

    def race_dut(self, name, race, offset, start_race, states):
        """An instance that starts holding race.prior and meets the race, with its first and last edge and the level it must end at."""
        if race.kind in ("setup", "hold"):
            side = self.cell.sensitising(race.pin)
            value = lambda level: self.cell.state(side | {race.pin: level})
            before = 1 - race.edge
            levels = {self.cell.clock: 0} | side | {race.pin: before, self.output: race.prior}
            drives = self.drives(side | {race.pin: before}, self.clocked([(start_race, 1)], race.clock_slew))
            moved = start_race - offset if race.kind == "setup" else start_race + offset
            drives[race.pin].to(race.edge, moved, race.data_slew)
            target = value(race.edge) if race.kind == "setup" else value(before)
            first = min(start_race - ramp(race.clock_slew) / 2, moved - ramp(race.data_slew) / 2)
            last = max(start_race + ramp(race.clock_slew) / 2, moved + ramp(race.data_slew) / 2)
        else:
            target = 1 - race.prior
            vector = self.one if target else self.zero
            level = 0 if race.kind == "high" else 1
            levels = {self.cell.clock: level} | vector | {self.output: race.prior}
            drives = self.drives(vector, Drive(level).pulse(start_race, offset, race.clock_slew))
            first = start_race - ramp(race.clock_slew) / 2
            last = start_race + offset + ramp(race.clock_slew) / 2
        dut = Dut(name, drives, self.light)
        dut.extra += self.start_in(states, levels, dut)
        return dut, first, last, target

    def race_start(self, race, offset):
        lead = ramp(race.clock_slew) / 2
        if race.kind == "setup":
            lead = max(lead, offset + ramp(race.data_slew) / 2)
        elif race.kind == "hold":
            lead = max(lead, -offset + ramp(race.data_slew) / 2)
        return START + lead

    def race_runs(self, trials, pace, states, step):
        # share an instance between a setup and a hold trial whose data moves at the same time
        members = {}
        for k, trial in enumerate(trials):
            members.setdefault(physical(*trial), []).append(k)
        # Fix the grouping by count, never by jobs: instances that share a run share its time steps,
        # so another grouping moves the constraint figures by a few percent.
        count = max(RACE_RUNS, -(-len(members) // RACE_BATCH))
        size = -(-len(members) // count)

        # group trials whose edges fall together, since a run steps finely wherever any instance moves
        order = sorted(members, key=lambda key: timing_key(*trials[members[key][0]]))
        groups = [[[(k, *trials[k]) for k in members[key]] for key in order[j:j + size]] for j in range(0, len(order), size)]
        self.report(f"    {self.corner.name} {self.cell.name} races, step {step} of {1 + search.STEPS}: "
                    f"{len(trials)} trials on {len(members)} instances in {len(groups)} runs")
        found = {}
        for flags in self.simulator.map(lambda item: self.race_run(item[1], pace, states, f"races/step{step}-{item[0]}"), enumerate(groups)):
            found.update(flags)
        return [found[k] for k in range(len(trials))]

    def race_run(self, shared, pace, states, name):
        """Flags by trial number for [[(number, race, offset)] that share an instance]."""
        start_race = max(self.race_start(race, offset) for trials in shared for _, race, offset in trials)
        bench, plans, stop = self.bench(), [], 0.0
        for j, trials in enumerate(shared):
            for k, race, offset in trials:
                dut, first, last, target = self.race_dut(f"r{j}", race, offset, start_race, states)
                plans.append((k, dut, race, first, target))
            bench.add(dut)
            stop = max(stop, last + pace.light + 50e-12)
        waves = self.simulator.transient(name, bench.body(), bench.probes(currents=False), stop, MAXSTEP, options=COARSE)
        found = records(waves, bench)

        # judge as a retest would: the right level at the end, and no glitch past half the swing on a level that stands
        flags = {}
        for k, dut, race, first, target in plans:
            record = found[dut.name]
            record.settled(self.output, race.prior, first - MARGIN, f"the race ({race.label})")
            inside = record.time >= first
            away = np.abs(record.volts(self.output)[inside] - target * self.vdd) / self.vdd
            works = away[-1] < WRONG
            if race.prior == target:
                works = works and away.max() < GLITCH
            flags[k] = bool(works)
        return flags

    def constraints(self, races, brackets, pace, states):
        searches = {search.Search(race.label, *brackets[race]): race for race in races}
        step = [0]

        def evaluate(asked):
            step[0] += 1
            return self.race_runs([(searches[owner], offset) for owner, offset in asked], pace, states, step[0])

        values = search.run(list(searches), evaluate)
        return dict(zip(searches.values(), values))


def physical(race, offset):
    """What is simulated: a setup trial at x and a hold trial at -x move the data at the same time."""
    if race.kind in ("setup", "hold"):
        moved = -offset if race.kind == "setup" else offset
        return ("data", race.pin, race.edge, race.clock_slew, race.data_slew, race.prior, round(moved * 1e15))
    return (race.kind, race.pin, race.clock_slew, race.prior, round(offset * 1e15))


def timing_key(race, offset):
    if race.kind == "setup":
        return (0, -offset, race.clock_slew)
    if race.kind == "hold":
        return (0, offset, race.clock_slew)
    return (1, offset, race.clock_slew)


class States:
    def __init__(self, names, text):
        self.names = names
        self.volts = dict(re.findall(r"^\.ic v\((\S+)\) = (\S+)", text, re.M))
        if not self.volts:
            raise MeasurementError("wrnodev wrote no node voltages")

    def guesses(self, source, dut, outputs):
        inner = f"x{source}."
        lines = [f".nodeset v(x{dut.name}.{node[len(inner):]})={volts}" for node, volts in self.volts.items() if node.startswith(inner)]
        lines += [f".nodeset v({dut.node(pin)})={self.volts[node]}" for pin in outputs if (node := f"{pin.lower()}_{source}") in self.volts]
        if not lines:
            raise MeasurementError(f"no node voltages were kept for instance {source}")
        return lines
