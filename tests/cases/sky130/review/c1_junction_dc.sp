* nMOS body-to-out junction current at a fixed forward bias, for the track-edge peak of the bulk-switched gate
.param nlength=0.17 plength=0.17 strip=0.29 bias=0.72 vout=0.1
.include switch.inc

vclk clk 0 0
vclkb clkb 0 {vdd}
vin in 0 1.7
vout out 0 {vout}
vbody nbody 0 {vout + bias}

* both nMOS groups in the switched well, gates off
xn in clk out nbody nmain
xnd out clkb nbody ndummy

.control
op
let amps = (10*@m.xn.x1.x.msky130_fd_pr__nfet_01v8[ibs] + 5*(@m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibs] + @m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibd]))*1e3
echo "junction_n_out_ma_dc = $&amps"
.endc
.end
