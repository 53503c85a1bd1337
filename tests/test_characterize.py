# Characteriser tests

import os
import random
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ixolap.characterize import cell as cells
from ixolap.characterize import corners, liberty, measure, search, standby, tables, verilog
from ixolap.characterize.benches import Drive, Dut, ramp, records
from ixolap.characterize.cell import Cell, CellError, evaluate
from ixolap.characterize.characterise import CALIBRATION_PHASE, LEAKAGE_OHMS, TRANSIENT_OHMS, Grid, grid_for
from ixolap.characterize.corners import TYPICAL
from ixolap.characterize.characterise import PHASE_MARGIN, races_for
from ixolap.characterize.measure import (AGAIN, BAND, CONFIRM, CURRENT_AGREEMENT, GLITCH, MARGIN, NODE_AGREEMENT, RACE_HIGH, WATCH,
                                         Characteriser, Pace, Pool, Race, States, Trial, agrees, physical, race_target, rail, unsettled, variants,
                                         works)
from ixolap.characterize.ngspice import FINE, Simulator, solvable
from ixolap.characterize.waveform import MeasurementError, crossing, crossings, transition

PS, FF = 1e-12, 1e-15
CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


# Threshold crossings

def test_rising_crossing_is_interpolated():
    time = np.array([0, 10, 20, 30]) * PS
    volts = np.array([0.0, 0.2, 0.8, 1.0])
    assert crossing(time, volts, 0.5, 1) == pytest.approx(15 * PS)
    assert crossing(time, volts, 0.35, 1) == pytest.approx(12.5 * PS)


def test_falling_crossing_is_interpolated():
    time = np.array([0, 10, 20, 30]) * PS
    volts = np.array([1.2, 1.0, 0.4, 0.0])
    assert crossing(time, volts, 0.6, 0) == pytest.approx((10 + 10 * 0.4 / 0.6) * PS)


def test_crossing_in_the_other_direction_is_not_taken():
    time = np.array([0, 10, 20]) * PS
    with pytest.raises(MeasurementError):
        crossing(time, np.array([0.0, 0.6, 1.2]), 0.6, 0)


def test_a_waveform_that_never_crosses_raises():
    time = np.linspace(0, 100, 11) * PS
    with pytest.raises(MeasurementError):
        crossing(time, np.full(11, 0.4), 0.6, 1)
    with pytest.raises(MeasurementError):
        transition(time, np.linspace(0, 0.7, 11), 1, (0, 1.2))


def test_a_glitch_is_counted_and_refused():
    time = np.arange(5) * PS
    volts = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert len(crossings(time, volts, 0.5, 1)) == 2
    with pytest.raises(MeasurementError):
        crossing(time, volts, 0.5, 1)
    assert crossing(time, volts, 0.5, 1, start=2 * PS) == pytest.approx(2.5 * PS)


def test_transition_of_a_straight_ramp():
    time = np.linspace(0, 100, 101) * PS
    rise = np.clip((time - 20 * PS) / (50 * PS), 0, 1) * 1.2
    assert transition(time, rise, 1, (0, 1.2)) == pytest.approx(30 * PS)
    assert transition(time, 1.2 - rise, 0, (0, 1.2)) == pytest.approx(30 * PS)


# Bracketed search

def searched(edge, failing=-100.0, passing=100.0):
    """A search on a cell that passes from edge upwards; returns the search and the number of runs it took."""
    found = search.Search("example", failing, passing)
    runs = []

    def evaluate(asked):
        runs.append(len(asked))
        return [offset >= edge for _, offset in asked]

    search.run([found], evaluate)
    return found, runs


def test_search_ends_on_the_passing_side():
    for edge in (-73.3, -0.5, 0.0, 12.25, 99.0):
        found, _ = searched(edge)
        print(f"edge {edge:7.2f}: found {found.result:7.3f}, resolution {found.resolution:.3f}")
        assert found.result >= edge
        assert found.result - edge <= 200 / (search.COMB - 1) / 2 ** search.STEPS + 1e-9


def test_search_takes_a_fixed_number_of_steps():
    counts = {tuple(searched(edge)[1]) for edge in (-99.0, -20.0, 0.0, 37.5, 99.9)}
    assert counts == {(search.COMB,) + (1,) * search.STEPS}


def test_an_edge_just_past_either_end_raises():
    with pytest.raises(search.BracketError):
        searched(100.0 + 1e-6)
    with pytest.raises(search.BracketError):
        searched(-100.0)


def test_a_bracket_that_passes_or_fails_at_both_ends_raises():
    for flags in ([True, True, True], [False, False, False], [True, False, True]):
        found = search.Search("example", -1.0, 1.0)
        with pytest.raises(search.BracketError):
            found.set_bracket(found.comb(), flags)


def test_bisection_before_the_comb_raises():
    with pytest.raises(search.BracketError):
        search.Search("example", 0.0, 1.0).probe()


def test_lockstep_searches_keep_their_own_results():
    edges = [random.Random(seed).uniform(-90, 90) for seed in range(5)]
    searches = [search.Search(f"search {k}", -100.0, 100.0) for k in range(len(edges))]
    by_search = dict(zip(searches, edges))
    values = search.run(searches, lambda asked: [offset >= by_search[owner] for owner, offset in asked])
    for value, edge in zip(values, edges):
        assert 0 <= value - edge <= 2


# Worst value

def test_worst_takes_the_largest_in_either_order():
    assert search.worst([3e-12, 7e-12]) == 7e-12
    assert search.worst([7e-12, 3e-12]) == 7e-12
    assert search.worst([-5e-12, -9e-12]) == -5e-12
    with pytest.raises(search.BracketError):
        search.worst([])


# Race trials

