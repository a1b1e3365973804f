droop_leak: held node of one off finger, discharged through it for 50 ns
.param vheld=1.52 vin=0.1 voff=0 vbody=0 chold=1p

xdut held g in b dut
vgate g 0 {voff}
vbulk b 0 {vbody}
vinput in 0 {vin}
chold held 0 {chold}
.ic v(held)={vheld}
.csparam chold={chold}

.control
option reltol=1e-6 vntol=1e-12 abstol=1e-16
tran 10p 50n 0 100p
let start = v(held)[0]
let finish = v(held)[length(time) - 1]
let leak_rate = chold*(finish - start)/50n
set numdgt = 10
print leak_rate
.endc

.end
