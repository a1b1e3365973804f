* skew known answer: phi's 50 % point 15 ps ahead of phib's at the hold edge and 5 ps at the track edge
* The deck's clk crosses 50 % at 50 ns (hold) and 100 ns (track). At the
* hold edge phi falls from 49.9 to 50.1 ns, 160 ps from 90 to 10 %, and
* phib rises from 49.865 to 50.165 ns, 240 ps from 10 to 90 %, so their
* midpoints are 50.000 and 50.015 ns. At the track edge phi rises from 99.9
* to 100.1 ns and phib falls from 99.905 to 100.105 ns.
.subckt tgth_clkgen clk phi phib vdd vss
vphi phi vss pwl(0 {vdd} 49.9n {vdd} 50.1n 0 99.9n 0 100.1n {vdd})
vphib phib vss pwl(0 0 49.865n 0 50.165n {vdd} 99.905n {vdd} 100.105n 0)
.ends tgth_clkgen

.subckt tgth_switch in out phi phib vdd vss
r1 in out 1k
.ends tgth_switch
