# ixolap

ixolap is a set of KLayout rule decks for dynamic sequential cells in IHP SG13G2, with a small cell library that
proves them. The kit's DRC and LVS check geometry and connectivity; the decks find what those miss in TSPC and
overlap-clocked flip-flops, such as a missing precharge device or a clk' brought in from outside the cell. The
library is generated from source, characterised from extracted netlists and signed off at three corners.

This release holds four cells: the overlap flip-flop ixo_ovdff_1 and its variant with an embedded 2:1 mux,
ixo_ovdffmux2_1, the TSPC flip-flop ixo_tspcdff_1 and the TSPC divide-by-2 ixo_div2_1. The other five cells
and the four decks are on the pending list.

## Tools

You need the machine's EDA tools on PATH: `signoff`, `ngspice`, `magic`, `netgen`, `klayout`, `openroad` and
`yosys`, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and OpenROAD-flow-scripts under `$FLOW_HOME`. `signoff` is the project's sign-off command: it runs the kit's DRC and
LVS, extraction, Liberty and arc checks and the specification rows, and it compares the locked limits. Its last
line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While items stay on
`signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Commands

Both commands do their own set-up on a fresh machine (a virtual environment in `build/venv` with the package and
pytest).

| command | what it does |
|---|---|
| `make library` | generates the layouts and LEF, extracts, proves the overlap cells together (a sweep of terms at 45 PVT points and two clock slews, then direct runs at the binding points), characterises into `build/`, places and routes the block `ixo_slice` and checks its clocks, and runs `signoff run signoff/ixolap.toml` |
| `make test` | `make library`, then the unit tests; `.ci/run` calls this |
| `make study` | runs the overlap proof's direct benches at all 90 points as well, and rewrites its two tables in `doc/` (not part of `make library`) |
| `make sweep` | sweeps the TSPC schematics at 45 PVT points and rewrites their tables in `doc/` (not part of `make library`) |
| `make chirp` | checks the toggle-rate search against one chirped transient (not part of `make library`) |

`make views` copies the built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and
`verilog/`, and the block's figures to `doc/block_figures.rst`. Run it after a change that moves them, and
commit the result; signoff's rebuilt check compares the committed views with the ones just built.

## Cells

| cell | function | sites | area (um2) | devices | CLK max transition |
|---|---|---|---|---|---|
| ixo_ovdff_1 | D flip-flop, rising CLK, overlap-clocked with its own clk' | 25 | 45.36 | 31 | 140 ps |
| ixo_ovdffmux2_1 | the same with an embedded 2:1 mux, Q takes D1 when S is 1 | 28 | 50.80 | 36 | 140 ps |
| ixo_tspcdff_1 | D flip-flop, rising CLK, TSPC with a static output inverter | 10 | 18.14 | 11 | 140 ps |
| ixo_div2_1 | divide-by-2, TSPC toggle cell with a static output inverter, no reset | 10 | 18.14 | 11 | 140 ps |

The tables below compare the cells with the kit's smallest flip-flop at the typical corner (tt, 1.20 V, 25 C),
with a 79.3 ps clock slew and 15 fF on Q. The ixolap figures come from the clean-clone `.ci/run` on six cores
named under Run time (`build/char/summary.json`, characterised from `signoff extract`'s netlists),
and the areas from `lef/ixolap.lef`. The kit figures are read from `sg13g2_stdcell_typ_1p20V_25C.lib`, with
the delays interpolated to the same point, and from its LEF. For the kit's setup and hold, the worst entry is
taken over the same range of slews as the ixolap tables (18.6 to 300 ps on D, 18.6 to 140 ps on CLK).

The ixolap setup and hold are pass-or-fail edges: the latest data move at which Q still ends at the new level,
with the clock low and then high for the Liberty's min_pulse_width around the raced edge, and again with each
phase long (section "Setup, hold and pulse widths with Q loaded and short clock phases"). A flip-flop's
min_pulse_width is 10% more than the shortest pulse that captures with the data settled, and the divider's is
that shortest pulse. Near these edges CLK to Q grows well past its table value, so leave margin on paths that
end at these cells. The kit's figures lie near a 10% growth of CLK to Q (the check in section "ixo_ovdffmux2_1
against a kit mux and flip-flop" gives 99 / 94 ps at 10% against its Liberty's 107 / 102 ps), so the two are
not measured alike.

| figure | ixo_ovdff_1 | ixo_tspcdff_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| area | 45.36 um2 (25 sites) | 18.14 um2 (10 sites) | 48.99 um2 (27 sites) |
| devices | 31 | 11 | 32 |
| CLK to Q, rising / falling | 336 / 356 ps | 140 / 168 ps | 227 / 218 ps |
| setup of D, worst table entry | 50 ps | 178 ps | 214 ps |
| hold of D, worst table entry | 334 ps | 78 ps | -9 ps |
| minimum CLK pulse, high / low | 203 / 207 ps | 191 / 195 ps | |
| CLK / D capacitance | 2.67 / 1.16 fF | 3.37 / 1.64 fF | 2.77 / 1.42 fF |
| leakage with the clock stopped, mean over states | 307 pW | 299 nW | 511 pW |
| longest clock phase | any (pseudostatic) | 93 ns at ff, 1.32 V, 125 C (dynamic) | any |
| Q holding 1 / 0 under the coupling stress, slow, 18.6 ps clock | 0.57 / 0.39 of VDD | 0.51 / 0.37 of VDD | 0.49 / 0.45 of VDD |
| reset | none | none | RESET_B |

The overlap cell trades clock-to-Q delay for a negative setup time: D may still change while the internal
clock rises, and it must hold until the overlap ends. Its hold time is therefore long, and a block that uses it
must repair hold at the slow and fast corners. The TSPC flip-flop is the faster and smaller of the two, at 37%
of the kit flip-flop's area, but it is dynamic: its internal nodes float for part of each clock phase, so it
needs a running clock whose phases stay under 93 ns, and with its clock stopped it draws far more than the kit
flip-flop and loses half of its states (sections "Standby leakage" and "Dynamic hold" below).

### Standby leakage

A TSPC cell whose clock stops is not static. Its floating nodes drift until their leakage balances, often part-way
between the rails, and the next stage then conducts from VDD to VSS while Q may still read right. The Liberty gives
each state the power that the cell settles to with its clock stopped and its inputs held, because that is what a
stopped clock costs. A running clock refreshes the nodes long before they drift, and the cells then draw a few
hundred picowatts. Some states can't be held at all: the stored level leaks away and Q flips. Such a state is lost,
and the Liberty gives it the power of the state that the cell ends in. The kit flip-flop has no such states.

The characteriser starts from the node voltages that a capture left, runs a transient of 1 s with the clock and
inputs held and every node free, and solves the operating point from where the transient ended. The state counts
as settled only when the two agree (every node within 0.5% of VDD, the supply current within 1%). The figures
below come from the clean-clone `.ci/run` of commit 9a5f7f6 (`build/lib`; the run of ae54809 named under Run
time gives the same leakage), and the loss times from `python3 -m ixolap.characterize.standby --corner CORNER`
on a build of commit 23483f2, which clocks each state in with real edges and holds it for 1 s. The run of
9a5f7f6 gave the same loss times at typ.

| ixo_tspcdff_1 state | typ | slow | fast | lost after, typ / slow / fast |
|---|---|---|---|---|
| !CLK&!D&!Q | 68.7 nW | 1.59 nW | 11.2 uW | kept |
| !CLK&!D&Q | 68.7 nW | 1.59 nW | 11.2 uW | 165 / 19.2 / 184 us |
| !CLK&D&!Q | 68.7 nW | 1.81 nW | 11.2 uW | kept |
| !CLK&D&Q | 68.7 nW | 1.81 nW | 11.2 uW | 165 / 19.2 / 184 us |
| CLK&!D&!Q | 160 pW | 746 pW | 328 pW | kept |
| CLK&!D&Q | 160 pW | 746 pW | 328 pW | 25.9 / 3.24 / 45.3 us |
| CLK&D&!Q | 1.06 uW | 94.5 nW | 4.22 uW | 279 / 35.6 / 228 us |
| CLK&D&Q | 1.06 uW | 94.5 nW | 4.22 uW | kept |
| mean | 299 nW | 24.7 nW | 6.67 uW | |

| ixo_div2_1 state | typ | slow | fast | lost after, typ / slow / fast |
|---|---|---|---|---|
| !CLK&!Q | 147 nW | 2.25 nW | 17.2 uW | kept |
| !CLK&Q | 147 nW | 2.25 nW | 17.2 uW | 204 / 25.2 / 208 us |
| CLK&!Q | 8.25 uW | 3.30 uW | 20.7 uW | 281 / 35.7 / 227 us |
| CLK&Q | 8.25 uW | 3.30 uW | 20.7 uW | kept |
| mean | 4.20 uW | 1.65 uW | 19.0 uW | |

| sg13g2_dfrbp_1, kit Liberty, 12 states | typ | slow | fast |
|---|---|---|---|
| range | 487 to 652 pW | 2.17 to 3.18 nW | 995 to 1302 pW |
| mean | 567 pW | 2.63 nW | 1.16 nW |

A stopped clock costs a TSPC cell between its running leakage and tens of microwatts, and at the fast corner
(ff, 1.32 V, -40 C) every state of ixo_div2_1 draws over 17 uW. ixo_tspcdff_1 loses a stored 1 with the clock
low after about 165 us at typ and a stored 1 with the clock high after 26 us, and ixo_div2_1 loses its state in
either phase after about 200 us. Stop the clock of a TSPC cell only where both the current and the loss are
acceptable. A lost state takes the power of the state it ends in, so the two states that share a settled point
carry the same figure.

The standby run is also the second method of the Liberty's figures, and `make characterise` runs it at typ on every
build: each state's settled power must lie within a factor of 1.35 of its Liberty figure. All 12 states of the two
cells agreed within 0.1% at each corner. signoff's arcs check compares only three states of a cell at each corner,
and leaves out those whose operating point loses Q, so the standby run is the only check of the lost states.

### ixo_ovdffmux2_1 against a kit mux and flip-flop

ixo_ovdffmux2_1 does the work of sg13g2_mux2_1 driving D of sg13g2_dfrbpq_1 (RESET_B tied high). The mux costs
it nothing on the D-to-Q path, because D0, D1 and S sit in the pull-down network of the first stage. The table
compares the two at typ with the same 79.3 ps clock slew and 15 fF on Q. The ixolap figures come from the same
run as the table above (`build/char/summary.json`); its setup and hold are at the middle point of its tables
(100 ps data slew) with the worst table entry after them. The kit figures are read from the kit's typical
Liberty and LEF, with the delays and constraints interpolated to the same clock slew. The mux delay is taken
into the flip-flop's D capacitance (1.42 fF) with a 79.3 ps input slew, and the flip-flop's setup and hold at
the mux's output slew (about 30 ps). The rows "setup plus CLK to Q" add the two for the same edge of D, and for
the kit pair also the mux delay. No data arrival reaches that sum, because the cell's setup is a pass-or-fail
edge (section Cells above).

| figure | ixo_ovdffmux2_1 | sg13g2_mux2_1 into sg13g2_dfrbpq_1 |
|---|---|---|
| area | 50.80 um2 (28 sites) | 67.13 um2 (10 + 27 sites) |
| devices | 36 | 44 (12 + 32) |
| CLK to Q, rising / falling | 368 / 365 ps | 227 / 218 ps |
| setup, data / select | -70 / 0 ps (worst entries 34 / 77 ps) | 107 / 102 ps on D, rising / falling |
| setup plus CLK to Q through the data inputs, rising / falling | 260 / 295 ps | 476 / 486 ps |
| setup plus CLK to Q through the select | 368 ps | 166 ps mux delay, about 510 ps in all |
| hold, data / select | 261 / 242 ps (worst entries 359 / 328 ps) | -55 / -26 ps on D, rising / falling |
| CLK capacitance | 2.00 fF | 2.77 fF |
| D0 / D1 / S capacitance | 1.30 / 1.49 / 3.74 fF | 2.78 / 2.88 / 5.05 fF |
| leakage, mean over states | 359 pW | 246 + 511 = 757 pW |

The embedded mux pays for itself at typ: the cell is 24% smaller than the kit pair, and has less clock and
input capacitance and half the leakage. Its setup plus CLK to Q is about 200 ps less than the kit pair's, but
the D to Q that a path reaches is longer, because its setup is a pass-or-fail edge. It pays back in hold time. D0,
D1 and S must hold about 0.25 ns after the clock, against a negative hold for the kit flip-flop, so a block that
uses the cell repairs hold, as it must for ixo_ovdff_1. Its CLK to Q is 1.6 times the kit flip-flop's, so the
cell wins only where the mux would sit on the D path. The kit's setup was also simulated as a check (ngspice,
10% CLK-to-Q pushout: 99 / 94 ps against the Liberty's 107 / 102 ps).

Don't let an overlap cell sample an asynchronous input. Its first stage regenerates only through minimum-size
keepers, so a metastable capture can take several nanoseconds to resolve at ss, 1.08 V, -40 C (design review,
finding V3).

### Toggle rate

The toggle-rate bench (`ixolap/benches/toggle.py`, benches toggle_div2 and toggle_kit under `signoff run`) finds the
highest input frequency at and below which a divider divides by exactly 2 from every start state, with Q clocking
a following copy of the same divider. Both dividers get the same clock, a pulse with 18.6 ps edges (20% to 80%).
The kit divider is sg13g2_dfrbp_1 with sg13g2_inv_1 from Q to D and RESET_B tied high. ixo_div2_1 is simulated
on the netlist from `signoff extract`, and the kit cells on the netlist that signoff extracts from the kit's GDS.

The search runs in two parts. A bisection from one start finds the edge. It checks both ends of its bracket,
takes eight steps in log frequency, and refuses an edge at which 2% above it still divides. A fixed grid then
runs at the edge and at 0.98, 0.96, 0.94, 0.92 and 0.90 of it, one transient a point, with one divider and its
following copy for each start. A start is the operating point (no .ic) or one combination of the stored nodes
low and high, set with .ic on both copies of its pair:

| divider | stored nodes | bisection's start | grid starts |
|---|---|---|---|
| ixo_div2_1 | x, y, z (the stack nodes a, b, c are not stored) | z low | 9 |
| sg13g2_dfrbp_1 with sg13g2_inv_1 | net5 (slave latch) | net5 low | 3 |

A start divides at a point when, after 16 settling periods, both copies toggle once for each of 12 counted
periods. The result (`fmax_ghz`) is the highest grid point at and below which every start divides, and the bench
prints the edge beside it (`edge_ghz`). A failure at 0.90 of the edge gives no figure, and the bench fails. The
grid is needed because a TSPC divider near its limit can divide by 3, or take more than 16 periods to reach its
dividing cycle, from some starts at frequencies below the highest one that divides from another start. The
kit flip-flop's master latch (net6) is no start of its own, because the clock starts low and D drives it through
the whole first phase, and net4 and net2 are static inverses of the two latches. Run from both latches (five
starts) at all three corners, every start divided at every grid point, and the grid took 30 s more.

The figures below come from `signoff sim signoff/ixolap.toml toggle_div2 --corner CORNER`, and the same for
toggle_kit, run at each corner under `taskset -c 2,3` on the commit that added this table. `signoff run` in the
clean-clone `.ci/run` of commit 23483f2 gave the same figures (`build/signoff/ixolap/spec/values.csv`).

| corner | ixo_div2_1 edge | ixo_div2_1 result | kit divider edge | kit divider result | ratio of results |
|---|---|---|---|---|---|
| typ (tt, 1.20 V, 25 C) | 6.80 GHz | 6.39 GHz | 2.68 GHz | 2.68 GHz | 2.39 |
| slow (ss, 1.08 V, 125 C) | 4.32 GHz | 4.14 GHz | 1.63 GHz | 1.63 GHz | 2.54 |
| fast (ff, 1.32 V, -40 C) | 10.04 GHz | 9.64 GHz | 4.22 GHz | 4.22 GHz | 2.28 |

ixo_div2_1 loses 4% to 6% of its edge to the grid. At typ the start with x high and y and z low (printed as
x:1 y:0 z:0) fails down to 0.96 of the edge, where its Q toggles 10 times in 12 periods, and the start with all
three nodes high fails at the edge and at 0.98, so the result is 0.94 of the edge. At slow seven of the nine
starts fail at the edge, the operating point among them, and the start with all three nodes high still fails at
0.98. At fast x:1 y:0 z:0 fails at the edge and x:1 y:1 z:1 at 0.98. The kit divider divides from every start at
every grid point at all three corners, so its result is its edge.

div2_fmax (at least 3 GHz at every corner) is met. The stretch rows are missed: the kit divider stays below
3 GHz at typ and slow, and ixo_div2_1 reaches 6 GHz only at typ and fast.

Each bench makes 17 transients at a corner (11 for the bisection, 6 for the grid) in two ngspice processes. In
the runs above, toggle_div2 took 117 processor-seconds over the three corners and toggle_kit 265 s, most of it
in the grid, whose transients hold 9 and 5 pairs of the cell.

The characteriser writes each divider's toggle rate into its Liberty as `min_period` on CLK, the one form of
three that OpenSTA checks (a `minimum_period` group is ignored, and a `minimum_period` timing arc is read as 0). It
runs the same search with the CLK max_transition (140 ps) and a capacitor of Q's max_capacitance in place of the
following copy, and judges Q alone (`--slew` in ps and `--load` in fF on the command line). A pulse clock with
140 ps edges has no flat top above 2.14 GHz, so the bracket stops 0.5% below that. If the divider still divides
there, the edge is that limit, the result says that the clock bounds it, and the grid runs below it as usual.
ixo_div2_1's Q is limited to 15 fF, because it clocks other cells and its slowest edge at slow is 122 ps there
against 240 ps at 35 fF. At 15 fF it divides up to the clock's limit at every corner, so its min_period is 469 ps
(2.13 GHz). This holds at the three Liberty corners only. At ss, 1.08 V, 25 C and -40 C the divider fails to
divide at 469 ps with 140 ps edges and 15 fF, because it is slower cold than hot at low supply. The characteriser's
minimum-period search, run at those two temperatures on f849521's extracted netlist, gives 484 ps (2.06 GHz)
at 25 C and 499 ps (2.00 GHz) at -40 C, so the slow Liberty (125 C) does not bound the slow side. At the load index's last 75 fF, Q no longer reaches 80% of VDD above 1.54 GHz at slow. The block
clocks it at 2 GHz.

`make chirp` checks the bisection with a second method: one transient from the bisection's start whose clock
frequency rises linearly from 0.85 to 1.15 times the edge over 240 periods, where the frequency at which
division first breaks must lie within 5% of the edge. The chirp runs from one start only, so it is compared with
the edge and not with the result, which it prints beside it. The three `signoff sim` runs of `make chirp`, on
the same commit, gave these figures:

| divider and corner | chirp breaks at | edge | result |
|---|---|---|---|
| ixo_div2_1, typ | 6.94 GHz | 6.80 GHz | 6.39 GHz |
| ixo_div2_1, slow | 4.38 GHz | 4.32 GHz | 4.14 GHz |
| kit divider, typ | 2.72 GHz | 2.68 GHz | 2.68 GHz |

### Coupling stress

The coupling bench (`ixolap/benches/coupling.py`, benches coupling_CELL under `signoff run`) puts the wiring
coupling of Table IV of "A Novel Overlap-Based Logic Cell" (Section III) on Q: 8 fF from CLK and, in the overlap
cells, 3 fF from their internal clk' (`ckb`). Q carries nothing else but the input of a following copy of the
cell, which a flip-flop's Q drives on D and a divider's Q on CLK. Each run clocks one pair with 18.6 ps edges and
one with the cell's 140 ps maximum transition, at 500 MHz, while D takes runs of three 0s and three 1s. From the
fourth edge on, Q is judged over each period in which it holds a level, from the rising clock ramp where the edge
keeps the level and from the falling ramp where it brings a new one.

| figure | what it is |
|---|---|
| high_frac | lowest Q while it holds 1, as a share of VDD, the worse of the two slews |
| low_frac | highest Q while it holds 0 |
| upsets | periods in which the following flip-flop holds a wrong level, or the following divider does not toggle once in a period of Q |
| static_high_frac, static_low_frac | Q 25 ps before each clock ramp starts, the levels that Table IV gives; printed, judged by no row |

The kit's sg13g2_dfrbpq_1, with RESET_B high, runs in the same bench (coupling_kit, printed by stretch rows).
At the slow corner, where every cell dips deepest:

| cell | Q holding 1, 18.6 / 140 ps clock | Q holding 0, 18.6 / 140 ps clock |
|---|---|---|
| ixo_ovdff_1 | 0.570 / 0.906 | 0.391 / 0.056 |
| ixo_ovdffmux2_1 | 0.586 / 0.906 | 0.370 / 0.056 |
| ixo_tspcdff_1 | 0.508 / 0.905 | 0.368 / 0.087 |
| ixo_div2_1 | 0.563 / 0.910 | 0.011 / 0.003 |
| sg13g2_dfrbpq_1 | 0.495 / 0.905 | 0.448 / 0.058 |

With the 140 ps clock every cell holds Q within 10% of its rail at every corner, as the kit flip-flop does. With
18.6 ps edges none does, and neither does the kit flip-flop, which dips deeper than any ixolap cell: 8 fF over a
31 ps ramp injects about 0.3 mA, and the ramp ends before a unit-drive output stage pulls Q back. The extremes
rows therefore stay on the pending list with their figures. ixo_div2_1 meets its low row, since the only edge
that could lift its held 0 is the one after which Q rises. No run upset a following copy, and the static levels
are the rails within 0.04% of VDD. The figures come from `signoff run` in the clean-clone run named under Run
time (`build/signoff/ixolap/spec/values.csv` and each bench's log); the design review (section "Coupling
stress") has every corner and the second methods.

### Dynamic hold

The hold bench (`ixolap/benches/hold.py`, benches hold_tspcdff1 and hold_div2) finds the longest clock phase for
which a TSPC cell keeps its state. Four copies store 0 and 1 with the clock then stopped high or low, and D goes
to the other value 30 ps after the storing edge, so that the first stage floats too. A trial passes when each Q
stays within 10% of VDD of its rail until the clock rises again and the cell then takes the next two values. A
bisection in log time over 1 ns to 1 ms with ten steps finds the longest phase, refused unless 2% below it passes
and 2% above it fails, and a cell that holds for 1 ms reports that as a lower bound. The figures come from the
same run:

| corner | ixo_tspcdff_1 | ixo_div2_1 |
|---|---|---|
| tt, 1.20 V, -40 C / 125 C | 743 us / 516 ns | 753 us / 3.23 us |
| ss, 1.08 V, -40 C / 125 C | at least 1 ms / 3.06 us | at least 1 ms / 19.2 us |
| ff, 1.32 V, -40 C / 125 C | 48.0 us / 93.1 ns | 122 us / 530 ns |

Both rows (at least 10 ns at every corner, at -40 C and 125 C) are met. Leakage sets the limit at ff, 1.32 V,
125 C, so a clock whose phases stay under 93 ns (above 5.4 MHz at a 50% duty cycle) keeps ixo_tspcdff_1, and one
under 530 ns keeps ixo_div2_1. In ixo_tspcdff_1 a 1 stored with the clock high is lost first, as its first-stage
node leaks up and lets the precharged node drain; in ixo_div2_1 a 1 stored with the clock low, as `z` leaks up.
A hand-written deck with the clock stopped for 2 us (`tests/test_hold.py`) loses the same 1 after 70.2 ns on the
schematic at ff, 1.32 V, 125 C, where the search gives 69.2 ns.

### Setup, hold and pulse widths with Q loaded and short clock phases

A Liberty constraint has no load index and no index for the clock's phases, so STA applies it at every load up
to the output's max_capacitance and to every clock whose pulses are no shorter than the min_pulse_width. The
characteriser therefore takes the pulse widths first and then searches setup and hold in the shortest clock
that the Liberty allows:

1. The shortest high pulse that stores the new level with the data settled, after the clock was stopped low.
   A flip-flop's min_pulse_width (high) is 10% more than that.
2. The shortest low pulse, followed by that high phase. A flip-flop's min_pulse_width (low) is 10% more than
   that. The divider keeps its two shortest pulses, each searched with the other phase long.
3. Each setup and hold with the clock low for the min_pulse_width (low) before the raced edge and high for the
   min_pulse_width (high) after it. At the shortest pulses themselves the capture has no margin: ixo_ovdff_1 at
   slow failed with D moved 738 ps before the edge.

Each search runs with Q at the Liberty's max_capacitance (75 fF, and 15 fF on ixo_div2_1). Its result is then
retried with 1 fF, the lightest load of the tables, and with each phase around the raced edge also long (the
clock stopped low before it, or high for 1 ns after it): eight clocks and loads for a setup or hold, four for a
low pulse and two for a high pulse. Where a retry fails, the result moves out by the search's last step, up to
four times, and after that the search runs again where it failed, up to twice more; its result is not retried
where the earlier one already passed, since its edge lies past that one. A trial starts from the node voltages
that a capture left. Q must lie within 10% of VDD of the level it is due at from the time a clean
capture settles at 75 fF until 2 ns after the last edge, and a Q that keeps its level must not cross mid-supply
on the way. The races integrate by the trapezoidal rule at trtol=1. In a probe on the extracted ixo_tspcdff_1 at
typ near its setup edge, gear integration at trtol=7 left Q up to 0.3 of VDD higher than a run at trtol=0.1,
and the trapezoidal rule at trtol=1 within 0.01.

The short phases cost setup and hold time, most of all at slow. Set beside the Liberty of f849521, whose races
held the clock high for 1 ns after a stopped low phase, ixo_tspcdff_1's setup of D rising at slow (100 ps on D,
79.3 ps on CLK) moved from 13 to 139 ps, ixo_ovdff_1's from -295 to -197 ps, and ixo_ovdffmux2_1's hold of D1
falling from 307 to 382 ps. ixo_ovdffmux2_1 needs the longest low phase: at slow its min_pulse_width (low) is
501 ps at the 18.6 ps clock, because its shortest low pulse followed by the short high phase is 455 ps, so at
slow it runs no faster than about 1.3 GHz.

The constraint benches (`ixolap/benches/constraints.py`, benches constraints_tspcdff1, constraints_ovdff and
constraints_ovdffmux2 under `signoff run`) retry the Liberty on the extracted netlists, each figure moved by the
arc tolerance (5% or 2 ps, whichever is more) to the safe side. A real clock edge stores the earlier level 2 ns
before the raced one, and Q is read 2.4 ns after the raced edge, or for a pulse just before the edge that would
follow 2 ns later. They run four families of cases:

| family | flip-flops | entries | stored levels | loads on Q | clock around the raced edge |
|---|---|---|---|---|---|
| loaded | ixo_tspcdff_1 | every setup, hold and pulse width | both | 1 and 75 fF | low for 1 ns, or for the pulse tried, and high for 1 ns |
| short | all three | every setup and hold of each data input | the one that the race changes | 15 and 75 fF | low for the min_pulse_width (low), high for the min_pulse_width (high) or for 250 ps where the Liberty allows it, each width plus the tolerance |
| window | all three | the same | the same | the same | low for 1.15, 1.3 and 1.6 times the min_pulse_width (low), high for the min_pulse_width (high) plus the tolerance |
| periodic | all three | the same | the same | the same | a periodic clock, low and high for 1.05 and 1.05, 1.15 and 1.05, 1.3 and 1.05, 1.5 and 1.05, 1.3 and 1.3, and 1.5 and 1.5 times the min_pulse_width |

In the short and window families the storing pulse lasts until the short low phase, and the data's earlier level
moves 1 ns after the storing edge, past every hold. In the periodic family a 1 ns pulse stores from the operating
point, three pulses of the clock tried store again, and the next one is raced. A hold race there takes its
earlier level halfway between the Liberty's hold after the last storing edge and its setup before the raced
one, and a race for which the Liberty leaves no such time is left out and printed, as STA would flag it. No
phase is shorter than its min_pulse_width plus the tolerance. ixo_ovdffmux2_1 races D0 and D1 in both levels of the other data input
and S in both senses, as the characteriser does. The rows (setup_loaded, hold_loaded and pulse_loaded of
ixo_tspcdff_1, and setup_short, hold_short, setup_clocks and hold_clocks of each flip-flop, the last two over
the window and periodic families) ask Q to end at least 0.9 of the way to its rail in every case. The figures
come from the six-core clean-clone `.ci/run` of 85805a4 named under Run time
(`build/signoff/ixolap/spec/values.csv` and each bench's log); the short family of ixo_ovdffmux2_1 and
ixo_ovdff_1 at slow has fewer cases, because its min_pulse_width (high) at the 140 ps clock is over 250 ps:

| corner | ixo_tspcdff_1 loaded: setup / hold / pulse | setup / hold, short family: ixo_tspcdff_1, ixo_ovdff_1, ixo_ovdffmux2_1 | the same, window and periodic families | cases that fail |
|---|---|---|---|---|
| typ (tt, 1.20 V, 25 C) | 1.000 / 1.000 / 1.000 | 1.000 / 1.000, 1.000 / 1.000, 1.000 / 1.000 | 1.000 / 1.000, 1.000 / 1.000, 1.000 / 1.000 | 0 of 6194 |
| slow (ss, 1.08 V, 125 C) | 1.000 / 1.000 / 0.994 | 0.998 / 0.998, 1.000 / 1.000, 1.000 / 1.000 | 0.997 / 0.998, 1.000 / 1.000, 1.000 / 1.000 | 0 of 6260 |
| fast (ff, 1.32 V, -40 C) | 1.000 / 1.000 / 1.000 | 0.999 / 1.000, 1.000 / 1.000, 1.000 / 1.000 | 0.997 / 0.999, 1.000 / 1.000, 1.000 / 1.000 | 0 of 6046 |

Every setup and hold of the three flip-flops held in all four families at every corner. ixo_ovdff_1 precharges
the node n1, between its clk' switch and its D device, through a 0.15 um PMOS on ck, so that n1 is high when the
overlap opens whatever the length of the low phase before it, and v1 shares no charge with it while D is still
high (design review, section "Faults found in the views"). This bench does not reproduce a setup of S falling in
ixo_ovdffmux2_1 at fast (D0 = 1, D1 = 0, 300 ps on S, 140 ps on CLK) that needs -50.2 to -50.8 ps in clocks of
six short pulses from the operating point, against -51.2 ps tried; that cell has the same first stage without
the precharge of n1.

The periodic family leaves out the races that the Liberty gives no room. Of the 216 periodic races of ixo_ovdff_1
and of ixo_tspcdff_1 and the 1296 of ixo_ovdffmux2_1 at each corner, each at two loads, it leaves out 14, 24
and 0 at slow, 22, 39 and 94 at typ and 36, 47 and 146 at fast. All but 28 of them are holds with 300 ps on the
data input, the others 17 holds with 100 ps on D and 11 setups of ixo_tspcdff_1 with 300 ps on D. In each, the period is shorter
than the Liberty's hold and setup of the data's earlier edge together with its ramp.

A hand-written deck of one setup trial of the loaded family on ixo_tspcdff_1's schematic at typ, and one of
ixo_ovdffmux2_1's hold of S in the short family with 200 ps phases, on either side of its edge
(`tests/test_constraints.py`), agree with the bench within 0.03 of VDD.

## Routed block

`make block` places and routes `ixo_slice`, a divider slice of the four cells, with OpenROAD-flow-scripts on
the ihp-sg13g2 platform (`block/`). Two ixo_div2_1 stages divide a 2 GHz clock by four, and a shift register
of ixo_ovdff_1, ixo_ovdffmux2_1 and ixo_tspcdff_1 stages loads a 4-bit word or shifts it on the divided clock.
The flow repairs hold at the slow and fast corners with the ixolap Liberty, and signoff's routed check runs
the kit's DRC and LVS on the result. `python3 -m ixolap.block.check` then times the block one corner at a time and
fails a negative slack, a CLK slew over a cell's max_transition, a skew over 16 ps between overlap cells, a
divider clocked faster than the min_period of its Liberty or a Q loaded past its max_capacitance;
`python3 -m ixolap.block.clocktree` simulates the divided clock tree in ngspice at the slow corner as a second
method. Both the flow and the check take the kit's Liberty from `$PDK_ROOT`. The block is 59.5 by 56.7 um
with 43% of its core in cells, and at slow / fast (the run named in the page "Routed block"):

| figure | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 1037 ps | 1365 ps |
| worst hold slack | 115 ps | 49 ps |
| largest CLK slew at an ixolap pin | 60.9 ps | 50.2 ps |
| clock skew between overlap cells | 13.1 ps | 7.2 ps |
| the same with common path pessimism removed | 3.8 ps | 2.1 ps |
| clock period at u_div0 / u_div1, against min_period | 500 / 1000 ps, 469 ps | 500 / 1000 ps, 469 ps |

The page "Routed block" in `doc/` gives the flow's settings, the cells by kind and the hold repair.

## Run time

Every step of `make test` prints its processor time (user and system time of the step and its children). The
figures below come from `.ci/run` on two clean clones of commit 85805a4 with an empty HOME, run side by side on
this eight-core machine: one held to six cores with `taskset -c 2-7`, the other to two with `taskset -c 0,1`.
The six-core run ended with exit 0, SIGNOFF OPEN and 630 tests passed. The two-core run was stopped after 6642 s
of wall time, in the constraint benches of `signoff run`, so its lines stop at the block. The budget is the
architecture's share of 110 processor-minutes for the finished library of nine cells.

| step | processor time, 6 cores | processor time, 2 cores | budget for nine cells |
|---|---|---|---|
| set-up, layout, LEF, extraction | 24 s | 23 s | 3 min |
| overlap proof, two cells with their 14 pairs | 675 s | 611 s, 331 s wall | 12 min for the sweep of terms, 6 min for its direct runs |
| characterisation, four cells at three corners, with the divider's minimum period and the standby check | 9610 s | 9437 s, 5129 s wall | 36 min |
| block: flow, one-corner timing and clock-tree simulation | 131 s | 121 s | 8 min |
| `signoff run` | 19691 s, 3346 s wall | stopped | 10 min for the specification benches, 15 min for the rest |
| pytest | 69 s | not run | 2 min |
| whole `make test` | 30200 s (503 min), 6416 s wall | | 110 min |

The same work costs more processor time on this machine than in earlier runs, for a reason not found: the
characterisation of ixo_ovdffmux2_1, whose circuit and characteriser did not change, took 2400
processor-seconds at typ in the two-core run here, against 1434 s in the two-core run of ae54809, and a run of
eb66eac alone on all eight cores took 52.6 processor-minutes for its typ corner, against 50.1 in the two-core
run here. CI is far outside its time: the six-core run took 107 minutes of wall time, against the 60 that CI
allows, and this machine is about 2.7 times as fast as the slowest met so far. The cause is the constraint
search in the shortest clock that the Liberty allows, with every result retried in eight clocks and loads, and
the constraint benches' short, window and periodic families, above all the 4460 to 4608 cases a corner of
ixo_ovdffmux2_1; the work that brings it back within its lines is not done (row `review:R9`).

In the six-core run the specification benches under `signoff run` took 19241 processor-seconds of ngspice and
Python, as their logs give them: the constraint benches 18701 s (ixo_ovdffmux2_1 16052 s, ixo_ovdff_1 1833 s
and ixo_tspcdff_1 817 s), the toggle benches 379 s (ixo_div2_1 147 s and the kit divider 233 s), the hold
benches 108 s and the coupling benches 53 s.

Characterisation runs one ngspice process for each start state of a cell and feeds it every transient of that
state, so a trial costs no ngspice start. In the two-core run a corner took 85 to 88 ngspice processes for
11958 to 13451 analyses and 48.4 to 55.0 processor-minutes, ixo_ovdffmux2_1 2400 s of it at typ, ixo_ovdff_1
444 s, ixo_tspcdff_1 147 s and ixo_div2_1 15 s. Most of it is the constraint search: each trial carries both
clock phases around the raced edge and integrates by the trapezoidal rule at trtol=1, each result takes seven
more trials in the other clocks and loads, and a result that fails in one of them takes up to four more trials
and then a search in that clock and load. The divider's minimum period took 24 transients and 1.0
processor-minutes over the three corners, and the standby check at typ 7 s. With four cells, characterisation
is far over its line, so the remaining five cells need a cheaper search before they fit.

## Layout of the repository

| folder | contents |
|---|---|
| `ixolap/benches/` | the specification benches that `signoff run` calls (toggle rate, coupling, dynamic hold, constraints with Q loaded) and the TSPC corner sweep |
| `ixolap/block/` | the routed block's one-corner timing check (`check.py`) and its clock-tree simulation (`clocktree.py`) |
| `ixolap/characterize/` | the characteriser's ngspice benches and the Liberty and Verilog writers |
| `ixolap/layout/` | device generation and cell assembly |
| `ixolap/` | the overlap proof (`proof.py`) with the terms of the overlap window (`window.py`), until deck 4 takes them over |
| `cells/NAME/` | one folder a cell: schematic, layout source and cell data |
| `block/` | the routed block: ORFS configuration, structural Verilog top, constraints, power grid and the one-corner timing report |
| `lef/`, `lib/`, `verilog/` | committed views, generated |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases` for inputs the project writes, `tests/fixtures` for files from elsewhere |
| `doc/` | the design review with the overlap proof, the overlap study and the TSPC sweep, and the routed block |
