thd_bulk: bulk-switched tgth_switch, coherent sine through 50 ohm, 64 held samples written to samples.txt
.param amplitude=0.4 fclk=10meg tr=100p step=1n connect=10n early=1n gap=200p
.param period={1/fclk} half={0.5/fclk} fin={7/64*fclk}

xdut in out phi phib vdd vss bodyin bodyinb bodyrail bodyrailb tgth_switch

vsupply vdd 0 {vdd}
vground vss 0 0
vsource source 0 sin({vdd/2} {amplitude} {fin})
rsource source in 50
chold out 0 1p

* track from the start, hold edges at half + k*period
vphi phi 0 pulse({vdd} 0 {half} {tr} {tr} {half-tr} {period})
vphib phib 0 pulse(0 {vdd} {half} {tr} {tr} {half-tr} {period})

* Bodies leave their rails for in only once out has come close to in, a
* connect time after the track edge, so that no body junction on the out side
* forward biases. They are back on their rails early before the hold edge.
vbodyin bodyin 0 pulse({vdd} 0 {half-early} {tr} {tr} {period-half+early+connect+gap-tr} {period})
vbodyinb bodyinb 0 pulse(0 {vdd} {half-early} {tr} {tr} {period-half+early+connect+gap-tr} {period})
vbodyrail bodyrail 0 pulse(0 {vdd} {half-early+gap} {tr} {tr} {period-half+early+connect-gap-tr} {period})
vbodyrailb bodyrailb 0 pulse({vdd} 0 {half-early+gap} {tr} {tr} {period-half+early+connect-gap-tr} {period})

* The timestep inside a 100 ps edge decides the charge split, so these
* breakpoints every 5 ps through each hold edge keep the held value within
* 0.01 mV of a 1 ps run while the rest of the period runs at the coarse step.
vticks ticks 0 pwl(0 0 {half} 0 {half+5p} 1 {half+10p} 0 {half+15p} 1 {half+20p} 0 {half+25p} 1
+ {half+30p} 0 {half+35p} 1 {half+40p} 0 {half+45p} 1 {half+50p} 0 {half+55p} 1 {half+60p} 0
+ {half+65p} 1 {half+70p} 0 {half+75p} 1 {half+80p} 0 {half+85p} 1 {half+90p} 0 {half+95p} 1
+ {half+100p} 0 {half+120p} 1 {half+150p} 0 {period} 0) r=0
rticks ticks 0 1k

* two warm-up periods, then one sample 40 ns after each hold edge
.csparam first = {2*period + half + 40n}
.csparam stride = {period}
.csparam stop = {2*period + half + 40n + 63*period + 5n}
.csparam step = {step}
.csparam middle = {vdd/2}

.control
tran $&step $&stop

* Measures print seven digits, so they read out against mid-supply in mV.
set numdgt = 10
let offset = 1000*(v(out) - middle)
let index = 0
while index < 64
  let at = first + index*stride
  meas tran sample find offset at=$&at > /dev/null
  let held = middle + sample/1000
  print held >> samples.txt
  let index = index + 1
end
echo "thd_samples = $&index"
.endc

.end