def test_setup_and_hold_trials_that_move_data_together_share_an_instance():
    setup, hold = (Race(kind, "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF) for kind in ("setup", "hold"))
    assert physical(setup, 30 * PS) == physical(hold, -30 * PS)
    assert physical(setup, 30 * PS) != physical(hold, 30 * PS)
    assert physical(setup, 30 * PS) != physical(Race("setup", "D", 1, 20 * PS, 100 * PS, 1, load=75 * FF), 30 * PS)
    assert physical(setup, 30 * PS) != physical(Race("hold", "D", 1, 20 * PS, 100 * PS, 0, load=1 * FF), -30 * PS)
    # another clock phase is another run
    assert physical(setup, 30 * PS) != physical(Race("hold", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF, high=200 * PS), -30 * PS)
    assert physical(setup, 30 * PS) != physical(Race("hold", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF, low=200 * PS), -30 * PS)


def test_each_race_is_retried_in_every_other_load_and_phase():
    loads = (1 * FF, 75 * FF)
    data = Race("hold", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF, high=200 * PS, low=180 * PS)
    found = variants(data, loads)
    assert data not in found and len(found) == len(set(found)) == 7
    assert {(race.load, race.low, race.high) for race in found} | {(75 * FF, 180 * PS, 200 * PS)} == {
        (load, low, high) for load in loads for low in (180 * PS, None) for high in (200 * PS, RACE_HIGH)}
    # a low pulse in its load and its following high phase, a high pulse and a race with long phases in load only
    low = Race("low", "CLK", 0, 20 * PS, 50 * PS, 0, load=75 * FF, high=200 * PS)
    assert {(race.load, race.high) for race in variants(low, loads)} == {(1 * FF, 200 * PS), (1 * FF, RACE_HIGH), (75 * FF, RACE_HIGH)}
    for race in (Race("high", "CLK", 1, 20 * PS, 50 * PS, 0, load=75 * FF), Race("setup", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF)):
        assert [(other.load, other.low, other.high) for other in variants(race, loads)] == [(1 * FF, None, RACE_HIGH)]
    # with the widths given, a race in long phases is also retried in the short ones, and a high pulse is not
    widths = {"low": {20 * PS: 180 * PS}, "high": {20 * PS: 200 * PS}}
    long = replace(data, low=None, high=RACE_HIGH)
    assert {(race.load, race.low, race.high) for race in variants(long, loads, widths)} == {
        (race.load, race.low, race.high) for race in [data, *found]} - {(75 * FF, None, RACE_HIGH)}
    assert len(variants(Race("high", "CLK", 1, 20 * PS, 50 * PS, 0, load=75 * FF), loads, widths)) == 1


def test_races_take_the_liberty_widths_as_their_phases():
    cell = cells.read(CELLS / "ixo_tspcdff_1" / "cell.toml")
    grid = grid_for(cell)
    reach = {slew: 200 * PS for slew in grid.constraint_clock_slews}
    widths = {"high": {slew: 150 * PS + slew for slew in grid.constraint_clock_slews},
              "low": {slew: 120 * PS + slew for slew in grid.constraint_clock_slews}}
    for race in races_for(cell, grid, reach, 75 * FF, kinds=("setup", "hold", "low"), widths=widths):
        if race.kind == "low":
            assert race.high == widths["high"][race.clock_slew] and race.low is None
        else:
            assert (race.low, race.high) == (widths["low"][race.clock_slew], widths["high"][race.clock_slew])
    # without widths, a stopped clock and a long high phase
    assert {(race.low, race.high) for race in races_for(cell, grid, reach, 75 * FF)} == {(None, RACE_HIGH)}
    assert 0 < PHASE_MARGIN < 0.5


def test_the_second_round_of_the_mux_cell_finds_the_worst_side_in_its_phases():
    # the probe point's results, with one side state of each race worse, pick that side at the other points
    cell = cells.read(CELLS / "ixo_ovdffmux2_1" / "cell.toml")
    grid = grid_for(cell)
    reach = {slew: 400 * PS for slew in grid.constraint_clock_slews}
    widths = {"high": {slew: 250 * PS for slew in grid.constraint_clock_slews},
              "low": {slew: 300 * PS for slew in grid.constraint_clock_slews}}
    first = races_for(cell, grid, reach, 75 * FF, kinds=("setup", "hold"), widths=widths)
    found = {race: (10 * PS if race.side and race.side[0][1] else 0.0) for race in first}
    later = races_for(cell, grid, reach, 75 * FF, found, ("setup", "hold"), widths)
    print(f"{len(first)} races at the probe point, {len(later)} at the others")
    assert later and all((race.low, race.high) == (300 * PS, 250 * PS) for race in later)
    assert all(not race.side or race.side[0][1] == 1 for race in later)


def test_the_output_must_end_at_the_captured_level():
    cell = cells.read(CELLS / "ixo_tspcdff_1" / "cell.toml")
    for kind, edge, prior, target in (("setup", 1, 0, 1), ("setup", 0, 0, 0), ("hold", 1, 0, 0), ("hold", 0, 1, 1)):
        assert race_target(cell, Race(kind, "D", edge, 20 * PS, 100 * PS, prior)) == target
    for kind in ("high", "low"):
        for prior in (0, 1):
            assert race_target(cell, Race(kind, "CLK", 1, 20 * PS, 50 * PS, prior)) == 1 - prior


def test_a_raced_edge_after_a_short_low_phase_starts_with_the_clock_high(tspc):
    work, _, _, _ = tspc
    start, low, high = 500 * PS, 150 * PS, 180 * PS
    # a hold whose data moves after the clock has fallen again
    race = Race("hold", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF, high=high, low=low)
    levels, dut, first, last, capture, target = work.race_dut(race, 250 * PS, start)
    clock = dut.drives["CLK"]
    print(f"{race.label}: clock edges {[round(time / PS, 2) for time, _, _ in clock.edges]} ps")
    assert levels["CLK"] == 1 and clock.start == 1 and clock.level == 0
    assert [time for time, _, _ in clock.edges] == pytest.approx([start - low, start, start + high])
    assert first == pytest.approx(start - low - ramp(20 * PS) / 2)
    assert last == pytest.approx(start + 250 * PS + ramp(100 * PS) / 2) and capture == start and target == 0
    assert work.race_start(race, 250 * PS) == pytest.approx(work.race_start(replace(race, low=None), 250 * PS) + low + ramp(20 * PS) / 2)


def test_a_raced_edge_is_followed_by_a_high_phase_and_carries_the_race_load(tspc):
    work, _, _, _ = tspc
    start = 500 * PS
    for race, offset, capture in ((Race("setup", "D", 1, 20 * PS, 100 * PS, 0, load=75 * FF), 30 * PS, start),
                                  (Race("low", "CLK", 0, 20 * PS, 50 * PS, 0, load=75 * FF), 150 * PS, start + 150 * PS)):
        levels, dut, first, last, found, target = work.race_dut(race, offset, start)
        clock = dut.drives["CLK"]
        print(f"{race.label}: clock edges {[round(time / PS, 2) for time, _, _ in clock.edges]} ps")
        assert dut.load == 75 * FF and found == pytest.approx(capture)
        assert clock.edges[-1][0] == pytest.approx(capture + RACE_HIGH) and clock.level == 0
        assert last == pytest.approx(capture + RACE_HIGH + ramp(20 * PS) / 2)
    with pytest.raises(MeasurementError, match="needs a load"):
        work.race_dut(Race("setup", "D", 1, 20 * PS, 100 * PS, 0), 30 * PS, start)


# Confirmation of a search's result

class Stub(Characteriser):
    """A characteriser whose races pass from an edge at each load, with no ngspice."""

    def __init__(self, light, heavy):
        self.edges, self.corner, self.report, self.trials = {LOADS[0]: light, LOADS[1]: heavy}, TYPICAL, print, []
        self.cell = cells.read(CELLS / "ixo_tspcdff_1" / "cell.toml")

    def race_runs(self, trials, pace, pool, step):
        self.trials += [race.load for race, _ in trials]
        return [offset >= self.edges[race.load] for race, offset in trials]


LOADS = (1 * FF, 75 * FF)
RACE = Race("setup", "D", 1, 20 * PS, 100 * PS, 0, load=LOADS[-1])
BRACKET = (-100 * PS, 100 * PS)
# The search's last step; with an edge at 10 ps it ends 0.6 of a step past it
RESOLUTION = 200 * PS / 2 / 2 ** 6


@pytest.mark.parametrize("light, heavy", [(10 * PS, 20 * PS), (20 * PS, 10 * PS)])
def test_a_limit_holds_at_the_lighter_and_the_heavier_load_in_either_order(light, heavy):
    stub = Stub(light, heavy)
    found = stub.constraints({RACE: BRACKET}, LOADS, None, None)[RACE]
    print(f"edges {light / PS:g} ps light and {heavy / PS:g} ps heavy: limit {found / PS:.2f} ps")
    assert max(light, heavy) <= found < max(light, heavy) + RESOLUTION + 1e-15


def test_a_limit_that_fails_at_the_other_load_is_moved_out_by_the_last_step():
    # an edge that the last move reaches, and one just past it, which takes a second search at that load
    for shift, searched in ((CONFIRM + 0.5, False), (CONFIRM + 0.7, True)):
        stub = Stub(10 * PS + shift * RESOLUTION, 10 * PS)
        found = stub.constraints({RACE: BRACKET}, LOADS, None, None)[RACE]
        light = 10 * PS + shift * RESOLUTION
        print(f"light edge {shift} steps out: limit {found / PS:.2f} ps, {stub.trials.count(LOADS[0])} trials at the light load")
        assert light <= found < light + RESOLUTION + 1e-15
        assert (stub.trials.count(LOADS[0]) > CONFIRM + 1) is searched


def test_a_limit_searched_again_that_still_fails_raises():
    stub = Stub(40 * PS, 10 * PS)
    with pytest.raises(MeasurementError, match="still fail"):
        stub.constraints({RACE: BRACKET}, LOADS, None, None, again=0)


class PhaseStub(Stub):
    """Races that pass from an edge in each (load, low phase, high phase)."""

    def __init__(self, edges):
        super().__init__(0.0, 0.0)
        self.edges, self.tried = edges, []

    def race_runs(self, trials, pace, pool, step):
        self.tried += [(race.load, race.low, race.high) for race, _ in trials]
        return [offset >= self.edges.get((race.load, race.low, race.high), 0.0) for race, offset in trials]


SHORT = Race("setup", "D", 1, 20 * PS, 100 * PS, 0, load=LOADS[-1], high=200 * PS, low=180 * PS)


def test_a_limit_holds_in_the_worst_of_its_phases_in_either_order():
    # the binding edge with the clock's phases long, or short, at either load
    for binding in ((1 * FF, None, RACE_HIGH), (1 * FF, 180 * PS, 200 * PS), (75 * FF, None, 200 * PS)):
        edges = {binding: 30 * PS, (75 * FF, 180 * PS, 200 * PS): 10 * PS}
        found = PhaseStub(edges).constraints({SHORT: BRACKET}, LOADS, None, None)[SHORT]
        print(f"binding in {binding}: limit {found / PS:.2f} ps")
        assert 30 * PS <= found < 30 * PS + RESOLUTION + 1e-15


def test_a_search_in_another_variant_does_not_retry_the_variants_that_passed():
    # only the short phases at 1 fF fail; the six other variants pass at the first result and are tried once
    own, binding = (75 * FF, 180 * PS, 200 * PS), (1 * FF, 180 * PS, 200 * PS)
    stub = PhaseStub({own: 10 * PS, binding: 30 * PS})
    found = stub.constraints({SHORT: BRACKET}, LOADS, None, None)[SHORT]
    counts = {variant: stub.tried.count(variant) for variant in set(stub.tried)}
    print(counts)
    assert 30 * PS <= found < 30 * PS + RESOLUTION + 1e-15
    assert all(count == 1 for variant, count in counts.items() if variant not in (own, binding)) and len(counts) == 8
    assert counts[own] == 9 + 0 and counts[binding] == 1 + CONFIRM + 9


def test_a_limit_searched_again_in_two_variants_needs_two_more_searches():
    # the first retry fails with the phases short at 1 fF, and the second search's retry with them long
    edges = {(75 * FF, 180 * PS, 200 * PS): 10 * PS, (1 * FF, 180 * PS, 200 * PS): 30 * PS, (1 * FF, None, RACE_HIGH): 60 * PS}
    assert AGAIN == 2
    found = PhaseStub(edges).constraints({SHORT: BRACKET}, LOADS, None, None)[SHORT]
    assert 60 * PS <= found < 60 * PS + RESOLUTION + 1e-15
    with pytest.raises(MeasurementError, match="still fail"):
        PhaseStub(edges).constraints({SHORT: BRACKET}, LOADS, None, None, again=1)


# Table assembly

def test_table_orders_its_indices():
    first, second = [3.0, 1.0, 2.0], [20.0, 10.0]
    points = {(a, b): a * 100 + b for a in first for b in second}
    shuffled = dict(random.Random(1).sample(sorted(points.items()), len(points)))
    table = tables.assemble(shuffled, first, second)
    assert table.index_1 == (1.0, 2.0, 3.0)
    assert table.index_2 == (10.0, 20.0)
    assert table.values.tolist() == [[110, 120], [210, 220], [310, 320]]
    assert table.at(2.0, 20.0) == 220


def test_table_missing_a_point_raises():
    points = {(a, b): 1.0 for a in (1.0, 2.0) for b in (1.0, 2.0)}
    del points[(2.0, 1.0)]
    with pytest.raises(tables.TableError):
        tables.assemble(points, (1.0, 2.0), (1.0, 2.0))


def test_table_with_a_point_off_its_grid_raises():
    with pytest.raises(tables.TableError):
        tables.assemble({1.0: 5.0, 2.0: 6.0, 2.5: 7.0}, (1.0, 2.0))


# Netlist preparation

def test_small_resistors_are_raised_and_hashes_renamed(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\nR1 A n#1 1m\nR2 n#1 B 25\nR3 B A rppd w=1u\n.ends\n")
    found = solvable(netlist, tmp_path / "runs", 0.05).read_text().splitlines()
    assert found[1:4] == ["R1 A n_h1 0.05", "R2 n_h1 B 25", "R3 B A rppd w=1u"]
    clean = tmp_path / "clean.spice"
    clean.write_text(".subckt clean A B\nR1 A B 10\n.ends\n")
    assert solvable(clean, tmp_path / "runs", 0.05) == clean.resolve()


def test_function_precedence():
    assert evaluate("!A & B", {"A": 0, "B": 1}) == 1
    assert evaluate("!(A & B)", {"A": 1, "B": 1}) == 0
    assert evaluate("A | B & C", {"A": 1, "B": 0, "C": 0}) == 1
    with pytest.raises(CellError):
        evaluate("A & E", {"A": 1})


# Liberty

def tiny_cell():
    """A hand-made data set of a two-by-two grid, in SI units as the characteriser keeps them."""
    grid = Grid((20 * PS, 100 * PS), (1 * FF, 50 * FF), (20 * PS, 100 * PS), (20 * PS, 300 * PS))
    square = lambda base, step: tables.assemble({(a, b): base + step * (i + 2 * j) for i, a in enumerate(grid.clock_slews)
                                                 for j, b in enumerate(grid.loads)}, grid.clock_slews, grid.loads)
    constraint = lambda base: tables.assemble({(a, b): base + 10 * PS * (i - j) for i, a in enumerate(grid.data_slews)
                                               for j, b in enumerate(grid.constraint_clock_slews)}, grid.data_slews, grid.constraint_clock_slews)
    line = lambda base: tables.assemble({a: base + 5 * PS * i for i, a in enumerate(grid.constraint_clock_slews)}, grid.constraint_clock_slews)
    passive = lambda base: tables.assemble({a: base for a in grid.clock_slews}, grid.clock_slews)
    return {
        "name": "tiny_dff", "clock": "CLK", "output": "Q", "area": 12.5, "next_state": "D", "clock_max_transition": 100 * PS, "grid": grid,
        "tables": {"cell_rise": square(100 * PS, 10 * PS), "rise_transition": square(20 * PS, 5 * PS),
                   "cell_fall": square(90 * PS, 10 * PS), "fall_transition": square(15 * PS, 5 * PS),
                   "rise_power": square(3 * FF, 0.1 * FF), "fall_power": square(2 * FF, 0.1 * FF)},
        "clock_power": {"!D&!Q": {"rise": passive(1 * FF), "fall": passive(0.5 * FF)}, "D&!Q": {"fall": passive(0.6 * FF)}},
        "constraints": {"D": {"setup": {"rise": constraint(-40 * PS), "fall": constraint(-30 * PS)},
                              "hold": {"rise": constraint(60 * PS), "fall": constraint(70 * PS)}}},
        "pulses": {"high": line(80 * PS), "low": line(90 * PS)},
        "capacitance": {"CLK": {"rise": 2.0 * FF, "fall": 2.2 * FF}, "D": {"rise": 1.0 * FF, "fall": 1.1 * FF}},
        "leakage": {"!CLK&!D&!Q": 300e-12, "CLK&D&Q": 500e-12},
    }


def tiny_library():
    library = liberty.Library("tiny_typ", 1.2, 25, [tiny_cell()])
    return liberty.write(library, "a hand-made data set")


def test_liberty_reads_back():
    text = tiny_library()
    assert text.startswith("/* Generated by ixolap.characterize")
    top = liberty.read(text)
    cell = top.one("cell", "tiny_dff")
    print(f"library {top.args[0]}: {len(text.splitlines())} lines")
    assert top.attributes["time_unit"] == "1ns" and top.attributes["slew_upper_threshold_pct_rise"] == "80"
    assert float(cell.attributes["area"]) == 12.5
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(400)
    arc = cell.one("pin", "Q").one("timing")
    rise = arc.one("cell_rise")
    assert rise.index(1) == [0.02, 0.1] and rise.index(2) == [0.001, 0.05]
    assert rise.values()[1][0] == pytest.approx(0.11)
    assert rise.values()[0][1] == pytest.approx(0.12)
    kinds = {timing.attributes["timing_type"]: timing for timing in cell.one("pin", "D").all("timing")}
    assert kinds["hold_rising"].one("fall_constraint").values()[0][1] == pytest.approx(0.06)
    assert kinds["setup_rising"].one("rise_constraint").values()[1][0] == pytest.approx(-0.03)
    assert float(cell.one("pin", "CLK").attributes["rise_capacitance"]) == pytest.approx(0.002)
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "D"}


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("area : 12.5;", "area : ;"),
    lambda text: text.replace("timing_type : rising_edge;", "timing_type : rising_edge"),
    lambda text: text.replace('index_1 ("0.02, 0.1");', 'index_1 ("0.02, 0.1";', 1),
    lambda text: text.replace("cell (tiny_dff) {", "cell (tiny_dff) { @"),
    lambda text: text + "}\n",
])
def test_garbled_liberty_raises(damage):
    with pytest.raises(liberty.LibertyError):
        liberty.read(damage(tiny_library()))


