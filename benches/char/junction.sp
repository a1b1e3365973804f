junction: drain junction of one pMOS finger against reverse bias
* The cells file gives the subcircuit dut with pins d g s b, one finger. The
* gate sits at the supply, so the device is off, and the source and drain at
* 0 V, so the body voltage is the junction's reverse bias.
.param vdd=1.8 step=0.05 points=37 freq=1meg

.csparam vdd={vdd} step={step} points={points} freq={freq}

xdut d g s b dut
vgate g 0 {vdd}
vsource s 0 0
vdrain d 0 dc 0
vbody b 0 dc 0 ac 1

.control
option numdgt=12
setplot new
set table = $curplot

* steps of step from 0, the last point at vdd itself
let vr = step*vector(points)
let vr[points - 1] = vdd
let cj = vector(points)
let omega = 2*pi*freq

* ac point by point, the body current into the drain's 0 V source
let k = 0
while k < points
  alter vbody dc = vr[k]
  ac lin 1 $&freq $&freq
  set result = $curplot
  setplot $table
  let cj[k] = imag({$result}.i(vdrain))/omega
  destroy $result
  let k = k + 1
end

set wr_vecnames
set wr_singlescale
wrdata table.txt vr cj
print points
.endc

.end
