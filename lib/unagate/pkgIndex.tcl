package ifneeded unagate 0.1 [list apply {{dir} {
    foreach file {util dft kit netlist run char fit fingers wiring predict size floor verify bench proof layout rule signoff} {
        source [file join $dir $file.tcl]
    }
    package provide unagate 0.1
}} $dir]