def test_ragged_values_raise():
    text = tiny_library().replace('"0.1, 0.12", \\', '"0.1", \\', 1)
    top = liberty.read(text)
    with pytest.raises(liberty.LibertyError):
        top.one("cell", "tiny_dff").one("pin", "Q").one("timing").one("cell_rise").values()


def test_verilog_limit_is_the_larger_edge_in_either_order():
    for setup_rise, setup_fall in ((-40, -30), (-30, -40)):
        cell = tiny_cell()
        cell["constraints"]["D"]["setup"]["rise"].values += (setup_rise + 40) * PS
        cell["constraints"]["D"]["setup"]["fall"].values += (setup_fall + 30) * PS
        top = liberty.read(liberty.write(liberty.Library("tiny_typ", 1.2, 25, [cell]), "a hand-made data set"))
        found = verilog.figures(top, "tiny_dff")
        assert found["limits"]["D"]["setup"] == pytest.approx(-0.03)
        assert found["outputs"]["Q"] == (pytest.approx(0.13), pytest.approx(0.12))


# Pin capacitance against a hand sum

GATE = """* a D input like the overlap cell's: one NMOS gate, with an inverter on the clock
.subckt gate_probe CLK D Q VDD VSS
XMN7 VSS D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 Q CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN0 Q CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
"""


