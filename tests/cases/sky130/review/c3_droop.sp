* Plain gate with 0.45 dummies, droop over 50 ns with the far input at 1.7 V and at 1.88 V
.param nlength=0.17 plength=0.17 strip=0.29 tr=0.1n vhold=0.1 vfar=1.7
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {vhold} 20.2n {vhold} {20.2n+tr} {vfar})
rsrc src in 50
vclk clk 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0)
vclkb clkb 0 pwl(0 0 20n 0 {20n+tr} {vdd})

xn in clk out 0 nmain
xp in clkb out vdd pmain
xnd out clkb 0 ndummy
xpd out clk vdd pdummy
chold out 0 1p

.control
* Measures in the loop go to /dev/null, since the runner takes each printed name once.
* hold 0.1 V against both far levels, then the reverse direction
foreach pair 1 2 3 4
  if $pair = 1
    set name = hold_0.1_far_1.7
    alterparam vhold=0.1
    alterparam vfar=1.7
  end
  if $pair = 2
    set name = hold_0.1_far_1.88
    alterparam vfar=1.88
  end
  if $pair = 3
    set name = hold_1.7_far_0.1
    alterparam vhold=1.7
    alterparam vfar=0.1
  end
  if $pair = 4
    set name = hold_1.88_far_0.1
    alterparam vhold=1.88
  end
  reset
  tran 50p 71n 0 50p
  meas tran first find v(out) at=21n > /dev/null
  meas tran last find v(out) at=71n > /dev/null
  let droop = (last - first)*1000
  echo "droop_mv_$name = $&droop"
end
.endc
.end
