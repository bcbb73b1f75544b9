# regulator figures: settling, release, the detector's law and the steering slope
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests regulator]
file delete -force $scratch
file mkdir $scratch

# samples every 1 ns of final + step exp(-(t - from) / tau) after from, final before it
proc relaxing {stop final step from tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= int(round($stop / 1e-9))} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        if {$t < $from} {
            lappend values $final
        } else {
            lappend values [expr {$final + $step * exp(-($t - $from) / $tau)}]
        }
    }
    list $times $values
}

# settling

# 1 + 0.5 exp(-t/tau) enters a 5% band when 0.5 exp(-t/tau) = 0.05, at tau ln 10
test reg-settle-exp {an exponential settles at tau ln 10 after its start} -body {
    lassign [relaxing 12e-6 30e-6 15e-6 1e-6 0.4e-6] times values
    lassign [apasizer::wave::settling $times $values 0.05 1e-6] at final
    list [near $at [expr {1e-6 + 0.4e-6 * log(10.0)}] 0.005] [near $final 30e-6 1e-4]
} -result {1 1}

test reg-settle-falling {a fall from above and a rise from below settle at the same time} -body {
    lassign [relaxing 12e-6 30e-6 15e-6 1e-6 0.4e-6] times above
    lassign [relaxing 12e-6 30e-6 -15e-6 1e-6 0.4e-6] times below
    expr {[lindex [apasizer::wave::settling $times $above 0.05 1e-6] 0]
        == [lindex [apasizer::wave::settling $times $below 0.05 1e-6] 0]}
} -result 1

# With a time constant of 4 us the last quarter (9.25 to 12 us) runs from 31.9 to 31.0 uA about a
# mean near 31.4 uA, so it still leaves a band of 1% and the waveform has not settled
test reg-settle-late {a waveform still outside the band in its last quarter has not settled} -body {
    lassign [relaxing 12e-6 30e-6 15e-6 1e-6 4e-6] times values
    apasizer::wave::settling $times $values 0.01 1e-6
} -returnCodes error -match glob -result {still * off its final value at *}

# A slower drift that stays within the band about the last quarter's own mean is read as settled,
# although it is still 1.8% off its final value when the last quarter begins (a listed miss)
test reg-settle-drift {a drift of 1.8% at the start of the last quarter has not settled in a 1% band} -body {
    lassign [relaxing 12e-6 30e-6 15e-6 1e-6 2.5e-6] times values
    apasizer::wave::settling $times $values 0.01 1e-6
} -returnCodes error -match glob -result {still * off its final value at *}

test reg-settle-band-edge {steps of 4.9% and 5.1% inside and outside a 5% band} -body {
    lassign [relaxing 12e-6 1.0 0.049 1e-6 1e-9] times inside
    lassign [relaxing 12e-6 1.0 0.051 1e-6 1e-9] times outside
    list [apasizer::wave::settling $times $inside 0.05 1e-6] \
        [expr {[lindex [apasizer::wave::settling $times $outside 0.05 1e-6] 0] > 1e-6}]
} -result {{1e-6 1.0} 1}

test reg-settle-empty {no samples after the start} -body {
    apasizer::wave::settling {0 1e-9 2e-9} {1 1 1} 0.05 5e-9
} -returnCodes error -match glob -result {no samples after *}

test reg-first-below {the first sample under the level after the start} -body {
    set times {0 1 2 3 4 5}
    set values {0 1.8 1.8 0.9 0.1 0.0}
    list [apasizer::wave::first_below $times $values 0.9 0.5] [apasizer::wave::first_below $times $values 0.95 0.5]
} -result {4 3}

test reg-first-below-never {a hold that never falls is an error} -body {
    apasizer::wave::first_below {0 1 2} {1.8 1.8 1.8} 0.9 0.5
} -returnCodes error -result {never below 0.9 after 0.5 s}

# detector's law

set curve {0 1.70e-6 0.01 1.60e-6 0.02 1.30e-6 0.03 1.00e-6 0.04 0.70e-6}

test reg-law-amplitude {the amplitude where the share meets the target, interpolated} -body {
    list [near [apasizer::size::law_amplitude $curve 1.15e-6] 0.025 1e-9] \
        [near [apasizer::size::law_amplitude $curve 1.30e-6] 0.02 1e-9]
} -result {1 1}

test reg-law-outside {a target outside the law is an error} -body {
    list [catch {apasizer::size::law_amplitude $curve 0.5e-6}] [catch {apasizer::size::law_amplitude $curve 1.8e-6}]
} -result {1 1}

test reg-law-slope {the slope of the segment that holds the amplitude} -body {
    list [near [apasizer::size::law_slope $curve 0.025] 3e-5 1e-9] [catch {apasizer::size::law_slope $curve 0.05}]
} -result {1 1}

test reg-law-curve {sink per copy finger and the mean reference read from a law run's figures} -body {
    set figures {sink_0 {4.0e-6} reference_0 {2.5e-6} sink_1 {3.0e-6} reference_1 {2.7e-6}}
    lassign [apasizer::size::law_curve $figures {0 0.02} 2] curve reference
    list $curve [near $reference 2.6e-6 1e-12]
} -result {{0 2e-6 0.02 1.5e-6} 1}

test reg-law-curve-missing {a law run without one amplitude's sink is an error} -body {
    apasizer::size::law_curve {sink_0 {4.0e-6} reference_0 {2.5e-6} reference_1 {2.5e-6}} {0 0.02} 2
} -returnCodes error -match glob -result {*sink_1*}

test reg-law-curve-garbled {a garbled sink is an error} -body {
    apasizer::size::law_curve {sink_0 {4.O-6} reference_0 {2.5e-6}} {0} 2
} -returnCodes error -match glob -result {*non-numeric*}

# steering slope, from a swept file

proc sweep_file {name rows} {
    apasizer::ngspice::write_file [file join $::scratch $name.dat] "[join $rows \n]\n"
}

test reg-steer-slope {dI/dVC of the step where the tail falls through the current} -body {
    set path [sweep_file steer {" 0.0 40e-6" " 0.5 40e-6" " 0.6 36e-6" " 0.7 30e-6" " 0.8 25e-6"}]
    list [near [apasizer::size::steer_slope $path 33e-6] 6e-5 1e-9] \
        [catch {apasizer::size::steer_slope $path 20e-6}]
} -result {1 1}

test reg-steer-garbled {a garbled sweep line is an error} -body {
    set path [sweep_file garbled {" 0.0 40e-6" " 0.5 4Oe-6" " 0.6 36e-6"}]
    apasizer::size::steer_slope $path 38e-6
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test reg-steer-missing {a missing sweep file is an error} -body {
    apasizer::size::steer_slope [file join $scratch absent.dat] 38e-6
} -returnCodes error -match glob -result {missing file */absent.dat}

cleanupTests
