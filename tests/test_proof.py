# Direct overlap runs on synthetic waves

import dataclasses
import math

import numpy as np
import pytest

from ixolap.characterize.waveform import MeasurementError
from ixolap.proof import (BITS, GROUP, HELD, PERIOD, SLOW, TYPICAL, Figures, Run, compare, direct_benches, direct_points,
                          judge_direct, pairs, pin_edge)
from ixolap.window import SHARPEST, Terms, load, points

CELL = "ixo_ovdff_1"
MUX = "ixo_ovdffmux2_1"
VDD = 1.2
STEP = 1e-12
EDGE = 10e-12

# Drawn figures of a clean direct run
TRIP = 0.55
CLOCK_DELAY = 30e-12
OVERLAP = 100e-12
DISCHARGE = 40e-12
MARGIN = 0.3
Q_DELAY = 120e-12
COUPLED_LOW = pin_edge(1) + 50e-12
COUPLED_HIGH = pin_edge(3) + 300e-12


def wave(time, start, moves):
    """Straight EDGE-long moves centred on each (time, volts), from a start level in volts."""
    stamps, levels = [0.0], [start]
    for when, volts in sorted(moves):
        stamps += [when - EDGE / 2, when + EDGE / 2]
        levels += [levels[-1], volts]
    return np.interp(time, stamps, levels)


def draw(dips=None, floors=None, discharges=None, q_levels=None, low_peak=0.0, high_trough=1.0):
    """One group holding the sender, the receiver and the coupled copy of a one-cell library, with knobs keyed by
    (instance, edge)."""
    dips, floors, discharges, q_levels = dips or {}, floors or {}, discharges or {}, q_levels or {}
    benches = direct_benches(load([CELL]), VDD, SHARPEST)
    probes = [probe.lower() for _, found, _ in benches for probe in found]
    instances = [instance for _, _, found in benches for instance in found]
    time = np.arange(0, pin_edge(len(BITS) - 1) + PERIOD + STEP / 2, STEP)
    waves = {}
    for _, name, expected in instances:
        ck, ckb, v1, q = [], [], [(0.0, VDD)], []
        for k, bit in enumerate(expected):
            rise = pin_edge(k) + CLOCK_DELAY
            fall = rise + PERIOD / 2
            ck += [(rise, VDD), (fall, 0)]
            ckb += [(rise + OVERLAP, 0), (fall + 40e-12, VDD)]
            if bit:
                # Discharge V1 from the clock crossing on a slope that passes TRIP after the discharge time
                floor, discharge = floors.get((name, k), 0.0), discharges.get((name, k), DISCHARGE)
                v1 += [(rise, VDD), (rise + discharge * (VDD - floor) / (VDD - TRIP), floor), (fall, floor), (fall + 20e-12, VDD)]
            else:
                v1 += [(rise + 30e-12, VDD), (rise + 40e-12, TRIP + dips.get((name, k), MARGIN)), (rise + 60e-12, VDD)]
            q.append((rise + Q_DELAY, q_levels.get((name, k), bit * VDD)))
        if name.startswith("xk"):
            q += [(COUPLED_LOW, low_peak * VDD), (COUPLED_LOW + 20e-12, 0), (COUPLED_HIGH, high_trough * VDD), (COUPLED_HIGH + 20e-12, VDD)]
        stamps, levels = zip(*v1)
        waves |= {f"v({name}.ck)": wave(time, 0, ck), f"v({name}.ckb)": wave(time, VDD, ckb),
                  f"v({name}.v1)": np.interp(time, stamps, levels), f"v({name}q)": wave(time, 0, q)}
    assert set(waves) == set(probes)
    return time, waves, instances


def judge(time, waves, instances):
    return judge_direct(Run("tt", VDD, 25, SHARPEST), [(time, waves, instances)], {CELL: TRIP})


def run(**knobs):
    return judge(*draw(**knobs))


# Judging one group

def test_group_holds_a_sender_a_receiver_and_a_coupled_copy():
    print("instances of a one-cell library")
    _, _, instances = draw()
    assert [(name, expected) for _, name, expected in instances] == [("xs0", BITS), ("xr0", (0, *BITS)), ("xk0", HELD)]


