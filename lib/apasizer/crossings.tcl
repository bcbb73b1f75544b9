# Crossing study: osc bench runs as the kit runs and with res_xhigh_po's coefficients restored

namespace eval ::apasizer::crossings {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # name process vdd temp res cap, in report order; the first two are the signed-off passive
    # corners, which must also keep the margin inside the corner row once restored
    variable cases {
        ss_cold_rc_high ss 1.62 -40 high high
        ff_hot_rc_low   ff 1.98 125 low  low
        ss_cold         ss 1.62 -40 typ  typ
        ff_hot_low      ff 1.62 125 typ  typ
        ss_hot_rc_low   ss 1.62 125 low  low
        ff_cold_rc_high ff 1.98 -40 high high
        tt_cold         tt 1.80 -40 typ  typ
        tt_hot          tt 1.80 125 typ  typ
    }
    variable passive_corners {ss_cold_rc_high ff_hot_rc_low}
    variable forms {kit restored}
    variable margin 0.05

    # limits-file row -> the osc bench's figure it holds
    variable rows {
        startup        t_start_us
        freq_corners   f_mhz
        thd            thd_pct
        supply_current idd_ua
    }
    # every figure a run must give, in report order
    variable figures {t_start_us f_mhz thd_pct vpp_mv idd_ua}
    variable kit_model sky130_fd_pr__res_xhigh_po
    variable restored_model sky130_fd_pr__res_xhigh_po_tc
}

# cases

proc ::apasizer::crossings::case_names {} {
    variable cases
    return [lmap {name process vdd temp res cap} $cases {set name}]
}

proc ::apasizer::crossings::case {name} {
    variable cases
    foreach {case process vdd temp res cap} $cases {
        if {$case eq $name} {
            return [dict create process $process vdd $vdd temp $temp res $res cap $cap]
        }
    }
    error "unknown crossing case '$name', not one of [join [case_names] {, }]"
}

proc ::apasizer::crossings::held_to_margin {name form} {
    variable passive_corners
    case $name
    check_form $form
    return [expr {$form eq "restored" && $name in $passive_corners}]
}

proc ::apasizer::crossings::check_form {form} {
    variable forms
    if {$form ni $forms} {
        error "unknown form '$form', not one of [join $forms {, }]"
    }
}

# rows of the limits file

# The rows the study marks, as row -> {figure F min X max Y} with the bounds the file gives.
# A row that is missing, holds another figure, or has no readable bound is an error.
proc ::apasizer::crossings::rows {{path ""}} {
    variable root
    variable rows
    if {$path eq ""} {
        set path [file join $root signoff vdiba_osc.limits.toml]
    }
    set text [::apasizer::ngspice::read_file $path]
    set found [dict create]
    foreach block [lrange [split [string map [list {[[} \x01] $text] \x01] 1 end] {
        if {![string match {spec]]*} $block]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> name] || ![dict exists $rows $name]} {
            continue
        }
        if {![regexp -line {^figure\s*=\s*"osc\.(\w+)"\s*$} $block -> figure]
                || $figure ne [dict get $rows $name]} {
            error "$path: row $name does not hold osc.[dict get $rows $name]"
        }
        set entry [dict create figure $figure]
        foreach bound {min max} {
            if {![regexp -line "^$bound\\s*=.*\$" $block line]} {
                continue
            }
            if {![regexp "^$bound\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                    || ![::apasizer::ngspice::is_number $value]} {
                error "$path: row $name has an unreadable $bound line '$line'"
            }
            dict set entry $bound [expr {double($value)}]
        }
        if {![dict exists $entry min] && ![dict exists $entry max]} {
            error "$path: row $name has no min or max"
        }
        dict set found $name $entry
    }
    foreach name [dict keys $rows] {
        if {![dict exists $found $name]} {
            error "$path has no row $name"
        }
    }
    return $found
}

# The bounds every figure is held to: the rows, the start floor (in volts) for the amplitude at
# OUT, and the corner row narrowed by the margin as f_margin
proc ::apasizer::crossings::limits {rows floor} {
    variable margin
    set limits [dict create]
    dict for {name row} $rows {
        dict set limits [dict get $row figure] [dict remove $row figure]
    }
    dict set limits vpp_mv [dict create min [expr {1e3 * $floor}]]
    set corner [dict get $limits f_mhz]
    if {![dict exists $corner min] || ![dict exists $corner max]} {
        error "the corner row needs both a min and a max for the margin"
    }
    dict set limits f_margin [dict create \
        min [expr {[dict get $corner min] * (1.0 + $margin)}] \
        max [expr {[dict get $corner max] * (1.0 - $margin)}]]
    return $limits
}

# verdicts

