Design review
=============

This page keeps the project's review of the ixolap plan: the cells as they were sized, the overlap proof that
cleared the overlap cells for layout and that CI runs on their extracted netlists, the findings of the plan's
reviews with the test or run that covers each, and the cases of the second review. The plan is the architecture document; its first review is the design review of
the first plan, whose finding IDs R1 to R12 are used here.

ixo_ovdff_1 as built
--------------------

The cell follows the plan's overlap flip-flop. CLK drives a two-inverter buffer whose output ``ck`` is the
internal clock. ``ck`` gates the precharge PMOS of ``v1``, a 0.15 um precharge PMOS of the stack node ``n1``
between the clk' switch and D, the footer, the clocked NMOS of the second stage and the clk' generator. The
pull-down network between the clk' switch and the footer is a single NMOS on D. The schematic is
``cells/ixo_ovdff_1/ixo_ovdff_1.spice``, with 31 devices.

Sizing the cell in the 45-point sweep moved it from the plan in four places. Each change came from a failing
run, and each is in the proof below.

.. list-table::
   :header-rows: 1

   * - part
     - plan
     - as built
     - run that forced it
   * - clk' generator
     - one inverter whose pull-down is a stack of minimum-length NMOS, output straight to the clk' switch
     - an inverter with a 2-high minimum-length NMOS stack, then two inverters (``ckx``, ``ckd``, ``ckb``)
     - With the stack driving the switch directly, the switch's gate fell slowly and its drive faded long
       before the 50% point. ``v1`` stalled at 0.35 V against a 0.30 V trip point at ss, 1.08 V, -40 C, and
       the slow tail let a late D edge flow through at ff, 1.32 V, 125 C. The two inverters give the switch a
       sharp edge, so the measured T_OV is the overlap the switch sees.
   * - keeper on ``v1``
     - weak keeper
     - a clocked keeper (PMOS pair and NMOS pair, both gated by ``x``) enabled only after the overlap, by
       ``ckb`` low and ``ckd`` high
     - An always-on PMOS keeper fought the discharge and left ``v1`` above the trip point at ss, -40 C. An
       always-on NMOS keeper pulled ``v1`` low when a 0 followed a 1 and lost the 0 at every corner.
   * - keeper on the second-stage output
     - weak keeper on Q
     - the second stage drives an internal node ``x``, held by a clocked keeper enabled while ``ck`` is low
     - A keeper that is on during evaluation lowers the trip point of the second stage (0.30 V at ss, -40 C)
       and slows T_P2.
   * - output
     - Q is the second-stage output
     - Q is driven by a static inverter from ``xb``, the inverse of ``x``
     - Second review, case 3: a keeper can't hold Q against 8 fF from CLK. The static driver also adds two
       stages to the flow-through path, which widens the overlap window.

The second-stage NMOS devices (0.3 um each, stacked) are weaker than the pull-down network (0.74 um each), as
inequality (6) of "A Novel Overlap-Based Logic Cell" (Section II-C) asks.

The CLK pin's maximum transition is 140 ps. Capture and no flow-through were shown at 18.6 ps and at 140 ps at
every point below.

ixo_ovdffmux2_1 as built
------------------------

The mux variant keeps every part of ixo_ovdff_1 and changes three. The pull-down network between the clk'
switch and the footer is D1 over S in parallel with D0 over ``sn``, where ``sn`` comes from a select inverter
inside the cell (0.3 um PMOS, 0.2 um NMOS), so Q takes D1 when S is 1. The data devices sit next to the switch
and the select devices next to the footer, all 0.74 um. The schematic is
``cells/ixo_ovdffmux2_1/ixo_ovdffmux2_1.spice``, with 36 devices, and the layout is 28 sites wide (50.80 um2,
one site more than sg13g2_dfrbpq_1 alone).

.. list-table::
   :header-rows: 1

   * - part
     - as built
     - run that forced it
   * - clk' generator
     - the stacked pull-down of ``ckx`` is 3 high (0.3 um each), one device deeper than in ixo_ovdff_1, as the
       pull-down network is
     - On the schematic with the 2-high stack of ixo_ovdff_1, T_OV over T_C1 was 1.25 at tt, 1.20 V, 25 C and
       1.16 at sf, 1.08 V, -40 C, against about 2 for ixo_ovdff_1, because the 4-high discharge path of
       ``v1`` is slower. The 3-high stack raised it to 1.55 at tt on the first schematic probe.
   * - ``ckd`` inverter
     - PMOS 0.9 um instead of 0.3 um
     - The drawn cell's ``ckd`` line to the ``v1`` keeper carries 3.7 fF of wiring, and its slow rise made
       T_OV 245 ps at tt on the extracted netlist (143 ps on the schematic). With that overlap, the rising
       Q of ixo_ovdff_1 flowed through D0 and D1 of the mux cell: ``v1`` of the receiver dipped 118 mV under
       the trip point at tt and 711 mV at fs, 1.32 V, 125 C, in the direct runs. A 2-high stack instead
       passed on the extracted netlist but lost every capture on the schematic at sf and ss, 1.08 V, -40 C,
       so the cell's timing would have rested on its wiring. The wider PMOS drives the line and brings the
       extracted T_OV to 190 ps at tt, with schematic and extracted proofs both passing.
   * - ``ckd`` and ``ckb`` routing
     - ``ckd`` runs on Metal2 under the mux, away from ``ckb``
     - ``ckb`` switches against ``ckd``, so their coupling (1.18 fF in the first layout, 0.44 fF now)
       lengthens the overlap. ``ckb`` still couples 0.68 fF to S.
   * - CLK pin and ``ckn`` column
     - ``ckn`` joins the two drains of the CLK inverter on a Metal2 column 0.39 um right of them, one site
       wider than the first layout
     - In the first layout (27 sites) the column ran over the drains, 0.03 um from the CLK pin on Metal1, so a
       Via1 on the pin could not keep M2.b to it. In the routed block the detailed router found no access
       point for the CLK pins of two of the four mux instances (DRT-0073). The extracted proof in CI gives the
       same T_OV range (121 to 332 ps) with the column moved.

The characteriser measures setup and hold on D0, D1 and S. S is searched with Q following it (D0 = 0, D1 = 1)
and with Q its inverse (D0 = 1, D1 = 0), from both stored levels, and the tables keep the worst, as signoff's
arcs check asks of a select pin. The unselected data input changes the limits by 5 to 19 ps, since it joins
a stack node to the first stage, so each setting is tried at the middle of the table and the worse one is used
at the other points. Signoff's logic, liberty and arcs checks pass at all three corners. Its leakage check
compares three states at each corner; at the slow corner its own operating point lost one of them, so that
state was not compared there (a note of ``signoff run``, not a failure).

Overlap proof
-------------

The proof (``ixolap/proof.py`` with the terms of ``ixolap/window.py``) takes every overlap cell of the
library together. It runs at 45 PVT points (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, at -40 C, 25 C and
125 C, at 1.08 V, 1.20 V and 1.32 V) and at two CLK slews (18.6 ps and each cell's maximum transition,
140 ps, 20% to 80%), in three parts.

