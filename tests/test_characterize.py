# Characteriser tests

import os
import random
import re
import subprocess

import numpy as np
import pytest

from ixolap.characterize import corners, liberty, search, tables, verilog
from ixolap.characterize.benches import Drive
from ixolap.characterize.cell import Cell, CellError, evaluate
from ixolap.characterize.characterise import Grid
from ixolap.characterize.corners import TYPICAL
from ixolap.characterize.measure import Characteriser, Pace, Race, physical
from ixolap.characterize.ngspice import Simulator, solvable
from ixolap.characterize.waveform import MeasurementError, crossing, crossings, transition

PS, FF = 1e-12, 1e-15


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
    setup, hold = (Race(kind, "D", 1, 20 * PS, 100 * PS, 0) for kind in ("setup", "hold"))
    assert physical(setup, 30 * PS) == physical(hold, -30 * PS)
    assert physical(setup, 30 * PS) != physical(hold, 30 * PS)
    assert physical(setup, 30 * PS) != physical(Race("setup", "D", 1, 20 * PS, 100 * PS, 1), 30 * PS)


def test_a_pulse_shorter_than_its_edges_stays_short_of_the_rail():
    drive = Drive(0).pulse(100 * PS, 20 * PS, 30 * PS)
    times = np.linspace(0, 300, 3001) * PS
    peak = drive.share(times).max()
    print(f"a 20 ps pulse on 50 ps edges peaks at {peak:.3f} of the swing")
    assert peak == pytest.approx(20 / 50, abs=1e-3)
    assert drive.share([0.0, 300 * PS]).tolist() == [0.0, 0.0]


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
