.. ============================================================================
.. srpl_latch.rst  --  FA_SRPL_X1 latch NMOS width in the second row set
.. ============================================================================

FA_SRPL_X1 latch NMOS width
===========================

The sum outputs S and S_N of FA_SRPL_X1 are driven by an NMOS pass network and
held by two cross-coupled inverters (FA_SRPL_X1 cell document, Section 2). In the
second row set every NMOS of the pass network (MN_X*, MN_Y*, MN_S*, MN_T*) and
of the carry (MN_C*) is 0.74 um wide, the kit's X1 NMOS width, which gives it
two contact rows. The PMOS keep the widths of the schematic, so the latch
PMOS MP_L0 and MP_L1 stay at 0.40 um. This report chooses the width of the
latch NMOS MN_L0 and MN_L1, which is 0.30 um in the schematic. In this row set
an NMOS of 0.64 um or more has two contact rows and a narrower one has one.

The figures come from ``make srpl-latch`` (``python3 bench/fa_srpl_latch.py
--jobs 3``) run at commit ``4bbda8d`` on a clean tree, which wrote its decks,
waveforms and results to ``build/bench/latch/4bbda8d``. The 17 decks ran three
at a time, each ngspice process on one thread, in 3 minutes 26 seconds.

1. Bench
--------

The bench simulates the schematic with the kit's device models. Junction
areas are those the model derives from each device's width, since the cell
has no layout and no extracted netlist. The conditions are listed in the table
below.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Corners
     - slow: mos_ss, 1.08 V, 125 C; typical: mos_tt, 1.2 V, 25 C
   * - Inputs
     - each of the six pins (A, A_N, B, B_N, CI, CI_N) driven by its own
       sg13g2_inv_1 from the kit, fed with a 100 ps ramp of the opposite
       sense, so both senses of an input switch together through identical
       drivers
   * - Loads
     - 3 fF on each of S, S_N and CO
   * - Sequence
     - 57 vectors of 5 ns that take every one of the 56 ordered pairs of the
       8 input vectors once
   * - Settled level
     - read 0.1 ns before the end of each vector, against the srpl_high and
       srpl_low limits of the specification
   * - Delay
     - 50% of the last switching input pin, true or complement, to the last
       50% crossing of the output in its vector
   * - Settling
     - the same input edge to the output's last entry into the band of those
       limits
   * - Failed
     - outputs that do not cross 50% in the right sense, or do not settle,
       within their vector
   * - Glitch
     - largest departure from its rail of an output that holds its value,
       in % of VDD
   * - Power
     - mean supply current over the 56 transitions times VDD, for the cell
       and for its six drivers on a separate supply

The measurement code is covered by unit tests on made-up waveforms: the worst
pick with the worst value first and last, a missing vector, a garbled or
truncated raw file and a failed ngspice run must each raise, and an output
settled 0.01% of VDD short of the high limit fails.

2. Settled levels
-----------------

Every output took its logic value at the end of every vector at every width,
and every level lies within 0.02% of VDD of its rail. The pass network passes
a full low, so the low level of S and S_N hardly depends on the latch NMOS.
The table below gives the lowest settled high and the highest settled low of
each output at the slow corner.

.. list-table::
   :header-rows: 1

   * - MN_L0, MN_L1 (um)
     - S high (%)
     - S low (%)
     - S_N high (%)
     - S_N low (%)
     - CO high (%)
     - CO low (%)
   * - 0.15
     - 99.993
     - 0.0006
     - 99.993
     - 0.0006
     - 99.984
     - 0.0116
   * - 0.22
     - 99.993
     - 0.0006
     - 99.993
     - 0.0006
     - 99.984
     - 0.0116
   * - 0.30
     - 99.993
     - 0.0005
     - 99.993
     - 0.0006
     - 99.984
     - 0.0116
   * - 0.40
     - 99.993
     - 0.0005
     - 99.993
     - 0.0005
     - 99.984
     - 0.0116
   * - 0.50
     - 99.993
     - 0.0004
     - 99.993
     - 0.0004
     - 99.984
     - 0.0116
   * - 0.64
     - 99.993
     - 0.0003
     - 99.993
     - 0.0003
     - 99.984
     - 0.0116
   * - 0.74
     - 99.993
     - 0.0003
     - 99.993
     - 0.0003
     - 99.984
     - 0.0116