# met or missed; a value on the limit meets it
proc ::apasizer::crossings::mark {value bounds} {
    if {![::apasizer::ngspice::is_number $value]} {
        error "'$value' is not a number"
    }
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        return missed
    }
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        return missed
    }
    return met
}

# Marks of the figures a run gave, and f_margin where the case is held to it
proc ::apasizer::crossings::verdict {run limits name form} {
    variable figures
    set held [held_to_margin $name $form]
    set marks [dict create]
    foreach figure $figures {
        if {[dict exists $run $figure]} {
            dict set marks $figure [mark [dict get $run $figure] [dict get $limits $figure]]
        }
    }
    if {$held && [dict exists $run f_mhz]} {
        dict set marks f_margin [mark [dict get $run f_mhz] [dict get $limits f_margin]]
    }
    return $marks
}

# measurement

# The osc bench's figures of one run folder. A missing folder, log or wave, an error in the log,
# a garbled wave row or a wave that ends before the deck's stop time is an error.
proc ::apasizer::crossings::measure {folder vdd floor} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set log [::apasizer::ngspice::read_file [file join $folder run.log]]
    if {[regexp -line {^(Error|ERROR)\M.*$} $log line]} {
        error "[file join $folder run.log]: $line"
    }
    lassign [::apasizer::bench::read_run $folder osc_wave.dat 3] times enable out supply
    return [::apasizer::wave::osc_figures $times $enable $out $supply $vdd $floor]
}

# One run as {status ok|failed reason R figures F marks M}. A run that did not start or lacks a
# figure has failed, and keeps the marks of the figures it gave.
proc ::apasizer::crossings::outcome {folder limits floor name form} {
    variable figures
    set vdd [dict get [case $name] vdd]
    check_form $form
    if {[catch {measure $folder $vdd $floor} run]} {
        return [dict create status failed reason $run figures {} marks {}]
    }
    set kept [dict filter $run key started {*}$figures]
    set result [dict create status ok reason "" figures $kept \
        marks [verdict $kept $limits $name $form]]
    if {![dict get $run started]} {
        dict set result status failed
        dict set result reason [format "did not start: no settled swing at OUT above %.1f mV\
            in %.2f us after EN" [expr {1e3 * $floor}] [dict get $run t_start_us]]
        return $result
    }
    set missing [lmap figure $figures {
        if {[dict exists $run $figure]} continue
        set figure
    }]
    if {$missing ne ""} {
        dict set result status failed
        set periods [expr {[dict exists $run settled_periods] ? [dict get $run settled_periods] : 0}]
        dict set result reason "no [join $missing {, }]: $periods settled periods after the start-up,\
            under the $::apasizer::wave::spectrum_periods the bench needs"
    }
    return $result
}

