# Constraint retest tests

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ixolap.benches import constraints
from ixolap.benches.constraints import (CELLS, DATA_AFTER_STORE, HIGH, LEVEL, MUX, PERIOD, PERIODIC, SHORT, SHORT_LOAD, START, STORING,
                                        WINDOW, Case, ConstraintError, Flop, Input, Result, cases, deck, end_share, entry, judge, phases,
                                        raced_edge, read_time, report, room, safe_side, sources, stored_time, stretched, tables, worst)
from ixolap.characterize import corners
from ixolap.characterize.benches import ramp
from ixolap.characterize.corners import TYPICAL
from ixolap.characterize.liberty import LibertyError

PS, FF = 1e-12, 1e-15
VDD = 1.2
CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "constraints_tspcdff.lib"
CELL_FOLDER = Path(__file__).resolve().parents[1] / "cells"
SCHEMATIC = CELL_FOLDER / "ixo_tspcdff_1" / "ixo_tspcdff_1.spice"
MUX_SCHEMATIC = CELL_FOLDER / "ixo_ovdffmux2_1" / "ixo_ovdffmux2_1.spice"
FLOP = CELLS["tspcdff1"]
INVERTED = MUX[-1]


def case(kind="setup", edge=1, value=-3 * PS, prior=0, load=75 * FF, data_slew=100 * PS, clock_slew=79.3 * PS, high=HIGH, item=Input("D"),
         family="loaded"):
    return Case(kind, edge, data_slew if kind in ("setup", "hold") else 0.0, clock_slew, value, prior, load, high, item, family)


# Liberty

def test_every_entry_is_read_with_both_loads():
    found, loads = tables(LIBERTY, FLOP)
    print({key: [round(value / PS, 1) for _, _, value in rows] for key, rows in found.items()})
    assert loads == pytest.approx((1 * FF, 75 * FF))
    assert sorted(found) == sorted([("setup", "D", 1), ("setup", "D", 0), ("hold", "D", 1), ("hold", "D", 0), ("high", "CLK", 1), ("low", "CLK", 0)])
    assert found["setup", "D", 1][1] == pytest.approx((18.6 * PS, 140 * PS, -36 * PS))
    assert found["setup", "D", 1][2] == pytest.approx((300 * PS, 18.6 * PS, 56 * PS))
    assert [value for _, _, value in found["low", "CLK", 0]] == pytest.approx([50 * PS, 150 * PS])

    # the loaded family from both levels at both loads; the others from the changing level at two loads, the short
    # family with two high phases, the window family with its low phases and the periodic one in each clock
    chosen, barred = cases(found, loads, FLOP)
    family = lambda name: [item for item in chosen if item.family == name]
    loaded, short, window, periodic = (family(name) for name in ("loaded", "short", "window", "periodic"))
    assert len(loaded) == (4 * 4 + 2 * 2) * 2 * 2
    assert {(item.prior, item.load, item.high) for item in loaded} == {(prior, load, HIGH) for prior in (0, 1) for load in loads}
    assert len(short) == 4 * 4 * 2 * 2
    assert {item.load for item in short} == {SHORT_LOAD, loads[1]}
    assert sorted({round(item.high / PS, 6) for item in short}) == pytest.approx([63, 168, 250])
    assert len(window) == 4 * 4 * len(WINDOW) * 2
    assert sorted({round(item.low / PS, 6) for item in window}) == pytest.approx(sorted(share * least for share in WINDOW for least in (50, 150)))
    assert len(periodic) + 2 * len(barred) == 4 * 4 * len(PERIODIC) * 2
    assert {(round(item.low / PS, 3), round(item.high / PS, 3)) for item in periodic if abs(item.clock_slew - 18.6 * PS) < 1e-15} == {
        (round(max(low * 50, 52.5), 3), round(max(high * 60, 63), 3)) for low, high in PERIODIC}
    assert all(item.prior != item.target and item.kind in ("setup", "hold") for item in short + window + periodic)
    assert all(item.earlier is not None for item in periodic if item.kind == "hold")
    print(f"{len(periodic)} periodic cases, {len(barred)} races left out")