The table below gives the same levels at the typical corner.

.. list-table::
   :header-rows: 1

   * - MN_L0, MN_L1 (um)
     - S high (%)
     - S low (%)
     - S_N high (%)
     - S_N low (%)
     - CO high (%)
     - CO low (%)
   * - 0.15
     - 99.997
     - 0.0002
     - 99.997
     - 0.0003
     - 99.992
     - 0.0053
   * - 0.22
     - 99.997
     - 0.0003
     - 99.997
     - 0.0003
     - 99.992
     - 0.0053
   * - 0.30
     - 99.997
     - 0.0002
     - 99.997
     - 0.0002
     - 99.992
     - 0.0053
   * - 0.40
     - 99.997
     - 0.0002
     - 99.997
     - 0.0002
     - 99.992
     - 0.0053
   * - 0.50
     - 99.997
     - 0.0002
     - 99.997
     - 0.0002
     - 99.992
     - 0.0053
   * - 0.64
     - 99.997
     - 0.0001
     - 99.997
     - 0.0001
     - 99.992
     - 0.0053
   * - 0.74
     - 99.997
     - 0.0001
     - 99.997
     - 0.0001
     - 99.992
     - 0.0053

3. Delay, settling and power
----------------------------

No transition failed at any width. The delays are the worst over the 56
transitions, settling and glitch the worst of S and S_N, and the driver
column the worst delay from the middle of the drivers' input ramps to the last
switching pin. The table below
gives the figures at the slow corner.

.. list-table::
   :header-rows: 1

   * - MN_L0, MN_L1 (um)
     - S (ps)
     - S_N (ps)
     - CO (ps)
     - Settling (ps)
     - Glitch (%)
     - Driver (ps)
     - Failed
     - Cell (uW)
     - Drivers (uW)
   * - 0.15
     - 222.7
     - 220.9
     - 191.7
     - 397.1
     - 15.8
     - 90.3
     - 0
     - 1.772
     - 3.480
   * - 0.22
     - 228.5
     - 226.5
     - 191.7
     - 408.9
     - 15.8
     - 90.4
     - 0
     - 1.798
     - 3.494
   * - 0.30
     - 238.3
     - 236.0
     - 191.5
     - 424.6
     - 14.3
     - 91.0
     - 0
     - 1.847
     - 3.549
   * - 0.40
     - 251.1
     - 248.4
     - 191.2
     - 444.5
     - 13.6
     - 92.0
     - 0
     - 1.912
     - 3.629
   * - 0.50
     - 264.1
     - 260.9
     - 190.8
     - 464.5
     - 13.1
     - 92.9
     - 0
     - 1.978
     - 3.713
   * - 0.64
     - 282.0
     - 278.4
     - 190.4
     - 492.7
     - 12.6
     - 94.2
     - 0
     - 2.070
     - 3.830
   * - 0.74
     - 294.7
     - 290.7
     - 190.1
     - 512.5
     - 12.3
     - 95.0
     - 0
     - 2.135
     - 3.914

The table below gives the same figures at the typical corner.

.. list-table::
   :header-rows: 1

   * - MN_L0, MN_L1 (um)
     - S (ps)
     - S_N (ps)
     - CO (ps)
     - Settling (ps)
     - Glitch (%)
     - Driver (ps)
     - Failed
     - Cell (uW)
     - Drivers (uW)
   * - 0.15
     - 135.7
     - 135.2
     - 116.8
     - 249.4
     - 16.1
     - 68.9
     - 0
     - 2.178
     - 4.405
   * - 0.22
     - 139.1
     - 138.4
     - 116.8
     - 256.9
     - 15.9
     - 68.9
     - 0
     - 2.208
     - 4.421
   * - 0.30
     - 145.0
     - 144.5
     - 116.5
     - 267.0
     - 14.6
     - 69.6
     - 0
     - 2.269
     - 4.493
   * - 0.40
     - 152.8
     - 152.5
     - 116.0
     - 279.3
     - 14.1
     - 70.5
     - 0
     - 2.350
     - 4.596
   * - 0.50
     - 160.6
     - 160.5
     - 115.5
     - 292.3
     - 13.7
     - 71.4
     - 0
     - 2.433
     - 4.703
   * - 0.64
     - 171.6
     - 171.5
     - 114.9
     - 309.8
     - 13.2
     - 72.6
     - 0
     - 2.547
     - 4.853
   * - 0.74
     - 179.4
     - 179.2
     - 114.6
     - 322.4
     - 12.8
     - 73.4
     - 0
     - 2.629
     - 4.959

