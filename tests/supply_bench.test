# push and ripple bench measurement: benches/supply_measure.tcl on synthetic runs
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests supply_bench]
file delete -force $scratch
file mkdir $scratch

set post [file join $root benches supply_measure.tcl]
set sizing_file [file join $root design vdiba_osc.size]
set floor [apasizer::size::start_floor [apasizer::size::read_sizing $sizing_file]]

set pi [expr {acos(-1.0)}]
set step 1e-9
set offset 0.9
set amplitude 0.025
set enable_time 0.5e-6

# the sizing with its slowest reference time constant at 2 us, so the wait is 10 us
set slow_sizing [file join $scratch slow.size]
apasizer::ngspice::write_file $slow_sizing [regsub {time_constants \{[^\}]*\}} \
    [apasizer::ngspice::read_file $sizing_file] "time_constants {\n    vmid 4e-07\n    vg6 2e-06\n    zref 1e-08\n}"]

# EN low until 0.5 us and then at the supply, as in the decks
proc enable {t supply} {
    expr {$t < $::enable_time ? 0.0 : $supply}
}

# Columns {times en out supply} up to stop from scripts of t for the phase of OUT in cycles, its
# amplitude and the supply. OUT is flat at the offset before EN.
proc wave {stop phase supply {amplitude {expr {$::amplitude}}} {baseline {expr 0.0}}} {
    foreach name {phase supply amplitude baseline} {
        set $name [list t [set $name]]
    }
    set columns {{} {} {} {}}
    set count [expr {int(round($stop / $::step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $::step}]
        set vdd [apply $supply $t]
        set out [expr {$::offset + [apply $baseline $t]}]
        if {$t >= $::enable_time} {
            set out [expr {$out - [apply $amplitude $t] * sin(2 * $::pi * [apply $phase $t])}]
        }
        lset columns 0 end+1 $t
        lset columns 1 end+1 [enable $t $vdd]
        lset columns 2 end+1 $out
        lset columns 3 end+1 $vdd
    }
    return $columns
}

# A run folder as signoff leaves it: run.sp with the tran line and the bench's wrdata file
proc write_run {bench name columns stop_text {vdd 1.8}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    apasizer::ngspice::write_file [file join $folder run.sp] [join [list \
        "* run at tt, $vdd V, 27 C" ".control" "set num_threads=1" "tran 1n $stop_text 0 1n" \
        "wrdata ${bench}_wave.dat v(en) v(out) v(vdd)" ".endc" ".param vdd=$vdd" ".end"] \n]\n
    apasizer::ngspice::write_file [file join $folder ${bench}_wave.dat] [wrdata_text $columns]
    return $folder
}

proc measure {args} {
    run_post $::post $::scratch {*}$args
}

proc measure_run {bench folder {vdd 1.8} {sizing ""}} {
    if {$sizing eq ""} {
        set sizing $::sizing_file
    }
    measure $bench --sizing $sizing --dir $folder --vdd $vdd
}

# push: the step
#
# OUT runs at f1 from EN and moves to f2 at the step with time constant tau (0 for at once). Its
# phase in cycles is f1 (t - EN) before the step and
# f1 (ts - EN) + f2 (t - ts) + (f1 - f2) tau (1 - exp(-(t - ts) / tau)) after it.

set step_time 7.5e-6
set push_stop_text 14.5u
set push_stop 14.5e-6

proc step_phase {t f1 f2 {tau 0.0}} {
    set before [expr {$::step_time - $::enable_time}]
    if {$t < $::step_time} {
        return [expr {$f1 * ($t - $::enable_time)}]
    }
    set after [expr {$t - $::step_time}]
    set lag [expr {$tau > 0 ? ($f1 - $f2) * $tau * (1.0 - exp(-$after / $tau)) : 0.0}]
    expr {$f1 * $before + $f2 * $after + $lag}
}

proc stepped {t vdd size} {
    expr {$t < $::step_time ? $vdd : ($t < $::step_time + 1e-9 ? $vdd + $size * ($t - $::step_time) / 1e-9 : $vdd + $size)}
}

proc push_run {name f2 {vdd 1.8} {size -0.1} {stop_text ""} {tau 0.0}} {
    if {$stop_text eq ""} {
        set stop_text $::push_stop_text
    }
    set stop [apasizer::equation::parse_value $stop_text]
    write_run push $name [wave $stop "step_phase \$t 10e6 $f2 $tau" "stepped \$t $vdd $size"] \
        $stop_text $vdd
}

# frequency changes of 1.9% and 2.1%, each as a rise and as a fall: the magnitude on its own side of 2%
foreach {name f2 expected} {
    rise-1.9 10.19e6 1.9000
    rise-2.1 10.21e6 2.1000
    fall-1.9 9.81e6 1.9000
    fall-2.1 9.79e6 2.1000
} {
    test push-bench-$name "a $name% frequency change reads as its magnitude" -body {
        lassign [measure_run push [push_run $name $f2]] status output message
        set figures [printed $output]
        list $status [dict get $figures running] [dict get $figures t_step_us] [dict get $figures step_mv] \
            [dict get $figures f_before_mhz] [dict get $figures df_step_pct] \
            [expr {[dict get $figures df_step_pct] < 2.0}] $message
    } -result [list 0 1 7.5005 -100.00 10.00000 $expected [expr {$expected < 2.0}] {}]
}

test push-bench-step-up {at 1.62 V the step goes up by 100 mV} -body {
    lassign [measure_run push [push_run up 10.1e6 1.62 0.1] 1.62] status output message
    set figures [printed $output]
    list $status [dict get $figures step_mv] [dict get $figures df_step_pct]
} -result {0 100.00 1.0000}

test push-bench-toward-middle {the step's direction either side of 1.72 V} -body {
    lmap vdd {1.62 1.7199 1.72 1.98} {apasizer::supply::step_toward_middle $vdd}
} -result {0.1 0.1 -0.1 -0.1}

# A step that settles with a time constant of 2 us. With the slow sizing the window starts 10 us
# after the step, where the mean of exp(-t / tau) over the 20 periods from 10 to 11.94 us is
# 0.0045, so a 3% change reads 2.987%. With the design's sizing it starts 3 us after the step,
# where the mean over 3 to 5.06 us is 0.142, so it reads 2.57%.
test push-bench-slow-settling {a step that settles with 2 us is read once it has settled} -body {
    set folder [push_run slow 10.3e6 1.8 -0.1 20.5u 2e-6]
    lassign [measure_run push $folder 1.8 $slow_sizing] status output message
    set slow [printed $output]
    lassign [measure_run push $folder] status_design output message
    set design [printed $output]
    list $status [dict get $slow wait_us] [near [dict get $slow df_step_pct] 2.987 0.002] \
        $status_design [dict get $design wait_us] [near [dict get $design df_step_pct] 2.57 0.01]
} -result {0 10.000 1 0 3.000 1}

test push-bench-settle-wait {the wait is five times the slowest time constant, never under 3 us} -body {
    set design [apasizer::size::read_sizing $sizing_file]
    lmap taus {{a 1e-7 b 4e-7} {a 5.9e-7 b 1e-8} {a 6.1e-7 b 1e-8} {b 1e-8 a 6.1e-7}} {
        dict set design time_constants $taus
        format %.3g [apasizer::supply::settle_wait $design]
    }
} -result {3e-06 3e-06 3.05e-06 3.05e-06}

# push: no oscillation in a window

proc dying {t} {
    expr {$t < $::step_time ? $::amplitude : $::amplitude * exp(-($t - $::step_time) / 0.3e-6)}
}

test push-bench-stops-after-step {an oscillation that dies after the step leaves the frequencies out} -body {
    set folder [write_run push dies [wave $push_stop {step_phase $t 10e6 10e6} {stepped $t 1.8 -0.1} \
        {dying $t}] $push_stop_text]
    lassign [measure_run push $folder] status output message
    list $status [dict keys [printed $output]] [dict get [printed $output] running] \
        [string match "supply_measure: no settled oscillation above [format %.1f [expr {1e3 * $floor}]] mV*" $message]
} -result {0 {running t_step_us step_mv wait_us} 0 1}

test push-bench-late-start {an oscillation that grows only just before the step leaves the frequencies out} -body {
    set folder [write_run push late [wave $push_stop {step_phase $t 10e6 10e6} {stepped $t 1.8 -0.1} \
        {expr {$t < 6.4e-6 ? 0.0 : $::amplitude}}] $push_stop_text]
    lassign [measure_run push $folder] status output message
    list $status [dict get [printed $output] running] [dict exists [printed $output] df_step_pct]
} -result {0 0 0}

test push-bench-floor {a swing just under the floor is no oscillation, just over it is} -body {
    lmap scale {0.99 1.01} {
        set peak [expr {0.5 * $scale * $floor}]
        set folder [write_run push floor_$scale [wave $push_stop {step_phase $t 10e6 10.1e6} \
            {stepped $t 1.8 -0.1} "expr $peak"] $push_stop_text]
        dict get [printed [lindex [measure_run push $folder] 1]] running
    }
} -result {0 1}

# push: errors, exit 1 with a message

test push-bench-short-run {a run that ends too soon after the wait fails} -body {
    lassign [measure_run push [push_run short 10.1e6 1.8 -0.1 11u]] status output message
    list $status [string match "supply_measure: the run ends 3.5 us after the step, too soon*" $message]
} -result {1 1}

test push-bench-no-step {a supply without a step fails} -body {
    set folder [write_run push flat [wave $push_stop {step_phase $t 10e6 10e6} {expr 1.8}] $push_stop_text]
    lassign [measure_run push $folder] status output message
    list $status $message
} -result {1 {supply_measure: the supply never steps -100 mV from 1.8 V}}

test push-bench-wrong-way {a step away from the middle of the range fails} -body {
    lassign [measure_run push [push_run wrong_way 10.1e6 1.62 -0.1] 1.62] status output message
    list $status $message
} -result {1 {supply_measure: the supply never steps +100 mV from 1.62 V}}

test push-bench-step-size {steps of 98.9 and 101.1 mV fail, 99.1 and 100.9 mV pass} -body {
    lmap size {-0.0989 -0.1011 -0.0991 -0.1009} {
        lindex [measure_run push [push_run size_$size 10.1e6 1.8 $size]] 0
    }
} -result {1 1 0 0}

test push-bench-step-back {a supply that steps back fails} -body {
    set folder [write_run push back [wave $push_stop {step_phase $t 10e6 10e6} \
        {expr {$t > 10e-6 && $t < 10.5e-6 ? 1.8 : [stepped $t 1.8 -0.1]}}] $push_stop_text]
    lassign [measure_run push $folder] status output message
    list $status [string match "supply_measure: the supply leaves its stepped value at 1e-05 s" $message]
} -result {1 1}

test push-bench-missing-wave {a run folder without push_wave.dat fails} -body {
    set folder [file join $scratch no_wave]
    file mkdir $folder
    file copy -force [file join $scratch rise-1.9 run.sp] $folder
    lassign [measure_run push $folder] status output message
    list $status [string match "supply_measure: missing file */no_wave/push_wave.dat" $message]
} -result {1 1}

test push-bench-garbled {a garbled row fails} -body {
    set folder [file join $scratch garbled]
    file delete -force $folder
    file copy [file join $scratch rise-1.9] $folder
    set lines [split [apasizer::ngspice::read_file [file join $folder push_wave.dat]] \n]
    lset lines 5000 [string map {e-06 e-O6} [lindex $lines 5000]]
    apasizer::ngspice::write_file [file join $folder push_wave.dat] [join $lines \n]
    lassign [measure_run push $folder] status output message
    list $status [string match "supply_measure: */garbled/push_wave.dat line 5001 is not a time and 3 values: *" $message]
} -result {1 1}

test push-bench-cut {a run that ends before the deck's stop time fails} -body {
    set folder [file join $scratch cut]
    file delete -force $folder
    file copy [file join $scratch rise-1.9] $folder
    set lines [split [string trim [apasizer::ngspice::read_file [file join $folder push_wave.dat]]] \n]
    apasizer::ngspice::write_file [file join $folder push_wave.dat] "[join [lrange $lines 0 11999] \n]\n"
    lassign [measure_run push $folder] status output message
    list $status $message
} -result {1 {supply_measure: push_wave.dat ends at 1.1999e-05 s, before the stop time 14.5u}}

test push-bench-no-time-constants {a sizing without reference time constants fails} -body {
    set sizing [file join $scratch no_taus.size]
    apasizer::ngspice::write_file $sizing [regsub {time_constants \{[^\}]*\}} \
        [apasizer::ngspice::read_file $sizing_file] "time_constants {}"]
    lassign [measure_run push [file join $scratch rise-1.9] 1.8 $sizing] status output message
    list $status $message
} -result {1 {supply_measure: the sizing names no reference time constants}}

