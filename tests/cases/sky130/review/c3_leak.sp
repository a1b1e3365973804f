* Plain gate with 0.45 dummies in hold, leakage into a held 0.1 V as a 50 ns droop into 1 pF
.param nlength=0.17 plength=0.17 strip=0.29 vhold=0.1 vfar=1.88
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 {vfar}
rsrc src in 50
vclk clk 0 0
vclkb clkb 0 {vdd}

xn in clk out 0 nmain
xp in clkb out vdd pmain
xnd out clkb 0 ndummy
xpd out clk vdd pdummy

* the held node stays put, and the current it takes is what the capacitor would
vheld out 0 {vhold}

.control
op
let droop = i(vheld)*50e-9/1e-12*1000
echo "leak_droop_mv = $&droop"
.endc
.end
