* feedthrough known answer: 10 fF from in to out, and 20 fF more while in sits above VDD - 0.5 V
* ngspice's ac analysis took a switch element as open even where its operating
* point had it closed, so the extra path is a conductance on the input level.
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
.model track sw vt={vdd/2} vh={0.005*vdd} ron=100 roff=1e12
cfixed in out 10f
bextra in extra i = v(in,extra)*(v(in) > {vdd-0.5} ? 1 : 1e-12)
cextra extra out 20f
.ends tgth_switch
