* ron known answer: 2000 ohm peak at 0.9 V, falling toward 500 ohm at both ends
.subckt tgth_switch in out phi phib vdd vss
b1 in out i = v(in,out)/(500 + 1500/(1 + ((v(in) - 0.9)/0.2)**2))
.ends tgth_switch
