* ron known answer: a device whose model no library defines, so ngspice must fail
.subckt tgth_switch in out phi phib vdd vss
m1 out phi in vss no_such_nfet w=5 l=0.17
.ends tgth_switch
