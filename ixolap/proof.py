# Overlap proof: sweep of terms, then direct runs at the binding corners

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .characterize.corners import Corner
from .characterize.ngspice import COARSE, SimulationError, Simulator
from .characterize.waveform import MeasurementError, crossings
from .window import (LEVEL, MAXSTEP, PERIOD, SAMPLE, SHARPEST, Point, binding, clock_line, input_line, library_netlist,
                     load, pin_edge, points, simulate_terms, simulate_trips)

# Direct runs, at the period of the terms bench: each receiver takes 0 while its input rises, a held 1, 1 while
# its input falls (the lost-1 case of D = 1, 1, 0), and 0 after a 1 while its input rises; GROUP pairs share a
# transient
BITS = (1, 1, 0, 1)
HELD = (0, 0, 1, 1)
GROUP = 2
DATA_AFTER_FALL = 150e-12
CLOCK_COUPLING = 8e-15
CLKB_COUPLING = 3e-15
RECEIVER_LOAD = 1e-15
TYPICAL = ("tt", 1.20, 25)
SLOW = ("ss", 1.08, 125)


@dataclass
class Figures:
    """What the direct run of one point shows for one cell, over every instance of it."""

    cell: str
    capture_slack: float = math.inf
    capture_ratio: float = math.inf
    zero_margin: float = math.inf
    flow_margin: float = math.inf
    low_frac: float = math.nan
    high_frac: float = math.nan


@dataclass
class Pvt:
    """The trip points of every cell at one process, supply and temperature."""

    process: str
    vdd: float
    temp: float
    trips: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def label(self):
        return f"mos_{self.process} {self.vdd:.2f} V {self.temp:g} C, trip points"

    def key(self):
        return (self.process, round(self.vdd, 3), self.temp)


@dataclass
class Run(Point):
    """A direct run at one point; cells holds the Figures of each cell."""

    coupling: list = field(default_factory=list)


def pairs(library):
    """Every ordered pair of cells, with every path into the receiver: (sender, receiver, pin, others, rising)."""
    return [(sender, receiver, *path) for sender in library for receiver in library for path in receiver.paths()]


# Direct bench

def direct_benches(library, vdd, slew):
    """Benches of GROUP pairs each, where each sender on a data source drives one receiver path, and a last bench
    of the coupled copies: [(lines, probes, instances)]."""
    tie = lambda value: "one" if value else "zero"
    driven = {member.name: 0 for member in library}
    benches = []

    def start():
        benches.append(([f"vdd vdd 0 {vdd:g}", clock_line("vclk", "clk", vdd, slew, PERIOD), f"vone one 0 {vdd:g}", "vzero zero 0 0"], [], []))
        return benches[-1]

    def place(bench, member, name, pin, others, node, expected):
        lines, probes, instances = bench
        cell = member.cell
        lines.extend([member.instance(name, {cell.clock: "clk", pin: node, **{other: tie(value) for other, value in others.items()},
                                             **{out: f"{name}q" for out in cell.outputs}}),
                      f".ic v({name}.x)=0"])
        probes.extend(f"v({name}{suffix})" for suffix in (".ck", ".ckb", ".v1", "q"))
        instances.append((member.name, name, tuple(expected)))

    for number, (sender, receiver, pin, others, rising) in enumerate(pairs(library)):
        bench = start() if number % GROUP == 0 else benches[-1]

        # Drive each sender through its paths in turn, so that every input is driven from a source somewhere
        paths = sender.paths()
        sent_pin, sent_others, sent_rising = paths[driven[sender.name] % len(paths)]
        driven[sender.name] += 1
        data = BITS if sent_rising else tuple(1 - bit for bit in BITS)
        bench[0].append(input_line(f"vd{number}", f"d{number}", data, vdd, DATA_AFTER_FALL))
        place(bench, sender, f"xs{number}", sent_pin, sent_others, f"d{number}", BITS)

        # The receiver holds the sender's previous bit, inverted on a falling path; the bit after its last edge
        # says whether its input turns the pull-down network on during that edge
        before = (0, *BITS)
        seen = before if rising else tuple(1 - bit for bit in before)
        place(bench, receiver, f"xr{number}", pin, others, f"xs{number}q", seen)
        bench[0].append(f"cr{number} xr{number}q 0 {RECEIVER_LOAD:g}")

    # Coupled copies, judged apart
    bench = start()
    for index, member in enumerate(library):
        pin, others, rising = member.paths()[0]
        data = HELD if rising else tuple(1 - bit for bit in HELD)
        name = f"xk{index}"
        bench[0].append(input_line(f"vk{index}", f"k{index}", data, vdd, DATA_AFTER_FALL))
        place(bench, member, name, pin, others, f"k{index}", HELD)
        bench[0].extend([f"ck{index} clk {name}q {CLOCK_COUPLING:g}", f"cb{index} {name}.ckb {name}q {CLKB_COUPLING:g}"])
    return benches


