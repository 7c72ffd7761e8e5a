************************************************************************
* FA_MIR_X1.cdl  --  28-transistor mirror full adder
************************************************************************
* The carry stage forms cob = !maj(A, B, CI), the sum stage forms
* sb = !(A ^ B ^ CI) from cob, and two inverters drive CO and S. The
* PMOS inner nodes (p1 to p5) are nets of their own, apart from the
* NMOS ones (n1 to n5).

.SUBCKT FA_MIR_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, pull-down
MN_CA n1 A VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_CB n1 B VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_CC cob CI n1 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_CD cob A n2 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_CE n2 B VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
* carry stage, pull-up
MP_CA p1 A VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_CB p1 B VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_CC cob CI p1 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_CD cob A p2 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_CE p2 B VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
* sum stage, pull-down
MN_SA n3 A VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SB n3 B VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SC n3 CI VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SD sb cob n3 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SE sb A n4 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SF n4 B n5 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_SG n5 CI VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
* sum stage, pull-up
MP_SA p3 A VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SB p3 B VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SC p3 CI VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SD sb cob p3 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SE sb A p4 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SF p4 B p5 VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MP_SG p5 CI VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
* output inverters
MN_OC CO cob VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_OC CO cob VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
MN_OS S sb VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_OS S sb VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
.ENDS
