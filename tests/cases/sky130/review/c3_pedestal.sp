* Plain gate pedestal at the top of the range, without and with 0.45 dummies
.param nlength=0.17 plength=0.17 strip=0.29 tr=0.1n vin=1.7
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 {vin}
vclk clk 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0)
vclkb clkb 0 pwl(0 0 5n 0 {5n+tr} {vdd})

* two copies on the ideal source, each behind its own 50 ohm
rplain src inplain 50
xnplain inplain clk outplain 0 nmain
xpplain inplain clkb outplain vdd pmain
cplain outplain 0 1p

rdummy src indummy 50
xndummy indummy clk outdummy 0 nmain
xpdummy indummy clkb outdummy vdd pmain
xnd outdummy clkb 0 ndummy
xpd outdummy clk vdd pdummy
cdummy outdummy 0 1p

.control
* Measures in the loop go to /dev/null, since the runner takes each printed name once.
foreach level 1.7 1.88
  alterparam vin=$level
  reset
  tran 10p 15n
  meas tran plain find v(outplain) at=14n > /dev/null
  meas tran dummy find v(outdummy) at=14n > /dev/null
  let pedestal = (plain - $level)*1000
  echo "pedestal_mv_plain_at_$level = $&pedestal"
  let pedestal = (dummy - $level)*1000
  echo "pedestal_mv_dummies_at_$level = $&pedestal"
end
.endc
.end
