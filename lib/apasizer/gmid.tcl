# gm/ID tables: VGS sweeps of the kit's transistors, their tables and the lookup

namespace eval ::apasizer::gmid {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8}
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable vds 0.9
    variable vgs_max 1.8
    variable vgs_step 0.005
    variable columns {l wf vgs id_per_w gm_id gds_id cgg_per_w cgd_per_w vth}
    variable raw {vgs id gm gds cgg cgso cgdo cgbo cgd vth}
    variable title "# gm/ID table"
    variable cache
    array set cache {}
}

proc ::apasizer::gmid::points {} {
    variable vgs_max
    variable vgs_step
    return [expr {int(round($vgs_max / $vgs_step)) + 1}]
}

proc ::apasizer::gmid::is_positive {text} {
    return [expr {[::apasizer::ngspice::is_number $text] && $text > 0}]
}

# Unit library: device -> {lengths {...} finger_widths {...}}, in um
proc ::apasizer::gmid::units {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root design units.tcl]
    }
    set body [::apasizer::ngspice::read_dictionary $path]
    if {[catch {dict size $body}]} {
        error "unit library $path is not a dictionary"
    }
    foreach {device entry} $body {
        foreach key {lengths finger_widths} {
            if {[catch {dict get $entry $key} values] || [llength $values] == 0} {
                error "unit library $path: $device has no $key"
            }
            foreach value $values {
                if {![is_positive $value]} {
                    error "unit library $path: $device has $key entry '$value'"
                }
            }
        }
    }
    return $body
}

proc ::apasizer::gmid::check_device {device} {
    variable devices
    if {$device ni $devices} {
        error "no gm/ID sweep for device '$device' (tables exist for [join $devices {, }])"
    }
}

proc ::apasizer::gmid::run_name {device corner temp} {
    return "gmid_${device}_${corner}_$temp"
}

proc ::apasizer::gmid::table_path {folder device corner temp} {
    return [file join $folder "${device}_${corner}_$temp.tsv"]
}

# Curves of one table, in the order of the deck's instances
proc ::apasizer::gmid::curves {device units} {
    set curves {}
    foreach length [dict get $units $device lengths] {
        foreach width [dict get $units $device finger_widths] {
            lappend curves [list $length $width]
        }
    }
    return $curves
}

# Sweep deck: one instance per curve, gate swept with VDS 0.9 V and body on source.
# The PMOS is swept with negative voltages and its figures are written as magnitudes.
proc ::apasizer::gmid::sweep_deck {kit device corner temp units} {
    variable vds
    variable vgs_max
    variable vgs_step
    variable raw
    set folder [::apasizer::ngspice::folder [run_name $device $corner $temp]]
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set model "sky130_fd_pr__$device"

    set lines [list "* gm/ID sweep of $device at $corner, $temp C" \
        {*}[::apasizer::ngspice::passive_section [::apasizer::ngspice::kit_library $kit] $corner typ typ] \
        ".temp $temp" \
        "vd d 0 [expr {$sign * $vds}]" \
        "vg g 0 0"]
    set index 0
    foreach curve [curves $device $units] {
        lassign $curve length width
        incr index
        lappend lines "x$index d g 0 0 $model L=$length W=$width nf=1"
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    set saved {v(g)}
    for {set i 1} {$i <= $index} {incr i} {
        foreach name [lrange $raw 1 end] {
            lappend saved "@m.x$i.m$model\[$name\]"
        }
    }
    lappend lines "save $saved"
    lappend lines [format "dc vg 0 %g %g" [expr {$sign * $vgs_max}] [expr {$sign * $vgs_step}]]
    lappend lines "let vgs = abs(v(g))"
    for {set i 1} {$i <= $index} {incr i} {
        set vectors vgs
        foreach name [lrange $raw 1 end] {
            set value "@m.x$i.m$model\[$name\]"
            if {$name in {id gm gds vth}} {
                set value "abs($value)"
            }
            lappend lines "let ${name}_$i = $value"
            lappend vectors ${name}_$i
        }
        lappend lines "wrdata [file join $folder curve_$i.dat] $vectors"
    }
    lappend lines "let points = length(vgs)" {echo "sweep_points = $&points"} .endc .end
    return [join $lines \n]
}

# Rows of one curve file: list of dicts of the raw figures
proc ::apasizer::gmid::read_curve {name path index} {
    variable raw
    if {[catch {::apasizer::ngspice::read_file $path} text]} {
        error "run $name: $text"
    }
    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    set expected [concat v-sweep vgs [lmap figure [lrange $raw 1 end] {string cat $figure _ $index}]]
    if {[regexp -all -inline {\S+} $header] ne $expected} {
        error "run $name: $path has header '$header', expected '$expected'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "run $name: unparsed line $number of $path: $line"
        }
        foreach field $fields {
            if {![::apasizer::ngspice::is_number $field]} {
                error "run $name: value '$field' is not finite on line $number of $path"
            }
        }
        set row [dict create]
        foreach figure $raw field [lrange $fields 1 end] {
            dict set row $figure [expr {double($field)}]
        }
        if {[dict get $row id] <= 0} {
            error "run $name: drain current [dict get $row id] A is not positive on line $number of $path"
        }
        lappend rows $row
    }
    return $rows
}

