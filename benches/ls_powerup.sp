LSUP_X1 power-up in both supply orders with A low and A high

* ramp the supplies one after the other
* Each case has its own sources. With A high, A is tied to the case's own VDD, so it rises with VDD.
.param ramp=200n
vsup_hl vdd_hl 0 pwl(0 0 500n 0 {500n+ramp} {vdd})
vhigh_hl vddh_hl 0 pwl(0 0 100n 0 {100n+ramp} {vddh})
vsup_hh vdd_hh 0 pwl(0 0 500n 0 {500n+ramp} {vdd})
vhigh_hh vddh_hh 0 pwl(0 0 100n 0 {100n+ramp} {vddh})
vsup_ll vdd_ll 0 pwl(0 0 100n 0 {100n+ramp} {vdd})
vhigh_ll vddh_ll 0 pwl(0 0 500n 0 {500n+ramp} {vddh})
vsup_lh vdd_lh 0 pwl(0 0 100n 0 {100n+ramp} {vdd})
vhigh_lh vddh_lh 0 pwl(0 0 500n 0 {500n+ramp} {vddh})

* VDDH first, A low and A high
xhl 0 x_hl vdd_hl vddh_hl 0 LSUP_X1
xhh vdd_hh x_hh vdd_hh vddh_hh 0 LSUP_X1

* VDD first, A low and A high
xll 0 x_ll vdd_ll vddh_ll 0 LSUP_X1
xlh vdd_lh x_lh vdd_lh vddh_lh 0 LSUP_X1

* switch one more cell in operation, both supplies up, for the reference peak
vsup_on vdd_on 0 {vdd}
vhigh_on vddh_on 0 {vddh}
va_on a_on 0 pwl(0 0 1u 0 {1u+50p} {vdd} 1.1u {vdd} {1.1u+50p} 0)
xon a_on x_on vdd_on vddh_on 0 LSUP_X1

* load each output
cload_hl x_hl 0 10f
cload_hh x_hh 0 10f
cload_ll x_ll 0 10f
cload_lh x_lh 0 10f
cload_on x_on 0 10f

* Keep the step at 50 ps or less, so the peak of each edge is sampled.
.tran 1n 1.2u 0 50p

* peak VDDH current of each case and of the switching cell
.meas tran LSUP_X1_vddh_first_low_peak_ua max par('-1e6*i(vhigh_hl)')
.meas tran LSUP_X1_vddh_first_high_peak_ua max par('-1e6*i(vhigh_hh)')
.meas tran LSUP_X1_vdd_first_low_peak_ua max par('-1e6*i(vhigh_ll)')
.meas tran LSUP_X1_vdd_first_high_peak_ua max par('-1e6*i(vhigh_lh)')
.meas tran LSUP_X1_switching_peak_ua max par('-1e6*i(vhigh_on)') from=0.95u to=1.2u

* each case's peak over the peak of the cell switching in operation
.meas tran LSUP_X1_vddh_first_low_peak_ratio param='LSUP_X1_vddh_first_low_peak_ua/LSUP_X1_switching_peak_ua'
.meas tran LSUP_X1_vddh_first_high_peak_ratio param='LSUP_X1_vddh_first_high_peak_ua/LSUP_X1_switching_peak_ua'
.meas tran LSUP_X1_vdd_first_low_peak_ratio param='LSUP_X1_vdd_first_low_peak_ua/LSUP_X1_switching_peak_ua'
.meas tran LSUP_X1_vdd_first_high_peak_ratio param='LSUP_X1_vdd_first_high_peak_ua/LSUP_X1_switching_peak_ua'

* VDDH current while VDD is still off, where A is low in both VDDH-first cases
.meas tran LSUP_X1_vdd_off_held_na find par('-1e9*i(vhigh_hl)') at=450n

* final state of X once both supplies are up: 1 when X is at the rail that A asks for
.meas tran x_hl_end find v(x_hl) at=950n
.meas tran x_hh_end find v(x_hh) at=950n
.meas tran x_ll_end find v(x_ll) at=950n
.meas tran x_lh_end find v(x_lh) at=950n
.meas tran LSUP_X1_vddh_first_low_state param='x_hl_end < 0.1*vddh ? 1 : 0'
.meas tran LSUP_X1_vddh_first_high_state param='x_hh_end > 0.9*vddh ? 1 : 0'
.meas tran LSUP_X1_vdd_first_low_state param='x_ll_end < 0.1*vddh ? 1 : 0'
.meas tran LSUP_X1_vdd_first_high_state param='x_lh_end > 0.9*vddh ? 1 : 0'

.end