# Case whose run of one form has the least or greatest figure, as {case value}; runs without the
# figure are passed over, and the first case in the given order wins a tie
proc ::apasizer::crossings::worst {results form figure sense} {
    if {$sense ni {least greatest}} {
        error "worst: sense must be least or greatest, not '$sense'"
    }
    set best {}
    dict for {name runs} $results {
        if {![dict exists $runs $form figures $figure]} {
            continue
        }
        set value [dict get $runs $form figures $figure]
        if {![::apasizer::ngspice::is_number $value]} {
            error "worst: case $name, $form, has $figure '$value'"
        }
        if {$best eq ""
                || ($sense eq "least" && $value < [lindex $best 1])
                || ($sense eq "greatest" && $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        error "worst: no $form run gave $figure"
    }
    return $best
}

# Runs that failed, as {case form reason ...}; a case or form without an outcome has failed too
proc ::apasizer::crossings::failures {results} {
    variable forms
    set failed {}
    foreach name [case_names] {
        foreach form $forms {
            if {![dict exists $results $name $form status]} {
                lappend failed $name $form "no outcome"
            } elseif {[dict get $results $name $form status] ne "ok"} {
                lappend failed $name $form [dict get $results $name $form reason]
            }
        }
    }
    foreach name [dict keys $results] {
        case $name
    }
    return $failed
}

# restored decks

# The kit's fixed-width res_xhigh_po wrappers as name -> {width W defaults {param value ...}}, read
# from the files a process section includes and the files those include
proc ::apasizer::crossings::wrappers {library {process tt}} {
    variable kit_model
    set queue [dict get [::apasizer::ngspice::kit_section $library $process] includes]
    set seen {}
    set found [dict create]
    while {[llength $queue] > 0} {
        set queue [lassign $queue path]
        set path [file normalize $path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        set lines [split [::apasizer::ngspice::read_file $path] \n]
        foreach line $lines {
            if {[regexp {^\.include\s+["']?([^"'\s]+)} $line -> included]} {
                lappend queue [file join [file dirname $path] $included]
            }
        }
        foreach index [lsearch -all -regexp $lines "^\\.subckt\\s+${kit_model}_\\w+\\s"] {
            dict set found {*}[wrapper $path [lrange $lines $index end]]
        }
    }
    if {[dict size $found] == 0} {
        error "kit library $library: section $process defines no ${kit_model}_* wrapper"
    }
    return $found
}

# One wrapper from its .subckt line on, as {name {width W defaults D}}. Its one element must be
# the kit's subcircuit at a fixed width, with every other parameter passed through.
proc ::apasizer::crossings::wrapper {path lines} {
    variable kit_model
    set header [lindex $lines 0]
    regexp {^\.subckt\s+(\S+)\s+\S+\s+\S+\s+\S+((?:\s+\w+=\S+)*)\s*$} $header -> name parameters
    if {![info exists name]} {
        error "$path: unreadable wrapper line '$header'"
    }
    set defaults [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
        dict set defaults [string tolower $key] $value
    }
    if {![dict exists $defaults l]} {
        error "$path: wrapper $name takes no l"
    }
    set body [lindex $lines 1]
    set end [lindex $lines 2]
    set element "^x\\w*\\s+\\S+\\s+\\S+\\s+\\S+\\s+$kit_model\\s+(.*)\$"
    if {![regexp -nocase $element $body -> arguments] || ![regexp "^\\.ends\\s+$name\\s*\$" $end]} {
        error "$path: wrapper $name is not one $kit_model element"
    }
    set width ""
    foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $arguments] {
        set key [string tolower $key]
        if {$key eq "w"} {
            set width $value
        } elseif {![dict exists $defaults $key] || $value ne $key} {
            error "$path: wrapper $name sets $key=$value"
        }
    }
    if {![::apasizer::ngspice::is_number $width] || $width <= 0} {
        error "$path: wrapper $name has no fixed width"
    }
    return [list $name [dict create width $width defaults $defaults]]
}

# Netlist text with every res_xhigh_po instance, through a wrapper or not, swapped for the restored
# subcircuit at the same width and length, as {text count}. Other resistor kinds stay as they are.
proc ::apasizer::crossings::restore {text wrappers} {
    variable kit_model
    variable restored_model
    set known [dict create]
    dict for {name wrapper} $wrappers {
        dict set known [string tolower $name] $wrapper
    }
    set lines [split $text \n]
    set count 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase "^x.*\\m${kit_model}(_\\w+)?\\M" $line]} {
            continue
        }
        if {![regexp -nocase {^(x\S*\s+\S+\s+\S+\s+\S+)\s+(\S+)((?:\s+\w+=\S+)*)\s*$} $line \
                -> prefix model parameters]} {
            error "unreadable res_xhigh_po instance line '$line'"
        }
        set model [string tolower $model]
        if {$model eq $restored_model} {
            continue
        }
        if {[string match {+*} [string trim [lindex $lines $index+1]]]} {
            error "res_xhigh_po instance continues on the next line: '$line'"
        }
        set given [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
            dict set given [string tolower $key] $value
        }
        if {$model eq $kit_model} {
            set values $given
        } elseif {[dict exists $known $model]} {
            set wrapper [dict get $known $model]
            dict for {key value} $given {
                if {![dict exists $wrapper defaults $key]} {
                    error "instance sets $key, which $model does not take: '$line'"
                }
            }
            set values [dict create l [dict get [dict merge [dict get $wrapper defaults] $given] l] \
                w [dict get $wrapper width]]
            set values [dict merge $values [dict remove $given l]]
        } else {
            error "no kit wrapper $model: '$line'"
        }
        set words [list $prefix $restored_model]
        dict for {key value} $values {
            lappend words $key=$value
        }
        lset lines $index [join $words]
        incr count
    }
    return [list [join $lines \n] $count]
}

# The short osc deck of one case and form, writing its wave into folder
proc ::apasizer::crossings::deck {name form netlists bench folder} {
    check_form $form
    set library [::apasizer::ngspice::kit_library]
    set corner [case $name]
    set header [::apasizer::ngspice::corner_header {*}[dict values [dict filter $corner key \
        process vdd temp res cap]]]
    if {$form eq "restored"} {
        append header \n [::apasizer::restc::subcircuit $library]
    }
    set text [::apasizer::ngspice::assemble $header $netlists $bench]
    if {$form eq "restored"} {
        lassign [restore $text [wrappers $library]] text count
        if {$count == 0} {
            error "case $name: the netlists hold no res_xhigh_po instance to restore"
        }
    }
    set target [file join $folder osc_wave.dat]
    if {[regsub -all -line {^(wrdata\s+)osc_wave\.dat\M} $text "\\1$target" text] != 1} {
        error "bench [file tail $bench] does not write osc_wave.dat exactly once"
    }
    return $text
}