* Trip points. One DC run at each PVT point holds CLK high and sweeps a source on ``v1`` of every cell from
  VDD to 0 V in 10 mV steps. The trip point is ``v1`` where ``x`` rises through VDD/2, with the keepers in
  place. A forced ramp inside a transient reads about 80 mV low at tt, since ``x`` lags a ramp near its
  switching point (0.576 V over 2.4 ns against 0.657 V from the DC sweep).
* Sweep of terms. One transient of two clock edges at a 1.4 ns period for each point and slew. For every cell
  and every input vector that discharges ``v1``, an instance captures that 1 on the first edge, from the DC
  operating point, where the stack under ``v1`` has charged fully and the discharge is slowest, and then a 0
  on the second edge, with one of the vectors that keep ``v1`` high. The run gives T_OV (``ck`` rising at
  50% to ``ckb`` falling at 50%), T_C1 (``ck`` rising to ``v1`` at the trip point), the smallest distance of
  ``v1`` above the trip point while the 0 follows the 1, and CLK to Q. A point fails where T_C1 is infinite,
  where the smallest T_OV is not above the largest T_C1, or where ``v1`` crosses the trip point on the 0.
* Direct runs. For every ordered pair of cells and every path into the receiver, a sender on a data source
  drives that path of the receiver, with the receiver's other inputs set so that the path decides its next
  state: 14 pairs for the two cells, with both settings of each mux input and the inverting path through
  ``sn`` when S falls. The senders are driven through their own paths in turn, so every input is also driven
  from a source. The sender takes D = 1, 1, 0, 1 at a 1.4 ns period, so each receiver takes a 0 while its
  input rises, a held 1 while its sender's Q dips, a 1 while its input falls (the lost-1 case of D = 1, 1, 0)
  and a 0 after a 1 while its input rises. A point passes when every Q is within 10% of VDD of its bit at the
  end of both phases, ``v1`` crosses the trip point on every 1 and stays above it on every 0. Two pairs share
  a transient. A copy of each cell with 8 fF from CLK and 3 fF from its ``ckb`` to Q holds 0s and then 1s;
  its Q extremes are reported and decide nothing.

CI runs the direct benches at the point that binds each of five figures of each cell (largest T_C1, smallest
T_OV over T_C1, smallest T_OV less T_C1, largest T_OV, smallest ``v1`` margin), and at typ (tt, 1.20 V, 25 C)
and slow (ss, 1.08 V, 125 C) at both slews. A tie goes to the first point in sweep order. ``make study`` runs
them at all 90 points. The proof does not yet compute the maximum side of the window from T_CL, T_D and
T̂_C1; the direct runs at the largest T_OV and at typ and slow stand in for it until deck 4 exists.

Each reported figure has a second method in ``tests/test_proof_overlap.py``: a lone ixo_ovdff_1 on another
clock period and time step with ``.meas`` gives T_OV and T_C1 within 3% and 5% of the terms run at tt, 1.20 V,
25 C, and its own ``.dc`` gives the trip point within 10 mV.

The proof of the schematics with the cell as built::

    python3 -m ixolap.proof ixo_ovdff_1 ixo_ovdffmux2_1 --jobs 3 --out build/scratch/proof_sch3

passed all 90 points of the sweep and all 9 direct runs. The mux cell's T_OV over T_C1 runs from 1.24 to 1.37
and the smallest capture slack in the direct runs is 23 ps; ixo_ovdff_1 stays between 1.86 and 2.15. The
smallest ``v1`` margin is 89 mV for the mux cell and 107 mV for ixo_ovdff_1 (sf, 1.08 V, 125 C, 140 ps
clock). The proof on the extracted netlists, which CI runs on every change::

    python3 -m ixolap.proof ixo_ovdff_1 ixo_ovdffmux2_1 --jobs 4 --netlist 'build/extracted/{cell}.spice'

passed all 90 points and all 10 direct runs, in 215 ngspice runs and 532 processor-seconds (266 for each
overlap cell). Extraction loads the clk' generators more than the first stages: T_OV runs from 121 to 332 ps
for the mux cell and 109 to 306 ps for ixo_ovdff_1, T_C1 reaches 174 and 99 ps (ss, 1.08 V, -40 C, first
edge), and T_OV over T_C1 stays between 1.73 and 1.93 for the mux cell and 2.81 and 3.36 for ixo_ovdff_1.
The smallest ``v1`` margin is 203 mV and 200 mV.

To see how much of the maximum side is left, the extracted mux cell was run directly with extra capacitance
on ``ckx`` (a probe, not part of the proof). At ff, 1.32 V, 125 C, T_OV of 152 ps (1 fF more) passes and 168
ps (2 fF more) lets the rising Q of ixo_ovdff_1 through D0 and D1 of the mux cell; at tt, 1.20 V, 25 C, 216 ps
passes and 234 ps flows through. Against the cell's own 136 ps and 191 ps, the flow-through margin into the mux
cell is 16 to 32 ps at ff, 1.32 V, 125 C and 25 to 43 ps at tt. This is the clock skew that a block may allow
between an ixo_ovdff_1 and an ixo_ovdffmux2_1 that it drives, until deck 4 computes it (finding R12).

Overlap study
-------------

``make study`` runs the direct benches at all 90 points on the extracted netlists as well, and compares the
worst point of each direct margin with the point that the sweep picks for it. The run behind the two tables
below (``make study JOBS=4`` on the commit that added the mux cell) made 855 ngspice runs in 3017
processor-seconds. All 90 direct runs pass. The smallest capture slack in place (T_OV less T_C1, every 1 of
every instance) is 55 ps for the mux cell and 73 ps for ixo_ovdff_1, both at ff, 1.32 V, -40 C; the
smallest ratio is 1.77 (ff, 1.08 V, -40 C) and 2.86 (sf, 1.08 V, -40 C); and the smallest distance of ``v1``
above the trip point on a 0 is 193 mV and 200 mV, at sf, 1.08 V, 125 C with the 140 ps clock.

Where the two disagree:

.. list-table::
   :header-rows: 1

   * - cell
     - direct margin
     - worst point of the direct runs
     - point the sweep picks
   * - ixo_ovdff_1
     - ``v1`` margin on a 0
     - sf, 1.08 V, 125 C, 140 ps clock (200 mV)
     - the same PVT point with the 18.6 ps clock; the 140 ps point is run in CI as the mux cell's pick
   * - ixo_ovdff_1
     - ``v1`` margin on a 0 while the input rises
     - sf, 1.08 V, 125 C, 140 ps clock (201 mV)
     - largest T_OV at ss, 1.08 V, -40 C, 18.6 ps clock
   * - ixo_ovdffmux2_1
     - ``v1`` margin on a 0 while the input rises
     - sf, 1.08 V, 125 C, 140 ps clock (193 mV)
     - largest T_OV at ss, 1.08 V, -40 C, 18.6 ps clock

