* run fixture cells: 1 kohm, and 1 kohm rising 1 % per kelvin
.subckt probe a b
r1 a 0 1k
r2 b 0 1k tc1=0.01
.ends probe
