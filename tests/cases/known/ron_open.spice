* ron known answer: nothing between in and out, so no current flows and Ron is not finite
.subckt tgth_switch in out phi phib vdd vss
r1 phi phib 1meg
.ends tgth_switch