Every other margin's worst point is the one the sweep picks, and every worst point is among the direct runs
that CI makes. The flow-through margin here is a voltage, and it is smallest where the dip of ``v1`` after a 1
is deepest, not where the overlap is longest; no point comes near flowing through. How much time is left on
the maximum side is the ``ckx`` probe above, not this figure.

The same study on the schematics of the cells as built (``python3 -m ixolap.proof ixo_ovdff_1 ixo_ovdffmux2_1
--jobs 3 --study``, 855 runs, 2950 processor-seconds) passed at all 90 points of both the sweep and the direct
runs. It disagrees in four places. Two are the flow-through margins, as above. The capture slack of
ixo_ovdff_1 is smallest at ff, 1.32 V, -40 C with the 18.6 ps clock (39 ps), where the sweep picks the same PVT
point with the 140 ps clock, though CI runs the 18.6 ps point for the mux cell. The capture ratio of the mux
cell is smallest at ff, 1.08 V, -40 C (1.34 in place) while the sweep picks sf, 1.08 V, -40 C, a point that the
CI form of the proof on the schematics does not run directly; on the extracted netlists the sweep picks that
very point.

The first comparison, made on the schematics with the first sizing of the mux cell, with the trip point from
a forced ramp and before the sweep had its fifth figure, disagreed on capture slack as well: the direct runs were tightest at ff, 1.32 V, -40 C (37 ps for
ixo_ovdff_1, 24 ps for the mux cell), where the absolute times are shortest, while the sweep picked the
largest T_C1 (ss) and the smallest ratio (sf). The sweep now also picks the smallest T_OV less T_C1, which
lands on that point for both cells.

With coupling, the copies' Q holds within 10% at every point with the 140 ps clock (worst 7.0% while holding 0
and 90.5% while holding 1 for the mux cell, 5.6% and 90.6% for ixo_ovdff_1, all at ss, 1.08 V, 125 C). With
the 18.6 ps clock it does not: Q rises to 41.3% of VDD and falls to 53.3% for ixo_ovdff_1 and to 39.7% and
54.7% for the mux cell at ss, 1.08 V, 125 C. For comparison, the kit's sg13g2_dfrbpq_1 in the same stress at
tt, 1.20 V, 25 C (one ngspice run, kit netlist, 8 fF from CLK to Q) rose to 35% and fell to 53%. A _1 output
can't hold 8 fF from an 18.6 ps edge to 10%; this stays open as ``miss:coupling:ixo_ovdff_1_sharp_clock``.
The coupling bench under ``signoff run`` measures the same stress on every cell with a following copy (section
"Coupling stress").

.. include:: overlap_terms.rst

.. include:: overlap_study.rst

ixo_tspcdff_1 and ixo_div2_1 as built
-------------------------------------

Both TSPC cells are the nine-transistor positive-edge TSPC flip-flop with a static inverter on Q, 11 devices in
10 sites. The first stage is a PMOS stack on D and CLK over an NMOS on D, so ``x`` follows the inverse of D
while CLK is low and can only fall while CLK is high. The second stage precharges ``y`` while CLK is low and
discharges it through ``x`` and a CLK footer while CLK is high. The third stage drives ``z`` from ``y`` through
a PMOS and a stack of a CLK NMOS over a ``y`` NMOS, so ``z`` floats while CLK is low. Q is the inverse of
``z``, so no dynamic node drives a routed wire. ixo_div2_1 is the same circuit with ``z`` in place of D, so
its next state is the inverse of its state. It has no reset.

.. list-table::
   :header-rows: 1

   * - stage
     - devices (W in um, L = 0.13 um)
   * - first
     - PMOS on D 0.6, PMOS on CLK 0.6, NMOS on D 0.3
   * - second
     - precharge PMOS on CLK 0.4, NMOS on ``x`` 0.6, footer NMOS on CLK 0.6
   * - third
     - PMOS on ``y`` 0.6, NMOS on CLK 0.5, NMOS on ``y`` 0.5
   * - output
     - PMOS 1.12, NMOS 0.74

In the third stage the CLK NMOS sits next to ``z``, so the stack node is held low through the ``y`` NMOS while
CLK is low and ``z`` is not shared with it in that phase. The precharge PMOS is the smallest device of the
second stage, which keeps the rise of ``y`` slow while the third stage's CLK NMOS is still on after the
falling clock edge. In the sweep below a held Q moved at most 3.3% of VDD with the 140 ps clock slew, where
this falling-edge race is longest, and 4.8% with the 18.6 ps slew. The CLK pin's maximum transition is 140 ps
for both cells.

