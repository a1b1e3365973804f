ron: on-resistance of tgth_switch over the input range
* Hand-written for now. una::bench will generate this deck later.

xdut in out phi phib vdd vss tgth_switch

* supplies and clock, switch on
vsupply vdd 0 {vdd}
vground vss 0 0
vphi phi 0 {vdd}
vphib phib 0 0

* input, and 1 mV forced from in to out
vin in 0 0.1
vforce in out 1m

* input range ends, 0.2 V inside each rail
.csparam bottom = 0.2
.csparam top = {vdd-0.2}

.control
* The stop point sits a quarter step past the top, so that float rounding in
* the dc sweep neither drops the top point nor adds one past it. A range that
* is not a whole number of 20 mV steps gets slightly shorter, even steps.
let points = ceil((top - bottom)/0.02 - 1e-6)
let stride = (top - bottom)/points
let stop = top + stride/4
dc vin $&bottom $&stop $&stride

let vsweep = v(in)
let ron = -1e-3/i(vforce)

* worst and best points
let best = 0
let index = 1
while index < length(ron)
  if ron[index] > ron[best]
    let best = index
  end
  let index = index + 1
end
let ron_peak_ohm = ron[best]
let ron_peak_at_v = vsweep[best]
let ron_min_ohm = vecmin(ron)
let ron_ratio = ron_peak_ohm/ron_min_ohm

* distance of the swept ends from the range ends
let last = length(vsweep) - 1
let gap_bottom = abs(vsweep[0] - bottom)
let gap_top = abs(vsweep[last] - top)
let ron_span_gap_mv = 1000*gap_bottom
if gap_top > gap_bottom
  let ron_span_gap_mv = 1000*gap_top
end

set numdgt = 10
print ron_peak_ohm
print ron_min_ohm
print ron_ratio
print ron_peak_at_v
print ron_span_gap_mv
.endc

.end
