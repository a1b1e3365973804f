* skew known answer: phib's 50 % point 15 ps ahead of phi's at the track edge and 5 ps at the hold edge
* The deck's clk crosses 50 % at 50 ns (hold) and 100 ns (track). At the
* hold edge phi falls from 49.9 to 50.1 ns, 160 ps from 90 to 10 %, and
* phib rises from 49.845 to 50.145 ns, 240 ps from 10 to 90 %, so their
* midpoints are 50.000 and 49.995 ns. At the track edge phib falls from
* 99.9 to 100.1 ns and phi rises from 99.915 to 100.115 ns, so phib's
* midpoint at 100.000 ns is 15 ps ahead of phi's at 100.015 ns.
.subckt tgth_clkgen clk phi phib vdd vss
vphi phi vss pwl(0 {vdd} 49.9n {vdd} 50.1n 0 99.915n 0 100.115n {vdd})
vphib phib vss pwl(0 0 49.845n 0 50.145n {vdd} 99.9n {vdd} 100.1n 0)
.ends tgth_clkgen

.subckt tgth_switch in out phi phib vdd vss
r1 in out 1k
.ends tgth_switch
