* Runner test, a figure divided by zero, which ngspice leaves without a value
vone a 0 1
rone a 0 1
.control
op
let value = 1/0
echo "value = $&value"
.endc
.end
