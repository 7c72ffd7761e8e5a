************************************************************************
* FA_SRPL_X1.cdl  --  24-transistor SRPL-BBL full adder
************************************************************************
* Sum: a two-level NMOS pass network with complementary outputs S and
* S_N, restored by two cross-coupled inverters. Carry: branch-based
* logic, three series pairs a side, on the complemented inputs. The
* derivation is in the cell's datasheet.

* Second row set: every pass and carry NMOS is 0.74 um, the kit's X1 width,
* which gives each of them two contact rows; at the first set's 0.61 um they
* had one, and the router stopped on those contacts.

.SUBCKT FA_SRPL_X1 A A_N B B_N CI CI_N S S_N CO VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O VDD:B VSS:B
* first level: x = A ^ B, xn = !(A ^ B)
MN_X0 x A_N B VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_X1 x A B_N VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_Y0 xn A_N B_N VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_Y1 xn A B VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
* second level: S = x ^ CI, S_N its complement
MN_S0 S CI_N x VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_S1 S CI xn VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_T0 S_N CI_N xn VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_T1 S_N CI x VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
* swing-restoring latch: the NMOS stays 0.30 um, because in the latch sweep
* of the second row set every wider NMOS only slowed the rising S or S_N
* (238 ps at 0.30 um, 282 ps at 0.64 um, slow corner); one contact row is
* enough for it
MN_L0 S S_N VSS VSS sg13_lv_nmos w=300n l=130n m=1 ng=1
MP_L0 S S_N VDD VDD sg13_lv_pmos w=400n l=130n m=1 ng=1
MN_L1 S_N S VSS VSS sg13_lv_nmos w=300n l=130n m=1 ng=1
MP_L1 S_N S VDD VDD sg13_lv_pmos w=400n l=130n m=1 ng=1
* carry, pull-up branches: on when two inputs are high
MP_C0 c0 A_N VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_C1 CO B_N c0 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_C2 c1 A_N VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_C3 CO CI_N c1 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_C4 c2 B_N VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_C5 CO CI_N c2 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
* carry, pull-down branches: on when two inputs are low
MN_C0 CO A_N d0 VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_C1 d0 B_N VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_C2 CO A_N d1 VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_C3 d1 CI_N VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_C4 CO B_N d2 VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_C5 d2 CI_N VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
.ENDS