While the clock runs, the floating nodes cost little. When Q of ixo_div2_1 rises, the fall of ``z`` couples
into the floating ``y`` and leaves it about 0.22 V below VDD at typ for the rest of the high phase, so the
third-stage PMOS conducts weakly against the NMOS stack that holds ``z`` low. Q stays correct. With the clock
stopped, the floating nodes drift until their leakage balances, which costs far more (section "Standby
leakage" below).

Corner sweep of the TSPC cells
------------------------------

``ixolap/benches/sweep.py`` simulates each TSPC cell at the 45 PVT points of the overlap proof and at two CLK slews
(18.6 ps and the 140 ps maximum transition), before layout on the schematic (finding R3). ``make sweep`` writes
the two tables below from the schematics.

For ixo_tspcdff_1, two copies run in a chain (Q of the first drives D of the second, 2 fF on the last Q) with
a 1 ns clock period and D = 1, 1, 0, 1, 0, 0, 1, 1, 0, 1 on 50 ps edges. D changes just after the hold time:
it crosses mid-supply 30 ps after CLK with the 18.6 ps clock and 110 ps after it with the 140 ps clock. Those
offsets are 10 ps past the latest D edge that lost a capture at any of the 45 points in a probe on the
schematic (10 ps steps). With the sharp clock a D edge at 10 ps failed at 34 points and 20 ps passed at all.
With the 140 ps clock 90 ps failed at ss, 1.08 V, -40 C and 25 C and 100 ps passed at all. A D edge just after
the hold time leaves the first-stage node floating for most of the high phase with the new D on its gate,
which is the state that leaks most (second review, case 4). A point passes when both copies hold the expected
bit within 10% of VDD at the end of each clock phase and a Q that holds its bit moves less than 10% of VDD over
the whole period.

For ixo_div2_1, two copies run in a chain, the second clocked by Q of the first, for 16 input periods at 3 GHz
with the 18.6 ps slew and at 1 GHz with the 140 ps slew (a 233 ps ramp does not fit in a 3 GHz half period).
From the third input period on, Q must take a new level at every rising clock edge and cross mid-supply once.
At the 18.6 ps slew a second run starts 16 copies from every combination of levels on ``x``, ``y`` and ``z``,
set with .ic, eight with the clock starting low and eight with it starting high, and each must divide from
its third input period on (second review, case 5). The chain run starts both copies with ``z`` high, because
a floating ``z`` at the operating point leaves the second copy's clock at mid-supply and the operating point
fails to converge on the extracted netlist.

Both cells passed at all 90 points on the schematic. The slowest CLK to Q of ixo_tspcdff_1 was 237 ps (ss,
1.08 V, -40 C, 140 ps clock). The same sweep on the netlists that ``signoff extract`` writes::

    python3 -m ixolap.benches.sweep ixo_tspcdff_1 --netlist build/extracted/ixo_tspcdff_1.spice
    python3 -m ixolap.benches.sweep ixo_div2_1 --netlist build/extracted/ixo_div2_1.spice

passed at all 90 points for both cells. The slowest CLK to Q of the extracted ixo_tspcdff_1 was 235 ps at the
same point, and a held Q moved at most 3.3% of VDD (2.3% with the 140 ps clock). Every start of ixo_div2_1,
on the schematic and extracted, divided from the first clock edge at all 45 points: with the clock low the
first two stages follow ``z`` at once, and with it high the third stage follows ``y``. No start is worse than
another, so the toggle-rate bench starts from ``z`` low. CI does not run the sweep, which cost about 3 and 5
processor-minutes for the two cells on 3 jobs. signoff's logic and arcs checks and the toggle bench simulate
both cells again at the three sign-off corners on every change.

In the hold probe above, the hold time at ss, 1.08 V, -40 C and 25 C with the 140 ps clock lay between 90 and
100 ps (schematic, 50 ps data edge). The worst hold entry of the Liberty at the slow corner (ss, 1.08 V,
125 C) is 81 ps. The sign-off corners don't cover a cold slow process, so a block that can run there needs that
much more hold margin on ixo_tspcdff_1.

ixo_tspcdff_1:

.. include:: sweep_ixo_tspcdff_1.rst

ixo_div2_1:

.. include:: sweep_ixo_div2_1.rst

Coupling stress
---------------

The coupling bench (``ixolap/benches/coupling.py``) puts the wiring coupling of Table IV of "A Novel
Overlap-Based Logic Cell" (Section III) on Q: 8 fF from CLK and, in the overlap cells, 3 fF from ``ckb``. Q
carries nothing else but the input of a following copy of the cell. A flip-flop's Q drives D of the copy, which
shares its clock, and a divider's Q clocks the copy. One transient holds two such pairs, one clocked with
18.6 ps edges and one with the cell's 140 ps maximum transition, both at 500 MHz, and D takes runs of three 0s
and three 1s a quarter period before each edge. The 2 ns period leaves the slowest clock to Q of the overlap
cells at slow, with this load, well inside the high phase.

From the fourth edge on, Q is judged in every period. A period whose edge keeps Q's level is held from the start
of its rising clock ramp, so that the ramp's kick counts, and one whose edge brings a new level is held from the
start of its falling ramp. A divider's Q changes at every edge, so it is judged over the low clock phases only;
the rising edge that would lift a held 0 is the one after which Q rises. ``high_frac`` is the lowest Q while it
holds 1 and ``low_frac`` the highest while it holds 0, each the worse of the two slews. ``upsets`` counts the
periods in which the following flip-flop is not within 10% of VDD of Q's previous level at the end of either
clock phase, and the periods of Q in which the following divider does not toggle exactly once. The static levels
of Table IV are read 25 ps before each clock ramp starts and are printed beside the others. They judge nothing,
because a static output stage sets them (finding P4). The kit's sg13g2_dfrbpq_1, with RESET_B high, runs in the
same bench as ``coupling_kit`` and is printed by stretch rows.

Figures on the extracted netlists, as shares of VDD, from ``signoff run`` on commit 2d5ab82, and for ixo_ovdff_1
with its precharge of ``n1`` from the six-core clean-clone ``.ci/run`` of commit 85805a4 named in the README,
section "Run time":

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - Q holding 1, 18.6 ps / 140 ps clock
     - Q holding 0, 18.6 ps / 140 ps clock
   * - ixo_ovdff_1
     - typ / slow / fast
     - 0.636 / 0.937, 0.570 / 0.906, 0.712 / 0.952
     - 0.293 / 0.037, 0.391 / 0.056, 0.228 / 0.034
   * - ixo_ovdffmux2_1
     - typ / slow / fast
     - 0.647 / 0.937, 0.586 / 0.906, 0.719 / 0.951
     - 0.280 / 0.037, 0.370 / 0.056, 0.221 / 0.031
   * - ixo_tspcdff_1
     - typ / slow / fast
     - 0.591 / 0.934, 0.508 / 0.905, 0.687 / 0.955
     - 0.274 / 0.057, 0.368 / 0.087, 0.229 / 0.044
   * - ixo_div2_1
     - typ / slow / fast
     - 0.632 / 0.937, 0.563 / 0.910, 0.713 / 0.957
     - 0.010 / 0.002, 0.011 / 0.003, 0.009 / 0.002
   * - sg13g2_dfrbpq_1
     - typ / slow / fast
     - 0.575 / 0.936, 0.495 / 0.905, 0.674 / 0.956
     - 0.332 / 0.037, 0.448 / 0.058, 0.250 / 0.028

With the 140 ps clock every cell holds Q within 10% of its rail at every corner, as the kit flip-flop does; the
closest is ixo_tspcdff_1 at slow (0.905 holding 1, 0.087 holding 0). With 18.6 ps edges none does. 8 fF over a 31 ps ramp injects about 0.3 mA,
as much as a unit-drive output device carries, and the ramp ends before the output stage has pulled Q back.
The kit flip-flop dips deeper than any ixolap cell at slow. Each extremes row stays on the pending list with its
figures beside the kit's, and ixo_div2_1 meets its low row. No run upset a following copy, and every static level
lies within 0.04% of VDD of its rail. The plan quotes 0.84 of VDD for the overlap cells' output at slow with 140 ps
edges, from a separate bench whose set-up is not recorded here; this bench gives 0.906 for both.

Each figure has a second method in ``tests/test_coupling.py``, on the schematic at typ:

* A hand-written ngspice deck runs ixo_tspcdff_1 with the same load at both slews, holding D low for six edges and
  high for six, and takes Q's extremes over the held periods with ``.meas``. It agrees with the bench within
  0.005 of VDD on all four figures, where Q holding 0 (0.27) and Q holding 1 (0.60) differ by 0.13 of VDD from
  each other's sense.
* With 40 fF from CLK, a glitch on Q clocks the following ixo_div2_1 twice in some periods of Q. The bench counts
  4 upsets with the sharp clock, which equals the following copy's mid-supply crossings over the judged periods
  less the 4 that division asks for.
* The static levels of a static output stage are its rails, within 1% of VDD.

Dynamic hold
------------

The hold bench (``ixolap/benches/hold.py``) finds the longest clock phase for which a TSPC cell keeps its state
(finding R6). Four copies run in one transient on a 1 ns clock with 18.6 ps edges: the clock stays high in two of
them and low in the other two, one of each with 0 stored and one with 1. After two settling edges one edge
stores the value, and D goes to the other value 30 ps after it, the sweep's point just past the hold time, so
that the first stage's node floats as well as the precharged one (second review, case 4). The long phase lasts
L from mid-supply crossing to mid-supply crossing, and the clock then runs on for two more rising edges. The
divider has no D; its first stage already sees the new state just after each edge, and an ``.ic`` on ``z`` sets
its phase. A trial passes when every copy keeps Q within 10% of VDD of its rail from half a period after the
storing edge until the clock rises again, and takes the next two values after that.

A bisection in log L over 1 ns to 1 ms, with ten steps, finds the longest phase that passes, and the result is
refused unless 2% below it passes and 2% above it fails. A cell that keeps its state for 1 ms reports 1 ms as a
lower bound. The rows ask for 10 ns at each corner at -40 C and 125 C. ngspice runs with a tight truncation
error (``trtol=1``) and a step of at most L/200: with its default tolerance and 20 us steps, the floating ``y``
of the extracted ixo_div2_1 at typ, 25 C flipped Q within 25 us, where finer steps keep it for 1 ms.

Figures on the extracted netlists, from ``signoff run`` on commit 2d5ab82:

.. list-table::
   :header-rows: 1

   * - corner
     - ixo_tspcdff_1
     - ixo_div2_1
   * - tt, 1.20 V, -40 C
     - 743 us
     - 753 us
   * - tt, 1.20 V, 125 C
     - 516 ns
     - 3.23 us
   * - ss, 1.08 V, -40 C
     - at least 1 ms
     - at least 1 ms
   * - ss, 1.08 V, 125 C
     - 3.06 us
     - 19.2 us
   * - ff, 1.32 V, -40 C
     - 48.0 us
     - 122 us
   * - ff, 1.32 V, 125 C
     - 93.1 ns
     - 530 ns

Both rows are met, with the shortest phase at ff, 1.32 V, 125 C, 33 and 36 times shorter than at ss, 1.08 V,
125 C (the first review measured 46 on a schematic of its own). Every figure of ixo_tspcdff_1 is set by a 1
stored with the clock high: D has fallen, so ``x`` floats low and leaks up through the PMOS stack, and the second
stage drains ``y``. Every figure of ixo_div2_1 is set by a 1 stored with the clock low, where ``z`` floats low
and leaks up through the third stage's PMOS. The divider's clock-high case with a 1 stored never fails within
1 ms: as ``z`` rises, the first stage pulls ``x`` back down, and the nodes settle part-way with a path through the
third stage, which costs current but keeps Q. On the schematic the flip-flop holds 69 ns at ff, 1.32 V, 125 C, so
extraction lengthens its phase by a third. A clock with phases under 93 ns (above 5.4 MHz at a 50% duty cycle)
keeps ixo_tspcdff_1 at every corner, and one with phases under 530 ns keeps ixo_div2_1.

``tests/test_hold.py`` checks the search on the schematic of ixo_tspcdff_1 at ff, 1.32 V, 125 C against a
hand-written deck of the same four copies with the clock stopped for 2 us, in which ngspice's ``.meas`` finds when
each Q leaves its band. The clock-high 1 is lost after 70.2 ns (the clock-high 0 after 559 ns, the clock-low 1
after 399 ns, and the clock-low 0 is kept), and the search gives 69.2 ns, bound by the same case, within the
test's 4% plus 1 ns.

Standby leakage
---------------

Up to this revision the characteriser held each gate net that floats in a state at the level its capture left,
and took the operating point around it. That is the leakage of a clock that has just stopped, and it holds for
only the first microseconds. A separate bench clocked each extracted TSPC cell into its state, stopped the clock
and ran one transient to 1 s, and the supply current settled on signoff's own operating point (every node
free) within 0.1% at every corner. In ixo_div2_1 with CLK high and Q = 1, ``y`` settles near 0.63 V and the
third stage conducts: 6.87 uA at typ against the 6.4 nA of the held figure. In ixo_tspcdff_1 with CLK low, D = 1
and Q = 0, ``z`` settles between 0.84 and 1.25 V: 57 nA at typ and 8.5 uA at fast (ff, 1.32 V, -40 C), where
signoff's fast deck found no operating point. Two pending rows had called this a fault of signoff; it was not.