test push-bench-bad-arguments {an unknown bench and a garbled supply fail} -body {
    lassign [measure steady --sizing $sizing_file --dir $scratch --vdd 1.8] first output first_message
    lassign [measure push --sizing $sizing_file --dir $scratch --vdd 1.8V] second output second_message
    list $first [string match "supply_measure: usage: *" $first_message] $second $second_message
} -result {1 1 1 {supply_measure: supply '1.8V' is not a positive number}}

# ripple
#
# The supply is vdd + 50 mV sin(2 pi 1 MHz t), so its rising crossings of vdd fall on whole
# microseconds, and in a run to 11 us the window is 6 to 10 us. OUT's phase in cycles is
# 10 MHz (t - EN) + (df / 1 MHz / 2 pi) sin(2 pi 1 MHz t). It rises through its mean at every
# half cycle, so the 40 crossings in the window bound 39 cycles, and one is centred on every
# ripple peak and trough.
#
# Hand value: a cycle centred on tc lasts T with f0 T + df T sinc(pi fm T) cos(2 pi fm tc) = 1,
# sinc(x) = sin(x) / x. With df = 1% of f0 = 10 MHz and fm = 1 MHz, sinc(pi fm T) is 0.98395 at
# a peak (T = 99.03 ns) and 0.98330 at a trough (T = 100.98 ns), so the cycle-by-cycle
# frequency spans 10.098395 to 9.901670 MHz, 1.96725% of 10 MHz peak to peak. The 39 cycles of
# the window hold three peaks and four troughs, so their mean lies about 2.5 kHz under 10 MHz
# (terms of second order in df move it by about 0.5 kHz), and the largest deviation is the
# peak's, 10.098395 MHz less the mean.

