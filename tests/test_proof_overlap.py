# T_OV of the proof against ngspice's own measurement

import os
import re
import subprocess
from pathlib import Path

import pytest

from ixolap.characterize import corners
from ixolap.proof import Point, simulate

ROOT = Path(__file__).resolve().parents[1]
CELL = "ixo_ovdff_1"


def measured_overlap(folder):
    """T_OV of a lone cell from ngspice's .meas, on a different clock and time step than the proof's chain."""
    netlist = ROOT / "cells" / CELL / f"{CELL}.spice"
    deck = "\n".join([
        "* lone ixo_ovdff_1, overlap by .meas",
        *corners.model_lines(corners.Corner("tt", "tt", 1.2, 25)),
        f'.include "{netlist}"',
        "vdd vdd 0 1.2",
        "vclk clk 0 pulse(0 1.2 0.3n 31p 31p 0.7n 1.5n)",
        "vd d 0 pwl(0 0 1.9n 0 1.95n 1.2)",
        f"x1 clk d q vdd 0 {CELL}",
        "cq q 0 5f",
        ".tran 0.5p 5n",
        ".meas tran tov_zero trig v(x1.ck) val=0.6 rise=2 targ v(x1.ckb) val=0.6 fall=2",
        ".meas tran tov_one trig v(x1.ck) val=0.6 rise=3 targ v(x1.ckb) val=0.6 fall=3",
        ".meas tran tov_back trig v(x1.ck) val=0.6 fall=2 targ v(x1.ckb) val=0.6 rise=2",
        ".end",
    ]) + "\n"
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=300)
    found = dict(re.findall(r"^(tov_\w+)\s*=\s*([-+.\deE]+)", done.stdout, re.M))
    if set(found) != {"tov_zero", "tov_one", "tov_back"}:
        raise AssertionError(f"ngspice gave no overlap measurement:\n{done.stdout[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def test_overlap_agrees_with_meas(tmp_path):
    print("proof chain at tt, 1.20 V, 25 C")
    point, runs = simulate(CELL, ROOT / "cells" / CELL / f"{CELL}.spice", tmp_path / "proof", Point("tt", 1.2, 25, 18.6e-12))
    assert runs == 2 and point.passed, point.faults
    print("lone cell with .meas")
    lone = measured_overlap(tmp_path)
    back = lone.pop("tov_back")
    print(f"proof T_OV {point.overlap_min * 1e12:.1f} to {point.overlap_max * 1e12:.1f} ps, .meas {lone['tov_zero'] * 1e12:.1f} and {lone['tov_one'] * 1e12:.1f} ps")

    # A factor of 2, or the rising clk' edge, lands far outside 6%
    for value in lone.values():
        assert 0.94 * point.overlap_min <= value <= 1.06 * point.overlap_max
    assert 60e-12 < point.overlap_min < 200e-12
    print(f"clk' rises {back * 1e12:.1f} ps after the internal clock falls")
    assert not 0.94 * point.overlap_min <= back <= 1.06 * point.overlap_max