@pytest.mark.parametrize("damage, error", [
    (("cell (ixo_tspcdff_1)", "cell (nokit_dff_1)"), LibertyError),
    (("timing_type : setup_rising;", "timing_type : setup_falling;"), ConstraintError),
    (('values ("0.06, 0.16");', 'values ("0.06, x");'), ValueError),
    (('values ("0.06, 0.16");', 'values ("0.06");'), LibertyError),
    (('time_unit : "1ns";', 'time_unit : "1ps";'), ConstraintError),
    (("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"), ConstraintError),
    (("max_capacitance : 0.075;", ""), ConstraintError),
    (("max_capacitance : 0.075;", "max_capacitance : 0.0005;"), ConstraintError),
    (('values ("-0.03, -0.06", "-0.07, -0.1");', 'values ("-0.03, -0.06", "-0.07, nan");'), ConstraintError),
])
def test_a_garbled_liberty_fails(tmp_path, damage, error):
    text = LIBERTY.read_text()
    assert damage[0] in text
    path = tmp_path / "damaged.lib"
    path.write_text(text.replace(damage[0], damage[1], 1))
    with pytest.raises(error) as failure:
        tables(path, FLOP)
    print(failure.value)


def test_a_flop_whose_liberty_lacks_one_of_its_pins_fails():
    with pytest.raises(LibertyError):
        tables(LIBERTY, Flop("ixo_tspcdff_1", (Input("D"), Input("S", (("D", 0),)))))


# Short phases

def widths(*values):
    return {("high", "CLK", 1): [(0.0, 18.6 * PS, values[0]), (0.0, 140 * PS, values[1])]}


def test_the_250_ps_phase_runs_only_where_the_liberty_allows_it():
    # a min_pulse_width of exactly 250 ps allows it, one just past it does not
    found = widths(250 * PS, 250.001 * PS)
    assert phases(found, "CLK", 18.6 * PS) == pytest.approx((safe_side(250 * PS), SHORT))
    assert phases(found, "CLK", 140 * PS) == pytest.approx((safe_side(250.001 * PS),))


def test_a_clock_slew_missing_from_the_pulse_table_fails():
    with pytest.raises(ConstraintError, match="0 entries at 79.3 ps"):
        phases(widths(100 * PS, 150 * PS), "CLK", 79.3 * PS)


def test_only_a_flop_of_one_input_runs_the_loaded_family():
    found, loads = tables(LIBERTY, FLOP)
    assert {item.family for item in cases(found, loads, Flop("ixo_tspcdff_1", (Input("D"),)))[0]} == {"short", "window", "periodic"}
    with pytest.raises(ConstraintError, match="one data input"):
        cases(found, loads, Flop("ixo_tspcdff_1", (Input("D"), Input("D", sense=0)), loaded=True))


def test_an_inverted_select_stores_and_ends_at_the_inverse():
    # S falling with D0 = 1 and D1 = 0 selects D0, so Q must end at 1 after a setup and at 0 after a hold
    assert INVERTED.pin == "S" and INVERTED.sense == 0 and dict(INVERTED.side) == {"D0": 1, "D1": 0}
    for kind, edge, target in (("setup", 0, 1), ("setup", 1, 0), ("hold", 0, 0), ("hold", 1, 1)):
        item = case(kind, edge, 40 * PS, 1 - target, item=INVERTED)
        assert item.target == target
        clock, data = sources(item)
        # S stores the prior level at the first edge: S = 1 stores 0
        assert data.share([START])[0] == INVERTED.storing(item.prior) == target
        print(f"{item.label}: S starts at {data.start}, Q must end at {item.target}")


def test_the_raced_pulse_is_short_and_the_storing_one_long():
    item = replace(case("hold", 1, 300 * PS, 1, high=200 * PS, family="short"), low=150 * PS)
    clock, data = sources(item)
    raced = raced_edge()
    # the storing pulse lasts until the short low phase before the raced edge
    assert clock.share([START, raced - 150 * PS, raced, raced + 200 * PS]).tolist() == pytest.approx([0.5, 0.5, 0.5, 0.5])
    assert clock.share([raced - 400 * PS, raced - 75 * PS, raced + 100 * PS]).tolist() == [1, 0, 1] and clock.level == 0
    # the earlier level moves while the storing pulse is high, and the raced move after the raced pulse has ended
    assert data.share([START, START + DATA_AFTER_STORE, raced + item.tried]).tolist() == pytest.approx([1, 0.5, 0.5])
    assert raced + item.tried > raced + 200 * PS


