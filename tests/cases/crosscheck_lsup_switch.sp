LSUP_X1 edge delays at the level-shifter stress point, second route to the ls_switch figures

* drive supplies and input with 100 ps edges, later than in the bench
vsup vdd 0 {vdd}
vhigh vddh 0 {vddh}
va a 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)

* load the cell
xdut a x vdd vddh 0 LSUP_X1
cload x 0 10f

.tran 2p 45n

* pass the crossing levels to the control block
.csparam half_swing={vdd/2} x_high={0.9*vddh} x_low={0.1*vddh}

.control
run

* find each crossing on its own
meas tran a_up when v(a)=half_swing rise=1
meas tran x_up when v(x)=x_high rise=1
meas tran a_down when v(a)=half_swing fall=1
meas tran x_down when v(x)=x_low fall=1

* take the delays in ns
let LSUP_X1_rise_ns = 1e9*(x_up - a_up)
let LSUP_X1_fall_ns = 1e9*(x_down - a_down)
print LSUP_X1_rise_ns
print LSUP_X1_fall_ns

* take them again from the opposite edges, which the test expects to disagree
let LSUP_X1_other_rise_ns = 1e9*(x_down - a_down)
let LSUP_X1_other_fall_ns = 1e9*(x_up - a_up)
print LSUP_X1_other_rise_ns
print LSUP_X1_other_fall_ns
.endc

.end
