run fixture: the largest finite figure
v1 a 0 1
r1 a 0 1k

.control
op
echo "largest = 1e308"
.endc

.end