def test_a_data_move_that_overlaps_the_low_phase_is_refused():
    # a setup so long that the data's earlier level is still moving when the storing pulse ends
    with pytest.raises(ConstraintError, match="starts before"):
        sources(replace(case("setup", 1, 900 * PS, 0, family="short"), low=150 * PS))
    with pytest.raises(ConstraintError, match="still moving"):
        sources(replace(case("setup", 1, 40 * PS, 1, data_slew=300 * PS, family="short"), low=1.05e-9))


def test_each_mux_instance_has_its_own_side_nets():
    chosen = [case("setup", 1, 40 * PS, 0, item=item, family="short") for item in MUX] * 2
    text = deck(CELLS["ovdffmux2"], MUX_SCHEMATIC, MUX_SCHEMATIC, VDD, chosen)
    sources_seen = re.findall(r"^(v\S+) (\S+) 0", text, re.M)
    names, nets = [name for name, _ in sources_seen], [net for _, net in sources_seen]
    # the supply, and the clock, the raced pin and the two side pins of each instance
    assert len(set(names)) == len(names) and len(set(nets)) == len(nets) == 1 + len(chosen) * 4
    for k, item in enumerate(chosen):
        for pin, level in item.input.side:
            assert f"vs{k}_{pin.lower()} s{k}_{pin.lower()} 0 {level * VDD:g}" in text
    assert ".option klu method=trap" in text


# Periodic and window clocks

def liberty(setup=(100 * PS, 100 * PS), hold=(90 * PS, 90 * PS), data_slew=100 * PS, clock_slew=79.3 * PS):
    """Tables of one entry each: setup and hold of D falling and rising."""
    return {(kind, "D", edge): [(data_slew, clock_slew, values[edge])] for kind, values in (("setup", setup), ("hold", hold)) for edge in (0, 1)}


def test_a_phase_is_its_share_of_the_width_and_never_less_than_the_tolerance_allows():
    assert stretched(200 * PS, 1.3) == pytest.approx(260 * PS)
    assert stretched(200 * PS, 1.02) == pytest.approx(safe_side(200 * PS))
    assert stretched(30 * PS, 1.05) == pytest.approx(32 * PS)


def test_a_periodic_setup_needs_room_after_the_last_storing_edge():
    # 200 ps period, setup tried at 105 ps: the move 95 ps after the last storing edge must keep that edge's hold
    item = replace(case("setup", 1, 100 * PS, 0, family="periodic"), low=100 * PS, high=100 * PS)
    for hold, kept in ((90.47 * PS, True), (90.48 * PS, False)):
        found = liberty(hold=(0.0, hold))
        print(f"hold {hold / PS:.2f} ps, tried at {safe_side(hold) / PS:.3f} ps: {'run' if kept else 'left out'}")
        assert (room(found, item) is item) is kept


