* bias known answer: out at 0.6 V and the well on 1.0 V, dipping to 0.29 V at
* 10 ns (out side 0.31 V forward), rising to 1.49 V at 20 ns (0.29 V over vdd)
* and dipping to 0.8 V at 120 ns with in at 1.0 V (in side 0.2 V)
.subckt tgth_switch in out phi phib wi wib wrb vdd vss
vout out vss 0.6
vwell well vss pwl(0 1 9n 1 10n 0.29 11n 1 19n 1 20n 1.49 21n 1 119n 1 120n 0.8 121n 1)
.ends tgth_switch
