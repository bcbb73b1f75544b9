# osc bench measurement: benches/osc_measure.tcl and wave::osc_figures on synthetic runs
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set scratch [file join $root build tests osc_bench]
file delete -force $scratch
file mkdir $scratch

set post [file join $root benches osc_measure.tcl]
set sizing_file [file join $root design vdiba_osc.size]
set floor [expr {0.5 * [dict get [apasizer::size::read_sizing $sizing_file] sized_for swing_out_pp]}]

set pi [expr {acos(-1.0)}]
set step 1e-9
set vdd 1.8
set offset 0.9
set amplitude 0.05
set period 100e-9

# EN ramps from 0.3 to 1.1 us, so it crosses half the supply at 0.7 us and not at the bench's 0.5 us
set edge 0.7e-6

# synthetic waveforms, zero before EN unless noted

proc ramp {t {from 0.3e-6} {to 1.1e-6}} {
    expr {$::vdd * min(1.0, max(0.0, ($t - $from) / ($to - $from)))}
}

# rising crossings at edge + phase + n periods
proc tone {t {phase 20e-9} {period ""}} {
    if {$period eq ""} {
        set period $::period
    }
    expr {sin(2 * $::pi * ($t - $::edge - $phase) / $period)}
}

# Logistic envelope reaching 90% at rise after EN (t0 = rise - tau ln 9)
proc logistic {t rise {tau 0.4e-6}} {
    expr {1.0 / (1.0 + exp(-($t - $::edge - $rise + $tau * log(9)) / $tau))}
}

proc growth {t rise {phase 20e-9}} {
    if {$t < $::edge} {
        return 0.0
    }
    expr {$::amplitude * [logistic $t $rise] * [tone $t $phase]}
}

proc ring {t tau {scale 1.0}} {
    if {$t < $::edge} {
        return 0.0
    }
    expr {$scale * $::amplitude * exp(-($t - $::edge) / $tau) * [tone $t]}
}

proc steady {t {peak ""} {period ""}} {
    if {$t < $::edge} {
        return 0.0
    }
    if {$peak eq ""} {
        set peak $::amplitude
    }
    expr {$peak * [tone $t 20e-9 $period]}
}

