.. ============================================================================
.. core_block.rst  --  core block in its first form against its kit twin
.. ============================================================================

Core block, first form
======================

The core block in its first form is an 8-bit adder: XOR2_TG_X1 forms each
bit's propagate and sum, sg13g2_and2_1 its generate and CGEN_X1 its carry.
The lower four bits ripple, the upper four are computed for both carry-ins,
and MUX2_TG_X1 selects the upper sum bits and the carry-out. It holds 20
XOR2_TG_X1, 12 CGEN_X1, 5 MUX2_TG_X1, 8 sg13g2_and2_1 and one sg13g2_tielo and
sg13g2_tiehi. Its twin is the same netlist with sg13g2_xor2_1, sg13g2_a21o_1
and sg13g2_mux2_1 in place of the project's cells. Both netlists were
simulated against a + b + ci over all 2^17 input vectors (``tests/block``).

Both go through OpenROAD-flow-scripts on the ihp-sg13g2 platform from the
same configuration (``block/flow.mk``): the netlist is taken unsynthesised,
the die is 141 by 145 um with a 100.32 by 102.06 um core so that the
platform's power grid runs unedited, the tracks come from
``tech/make_tracks.tcl``, the project's cells are marked do-not-touch before
floorplan, fill is plain fill and OR_SEED is 42. Timing uses a virtual clock
of 2.5 ns with 0.5 ns of input and output delay on every port.

The cell figures of Section 1 come from ``make block`` in the development tree
of commit 99dce31, with the cells built by ``make cells`` from the same
sources; the CI runs of 99dce31 and 28a0676 (``.ci/run`` in fresh clones) gave
the same cells and block figures, and signoff's routed check passed in both.
The cells were then rebuilt with the placement and routing models of issue 10
(width alone, an arrangement stage, one windowed flow a net, a converging
router) at the same widths and bounds; Section 2 gives the block on those
cells, from ``make block`` on the working tree of that change (``af7f036``
and its uncommitted changes, the tree the generation report names).

1. Cells
--------

Every pin of the three cells now has two access points, each an undrawn Via1
with a 0.6 um Metal2 run along its track, and a bound on horizontal Metal2.
The table below gives each cell before (the commit before this work) and
after, against the kit cell that the twin puts in its place.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites before
     - Sites after
     - Area after (um2)
     - Kit cell (sites)
     - Horizontal Metal2 used / bound
     - Fewest access tracks before / after
     - Routing effort before / after (units)
   * - CGEN_X1
     - 6
     - 7
     - 12.70
     - sg13g2_a21o_1 (7)
     - 0 / 0
     - 0 / 2
     - 4.63 / 50.1
   * - MUX2_TG_X1
     - 9
     - 11
     - 19.96
     - sg13g2_mux2_1 (10)
     - 4 / 4
     - 0 / 2
     - 115.1 / 51.5
   * - XOR2_TG_X1
     - 8
     - 11
     - 19.96
     - sg13g2_xor2_1 (8)
     - 5 / 8
     - 0 / 2
     - 393.8 / 107.4

The access tracks before were counted by ``tools/access_tracks.py`` on the
LEFs of that commit, whose pins without a track (CGEN_X1/CI, MUX2_TG_X1/A0,
A1 and X, XOR2_TG_X1/A, B and X) were the ones that OpenROAD's pin-access
step rejected. CGEN_X1 at 6 sites is proved unroutable over the whole grid in
every build (34.3 units of work, with no horizontal Metal2), and the same
arrangement routes one site wider, so its 7 sites are proved. MUX2_TG_X1 and
XOR2_TG_X1 found no routing at 8 to 10 sites within the repair and routing
limits in development runs, so both carry a floor of 11 sites in their
descriptions, which the build log marks as not proved. The routing effort
after is the sum over every window and whole model that CP-SAT solved for the
cell: for CGEN_X1 the two 6-site proofs (9.8 and 34.3 units) and the 7-site
routing (5.9), and for XOR2_TG_X1 two windows proved infeasible and the one
that routed. The widths are a pending row of the sign-off
(``todo:cell:tg_area``). After the rebuild of issue 10 the router converges on
all three cells and CP-SAT confirms its routing in 2.45, 2.91 and 1.78 units
(generation report); CGEN_X1's 7 sites now stand on a floor in its
description, backed by a development run that proved its only 6-site
placement unroutable over the whole grid.

Each bound is the lowest that routed in the development runs. CGEN_X1 routes
with no horizontal Metal2 at all. MUX2_TG_X1 routed with a bound of 4 and
found no routing in its first repair window within the limit with a bound of
3. XOR2_TG_X1 uses 5 of its bound of 8, but with the bound set to 5 or 4 the
first repair window reached its 180-unit limit without a routing, and those
runs were stopped there.

2. Block against its twin
-------------------------

Both blocks routed with no detailed-routing violation and no DRT-0073. The
table below compares them at the typical corner, as OpenSTA reports them
after routing with the parasitics the flow extracts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Core block
     - Kit twin
   * - Standard-cell area (um2)
     - 738.5
     - 620.5
   * - Routed wire length (um)
     - 1674
     - 1773
   * - Worst path
     - b[0] to s[5]
     - b[0] to s[5]
   * - Worst path arrival (ns)
     - 1.5176
     - 1.4956
   * - Slack at 2.5 ns (ns)
     - 0.4824
     - 0.5044
   * - Detailed-routing violations
     - 0
     - 0
   * - Flow wall time (s)
     - 67
     - 58

The standard-cell areas were worked a second time as the sum of the LEF
sizes over each routed netlist (fill cells left out): 738.46 and 620.52 um2,
within 0.001% of the flow's figures. The wire length was worked again as the
sum of the centre lines of the routed segments in each DEF, as the detailed
router counts it: 1674.9 and 1774.0 um, within 0.06%. ``block/summary.py``
makes both checks in every run and fails past 0.5% for area and 2% for wire
length.

The project's cells make the block 19% larger than its twin, because the
transmission-gate cells are wider than the kit cells they replace. The worst
path is 22 ps slower and the wire 6% shorter; before the rebuild of issue 10
the worst path was 1.4844 ns, 11 ps faster than the twin, with 1571 um of
wire. The worst path runs through
the Liberty tables of the project's cells, which assume ideal input ramps;
the transistor-level study of routed paths comes with the full form of the
block (``todo:study:block_critical_path``).
