# Constraint retest with Q loaded and in short and periodic clocks

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import command
from ..characterize import liberty
from ..characterize.benches import Drive, ramp
from ..characterize.liberty import LibertyError
from ..characterize.ngspice import SimulationError
from ..characterize.waveform import MeasurementError
from .sweep import LEVEL
from .toggle import Session, ToggleError, closed_after, instance, subcircuit_ports

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = "lib/ixolap_{corner}.lib"

# Arc tolerance of the Liberty: each trial moves the data, or widens the pulse, by this much to the safe side
TOLERANCE_SHARE = 0.05
TOLERANCE = 2e-12

# Clock: a rising edge stores the earlier level, the next one, PERIOD later, is raced (the window and periodic
# families below place it after their own phases). In the loaded family each
# high phase lasts HIGH, and the data's earlier level follows the storing pulse's fall by DATA_AFTER_FALL. In the
# short family the storing pulse lasts until the clock falls for the Liberty's min_pulse_width (low) moved by the
# tolerance before the raced edge, the data's earlier level follows the storing edge by DATA_AFTER_STORE, past
# every hold, and the raced pulse is high for SHORT or for the Liberty's min_pulse_width (high) moved by the
# tolerance. A long storing pulse stores from the operating point, where a first pulse of ixo_ovdffmux2_1's
# min_pulse_width did not at slow, and the same pulse after a real capture does. A data race reads Q READ after
# the raced edge; a pulse race reads it just before the edge that would follow the raced one.
START = 0.5e-9
PERIOD = 2e-9
HIGH = 1e-9
SHORT = 250e-12
SHORT_LOAD = 15e-15
READ = 2.4e-9
BEFORE_NEXT = 10e-12
DATA_AFTER_FALL = 200e-12
DATA_AFTER_STORE = 1e-9
DATA_AFTER_RISE = 600e-12
PULSE_DATA_SLEW = 50e-12

# Near the pass-or-fail edge of ixo_tspcdff_1, trtol=0.1 left Q's end level within 0.01 of VDD of a run with 0.5 ps
# steps, where ngspice's default trtol=7 left it up to 0.3 of VDD high.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-13 trtol=0.1"
# The short family integrates as the characteriser's races do. On its 264 cases of ixo_ovdff_1 and ixo_tspcdff_1
# at slow, against a Liberty searched in the same short phases, it gave the same end levels as OPTIONS to 0.001
# of VDD (the lowest 0.997), in 50% and 63% of the processor time.
SHORT_OPTIONS = ".option klu method=trap trtol=1"
MAXSTEP = 20e-12

# The periodic family's clocks, as (low, high) multiples of the Liberty's min_pulse_width at the entry's clock
# slew, and the window family's low phases after a storing pulse over 1 ns long, with the raced pulse high for its
# min_pulse_width moved by the tolerance. No phase is shorter than its width moved by the tolerance. A periodic
# clock starts with a pulse HIGH long, which stores from the operating point where a short first pulse does not,
# then STORING pulses of its phases store the prior level again and the next one is raced. With six pulses from
# the operating point the setup of D falling in ixo_ovdff_1 at slow (100 ps on D, 79.3 ps on CLK, low 1.05 and
# 1.15 times its width) lay within 1.2 ps of its edge with three.
PERIODIC = ((1.05, 1.05), (1.15, 1.05), (1.3, 1.05), (1.5, 1.05), (1.3, 1.3), (1.5, 1.5))
WINDOW = (1.15, 1.3, 1.6)
STORING = 3
CLOCKED = ("short", "periodic", "window")


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Input:
    """A raced data pin, the levels of the other inputs as (pin, level) pairs, and whether Q follows the pin (1)
    or its inverse (0) in those levels."""

    pin: str
    side: tuple = ()
    sense: int = 1

    def storing(self, level):
        """The pin's level that stores level."""
        return level if self.sense else 1 - level

    @property
    def label(self):
        return self.pin + "".join(f", {pin}={level}" for pin, level in self.side)