# Table rows of one curve from its raw figures; widths in um, currents per um, capacitances per um
proc ::apasizer::gmid::table_rows {length width rows} {
    set table {}
    foreach row $rows {
        dict with row {
            lappend table [list $length $width \
                [format %.4f $vgs] \
                [format %.7g [expr {$id / $width}]] \
                [format %.7g [expr {$gm / $id}]] \
                [format %.7g [expr {$gds / $id}]] \
                [format %.7g [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}]] \
                [format %.7g [expr {($cgdo - $cgd) / $width}]] \
                [format %.6f $vth]]
        }
    }
    return $table
}

proc ::apasizer::gmid::header {kit device corner temp units} {
    variable vds
    variable title
    variable columns
    set info [dict create kit $kit device $device corner $corner temp $temp vds $vds \
        points [points] lengths [dict get $units $device lengths] \
        finger_widths [dict get $units $device finger_widths]]
    return [list \
        "$title written by bin/apasizer gmid (lib/apasizer/gmid.tcl) with [::apasizer::ngspice::version]" \
        "# $info" \
        [join $columns \t]]
}

# Table text of one finished sweep
proc ::apasizer::gmid::table_text {kit device corner temp units figures} {
    set name [run_name $device $corner $temp]
    set folder [::apasizer::ngspice::folder $name]
    set swept [dict get $figures sweep_points]
    if {[llength $swept] != 1 || $swept != [points]} {
        error "run $name: swept $swept points, expected [points]"
    }
    set lines [header $kit $device $corner $temp $units]
    set index 0
    foreach curve [curves $device $units] {
        lassign $curve length width
        incr index
        set rows [read_curve $name [file join $folder curve_$index.dat] $index]
        if {[llength $rows] != [points]} {
            error "run $name: curve_$index.dat has [llength $rows] rows, expected [points]"
        }
        foreach row [table_rows $length $width $rows] {
            lappend lines [join $row \t]
        }
    }
    return "[join $lines \n]\n"
}

