* Switch resistance at slow and cold, bodies at the rails and bodies on the input
.param nlength=0.17 plength=0.17 strip=0.29
.include switch.inc
.include peak.inc

vdd vdd 0 {vdd}
vin in 0 0.9

* plain gate, bodies at the rails
vsenserail rail in dc 1m
xnrail rail vdd in 0 nmain
xprail rail 0 in vdd pmain

* bulk-switched gate while tracking, bodies on in
vsensebulk bulk in dc 1m
xnbulk bulk vdd in in nmain
xpbulk bulk 0 in in pmain

.control
dc vin 0.1 1.52 0.02
let ron_rail = 1m/(-i(vsenserail))
let ron_bulk = 1m/(-i(vsensebulk))
let peak_rail = vecmax(ron_rail)
let peak_bulk = vecmax(ron_bulk)
let at_rail = peakat(ron_rail, v(in))
let at_bulk = peakat(ron_bulk, v(in))
echo "ron_peak_ohm_rails = $&peak_rail"
echo "ron_peak_at_v_rails = $&at_rail"
echo "ron_peak_ohm_bulk = $&peak_bulk"
echo "ron_peak_at_v_bulk = $&at_bulk"
.endc
.end