@dataclass(frozen=True)
class Flop:
    """A flip-flop and the inputs that it races; loaded flops also run the long-phase family with pulses."""

    name: str
    inputs: tuple
    loaded: bool = False
    clock: str = "CLK"
    output: str = "Q"

    @property
    def pins(self):
        return tuple(dict.fromkeys(item.pin for item in self.inputs))


# The mux cell's data inputs race in both levels of the other data input, and S in both senses, with the data
# inputs unequal, as the characteriser races them.
MUX = (Input("D0", (("S", 0), ("D1", 0))), Input("D0", (("S", 0), ("D1", 1))), Input("D1", (("S", 1), ("D0", 0))),
       Input("D1", (("S", 1), ("D0", 1))), Input("S", (("D0", 0), ("D1", 1))), Input("S", (("D0", 1), ("D1", 0)), 0))
CELLS = {
    "tspcdff1": Flop("ixo_tspcdff_1", (Input("D"),), loaded=True),
    "ovdff": Flop("ixo_ovdff_1", (Input("D"),)),
    "ovdffmux2": Flop("ixo_ovdffmux2_1", MUX),
}


@dataclass(frozen=True)
class Case:
    """One trial: a setup or hold of a data edge, or a high or low clock pulse, from a stored level at a load,
    with the raced clock pulse high for high and, in the short family, low for low before it.

    value is the Liberty's figure and tried the one simulated, moved by the tolerance to the safe side. family is
    "loaded" for the long-phase family, "short" and "window" for a short low phase after a long storing pulse, and
    "periodic" for a clock of STORING pulses with the raced phases. In a periodic hold race the data takes the
    level that it races from earlier after the last storing edge.
    """

    kind: str
    edge: int
    data_slew: float
    clock_slew: float
    value: float
    prior: int
    load: float
    high: float = HIGH
    input: Input = Input("D")
    family: str = "loaded"
    low: float | None = None
    earlier: float | None = None

    @property
    def tried(self):
        return safe_side(self.value)

    @property
    def target(self):
        """The level that Q must end at."""
        if self.kind == "setup":
            return self.input.storing(self.edge)
        if self.kind == "hold":
            return self.input.storing(1 - self.edge)
        return 1 - self.prior

    @property
    def label(self):
        what = (f"{self.kind} {self.input.label} {'rise' if self.edge else 'fall'}" if self.kind in ("setup", "hold")
                else f"{self.kind} pulse")
        slews = (f"data {self.data_slew * 1e12:.4g} ps, " if self.kind in ("setup", "hold") else "") + f"clock {self.clock_slew * 1e12:.4g} ps"
        low = "" if self.low is None else f"low {self.low * 1e12:.1f} ps and "
        clock = "periodic clock" if self.family == "periodic" else "clock"
        return (f"{what}, {slews}, Liberty {self.value * 1e12:.2f} ps tried at {self.tried * 1e12:.2f} ps, storing {self.prior}, "
                f"{self.load * 1e15:g} fF, {clock} {low}high {self.high * 1e12:.1f} ps")


def safe_side(value):
    """A constraint moved by the arc tolerance (5% or 2 ps, whichever is more) to the side that asks more of the data."""
    return value + max(TOLERANCE_SHARE * abs(value), TOLERANCE)


# Liberty

