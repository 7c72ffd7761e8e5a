.. ============================================================================
.. row_sets.rst  --  the central cells built in both row sets
.. ============================================================================

Central cells in both row sets
==============================

A cell's description names its row set. The first set puts Metal1 rows at the
pitch from both contact rows with the gate pads on rows 2 and 4, so a strip
takes NMOS up to 610 nm and PMOS up to 1090 nm. The second set puts its pads
just above the kit's widest NMOS, so a strip takes NMOS up to 740 nm and PMOS
up to 1160 nm, which holds the kit's X1 widths of the template (740 nm and
1120 nm). CGEN_X1, MUX2_TG_X1, XOR2_TG_X1 and FA_MIR_X1 are described in the
first set. Each was built in both sets here, so that a cell's set can be chosen
by its specification rows, then by width, then by strength. Effort is CP-SAT
deterministic time on one worker with a fixed seed, in units.

1. Builds
---------

Each set was built in a copy of the tracked sources of commit 85ed903 made by
``tools/row_sets.sh`` (``build/sets/first`` and ``build/sets/second``), with
the Python environment and one plafa binary linked into both. The binary was
built from 85ed903 (sha256 ``c56edeba...a58595``). The first set was built
from the unchanged cells, because the build logs of the main tree predate the
row-set line. Its layouts match the committed LEF views and the main tree's
last GDS byte for byte, so the committed typical Liberty is the first set's.

The second set's cells are written by ``tools/row_set_variant.py``. Each
variant's description names the second set and leaves out its
``[[unproved]]`` cuts, which name placements of the first set. Its CDL sets
every device at its strip's first-set limit, read from the row-set line of the
first-set log, to the template's width. The table below gives the devices
widened.

.. list-table::
   :header-rows: 1

   * - Cell
     - NMOS 610 to 740 nm
     - PMOS 1090 to 1120 nm
     - Devices kept
   * - CGEN_X1
     - MN_CI, MN_P, MN_O
     - MP_G, MP_CI, MP_O
     - MN_G 420 nm, MP_P 800 nm
   * - MUX2_TG_X1
     - MN_T0, MN_T1, MN_O
     - MP_O
     - MN_SI, MN_B 420 nm, MP_SI, MP_T0, MP_T1, MP_B 840 nm
   * - XOR2_TG_X1
     - MN_T0, MN_T1, MN_O
     - MP_O
     - MN_AI, MN_BI 420 nm, MP_AI, MP_BI, MP_T0, MP_T1 840 nm
   * - FA_MIR_X1
     - all 14
     - all 14
     - none

The runs are listed below in the order they were made, from the worktree
root. Each plafa build ran as one process, at most two at a time, and
characterisation ran on two jobs. The first two commands were an earlier
revision of ``tools/row_sets.sh`` whose copy and build steps are those of the
committed one, and the first was stopped after CGEN_X1.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
   * - First set, CGEN_X1
     - ``tools/row_sets.sh first --cells-only CGEN_X1 FA_MIR_X1 MUX2_TG_X1 XOR2_TG_X1``
   * - Second set, CGEN_X1
     - ``tools/row_sets.sh second --logs build/sets/first/build/logs --cells-only CGEN_X1``
   * - First set, other cells
     - ``tools/row_sets.sh first --cells-only MUX2_TG_X1 XOR2_TG_X1 FA_MIR_X1``
   * - Second set, other cells
     - ``tools/row_sets.sh second --logs build/sets/first/build/logs --cells-only FA_MIR_X1 MUX2_TG_X1 XOR2_TG_X1``
   * - Second set, extraction, characterisation and Liberty of the built cells
     - ``tools/row_sets.sh second --views-only`` (``make views CELLS=CGEN_X1 JOBS=2`` in the copy)
   * - Tables of sections 2 and 3
     - ``.venv/bin/python tools/row_set_report.py --cells CGEN_X1 MUX2_TG_X1 XOR2_TG_X1 FA_MIR_X1
       --set first build/sets/first/build/logs views/lib build/sets/first/solver/limits.toml
       --set second build/sets/second/build/logs build/sets/second/build/views/lib
       build/sets/second/solver/limits.toml --kit-lib
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
       --run "tools/row_sets.sh on commit 85ed903" --out build/sets/row_sets_table.rst``

The Makefile's ``sets`` target chains the second-set steps and the tables
from the main tree's own build logs and committed Liberty. It was not run
here, because the main tree's logs had no row-set line.

2. Cells in both sets
---------------------

.. the tables of sections 2 and 3 were written by tools/row_set_report.py, last command of section 1

The table below gives each cell in each row set. Delays are the typical
Liberty's cell_rise and cell_fall at 0.0966 ns input slew and 0.0234 pF load,
the point of the Verilog models, and the worst arc is the largest of them over
every arc.