def judge_direct(run, groups, trips):
    """Capture, no flow-through and held levels of every instance, with the margins each shows; groups holds
    (time, waves, instances) of each bench."""
    vdd, edges = run.vdd, len(BITS)
    figures = {cell: Figures(cell) for cell in trips}
    faults, coupling = [], []
    for time, waves, instances in groups:
        if time[-1] < pin_edge(edges - 1) + PERIOD - SAMPLE:
            raise MeasurementError(f"a direct run ends at {time[-1] * 1e9:.2f} ns, before the last sample")
        wave = lambda name: waves[name.lower()]
        zeros = (time >= pin_edge(0) - PERIOD / 4) & (time < pin_edge(HELD.index(1)))
        ones = time >= pin_edge(HELD.index(1) + 1) - PERIOD / 4
        for cell, name, expected in instances:
            trip, figure = trips[cell], figures[cell]
            ck, ckb, v1, q = (wave(f"v({name}{suffix})") for suffix in (".ck", ".ckb", ".v1", "q"))

            # Coupled copies: Q extremes over held bits, reported beside the verdict
            if name.startswith("xk"):
                figure.low_frac, figure.high_frac = float(np.max(q[zeros]) / vdd), float(np.min(q[ones]) / vdd)
                if figure.low_frac > LEVEL:
                    coupling.append(f"{cell}: coupled Q rose to {figure.low_frac:.1%} of VDD while holding 0")
                if figure.high_frac < 1 - LEVEL:
                    coupling.append(f"{cell}: coupled Q fell to {figure.high_frac:.1%} of VDD while holding 1")
                continue

            receiver = name.startswith("xr")
            for k in range(edges):
                high_end, low_end = pin_edge(k) + PERIOD / 2 - SAMPLE, pin_edge(k) + PERIOD - SAMPLE
                found = crossings(time, ck, vdd / 2, 1, pin_edge(k) - 5e-12, high_end)
                if not found:
                    raise MeasurementError(f"{name}.ck never rises at edge {k}")
                clock = found[0]
                found = crossings(time, ckb, vdd / 2, 0, clock, high_end)
                if not found:
                    raise MeasurementError(f"{name}.ckb never falls at edge {k}")
                overlap, bit = found[0] - clock, expected[k]
                for phase, when in (("high", high_end), ("low", low_end)):
                    seen = float(np.interp(when, time, q))
                    if abs(seen - bit * vdd) > LEVEL * vdd:
                        faults.append(f"{cell} {name} edge {k}: Q {seen:.3f} V in the {phase} phase, {bit} expected")
                high = (time >= clock) & (time <= high_end)
                if bit:
                    fall = crossings(time, v1, trip, 0, clock, high_end)
                    if not fall:
                        faults.append(f"{cell} {name} edge {k}: V1 never fell below the trip point {trip:.3f} V")
                        figure.capture_slack = figure.capture_ratio = -math.inf
                    else:
                        figure.capture_slack = min(figure.capture_slack, overlap - (fall[0] - clock))
                        figure.capture_ratio = min(figure.capture_ratio, overlap / (fall[0] - clock))
                else:
                    margin = float(np.min(v1[high])) - trip
                    figure.zero_margin = min(figure.zero_margin, margin)
                    if receiver and expected[k + 1]:
                        figure.flow_margin = min(figure.flow_margin, margin)
                    if margin < 0:
                        faults.append(f"{cell} {name} edge {k}: V1 dipped {-margin * 1e3:.0f} mV below the trip point")
    run.cells, run.faults, run.coupling = figures, faults, coupling
    return run


