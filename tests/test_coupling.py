# Coupling bench tests

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ixolap.benches import coupling
from ixolap.benches.coupling import (BITS, CELLS, LEVEL, SETTLE, SHARPEST, STATIC_BEFORE, Cell, CouplingError, Figures,
                                     expected, fall_start, held_windows, judge, ramp, report, rise_start, stop_time)
from ixolap.characterize import corners
from ixolap.characterize.corners import TYPICAL
from ixolap.characterize.ngspice import SimulationError, read_waves

VDD = 1.2
STEP = 1e-12
DELAY = 150e-12
EDGE = 20e-12
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FLIPFLOP, DIVIDER = CELLS["tspcdff1"], CELLS["div2"]


def clock_wave(time, slew, shift=0.0):
    stamps, volts = [0.0], [0.0]
    for k in range(len(BITS) + 1):
        for start, level in ((rise_start(k, slew) + shift, 1), (fall_start(k, slew) + shift, 0)):
            stamps += [start, start + ramp(slew)]
            volts += [(1 - level) * VDD, level * VDD]
    return np.interp(time, stamps, volts)


def steps(time, levels, moments, first):
    """A wave that takes each level at its moment, in EDGE, from a first level."""
    stamps, volts, now = [0.0], [first * VDD], first
    for level, moment in zip(levels, moments):
        stamps += [moment, moment + EDGE]
        volts += [now * VDD, level * VDD]
        now = level
    return np.interp(time, stamps, volts)


def bump(time, moment, height):
    """A triangle of height (share of VDD) peaking on the sample nearest moment."""
    moment = round(moment / STEP) * STEP
    return height * VDD * np.interp(time, [moment - 20e-12, moment, moment + 20e-12], [0, 1, 0])


def flipflop_run(slew=SHARPEST, following=None, bumps=()):
    """Time, clock, Q and the following copy's Q of an ideal flip-flop pair; bumps add (moment, share of VDD)."""
    time = np.arange(0, stop_time(len(BITS)) + STEP, STEP)
    moments = [rise_start(k, slew) + DELAY for k in range(len(BITS))]
    q = steps(time, BITS, moments, BITS[0])
    for moment, height in bumps:
        q = q + bump(time, moment, height)
    copied = following if following is not None else (BITS[0], *BITS[:-1])
    return time, clock_wave(time, slew), q, steps(time, copied, moments, BITS[0])


def divider_run(slew=SHARPEST, start=0, skip=(), extra=()):
    """An ideal divider toggling at every edge from start, and a following copy toggling at every rise of its Q;
    skip drops the copy's toggle after those edges of the divider, and extra adds a pair of toggles there."""
    time = np.arange(0, stop_time(len(BITS)) + STEP, STEP)
    levels = [(start + k + 1) % 2 for k in range(len(BITS))]
    moments = [rise_start(k, slew) + DELAY for k in range(len(BITS))]
    q = steps(time, levels, moments, start)
    copied, when, now = [], [], 0
    for k, level in enumerate(levels):
        if level == 1 and k not in skip:
            now = 1 - now
            copied.append(now)
            when.append(moments[k] + DELAY)
        if k in extra:
            copied += [1 - now, now]
            when += [moments[k] + 3 * DELAY, moments[k] + 5 * DELAY]
    return time, clock_wave(time, slew), q, steps(time, copied, when, 0)


# Held windows

def test_a_kept_level_is_held_from_the_rising_ramp_and_a_new_one_from_the_falling_ramp():
    windows = held_windows(BITS, SHARPEST)
    print("windows:", [(window.edge, window.level, f"{window.start * 1e9:.4f}") for window in windows])
    assert [window.edge for window in windows] == list(range(SETTLE, len(BITS)))
    for window in windows:
        kept = BITS[window.edge] == BITS[window.edge - 1]
        start = rise_start if kept else fall_start
        assert window.start == pytest.approx(start(window.edge, SHARPEST))
        assert window.stop == pytest.approx(rise_start(window.edge + 1, SHARPEST))
        assert window.level == BITS[window.edge]


