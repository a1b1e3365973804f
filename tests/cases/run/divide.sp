run fixture: a figure divided by zero, which ngspice leaves without a value
v1 a 0 1
r1 a 0 1k

.control
op
let value = 1/0
echo "value = $&value"
.endc

.end
