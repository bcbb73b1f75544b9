# gm/ID tables: direct operating points, weak inversion, lookup and table reading
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set tables [file join $root build gmid]
set devices {nfet_01v8 nfet_01v8_lvt pfet_01v8}
set synthetic [file join $root tests cases gmid_synthetic.tsv]
set scratch [file join $root build tests gmid]
file delete -force $scratch
file mkdir $scratch

# copy of a table with its lines passed through a script
proc edited {name source script} {
    set lines [split [string trimright [apasizer::ngspice::read_file $source] \n] \n]
    set lines [apply [list lines $script] $lines]
    apasizer::ngspice::write_file [file join $::scratch $name] "[join $lines \n]\n"
}

# Direct operating points at the lookup's bias for every length of one device at tt, 27 C:
# drain current from the source, gm from the op and from +-1 mV, gds from +-5 mV,
# and Cgg and Cgd from the gate current of a 1 MHz AC run
set step_vgs 0.001
set step_vds 0.005
proc direct_deck {device points} {
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set model sky130_fd_pr__$device
    set lines [list [apasizer::ngspice::corner_header tt 1.8 27]]
    set lets {}
    set acs {}
    set index 0
    foreach point $points {
        lassign $point length width vgs
        incr index
        foreach {tag dvg dvd ac_gate ac_drain} [list \
                n 0 0 0 0  gp $::step_vgs 0 0 0  gm -$::step_vgs 0 0 0 \
                dp 0 $::step_vds 0 0  dm 0 -$::step_vds 0 0  ag 0 0 1 0  ad 0 0 0 1] {
            set gate [expr {$sign * ($vgs + $dvg)}]
            set drain [expr {$sign * (0.9 + $dvd)}]
            lappend lines "vg$tag$index g$tag$index 0 dc $gate ac $ac_gate"
            lappend lines "vd$tag$index d$tag$index 0 dc $drain ac $ac_drain"
            lappend lines "x$tag$index d$tag$index g$tag$index 0 0 $model L=$length W=$width nf=1"
        }
        foreach tag {n gp gm dp dm} {
            lappend lets "let i${tag}_$index = abs(i(vd$tag$index))"
        }
        lappend lets "let gmop_$index = abs(@m.xn$index.m$model\[gm\])"
        lappend lets "let vth_$index = abs(@m.xn$index.m$model\[vth\])"
        lappend acs "let cgg_$index = abs(imag(i(vgag$index))) / (2 * pi * 1e6)"
        lappend acs "let cgd_$index = abs(imag(i(vgad$index))) / (2 * pi * 1e6)"
    }
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        lappend names in_$i igp_$i igm_$i idp_$i idm_$i gmop_$i vth_$i
    }
    set ac_names {}
    for {set i 1} {$i <= $index} {incr i} {
        lappend ac_names cgg_$i cgd_$i
    }
    lappend lines .control op {*}$lets "print [join $names]" \
        "ac lin 1 1e6 1e6" {*}$acs "print [join $ac_names]" .endc .end
    return [join $lines \n]
}

set direct [dict create]
foreach device $devices {
    set lengths [dict get [apasizer::gmid::units] $device lengths]
    set points {}
    set found {}
    foreach length $lengths {
        if {[catch {apasizer::gmid::lookup sky130A $device tt 27 $length 2 12} looked]} {
            break
        }
        lappend found $looked
        lappend points [list $length 2 [dict get $looked vgs]]
    }
    if {[llength $found] == [llength $lengths]} {
        catch {apasizer::ngspice::run gmid_direct_$device [direct_deck $device $points] {}} figures
        dict set direct $device [list $found $figures]
    } else {
        dict set direct $device [list {} "no lookup: $looked"]
    }
}

# one figure of the direct run, or an error that shows why there is none
proc direct_figure {device name index} {
    lassign [dict get $::direct $device] found figures
    if {![dict exists $figures $name]} {
        error "no direct figure $name for $device: $figures"
    }
    return [lindex [dict get $figures $name] $index]
}

