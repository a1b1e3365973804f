run fixture: a figure printed without a value, after one with a value
v1 a 0 1
r1 a 0 1k

.control
op
echo "gain = 1"
echo "value = "
.endc

.end
