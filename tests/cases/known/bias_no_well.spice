* bias known answer that must fail: the nine ports, and no well node
.subckt tgth_switch in out phi phib wi wib wrb vdd vss
vout out vss 0.6
.ends tgth_switch
