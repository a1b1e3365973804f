run fixture: an SG13G2 nMOS, which loads only through the kit's OSDI modules
vdrain d 0 {vdd}
vgate g 0 {vdd}
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u

.control
op
let on_current_ua = -1e6*i(vdrain)
print on_current_ua
.endc

.end