def hand_gate_bounds(width, length):
    """Least and most capacitance of an sg13_lv_nmos gate at mos_tt, by hand from the kit's PSP parameters.

    The overlap (LOV) and fringe (CFRW) parts are there at any gate voltage; the channel under the effective
    length adds at most its full oxide capacitance, and only above the threshold.
    """
    oxide = 3.9 * 8.854e-12 / 2.2404e-9
    overlap, fringe = 2.9423e-8, 2e-16 / 1e-6
    always = 2 * oxide * width * overlap + 2 * fringe * width
    return always, always + oxide * width * (length - 2 * overlap)


def small_signal_average(folder, vdd, points=13):
    """The same gate by a second method: AC capacitance at gate biases across the swing, averaged."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    deck = ["* gate capacitance by AC", *corners.model_lines(TYPICAL), "vg g 0 dc 0 ac 1",
            "XMN7 0 g 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1", ".control"]
    for k, volts in enumerate(np.linspace(0, vdd, points)):
        deck += [f"alter vg dc = {volts:.6g}", "ac lin 1 1e6 1e6", f"print imag(i(vg))/(2*pi*1e6)"]
    (folder / "ac.cir").write_text("\n".join(deck + ["quit", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "ac.cir"], cwd=folder, env=os.environ | {"OMP_NUM_THREADS": "1"},
                          capture_output=True, text=True, check=True)
    values = [abs(float(value)) for value in re.findall(r"^imag\S* = (\S+)", done.stdout, re.M)]
    assert len(values) == points, done.stdout[-2000:]
    return float(np.trapezoid(values, dx=1) / (points - 1))


def test_d_capacitance_by_charge_matches_hand_bounds_and_small_signal(tmp_path):
    netlist = tmp_path / "gate_probe.spice"
    netlist.write_text(GATE)
    cell = Cell("gate_probe", ["CLK", "D", "Q", "VDD", "VSS"], "CLK", ["D"], ["Q"], "D", 100 * PS)
    grid = Grid((20 * PS, 100 * PS), (1 * FF, 10 * FF), (20 * PS, 100 * PS), (20 * PS, 100 * PS))
    simulator = Simulator(tmp_path / "runs", TYPICAL, netlist, jobs=1)
    found = Characteriser(simulator, cell, cell.ports, grid).capacitance_run(Pace(100 * PS, 100 * PS))
    least, most = hand_gate_bounds(0.74e-6, 0.13e-6)
    average = small_signal_average(tmp_path / "ac", TYPICAL.vdd)
    print(f"D by hand: {least / FF:.3f} to {most / FF:.3f} fF; by AC averaged over the swing: {average / FF:.3f} fF")
    for edge in ("rise", "fall"):
        print(f"D {edge} by charge: {found['D'][edge] / FF:.3f} fF")
        assert least < found["D"][edge] < most
        assert found["D"][edge] == pytest.approx(average, rel=0.05)
    assert simulator.count == 1


# Stored state and dividers

def divider(next_state="!IQ"):
    return Cell("tiny_div2", ["CLK", "Q", "VDD", "VSS"], "CLK", [], ["Q"], next_state, 100 * PS)


def flip_flop():
    return Cell("tiny_dff", ["CLK", "D", "Q", "VDD", "VSS"], "CLK", ["D"], ["Q"], "D", 100 * PS)


def test_toggle_next_state_inverts_the_stored_level():
    for function in ("!IQ", "IQN", "!(IQ)"):
        cell = divider(function)
        print(f"{function}: from 0 to {cell.state({}, 0)}, from 1 to {cell.state({}, 1)}")
        assert cell.keeps_state
        assert [cell.state({}, stored) for stored in (0, 1)] == [1, 0]
        assert cell.vectors() == [{}]
        assert cell.toggling() == {} and cell.setting(0) is None and cell.setting(1) is None
        assert cell.capture(0, 1) == {} and cell.capture(1, 0) == {}
        assert cell.keeping(0) is None and cell.keeping(1) is None


def test_a_flip_flop_is_set_by_its_data_whatever_it_stores():
    cell = flip_flop()
    assert not cell.keeps_state
    assert cell.setting(0) == {"D": 0} and cell.setting(1) == {"D": 1}
    assert cell.toggling() is None
    assert cell.keeping(0) == {"D": 0} and cell.capture(0, 1) == {"D": 1}
    assert [cell.state({"D": level}) for level in (0, 1)] == [0, 1]


def test_a_stored_state_with_no_level_or_an_unknown_name_fails():
    with pytest.raises(CellError):
        divider().state({})
    with pytest.raises(CellError):
        evaluate("!IQ & EN", {"IQ": 0, "IQN": 1})
    with pytest.raises(CellError):
        cells.read(CASES / "characterize_unknown_state.toml")
    with pytest.raises(CellError):
        divider("IQ").capture(0, 1)


def test_the_divider_and_the_flip_flop_cell_data_read():
    found = cells.read(CELLS / "ixo_div2_1" / "cell.toml")
    assert found.keeps_state and found.inputs == [] and found.signals == ["CLK", "Q"]
    assert not cells.read(CELLS / "ixo_tspcdff_1" / "cell.toml").keeps_state


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(CellError):
        cells.read(CASES / "characterize_garbled_cell.toml")
    with pytest.raises(CellError):
        cells.read(tmp_path / "cell.toml")
    with pytest.raises(CellError):
        cells.check_ports(divider(), tmp_path / "missing.spice")
    with pytest.raises(MeasurementError):
        States({}, (CASES / "characterize_garbled_nodes.txt").read_text())
    text = tiny_divider_library().replace('next_state : "!IQ";', "")
    with pytest.raises(liberty.LibertyError):
        verilog.figures(liberty.read(text), "tiny_div2")


def tiny_divider():
    """The hand-made data set with no data pin, and clock power on falling edges only, as a divider has it."""
    cell = tiny_cell()
    passive = lambda base: tables.assemble({slew: base for slew in cell["grid"].clock_slews}, cell["grid"].clock_slews)
    return cell | {"name": "tiny_div2", "next_state": "!IQ", "constraints": {}, "capacitance": {"CLK": cell["capacitance"]["CLK"]},
                   "clock_power": {"Q": {"fall": passive(0.5 * FF)}, "!Q": {"fall": passive(0.4 * FF)}},
                   "leakage": {"!CLK&!Q": 100e-12, "CLK&Q": 120e-12}}


def tiny_divider_library():
    return liberty.write(liberty.Library("tiny_typ", 1.2, 25, [tiny_divider()]), "a hand-made data set")


def test_liberty_of_a_divider_reads_back():
    top = liberty.read(tiny_divider_library())
    cell = top.one("cell", "tiny_div2")
    assert cell.one("ff").args == ["IQ", "IQN"]
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "!IQ"}
    assert [pin.args[0] for pin in cell.all("pin")] == ["Q", "CLK"]
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert cell.one("pin", "Q").one("timing").attributes["timing_type"] == "rising_edge"
    clock = cell.one("pin", "CLK")
    assert float(clock.attributes["max_transition"]) == pytest.approx(0.1)
    assert clock.one("timing").attributes["timing_type"] == "min_pulse_width"
    powers = clock.all("internal_power")
    assert sorted(power.attributes["when"] for power in powers) == ["!Q", "Q"]
    assert all(power.all("fall_power") and not power.all("rise_power") for power in powers)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(110)


def test_verilog_of_a_divider_toggles_from_zero(tmp_path):
    top = liberty.read(tiny_divider_library())
    text = verilog.write([divider()], top, "a hand-made data set")
    print(text)
    assert "IQ <= ~IQ;" in text and "initial IQ = 1'b0;" in text and "$setup" not in text and "input CLK;" in text
    swapped = verilog.write([divider("IQN")], liberty.read(tiny_divider_library().replace('"!IQ"', '"IQN"')), "a hand-made data set")
    assert "IQ <= (~IQ);" in swapped

    # simulate four clock edges
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed to run the divider's model")
    bench = tmp_path / "bench.v"
    bench.write_text(text + """