@pytest.mark.parametrize("before", [0, 1])
def test_a_divider_toggles_from_its_level_before_the_first_judged_edge(before):
    levels = expected(BITS, True, before)
    print(f"level {before} before edge {SETTLE}: {levels}")
    assert levels[SETTLE - 1] == before
    assert all(levels[k] != levels[k - 1] for k in range(1, len(levels)))
    assert expected(BITS, False) == BITS
    with pytest.raises(CouplingError):
        expected(BITS, True, None)


# Extremes and static levels

def test_a_clean_pair_reads_its_rails_and_no_upset():
    figures = judge(FLIPFLOP, SHARPEST, *flipflop_run(), VDD)
    print(figures)
    assert figures.high_frac == pytest.approx(1.0) and figures.low_frac == pytest.approx(0.0)
    assert figures.static_high_frac == pytest.approx(1.0) and figures.static_low_frac == pytest.approx(0.0)
    assert figures.upsets == 0


def held(level, kept=True):
    """Edges after which Q holds level, kept from the edge before or newly taken."""
    return [k for k in range(SETTLE, len(BITS)) if BITS[k] == level and (BITS[k - 1] == level) == kept]


@pytest.mark.parametrize("first, second", [(-0.30, -0.20), (-0.20, -0.30)])
def test_the_deepest_dip_of_a_held_1_is_taken_in_either_order(first, second):
    edges = held(1)
    bumps = [(fall_start(edges[0], SHARPEST) + 40e-12, first), (fall_start(edges[1], SHARPEST) + 40e-12, second)]
    figures = judge(FLIPFLOP, SHARPEST, *flipflop_run(bumps=bumps), VDD)
    print(f"dips of {first} and {second}: high_frac {figures.high_frac:.3f}")
    assert figures.high_frac == pytest.approx(0.70, abs=1e-3)
    assert figures.low_frac == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_the_highest_rise_of_a_held_0_is_taken_in_either_order(first, second):
    edges = held(0)
    bumps = [(rise_start(edges[0], SHARPEST) + 40e-12, first), (rise_start(edges[1], SHARPEST) + 40e-12, second)]
    figures = judge(FLIPFLOP, SHARPEST, *flipflop_run(bumps=bumps), VDD)
    print(f"rises of {first} and {second}: low_frac {figures.low_frac:.3f}")
    assert figures.low_frac == pytest.approx(0.30, abs=1e-3)
    assert figures.high_frac == pytest.approx(1.0)


def test_a_kick_on_the_rising_edge_that_brings_a_new_level_is_no_held_level():
    edge = held(0, kept=False)[0]
    during = judge(FLIPFLOP, SHARPEST, *flipflop_run(bumps=[(rise_start(edge, SHARPEST) + 40e-12, 0.4)]), VDD)
    after = judge(FLIPFLOP, SHARPEST, *flipflop_run(bumps=[(fall_start(edge, SHARPEST) + 40e-12, 0.4)]), VDD)
    print(f"a 40% kick at edge {edge}: low_frac {during.low_frac:.3f} on the rising edge, {after.low_frac:.3f} on the falling one")
    assert during.low_frac == pytest.approx(0.0)
    assert after.low_frac == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("offset, seen", [(STATIC_BEFORE - 5e-12, False), (STATIC_BEFORE + 5e-12, True)])
def test_the_static_level_is_read_25_ps_before_the_ramp(offset, seen):
    edge = held(1)[0]
    time, clock, q, following = flipflop_run()
    start, stop = rise_start(edge + 1, SHARPEST) - offset, rise_start(edge + 1, SHARPEST)
    q = np.where((time >= start) & (time < stop), 0.95 * VDD, q)
    figures = judge(FLIPFLOP, SHARPEST, time, clock, q, following, VDD)
    print(f"Q at 95% from {offset * 1e12:.0f} ps before the ramp: static {figures.static_high_frac:.3f}, lowest {figures.high_frac:.3f}")
    assert figures.high_frac == pytest.approx(0.95)
    assert figures.static_high_frac == pytest.approx(0.95 if seen else 1.0)


