* skew known answer: phib's 50 % point 25 ps/V of the input level ahead of phi's at the hold edge, worst at the top
* The clock generator has no input port, so the stand-in switch copies in
* onto the global node input_level, from which the clock generator reads
* it. At tt the levels are 0.2, 0.6 and 1.0 V, giving -5, -15 and -25 ps.
* The deck's clk crosses 50 % at 50 ns (hold) and 100 ns (track). At the
* hold edge phi falls from 49.9 to 50.1 ns, midpoint 50.000 ns, and phib
* rises over 300 ps from 49.85 ns less 25 ps/V, midpoint 50.000 ns less
* 25 ps/V. At the track edge phi rises from 99.9 to 100.1 ns and phib falls
* from 99.905 to 100.105 ns, 5 ps behind at every level.
.global input_level

.subckt tgth_clkgen clk phi phib vdd vss
vphi phi vss pwl(0 {vdd} 49.9n {vdd} 50.1n 0 99.9n 0 100.1n {vdd})
bphib phib vss v = v(vdd, vss)*(max(0, min(1, (time - 49.85e-9 + 25e-12*v(input_level))/300e-12))
+ - max(0, min(1, (time - 99.905e-9)/200e-12)))
.ends tgth_clkgen

.subckt tgth_switch in out phi phib vdd vss
r1 in out 1k
einput input_level 0 in 0 1
.ends tgth_switch
