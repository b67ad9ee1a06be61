Capacitor charged through a resistor, a deck whose supply charge is known

* charge 1 pF through 1 kOhm, so the supply delivers C VDD once the 1 ns time constant has passed many times
vsup top 0 pwl(0 0 10p {vdd})
rseries top mid 1k
cload mid 0 1p

.tran 10p 40n

* measure the supply charge
.meas tran supply_charge_raw integ par('-i(vsup)') from=0 to=40n
.meas tran supply_charge param='supply_charge_raw'

.end
