* ============================================================================
* RC_10K.spice  --  test circuit: 10 kOhm from A to X, no devices
* ============================================================================
.subckt RC_10K A X VDD VSS
r1 A X 10k
.ends RC_10K
