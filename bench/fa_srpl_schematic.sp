* fa_srpl_schematic.sp  --  FA_SRPL_X1 schematic, every input vector, slow corner

.lib cornerMOSlv.lib mos_ss
.include FA_SRPL_X1.spice
.temp 125
.param vdd=1.08
.option reltol=1e-4

* supplies and the cell, each output loaded as by one gate input
vdd vdd 0 {vdd}
xdut a an b bn ci cin s sn co vdd 0 FA_SRPL_X1
cs s 0 3f
csn sn 0 3f
cco co 0 3f

* inputs: vector k = (A, B, CI) = bits of k, held 10 ns each, 100 ps edges
va a 0 pwl(0 {0} 40n {0} 40.1n {vdd})
van an 0 pwl(0 {vdd} 40n {vdd} 40.1n {0})
vb b 0 pwl(0 {0} 20n {0} 20.1n {vdd} 40n {vdd} 40.1n {0} 60n {0} 60.1n {vdd})
vbn bn 0 pwl(0 {vdd} 20n {vdd} 20.1n {0} 40n {0} 40.1n {vdd} 60n {vdd} 60.1n {0})
vci ci 0 pwl(0 {0} 10n {0} 10.1n {vdd} 20n {vdd} 20.1n {0} 30n {0} 30.1n {vdd} 40n {vdd} 40.1n {0} 50n {0} 50.1n {vdd} 60n {vdd} 60.1n {0} 70n {0} 70.1n {vdd})
vcin cin 0 pwl(0 {vdd} 10n {vdd} 10.1n {0} 20n {0} 20.1n {vdd} 30n {vdd} 30.1n {0} 40n {0} 40.1n {vdd} 50n {vdd} 50.1n {0} 60n {0} 60.1n {vdd} 70n {vdd} 70.1n {0})

.tran 10p 80n

* settled levels 9.5 ns into each vector
.meas tran s_0 find v(s) at=9.5n
.meas tran sn_0 find v(sn) at=9.5n
.meas tran co_0 find v(co) at=9.5n
.meas tran s_1 find v(s) at=19.5n
.meas tran sn_1 find v(sn) at=19.5n
.meas tran co_1 find v(co) at=19.5n
.meas tran s_2 find v(s) at=29.5n
.meas tran sn_2 find v(sn) at=29.5n
.meas tran co_2 find v(co) at=29.5n
.meas tran s_3 find v(s) at=39.5n
.meas tran sn_3 find v(sn) at=39.5n
.meas tran co_3 find v(co) at=39.5n
.meas tran s_4 find v(s) at=49.5n
.meas tran sn_4 find v(sn) at=49.5n
.meas tran co_4 find v(co) at=49.5n
.meas tran s_5 find v(s) at=59.5n
.meas tran sn_5 find v(sn) at=59.5n
.meas tran co_5 find v(co) at=59.5n
.meas tran s_6 find v(s) at=69.5n
.meas tran sn_6 find v(sn) at=69.5n
.meas tran co_6 find v(co) at=69.5n
.meas tran s_7 find v(s) at=79.5n
.meas tran sn_7 find v(sn) at=79.5n
.meas tran co_7 find v(co) at=79.5n

.end