# Every table, runs in parallel; a table is written whole or not at all
proc ::apasizer::gmid::build {args} {
    variable root
    set defaults [dict create kit [::apasizer::ngspice::default_kit] \
        out [file join $root build gmid] jobs 0 units "" devices $::apasizer::gmid::devices \
        corners $::apasizer::gmid::corners temps $::apasizer::gmid::temperatures]
    set options [dict merge $defaults $args]
    set kit [dict get $options kit]
    set out [dict get $options out]
    set devices [dict get $options devices]
    set corners [dict get $options corners]
    set temps [dict get $options temps]
    ::apasizer::ngspice::kit_library $kit
    set library [units [dict get $options units]]
    foreach device $devices {
        check_device $device
        if {![dict exists $library $device]} {
            error "unit library has no entry for $device"
        }
    }
    foreach corner $corners {
        if {$corner ni $::apasizer::gmid::corners} {
            error "unknown process corner '$corner'"
        }
    }
    foreach temp $temps {
        if {![::apasizer::ngspice::is_number $temp]} {
            error "temperature '$temp' is not a number"
        }
    }

    set batch {}
    set sweeps {}
    foreach device $devices {
        foreach corner $corners {
            foreach temp $temps {
                lappend batch [run_name $device $corner $temp] \
                    [sweep_deck $kit $device $corner $temp $library] sweep_points
                lappend sweeps [list $device $corner $temp]
            }
        }
    }
    set results [::apasizer::ngspice::run_parallel $batch [dict get $options jobs]]

    file mkdir $out
    set written {}
    foreach sweep $sweeps {
        lassign $sweep device corner temp
        set text [table_text $kit $device $corner $temp $library \
            [dict get $results [run_name $device $corner $temp]]]
        set path [table_path $out $device $corner $temp]
        file rename -force [::apasizer::ngspice::write_file $path.part $text] $path
        lappend written $path
    }
    return $written
}

# A table read back: dict with the header entries and curves "L W" -> column -> values.
# Curves are held with VGS rising, whichever order the file has.
proc ::apasizer::gmid::read_table {path} {
    variable columns
    variable title
    variable cache
    if {![file exists $path]} {
        error "missing gm/ID table $path (make builds the tables)"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists cache($path)] && [lindex $cache($path) 0] eq $stamp} {
        return [lindex $cache($path) 1]
    }

    set lines [split [string trimright [::apasizer::ngspice::read_file $path] \n] \n]
    if {![string match "$title *" [lindex $lines 0]]} {
        error "$path line 1: not a gm/ID table"
    }
    set info [string range [lindex $lines 1] 2 end]
    if {[string index [lindex $lines 1] 0] ne "#" || [catch {dict size $info}]} {
        error "$path line 2: garbled header"
    }
    foreach key {kit device corner temp vds points lengths finger_widths} {
        if {![dict exists $info $key]} {
            error "$path line 2: header has no $key"
        }
    }
    if {[lindex $lines 2] ne [join $columns \t]} {
        error "$path line 3: columns are not [join $columns {, }]"
    }

    set flat [dict create]
    set curves [dict create]
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: garbled line '$line'"
        }
        foreach field $fields {
            if {![::apasizer::ngspice::is_number $field]} {
                error "$path line $number: garbled value '$field'"
            }
        }
        set key [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
        foreach column [lrange $columns 2 end] field [lrange $fields 2 end] {
            dict lappend flat [list {*}$key $column] [expr {double($field)}]
        }
    }
    dict for {place values} $flat {
        dict set curves [lrange $place 0 1] [lindex $place 2] $values
    }

    set expected [dict get $info points]
    foreach length [dict get $info lengths] {
        foreach width [dict get $info finger_widths] {
            set key [list [expr {double($length)}] [expr {double($width)}]]
            if {![dict exists $curves $key]} {
                error "truncated gm/ID table $path: no rows for L=$length W=$width"
            }
            set count [llength [dict get $curves $key vgs]]
            if {$count != $expected} {
                error "truncated gm/ID table $path: L=$length W=$width has $count of $expected rows"
            }
            dict set curves $key [rising $path $key [dict get $curves $key]]
        }
    }
    set named [expr {[llength [dict get $info lengths]] * [llength [dict get $info finger_widths]]}]
    if {[dict size $curves] != $named} {
        error "$path: rows for a length or width that the header does not name"
    }
    dict set info curves $curves
    set cache($path) [list $stamp $info]
    return $info
}

