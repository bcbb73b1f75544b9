# pass and miss rules of the regulator studies, on made-up figures without simulation
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

# the studies' procs only; their main parts need ngspice and the kit
set ::study_procs_only 1
source [file join $root studies regulator_mismatch.tcl]
source [file join $root studies regulator_faults.tcl]

# a started run with figures inside every limit, changed by pairs of key and value
proc running {args} {
    dict merge {started 1 t_start 1.8e-6 frequency 9.6e6 thd_pct 2.0 hd2_pct 1.8 amplitude_a 0.021} $args
}

# mismatch samples

test study-sample-pass {a sample inside every limit passes} -body {
    mismatch::misses [running]
} -result {}

test study-sample-startup-edge {start-up of 4.99 us passes and 5.01 us misses} -body {
    list [mismatch::misses [running t_start 4.99e-6]] [mismatch::misses [running t_start 5.01e-6]]
} -result {{} {{start-up 5.01 us}}}

test study-sample-thd-edge {THD of 4.9% passes and 5.1% misses} -body {
    list [mismatch::misses [running thd_pct 4.9]] [mismatch::misses [running thd_pct 5.1]]
} -result {{} {{THD 5.10%}}}

test study-sample-both {a late start and a high THD are both named} -body {
    mismatch::misses [running t_start 5.01e-6 thd_pct 5.1]
} -result {{start-up 5.01 us} {THD 5.10%}}

test study-sample-no-start {a sample that never starts misses, with no THD to read} -body {
    mismatch::misses {started 0 t_start 12.6e-6 cycles 3}
} -result {{no start}}

test study-sample-missing-thd {a started sample without a THD cannot pass} -body {
    mismatch::misses [dict remove [running] thd_pct]
} -returnCodes error -result {no thd_pct}

test study-sample-garbled-startup {a garbled start-up time cannot pass} -body {
    mismatch::misses [running t_start 1.8e-6us]
} -returnCodes error -result {t_start '1.8e-6us' is not a number}

test study-sample-nan-thd {a THD of nan cannot pass} -body {
    mismatch::misses [running thd_pct nan]
} -returnCodes error -result {thd_pct 'nan' is not a number}

test study-sample-garbled-started {a started flag other than 0 or 1 cannot pass} -body {
    mismatch::misses [running started yes]
} -returnCodes error -result {started 'yes' is not a number}

test study-sample-missing-started {a result without its started flag cannot pass} -body {
    mismatch::misses [dict remove [running] started]
} -returnCodes error -result {no started}

test study-sample-unread {a sample whose run could not be read is a miss} -body {
    list [mismatch::verdict {error {run study_mismatch_tt_s3: no value for idd_run}}] \
        [string match "miss (not judged: *" [mismatch::verdict [running thd_pct 5.1x]]] \
        [mismatch::verdict [running]]
} -result {{miss (not read: run study_mismatch_tt_s3: no value for idd_run)} 1 pass}

# worst values, in both orders

test study-worst-startup-order {the later start-up is worst whichever sample comes first} -body {
    set early [running t_start 4.99e-6]
    set late [running t_start 5.01e-6]
    list [mismatch::worst_startup [dict create s1 $early s2 $late]] \
        [mismatch::worst_startup [dict create s2 $late s1 $early]]
} -result {{s2 5.01e-6} {s2 5.01e-6}}

test study-worst-startup-no-start {a sample that never started is worst, before or after a late one} -body {
    set late [running t_start 4.99e-6]
    set silent {started 0 t_start 3e-6}
    list [lindex [mismatch::worst_startup [dict create s1 $late s2 $silent]] 0] \
        [lindex [mismatch::worst_startup [dict create s2 $silent s1 $late]] 0]
} -result {s2 s2}

test study-worst-thd-order {the higher THD is worst whichever sample comes first} -body {
    set low [running thd_pct 4.9]
    set high [running thd_pct 5.1]
    list [mismatch::worst_thd [dict create s1 $low s2 $high]] \
        [mismatch::worst_thd [dict create s2 $high s1 $low]]
} -result {{s2 5.1} {s2 5.1}}

test study-worst-thd-skips-silent {a sample that never started has no THD and is left out} -body {
    mismatch::worst_thd [dict create s1 [running thd_pct 4.9] s2 {started 0 t_start 12.6e-6}]
} -result {s1 4.9}

test study-worst-garbled {a garbled figure stops the worst-value search} -body {
    list [catch {mismatch::worst_startup [dict create s1 [running] s2 [running t_start {}]]}] \
        [catch {mismatch::worst_thd [dict create s1 [running thd_pct 5.1] s2 [running thd_pct 4,9]]}] \
        [catch {mismatch::worst_startup {}}]
} -result {1 1 1}

test study-mismatch-differ {runs differ when one figure moves by more than 1e-4} -body {
    list [mismatch::differ [running] [running]] \
        [mismatch::differ [running] [running frequency 9.601e6]] \
        [mismatch::differ [running] [running frequency 9.6009e6]]
} -result {0 1 0}

# faults

