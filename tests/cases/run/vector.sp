run fixture: a print of a vector that does not exist
v1 a 0 1
r1 a 0 1k

.control
op
echo gain = 1
print v(nothere)
.endc

.end