# One curve's columns ordered by rising VGS; VGS must be strictly monotonic
proc ::apasizer::gmid::rising {path key curve} {
    set vgs [dict get $curve vgs]
    if {[lindex $vgs 0] > [lindex $vgs end]} {
        dict for {column values} $curve {
            dict set curve $column [lreverse $values]
        }
        set vgs [dict get $curve vgs]
    }
    foreach low [lrange $vgs 0 end-1] high [lrange $vgs 1 end] {
        if {$high <= $low} {
            error "$path: VGS of L=[lindex $key 0] W=[lindex $key 1] is not monotonic at $high V"
        }
    }
    return $curve
}

# Index of the gm/ID peak. Below it the drain current holds leakage and is no use for sizing.
proc ::apasizer::gmid::peak {ratios} {
    set peak 0
    set index 0
    foreach ratio $ratios {
        if {$ratio > [lindex $ratios $peak]} {
            set peak $index
        }
        incr index
    }
    return $peak
}

# Lookup in a table read back, at one length and finger width, by gm/ID.
# The pfet_01v8 model has a hump in gm/ID, most marked at -40 C, so a value can be met at
# more than one VGS above the peak. Such a value is refused rather than resolved silently.
proc ::apasizer::gmid::lookup_table {table length width gm_id} {
    set where "[dict get $table device] L=$length W=$width at [dict get $table corner], [dict get $table temp] C"
    if {![is_positive $gm_id]} {
        error "gm/ID '$gm_id' is not a positive number"
    }
    set key [list [expr {double($length)}] [expr {double($width)}]]
    if {![dict exists $table curves $key]} {
        error "no curve for $where: the table has lengths [dict get $table lengths]\
            and finger widths [dict get $table finger_widths]"
    }
    set curve [dict get $table curves $key]
    set ratios [dict get $curve gm_id]
    set first [peak $ratios]
    set branch [lrange $ratios $first end]
    set top [lindex $ratios $first]
    set bottom [tcl::mathfunc::min {*}$branch]
    if {[llength $branch] < 2 || $gm_id > $top || $gm_id < $bottom} {
        error "gm/ID $gm_id is outside the table's range $bottom to $top for $where"
    }

    set found {}
    set vgs [dict get $curve vgs]
    for {set i $first} {$i < [llength $ratios] - 1} {incr i} {
        set near [lindex $ratios $i]
        set far [lindex $ratios $i+1]
        if {($gm_id - $near) * ($gm_id - $far) > 0 || $near == $far} {
            continue
        }
        set fraction [expr {($gm_id - $near) / ($far - $near)}]
        set at [expr {[lindex $vgs $i] + $fraction * ([lindex $vgs $i+1] - [lindex $vgs $i])}]
        if {[llength $found] == 0 || abs($at - [lindex $found end 1]) > 1e-9} {
            lappend found [list $i $at $fraction]
        }
    }
    if {[llength $found] != 1} {
        set places [lmap solution $found {format %.4f [lindex $solution 1]}]
        error "gm/ID $gm_id is met at [llength $found] values of VGS ([join $places {, }] V) for $where"
    }

    lassign [lindex $found 0] i at fraction
    set result [dict create gm_id [expr {double($gm_id)}]]
    foreach column {id_per_w gds_id cgg_per_w cgd_per_w vgs vth} {
        set values [dict get $curve $column]
        set near [lindex $values $i]
        set far [lindex $values $i+1]
        dict set result $column [expr {$near + $fraction * ($far - $near)}]
    }
    return $result
}

# Lookup by kit, device, corner and temperature in build/gmid
proc ::apasizer::gmid::lookup {kit device corner temp length width gm_id {folder ""}} {
    variable root
    ::apasizer::ngspice::kit_library $kit
    check_device $device
    if {$folder eq ""} {
        set folder [file join $root build gmid]
    }
    set table [read_table [table_path $folder $device $corner $temp]]
    if {[dict get $table kit] ne $kit} {
        error "table for $device at $corner, $temp C was built for kit [dict get $table kit], not $kit"
    }
    foreach {key value} [list device $device corner $corner temp $temp] {
        if {[dict get $table $key] ne $value} {
            error "table for $device at $corner, $temp C holds $key [dict get $table $key]"
        }
    }
    return [lookup_table $table $length $width $gm_id]
}
