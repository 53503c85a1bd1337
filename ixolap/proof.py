# Overlap cell schematic proof

import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .characterize.corners import Corner
from .characterize.ngspice import COARSE, SimulationError, Simulator
from .characterize.waveform import MeasurementError, crossings

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.08, 1.20, 1.32)
SHARPEST = 18.6e-12
PERIOD = 2e-9
BITS = (1, 1, 0, 1, 0, 0, 1, 1, 0, 1)
HELD = (0, 0, 0, 0, 0, 1, 1, 1, 1, 1)
SETUP = 150e-12
DATA_SLEW = 50e-12
MAXSTEP = 10e-12
LEVEL = 0.1
SAMPLE = 20e-12
CLOCK_COUPLING = 8e-15
CLKB_COUPLING = 3e-15
TRIP_RAMP = 10e-9


@dataclass
class Point:
    process: str
    vdd: float
    temp: float
    slew: float
    trip: float = float("nan")
    overlap_min: float = float("nan")
    overlap_max: float = float("nan")
    discharge_max: float = float("nan")
    zero_margin: float = float("nan")
    high_frac: float = float("nan")
    low_frac: float = float("nan")
    faults: list = field(default_factory=list)
    coupling: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def holds(self):
        return not self.coupling

    @property
    def label(self):
        return f"mos_{self.process} {self.vdd:.2f} V {self.temp:g} C, clock {self.slew * 1e12:.1f} ps"


def points(slews):
    return [(process, vdd, temp, slew) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES for slew in slews]


def pin_edge(k):
    """Start of the k-th rising edge at the CLK pin."""
    return PERIOD / 2 + k * PERIOD


def data_source(name, node, bits, vdd, slew):
    """Data that changes SETUP after each falling clock edge, on straight edges."""
    length = slew / 0.6
    pairs, level = [(0.0, 0.0)], 0
    for k, bit in enumerate(bits):
        start = k * PERIOD + SETUP
        pairs += [(start, level * vdd), (start + length, bit * vdd)]
        level = bit
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs) + ")"


def trip_point(time, v1, x, vdd):
    """V1 at which x rises through mid-supply as V1 ramps down with the clock high."""
    found = crossings(time, x, vdd / 2, 1)
    if not found:
        raise MeasurementError("the second stage never switched during the trip ramp")
    return float(np.interp(found[0], time, v1))