def test_clean_group_passes_with_the_drawn_figures():
    print("clean direct group")
    done = run()
    assert done.passed and not done.coupling, done.faults + done.coupling
    figure = done.cells[CELL]
    assert figure.capture_slack == pytest.approx(OVERLAP - DISCHARGE, abs=0.5e-12)
    assert figure.capture_ratio == pytest.approx(OVERLAP / DISCHARGE, rel=0.02)
    assert figure.zero_margin == pytest.approx(MARGIN, abs=1e-3)
    assert figure.flow_margin == pytest.approx(MARGIN, abs=1e-3)
    assert figure.low_frac == pytest.approx(0.0, abs=1e-6)
    assert figure.high_frac == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("slow", [("xs0", 1), ("xr0", 2)])
def test_capture_slack_and_ratio_are_the_least_over_instances(slow):
    print(f"T_C1 of 70 ps at {slow}")
    figure = run(discharges={slow: 70e-12}).cells[CELL]
    assert figure.capture_slack == pytest.approx(OVERLAP - 70e-12, abs=0.5e-12)
    assert figure.capture_ratio == pytest.approx(OVERLAP / 70e-12, rel=0.02)


@pytest.mark.parametrize("where, bit", [(("xr0", 2), 1), (("xr0", 3), 0), (("xs0", 0), 1)])
def test_q_level_just_inside_and_just_past_ten_percent(where, bit):
    print(f"Q of {where} 9.9% and 10.1% of VDD from its level")
    away = lambda share: (1 - share if bit else share) * VDD
    assert run(q_levels={where: away(0.099)}).passed
    failed = run(q_levels={where: away(0.101)})
    assert failed.faults and all(fault.startswith(f"{CELL} {where[0]} edge {where[1]}: Q") for fault in failed.faults)


def test_v1_that_stalls_at_the_trip_point_on_a_one():
    print("V1 stalls 1 mV below and above the trip point")
    done = run(floors={("xs0", 0): TRIP - 0.001})
    assert done.passed and done.cells[CELL].capture_slack == pytest.approx(OVERLAP - DISCHARGE, abs=0.5e-12)
    failed = run(floors={("xs0", 0): TRIP + 0.001})
    assert failed.faults == [f"{CELL} xs0 edge 0: V1 never fell below the trip point {TRIP:.3f} V"]
    assert failed.cells[CELL].capture_slack == failed.cells[CELL].capture_ratio == -math.inf


def test_v1_dip_at_the_trip_point_on_a_zero():
    print("V1 dips to 1 mV above and below the trip point")
    done = run(dips={("xr0", 3): 0.001})
    assert done.passed and done.cells[CELL].zero_margin == pytest.approx(0.001, abs=1e-4)
    failed = run(dips={("xr0", 3): -0.001})
    assert failed.faults == [f"{CELL} xr0 edge 3: V1 dipped 1 mV below the trip point"]
    assert failed.cells[CELL].zero_margin == pytest.approx(-0.001, abs=1e-4)


@pytest.mark.parametrize("dips, flow", [
    ({("xs0", 2): 0.10, ("xr0", 0): 0.20, ("xr0", 3): 0.15}, 0.15),
    ({("xs0", 2): 0.20, ("xr0", 0): 0.10, ("xr0", 3): 0.15}, 0.10),
    ({("xs0", 2): 0.20, ("xr0", 0): 0.15, ("xr0", 3): 0.10}, 0.10),
])
def test_flow_margin_counts_only_receivers_before_a_one(dips, flow):
    # Count the receiver's 0s at edges 0 and 3, where its input rises during the edge, and not the sender's 0
    print("V1 margins", dips)
    figure = run(dips=dips).cells[CELL]
    assert figure.zero_margin == pytest.approx(0.10, abs=1e-4)
    assert figure.flow_margin == pytest.approx(flow, abs=1e-4)


@pytest.mark.parametrize("knob, inside, past, text", [
    ("low_peak", 0.099, 0.101, "rose to 10.1% of VDD while holding 0"),
    ("high_trough", 0.901, 0.899, "fell to 89.9% of VDD while holding 1"),
])
def test_coupled_levels_just_past_ten_percent_go_to_coupling(knob, inside, past, text):
    print(f"coupled copy {knob} at {inside} and {past}")
    done = run(**{knob: inside})
    assert done.passed and not done.coupling
    failed = run(**{knob: past})
    assert failed.coupling == [f"{CELL}: coupled Q {text}"]
    assert failed.passed and not failed.faults


