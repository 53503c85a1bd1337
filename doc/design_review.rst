Design review
=============

This page keeps the project's review of the ixolap plan: the cell as it was sized, the schematic proof that
cleared it for layout, the findings of the plan's first review with the test or run that covers each, and the
cases of the second review. The plan is the architecture document; its first review is the design review of
the first plan, whose finding IDs R1 to R12 are used here.

ixo_ovdff_1 as built
--------------------

The cell follows the plan's overlap flip-flop. CLK drives a two-inverter buffer whose output ``ck`` is the
internal clock. ``ck`` gates the precharge PMOS of ``v1``, the footer, the clocked NMOS of the second stage and
the clk' generator. The pull-down network between the clk' switch and the footer is a single NMOS on D. The
schematic is ``cells/ixo_ovdff_1/ixo_ovdff_1.spice``, with 30 devices.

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

Schematic proof
---------------

The proof (``ixolap/proof.py``) simulates the hand-written schematic at 45 PVT points (mos_tt, mos_ss, mos_ff,
mos_sf and mos_fs, at -40 C, 25 C and 125 C, at 1.08 V, 1.20 V and 1.32 V) and at two CLK slews (18.6 ps and
140 ps, 20% to 80%). Each point is two ngspice runs:

* The trip point of the second stage. CLK is held high and ``v1`` is forced from VDD to 0 V in 10 ns. The trip
  point is ``v1`` where ``x`` rises through VDD/2. The keepers are part of the cell, so they are included.
* A chain of two copies with a third, coupled copy, at a 2 ns period. The first copy takes D = 1, 1, 0, 1, 0,
  0, 1, 1, 0, 1 and drives D of the second copy, which has 1 fF on Q. D changes 150 ps after each falling edge.
  The third copy holds five 0s and then five 1s, with 8 fF from CLK and 3 fF from its own ``ckb`` to its Q and
  no other load on Q.

A point passes when, at every edge, each copy's Q is within 10% of VDD of the bit it should hold at the end of
the high phase and at the end of the low phase, ``v1`` falls below the trip point where a 1 is captured, and
``v1`` stays above the trip point while a 0 is captured. The second copy's check is the flow-through check:
it must hold the first copy's previous bit while the first copy's Q moves. The 1, 1, 0 sequence is the
lost-1 case of finding R5. T_OV is ``ck`` rising at 50% to ``ckb`` falling at 50%, and T_C1 is ``ck`` rising at
50% to ``v1`` crossing the trip point, both over all ten edges. The first edge starts from the DC operating
point, where leakage has charged the pull-down node ``n1`` close to VDD, so it gives the slowest T_C1. The
table also gives the smallest distance between ``v1`` and the trip point while a 0 is captured. The coupled
copy's Q extremes are reported apart and don't decide the point.

The run that made the table::

    python3 -m ixolap.proof ixo_ovdff_1 --jobs 8 --table doc/proof_ixo_ovdff_1.rst

It made 180 simulations in 109 s on 8 jobs (13.9 processor minutes). All 90 points capture without
flow-through. Over all points T_OV runs from 71 ps (ff, 1.32 V, -40 C) to 201 ps (ss, 1.08 V, -40 C), and
T_C1 reaches 96 ps (ss, 1.08 V, -40 C, first edge). The ratio of T_OV to T_C1 stays between 1.81 (sf, 1.08 V,
-40 C) and 2.12 (fs, 1.32 V, 125 C), so the stacked clk' generator tracks the discharge of ``v1`` over
process, supply and temperature. The smallest distance of ``v1`` above the trip point while a 0 is captured
after a 1 is 129 mV (ff, 1.08 V, 125 C, 140 ps clock). The largest overlap that avoids flow-through is not
searched by this proof; that is the second bench of deck 4 (finding R7).

Under coupling, Q holds within 10% at every point with the 140 ps clock (worst 6.1% while holding 0 at ff,
1.32 V, 125 C, and 90.6% while holding 1 at ss, 1.08 V, 125 C). With the 18.6 ps clock it does not: Q rises to
41% of VDD and falls to 53% at ss, 1.08 V, 125 C. For comparison, the kit's sg13g2_dfrbpq_1 in the same
stress at tt, 1.20 V, 25 C (one ngspice run, kit netlist, 8 fF from CLK to Q) rose to 35% and fell to 53%,
against 30% and 59% for ixo_ovdff_1 at that point. A _1 output can't hold 8 fF from an 18.6 ps edge to 10%.
This stays open as ``miss:coupling:ixo_ovdff_1_sharp_clock`` until the coupling bench fixes its clock edge.

