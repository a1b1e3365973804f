run fixture: a measure outside the simulated time, beside a figure that is fine
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k

.control
tran 10p 1n
meas tran late find v(a) at=5n
echo "gain = 1"
.endc

.end
