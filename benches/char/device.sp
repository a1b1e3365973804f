device: one finger of a switch device over the input range
* Each fixture below is a circuit of its own. They share only the sweep node,
* which every fixture copies through a controlled source, so one dc sweep or
* one alter of vsweep moves them all. The cells file gives two subcircuits with
* pins d g s b: dut, one finger, and ref, fingers up to the reference width.
.param vdd=1.8 von=1.8 voff=0 vbody=0 lo=0.1 hi=1.7 points=33 vds=1m weak=0.1
.param cload=1p rsource=50 slew1=50p slew2=100p slew3=200p edge=0.2n window=2n

.csparam lo={lo} hi={hi} points={points} vds={vds} edge={edge} window={window} slew3={slew3}
.csparam drive={von+weak*(voff-von)}

vsweep sweep 0 {lo}
vgon gon 0 {von}
vgoff goff 0 {voff}
vbulk bulk 0 {vbody}

* conductance, gate on, vds forced from s to d
xgds gd gon gs bulk dut
egds gs 0 sweep 0 1
vforce gd gs {vds}

* gate capacitance on and off, and gate-to-drain overlap off
xon cd1 acon cs1 bulk dut
vacon acon 0 dc {von} ac 1
econ1 cd1 0 sweep 0 1
econ2 cs1 0 sweep 0 1
xoff cd2 acoff cs2 bulk dut
vacoff acoff 0 dc {voff} ac 1
ecoff1 cdx 0 sweep 0 1
vcov cd2 cdx 0
ecoff2 cs2 0 sweep 0 1

* capacitance that the hold node sees: one terminal of an off device, the
* other terminal and the gate still; and both terminals of an on device
* joined, as a dummy sits in hold, whose dc current is its leakage there
xcoff cdo goff cso bulk dut
ecoff3 cdox 0 sweep 0 1
vcoff cdo cdox dc 0 ac 1
ecoff4 cso 0 sweep 0 1
xcjoin cj gon cj bulk dut
ecjoin cjx 0 sweep 0 1
vcjoin cj cjx dc 0 ac 1

* off current into a held terminal, at either end of the range
xlow hl goff il bulk dut
vheldlo hl 0 {lo}
elow il 0 sweep 0 1
xhigh hh goff ih bulk dut
vheldhi hh 0 {hi}
ehigh ih 0 sweep 0 1

* channel charge: both terminals held, gate turned off slowly
xcharge qd gq qs bulk dut
vgq gq 0 pulse({von} {voff} {edge} 1n 1n 1 2)
eq1 qdx 0 sweep 0 1
vqd qd qdx 0
eq2 qsx 0 sweep 0 1
vqs qs qsx 0

* split at three gate slews: 50 ohm source on the near side, load on the far side
xs1 f1 g1 n1 bulk ref
vg1 g1 0 pulse({von} {voff} {edge} {slew1} {slew1} 1 2)
es1 e1 0 sweep 0 1
rs1 e1 m1 {rsource}
vn1 m1 n1 0
vf1 f1 l1 0
cl1 l1 0 {cload}
xs2 f2 g2 n2 bulk ref
vg2 g2 0 pulse({von} {voff} {edge} {slew2} {slew2} 1 2)
es2 e2 0 sweep 0 1
rs2 e2 m2 {rsource}
vn2 m2 n2 0
vf2 f2 l2 0
cl2 l2 0 {cload}
xs3 f3 g3 n3 bulk ref
vg3 g3 0 pulse({von} {voff} {edge} {slew3} {slew3} 1 2)
es3 e3 0 sweep 0 1
rs3 e3 m3 {rsource}
vn3 m3 n3 0
vf3 f3 l3 0
cl3 l3 0 {cload}

* the same three slews into twice the load, since the far share grows with
* the capacitance on the far side, and a switch's own devices and wiring add
* to its hold capacitor
xs4 f4 g4 n4 bulk ref
vg4 g4 0 pulse({von} {voff} {edge} {slew1} {slew1} 1 2)
es4 e4 0 sweep 0 1
rs4 e4 m4 {rsource}
vn4 m4 n4 0
vf4 f4 l4 0
cl4 l4 0 {2*cload}
xs5 f5 g5 n5 bulk ref
vg5 g5 0 pulse({von} {voff} {edge} {slew2} {slew2} 1 2)
es5 e5 0 sweep 0 1
rs5 e5 m5 {rsource}
vn5 m5 n5 0
vf5 f5 l5 0
cl5 l5 0 {2*cload}
xs6 f6 g6 n6 bulk ref
vg6 g6 0 pulse({von} {voff} {edge} {slew3} {slew3} 1 2)
es6 e6 0 sweep 0 1
rs6 e6 m6 {rsource}
vn6 m6 n6 0
vf6 f6 l6 0
cl6 l6 0 {2*cload}

