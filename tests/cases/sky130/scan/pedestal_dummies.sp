pedestal_dummies: tgth_switch with its dummies' clocks a delay after the main ones, DC input on a 0.1 V grid
.param margin=0.1 vin=0.9 tr=100p fall=3n settle=5n delay=200p

xdut in out phi phib vdd vss phid phibd tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 {vin}
rsource source in 50
chold out 0 1p

* track from the start, one hold edge, and the dummies' edge after it
vphi phi 0 pwl(0 {vdd} {fall} {vdd} {fall+tr} 0)
vphib phib 0 pwl(0 0 {fall} 0 {fall+tr} {vdd})
vphid phid 0 pwl(0 {vdd} {fall+delay} {vdd} {fall+delay+tr} 0)
vphibd phibd 0 pwl(0 0 {fall+delay} 0 {fall+delay+tr} {vdd})

* The timestep inside a 100 ps edge decides the charge split, so these
* breakpoints every 5 ps through the hold edge keep the held value within
* 0.01 mV of a 1 ps run while the rest runs at the coarse step. The dummies'
* edge gets the same.
vticks ticks 0 pwl(0 0 {fall} 0 {fall+5p} 1 {fall+10p} 0 {fall+15p} 1 {fall+20p} 0 {fall+25p} 1
+ {fall+30p} 0 {fall+35p} 1 {fall+40p} 0 {fall+45p} 1 {fall+50p} 0 {fall+55p} 1 {fall+60p} 0
+ {fall+65p} 1 {fall+70p} 0 {fall+75p} 1 {fall+80p} 0 {fall+85p} 1 {fall+90p} 0 {fall+95p} 1
+ {fall+100p} 0 {fall+120p} 1 {fall+150p} 0)
rticks ticks 0 1k
vticksd ticksd 0 pwl(0 0 {fall+delay} 0 {fall+delay+5p} 1 {fall+delay+10p} 0 {fall+delay+15p} 1 {fall+delay+20p} 0 {fall+delay+25p} 1
+ {fall+delay+30p} 0 {fall+delay+35p} 1 {fall+delay+40p} 0 {fall+delay+45p} 1 {fall+delay+50p} 0 {fall+delay+55p} 1 {fall+delay+60p} 0
+ {fall+delay+65p} 1 {fall+delay+70p} 0 {fall+delay+75p} 1 {fall+delay+80p} 0 {fall+delay+85p} 1 {fall+delay+90p} 0 {fall+delay+95p} 1
+ {fall+delay+100p} 0 {fall+delay+120p} 1 {fall+delay+150p} 0)
rticksd ticksd 0 1k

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

echo "pedestal_mv = $&worst"
echo "pedestal_at_v = $&worst_at"
echo "pedestal_lo_mv = $&first"
echo "pedestal_hi_mv = $&last"
echo "pedestal_points = $&count"
.endc

.end
