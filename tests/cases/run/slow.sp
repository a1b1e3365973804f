run fixture: a long transient, so that this run ends well after the others
.param tau=1n
v1 a 0 pulse(0 1 0 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 {tau/1k}

.control
tran 1p 300n
meas tran settled find v(b) at=300n
.endc

.end
