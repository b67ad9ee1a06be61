Resistor divider that asks for a node it does not have

vsup top 0 {vdd}
rupper top mid 3k
rlower mid 0 1k

.control
op
let missing_mv = 1e3*v(nowhere)
print missing_mv
.endc

.end
