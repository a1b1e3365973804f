feedthrough_bulk: bulk-switched tgth_switch in hold, 5 MHz from in to out at the bottom, middle and top of the range
.param margin=0.1 vin=0.9 routing=6.9 frequency=5meg

xdut in out phi phib vdd vss bodyin bodyinb bodyrail bodyrailb tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 dc {vin} ac 1
rsource source in 50
chold out 0 1p

* hold, bodies on their rails
vphi phi 0 0
vphib phib 0 {vdd}
vbodyin bodyin 0 0
vbodyinb bodyinb 0 {vdd}
vbodyrail bodyrail 0 {vdd}
vbodyrailb bodyrailb 0 0

* The sizing's routing allowance between in and out (fF), for the second pass
crouting in out {routing*1f}

.csparam bottom = {margin}
.csparam top = {vdd-margin}
.csparam frequency = {frequency}
.csparam coupling = {routing*1f}

.control
* The first pass takes the schematic alone, the second adds the routing allowance.
foreach pass 1 2
  if $pass = 1
    alter crouting = 0
    set name = feedthrough
  else
    alter crouting = $&coupling
    set name = feedthrough_routed
  end
  let worst = -1000
  let worst_at = 0
  foreach place 0 1 2
    let level = bottom + 0.5*$place*(top - bottom)
    alter vsource dc = $&level
    ac lin 1 $&frequency $&frequency
    let gain = db(mag(v(out)/v(in)))
    if gain > worst
      let worst = gain
      let worst_at = level
    end
  end
  echo "{$name}_db = $&worst"
  echo "{$name}_at_v = $&worst_at"
end
.endc

.end
