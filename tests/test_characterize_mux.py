# Mux flip-flop characteriser tests

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ixolap.characterize import cell as cells
from ixolap.characterize import verilog
from ixolap.characterize.cell import CellError
from ixolap.characterize.characterise import grid_for, races_for
from ixolap.characterize.corners import TYPICAL
from ixolap.characterize.measure import Characteriser, Pace, Race, States, physical
from ixolap.characterize.ngspice import Simulator
from ixolap.characterize.waveform import MeasurementError

PS, FF = 1e-12, 1e-15
CELLS = Path(__file__).parent.parent / "cells"
MUX = CELLS / "ixo_ovdffmux2_1"


def mux():
    return cells.read(MUX / "cell.toml")


def work_on(cell, folder):
    """A characteriser that is only asked for benches, so that nothing is simulated."""
    netlist = CELLS / cell.name / f"{cell.name}.spice"
    return Characteriser(Simulator(folder, TYPICAL, netlist), cell, cell.ports, grid_for(cell))


# Sensitising levels

def test_each_data_input_is_sensitised_by_the_select():
    cell = mux()
    print({pin: cell.sensitisings(pin) for pin in cell.inputs})
    assert cell.sensitising("D0") == {"D0": 0, "D1": 0, "S": 0}
    assert cell.sensitising("D1") == {"D0": 0, "D1": 0, "S": 1}
    assert cell.sensitisings("D0") == [{"D0": 0, "D1": 0, "S": 0}, {"D0": 0, "D1": 1, "S": 0}]
    assert cell.sensitisings("D1") == [{"D0": 0, "D1": 0, "S": 1}, {"D0": 1, "D1": 0, "S": 1}]
    for pin in ("D0", "D1"):
        assert cell.senses(pin, 0) == cell.senses(pin, 1) == [1]
        for side in cell.sensitisings(pin):
            assert [cell.state(side | {pin: level}) for level in (0, 1)] == [0, 1]


def test_the_select_sets_the_next_state_either_way():
    cell = mux()
    assert cell.senses("S", 0) == cell.senses("S", 1) == [1, 0]
    assert cell.sensitising("S", sense=1) == {"D0": 0, "D1": 1, "S": 0}
    assert cell.sensitising("S", sense=0) == {"D0": 1, "D1": 0, "S": 0}
    assert cell.sensitisings("S") == [{"D0": 0, "D1": 1, "S": 0}, {"D0": 1, "D1": 0, "S": 0}]
    with pytest.raises(CellError):
        cell.sensitising("D0", sense=0)


def test_a_state_is_captured_with_the_levels_closest_to_its_own():
    cell = mux()
    assert cell.setting(0) == {"D0": 0, "D1": 0, "S": 0}
    assert cell.setting(0, {"D0": 1, "D1": 0, "S": 1}) == {"D0": 1, "D1": 0, "S": 1}
    assert cell.setting(1, {"D0": 1, "D1": 0, "S": 1}) == {"D0": 1, "D1": 0, "S": 0}
    flop = cells.read(CELLS / "ixo_ovdff_1" / "cell.toml")
    assert all(flop.setting(level, {"D": 1 - level}) == flop.setting(level) == {"D": level} for level in (0, 1))


@pytest.mark.parametrize("function", ["(S & D1) | (!S & D0", "(S & D1) | (!S & D2)", "(S & D1) (!S & D0)", "(S & D1) | (!S & D1)"])
def test_a_garbled_mux_function_fails(tmp_path, function):
    text = (MUX / "cell.toml").read_text()
    garbled = re.sub(r"(?m)^next_state = .*$", f"next_state = {json.dumps(function)}", text)
    assert garbled != text
    (tmp_path / "cell.toml").write_text(garbled)
    with pytest.raises(CellError) as raised:
        cells.read(tmp_path / "cell.toml")
    print(f"{function}: {raised.value}")


# Races of the select pin

def test_select_races_store_either_level_at_each_edge(tmp_path):
    cell = mux()
    work = work_on(cell, tmp_path)
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            targets = set()
            for sense in (1, 0):
                for prior in (0, 1):
                    race = Race(kind, "S", edge, 20 * PS, 20 * PS, prior, sense, load=FF)
                    levels, dut, first, last, capture, target = work.race_dut(race, 50 * PS, 500 * PS)
                    taken = edge if kind == "setup" else 1 - edge
                    assert target == (taken if sense else 1 - taken)
                    assert (levels["D0"], levels["D1"]) == ((0, 1) if sense else (1, 0))
                    assert levels["S"] == 1 - edge and levels["Q"] == prior
                    targets.add(target)
            print(f"{kind} S {edge}: stores {sorted(targets)}")
            assert targets == {0, 1}


def test_a_race_in_levels_that_do_not_sensitise_its_pin_is_refused(tmp_path):
    work = work_on(mux(), tmp_path)
    with pytest.raises(MeasurementError):
        work.race_dut(Race("setup", "D1", 1, 20 * PS, 20 * PS, 0, 1, (("D0", 1), ("S", 0)), FF), 50 * PS, 500 * PS)
    with pytest.raises(MeasurementError):
        work.race_dut(Race("high", "CLK", 1, 20 * PS, 50 * PS, 0, side=(("D0", 0), ("D1", 1), ("S", 0)), load=FF), 50 * PS, 500 * PS)


