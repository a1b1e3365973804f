* Runner test, a measurement outside the simulated time
vone a 0 pwl(0 0 1n 1)
rone a 0 1
.control
tran 10p 1n
meas tran late find v(a) at=5n
echo "value = 1"
.endc
.end
