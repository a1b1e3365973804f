* Bulk-switched gate at slow and cold, out error after the bodies return to the rails in track
.param nlength=0.17 plength=0.17 strip=0.29 tr=0.1n rbody=200 vin=0.88
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src in 50

* gates stay on, body phase falls at 5 ns
vclk clk 0 {vdd}
vclkb clkb 0 0
vbody bodyclk 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0)
vbodyb bodyclkb 0 pwl(0 0 5n 0 {5n+tr} {vdd})

.model bodyswitch sw vt={vdd/2} vh=0.05 ron={rbody} roff=1e12
sntrack nbody in bodyclk 0 bodyswitch
snhold nbody 0 bodyclkb 0 bodyswitch
sptrack pbody in bodyclk 0 bodyswitch
sphold pbody vdd bodyclkb 0 bodyswitch

xn in clk out nbody nmain
xp in clkb out pbody pmain
xnd out clkb nbody ndummy
xpd out clk pbody pdummy
chold out 0 1p

.control
tran 10p 60n 0 10p
let error = (v(out) - v(in))*1000
meas tran error_peak max error from=5n to=60n
meas tran error_low min error from=5n to=60n
meas tran error_0 find error at=4.9n
meas tran error_1 find error at=6n
meas tran error_5 find error at=10n
meas tran error_20 find error at=25n
meas tran error_50 find error at=55n

* recovery time constant from the 20 ns and 50 ns points
let tau = 30/ln(error_20/error_50)
echo "error_before_mv = $&error_0"
echo "error_max_mv = $&error_peak"
echo "error_min_mv = $&error_low"
echo "error_after_1ns_mv = $&error_1"
echo "error_after_5ns_mv = $&error_5"
echo "error_after_20ns_mv = $&error_20"
echo "error_after_50ns_mv = $&error_50"
echo "recovery_tau_ns = $&tau"
.endc
.end