def test_races_cover_both_senses_and_go_on_in_the_worst_side_state():
    cell = mux()
    grid = grid_for(cell)
    light = {slew: 300 * PS for slew in grid.constraint_clock_slews}
    middle = (grid.constraint_clock_slews[1], grid.data_slews[1])
    first = races_for(cell, grid, light, 75 * FF)
    assert {race.load for race in first} == {75 * FF}
    select = [race for race in first if race.pin == "S"]
    assert {race.sense for race in select} == {0, 1}
    assert len(select) == 2 * 2 * 9 * 2 * 2
    data = [race for race in first if race.pin == "D0"]
    assert {(race.clock_slew, race.data_slew) for race in data} == {middle}
    assert {race.side for race in data} == {(("D1", 0), ("S", 0)), (("D1", 1), ("S", 0))}
    pulses = [race for race in first if race.pin == "CLK"]
    assert {race.clock_slew for race in pulses} == {grid.constraint_clock_slews[0]}
    assert len(pulses) == 2 * 2 * 4

    # let D1 high be the worst beside D0, and a pulse be widest with D0 high
    found = {race: 10 * PS * (dict(race.side).get("D1", 0) if race.pin != "CLK" else dict(race.side)["D0"]) for race in first}
    later = races_for(cell, grid, light, 75 * FF, found)
    print(f"{len(first)} races first, {len(later)} in the worst side states")
    assert not any(race.pin == "S" for race in later)
    assert {dict(race.side)["D1"] for race in later if race.pin == "D0"} == {1}
    assert len([race for race in later if race.pin == "D0"]) == 2 * 2 * 2 * 8
    assert {dict(race.side)["D0"] for race in later if race.pin == "CLK"} == {1}
    assert {race.clock_slew for race in later if race.pin == "CLK"} == set(grid.constraint_clock_slews[1:])


def test_a_flip_flop_races_in_one_round_as_before():
    cell = cells.read(CELLS / "ixo_ovdff_1" / "cell.toml")
    grid = grid_for(cell)
    light = {slew: 300 * PS for slew in grid.constraint_clock_slews}
    first = races_for(cell, grid, light, 75 * FF)
    assert len(first) == 2 * 2 * 9 * 2 + 2 * 3 * 2
    assert all(race.side == () and race.sense == 1 for race in first)
    assert races_for(cell, grid, light, 75 * FF, dict.fromkeys(first, 0.0)) == {}


def test_side_states_and_senses_are_simulated_apart():
    base = Race("setup", "D0", 1, 20 * PS, 100 * PS, 0, 1, (("D1", 0), ("S", 0)))
    other = Race("setup", "D0", 1, 20 * PS, 100 * PS, 0, 1, (("D1", 1), ("S", 0)))
    inverted = Race("hold", "S", 1, 20 * PS, 100 * PS, 0, 0)
    assert physical(base, 30 * PS) != physical(other, 30 * PS)
    assert physical(inverted, -30 * PS) != physical(Race("setup", "S", 1, 20 * PS, 100 * PS, 0, 1), 30 * PS)
    assert physical(inverted, -30 * PS) == physical(Race("setup", "S", 1, 20 * PS, 100 * PS, 0, 0), 30 * PS)


def test_a_flip_flop_needs_no_side_state_search(tmp_path):
    cell = cells.read(CELLS / "ixo_ovdff_1" / "cell.toml")
    assert work_on(cell, tmp_path).slowest(Pace(300 * PS, 900 * PS), None) == ({"D": 1}, {"D": 0})


# Operating points guided from a free run

def test_an_operating_point_is_guided_at_every_node_and_the_output():
    states = States({"CLK&Q": ("state1", {"CLK": 1, "Q": 1})},
                    ".ic v(xstate1.x) = 1.2\n.ic v(xstate1.n1) = 0.98\n.ic v(q_state1) = 1.2\n")
    dut = type("Dut", (), {"name": "s", "node": lambda self, pin: f"{pin.lower()}_s"})()
    every = states.lines("state1", dut, ["Q"], ".nodeset")
    print(every)
    assert every == [".nodeset v(xs.x)=1.2", ".nodeset v(xs.n1)=0.98", ".nodeset v(q_s)=1.2"]


# Verilog against the function

def test_verilog_of_the_mux_follows_its_function(tmp_path):
    cell = mux()
    assert verilog.expression(cell.next_state) == "(S & D1) | (~S & D0)"
    found = {"clock": "CLK", "next_state": cell.next_state, "outputs": {"Q": (0.3, 0.3)}, "limits": {"S": {"setup": -0.07, "hold": 0.17}}}
    text = "\n".join(["`timescale 1ns/1ps", *verilog.module(cell, found)]) + "\n"
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed to run the mux's model")

    # capture every input vector from either stored level
    steps = "\n".join(f"    D0 = {vector['D0']}; D1 = {vector['D1']}; S = {vector['S']}; #5 CLK = 1; #5 CLK = 0; "
                      f"$display(\"{vector['D0']}{vector['D1']}{vector['S']} %b\", Q);"
                      for vector in cell.vectors() * 2)
    (tmp_path / "bench.v").write_text(text + f"""
module bench;
  reg CLK = 1'b0, D0 = 1'b0, D1 = 1'b0, S = 1'b0;
  wire Q;
  ixo_ovdffmux2_1 dut (.CLK(CLK), .D0(D0), .D1(D1), .S(S), .Q(Q));
  initial begin
{steps}
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v")], check=True)
    shown = subprocess.run(["vvp", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    rows = re.findall(r"^([01]{3}) ([01x])$", shown, re.M)
    print(shown)
    assert len(rows) == 16
    for bits, level in rows:
        assert level == str(cell.state(dict(zip(("D0", "D1", "S"), map(int, bits)))))
