run fixture: measures print their results with the time or window after the value
.param top=2 rise=1n
v1 a 0 pwl(0 0 {rise} {top})
r1 a 0 1k

.control
tran 10p 2n
meas tran peak max v(a)
meas tran charge integ v(a) from=0 to=1n
meas tran delay trig v(a) val=0.5 rise=1 targ v(a) val=1.5 rise=1
.endc

.end
