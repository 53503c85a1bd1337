# One cell at one corner

import json
import math
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..benches import toggle
from . import corners, search, tables
from .benches import QUICK, ramp
from .cell import CellError
from .liberty import GENERATOR
from .measure import EDGE_NAMES, RACE_HIGH, Characteriser, Pace, Pool, Race
from .ngspice import Simulator, solvable

FIRST_SLEW = 0.0186e-9
LOADS = (0.001e-12, 0.005e-12, 0.015e-12, 0.035e-12, 0.075e-12)
DATA_SLEWS = (0.0186e-9, 0.1e-9, 0.3e-9)
CALIBRATION_PHASE = 4e-9
TRANSIENT_OHMS = 0.05
LEAKAGE_OHMS = 1.0
PULSES = ("high", "low")
DATA = ("setup", "hold")
# A flip-flop's setup and hold are searched with the clock low and then high, each for this share more than the
# shortest pulse of that level that captures with the data settled, and its min_pulse_width in the Liberty is
# that phase. The shortest low pulse is searched with the Liberty's high phase after it. At the shortest pulses
# themselves the capture has no margin left: ixo_ovdff_1 at slow failed with D moved 738 ps before the edge, and
# again with the low phase of the shortest low pulse searched before a 1 ns high one. A cell with no data input
# keeps the shortest pulses, each searched with the other phase long.
PHASE_MARGIN = 0.1


@dataclass
class Grid:
    clock_slews: tuple
    loads: tuple
    constraint_clock_slews: tuple
    data_slews: tuple


def max_capacitance(cell, grid):
    """The load that the Liberty allows on the outputs: the cell data's limit, or else the last load of the index."""
    if cell.max_capacitance is None:
        return grid.loads[-1]
    if not grid.loads[0] < cell.max_capacitance <= grid.loads[-1]:
        raise CellError(f"{cell.name}: max_capacitance {cell.max_capacitance * 1e15:g} fF lies outside the load index, "
                        f"{grid.loads[0] * 1e15:g} to {grid.loads[-1] * 1e15:g} fF")
    return cell.max_capacitance


def grid_for(cell):
    last = cell.clock_max_transition
    if not FIRST_SLEW < last:
        raise ValueError(f"{cell.name}: clock max_transition {last * 1e9:g} ns is below the first index {FIRST_SLEW * 1e9:g} ns")
    slews = tuple(float(round(value, 13)) for value in np.linspace(FIRST_SLEW, last, 5))
    return Grid(slews, LOADS, (slews[0], slews[2], slews[4]), DATA_SLEWS)


def characterise(cell, ports, corner, netlist, folder, jobs, report=print):
    started = time.monotonic()
    simulator = Simulator(folder, corner, solvable(netlist, folder, TRANSIENT_OHMS), jobs)
    grid = grid_for(cell)
    work = Characteriser(simulator, cell, ports, grid, report)

    # find how long the output takes to settle
    pace = work.calibrate(CALIBRATION_PHASE)
    report(f"  {corner.name} {cell.name}: output settles in {pace.light * 1e12:.0f} ps at "
           f"{grid.loads[0] * 1e15:g} fF and {pace.heavy * 1e12:.0f} ps at {grid.loads[-1] * 1e15:g} fF")

    # reach each state, then measure capacitance and leakage side by side, then delays in sessions started in the states
    states = work.states_run(pace)
    pool = Pool(work, states)
    try:
        found = measured(cell, corner, netlist, folder, simulator, grid, work, pace, states, pool, report)
        pool.close()
    except BaseException:
        pool.close(strict=False)
        raise
    seconds = time.monotonic() - started
    report(f"  {corner.name} {cell.name}: {simulator.count} ngspice runs for {simulator.analyses} analyses, {seconds:.0f} s, "
           f"{simulator.processor:.0f} s of processor time")
    return found | {"runs": simulator.count, "analyses": simulator.analyses, "seconds": seconds, "processor_seconds": simulator.processor}


