ISOLO_X1 supply current with ISO high and A swept

* drive supplies and inputs
* ISO has its own source so that its gate current is not counted as supply current.
vsup vdd 0 {vdd}
viso iso 0 {vdd}
va a 0 0

* load the cell lightly
xdut a iso x vdd 0 ISOLO_X1
cload x 0 1f

* sweep A across the rail
.dc va 0 {vdd} 1m

* measure supply current and X
.meas dc idd_peak_na max par('-1e9*i(vsup)')
.meas dc x_peak_mv max par('1e3*v(x)')

.end
