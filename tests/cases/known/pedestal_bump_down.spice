* pedestal known answer: a kick through 10 fF after the switch opens, of -0.5 V times a bump centred at 0.63 V
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
.model track sw vt={0.6*vdd} vh={0.01*vdd} ron=1 roff=1e12
bkick kick vss v = -0.5*exp(-((v(in)-0.63)/0.2)**2)*max(0, min(1, 2*v(phib)/{vdd} - 1))
rkick kick coupled 100
ckick coupled out 10f
.ends tgth_switch