foreach device $devices {
    set index 0
    foreach length [dict get [apasizer::gmid::units] $device lengths] {
        set number [expr {$index + 1}]
        test gmid-direct-$device-L$length "gm/ID 12 at L=$length: table and a direct op agree within 1%" -body {
            set looked [lindex [dict get $direct $device] 0 $index]
            set id [direct_figure $device in_$number 0]
            set gm_op [direct_figure $device gmop_$number 0]
            set gm_step [expr {([direct_figure $device igp_$number 0] \
                - [direct_figure $device igm_$number 0]) / (2 * $step_vgs)}]
            list [near [expr {$gm_op / $id}] 12 0.01] \
                [near [expr {$gm_step / $id}] 12 0.01] \
                [near [expr {$id / 2.0}] [dict get $looked id_per_w] 0.01]
        } -result {1 1 1}

        test gmid-second-$device-L$length "gds from +-5 mV, Cgg and Cgd from AC at L=$length within 2%" -body {
            set looked [lindex [dict get $direct $device] 0 $index]
            set id [direct_figure $device in_$number 0]
            set gds [expr {([direct_figure $device idp_$number 0] \
                - [direct_figure $device idm_$number 0]) / (2 * $step_vds)}]
            list [near [expr {$gds / $id}] [dict get $looked gds_id] 0.02] \
                [near [expr {[direct_figure $device cgg_$number 0] / 2.0}] \
                    [dict get $looked cgg_per_w] 0.02] \
                [near [expr {[direct_figure $device cgd_$number 0] / 2.0}] \
                    [dict get $looked cgd_per_w] 0.02] \
                [near [direct_figure $device vth_$number 0] [dict get $looked vth] 0.01]
        } -result {1 1 1 1}
        incr index
    }
}

# Weak inversion: gm/ID two tenths of a volt below VTH against 1/(n UT), with n from the
# slope of the table's own current between 0.25 and 0.15 V below VTH, UT at the table's temperature
proc weak_inversion {table key} {
    set curve [dict get $table curves $key]
    set vgs [dict get $curve vgs]
    set current [dict get $curve id_per_w]
    set ratio [dict get $curve gm_id]
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set vth [lindex [dict get $curve vth] 0]
    set low [expr {int(round(($vth - 0.25 - [lindex $vgs 0]) / $step))}]
    set high [expr {int(round(($vth - 0.15 - [lindex $vgs 0]) / $step))}]
    set middle [expr {($low + $high) / 2}]
    if {$low < 0} {
        error "VTH $vth is too near the start of the sweep"
    }
    set slope [expr {([lindex $vgs $high] - [lindex $vgs $low]) \
        / log10([lindex $current $high] / [lindex $current $low])}]
    set thermal [expr {1.380649e-23 * ([dict get $table temp] + 273.15) / 1.602176634e-19}]
    set n [expr {$slope / ($thermal * log(10))}]
    return [list $n [lindex $ratio $middle] [expr {1 / ($n * $thermal)}]]
}

foreach device $devices {
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            test gmid-weak-$device-$corner-$temp "weak-inversion gm/ID within 10% of 1/(n UT)" -body {
                set table [apasizer::gmid::read_table \
                    [apasizer::gmid::table_path $tables $device $corner $temp]]
                set misses {}
                dict for {key curve} [dict get $table curves] {
                    lassign [weak_inversion $table $key] n ratio hand
                    if {![near $ratio $hand 0.10] || $n < 1} {
                        lappend misses [list $key $n $ratio $hand]
                    }
                }
                set misses
            } -result {}
        }
    }
}

# The table's temperature shows in VTH, which falls by 0.3 to 3 mV/K, and in the NMOS
# slope factor, which stays within 10% from -40 to 125 C
foreach device $devices {
    foreach corner {tt ss ff sf fs} {
        test gmid-temperature-$device-$corner "VTH falls with the table's temperature" -body {
            set misses {}
            set cold [apasizer::gmid::read_table [apasizer::gmid::table_path $tables $device $corner -40]]
            set hot [apasizer::gmid::read_table [apasizer::gmid::table_path $tables $device $corner 125]]
            dict for {key curve} [dict get $cold curves] {
                set fall [expr {([lindex [dict get $curve vth] 0] \
                    - [lindex [dict get $hot curves $key vth] 0]) / 165.0 * 1000}]
                if {$fall < 0.3 || $fall > 3} {
                    lappend misses [list $key $fall]
                }
                if {[string match nfet_* $device]} {
                    set n_cold [lindex [weak_inversion $cold $key] 0]
                    set n_hot [lindex [weak_inversion $hot $key] 0]
                    if {![near $n_hot $n_cold 0.10]} {
                        lappend misses [list $key n $n_cold $n_hot]
                    }
                }
            }
            set misses
        } -result {}
    }
}

