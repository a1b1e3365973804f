* droop known answer: a 4 nA sink on out, -0.2 mV in 50 ns on 1 pF either way
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
.model track sw vt={vdd/2} vh={0.005*vdd} ron=100 roff=1e12
isink out vss 4n
.ends tgth_switch
