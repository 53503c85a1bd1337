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
RACE_BATCH = 10


@dataclass
class Pace:
    """Time from a clock edge until the output settles, at the lightest and the heaviest load."""

    light: float
    heavy: float


@dataclass(frozen=True)
class Race:
    """One trial of a constraint search: a data edge against a clock edge, or a clock pulse."""

    kind: str
    pin: str
    edge: int
    clock_slew: float
    data_slew: float
    prior: int

    @property
    def label(self):
        return f"{self.kind} {self.pin} {EDGE_NAMES[self.edge]}, clock {self.clock_slew * 1e12:.4g} ps, data {self.data_slew * 1e12:.4g} ps, Q was {self.prior}"


def when(cell, levels):
    return "&".join(("" if levels[pin] else "!") + pin for pin in [cell.clock, *cell.inputs, *cell.outputs] if pin in levels)


class Characteriser:
    def __init__(self, sim, cell, ports, grid, report=print):
        self.sim, self.cell, self.ports, self.grid, self.report = sim, cell, ports, grid, report
        self.corner, self.vdd = sim.corner, sim.corner.vdd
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

    # Output settling time

    def calibrate(self, phase):
        """Capture 0, 1 and 0 with long clock phases at the slowest clock slew."""
        slew = max(self.grid.clock_slews)
        bench = self.bench()
        events = [0.1e-9 + ramp(slew) / 2 + k * phase for k in range(6)]
        for name, load in (("light", self.light), ("heavy", max(self.grid.loads))):
            clock = Drive(0)
            drives = self.drives(self.zero, clock)
            for k, time in enumerate(events):
                clock.to(1 - k % 2, time, slew)
            self.move(drives, self.one, events[1] + phase / 2)
            self.move(drives, self.zero, events[3] + phase / 2)
            bench.add(Dut(name, drives, load))
        stop = events[-1] + phase / 2
        waves = self.sim.transient("calibrate", bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP)
        found = {}
        for name, record in records(waves, bench).items():
            times = []
            for event, end, level in ((events[2], events[3], 1), (events[4], stop, 0)):
                times.append(self.settling(record, event, end, level))
            found[name] = max(times)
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
        """One run at one clock slew: an instance a load, and two that hold their state for the clock's own energy."""
        length = ramp(slew)
        high = low = 1.25 * pace.heavy + length + 50e-12
        t2 = 20e-12 + length / 2
        f2 = t2 + high
        t3 = f2 + low
        f3 = t3 + high
        stop = f3 + low
        edges = ((t2, 1), (f2, 0), (t3, 1), (f3, 0))
        bench = self.bench()
        for k, load in enumerate(self.grid.loads):
            clock = Drive(0)
            for time, level in edges:
                clock.to(level, time, slew)
            drives = self.drives(self.one, clock)
            self.move(drives, self.zero, f2 + low / 2)
            dut = bench.add(Dut(f"load{k}", drives, load))
            dut.extra += self.start_in(states, {self.cell.clock: 0} | self.one | {self.output: 0}, dut)
        for name, held, other in (("hold0", self.zero, self.one), ("hold1", self.one, self.zero)):
            clock = Drive(0)
            for time, level in edges:
                clock.to(level, time, slew)
            drives = self.drives(held, clock)
            self.move(drives, other, t2 + high / 2)
            self.move(drives, held, f2 + low / 2)
            dut = bench.add(Dut(name, drives, self.light))
            dut.extra += self.start_in(states, {self.cell.clock: 0} | held | {self.output: self.cell.state(held)}, dut)
        waves = self.sim.transient(f"delay/slew{self.grid.clock_slews.index(slew)}", bench.body(), bench.probes(), stop, MAXSTEP)
        found = records(waves, bench)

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

        # quiet clock edges, with the data equal to the output and then unequal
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
        """Charge over swing on each input, at the quick slew and the lightest load, in each clock or data state."""
        high = low = 1.25 * pace.light + ramp(QUICK) + 50e-12
        t1 = 20e-12 + ramp(QUICK) / 2
        bench, samples = self.bench(), []
        for vector in (self.zero, self.one):
            clock = Drive(0)
            times = (t1, t1 + high, t1 + high + low, t1 + 2 * high + low)
            for k, time in enumerate(times):
                clock.to(1 - k % 2, time, QUICK)
            dut = bench.add(Dut(f"clock{self.cell.state(vector)}", self.drives(vector, clock), self.light))
            samples += [(dut.name, self.cell.clock, times[k], times[k + 1] if k + 1 < len(times) else times[-1] + low, k % 2 == 0) for k in (1, 2, 3)]
        for pin in self.cell.inputs:
            side = self.cell.sensitising(pin)
            for level in (0, 1):
                clock = Drive(0)
                if level:
                    clock.to(1, t1, QUICK)
                drives = self.drives(side, clock)
                times = (t1 + high, t1 + 1.5 * high, t1 + 2 * high)
                drives[pin].to(1, times[0], QUICK).to(0, times[1], QUICK)
                dut = bench.add(Dut(f"{pin.lower()}clock{level}", drives, self.light))
                samples += [(dut.name, pin, times[0], times[1], True), (dut.name, pin, times[1], times[2], False)]
        stop = t1 + 2 * high + 2 * low
        waves = self.sim.transient("capacitance", bench.body(), bench.probes(), stop, MAXSTEP)
        found = records(waves, bench)
        charges = {}
        for name, pin, time, following, rising in samples:
            value = found[name].charge(pin, time - ramp(QUICK) / 2 - MARGIN, following - ramp(QUICK) / 2 - MARGIN)
            if value * (1 if rising else -1) <= 0:
                raise MeasurementError(f"{pin} of {name} draws charge of the wrong sign on its {'rising' if rising else 'falling'} edge")
            charges.setdefault(pin, {"rise": [], "fall": []})["rise" if rising else "fall"].append(abs(value) / self.vdd)
        return {pin: {edge: float(np.mean(values)) for edge, values in found_pin.items()} for pin, found_pin in charges.items()}

    # Leakage

    def states_run(self, pace):
        """Each clock, data and output state, reached in a transient; its node voltages start later runs."""
        high = 1.25 * pace.light + ramp(QUICK) + 50e-12
        t1 = 20e-12 + ramp(QUICK) / 2
        bench, states = self.bench(), {}
        for clock_level in (0, 1):
            for vector in self.cell.vectors():
                for stored in (0, 1):
                    clock = Drive(0).to(1, t1, QUICK)
                    drives = self.drives(self.zero if stored == 0 else self.one, clock)
                    self.move(drives, vector, t1 + high / 2)
                    if not clock_level:
                        clock.to(0, t1 + high, QUICK)
                    dut = bench.add(Dut(f"state{len(states)}", drives, self.light))
                    states[when(self.cell, {self.cell.clock: clock_level} | vector | {self.output: stored})] = dut.name
        stop = t1 + 2 * high
        waves = self.sim.transient("states", bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP, after=["wrnodev nodes.txt"])
        found = records(waves, bench)
        for state, name in states.items():
            stored = int(f"!{self.output}" not in state.split("&"))
            found[name].settled(self.output, stored, stop, f"state {state} is held")
        return States(states, (self.sim.folder / "states/nodes.txt").read_text())

    def start_in(self, states, levels, dut):
        """Node guesses that make dut start in the state of levels."""
        source = states.names[when(self.cell, levels)]
        return states.guesses(source, dut, self.cell.outputs)

    def leakage_run(self, states):
        """Power from all sources in an operating point held in each state."""
        bench, found = self.bench(), {}
        for state, source in states.names.items():
            levels = {term.lstrip("!"): int(not term.startswith("!")) for term in state.split("&")}
            dut = bench.add(Dut(source, {pin: Drive(level) for pin, level in levels.items() if pin != self.output}, self.light))
            dut.extra += states.guesses(source, dut, self.cell.outputs)
        waves = self.sim.operating_point("leakage", bench.body(), bench.probes())
        for state, source in states.names.items():
            dut = next(dut for dut in bench.duts if dut.name == source)
            stored = int(f"!{self.output}" not in state.split("&"))
            volts = float(waves[f"v({dut.node(self.output)})"][0])
            if abs(volts - stored * self.vdd) > 0.1 * self.vdd:
                raise MeasurementError(f"the operating point lost state {state}: {self.output} is at {volts:.3g} V")
            watts = -self.vdd * float(waves[f"i({dut.supply()})"][0])
            for pin, drive in dut.drives.items():
                watts -= drive.start * self.vdd * float(waves[f"i(v{pin.lower()}_{source})"][0])
            if watts <= 0:
                raise MeasurementError(f"state {state} draws no power from its supply ({watts:.3g} W)")
            found[state] = watts
        return found

    # Setup, hold and pulse width

    def race_dut(self, name, race, offset, start_race, states):
        """An instance that starts holding race.prior and meets the race; returns it with its times and the level it must end at."""
        if race.kind in ("setup", "hold"):
            side = self.cell.sensitising(race.pin)
            value = lambda level: self.cell.state(side | {race.pin: level})
            before = 1 - race.edge
            levels = {self.cell.clock: 0} | side | {race.pin: before, self.output: race.prior}
            clock = Drive(0).to(1, start_race, race.clock_slew)
            drives = self.drives(side | {race.pin: before}, clock)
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
        """The time of the race's first clock edge, with room for data that moves before it."""
        lead = ramp(race.clock_slew) / 2
        if race.kind == "setup":
            lead = max(lead, offset + ramp(race.data_slew) / 2)
        elif race.kind == "hold":
            lead = max(lead, -offset + ramp(race.data_slew) / 2)
        return 20e-12 + lead

    def race_runs(self, trials, pace, states, stem):
        """Pass flags for [(race, offset)], in runs of at most RACE_BATCH instances."""
        count = max(self.sim.jobs, -(-len(trials) // RACE_BATCH))
        size = -(-len(trials) // count)

        # group trials whose edges fall together, since a run steps finely wherever any of its instances moves
        order = sorted(range(len(trials)), key=lambda k: timing_key(*trials[k]))
        groups = [order[k:k + size] for k in range(0, len(order), size)]
        flags = self.sim.map(lambda item: self.race_run([trials[k] for k in item[1]], pace, states, f"{stem}-{item[0]}"), enumerate(groups))
        found = {}
        for group, group_flags in zip(groups, flags):
            found.update(zip(group, group_flags))
        return [found[k] for k in range(len(trials))]

    def race_run(self, trials, pace, states, name):
        start_race = max(self.race_start(race, offset) for race, offset in trials)
        bench, plans = self.bench(), []
        for k, (race, offset) in enumerate(trials):
            dut, first, last, target = self.race_dut(f"r{k}", race, offset, start_race, states)
            bench.add(dut)
            plans.append((dut, race, first, last, target))
        settle = pace.light + 50e-12
        stop = max(last for _, _, _, last, _ in plans) + settle
        waves = self.sim.transient(f"races/{name}", bench.body(), bench.probes(currents=False), stop, MAXSTEP, options=COARSE)
        found = records(waves, bench)
        flags = []
        for dut, race, first, last, target in plans:
            record = found[dut.name]
            record.settled(self.output, race.prior, first - MARGIN, f"the race ({race.label})")
            volts = record.volts(self.output)
            inside = record.time >= first
            away = np.abs(volts[inside] - target * self.vdd) / self.vdd
            works = away[-1] < WRONG
            if race.prior == target:
                works = works and away.max() < GLITCH
            flags.append(bool(works))
        return flags

    def constraints(self, races, brackets, pace, states, stem):
        """Searches for each race, run in lockstep; returns {race: passing offset}."""
        searches = {search.Search(race.label, *brackets[race]): race for race in races}
        step = [0]

        def evaluate(asked):
            name = f"{stem}/step{step[0]}"
            step[0] += 1
            self.report(f"    {self.corner.name} {stem}: step {step[0]} of {1 + search.STEPS}, {len(asked)} instances")
            return self.race_runs([(searches[owner], offset) for owner, offset in asked], pace, states, name)

        values = search.run(list(searches), evaluate)
        return dict(zip(searches.values(), values))


def timing_key(race, offset):
    """Where the race's data edge lies against its clock edge."""
    if race.kind == "setup":
        return (0, -offset, race.clock_slew)
    if race.kind == "hold":
        return (0, offset, race.clock_slew)
    return (1, offset, race.clock_slew)


class States:
    """The node voltages of instances held in each state, by state."""

    def __init__(self, names, text):
        self.names = names
        self.volts = {}
        for node, volts in re.findall(r"^\.ic v\((\S+)\) = (\S+)", text, re.M):
            self.volts[node] = volts
        if not self.volts:
            raise MeasurementError("wrnodev wrote no node voltages")

    def guesses(self, source, dut, outputs):
        inner = f"x{source}."
        lines = [f".nodeset v(x{dut.name}.{node[len(inner):]})={volts}" for node, volts in self.volts.items() if node.startswith(inner)]
        for pin in outputs:
            node = f"{pin.lower()}_{source}"
            if node in self.volts:
                lines.append(f".nodeset v({dut.node(pin)})={self.volts[node]}")
        if not lines:
            raise MeasurementError(f"no node voltages were kept for instance {source}")
        return lines
