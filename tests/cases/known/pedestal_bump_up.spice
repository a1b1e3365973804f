* pedestal known answer: a kick through 10 fF after the switch opens, of 0.5 V times a bump centred at 0.63 V
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
.model track sw vt={0.6*vdd} vh={0.01*vdd} ron=1 roff=1e12
* the kick as a current into 100 ohm, the same source as 100 ohm in series,
* which runs under KLU where a behavioural voltage source stopped on a
* timestep too small
bkick vss kick i = 0.5*exp(-((v(in)-0.63)/0.2)**2)*max(0, min(1, 2*v(phib)/{vdd} - 1))/100
rkick kick vss 100
ckick kick out 10f
.ends tgth_switch
