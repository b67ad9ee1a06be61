Level shifters switching at VDD 1.08 V and VDDH 3.6 V

* drive supplies and inputs
* LSDN_X1's input swings to VDDH and LSUP_X1's to VDD, each from its own source.
vsup vdd 0 {vdd}
vhigh vddh 0 {vddh}
va a 0 pwl(0 0 2n 0 2.1n {vddh} 22n {vddh} 22.1n 0)
vup a_up 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)

* load each cell
xdown a x vdd 0 LSDN_X1
cload x 0 10f
xup a_up x_up vdd vddh 0 LSUP_X1
cload_up x_up 0 10f

.tran 5p 42n

* report the supplies simulated
.meas tran vdd_seen find v(vdd) at=1n
.meas tran vddh_seen find v(vddh) at=1n

* time A half swing to X at 90% (rising) and 10% (falling)
.meas tran LSDN_X1_rise_s trig v(a) val={vddh/2} rise=1 targ v(x) val={0.9*vdd} rise=1
.meas tran LSDN_X1_fall_s trig v(a) val={vddh/2} fall=1 targ v(x) val={0.1*vdd} fall=1
.meas tran LSUP_X1_rise_s trig v(a_up) val={vdd/2} rise=1 targ v(x_up) val={0.9*vddh} rise=1
.meas tran LSUP_X1_fall_s trig v(a_up) val={vdd/2} fall=1 targ v(x_up) val={0.1*vddh} fall=1

* convert to ns
.meas tran LSDN_X1_rise_ns param='LSDN_X1_rise_s*1e9'
.meas tran LSDN_X1_fall_ns param='LSDN_X1_fall_s*1e9'
.meas tran LSUP_X1_rise_ns param='LSUP_X1_rise_s*1e9'
.meas tran LSUP_X1_fall_ns param='LSUP_X1_fall_s*1e9'

.end