# Columns {times en out supply} at every step up to stop. Each script sees t, and out is added to
# the bench's mid level.
proc wave {stop out {supply {expr {-290e-6}}} {enable {ramp $t}}} {
    set enable_lambda [list t $enable]
    set out_lambda [list t $out]
    set supply_lambda [list t $supply]
    set columns {{} {} {} {}}
    set count [expr {int(round($stop / $::step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $::step}]
        lset columns 0 end+1 $t
        lset columns 1 end+1 [apply $enable_lambda $t]
        lset columns 2 end+1 [expr {$::offset + [apply $out_lambda $t]}]
        lset columns 3 end+1 [apply $supply_lambda $t]
    }
    return $columns
}

proc figures_of {columns} {
    lassign $columns times enable out supply
    apasizer::wave::osc_figures $times $enable $out $supply $::vdd $::floor
}

# A run folder as signoff leaves it: run.sp with the tran line and osc_wave.dat in wrdata's layout
proc write_run {name columns stop_text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    apasizer::ngspice::write_file [file join $folder run.sp] [join [list \
        "* run at tt, 1.8 V, 27 C" \
        "VEN EN VSS PWL(0 0 0.3u 0 1.1u {vdd})" \
        ".control" "set num_threads=1" "save v(en) v(out) i(vdd)" "tran 1n $stop_text 0 1n" \
        "set wr_singlescale" "option numdgt=8" "wrdata osc_wave.dat v(en) v(out) i(vdd)" \
        ".endc" ".param vdd=1.8" ".end"] \n]\n
    apasizer::ngspice::write_file [file join $folder osc_wave.dat] [wrdata_text $columns]
    return $folder
}

# osc_measure.tcl as signoff runs it: {exit status, stdout, stderr}
proc measure {args} {
    run_post $::post $::scratch {*}$args
}

proc measure_run {folder args} {
    measure --sizing $::sizing_file --dir $folder --vdd 1.8 {*}$args
}

proc printed_names {output} {
    dict keys [printed $output]
}

# stop time of most runs
set stop_text 10.7u
set stop 10.7e-6

# start-up through the post script
#
# The logistic envelope is 90% grown at rise after EN. A cycle's swing is about twice the envelope
# in the middle of the cycle, and the settled swing is twice the amplitude. So the start-up ends
# at the first crossing whose cycle is centred after rise. With rise = 2.9 us and crossings 20 ns
# into each period, the cycle from 2.82 us (centre 2.87 us) holds 89.3% of the settled swing
# and the one from 2.92 us (centre 2.97 us) holds 91.5%, so t_start is 2.92 us after EN.
# Measured from 0.5 us instead, it would read 3.12 us.

test osc-bench-start-growth {logistic start-up, 90% at 2.9 us, from EN crossing 0.9 V at 0.7 us} -body {
    set folder [write_run growth [wave $stop {growth $t 2.9e-6}] $stop_text]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [printed_names $output] [dict get $figures started] [dict get $figures t_start_us] \
        [dict get $figures settled_periods] [dict get $figures vpp_mv] [dict get $figures f_mhz] \
        [dict get $figures idd_ua] [expr {[dict get $figures thd_pct] < 0.05}] $message
} -result {0 {started t_start_us settled_periods vpp_mv f_mhz thd_pct hd2_pct idd_ua} 1 2.9200 70 100.000 10.00000 290.000 1 {}}

# The same envelope, now 90% grown at 5.0 us, with the crossings moved. From 10 ns into each
# period, the cycle from 4.91 us is centred at 4.96 us (out) and the one from 5.01 us at
# 5.06 us (in). From 90 ns, the cycle from 4.89 us is out and the one from 4.99 us is in.
test osc-bench-start-past-5us {crossings 10 ns into each period: start-up 5.01 us} -body {
    set folder [write_run past_5us [wave $stop {growth $t 5e-6 10e-9}] $stop_text]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [dict get $figures started] [dict get $figures t_start_us] \
        [expr {[dict get $figures t_start_us] > 5.0}] [dict get $figures settled_periods]
} -result {0 1 5.0100 1 49}

test osc-bench-start-under-5us {crossings 90 ns into each period: start-up 4.99 us} -body {
    set folder [write_run under_5us [wave $stop {growth $t 5e-6 90e-9}] $stop_text]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [dict get $figures started] [dict get $figures t_start_us] \
        [expr {[dict get $figures t_start_us] < 5.0}] [dict get $figures settled_periods]
} -result {0 1 4.9900 1 50}

# The ring starts at 1.5 times the settled amplitude and decays with 0.6 us, so its cycle from
# 0.22 us passes through the band. Growth is 90% at 4.5 us, which puts the start-up at 4.52 us.
test osc-bench-early-ring {a ring after EN that dies before the growth: the late start-up} -body {
    set columns [wave $stop {expr {[ring $t 0.6e-6 1.5] + [growth $t 4.5e-6]}}]
    lassign $columns times enable out
    set record [apasizer::wave::cycle_record $times $out $edge $floor]
    set swings [apasizer::wave::cycle_swings $times $out [dict get $record edges]]
    set early_in_band 0
    foreach from [lrange [dict get $record edges] 0 end-1] swing $swings {
        if {$from < $edge + 1e-6 && abs($swing / [dict get $record swing] - 1.0) <= 0.1} {
            incr early_in_band
        }
    }

    lassign [measure_run [write_run early_ring $columns $stop_text]] status output message
    set figures [printed $output]
    list [expr {$early_in_band > 0}] $status [dict get $figures started] [dict get $figures t_start_us]
} -result {1 0 1 4.5200}

# no start: t_start_us is the time simulated after EN, 10.7 - 0.7 us

test osc-bench-ring-dies {a ring decaying with 0.5 us} -body {
    set folder [write_run ring_dies [wave $stop {ring $t 0.5e-6}] $stop_text]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [dict get $figures started] [dict get $figures t_start_us] \
        [lmap name {settled_periods f_mhz thd_pct hd2_pct idd_ua} {dict exists $figures $name}] \
        [string match "osc_measure: no settled oscillation above [format %.1f [expr {1e3 * $floor}]] mV peak to peak*" $message]
} -result {0 0 10.0000 {0 0 0 0 0} 1}

test osc-bench-flat {a flat line at the mid level} -body {
    set folder [write_run flat [wave $stop {expr 0.0}] $stop_text]
    lassign [measure_run $folder] status output message
    list $status $output [string match "osc_measure: no settled oscillation*" $message]
} -result {0 {started = 0
t_start_us = 10.0000} 1}

test osc-bench-too-few-periods {run cut to 6 us after EN: 30 settled periods, under 32} -body {
    set folder [write_run too_few [wave 6.7e-6 {growth $t 2.9e-6}] 6.7u]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [printed_names $output] [dict get $figures started] [dict get $figures t_start_us] \
        [dict get $figures settled_periods] \
        [string match "osc_measure: only 30 settled periods after the start-up*" $message]
} -result {0 {started t_start_us settled_periods vpp_mv} 1 2.9200 30 1}

test osc-bench-env-defaults {run folder and supply from SIGNOFF_DIR and SIGNOFF_VDD} -body {
    set ::env(SIGNOFF_DIR) [file join $scratch growth]
    set ::env(SIGNOFF_VDD) 1.8
    lassign [measure --sizing $sizing_file] status output
    list $status [dict get [printed $output] t_start_us]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
} -result {0 2.9200}

# frequency and supply current

# One period is 104 steps of 1 ns, so the last 20 periods take 2.08 us: 9.61538 MHz
test osc-bench-frequency {a sine of 104 ns period against the hand count} -body {
    set folder [write_run period_104ns [wave $stop {steady $t $::amplitude 104e-9}] $stop_text]
    lassign [measure_run $folder] status output message
    set figures [printed $output]
    list $status [dict get $figures started] [dict get $figures f_mhz]
} -result {0 1 9.61538}

# -290 uA with a 100 uA ripple in phase with OUT. Over the last 32 whole periods (6.72 to 9.92 us
# after EN) the ripple cancels. Half a period more adds 100 uA * T/pi to the charge, so the
# mean over 32.5 periods is 290 - 100 / (32.5 pi) = 289.021 uA.
set ripple_supply {expr {-290e-6 + ($t < $::edge ? 0.0 : 100e-6 * [tone $t])}}

test osc-bench-idd-whole-periods {idd_ua over whole periods of a rippled supply} -body {
    set folder [write_run ripple [wave $stop {steady $t} $ripple_supply] $stop_text]
    lassign [measure_run $folder] status output message
    list $status [dict get [printed $output] idd_ua]
} -result {0 290.000}

test osc-bench-idd-part-period {the same supply over 32.5 periods reads 289.021 uA} -body {
    lassign [wave $stop {steady $t} $ripple_supply] times enable out supply
    set from [expr {$edge + 6.72e-6}]
    set whole [expr {-1e6 * [apasizer::wave::average $times $supply $from [expr {$edge + 9.92e-6}]]}]
    set longer [expr {-1e6 * [apasizer::wave::average $times $supply $from [expr {$edge + 9.97e-6}]]}]
    list [near $whole 290.0 1e-5] [near $longer [expr {290.0 - 100.0 / (32.5 * $pi)}] 1e-5]
} -result {1 1}

# distortion

test osc-bench-hd2-either-side {planted second harmonics of 4.8% and 5.2% through osc_figures} -body {
    lmap planted {0.048 0.052} {
        set figures [figures_of [wave 6.7e-6 \
            "expr {\$::amplitude * (\[tone \$t\] + $planted * sin(4 * \$::pi * (\$t - \$::edge - 20e-9) / \$::period))}"]]
        set hd2 [dict get $figures hd2_pct]
        set thd [dict get $figures thd_pct]
        list [expr {$hd2 > 5.0}] [expr {$thd > 5.0}] \
            [expr {abs($hd2 - 100 * $planted) <= 0.05}] [expr {abs($thd - 100 * $planted) <= 0.05}]
    }
} -result {{0 0 1 1} {1 1 1 1}}

# A sine through tanh with an offset gives odd and even harmonics. ngspice's fourier takes the
# last period of the run, so harmonics gets the same window.
test osc-bench-thd-against-ngspice {THD of a simulated distortion against ngspice's fourier, 2%} -body {
    set name osc_bench_fourier
    set folder [apasizer::ngspice::folder $name]
    set data [file join $folder distorted.dat]
    set deck [join [list \
        "* distorted sine for the fourier cross-check" \
        "VIN IN 0 SIN(0 0.6 10e6)" \
        "BOUT OUT 0 V=tanh(1.2*v(in)+0.1)" \
        ".control" "set num_threads=1" "set nfreqs=11" "tran 0.2n 2u 0 0.2n" \
        "set wr_singlescale" "option numdgt=8" "wrdata $data v(out)" "fourier 10e6 v(out)" \
        ".endc" ".end"] \n]
    apasizer::ngspice::run $name $deck {}
    set table [apasizer::wave::fourier_table \
        [apasizer::ngspice::read_file [file join $folder run.log]] v(out)]
    lassign [apasizer::wave::read_columns $data] times values
    set last [lindex $times end]
    set ours [apasizer::wave::distortion \
        [apasizer::wave::harmonics $times $values [expr {$last - 100e-9}] $last 1]]
    set theirs [dict get $table thd_pct]
    puts "note: THD [format %.4f [dict get $ours thd_pct]]% from harmonics, [format %.4f $theirs]% from ngspice's fourier"
    list [expr {$theirs > 2.0 && $theirs < 8.0}] [near [dict get $ours thd_pct] $theirs 0.02] \
        [near [dict get $ours hd2_pct] [dict get $table hd2_pct] 0.02]
} -result {1 1 1}

# picking the worst, least or greatest

# Two hand cycles: peak before trough (0.3, -0.1), then trough before peak (-0.35, 0.15)
test osc-bench-swing-order {cycle swing is max minus min in either order} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 0.3 0.1 -0.1 -0.02 0 0.02 -0.35 0.15 -0.01 0}
    lmap swing [apasizer::wave::cycle_swings $times $values {0 5 10}] {format %.3f $swing}
} -result {0.400 0.500}

