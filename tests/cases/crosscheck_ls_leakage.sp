LSDN_X1 leakage in both input states, second route to the ls_leakage figures

* drive supply and input
* VSS returns through its own source, so the current is read on the other side of the cell from the bench.
vsup vdd 0 {vdd}
vgnd vss 0 0
va a 0 0

xdut a x vdd vss LSDN_X1

* pass the input high level to the control block
.csparam a_high={vddh}

.control
* solve with A low
op
let LSDN_X1_leak_low_na = 1e9*i(vgnd)
print LSDN_X1_leak_low_na

* solve with A at VDDH
alter va dc = a_high
op
let LSDN_X1_leak_high_na = 1e9*i(vgnd)
print LSDN_X1_leak_high_na
.endc

.end