def simulate_direct(library, netlist, folder, run, trips):
    corner = Corner(f"{run.process}_{run.vdd:.2f}V_{run.temp:g}C", run.process, run.vdd, run.temp)
    sim = Simulator(Path(folder) / corner.name / f"{run.slew * 1e12:.0f}ps", corner, netlist)
    stop, groups = pin_edge(len(BITS) - 1) + PERIOD, []
    for number, (lines, probes, instances) in enumerate(direct_benches(library, run.vdd, run.slew)):
        waves = sim.transient(f"direct{number}", lines, probes, stop, MAXSTEP, options=COARSE)
        groups.append((waves.time, {probe.lower(): waves[probe] for probe in probes}, instances))
    return judge_direct(run, groups, trips), sim


# Choosing where to run directly

def direct_points(results, library, slews):
    """The binding point of every figure of every cell, then typ and slow at each slew, without repeats."""
    chosen, reasons = {}, {}
    for member in library:
        for figure, point in binding(results, member.name).items():
            key = point.key()
            chosen.setdefault(key, point)
            reasons.setdefault(key, []).append(f"{member.name} {figure}")
    for corner, name in ((TYPICAL, "typ"), (SLOW, "slow")):
        for slew in slews:
            point = next(point for point in results if (point.process, point.vdd, point.temp) == corner and point.slew == slew)
            chosen.setdefault(point.key(), point)
            reasons.setdefault(point.key(), []).append(name)
    return [(chosen[key], reasons[key]) for key in chosen]


# Shared with the TSPC sweep

def run_points(todo, simulate, jobs, remark=lambda point: ""):
    """Simulate every point on a thread of its own and print its verdict; a failed simulation fails its point."""
    def one(point):
        try:
            done, runs = simulate(point)
        except (MeasurementError, SimulationError) as error:
            point.faults = [f"measurement failed: {error}"]
            done, runs = point, 1
        print(f"  {done.label}: {'pass' if done.passed else 'FAIL ' + done.faults[0]}{remark(done)}", flush=True)
        return done, runs

    with ThreadPoolExecutor(jobs) as pool:
        finished = list(pool.map(one, todo))
    return [point for point, _ in finished], sum(count for _, count in finished)


def write_points(results, out, name, table_file=None):
    """Every point as JSON under out, and the table as (path, text) where one is asked for."""
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, f"{name}.json").write_text(json.dumps([asdict(point) for point in results], indent=1, default=str))
    if table_file:
        Path(table_file[0]).write_text(table_file[1])


class Meter:
    """ngspice runs and their processor time, as the simulators report them."""

    def __init__(self):
        self.runs, self.seconds = 0, 0.0

    def wrap(self, simulate):
        def measured(point):
            done, sim = simulate(point)
            self.runs += sim.count
            self.seconds += sim.processor
            return done, sim.count
        return measured


# Tables