# Cycle n runs from 20 ns + n * 100 ns after EN. Cycles 10 and 20 are scaled out of the band, one
# by 1.5 and one by 0.7. Either way the start-up ends at cycle 21, 2.12 us after EN.
proc bumped {t first second} {
    set cycle [expr {int(floor(($t - $::edge - 20e-9) / $::period + 1e-9))}]
    set scale [expr {$cycle == 10 ? $first : ($cycle == 20 ? $second : 1.0)}]
    expr {$scale * [steady $t]}
}

test osc-bench-last-out-of-band {two out-of-band cycles of unequal size, both orders} -body {
    lmap {first second} {1.5 0.7 0.7 1.5} {
        set figures [figures_of [wave 6.7e-6 "bumped \$t $first $second"]]
        list [dict get $figures started] [format %.4f [dict get $figures t_start_us]]
    }
} -result {{1 2.1200} {1 2.1200}}

# EN drops at 1.5 us and crosses 0.9 V again at 2.2 us. Against that second crossing the
# start-up would read 1.42 us.
test osc-bench-en-first-crossing {EN rising twice: the first crossing is the reference} -body {
    set enable {expr {$t < 1.5e-6 ? [ramp $t] : ($t < 2.1e-6 ? 0.0 : [ramp $t 2.1e-6 2.3e-6])}}
    set columns [wave $stop {growth $t 2.9e-6} {expr {-290e-6}} $enable]
    lassign $columns times en
    set figures [figures_of $columns]
    list [llength [apasizer::wave::crossings $times $en 0.9]] [format %.4f [dict get $figures t_start_us]]
} -result {2 2.9200}

