run fixture: a figure that is not a number
v1 a 0 1
r1 a 0 1k

.control
op
echo gain = nan
.endc

.end
