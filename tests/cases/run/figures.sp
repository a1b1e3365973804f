run fixture: the supply, a parameter, the temperature and the cells show in the figures
.param load=1m
vsupply vdd 0 {vdd}
ia 0 a {load}
ib 0 b 1m
xprobe a b probe

.control
op
let supply_v = v(vdd)
let load_v = v(a)
let temp_v = v(b)
print supply_v
print load_v
print temp_v
.endc

.end
