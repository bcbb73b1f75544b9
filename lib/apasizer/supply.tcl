# Supply rejection figures: the frequency change for a supply step and under supply ripple

namespace eval ::apasizer::supply {
    # the specification's step and ripple, and how far a run's supply may stray from them
    variable step 0.1
    variable ripple_pp 0.1
    variable ripple_hz 1e6
    variable tolerance 0.01

    # periods in each window of the step figure, and the least wait after the step
    variable step_periods 20
    variable least_wait 3e-6

    # whole ripple periods at the end of the run that the ripple figure reads
    variable ripple_periods 4
    variable ripple_cycles 20
    # harmonics of the ripple in OUT's fitted baseline
    variable baseline_harmonics 3

    # the window after EN that the startup row allows
    variable startup_time 5e-6
}

# Signed step toward the middle of the supply range: down from 1.72 V and up below it
proc ::apasizer::supply::step_toward_middle {vdd} {
    variable step
    expr {$vdd >= 1.72 ? -$step : $step}
}

# Wait from the step to the window after it: five times the slowest reference time constant in
# the sizing, and never under 3 us (design review DR7)
proc ::apasizer::supply::settle_wait {sizing} {
    variable least_wait
    if {![dict exists $sizing time_constants] || [dict size [dict get $sizing time_constants]] == 0} {
        error "the sizing names no reference time constants"
    }
    set slowest 0.0
    dict for {node tau} [dict get $sizing time_constants] {
        if {![::apasizer::ngspice::is_number $tau] || $tau <= 0} {
            error "the sizing's time constant of $node is '$tau'"
        }
        set slowest [expr {max($slowest, $tau)}]
    }
    return [expr {max($least_wait, 5.0 * $slowest)}]
}

proc ::apasizer::supply::enable_edge {times enable vdd} {
    set edge [lindex [::apasizer::wave::crossings $times $enable [expr {0.5 * $vdd}]] 0]
    if {$edge eq ""} {
        error "EN never rises through [format %.3g [expr {0.5 * $vdd}]] V"
    }
    return $edge
}

