# Saturation headroom of MOS devices from an ngspice operating point

namespace eval ::apasizer::headroom {}

# Control lines that print vds, vdsat, vgs, vth and id of each device as quantity_device = value,
# in lower case as ngspice prints them
proc ::apasizer::headroom::probe_lines {devices} {
    set lines {}
    dict for {device path} $devices {
        foreach quantity {vds vdsat vgs vth id} {
            set name [string tolower ${quantity}_$device]
            lappend lines "let $name = @${path}\[$quantity\]"
            lappend lines "print $name"
        }
    }
    return [join $lines \n]
}

# Margin |vds| - |vdsat| of each device, from figures as apasizer::ngspice::parse gives them
proc ::apasizer::headroom::margins {figures devices} {
    set result [dict create]
    foreach device $devices {
        foreach quantity {vds vdsat} {
            set name [string tolower ${quantity}_$device]
            if {![dict exists $figures $name]} {
                error "no value for $name"
            }
            set values [dict get $figures $name]
            if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
                error "garbled value for $name: $values"
            }
        }
        set vds [lindex [dict get $figures [string tolower vds_$device]] 0]
        set vdsat [lindex [dict get $figures [string tolower vdsat_$device]] 0]
        dict set result $device [expr {abs($vds) - abs($vdsat)}]
    }
    return $result
}

# Device with the least margin, as {device margin}
proc ::apasizer::headroom::worst {margins} {
    if {[dict size $margins] == 0} {
        error "no devices to judge"
    }
    set least {}
    dict for {device margin} $margins {
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    return $least
}

# Devices whose margin is under limit volts
proc ::apasizer::headroom::short {margins limit} {
    set failing {}
    dict for {device margin} $margins {
        if {$margin < $limit} {
            lappend failing $device
        }
    }
    return $failing
}
