ioff_op: off current into the held terminal of one off finger, from an operating point
.param vheld=0.1 vin=0.1 voff=0 vbody=0

xdut held g in b dut
vgate g 0 {voff}
vbulk b 0 {vbody}
vinput in 0 {vin}
vheld held 0 {vheld}

.control
op
let ioff_op = i(vheld)
set numdgt = 10
print ioff_op
.endc

.end
