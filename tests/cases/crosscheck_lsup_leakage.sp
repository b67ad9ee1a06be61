LSUP_X1 leakage from each supply in both input states, second route to the ls_leakage figures

* drive supplies and input
vsup vdd 0 {vdd}
vhigh vddh 0 {vddh}
va a 0 0

xdut a x vdd vddh 0 LSUP_X1

* pass the input high level to the control block
.csparam a_high={vdd}

.control
* solve with A low
op
let LSUP_X1_leak_vdd_low_na = -1e9*i(vsup)
let LSUP_X1_leak_vddh_low_na = -1e9*i(vhigh)
print LSUP_X1_leak_vdd_low_na
print LSUP_X1_leak_vddh_low_na

* solve with A at VDD
alter va dc = a_high
op
let LSUP_X1_leak_vdd_high_na = -1e9*i(vsup)
let LSUP_X1_leak_vddh_high_na = -1e9*i(vhigh)
print LSUP_X1_leak_vdd_high_na
print LSUP_X1_leak_vddh_high_na
.endc

.end
