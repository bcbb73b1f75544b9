# waveform figures: wrdata columns, start-up and frequency, and the fourier table
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests wave]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set step 1e-9
set enable 0.5e-6
set offset 0.9
set amplitude 0.3

# synthetic waveforms, all around the same offset

proc tone {t frequency delay} {
    expr {sin(2 * $::pi * $frequency * ($t - $::enable - $delay))}
}

# 1 - exp envelope from start, zero before it
proc growing {t start tau {delay 0.0} {frequency 10e6}} {
    if {$t < $start} {
        return 0.0
    }
    expr {$::amplitude * (1 - exp(-($t - $start) / $tau)) * [tone $t $frequency [expr {$start - $::enable + $delay}]]}
}

proc ringing {t tau {frequency 10e6}} {
    if {$t < $::enable} {
        return 0.0
    }
    expr {$::amplitude * exp(-($t - $::enable) / $tau) * [tone $t $frequency 0.0]}
}

proc steady {t peak {frequency 10e6}} {
    if {$t < $::enable} {
        return 0.0
    }
    expr {$peak * [tone $t $frequency 0.0]}
}

# Writes offset + the value of script (with t set) every step up to stop, as wrdata does
proc write_wave {name stop script} {
    set lines {}
    set count [expr {int(round($stop / $::step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $::step}]
        set value [expr {$::offset + [apply [list t $script] $t]}]
        lappend lines [format " %.9e  %.9e" $t $value]
    }
    apasizer::ngspice::write_file [file join $::scratch $name.dat] "[join $lines \n]\n"
}

proc oscillation_of {name stop script floor} {
    lassign [apasizer::wave::read_columns [write_wave $name $stop $script]] times values
    apasizer::wave::oscillation $times $values $::enable $floor
}

proc text_file {name text} {
    apasizer::ngspice::write_file [file join $::scratch $name.dat] $text
}

# wrdata columns

test wave-read-good {a written file reads back point for point} -body {
    lassign [apasizer::wave::read_columns [write_wave short 1e-6 {steady $t 0.1}]] times values
    list [llength $times] [llength $values] [lindex $times end] [near [lindex $values 525] 1.0 1e-9]
} -result {1001 1001 1e-6 1}

test wave-read-missing {a missing file} -body {
    apasizer::wave::read_columns [file join $scratch absent.dat]
} -returnCodes error -match glob -result {missing file */absent.dat}

test wave-read-truncated {a last line with one column} -body {
    apasizer::wave::read_columns [text_file truncated " 0.0 0.9\n 1e-9 0.91\n 2e-9 0.92\n 3e-9\n"]
} -returnCodes error -match glob -result {*/truncated.dat line 4 is not a time and a value: ' 3e-9'}

test wave-read-garbled {a word in a line} -body {
    apasizer::wave::read_columns [text_file garbled " 0.0 0.9\n 1e-9 0.91\n 2e-9 nan\n 3e-9 0.93\n"]
} -returnCodes error -match glob -result {*/garbled.dat line 3 is not a time and a value: ' 2e-9 nan'}

test wave-read-word {a line of words} -body {
    apasizer::wave::read_columns [text_file word " 0.0 0.9\n time value\n 2e-9 0.92\n"]
} -returnCodes error -match glob -result {*/word.dat line 2 is not a time and a value: ' time value'}

test wave-read-not-rising {a time that does not rise} -body {
    apasizer::wave::read_columns [text_file repeated " 0.0 0.9\n 1e-9 0.91\n 1e-9 0.92\n 3e-9 0.93\n"]
} -returnCodes error -match glob -result {*/repeated.dat line 3: time 1e-9 does not rise}

test wave-read-short {fewer than three points} -body {
    apasizer::wave::read_columns [text_file two " 0.0 0.9\n 1e-9 0.91\n"]
} -returnCodes error -match glob -result {*/two.dat holds 2 points}

# a crossing inside the step that holds start lies before start and is not one

test wave-crossing-straddles-start {a step from 0 to 1 us holds start at 0.7 us and a crossing at 0.5 us} -body {
    set found [apasizer::wave::crossings {0.0 1e-6 2e-6 3e-6} {0.0 1.0 0.0 1.0} 0.5 0.7e-6]
    list [llength $found] [near [lindex $found 0] 2.5e-6 1e-9]
} -result {1 1}

# Start-up. The envelope 1 - exp(-t/tau) reaches 90% at tau ln 10 after the start. The first cycle
# whose peak-to-peak value is within 10% of the settled one is the cycle centred after that, and
# its rising crossing is the start-up time, so the start lies within one period of tau ln 10.

test wave-start-growth {start-up of a 1 - exp envelope with tau = 0.4 us} -body {
    set tau 0.4e-6
    set f [oscillation_of growth 10.5e-6 "growing \$t $enable $tau" 0.1]
    list [dict get $f started] [expr {abs([dict get $f t_start] - $tau * log(10)) <= 100e-9}] \
        [near [dict get $f swing] [expr {2 * $amplitude}] 1e-3]
} -result {1 1 1}

# Crossings sit 20 ns into each period. With tau ln 10 = 5.02 us the cycle from 4.92 us peaks at
# 89.8% and the one from 5.02 us at 90.2%, so the start is the crossing at 5.02 us.
test wave-start-past-limit {start-up just past 5 us} -body {
    set tau [expr {5.02e-6 / log(10)}]
    set f [oscillation_of growth_slow 30.5e-6 "growing \$t $enable $tau 20e-9" 0.1]
    list [dict get $f started] [expr {[dict get $f t_start] > 5e-6}] \
        [expr {abs([dict get $f t_start] - $tau * log(10)) <= 100e-9}]
} -result {1 1 1}

# The early ring starts at 1.5 times the settled amplitude and decays with 1 us, so a few of its
# cycles pass through the band before it dies.
test wave-start-after-early-ring {an early ring that dies, then growth from 6 us} -body {
    set tau 0.4e-6
    set later 6e-6
    set f [oscillation_of ring_then_growth 16.5e-6 \
        "expr {1.5 * \[ringing \$t 1e-6\] + \[growing \$t $later $tau\]}" 0.1]
    list [dict get $f started] [expr {[dict get $f t_start] > $later - $enable}] \
        [expr {abs([dict get $f t_start] - ($later - $enable + $tau * log(10))) <= 100e-9}]
} -result {1 1 1}

test wave-ring-dies {a ring that dies to a flat line never started} -body {
    set f [oscillation_of ring_dies 10.5e-6 {ringing $t 0.3e-6} 0.1]
    list [dict get $f started] [near [dict get $f t_start] 10e-6 1e-9]
} -result {0 1}

test wave-flat {a flat line never started} -body {
    set f [oscillation_of flat 10.5e-6 {expr 0.0} 0.1]
    list [dict get $f started] [near [dict get $f t_start] 10e-6 1e-9] [dict get $f cycles]
} -result {0 1 0}

# The last 20 cycles must not shrink by 5% from their first half to their second. A slow ring
# decays by exp(-1 us / tau) between the halves.
test wave-droop {a droop of 5.2% fails and one of 4.8% passes} -body {
    lmap ratio {0.948 0.952} {
        set tau [expr {-1e-6 / log($ratio)}]
        dict get [oscillation_of droop_$ratio 10.5e-6 "ringing \$t $tau" 0.05] started
    }
} -result {0 1}

test wave-floor {a settled swing of 0.2 V under and over the floor} -body {
    lmap floor {0.202 0.198} {
        set f [oscillation_of floor_$floor 10.5e-6 {steady $t 0.1} $floor]
        list [dict get $f started] [near [dict get $f swing] 0.2 1e-6]
    }
} -result {{0 1} {1 1}}

test wave-frequency {a 9.6 MHz sine against its hand period} -body {
    set f [oscillation_of tone_9p6 10.5e-6 {steady $t 0.1 9.6e6} 0.1]
    list [dict get $f started] [near [expr {1 / [dict get $f frequency]}] [expr {1 / 9.6e6}] 1e-4]
} -result {1 1}

# fourier table from a real ngspice run: 8 MHz plus a planted second harmonic of 4.8% and 5.2%
set fourier_deck [join {
    "* planted second harmonics for the fourier table"
    "VX1 X1 0 SIN(0 1 8e6)"
    "VX2 X X1 SIN(0 0.048 16e6)"
    "VY1 Y1 0 SIN(0 1 8e6)"
    "VY2 Y Y1 SIN(0 0.052 16e6)"
    ".control" "set num_threads=1" "set nfreqs=11" "tran 1n 5u" "fourier 8e6 v(x) v(y)" ".endc" ".end"
} \n]
set fourier_log ""
set fourier_failure ""
if {[catch {
    apasizer::ngspice::run wave_fourier $fourier_deck {}
    set fourier_log [apasizer::ngspice::read_file \
        [file join [apasizer::ngspice::folder wave_fourier] run.log]]
} fourier_failure]} {
    set fourier_log ""
}

proc table_of_log {} {
    if {$::fourier_log eq ""} {
        error "no fourier run: $::fourier_failure"
    }
    return $::fourier_log
}

proc table_of {vector} {
    apasizer::wave::fourier_table [table_of_log] $vector
}

# With one planted harmonic the THD equals it, so thd_pct is compared with the planted value by
# hand as well. That is the second method for the THD figure.
test wave-fourier-planted {hd2 and THD on either side of 5%, within 0.05 points of the planted value} -body {
    lmap {vector planted} {v(x) 4.8 v(y) 5.2} {
        set table [table_of $vector]
        list [expr {[dict get $table hd2_pct] > 5.0}] \
            [expr {abs([dict get $table hd2_pct] - $planted) <= 0.05}] \
            [expr {abs([dict get $table thd_pct] - $planted) <= 0.05}] \
            [expr {[dict get $table hd3_pct] < 1e-3}]
    }
} -result {{0 1 1 1} {1 1 1 1}}

# cut copies of the log

test wave-fourier-no-table {no table for the vector} -body {
    set log [table_of_log]
    set from [string first "Fourier analysis for v(x):" $log]
    set to [string first "Fourier analysis for v(y):" $log]
    list [expr {$from >= 0 && $to > $from}] \
        [catch {apasizer::wave::fourier_table [string replace $log $from $to-1] v(x)} message] $message
} -result {1 1 {no fourier table for v(x)}}

test wave-fourier-other-vector {a vector the run did not analyse} -body {
    table_of v(z)
} -returnCodes error -result {no fourier table for v(z)}

test wave-fourier-garbled-thd {a garbled THD value} -body {
    set log [regsub {(THD: \d)\.} [table_of_log] {\1x}]
    apasizer::wave::fourier_table $log v(x)
} -returnCodes error -match glob -result {fourier table for v(x) has no THD line: *THD: 4x79*}

test wave-fourier-no-thd {the THD line missing} -body {
    set log [regsub {\n  No\. Harmonics:[^\n]*} [table_of_log] {}]
    apasizer::wave::fourier_table $log v(x)
} -returnCodes error -match glob -result {fourier table for v(x) has no THD line: *}

test wave-fourier-garbled-row {a garbled harmonic row} -body {
    set log [regsub {(\n 2\s+1\.6e\+07\s+)0\.0479} [table_of_log] {\1O.0479}]
    apasizer::wave::fourier_table $log v(x)
} -returnCodes error -match glob -result {fourier table for v(x): unparsed line ' 2 *O.0479*'}

test wave-fourier-cut-short {a table cut short at the end of the log} -body {
    set log [table_of_log]
    set end [string first "\n 6  " $log]
    apasizer::wave::fourier_table [string range $log 0 $end-1] v(x)
} -returnCodes error -result {fourier table for v(x) is cut short at 6 of 11 rows}

test wave-fourier-cut-middle {a table cut short before the next one} -body {
    set log [table_of_log]
    set from [string first "\n 6  " $log]
    set to [string first "\nFourier analysis for v(y):" $log]
    apasizer::wave::fourier_table [string replace $log $from $to-1] v(x)
} -returnCodes error -match glob -result {fourier table for v(x)*}

cleanupTests
