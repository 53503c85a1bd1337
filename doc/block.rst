Routed block
============

The block ``ixo_slice`` shows that the central cells place, route and time in a real flow. It is a small
divider slice of the kind that sits in a synthesiser. Two ixo_div2_1 stages divide the input clock by four,
and a shift register on the divided clock loads the modulus word or shifts it out. ixo_ovdff_1 retimes the
serial input, four ixo_ovdffmux2_1 stages load the word (``load`` high) or shift, and one more ixo_ovdff_1 and
two ixo_tspcdff_1 stages carry it to ``sout``. The word is loaded through the mux cells' select input on a
clock edge, because an overlap cell must not sample an asynchronous input.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - in
     - input clock, 2 GHz in the constraints
   * - ``load``
     - in
     - loads ``word`` into the mux stages at the next divided clock edge
   * - ``word[3:0]``
     - in
     - modulus word
   * - ``sin``
     - in
     - serial input
   * - ``sout``
     - out
     - serial output

The Verilog is structural (``block/ixo_slice.v``) and goes to the flow as written. Every row cell of the
library is in it, and each cell drawn later is added to the top in the same change.

Flow
----

``make block`` runs OpenROAD-flow-scripts for the ihp-sg13g2 platform with ``block/config.mk``, after the
cells are characterised. The ixolap LEF, Liberty and GDS from ``build/`` are added to the kit's. The kit's
Liberty is taken from ``$PDK_ROOT/ihp-sg13g2``, because the platform's copy is an older revision (0.1.3
against 0.1.4) whose tables and pin capacitances differ. The flow runs with ``CORNERS = slow fast`` and the ixolap Liberty at both, so that hold is repaired at the slow and the
fast corner, with a 50 ps margin. The settings that differ from the platform's are:

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - power grid
     - Metal1 rails fed from a TopMetal1 and TopMetal2 ring outside the rows
     - The ixolap cells wire on Metal2 close to their rails. A strap over the rows drops via stacks on the
       rails, whose Metal2 pads broke M2.b against the cells in the first run.
   * - routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - clock tree
     - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 60``
     - the Liberty fanout limit of 8 binds the tree too
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2 only
     - decap cells break M1.b
   * - die
     - 59.52 um by 56.70 um, with a core of nine rows of 84 sites
     - room for the ring

Each divided clock leaves its divider through a kit buffer (``u_clk2``, ``u_clk4``), and the generated clock
is defined on the buffer's output. A generated clock on the divider's own Q does not stop this flow's clock
tree builder, but timing-driven global placement then removes both buffers, and the clock-tree simulation
below needs a kit buffer at the root of ``clk4``. ``clk2`` reaches ``u_div1/CLK`` through ``u_clk2`` either
way, so the second divider is checked against ``clk2``. The data ports are timed on ``clk4`` with the root of
its tree (``u_clk4/X``) as their reference pin, as if the word came from a register at the root. Every clock
is held to 140 ps, the CLK max_transition of every ixolap cell.

The flow's database and GDS are copied to ``build/block/6_final.odb`` and ``6_final.gds``, which the
``[routed]`` section of ``signoff/ixolap.toml`` names. signoff's routed check runs the kit's DRC and LVS on
them and confirms that every row cell of the library is in the block. It does not judge the block's timing,
antennas or density.

Checks
------

``python3 -m ixolap.block.check`` (the second half of ``make block``) times the routed block with OpenSTA, one
corner at a time, because a divided clock mixes the corners' latencies when both are loaded at once. It
reads the final database, the SPEF that the flow extracted (one RC corner for both) and the kit and ixolap
Liberty of that corner, and it fails on any of these:

