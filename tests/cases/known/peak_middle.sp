* peak finder of the review decks, a figure that peaks inside the sweep
vin in 0 0.9
rin in 0 1k
.include ../sky130/review/peak.inc
.control
dc vin 0.1 1.7 0.02
let figure = 1 - (v(in) - 0.88)*(v(in) - 0.88)
let at = peakat(figure, v(in))
echo "peak_at_v = $&at"
.endc
.end