# limits through osc_figures

# the floor is 0.5 * swing_out_pp of design/vdiba_osc.size (27.465 mV in this sizing)
test osc-bench-floor {settled swing 0.3% under and over the floor} -body {
    list [format %.3f [expr {1e3 * $floor}]] {*}[lmap ratio {0.997 1.003} {
        set figures [figures_of [wave 6.7e-6 "steady \$t [expr {0.5 * $ratio * $floor}]"]]
        list [dict get $figures started] [near [dict get $figures vpp_mv] [expr {1e3 * $ratio * $floor}] 1e-4]
    }]
} -result [list [format %.3f [expr {1e3 * $floor}]] {0 1} {1 1}]

# The halves of the last 20 cycles are 1 us apart, so a ring with tau = -1 us / ln(ratio) keeps
# exactly ratio of its swing from one half to the next.
test osc-bench-droop {second half at 94.8% and 95.2% of the first} -body {
    lmap ratio {0.948 0.952} {
        set tau [expr {-1e-6 / log($ratio)}]
        dict get [figures_of [wave 6.7e-6 "ring \$t $tau"]] started
    }
} -result {0 1}

# errors: exit 1 with a message

test osc-bench-missing-wave {no osc_wave.dat} -body {
    set folder [file join $scratch no_wave]
    file mkdir $folder
    file copy -force [file join $scratch growth run.sp] $folder
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: missing file */no_wave/osc_wave.dat" $message]
} -result {1 1}