* a negative worst setup or hold slack at either corner, or no constrained path;
* a 20% to 80% slew at an ixolap CLK pin over the max_transition of that pin in its own cell's Liberty;
* a clock skew over 16 ps between any two overlap cells, the earliest against the latest clock arrival of
  all of them. The kit's Liberty gives each buffer input a range of capacitance, so a pin's late arrival is
  up to 11 ps after its early one at the slow corner, and the skew taken this way holds that spread. The limit is the smallest flow-through margin that the ckx probe of the overlap proof
  measured, from ixo_ovdff_1 into ixo_ovdffmux2_1 at ff, 1.32 V, 125 C (design review, section "Overlap
  proof");
* a divider whose clock period is shorter than the ``min_period`` on its CLK pin, or whose Q load is over its
  ``max_capacitance``. A divider is an ixolap cell whose next state names its own stored state, or whose CLK
  carries a ``min_period``. Each figure is taken twice, from the clock and the net and from OpenSTA's own
  minimum period and max_capacitance checks, and a divider with no ``min_period`` in its Liberty, a missing
  check or two figures that disagree is an error;
* a report that is cut off or has a line it does not know, and a cell area that disagrees with the flow's
  own design area line by more than 1 um2 or 1%.

The skew is also given with common path pessimism removed, for the record: for every ordered pair of overlap
CLK pins, the late arrival of one less the early arrival of the other, less the spread of late over early
arrival at their last common pin of the clock tree. ``block/report.tcl`` writes the tree by walking back from
each CLK pin through the driving cells to the clock's source. The check compares the figure with OpenSTA's
``report_clock_skew`` for the pair that OpenSTA reports and fails when the two differ by more than 0.01 ps.
The 16 ps limit stays on the skew without removal.

Results
-------

The figures below come from ``make block`` with the kit's own Liberty in the six-core clean-clone ``.ci/run`` of
commit 85805a4 named in the README, section "Run time" (``build/block/figures.rst``, copied here by ``make
views``); the two-core run of the same commit gave the same figures. The flow is deterministic. With the platform's Liberty, before commit 99dcf57, it routed the same
netlist, and the skew read 3.9 ps at slow and 1.9 ps at fast, because that revision gives each pin one
capacitance.

.. include:: block_figures.rst

The divider figures and the skew with pessimism removed come from the same run. With common path pessimism
removed, the overlap skew is 3.8 ps at slow and 2.1 ps at fast, against 13.1 and 7.2 ps without, and
``report_clock_skew`` gives the same 3.8 and 2.1 ps for ``u_word1`` into ``u_word2``, with 9.3 and 5.1 ps of
CRPR. ``u_div0`` runs on ``clk`` (500 ps) and ``u_div1`` on ``clk2`` (1000 ps), against a ``min_period`` of
469 ps at both corners, which is the shortest period of a pulse clock with the 140 ps edges of the CLK
max_transition (README, section "Toggle rate"). Their Q pins carry 3.1 and 4.2 fF at slow and 3.5 and 4.7 fF
at fast, against a max_capacitance of 15 fF.

The flow added seven sg13g2_dlygate4sd3_1 cells for hold. One sits between the two ixo_tspcdff_1 stages: at
the fast corner alone that path keeps 270 ps of hold slack, 240 ps of it from the delay cell. The other six sit
on the input ports, and they are more than one-corner timing asks: at the fast corner alone the path from
``word[0]`` to ``u_word0`` keeps 460 ps of hold slack, 260 ps of it from its delay cell. The flow loads both
corners in one session, where a divided clock's latency mixes the corners, and it repairs hold that each
corner alone does not miss. The path from ixo_ovdff_1 ``u_in`` to D0 of the mux ``u_word0`` has no delay cell
and keeps 49 ps at the fast corner alone, the block's worst hold slack; the long hold of an overlap cell is
met there by its own CLK to Q (finding R5). The slacks here come from ``report_checks -path_delay min`` at the
fast corner alone on the same database.

``python3 -m ixolap.block.clocktree`` simulates the ``clk4`` tree in ngspice at the slow corner. The root buffer is
driven with the slew that STA gives at its output, and the deck holds the kit buffers, the full RC of the
clock nets from the SPEF and every ixolap sink from its extracted netlist. It fails when an insertion delay or
a slew at a CLK pin differs from STA's by more than 25% (at least 10 ps for the delay and 5 ps for the slew),
when the slower of the two edges differs, or when the skew differs by more than 10 ps. In the same run as
the figures above, ngspice gave rising insertion delays of 226 to 228 ps against STA's 241 to 244 ps, slews of
52 to 56 ps against 58 to 61 ps, and a skew of 1.6 ps against 5.8 ps between the late and early insertion
delays. The report of ``block/report.tcl`` holds rising clock arrivals
only, so the falling insertion delays are printed but not compared.

Not checked here
----------------

signoff's routed check and ``python3 -m ixolap.block.check`` don't judge antennas (the flow's own check found
none), metal density or IR drop. The SPEF comes from the flow's one RC corner and is used at both corners.
