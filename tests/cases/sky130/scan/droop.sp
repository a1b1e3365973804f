droop: tgth_switch, one track phase at one end of the range, then 70 ns of hold with the input at the other end
.param margin=0.1 tr=100p rise=1n track=50n move=1n wait=8n window=50n hold=70n
.param vheld=0.1 vfar=1.7

xdut in out phi phib vdd vss tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
chold out 0 1p

* out starts at the far end, so that the track phase is a full-range step
.ic v(out)={vfar}

* one track phase, then hold from the edge at rise + track
vphi phi 0 pwl(0 0 {rise} 0 {rise+tr} {vdd} {rise+track} {vdd} {rise+track+tr} 0)
vphib phib 0 pwl(0 {vdd} {rise} {vdd} {rise+tr} 0 {rise+track} 0 {rise+track+tr} {vdd})

* The input moves only after both gates are fully off.
vsource source 0 pwl(0 {vheld} {rise+track+tr+1n} {vheld} {rise+track+tr+1n+move} {vfar})
rsource source in 50

* breakpoints every 5 ps through the hold edge, as in thd.sp
vticks ticks 0 pwl(0 0 {rise+track} 0 {rise+track+5p} 1 {rise+track+10p} 0 {rise+track+15p} 1
+ {rise+track+20p} 0 {rise+track+25p} 1 {rise+track+30p} 0 {rise+track+35p} 1 {rise+track+40p} 0
+ {rise+track+45p} 1 {rise+track+50p} 0 {rise+track+55p} 1 {rise+track+60p} 0 {rise+track+65p} 1
+ {rise+track+70p} 0 {rise+track+75p} 1 {rise+track+80p} 0 {rise+track+85p} 1 {rise+track+90p} 0
+ {rise+track+95p} 1 {rise+track+100p} 0 {rise+track+120p} 1 {rise+track+150p} 0)
rticks ticks 0 1k

.csparam bottom = {margin}
.csparam top = {vdd-margin}
.csparam start = {rise+track+tr+1n+move+wait}
.csparam finish = {rise+track+tr+1n+move+wait+window}
.csparam stop = {rise+track+tr+hold}

.control
* Measures in the loop go to /dev/null, since the runner takes each printed name once.
* up holds the bottom with the input at the top, down the reverse
foreach direction 1 2
  if $direction = 1
    set name = up
    let held = bottom
    let far = top
  else
    set name = down
    let held = top
    let far = bottom
  end
  alterparam vheld = $&held
  alterparam vfar = $&far
  reset
  tran 100p $&stop

  * Measures print seven digits, so they read the offset from the held level
  * in mV rather than v(out) itself.
  let offset = 1000*(v(out) - held)
  meas tran first find offset at=$&start > /dev/null
  meas tran last find offset at=$&finish > /dev/null
  let change = last - first
  echo "droop_{$name}_mv = $&change"
  echo "droop_{$name}_start_mv = $&first"
end
.endc

.end