def measured(cell, corner, netlist, folder, simulator, grid, work, pace, states, pool, report):
    done = simulator.map(lambda task: task(), [lambda: work.capacitance_run(pace, states),
                                               lambda: work.leakage_run(states, solvable(netlist, folder, LEAKAGE_OHMS))])
    capacitance, (leakage, lost) = done
    delays = work.delay_runs(pace, pool)
    report(f"  {corner.name} {cell.name}: delay tables, pin capacitance and leakage done "
           f"({simulator.count} runs, {simulator.analyses} analyses)")

    # assemble delay tables
    figures = {}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        points = {(slew, load): found["loads"][load][kind] for slew, found in zip(grid.clock_slews, delays) for load in grid.loads}
        figures[kind] = tables.assemble(points, grid.clock_slews, grid.loads, f"{cell.name} {kind}")

    # take the load's own energy on a rise off what the supply gave. Leakage stays in, since a running clock draws
    # at most tens of nanowatts, under 0.05 fJ in a window, where a dynamic state's settled leakage would take 20 fJ off.
    def internal(sample):
        joules, _, _ = sample
        return joules

    for kind, edge in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        points = {(slew, load): internal(found["loads"][load][edge]) - (load * corner.vdd ** 2 if kind == "rise_power" else 0.0)
                  for slew, found in zip(grid.clock_slews, delays) for load in grid.loads}
        figures[kind] = tables.assemble(points, grid.clock_slews, grid.loads, f"{cell.name} {kind}")
    clock_power = {}
    for state, edges in delays[0]["clock"].items():
        for edge in edges:
            points = {slew: float(np.mean([internal(sample) for sample in found["clock"][state][edge]])) for slew, found in zip(grid.clock_slews, delays)}
            clock_power.setdefault(state, {})[edge] = tables.assemble(points, grid.clock_slews, name=f"{cell.name} clock {edge} power {state}")

    # search at the Liberty's max_capacitance, in brackets set by the delay at the lightest load, and retry each
    # result at the lightest load and with long phases; race the rest in the side states that were worst at the
    # probe point
    loads = (grid.loads[0], max_capacitance(cell, grid))
    reach = {slew: max(np.interp(slew, grid.clock_slews, figures[kind].values[:, 0]) for kind in ("cell_rise", "cell_fall"))
             for slew in grid.constraint_clock_slews}

    def searched(kinds, widths=None):
        first = work.constraints(races_for(cell, grid, reach, loads[-1], kinds=kinds, widths=widths), loads, pace, pool, widths=widths)
        later = races_for(cell, grid, reach, loads[-1], first, kinds, widths)
        return first | (work.constraints(later, loads, pace, pool, widths=widths) if later else {})

    def shortest(kind, share=1.0):
        return {slew: share * search.worst(value for race, value in found.items() if (race.kind, race.clock_slew) == (kind, slew))
                for slew in grid.constraint_clock_slews}

    # a flip-flop's high pulse, then its low pulse followed by the Liberty's high phase, then setup and hold with
    # the clock low and high for the Liberty's min_pulse_width; a divider's two pulses with long phases around them
    if cell.inputs:
        found = searched(("high",))
        widths = {"high": shortest("high", 1 + PHASE_MARGIN)}
        found |= searched(("low",), widths)
        widths["low"] = shortest("low", 1 + PHASE_MARGIN)
        found |= searched(DATA, widths)
    else:
        found = searched(PULSES)
        widths = {kind: shortest(kind) for kind in PULSES}

    # keep the worst stored level, sense and side state for each entry
    constraints = {}
    for pin in cell.inputs:
        for kind in ("setup", "hold"):
            for edge in (1, 0):
                points = {(data_slew, clock_slew): search.worst(value for race, value in found.items()
                                                                if (race.kind, race.pin, race.edge, race.clock_slew, race.data_slew)
                                                                == (kind, pin, edge, clock_slew, data_slew))
                          for clock_slew in grid.constraint_clock_slews for data_slew in grid.data_slews}
                constraints.setdefault(pin, {}).setdefault(kind, {})[EDGE_NAMES[edge]] = tables.assemble(
                    points, grid.data_slews, grid.constraint_clock_slews, f"{cell.name} {kind} {pin} {EDGE_NAMES[edge]}")
    pulses = {kind: tables.assemble(widths[kind], grid.constraint_clock_slews, name=f"{cell.name} {kind} pulse") for kind in PULSES}

    return {
        "grid": grid,
        "tables": figures,
        "clock_power": clock_power,
        "constraints": constraints,
        "pulses": pulses,
        "capacitance": capacitance,
        "leakage": leakage,
        "leakage_lost": lost,
        "pace": pace,
    }


