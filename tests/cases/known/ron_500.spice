* ron known answer: plain 500 ohm
.subckt tgth_switch in out phi phib vdd vss
r1 in out 500
.ends tgth_switch
