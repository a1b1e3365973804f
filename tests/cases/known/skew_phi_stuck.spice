* skew known answer: phi held at vdd, so neither of its edges can be measured
.subckt tgth_clkgen clk phi phib vdd vss
vphi phi vss {vdd}
vphib phib vss pwl(0 0 49.865n 0 50.165n {vdd} 99.905n {vdd} 100.105n 0)
.ends tgth_clkgen

.subckt tgth_switch in out phi phib vdd vss
r1 in out 1k
.ends tgth_switch