module bench;
  reg clock = 1'b0;
  wire q;
  tiny_div2 divider (.CLK(clock), .Q(q));
  initial begin
    #1 $display("start %b", q);
    repeat (4) begin
      #5 clock = 1'b1;
      #5 clock = 1'b0;
      $display("after %b", q);
    end
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(tmp_path / "bench.vvp"), str(bench)], check=True)
    shown = subprocess.run(["vvp", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    print(shown)
    assert re.findall(r"^(?:start|after) ([01x])$", shown, re.M) == ["0", "1", "0", "1", "0"]


# Race verdicts

def test_a_race_that_flips_back_after_it_settled_fails():
    vdd = 1.2
    time = np.linspace(0, 3e-9, 3001)
    rising = np.clip((time - 0.1e-9) / 50e-12, 0, 1) * vdd
    back = rising * (time < 1e-9) + np.clip(1 - (time - 1e-9) / 50e-12, 0, 1) * vdd * (time >= 1e-9)
    print(f"the output is watched for {WATCH * 1e9:g} ns after the last edge")
    assert works(time, rising, 0.05e-9, 0.5e-9, 0, 1, vdd)
    assert not works(time, back, 0.05e-9, 0.5e-9, 0, 1, vdd)

    # end just inside and just past the band, and glitch just either side of the limit on a level that stands
    assert works(time, rising * (1 - BAND * 0.99), 0.05e-9, 0.5e-9, 0, 1, vdd)
    assert not works(time, rising * (1 - BAND * 1.01), 0.05e-9, 0.5e-9, 0, 1, vdd)
    for share, expected in ((GLITCH * 0.99, True), (GLITCH * 1.01, False)):
        glitch = vdd - share * vdd * np.exp(-((time - 0.5e-9) / 30e-12) ** 2)
        assert works(time, glitch, 0.05e-9, 1e-9, 1, 1, vdd) is expected
        assert works(time, glitch, 0.05e-9, 1e-9, 0, 1, vdd)


def test_a_race_is_judged_from_its_settling_time_on():
    vdd = 1.2
    time = np.linspace(0, 3e-9, 3001)
    late = np.clip((time - 1e-9) / 50e-12, 0, 1) * vdd
    print("the output reaches its band 1.05 ns into the run")
    assert works(time, late, 0.05e-9, 1.1e-9, 0, 1, vdd)
    assert not works(time, late, 0.05e-9, 1.0e-9, 0, 1, vdd)
    with pytest.raises(MeasurementError, match="before the output is judged"):
        works(time, late, 0.05e-9, 3.1e-9, 0, 1, vdd)


# Leakage with the clock stopped

@pytest.fixture(scope="module")
def tspc(tmp_path_factory):
    """The TSPC flip-flop's schematic at typ, with its states reached by a capture."""
    folder = tmp_path_factory.mktemp("tspc")
    cell = cells.read(CELLS / "ixo_tspcdff_1" / "cell.toml")
    netlist = CELLS / "ixo_tspcdff_1" / "ixo_tspcdff_1.spice"
    grid = Grid((20 * PS, 100 * PS), (1 * FF, 10 * FF), (20 * PS, 100 * PS), (20 * PS, 100 * PS))
    simulator = Simulator(folder, TYPICAL, netlist, jobs=1)
    work = Characteriser(simulator, cell, cell.ports, grid)
    return work, work.states_run(Pace(200 * PS, 200 * PS)), netlist, folder


@pytest.fixture(scope="module")
def div2(tmp_path_factory):
    """The divider's schematic at typ, paced and toggled into its states as the characteriser does it."""
    folder = tmp_path_factory.mktemp("div2")
    cell = cells.read(CELLS / "ixo_div2_1" / "cell.toml")
    netlist = CELLS / "ixo_div2_1" / "ixo_div2_1.spice"
    simulator = Simulator(folder, TYPICAL, solvable(netlist, folder, TRANSIENT_OHMS), jobs=1)
    work = Characteriser(simulator, cell, cell.ports, grid_for(cell))
    pace = work.calibrate(CALIBRATION_PHASE)
    print(f"ixo_div2_1 settles in {pace.light * 1e12:.0f} ps at the lightest load")
    return work, work.states_run(pace), solvable(netlist, folder, LEAKAGE_OHMS), folder


@pytest.fixture(scope="module")
def tspc_leakage(tspc):
    work, states, netlist, _ = tspc
    watts, lost = work.leakage_run(states, netlist)
    print("leakage:", {state: f"{value * 1e12:.4g} pW" for state, value in watts.items()}, "lost:", lost)
    return watts, lost


@pytest.fixture(scope="module")
def div2_leakage(div2):
    work, states, netlist, _ = div2
    watts, lost = work.leakage_run(states, netlist)
    print("leakage:", {state: f"{value * 1e12:.4g} pW" for state, value in watts.items()}, "lost:", lost)
    return watts, lost


def test_a_node_just_past_the_agreement_has_not_settled():
    vdd = 1.2
    band = NODE_AGREEMENT * vdd
    end = {"y": 0.63, "z": 0.145, "q": 1.2}
    print(f"the end of the free run and the operating point must agree within {band * 1e3:.3g} mV")
    assert unsettled(end, {node: volts + band * 0.99 for node, volts in end.items()}, vdd) == []
    assert unsettled(end, {node: volts - band * 0.99 for node, volts in end.items()}, vdd) == []
    assert unsettled(end, {node: volts + band * 1.01 for node, volts in end.items()}, vdd) == ["q", "y", "z"]
    assert unsettled(end, {node: volts - band * 1.01 for node, volts in end.items()}, vdd) == ["q", "y", "z"]
    assert unsettled(end, {"y": 0.63, "q": 1.2}, vdd) == ["z"]


def test_the_supply_current_agrees_within_its_share_in_either_order():
    amperes = 6.874e-6
    for share, expected in ((CURRENT_AGREEMENT * 0.99, True), (CURRENT_AGREEMENT * 1.01, False)):
        assert agrees(amperes, amperes * (1 + share)) is expected
        assert agrees(amperes, amperes * (1 - share)) is expected
        assert agrees(amperes * (1 + share), amperes) is (share / (1 + share) <= CURRENT_AGREEMENT)
    assert not agrees(amperes, 0.0) and not agrees(amperes, -amperes)


def test_an_output_just_past_its_rail_band_is_lost():
    vdd, band = 1.2, BAND * 1.2
    assert rail(1.2 - band * 0.99, vdd) == vdd and rail(band * 0.99, vdd) == 0.0
    assert rail(1.2 - band * 1.01, vdd) is None and rail(band * 1.01, vdd) is None
    assert rail(1.5, vdd) == vdd and rail(-0.3, vdd) == 0.0 and rail(0.6, vdd) is None


PRECHARGED = CASES / "leakage_precharged.spice"


def plain_power(folder, holds):
    """Power from every source at a plain operating point of the precharged case with CLK high and A low, and nodes held."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    vdd = TYPICAL.vdd
    sources = {"vdd": vdd, "vclk": vdd, "va": 0.0} | {f"vhold_{node}": volts for node, volts in holds.items()}
    power = " ".join(f"- {volts:g} * i({name})" for name, volts in sources.items())
    deck = ["* precharged node at a plain operating point", *corners.model_lines(TYPICAL), f'.include "{PRECHARGED}"',
            "xcell clk a q supply 0 precharged", f"vdd supply 0 {vdd:g}", f"vclk clk 0 {vdd:g}", "va a 0 0",
            *(f"vhold_{node} xcell.{node} 0 {volts:g}" for node, volts in holds.items()),
            ".control", "op", f"let power = {power}", "print power", "print v(xcell.p)", "quit", ".endc", ".end"]
    (folder / "deck.cir").write_text("\n".join(deck) + "\n")
    shown = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, check=True,
                           env=os.environ | {"OMP_NUM_THREADS": "1"}).stdout
    found = re.search(r"^power = (\S+)", shown, re.M)
    node = re.search(r"^v\(xcell\.p\) = (\S+)", shown, re.M)
    assert found and node, shown
    print(f"plain operating point{' with ' + ', '.join(holds) + ' held' if holds else ''}: p at {float(node[1]):.3f} V, "
          f"{float(found[1]) * 1e12:.4g} pW")
    return float(found[1])



def test_a_floating_node_is_taken_where_it_settles(tmp_path):
    cell = Cell("precharged", ["CLK", "A", "Q", "VDD", "VSS"], "CLK", ["A"], ["Q"], "A", 140 * PS)
    grid = Grid((20 * PS,), (1 * FF,), (20 * PS,), (20 * PS,))
    work = Characteriser(Simulator(tmp_path / "characteriser", TYPICAL, PRECHARGED), cell, cell.ports, grid)

    # start where a capture leaves it: p precharged, the footer on, Q low
    captured = {"xstate0.p": TYPICAL.vdd, "xstate0.f": 0.0, "q_state0": 0.0}
    states = States({"CLK&!A&!Q": ("state0", {"CLK": 1, "A": 0, "Q": 0})},
                    "".join(f".ic v({node}) = {volts}\n" for node, volts in captured.items()))
    watts, lost = work.leakage_run(states, PRECHARGED)
    figure = watts["CLK&!A&!Q"]
    print(f"characteriser: {figure * 1e12:.4g} pW, lost {lost}")

    # the same state at a plain operating point, and with p held where the capture left it
    plain = plain_power(tmp_path / "plain", {})
    held = plain_power(tmp_path / "held", {"p": TYPICAL.vdd})
    assert lost == []
    assert figure == pytest.approx(plain, rel=0.01)
    assert figure > 2 * held


def test_lost_states_of_the_flip_flop_carry_what_they_settle_to(tspc_leakage):
    watts, lost = tspc_leakage
    assert lost == ["!CLK&!D&Q", "!CLK&D&Q", "CLK&!D&Q", "CLK&D&!Q"]

    # each lost state settles where the state with the other stored level holds
    for state in lost:
        kept = state[:-2] + "Q" if state.endswith("!Q") else state[:-1] + "!Q"
        print(f"{state}: {watts[state] * 1e12:.4g} pW, {kept}: {watts[kept] * 1e12:.4g} pW")
        assert watts[state] == pytest.approx(watts[kept], rel=0.01)

    # a floating z in the clock-low states turns on the output stage, far above the clock-high state that keeps 0
    assert watts["!CLK&D&!Q"] > 10 * watts["CLK&!D&!Q"]


def standby_run(work, folder, state, reference):
    """The standby bench's verdict on the first of its runs that reaches state, clocked in by real edges."""
    simulator = Simulator(folder / "standby", TYPICAL, work.simulator.netlist)
    for number, plan in enumerate(standby.plans(work.cell)):
        known = {pin: level for pin, level in plan.levels.items() if level is not None}
        if any(f"{'' if level else '!'}{pin}" not in state.split("&") for pin, level in known.items()):
            continue
        record, seconds = standby.simulate(simulator, work.cell, work.cell.ports, plan, f"run{number}")
        found = standby.judge(work.cell, plan, record, seconds, TYPICAL.vdd, reference)
        if found.state == state:
            return found
    raise AssertionError(f"no standby run reached {state}")


@pytest.mark.parametrize("cell, state", [("tspc", "CLK&D&Q"), ("tspc", "!CLK&D&!Q"), ("div2", "CLK&Q")])
def test_settled_leakage_matches_a_clocked_standby_run(request, cell, state):
    work, _, _, folder = request.getfixturevalue(cell)
    watts, _ = request.getfixturevalue(f"{cell}_leakage")
    found = standby_run(work, folder, state, watts)
    print(standby.show(found))
    assert found.settled and found.kept
    assert found.watts == pytest.approx(watts[state], rel=0.01)


def test_a_free_run_too_short_to_settle_fails(div2, monkeypatch):
    work, states, netlist, _ = div2
    monkeypatch.setattr(measure, "STANDBY", 2e-6)
    with pytest.raises(MeasurementError, match="has not settled") as failure:
        work.leakage_run(states, netlist)
    print(failure.value)


def test_a_trial_that_does_not_start_in_its_session_levels_is_refused(tspc):
    work, states, _, _ = tspc
    levels = {"CLK": 0, "D": 0, "Q": 1}
    drives = {"CLK": Drive(0).to(1, 100 * PS, 20 * PS), "D": Drive(1)}
    with pytest.raises(MeasurementError):
        Pool(work, states).run([Trial(levels, Dut("s", drives, work.light), 1e-9, 20 * PS, FINE)])
    with pytest.raises(MeasurementError):
        Pool(work, states).run([Trial(levels, Dut("other", {"CLK": Drive(0), "D": Drive(0)}, work.light), 1e-9, 20 * PS, FINE)])


# A divider's clock energy, which signoff can't reach

def test_divider_clock_fall_energy_matches_a_single_edge_from_each_state(tmp_path):
    cell = cells.read(CELLS / "ixo_div2_1" / "cell.toml")
    grid = Grid((20 * PS, 100 * PS), (1 * FF,), (20 * PS, 100 * PS), (20 * PS, 100 * PS))
    simulator = Simulator(tmp_path, TYPICAL, CELLS / "ixo_div2_1" / "ixo_div2_1.spice", jobs=1)
    work, pace, slew = Characteriser(simulator, cell, cell.ports, grid), Pace(200 * PS, 200 * PS), 20 * PS
    states = work.states_run(pace)
    pool = Pool(work, states)
    try:
        plan = work.delay_plan(slew, pace)
        found = work.delay_measure(plan, dict(zip(plan["trials"], pool.run(list(plan["trials"].values())))))
    finally:
        pool.close()
    print("clock energy by state:", {state: {edge: f"{samples[0][0] / FF:.3f} fJ" for edge, samples in edges.items()}
                                     for state, edges in found["clock"].items()})
    assert sorted(found["clock"]) == ["!Q", "Q"] and all(list(edges) == ["fall"] for edges in found["clock"].values())

    # let the clock fall once from each state held high, over the same window
    _, f2, t3, _ = plan["times"]
    window = t3 - f2
    fall = 100 * PS
    bench = work.bench()
    for level in (0, 1):
        source, levels = states.names["CLK&Q" if level else "CLK&!Q"]
        dut = bench.add(Dut(f"fall{level}", {"CLK": Drive(1).to(0, fall, slew)}, work.light))
        dut.extra += states.lines(source, dut, cell.outputs)
    records_found = records(simulator.transient("single", bench.body(), bench.probes(), fall + window, 20 * PS), bench)
    begin = fall - ramp(slew) / 2 - MARGIN
    for level, state in ((1, "Q"), (0, "!Q")):
        single, _ = records_found[f"fall{level}"].energy(begin, begin + window)
        measured = found["clock"][state]["fall"][0][0]
        print(f"{state}: {measured / FF:.3f} fJ in the delay run, {single / FF:.3f} fJ from a single edge")
        assert measured == pytest.approx(single, rel=0.05)

    # the states must differ by more than twice the tolerance, so that swapped states can't pass
    high, low = (found["clock"][state]["fall"][0][0] for state in ("Q", "!Q"))
    assert abs(high - low) > 2 * 0.05 * max(abs(high), abs(low))