def terms_table(results, command):
    lines = [".. Generated by ixolap.proof; do not edit. Made by:", f"..   {command}", "", ".. list-table::", "   :header-rows: 1", ""]
    heads = ["process", "VDD (V)", "T (C)", "CLK slew (ps)", "cell", "trip (V)", "T_OV (ps)", "T_C1 max (ps)",
             "T_OV / T_C1", "V1 over trip, 0 after 1 (mV)", "CLK to Q rise / fall (ps)", "result"]
    lines += [f"   {'*' if k == 0 else ' '} - {head}" for k, head in enumerate(heads)]
    for point in results:
        for name, terms in point.cells.items():
            verdict = [fault for fault in point.faults if fault.startswith(name)]
            cells = [point.process, f"{point.vdd:.2f}", f"{point.temp:g}", f"{point.slew * 1e12:.1f}", name,
                     f"{terms.trip:.3f}", f"{terms.overlap_min * 1e12:.0f} to {terms.overlap_max * 1e12:.0f}",
                     f"{terms.discharge_max * 1e12:.0f}", f"{terms.ratio:.2f}", f"{terms.zero_margin * 1e3:.0f}",
                     f"{terms.rise_delay * 1e12:.0f} / {terms.fall_delay * 1e12:.0f}", "pass" if not verdict else "FAIL: " + verdict[0]]
            lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def study_table(runs, command, differences):
    lines = [".. Generated by ixolap.proof; do not edit. Made by:", f"..   {command}", "",
             "The sweep's choice of binding points against the direct runs at every point:", "",
             *[f"* {line}" for line in differences], "", ".. list-table::", "   :header-rows: 1", ""]
    heads = ["process", "VDD (V)", "T (C)", "CLK slew (ps)", "cell", "capture slack (ps) / ratio", "V1 over trip, 0 (mV)",
             "V1 over trip, flow-through (mV)", "result", "coupled Q low / high (% VDD)"]
    lines += [f"   {'*' if k == 0 else ' '} - {head}" for k, head in enumerate(heads)]
    for run in runs:
        for name, figure in run.cells.items():
            verdict = [fault for fault in run.faults if fault.startswith(name)]
            cells = [run.process, f"{run.vdd:.2f}", f"{run.temp:g}", f"{run.slew * 1e12:.1f}", name,
                     f"{figure.capture_slack * 1e12:.0f} / {figure.capture_ratio:.2f}", f"{figure.zero_margin * 1e3:.0f}", f"{figure.flow_margin * 1e3:.0f}",
                     "pass" if not verdict else "FAIL: " + verdict[0],
                     f"{figure.low_frac * 100:.1f} / {figure.high_frac * 100:.1f}"]
            lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


# Sweep against the direct study

STUDY = {
    "capture slack": ("capture_slack", ("largest T_C1", "smallest T_OV less T_C1")),
    "capture ratio": ("capture_ratio", ("smallest T_OV over T_C1",)),
    "V1 margin": ("zero_margin", ("smallest V1 margin",)),
    "flow-through margin": ("flow_margin", ("largest T_OV",)),
}


