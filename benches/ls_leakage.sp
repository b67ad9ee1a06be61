Level shifter supply leakage in both input states

* drive supplies and inputs
* Each supply of each cell has its own source. LSUP_X1's input follows A scaled to the VDD swing.
vsup vdd 0 {vdd}
vsup_up vdd_up 0 {vdd}
vhigh vddh 0 {vddh}
va a 0 0
eup a_up 0 a 0 {vdd/vddh}

xdown a x vdd 0 LSDN_X1
xup a_up x_up vdd_up vddh 0 LSUP_X1

* step A from 0 to VDDH in one point
.dc va 0 {vddh} {vddh}

* measure supply current in both states
.meas dc LSDN_X1_leak_low_na find par('-1e9*i(vsup)') at=0
.meas dc LSDN_X1_leak_high_na find par('-1e9*i(vsup)') at={vddh}
.meas dc LSUP_X1_leak_vdd_low_na find par('-1e9*i(vsup_up)') at=0
.meas dc LSUP_X1_leak_vdd_high_na find par('-1e9*i(vsup_up)') at={vddh}
.meas dc LSUP_X1_leak_vddh_low_na find par('-1e9*i(vhigh)') at=0
.meas dc LSUP_X1_leak_vddh_high_na find par('-1e9*i(vhigh)') at={vddh}

.end
