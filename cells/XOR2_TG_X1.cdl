************************************************************************
* XOR2_TG_X1.cdl  --  X = A ^ B, transmission-gate XNOR and output inverter
************************************************************************
* A and B are inverted locally. The gate pair steered by A passes B_N when
* A is low and B when A is high, so node xn is the XNOR, and the output
* inverter restores it as X. B reaches transmission-gate diffusion.

.SUBCKT XOR2_TG_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input inverters
MN_AI an A VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
MP_AI an A VDD VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
MN_BI bn B VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
MP_BI bn B VDD VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* gate pair on when A is low: passes B_N
MN_T0 xn an bn VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_T0 xn A bn VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* gate pair on when A is high: passes B
MN_T1 xn A B VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_T1 xn an B VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
* output inverter
MN_O X xn VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MP_O X xn VDD VDD sg13_lv_pmos w=1090n l=130n m=1 ng=1
.ENDS
