* Plain gate pedestal as single wide devices with no junction areas, driven through a source resistance
.param wn=50 wp=100 nlength=0.17 plength=0.17 tr=0.1n vin=1.7 rs=50

vdd vdd 0 {vdd}
vin src 0 {vin}
rsrc src in {rs}
vclk clk 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0)
vclkb clkb 0 pwl(0 0 5n 0 {5n+tr} {vdd})
xn in clk out 0 sky130_fd_pr__nfet_01v8 w={wn} l={nlength}
xp in clkb out vdd sky130_fd_pr__pfet_01v8 w={wp} l={plength}
chold out 0 1p

.control
tran 10p 15n
meas tran held find v(out) at=14n
meas tran source find v(in) at=14n
let pedestal = (held - source)*1000
echo "pedestal_mv_single = $&pedestal"
.endc
.end
