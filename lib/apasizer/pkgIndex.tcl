package ifneeded apasizer 0.1 [list apply {{dir} {
    source [file join $dir ngspice.tcl]
    package provide apasizer 0.1
}} $dir]
