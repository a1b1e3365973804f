gds_op: conductance of one finger at one input, from two operating points
.param vin=0.5 von=1.8 vbody=0 vds=1m

xdut d g s b dut
vgate g 0 {von}
vbulk b 0 {vbody}
vsource s 0 {vin}
vdrain d 0 {vin+vds}
.csparam vin={vin} vds={vds}

.control
op
set first = $curplot
let forward = i(vdrain)
let low = vin - vds
alter vdrain dc = $&low
op
let reverse = i(vdrain)
let gds_op = -({$first}.forward - reverse)/(2*vds)
set numdgt = 10
print gds_op
.endc

.end
