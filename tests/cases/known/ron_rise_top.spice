* ron known answer: 500 ohm at the bottom of the range, rising 2000 ohm/V to the top
.subckt tgth_switch in out phi phib vdd vss
b1 in out i = v(in,out)/(500 + 2000*(v(in) - 0.1))
.ends tgth_switch
