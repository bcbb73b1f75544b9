package ifneeded apasizer 0.1 [list apply {{dir} {
    source [file join $dir ngspice.tcl]
    source [file join $dir headroom.tcl]
    source [file join $dir report.tcl]
    source [file join $dir equation.tcl]
    source [file join $dir gmid.tcl]
    source [file join $dir restc.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir wave.tcl]
    source [file join $dir bench.tcl]
    source [file join $dir supply.tcl]
    source [file join $dir size.tcl]
    package provide apasizer 0.1
}} $dir]
