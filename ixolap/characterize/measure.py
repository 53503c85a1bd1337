# Measurements of one cell at one corner

import re
from dataclasses import dataclass, replace

import numpy as np

from . import search
from .benches import GLITCH, MAXSTEP, QUICK, SETTLED, Bench, Drive, Dut, Record, ramp, records
from .ngspice import FINE, GMINS
from .waveform import MeasurementError

EDGE_NAMES = {1: "rise", 0: "fall"}
MARGIN = 5e-12
START = 20e-12
SLOT = "s"
LANE = 24
TOGGLES = 3
WATCH = 2e-9
WATCH_STEP = 100e-12
# A pulse race's capture is followed by a high phase of RACE_HIGH, as in a 500 MHz clock. A data race's clock is
# low and then high for the race's own phases: it is searched with the Liberty's min_pulse_width (low and high)
# and retried with each phase long, the low one from a stopped clock and the high one RACE_HIGH. A TSPC cell's
# last dynamic node floats once the clock falls, and an overlap cell's first stage precharges again when the
# internal clock falls, so a short high phase can lose a marginal capture; a short low phase leaves less time
# to precharge and to set up the first stage.
RACE_HIGH = 1e-9
# Races integrate by the trapezoidal rule at trtol=1. Near a pass-or-fail edge of ixo_tspcdff_1 this left Q's end
# level within 0.02 of VDD of a run at method=gear trtol=0.1 at typ and slow, where gear at trtol=7 left it up
# to 0.3 of VDD high, and on ixo_ovdffmux2_1 a trial took less processor time than with gear at trtol=1.
RACE_OPTIONS = "method=trap trtol=1"
# A result that fails in another variant is moved out by the search's last step up to CONFIRM times, and then
# searched again in that variant, up to AGAIN times
CONFIRM = 4
AGAIN = 2
# Share of the supply within which a node counts as at its rail
BAND = 0.1
# A stopped clock's free run, and how closely its end and the operating point must agree (share of the supply
# at each node, share of the supply current)
STANDBY = 1.0
NODE_AGREEMENT = 0.005
CURRENT_AGREEMENT = 0.01
# Steps of up to 10 ms gave the same figures and lost states as 1 ms on the extracted TSPC cells at every corner, in
# a third of the processor time
STANDBY_STEP = 1e-2
# Instances in one bench of states or operating points; more took gmin stepping, which is slower than separate runs
CROWD = 8


@dataclass
class Pace:
    """Time from a clock edge until the output settles, at the lightest and the heaviest load."""

    light: float
    heavy: float


@dataclass(frozen=True)
class Race:
    """One trial of a search: a data edge against a clock edge, or a clock pulse, from a stored level.

    sense is 1 where the next state follows the pin and 0 where it follows the pin's inverse, as it does for a
    select pin with the other data inputs swapped. side gives the levels of the other data inputs as (pin, level)
    pairs, or nothing for the first that the cell's function allows. high is how long the clock stays high after
    a raced data edge, or after a low pulse's capture. low is how long it was low before a raced data edge, or
    None for a clock that was stopped low.
    """

    kind: str
    pin: str
    edge: int
    clock_slew: float
    data_slew: float
    prior: int
    sense: int = 1
    side: tuple = ()
    load: float = 0.0
    high: float = RACE_HIGH
    low: float | None = None

    @property
    def label(self):
        phases = ""
        if self.kind in ("setup", "hold"):
            phases = f", low {'stopped' if self.low is None else f'{self.low * 1e12:.4g} ps'}"
        if self.kind != "high":
            phases += f", high {self.high * 1e12:.4g} ps"
        return (f"{self.kind} {self.pin}{'' if self.sense else ' inverted'} {EDGE_NAMES[self.edge]}, clock {self.clock_slew * 1e12:.4g} ps, "
                f"data {self.data_slew * 1e12:.4g} ps, storing {self.prior}" + "".join(f", {pin}={level}" for pin, level in self.side)
                + f", {self.load * 1e15:g} fF" + phases)


def when(cell, levels):
    return "&".join(("" if levels[pin] else "!") + pin for pin in [cell.clock, *cell.inputs, *cell.outputs] if pin in levels)


def phase(settle, slew):
    return 1.25 * settle + ramp(slew) + 50e-12


