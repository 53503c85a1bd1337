# Overlap window terms on synthetic waves

import dataclasses
import math

import numpy as np
import pytest

from ixolap.characterize.waveform import MeasurementError
from ixolap.window import (EDGES, FIGURES, PERIOD, SAMPLE, SHARPEST, Point, Terms, binding, faults, load,
                           measure_terms, pin_edge, terms_bench, trip_point)

CELL = "ixo_ovdff_1"
MUX = "ixo_ovdffmux2_1"
VDD = 1.2
STEP = 1e-12
EDGE = 10e-12

# Drawn figures of a clean terms run
TRIP = 0.55
CLOCK_DELAY = 30e-12
OVERLAP = 100e-12
DISCHARGE = 40e-12
MARGIN = 0.25
RISE = 120e-12
FALL = 140e-12


# Binding corners

def terms(**changed):
    return dataclasses.replace(Terms(CELL, TRIP, 100e-12, 120e-12, 50e-12, 0.2, RISE, FALL), **changed)


def point(temp, **changed):
    return Point("tt", VDD, temp, SHARPEST, {CELL: terms(**changed)})


# Settings that bind each figure against the plain terms (T_OV 100 ps, T_C1 50 ps). The ratio and the slack are
# each made worse while the other gets better.
WORSE = {
    "largest T_C1": {"discharge_max": 60e-12},
    "smallest T_OV over T_C1": {"overlap_min": 110e-12, "discharge_max": 56e-12},
    "smallest T_OV less T_C1": {"overlap_min": 80e-12, "discharge_max": 35e-12},
    "largest T_OV": {"overlap_max": 130e-12},
    "smallest V1 margin": {"zero_margin": 0.1},
}


def test_every_figure_has_a_binding_case():
    print("figures of the sweep")
    assert set(WORSE) == set(FIGURES)


@pytest.mark.parametrize("figure", sorted(WORSE))
@pytest.mark.parametrize("worse_first", [True, False])
def test_binding_picks_the_worse_point_in_either_order(figure, worse_first):
    print(f"{figure}, worse point {'first' if worse_first else 'second'}")
    plain, worse = point(25), point(125, **WORSE[figure])
    chosen = binding([worse, plain] if worse_first else [plain, worse], CELL)
    assert chosen[figure] is worse


def test_ratio_and_slack_bind_apart():
    print("one point with the least ratio, another with the least slack")
    ratio, slack = point(125, **WORSE["smallest T_OV over T_C1"]), point(-40, **WORSE["smallest T_OV less T_C1"])
    for order in ([ratio, slack], [slack, ratio]):
        chosen = binding([point(25), *order], CELL)
        assert chosen["smallest T_OV over T_C1"] is ratio and chosen["smallest T_OV less T_C1"] is slack


def test_a_tie_goes_to_the_first_point_in_sweep_order():
    print("equal terms at two points")
    first, second = point(25), point(125)
    assert all(chosen is first for chosen in binding([first, second], CELL).values())
    assert all(chosen is second for chosen in binding([second, first], CELL).values())


@pytest.mark.parametrize("stalled_first", [True, False])
def test_infinite_discharge_fails_and_binds_the_largest_t_c1(stalled_first):
    print("V1 never reaches the trip point at one point")
    plain, stalled = point(25), point(125, discharge_max=math.inf)
    assert "T_C1 is infinite" in faults(stalled.cells)[0]
    assert not faults(plain.cells)
    chosen = binding([stalled, plain] if stalled_first else [plain, stalled], CELL)
    assert chosen["largest T_C1"] is stalled


@pytest.mark.parametrize("name", ["discharge_max", "overlap_min", "overlap_max", "zero_margin"])
def test_a_figure_that_is_not_a_number_raises(name):
    print(f"{name} is NaN")
    with pytest.raises(MeasurementError, match="not a number"):
        binding([point(25), point(125, **{name: math.nan})], CELL)


def test_a_point_without_the_cell_raises():
    print("a point that holds another cell's terms only")
    bare = Point("tt", VDD, 125, SHARPEST, {MUX: terms(cell=MUX)})
    with pytest.raises(MeasurementError, match="holds no terms"):
        binding([point(25), bare], CELL)


# Inequality faults

def test_overlap_just_above_and_below_t_c1():
    print("T_OV 1 ps either side of T_C1")
    assert not faults({CELL: terms(overlap_min=50e-12 + 1e-12)})
    found = faults({CELL: terms(overlap_min=50e-12 - 1e-12)})
    assert len(found) == 1 and "is not above T_C1" in found[0]