The same proof on the netlist that ``signoff extract`` writes from the layout, which CI runs on every change::

    python3 -m ixolap.proof ixo_ovdff_1 --netlist build/extracted/ixo_ovdff_1.spice

also passed at all 90 points (167 s on 6 jobs). Extraction loads the clk' generator more than the first stage,
so T_OV grows to 106 to 306 ps while T_C1 reaches 107 ps (ss, 1.08 V, -40 C, first edge), and the ratio of T_OV
to T_C1 rises to between 2.60 and 3.15. The drain and wiring capacitance on ``v1`` also damps the dip while a 0
is captured after a 1: the smallest distance above the trip point is 236 mV (ff, 1.08 V, 125 C). To see how much of the maximum side is left, the extracted cell was run at ff, 1.32 V, 125 C and at fs,
1.32 V, 125 C with extra capacitance on ``ckx`` (a probe, not part of the proof; ``ckx`` drives the two
sharpening inverters). At ff, T_OV of 118 to 123 ps passes, 146 to 152 ps (2 fF more) still passes, and 172 to
178 ps (4 fF more) lets the rising Q of the first copy through the second copy at edge 3. At fs, 147 to 154 ps
passes and 209 to 217 ps flows through. The flow-through margin at ff, 1.32 V, 125 C is therefore between 29
and 49 ps, which is the budget for clock skew between overlap cells until deck 4 computes it (finding R12).

.. include:: proof_ixo_ovdff_1.rst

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

The floating nodes cost power in two states. When Q of ixo_div2_1 rises, the fall of ``z`` couples into the
floating ``y`` and leaves it about 0.22 V below VDD at typ for the rest of the high phase. The third-stage PMOS
then conducts weakly against the NMOS stack that holds ``z`` low, and the cell draws 7.7 nW in that state at
typ and 22 nW at fast, against about 0.15 nW in its other states. ixo_tspcdff_1 shows the same at slow (3 to
4 nW). Q stays correct. With the clock stopped, the floating nodes decay until a stage conducts: signoff's
operating point of ixo_div2_1 with CLK high draws 3 to 21 uW. The Liberty leakage of a dynamic state is the
power with its floating gate nets held where the last capture left them. In two states this figure and the
mean power of a free transient after the capture differ by more than 20%, and both are listed as misses.

Corner sweep of the TSPC cells
------------------------------

``ixolap/sweep.py`` simulates each TSPC cell at the 45 PVT points of the overlap proof and at two CLK slews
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

    python3 -m ixolap.sweep ixo_tspcdff_1 --netlist build/extracted/ixo_tspcdff_1.spice
    python3 -m ixolap.sweep ixo_div2_1 --netlist build/extracted/ixo_div2_1.spice

passed at all 90 points for both cells. The slowest CLK to Q of the extracted ixo_tspcdff_1 was 235 ps at the
same point, and a held Q moved at most 3.3% of VDD (2.3% with the 140 ps clock). Every start of ixo_div2_1,
on the schematic and extracted, divided from the first clock edge at all 45 points: with the clock low the
first two stages follow ``z`` at once, and with it high the third stage follows ``y``. No start is worse than
another, so the toggle-rate bench starts from ``z`` low. CI does not run the sweep, which cost about 3 and 5
processor-minutes for the two cells on 3 jobs. signoff's logic and arcs checks and the toggle bench simulate
both cells again at the three sign-off corners on every change.

In the hold probe above, the hold time at ss, 1.08 V, -40 C and 25 C with the 140 ps clock lay between 90 and
100 ps (schematic, 50 ps data edge). The worst hold entry of the Liberty at the slow corner (ss, 1.08 V,
125 C) is 73 ps. The sign-off corners don't cover a cold slow process, so a block that can run there needs that
much more hold margin on ixo_tspcdff_1.

ixo_tspcdff_1:

.. include:: sweep_ixo_tspcdff_1.rst

ixo_div2_1:

