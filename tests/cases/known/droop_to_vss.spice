* droop known answer: 425 Mohm from out to vss, so the top of the range droops most
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
.model track sw vt={vdd/2} vh={0.005*vdd} ron=100 roff=1e12
rleak out vss 425meg
.ends tgth_switch
