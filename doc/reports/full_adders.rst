.. ============================================================================
.. full_adders.rst  --  where FA_MIR_X1 and FA_SRPL_X1 stand
.. ============================================================================

Full adders
===========

FA_MIR_X1 and FA_SRPL_X1 both place, and their widths are proved under the
placement model. FA_MIR_X1 also routes when its arrangement is drawn one site
wider than proved, and is built by ``make cells`` and signed off in
``signoff/core.toml``; its build figures are in the generation report.
FA_SRPL_X1 did not route in the first row set; it routes in the second and
is built and signed off there (Section 4). The figures of Sections 1 to 3 come from
development runs of ``plafa build`` on the working tree of issue 10 (commit
``af7f036`` and its uncommitted changes, then ``33984e5`` and its uncommitted
changes for the widened runs), with the placement and routing code as
committed; the runs differ only in the description values named in each
table. Effort is CP-SAT deterministic time on one worker, in units.

1. Placement
------------

Both placement models prove their width with the width as the only
objective. The table below gives the proofs against the kit chain that the
architecture compares them with (sg13g2_xor2_1, sg13g2_xor2_1 and
sg13g2_mux2_1, 26 sites and 47.2 um2).

.. list-table::
   :header-rows: 1

   * - Cell
     - Placement model (variables / rows)
     - Width proved (sites)
     - Area at that width (um2)
     - Proof effort (units)
     - Largest crossing / Metal1 rows
   * - FA_MIR_X1
     - 3632 / 16124
     - 17
     - 30.84
     - 20.9
     - 6 / 6
   * - FA_SRPL_X1
     - 2916 / 13788
     - 19
     - 34.47
     - 49.9
     - 6 / 6

Three rows were measured on the same LP files and left out, because they
slowed the proofs: the row tying the summed spans to the rows times the
columns (FA_MIR_X1 31.5 units with it, 10.7 without; FA_SRPL_X1 72.5 and
54.4), and a row that let a diffusion break take its strip's contact row
(FA_SRPL_X1 did not close within 12 minutes). These measurements were made
before an error in the crossing count of shared inner nodes was mended, and
the proofs above after it. The width is the least under the crossing bound,
not the least routable width (``todo:plafa:crossing_bound_valid``).

2. Routing
----------

FA_MIR_X1 routes at 18 sites, its 17-site arrangement kept and centred one
site wider (``widen = 1``): the router converges and CP-SAT confirms its
routing in 6.1 units, with horizontal Metal2 bounds of 40, 30 and 24 (using
29, 24 and 23 pitches) and 20 (19 used), and with 16 the router ended 2 nodes
short. The description sets 20. Two extra sites
also routed (19 sites, 22 pitches at a bound of 40). One extra site shifts
every column by 240 nm against the Metal2 tracks, so these runs do not show
that the room at the cell's end alone made the difference. At 18 sites the
cell is 32.66 um2, against 47.2 um2 for the kit chain.