# VTH against a second definition: the constant-current threshold, where ID = 0.1 uA W/L
proc current_threshold {curve length} {
    set target [expr {1e-7 / $length}]
    set vgs [dict get $curve vgs]
    set current [dict get $curve id_per_w]
    for {set i [apasizer::gmid::peak [dict get $curve gm_id]]} {$i < [llength $current] - 1} {incr i} {
        set low [lindex $current $i]
        set high [lindex $current $i+1]
        if {$low <= $target && $high > $target} {
            set fraction [expr {log($target / $low) / log($high / $low)}]
            return [expr {[lindex $vgs $i] + $fraction * ([lindex $vgs $i+1] - [lindex $vgs $i])}]
        }
    }
    error "the current never reaches $target A/um"
}

foreach device $devices {
    test gmid-threshold-$device "VTH within 0.1 V of the constant-current threshold in every table" -body {
        set misses {}
        foreach corner {tt ss ff sf fs} {
            foreach temp {-40 27 125} {
                set table [apasizer::gmid::read_table \
                    [apasizer::gmid::table_path $tables $device $corner $temp]]
                dict for {key curve} [dict get $table curves] {
                    set threshold [current_threshold $curve [lindex $key 0]]
                    set vth [lindex [dict get $curve vth] 0]
                    if {abs($vth - $threshold) > 0.1} {
                        lappend misses [list $corner $temp $key $vth $threshold]
                    }
                }
            }
        }
        set misses
    } -result {}
}

test gmid-header {the first line names the generator and the ngspice version} -body {
    set first [lindex [split [apasizer::ngspice::read_file \
        [apasizer::gmid::table_path $tables nfet_01v8 tt 27]] \n] 0]
    regexp {written by bin/apasizer gmid \(lib/apasizer/gmid.tcl\) with ngspice-[0-9]+} $first
} -result 1

test gmid-every-table {make built one table for each of 3 devices, 5 corners and 3 temperatures} -body {
    set missing {}
    set count 0
    foreach device $apasizer::gmid::devices {
        foreach corner $apasizer::gmid::corners {
            foreach temp $apasizer::gmid::temperatures {
                set path [apasizer::gmid::table_path $tables $device $corner $temp]
                if {[catch {apasizer::gmid::read_table $path} message]} {
                    lappend missing $message
                } else {
                    incr count
                }
            }
        }
    }
    list [lsort $apasizer::gmid::devices] $count $missing
} -result {{nfet_01v8 nfet_01v8_lvt pfet_01v8} 45 {}}

# The lvt tables must hold the lvt model, not a second copy of nfet_01v8
test gmid-lvt-threshold {nfet_01v8_lvt's VTH is 0.05 to 0.15 V under nfet_01v8's in every table and curve} -body {
    set misses {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            set regular [apasizer::gmid::read_table [apasizer::gmid::table_path $tables nfet_01v8 $corner $temp]]
            set low [apasizer::gmid::read_table [apasizer::gmid::table_path $tables nfet_01v8_lvt $corner $temp]]
            dict for {key curve} [dict get $regular curves] {
                set shift [expr {[lindex [dict get $curve vth] 0] - [lindex [dict get $low curves $key vth] 0]}]
                if {$shift < 0.05 || $shift > 0.15} {
                    lappend misses [list $corner $temp $key $shift]
                }
            }
        }
    }
    set misses
} -result {}

# lookup ends, on the real table: the peak of gm/ID and its value at the top of the sweep
test gmid-real-ends {just inside each end of the real table's range passes, just outside fails} -body {
    set table [apasizer::gmid::read_table [apasizer::gmid::table_path $tables nfet_01v8 tt 27]]
    set ratios [dict get $table curves {1.0 2.0} gm_id]
    set top [tcl::mathfunc::max {*}$ratios]
    set bottom [lindex $ratios end]
    list [catch {apasizer::gmid::lookup_table $table 1 2 [expr {$top * (1 - 1e-9)}]}] \
        [catch {apasizer::gmid::lookup_table $table 1 2 [expr {$top * (1 + 1e-9)}]}] \
        [catch {apasizer::gmid::lookup_table $table 1 2 [expr {$bottom * (1 + 1e-9)}]}] \
        [catch {apasizer::gmid::lookup_table $table 1 2 [expr {$bottom * (1 - 1e-9)}]}]
} -result {0 1 0 1}

