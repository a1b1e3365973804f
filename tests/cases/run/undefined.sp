run fixture: a parameter that the deck uses but never sets
vsupply vdd 0 {vdd}
ia 0 a {load}
r1 a 0 1k

.control
op
let load_v = v(a)
print load_v
.endc

.end
