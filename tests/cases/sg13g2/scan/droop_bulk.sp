droop_bulk: bulk-switched tgth_switch, one track phase at one end of the range, then 70 ns of hold with the input at the other end
.param margin=0.2 tr=100p rise=1n track=50n move=1n wait=8n window=50n hold=70n
.param connect=10n early=1n gap=200p
.param vheld=0.1 vfar=1.7

xdut in out phi phib vdd vss bodyin bodyinb bodyrail bodyrailb tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
chold out 0 1p

* out starts at the far end, so that the track phase is a full-range step
.ic v(out)={vfar}

* one track phase, then hold from the edge at rise + track
vphi phi 0 pwl(0 0 {rise} 0 {rise+tr} {vdd} {rise+track} {vdd} {rise+track+tr} 0)
vphib phib 0 pwl(0 {vdd} {rise} {vdd} {rise+tr} 0 {rise+track} 0 {rise+track+tr} {vdd})

* bodies on in from a connect time after the track edge, back on their rails
* early before the hold edge
vbodyin bodyin 0 pwl(0 0 {rise+connect+gap} 0 {rise+connect+gap+tr} {vdd}
+ {rise+track-early} {vdd} {rise+track-early+tr} 0)
vbodyinb bodyinb 0 pwl(0 {vdd} {rise+connect+gap} {vdd} {rise+connect+gap+tr} 0
+ {rise+track-early} 0 {rise+track-early+tr} {vdd})
vbodyrail bodyrail 0 pwl(0 {vdd} {rise+connect} {vdd} {rise+connect+tr} 0
+ {rise+track-early+gap} 0 {rise+track-early+gap+tr} {vdd})
vbodyrailb bodyrailb 0 pwl(0 0 {rise+connect} 0 {rise+connect+tr} {vdd}
+ {rise+track-early+gap} {vdd} {rise+track-early+gap+tr} 0)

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
let forward = -10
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

  * forward bias of the body junctions, as in pedestal_bulk.sp
  let j1 = v(xdut.nbody) - v(in)
  let j2 = v(xdut.nbody) - v(out)
  let j3 = v(xdut.nbody) - v(vdd)
  let j4 = -v(xdut.nbody)
  let j5 = v(in) - v(xdut.pbody)
  let j6 = v(out) - v(xdut.pbody)
  let j7 = v(xdut.pbody) - v(vdd)
  let j8 = -v(xdut.pbody)
  foreach junction j1 j2 j3 j4 j5 j6 j7 j8
    let bias = vecmax($junction)
    if bias > forward
      let forward = bias
    end
  end
end

let forward = 1000*forward
echo "body_forward_mv = $&forward"
.endc

.end
