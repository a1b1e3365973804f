pedestal_plain: plain gate without dummies, one sample at 0.1 V into an ideal 1 pF
* The feasibility probe of the same name, with the testbench's 50 ohm source
* in place of its ideal one and the runner's corner header.
.param wn=30 wp=30 l=0.15 edge=0.1n level=0.1

vsupply vdd 0 {vdd}
vsource source 0 {level}
rsource source in 50
vphi phi 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
vphib phib 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xn in phi hold 0 sky130_fd_pr__nfet_01v8 w={wn} l={l}
xp in phib hold vdd sky130_fd_pr__pfet_01v8 w={wp} l={l}
chold hold 0 1p
.csparam level={level}

.control
tran 10p 15n
meas tran held find v(hold) at=14n > /dev/null
let pedestal_mv = (held - level)*1000
set numdgt = 8
print pedestal_mv
.endc

.end