set ripple_stop_text 11u
set ripple_stop 11e-6

proc rippled {t {size 0.1} {frequency 1e6} {vdd 1.8}} {
    expr {$vdd + 0.5 * $size * sin(2 * $::pi * $frequency * $t)}
}

proc fm_phase {t deviation} {
    expr {10e6 * ($t - $::enable_time) + $deviation / (2 * $::pi * 1e6) * sin(2 * $::pi * 1e6 * $t)}
}

proc ripple_run {name phase {supply {rippled $t}} {stop_text ""} args} {
    if {$stop_text eq ""} {
        set stop_text $::ripple_stop_text
    }
    write_run ripple $name [wave [apasizer::equation::parse_value $stop_text] $phase $supply {*}$args] $stop_text
}

test ripple-bench-fm {1% of frequency modulation at 1 MHz reads 1.967% peak to peak (hand value 1.96725%)} -body {
    lassign [measure_run ripple [ripple_run fm {fm_phase $t 100e3}]] status output message
    set figures [printed $output]
    puts "note: ripple FM reads [dict get $figures df_ripple_pct]% against 1.96725% by hand"
    set mean [dict get $figures f_mhz]
    list $status [dict get $figures running] [dict get $figures ripple_mv] [dict get $figures cycles] \
        [near $mean 9.9975 1e-4] [near [dict get $figures df_ripple_pct] 1.96725 0.002] \
        [near [dict get $figures df_ripple_peak_pct] [expr {100 * (10.098395 / $mean - 1)}] 0.002] $message
} -result {0 1 100.00 39 1 1 1 {}}