test osc-bench-missing-deck {no run.sp} -body {
    set folder [file join $scratch no_deck]
    file mkdir $folder
    file copy -force [file join $scratch growth osc_wave.dat] $folder
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: missing file */no_deck/run.sp" $message]
} -result {1 1}

test osc-bench-missing-sizing {no sizing file} -body {
    lassign [measure --sizing [file join $scratch absent.size] --dir [file join $scratch growth] --vdd 1.8] \
        status output message
    list $status [string match "osc_measure: missing file */absent.size" $message]
} -result {1 1}

# Copies the growth run with its osc_wave.dat text changed by script (text set)
proc changed_run {name script} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::scratch growth run.sp] $folder
    set text [apasizer::ngspice::read_file [file join $::scratch growth osc_wave.dat]]
    set text [apply [list text $script] $text]
    apasizer::ngspice::write_file [file join $folder osc_wave.dat] $text
    return $folder
}

test osc-bench-cut-mid-row {last row cut in its second column} -body {
    set folder [changed_run cut_mid_row {
        set last [string last "\n" [string trimright $text]]
        string range $text 0 [expr {$last + 24}]
    }]
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: */cut_mid_row/osc_wave.dat ends inside a row: *" $message]
} -result {1 1}

# A writer killed while flushing can leave the last row cut inside its final number, which still
# reads as a number (-2.9 A for -2.9e-4 A here).
test osc-bench-cut-last-number {last row cut inside its i(vdd) value} -body {
    set folder [changed_run cut_last_number {
        set last [string last "\n" [string trimright $text]]
        set row [string range $text $last+1 end]
        set cut [string first "-2.9" $row]
        string range $text 0 [expr {$last + $cut + 4}]
    }]
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: */cut_last_number/osc_wave.dat ends inside a row: *-2.9'" $message]
} -result {1 1}

test osc-bench-ends-early {waveform ends at 9 us against a stop time of 10.7 us} -body {
    set folder [changed_run ends_early {
        string range $text 0 [string first " 9.00000000e-06" $text]-1
    }]
    lassign [measure_run $folder] status output message
    list $status $message
} -result {1 {osc_measure: osc_wave.dat ends at 8.999e-06 s, before the stop time 10.7u}}

test osc-bench-garbled {a garbled value inside the run} -body {
    set folder [changed_run garbled {
        string map {" 5.00000000e-06 " " 5.00000000e-06x"} $text
    }]
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: */garbled/osc_wave.dat line 5001 is not a time and 3 values: *" $message]
} -result {1 1}

test osc-bench-no-tran {run.sp without a tran line} -body {
    set folder [file join $scratch no_tran]
    file mkdir $folder
    file copy -force [file join $scratch growth osc_wave.dat] $folder
    set deck [apasizer::ngspice::read_file [file join $scratch growth run.sp]]
    apasizer::ngspice::write_file [file join $folder run.sp] [regsub -line {^tran .*$} $deck {op}]
    lassign [measure_run $folder] status output message
    list $status [string match "osc_measure: */no_tran/run.sp has no tran line" $message]
} -result {1 1}

test osc-bench-vdd-not-number {--vdd 1.8V} -body {
    lassign [measure --sizing $sizing_file --dir [file join $scratch growth] --vdd 1.8V] status output message
    list $status $message
} -result {1 {osc_measure: supply '1.8V' is not a positive number}}

test osc-bench-en-never-rises {EN held low} -body {
    set folder [write_run en_low [wave $stop {growth $t 2.9e-6} {expr {-290e-6}} {expr 0.0}] $stop_text]
    lassign [measure_run $folder] status output message
    list $status $message
} -result {1 {osc_measure: EN never rises through 0.9 V}}

cleanupTests