def tables(path, flop):
    """{(kind, pin, edge): ([(data slew, clock slew, seconds)])} of the flop's setup, hold and pulse widths, and
    its Q loads.

    Pulses are keyed ("high", clock, 1) and ("low", clock, 0) with no data slew. The loads are Q's
    min_capacitance and max_capacitance.
    """
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"{path} is missing: characterise first")
    top = liberty.read(path.read_text())
    if top.attributes.get("time_unit") != "1ns":
        raise ConstraintError(f"{path}: time_unit is {top.attributes.get('time_unit')!r}, not 1ns")
    if [word.strip().lower() for word in top.complex.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise ConstraintError(f"{path}: capacitive_load_unit is {top.complex.get('capacitive_load_unit')!r}, not (1,pf)")
    cell = top.one("cell", flop.name)

    # the loads that the output allows
    output = cell.one("pin", flop.output)
    try:
        loads = tuple(float(output.attributes[key]) * 1e-12 for key in ("min_capacitance", "max_capacitance"))
    except (KeyError, ValueError):
        raise ConstraintError(f"{path}: {flop.name}/{flop.output} gives no numeric min_capacitance and max_capacitance") from None
    if not 0 < loads[0] < loads[1]:
        raise ConstraintError(f"{path}: {flop.name}/{flop.output} allows {loads[0] * 1e15:g} to {loads[1] * 1e15:g} fF")

    # setup and hold of each data pin, then the clock's pulse widths
    found = {}
    for pin in flop.pins:
        for kind in ("setup", "hold"):
            group = timing(cell.one("pin", pin), f"{kind}_rising", f"{flop.name}/{pin}", path)
            for edge, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                table = one_table(group, name, f"{flop.name}/{pin} {kind}", path)
                values = table.values()
                if values.ndim != 2:
                    raise ConstraintError(f"{path}: {flop.name}/{pin} {kind} {name} is no table of data and clock slews")
                found[kind, pin, edge] = [(data * 1e-9, clock * 1e-9, values[i, j] * 1e-9)
                                          for i, data in enumerate(table.index(1)) for j, clock in enumerate(table.index(2))]
    group = timing(cell.one("pin", flop.clock), "min_pulse_width", f"{flop.name}/{flop.clock}", path)
    for kind, edge, name in (("high", 1, "rise_constraint"), ("low", 0, "fall_constraint")):
        table = one_table(group, name, f"{flop.name}/{flop.clock} min_pulse_width", path)
        values = table.values()
        if values.ndim != 1:
            raise ConstraintError(f"{path}: {flop.name}/{flop.clock} {name} is no table of clock slews")
        found[kind, flop.clock, edge] = [(0.0, clock * 1e-9, values[j] * 1e-9) for j, clock in enumerate(table.index(1))]
    for key, rows in found.items():
        if not rows or not all(np.isfinite(value) for _, _, value in rows):
            raise ConstraintError(f"{path}: {flop.name} {key[0]} has an empty table or a value that is not finite")
    return found, loads


def timing(pin, kind, where, path):
    found = [group for group in pin.all("timing") if group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise ConstraintError(f"{path}: {where} has {len(found)} timing groups of type {kind}")
    return found[0]


def one_table(group, name, where, path):
    found = group.all(name)
    if len(found) != 1:
        raise ConstraintError(f"{path}: {where} has {len(found)} {name} tables")
    return found[0]


def cases(found, loads, flop):
    """The loaded family of a loaded flop and the short, window and periodic families of every flop, and the
    periodic cases that the Liberty leaves no room for.

    The loaded family takes every table entry of the one data input, from both stored levels, at Q's
    min_capacitance and max_capacitance, with the clock high for HIGH. The other families take every setup and
    hold entry of each input, from the level that the race changes, at SHORT_LOAD and at max_capacitance. The
    short family's clock is low before the raced edge for the Liberty's min_pulse_width (low) at the entry's
    clock slew moved by the tolerance, and the raced pulse high for its min_pulse_width (high) moved by the
    tolerance and for SHORT where the Liberty allows that phase. The window family's low phases are WINDOW and
    the periodic family's clocks PERIODIC. A periodic race whose data edges cannot keep the Liberty's setup and
    hold at every edge of its clock is left out, as STA would flag such a path.
    """
    chosen, barred = [], []
    if flop.loaded:
        if len(flop.inputs) != 1:
            raise ConstraintError(f"{flop.name}: the loaded family races one data input, and the flop has {len(flop.inputs)}")
        only = flop.inputs[0]
        chosen += [Case(kind, edge, data_slew, clock_slew, value, prior, load, HIGH, only)
                   for (kind, pin, edge), rows in found.items() if pin in (only.pin, flop.clock)
                   for data_slew, clock_slew, value in rows for prior in (0, 1) for load in loads]
    for item in flop.inputs:
        for kind in ("setup", "hold"):
            for edge in (1, 0):
                for data_slew, clock_slew, value in found[kind, item.pin, edge]:
                    low, high = (width(found, phase, flop.clock, clock_slew) for phase in ("low", "high"))
                    case = Case(kind, edge, data_slew, clock_slew, value, 0, SHORT_LOAD, safe_side(high), item, "short", safe_side(low))
                    case = replace(case, prior=1 - case.target)
                    trials = [replace(case, high=phase) for phase in phases(found, flop.clock, clock_slew)]
                    trials += [replace(case, family="window", low=stretched(low, share)) for share in WINDOW]
                    for low_share, high_share in PERIODIC:
                        trial = room(found, replace(case, family="periodic", low=stretched(low, low_share), high=stretched(high, high_share)))
                        if trial is None:
                            barred.append(replace(case, family="periodic", low=stretched(low, low_share), high=stretched(high, high_share)))
                        else:
                            trials.append(trial)
                    chosen += [replace(trial, load=load) for trial in trials for load in (SHORT_LOAD, loads[1])]
    return chosen, barred


def stretched(least, share):
    """A phase of share times a min_pulse_width, and no shorter than that width moved by the tolerance."""
    return max(share * least, safe_side(least))


def entry(found, kind, pin, edge, data_slew, clock_slew):
    """The Liberty's setup or hold of a pin's edge at one pair of slews."""
    values = [value for data, clock, value in found[kind, pin, edge] if abs(data - data_slew) <= 1e-15 and abs(clock - clock_slew) <= 1e-15]
    if len(values) != 1:
        raise ConstraintError(f"the {kind} table of {pin} has {len(values)} entries at {data_slew * 1e12:.4g} and {clock_slew * 1e12:.4g} ps")
    return values[0]


def room(found, case):
    """A periodic race with its data edges placed within the Liberty's setup and hold at every clock edge, or None.

    A setup race moves the data once, and that move must follow the last storing edge by its hold. A hold race
    takes the level that it races from after the last storing edge, in the middle of the time that this move's
    hold after that edge and its setup before the raced edge leave, and its ramp must end before the raced move
    starts, so that the data reaches that level.
    """
    period = case.low + case.high
    limit = lambda kind, edge: safe_side(entry(found, kind, case.input.pin, edge, case.data_slew, case.clock_slew))
    if case.kind == "setup":
        return case if period - case.tried >= limit("hold", case.edge) else None
    first = limit("hold", 1 - case.edge)
    last = min(period - limit("setup", 1 - case.edge), period + case.tried - ramp(case.data_slew))
    return replace(case, earlier=(first + last) / 2) if first < last else None


def width(found, kind, clock, clock_slew):
    """The Liberty's min_pulse_width of kind, high or low, at a clock slew of its index."""
    widths = [value for _, slew, value in found[kind, clock, 1 if kind == "high" else 0] if abs(slew - clock_slew) <= 1e-15]
    if len(widths) != 1:
        raise ConstraintError(f"the min_pulse_width ({kind}) table of {clock} has {len(widths)} entries at {clock_slew * 1e12:.4g} ps")
    return widths[0]


def phases(found, clock, clock_slew):
    """The short family's high phases at a clock slew: the Liberty's min_pulse_width (high) moved by the
    tolerance, and SHORT where that width allows it."""
    least = width(found, "high", clock, clock_slew)
    return (safe_side(least), SHORT) if least <= SHORT else (safe_side(least),)


# Sources

def raced_edge(case=None):
    """The raced clock edge: PERIOD after the storing one, or after a low phase that follows a storing pulse PERIOD
    long in the window family."""
    if case is not None and case.family == "periodic":
        return START + HIGH + case.low + STORING * (case.low + case.high)
    if case is not None and case.family == "window":
        return START + PERIOD + case.low
    return START + PERIOD


def sources(case):
    """(clock, data) drives of one case: a real edge stores the prior level, the next edge is raced."""
    if case.family == "periodic":
        return periodic_sources(case)
    first, raced, high = START, raced_edge(case), case.high
    clock = Drive(0).to(1, first, case.clock_slew)
    data = Drive(case.input.storing(case.prior))
    if case.kind in ("setup", "hold"):
        before = 1 - case.edge
        fall = first + HIGH if case.low is None else raced - case.low
        clock.to(0, fall, case.clock_slew)
        data.to(before, first + HIGH + DATA_AFTER_FALL if case.low is None else first + DATA_AFTER_STORE, case.data_slew)
        moved = raced - case.tried if case.kind == "setup" else raced + case.tried
        settled = data.edges[-1][0] + ramp(case.data_slew) / 2 if data.edges else 0.0
        if moved - ramp(case.data_slew) / 2 <= max(settled, fall + ramp(case.clock_slew) / 2 if case.low is None else first + DATA_AFTER_STORE):
            raise ConstraintError(f"{case.label}: the raced data edge starts before the clock's first fall or the data edge before it ends")
        if case.low is not None and fall - ramp(case.clock_slew) / 2 <= settled:
            raise ConstraintError(f"{case.label}: the data's earlier level is still moving when the storing pulse ends")
        data.to(case.edge, moved, case.data_slew)
        clock.to(1, raced, case.clock_slew).to(0, raced + high, case.clock_slew)
    elif case.kind == "high":
        clock.to(0, first + HIGH, case.clock_slew)
        data.to(case.input.storing(case.target), first + HIGH + DATA_AFTER_FALL, PULSE_DATA_SLEW)
        clock.to(1, raced, case.clock_slew).to(0, raced + case.tried, case.clock_slew)
    else:
        data.to(case.input.storing(case.target), first + DATA_AFTER_RISE, PULSE_DATA_SLEW)
        clock.to(0, raced - case.tried, case.clock_slew).to(1, raced, case.clock_slew).to(0, raced + high, case.clock_slew)
    return started(case, clock, data)


def periodic_sources(case):
    """A pulse HIGH long and then STORING pulses of the case's phases store the prior level, and the next one is
    raced; the clock then stays low."""
    if case.kind not in ("setup", "hold") or case.low is None:
        raise ConstraintError(f"{case.label}: a periodic clock races a data edge with both phases given")
    period, raced = case.low + case.high, raced_edge(case)
    clock = Drive(0).to(1, START, case.clock_slew).to(0, START + HIGH, case.clock_slew)
    for k in range(-STORING, 1):
        clock.to(1, raced + k * period, case.clock_slew).to(0, raced + k * period + case.high, case.clock_slew)
    data = Drive(case.input.storing(case.prior))
    moved = raced - case.tried if case.kind == "setup" else raced + case.tried
    if case.kind == "hold":
        if case.earlier is None or not raced - period + case.earlier + ramp(case.data_slew) <= moved:
            raise ConstraintError(f"{case.label}: the data's earlier level is not placed before its raced move")
        data.to(1 - case.edge, raced - period + case.earlier, case.data_slew)
    data.to(case.edge, moved, case.data_slew)
    return started(case, clock, data)


def started(case, clock, data):
    if any(middle - ramp(slew) / 2 < 0 for drive in (clock, data) for middle, slew, _ in drive.edges):
        raise ConstraintError(f"{case.label}: an edge starts before time zero")
    return clock, data


def read_time(case):
    if case.kind in ("setup", "hold"):
        return raced_edge(case) + READ
    return raced_edge() + PERIOD - ramp(case.clock_slew) / 2 - BEFORE_NEXT


def stored_time(case):
    """Just before the first raced edge, the last clock period's edges and a data race's own edge: Q must hold the
    prior level here. In a periodic clock only the raced pulse counts."""
    clock, data = sources(case)
    since = raced_edge(case) - (case.low / 2 if case.family == "periodic" else PERIOD / 4)
    raced = [edge for edge in clock.edges if edge[0] > since]
    raced += data.edges[-1:] if case.kind in ("setup", "hold") else []
    return min(middle - ramp(slew) / 2 for middle, slew, _ in raced) - BEFORE_NEXT


def deck(flop, header, netlist, vdd, chosen):
    ports = subcircuit_ports(netlist, flop.name)
    families = {case.family for case in chosen}
    if len(families) != 1:
        raise ConstraintError(f"one transient runs one family, and these cases hold {', '.join(sorted(families)) or 'none'}")
    options = OPTIONS if families == {"loaded"} else SHORT_OPTIONS
    lines = [f"* ixolap constraint retest, {flop.name}", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             options, f"vdd vdd 0 {vdd:g}"]
    for k, case in enumerate(chosen):
        clock, data = sources(case)
        side = dict(case.input.side)
        if set(side) | {case.input.pin} != set(flop.pins):
            raise ConstraintError(f"{case.label}: {flop.name} has data pins {', '.join(flop.pins)}")
        wiring = {flop.clock: f"c{k}", case.input.pin: f"d{k}", flop.output: f"q{k}", "VDD": "vdd", "VSS": "0"}
        wiring |= {pin: f"s{k}_{pin.lower()}" for pin in side}
        lines += [instance(f"xdut{k}", flop.name, ports, wiring), clock.source(f"vc{k}", f"c{k}", vdd), data.source(f"vd{k}", f"d{k}", vdd),
                  *(f"vs{k}_{pin.lower()} s{k}_{pin.lower()} 0 {level * vdd:g}" for pin, level in side.items()), f"cq{k} q{k} 0 {case.load:.9g}"]
    return "\n".join([*lines, ".end"]) + "\n"


# Judging

@dataclass
class Result:
    case: Case
    end: float

    @property
    def passed(self):
        """Q ends within LEVEL of VDD of the rail it is due at."""
        return self.end >= 1 - LEVEL


def end_share(volts, vdd, target):
    """How near Q ends to the rail it is due at, as a share of VDD: 1 on the rail, 0 on the other one."""
    share = volts / vdd
    return share if target else 1 - share


def judge(chosen, time, outputs, vdd):
    """A Result for each case, from Q of each instance; a Q that did not store the prior level raises."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ConstraintError("the run's time vector is empty or does not rise")
    if len(chosen) != len(outputs):
        raise ConstraintError(f"{len(chosen)} cases and {len(outputs)} outputs")
    found = []
    for case, volts in zip(chosen, outputs):
        volts = np.asarray(volts, float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise ConstraintError(f"{case.label}: Q does not match the time vector or holds a value that is not finite")
        if time[-1] < read_time(case) * (1 - 1e-9):
            raise ConstraintError(f"the run ends at {time[-1] * 1e9:.3f} ns, before Q is read at {read_time(case) * 1e9:.3f} ns")
        held = end_share(float(np.interp(stored_time(case), time, volts)), vdd, case.prior)
        if held < 1 - LEVEL:
            raise ConstraintError(f"{case.label}: Q is not at {case.prior} before the race, so the bench did not store it")
        found.append(Result(case, end_share(float(np.interp(read_time(case), time, volts)), vdd, case.target)))
    return found


def worst(results, kinds, families=("loaded",)):
    """The result of kinds in families, a name or a tuple of names, whose Q ends farthest from its rail."""
    families = (families,) if isinstance(families, str) else families
    chosen = [result for result in results if result.case.kind in kinds and result.case.family in families]
    if not chosen:
        raise ConstraintError(f"no {' or '.join(families)} case of {' or '.join(kinds)} was run")
    return min(chosen, key=lambda result: result.end)


# (figure, kinds, families)
FIGURES = (("setup", ("setup",), ("loaded",)), ("hold", ("hold",), ("loaded",)), ("pulse", ("high", "low"), ("loaded",)),
           ("setup_short", ("setup",), ("short",)), ("hold_short", ("hold",), ("short",)),
           ("setup_clocks", ("setup",), ("periodic", "window")), ("hold_clocks", ("hold",), ("periodic", "window")))


def figures(flop):
    return [figure for figure in FIGURES if flop.loaded or "loaded" not in figure[2]]


def report(results, flop):
    lines = [f"{name}_end_frac = {worst(results, kinds, families).end:.4f}" for name, kinds, families in figures(flop)]
    return lines + [f"failures = {sum(not result.passed for result in results)}", f"cases = {len(results)}"]


# Bench

def groups(chosen):
    """Cases that share their family, kind, edge and slews, run as one transient: a transient of many instances
    takes the steps of all of them, so one of every case took twice the processor time of these groups."""
    found = {}
    for case in chosen:
        found.setdefault((case.family, case.kind, case.edge, case.data_slew, case.clock_slew), []).append(case)
    return list(found.values())


def simulate(folder, flop, header, netlist, vdd, group):
    """Results of one group, from one ngspice process, and its processor seconds."""
    stop = max(read_time(case) for case in group) + 50e-12
    probes = [f"v(q{k})" for k in range(len(group))]
    session = Session(folder, deck(flop, header, netlist, vdd, group), "constraints.cir")
    waves = closed_after(session, lambda: session.transient("constraints", {}, stop, MAXSTEP, probes))
    return judge(group, waves.time, [waves[probe] for probe in probes], vdd), session.seconds


def run(key, folder, header, netlist, vdd, lib, say=print, jobs=None):
    flop = CELLS[key]
    found, loads = tables(lib, flop)
    chosen, barred = cases(found, loads, flop)
    chosen = groups(chosen)
    say(f"constraints {key}: {flop.name}, {sum(map(len, chosen))} cases from {lib}, each moved by {TOLERANCE_SHARE:.0%} or "
        f"{TOLERANCE * 1e12:g} ps to the safe side, in {len(chosen)} transients")
    if flop.loaded:
        say(f"  loaded family: every entry with {loads[0] * 1e15:g} and {loads[1] * 1e15:g} fF on {flop.output}, the clock high "
            f"for {HIGH * 1e12:g} ps")
    say(f"  short family: every setup and hold with {SHORT_LOAD * 1e15:g} and {loads[1] * 1e15:g} fF on {flop.output}, the clock high "
        f"for its min_pulse_width (high) plus the tolerance and for {SHORT * 1e12:g} ps where that width allows it")
    say(f"  window family: the same after a low phase of {', '.join(f'{share:g}' for share in WINDOW)} times its min_pulse_width (low)")
    say(f"  periodic family: {STORING} storing pulses, then the raced one, low and high for "
        f"{', '.join(f'{low:g} and {high:g}' for low, high in PERIODIC)} times their min_pulse_width; {len(barred)} races left out "
        f"where the Liberty's setup and hold leave the data no room")
    for case in barred:
        say(f"    left out: {case.label}")
    # one ngspice process per core at a time, each in its own folder
    results, seconds = [], 0.0
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        runs = [pool.submit(simulate, Path(folder) / f"group{k}", flop, header, netlist, vdd, group) for k, group in enumerate(chosen)]
        try:
            for done in runs:
                judged, used = done.result()
                results += judged
                seconds += used
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for result in results:
        if not result.passed:
            say(f"  FAIL {result.case.label}: Q ends at {result.end:.3f} of the way to {result.case.target}")
    for name, kinds, families in figures(flop):
        result = worst(results, kinds, families)
        say(f"  worst {name}: {result.case.label}, Q ends at {result.end:.3f} of the way to {result.case.target}")
    say(f"constraints {key}: {len(chosen)} ngspice processes, {seconds:.1f} s of processor time")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ixolap.benches.constraints",
                                     description="retest a flip-flop's Liberty setup, hold and pulse widths with Q loaded and "
                                                 "with short clock phases, run as a signoff command bench")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--lib", default=LIBERTY, help=f"Liberty path, {{corner}} for SIGNOFF_CORNER (default: {LIBERTY})")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd):
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not re.fullmatch(r"\w+", corner):
            raise ConstraintError(f"SIGNOFF_CORNER is {corner!r}, no corner name")
        path = ROOT / args.lib.format(corner=corner)
        return report(run(args.cell, folder / "constraints", header, netlist, vdd, path), CELLS[args.cell])

    return command.run(f"constraints {args.cell}", work, (ConstraintError, LibertyError, ToggleError, MeasurementError, SimulationError))


if __name__ == "__main__":
    sys.exit(main())
