# Waveform figures of a transient: frequency, start-up time and the fourier table

namespace eval ::apasizer::wave {
    # start-up: every later cycle within this of the settled peak-to-peak value
    variable band 0.10
    variable settled_cycles 20
}

# Columns of a wrdata file (time and one value per row), checked
proc ::apasizer::wave::read_columns {path} {
    set text [::apasizer::ngspice::read_file $path]
    set times {}
    set values {}
    set row 0
    foreach line [split [string trim $text] \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![::apasizer::ngspice::is_number [lindex $fields 0]]
                || ![::apasizer::ngspice::is_number [lindex $fields 1]]} {
            error "$path line $row is not a time and a value: '$line'"
        }
        lassign $fields time value
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $row: time $time does not rise"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 3} {
        error "$path holds [llength $times] points"
    }
    return [list $times $values]
}

# Rising crossings of level, interpolated, after start
proc ::apasizer::wave::crossings {times values level {start 0.0}} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $start} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i-1]
            lappend found [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $found
}

# Peak-to-peak value between successive crossings
proc ::apasizer::wave::cycle_swings {times values edges} {
    set swings {}
    set i 0
    set count [llength $times]
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        while {$i < $count && [lindex $times $i] < $from} {
            incr i
        }
        set high -1e300
        set low 1e300
        for {set k $i} {$k < $count && [lindex $times $k] <= $to} {incr k} {
            set v [lindex $values $k]
            if {$v > $high} {set high $v}
            if {$v < $low} {set low $v}
        }
        lappend swings [expr {$high - $low}]
    }
    return $swings
}

proc ::apasizer::wave::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Frequency, settled swing and start-up after enable. The level is the mean over the last
# quarter of the run. The oscillator counts as started only if its settled swing reaches floor
# and the last cycles are not shrinking; otherwise started is 0 and t_start runs to the end. band
# defaults to the start-up's 10%.
proc ::apasizer::wave::oscillation {times values enable floor {band ""}} {
    variable settled_cycles
    if {$band eq ""} {
        set band $::apasizer::wave::band
    }
    set stop [lindex $times end]
    set tail_start [expr {$stop - 0.25 * ($stop - $enable)}]
    set tail {}
    foreach t $times v $values {
        if {$t >= $tail_start} {
            lappend tail $v
        }
    }
    set level [mean $tail]
    set edges [crossings $times $values $level $enable]
    set result [dict create started 0 t_start [expr {$stop - $enable}] cycles [expr {max([llength $edges] - 1, 0)}]]
    if {[llength $edges] < $settled_cycles + 2} {
        return $result
    }
    set swings [cycle_swings $times $values $edges]
    set last [lrange $swings end-[expr {$settled_cycles - 1}] end]
    set settled [mean $last]
    set first_half [mean [lrange $last 0 [expr {$settled_cycles / 2 - 1}]]]
    set second_half [mean [lrange $last [expr {$settled_cycles / 2}] end]]
    dict set result swing $settled
    if {$settled < $floor || $second_half < (1.0 - 0.5 * $band) * $first_half} {
        return $result
    }

    set begin 0
    for {set k 0} {$k < [llength $swings]} {incr k} {
        if {abs([lindex $swings $k] / $settled - 1.0) > $band} {
            set begin [expr {$k + 1}]
        }
    }
    set periods [expr {[lindex $edges end] - [lindex $edges end-$settled_cycles]}]
    dict set result started 1
    dict set result t_start [expr {[lindex $edges $begin] - $enable}]
    dict set result frequency [expr {$settled_cycles / $periods}]
    return $result
}

# THD and the harmonics of ngspice's fourier table for one vector
proc ::apasizer::wave::fourier_table {log vector} {
    set lines [split $log \n]
    set at [lsearch -glob $lines "Fourier analysis for $vector:"]
    if {$at < 0} {
        error "no fourier table for $vector"
    }
    if {![regexp {No. Harmonics:\s*([0-9]+),\s*THD:\s*(\S+)\s*%} [lindex $lines $at+1] -> count thd]
            || ![::apasizer::ngspice::is_number $thd] || $count < 4} {
        error "fourier table for $vector has no THD line: '[lindex $lines $at+1]'"
    }
    set magnitudes {}
    foreach line [lrange $lines $at+5 [expr {$at + 4 + $count}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6 || [lindex $fields 0] ne [llength $magnitudes]} {
            error "fourier table for $vector: unparsed line '$line'"
        }
        foreach field $fields {
            if {![::apasizer::ngspice::is_number $field]} {
                error "fourier table for $vector: unparsed line '$line'"
            }
        }
        lappend magnitudes [lindex $fields 2]
    }
    if {[llength $magnitudes] != $count} {
        error "fourier table for $vector is cut short at [llength $magnitudes] of $count rows"
    }
    set fundamental [lindex $magnitudes 1]
    if {!($fundamental > 0)} {
        error "fourier table for $vector has no fundamental"
    }
    return [dict create thd_pct [expr {double($thd)}] \
        hd2_pct [expr {100.0 * [lindex $magnitudes 2] / $fundamental}] \
        hd3_pct [expr {100.0 * [lindex $magnitudes 3] / $fundamental}]]
}

# Mean over the last quarter of the run after start
proc ::apasizer::wave::final {times values start} {
    set stop [lindex $times end]
    set from [expr {$stop - 0.25 * ($stop - $start)}]
    set tail {}
    foreach t $times v $values {
        if {$t >= $from} {
            lappend tail $v
        }
    }
    if {[llength $tail] == 0} {
        error "no samples after [format %.4g $from] s"
    }
    return [mean $tail]
}

# Time after which every sample stays within band of the final value, searched from start; a
# waveform still outside the band in its last quarter has not settled and is an error
proc ::apasizer::wave::settling {times values band start} {
    set settled [final $times $values $start]
    set limit [expr {$band * abs($settled)}]
    set stop [lindex $times end]
    set quarter [expr {$stop - 0.25 * ($stop - $start)}]
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $settled) > $limit} {
            if {$t >= $quarter} {
                error "still [format %.3g [expr {abs($v - $settled) / abs($settled)}]] off its final value\
                    at [format %.4g $t] s"
            }
            set last $t
        }
    }
    return [list $last $settled]
}

# First time at or after start where the waveform is below level
proc ::apasizer::wave::first_below {times values level start} {
    foreach t $times v $values {
        if {$t >= $start && $v < $level} {
            return $t
        }
    }
    error "never below $level after [format %.4g $start] s"
}
