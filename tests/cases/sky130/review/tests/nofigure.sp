* Runner test, a deck that prints no figure
vone a 0 1
rone a 0 1
.control
op
.endc
.end
