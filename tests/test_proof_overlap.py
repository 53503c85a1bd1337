# Terms of the sweep against ngspice's own measurements

import os
import re
import subprocess
from pathlib import Path

import pytest

from ixolap.characterize import corners
from ixolap.window import SHARPEST, Point, library_netlist, load, simulate_terms, simulate_trips

ROOT = Path(__file__).resolve().parents[1]
CELL = "ixo_ovdff_1"
VDD = 1.2
NAMES = ("trip", "tov_one", "tov_zero", "tc1", "tc1_after_one", "tc1_after_zero", "back", "q_one", "q_zero", "q_last")


@pytest.fixture(scope="module")
def terms(tmp_path_factory):
    print("terms run at tt, 1.20 V, 25 C, 18.6 ps")
    folder = tmp_path_factory.mktemp("terms")
    library = load([CELL])
    netlist, point = library_netlist(library, folder / "library.spice"), Point("tt", VDD, 25, SHARPEST)
    trips, _ = simulate_trips(library, netlist, folder, point)
    done, sim = simulate_terms(library, netlist, folder, point, trips)
    assert sim.count == 1 and done.passed, done.faults
    found = done.cells[CELL]
    print(f"terms: trip {found.trip:.3f} V, T_OV {found.overlap_min * 1e12:.1f} to {found.overlap_max * 1e12:.1f} ps, "
          f"T_C1 {found.discharge_max * 1e12:.1f} ps")
    return found


def lone_deck(trip):
    """A lone cell on a 1.5 ns clock that takes D = 1, 1, 0, 1 from an operating point with D high, as the terms
    run does, and a second copy with CLK held high whose v1 is swept by a source; rising CLK edges cross
    mid-supply at 0.3155, 1.8155, 3.3155 and 4.8155 ns."""
    netlist = ROOT / "cells" / CELL / f"{CELL}.spice"
    return "\n".join([
        f"* lone {CELL}, overlap and discharge by meas, trip point by dc",
        *corners.model_lines(corners.Corner("tt", "tt", VDD, 25)),
        f'.include "{netlist}"',
        ".option method=gear reltol=1e-3",
        f"vdd vdd 0 {VDD}",
        f"vclk clk 0 pulse(0 {VDD} 0.3n 31p 31p 0.719n 1.5n)",
        f"vd d 0 pwl(0 {VDD} 2.7n {VDD} 2.75n 0 4.2n 0 4.25n {VDD})",
        f"x1 clk d q vdd 0 {CELL}",
        "cq q 0 1f",
        ".ic v(x1.x)=0",
        f"vhigh clkh 0 {VDD}",
        "vlow low 0 0",
        f"vforce x2.v1 0 {VDD}",
        f"x2 clkh low q2 vdd 0 {CELL}",
        ".control",
        f"dc vforce 0 {VDD} 1m",
        f"meas dc trip find v(x2.v1) when v(x2.x)={VDD / 2}",
        "tran 0.5p 5.7n 0 2p",
        f"meas tran tov_one trig v(x1.ck) val={VDD / 2} rise=1 targ v(x1.ckb) val={VDD / 2} fall=1",
        f"meas tran tov_zero trig v(x1.ck) val={VDD / 2} rise=3 targ v(x1.ckb) val={VDD / 2} fall=3",
        f"meas tran tc1 trig v(x1.ck) val={VDD / 2} rise=1 targ v(x1.v1) val={trip:.6f} fall=1",
        f"meas tran tc1_after_one trig v(x1.ck) val={VDD / 2} rise=2 targ v(x1.v1) val={trip:.6f} fall=2",
        f"meas tran tc1_after_zero trig v(x1.ck) val={VDD / 2} rise=4 targ v(x1.v1) val={trip:.6f} fall=3",
        f"meas tran back trig v(x1.ck) val={VDD / 2} fall=1 targ v(x1.ckb) val={VDD / 2} rise=1",
        "meas tran q_one find v(q) at=2.5n",
        "meas tran q_zero find v(q) at=4.0n",
        "meas tran q_last find v(q) at=5.5n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def lone(terms, tmp_path_factory):
    print("lone cell with meas and dc")
    folder = tmp_path_factory.mktemp("lone")
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    (folder / "deck.sp").write_text(lone_deck(terms.trip))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=300)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", done.stdout, re.M))
    if done.returncode != 0 or not set(NAMES) <= set(found):
        raise AssertionError(f"ngspice exited {done.returncode} with {sorted(found)}, not every one of {NAMES}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    measured = {name: float(found[name]) for name in NAMES}
    print("lone: " + ", ".join(f"{name} {value:.4g}" for name, value in measured.items()))

    # Check that the lone cell captures every bit, or its edges measure nothing
    assert measured["q_one"] > 0.9 * VDD and measured["q_zero"] < 0.1 * VDD and measured["q_last"] > 0.9 * VDD
    return measured


def test_overlap_agrees_with_meas(terms, lone):
    print(f"T_OV: terms {terms.overlap_min * 1e12:.1f} to {terms.overlap_max * 1e12:.1f} ps, "
          f"meas {lone['tov_one'] * 1e12:.1f} ps on the first 1 and {lone['tov_zero'] * 1e12:.1f} ps on a 0 after a 1")
    assert 60e-12 < terms.overlap_min <= terms.overlap_max < 200e-12

    # Hold T_OV to 3%, which a factor of 2 or the rising clk' edge misses by far
    assert lone["tov_one"] == pytest.approx(terms.overlap_max, rel=0.03)
    assert lone["tov_zero"] == pytest.approx(terms.overlap_min, rel=0.03)
    print(f"clk' rises {lone['back'] * 1e12:.1f} ps after the internal clock falls")
    assert not 0.97 * terms.overlap_min <= lone["back"] <= 1.03 * terms.overlap_max


def test_discharge_agrees_with_meas(terms, lone):
    print(f"T_C1: terms {terms.discharge_max * 1e12:.1f} ps, meas {lone['tc1'] * 1e12:.1f} ps on the first 1, "
          f"{lone['tc1_after_one'] * 1e12:.1f} ps on a 1 after a 1 and {lone['tc1_after_zero'] * 1e12:.1f} ps on a 1 after a 0")
    assert lone["tc1"] == pytest.approx(terms.discharge_max, rel=0.05)

    # Check that no later 1 discharges slower, since the operating point charges the whole stack under v1
    assert max(lone["tc1_after_one"], lone["tc1_after_zero"]) <= 1.03 * terms.discharge_max


def test_trip_point_agrees_with_the_dc_sweep(terms, lone):
    print(f"trip point: terms {terms.trip:.3f} V, dc {lone['trip']:.3f} V, within 10 mV")
    assert abs(terms.trip - lone["trip"]) <= 0.010
    assert 0.3 * VDD < lone["trip"] < 0.7 * VDD
