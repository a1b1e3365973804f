run fixture: a figure just past the largest double
v1 a 0 1
r1 a 0 1k

.control
op
echo "overflow = 1e309"
.endc

.end