def races_for(cell, grid, reach, load, found=None, kinds=PULSES + DATA, widths=None):
    """{race: bracket} for each race of kinds to search at load, from reach, the delay at each constraint clock slew.

    A data pin races from either stored level; a select pin also in both of its senses, with the data inputs
    swapped, so that its limits serve for storing either level. Where several levels of the other inputs allow a
    race, each joins other inner nodes to the first stage. Each of them then races at a probe point (the middle
    slews, or a pulse's first clock slew), and the worst there races at the other slews. Without found, this gives
    the first round; with found, that round's results, the second. With widths, {"high": {clock slew: width}}
    and the same for "low", a data race's clock is low and then high for those widths, and a low pulse is
    followed by the high width; without, the clock was stopped low before a data race and stays high for
    RACE_HIGH after a data race or a low pulse.
    """
    clock_slews = grid.constraint_clock_slews
    middle = (clock_slews[len(clock_slews) // 2], grid.data_slews[len(grid.data_slews) // 2])
    every = [(clock_slew, data_slew) for clock_slew in clock_slews for data_slew in grid.data_slews]
    races = {}

    def staged(sides, points, probe, race_at, decisive):
        """Races at every point in a lone side state, else in each at the probe and then in the worst elsewhere."""
        if len(sides) == 1:
            chosen = [(sides[0], point) for point in points] if found is None else []
        elif found is None:
            chosen = [(side, probe) for side in sides]
        else:
            worst = max(sides, key=lambda side: found[decisive(side)])
            chosen = [(worst, point) for point in points if point != probe]
        for side, point in chosen:
            races.update(race_at(side, point))

    def phases(clock_slew):
        """The clock's low and high phase around a raced data edge."""
        return {"low": widths["low"][clock_slew], "high": widths["high"][clock_slew]} if widths else {"low": None, "high": RACE_HIGH}

    for pin in cell.inputs if set(kinds) & set(DATA) else ():
        for edge in (1, 0):
            for prior in (0, 1):
                for sense in cell.senses(pin, prior):
                    staged(data_sides(cell, pin, prior, sense), every, middle,
                           lambda side, point: data_races(reach, load, pin, edge, prior, sense, side, point, phases(point[0])),
                           lambda side: Race(switching(cell, pin, edge, prior, side), pin, edge, *middle, prior, sense, side, load,
                                             **phases(middle[0])))
    for kind in (kind for kind in PULSES if kind in kinds):
        for prior in (0, 1):
            staged(pulse_sides(cell, prior), clock_slews, clock_slews[0],
                   lambda side, clock_slew: pulse_races(cell, reach, load, kind, clock_slew, prior, side, widths),
                   lambda side: next(iter(pulse_races(cell, reach, load, kind, clock_slews[0], prior, side, widths))))
    return races


def data_sides(cell, pin, prior, sense):
    """The levels of the other inputs to race pin in: nothing where the function allows one set, else each set."""
    found = cell.sensitisings(pin, prior, sense)
    return [()] if len(found) < 2 else [tuple((other, level) for other, level in vector.items() if other != pin) for vector in found]


def switching(cell, pin, edge, prior, side):
    """The kind of race, setup or hold, that changes the stored level in these side levels; it sets the table."""
    return "setup" if cell.state(dict(side) | {pin: edge}, prior) != prior else "hold"


def data_races(reach, load, pin, edge, prior, sense, side, point, phases):
    clock_slew, data_slew = point
    races = [Race(kind, pin, edge, clock_slew, data_slew, prior, sense, side, load, **phases) for kind in DATA]
    return {race: bracket(race, reach) for race in races}


def bracket(race, reach):
    """(failing, passing) ends of a race's search: data moved by the delay and half its ramp either way, or a pulse
    from 2 ps to the delay and its clock ramp."""
    if race.kind in ("setup", "hold"):
        width = reach[race.clock_slew] + ramp(race.data_slew) / 2
        return -width, width
    return 2e-12, reach[race.clock_slew] + ramp(race.clock_slew)


def pulse_sides(cell, prior):
    """The data inputs to race a clock pulse in from a stored level: nothing where one capture is possible, else each one."""
    found = cell.captures(prior, 1 - prior)
    return [()] if len(found) < 2 else [tuple(vector.items()) for vector in found]


def pulse_races(cell, reach, load, kind, clock_slew, prior, side, widths=None):
    high = widths["high"][clock_slew] if kind == "low" and widths else RACE_HIGH
    race = Race(kind, cell.clock, 1 if kind == "high" else 0, clock_slew, QUICK, prior, side=side, load=load, high=high)
    return {race: bracket(race, reach)}


# Minimum period of a divider

def minimum_period(cell, corner, netlist, folder, report=print, find=None):
    """The divider's toggle rate as a minimum period, at the Liberty's max_capacitance on Q and the CLK max_transition.

    The toggle bench's own search finds it, so that it differs from the bench's figure by load and clock slew only.
    """
    if not cell.divider:
        raise CellError(f"{cell.name} is no divider: its cell data name no toggle bench")
    divider = toggle.DIVIDERS.get(cell.toggle)
    if divider is None or divider.title != cell.name:
        raise CellError(f"{cell.name}: the toggle bench has no divider {cell.toggle!r} of that cell")
    started = time.monotonic()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write the corner's models, as every characterisation run has them
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *corners.model_lines(corner)]) + "\n")

    # search at the heaviest load and the slowest clock that the Liberty allows
    load, slew = max_capacitance(cell, grid_for(cell)), cell.clock_max_transition
    say = lambda text: report(f"  {corner.name} {cell.name}: {text}")
    say(f"minimum period at {slew * 1e12:g} ps on {cell.clock} and {load * 1e15:g} fF on {cell.outputs[0]}")
    search_for = find or toggle.find
    found = search_for(cell.toggle, folder, header, solvable(netlist, folder, TRANSIENT_OHMS), corner.vdd, say, slew=slew, load=load)
    record = period_record(cell, found, slew, load)
    record["seconds"] = time.monotonic() - started
    say(period_line(record))
    return record