def test_a_periodic_hold_takes_its_earlier_level_between_the_two_edges():
    # D rising is raced, so D falls after the last storing edge: after that edge's hold of D falling, before the
    # raced edge's setup of D falling, and halfway between
    quick = replace(case("hold", 1, 20 * PS, 1, data_slew=18.6 * PS, family="periodic"), low=100 * PS, high=100 * PS)
    placed = room(liberty(setup=(60 * PS, 0.0), hold=(-30 * PS, 0.0), data_slew=18.6 * PS), quick)
    assert placed.earlier == pytest.approx((-28 + 200 - 63) / 2 * PS)
    clock, data = sources(placed)
    raced = raced_edge(placed)
    assert raced == pytest.approx(START + HIGH + 100 * PS + STORING * 200 * PS)
    assert data.share([raced - 200 * PS + placed.earlier, raced + placed.tried]).tolist() == pytest.approx([0.5, 0.5])
    assert data.start == 1 and data.level == 1 and quick.target == 0
    # setup and hold that leave no time between the edges, in either order of the two limits
    item = replace(quick, data_slew=100 * PS)
    for setup, hold in ((150 * PS, 60 * PS), (60 * PS, 150 * PS)):
        assert room(liberty(setup=(setup, 0.0), hold=(hold, 0.0)), item) is None
    # the earlier level must settle before the raced move back starts: just inside and just past
    found = liberty(setup=(-100 * PS, 0.0), hold=(-100 * PS, 0.0))
    # (the data falls from 95 ps before the last storing edge, so the raced move, tried at 0.95 of the Liberty
    # value, must start 166.7 ps later, which a hold of -135.09 ps just allows)
    early = replace(item, value=-100 * PS)
    assert room(found, early).earlier + ramp(early.data_slew) <= 200 * PS + early.tried
    assert room(found, replace(item, value=-135.08 * PS)) is not None
    assert room(found, replace(item, value=-135.10 * PS)) is None
    with pytest.raises(ConstraintError, match="not placed before"):
        sources(replace(placed, earlier=None))


def test_a_periodic_clock_stores_with_its_own_phases_and_then_stops_low():
    item = replace(case("setup", 0, -40 * PS, 1, clock_slew=18.6 * PS, family="periodic"), low=150 * PS, high=120 * PS)
    clock, data = sources(item)
    raced = raced_edge(item)
    # a long pulse from the operating point, then the periodic pulses
    assert clock.share([START, START + HIGH / 2, START + HIGH]).tolist() == pytest.approx([0.5, 1, 0.5])
    rises = [START + HIGH + 150 * PS + k * 270 * PS for k in range(STORING + 1)]
    assert rises[-1] == pytest.approx(raced)
    assert clock.share(rises).tolist() == pytest.approx([0.5] * len(rises))
    assert clock.share([rise + 120 * PS for rise in rises]).tolist() == pytest.approx([0.5] * len(rises))
    assert clock.share([rise + 60 * PS for rise in rises] + [rise + 195 * PS for rise in rises]).tolist() == [1] * 4 + [0] * 4
    assert clock.level == 0 and len(clock.edges) == 2 * (STORING + 2)
    # D falls once, after the raced edge, and Q is judged stored just before the raced pulse
    assert len(data.edges) == 1 and data.share([raced - item.tried])[0] == pytest.approx(0.5) and raced - item.tried > raced
    assert stored_time(item) == pytest.approx(raced - item.tried - ramp(item.data_slew) / 2 - 10 * PS)
    assert stored_time(replace(item, value=-200 * PS)) == pytest.approx(raced - ramp(item.clock_slew) / 2 - 10 * PS)
    assert read_time(item) == pytest.approx(raced + 2.4e-9)


def test_the_window_family_races_after_a_storing_pulse_of_the_whole_period():
    item = replace(case("setup", 1, 40 * PS, 0, family="window"), low=400 * PS, high=100 * PS)
    clock, data = sources(item)
    assert raced_edge(item) == pytest.approx(START + PERIOD + 400 * PS)
    assert clock.share([START, START + PERIOD, raced_edge(item)]).tolist() == pytest.approx([0.5, 0.5, 0.5])


def test_an_entry_missing_from_a_table_fails():
    with pytest.raises(ConstraintError, match="0 entries"):
        entry(liberty(), "setup", "D", 1, 300 * PS, 79.3 * PS)


def test_a_deck_of_mixed_families_or_missing_pins_fails():
    flop = CELLS["ovdffmux2"]
    with pytest.raises(ConstraintError, match="one family"):
        deck(flop, MUX_SCHEMATIC, MUX_SCHEMATIC, VDD, [case(item=MUX[0]), case(item=MUX[0], family="short")])
    with pytest.raises(ConstraintError, match="data pins"):
        deck(flop, MUX_SCHEMATIC, MUX_SCHEMATIC, VDD, [case(item=Input("D0", (("S", 0),)), family="short")])


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(ConstraintError, match="missing"):
        tables(tmp_path / "none.lib", FLOP)


# Trials