def test_v1_margin_just_above_and_below_zero():
    print("V1 margin of +1 mV and -1 mV")
    assert not faults({CELL: terms(zero_margin=0.001)})
    found = faults({CELL: terms(zero_margin=-0.001)})
    assert len(found) == 1 and "dips 1 mV below" in found[0]


# Terms from one synthetic run

def wave(time, start, moves):
    """Straight EDGE-long moves centred on each (time, volts), from a start level in volts."""
    stamps, levels = [0.0], [start]
    for when, volts in sorted(moves):
        stamps += [when - EDGE / 2, when + EDGE / 2]
        levels += [levels[-1], volts]
    return np.interp(time, stamps, levels)


def bench():
    library = load([CELL])
    _, probes, roles, stop = terms_bench(library, VDD, SHARPEST)
    return library, probes, roles, stop


def draw(overlaps=(OVERLAP,) * EDGES, discharge=DISCHARGE, floor=0.0, margin=MARGIN, q_rises=True, flat_clock=False):
    """Waves for every probe of a one-cell terms run; one knob for each way a term can go wrong."""
    library, probes, roles, stop = bench()
    time = np.arange(0, stop + STEP / 2, STEP)
    waves = {}
    for _, role, name, _ in roles:
        ck, ckb, v1, q = [], [], [], []
        for k in range(EDGES):
            rise, fall = pin_edge(k) + CLOCK_DELAY, pin_edge(k) + PERIOD / 2 + CLOCK_DELAY
            ck += [(rise, VDD), (fall, 0)]
            ckb += [(rise + overlaps[k], 0), (fall + 40e-12, VDD)]
            if k == 0:
                # Discharge V1 from the clock crossing on a slope that passes TRIP after discharge, down to floor
                reach = rise + discharge * (VDD - floor) / (VDD - TRIP)
                v1 += [(rise, VDD), (reach, floor), (fall, floor), (fall + 20e-12, VDD)]
                if q_rises:
                    q.append((rise + RISE, VDD))
            else:
                v1 += [(rise + 30e-12, VDD), (rise + 40e-12, TRIP + margin), (rise + 60e-12, VDD)]
                if q_rises:
                    q.append((rise + FALL, 0))
        waves[f"v({name}.ck)"] = np.zeros_like(time) if flat_clock else wave(time, 0, ck)
        waves[f"v({name}.ckb)"] = wave(time, VDD, ckb)
        stamps, levels = zip((0.0, VDD), *v1)
        waves[f"v({name}.v1)"] = np.interp(time, stamps, levels)
        waves[f"v({name}q)"] = wave(time, 0, q)
    assert set(waves) == {probe.lower() for probe in probes}
    return library, time, waves, roles


def measure(**knobs):
    library, time, waves, roles = draw(**knobs)
    return measure_terms(Point("tt", VDD, 25, SHARPEST), library, time, waves, roles, {CELL: TRIP})


def test_clean_run_gives_the_drawn_terms():
    print("clean terms run")
    found = measure()
    assert found.passed, found.faults
    terms = found.cells[CELL]

    # Check each term to within sampling error, since every crossing is drawn on a whole picosecond
    assert terms.trip == pytest.approx(TRIP, abs=1e-3)
    assert terms.overlap_min == pytest.approx(OVERLAP, abs=0.5e-12)
    assert terms.overlap_max == pytest.approx(OVERLAP, abs=0.5e-12)
    assert terms.discharge_max == pytest.approx(DISCHARGE, abs=0.5e-12)
    assert terms.zero_margin == pytest.approx(MARGIN, abs=1e-3)
    assert terms.rise_delay == pytest.approx(RISE, abs=0.5e-12)
    assert terms.fall_delay == pytest.approx(FALL, abs=0.5e-12)
    assert terms.low_slack == pytest.approx(OVERLAP - DISCHARGE, abs=1e-12)


@pytest.mark.parametrize("overlaps", [(90e-12, 130e-12), (130e-12, 90e-12)])
def test_overlap_extremes_in_either_order(overlaps):
    print("unequal overlaps", overlaps)
    terms = measure(overlaps=overlaps).cells[CELL]
    assert terms.overlap_min == pytest.approx(90e-12, abs=0.5e-12)
    assert terms.overlap_max == pytest.approx(130e-12, abs=0.5e-12)


