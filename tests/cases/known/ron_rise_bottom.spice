* ron known answer: 500 ohm at the top of the range, rising 2000 ohm/V to the bottom
.subckt tgth_switch in out phi phib vdd vss
b1 in out i = v(in,out)/(500 + 2000*(v(vdd) - 0.1 - v(in)))
.ends tgth_switch