The characteriser now runs, for each cell and corner, one transient of 1 s from the captured node voltages with
the clock and inputs held and every node free, then solves the operating point from where it ended, and fails a
state in which the two disagree by more than 0.5% of VDD on any node or 1% in supply current. A state whose Q
ends beyond 10% of its rail is lost and carries the power it settles to. In the clean-clone ``.ci/run`` of
commit 23483f2, every state of both cells settled at every corner. ixo_tspcdff_1 draws 68.7 nW
in its clock-low states at typ, 1.06 uW with CLK high and D = 1, and 11.2 uW in its clock-low states at fast;
ixo_div2_1 draws 147 nW with CLK low and 8.25 uW with CLK high at typ, and 17.2 and 20.7 uW at fast. Four of
the eight states of ixo_tspcdff_1 and two of the four of ixo_div2_1 are lost, after 3.2 to 280 us. The kit's
sg13g2_dfrbp_1 gives 487 to 652 pW at typ in its Liberty. The README's section "Standby leakage" has every state.

Finding Q4 of the review of the third revision (below) notes that signoff's arcs check compares three states of
a cell at each corner and leaves out those whose operating point loses Q. In ``signoff run`` of the same
run it compared CLK&!D&!Q of ixo_tspcdff_1 at every corner, CLK&D&Q at typ and slow and !CLK&D&!Q at typ and
fast, and only !CLK&!Q of ixo_div2_1 at typ and fast; at slow it compared no state of the divider, and its note
names the cells whose states it left out but not the states. The other five states of the flip-flop and three
of the divider were compared by nothing in signoff.
``python3 -m ixolap.characterize.standby`` is the second method: it clocks each state in with real clock and
data edges, holds it for 1 s with ``trtol=0.1`` and compares the settled power with the Liberty within a factor
of 1.35. ``make characterise`` runs it at typ; it was also run by hand at slow and fast on the same build, and
all 12 states agreed within 0.1% at each corner. ``tests/test_characterize.py`` holds a hand-written
precharged node (``tests/cases/leakage_precharged.spice``) that settles at 0.617 V: the characteriser gives
4.21 uW, equal to a plain ngspice operating point, where the node held at its captured 1.2 V gives 84.6 pW, as
the characteriser of the previous revision did.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - T_C1 taken to 50% of VDD passed a cell that never captured
     - T_C1 is taken to the trip point of the second stage with its keepers, and capture is simulated directly
     - The overlap proof takes T_C1 to the DC trip point and runs capture directly at the binding points, and
       ``make study`` at all 90. Deck 4, its unit tests and the second bench are not written yet (row
       ``review:R1``).
   * - R2
     - high
     - one long-channel clk' inverter could not hold T_OV in the window
     - stacked minimum-length clk' pull-down, CLK buffered in the cell, sizes from a 45-point proof
     - The overlap proof above: 90 of 90 points pass on the extracted netlists, T_OV over T_C1 between 2.81
       and 3.36 for ixo_ovdff_1 and 1.73 and 1.93 for ixo_ovdffmux2_1, whose stack is one device deeper.
   * - R3
     - high
     - no cell worked at a 2.5 ns clock slew
     - a CLK max_transition below 150 ps, proven at every point
     - The proof at 140 ps, the TSPC sweep at 140 ps, and the Liberty max_transition of CLK, which signoff's
       liberty check reads. Deck 4 at the maximum slew waits for deck 4 (row ``review:R3``).
   * - R4
     - high
     - deck 4's chain misses the toggle loop and inverting paths
     - deck 4 finds every output-to-PDN path with its polarity
     - Deck 4 is not written yet (row ``review:R4``).
   * - R5
     - high
     - D = 1, 1, 0 lost a 1 at tt, ss and ff
     - (5) and 1, 1, 0 in deck 4, second stage sized by (6), hold from a search on each data edge, block hold
       repair at slow and fast
     - The proof's direct runs hold 1, 1, 0 for every pair. The characteriser finds hold on each data edge by a bracketed
       search, and signoff's arcs check simulates it again. The routed block repairs hold at the slow and
       fast corners with the ixolap Liberty, and ``python3 -m ixolap.block.check`` finds it met at each corner
       alone (routed block, section "Results"). Deck 4 and the second bench are not built yet (row
       ``review:R5``).
   * - R6
     - medium
     - the floating-node time at the slow corner is 46 times that at ff, 1.32 V, 125 C
     - the fast corner signs off, and the dynamic-hold rows run at -40 C and 125 C
     - The hold bench under ``signoff run`` finds the longest clock phase of ixo_tspcdff_1 and ixo_div2_1 at each
       corner at -40 C and 125 C (section "Dynamic hold"). Both are shortest at ff, 1.32 V, 125 C, 93 ns and
       530 ns against the rows' 10 ns. ixo_tspcdff_2, ixo_div23_1 and ixo_div4_1 are not drawn yet (row
       ``review:R6``).
   * - R7
     - medium
     - the window bound at corners that no bench ran
     - the second bench runs at typ, slow and every binding corner
     - The second bench is not written yet (row ``review:R7``).
   * - R8
     - high
     - deck 1 flagged every clean overlap cell and missed removed precharge devices
     - the precharge rule applies to gate-driving nodes, stack nodes are precharged through their clocked
       NMOS, keepers are found by their feedback loop
     - Deck 1 is not written yet (row ``review:R8``).
   * - R9
     - high
     - the first plan needed about 38 core-hours
     - 3 by 3 constraint tables, six-step searches, several instances a transient, one thread a run
     - Every CI step prints its simulation count and its processor time. With the four central cells, the
       routed block, the specification benches, the divider's minimum period, the standby check and the
       constraints searched in the shortest clock that the Liberty allows and retried by the benches in
       short, window and periodic clocks, ``.ci/run`` on a clean clone of commit 85805a4 held to six cores
       took 30200 processor-seconds (503 minutes) and 6416 s of wall time, with a second run held to the
       other two cores beside it, on a machine 2.7 times as fast as the slowest one met: the overlap proof 11.3
       minutes, characterisation 160.2, the block 2.2 and ``signoff run`` 328.2, 311.7 of them the constraint
       benches (267.5 for ixo_ovdffmux2_1). The two-core run took 5129 s of wall time for characterisation
       alone. Both are far over the 60 minutes of wall time that CI allows and over the lines of the budget
       (row ``review:R9``).
   * - R10
     - medium
     - an overlap divide-by-2 misses div2_fmax
     - ixo_div2_1 is a TSPC toggle cell
     - The toggle bench under ``signoff run`` measures div2_fmax at every corner (4.32 GHz at slow on the
       extracted ixo_div2_1). The divider study's row for the overlap toggle cell is not measured yet (row
       ``review:R10``).
   * - R11
     - low
     - Magic's default Via1 and Metal2 pads break M2.d
     - viasrc, viadrn and viagate 0, gate contacts at one end
     - signoff's drc check on ixo_ovdff_1.
   * - R12
     - medium
     - 8 ps left in (3) at ff, 125 C
     - tracking clk' generator, T_skew and T_jitter in deck 4, block skew within the budget
     - The routed block holds the clock skew between its overlap cells to 16 ps, the smallest flow-through
       margin of the ckx probe in the overlap proof, and ``python3 -m ixolap.block.check`` fails a larger skew at
       either corner. Deck 4, which computes T_skew and T_jitter, is not built yet (row ``review:R12``).

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - P1
     - high
     - a keeper rule based only on feedback loops makes the second-stage PMOS of ixo_ovdff_1 a keeper of
       ``x``, so deck 1 flags every clean overlap cell
     - nets are ordered by data flow from the data pins, and a keeper's loop gate lies downstream of its node
     - Deck 1 and its unit test on the clean ixo_ovdff_1 netlist are not written yet (row ``review:P1``).
   * - P2
     - high
     - deck 4 built paths only into copies of the same cell, so the mux2 cell holding a 1 into the NAND2 cell
       is never run
     - deck 4 takes every overlap cell of the library together and every ordered sender-to-receiver pair
     - The overlap proof takes ixo_ovdff_1 and ixo_ovdffmux2_1 together and runs all 14 ordered pairs into
       every path of the receiver directly, with a held 1, at the binding points. Deck 4 and the nand2 cell
       are not built yet (row ``review:P2``).
   * - P3
     - high
     - the budget of 110 processor-minutes did not close, and an ngspice start costs as much as a short
       transient
     - each line is priced as run count times the cost of one run on two cores, and one ngspice process or
       transient carries many benches
     - Each issue's CI run on two cores, with the count and time of every step. The budget closes only with
       all nine cells (row ``review:P3``).
   * - P4
     - medium
     - with a static output stage Q settles to the rail before every edge, so static coupling rows can't fail
     - the coupling rows judge Q's extremes over the whole period, and the static level is reported beside them
     - The coupling bench judges Q over every held period at both clock slews and prints the static levels
       beside the extremes; the static levels are the rails in every run (section "Coupling stress"). The cells
       not drawn yet get the bench with their layout (row ``review:P4``).
   * - P5
     - medium
     - a 150 ps edge can't be drawn at 3 GHz
     - the duty bench runs a 0.8 V sine at 3 GHz and a 150 ps full-swing edge at 1 GHz
     - The clock-input buffer and its bench are not built yet (row ``review:P5``).

