* peak finder of the review decks, a figure that peaks at the low end
vin in 0 0.9
rin in 0 1k
.include ../sky130/review/peak.inc
.control
dc vin 0.1 1.7 0.02
let figure = 1.8 - v(in)
let at = peakat(figure, v(in))
let peak = vecmax(figure)
echo "peak_at_v = $&at"
echo "peak = $&peak"
.endc
.end
