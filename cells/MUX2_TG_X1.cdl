************************************************************************
* MUX2_TG_X1.cdl  --  X = S ? A1 : A0, transmission gates and output buffer
************************************************************************
* S is inverted locally. Each gate pair passes its data input to node y,
* and two inverters restore y as X. A0 and A1 reach transmission-gate
* diffusion.

.SUBCKT MUX2_TG_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN_SI sn S VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
MP_SI sn S VDD VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* gate pair on when S is low: passes A0
MN_T0 y sn A0 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_T0 y S A0 VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* gate pair on when S is high: passes A1
MN_T1 y S A1 VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_T1 y sn A1 VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* output buffer
MN_B yn y VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
MP_B yn y VDD VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
MN_O X yn VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_O X yn VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
.ENDS
