run fixture: the same figure printed twice
v1 a 0 1
r1 a 0 1k

.control
op
echo gain = 1
echo gain = 2
.endc

.end
