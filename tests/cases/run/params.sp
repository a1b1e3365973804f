run fixture: its own supply, a .param continued on a second line, a subcircuit's own .param, and an include beside it
.param vdd=5
.param first=1
+ second=2 third={first+second}
.include params.inc
vsupply vdd 0 {vdd}
vthird c 0 {third}
xlocal e local

.subckt local n
.param inner=0.5
vinner n 0 {inner}
.ends local

.control
op
let supply_v = v(vdd)
let third_v = v(c)
let include_v = v(d)
let inner_v = v(e)
print supply_v
print third_v
print include_v
print inner_v
.endc

.end