@pytest.mark.parametrize("order", [(0.93, 0.97), (0.97, 0.93)])
def test_report_takes_the_worst_slew_in_either_order(order):
    found = [Figures(SHARPEST, order[0], 1 - order[0], 0.99, 0.01, upsets=1), Figures(140e-12, order[1], 1 - order[1], 0.98, 0.02, upsets=2)]
    lines = dict(line.split(" = ") for line in report(found))
    print(lines)
    assert float(lines["high_frac"]) == 0.93 and float(lines["low_frac"]) == 0.07
    assert float(lines["static_high_frac"]) == 0.98 and float(lines["static_low_frac"]) == 0.02
    assert lines["upsets"] == "3" and lines["upsets_18p6ps"] == "1" and lines["upsets_140ps"] == "2"


# Upsets

def test_each_wrong_capture_of_the_following_copy_counts():
    for wrong in ([6], [6, 9]):
        copied = [1 - bit if k in wrong else bit for k, bit in enumerate((BITS[0], *BITS[:-1]))]
        figures = judge(FLIPFLOP, SHARPEST, *flipflop_run(following=copied), VDD)
        print(f"wrong captures at edges {wrong}: {figures.upsets} upsets, {figures.notes}")
        assert figures.upsets == len(wrong)


@pytest.mark.parametrize("share, upset", [(LEVEL - 0.01, False), (LEVEL + 0.01, True)])
def test_a_following_copy_off_its_rail_by_the_level_share(share, upset):
    time, clock, q, following = flipflop_run()
    edge = held(0)[-1] + 1
    window = (time > rise_start(edge, SHARPEST) + 3 * DELAY) & (time < rise_start(edge + 1, SHARPEST))
    following = np.where(window, share * VDD, following)
    figures = judge(FLIPFLOP, SHARPEST, time, clock, q, following, VDD)
    print(f"following copy at {share:.0%} of VDD where 0 is due: {figures.upsets} upsets")
    assert figures.upsets == int(upset)


def test_a_dividing_pair_reads_no_upset_from_either_start():
    for start in (0, 1):
        figures = judge(DIVIDER, SHARPEST, *divider_run(start=start), VDD)
        print(f"divider from {start}: {figures}")
        assert figures.upsets == 0 and figures.high_frac == pytest.approx(1.0) and figures.low_frac == pytest.approx(0.0)


def test_a_missed_or_extra_count_of_the_following_divider_counts():
    rising = [k for k in range(SETTLE, len(BITS) - 1) if (k + 1) % 2 == 1]
    missed = judge(DIVIDER, SHARPEST, *divider_run(skip=(rising[1],)), VDD)
    extra = judge(DIVIDER, SHARPEST, *divider_run(extra=(rising[0],)), VDD)
    print(f"one count missed: {missed.upsets} upsets {missed.notes}; one extra pair: {extra.upsets} upsets {extra.notes}")
    assert missed.upsets == 1
    assert extra.upsets == 2


def test_an_undecided_divider_before_the_first_judged_edge_raises():
    time, clock, q, following = divider_run()
    q = np.where(time < rise_start(SETTLE, SHARPEST), 0.5 * VDD, q)
    with pytest.raises(CouplingError, match="undecided"):
        judge(DIVIDER, SHARPEST, time, clock, q, following, VDD)


# Runs that can't be judged

@pytest.mark.parametrize("share, fails", [(coupling.CLOCK_ERROR - 0.01, False), (coupling.CLOCK_ERROR + 0.01, True)])
def test_a_clock_off_its_schedule_raises(share, fails):
    time, _, q, following = flipflop_run()
    clock = clock_wave(time, SHARPEST, share * ramp(SHARPEST))
    if fails:
        with pytest.raises(CouplingError, match="schedule"):
            judge(FLIPFLOP, SHARPEST, time, clock, q, following, VDD)
    else:
        judge(FLIPFLOP, SHARPEST, time, clock, q, following, VDD)


def test_a_clock_that_never_toggles_raises():
    time, clock, q, following = flipflop_run()
    with pytest.raises(CouplingError, match="schedule"):
        judge(FLIPFLOP, SHARPEST, time, np.zeros_like(clock), q, following, VDD)


