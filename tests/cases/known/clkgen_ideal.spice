* stand-in clock generator for the known answers: phi follows clk and phib
* its complement, with no delay, so that each known answer keeps the deck's
* own clock timing whatever the committed sizing's driver is
.subckt tgth_clkgen clk phi phib vdd vss
ephi phi vss clk vss 1
ephib phib vss vdd clk 1
.ends tgth_clkgen