# The step in the supply wave as {time size}. The supply must start at vdd, leave it once by the
# specified step toward the middle of the range and then stay there.
proc ::apasizer::supply::find_step {times supply vdd} {
    variable step
    variable tolerance
    set limit [expr {$tolerance * $step}]
    set first [lindex $supply 0]
    if {abs($first - $vdd) > $limit} {
        error "the supply starts at [format %.4f $first] V, not at $vdd V"
    }
    set expected [step_toward_middle $vdd]
    set half [expr {$first + 0.5 * $expected}]
    set edge ""
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $supply 0 end-1] v1 [lrange $supply 1 end] {
        if {($v0 - $half) * ($v1 - $half) <= 0 && $v1 != $v0} {
            set edge [expr {$t0 + ($half - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            break
        }
    }
    if {$edge eq ""} {
        error "the supply never steps [format %+.0f [expr {1e3 * $expected}]] mV from $vdd V"
    }

    set final [lindex $supply end]
    set size [expr {$final - $first}]
    if {abs($size - $expected) > $limit} {
        error "the supply steps by [format %+.1f [expr {1e3 * $size}]] mV, not by\
            [format %+.0f [expr {1e3 * $expected}]] mV"
    }
    # a step needs no more than 0.1 us to finish
    foreach t $times v $supply {
        if {$t > $edge + 0.1e-6 && abs($v - $final) > $limit} {
            error "the supply leaves its stepped value at [format %.4g $t] s"
        }
    }
    return [list $edge $size]
}

# Columns of the samples from from to to
proc ::apasizer::supply::slice {columns from to} {
    set times [lindex $columns 0]
    set first [lsearch -sorted -real -bisect $times $from]
    set first [expr {max($first, 0)}]
    set last [lsearch -sorted -real -bisect $times $to]
    return [lmap column $columns {lrange $column $first $last}]
}

# Frequency of the first periods after from, crossing the mean level from from to the end. The
# swing of those cycles must reach floor and must not shrink, by the osc bench's rule, or the
# frequency is left out and running is 0.
proc ::apasizer::supply::window_after {times values from periods floor} {
    set level [::apasizer::wave::average $times $values $from [lindex $times end]]
    set edges [lrange [::apasizer::wave::crossings $times $values $level $from] 0 $periods]
    set result [dict create running 0 cycles [expr {max([llength $edges] - 1, 0)}]]
    if {[llength $edges] < $periods + 1} {
        return $result
    }
    set swings [::apasizer::wave::cycle_swings $times $values $edges]
    set half [expr {$periods / 2}]
    set first_half [::apasizer::wave::mean [lrange $swings 0 $half-1]]
    set second_half [::apasizer::wave::mean [lrange $swings $half end]]
    set swing [::apasizer::wave::mean $swings]
    dict set result swing $swing
    if {$swing < $floor || $second_half < (1.0 - 0.5 * $::apasizer::wave::band) * $first_half} {
        return $result
    }
    dict set result running 1
    dict set result frequency [expr {$periods / ([lindex $edges end] - [lindex $edges 0])}]
    return $result
}

# Push bench figures from EN, OUT and the supply. The 20 periods before the step are the osc
# bench's settled periods of the run up to the step, which must follow its start-up. The 20 after
# it start wait after the step. df_step_pct is the magnitude of the change in % (second review,
# case 3). Without an oscillation in either window, running is 0 and the frequencies are left out.
proc ::apasizer::supply::step_figures {times enable out supply vdd floor wait} {
    variable step_periods
    set edge [enable_edge $times $enable $vdd]
    lassign [find_step $times $supply $vdd] at size
    if {$at <= $edge} {
        error "the supply steps at [format %.4g $at] s, before EN rises"
    }
    set figures [dict create running 0 t_step_us [expr {1e6 * $at}] step_mv [expr {1e3 * $size}] \
        wait_us [expr {1e6 * $wait}]]

    lassign [slice [list $times $out] 0.0 $at] before_times before_out
    set record [::apasizer::wave::cycle_record $before_times $before_out $edge $floor]
    if {![dict get $record started]} {
        return $figures
    }
    set edges [dict get $record edges]
    if {[llength $edges] - 1 - [dict get $record begin] < $step_periods} {
        return $figures
    }
    set before [dict get $record frequency]

    # the run must hold the window after the wait with a quarter to spare
    set from [expr {$at + $wait}]
    set stop [lindex $times end]
    if {$stop - $from < 1.25 * ($step_periods + 1) / $before} {
        error "the run ends [format %.3g [expr {1e6 * ($stop - $at)}]] us after the step, too soon for\
            $step_periods periods [format %.3g [expr {1e6 * $wait}]] us after it"
    }
    set after [window_after $times $out $from $step_periods $floor]
    if {![dict get $after running]} {
        return $figures
    }
    set after [dict get $after frequency]

    dict set figures running 1
    dict set figures f_before_mhz [expr {1e-6 * $before}]
    dict set figures f_after_mhz [expr {1e-6 * $after}]
    dict set figures df_step_pct [expr {100.0 * abs($after - $before) / $before}]
    return $figures
}

# The ripple window: the last ripple_periods whole periods of the supply, from its rising
# crossings of vdd, that end half a ripple period or more before the run does. The ripple must
# be the specified one in size, frequency and mean.
proc ::apasizer::supply::ripple_window {times supply vdd} {
    variable ripple_pp
    variable ripple_hz
    variable ripple_periods
    variable tolerance
    set last [expr {[lindex $times end] - 0.5 / $ripple_hz}]
    set edges [lmap crossing [::apasizer::wave::crossings $times $supply $vdd] {
        expr {$crossing <= $last ? $crossing : [continue]}
    }]
    if {[llength $edges] < $ripple_periods + 1} {
        error "the supply crosses $vdd V upward [llength $edges] times, too few for $ripple_periods ripple periods"
    }
    set from [lindex $edges end-$ripple_periods]
    set to [lindex $edges end]
    set frequency [expr {$ripple_periods / ($to - $from)}]
    if {abs($frequency / $ripple_hz - 1.0) > $tolerance} {
        error "the supply ripples at [format %.4g [expr {1e-6 * $frequency}]] MHz, not at\
            [format %.4g [expr {1e-6 * $ripple_hz}]] MHz"
    }
    lassign [slice [list $times $supply] $from $to] window_times window_supply
    set swing [expr {[tcl::mathfunc::max {*}$window_supply] - [tcl::mathfunc::min {*}$window_supply]}]
    if {abs($swing / $ripple_pp - 1.0) > $tolerance} {
        error "the supply ripples by [format %.1f [expr {1e3 * $swing}]] mV peak to peak, not by\
            [format %.0f [expr {1e3 * $ripple_pp}]] mV"
    }
    set mean [::apasizer::wave::average $times $supply $from $to]
    if {abs($mean - $vdd) > $tolerance * $ripple_pp} {
        error "the rippled supply averages [format %.4f $mean] V, not $vdd V"
    }
    return [list $from $to $swing]
}

# OUT's part at the ripple's frequency and its harmonics, fitted over whole ripple periods from
# from to to, as {times baseline} at the samples in the window. The mean is included. Over whole
# periods the sines and cosines are orthogonal, so each term is its own projection.
proc ::apasizer::supply::ripple_baseline {times values from to frequency harmonics} {
    set kept {}
    set samples {}
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend kept $t
            lappend samples $v
        }
    }
    set points [list $from {*}$kept $to]
    set samples [list [::apasizer::wave::value_at $times $values $from] {*}$samples \
        [::apasizer::wave::value_at $times $values $to]]
    set span [expr {$to - $from}]
    set pi [expr {acos(-1.0)}]

    # trapezoidal projections on 1, then sine and cosine of each harmonic
    set terms {}
    for {set h 0} {$h <= $harmonics} {incr h} {
        foreach kind [expr {$h == 0 ? {cos} : {sin cos}}] {
            set area 0.0
            set last ""
            foreach t $points v $samples {
                set y [expr {$v * ($kind eq "sin" ? sin(2 * $pi * $h * $frequency * ($t - $from))
                                                  : cos(2 * $pi * $h * $frequency * ($t - $from)))}]
                if {$last ne ""} {
                    lassign $last t0 y0
                    set area [expr {$area + 0.5 * ($y0 + $y) * ($t - $t0)}]
                }
                set last [list $t $y]
            }
            lappend terms $h $kind [expr {($h == 0 ? 1.0 : 2.0) * $area / $span}]
        }
    }

    set baseline [lmap t $kept {
        set sum 0.0
        foreach {h kind weight} $terms {
            set sum [expr {$sum + $weight * ($kind eq "sin" ? sin(2 * $pi * $h * $frequency * ($t - $from))
                                                            : cos(2 * $pi * $h * $frequency * ($t - $from)))}]
        }
        set sum
    }]
    return [list $kept $baseline]
}

