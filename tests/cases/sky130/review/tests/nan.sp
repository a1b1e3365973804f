* Runner test, a figure that is not a number
vone a 0 1
rone a 0 1
.control
op
echo "value = nan"
.endc
.end
