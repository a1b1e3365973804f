# Kit table, read by una::kit
# The capacitor factors are cap_wcs and cap_bcs of the kit's cornerCAP.lib.
# No SG13G2 cell is drawn yet, so the routing allowance is the SKY130 one.
# The IHP models take w and l in metres and need the kit's .spiceinit, which
# loads the PSP OSDI modules through $PDK_ROOT and $PDK.
namespace eval una::kits::sg13g2 {
    variable table {
        name ihp-sg13g2
        tag sg13g2
        devices {
            sg13_lv_nmos {model sg13_lv_nmos type nmos}
            sg13_lv_pmos {model sg13_lv_pmos type pmos}
        }
        nmos sg13_lv_nmos
        pmos sg13_lv_pmos
        units u
        fingerparam ng
        strip {}
        model ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
        sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit
        environment {PDK ihp-sg13g2}
        magicrc ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
        lengths {0.13 0.18 0.25 0.35 0.5}
        fingers {1 2 5 10}
        crossings {
            ss_cold {process ss vdd 1.08 temp -40}
            tt_cold {process tt vdd 1.2 temp -40}
            ff_hot_low {process ff vdd 1.08 temp 125}
        }
        short {lengths {0.13} fingers {5}}
        reference {nmos 12 pmos 12}
        hold 1e-12
        capacitor {nominal 1.0 wcs 1.1 bcs 0.9}
        routing 6.9
        points 33
        lmin 0.13
        vdd 1.2
        margin 0.2
    }
}