def test_missing_ckb_edge_raises():
    print("flat ckb in the receiver")
    time, waves, instances = draw()
    waves["v(xr0.ckb)"] = np.full_like(time, VDD)
    with pytest.raises(MeasurementError, match="xr0.ckb never falls"):
        judge(time, waves, instances)


def test_short_run_raises():
    print("direct run cut short")
    time, waves, instances = draw()
    keep = time < pin_edge(len(BITS) - 1) + PERIOD / 2
    with pytest.raises(MeasurementError, match="before the last sample"):
        judge(time[keep], {name: volts[keep] for name, volts in waves.items()}, instances)


# Pairs and benches of a two-cell library

def library():
    return load([CELL, MUX])


def test_every_ordered_pair_into_every_path():
    print("pairs of two cells")
    cells = library()
    found = [(sender.name, receiver.name, pin, tuple(sorted(others.items())), rising)
             for sender, receiver, pin, others, rising in pairs(cells)]
    assert len(found) == 2 * 7 == len(set(found))
    for sender in cells:
        assert sum(name == sender.name for name, *_ in found) == 7
        for receiver in cells:
            paths = {(pin, tuple(sorted(others.items())), rising) for pin, others, rising in receiver.paths()}
            assert {tuple(entry[2:]) for entry in found if entry[:2] == (sender.name, receiver.name)} == paths


def wiring(line, cells):
    """Instance name, cell and nodes by port name of one instance line."""
    words = line.split()
    cell = next(member.cell for member in cells if member.name == words[-1])
    return words[0], cell, dict(zip(cell.ports, words[1:-1]))


def test_benches_drive_every_sender_input_and_wire_every_pair():
    print("bench wiring of two cells")
    cells = library()
    benches = direct_benches(cells, VDD, SHARPEST)
    listed = pairs(cells)
    assert len(benches) == math.ceil(len(listed) / GROUP) + 1
    driven = {member.name: set() for member in cells}
    placed = {}
    for lines, _, instances in benches:
        sources = {line.split()[1] for line in lines if line.startswith("v") and " pwl(" in line}
        expected = {name: bits for _, name, bits in instances}
        for line in lines:
            if line.startswith(("xs", "xr", "xk")):
                name, cell, nodes = wiring(line, cells)
                placed[name] = (cell, nodes, expected[name])
                if name.startswith("xs"):
                    driven[cell.name] |= {pin for pin in cell.inputs if nodes[pin] in sources}

    # Check that every input of every sender moves in some bench, or a path of it is never sent
    assert driven == {member.name: set(member.cell.inputs) for member in cells}

    # Check that each receiver path takes its sender's Q, with the other pins tied to their levels
    for number, (sender, receiver, pin, others, rising) in enumerate(listed):
        cell, nodes, bits = placed[f"xr{number}"]
        assert cell.name == receiver.name and placed[f"xs{number}"][0].name == sender.name
        assert nodes[pin] == f"xs{number}q"
        assert all(nodes[other] == ("one" if level else "zero") for other, level in others.items())
        assert bits == ((0, 1, 1, 0, 1) if rising else (1, 0, 0, 1, 0))
        assert placed[f"xs{number}"][2] == BITS
    assert sorted(name for name in placed if name.startswith("xk")) == ["xk0", "xk1"]


# Choosing the direct points

SLEWS = [SHARPEST, 140e-12]
PLAIN = {"trip": TRIP, "overlap_min": 100e-12, "overlap_max": 120e-12, "discharge_max": 50e-12, "zero_margin": 0.2,
         "rise_delay": 120e-12, "fall_delay": 140e-12}


def sweep(changes):
    """Every point of the sweep with plain terms for both cells, changed at (process, vdd, temp, slew) keys."""
    found = points(SLEWS)
    for point in found:
        point.cells = {name: Terms(name, **PLAIN) for name in (CELL, MUX)}
    for (where, name), changed in changes.items():
        point = next(point for point in found if (point.process, point.vdd, point.temp, point.slew) == where)
        point.cells[name] = dataclasses.replace(point.cells[name], **changed)
    return found


HOT = ("ss", 1.08, -40, SHARPEST)
WIDE = ("ff", 1.32, -40, 140e-12)
TYP_SHARP = (*TYPICAL, SHARPEST)
BINDING = {
    (HOT, CELL): {"discharge_max": 70e-12},
    (WIDE, CELL): {"overlap_max": 150e-12},
    (TYP_SHARP, CELL): {"zero_margin": 0.1},
    (HOT, MUX): {"discharge_max": 60e-12},
}