* In dc the load side of each split fixture met the rest of the circuit only
* through the channel. With the SKY130 nMOS at ff_cold and 50 um of
* reference width, Newton, gmin stepping and source stepping then all failed
* at the first point of every dc sweep and at some points of the ac and
* transient runs, and ngspice took those points from its transient operating
* point. That left microamps in the held terminals of the off-current
* fixture, where both sit at the same voltage, and an asymmetric weak-drive
* conductance. An inductor of 1 H from each load to the near side pins the
* load in dc, and with up to 0.3 V across it carries under 1e-18 C over the
* 2.4 ns of a split run.
ltie1 l1 n1 1
ltie2 l2 n2 1
ltie3 l3 n3 1
ltie4 l4 n4 1
ltie5 l5 n5 1
ltie6 l6 n6 1

.control
option numdgt=12
setplot new
set table = $curplot
let vin = lo + (hi - lo)*vector(points)/(points - 1)
let count = points
let step = (hi - lo)/(count - 1)
let stop = hi + step/4
let tstop = edge + slew3 + window

* dc: conductance both ways about the current at zero vds, which holds the
* junction leakage of the forced terminal; off current
alter vforce dc = 0
dc vsweep $&lo $&stop $&step
set result = $curplot
setplot $table
let zero = {$result}.i(vforce)
let ileak_on = {$result}.i(vcjoin)
let ioff_lo = {$result}.i(vheldlo)
let ioff_hi = {$result}.i(vheldhi)
destroy $result
alter vforce dc = $&vds
dc vsweep $&lo $&stop $&step
set result = $curplot
setplot $table
let gds_pos = -({$result}.i(vforce) - zero)/vds
destroy $result
alter vforce dc = -$&vds
dc vsweep $&lo $&stop $&step
set result = $curplot
setplot $table
let gds_neg = ({$result}.i(vforce) - zero)/vds
destroy $result

* again with a weaker gate drive, so that the fit can tell the gate's part
* from the body's
alter vgon dc = $&drive
alter vforce dc = $&vds
dc vsweep $&lo $&stop $&step
set result = $curplot
setplot $table
let gds_weak_pos = -({$result}.i(vforce) - zero)/vds
destroy $result
alter vforce dc = -$&vds
dc vsweep $&lo $&stop $&step
set result = $curplot
setplot $table
let gds_weak_neg = ({$result}.i(vforce) - zero)/vds
destroy $result

* ac and transient point by point
let cgg_on = vector(count)
let cgg_off = vector(count)
let cov = vector(count)
let cout_off = vector(count)
let cout_on = vector(count)
let qch = vector(count)
let qfar1 = vector(count)
let qnear1 = vector(count)
let qfar2 = vector(count)
let qnear2 = vector(count)
let qfar3 = vector(count)
let qnear3 = vector(count)
let qfar4 = vector(count)
let qfar5 = vector(count)
let qfar6 = vector(count)
let omega = 2*pi*1e6
let k = 0
while k < count
  alter vsweep dc = vin[k]
  ac lin 1 1e6 1e6
  set result = $curplot
  setplot $table
  let cgg_on[k] = -imag({$result}.i(vacon))/omega
  let cgg_off[k] = -imag({$result}.i(vacoff))/omega
  let cov[k] = imag({$result}.i(vcov))/omega
  let cout_off[k] = -imag({$result}.i(vcoff))/omega
  let cout_on[k] = -imag({$result}.i(vcjoin))/omega
  destroy $result

  tran 2p $&tstop 0 5p
  set result = $curplot
  let last = length(time) - 1
  let charge = integ(i(vqd) + i(vqs))
  let far1 = integ(i(vf1))
  let near1 = integ(-i(vn1))
  let far2 = integ(i(vf2))
  let near2 = integ(-i(vn2))
  let far3 = integ(i(vf3))
  let near3 = integ(-i(vn3))
  let far4 = integ(i(vf4))
  let far5 = integ(i(vf5))
  let far6 = integ(i(vf6))
  setplot $table
  let qch[k] = {$result}.charge[{$result}.last]
  let qfar1[k] = {$result}.far1[{$result}.last]
  let qnear1[k] = {$result}.near1[{$result}.last]
  let qfar2[k] = {$result}.far2[{$result}.last]
  let qnear2[k] = {$result}.near2[{$result}.last]
  let qfar3[k] = {$result}.far3[{$result}.last]
  let qnear3[k] = {$result}.near3[{$result}.last]
  let qfar4[k] = {$result}.far4[{$result}.last]
  let qfar5[k] = {$result}.far5[{$result}.last]
  let qfar6[k] = {$result}.far6[{$result}.last]
  destroy $result
  let k = k + 1
end

set wr_vecnames
set wr_singlescale
wrdata table.txt vin gds_pos gds_neg gds_weak_pos gds_weak_neg cgg_on cgg_off cov qch ioff_lo ioff_hi qfar1 qnear1 qfar2 qnear2 qfar3 qnear3 qfar4 qfar5 qfar6 cout_off cout_on ileak_on
print count
.endc

.end