The worst edge of S and S_N is a rising one at every width (S from 101 to 001,
S_N from 100 to 000 at the slow corner, as A, B, CI). The pass network pulls
that node up through an NMOS while the latch NMOS on the node is still held
on by the opposite node, so each step up in the latch NMOS slows it, by 56.4 ps
(24%) from 0.30 to 0.74 um at the slow corner. CO is a static gate outside the
latch and moves by at most 2.2 ps. A wider latch NMOS only narrows the glitch
of a held output, the dip of S or S_N while inputs of both senses cross (for
example 100 to 001), from 14.3% to 12.3% of VDD at the slow corner.

4. Latch PMOS
-------------

The latch PMOS was swept as information, at the slow corner with the latch
NMOS at 0.30 um. Every level lay within 0.02% of VDD of its rail and no
transition failed. The table below gives the timing and power.

.. list-table::
   :header-rows: 1

   * - MP_L0, MP_L1 (um)
     - S (ps)
     - S_N (ps)
     - CO (ps)
     - Settling (ps)
     - Glitch (%)
     - Driver (ps)
     - Failed
     - Cell (uW)
     - Drivers (uW)
   * - 0.30
     - 235.2
     - 233.1
     - 191.5
     - 463.0
     - 16.1
     - 90.9
     - 0
     - 1.739
     - 3.522
   * - 0.40
     - 238.3
     - 236.0
     - 191.5
     - 424.6
     - 14.3
     - 91.0
     - 0
     - 1.847
     - 3.549
   * - 0.50
     - 246.3
     - 243.9
     - 191.4
     - 407.9
     - 14.1
     - 91.2
     - 0
     - 1.960
     - 3.583
   * - 0.74
     - 280.3
     - 281.3
     - 191.4
     - 412.6
     - 13.8
     - 91.5
     - 0
     - 2.271
     - 3.683

The 0.40 um PMOS of the schematic stays. A narrower PMOS gains 3.1 ps on S
but loses 38.4 ps in settling and widens the glitch to 16.1% of VDD. A wider
one gains at most 16.7 ps in settling for 8.0 ps or more on S and 6% or more
of the cell's power.

5. Width chosen
---------------

The latch NMOS stays at 0.30 um. Every width settles within 0.02% of its rail
and switches in all 56 transitions at both corners, so the delay decides, and
0.30 um gives the least worst delay of S and S_N among the widths of the row
set (238.3 ps at the slow corner against 251.1 to 294.7 ps), with the shortest
settling and the least power.

The narrower 0.15 and 0.22 um save at most 15.6 ps but raise the glitch of a
held output from 14.3% to 15.8% of VDD, at or near the least width of the
kit's NMOS, so they are not taken. At 0.30 um the latch NMOS has one contact
row. Should the routing of FA_SRPL_X1 need two, the 0.64 um device costs
43.7 ps (18%) on S at the slow corner and 12% of the cell's power.

The recommended device lines of the latch are given below. The pass and carry
NMOS take ``w=740n`` in the same row set.

::

   * swing-restoring latch: NMOS 0.30 um, fastest of the second row set sweep
   MN_L0 S S_N VSS VSS sg13_lv_nmos w=300n l=130n m=1 ng=1
   MP_L0 S S_N VDD VDD sg13_lv_pmos w=400n l=130n m=1 ng=1
   MN_L1 S_N S VSS VSS sg13_lv_nmos w=300n l=130n m=1 ng=1
   MP_L1 S_N S VDD VDD sg13_lv_pmos w=400n l=130n m=1 ng=1

6. Limits of the figures
------------------------

The figures are of the schematic, without wiring parasitics, and of the slow
and typical corners only. Mismatch, the fast and skewed corners and the
extracted cell are not simulated. The drivers' own inputs are ideal 100 ps
ramps.