def test_each_trial_moves_by_the_tolerance_to_the_safe_side():
    # 2 ps below 40 ps, 5% above it, with both at exactly 40 ps
    for value, tried in ((-3.33, -1.33), (39, 41), (40, 42), (41, 43.05), (129.2, 135.66), (-100, -95)):
        print(f"Liberty {value} ps tried at {safe_side(value * PS) / PS:.2f} ps")
        assert safe_side(value * PS) == pytest.approx(tried * PS)


def test_the_raced_edges_sit_where_the_trial_asks():
    raced = raced_edge()
    assert raced == START + PERIOD
    for kind, edge, prior in (("setup", 1, 0), ("setup", 0, 0), ("hold", 1, 1), ("hold", 0, 0)):
        item = case(kind, edge, 12 * PS, prior)
        clock, data = sources(item)
        moved = raced - item.tried if kind == "setup" else raced + item.tried
        print(f"{item.label}: data crosses mid-supply at {moved / PS:.2f} ps")
        assert data.share([moved])[0] == pytest.approx(0.5)
        assert data.share([moved - ramp(item.data_slew) / 2, moved + ramp(item.data_slew) / 2]).tolist() == pytest.approx([1 - edge, edge])
        assert data.share([START])[0] == prior
        assert clock.share([START, raced]).tolist() == pytest.approx([0.5, 0.5])
        assert clock.share([raced + HIGH])[0] == pytest.approx(0.5) and clock.level == 0
        assert item.target == (edge if kind == "setup" else 1 - edge)

    # a high pulse from the raced edge, a low one ending on it
    high, low = case("high", 1, 150 * PS, 1), case("low", 0, 150 * PS, 0)
    clock, data = sources(high)
    assert clock.share([raced, raced + high.tried]).tolist() == pytest.approx([0.5, 0.5])
    assert clock.share([raced + high.tried / 2])[0] == 1 and clock.level == 0
    assert data.share([raced])[0] == 0 and high.target == 0
    clock, data = sources(low)
    assert clock.share([raced - low.tried, raced]).tolist() == pytest.approx([0.5, 0.5])
    assert clock.share([raced - low.tried / 2])[0] == 0
    assert data.share([raced - low.tried])[0] == 1 and low.target == 1
    assert read_time(low) < raced + PERIOD - ramp(low.clock_slew) / 2
    assert stored_time(low) < raced - low.tried - ramp(low.clock_slew) / 2


def test_a_setup_too_long_for_the_period_is_refused():
    for prior in (0, 1):
        with pytest.raises(ConstraintError, match="starts before"):
            sources(case("setup", 1, 900 * PS, prior))


# Judging

def wave(prior, target, end, time):
    """Q holding prior until the raced edge, then moving to end (a share of VDD) over 100 ps."""
    begin = prior * VDD
    return np.interp(time, [0, raced_edge(), raced_edge() + 100 * PS, time[-1]], [begin, begin, end * VDD, end * VDD])


def test_q_just_inside_and_just_past_the_band():
    time = np.linspace(0, 6e-9, 6001)
    for target, end, passed in ((1, 1 - LEVEL, True), (1, 1 - LEVEL * 1.001, False), (0, LEVEL, True), (0, LEVEL * 1.001, False)):
        item = case("setup", target, prior=1 - target)
        result = judge([item], time, [wave(1 - target, target, end, time)], VDD)[0]
        print(f"target {target}, Q ends at {end:.4f} of VDD: {result.end:.4f} of the way, {'pass' if result.passed else 'fail'}")
        assert result.passed is passed


def test_the_worst_is_the_least_in_either_order():
    first, second = Result(case(), 0.95), Result(case(prior=1), 0.40)
    assert worst([first, second], ("setup",)) is second
    assert worst([second, first], ("setup",)) is second
    with pytest.raises(ConstraintError, match="no loaded case"):
        worst([first, second], ("hold",))


