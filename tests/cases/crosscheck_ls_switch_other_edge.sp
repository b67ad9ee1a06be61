LSDN_X1 edge delays with the edges exchanged, a wrong copy of the ls_switch cross-check deck

* This copy is wrong on purpose: each delay is taken on the opposite edge of A,
* so the rise figure holds the fall delay and the fall figure the rise delay.
* The cross-check test runs it to show that its tolerance catches a swapped edge.

* drive supply and input with 100 ps edges, later than in the bench
vsup vdd 0 {vdd}
va a 0 pwl(0 0 5n 0 5.1n {vddh} 25n {vddh} 25.1n 0)

* load the cell
xdut a x vdd 0 LSDN_X1
cload x 0 10f

.tran 2p 45n

* pass the crossing levels to the control block
.csparam half_swing={vddh/2} x_high={0.9*vdd} x_low={0.1*vdd}

.control
run

* find each crossing on its own
meas tran a_up when v(a)=half_swing rise=1
meas tran x_up when v(x)=x_high rise=1
meas tran a_down when v(a)=half_swing fall=1
meas tran x_down when v(x)=x_low fall=1

* take the delays in ns, each from the other edge
let LSDN_X1_rise_ns = 1e9*(x_down - a_down)
let LSDN_X1_fall_ns = 1e9*(x_up - a_up)
print LSDN_X1_rise_ns
print LSDN_X1_fall_ns
.endc

.end
