# Waveform figures of a transient: frequency, start-up time and the fourier table

namespace eval ::apasizer::wave {
    # start-up: every later cycle within this of the settled peak-to-peak value
    variable band 0.10
    variable settled_cycles 20
    # the osc bench's coherent spectrum: periods, resampled to points
    variable spectrum_periods 32
    variable spectrum_points 4096
}

# Columns of a wrdata file (time and one value per row), checked
proc ::apasizer::wave::read_columns {path} {
    return [read_table $path 1]
}

# Columns of a wrdata file with one time column and count values a row, checked: {times column ...}
proc ::apasizer::wave::read_table {path count} {
    set text [::apasizer::ngspice::read_file $path]
    # wrdata ends every row with a newline, so a file without one was cut inside its last row
    if {[string index $text end] ne "\n"} {
        error "$path ends inside a row: '[lindex [split $text \n] end]'"
    }
    set columns [lrepeat [expr {$count + 1}] {}]
    set row 0
    foreach line [split [string trim $text] \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 1
                || ![tcl::mathop::* {*}[lmap field $fields {::apasizer::ngspice::is_number $field}]]} {
            if {$count == 1} {
                error "$path line $row is not a time and a value: '$line'"
            }
            error "$path line $row is not a time and $count values: '$line'"
        }
        set time [lindex $fields 0]
        if {$row > 1 && $time <= [lindex $columns 0 end]} {
            error "$path line $row: time $time does not rise"
        }
        for {set k 0} {$k <= $count} {incr k} {
            lset columns $k end+1 [expr {double([lindex $fields $k])}]
        }
    }
    if {[llength [lindex $columns 0]] < 3} {
        error "$path holds [llength [lindex $columns 0]] points"
    }
    return $columns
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
            set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$crossing >= $start} {
                lappend found $crossing
            }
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

# Frequency, settled swing and start-up after enable. The level is the time average over the
# last quarter of the run. The oscillator counts as started only if its settled swing reaches floor
# and the last cycles are not shrinking; otherwise started is 0 and t_start runs to the end. band
# defaults to the start-up's 10%.
proc ::apasizer::wave::oscillation {times values enable floor {band ""}} {
    return [dict remove [cycle_record $times $values $enable $floor $band] edges begin]
}

# oscillation's figures with the rising crossings (edges) and, once started, the index of the
# edge that ends the start-up (begin)
proc ::apasizer::wave::cycle_record {times values enable floor {band ""}} {
    variable settled_cycles
    if {$band eq ""} {
        set band $::apasizer::wave::band
    }
    set stop [lindex $times end]
    set level [average $times $values [expr {$stop - 0.25 * ($stop - $enable)}] $stop]
    set edges [crossings $times $values $level $enable]
    set result [dict create started 0 t_start [expr {$stop - $enable}] \
        cycles [expr {max([llength $edges] - 1, 0)}] edges $edges]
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
    dict set result begin $begin
    dict set result t_start [expr {[lindex $edges $begin] - $enable}]
    dict set result frequency [expr {$settled_cycles / $periods}]
    return $result
}

# Value at t, linear between the samples around it
proc ::apasizer::wave::value_at {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $t > [lindex $times end]} {
        error "[format %.6g $t] s lies outside the wave"
    }
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    return [expr {$v0 + ([lindex $values $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time average from from to to, trapezoidal with interpolated ends
proc ::apasizer::wave::average {times values from to} {
    if {!($to > $from)} {
        error "average over an empty window from $from to $to"
    }
    set points [list $from [value_at $times $values $from]]
    set i [lsearch -sorted -real -bisect $times $from]
    for {incr i} {$i < [llength $times] && [lindex $times $i] < $to} {incr i} {
        lappend points [lindex $times $i] [lindex $values $i]
    }
    lappend points $to [value_at $times $values $to]
    set area 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Magnitudes of harmonics 1 to highest over a window of whole periods, resampled to points (a
# power of two) and transformed by tcllib's math::fourier
proc ::apasizer::wave::harmonics {times values from to periods {highest 10} {points ""}} {
    package require math::fourier
    if {$points eq ""} {
        set points $::apasizer::wave::spectrum_points
    }
    if {$points < 2 || ($points & ($points - 1))} {
        error "harmonics: $points points is not a power of two"
    }
    if {2 * $highest * $periods >= $points} {
        error "harmonics: $points points cannot hold harmonic $highest of $periods periods"
    }
    set step [expr {($to - $from) / double($points)}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        lappend samples [value_at $times $values [expr {$from + $k * $step}]]
    }
    set spectrum [::math::fourier::dft $samples]
    set magnitudes {}
    for {set h 1} {$h <= $highest} {incr h} {
        lassign [lindex $spectrum [expr {$h * $periods}]] re im
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    return $magnitudes
}

# THD and second harmonic in % of the fundamental, from harmonics' magnitudes
proc ::apasizer::wave::distortion {magnitudes} {
    set fundamental [lindex $magnitudes 0]
    if {!($fundamental > 0)} {
        error "distortion: no fundamental"
    }
    set sum 0.0
    foreach magnitude [lrange $magnitudes 1 end] {
        set sum [expr {$sum + $magnitude * $magnitude}]
    }
    return [dict create thd_pct [expr {100.0 * sqrt($sum) / $fundamental}] \
        hd2_pct [expr {100.0 * [lindex $magnitudes 1] / $fundamental}]]
}

# Osc bench figures from EN, OUT and the current in the supply source. Start-up runs from EN
# crossing half the supply (enable_edge). Frequency is that of the last 20 periods, and THD and the
# supply current are taken over the last 32 (window, with the harmonics' magnitudes), which must
# all lie after the start-up.
proc ::apasizer::wave::osc_figures {times enable out supply vdd floor} {
    variable spectrum_periods
    set edge [lindex [crossings $times $enable [expr {0.5 * $vdd}]] 0]
    if {$edge eq ""} {
        error "EN never rises through [format %.3g [expr {0.5 * $vdd}]] V"
    }
    set record [cycle_record $times $out $edge $floor]
    set figures [dict create enable_edge $edge started [dict get $record started] \
        t_start_us [expr {1e6 * [dict get $record t_start]}]]
    if {[dict exists $record swing]} {
        dict set figures vpp_mv [expr {1e3 * [dict get $record swing]}]
    }
    if {![dict get $record started]} {
        return $figures
    }
    set edges [dict get $record edges]
    set settled [expr {[llength $edges] - 1 - [dict get $record begin]}]
    dict set figures settled_periods $settled
    if {$settled < $spectrum_periods} {
        return $figures
    }
    set from [lindex $edges end-$spectrum_periods]
    set to [lindex $edges end]
    dict set figures f_mhz [expr {1e-6 * [dict get $record frequency]}]
    set magnitudes [harmonics $times $out $from $to $spectrum_periods]
    dict set figures window [list $from $to]
    dict set figures magnitudes $magnitudes
    set figures [dict merge $figures [distortion $magnitudes]]
    dict set figures idd_ua [expr {-1e6 * [average $times $supply $from $to]}]
    return $figures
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
