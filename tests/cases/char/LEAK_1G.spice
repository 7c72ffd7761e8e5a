* ============================================================================
* LEAK_1G.spice  --  test circuit: 1.2 GOhm across the rails, 2.4 GOhm on A
* ============================================================================
.subckt LEAK_1G A X VDD VSS
r1 VDD VSS 1.2g
r2 A VSS 2.4g
r3 X VSS 1k
.ends LEAK_1G
