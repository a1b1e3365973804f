* settle known answer: 2 kohm through the up step and 1 kohm through the down step
.subckt tgth_switch in out phi phib vdd vss
s1 in out phi vss track
s2 in middle phi vss track
s3 middle out vdd in low
.model track sw vt={vdd/2} vh={0.005*vdd} ron=2k roff=1e12
* on while in sits below mid-supply
.model low sw vt={vdd/2} vh={0.005*vdd} ron=1m roff=1e12
.ends tgth_switch
