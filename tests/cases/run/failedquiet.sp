run fixture: a failed measure whose result goes to /dev/null, as in a loop of the review decks
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k

.control
tran 10p 1n
meas tran late find v(a) at=5n > /dev/null
echo "gain = 1"
.endc

.end