test gmid-peak-first {the gm/ID peak is found when it comes first} -body {
    apasizer::gmid::peak {25 20 22 3}
} -result 0

test gmid-peak-last {the gm/ID peak is found when it comes last} -body {
    apasizer::gmid::peak {3 22 20 25}
} -result 3

# lookup on made-up rows
proc looked {table gm_id {length 1}} {
    set result [apasizer::gmid::lookup_table $table $length 2 $gm_id]
    lmap column {id_per_w gds_id cgg_per_w cgd_per_w vgs vth} {
        format %.6g [dict get $result $column]
    }
}

test gmid-lookup-between {half-way between unequal rows, rising and falling columns} -body {
    looked [apasizer::gmid::read_table $synthetic] 18.5
} -result {5.5e-10 0.15 4e-15 2.75e-16 0.25 0.505}

test gmid-lookup-reversed {rows written with VGS falling give the same values} -body {
    set path [edited reversed.tsv $synthetic {
        concat [lrange $lines 0 2] [lreverse [lrange $lines 3 end]]
    }]
    looked [apasizer::gmid::read_table $path] 18.5
} -result {5.5e-10 0.15 4e-15 2.75e-16 0.25 0.505}

test gmid-lookup-branch {a value also met below the peak is taken above it} -body {
    lindex [looked [apasizer::gmid::read_table $synthetic] 20] 4
} -result 0.228571

test gmid-lookup-top-inside {just under the peak is looked up} -body {
    lindex [looked [apasizer::gmid::read_table $synthetic] [expr {25 - 1e-9}]] 4
} -result 0.1