def period_record(cell, found, slew, load):
    """The saved minimum period from the toggle search's result, which must be a whole one."""
    try:
        edge, fmax, bound, runs, seconds = found.edge, found.fmax, found.clock_bound, found.runs, found.seconds
    except AttributeError as error:
        raise toggle.ToggleError(f"{cell.name}: the toggle search gave no whole result ({error})") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (edge, fmax)) or fmax > edge * (1 + 1e-9):
        raise toggle.ToggleError(f"{cell.name}: the toggle search gave fmax {fmax!r} Hz and edge {edge!r} Hz")
    if not isinstance(bound, bool) or not isinstance(runs, int) or runs < 1 or not seconds >= 0:
        raise toggle.ToggleError(f"{cell.name}: the toggle search gave clock bound {bound!r}, {runs!r} runs and {seconds!r} s")
    return {"kind": cell.toggle, "divides_by": cell.divides_by, "slew": slew, "load": load, "edge": float(edge), "fmax": float(fmax),
            "clock_bound": bound, "period": 1 / float(fmax), "runs": runs, "processor_seconds": float(seconds)}


def period_line(record):
    text = (f"minimum period {record['period'] * 1e12:.1f} ps ({record['fmax'] / 1e9:.4f} GHz) at {record['slew'] * 1e12:g} ps "
            f"clock slew and {record['load'] * 1e15:g} fF on Q")
    if record["clock_bound"]:
        text += f", bounded by the clock's shape: no pulse clock of {record['slew'] * 1e12:g} ps slew runs faster"
    return text + f"; {record['runs']} transients, {record['processor_seconds']:.1f} s of processor time"


# Results on disk

def encode(value):
    if isinstance(value, tables.Table):
        return {"index_1": list(value.index_1), "index_2": list(value.index_2), "values": value.values.tolist()}
    if isinstance(value, (Grid, Pace)):
        return {key: encode(item) for key, item in vars(value).items()}
    if isinstance(value, dict):
        return {key: encode(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [encode(item) for item in value]
    return value


def decode(value):
    if isinstance(value, dict) and set(value) == {"index_1", "index_2", "values"}:
        return tables.Table(tuple(value["index_1"]), tuple(value["index_2"]), np.array(value["values"], float))
    if isinstance(value, dict):
        return {key: decode(item) for key, item in value.items()}
    return value


def save(found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": GENERATOR} | encode(found), indent=1) + "\n")


def load(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: characterise before writing views from results")
    found = decode(json.loads(path.read_text()))
    found.pop("generated_by", None)
    found["grid"] = Grid(**{key: tuple(value) for key, value in found["grid"].items()})
    found["pace"] = Pace(**found["pace"])
    return found


def save_period(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": GENERATOR} | record, indent=1) + "\n")


def load_period(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: find the divider's minimum period before writing views from results")
    record = json.loads(path.read_text())
    record.pop("generated_by", None)
    missing = [key for key in ("slew", "load", "edge", "fmax", "clock_bound", "period", "runs", "processor_seconds") if key not in record]
    if missing:
        raise toggle.ToggleError(f"{path} lacks {', '.join(missing)}")
    period = record["period"]
    if not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise toggle.ToggleError(f"{path}: a minimum period of {period!r} s")
    return record
