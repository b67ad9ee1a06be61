LSDN_X1 supply leakage with A low and A at VDDH

* drive supply and input
vsup vdd 0 {vdd}
va a 0 0

xdut a x vdd 0 LSDN_X1

* step A from 0 to VDDH in one point
.dc va 0 {vddh} {vddh}

* measure supply current in both states
.meas dc LSDN_X1_leak_low_na find par('-1e9*i(vsup)') at=0
.meas dc LSDN_X1_leak_high_na find par('-1e9*i(vsup)') at={vddh}

.end