# OUT's mean level rides the ripple by 6 mV peak to peak with no frequency modulation. Crossings
# of a fixed level would move by about 2% of a period from cycle to cycle.
test ripple-bench-baseline {OUT's mean level riding the ripple does not read as frequency} -body {
    set folder [ripple_run baseline {fm_phase $t 0.0} {rippled $t} "" {expr {$::amplitude}} \
        {expr {0.003 * sin(2 * $::pi * 1e6 * $t)}}]
    lassign [measure_run ripple $folder] status output message
    set figures [printed $output]
    list $status [expr {[dict get $figures df_ripple_pct] < 0.05}] \
        [near [dict get $figures out_ripple_mv] 6.0 0.01]
} -result {0 1 1}

# Ten cycles a ripple period, at 10 MHz but for four, whose changes add up to nothing so that
# the mean stays at 10 MHz. Cycle 60 runs from 6.5 us and cycle 90 from 9.5 us, inside the
# window. One change of 3% and three of 1% the other way read 3% and 4% peak to peak.
proc cycle_phase {t changes} {
    set start $::enable_time
    set cycle 0
    while 1 {
        set frequency [expr {[dict exists $changes $cycle] ? [dict get $changes $cycle] : 10e6}]
        set end [expr {$start + 1.0 / $frequency}]
        if {$t < $end} {
            return [expr {$cycle + 0.5 + $frequency * ($t - $start)}]
        }
        set start $end
        incr cycle
    }
}

