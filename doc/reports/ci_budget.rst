.. ============================================================================
.. ci_budget.rst  --  characterisation cost and CI time
.. ============================================================================

CI budget and characterisation cost
===================================

Every CI run rebuilds the cells, extracts them with ``signoff extract``,
characterises them with ngspice and signs them off. This report gives the
measured cost of each stage and projects it to a two-core machine. The
figures come from two runs on the 8-core development machine:

* the characterisation run: ``make views JOBS=8`` on commit 51de58e's
  sources, with nothing else running;
* the CI run: ``.ci/run`` in a fresh clone of commit 51de58e with an empty
  HOME. A signoff run of the same commit on 4 cores (5.9 minutes) overlapped
  its install and build stages, so those two stages read long.

1. Characterisation
-------------------

Each cell and corner takes one screening deck (every sensitising side state
of every arc at the centre point), one capacitance deck, one leakage deck and
one table deck for each arc. A table deck holds 36 instances, or 72 where the
rise and fall edges are slowest in different side states. The table below
gives the measured cost of the characterisation run, in core-seconds of the
ngspice processes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Decks
     - Table instances
     - Core (s)
     - Core a table instance (s)
   * - CGEN_X1
     - typ_1p20V_25C
     - 6
     - 108
     - 28.6
     - 0.247
   * - CGEN_X1
     - slow_1p08V_125C
     - 6
     - 108
     - 28.4
     - 0.244
   * - MUX2_TG_X1
     - typ_1p20V_25C
     - 7
     - 180
     - 64.0
     - 0.341
   * - MUX2_TG_X1
     - slow_1p08V_125C
     - 7
     - 144
     - 48.7
     - 0.321
   * - XOR2_TG_X1
     - typ_1p20V_25C
     - 7
     - 144
     - 48.3
     - 0.326
   * - XOR2_TG_X1
     - slow_1p08V_125C
     - 7
     - 144
     - 43.5
     - 0.292

The six cells and corners took 261.5 core-seconds and 47.4 s of wall time on
8 slots. The screening, capacitance and leakage decks take 1.3 to 2.5
core-seconds a cell and corner, so the table decks are the cost, at about
0.03 core-seconds for each device of each instance. Two choices of the step
control set that rate: reltol 1e-4 with trtol 0.15 holds every crossing
within 0.5 ps of a 1 ps fixed-step run, and a 1 ns step ceiling in place of
0.1 ns cut a table deck's cost by 29%.

2. CI stages
------------

The table below gives each stage of the CI run as ``tools/stage.sh`` printed
it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - Core (s)
     - What runs
   * - apt
     - 3.7
     - 3.5
     - apt-get of make and patch
   * - install
     - 67.7
     - 185.3
     - Python environment, cargo build of plafa
   * - build
     - 905.2
     - 1215.5
     - three cells in parallel; the routing solve of XOR2_TG_X1 runs alone on
       one core for most of it
   * - views
     - 50.9
     - 282.2
     - extraction, characterisation, Liberty and Verilog
   * - unit-tests
     - 74.4
     - 127.1
     - cargo test and pytest
   * - study
     - 90.3
     - 252.9
     - placement against exhaustive search, 43 cases
   * - signoff
     - 355.0
     - 572.9
     - every check of ``signoff/core.toml`` and three faults; the mux_swap
       fault rebuilds MUX2_TG_X1

The whole run took 25.8 minutes.

3. Two-core projection
----------------------

A stage on two cores is taken to last the larger of half its core-seconds
and its wall time on eight cores, which bounds its serial parts. The largest
serial parts are the routing solve of XOR2_TG_X1 (394 units of solver work,
905 s in this run) in the build, and the mux_swap fault's rebuild of
MUX2_TG_X1 (115 units) in the sign-off. The table below gives the projection
for CI as it is built now.

.. list-table::
   :header-rows: 1

   * - Stage
     - On 8 cores, measured (min)
     - On 2 cores, projected (min)
   * - apt
     - 0.1
     - 0.1
   * - install
     - 1.1
     - 1.5
   * - build
     - 15.1
     - 15.1
   * - views
     - 0.8
     - 2.4
   * - unit-tests
     - 1.2
     - 1.2
   * - study
     - 1.5
     - 2.1
   * - signoff
     - 5.9
     - 5.9
   * - total
     - 25.8
     - 28.3

The projected two-core total of CI as built is 28.3 minutes, under the
60-minute limit.

4. The full library
-------------------

The eleven cells of the release will cost far more to characterise than the
three built now, because the adders and the compressor have three to six
times the devices and more arcs. The estimate below counts one table deck
for each arc (input, output and sense), 72 instances where the two edges
take different side states, both corners and the measured 0.03
core-seconds a device and instance.

.. list-table::
   :header-rows: 1

   * - Cells
     - Arcs a corner
     - Devices a cell
     - Core (min), both corners
   * - CGEN_X1, MUX2_TG_X1, XOR2_TG_X1 (measured)
     - 11
     - 8 to 10
     - 4.4
   * - FA_MIR_X1, FA_MIR_X2, FA_TG_X1
     - 27
     - 20 to 32
     - 38
   * - FA_SRPL_X1
     - 30 (15 pairs of an input and its complement)
     - 24
     - 39
   * - HA_X1, XNOR2_TG_X1, MAJI_X1
     - 13
     - 10 to 14
     - 8
   * - COMP42_X1
     - about 25
     - about 56
     - 77
   * - total
     - about 106
     -
     - about 166

On two cores that is about 83 minutes for characterisation alone, so the
full library is over the 60-minute limit, and ``todo:budget:ci_two_cores``
stays open with these figures. The cheapest measurement forms that remain,
before any check is left out, are these: one table deck for all arcs that
switch the same input in the same side state (an adder's A to S and A to CO
come from the same instances), one deck for an input and its complement in
FA_SRPL_X1, and a settling window set from the screening run instead of the
fixed 25 ns.