# Ripple bench figures from EN, OUT and the supply over the ripple window. Cycles run between
# rising crossings of OUT about its fitted baseline (ripple_baseline), because the ripple also
# moves OUT's mean level and crossings of a fixed level would read that as frequency. Each cycle must
# swing at least floor, or running is 0 and the figures are left out. df_ripple_pct is the
# peak-to-peak spread of the cycle-by-cycle frequency in % of its mean, df_ripple_peak_pct its
# largest deviation from the mean on either side, and out_ripple_mv the peak-to-peak of the
# baseline.
proc ::apasizer::supply::ripple_figures {times enable out supply vdd floor} {
    variable ripple_cycles
    variable ripple_periods
    variable baseline_harmonics
    variable startup_time
    set edge [enable_edge $times $enable $vdd]
    lassign [ripple_window $times $supply $vdd] from to swing
    if {$from < $edge + $startup_time} {
        error "the ripple window starts [format %.3g [expr {1e6 * ($from - $edge)}]] us after EN,\
            inside the [format %.3g [expr {1e6 * $startup_time}]] us of the start-up"
    }
    set figures [dict create running 0 ripple_mv [expr {1e3 * $swing}] cycles 0]

    lassign [ripple_baseline $times $out $from $to [expr {$ripple_periods / ($to - $from)}] \
        $baseline_harmonics] kept baseline
    set offsets [lmap t $kept level $baseline {
        expr {[::apasizer::wave::value_at $times $out $t] - $level}
    }]
    set edges [::apasizer::wave::crossings $kept $offsets 0.0]
    set cycles [expr {max([llength $edges] - 1, 0)}]
    dict set figures cycles $cycles
    dict set figures out_ripple_mv [expr {1e3 * ([tcl::mathfunc::max {*}$baseline] - [tcl::mathfunc::min {*}$baseline])}]
    if {$cycles < $ripple_cycles} {
        return $figures
    }
    set swings [::apasizer::wave::cycle_swings $times $out $edges]
    if {[tcl::mathfunc::min {*}$swings] < $floor} {
        return $figures
    }

    set frequencies [lmap start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        expr {1.0 / ($end - $start)}
    }]
    set mean [::apasizer::wave::mean $frequencies]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set lowest [tcl::mathfunc::min {*}$frequencies]
    dict set figures running 1
    dict set figures f_mhz [expr {1e-6 * $mean}]
    dict set figures df_ripple_pct [expr {100.0 * ($highest - $lowest) / $mean}]
    dict set figures df_ripple_peak_pct [expr {100.0 * max($highest - $mean, $mean - $lowest) / $mean}]
    return $figures
}
