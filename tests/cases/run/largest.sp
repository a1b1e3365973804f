* Runner test, the largest finite figure
vone a 0 1
rone a 0 1
.control
op
echo "largest = 1e308"
.endc
.end
