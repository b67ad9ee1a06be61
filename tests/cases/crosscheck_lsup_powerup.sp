LSUP_X1 power-up with VDDH first and A high, second route to the ls_powerup figures

* ramp VDDH, then VDD, with A tied to VDD
vsup vdd 0 pwl(0 0 500n 0 700n {vdd})
vhigh vddh 0 pwl(0 0 100n 0 300n {vddh})
xdut vdd x vdd vddh 0 LSUP_X1
cload x 0 10f

* switch a second cell with both supplies up, for the reference peak
vsup_on vdd_on 0 {vdd}
vhigh_on vddh_on 0 {vddh}
va_on a_on 0 pwl(0 0 1u 0 1.00005u {vdd} 1.1u {vdd} 1.10005u 0)
xon a_on x_on vdd_on vddh_on 0 LSUP_X1
cload_on x_on 0 10f

* Sample finer than the bench, so the two peaks are found on other time points.
.tran 1n 1.2u 0 20p

* pass the output levels to the control block
.csparam x_high={0.9*vddh} x_low={0.1*vddh}

.control
run

* read the VDDH current while VDD is still off
meas tran held find i(vhigh) at=450n
let LSUP_X1_vdd_off_held_na = -1e9*held
print LSUP_X1_vdd_off_held_na

* take the peak of each whole VDDH current vector; the second cell's supplies never ramp
let power_up_peak = vecmax(-i(vhigh))
let switching_peak = vecmax(-i(vhigh_on))
let LSUP_X1_vddh_first_high_peak_ratio = power_up_peak/switching_peak
print LSUP_X1_vddh_first_high_peak_ratio

* judge X just before the second cell switches, and judge it against the opposite level too
meas tran x_last find v(x) at=950n
let LSUP_X1_vddh_first_high_state = x_last gt x_high
let LSUP_X1_vddh_first_high_opposite_state = x_last lt x_low
print LSUP_X1_vddh_first_high_state
print LSUP_X1_vddh_first_high_opposite_state
.endc

.end
