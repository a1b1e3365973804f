# Kit table, read by una::kit
namespace eval una::kits::sky130 {
    variable table {
        name sky130
        tag sky130
        devices {
            nfet_01v8 {model sky130_fd_pr__nfet_01v8 type nmos}
            pfet_01v8 {model sky130_fd_pr__pfet_01v8 type pmos}
        }
        nmos nfet_01v8
        pmos pfet_01v8
        units {}
        model sky130A/libs.tech/combined/sky130.lib.spice
        sections {tt tt ss ss ff ff sf sf fs fs}
        spiceinit {}
        environment {}
        magicrc sky130A/libs.tech/magic/sky130A.magicrc
        lengths {0.15 0.17 0.25 0.35 0.5}
        fingers {1 2 5 10}
        lmin 0.15
        vdd 1.8
        margin 0.1
    }
}
