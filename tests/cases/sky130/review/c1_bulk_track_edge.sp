* Bulk-switched gate, body junction bias at the track edge after the input moved in hold
.param nlength=0.17 plength=0.17 strip=0.29 tr=0.1n rbody=200 vhold=0.1 vfar=1.7
.include switch.inc

vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {vhold} 15n {vhold} {15n+tr} {vfar})
rsrc src in 50
vclk clk 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 30n 0 {30n+tr} {vdd})
vclkb clkb 0 pwl(0 0 10n 0 {10n+tr} {vdd} 30n {vdd} {30n+tr} 0)

* bodies on in while clk is high, on their rails while it is low
* The body switches are ideal and no well capacitance is drawn, so the bodies move faster
* than in a real well. Their size is still open, so rbody is swept.
.model bodyswitch sw vt={vdd/2} vh=0.05 ron={rbody} roff=1e12
sntrack nbody in clk 0 bodyswitch
snhold nbody 0 clkb 0 bodyswitch
sptrack pbody in clk 0 bodyswitch
sphold pbody vdd clkb 0 bodyswitch

* dummies share the switched wells
xn in clk out nbody nmain
xp in clkb out pbody pmain
xnd out clkb nbody ndummy
xpd out clk pbody pdummy
chold out 0 1p

.control
* Measures in the loop go to /dev/null, since the runner takes each printed name once.
* up holds 0.1 V and moves the input to 1.7 V, down the reverse
foreach direction 1 2
  set name = up
  if $direction = 2
    set name = down
    alterparam vhold=1.7
    alterparam vfar=0.1
  end
  foreach resistance 200 600 2000
    alterparam rbody=$resistance
    reset
    * one finger per group, saved after reset because reset clears the list
    save v(in) v(out) v(nbody) v(pbody)
    save @m.xn.x1.x.msky130_fd_pr__nfet_01v8[ibs] @m.xn.x1.x.msky130_fd_pr__nfet_01v8[ibd]
    save @m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibs] @m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibd]
    save @m.xp.x1.x.msky130_fd_pr__pfet_01v8[ibs] @m.xp.x1.x.msky130_fd_pr__pfet_01v8[ibd]
    save @m.xpd.x1.x.msky130_fd_pr__pfet_01v8[ibs] @m.xpd.x1.x.msky130_fd_pr__pfet_01v8[ibd]
    tran 5p 40n 0 5p

    * forward bias, positive when the junction conducts
    let n_out = v(nbody) - v(out)
    let n_in = v(nbody) - v(in)
    let p_out = v(out) - v(pbody)
    let p_in = v(in) - v(pbody)
    meas tran vn_out max n_out from=29n to=40n > /dev/null
    meas tran vn_in max n_in from=29n to=40n > /dev/null
    meas tran vp_out max p_out from=29n to=40n > /dev/null
    meas tran vp_in max p_in from=29n to=40n > /dev/null

    * junction currents, forward positive for both types (10 and 20 main fingers, 5 and 10 dummy fingers)
    let in_out = 10*@m.xn.x1.x.msky130_fd_pr__nfet_01v8[ibs] + 5*(@m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibs] + @m.xnd.x1.x.msky130_fd_pr__nfet_01v8[ibd])
    let in_in = 10*@m.xn.x1.x.msky130_fd_pr__nfet_01v8[ibd]
    let ip_out = 20*@m.xp.x1.x.msky130_fd_pr__pfet_01v8[ibs] + 10*(@m.xpd.x1.x.msky130_fd_pr__pfet_01v8[ibs] + @m.xpd.x1.x.msky130_fd_pr__pfet_01v8[ibd])
    let ip_in = 20*@m.xp.x1.x.msky130_fd_pr__pfet_01v8[ibd]

    * an unsaved device vector reads as one number and would give zero peaks
    if length(in_out) < 100 | length(ip_out) < 100
      echo "Error: junction currents were not saved"
    end
    meas tran in_out_pk max in_out from=29n to=40n > /dev/null
    meas tran in_in_pk max in_in from=29n to=40n > /dev/null
    meas tran ip_out_pk max ip_out from=29n to=40n > /dev/null
    meas tran ip_in_pk max ip_in from=29n to=40n > /dev/null
    meas tran qn_out integ in_out from=29n to=40n > /dev/null
    meas tran qp_out integ ip_out from=29n to=40n > /dev/null
    meas tran out_end find v(out) at=40n > /dev/null

    set case = {$name}_r{$resistance}
    echo "forward_n_out_v_$case = $&vn_out"
    echo "forward_n_in_v_$case = $&vn_in"
    echo "forward_p_out_v_$case = $&vp_out"
    echo "forward_p_in_v_$case = $&vp_in"
    let amps = in_out_pk*1e3
    echo "junction_n_out_ma_$case = $&amps"
    let amps = in_in_pk*1e3
    echo "junction_n_in_ma_$case = $&amps"
    let amps = ip_out_pk*1e3
    echo "junction_p_out_ma_$case = $&amps"
    let amps = ip_in_pk*1e3
    echo "junction_p_in_ma_$case = $&amps"
    let charge = qn_out*1e15
    echo "charge_n_out_fc_$case = $&charge"
    let charge = qp_out*1e15
    echo "charge_p_out_fc_$case = $&charge"
    echo "out_end_v_$case = $&out_end"
  end
end
.endc
.end