def test_overlap_below_discharge_fails():
    print("T_OV drawn 1 ps under T_C1")
    found = measure(overlaps=(DISCHARGE - 1e-12, OVERLAP))
    assert any("is not above T_C1" in fault for fault in found.faults)


def test_v1_dip_below_trip_on_a_zero_fails():
    print("V1 dips 5 mV under the trip point while a 0 follows a 1")
    found = measure(margin=-0.005)
    assert found.cells[CELL].zero_margin == pytest.approx(-0.005, abs=1e-3)
    assert any("dips 5 mV below" in fault for fault in found.faults)


def test_flat_internal_clock_raises():
    print("flat internal clock")
    with pytest.raises(MeasurementError, match="ck at edge 0"):
        measure(flat_clock=True)


def test_short_run_raises():
    print("run cut short")
    library, time, waves, roles = draw()
    keep = time < EDGES * PERIOD - 2 * SAMPLE
    with pytest.raises(MeasurementError, match="ends at"):
        measure_terms(Point("tt", VDD, 25, SHARPEST), library, time[keep], {key: value[keep] for key, value in waves.items()}, roles, {CELL: TRIP})


@pytest.mark.parametrize("downward", [True, False])
def test_trip_point_from_a_sweep_in_either_order(downward):
    print("trip point of a DC sweep, swept", "down" if downward else "up")
    v1 = np.linspace(VDD, 0, 121) if downward else np.linspace(0, VDD, 121)
    x = np.clip((TRIP + 0.05 - v1) / 0.1, 0, 1) * VDD
    assert trip_point(v1, v1, x, VDD) == pytest.approx(TRIP, abs=1e-3)


def test_second_stage_that_never_switches_raises():
    print("x flat through the trip sweep")
    v1 = np.linspace(VDD, 0, 121)
    with pytest.raises(MeasurementError, match="never switched"):
        trip_point(v1, v1, np.zeros_like(v1), VDD)


def test_v1_stalled_above_trip_gives_infinite_discharge():
    print("V1 stalls 1 mV above the trip point, Q drawn as captured")
    found = measure(floor=TRIP + 0.001)
    assert math.isinf(found.cells[CELL].discharge_max)
    assert any("T_C1 is infinite" in fault for fault in found.faults)
    assert measure(floor=TRIP - 0.001).passed


def test_failed_capture_with_q_held_low_is_a_fault():
    print("V1 stalls above the trip point and Q stays low, as a real cell does")
    found = measure(floor=TRIP + 0.1, q_rises=False)
    assert math.isinf(found.cells[CELL].discharge_max)
    assert any("T_C1 is infinite" in fault for fault in found.faults)


def test_q_that_ignores_a_discharged_v1_is_a_fault():
    print("V1 falls past the trip point but Q never moves")
    found = measure(q_rises=False)
    assert any("never rose at edge 0" in fault for fault in found.faults)
    assert any("never fell at edge 1" in fault for fault in found.faults)


# Paths and vectors of a multiplexer cell

def mux(levels):
    return levels["D1"] if levels["S"] else levels["D0"]


def test_multiplexer_paths():
    print(f"paths of {MUX}")
    cell = load([MUX])[0]
    found = [(pin, tuple(sorted(others.items())), rising) for pin, others, rising in cell.paths()]
    assert len(found) == 6
    assert set(found) == {
        ("D0", (("D1", 0), ("S", 0)), True),
        ("D0", (("D1", 1), ("S", 0)), True),
        ("D1", (("D0", 0), ("S", 1)), True),
        ("D1", (("D0", 1), ("S", 1)), True),
        ("S", (("D0", 0), ("D1", 1)), True),
        ("S", (("D0", 1), ("D1", 0)), False),
    }

    # Check that each path moves the next state with its pin, in its own sense
    for pin, others, rising in cell.paths():
        assert mux(others | {pin: 1}) == rising and mux(others | {pin: 0}) == (not rising)


@pytest.mark.parametrize("level", [0, 1])
def test_multiplexer_vectors(level):
    print(f"vectors of {MUX} that store {level}")
    found = load([MUX])[0].vectors(level)
    assert len(found) == 4
    assert all(mux(vector) == level and set(vector) == {"D0", "D1", "S"} for vector in found)
    assert len({tuple(sorted(vector.items())) for vector in found}) == 4