def test_a_cut_or_damaged_run_raises():
    time, clock, q, following = flipflop_run()
    cut = time < 0.8 * stop_time(len(BITS))
    with pytest.raises(CouplingError, match="ends at"):
        judge(FLIPFLOP, SHARPEST, time[cut], clock[cut], q[cut], following[cut], VDD)
    q = q.copy()
    q[len(q) // 2] = np.nan
    with pytest.raises(CouplingError, match="not finite"):
        judge(FLIPFLOP, SHARPEST, time, clock, q, following, VDD)


@pytest.mark.parametrize("name", ["coupling_wrdata_cut.txt", "coupling_wrdata_garbled.txt"])
def test_cut_or_garbled_waveform_files_raise(name):
    with pytest.raises(SimulationError):
        read_waves(CASES / name, ["time", "v(clk18p6ps)", "v(q18p6ps)", "v(n18p6ps)"])


# Bench wiring and command line

def test_the_deck_couples_only_the_cell_under_test(tmp_path):
    header = typical_header(tmp_path)
    mux = coupling.deck(CELLS["ovdffmux2"], header, ROOT / "cells/ixo_ovdffmux2_1/ixo_ovdffmux2_1.spice", VDD, (SHARPEST, 140e-12))
    print(mux)
    assert re.search(r"^cclk18p6ps clk18p6ps q18p6ps 8e-15$", mux, re.M)
    assert re.search(r"^cclkb140ps xdut140ps\.ckb q140ps 3e-15$", mux, re.M)
    assert re.search(r"^xnext140ps clk140ps 0 q140ps vdd n140ps vdd 0 ixo_ovdffmux2_1$", mux, re.M)
    assert len(re.findall(r"^c\S+ \S+ q", mux, re.M)) == 4

    divider = coupling.deck(DIVIDER, header, ROOT / "cells/ixo_div2_1/ixo_div2_1.spice", VDD, (SHARPEST,))
    assert re.search(r"^xnext18p6ps q18p6ps n18p6ps vdd 0 ixo_div2_1$", divider, re.M)
    assert "ckb" not in divider and ".ic v(xdut18p6ps.z)=1.2 v(xnext18p6ps.z)=1.2" in divider


def test_the_maximum_slew_comes_from_the_cell_data():
    assert coupling.max_slew(CELLS["ovdff"]) == pytest.approx(140e-12)
    assert coupling.max_slew(CELLS["kit"]) == pytest.approx(140e-12)
    with pytest.raises(CouplingError, match="nokit_dff_1"):
        coupling.max_slew(Cell("nokit_dff_1", "D"))


def test_a_netlist_without_the_cell_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nokit_dff_1 CLK D Q VDD VSS\n.ends\n")
    with pytest.raises(RuntimeError, match="no .subckt"):
        coupling.deck(FLIPFLOP, typical_header(tmp_path), netlist, VDD, (SHARPEST,))


def test_command_without_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert coupling.main(["tspcdff1"]) == 2
    assert "high_frac" not in capsys.readouterr().out


def test_command_with_a_missing_header_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/ixo_tspcdff_1/ixo_tspcdff_1.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert coupling.main(["tspcdff1"]) == 1
    assert "high_frac" not in capsys.readouterr().out


# Runs on the schematics

def typical_header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(["* typical", *corners.model_lines(TYPICAL)]) + "\n")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupling")
    found = coupling.run("tspcdff1", folder / "run", typical_header(folder), ROOT / "cells/ixo_tspcdff_1/ixo_tspcdff_1.spice", VDD)
    return {round(figures.slew * 1e12, 1): figures for figures in found}


