run fixture: a clean log, but ngspice exits with status 3
v1 a 0 1
r1 a 0 1k

.control
op
echo gain = 1
quit 3
.endc

.end
