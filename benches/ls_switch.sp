LSDN_X1 switching from a VDDH input at low VDD

* drive supply and input
vsup vdd 0 {vdd}
va a 0 pwl(0 0 2n 0 2.1n {vddh} 22n {vddh} 22.1n 0)

* load the cell
xdut a x vdd 0 LSDN_X1
cload x 0 10f

.tran 5p 42n

* report the supplies simulated
.meas tran vdd_seen find v(vdd) at=1n
.meas tran vddh_seen find v(a) at=12n

* time A half swing to X at 90% (rising) and 10% (falling)
.meas tran LSDN_X1_rise_s trig v(a) val={vddh/2} rise=1 targ v(x) val={0.9*vdd} rise=1
.meas tran LSDN_X1_fall_s trig v(a) val={vddh/2} fall=1 targ v(x) val={0.1*vdd} fall=1

* convert to ns
.meas tran LSDN_X1_rise_ns param='LSDN_X1_rise_s*1e9'
.meas tran LSDN_X1_fall_ns param='LSDN_X1_fall_s*1e9'

.end
