pedestal_bulk: bulk-switched tgth_switch, DC input on a 0.1 V grid over the range, one sample each
.param margin=0.1 vin=0.9 tr=100p fall=3n settle=5n early=1n gap=200p

xdut in out phi phib vdd vss bodyin bodyinb bodyrail bodyrailb tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 {vin}
rsource source in 50
chold out 0 1p

* track from the start, one hold edge
vphi phi 0 pwl(0 {vdd} {fall} {vdd} {fall+tr} 0)
vphib phib 0 pwl(0 0 {fall} 0 {fall+tr} {vdd})

* bodies on in from the start, back on their rails before the hold edge
vbodyin bodyin 0 pwl(0 {vdd} {fall-early} {vdd} {fall-early+tr} 0)
vbodyinb bodyinb 0 pwl(0 0 {fall-early} 0 {fall-early+tr} {vdd})
vbodyrail bodyrail 0 pwl(0 0 {fall-early+gap} 0 {fall-early+gap+tr} {vdd})
vbodyrailb bodyrailb 0 pwl(0 {vdd} {fall-early+gap} {vdd} {fall-early+gap+tr} 0)

* breakpoints every 5 ps through the hold edge, as in pedestal.sp
vticks ticks 0 pwl(0 0 {fall} 0 {fall+5p} 1 {fall+10p} 0 {fall+15p} 1 {fall+20p} 0 {fall+25p} 1
+ {fall+30p} 0 {fall+35p} 1 {fall+40p} 0 {fall+45p} 1 {fall+50p} 0 {fall+55p} 1 {fall+60p} 0
+ {fall+65p} 1 {fall+70p} 0 {fall+75p} 1 {fall+80p} 0 {fall+85p} 1 {fall+90p} 0 {fall+95p} 1
+ {fall+100p} 0 {fall+120p} 1 {fall+150p} 0)
rticks ticks 0 1k

.csparam bottom = {margin}
.csparam top = {vdd-margin}
.csparam sample = {fall+tr+settle}
.csparam stop = {fall+tr+settle+1n}

.control
* Measures in the loop go to /dev/null, since the runner takes each printed
* name once. They print seven digits, so they read the step from the input
* in mV rather than v(out) itself.
let level = bottom
let count = 0
let worst = 0
let worst_at = 0
let first = 0
let last = 0
let forward = -10
let done = 0
while done = 0
  alter vsource dc = $&level
  tran 100p $&stop
  let step = 1000*(v(out) - level)
  meas tran held find step at=$&sample > /dev/null
  if count = 0
    let first = held
  end
  let last = held
  if abs(held) > abs(worst)
    let worst = held
    let worst_at = level
  end

  * forward bias of the body junctions: each well against in, out, vdd and
  * the substrate, which covers the tie devices' own junctions too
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

  * next grid point, and the top itself when the grid falls short of it
  let count = count + 1
  if level > top - 1e-6
    let done = 1
  end
  let level = bottom + 0.1*count
  if level > top - 1e-6
    let level = top
  end
end

let forward = 1000*forward
echo "pedestal_mv = $&worst"
echo "pedestal_at_v = $&worst_at"
echo "pedestal_lo_mv = $&first"
echo "pedestal_hi_mv = $&last"
echo "pedestal_points = $&count"
echo "body_forward_mv = $&forward"
.endc

.end