def test_direct_points_without_repeats():
    print("direct points of two cells")
    results = sweep(BINDING)
    first = results[0]
    chosen = direct_points(results, library(), SLEWS)
    keys = [point.key() for point, _ in chosen]
    assert len(keys) == len(set(keys))
    key = lambda where: next(point.key() for point in results if (point.process, point.vdd, point.temp, point.slew) == where)
    reasons = {point.key(): reasons for point, reasons in chosen}

    # Expect the hot point to bind the capture figures of both cells, and the first point the multiplexer's ties
    capture = ["largest T_C1", "smallest T_OV over T_C1", "smallest T_OV less T_C1"]
    assert reasons == {
        key(HOT): [f"{CELL} {figure}" for figure in capture] + [f"{MUX} {figure}" for figure in capture],
        key(WIDE): [f"{CELL} largest T_OV"],
        key(TYP_SHARP): [f"{CELL} smallest V1 margin", "typ"],
        first.key(): [f"{MUX} largest T_OV", f"{MUX} smallest V1 margin"],
        key((*TYPICAL, 140e-12)): ["typ"],
        key((*SLOW, SHARPEST)): ["slow"],
        key((*SLOW, 140e-12)): ["slow"],
    }
    assert keys[:3] == [key(HOT), key(WIDE), key(TYP_SHARP)]


def test_direct_points_refuse_a_garbled_sweep():
    print("a point without the multiplexer's terms")
    results = sweep(BINDING)
    del results[5].cells[MUX]
    with pytest.raises(MeasurementError):
        direct_points(results, library(), SLEWS)


# Sweep against the direct study

def study(results, wheres, margins):
    """Direct runs at the points where, with every figure plain but the given margins."""
    runs = []
    for where, changed in zip(wheres, margins):
        point = next(point for point in results if (point.process, point.vdd, point.temp, point.slew) == where)
        run = Run(point.process, point.vdd, point.temp, point.slew)
        plain = Figures(CELL, capture_slack=50e-12, capture_ratio=2.0, zero_margin=0.3, flow_margin=0.3, low_frac=0.01, high_frac=0.99)
        run.cells = {CELL: dataclasses.replace(plain, **changed)}
        runs.append(run)
    return runs


OTHER = ("fs", 1.20, 125, 140e-12)


@pytest.mark.parametrize("margin, attribute, picked, values", [
    ("capture slack", "capture_slack", HOT, (10e-12, 20e-12)),
    ("capture ratio", "capture_ratio", HOT, (1.2, 1.5)),
    ("V1 margin", "zero_margin", TYP_SHARP, (0.1, 0.2)),
    ("flow-through margin", "flow_margin", WIDE, (0.1, 0.2)),
])
@pytest.mark.parametrize("picked_worst", [True, False])
def test_compare_lists_a_disagreement_on_the_worst_point(margin, attribute, picked, values, picked_worst):
    print(f"{margin}: direct worst {'at' if picked_worst else 'away from'} the sweep's point")
    results = sweep({key: value for key, value in BINDING.items() if key[1] == CELL})
    runs = study(results, [picked, OTHER], [{attribute: value} for value in (values if picked_worst else values[::-1])])
    line = next(line for line in compare(results, runs, load([CELL]), runs[:1]) if line.startswith(f"{CELL} {margin}:"))
    assert ("-- disagree" in line) != picked_worst, line

    # Check that CI runs the sweep's own point directly and not the other
    assert line.endswith("; CI runs that point directly" if picked_worst else "; CI does not run that point directly"), line


@pytest.mark.parametrize("sweep_fails", [True, False])
def test_compare_lists_a_verdict_that_differs(sweep_fails):
    print(f"sweep {'fails' if sweep_fails else 'passes'} where the direct run does not")
    results = sweep({})
    runs = study(results, [HOT, OTHER], [{}, {}])
    point = next(point for point in results if point.key() == runs[0].key())
    if sweep_fails:
        point.faults = [f"{CELL}: T_OV 40 ps is not above T_C1 50 ps"]
    else:
        runs[0].faults = [f"{CELL} xr0 edge 0: V1 dipped 5 mV below the trip point"]
    found = [line for line in compare(results, runs, load([CELL]), []) if "direct run" in line and "sweep" in line]
    verdicts = "sweep fails, direct run passes" if sweep_fails else "sweep passes, direct run fails"
    assert found == [f"{runs[0].label}: {verdicts}"]
