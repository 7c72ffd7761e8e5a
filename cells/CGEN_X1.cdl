************************************************************************
* CGEN_X1.cdl  --  carry generate CO = G + P.CI, AOI21 and inverter
************************************************************************
* Topology of sg13g2_a21o_1, drawn anew. CI drives the NMOS next to the
* AOI node and the series pair is at the strip's full width, because the
* CI to CO arc is the carry path. The cell is drawn in the second row set:
* the full-width devices take the kit's X1 widths (0.74 and 1.12 um), which
* keep its 7 sites and shorten CI to CO from 170 to 159 ps (row-set report).

.SUBCKT CGEN_X1 G P CI CO VDD VSS
*.PININFO G:I P:I CI:I CO:O VDD:B VSS:B
* AOI21, pull-down: G parallel to the P-CI stack
MN_CI cob CI n1 VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_P n1 P VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MN_G cob G VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
* AOI21, pull-up: G in series with P parallel to CI
MP_G n2 G VDD VDD sg13_lv_pmos w=1120n l=130n m=1 ng=1
MP_CI cob CI n2 VDD sg13_lv_pmos w=1120n l=130n m=1 ng=1
MP_P cob P n2 VDD sg13_lv_pmos w=800n l=130n m=1 ng=1
* output inverter
MN_O CO cob VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1
MP_O CO cob VDD VDD sg13_lv_pmos w=1120n l=130n m=1 ng=1
.ENDS