.. list-table::
   :header-rows: 1

   * - Cell
     - Set
     - Width (sites)
     - Area (um2)
     - Effort over every try / cap (units)
     - Worst delay (ps)
     - Worst arc
     - Result
   * - CGEN_X1
     - first
     - 7
     - 12.701
     - 70.1 / 150
     - 190.5
     - G to CO, fall
     - built
   * - CGEN_X1
     - second
     - 7
     - 12.701
     - 55.9 / 600
     - 182.2
     - G to CO, fall
     - built
   * - MUX2_TG_X1
     - first
     - 9
     - 16.330
     - 2.81 / 12
     - 224.5
     - S to X, rise
     - built
   * - MUX2_TG_X1
     - second
     - -
     - -
     - 395 / 600
     - -
     - -
     - not built: the whole grid with access points of attempt 0 reached its limit of 150 units (NOT_SOLVED), which ends the build (reached: placement attempts 1; widths from the placement model 9 sites; largest crossing 4 of 5 Metal1 rows)
   * - XOR2_TG_X1
     - first
     - 8
     - 14.515
     - 1.81 / 10
     - 195.9
     - B to X, fall
     - built
   * - XOR2_TG_X1
     - second
     - -
     - -
     - 0.614 / 600
     - -
     - -
     - not built: XOR2_TG_X1: rule checker: 4 violations, first M1.b at (1.522, 3.027) um: 0.085 < 0.180 (reached: placement attempts 1; widths from the placement model 8 sites; largest crossing 4 of 5 Metal1 rows)
   * - FA_MIR_X1
     - first
     - 18
     - 32.659
     - 47.1 / 100
     - 296.8
     - A to S, rise
     - built
   * - FA_MIR_X1
     - second
     - -
     - -
     - 63 / 600
     - -
     - -
     - not built: the placement model of attempt 0 reached its limit of 63 units (NOT_SOLVED), which ends the build (reached: placement attempts 1; no placement solved)

3. Carry path against the kit
-----------------------------

The table below gives FA_MIR_X1's worst CI to CO delay against the kit
chain's, which is sg13g2_mux2_1's data input to X at the same slew and load,
an exact grid point of its table.

.. list-table::
   :header-rows: 1

   * - Path
     - Liberty
     - Worst delay (ps)
     - Edge
     - Against the kit
   * - FA_MIR_X1 CI to CO, first set
     - ``views/lib/FA_MIR_X1__typ_1p20V_25C.lib``
     - 221.5
     - fall
     - 1.08
   * - sg13g2_mux2_1 A1 to X (worse of A0 and A1)
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
     - 204.4
     - fall
     - 1.00

4. Study limits
---------------

The second set's effort caps were raised to 600 units a cell, because the
variants' efforts were unknown. The first set's caps are 150, 12, 10 and 100
units for CGEN_X1, MUX2_TG_X1, XOR2_TG_X1 and FA_MIR_X1. The per-model limits
of ``solver/limits.toml`` were kept in both sets. The table below gives every
model of the second set that reached its limit.

.. list-table::
   :header-rows: 1

   * - Key
     - Limit (units)
     - Model
     - Outcome
   * - ``route_CGEN_X1``
     - 7.5
     - windows at 6 sites
     - NOT_SOLVED at 7.93, as in the first set; the whole grid then proved the placement unroutable
   * - ``route_MUX2_TG_X1``
     - 8.8
     - windows at 9 sites
     - NOT_SOLVED at 8.80; the build went on to the whole grid
   * - ``relax_MUX2_TG_X1``
     - 150
     - whole grid without access points at 9 sites
     - NOT_SOLVED, so it proves nothing
   * - ``whole_MUX2_TG_X1``
     - 150
     - whole grid with access points at 9 sites
     - NOT_SOLVED, which ends the build
   * - ``place_FA_MIR_X1``
     - 63
     - placement
     - NOT_SOLVED, which ends the build

CGEN_X1 spent 55.9 units in the second set, within its first-set cap of 150.
MUX2_TG_X1 spent 395 units before its build ended, far over its first-set cap
of 12, so under that cap it would have ended with the cap spent instead.

5. Cells that did not build
---------------------------

FA_MIR_X1 found no placement in the second set. Its first-set arrangement has
6 nets and supply straps crossing one boundary against the first set's 6
Metal1 rows, and the second set has 5 rows outside its pads. Within
``place_FA_MIR_X1`` (63 units) the placement model neither found a placement
nor proved that none exists, so the result is not a proof.

MUX2_TG_X1 placed at 9 sites in the second set, its largest crossing 4 of 5
rows, in the column order that the first set's description cuts as its second
unproved placement (``MP_SI'/MN_SI' MP_T0'/MN_T1' MP_T1/MN_T0 MP_B/MN_B
MP_O'/MN_O'``). The variant leaves that cut out. The windows and their three
repairs found no routing, the relaxation reached its limit without an answer,
and the whole grid with access points reached its 150-unit limit without an
answer, the outcome that the first set's description records for that order.
A whole-grid model at its limit ends the build instead of cutting the
placement, so no other placement was tried.

XOR2_TG_X1 placed at 8 sites in the second set, and its placed devices failed
plafa's rule checker before routing (four M1.b violations, 85 nm against
180 nm). The rail-side gate pads of MP_T0 and MP_T1 (Metal1 from y = 3070 to
3380 nm) stand 85 nm above the Metal1 of the diffusion contacts below them,
which sit on the second set's contact row at 2810 nm (Metal1 from 2635 to
2985 nm). In the first set the same diffusion (2240 to 3080 nm) is contacted
on the row at 2670 nm, whose Metal1 ends at 2845 nm, 225 nm clear of the pad.
The second set's rows under a rail-side pad are not kept M1.b clear of it,
which is a fault of plafa's second set rather than a limit of the cell.

6. Choice of set
----------------

Only CGEN_X1 built in both sets. Its width is 7 sites in both, and the second
set's wider devices lower its worst typical delay from 190.5 ps to 182.2 ps
(G to CO, fall), so by width and then strength the second set is the one to
choose for it, unless its specification rows say otherwise. MUX2_TG_X1,
XOR2_TG_X1 and FA_MIR_X1 stay in the first set until their second-set builds
succeed.