def lone_deck():
    """ixo_tspcdff_1 with 8 fF from CLK to Q and a following copy, on a 2 ns clock of each slew, with D low for six
    edges and then high; rising edges cross mid-supply at 1, 3, 5 ... ns."""
    lines = [
        "* lone ixo_tspcdff_1 under coupling, Q extremes by meas",
        *corners.model_lines(TYPICAL),
        f'.include "{ROOT / "cells/ixo_tspcdff_1/ixo_tspcdff_1.spice"}"',
        ".option method=gear",
        f"vdd vdd 0 {VDD}",
        f"vd d 0 pwl(0 0 12.2n 0 12.3n {VDD})",
    ]
    for name, ramp_ps in (("sharp", 31), ("slow", 233.33)):
        lines += [
            f"vclk{name} clk{name} 0 pulse(0 {VDD} {1000 - ramp_ps / 2}p {ramp_ps}p {ramp_ps}p {1000 - ramp_ps}p 2n)",
            f"x1{name} clk{name} d q{name} vdd 0 ixo_tspcdff_1",
            f"x2{name} clk{name} q{name} n{name} vdd 0 ixo_tspcdff_1",
            f"cn{name} n{name} 0 2f",
            f"cc{name} clk{name} q{name} 8f",
        ]
    lines += [".control", "tran 1p 24n 0 20p"]
    for name, ramp_ps in (("sharp", 31), ("slow", 233.33)):
        lines += [
            f"meas tran low_{name} max v(q{name}) from={3000 - ramp_ps / 2}p to={13000 - ramp_ps / 2}p",
            f"meas tran high_{name} min v(q{name}) from={15000 - ramp_ps / 2}p to={23000 - ramp_ps / 2}p",
        ]
    return "\n".join([*lines, "quit", ".endc", ".end"]) + "\n"


def test_extremes_agree_with_a_lone_deck_on_the_schematic(bench, tmp_path):
    (tmp_path / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    (tmp_path / "deck.sp").write_text(lone_deck())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=300)
    names = [f"{side}_{name}" for side in ("low", "high") for name in ("sharp", "slow")]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", done.stdout, re.M))
    if done.returncode != 0 or not set(names) <= set(found):
        raise AssertionError(f"ngspice exited {done.returncode} with {sorted(found)}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    lone = {name: float(found[name]) / VDD for name in names}
    print("lone deck:", {name: f"{value:.3f}" for name, value in lone.items()})
    print("bench:", {slew: (f"{figures.high_frac:.3f}", f"{figures.low_frac:.3f}") for slew, figures in bench.items()})

    # Hold both senses to 2% of VDD; they differ by more than that, so a swapped edge or sense can't pass
    for name, slew in (("sharp", 18.6), ("slow", 140.0)):
        assert bench[slew].low_frac == pytest.approx(lone[f"low_{name}"], abs=0.02)
        assert bench[slew].high_frac == pytest.approx(lone[f"high_{name}"], abs=0.02)
    assert abs((1 - lone["high_sharp"]) - lone["low_sharp"]) > 0.04


def test_static_levels_of_a_static_output_are_its_rails(bench):
    for slew, figures in bench.items():
        print(f"{slew} ps: static {figures.static_high_frac:.4f} and {figures.static_low_frac:.4f}")
        assert figures.static_high_frac == pytest.approx(1.0, abs=0.01) and figures.static_low_frac == pytest.approx(0.0, abs=0.01)
        assert figures.upsets == 0


def test_heavy_coupling_upsets_the_following_divider_as_its_crossings_show(tmp_path, monkeypatch):
    monkeypatch.setattr(coupling, "CLOCK_COUPLING", 40e-15)
    found = coupling.run("div2", tmp_path / "run", typical_header(tmp_path), ROOT / "cells/ixo_div2_1/ixo_div2_1.spice", VDD)
    waves = read_waves(tmp_path / "run" / "coupling.txt", ["time", *(f"v({node}{coupling.label(slew)})" for slew in (SHARPEST, 140e-12) for node in ("clk", "q", "n"))])
    sharp = found[0]

    # Count the following copy's mid-supply crossings over the judged periods, against one toggle per two input periods
    begin, end = rise_start(SETTLE, SHARPEST), rise_start(len(BITS), SHARPEST)
    inside = (waves.time >= begin) & (waves.time < end)
    volts = waves["v(n18p6ps)"][inside] - VDD / 2
    crossings = int(np.count_nonzero(np.sign(volts[1:]) != np.sign(volts[:-1])))
    due = (len(BITS) - SETTLE) // 2
    print(f"40 fF from CLK: {sharp.upsets} upsets counted, {crossings} crossings of the following copy where {due} are due")
    assert sharp.upsets > 0
    assert sharp.upsets == crossings - due
