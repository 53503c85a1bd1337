# Schematic proof verdicts on synthetic waveforms

import numpy as np
import pytest

from ixolap.characterize.waveform import MeasurementError
from ixolap.proof import BITS, HELD, PERIOD, Point, judge, pin_edge, trip_point

VDD = 1.2
TRIP = 0.6
STEP = 1e-12


def ramp_wave(time, events, start):
    """Piecewise-linear wave from (time, level) corners after a start level."""
    corners = [(0.0, start)] + sorted(events)
    stamps, levels = zip(*corners)
    return np.interp(time, stamps, levels)


def chain(overlaps=None, discharge=40e-12, q_error=0.0, v1_floor=0.0, zero_dip=VDD, low_peak=0.0, high_trough=VDD):
    """An ideal two-copy chain with the coupled copy, with one knob for each fault."""
    edges = len(BITS)
    time = np.arange(0, pin_edge(edges) + PERIOD / 2, STEP)
    overlaps = overlaps or [100e-12] * edges
    ck, ckb, q1, q2, v11, v12 = [], [], [], [], [], []
    for k in range(edges):
        rise = pin_edge(k) + 20e-12
        fall = pin_edge(k) + PERIOD / 2 + 20e-12
        ck += [(rise - 5e-12, 0), (rise + 5e-12, VDD), (fall - 5e-12, VDD), (fall + 5e-12, 0)]
        ckb += [(rise + overlaps[k] - 5e-12, VDD), (rise + overlaps[k] + 5e-12, 0), (fall + 30e-12, 0), (fall + 40e-12, VDD)]
        for copy, bit, v1, q in ((1, BITS[k], v11, q1), (2, BITS[k - 1] if k else 0, v12, q2)):
            target = bit * VDD + (q_error if copy == 1 and k == 3 else 0.0)
            q += [(rise + 80e-12, q[-1][1] if q else 0.0), (rise + 100e-12, target)]
            if bit:
                low = v1_floor if k == 3 else 0.0
                v1 += [(rise, VDD), (rise + 2 * discharge, low), (fall, low), (fall + 20e-12, VDD)]
            elif copy == 1 and k == 4:
                v1 += [(rise, VDD), (rise + 30e-12, zero_dip), (rise + 60e-12, VDD)]
    q3 = [(pin_edge(2), 0.0), (pin_edge(2) + 5e-12, low_peak * VDD), (pin_edge(2) + 10e-12, 0.0),
          (pin_edge(5) + 100e-12, 0.0), (pin_edge(5) + 120e-12, VDD),
          (pin_edge(7), VDD), (pin_edge(7) + 5e-12, high_trough * VDD), (pin_edge(7) + 10e-12, VDD)]
    waves = {
        "ck1": ramp_wave(time, ck, 0.0), "ckb1": ramp_wave(time, ckb, VDD),
        "v11": ramp_wave(time, v11, VDD), "v12": ramp_wave(time, v12, VDD),
        "q1": ramp_wave(time, q1, 0.0), "q2": ramp_wave(time, q2, 0.0), "q3": ramp_wave(time, q3, 0.0),
    }
    return time, waves


def run(**knobs):
    time, waves = chain(**knobs)
    return judge(Point("tt", VDD, 25, 18.6e-12), time, waves, TRIP)


def test_clean_chain_passes_with_hand_figures():
    print("clean chain")
    point = run()
    assert point.passed and point.holds, point.faults + point.coupling
    # T_OV is the drawn 100 ps; T_C1 is the time to fall from VDD to half of it at VDD / 80 ps
    assert point.overlap_min == pytest.approx(100e-12, abs=0.5e-12)
    assert point.discharge_max == pytest.approx(40e-12, abs=0.5e-12)
    assert HELD.count(1) == 5


def test_output_level_just_past_ten_percent():
    print("output level at the limit")
    assert run(q_error=-0.099 * VDD).passed
    failed = run(q_error=-0.101 * VDD)
    assert not failed.passed and "Q1" in failed.faults[0]


def test_v1_that_stays_above_trip_fails_capture():
    print("V1 stalls above the trip point")
    assert run(v1_floor=TRIP - 0.001).passed
    failed = run(v1_floor=TRIP + 0.001)
    assert any("never fell below" in fault for fault in failed.faults)


def test_v1_dip_on_a_zero_just_past_trip():
    print("V1 dip while capturing 0")
    passed = run(zero_dip=TRIP + 0.001)
    assert passed.passed and passed.zero_margin == pytest.approx(0.001, abs=1e-4)
    failed = run(zero_dip=TRIP - 0.001)
    assert any("dipped" in fault for fault in failed.faults)
    assert failed.zero_margin == pytest.approx(-0.001, abs=1e-4)


def test_coupled_levels_just_past_limits():
    print("coupled copy levels")
    assert run(low_peak=0.099).holds
    assert not run(low_peak=0.101).holds
    assert run(high_trough=0.901).holds
    assert not run(high_trough=0.899).holds
    assert run(low_peak=0.101).passed


@pytest.mark.parametrize("order", [(90e-12, 130e-12), (130e-12, 90e-12)])
def test_overlap_range_in_both_orders(order):
    print("overlap extremes", order)
    overlaps = [100e-12] * len(BITS)
    overlaps[2], overlaps[5] = order
    point = run(overlaps=overlaps)
    assert point.overlap_min == pytest.approx(90e-12, abs=0.5e-12)
    assert point.overlap_max == pytest.approx(130e-12, abs=0.5e-12)


def test_missing_clock_edge_raises():
    print("flat internal clock")
    time, waves = chain()
    waves["ck1"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        judge(Point("tt", VDD, 25, 18.6e-12), time, waves, TRIP)


def test_short_run_raises():
    print("run cut short")
    time, waves = chain()
    keep = time < pin_edge(len(BITS) - 1)
    with pytest.raises(MeasurementError):
        judge(Point("tt", VDD, 25, 18.6e-12), time[keep], {key: value[keep] for key, value in waves.items()}, TRIP)


def test_trip_point_reads_v1_at_mid_supply():
    print("trip point")
    time = np.linspace(0, 10e-9, 1001)
    v1 = VDD * (1 - time / 10e-9)
    x = np.where(v1 < 0.55, VDD, 0.0)
    assert trip_point(time, v1, x, VDD) == pytest.approx(0.55, abs=0.02)
    with pytest.raises(MeasurementError):
        trip_point(time, v1, np.zeros_like(time), VDD)
