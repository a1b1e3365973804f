* Runner test, a figure just past the largest double
vone a 0 1
rone a 0 1
.control
op
echo "overflow = 1e309"
.endc
.end