.. include:: sweep_ixo_div2_1.rst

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
     - The schematic proof measures T_C1 to the trip point and simulates capture at 45 points. Deck 4, its
       unit tests and the second bench are not written yet (row ``review:R1``).
   * - R2
     - high
     - one long-channel clk' inverter could not hold T_OV in the window
     - stacked minimum-length clk' pull-down, CLK buffered in the cell, sizes from a 45-point proof
     - The schematic proof above: 90 of 90 points pass, T_OV over T_C1 between 1.81 and 2.12.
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
     - The proof runs 1, 1, 0 at every point. The characteriser finds hold on each data edge by a bracketed
       search, and signoff's arcs check simulates it again. Deck 4 and the block are not built yet (row
       ``review:R5``).
   * - R6
     - medium
     - the floating-node time at the slow corner is 46 times that at ff, 1.32 V, 125 C
     - the fast corner signs off, and the dynamic-hold rows run at -40 C and 125 C
     - The dynamic-hold rows wait for the TSPC cells and the hold bench (row ``review:R6``).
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
     - Every CI step prints its simulation count and its processor time. With ixo_ovdff_1, ixo_tspcdff_1 and
       ixo_div2_1, ``.ci/run`` on a clean clone took 355 s on 8 cores and 710 s on 2 cores (held with
       taskset), 21.9 processor-minutes. The overlap proof of one cell costs 10.6 of them, over the share that
       three overlap cells with their pairs may take, so it must shrink to deck 4's binding corners (row
       ``review:R9``). Characterisation costs 6.5 processor-minutes for the three cells.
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
     - Deck 4 and the block are not built yet (row ``review:R12``).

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
     - Deck 4 and the mux2 and nand2 cells are not built yet (row ``review:P2``).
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
     - The coupling bench is not built yet (row ``review:P4``).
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
     - Not built yet: ixo_ovdffmux2_1, ixo_ovdffnand2_1 and deck 4 don't exist (row ``review:S1``). In
       ixo_ovdff_1 the second stage drives ``x`` and Q follows through two static inverters, so a short dip
       of ``x`` is filtered before it reaches a receiver.
   * - S2
     - A glitch on a held output level escapes the coupling rows, and divider outputs are clocks.
     - The proof's coupled copy holds five 0s and five 1s and takes Q's extremes over the whole period. The
       coupling bench and the divider rows are not built yet (row ``review:S2``).
   * - S3
     - A weak keeper can't hold Q low against 8 fF from CLK.
     - Still open, and listed. Q now has a static driver and the proof measures the coupled peak at the
       sharpest edge and the smallest load, but at 18.6 ps the peak reaches 41% of VDD, as it does for the
       kit's flip-flop (row ``miss:coupling:ixo_ovdff_1_sharp_clock``).
   * - S4
     - A dynamic-hold bench that keeps D still hides the leakiest case.
     - Not built yet: the hold bench and the TSPC cells don't exist (row ``review:S4``).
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
     - Fixed. The proof takes T_OV and T_C1 over all ten edges, and the numbers on this page are from that run.
   * - V5
     - low to medium
     - The corpus kind "clk' inverter shortened until capture fails" is hard to build here: a single 0.3 um
       device in place of the stack still captures at ss, 1.08 V, -40 C, and a 1.0 um device fails only at
       sf, 1.08 V, -40 C on the first edge.
     - Open until the corpus is built. The mutation must be defined for this topology (for example by
       bypassing the two sharpening inverters), and deck 4 must pick its minimum-side binding corner by the
       ratio of T_OV to T_C1 as well as by T_C1 (row ``review:V5``).
   * - V6
     - low
     - The coupling figure is a transient peak, where Table IV of the paper gives static levels. A Q spike of
       39.2% of VDD at ss, 1.08 V, 125 C did not upset a following copy (its ``v1`` fell only to 1.026 V
       against a trip point of 0.548 V) at the four points run.
     - Open until the coupling bench exists. The bench keeps the 18.6 ps edge and adds the check that a
       following copy is not upset (row ``review:V6``).

The reviewer also found sound: clock skew between copies of 47 to 127 ps before failure, depending on the
corner (far above the 8 ps of finding R12); state kept for 10 us with the clock stopped high and low at ff,
sf and fs at 1.32 V, 125 C and ss at 1.08 V, -40 C; no flip of a held 1 by CLK runt pulses of 20 to 150 ps;
Q following D from the first edge after a 1 us supply ramp; and a correct receiving copy behind a 500 ohm,
100 fF wire at ff and a 2 kohm, 200 fF wire at ss.