Cases of the second review
--------------------------

The second review read the plan without simulating. Its cases are kept here as S1 to S6.

.. list-table::
   :header-rows: 1

   * - ID
     - case
     - status
   * - S1
     - A mux2 cell holding Q = 1 into the A input of a NAND2 cell: the longest Q dip into the fastest receiver.
       The proof and deck 4 must run every ordered pair of overlap cells into every data input, including a
       held 1, and take each cell's window over all senders.
     - The proof runs every ordered pair of ixo_ovdff_1 and ixo_ovdffmux2_1 into every input of the other,
       with a held 1, at the binding points and, in ``make study``, at all 90; all pass. The mux cell's window
       is not yet computed over all senders, and ixo_ovdffnand2_1 and deck 4 don't exist (row
       ``review:S1``). In both cells the second stage drives ``x`` and Q follows through two static inverters,
       so a short dip of ``x`` is filtered before it reaches a receiver.
   * - S2
     - A glitch on a held output level escapes the coupling rows, and divider outputs are clocks.
     - The coupling bench takes Q's extremes over every held period, and a divider's Q clocks a following copy
       that must toggle once in each period of Q; no run upset a following copy (section "Coupling stress").
       The rows of ixo_div23_1 and ixo_div4_1 wait for those dividers (row ``review:S2``).
   * - S3
     - A weak keeper can't hold Q low against 8 fF from CLK.
     - Still open, and listed. Q now has a static driver, and the coupling bench holds it within 10% with the
       140 ps clock, but with 18.6 ps edges Q holding 0 rises to 39% of VDD at slow, against 45% for the kit's
       sg13g2_dfrbpq_1 in the same bench (row ``miss:coupling:ixo_ovdff_1_sharp_clock``).
   * - S4
     - A dynamic-hold bench that keeps D still hides the leakiest case.
     - The hold bench switches D to the other value 30 ps after the storing edge and stops the clock high and
       low with each value stored (section "Dynamic hold"). ixo_tspcdff_2, ixo_div23_1 and ixo_div4_1 are not
       drawn yet (row ``review:S4``).
   * - S5
     - No bench checks that the dividers leave every power-up state.
     - The TSPC sweep starts ixo_div2_1 from every combination of its stored nodes, with the clock low and
       high, at all 45 points, and every start divides from its third input period. ixo_div23_1 and
       ixo_div4_1 are not built yet (row ``review:S5``).
   * - S6
     - The clock-input buffer is never run with a slow or reduced-swing input.
     - Not built yet: ixo_clkinbuf_1 doesn't exist (row ``review:S6``).