class Characteriser:
    def __init__(self, simulator, cell, ports, grid, report=print):
        self.simulator, self.cell, self.ports, self.grid, self.report = simulator, cell, ports, grid, report
        self.corner, self.vdd = simulator.corner, simulator.corner.vdd
        self.rising, self.falling = cell.capture(0, 1), cell.capture(1, 0)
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
        """Capture 0, 1 and 0 with long clock phases at the slowest clock slew.

        A divider powers up in a state that nothing sets, so its second and third edges are timed in whichever
        order they come, and they must store opposite levels.
        """
        slew = max(self.grid.clock_slews)
        events = [0.1e-9 + ramp(slew) / 2 + k * length for k in range(6)]
        stop = events[-1] + length / 2
        bench = self.bench()
        for name, load in (("light", self.light), ("heavy", max(self.grid.loads))):
            drives = self.drives(self.falling, self.clocked(zip(events, (1, 0, 1, 0, 1, 0)), slew))
            self.move(drives, self.rising, events[1] + length / 2)
            self.move(drives, self.falling, events[3] + length / 2)
            bench.add(Dut(name, drives, load))
        waves = self.simulator.transient("calibrate", bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP)
        found = {}
        for name, record in records(waves, bench).items():
            levels = (1, 0) if not self.cell.keeps_state else (record.level(self.output, events[3]), record.level(self.output, stop))
            if None in levels or levels[0] == levels[1]:
                raise MeasurementError(f"{self.output} of {name} does not toggle between the clock edges at "
                                       f"{events[2] * 1e9:.4g} ns and {events[4] * 1e9:.4g} ns")
            found[name] = max(self.settling(record, events[2], events[3], levels[0]), self.settling(record, events[4], stop, levels[1]))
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

    def delay_runs(self, pace, pool):
        """Delay, transition and energy at each clock slew and load, in the slowest side states."""
        sides = self.slowest(pace, pool)
        plans = [self.delay_plan(slew, pace, sides) for slew in self.grid.clock_slews]
        found = iter(pool.run([trial for plan in plans for trial in plan["trials"].values()]))
        return [self.delay_measure(plan, {name: next(found) for name in plan["trials"]}) for plan in plans]

    def slowest(self, pace, pool):
        """The input levels (rising, falling) of the slowest capture of each level, at the middle clock slew and load.

        The data inputs that do not decide the next state still charge or share the inner nodes of the first
        stage, so a clock-to-output delay hangs on them. A retest takes the slowest side state, so the tables are
        measured in it. Each trial pairs one rising side state with one falling one.
        """
        rising = [vector for vector in self.cell.vectors() if self.cell.state(vector, 0) == 1]
        falling = [vector for vector in self.cell.vectors() if self.cell.state(vector, 1) == 0]
        if len(rising) < 2 and len(falling) < 2:
            return self.rising, self.falling

        # time each side state's capture
        slew, load = self.grid.clock_slews[len(self.grid.clock_slews) // 2], self.grid.loads[len(self.grid.loads) // 2]
        pairs = [(rising[k % len(rising)], falling[k % len(falling)]) for k in range(max(len(rising), len(falling)))]
        plans = [self.delay_plan(slew, pace, pair, (load,)) for pair in pairs]
        found = pool.run([plan["trials"]["load0"] for plan in plans])
        delays = [self.delay_measure(plan, {"load0": record})["loads"][load] for plan, record in zip(plans, found)]

        # keep the slowest of each
        times = {"rise": {}, "fall": {}}
        for (up, down), delay in zip(pairs, delays):
            times["rise"].setdefault(when(self.cell, up), (delay["cell_rise"], up))
            times["fall"].setdefault(when(self.cell, down), (delay["cell_fall"], down))
        for edge, table in times.items():
            self.report(f"    {self.corner.name} {self.cell.name}: clock to {self.output} {edge} at {slew * 1e12:.4g} ps and {load * 1e15:g} fF: "
                        + ", ".join(f"{delay * 1e12:.2f} ps from {state}" for state, (delay, _) in table.items()))
        return tuple(max(times[edge].values(), key=lambda item: item[0])[1] for edge in ("rise", "fall"))

    def delay_plan(self, slew, pace, sides=None, loads=None):
        """A trial a load, and two that hold their level through the clock edges for the clock's own energy.

        sides gives the input levels (rising, falling) of the two captures. With loads given, the plan takes only
        those loads and leaves the quiet trials out.
        """
        rising, falling = sides or (self.rising, self.falling)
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
        trials = {}
        for k, load in enumerate(loads or self.grid.loads):
            clock = self.clocked(edges, slew)
            drives = self.drives(falling, clock)
            self.move(drives, rising, f1 + low / 2)
            self.move(drives, falling, f2 + low / 2)
            levels = {self.cell.clock: 1} | falling | {self.output: 0}
            trials[f"load{k}"] = Trial(levels, Dut(SLOT, drives, load), stop, MAXSTEP, FINE)
        quiet = self.quiet() if loads is None else None
        for stored, held, other in quiet or []:
            drives = self.drives(held, self.clocked(edges, slew))
            self.move(drives, other, t2 + high / 2)
            self.move(drives, held, f2 + low / 2)
            levels = {self.cell.clock: 1} | held | {self.output: stored}
            trials[f"hold{stored}"] = Trial(levels, Dut(SLOT, drives, self.light), stop, MAXSTEP, FINE)
        return {"slew": slew, "length": length, "high": high, "low": low, "times": (t2, f2, t3, f3), "stop": stop, "trials": trials,
                "sides": (rising, falling), "loads": loads or self.grid.loads, "quiet": quiet}

    def delay_measure(self, plan, found):
        length, high, low, stop = plan["length"], plan["high"], plan["low"], plan["stop"]
        t2, f2, t3, f3 = plan["times"]
        rising, falling = plan["sides"]

        # measure each load's arcs
        start = lambda time: time - length / 2 - MARGIN
        before_data = ramp(QUICK) / 2 + MARGIN
        result = {"loads": {}, "clock": {}}
        for k, load in enumerate(plan["loads"]):
            record = found[f"load{k}"]
            record.settled(self.output, 0, start(t2), "the rising capture")
            record.settled(self.output, 1, start(f2), "the clock falls")
            record.settled(self.output, 1, start(t3), "the falling capture")
            record.settled(self.output, 0, start(f3), "the clock falls again")
            one = rising | {self.cell.clock: 1, self.output: 1}
            zero = falling | {self.cell.clock: 1, self.output: 0}
            result["loads"][load] = {
                "cell_rise": record.delay(self.output, 1, t2, start(f2)),
                "rise_transition": record.transition(self.output, 1, t2, start(f2)),
                "cell_fall": record.delay(self.output, 0, t3, start(f3)),
                "fall_transition": record.transition(self.output, 0, t3, start(f3)),
                "rise_energy": (*record.energy(start(t2), start(f2)), when(self.cell, one)),
                "fall_energy": (*record.energy(start(t3), start(f3)), when(self.cell, zero)),
            }

        # measure quiet clock edges, the data equal to the output and then not
        after = lambda vector, clock: when(self.cell, vector | {self.cell.clock: clock})
        quiet = plan["quiet"]
        for level, held, other in quiet or []:
            record = found[f"hold{level}"]
            record.settled(self.output, level, start(t2), "the quiet capture")
            record.settled(self.output, level, stop, "the end")
            same, unequal = held | {self.output: level}, other | {self.output: level}
            result["clock"][when(self.cell, same)] = {
                "rise": [(*record.energy(start(t2), t2 + high / 2 - before_data), after(same, 1)),
                         (*record.energy(start(t3), start(f3)), after(same, 1))],
                "fall": [(*record.energy(start(f3), stop - MARGIN), after(same, 0))],
            }
            result["clock"][when(self.cell, unequal)] = {
                "fall": [(*record.energy(start(f2), f2 + low / 2 - before_data), after(unequal, 0))],
            }

        # take a divider's falling clock edges from the lightest load, since each rising edge moves its output
        if quiet == []:
            record = found["load0"]
            for level, begin, end in ((1, start(f2), start(t3)), (0, start(f3), stop - MARGIN)):
                vector = (rising if level else falling) | {self.output: level}
                result["clock"][when(self.cell, vector)] = {"fall": [(*record.energy(begin, end), after(vector, 0))]}
        return result

    def quiet(self):
        """(stored level, input levels that keep it, input levels that would change it) for each level, if every level can be kept."""
        found = [(level, self.cell.keeping(level), self.cell.capture(level, 1 - level)) for level in (0, 1)]
        return found if all(held is not None for _, held, _ in found) else []

    # Pin capacitance

    def capacitance_run(self, pace, states=None):
        """Charge over swing of each pin at the quick slew, after a capture, in each clock and stored level.

        With states, each instance starts where the states run left that level; without, from its operating point.
        """
        high = low = phase(pace.light, QUICK)
        t1 = START + ramp(QUICK) / 2
        bench, samples = self.bench(), []
        settings = [(stored, vector) for stored in (0, 1) if (vector := self.cell.setting(stored)) is not None]
        if len(settings) < 2:
            settings = [(0, self.cell.capture(0, 1))]
        for stored, vector in settings:
            times = (t1, t1 + high, t1 + high + low, t1 + 2 * high + low, t1 + 2 * high + 2 * low)
            dut = bench.add(Dut(f"clock{stored}", self.drives(vector, self.clocked(zip(times[:4], (1, 0, 1, 0)), QUICK)), self.light))
            dut.extra += self.start_in(states, {self.cell.clock: 0} | vector | {self.output: stored}, dut) if states else []
            samples += [(dut.name, self.cell.clock, times[k], times[k + 1], k == 2) for k in (1, 2, 3)]
        for pin in self.cell.inputs:
            for clock_level in (0, 1):
                for stored in (0, 1):
                    side = self.cell.sensitising(pin, stored)
                    level = next(level for level in (0, 1) if self.cell.state(side | {pin: level}, stored) == stored)
                    edges = [(t1, 1)] + [(t1 + high, 0)] * (1 - clock_level)
                    drives = self.drives(side | {pin: level}, self.clocked(edges, QUICK))
                    times = (t1 + 1.5 * high, t1 + 2 * high, t1 + 2.5 * high)
                    drives[pin].to(1 - level, times[0], QUICK).to(level, times[1], QUICK)
                    dut = bench.add(Dut(f"{pin.lower()}clock{clock_level}stored{stored}", drives, self.light))
                    dut.extra += self.start_in(states, {self.cell.clock: 0} | side | {pin: level, self.output: stored}, dut) if states else []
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
        """Each clock, data and stored level, reached by a capture; its node voltages start later runs.

        Each instance captures with the input levels closest to its own that store its level, so that as few
        inputs as possible move after the capture. An input that moves in the clock phase of the capture leaves
        the stack nodes that it joins or cuts off away from the levels that a steady input gives them, and the
        races start from those levels.

        Where no input sets the stored level, as in a divider, two instances see TOGGLES and TOGGLES + 1 rising
        edges from power-up, and each is named after the level that it is seen to store at the end.
        """
        high = phase(pace.light, QUICK)
        t1 = START + ramp(QUICK) / 2
        planned = []
        for clock_level in (0, 1):
            for vector in self.cell.vectors():
                if all(self.cell.setting(stored) is not None for stored in (0, 1)):
                    for stored in (0, 1):
                        edges = [(t1, 1)] + [(t1 + high, 0)] * (1 - clock_level)
                        drives = self.drives(self.cell.setting(stored, vector), self.clocked(edges, QUICK))
                        self.move(drives, vector, t1 + high / 2)
                        planned.append((Dut(f"state{len(planned)}", drives, self.light), clock_level, vector, stored))
                    continue
                toggling = self.cell.toggling()
                if toggling is None:
                    raise MeasurementError(f"{self.cell.name}: no input levels set or toggle the state of {self.cell.next_state!r}")
                for extra in (0, 1):
                    rises = [t1 + 2 * high * k for k in range(1 - extra, TOGGLES + 1)]
                    edges = [(time, level) for rise in rises for time, level in ((rise, 1), (rise + high, 0))]
                    edges = edges[:-1] if clock_level else edges
                    drives = self.drives(toggling, self.clocked(edges, QUICK))
                    self.move(drives, vector, rises[-1] + high / 2)
                    planned.append((Dut(f"state{len(planned)}", drives, self.light), clock_level, vector, None))
        stop = max(edge[0] for dut, *_ in planned for edge in dut.drives[self.cell.clock].edges) + high

        # simulate the instances in benches of at most CROWD
        groups = [[dut for dut, *_ in planned[k:k + CROWD]] for k in range(0, len(planned), CROWD)]
        names = ["states"] if len(groups) == 1 else [f"states{k}" for k in range(len(groups))]

        def run(item):
            name, duts = item
            bench = self.bench()
            for dut in duts:
                bench.add(dut)
            waves = self.simulator.transient(name, bench.body(), bench.probes(currents=False), stop, 5 * MAXSTEP, after=["wrnodev nodes.txt"])
            return records(waves, bench), (self.simulator.folder / name / "nodes.txt").read_text()

        found, text = {}, ""
        for shown, nodes in self.simulator.map(run, list(zip(names, groups))):
            found |= shown
            text += nodes

        # name each instance after the state that it holds
        states = {}
        for dut, clock_level, vector, stored in planned:
            seen = found[dut.name].level(self.output, stop)
            if seen is None or stored is not None and seen != stored:
                raise MeasurementError(f"{self.output} of {dut.name} is at {found[dut.name].at(self.output, stop):.3g} V at the end of the states run, "
                                       f"where it should store {stored if stored is not None else 'a level'}")
            levels = {self.cell.clock: clock_level} | vector | {self.output: seen}
            states.setdefault(when(self.cell, levels), (dut.name, levels))
        missing = [when(self.cell, {self.cell.clock: clock_level} | vector | {self.output: stored})
                   for clock_level in (0, 1) for vector in self.cell.vectors() for stored in (0, 1)]
        missing = [state for state in missing if state not in states]
        if missing:
            raise MeasurementError(f"the states run reached no instance in {', '.join(missing)}: the cell does not toggle")
        return States(states, text)

    def start_in(self, states, levels, dut):
        return states.lines(states.names[when(self.cell, levels)][0], dut, self.cell.outputs)

    def leakage_run(self, states, netlist):
        """DC power of each state where the cell settles with its clock stopped and its inputs held, and the states it loses.

        A floating node of a stopped dynamic cell drifts until its leakage balances, and Newton's method finds an
        equilibrium whether or not it is stable, so an operating point solved from the captured levels can stop
        where no stopped clock stays. Each bench therefore runs free for STANDBY from the node voltages that the
        capture left, and its operating points (at ngspice's gmin and at 1e-15) start from where that run ended.
        A state has settled when each operating point and the end of the run agree at every node and in the supply
        current, and fails otherwise. A state whose output settles away from its own level is lost and carries the
        power that it settles to. The benches hold at most CROWD states and run one after another.
        """
        names = list(states.names.items())
        groups = [dict(names[k:k + CROWD]) for k in range(0, len(names), CROWD)]
        found = {}
        for k, group in enumerate(groups):
            found |= self.settle("leakage" if len(groups) == 1 else f"leakage{k}", states, group, netlist)
        watts = {state: found[state][0] for state in states.names}
        lost = [state for state in states.names if found[state][1]]
        for state in lost:
            self.report(f"    {self.corner.name} {self.cell.name}: state {state} is lost with the clock stopped, "
                        f"{self.output} settles at {found[state][2]:.3g} V and the state draws {watts[state] * 1e9:.4g} nW")
        return watts, lost

    def settle(self, name, states, group, netlist):
        """{state: (watts, lost, output volts)} for the states of group, {state: (instance, levels)}, in one bench."""

        def bench(directive, start):
            made = self.bench()
            for source, levels in group.values():
                dut = made.add(Dut(source, {pin: Drive(level) for pin, level in levels.items() if pin != self.output}, self.light))
                dut.extra += start.lines(source, dut, self.cell.outputs, directive)
            return made

        # run free from the capture, then solve from where the run ended
        free = bench(".ic", states)
        waves = self.simulator.transient(f"{name}_free", free.body(), free.probes(), STANDBY, STANDBY_STEP,
                                         after=["wrnodev nodes.txt"], netlist=netlist)
        ended = States(group, (self.simulator.folder / f"{name}_free" / "nodes.txt").read_text())
        solved = bench(".nodeset", ended)
        points = self.simulator.operating_points(name, solved.body(), solved.probes(), netlist)

        # compare every node and the supply current at each gmin
        found = {}
        for dut, (state, (source, levels)) in zip(solved.duts, group.items()):
            if (node := f"{self.output.lower()}_{source}") not in ended.volts:
                raise MeasurementError(f"the free run of state {state} wrote no voltage of {self.output}")
            end = ended.nodes(source) | {self.output.lower(): ended.volts[node]}
            drawn = -float(waves[f"i({dut.supply()})"][-1])
            for k, (point, text) in enumerate(points):
                volts = node_volts(text, dut.name) | {self.output.lower(): float(point[f"v({dut.node(self.output)})"][0])}
                moved = unsettled(end, volts, self.vdd)
                current = -float(point[f"i({dut.supply()})"][0])
                where = "" if GMINS[k] is None else f" at gmin {GMINS[k]:g}"
                if moved:
                    raise MeasurementError(f"state {state} has not settled after {STANDBY:g} s: the operating point{where} and the end of "
                                           f"the free run differ by more than {NODE_AGREEMENT * self.vdd * 1e3:.3g} mV at {', '.join(moved)}")
                if not agrees(current, drawn):
                    raise MeasurementError(f"state {state} has not settled after {STANDBY:g} s: the supply current is {current:.4g} A at "
                                           f"the operating point{where} and {drawn:.4g} A at the end of the free run")

            # take the power of every source at ngspice's own gmin
            point = points[0][0]
            watts = -self.vdd * float(point[f"i({dut.supply()})"][0])
            for pin, drive in dut.drives.items():
                watts -= drive.start * self.vdd * float(point[f"i(v{pin.lower()}_{dut.name})"][0])
            if watts <= 0:
                raise MeasurementError(f"state {state} draws no power from its supply ({watts:.3g} W)")
            output = float(point[f"v({dut.node(self.output)})"][0])
            found[state] = (watts, rail(output, self.vdd) != levels[self.output] * self.vdd, output)
        return found

    # Setup, hold and pulse width

    def race_dut(self, race, offset, start_race):
        """An instance that starts holding race.prior and meets the race.

        Gives its levels at time zero, the instance, its first and last edge, the capturing clock edge and the
        level that it must end at.
        """
        if not race.load > 0:
            raise MeasurementError(f"{race.label}: a race needs a load on {self.output}")
        target = race_target(self.cell, race)
        if race.kind in ("setup", "hold"):
            side = race_side(self.cell, race)
            before = 1 - race.edge
            moved = start_race - offset if race.kind == "setup" else start_race + offset
            edges = [(start_race, 1), (start_race + race.high, 0)]
            if race.low is not None:
                edges.insert(0, (start_race - race.low, 0))
            levels = {self.cell.clock: 1 - edges[0][1]} | side | {race.pin: before, self.output: race.prior}
            drives = self.drives(side | {race.pin: before}, self.clocked(edges, race.clock_slew))
            drives[race.pin].to(race.edge, moved, race.data_slew)
            fall = edges[-1][0]
            first = min(edges[0][0] - ramp(race.clock_slew) / 2, moved - ramp(race.data_slew) / 2)
            capture, last = start_race, max(fall + ramp(race.clock_slew) / 2, moved + ramp(race.data_slew) / 2)
        else:
            vector = dict(race.side) if race.side else self.cell.capture(race.prior, target)
            if self.cell.state(vector, race.prior) != target:
                raise MeasurementError(f"{race.label}: these input levels do not store {target}")
            level = 0 if race.kind == "high" else 1
            levels = {self.cell.clock: level} | vector | {self.output: race.prior}
            clock = Drive(level).pulse(start_race, offset, race.clock_slew)
            capture = start_race if race.kind == "high" else start_race + offset
            if race.kind == "low":
                clock.to(0, capture + race.high, race.clock_slew)
            drives = self.drives(vector, clock)
            first = start_race - ramp(race.clock_slew) / 2
            last = clock.edges[-1][0] + ramp(race.clock_slew) / 2
        return levels, Dut(SLOT, drives, race.load), first, last, capture, target

    def race_start(self, race, offset):
        lead = ramp(race.clock_slew) / 2
        if race.kind in ("setup", "hold") and race.low is not None:
            lead += race.low + ramp(race.clock_slew) / 2
        if race.kind == "setup":
            lead = max(lead, offset + ramp(race.data_slew) / 2)
        elif race.kind == "hold":
            lead = max(lead, -offset + ramp(race.data_slew) / 2)
        return START + lead

    def race_runs(self, trials, pace, pool, step):
        """A pass flag for each (race, offset); trials that move the data at the same time share one run.

        Each run watches the output for WATCH after the last edge. A marginal capture in a dynamic cell can leave
        a node half discharged, and the output then flips a nanosecond after it looked settled. The output is
        judged from the time that a clean capture takes to settle at the heaviest load on.
        """
        members = {}
        for k, trial in enumerate(trials):
            members.setdefault(physical(*trial), []).append(k)
        self.report(f"    {self.corner.name} {self.cell.name} races, {step}: {len(trials)} trials in {len(members)} transients")
        plans, runs = [], []
        for shared in members.values():
            start_race = max(self.race_start(*trials[k]) for k in shared)
            for k in shared:
                levels, dut, first, last, capture, target = self.race_dut(*trials[k], start_race)
                plans.append((k, trials[k][0], first, capture + pace.heavy + 50e-12, target))
            runs.append(Trial(levels, dut, last + max(pace.heavy + 50e-12, WATCH), WATCH_STEP, RACE_OPTIONS, currents=False))
        found = pool.run(runs)

        # judge each trial of each run
        flags, at = {}, 0
        for shared, record in zip(members.values(), found):
            for k in shared:
                _, race, first, settled, target = plans[at]
                at += 1
                record.settled(self.output, race.prior, first - MARGIN, f"the race ({race.label})")
                flags[k] = works(record.time, record.volts(self.output), first, settled, race.prior, target, self.vdd)
        return [flags[k] for k in range(len(trials))]

    def constraints(self, brackets, loads, pace, pool, again=AGAIN, widths=None, known=None):
        """{race: limit} of each race of brackets, {race: (failing, passing)}, searched in the race's own load and
        phases and retried in each of its variants but those of known, {race: variants that pass}.

        A limit that still fails in a variant CONFIRM steps past the search's result is searched again in that
        variant, up to again times, and each new result retried in turn. The new search's edge lies past every
        offset at which that variant failed, so the variants that passed at those offsets pass there too, as the
        bisection takes a race to pass at every offset past its edge, and they are not tried again.
        """
        searches = {search.Search(race.label, *bracket): race for race, bracket in brackets.items()}
        step = [0]

        def evaluate(asked):
            step[0] += 1
            return self.race_runs([(searches[owner], offset) for owner, offset in asked], pace, pool, f"step {step[0]} of {1 + search.STEPS}")

        values = search.run(list(searches), evaluate)
        values, failed, passed = self.retried({race: (value, owner.passing - owner.failing) for (owner, race), value in zip(searches.items(), values)},
                                              loads, pace, pool, widths, known)
        if failed and not again:
            race, other = next(iter(failed.items()))
            raise MeasurementError(f"{len(failed)} limits still fail after their last search and another {CONFIRM} steps past its "
                                   f"result, such as {race.label} at {values[race] * 1e12:.2f} ps in {other.label}")
        if failed:
            moved = {other: brackets[race] for race, other in failed.items()}
            for race in moved:
                self.report(f"    {self.corner.name} {self.cell.name}: searched again, {race.label}")
            found = self.constraints(moved, loads, pace, pool, again - 1, widths, {other: passed[race] | {race} for race, other in failed.items()})
            values |= {race: found[other] for race, other in failed.items()}
        return values

    def retried(self, found, loads, pace, pool, widths=None, known=None):
        """Each search result, {race: (limit, last step toward the passing end)}, retried in every variant of
        its race but those of known and moved out by its step until it passes in each: {race: limit}, {race: a
        variant where it still fails} and {race: the variants where it passed}."""
        values = {race: value for race, (value, _) in found.items()}
        known = known or {}
        pending = {race: [other for other in variants(race, loads, widths) if other not in known.get(race, ())] for race in found}
        passed = {race: set(known.get(race, ())) for race in found}
        for round in range(CONFIRM + 1):
            trials = [(race, trial) for race, others in pending.items() for trial in others]
            flags = self.race_runs([(trial, values[race]) for race, trial in trials], pace, pool, f"retry {round + 1}") if trials else []
            failed = {}
            for (race, trial), flag in zip(trials, flags):
                if flag:
                    passed[race].add(trial)
                else:
                    failed.setdefault(race, []).append(trial)
            self.report(f"    {self.corner.name} {self.cell.name}: {len(pending) - len(failed)} of {len(pending)} limits hold in every variant")
            if not failed or round == CONFIRM:
                return values, {race: others[0] for race, others in failed.items()}, passed
            for race, others in failed.items():
                values[race] += found[race][1]
                self.report(f"    {self.corner.name} {self.cell.name}: moved to {values[race] * 1e12:.2f} ps after failing in "
                            f"{others[0].label}")
            pending = failed


def variants(race, loads, widths=None):
    """The race at each load of loads and, for a data race or a low pulse, with each clock phase around the raced
    edge its own, long, or the width of widths, {"low": {clock slew: width}} and the same for "high", less the
    race itself."""
    width = lambda kind: (widths[kind][race.clock_slew],) if widths and kind in widths else ()
    lows, highs = (race.low,), (race.high,)
    if race.kind in ("setup", "hold"):
        lows, highs = (race.low, None, *width("low")), (race.high, RACE_HIGH, *width("high"))
    elif race.kind == "low":
        highs = (race.high, RACE_HIGH, *width("high"))
    phases = [(low, high) for low in dict.fromkeys(lows) for high in dict.fromkeys(highs)]
    return [other for load in loads for low, high in phases if (other := replace(race, load=load, low=low, high=high)) != race]


def physical(race, offset):
    """What is simulated: a setup trial at x and a hold trial at -x move the data at the same time."""
    if race.kind in ("setup", "hold"):
        moved = -offset if race.kind == "setup" else offset
        return ("data", race.pin, race.sense, race.side, race.edge, race.clock_slew, race.data_slew, race.prior, race.load, race.low,
                race.high, round(moved * 1e15))
    return (race.kind, race.pin, race.clock_slew, race.prior, race.side, race.load, race.high, round(offset * 1e15))


def race_side(cell, race):
    """The levels of the inputs other than a data race's pin, with the pin low."""
    return dict(race.side) | {race.pin: 0} if race.side else cell.sensitising(race.pin, race.prior, race.sense)


def race_target(cell, race):
    """The level that the output must end at after a race: a pulse stores the other level, and a data race the
    level set before its edge (hold) or after it (setup)."""
    if race.kind not in ("setup", "hold"):
        return 1 - race.prior
    side = race_side(cell, race)
    value = lambda level: cell.state(side | {race.pin: level}, race.prior)
    if value(1) != race.sense or value(0) == value(1):
        raise MeasurementError(f"{race.label}: {race.pin} does not set the next state in these input levels")
    return value(race.edge if race.kind == "setup" else 1 - race.edge)


def works(time, volts, first, settled, prior, target, vdd):
    """Judge a race: the output within BAND of the rail it is due at from settled to the end, and no glitch past
    half the swing on a level that stands."""
    away = np.abs(volts[time >= first] - target * vdd) / vdd
    late = np.abs(volts[time >= settled] - target * vdd) / vdd
    if not late.size:
        raise MeasurementError(f"the run ends at {time[-1] * 1e12:.1f} ps, before the output is judged from {settled * 1e12:.1f} ps")
    return bool(late.max() < BAND and (prior != target or away.max() < GLITCH))


@dataclass
class Trial:
    """One transient of a session's instance: its levels at time zero, its drives and load, and how to run it."""

    levels: dict
    dut: Dut
    stop: float
    maxstep: float
    options: str
    currents: bool = True


class Pool:
    """Sessions that each hold one instance, started in one state, open until closed.

    Each trial runs alone, so its result does not hang on what else is simulated or on the number of jobs.
    A state's trials are split evenly over sessions, in order, only where they are more than LANE and more than
    one job's share of the call. Two jobs can then share a state that holds most of the trials, and a call of
    many states starts no session for a handful of trials.
    """

    def __init__(self, work, states):
        self.work, self.states, self.sessions = work, states, {}

    def session(self, state, lane, levels):
        if (state, lane) not in self.sessions:
            bench = self.work.bench()
            drives = {pin: Drive(level) for pin, level in levels.items() if pin != self.work.output}
            dut = bench.add(Dut(SLOT, drives, self.work.light))
            dut.extra += self.work.start_in(self.states, levels, dut)
            name = re.sub(r"\W", "", state.replace("!", "n").replace("&", "_"))
            self.sessions[state, lane] = (bench, self.work.simulator.session(f"sessions/{name}-{lane}", bench.body()))
        return self.sessions[state, lane]

    def run(self, trials):
        """A Record for each Trial, in order."""
        groups = {}
        for k, trial in enumerate(trials):
            if trial.dut.name != SLOT or any(drive.start != trial.levels[pin] for pin, drive in trial.dut.drives.items()):
                raise MeasurementError(f"trial {k} does not start in the levels {trial.levels} of its session")
            groups.setdefault(when(self.work.cell, trial.levels), []).append(k)
        work, most = [], max(LANE, -(-len(trials) // self.work.simulator.jobs))
        for state, members in groups.items():
            lanes = -(-len(members) // most)
            size = -(-len(members) // lanes)
            work += [(state, j // size, members[j:j + size]) for j in range(0, len(members), size)]

        def lane(item):
            state, number, members = item
            bench, session = self.session(state, number, trials[members[0]].levels)
            found = []
            for k in members:
                trial = trials[k]
                commands = [f"option {trial.options}", *bench.alters(trial.dut)]
                waves = session.transient(commands, bench.probes(trial.currents), trial.stop, trial.maxstep)
                found.append((k, Record(waves, trial.dut, self.work.vdd)))
            return found

        results = {}
        for found in self.work.simulator.map(lane, work):
            results.update(found)
        return [results[k] for k in range(len(trials))]

    def close(self, strict=True):
        failure = None
        for _, session in self.sessions.values():
            try:
                session.close(strict)
            except Exception as error:
                failure = failure or error
        self.sessions = {}
        if failure is not None and strict:
            raise failure


class States:
    """The instances of the states run by state, and the node voltages that each was left with."""

    def __init__(self, names, text):
        self.names = names
        self.volts = {node: float(volts) for node, volts in re.findall(r"^\.ic v\((\S+)\) = (\S+)", text, re.M)}
        if not self.volts:
            raise MeasurementError("wrnodev wrote no node voltages")

    def nodes(self, source):
        """{node inside instance source: volts}."""
        inner = f"x{source}."
        return {node[len(inner):]: volts for node, volts in self.volts.items() if node.startswith(inner)}

    def lines(self, source, dut, outputs, directive=".ic"):
        """Lines that start dut where instance source was left: .ic holds a floating node at t = 0, .nodeset only guides."""
        lines = [f"{directive} v(x{dut.name}.{node})={volts:.9g}" for node, volts in self.nodes(source).items()]
        lines += [f"{directive} v({dut.node(pin)})={self.volts[node]:.9g}" for pin in outputs if (node := f"{pin.lower()}_{source}") in self.volts]
        if not lines:
            raise MeasurementError(f"no node voltages were kept for instance {source}")
        return lines


def node_volts(text, name):
    """{node inside instance name: volts} from wrnodev's text."""
    inner = f"x{name}."
    return {node[len(inner):]: float(volts) for node, volts in re.findall(r"^\.ic v\((\S+)\) = (\S+)", text, re.M) if node.startswith(inner)}


def unsettled(end, point, vdd, share=NODE_AGREEMENT):
    """Nodes that the end of a free run and an operating point place more than share of the supply apart.

    A node missing from the operating point counts, so that a short or garbled listing never passes.
    """
    return [node for node in sorted(end) if node not in point or not abs(point[node] - end[node]) <= share * vdd]


def agrees(point, end, share=CURRENT_AGREEMENT):
    """Whether the supply current at an operating point is within share of the current at the end of a free run."""
    return abs(point - end) <= share * abs(point)


def rail(volts, vdd, share=BAND):
    """The rail within share of the supply from volts, or beyond which volts lies, or None."""
    return 0.0 if volts <= share * vdd else vdd if volts >= (1 - share) * vdd else None
