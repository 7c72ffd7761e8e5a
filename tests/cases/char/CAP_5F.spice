* ============================================================================
* CAP_5F.spice  --  test circuit: 5 fF on A, X held low through 1 kOhm
* ============================================================================
.subckt CAP_5F A X VDD VSS
c1 A VSS 5f
r1 X VSS 1k
.ends CAP_5F
