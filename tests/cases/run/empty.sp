* Runner test, a figure printed without a value
vone a 0 1
rone a 0 1
.control
op
echo "value = "
.endc
.end
