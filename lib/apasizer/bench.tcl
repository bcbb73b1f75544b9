# Shared parts of the benches' post scripts

namespace eval ::apasizer::bench {}

# Options as name -> value from --name value pairs. Every name must be given, except --dir and
# --vdd, which signoff sets as SIGNOFF_DIR and SIGNOFF_VDD. The supply must be a positive number.
proc ::apasizer::bench::options {arguments names usage} {
    set options [dict create]
    foreach name $names {
        dict set options $name ""
    }
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name; $usage"
        }
        dict set options $name $value
    }

    foreach {name variable} {--dir SIGNOFF_DIR --vdd SIGNOFF_VDD} {
        if {[dict exists $options $name] && [dict get $options $name] eq ""
                && [info exists ::env($variable)]} {
            dict set options $name $::env($variable)
        }
    }
    dict for {name value} $options {
        if {$value eq ""} {
            error "no $name; $usage"
        }
    }
    if {[dict exists $options --vdd]} {
        set vdd [dict get $options --vdd]
        if {![::apasizer::ngspice::is_number $vdd] || $vdd <= 0} {
            error "supply '$vdd' is not a positive number"
        }
    }
    return $options
}

# Columns of a run's wrdata file with count values a row. A run cut short ends before the stop
# time of its deck's tran line.
proc ::apasizer::bench::read_run {folder name count} {
    set deck [::apasizer::ngspice::read_file [file join $folder run.sp]]
    if {![regexp -line -nocase {^\s*tran\s+\S+\s+(\S+)} $deck -> stop_text]} {
        error "[file join $folder run.sp] has no tran line"
    }
    set stop [::apasizer::equation::parse_value $stop_text]
    set columns [::apasizer::wave::read_table [file join $folder $name] $count]
    set times [lindex $columns 0]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error "$name ends at [format %.6g [lindex $times end]] s, before the stop time $stop_text"
    }
    return $columns
}

# "name = value" lines of the figures present, in the order of formats {name format ...}
proc ::apasizer::bench::printed {figures formats} {
    set lines {}
    foreach {name format} $formats {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [format $format [dict get $figures $name]]"
        }
    }
    return [join $lines \n]
}
