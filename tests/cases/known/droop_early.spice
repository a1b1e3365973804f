* droop known answer: a switch that opens about 7 ns after the hold edge, while the input moves
.subckt tgth_switch in out phi phib vdd vss
rdelay phi late 10k
cdelay late vss 1p
s1 in out late vss track
.model track sw vt={vdd/2} vh={0.005*vdd} ron=100 roff=1e12
.ends tgth_switch
