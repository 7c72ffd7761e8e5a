* ${title}
* ============================================================================
* fa_srpl_latch.sp  --  FA_SRPL_X1 latch sizing, 56 input transitions
* ============================================================================

.lib cornerMOSlv.lib ${process}
.include ${cell}
.include ${driver}
.temp ${temp}
.param vdd=${vdd}
.option ${options}

* supplies, the cell apart from its drivers
vdd_cell vdd_cell 0 {vdd}
vdd_drv  vdd_drv  0 {vdd}

* cell under test and its output loads
xdut a a_n b b_n ci ci_n s s_n co vdd_cell 0 FA_SRPL_X1
cs   s    0 ${load}
csn  s_n  0 ${load}
cco  co   0 ${load}

* kit drivers, each fed from the opposite sense of its pin
xda    a     in_a     vdd_drv 0 sg13g2_inv_1
xdan   a_n   in_a_n   vdd_drv 0 sg13g2_inv_1
xdb    b     in_b     vdd_drv 0 sg13g2_inv_1
xdbn   b_n   in_b_n   vdd_drv 0 sg13g2_inv_1
xdci   ci    in_ci    vdd_drv 0 sg13g2_inv_1
xdcin  ci_n  in_ci_n  vdd_drv 0 sg13g2_inv_1

* driver inputs
${sources}

.save v(a) v(a_n) v(b) v(b_n) v(ci) v(ci_n) v(s) v(s_n) v(co) i(vdd_cell) i(vdd_drv)
.tran ${step} ${stop} 0 ${step}

.end
