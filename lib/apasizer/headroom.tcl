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

# Operating point of a netlist under the given instance lines, with the probes of each device and
# any extra control lines; returns the figures of apasizer::ngspice::run
proc ::apasizer::headroom::operating_point {name corner netlist instances devices {extra {}}} {
    lassign $corner process vdd temp
    set bench [file join $::apasizer::ngspice::root build runs ${name}_bench.sp]
    file mkdir [file dirname $bench]
    ::apasizer::ngspice::write_file $bench "[join [list "* $name operating point" {*}$instances \
        ".control" "op" [probe_lines $devices] {*}$extra ".endc" ".end"] \n]\n"
    set deck [::apasizer::ngspice::assemble [::apasizer::ngspice::corner_header $process $vdd $temp] \
        [list $netlist] $bench]
    return [::apasizer::ngspice::run $name $deck {}]
}

# Margin |vds| - |vdsat| of each device, from figures as apasizer::ngspice::parse gives them
proc ::apasizer::headroom::margins {figures devices} {
    set result [dict create]
    foreach device $devices {
        set pair {}
        foreach quantity {vds vdsat} {
            set name [string tolower ${quantity}_$device]
            if {![dict exists $figures $name]} {
                error "no value for $name"
            }
            set values [dict get $figures $name]
            if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
                error "garbled value for $name: $values"
            }
            lappend pair [lindex $values 0]
        }
        lassign $pair vds vdsat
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