test ripple-bench-largest-either-side {the largest deviation is picked above and below the mean, in both orders} -body {
    lmap changes {
        {60 10.3e6 70 9.9e6 80 9.9e6 90 9.9e6} {60 9.7e6 70 10.1e6 80 10.1e6 90 10.1e6}
        {60 9.9e6 70 9.9e6 80 9.9e6 90 10.3e6} {60 10.1e6 70 10.1e6 80 10.1e6 90 9.7e6}
    } {
        set name [join $changes _]
        lassign [measure_run ripple [ripple_run $name "cycle_phase \$t {$changes}"]] status output message
        set figures [printed $output]
        list [format %.1f [dict get $figures df_ripple_peak_pct]] [format %.1f [dict get $figures df_ripple_pct]]
    }
} -result {{3.0 4.0} {3.0 4.0} {3.0 4.0} {3.0 4.0}}

test ripple-bench-floor {a cycle just under the floor leaves the figures out, just over it does not} -body {
    lmap scale {0.99 1.01} {
        set folder [ripple_run floor_$scale {fm_phase $t 0.0} {rippled $t} "" \
            "expr {\$t > 8.3e-6 && \$t < 8.5e-6 ? 0.5 * $scale * $floor : \$::amplitude}"]
        lassign [measure_run ripple $folder] status output message
        list $status [dict get [printed $output] running] [dict exists [printed $output] df_ripple_pct]
    }
} -result {{0 0 0} {0 1 1}}

# ripple: errors, exit 1 with a message

test ripple-bench-size {ripples of 98.9 and 101.1 mV fail, 99.1 and 100.9 mV pass} -body {
    lmap size {0.0989 0.1011 0.0991 0.1009} {
        lindex [measure_run ripple [ripple_run size_$size {fm_phase $t 0.0} "rippled \$t $size"]] 0
    }
} -result {1 1 0 0}

test ripple-bench-frequency {ripple at 0.985 and 1.015 MHz fails} -body {
    lmap frequency {0.985e6 1.015e6} {
        lassign [measure_run ripple [ripple_run frequency_$frequency {fm_phase $t 0.0} \
            "rippled \$t 0.1 $frequency"]] status output message
        list $status [string match "supply_measure: the supply ripples at *MHz, not at 1 MHz" $message]
    }
} -result {{1 1} {1 1}}

test ripple-bench-mean {a rippled supply whose mean is 2 mV off fails} -body {
    lassign [measure_run ripple [ripple_run mean {fm_phase $t 0.0} {rippled $t 0.1 1e6 1.802}]] status output message
    list $status $message
} -result {1 {supply_measure: the rippled supply averages 1.8020 V, not 1.8 V}}

test ripple-bench-no-ripple {a flat supply fails} -body {
    lassign [measure_run ripple [ripple_run flat {fm_phase $t 0.0} {expr 1.8}]] status output message
    list $status [string match "supply_measure: the supply crosses 1.8 V upward 0 times*" $message]
} -result {1 1}

test ripple-bench-inside-startup {a run too short to put the window 5 us after EN fails} -body {
    lassign [measure_run ripple [ripple_run early {fm_phase $t 0.0} {rippled $t} 9u]] status output message
    list $status $message
} -result {1 {supply_measure: the ripple window starts 3.5 us after EN, inside the 5 us of the start-up}}

test ripple-bench-garbled {a garbled row fails} -body {
    set folder [file join $scratch ripple_garbled]
    file delete -force $folder
    file copy [file join $scratch fm] $folder
    set lines [split [apasizer::ngspice::read_file [file join $folder ripple_wave.dat]] \n]
    lset lines 100 [lrange [lindex $lines 100] 0 2]
    apasizer::ngspice::write_file [file join $folder ripple_wave.dat] [join $lines \n]
    lassign [measure_run ripple $folder] status output message
    list $status [string match "supply_measure: */ripple_garbled/ripple_wave.dat line 101 is not a time and 3 values: *" $message]
} -result {1 1}

test ripple-bench-missing-wave {a run folder without ripple_wave.dat fails} -body {
    set folder [file join $scratch ripple_no_wave]
    file mkdir $folder
    file copy -force [file join $scratch fm run.sp] $folder
    lassign [measure_run ripple $folder] status output message
    list $status [string match "supply_measure: missing file */ripple_no_wave/ripple_wave.dat" $message]
} -result {1 1}

cleanupTests
