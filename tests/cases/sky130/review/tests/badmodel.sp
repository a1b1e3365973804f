* Runner test, an instance of a model that does not exist
vone a 0 1
xone a 0 nosuchmodel
.control
op
echo "value = 1"
.endc
.end