def first_crossing(time, volts, level, edge, start, stop, name):
    found = crossings(time, volts, level, edge, start, stop)
    if not found:
        raise MeasurementError(f"{name} never crosses {level:.3f} V between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return found[0]


def judge(point, time, waves, trip):
    """Capture, hold, flow-through and coupling verdicts of one chain run, with T_OV and T_C1."""
    vdd, edges = point.vdd, len(BITS)
    level = lambda name, when: float(np.interp(when, time, waves[name]))
    overlaps, discharges, margins, faults = [], [], [], []
    if time[-1] < pin_edge(edges - 1) + PERIOD - SAMPLE:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last sample")

    # Check every edge of the chain
    for k in range(edges):
        start = pin_edge(k) - 5e-12
        high_end = pin_edge(k) + PERIOD / 2 - SAMPLE
        low_end = pin_edge(k) + PERIOD - SAMPLE
        clock = first_crossing(time, waves["ck1"], vdd / 2, 1, start, high_end, f"internal clock at edge {k}")
        clkb = first_crossing(time, waves["ckb1"], vdd / 2, 0, clock, high_end, f"clk' at edge {k}")
        overlaps.append(clkb - clock)

        # Check both copies against the bit each should hold
        for copy, bit in ((1, BITS[k]), (2, BITS[k - 1] if k else None)):
            if bit is None:
                continue
            v1, q = waves[f"v1{copy}"], waves[f"q{copy}"]
            for phase, when in (("high", high_end), ("low", low_end)):
                seen = level(f"q{copy}", when)
                if abs(seen - bit * vdd) > LEVEL * vdd:
                    faults.append(f"edge {k}: Q{copy} {seen:.3f} V in the {phase} phase, {bit} expected")
            window = (time >= clock) & (time <= high_end)
            if bit:
                fall = crossings(time, v1, trip, 0, clock, high_end)
                if not fall:
                    faults.append(f"edge {k}: V1 of copy {copy} never fell below the trip point {trip:.3f} V")
                else:
                    discharges.append(fall[0] - clock)
            else:
                margins.append(np.min(v1[window]) - trip)
                if margins[-1] < 0:
                    faults.append(f"edge {k}: V1 of copy {copy} dipped to {np.min(v1[window]):.3f} V, below the trip point")

    # Take the coupled copy's extremes over held bits
    zeros = (time >= pin_edge(1) - PERIOD / 4) & (time < pin_edge(5) - PERIOD / 4)
    ones = time >= pin_edge(6) - PERIOD / 4
    point.low_frac = float(np.max(waves["q3"][zeros]) / vdd)
    point.high_frac = float(np.min(waves["q3"][ones]) / vdd)
    point.coupling = []
    if point.low_frac > LEVEL:
        point.coupling.append(f"coupled Q rose to {point.low_frac:.1%} of VDD while holding 0")
    if point.high_frac < 1 - LEVEL:
        point.coupling.append(f"coupled Q fell to {point.high_frac:.1%} of VDD while holding 1")

    point.trip = trip
    point.overlap_min, point.overlap_max = min(overlaps), max(overlaps)
    point.discharge_max = max(discharges) if discharges else float("inf")
    point.zero_margin = min(margins) if margins else float("nan")
    point.faults = faults
    return point


def simulate(cell, netlist, folder, point):
    corner = Corner(f"{point.process}_{point.vdd:.2f}V_{point.temp:g}C", point.process, point.vdd, point.temp)
    sim = Simulator(Path(folder) / corner.name / f"{point.slew * 1e12:.0f}ps", corner, netlist)
    vdd, ramp = point.vdd, point.slew / 0.6
    supply = f"vdd vdd 0 {vdd}"

    # Find the trip point of the second stage
    body = [supply, f"vclk clk 0 {vdd}", "vd d 0 0", f"xt clk d q vdd 0 {cell}", f"vforce xt.v1 0 pwl(0 {vdd} {TRIP_RAMP:g} 0)"]
    waves = sim.transient("trip", body, ["v(xt.v1)", "v(xt.x)"], TRIP_RAMP, 20e-12, options=COARSE)
    trip = trip_point(waves.time, waves["v(xt.v1)"], waves["v(xt.x)"], vdd)

    # Run the chain and the coupled copy
    stop = pin_edge(len(BITS)) + PERIOD / 2
    body = [
        supply,
        f"vclk clk 0 pulse(0 {vdd} {PERIOD / 2:g} {ramp:.6g} {ramp:.6g} {PERIOD / 2 - ramp:.6g} {PERIOD:g})",
        data_source("vd1", "d1", BITS, vdd, DATA_SLEW),
        data_source("vd3", "d3", HELD, vdd, DATA_SLEW),
        f"x1 clk d1 q1 vdd 0 {cell}",
        f"x2 clk q1 q2 vdd 0 {cell}",
        f"x3 clk d3 q3 vdd 0 {cell}",
        "cq2 q2 0 1f",
        f"cclk3 clk q3 {CLOCK_COUPLING:g}",
        f"cclkb3 x3.ckb q3 {CLKB_COUPLING:g}",
    ]
    probes = {"ck1": "v(x1.ck)", "ckb1": "v(x1.ckb)", "v11": "v(x1.v1)", "q1": "v(q1)", "v12": "v(x2.v1)", "q2": "v(q2)", "q3": "v(q3)"}
    waves = sim.transient("chain", body, list(probes.values()), stop, MAXSTEP, options=COARSE)
    named = {key: waves[probe] for key, probe in probes.items()}
    return judge(point, waves.time, named, trip), sim.count


def table(results, command):
    lines = [
        ".. Generated by ixolap.proof; do not edit. Made by:",
        f"..   {command}",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - process",
        "     - VDD (V)",
        "     - T (C)",
        "     - CLK slew (ps)",
        "     - trip (V)",
        "     - T_OV (ps)",
        "     - T_C1 max (ps)",
        "     - V1 over trip, holding 0 (mV)",
        "     - result",
        "     - coupled Q low / high (% VDD)",
    ]
    for point in results:
        lines += [
            f"   * - {point.process}",
            f"     - {point.vdd:.2f}",
            f"     - {point.temp:g}",
            f"     - {point.slew * 1e12:.1f}",
            f"     - {point.trip:.3f}",
            f"     - {point.overlap_min * 1e12:.0f} to {point.overlap_max * 1e12:.0f}",
            f"     - {point.discharge_max * 1e12:.0f}",
            f"     - {point.zero_margin * 1e3:.0f}",
            "     - pass" if point.passed else f"     - FAIL: {'; '.join(point.faults[:2])}",
            f"     - {point.low_frac * 100:.1f} / {point.high_frac * 100:.1f}" + ("" if point.holds else " (over 10%)"),
        ]
    return "\n".join(lines) + "\n"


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


def write_points(results, out, cell, table_file=None):
    """Every point as JSON under out, and the table as (path, text) where one is asked for."""
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, f"{cell}.json").write_text(json.dumps([asdict(point) for point in results], indent=1))
    if table_file:
        Path(table_file[0]).write_text(table_file[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixolap.proof")
    parser.add_argument("cell")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/proof")
    parser.add_argument("--table", help="reStructuredText table to write")
    parser.add_argument("--netlist", help="netlist to prove (default: the cell's schematic)")
    args = parser.parse_args(argv)

    data = tomllib.loads(Path(f"cells/{args.cell}/cell.toml").read_text())
    if data.get("family") != "overlap":
        raise SystemExit(f"{args.cell} is no overlap cell")
    netlist = Path(args.netlist or f"cells/{args.cell}/{args.cell}.spice")
    if not netlist.is_file():
        raise SystemExit(f"{netlist} is missing")
    slews = (SHARPEST, float(data["clock_max_transition_ns"]) * 1e-9)
    todo = [Point(*values) for values in points(slews)]
    print(f"proof of {args.cell} on {netlist}: {len(todo)} points on {args.jobs} jobs", flush=True)
    began = time.time()

    results, runs = run_points(todo, lambda point: simulate(args.cell, netlist, args.out, point), args.jobs,
                               lambda point: "" if point.holds else f", {point.coupling[0]}")
    command = " ".join(["python3 -m ixolap.proof", *(argv if argv is not None else sys.argv[1:])])
    write_points(results, args.out, args.cell, args.table and (args.table, table(results, command)))
    failed = [point for point in results if not point.passed]
    coupled = [point for point in results if not point.holds]
    print(f"proof of {args.cell}: {len(results) - len(failed)} of {len(results)} points capture without flow-through, "
          f"{len(results) - len(coupled)} hold Q within {LEVEL:.0%} under coupling; {runs} simulations, {time.time() - began:.0f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