test study-fault-startup-edge {a fault that starts at 4.99 us survives and one at 5.01 us is caught} -body {
    list [faults::caught [running t_start 4.99e-6] ff_cold] [faults::caught [running t_start 5.01e-6] ff_cold]
} -result {{} {{start-up 5.01 us}}}

test study-fault-typical-edge {at tt 8.99 MHz is caught and 9.01 MHz survives} -body {
    list [faults::caught [running frequency 8.99e6] tt] [faults::caught [running frequency 9.01e6] tt]
} -result {{{8.990 MHz outside 9 to 11 MHz}} {}}

test study-fault-typical-high {at tt 11.01 MHz is caught} -body {
    faults::caught [running frequency 11.01e6] tt
} -result {{11.010 MHz outside 9 to 11 MHz}}

test study-fault-corner-edge {away from tt 8.99 MHz survives, 12.99 MHz survives and 13.01 MHz is caught} -body {
    list [faults::caught [running frequency 8.99e6] ss_cold] [faults::caught [running frequency 12.99e6] ff_hot_rc_low] \
        [faults::caught [running frequency 13.01e6] ff_hot_rc_low]
} -result {{} {} {{13.010 MHz outside 7 to 13 MHz}}}

test study-fault-no-start {a fault that stops the oscillator is caught} -body {
    faults::caught {started 0 t_start 12.6e-6 cycles 0} tt
} -result {{no start}}

test study-fault-missing-frequency {a started run without a frequency is neither caught nor survived} -body {
    faults::caught [dict remove [running] frequency] tt
} -returnCodes error -result {no frequency}

test study-fault-garbled {garbled figures are neither caught nor survived} -body {
    list [catch {faults::caught [running frequency 9.6MHz] tt}] [catch {faults::caught [running t_start -] tt}] \
        [catch {faults::caught [running started 2] tt}]
} -result {1 1 1}

test study-fault-unread {a run that could not be read is not judged} -body {
    list [lindex [faults::verdict {error {run study_fault_tail_half_width_tt: ngspice failed}} tt] 0] \
        [lindex [faults::verdict [running frequency inf] tt] 0] \
        [lindex [faults::verdict [running] tt] 0]
} -result {unread unread survives}

test study-fault-survivors-order {surviving corners are found whichever comes first} -body {
    set survive [running]
    set stop {started 0 t_start 12.6e-6}
    list [faults::survivors [dict create tt $stop ff_cold $survive]] \
        [faults::survivors [dict create ff_cold $survive tt $stop]]
} -result {ff_cold ff_cold}

test study-fault-survivors-garbled {a garbled corner stops the survivor search} -body {
    faults::survivors [dict create tt {started 0 t_start 12.6e-6} ff_cold [running frequency {}]]
} -returnCodes error -result {frequency '' is not a number}

# the patches apply to a copy of the committed sizing file and plant the intended counts

set scratch [file join $root build tests studies]
file delete -force $scratch
file mkdir $scratch

test study-patches-apply {both sizing patches apply and change exactly their one line} -body {
    set planted {}
    foreach name {tail_half_width r1_too_few_segments} {
        set copy [file join $scratch $name]
        file mkdir [file join $copy design]
        file copy -force [file join $root design vdiba_osc.size] [file join $copy design vdiba_osc.size]
        exec patch -s -p1 -d $copy -i [file join $root tests faults $name.patch]
        lappend planted [faults::changed_lines [file join $root design vdiba_osc.size] \
            [file join $copy design vdiba_osc.size]]
    }
    set planted
} -result {{{tail {model nfet_01v8 l 1 wf 5 fingers 16}}} {{r1 1}}}

test study-patch-header {each sizing patch says first that it is a deliberate test bug} -body {
    lmap name {tail_half_width r1_too_few_segments} {
        string match "Deliberate test bug: *" \
            [lindex [split [apasizer::ngspice::read_file [file join $root tests faults $name.patch]] \n] 0]
    }
} -result {1 1}

# shared parts of the studies
test study-path-usage {two arguments are a usage error} -body {
    ::study::sizing_path $root regulator_faults.tcl {one two}
} -returnCodes error -match glob -result {usage: tclsh studies/regulator_faults.tcl*}

test study-path-named {a named sizing file is taken as given, made absolute} -body {
    expr {[::study::sizing_path $root regulator_faults.tcl {design/vdiba_osc.size}] eq [file normalize design/vdiba_osc.size]}
} -result 1

test study-first-line {the first line names the command run and the sizing file} -body {
    ::study::first_line $root regulator_faults.tcl [file join $root design vdiba_osc.size]
} -match glob -result {Generated by studies/regulator_faults.tcl, run as `tclsh studies/regulator_faults.tcl design/vdiba_osc.size` on the sizing file design/vdiba_osc.size (sha256 *...), with ngspice-*. Do not edit.}

test study-first-line-missing {a missing sizing file fails the first line} -body {
    ::study::first_line $root regulator_faults.tcl [file join $root build tests no_such.size]
} -returnCodes error -match glob -result {*}

cleanupTests