Review of the as-built cell
---------------------------

The changes from the plan listed under "ixo_ovdff_1 as built" went to one reviewer who had no part in them and
saw only the requirements and the change. The reviewer ran schematic-level ngspice benches of their own and
reran the proof's bench at all 90 points with a finer time step (agreement within about 2 ps). No fault of
high severity was found. The findings, with what was done:

.. list-table::
   :header-rows: 1

   * - ID
     - severity
     - failing case
     - disposition
   * - V1
     - medium
     - When a 0 follows a 1, ``v1`` floats during the overlap and is pulled down about 0.35 V by the falling
       ``x`` and the ``ckb`` edge. The margin to the trip point was 127 mV at ff, 1.08 V, 125 C (140 ps
       clock). 1 fF of added coupling from ``ckx`` took ``v1`` below the trip point, and 2 fF from ``ckx`` or
       3 fF from ``ckb`` made the cell capture 1 instead of 0. The clocked keepers hold ``v1`` in both steady
       phases, so a two-phase floating-node analysis in deck 1 would not list it.
     - The proof now reports this margin at every point (129 mV worst on the schematic). The extracted cell,
       with 0.55 fF of wiring coupling from clock nets to ``v1``, passes at all 90 points. Deck 1 must treat
       the overlap as a phase of its own, with ``ckd`` as a late true clock, and set the coupling limit of
       ``v1`` from this margin (row ``review:V1``).
   * - V2
     - medium
     - Read from the netlist, not run. The clocked keepers put clock-gated devices of both polarities on
       ``v1`` and ``x``. Under the plan's wording the ``x``-gated pull-up stack on ``v1`` is neither a
       precharge device nor a keeper; counted as a data pull-up it would hide a removed precharge PMOS, and a
       deck 2 that takes every clock-gated PMOS on ``v1`` as precharge would flag the inverted-clock device.
       The architecture document still describes the planned cell.
     - Decks 1 and 2 are not written yet. A series stack with one device gated from a feedback loop must count
       as a keeper, whatever clocks gate the others, and deck 2's polarity rule applies to the precharge
       PMOS, the footer and the evaluation switch only (row ``review:V2``). This page describes the cell as
       built.
   * - V3
     - low to medium
     - Metastability resolves slowly. At ss, 1.08 V, -40 C, with D falling 181.259 ps after the CLK edge,
       ``v1`` and ``x`` sat near mid-supply for about 4 ns and Q rose about 4.9 ns after the edge with no
       clock edge. The resolution time constant is about 0.25 to 0.35 ns there and about 50 ps at tt.
     - Open. The cell must not sample an asynchronous input; the block's modulus word must be loaded
       synchronously. No metastability bench exists yet (row ``review:V3``).
   * - V4
     - low
     - T_C1 left out the first edge, which is the slowest (96 ps at ss, 1.08 V, -40 C against 88 ps), and the
       smallest T_OV over T_C1 is 1.81, not 1.96.
     - Fixed. The sweep of terms takes T_C1 on a 1 captured from the DC operating point, where it is slowest,
       and the direct runs take the capture slack on every 1.
   * - V5
     - low to medium
     - The corpus kind "clk' inverter shortened until capture fails" is hard to build here: a single 0.3 um
       device in place of the stack still captures at ss, 1.08 V, -40 C, and a 1.0 um device fails only at
       sf, 1.08 V, -40 C on the first edge.
     - Open until the corpus is built. The mutation must be defined for this topology (for example by
       bypassing the two sharpening inverters) (row ``review:V5``). The proof picks its minimum-side binding
       points by T_C1, by the ratio of T_OV to T_C1 and by their difference.
   * - V6
     - low
     - The coupling figure is a transient peak, where Table IV of the paper gives static levels. A Q spike of
       39.2% of VDD at ss, 1.08 V, 125 C did not upset a following copy (its ``v1`` fell only to 1.026 V
       against a trip point of 0.548 V) at the four points run.
     - The coupling bench keeps the 18.6 ps edge and counts upsets of a following copy at every corner; the
       four cells drawn so far upset none, though Q holding 1 dips to 0.51 to 0.59 of VDD at slow (section
       "Coupling stress"). The cells not drawn yet get the check with their layout (row ``review:V6``).

The reviewer also found sound: clock skew between copies of 47 to 127 ps before failure, depending on the
corner (far above the 8 ps of finding R12); state kept for 10 us with the clock stopped high and low at ff,
sf and fs at 1.32 V, 125 C and ss at 1.08 V, -40 C; no flip of a held 1 by CLK runt pulses of 20 to 150 ps;
Q following D from the first edge after a 1 us supply ramp; and a correct receiving copy behind a 500 ohm,
100 fF wire at ff and a 2 kohm, 200 fF wire at ss.

