# Transients of the full netlist from enable, at a few corners in parallel

# Transient of the full netlist from enable: wrdata of OUT and ngspice's fourier of the last
# settled period, at the frequency of the mean of 20 periods before the end
proc ::apasizer::size::transient_deck {sizing units stop folder} {
    variable rules
    set enable [dict get $rules enable]
    set window [expr {$stop - 0.3 * ($stop - $enable)}]
    return [join [list \
        [::apasizer::netlist::subcircuit $sizing $units] \
        "VDD VDD 0 {vdd}" \
        "VEN EN 0 PWL(0 0 $enable 0 [expr {$enable + 1e-9}] {vdd})" \
        "X1 VDD 0 EN OUT vdiba_osc" "CL OUT 0 [dict get $rules load]" \
        ".control" "set num_threads=1" "set nfreqs=11" \
        "save v(out) v(x1.a) v(x1.xreg.vc) v(x1.xreg.hold) i(vdd) @m.x1.xmt.msky130_fd_pr__[dict get $sizing devices tail model]\[id\]" \
        "tran [dict get $rules transient_step] $stop 0 [dict get $rules transient_step]" \
        "set wr_singlescale" "option numdgt=8" "wrdata [file join $folder out.dat] v(out)" \
        "wrdata [file join $folder a.dat] v(x1.a)" "wrdata [file join $folder vc.dat] v(x1.xreg.vc)" \
        "wrdata [file join $folder hold.dat] v(x1.xreg.hold)" \
        "let tail = @m.x1.xmt.msky130_fd_pr__[dict get $sizing devices tail model]\[id\]" \
        "wrdata [file join $folder tail.dat] tail" \
        "meas tran level avg v(out) from=$window to=$stop" \
        "meas tran idd_avg avg i(vdd) from=$window to=$stop" \
        "let idd_run = -idd_avg" "print idd_run" \
        "meas tran edge_last when v(out)=level rise=last" \
        "meas tran edge_one when v(out)=level rise=1 td=$window" \
        "meas tran edge_two when v(out)=level rise=2 td=$window" \
        "let back = edge_last - 20.5*(edge_two - edge_one)" \
        "meas tran edge_first when v(out)=level rise=1 td=\$&back" \
        "let f_fourier = 20/(edge_last - edge_first)" "print f_fourier" \
        "fourier \$&f_fourier v(out)" \
        ".endc" ".end"] \n]
}

# A name in headers runs with that header instead of its corner's, as a mismatch sample does.
proc ::apasizer::size::transients {prefix sizing units corners names stop floor {headers {}}} {
    set runs {}
    foreach run $names {
        # the corner's own entry names its corner, which a sample's run name need not be
        set corner [dict get $corners $run]
        if {[dict exists $headers $run]} {
            set header [dict get $headers $run]
        } else {
            set header [::apasizer::ngspice::corner_header [dict get $corner process] [dict get $corner vdd] \
                [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]
        }
        set deck [join [list "* vdiba_osc transient at $run" $header \
            ".include [bias_netlist]" \
            [transient_deck $sizing $units $stop [::apasizer::ngspice::folder ${prefix}_$run]]] \n]
        lappend runs ${prefix}_$run $deck {}
    }
    # A core that never starts has no edges, so its edge measures fail and the run reports an
    # error. The waveform decides: a started core must have its fourier table.
    catch {::apasizer::ngspice::run_parallel $runs}
    set results [dict create]
    foreach name $names {
        dict set results $name [transient_result $prefix $name $corners $floor]
    }
    return $results
}

# Figures of one transient run: start, swing and supply current, the hold's release, the tail's
# settling and the fourier table of a started core
proc ::apasizer::size::transient_result {prefix name corners floor} {
    variable rules
    set folder [::apasizer::ngspice::folder ${prefix}_$name]
    lassign [::apasizer::wave::read_columns [file join $folder out.dat]] times values
    set result [::apasizer::wave::oscillation $times $values [dict get $rules enable] $floor]
    set log [::apasizer::ngspice::read_file [file join $folder run.log]]
    if {![regexp -line {^idd_run\s*=\s*(\S+)} $log -> current]
            || ![::apasizer::ngspice::is_number $current]} {
        error "run ${prefix}_$name: no value for idd_run, see $folder/run.log"
    }
    dict set result idd $current
    set enable [dict get $rules enable]
    set vdd [dict get $corners $name vdd]
    lassign [::apasizer::wave::read_columns [file join $folder hold.dat]] times hold
    set release [::apasizer::wave::first_below $times $hold [expr {0.5 * $vdd}] $enable]
    dict set result release [expr {$release - $enable}]
    lassign [::apasizer::wave::read_columns [file join $folder vc.dat]] times control
    dict set result vc_release [lindex $control [lsearch -sorted -real -bisect $times $release]]
    lassign [::apasizer::wave::read_columns [file join $folder tail.dat]] times tail
    dict set result tail_running [::apasizer::wave::final $times $tail $release]
    if {[catch {::apasizer::wave::settling $times $tail [dict get $rules settle_band] $release} settling]} {
        dict set result tail_settled 0
    } else {
        dict set result tail_settled 1
        dict set result tail_settle [expr {[lindex $settling 0] - $enable}]
    }

    # the regulator has settled when every later cycle at a stays within settle_band
    lassign [::apasizer::wave::read_columns [file join $folder a.dat]] times a
    set at_a [::apasizer::wave::oscillation $times $a $enable 0.0 [dict get $rules settle_band]]
    dict set result settled [dict get $at_a started]
    if {[dict get $at_a started]} {
        dict set result settle [dict get $at_a t_start]
    }
    if {[dict exists $at_a swing]} {
        dict set result amplitude_a [expr {0.5 * [dict get $at_a swing]}]
    }
    if {[dict exists $result swing]} {
        dict set result amplitude_out [expr {0.5 * [dict get $result swing]}]
    }
    if {[dict get $result started]} {
        if {[catch {::apasizer::wave::fourier_table $log v(out)} table]} {
            error "run ${prefix}_$name: $table, see $folder/run.log"
        }
        set result [dict merge $result $table]
    }
    return $result
}