def test_the_worst_keeps_to_its_family():
    loaded, short = Result(case(), 0.30), Result(case(family="short"), 0.60)
    for results in ([loaded, short], [short, loaded]):
        assert worst(results, ("setup",)) is loaded
        assert worst(results, ("setup",), "short") is short
    with pytest.raises(ConstraintError, match="no short case"):
        worst([loaded], ("setup",), "short")

    # the clock families count together, in either order
    periodic, window = Result(case(family="periodic"), 0.85), Result(case(family="window"), 0.70)
    for results in ([loaded, periodic, window], [window, periodic, loaded]):
        assert worst(results, ("setup",), ("periodic", "window")) is window
    with pytest.raises(ConstraintError, match="no periodic or window case"):
        worst([loaded, short], ("setup",), ("periodic", "window"))


def test_report_counts_every_failure():
    results = [Result(case(), 0.95), Result(case(prior=1), 0.40), Result(case("hold"), 0.99), Result(case("high", 1, 150 * PS), 0.91),
               Result(case("low", 0, 150 * PS), 0.89), Result(case(family="short"), 0.97), Result(case("hold", family="short"), 0.20),
               Result(case(family="periodic"), 0.93), Result(case("hold", family="window"), 0.5)]
    lines = report(results, FLOP)
    print("\n".join(lines))
    assert lines == ["setup_end_frac = 0.4000", "hold_end_frac = 0.9900", "pulse_end_frac = 0.8900", "setup_short_end_frac = 0.9700",
                     "hold_short_end_frac = 0.2000", "setup_clocks_end_frac = 0.9300", "hold_clocks_end_frac = 0.5000", "failures = 4",
                     "cases = 9"]


def test_report_of_a_flop_without_the_loaded_family_gives_only_the_short_figures():
    results = [Result(case(family="short"), 0.97), Result(case("hold", family="short"), 0.91), Result(case(family="periodic"), 0.95),
               Result(case("hold", family="periodic"), 0.96)]
    assert report(results, CELLS["ovdff"]) == ["setup_short_end_frac = 0.9700", "hold_short_end_frac = 0.9100", "setup_clocks_end_frac = 0.9500",
                                               "hold_clocks_end_frac = 0.9600", "failures = 0", "cases = 4"]
    with pytest.raises(ConstraintError, match="no loaded case"):
        report(results, FLOP)


def test_a_bench_that_did_not_store_or_a_garbled_run_fails():
    time = np.linspace(0, 6e-9, 6001)
    item = case("setup", 1, prior=0)
    good = wave(0, 1, 1.0, time)
    for damaged, words in ((wave(1, 1, 1.0, time), "did not store"), (np.where(time > 1e-9, np.nan, good), "not finite"),
                           (good[:-1], "does not match")):
        with pytest.raises(ConstraintError, match=words):
            judge([item], time, [damaged], VDD)
    with pytest.raises(ConstraintError, match="does not rise"):
        judge([item], time[::-1], [good], VDD)
    with pytest.raises(ConstraintError, match="before Q is read"):
        judge([item], time[:4000], [good[:4000]], VDD)
    with pytest.raises(ConstraintError, match="2 cases and 1 output"):
        judge([item, item], time, [good], VDD)


def test_end_share_runs_toward_the_target():
    assert end_share(0.3 * VDD, VDD, 1) == pytest.approx(0.3)
    assert end_share(0.3 * VDD, VDD, 0) == pytest.approx(0.7)


# Command

def signoff_environment(monkeypatch, folder, header, netlist, corner=TYPICAL.name):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_command_without_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert constraints.main(["tspcdff1"]) == 2
    assert "end_frac" not in capsys.readouterr().out