Findings of the review of the third revision
--------------------------------------------

The third revision of the plan made a stopped clock's leakage the settled current, the toggle rate the highest
frequency at which every start divides, and the divider's toggle rate a minimum period that the block's check
applies. Findings Q1 to Q4 of its review bear on this change; Q5 belongs to ``ixolap check``.

.. list-table::
   :header-rows: 1

   * - ID
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - Q1
     - high
     - a grid of 2% steps over 20% below the edge, with every start in one transient a point, passes the toggle
       line with a divider of six stored nodes
     - the grid covers the 10% below the edge, the runs are priced as count times a two-core cost, and a divider
       whose starts pass the line gets a cheaper start set with its reason
     - Each toggle bench makes 17 transients at a corner, 6 of them for the grid. The kit divider runs from its
       slave latch only, since D drives its master latch through the first clock phase; a reduced start set
       for ixo_div2_1 (operating point, ``z`` low, ``z`` high) was run and raised its results by 2% to 6%, so it
       keeps all nine starts. The specification benches are over their line on the slower machine (row
       ``review:R9``, README section "Run time").
   * - Q2
     - high
     - a divider's minimum period taken with a following copy on Q does not hold at 15 fF, and a divider
       clocked by another divider's Q is checked only if a clock is declared there
     - the minimum period is found at the Liberty's max_capacitance on Q and the CLK max_transition, each
       divider output carries a generated clock, and the block's check fails a clock above the minimum period or
       a load past max_capacitance at slow and fast
     - ``tests/test_block.py`` fails a clock 1 fs past the minimum period and a load just past max_capacitance,
       and checks u_div1 against the divided clock. ixo_div2_1's Q is limited to 15 fF, where its slowest edge
       stays within the 140 ps that every ixolap CLK pin accepts (``tests/test_period.py``).
   * - Q3
     - high
     - a minimum period copied from the committed Liberty would outlive a layout change that slows the divider
     - the characteriser finds the minimum period with the toggle bench's own code, and a test compares it with
       the bench's figure in signoff's report
     - ``tests/test_period.py`` compares each corner's min_period in ``build/lib`` with ``fmax_ghz`` of
       toggle_div2 in signoff's report of the same build, and checks that signoff read that very Liberty.
   * - Q4
     - medium
     - signoff's arcs check leaves out states whose operating point loses Q, so a settled figure that stands
       in the Liberty for such a state is compared by nothing
     - one long transient of each stopped-clock state at one corner is the project's second method, within a
       factor of 1.35, and a lost state carries the current that it settles to
     - ``python3 -m ixolap.characterize.standby`` in ``make characterise`` at typ, and the README's section
       "Standby leakage" (this page, section "Standby leakage").

Faults found in the views
-------------------------

.. list-table::
   :header-rows: 1

   * - fault
     - fix
     - test or run that covers it
   * - ixo_tspcdff_1's setups and pulse widths failed with Q at 75 fF and the clock falling 1 ns after its edge
     - constraints searched at max_capacitance with that fall, retried at 1 fF, judged to 10% with trapezoidal
       integration
     - bench constraints_tspcdff1
   * - README read pass-or-fail limits as pushout figures, setup plus CLK to Q as D to Q, and min_period as
       holding at ss, 1.08 V, 25 C and -40 C
     - README says which each is
     - documents only
   * - setup and hold, taken 1 ns high after a stopped clock, failed in the short phases that the Liberty
       allowed
     - pulse widths 10% over the shortest; setup and hold searched in them, retried with long phases
     - constraint benches, short family
   * - ixo_ovdff_1's setup of D falling failed in periodic clocks and in low phases just over the
       min_pulse_width, as ``n1`` stayed near 0 until ``ckb`` rose
     - a 0.15 um PMOS on ``ck`` precharges ``n1``
     - bench constraints_ovdff, window and periodic families

Review of the precharge of n1
-----------------------------

The precharge PMOS of ``n1`` in ixo_ovdff_1 (section "ixo_ovdff_1 as built") went to one reviewer who saw only
the customer's issue, the part of the architecture that gives the overlap structure, and the change. The
reviewer ran ngspice on the extracted netlists before and after the change, and on the earlier extracted
netlist with the new device added by hand, against the earlier Liberty; the kit's DRC, LVS and abutment, the
proof and the block were not rerun. The findings, with what was done:

.. list-table::
   :header-rows: 1

   * - severity
     - finding
     - disposition
   * - high
     - The drawn layout loads the clock nets of the first stage. Extracted wiring capacitance goes from 2.59
       to 3.48 fF on ``ckd``, 0.88 to 1.26 fF on ``ckx`` and 0.02 to 1.27 fF on ``n1`` (0.43 fF of it to
       ``ckd``, where the ``n1`` Metal2 line at y 1.12 um runs beside ``ckd`` at 0.71 um). At slow with a
       79.3 ps clock the overlap grows from 290 to 347 ps, ``ckb`` returns 467 ps after CLK falls against
       407 ps, T_C1 goes from 91 to 116 ps and CLK to Q from 495 to 530 ps.
     - Open. The rebuilt Liberty takes the slower cell in, and every row that held before holds; the cost is
       in the README's tables. A floorplan that puts the drain of the new device over the ``n1`` contact
       of the NMOS row, and leaves the clk' generator's wiring as it was, is not drawn.
   * - high
     - Against the earlier Liberty, the new netlist fails the setup of D rising and the hold of D falling in
       211 of 744 cases at slow, 148 of 736 at typ and 119 of 718 at fast.
     - The Liberty is rebuilt from the new netlist, as the characteriser does for every change. On it, bench
       constraints_ovdff fails none of 740, 748 and 720 cases at slow, typ and fast (six-core run of
       85805a4).
   * - medium
     - The device alone, added to the earlier extracted netlist, costs 18 to 24 ps of setup and about 32 ps of
       hold at 300 ps on D and 18.6 ps on CLK, where the drawn cell costs 68 to 72 ps and at least 78 ps. The
       device alone fails 0 of 744 cases at slow, 4 of 736 at typ and 4 of 718 at fast against the earlier
       Liberty. 0.15 um is the kit's least width.
     - Open, with the first finding.
   * - low
     - ``MP13`` is a PMOS from VDD gated only by ``ck``, off while ``ck`` is high and no keeper of ``v1``, so
       the overlap structure and the planned rules of decks 1 and 2 hold as the reviewer reads them.
     - No deck checks it yet (rows ``deck:dynamic_nodes`` and ``deck:local_clock``).
   * - low
     - ``MP13`` conducts while ``ck`` rises with D high, at most 1.5, 3.1 and 5.3 uA at slow, typ and fast,
       about 2% of the charge that the evaluation removes.
     - The proof and the constraint benches run with it.
   * - low
     - Pin D has one Via1 spot, y 1.43 to 1.74 um, between the ``ckb`` and ``n1`` Metal2 lines.
     - The block's router reaches it in both instances; no other design is routed.
