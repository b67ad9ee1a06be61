ISOLO_X1 supply current and output with ISO high, second route to the iso_float figures

* drive supplies and inputs
* VSS returns through its own source, so the current is read on the other side of the cell from the bench.
vsup vdd 0 {vdd}
vgnd vss 0 0
viso iso 0 {vdd}
va a 0 0

xdut a iso x vdd vss ISOLO_X1
cload x 0 1f

* sweep A on a coarser grid than the bench
.dc va 0 {vdd} 10m

.control
run

* take the peaks of the swept vectors
let idd_peak_na = vecmax(1e9*i(vgnd))
let x_peak_mv = vecmax(1e3*v(x))
print idd_peak_na
print x_peak_mv
.endc

.end