def compare(results, runs, library, direct):
    """For each cell and margin, the direct study's worst point against the sweep's choice, and whether CI's
    direct runs (direct, a list of points) hold it; then every point where the sweep and the direct run
    disagree on pass or fail."""
    lines = []
    by_key = {point.key(): point for point in results}
    ran = {point.key() for point in direct}
    units = {"capture_slack": (1e12, "{:.0f} ps"), "capture_ratio": (1, "{:.2f}")}
    for member in library:
        chosen = binding(results, member.name)
        for margin, (attribute, figures) in STUDY.items():
            worst = min(runs, key=lambda run: getattr(run.cells[member.name], attribute))
            picked = [chosen[figure] for figure in figures]
            agree = any(point.key() == worst.key() for point in picked)
            scale, form = units.get(attribute, (1e3, "{:.0f} mV"))
            value = form.format(getattr(worst.cells[member.name], attribute) * scale)
            lines.append(f"{member.name} {margin}: direct worst {worst.label} ({value}); sweep picks "
                         + ", ".join(f"{figure} at {point.label}" for figure, point in zip(figures, picked))
                         + ("" if agree else " -- disagree")
                         + ("; CI runs that point directly" if worst.key() in ran else "; CI does not run that point directly"))
    for run in runs:
        point = by_key[run.key()]
        if point.passed != run.passed:
            lines.append(f"{run.label}: sweep {'passes' if point.passed else 'fails'}, direct run {'passes' if run.passed else 'fails'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixolap.proof")
    parser.add_argument("cells", nargs="+", help="every overlap cell of the library, proved together")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/proof")
    parser.add_argument("--netlist", default="cells/{cell}/{cell}.spice", help="netlist of each cell, {cell} for its name")
    parser.add_argument("--table", help="reStructuredText table of the sweep of terms")
    parser.add_argument("--study", help="run the direct benches at every point and write their table here")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m ixolap.proof", *(argv if argv is not None else sys.argv[1:])])

    try:
        library = load(args.cells, args.netlist)
    except Exception as error:
        raise SystemExit(f"proof: {error}")
    if any(member.cell.clock_max_transition <= 0 for member in library):
        raise SystemExit("proof: every cell needs a maximum clock transition")
    slews = sorted({SHARPEST, *(member.cell.clock_max_transition for member in library)})
    netlist = library_netlist(library, Path(args.out) / "library.spice")
    names = ", ".join(args.cells)

    # Trip points, once for each process, supply and temperature
    todo = points(slews)
    print(f"proof of {names}: trip points at {len(todo) // len(slews)} PVT points, then the sweep of terms at {len(todo)} "
          f"points, on {args.jobs} jobs", flush=True)
    began, meter = time.time(), Meter()

    def trips(pvt):
        pvt.trips, sim = simulate_trips(library, netlist, Path(args.out) / "trip", pvt)
        return pvt, sim

    pvts, _ = run_points([Pvt(*values) for values in dict.fromkeys((point.process, point.vdd, point.temp) for point in todo)],
                         meter.wrap(trips), args.jobs)
    found = {pvt.key(): pvt.trips for pvt in pvts if pvt.passed}

    # Sweep of terms
    def terms(point):
        key = (point.process, round(point.vdd, 3), point.temp)
        if key not in found:
            raise MeasurementError("its trip points failed")
        return simulate_terms(library, netlist, Path(args.out) / "terms", point, found[key])

    results, _ = run_points(todo, meter.wrap(terms), args.jobs)
    write_points(results, args.out, "terms", args.table and (args.table, terms_table(results, command)))
    swept = [point for point in results if not point.passed]
    print(f"sweep of terms: {len(results) - len(swept)} of {len(results)} points pass; {meter.runs} runs, "
          f"{meter.seconds:.0f} processor-s, {time.time() - began:.0f} s", flush=True)
    if any(not point.cells for point in results):
        print("proof: a terms run failed, so no binding corner can be chosen", flush=True)
        return 1

    # Binding corners
    for member in library:
        for figure, point in binding(results, member.name).items():
            terms = point.cells[member.name]
            print(f"  {member.name} {figure}: {point.label} (T_C1 {terms.discharge_max * 1e12:.0f} ps, T_OV "
                  f"{terms.overlap_min * 1e12:.0f} to {terms.overlap_max * 1e12:.0f} ps, V1 margin {terms.zero_margin * 1e3:.0f} mV)", flush=True)

    # Direct runs
    if args.study:
        chosen = [(point, ["study"]) for point in results]
    else:
        chosen = direct_points(results, library, slews)
    trips = {key: point for key, point in ((point.key(), point) for point in results)}
    todo = [Run(point.process, point.vdd, point.temp, point.slew) for point, _ in chosen]
    for point, reasons in chosen:
        print(f"  direct run at {point.label}: {', '.join(reasons)}", flush=True)
    began, direct = time.time(), Meter()
    runs, _ = run_points(todo, direct.wrap(lambda run: simulate_direct(
        library, netlist, Path(args.out) / "direct", run, {name: terms.trip for name, terms in trips[run.key()].cells.items()})), args.jobs,
        lambda run: "" if not run.coupling else f", {run.coupling[0]}")
    failed = [run for run in runs if not run.passed]
    print(f"direct runs: {len(runs) - len(failed)} of {len(runs)} pass; {direct.runs} runs, {direct.seconds:.0f} processor-s, "
          f"{time.time() - began:.0f} s", flush=True)
    differences = compare(results, runs, library, [point for point, _ in direct_points(results, library, slews)]) if args.study else []
    for line in differences:
        print(f"  {line}", flush=True)
    write_points(runs, args.out, "direct", args.study and (args.study, study_table(runs, command, differences)))
    total = meter.seconds + direct.seconds
    print(f"proof of {names}: {meter.runs + direct.runs} runs, {total:.0f} processor-s, "
          f"{total / len(library):.0f} processor-s for each overlap cell", flush=True)
    return 1 if swept or failed else 0


if __name__ == "__main__":
    sys.exit(main())
