Resistor divider, a deck whose figure is known

vsup top 0 {vdd}
rupper top mid 3k
rlower mid 0 1k

.control
op
let mid_mv = 1e3*v(mid)
print mid_mv
.endc

.end
