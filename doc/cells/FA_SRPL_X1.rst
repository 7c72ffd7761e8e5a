.. ============================================================================
.. FA_SRPL_X1.rst  --  SRPL-BBL full adder, derivation of the schematic
.. ============================================================================

==========
FA_SRPL_X1
==========

FA_SRPL_X1 is the 24-transistor SRPL-BBL full adder of the hybrid full adder
paper, Section III.B. Its sum is a swing-restored pass-transistor (SRPL) network
and its carry a branch-based (BBL) gate. The copy of the paper lost its figures
and equations, so the schematic below is derived from the section's text, the
style descriptions of Section II.A and II.B, its Table III and the device count
of its Table VI. Layout, characterisation and the datasheet's comparison with
the kit come later.

1. Function and pins
====================

The cell takes every input in both senses, because the pass network needs both.
The pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, A_N, B, B_N, CI, CI_N
     - input
     - operands and their complements; each pair is legal only when its two
       members differ
   * - S, S_N
     - output
     - S = A ^ B ^ CI and its complement, latch nodes of the sum network.
       The Liberty holds only while the other of the two carries the least
       load of the tables (1 fF), because a load on S_N slows a rising S, and
       the reverse.
   * - CO
     - output
     - CO = maj(A, B, CI), a static CMOS output

2. Derivation
=============

Section II.A describes an SRPL gate as an NMOS pass network with complementary
outputs, whose pass variables drive transistor drains and whose control
variables drive gates, followed by a latch of two cross-coupled inverters. The
sum of three inputs is the parity A ^ B ^ CI, which a two-level network of
2:1 pass selectors forms in both senses:

- first level, controlled by A: x = A ? B_N : B = A ^ B and xn = A ? B : B_N,
  four NMOS devices with B and B_N as pass variables;
- second level, controlled by CI: S = CI ? xn : x and S_N = CI ? x : xn, four
  NMOS devices with x and xn as pass variables.

Section II.B describes a BBL gate as branches of series transistors between a
supply and the output. Table III of the paper tabulates the complement of the
majority over the eight input vectors, which gives the carry branches: the
majority is high when any two inputs are high, so each of the three input
pairs is one branch. With the complemented inputs on the gates, a PMOS pair
(A_N, B_N) conducts exactly when A and B are both high, and an NMOS pair with
the same gates conducts exactly when both are low. Three such pairs on each
side make CO = maj(A, B, CI) with no inverter.

The device list below counts 8 pass devices, 4 latch devices and 12 carry
devices, 24 in all as the paper's Table VI gives; a test of the project holds
the netlist to that count.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gates
     - Purpose
   * - MN_X0, MN_X1
     - A_N, A
     - x = A ^ B from B and B_N
   * - MN_Y0, MN_Y1
     - A_N, A
     - xn = !(A ^ B) from B_N and B
   * - MN_S0, MN_S1
     - CI_N, CI
     - S from x and xn
   * - MN_T0, MN_T1
     - CI_N, CI
     - S_N from xn and x
   * - MN_L0, MP_L0, MN_L1, MP_L1
     - S_N, S
     - cross-coupled inverters that restore the swing of S and S_N
   * - MP_C0 to MP_C5
     - A_N, B_N, CI_N in pairs
     - pull CO high when two inputs are high
   * - MN_C0 to MN_C5
     - A_N, B_N, CI_N in pairs
     - pull CO low when two inputs are low

3. Sizing
=========

The pass devices must overpower the latch when an output flips: the falling
node is pulled down through two pass devices in series against the latch
PMOS that still holds it high. The cell is drawn in the second row set, so
every pass and carry NMOS is 0.74 um wide, the kit's X1 NMOS width, and has
two contact rows; in the first set they were 0.61 um with one contact row,
and the router stopped on those contacts. The carry PMOS are 1.09 um, because
each branch has two devices in series. The latch devices are small (NMOS
0.30 um, PMOS 0.40 um): the latch sweep (FA_SRPL_X1 latch NMOS width report)
found every wider latch NMOS slower on the rising S or S_N, 238 ps at 0.30 um
against 282 ps at 0.64 um, the least width with two contact rows, at the slow
corner.

4. Schematic simulation
=======================

`make srpl-schematic` runs the schematic (bench/fa_srpl_schematic.sp) through
the eight input vectors in binary order, 10 ns each with 100 ps input edges,
at the slow corner (mos_ss, 1.08 V, 125 C), with 3 fF on each output. The
settled levels, read 9.5 ns into each vector, are given in the table below,
for the schematic of the second row set (run of ``make srpl-schematic`` on the
schematic with 0.74 um pass and carry NMOS, issue 17).

.. list-table::
   :header-rows: 1

   * - Output
     - Lowest high level (V)
     - Highest low level (V)
   * - S
     - 1.07996
     - 0.0000006
   * - S_N
     - 1.07996
     - 0.0000006
   * - CO
     - 1.07993
     - 0.000044

Every output took its logic value in every vector, so the latch flipped at each
change of the sum, and every level lies within 0.1 mV of its rail, inside the
specification's 2% of VDD. The run uses ideal input sources and the schematic
without parasitics. The srpl_swing bench on the extracted cell is not built yet.