@pytest.mark.parametrize("lib, corner, words", [("nothing/{corner}.lib", TYPICAL.name, "missing"), (str(LIBERTY), "", "no corner")])
def test_command_with_a_missing_liberty_or_corner_fails_without_a_figure(tmp_path, monkeypatch, capsys, lib, corner, words):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC, SCHEMATIC, corner)
    assert constraints.main(["tspcdff1", "--lib", lib]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert "end_frac" not in captured.out and words in captured.err


# Second method: a hand-written deck of one setup trial on the schematic at typ, with 1 ps steps

# The first rising clock edge crosses mid-supply at 0.5 ns and the raced one at 2.5 ns on 132.2 ps ramps (79.3 ps
# from 20% to 80%), each falling 1 ns later. D rises through mid-supply at 2.5 ns less the tried setup, on a 166.7
# ps ramp (100 ps from 20% to 80%). Q carries 75 fF and is read 2.4 ns after the raced edge. On the schematic a
# setup of -19 ps lies on the steep part of the edge.
HAND_DECK = """* one ixo_tspcdff_1 setup trial at {tried:.1f} ps
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
.option klu method=gear reltol=1e-4
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 433.9p 0 566.1p 1.2 1433.9p 1.2 1566.1p 0 2433.9p 0 2566.1p 1.2 3433.9p 1.2 3566.1p 0)
vd d 0 pwl(0 0 {d0:.4f}p 0 {d1:.4f}p 1.2)
x1 clk d q vdd 0 ixo_tspcdff_1
cq q 0 75f
.control
tran 0.5p 5n 0 1p
meas tran qend find v(q) at=4.9n
quit
.endc
.end
"""
HAND_VALUE = -21 * PS
AGREEMENT = 0.03


def by_hand_and_bench(tmp_path, deck, flop, netlist, item):
    """Q's end level of a hand-written deck, as a share of VDD, and the bench's Result of the same case, both at typ."""
    (tmp_path / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    (tmp_path / "deck.sp").write_text(deck)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {TYPICAL.name}", *corners.model_lines(TYPICAL)]) + "\n")
    print(f"hand deck and bench: {item.label}")
    hand = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    found = re.search(r"^qend\s*=\s*([-+.\deE]+)", hand.stdout, re.M)
    assert hand.returncode == 0 and found, hand.stdout[-2000:]
    results, _ = constraints.simulate(tmp_path / "bench", flop, header, netlist, VDD, [item])
    print(f"Q ends at {float(found[1]) / VDD:.3f} of VDD by hand and {results[0].end:.3f} of the way to {item.target} in the bench")
    return float(found[1]) / VDD, results[0]


def test_end_level_agrees_with_a_hand_written_deck(tmp_path):
    item = case("setup", 1, HAND_VALUE, 0, 75 * FF)
    moved = (raced_edge() - item.tried) / PS
    deck = HAND_DECK.format(tried=item.tried / PS, kit=corners.kit_root(), netlist=SCHEMATIC, d0=moved - 100 / 0.6 / 2,
                            d1=moved + 100 / 0.6 / 2)
    by_hand, result = by_hand_and_bench(tmp_path, deck, FLOP, SCHEMATIC, item)
    bench = result.end

    # the point lies on the steep part of the edge, where a shifted or swapped edge moves Q by far more
    assert 0.2 < by_hand < 0.8
    assert bench == pytest.approx(by_hand, abs=AGREEMENT)


# Second method for the short family: a hand-written deck of ixo_ovdffmux2_1's hold of S in its inverted sense on
# the schematic at typ, with the clock low for 200 ps before the raced edge and high for 200 ps after it

# The first rising clock edge crosses mid-supply at 0.5 ns and falls at 2.3 ns; the raced one crosses at 2.5 ns
# and falls 200 ps later, all on 132.2 ps ramps (79.3 ps from 20% to 80%). D0 is high and D1 low, so Q takes the
# inverse of S. S starts high, which stores 0, falls through mid-supply at 1.5 ns and rises at 2.5 ns plus the
# tried hold, on 166.7 ps ramps (100 ps from 20% to 80%). Q carries 15 fF and is read 2.4 ns after the raced
# edge. On the schematic the hold lies between 86 and 88 ps with this low phase and between 130 and 135 ps after
# a long one, so Q ends at 1 with S rising 110 ps after the edge only with the short low phase, and stays at 0 with
# S rising at 80 ps.
MUX_HAND_DECK = """* one ixo_ovdffmux2_1 hold trial of S at {tried:.2f} ps
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
.option klu method=gear reltol=1e-4
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 433.9p 0 566.1p 1.2 2233.9p 1.2 2366.1p 0 2433.9p 0 2566.1p 1.2 2633.9p 1.2 2766.1p 0)
vs s 0 pwl(0 1.2 1416.67p 1.2 1583.33p 0 {s0:.4f}p 0 {s1:.4f}p 1.2)
vd0 d0 0 1.2
vd1 d1 0 0
x1 clk d0 d1 s q vdd 0 ixo_ovdffmux2_1
cq q 0 15f
.control
tran 0.5p 5n 0 1p
meas tran qend find v(q) at=4.9n
quit
.endc
.end
"""


@pytest.mark.parametrize("value, passed", [(80 / 1.05 * PS, False), (110 / 1.05 * PS, True)])
def test_short_family_agrees_with_a_hand_written_deck(tmp_path, value, passed):
    item = replace(case("hold", 1, value, 0, 15 * FF, high=200 * PS, item=INVERTED, family="short"), low=200 * PS)
    assert item.target == 1
    moved = (raced_edge() + item.tried) / PS
    deck = MUX_HAND_DECK.format(tried=item.tried / PS, kit=corners.kit_root(), netlist=MUX_SCHEMATIC, s0=moved - 100 / 0.6 / 2,
                                s1=moved + 100 / 0.6 / 2)
    by_hand, result = by_hand_and_bench(tmp_path, deck, CELLS["ovdffmux2"], MUX_SCHEMATIC, item)
    bench = result.end
    assert (by_hand > 1 - LEVEL) is passed
    assert result.passed is passed
    assert bench == pytest.approx(by_hand, abs=AGREEMENT)


# Second method for the periodic family: a hand-written deck of ixo_tspcdff_1's setup of D rising on the schematic
# at typ, in a clock low and high for 150 ps

# A pulse from 0.5 to 1.5 ns and three short ones store 0 and the fifth is raced: after the long pulse the rising
# edges cross mid-supply at 1.65, 1.95, 2.25 and 2.55 ns and each falls 150 ps later, on 132.2 ps ramps (79.3 ps
# from 20% to 80%). D rises through mid-supply at 2.55 ns
# less the tried setup, on a 166.7 ps ramp (100 ps from 20% to 80%). Q carries 15 fF and is read 2.4 ns after the
# raced edge. On the schematic the setup lies near -8 ps in this clock, so Q ends at 1 with D tried at 2 ps and
# stays at 0 with D tried at -18 ps.
PERIODIC_HAND_DECK = """* one ixo_tspcdff_1 setup trial at {tried:.2f} ps in a periodic clock
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
.option klu method=gear reltol=1e-4
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 433.92p 0 566.08p 1.2 1433.92p 1.2 1566.08p 0 1583.92p 0 1716.08p 1.2 1733.92p 1.2 1866.08p 0
+ 1883.92p 0 2016.08p 1.2 2033.92p 1.2 2166.08p 0 2183.92p 0 2316.08p 1.2 2333.92p 1.2 2466.08p 0
+ 2483.92p 0 2616.08p 1.2 2633.92p 1.2 2766.08p 0)
vd d 0 pwl(0 0 {d0:.4f}p 0 {d1:.4f}p 1.2)
x1 clk d q vdd 0 ixo_tspcdff_1
cq q 0 15f
.control
tran 0.5p 5n 0 1p
meas tran qend find v(q) at=4.95n
quit
.endc
.end
"""


@pytest.mark.parametrize("value, passed", [(-20 * PS, False), (0.0, True)])
def test_periodic_family_agrees_with_a_hand_written_deck(tmp_path, value, passed):
    item = replace(case("setup", 1, value, 0, 15 * FF, family="periodic"), low=150 * PS, high=150 * PS)
    assert STORING == 3 and raced_edge(item) == pytest.approx(2.55e-9)
    moved = (raced_edge(item) - item.tried) / PS
    deck = PERIODIC_HAND_DECK.format(tried=item.tried / PS, kit=corners.kit_root(), netlist=SCHEMATIC, d0=moved - 100 / 0.6 / 2,
                                     d1=moved + 100 / 0.6 / 2)
    by_hand, result = by_hand_and_bench(tmp_path, deck, FLOP, SCHEMATIC, item)
    assert (by_hand > 1 - LEVEL) is passed
    assert result.passed is passed
    assert result.end == pytest.approx(by_hand, abs=AGREEMENT)