test gmid-lookup-top-outside {just over the peak is an error} -body {
    looked [apasizer::gmid::read_table $synthetic] [expr {25 + 1e-9}]
} -returnCodes error -match glob -result {gm/ID 25.000000001 is outside the table's range 4.0 to 25.0 for nfet_01v8 L=1 W=2 at tt, 27 C}

test gmid-lookup-bottom-inside {just over the top-of-sweep value is looked up} -body {
    lindex [looked [apasizer::gmid::read_table $synthetic] [expr {4 + 1e-9}]] 4
} -result 0.5

test gmid-lookup-bottom-outside {just under the top-of-sweep value is an error} -body {
    looked [apasizer::gmid::read_table $synthetic] [expr {4 - 1e-9}]
} -returnCodes error -match glob -result {gm/ID 3.999999999 is outside the table's range*}

test gmid-lookup-hump {a value met at three VGS is an error} -body {
    looked [apasizer::gmid::read_table $synthetic] 18.5 2
} -returnCodes error -result {gm/ID 18.5 is met at 3 values of VGS (0.0938, 0.1500, 0.2071 V) for nfet_01v8 L=2 W=2 at tt, 27 C}

test gmid-lookup-hump-clear {a value met once on a curve with a hump is looked up} -body {
    lindex [looked [apasizer::gmid::read_table $synthetic] 15 2] 4
} -result 0.257143

test gmid-lookup-length {a length the table does not hold is an error, not an interpolation} -body {
    looked [apasizer::gmid::read_table $synthetic] 15 1.5
} -returnCodes error -match glob -result {no curve for nfet_01v8 L=1.5 W=2 at tt, 27 C*}

test gmid-lookup-garbled-value {a gm/ID that is not a positive number is an error} -body {
    looked [apasizer::gmid::read_table $synthetic] 1O
} -returnCodes error -result {gm/ID '1O' is not a positive number}

test gmid-lookup-nokit {a kit that is not installed is an error that names it} -body {
    apasizer::gmid::lookup nokit nfet_01v8 tt 27 1 2 12
} -returnCodes error -match glob -result {kit nokit is not installed*}

test gmid-build-nokit {building for a kit that is not installed is an error that names it} -body {
    apasizer::gmid::build kit nokit out $scratch
} -returnCodes error -match glob -result {kit nokit is not installed*}

test gmid-lookup-other-kit {a table built for another kit is refused} -body {
    set folder [file join $scratch other]
    file mkdir $folder
    edited other/nfet_01v8_tt_27.tsv $synthetic {
        lset lines 1 [string map {"kit sky130A" "kit ihp-sg13g2"} [lindex $lines 1]]
        set lines
    }
    apasizer::gmid::lookup sky130A nfet_01v8 tt 27 1 2 12 $folder
} -returnCodes error -result {table for nfet_01v8 at tt, 27 C was built for kit ihp-sg13g2, not sky130A}

test gmid-lookup-misnamed {a table whose header names another corner is refused} -body {
    set folder [file join $scratch misnamed]
    file mkdir $folder
    edited misnamed/nfet_01v8_ss_27.tsv $synthetic {set lines}
    apasizer::gmid::lookup sky130A nfet_01v8 ss 27 1 2 12 $folder
} -returnCodes error -result {table for nfet_01v8 at ss, 27 C holds corner tt}

# the command line

test gmid-command-lookup {apasizer lookup prints name = value lines} -body {
    lassign [command lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --wf 2 --gm-id 12] code output
    list $code [regexp -line {^id_per_w = 2\.83[0-9]*e-6$} $output] [regexp -line {^vgs = 0\.730} $output]
} -result {0 1 1}

test gmid-command-required {apasizer lookup without --gm-id exits 2} -body {
    command lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --wf 2
} -result {2 {apasizer: lookup: --gm-id is required}}

test gmid-command-nokit {apasizer gmid for kit nokit exits 1 and names the kit} -body {
    lassign [command gmid --kit nokit --out $scratch] code output
    list $code [string match "apasizer: gmid: kit nokit is not installed*" $output]
} -result {1 1}

test gmid-command-unknown {apasizer gmid with an unknown option exits 2} -body {
    command gmid --corner tt
} -result {2 {apasizer: gmid: unknown option --corner}}

test gmid-command-subset {apasizer gmid builds one table equal to the one make built} -body {
    set folder [file join $scratch subset]
    lassign [command gmid --devices pfet_01v8 --corners fs --temps 125 --out $folder --jobs 1] code output
    list $code $output [string equal \
        [apasizer::ngspice::read_file [apasizer::gmid::table_path $folder pfet_01v8 fs 125]] \
        [apasizer::ngspice::read_file [apasizer::gmid::table_path $tables pfet_01v8 fs 125]]]
} -match glob -result {0 {gm/ID tables written: 1 in *subset} 1}

# reading tables back
test gmid-read-missing {a missing table fails with its path} -body {
    apasizer::gmid::read_table [file join $scratch none.tsv]
} -returnCodes error -match glob -result {missing gm/ID table */none.tsv (make builds the tables)}

test gmid-read-garbled-value {a value that is not a number fails with its line} -body {
    apasizer::gmid::read_table [edited garbled.tsv $synthetic {
        lset lines 6 [string map {1e-9 1e-9x} [lindex $lines 6]]
        set lines
    }]
} -returnCodes error -match glob -result {*garbled.tsv line 7: garbled value '1e-9x'}

test gmid-read-garbled-line {a line with a field missing fails with its line} -body {
    apasizer::gmid::read_table [edited short.tsv $synthetic {
        lset lines 4 [join [lrange [split [lindex $lines 4] \t] 0 end-1] \t]
        set lines
    }]
} -returnCodes error -match glob -result {*short.tsv line 5: garbled line*}

test gmid-read-truncated {a table cut short fails and names the short curve} -body {
    apasizer::gmid::read_table [edited truncated.tsv $synthetic {lrange $lines 0 end-2}]
} -returnCodes error -match glob -result {truncated gm/ID table *truncated.tsv: L=2 W=2 has 4 of 6 rows}

test gmid-read-truncated-real {a built table cut short fails} -body {
    apasizer::gmid::read_table [edited real.tsv \
        [apasizer::gmid::table_path $tables pfet_01v8 ff 125] {lrange $lines 0 end-100}]
} -returnCodes error -match glob -result {truncated gm/ID table *real.tsv: L=4 W=6 has 261 of 361 rows}

test gmid-read-header {a header without the sweep's point count fails} -body {
    apasizer::gmid::read_table [edited header.tsv $synthetic {
        lset lines 1 [string map {"points 6 " ""} [lindex $lines 1]]
        set lines
    }]
} -returnCodes error -match glob -result {*header.tsv line 2: header has no points}

test gmid-read-columns {a table with its columns swapped fails} -body {
    apasizer::gmid::read_table [edited columns.tsv $synthetic {
        lset lines 2 [string map {gm_id gds_id gds_id gm_id} [lindex $lines 2]]
        set lines
    }]
} -returnCodes error -match glob -result {*columns.tsv line 3: columns are not*}

# sweep output read back from a run folder
proc curve_file {name rows} {
    set header "v-sweep vgs [join [lmap figure {id gm gds cgg cgso cgdo cgbo cgd vth} {string cat $figure _1}]]"
    apasizer::ngspice::write_file [file join $::scratch $name] "$header\n[join $rows \n]\n"
}
set good_row {0.1 0.1 1e-9 2e-8 1e-10 1e-15 1e-16 1e-16 1e-20 -1e-18 0.6}

test gmid-curve-good {a well-formed sweep row is read} -body {
    expr {[dict get [lindex [apasizer::gmid::read_curve probe [curve_file good.dat [list $good_row]] 1] 0] gm] == 2e-8}
} -result 1

test gmid-curve-nan {a value that is not finite is an error that names the run} -body {
    apasizer::gmid::read_curve probe [curve_file nan.dat [list [lreplace $good_row 3 3 nan]]] 1
} -returnCodes error -match glob -result {run probe: value 'nan' is not finite on line 2 of *nan.dat}

test gmid-curve-short {a row with a value missing is an error that names the run} -body {
    apasizer::gmid::read_curve probe [curve_file short.dat [list [lrange $good_row 0 end-1]]] 1
} -returnCodes error -match glob -result {run probe: unparsed line 2 of *short.dat*}

test gmid-curve-header {a sweep file with other vectors is an error that names the run} -body {
    apasizer::gmid::read_curve probe [curve_file good.dat [list $good_row]] 2
} -returnCodes error -match glob -result {run probe: *good.dat has header*}

test gmid-curve-current {a drain current that is not positive is an error} -body {
    apasizer::gmid::read_curve probe [curve_file zero.dat [list [lreplace $good_row 2 2 0]]] 1
} -returnCodes error -match glob -result {run probe: drain current 0.0 A is not positive*}

test gmid-curve-missing {a sweep file that was not written is an error} -body {
    apasizer::gmid::read_curve probe [file join $scratch absent.dat] 1
} -returnCodes error -match glob -result {run probe: missing file *absent.dat}

# parallel runs
set plain "* plain\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"x = 1\"\n"
test gmid-parallel-good {two runs in parallel return their figures} -body {
    set results [apasizer::ngspice::run_parallel [list \
        probe_one "$plain.endc\n.end\n" x probe_two "$plain.endc\n.end\n" x] 2]
    list [dict get $results probe_one x] [dict get $results probe_two x]
} -result {1.0 1.0}

test gmid-parallel-exit {a run that exits non-zero is an error that names it} -body {
    apasizer::ngspice::run_parallel [list \
        probe_good "$plain.endc\n.end\n" x probe_exit "${plain}quit 3\n.endc\n.end\n" x] 2
} -returnCodes error -match glob -result {run probe_exit: ngspice failed (*non-zero exit*}

test gmid-parallel-missing {a run without a wanted figure is an error that names it} -body {
    apasizer::ngspice::run_parallel [list probe_short "$plain.endc\n.end\n" y] 1
} -returnCodes error -match glob -result {run probe_short: no value for y*}

test gmid-parallel-unparsed {a run with an unparsed figure line is an error that names it} -body {
    apasizer::ngspice::run_parallel [list probe_nan "$plain echo \"y = nan\"\n.endc\n.end\n" x] 1
} -returnCodes error -match glob -result {run probe_nan: unparsed line: y = nan*}

test gmid-units-missing-key {a unit library entry without finger widths is an error} -body {
    apasizer::gmid::units [apasizer::ngspice::write_file [file join $scratch units.tcl] "nfet_01v8 {lengths {1 2}}\n"]
} -returnCodes error -match glob -result {unit library *units.tcl: nfet_01v8 has no finger_widths}

test gmid-units-garbled {a unit library length that is not a positive number is an error} -body {
    apasizer::gmid::units [apasizer::ngspice::write_file [file join $scratch units.tcl] \
        "nfet_01v8 {lengths {1 -2} finger_widths 2}\n"]
} -returnCodes error -match glob -result {unit library *: nfet_01v8 has lengths entry '-2'}

cleanupTests