In ``signoff run signoff/core.toml`` on the same tree FA_MIR_X1 passed drc,
lvs, pex, lef, original, abutment, liberty, logic and arcs. The routed check
stays open for it, because the core block's first form holds no full adder
(``core:routed:uses/FA_MIR_X1``). The first characterisation gave three energy
arcs at about twice the figure of the arcs check: where an input switches
both outputs, the whole energy of the event was written on each output. Each
output now takes an equal share of an event in which several switch
(``char/characterise.py``, tested on a full adder's function).

The table below gives the attempts at the proved widths and floors. The
arrangement limit is 20 units unless named; the router is the committed
negotiated-congestion router with 16 seeds of 400 iterations.

.. list-table::
   :header-rows: 1

   * - Cell and setting
     - Routing model (variables / rows)
     - Router, nodes left
     - CP-SAT from the router's hint
   * - FA_MIR_X1, Metal2 bound 40, windows of 3 columns
     - 31718 / 220837
     - 2 (cob's via pad against CO's wire at the output inverter)
     - repair stages infeasible in 0.01, 5.1 and 2.8 units; in an earlier
       run on the same placement, before the last router change, the
       windowed model reached its 300-unit limit from a hint that broke one
       row
   * - FA_MIR_X1, the same with an arrangement limit of 80
     - 32518 / 237885
     - 2 (cob's gate pad against CO's wire beside it)
     - first repair stage infeasible in 0.01 units; stopped
   * - FA_MIR_X1, a floor of 18 sites
     - 34535 / 252613
     - 8
     - not finished
   * - FA_SRPL_X1, Metal2 bound 40, windows of 3 columns
     - 39110 / 465690
     - 15
     - repair stages infeasible or at their 100-unit limits
   * - FA_SRPL_X1, a floor of 20 sites
     - 36477 / 396491
     - 9
     - repair stages infeasible in 0.02, 12.9 and 5.7 units; not finished

Before the arrangement counted columns, FA_MIR_X1 with a Metal2 bound of 16
and windows of 2 columns (27190 variables, 169190 rows) left 6 nodes and its
repair reached its limit, and FA_SRPL_X1 (33134 variables, 345790 rows) left
18. The conflicts that remain are of two kinds. In FA_MIR_X1 the output
inverters stand at the cell's end, where the drain wire of an inverter cannot
pass its own gate pad on the pad row and no Metal2 track is left beyond the
edge keep-out. In FA_SRPL_X1 the NMOS pass network has its contacts on row 0
only and its gate pads on rows 2 and 4, so most nets must climb to Metal2,
while its nine pins need eighteen access points with runs on eighteen tracks.
FA_SRPL_X1 drawn one and two sites wider than proved left 17 and 12 nodes.
A poly pad beside a narrow diffusion (``todo:plafa:pad_beside_diffusion``)
would take FA_MIR_X1 back to its proved width. FA_SRPL_X1 routes in the
second row set (Section 4).

4. FA_SRPL_X1 in the second row set
===================================

In the second row set every pass and carry NMOS of FA_SRPL_X1 is 0.74 um wide
and has contact rows 0 and 1, and the gate pads sit on rows 1.44 and 1.92 um
with no free row between them. The latch NMOS stays 0.30 um (FA_SRPL_X1
latch NMOS width report). The development runs of ``plafa build`` on the
working tree of issue 17, with a study limits file that raised the cell's
cap and placement limit, gave the results in the table below. Every run drew
the same placement; the routing effort was 6.09 to 6.13 units wherever the
router converged.

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 30

   * - Description values
     - Sites
     - Router
     - Result
   * - floor 21, latch NMOS 0.74 um, Metal2 bound 40
     - 21
     - converged, seed 1
     - one same-net M1.b corner of 0.155 um left by the notch fill, which
       now closes corners (``draw::tests``)
   * - floor 21, latch NMOS 0.64 or 0.30 um, Metal2 bound 40
     - 21
     - converged, seeds 2 and 4
     - built, checker clean, 37 and 23 of 40 horizontal pitches
   * - floor 20, Metal2 bound 40
     - 20
     - converged, seed 3
     - built, 36 of 40 horizontal pitches, 19 of 19 Metal2 tracks; drc,
       abutment, lvs, pex, lef and original of ``signoff run`` pass
   * - floor 20, Metal2 bound 36, 25, 22 or 20
     - 20
     - converged, seeds 1 to 11
     - built; at bound 20, 16 pitches and 17 of 19 tracks
   * - floor 20, Metal2 bound 16
     - 20
     - 1 node left at best
     - windows at their limit and repair stages infeasible; the relaxation
       without access points reached its 150-unit limit and the whole grid
       with them its 300-unit limit, both with no answer, so 16 is not
       shown unroutable
   * - floor 19
     - none
     - not reached
     - the placement model reached its 100-unit limit without deciding
       19 sites

FA_SRPL_X1 is therefore built at 20 sites with a Metal2 bound of 20, the least
bound tried that routed, and a
floor of 20 sites that is not a proof: a review probe of the second set ran
the placement model without a floor for 400 units and ended with 20 sites
found and a bound of 19 (``todo:place:FA_SRPL_X1``).
