* Plain gate with 0.45 dummies, droop when the input moves before or after the gates open
.param nlength=0.17 plength=0.17 strip=0.29 tr=0.1n vhold=0.1 vtop={vdd-0.1} tmove=20.3n
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {vhold} {tmove} {vhold} {tmove+tr} {vtop})
rsrc src in 50

* clk falls at 20 ns, the driver delays the gate edges by 0.8 ns
vclk clk 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0)
vphi phi 0 pwl(0 {vdd} 20.8n {vdd} {20.8n+tr} 0)
vphib phib 0 pwl(0 0 20.8n 0 {20.8n+tr} {vdd})

xn in phi out 0 nmain
xp in phib out vdd pmain
xnd out phib 0 ndummy
xpd out phi vdd pdummy
chold out 0 1p

.control
* Measures in the loop go to /dev/null, since the runner takes each printed name once.
* A moves the input 0.3 ns after clk, B after both gates are off
foreach version 1 2
  set name = a
  alterparam tmove=20.3n
  if $version = 2
    set name = b
    alterparam tmove=21.1n
  end
  reset
  tran 20p 72n 0 20p
  meas tran held find v(out) at=21n > /dev/null
  meas tran first find v(out) at=22n > /dev/null
  meas tran last find v(out) at=72n > /dev/null
  let error = (held - 0.1)*1000
  let droop = (last - first)*1000
  echo "held_error_mv_$name = $&error"
  echo "droop_mv_$name = $&droop"
end
.endc
.end
